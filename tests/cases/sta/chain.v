// OpenSTA case: three dcl_buf in a chain into dcl_mux2, with the bias rails wired to every cell
module chain (A, A_N, B, B_N, S, S_N, OUT, OUT_N, VBP, VBN, VLOW);
  input A, A_N, B, B_N, S, S_N;
  output OUT, OUT_N;
  inout VBP, VBN, VLOW;
  wire n1, n1_n, n2, n2_n, n3, n3_n;

  dcl_buf first (.A(A), .A_N(A_N), .OUT(n1), .OUT_N(n1_n), .VBP(VBP), .VBN(VBN), .VLOW(VLOW));
  dcl_buf second (.A(n1), .A_N(n1_n), .OUT(n2), .OUT_N(n2_n), .VBP(VBP), .VBN(VBN), .VLOW(VLOW));
  dcl_buf third (.A(n2), .A_N(n2_n), .OUT(n3), .OUT_N(n3_n), .VBP(VBP), .VBN(VBN), .VLOW(VLOW));
  dcl_mux2 select (.A(n3), .A_N(n3_n), .B(B), .B_N(B_N), .S(S), .S_N(S_N), .OUT(OUT), .OUT_N(OUT_N),
                   .VBP(VBP), .VBN(VBN), .VLOW(VLOW));
endmodule
