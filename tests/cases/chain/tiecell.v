// s3 is a tie cell with two outputs, which no chain stage can be.
module small (a, z);
  input a;
  output z;
  wire x, v, w;

  sky130_fd_sc_hd__inv_1 s1 (.A(a), .Y(x));
  sky130_fd_sc_hd__inv_1 s2 (.A(x), .Y(z));
  sky130_fd_sc_hd__conb_1 s3 (.HI(v), .LO(w));
endmodule
