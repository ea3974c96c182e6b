* gigso_arbiter: graded NAND mutex with START-side trim and metastability filter
.subckt gigso_arbiter a b ya yb en t0 t1 t2 vdda vssa wa=2 wb=2 wt=2 wd=6.95 wx=5 wf=20 wpa=6 wpb=6 wq=8 wfp=1.5 wfn=0.42 wfo=1

* side A pull-up
* The input pfets bring a mutex node back to the rail within the 0.35 ns
* that calibration at 1 GHz leaves between races at ss_cold. With 2.5 um the
* node that had won was still 0.3 V low at the next race, which then leaned
* toward the last winner by up to 15 ps.
xpa1 qa a vdda vdda sky130_fd_pr__pfet_01v8 w={wpa} l=0.15 as={wpa*0.29} ad={wpa*0.29} ps={2*(wpa+0.29)} pd={2*(wpa+0.29)}
* The cross-coupled pfets are low Vt. Below 1.8 V and at -40 C a standard pfet
* is too weak at mid-rail, the metastable point sinks to 0.6 V and regeneration
* slows to 230 ps. All their terminals sit at vdda in power-down, so they leak nothing.
xpa2 qa qb vdda vdda sky130_fd_pr__pfet_01v8_lvt w={wq} l=0.35 as={wq*0.29} ad={wq*0.29} ps={2*(wq+0.29)} pd={2*(wq+0.29)}

* side A pull-down
* The input device sits above the cross-coupled one, so the node na between
* them idles at ground whatever the last decision was.
xna1 qa a na vssa sky130_fd_pr__nfet_01v8 w={wa} l=0.15 as={wa*0.29} ad={wa*0.29} ps={2*(wa+0.29)} pd={2*(wa+0.29)}
xna2 na qb fa vssa sky130_fd_pr__nfet_01v8 w={wx} l=0.15 as={wx*0.29} ad={wx*0.29} ps={2*(wx+0.29)} pd={2*(wx+0.29)}
xna3 fa en vssa vssa sky130_fd_pr__nfet_01v8 w={wf} l=0.18 as={wf*0.29} ad={wf*0.29} ps={2*(wf+0.29)} pd={2*(wf+0.29)}

* side B pull-up
xpb1 qb b vdda vdda sky130_fd_pr__pfet_01v8 w={wpb} l=0.15 as={wpb*0.29} ad={wpb*0.29} ps={2*(wpb+0.29)} pd={2*(wpb+0.29)}
xpb2 qb qa vdda vdda sky130_fd_pr__pfet_01v8_lvt w={wq} l=0.35 as={wq*0.29} ad={wq*0.29} ps={2*(wq+0.29)} pd={2*(wq+0.29)}

* side B pull-down
xnb1 qb b nb vssa sky130_fd_pr__nfet_01v8 w={wb} l=0.15 as={wb*0.29} ad={wb*0.29} ps={2*(wb+0.29)} pd={2*(wb+0.29)}
xnb2 nb qa fb vssa sky130_fd_pr__nfet_01v8 w={wx} l=0.15 as={wx*0.29} ad={wx*0.29} ps={2*(wx+0.29)} pd={2*(wx+0.29)}
xnb3 fb en vssa vssa sky130_fd_pr__nfet_01v8 w={wf} l=0.18 as={wf*0.29} ad={wf*0.29} ps={2*(wf+0.29)} pd={2*(wf+0.29)}

* trim switches, binary weighted
xnt0 na t0 c0 vssa sky130_fd_pr__nfet_01v8 w={wt} l=0.15 as={wt*0.29} ad={wt*0.29} ps={2*(wt+0.29)} pd={2*(wt+0.29)}
xnt1 na t1 c1 vssa sky130_fd_pr__nfet_01v8 w={2*wt} l=0.15 as={2*wt*0.29} ad={2*wt*0.29} ps={2*(2*wt+0.29)} pd={2*(2*wt+0.29)}
xnt2 na t2 c2 vssa sky130_fd_pr__nfet_01v8 w={4*wt} l=0.15 as={4*wt*0.29} ad={4*wt*0.29} ps={2*(4*wt+0.29)} pd={2*(4*wt+0.29)}

