* gigso_core: graded arbiter array and reference pair
.subckt gigso_core s0 s1 s2 s3 s4 s5 s6 s7 sr p0 p1 p2 p3 p4 p5 p6 p7 pr cal trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 ya0 ya1 ya2 ya3 ya4 ya5 ya6 ya7 yb0 yb1 yb2 yb3 yb4 yb5 yb6 yb7 ya_r1 yb_r1 ya_r2 yb_r2 vdda vssa

* graded arbiters
* A_k takes its START width where A_(7-k) takes its STOP width, so both spines
* carry the same gate load. Input pull-ups stay at 2.5 um so that the mutex
* nodes recover within the 0.5 ns low half of a 1 GHz calibration cycle.
xa0 s0 p0 ya0 yb0 vdda trim0 trim1 trim2 vdda vssa gigso_arbiter wa=6.8 wb=1.33 wpa=2.5 wpb=2.5 wq=2 wx=10 wf=20 wt=2 wy=1
xa1 s1 p1 ya1 yb1 vdda trim3 trim4 trim5 vdda vssa gigso_arbiter wa=5.3 wb=1.7 wpa=2.5 wpb=2.5 wq=2 wx=10 wf=20 wt=2 wy=1
xa2 s2 p2 ya2 yb2 vdda trim6 trim7 trim8 vdda vssa gigso_arbiter wa=4.2 wb=2.1 wpa=2.5 wpb=2.5 wq=2 wx=10 wf=20 wt=2 wy=1
xa3 s3 p3 ya3 yb3 vdda trim9 trim10 trim11 vdda vssa gigso_arbiter wa=3.35 wb=2.7 wpa=2.5 wpb=2.5 wq=2 wx=10 wf=20 wt=2 wy=1
xa4 s4 p4 ya4 yb4 vdda trim12 trim13 trim14 vdda vssa gigso_arbiter wa=2.7 wb=3.35 wpa=2.5 wpb=2.5 wq=2 wx=10 wf=20 wt=2 wy=1
xa5 s5 p5 ya5 yb5 vdda trim15 trim16 trim17 vdda vssa gigso_arbiter wa=2.1 wb=4.2 wpa=2.5 wpb=2.5 wq=2 wx=10 wf=20 wt=2 wy=1
xa6 s6 p6 ya6 yb6 vdda trim18 trim19 trim20 vdda vssa gigso_arbiter wa=1.7 wb=5.3 wpa=2.5 wpb=2.5 wq=2 wx=10 wf=20 wt=2 wy=1
xa7 s7 p7 ya7 yb7 vdda trim21 trim22 trim23 vdda vssa gigso_arbiter wa=1.33 wb=6.8 wpa=2.5 wpb=2.5 wq=2 wx=10 wf=20 wt=2 wy=1

* reference pair
* REF2 takes STOP on its A input. Both are symmetric, held at the mid trim
* code, and three times the unit widths. The footer (en = cal) is outside
* the edge path.
xr1 sr pr ya_r1 yb_r1 cal vssa vssa vdda vdda vssa gigso_arbiter wa=9 wb=9 wpa=7.5 wpb=7.5 wq=6 wx=30 wf=60 wt=6 wy=3
xr2 pr sr ya_r2 yb_r2 cal vssa vssa vdda vdda vssa gigso_arbiter wa=9 wb=9 wpa=7.5 wpb=7.5 wq=6 wx=30 wf=60 wt=6 wy=3
.ends
