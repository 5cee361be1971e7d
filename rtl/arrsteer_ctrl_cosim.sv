// ----------------------------------------------------------------------
// arrsteer_ctrl_cosim.sv   trim-table register as one d_cosim instance
// ----------------------------------------------------------------------
// d_cosim numbers the bits of each vector MSB first, so the first net
// of its input list is RSTB and the first of its output list is SDO.

`timescale 1ns/1ps

module arrsteer_ctrl_cosim (
  input  logic [8:0]  pins_in,    // RSTB, SCK, CSB, SDI, LOAD, STATE[3:0]
  output logic [10:0] pins_out    // SDO, D[5:0], F180, CEN[2:0]
);

  logic       sdo, f180;
  logic [5:0] code;
  logic [2:0] cen;

  arrsteer_ctrl register (
    .RSTB  (pins_in[8]),
    .SCK   (pins_in[7]),
    .CSB   (pins_in[6]),
    .SDI   (pins_in[5]),
    .SDO   (sdo),
    .LOAD  (pins_in[4]),
    .STATE (pins_in[3:0]),
    .D     (code),
    .F180  (f180),
    .CEN   (cen)
  );

  assign pins_out = {sdo, code, f180, cen};

endmodule
