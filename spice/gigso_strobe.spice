* gigso_strobe: self-timed sampler strobe, SCLK path and VALID buffer
.subckt gigso_strobe ss sp idles idlep sclk pd cal rdy clk clkref valid vdda vssa

* local power-down inverter
xpdn pdb pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpdp pdb pd vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* spine taps
* Each spine drives one top and one bottom device of two mirrored stacks, so both
* spines see the same gate load whatever the stack position does to it.
xtn1 both_n ss ta vssa sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18
xtn2 ta sp vssa vssa sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18
xtn3 both_n sp tb vssa sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18
xtn4 tb ss vssa vssa sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18
xtp1 both_n ss vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18
xtp2 both_n sp vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18
xbn both both_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18
xbp both both_n vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1.6 l=0.15 as=0.464 ad=0.464 ps=3.78 pd=3.78

* arm latch
* Setting also needs one spine low. Idle follows the pins while the spines lag by the
* tree delay, so after a PD release with both pins high the latch could otherwise set
* while both spines are still high (10 ps of margin at ff_hot without this term).
xan1 set_n idles a1 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xan2 a1 idlep a2 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xan3 a2 both_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xap1 set_n idles vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xap2 set_n idlep vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xap3 set_n both_n vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xqn1 armed set_n q1 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xqn2 q1 armed_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xqp1 armed set_n vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xqp2 armed armed_n vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xrn1 armed_n armed r1 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xrn2 r1 pdb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xrp1 armed_n armed vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xrp2 armed_n pdb vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* self-timed enable, armed and not CAL
xen1 enable armed_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xen2 enable cal vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xep1 e1 cal vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.18 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xep2 enable armed_n e1 vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.18 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* strobe delay
* Four slow inverters and a gate load on the second put the strobe about 0.6 ns
* after the later spine at tt (1.05 ns at ss_cold). With the strobe at 0.45 ns an
* arbiter within about 2 ps of its offset was still resolving, and a strobe 56 ps
* earlier moved every threshold by 1 to 2 ps.
xdn1 both_d1 both vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xdp1 both_d1 both vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.2 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xdn2 both_d2 both_d1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xdp2 both_d2 both_d1 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.2 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xdn3 both_d3 both_d2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xdp3 both_d3 both_d2 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.2 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xdn4 both_late both_d3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xdp4 both_late both_d3 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.2 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xdc2 vssa both_d2 vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* fire gate
xfn1 fire_n both_late f1 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xfn2 f1 enable vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.18 as=0.58 ad=0.58 ps=4.58 pd=4.58
xfp1 fire_n both_late vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98
xfp2 fire_n enable vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* SCLK gate, PD and CAL
xsn1 sclk_n sclk s1 vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xsn2 s1 cal s2 vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.18 as=0.435 ad=0.435 ps=3.58 pd=3.58
xsn3 s2 pdb vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.18 as=0.435 ad=0.435 ps=3.58 pd=3.58
xsp1 sclk_n sclk vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xsp2 sclk_n cal vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xsp3 sclk_n pdb vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* clock merge
xcn1 clk_pre fire_n c1 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcn2 c1 sclk_n vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcp1 clk_pre fire_n vdda vdda sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcp2 clk_pre sclk_n vdda vdda sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* clock buffer
* 16 um of hvt pfet gives a 65 ps rise into the 80 fF of eight sampler clocks at tt
xxn clk_n clk_pre vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xxp clk_n clk_pre vdda vdda sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xkn clk clk_n vssa vssa sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 as=1.305 ad=1.305 ps=9.58 pd=9.58
xkp clk clk_n vdda vdda sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 as=4.64 ad=4.64 ps=32.58 pd=32.58

* reference sampler clock, clk and cal
* A nor of clk_n and calb, each pfet twice the per-sampler width of xkp, so the
* two reference samplers see the edge of the code samplers. Outside CAL they
* are not clocked, which saves their strobe energy in normal mode.
xcalb_n calb cal vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xcalb_p calb cal vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.18 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xkrp1 kr1 calb vdda vdda sky130_fd_pr__pfet_01v8_hvt w=8 l=0.18 as=2.32 ad=2.32 ps=16.58 pd=16.58
xkrp2 clkref clk_n kr1 vdda sky130_fd_pr__pfet_01v8_hvt w=8 l=0.18 as=2.32 ad=2.32 ps=16.58 pd=16.58
xkrn1 clkref clk_n vssa vssa sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 as=0.319 ad=0.319 ps=2.78 pd=2.78
xkrn2 clkref calb vssa vssa sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 as=0.319 ad=0.319 ps=2.78 pd=2.78

* VALID latch, rdy_n = not (rdy or valid and clkb and pdb)
* The samplers' ready ends when their clock falls and they precharge. VALID is
* held from there until the next sampler clock, so a ready that arrives late in
* the strobe still gives a full VALID pulse, and PD clears it.
xvcb_p clkb clk vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xvcb_n clkb clk vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xvp1 rdy_n rdy v1 vdda sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xvp_hold v1 valid vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xvp_clk v1 clkb vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xvp_pd v1 pdb vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xvn1 rdy_n rdy vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xvn_hold rdy_n valid h1 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xvn_clk h1 clkb h2 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xvn_pd h2 pdb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xvn2 valid rdy_n vssa vssa sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98
xvp2 valid rdy_n vdda vdda sky130_fd_pr__pfet_01v8_hvt w=4.8 l=0.15 as=1.392 ad=1.392 ps=10.18 pd=10.18
.ends
