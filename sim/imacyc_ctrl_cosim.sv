// Controller ports packed into vectors for d_cosim
`timescale 1ns/1ns

module imacyc_ctrl_cosim (
  input  wire [8:0]  din,
  output wire [13:0] dmode,
  output wire [20:0] dword
);

  // d_cosim puts the first node of each bracketed list on the most significant bit, and the
  // output ports follow each other in this order. The outputs are split in two because ivlng
  // hangs on any vector wider than 32 bits.
  imacyc_ctrl ctrl (
    .CLK(din[8]), .RST_N(din[7]), .PD(din[6]), .QP(din[5]), .QN(din[4]),
    .SHORT(din[3]), .FORCE(din[2]), .FUP(din[1]), .FDN(din[0]),
    .SAMP1(dmode[13]), .SHORT1(dmode[12]), .RST1(dmode[11]), .FLIP1(dmode[10]), .HOLD1(dmode[9]),
    .SAMP2(dmode[8]), .SHORT2(dmode[7]), .RST2(dmode[6]), .FLIP2(dmode[5]), .AMP2(dmode[4]),
    .BPR2(dmode[3]), .FORCE2(dmode[2]), .FUP2(dmode[1]), .FDN2(dmode[0]),
    .RAW(dword[20:1]), .VALID(dword[0])
  );

endmodule
