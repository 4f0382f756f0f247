// a21oi_2 driven on B1 in each tied side state, and with A1 driven by a port.
module states (in, s, y00, y01, y10, ys);
  input in, s;
  output y00, y01, y10, ys;

  wire d00, d01, d10, ds, b00, b01, b10, bs;

  sky130_fd_sc_hd__nand2_2 v00 (.A(in), .B(1'b1), .Y(d00));
  sky130_fd_sc_hd__a21oi_2 u00 (.B1(d00), .A1(1'b0), .A2(1'b0), .Y(b00));
  sky130_fd_sc_hd__inv_1 w00 (.A(b00), .Y(y00));

  sky130_fd_sc_hd__nand2_2 v01 (.A(in), .B(1'b1), .Y(d01));
  sky130_fd_sc_hd__a21oi_2 u01 (.B1(d01), .A1(1'b0), .A2(1'b1), .Y(b01));
  sky130_fd_sc_hd__inv_1 w01 (.A(b01), .Y(y01));

  sky130_fd_sc_hd__nand2_2 v10 (.A(in), .B(1'b1), .Y(d10));
  sky130_fd_sc_hd__a21oi_2 u10 (.B1(d10), .A1(1'b1), .A2(1'b0), .Y(b10));
  sky130_fd_sc_hd__inv_1 w10 (.A(b10), .Y(y10));

  sky130_fd_sc_hd__nand2_2 vs (.A(in), .B(1'b1), .Y(ds));
  sky130_fd_sc_hd__a21oi_2 us (.B1(ds), .A1(s), .A2(1'b0), .Y(bs));
  sky130_fd_sc_hd__inv_1 ws (.A(bs), .Y(ys));
endmodule