* trim loads
xnc0 vssa c0 vssa vssa sky130_fd_pr__nfet_01v8 w={wt} l=0.5 as={wt*0.29} ad={wt*0.29} ps={2*(wt+0.29)} pd={2*(wt+0.29)}
xnc1 vssa c1 vssa vssa sky130_fd_pr__nfet_01v8 w={2*wt} l=0.5 as={2*wt*0.29} ad={2*wt*0.29} ps={2*(2*wt+0.29)} pd={2*(2*wt+0.29)}
xnc2 vssa c2 vssa vssa sky130_fd_pr__nfet_01v8 w={4*wt} l=0.5 as={4*wt*0.29} ad={4*wt*0.29} ps={2*(4*wt+0.29)} pd={2*(4*wt+0.29)}

* side B fixed load
* wd sets it. At 3.5 trim units the graded arbiters sit half a code below
* their grid at code 4, so the trim reaches as far up as down.
xnd0 nb vssa d0 vssa sky130_fd_pr__nfet_01v8 w={wt} l=0.15 as={wt*0.29} ad={wt*0.29} ps={2*(wt+0.29)} pd={2*(wt+0.29)}
xnd1 nb vssa d1 vssa sky130_fd_pr__nfet_01v8 w={2*wt} l=0.15 as={2*wt*0.29} ad={2*wt*0.29} ps={2*(2*wt+0.29)} pd={2*(2*wt+0.29)}
xnd2 nb vdda d2 vssa sky130_fd_pr__nfet_01v8 w={wd} l=0.15 as={wd*0.29} ad={wd*0.29} ps={2*(wd+0.29)} pd={2*(wd+0.29)}
xne0 vssa d0 vssa vssa sky130_fd_pr__nfet_01v8 w={wt} l=0.5 as={wt*0.29} ad={wt*0.29} ps={2*(wt+0.29)} pd={2*(wt+0.29)}
xne1 vssa d1 vssa vssa sky130_fd_pr__nfet_01v8 w={2*wt} l=0.5 as={2*wt*0.29} ad={2*wt*0.29} ps={2*(2*wt+0.29)} pd={2*(2*wt+0.29)}
xne2 vssa d2 vssa vssa sky130_fd_pr__nfet_01v8 w={wd} l=0.5 as={wd*0.29} ad={wd*0.29} ps={2*(wd+0.29)} pd={2*(wd+0.29)}

* output stage
* Each mutex node drives an inverter whose low-Vt pull-up puts its trip point
* above the metastable level at every corner, so an undecided arbiter shows
* both outputs high, where the samplers are sensitive. Each pull-down has a
* footer of its own on the enable, so in power-down the output floats up and
* the low-Vt pull-up sees no voltage across it. Returned through the mutex
* footer instead, the output island reached the trim capacitors and leaked
* about 5 nA an arbiter through their gates at ff_hot.
xfap ya qa vdda vdda sky130_fd_pr__pfet_01v8_lvt w={wfp} l=0.35 as={wfp*0.29} ad={wfp*0.29} ps={2*(wfp+0.29)} pd={2*(wfp+0.29)}
xfan ya qa oa vssa sky130_fd_pr__nfet_01v8 w={wfn} l=0.5 as={wfn*0.29} ad={wfn*0.29} ps={2*(wfn+0.29)} pd={2*(wfn+0.29)}
xfaf oa en vssa vssa sky130_fd_pr__nfet_01v8 w={wfo} l=0.18 as={wfo*0.29} ad={wfo*0.29} ps={2*(wfo+0.29)} pd={2*(wfo+0.29)}
xfbp yb qb vdda vdda sky130_fd_pr__pfet_01v8_lvt w={wfp} l=0.35 as={wfp*0.29} ad={wfp*0.29} ps={2*(wfp+0.29)} pd={2*(wfp+0.29)}
xfbn yb qb ob vssa sky130_fd_pr__nfet_01v8 w={wfn} l=0.5 as={wfn*0.29} ad={wfn*0.29} ps={2*(wfn+0.29)} pd={2*(wfn+0.29)}
xfbf ob en vssa vssa sky130_fd_pr__nfet_01v8 w={wfo} l=0.18 as={wfo*0.29} ad={wfo*0.29} ps={2*(wfo+0.29)} pd={2*(wfo+0.29)}
.ends
