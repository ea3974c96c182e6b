* GIGSO reference rail mux: REF1 straight or REF2 rail-swapped onto the REF sampler, parked outside CAL
.subckt gigso_refmux qa1 qb1 qa2 qb2 refsel cal ra rb vdda vssa

* select decode
* Both selects come through equal gates. With one polarity taken straight from
* refsel, the two selections had different gate impedance and REF1 passed 3 ps slower.
xsel_p refselb refsel vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.18 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xsel_n refselb refsel vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xbuf_p refsel_buf refselb vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.18 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xbuf_n refsel_buf refselb vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xcal_p calb cal vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.18 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xcal_n calb cal vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* REF1 select, cal and not refsel
xs1_pa sel1b cal vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.18 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xs1_pb sel1b refselb vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.18 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xs1_na sel1b refselb s1 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xs1_nb s1 cal vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xi1_p sel1 sel1b vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.18 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xi1_n sel1 sel1b vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* REF2 select, cal and refsel
xs2_pa sel2b cal vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.18 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xs2_pb sel2b refsel_buf vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.18 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xs2_na sel2b refsel_buf s2 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xs2_nb s2 cal vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xi2_p sel2 sel2b vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.18 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xi2_n sel2 sel2b vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* All four gates are identical and every input rail sits on a drain, so each rail of the
* reference pair sees the same load in both selections.

* REF1 straight
* At 0.6 um a decided reference reached its sampler too late for the
* calibration read at ss_cold, so the passes are 2 um.
xref1_a_n qa1 sel1 ra vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xref1_a_p qa1 sel1b ra vdda sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xref1_b_n qb1 sel1 rb vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xref1_b_p qb1 sel1b rb vdda sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* REF2 swapped
xref2_b_n qb2 sel2 ra vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xref2_b_p qb2 sel2b ra vdda sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xref2_a_n qa2 sel2 rb vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xref2_a_p qa2 sel2b rb vdda sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* parking outside CAL
* With CAL low both reference arbiters idle and their filters read neither side,
* so an unbiased sampler would give REF at random. Both pass gates open and the
* sampler inputs are held apart so that REF reads 0. Each rail carries one nfet
* and one pfet drain of this group, so the two rails stay equally loaded.
xpark_b rb cal vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpark_a ra calb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpark_a_dummy ra vdda vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpark_b_dummy rb vssa vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
.ends gigso_refmux
