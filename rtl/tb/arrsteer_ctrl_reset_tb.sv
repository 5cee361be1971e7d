// ----------------------------------------------------------------------
// arrsteer_ctrl_reset_tb.sv   trim-table register outputs under reset
// ----------------------------------------------------------------------
`timescale 1ns/1ps

module arrsteer_ctrl_reset_tb;

  localparam int      STEPS = 500;
  localparam realtime STEP  = 10.0;

  logic       RSTB, SCK, CSB, SDI, LOAD;
  logic [3:0] STATE;
  wire        SDO, F180;
  wire  [5:0] D;
  wire  [2:0] CEN;

  arrsteer_ctrl dut (.RSTB, .SCK, .CSB, .SDI, .SDO, .LOAD, .STATE, .D, .F180, .CEN);

  int seed;
  int worst   = 0;
  int samples = 0;

  function automatic logic level;
    case ($urandom(seed) % 3)
      0:       return 1'b0;
      1:       return 1'b1;
      default: return 1'bx;
    endcase
  endfunction

  task automatic sample;
    logic [10:0] outputs;
    int          unknown;
    outputs = {SDO, CEN, F180, D};
    unknown = 0;
    foreach (outputs[i])
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
        unknown++;
    if (unknown > worst)
      worst = unknown;
    samples++;
  endtask

  task automatic all_unknown;
    SCK   = 1'bx;
    CSB   = 1'bx;
    SDI   = 1'bx;
    LOAD  = 1'bx;
    STATE = 'x;
  endtask

  initial begin
    if (!$value$plusargs("seed=%d", seed))
      seed = 1;

    // RSTB starts unknown, as at power-up, so its fall to 0 is an edge
    RSTB = 1'bx;
    all_unknown();
    #(5);
    RSTB = 1'b0;

    // every other input unknown
    #(100);
    sample();

    // inputs moving between 0, 1 and unknown
    for (int step = 0; step < STEPS; step++) begin
      SCK   = level();
      CSB   = level();
      SDI   = level();
      LOAD  = level();
      STATE = {level(), level(), level(), level()};
      #(STEP / 2);
      sample();
      #(STEP / 2);
    end

    // unknown again
    all_unknown();
    #(100);
    sample();

    $display("samples = %0d, outputs {SDO, CEN, F180, D} at the end: %b", samples, {SDO, CEN, F180, D});
    $display("reset_unknowns = %0d", worst);
    $finish;
  end

endmodule
