* event slots for an offset search
* Slot j starts at tev + j*per. START rises 100 ps into it and STOP the slot's
* skew later, both high for 2.05 ns. The skews are clo + j*cstep in the coarse
* pass (fine 0) and skew<j> in a bisection step (fine 1). ngspice loses nested
* functions behind a ternary, so choices are written as sums of products.
.param nslot=17 clo=-96p cstep=12p tev=3n per=3n

* search controls
* The pass and the skews (in ps) are source levels, which alter sets between
* runs without the reset and netlist expansion that alterparam needs.
vfine fine 0 0
vskew0 skew0 0 0
vskew1 skew1 0 0
vskew2 skew2 0 0
vskew3 skew3 0 0
vskew4 skew4 0 0
vskew5 skew5 0 0
vskew6 skew6 0 0
vskew7 skew7 0 0
.csparam nslot=17 clo=-96p cstep=12p tev=3n per=3n
.csparam seeded=0 bracket=16p seedsteps=7 seed0=0 seed1=0 seed2=0 seed3=0 seed4=0 seed5=0 seed6=0 seed7=0

.func edge(x) = max(0, min(1, x/50p))
.func pulse(x, ton, tlen) = min(edge(x - ton), 1 - edge(x - ton - tlen))
.func slot(x) = floor((x - tev)/per)
.func inside(x) = (x >= tev) && (slot(x) < nslot)
.func local(x) = x - tev - slot(x)*per
.func bisect(j) = 1p*(v(skew0)*(j == 0) + v(skew1)*(j == 1) + v(skew2)*(j == 2) + v(skew3)*(j == 3) + v(skew4)*(j == 4) + v(skew5)*(j == 5) + v(skew6)*(j == 6) + v(skew7)*(j >= 7))
.func slotskew(x) = v(fine)*bisect(slot(x)) + (1 - v(fine))*(clo + slot(x)*cstep)
.func slotstart(x) = inside(x)*pulse(local(x), 100p, 2.05n)
.func slotstop(x, d) = inside(x)*pulse(local(x), 100p + d, 2.05n)
