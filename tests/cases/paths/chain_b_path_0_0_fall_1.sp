# Written by write_path_spice in one run of bin/wobbit paths on sta/chain_b.v (the fall path at 0.01 ns and 0.001 pF on our library), its models include renamed to models.sp, kept as a fixed input of tests/paths.test
* Path from in ^ to out v
.include "models.sp"
.include "path_0_0_fall_1.subckt"
.tran 1e-13 8.52e-10

.print tran v(in) v(u1/A) v(u1/Y) v(u2/A) v(u2/Y) v(u3/C) v(u3/Y) v(u4/B) v(u4/Y) v(u5/A) v(u5/Y) v(u6/A2) v(u6/Y) v(out)

**************
* Input source
**************

v1 in 0 pwl(
+0.000e+00 0.000e+00
+1.667e-11 1.800e+00
+8.517e-10 1.800e+00
+)

*****************
* Stage instances
*****************

xstage1 in u1/A stage1
xstage2 u1/A u1/Y u2/A stage2
xstage3 u2/A u2/Y u3/C stage3
xstage4 u3/C u3/Y u4/B stage4
xstage5 u4/B u4/Y u5/A stage5
xstage6 u5/A u5/Y u6/A2 stage6
xstage7 u6/A2 u6/Y out stage7

***************
* Stage subckts
***************

.subckt stage1 in u1/A
* Net in
* Net has no parasitics.
R1 in u1/A 1.000e-04
.ends

.subckt stage2 u1/A u1/Y u2/A
* Gate u1 A -> Y
xu1 u1/A u1/VGND u1/VNB u1/VPB u1/VPWR u1/Y sky130_fd_sc_hd__inv_1
v1 u1/VGND 0 0.000
v2 u1/VNB 0 0.000
v3 u1/VPB 0 1.800
v4 u1/VPWR 0 1.800

* Load pins
* Net n1
* Net has no parasitics.
R1 u1/Y u2/A 1.000e-04
.ends

.subckt stage3 u2/A u2/Y u3/C
* Gate u2 A -> Y
xu2 u2/A u2/B u2/VGND u2/VNB u2/VPB u2/VPWR u2/Y sky130_fd_sc_hd__xnor2_1
v1 u2/B 0 1.800
v2 u2/VGND 0 0.000
v3 u2/VNB 0 0.000
v4 u2/VPB 0 1.800
v5 u2/VPWR 0 1.800

* Load pins
xu7 u7/A u7/B u7/VGND u7/VNB u7/VPB u7/VPWR u7/Y sky130_fd_sc_hd__nand2_2
v6 u7/B 0 1.800
v7 u7/VGND 0 0.000
v8 u7/VNB 0 0.000
v9 u7/VPB 0 1.800
v10 u7/VPWR 0 1.800

* Net n2
* Net has no parasitics.
R1 u2/Y u3/C 1.000e-04
R2 u2/Y u7/A 1.000e-04
.ends

.subckt stage4 u3/C u3/Y u4/B
* Gate u3 C -> Y
xu3 u3/A u3/B u3/C u3/VGND u3/VNB u3/VPB u3/VPWR u3/Y sky130_fd_sc_hd__nor3_1
v1 u3/A 0 0.000
v2 u3/B 0 0.000
v3 u3/VGND 0 0.000
v4 u3/VNB 0 0.000
v5 u3/VPB 0 1.800
v6 u3/VPWR 0 1.800

* Load pins
* Net n3
* Net has no parasitics.
R1 u3/Y u4/B 1.000e-04
.ends

.subckt stage5 u4/B u4/Y u5/A
* Gate u4 B -> Y
xu4 u4/A u4/B u4/VGND u4/VNB u4/VPB u4/VPWR u4/Y sky130_fd_sc_hd__nand2_2
v1 u4/A 0 1.800
v2 u4/VGND 0 0.000
v3 u4/VNB 0 0.000
v4 u4/VPB 0 1.800
v5 u4/VPWR 0 1.800

* Load pins
* Net n4
* Net has no parasitics.
R1 u4/Y u5/A 1.000e-04
.ends

.subckt stage6 u5/A u5/Y u6/A2
* Gate u5 A -> Y
xu5 u5/A u5/VGND u5/VNB u5/VPB u5/VPWR u5/Y sky130_fd_sc_hd__clkinv_8
v1 u5/VGND 0 0.000
v2 u5/VNB 0 0.000
v3 u5/VPB 0 1.800
v4 u5/VPWR 0 1.800

* Load pins
* Net n5
* Net has no parasitics.
R1 u5/Y u6/A2 1.000e-04
.ends

.subckt stage7 u6/A2 u6/Y out
* Gate u6 A2 -> Y
xu6 u6/A1 u6/A2 u6/B1 u6/VGND u6/VNB u6/VPB u6/VPWR u6/Y sky130_fd_sc_hd__a21oi_2
v1 u6/A1 0 1.800
v2 u6/B1 0 0.000
v3 u6/VGND 0 0.000
v4 u6/VNB 0 0.000
v5 u6/VPB 0 1.800
v6 u6/VPWR 0 1.800

* Load pins
* Net out
* Net has no parasitics.
R1 u6/Y out 1.000e-04
.ends

.end
