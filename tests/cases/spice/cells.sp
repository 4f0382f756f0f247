* .include "not_there.sp"
.subckt wobbit_inv a y vpwr vgnd
m1 y a vgnd vgnd nfet w=0.65 l=0.15
m2 y a vpwr vpwr pfet w=1.0 l=0.15
.ends
