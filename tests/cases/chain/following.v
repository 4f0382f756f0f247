// xnor2_1 with B at 1 follows its input, so s2 does not invert.
module follow (in, out);
  input in;
  output out;

  wire n1, n2;

  sky130_fd_sc_hd__inv_1 s1 (.A(in), .Y(n1));
  sky130_fd_sc_hd__xnor2_1 s2 (.A(n1), .B(1'b1), .Y(n2));
  sky130_fd_sc_hd__nand2_2 s3 (.A(n2), .B(1'b1), .Y(out));
endmodule
