* gigso_tree: gated START/STOP buffer with centre-driven spine
.subckt gigso_tree in pd spine idle vdda vssa

* local power-down inverter
xpdn pdb pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpdp pdb pd vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* power-down gate
* The pin device sits next to the output, so its edge never waits on the stack node.
* Its threshold mismatch over the pin slope is most of the random START-to-STOP skew,
* hence 10 um. Wider devices slow the pin and gain little.
xgn1 gate in mid vssa sky130_fd_pr__nfet_01v8 w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58
xgn2 mid pdb vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58
* wide hvt pull-up keeps the falling spine edge within 90 ps of the rising one at tt
xgp1 gate in vdda vdda sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
xgp2 gate pdb vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.18 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* spine driver
* 30 um of hvt pfet sets the 20-80 % rise into 150 fF near 60 ps at tt
xdn spine gate vssa vssa sky130_fd_pr__nfet_01v8 w=7 l=0.15 as=2.03 ad=2.03 ps=14.58 pd=14.58
xdp spine gate vdda vdda sky130_fd_pr__pfet_01v8_hvt w=30 l=0.15 as=8.7 ad=8.7 ps=60.58 pd=60.58

* idle detect
xin1 idle in vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xin2 idle pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xip1 stack pd vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.18 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xip2 idle in stack vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.18 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
.ends
