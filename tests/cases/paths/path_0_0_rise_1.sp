# Written by write_path_spice in one run of bin/wobbit paths (the rise path at 0.01 ns and 0.01 pF), its models include renamed to models.sp, kept as a fixed input of tests/paths.test
* Path from in ^ to out ^
.include "models.sp"
.include "path_0_0_rise_1.subckt"
.tran 1e-13 7.76e-10

.print tran v(in) v(u1/A) v(u1/Y) v(u2/A) v(u2/Y) v(u3/A) v(u3/Y) v(u4/A1) v(u4/Y) v(u5/A) v(u5/Y) v(u6/A) v(u6/Y) v(out)

**************
* Input source
**************

v1 in 0 pwl(
+0.000e+00 0.000e+00
+1.667e-11 1.800e+00
+7.763e-10 1.800e+00
+)

*****************
* Stage instances
*****************

xstage1 in u1/A stage1
xstage2 u1/A u1/Y u2/A stage2
xstage3 u2/A u2/Y u3/A stage3
xstage4 u3/A u3/Y u4/A1 stage4
xstage5 u4/A1 u4/Y u5/A stage5
xstage6 u5/A u5/Y u6/A stage6
xstage7 u6/A u6/Y out stage7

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

.subckt stage3 u2/A u2/Y u3/A
* Gate u2 A -> Y
xu2 u2/A u2/B u2/VGND u2/VNB u2/VPB u2/VPWR u2/Y sky130_fd_sc_hd__nand2_2
v1 u2/B 0 1.800
v2 u2/VGND 0 0.000
v3 u2/VNB 0 0.000
v4 u2/VPB 0 1.800
v5 u2/VPWR 0 1.800

* Load pins
* Net n2
* Net has no parasitics.
R1 u2/Y u3/A 1.000e-04
.ends

.subckt stage4 u3/A u3/Y u4/A1
* Gate u3 A -> Y
xu3 u3/A u3/B u3/C u3/VGND u3/VNB u3/VPB u3/VPWR u3/Y sky130_fd_sc_hd__nor3_1
v1 u3/B 0 0.000
v2 u3/C 0 0.000
v3 u3/VGND 0 0.000
v4 u3/VNB 0 0.000
v5 u3/VPB 0 1.800
v6 u3/VPWR 0 1.800

* Load pins
* Net n3
* Net has no parasitics.
R1 u3/Y u4/A1 1.000e-04
.ends

.subckt stage5 u4/A1 u4/Y u5/A
* Gate u4 A1 -> Y
xu4 u4/A1 u4/A2 u4/B1 u4/VGND u4/VNB u4/VPB u4/VPWR u4/Y sky130_fd_sc_hd__a21oi_2
v1 u4/A2 0 1.800
v2 u4/B1 0 0.000
v3 u4/VGND 0 0.000
v4 u4/VNB 0 0.000
v5 u4/VPB 0 1.800
v6 u4/VPWR 0 1.800

* Load pins
* Net n4
* Net has no parasitics.
R1 u4/Y u5/A 1.000e-04
.ends

.subckt stage6 u5/A u5/Y u6/A
* Gate u5 A -> Y
xu5 u5/A u5/B u5/VGND u5/VNB u5/VPB u5/VPWR u5/Y sky130_fd_sc_hd__xnor2_1
v1 u5/B 0 0.000
v2 u5/VGND 0 0.000
v3 u5/VNB 0 0.000
v4 u5/VPB 0 1.800
v5 u5/VPWR 0 1.800

* Load pins
* Net n5
* Net has no parasitics.
R1 u5/Y u6/A 1.000e-04
.ends

.subckt stage7 u6/A u6/Y out
* Gate u6 A -> Y
xu6 u6/A u6/VGND u6/VNB u6/VPB u6/VPWR u6/Y sky130_fd_sc_hd__clkinv_8
v1 u6/VGND 0 0.000
v2 u6/VNB 0 0.000
v3 u6/VPB 0 1.800
v4 u6/VPWR 0 1.800

* Load pins
* Net out
* Net has no parasitics.
R1 u6/Y out 1.000e-04
.ends

.end
