* gigso_ready: VALID source, high once all ten samplers have decided
.subckt gigso_ready r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 rdy vdda vssa

* two nand3 and a nand4
xg0_p1 g0 r0 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xg0_p2 g0 r1 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xg0_p3 g0 r2 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xg0_n1 g0 r0 g0_1 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xg0_n2 g0_1 r1 g0_2 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xg0_n3 g0_2 r2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xg1_p1 g1 r3 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xg1_p2 g1 r4 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xg1_p3 g1 r5 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xg1_n1 g1 r3 g1_1 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xg1_n2 g1_1 r4 g1_2 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xg1_n3 g1_2 r5 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xg2_p1 g2 r6 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xg2_p2 g2 r7 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xg2_p3 g2 r8 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xg2_p4 g2 r9 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xg2_n1 g2 r6 g2_1 vssa sky130_fd_pr__nfet_01v8 w=1.12 l=0.15 as=0.3248 ad=0.3248 ps=2.82 pd=2.82
xg2_n2 g2_1 r7 g2_2 vssa sky130_fd_pr__nfet_01v8 w=1.12 l=0.15 as=0.3248 ad=0.3248 ps=2.82 pd=2.82
xg2_n3 g2_2 r8 g2_3 vssa sky130_fd_pr__nfet_01v8 w=1.12 l=0.15 as=0.3248 ad=0.3248 ps=2.82 pd=2.82
xg2_n4 g2_3 r9 vssa vssa sky130_fd_pr__nfet_01v8 w=1.12 l=0.15 as=0.3248 ad=0.3248 ps=2.82 pd=2.82

* nor3
* The series pull-ups are standard Vt, since three hvt pfets in series took
* 180 ps at ss_cold. In power-down the output is low, and at 0.18 um the stack
* leaks well under 1 nA at ff_hot.
xh_p1 h1 g0 vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.18 as=0.87 ad=0.87 ps=6.58 pd=6.58
xh_p2 h2 g1 h1 vdda sky130_fd_pr__pfet_01v8 w=3 l=0.18 as=0.87 ad=0.87 ps=6.58 pd=6.58
xh_p3 rdy g2 h2 vdda sky130_fd_pr__pfet_01v8 w=3 l=0.18 as=0.87 ad=0.87 ps=6.58 pd=6.58
xh_n1 rdy g0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xh_n2 rdy g1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xh_n3 rdy g2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
.ends
