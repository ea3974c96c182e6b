* gigso_core: graded arbiter array, reference pair and end dummies
.include gigso_arbiter.spice

.subckt gigso_core s p run cal trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 ya0 ya1 ya2 ya3 ya4 ya5 ya6 ya7 yb0 yb1 yb2 yb3 yb4 yb5 yb6 yb7 ya_r1 yb_r1 ya_r2 yb_r2 vdda vssa

* graded arbiters
* A4 to A7 are A3 to A0 with START and STOP swapped, outputs included, so both
* spines carry the same load and every arbiter keeps its trim bank on its wide
* input. With the bank on the narrow input, A7 took so long to decide for START
* at ss_cold that the calibration read came after the release.
xa0 s p ya0 yb0 run trim0 trim1 trim2 vdda vssa gigso_arbiter wa=4.6 wb=1.91 wt=1.6 wd=4.24
xa1 s p ya1 yb1 run trim3 trim4 trim5 vdda vssa gigso_arbiter wa=4.06 wb=2.17 wt=1.73 wd=5.52
xa2 s p ya2 yb2 run trim6 trim7 trim8 vdda vssa gigso_arbiter wa=3.55 wb=2.47 wt=2 wd=7.21
xa3 s p ya3 yb3 run trim9 trim10 trim11 vdda vssa gigso_arbiter wa=3.13 wb=2.82 wt=2.15 wd=8.34
xa4 p s yb4 ya4 run trim12 trim13 trim14 vdda vssa gigso_arbiter wa=3.13 wb=2.82 wt=2.15 wd=8.34
xa5 p s yb5 ya5 run trim15 trim16 trim17 vdda vssa gigso_arbiter wa=3.55 wb=2.47 wt=2 wd=7.21
xa6 p s yb6 ya6 run trim18 trim19 trim20 vdda vssa gigso_arbiter wa=4.06 wb=2.17 wt=1.73 wd=5.52
xa7 p s yb7 ya7 run trim21 trim22 trim23 vdda vssa gigso_arbiter wa=4.6 wb=1.91 wt=1.6 wd=4.24

* reference pair
* REF2 takes STOP on its A input. Both are symmetric, held at the mid trim
* code and switched off outside CAL by their footers, which are outside the
* edge path. The random zero of the pair's average is 0.51 ps sigma (30
* mismatch samples of the extracted core at tt). Half as wide again it was
* 0.39 ps, but the wider inputs slowed the spines so much that A7 no longer
* decided for START by the calibration read at ss_cold.
xr1 s p ya_r1 yb_r1 cal vssa vssa vdda vdda vssa gigso_arbiter wa=9 wb=9 wpa=18 wpb=18 wq=24 wx=15 wf=60 wt=6 wd=24 wfp=6 wfn=1.26 wfo=3
xr2 p s ya_r2 yb_r2 cal vssa vssa vdda vdda vssa gigso_arbiter wa=9 wb=9 wpa=18 wpb=18 wq=24 wx=15 wf=60 wt=6 wd=24 wfp=6 wfn=1.26 wfo=3

* end dummies
* Inputs and footer at ground, so both mutex nodes idle high and draw nothing.
xdummy_l vssa vssa dummy_ya_l dummy_yb_l vssa vssa vssa vssa vdda vssa gigso_arbiter wa=3 wb=3
xdummy_r vssa vssa dummy_ya_r dummy_yb_r vssa vssa vssa vssa vdda vssa gigso_arbiter wa=3 wb=3
.ends
