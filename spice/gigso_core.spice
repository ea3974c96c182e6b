* gigso_core: graded arbiter array and reference pair
.subckt gigso_core s0 s1 s2 s3 s4 s5 s6 s7 sr p0 p1 p2 p3 p4 p5 p6 p7 pr cal trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 qa0 qa1 qa2 qa3 qa4 qa5 qa6 qa7 qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qa_r1 qb_r1 qa_r2 qb_r2 vdda vssa

* graded arbiters
* A_k takes its START width where A_(7-k) takes its STOP width, so both spines
* carry the same gate load. Offsets at trim code 4 (tt): -31.9 -22.5 -14.1 -4.3 ps
* and their mirror images.
xa0 s0 p0 qa0 qb0 vdda trim0 trim1 trim2 vdda vssa gigso_arbiter wa=7.5 wb=1.0 wpa=0.65 wpb=3.6 wx=6 wf=12 wt=1.2 wq=1
xa1 s1 p1 qa1 qb1 vdda trim3 trim4 trim5 vdda vssa gigso_arbiter wa=5.2 wb=1.25 wpa=0.95 wpb=2.7 wx=6 wf=12 wt=1.2 wq=1
xa2 s2 p2 qa2 qb2 vdda trim6 trim7 trim8 vdda vssa gigso_arbiter wa=4.2 wb=1.55 wpa=1.15 wpb=2.0 wx=6 wf=12 wt=1.2 wq=1
xa3 s3 p3 qa3 qb3 vdda trim9 trim10 trim11 vdda vssa gigso_arbiter wa=2.9 wb=2.05 wpa=1.5 wpb=1.5 wx=6 wf=12 wt=1.2 wq=1
xa4 s4 p4 qa4 qb4 vdda trim12 trim13 trim14 vdda vssa gigso_arbiter wa=2.05 wb=2.9 wpa=1.5 wpb=1.5 wx=6 wf=12 wt=1.2 wq=1
xa5 s5 p5 qa5 qb5 vdda trim15 trim16 trim17 vdda vssa gigso_arbiter wa=1.55 wb=4.2 wpa=2.0 wpb=1.15 wx=6 wf=12 wt=1.2 wq=1
xa6 s6 p6 qa6 qb6 vdda trim18 trim19 trim20 vdda vssa gigso_arbiter wa=1.25 wb=5.2 wpa=2.7 wpb=0.95 wx=6 wf=12 wt=1.2 wq=1
xa7 s7 p7 qa7 qb7 vdda trim21 trim22 trim23 vdda vssa gigso_arbiter wa=1.0 wb=7.5 wpa=3.6 wpb=0.65 wx=6 wf=12 wt=1.2 wq=1

* reference pair
* REF2 takes STOP on its A input. Both are symmetric, fixed at the mid trim code,
* and 4x the unit widths. The footer (en = cal) is outside the edge path.
xr1 sr pr qa_r1 qb_r1 cal vssa vssa vdda vdda vssa gigso_arbiter wa=10 wb=10 wpa=6 wpb=6 wx=24 wf=48 wt=4.8 wq=4
xr2 pr sr qa_r2 qb_r2 cal vssa vssa vdda vdda vssa gigso_arbiter wa=10 wb=10 wpa=6 wpb=6 wx=24 wf=48 wt=4.8 wq=4
.ends
