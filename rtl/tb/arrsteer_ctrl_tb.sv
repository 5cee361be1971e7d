// ----------------------------------------------------------------------
// arrsteer_ctrl_tb.sv   self-checking testbench of the trim-table register
// ----------------------------------------------------------------------
`timescale 1ns/1ps

module arrsteer_ctrl_tb;

  //==== timing and sizes ================================================
  localparam realtime SCK_HALF    = 10.0;     // 50 MHz
  localparam realtime LOAD_HALF   = 50.0;     // 10 MHz
  localparam realtime CSB_HOLD    = 10.0;     // after the last falling SCK edge
  localparam realtime CSB_IDLE    = 20.0;
  localparam realtime STATE_SETUP = 10.0;
  localparam realtime WRITE_GAP   = 40.0;     // two SCK periods
  localparam realtime TIME_OUT    = 20.0e6;   // 20 ms
  localparam int      MAX_FRAMES  = 4096;
  localparam int      RANDOM_OPS  = 2000;
  localparam int      PRINTED     = 20;

  //==== register under test =============================================
  logic       RSTB, SCK, CSB, SDI, LOAD;
  logic [3:0] STATE;
  wire        SDO, F180;
  wire  [5:0] D;
  wire  [2:0] CEN;

  arrsteer_ctrl dut (.RSTB, .SCK, .CSB, .SDI, .SDO, .LOAD, .STATE, .D, .F180, .CEN);

  //==== tallies =========================================================
  int failures = 0;
  int checks   = 0;

  task automatic fail(input string what, input logic [9:0] expected, input logic [9:0] seen);
    failures++;
    if (failures <= PRINTED)
      $display("FAIL at %0.1f ns: %s: expected %h, seen %h", $realtime, what, expected, seen);
  endtask

  task automatic fail_plain(input string what);
    failures++;
    if (failures <= PRINTED)
      $display("FAIL at %0.1f ns: %s", $realtime, what);
  endtask

  task automatic check(input string what, input logic [9:0] expected, input logic [9:0] seen);
    checks++;
    if (seen !== expected)
      fail(what, expected, seen);
  endtask

  //==== reference model =================================================
  // The host's view of the register: sixteen entries of F180 and code,
  // the configuration, and the outputs that the last LOAD applied.
  logic [6:0] model_entry [0:15];
  logic [2:0] model_config;
  logic [5:0] model_code;
  logic       model_f180;
  logic [2:0] model_cen;
  realtime    written_at [0:16];           // last commit; 16 is the configuration

  task automatic model_reset;
    for (int i = 0; i < 16; i++) model_entry[i] = 7'd0;
    model_config = 3'd0;
    model_code   = 6'd0;
    model_f180   = 1'b0;
    model_cen    = 3'd0;
  endtask

  task automatic model_write(input logic [4:0] address, input logic [9:0] data);
    if (address < 5'd16) begin
      model_entry[address[3:0]] = data[6:0];
      written_at[address]       = $realtime;
    end else if (address == 5'd16) begin
      model_config  = data[2:0];
      written_at[16] = $realtime;
    end
  endtask

  function automatic logic [9:0] model_read(input logic [4:0] address);
    if (address < 5'd16)  return {3'b000, model_entry[address[3:0]]};
    if (address == 5'd16) return {7'b0000000, model_config};
    if (address == 5'd17) return {model_cen, model_f180, model_code};
    return 10'd0;
  endfunction

  function automatic logic [9:0] model_outputs;
    return {model_cen, model_f180, model_code};
  endfunction

  //==== coverage ========================================================
  logic [31:0] written_addresses = '0;
  logic [31:0] read_addresses    = '0;
  logic [1:0]  f180_loaded       = '0;
  logic [7:0]  cen_loaded        = '0;
  int          cut_frames        = 0;
  int          burst_frames      = 0;
  int          address17_reads   = 0;
  int          loads             = 0;
  int          concurrent_loads  = 0;

  //==== outputs move only on LOAD and reset =============================
  realtime load_edge = -1.0;

  always @(D or F180 or CEN)
    if (RSTB !== 1'b0 && $realtime != load_edge)
      fail("outputs changed away from a LOAD edge or reset", model_outputs(), {CEN, F180, D});

  //==== host ============================================================
  // SDI changes on the falling SCK edge, half a period from either rising
  // edge, and SDO is taken just before each rising edge, as a host that
  // samples on that edge sees it.
  task automatic shift_frame(input logic [15:0] frame, input int edges, input bit keep_low,
                             output logic [9:0] sampled);
    sampled = 'x;
    CSB = 1'b0;
    for (int position = 15; position >= 16 - edges; position--) begin
      SDI = frame[position];
      #(SCK_HALF);
      if (position <= 9)
        sampled[position] = SDO;
      SCK = 1'b1;
      if (position == 0 && !frame[15])
        model_write(frame[14:10], frame[9:0]);
      #(SCK_HALF);
      SCK = 1'b0;
    end

    if (edges == 16) begin
      if (frame[15]) read_addresses[frame[14:10]]    = 1'b1;
      else           written_addresses[frame[14:10]] = 1'b1;
    end else begin
      cut_frames++;
    end

    if (!keep_low || edges < 16) begin
      #(CSB_HOLD);
      CSB = 1'b1;
      SDI = 1'bx;
      #(CSB_IDLE);
    end
  endtask

  // A whole frame; a read is checked against the model.
  task automatic transfer(input logic [15:0] frame, input bit keep_low, input string what);
    logic [9:0] sampled;
    shift_frame(frame, 16, keep_low, sampled);
    if (frame[15]) begin
      check($sformatf("%s, read of address %0d", what, frame[14:10]),
            model_read(frame[14:10]), sampled);
      if (frame[14:10] == 5'd17)
        address17_reads++;
    end
  endtask

  function automatic logic [15:0] write_frame(input logic [4:0] address, input logic [9:0] data);
    return {1'b0, address, data};
  endfunction

  function automatic logic [15:0] read_frame(input logic [4:0] address, input logic [9:0] filler);
    return {1'b1, address, filler};
  endfunction

  // LOAD waits out two SCK periods after the last write of the entry or
  // the configuration that it takes, then checks every output.
  task automatic load_state(input logic [3:0] state, input string what);
    realtime ready;
    ready = written_at[state] > written_at[16] ? written_at[state] : written_at[16];
    ready += WRITE_GAP;
    if ($realtime < ready)
      #(ready - $realtime);
    STATE = state;
    #(STATE_SETUP);
    load_edge = $realtime;
    LOAD = 1'b1;
    {model_f180, model_code} = model_entry[state];
    model_cen = model_config;
    #1;
    check($sformatf("%s, outputs after LOAD of state %0d", what, state), model_outputs(), {CEN, F180, D});
    f180_loaded[model_f180] = 1'b1;
    cen_loaded[model_cen]   = 1'b1;
    loads++;
    #(LOAD_HALF - 1);
    LOAD  = 1'b0;
    STATE = 'x;
    #(LOAD_HALF);
  endtask

  task automatic reset_pulse;
    RSTB = 1'b0;
    model_reset();
    #(50);
    check("outputs in reset", 10'd0, {CEN, F180, D});
    RSTB = 1'b1;
    #(50);
  endtask

  //==== random numbers ==================================================
  int seed;

  function automatic int unsigned draw(input int unsigned span);
    return $urandom(seed) % span;
  endfunction

  //==== part 1: the product's frames ====================================
  logic [16:0] product_frames [0:MAX_FRAMES-1];
  logic [10:0] product_expect [0:15];

  task automatic product_part;
    string frames_file, expect_file;
    int    count;

    for (int i = 0; i < MAX_FRAMES; i++) product_frames[i] = 17'h10000;
    for (int i = 0; i < 16; i++)         product_expect[i] = 11'h400;
    if (!$value$plusargs("frames=%s", frames_file) || !$value$plusargs("expect=%s", expect_file)) begin
      fail_plain("no +frames=FILE or +expect=FILE given");
      return;
    end
    $readmemh(frames_file, product_frames);
    $readmemh(expect_file, product_expect);

    count = 0;
    while (count < MAX_FRAMES && !product_frames[count][16])
      count++;
    if (count == 0)
      fail_plain($sformatf("no frames read from %s", frames_file));
    for (int i = 0; i < 16; i++)
      if (product_expect[i][10])
        fail_plain($sformatf("%s has no line for state %0d", expect_file, i));
    $display("part 1: %0d frames from %s", count, frames_file);

    for (int i = 0; i < count; i++)
      transfer(product_frames[i][15:0], 1'b0, $sformatf("product frame %0d", i));

    for (int state = 0; state < 16; state++) begin
      load_state(state, "product table");
      check($sformatf("product table, outputs after LOAD of state %0d against %s", state, expect_file),
            product_expect[state][9:0], {CEN, F180, D});
      transfer(read_frame(5'd17, 10'd0), 1'b0, "product table");
    end
  endtask

  //==== part 2: fixed-seed random sequence ==============================
  function automatic logic [15:0] random_frame;
    return {draw(2) == 0 ? 1'b0 : 1'b1, 5'(draw(32)), 10'(draw(1024))};
  endfunction

  task automatic random_part;
    logic [15:0] frame;
    logic [9:0]  sampled;
    logic [3:0]  state;
    int          choice, count;

    // every address written and read back, every CEN value loaded
    for (int address = 0; address < 32; address++) begin
      transfer(write_frame(address, 10'(draw(1024))), 1'b0, "address sweep");
      transfer(read_frame(address, 10'(draw(1024))), 1'b0, "address sweep");
    end
    for (int value = 0; value < 8; value++) begin
      transfer(write_frame(5'd16, {7'(draw(128)), 3'(value)}), 1'b0, "CEN sweep");
      state = 4'(draw(16));
      transfer(write_frame({1'b0, state}, {3'(draw(8)), 1'(value), 6'(draw(64))}), 1'b0, "CEN sweep");
      load_state(state, "CEN sweep");
      transfer(read_frame(5'd17, 10'(draw(1024))), 1'b0, "CEN sweep");
    end

    for (int op = 0; op < RANDOM_OPS; op++) begin
      choice = draw(100);
      if (choice < 25) begin
        transfer(write_frame(5'(draw(32)), 10'(draw(1024))), 1'b0, "random write");
      end else if (choice < 50) begin
        transfer(read_frame(5'(draw(32)), 10'(draw(1024))), 1'b0, "random read");
      end else if (choice < 65) begin
        load_state(4'(draw(16)), "random LOAD");
        transfer(read_frame(5'd17, 10'(draw(1024))), 1'b0, "random LOAD");
      end else if (choice < 75) begin
        count = 2 + draw(3);
        for (int i = 0; i < count; i++) begin
          transfer(random_frame(), i < count - 1, "back-to-back frames");
          burst_frames++;
        end
      end else if (choice < 87) begin
        // A cut frame must leave its address as it was.
        frame = random_frame();
        shift_frame(frame, draw(16), 1'b0, sampled);
        transfer(read_frame(frame[14:10], 10'(draw(1024))), 1'b0, "after a cut frame");
      end else if (choice < 99) begin
        // LOAD during a frame that touches neither the loaded entry, the
        // configuration nor, for a read of address 17, the outputs.
        state = 4'(draw(16));
        do frame = random_frame();
        while ((!frame[15] && (frame[14:10] == {1'b0, state} || frame[14:10] == 5'd16)) ||
               (frame[15] && frame[14:10] == 5'd17));
        fork
          transfer(frame, 1'b0, "frame under LOAD");
          begin
            #(draw(300));
            load_state(state, "LOAD during a frame");
          end
        join
        concurrent_loads++;
      end else begin
        reset_pulse();
        transfer(read_frame(5'(draw(17)), 10'(draw(1024))), 1'b0, "after reset");
      end
    end

    // coverage of the sequence
    if (written_addresses !== 32'hffffffff) fail_plain("not every address written");
    if (read_addresses !== 32'hffffffff)    fail_plain("not every address read");
    if (f180_loaded !== 2'b11)              fail_plain("F180 not loaded in both states");
    if (cen_loaded !== 8'hff)               fail_plain("not every CEN value loaded");
    if (cut_frames == 0 || burst_frames == 0 || concurrent_loads == 0 || address17_reads == 0)
      fail_plain("a kind of frame was never sent");
    $display("part 2: %0d loads, %0d cut frames, %0d back-to-back frames, %0d loads during a frame",
             loads, cut_frames, burst_frames, concurrent_loads);
  endtask

  //==== sequence ========================================================
  initial begin
    if (!$value$plusargs("seed=%d", seed))
      seed = 1;
    for (int i = 0; i <= 16; i++) written_at[i] = -1.0e9;

    RSTB  = 1'bx;
    SCK   = 1'b0;
    CSB   = 1'b1;
    SDI   = 1'bx;
    LOAD  = 1'b0;
    STATE = 'x;
    #(20);
    reset_pulse();

    product_part();
    $display("part 2: seed %0d", seed);
    random_part();

    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $finish;
  end

  initial begin
    #(TIME_OUT);
    $display("time-out at %0.1f ns", $realtime);
    $finish;
  end

endmodule
