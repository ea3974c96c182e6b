* GIGSO reference rail mux: REF1 straight or REF2 rail-swapped onto the REF sampler
.subckt gigso_refmux qa1 qb1 qa2 qb2 refsel ra rb vdda vssa

* refsel inverters
* Both gate polarities come from equal inverters. With one polarity taken straight from
* refsel, the two selections had different gate impedance and REF1 passed 3 ps slower.
xsel_p refselb refsel vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.18 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xsel_n refselb refsel vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xbuf_p refsel_buf refselb vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.18 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xbuf_n refsel_buf refselb vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* All four gates are identical and every input rail sits on a drain, so each rail of the
* reference pair sees the same load in both selections.

* REF1 straight, refsel low
xref1_a_n qa1 refselb ra vssa sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78 $ falling rail in about 30 ps
xref1_a_p qa1 refsel_buf ra vdda sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78
xref1_b_n qb1 refselb rb vssa sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78
xref1_b_p qb1 refsel_buf rb vdda sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78

* REF2 swapped, refsel high
xref2_b_n qb2 refsel_buf ra vssa sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78
xref2_b_p qb2 refselb ra vdda sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78
xref2_a_n qa2 refsel_buf rb vssa sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78
xref2_a_p qa2 refselb rb vdda sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78

.ends gigso_refmux
