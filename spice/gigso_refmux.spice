* GIGSO reference select: REF1 or REF2 after their samplers, CAL and arbiter enables
.subckt gigso_refmux q1 q2 refsel cal pd ref calen run vdda vssa

* The references are selected after their latches. An analog mux on the rails
* would have to pass a node near mid-rail at ss_cold, where the thresholds of
* its nfet and pfet add up to more than the supply.

* cal enable, cal and not pd
* PD overrides CAL, so the reference footers and sampler clocks are off in
* power-down whatever the tester does with CAL.
xcb_p calb cal vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.18 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xcb_n calb cal vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.18 as=0.29 ad=0.29 ps=2.58 pd=2.58
* 8 um pull-ups charge the 300 fF of reference footer gates in about 1 ns at ss_cold
xen_pa en1 calb vdda vdda sky130_fd_pr__pfet_01v8_hvt w=8 l=0.18 as=2.32 ad=2.32 ps=16.58 pd=16.58
xen_pb calen pd en1 vdda sky130_fd_pr__pfet_01v8_hvt w=8 l=0.18 as=2.32 ad=2.32 ps=16.58 pd=16.58
xen_na calen calb vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.18 as=0.58 ad=0.58 ps=4.58 pd=4.58
xen_nb calen pd vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.18 as=0.58 ad=0.58 ps=4.58 pd=4.58

* arbiter enable, not pd
* It drives the gates of the sixteen graded footers, about 0.5 pF, and only
* moves with PD.
xrun_p run pd vdda vdda sky130_fd_pr__pfet_01v8_hvt w=8 l=0.18 as=2.32 ad=2.32 ps=16.58 pd=16.58
xrun_n run pd vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.18 as=0.58 ad=0.58 ps=4.58 pd=4.58

* select decode
xsel_p refselb refsel vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.18 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xsel_n refselb refsel vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* aoi22, refn = not (q1 and not refsel or q2 and refsel)
xao_p1 ao1 q1 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.18 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xao_p2 ao1 refselb vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.18 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xao_p3 refn q2 ao1 vdda sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.18 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xao_p4 refn refsel ao1 vdda sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.18 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xao_n1 refn q1 ao2 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xao_n2 ao2 refselb vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xao_n3 refn q2 ao3 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xao_n4 ao3 refsel vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* pin driver, ref = not refn and calen
* REF reads 0 outside CAL, where the reference samplers are not clocked and hold
* their last decision.
xcn_p calenb calen vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.18 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xcn_n calenb calen vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xrf_pa rf1 refn vdda vdda sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xrf_pb ref calenb rf1 vdda sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xrf_na ref refn vssa vssa sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98
xrf_nb ref calenb vssa vssa sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98

.ends gigso_refmux
