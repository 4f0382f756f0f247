// Six stages through other pins of the same cells, with a side load on n2.
module chain_b (in, out);
  input in;
  output out;

  wire n1, n2, n3, n4, n5, n7;

  sky130_fd_sc_hd__inv_1 u1 (.A(in), .Y(n1));
  sky130_fd_sc_hd__xnor2_1 u2 (.A(n1), .B(1'b1), .Y(n2));
  sky130_fd_sc_hd__nor3_1 u3 (.C(n2), .A(1'b0), .B(1'b0), .Y(n3));
  sky130_fd_sc_hd__nand2_2 u4 (.B(n3), .A(1'b1), .Y(n4));
  sky130_fd_sc_hd__clkinv_8 u5 (.A(n4), .Y(n5));
  sky130_fd_sc_hd__a21oi_2 u6 (.A2(n5), .A1(1'b1), .B1(1'b0), .Y(out));
  sky130_fd_sc_hd__nand2_2 u7 (.A(n2), .B(1'b1), .Y(n7));
endmodule
