// ----------------------------------------------------------------------
// arrsteer_ctrl.sv   serial trim-table register of the arrsteer chain
// ----------------------------------------------------------------------
// Holds the sixteen-state trim table (F180 and the 6-bit code of each
// beam state) and the centring state, and drives the chain's digital
// inputs D[5:0], F180 and CEN[2:0].
//
// Frame: 16 bits on SDI, MSB first, sampled on the rising edge of SCK
// while CSB is low.
//   bit 15      1 = read, 0 = write
//   bits 14:10  address: 0..15 table entries, 16 configuration,
//               17 outputs now applied (read only), others ignored
//   bits 9:0    data: entry = {F180 in bit 6, code in bits 5:0},
//               configuration = CEN in bits 2:0,
//               address 17 = {CEN in 9:7, F180 in 6, code in 5:0}
// A write commits on the 16th rising edge of SCK. In a read frame the
// addressed word leaves on SDO during bits 9 to 0, each bit changing
// after a rising edge for the host to sample on the next one. A frame cut
// short by CSB rising commits nothing; CSB high clears the bit count and
// the read word. With CSB held low, frames follow one another.
//
// LOAD's rising edge copies entry STATE and the configuration to the
// outputs, so every part of an array switches on one edge; the outputs
// change only on LOAD and on reset. RSTB low sets the table, the
// configuration and the outputs to zero, asynchronously.
//
// SCK and LOAD are asynchronous. LOAD must not rise within two SCK
// periods of a write to the entry or the configuration that it loads.

module arrsteer_ctrl (
  input  logic       RSTB,    // asynchronous reset, active low
  input  logic       SCK,     // serial clock, up to 50 MHz
  input  logic       CSB,     // frame select, active low
  input  logic       SDI,     // serial data, MSB first
  output logic       SDO,     // read data
  input  logic       LOAD,    // output update, up to 10 MHz
  input  logic [3:0] STATE,   // beam state taken at LOAD
  output logic [5:0] D,       // code to the chain
  output logic       F180,    // bit state to the chain
  output logic [2:0] CEN      // centring state to the chain
);

  localparam int ENTRIES   = 16;
  localparam int WIDTH     = 7;            // F180 and a 6-bit code
  localparam logic [4:0] ADDR_CFG = 5'd16;
  localparam logic [4:0] ADDR_OUT = 5'd17;

  // The count and the read word are cleared by reset and by CSB high,
  // so a cut frame leaves nothing behind for the next one.
  logic clear_n;
  assign clear_n = RSTB & ~CSB;

  logic [3:0]  count;                      // SCK rising edges in this frame
  logic [14:0] shift;                      // bits received before this edge
  logic [9:0]  rdata;                      // read word, MSB on SDO
  logic [ENTRIES*WIDTH-1:0] table_q;       // entry i at [7i+6 : 7i]
  logic [2:0]  cfg_q;

  // The frame as it stands at this edge: the received bits and SDI.
  logic [15:0] frame;
  assign frame = {shift, SDI};

  // Header complete at the 6th edge (count 5): read flag and address.
  logic [4:0] head_addr;
  assign head_addr = frame[4:0];

  logic [9:0] word;                        // the word a read returns
  assign word = !head_addr[4]            ? {3'b000, table_q[WIDTH*head_addr[3:0] +: WIDTH]} :
                (head_addr == ADDR_CFG) ? {7'b0000000, cfg_q} :
                (head_addr == ADDR_OUT) ? {CEN, F180, D} :
                                          10'd0;

  logic commit;                            // 16th edge of a write frame
  assign commit = (count == 4'd15) && !frame[15];

  // Bit count and shift register
  always_ff @(posedge SCK or negedge clear_n) begin
    if (!clear_n) begin
      count <= 4'd0;
      shift <= 15'd0;
    end else begin
      count <= count + 4'd1;               // wraps after the 16th edge
      shift <= frame[14:0];
    end
  end

  // Read word: loaded at the 6th edge of a read frame, shifted at each
  // later edge, so that data bit k is on SDO while the host sends bit k.
  always_ff @(posedge SCK or negedge clear_n) begin
    if (!clear_n)
      rdata <= 10'd0;
    else if (count == 4'd5 && frame[5])
      rdata <= word;
    else
      rdata <= {rdata[8:0], 1'b0};
  end
  assign SDO = rdata[9];

  // Table and configuration, written at the 16th edge
  always_ff @(posedge SCK or negedge RSTB) begin
    if (!RSTB) begin
      table_q <= '0;
      cfg_q   <= 3'd0;
    end else if (commit) begin
      if (!frame[14])                      // addresses 0 to 15
        table_q[WIDTH*frame[13:10] +: WIDTH] <= frame[WIDTH-1:0];
      else if (frame[14:10] == ADDR_CFG)
        cfg_q <= frame[2:0];
    end
  end

  // Output register on LOAD
  always_ff @(posedge LOAD or negedge RSTB) begin
    if (!RSTB) begin
      D    <= 6'd0;
      F180 <= 1'b0;
      CEN  <= 3'd0;
    end else begin
      {F180, D} <= table_q[WIDTH*STATE +: WIDTH];
      CEN       <= cfg_q;
    end
  end

endmodule
