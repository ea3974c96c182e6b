* gigso_wires: estimated wire loads until the core is drawn

* spine, centre fed
* Metal 2, 0.3 um wide, about 0.4 ohm and 0.15 fF per um with its shields.
* The references and the strobe tap sit at the centre, the arbiters at a 12 um
* pitch either side of the 30 um reference pair.
.subckt gigso_spine centre tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tapr taps vssa
rcr centre tapr 1
rcs centre taps 1
rl3 centre tap3 12
rl2 tap3 tap2 5
rl1 tap2 tap1 5
rl0 tap1 tap0 5
rr4 centre tap4 12
rr5 tap4 tap5 5
rr6 tap5 tap6 5
rr7 tap6 tap7 5
cc centre vssa 2f
cr tapr vssa 1f
cs taps vssa 1f
c0 tap0 vssa 1f
c1 tap1 vssa 2f
c2 tap2 vssa 2f
c3 tap3 vssa 3f
c4 tap4 vssa 3f
c5 tap5 vssa 2f
c6 tap6 vssa 2f
c7 tap7 vssa 1f
.ends

* arbiter rails to the samplers
* About 20 um of metal 1 each.
.subckt gigso_rail rail vssa
c1 rail vssa 3f
.ends
