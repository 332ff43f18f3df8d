// mux2_bus demonstration block

module mux2_bus (A, A_N, B, B_N, CLK, CLK_N, S, S_N, PD, IREF, VLOW, OE, BUS, VDD, VSS);
  input A;
  input A_N;
  input B;
  input B_N;
  input CLK;
  input CLK_N;
  input S;
  input S_N;
  input PD;
  inout IREF;
  inout VLOW;
  input OE;
  output BUS;
  inout VDD;
  inout VSS;

  wire VBP;
  wire VBN;
  wire HELD;
  wire HELD_N;
  wire MUX;
  wire MUX_N;
  wire BUF;
  wire BUF_N;
  wire CMOS;

  // bias for every slice
  dcl_bias bias (.IREF(IREF), .PD(PD), .VBP(VBP), .VBN(VBN), .VLOW(VLOW));

  // DCL path, with the B input held by a latch while CLK is low
  dcl_latch latch (.D(B), .D_N(B_N), .CLK(CLK), .CLK_N(CLK_N), .Q(HELD), .Q_N(HELD_N), .VBP(VBP), .VBN(VBN), .VLOW(VLOW));
  dcl_mux2 mux (.A(A), .A_N(A_N), .B(HELD), .B_N(HELD_N), .S(S), .S_N(S_N), .OUT(MUX), .OUT_N(MUX_N),
                .VBP(VBP), .VBN(VBN), .VLOW(VLOW));
  dcl_buf buffer (.A(MUX), .A_N(MUX_N), .OUT(BUF), .OUT_N(BUF_N), .VBP(VBP), .VBN(VBN), .VLOW(VLOW));

  // CMOS levels onto the bus
  dcl2cmos converter (.IN(BUF), .IN_N(BUF_N), .PD(PD), .OUT(CMOS), .OUT_N(),
                      .VBP(VBP), .VBN(VBN), .VLOW(VLOW));
  ebuf_x2 driver (.A(CMOS), .OE(OE), .Z(BUS), .VBP(VBP), .VBN(VBN), .VLOW(VLOW));
endmodule
