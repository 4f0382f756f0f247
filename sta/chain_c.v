// a21oi_2 driven on B1 in each of its three side states, A1A2 = 00, 10 and 01.
module chain_c (in, out);
  input in;
  output out;

  wire n1, n2, n3, n4;

  sky130_fd_sc_hd__nand2_2 u1 (.A(in), .B(1'b1), .Y(n1));
  sky130_fd_sc_hd__a21oi_2 u2 (.B1(n1), .A1(1'b0), .A2(1'b0), .Y(n2));
  sky130_fd_sc_hd__a21oi_2 u3 (.B1(n2), .A1(1'b1), .A2(1'b0), .Y(n3));
  sky130_fd_sc_hd__a21oi_2 u4 (.B1(n3), .A1(1'b0), .A2(1'b1), .Y(n4));
  sky130_fd_sc_hd__inv_1 u5 (.A(n4), .Y(out));
endmodule
