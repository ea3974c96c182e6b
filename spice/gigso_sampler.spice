* GIGSO sampler: StrongARM latch, NAND SR latch and pin driver
.subckt gigso_sampler inp inn clk en q rdy vdda vssa

* clocked tail and input pair
xtail tail clk vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xin_set mid_set inp tail vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 1 to 2 fF on each arbiter rail
xin_reset mid_reset inn tail vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ same as xin_set

* Bleeders discharge both mid nodes when both inputs sit low, as they do while the arbiter
* is undecided, so the latch still decides within the strobe. The wider reset bleeder
* breaks that tie toward 0. A decided arbiter puts one input at the rail, far
* beyond this imbalance, so it moves no threshold of a resolved arbiter.
xbleed_set mid_set vdda tail vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xbleed_reset mid_reset vdda tail vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* regenerative pair
xcross_n_set setb resetb mid_set vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcross_n_reset resetb setb mid_reset vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcross_p_set setb resetb vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78
xcross_p_reset resetb setb vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78

* precharge
xpre_set setb clk vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18 $ full precharge in 0.5 ns at ss_cold
xpre_reset resetb clk vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18
xpre_mid_set mid_set clk vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpre_mid_reset mid_reset clk vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* The tail is precharged as well. Left floating, it creeps up through the input pair after
* the last strobe, and that charging current reads as nA of power-down current for 100 ns.
xpre_tail tail clk vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* set nand, qlatch = nand(setb, qlatchb)
xlatch_set_p qlatch setb vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xlatch_set_hold qlatch qlatchb vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xlatch_set_nt qlatch qlatchb set_stack vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xlatch_set_nb set_stack setb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* reset nand, qlatchb = nand(resetb, qlatch)
* Its resetb inputs are sized like the driver inputs on setb, so setb and resetb carry the same load.
xlatch_reset_p qlatchb resetb vdda vdda sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ matches xdrive_p_set
xlatch_reset_hold qlatchb qlatch vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xlatch_reset_nt qlatchb qlatch reset_stack vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlatch_reset_nb reset_stack resetb vssa vssa sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ matches xdrive_n_set

* The driver repeats the set nand outside the loop. q rises one gate after setb falls,
* and the pin never loads the latch.
xdrive_p_set q setb vdda vdda sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ 20 fF to 90 % in 0.4 ns at ss_cold
xdrive_p_hold q qlatchb vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.18 as=0.174 ad=0.174 ps=1.78 pd=1.78
xdrive_n_hold q qlatchb drive_stack vssa sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98
xdrive_n_set drive_stack setb vssa vssa sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98

* ready detect, rdy = (setb or resetb clearly low) or not en
* Both latch nodes fall together before they split, and with equal inputs they
* can stay there. The nand that sees them has weak hvt pull-ups against a wide
* nfet stack, so it trips only once one node is far below the level where the
* two fall together. A sampler that is not clocked (en low) reads as ready.
xdone_p_set doneb_n setb vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
xdone_p_reset doneb_n resetb vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
xdone_n_set doneb_n setb done_stack vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xdone_n_reset done_stack resetb vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xdoneb_p doneb doneb_n vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xdoneb_n doneb doneb_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

xrdy_pa rdy doneb vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xrdy_pb rdy en vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xrdy_na rdy doneb rdy_stack vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xrdy_nb rdy_stack en vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

.ends gigso_sampler
