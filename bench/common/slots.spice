* event slots for an offset search
* Slot j starts at tev + j*per. START rises 100 ps into it and STOP the slot's
* skew later, both high for 2.05 ns. The skews are clo + j*cstep in the coarse
* pass (fine 0) and e<j> in a bisection step (fine 1). ngspice loses nested
* functions behind a ternary, so choices are written as sums of products.
.param fine=0 nslot=17 clo=-96p cstep=12p tev=4n per=3n
.param e0=0 e1=0 e2=0 e3=0 e4=0 e5=0 e6=0 e7=0
.csparam nslot=17 clo=-96p cstep=12p tev=4n per=3n
.csparam seeded=0 seed0=0 seed1=0 seed2=0 seed3=0 seed4=0 seed5=0 seed6=0 seed7=0

.func edge(x) = max(0, min(1, x/50p))
.func pulse(x, ton, tlen) = min(edge(x - ton), 1 - edge(x - ton - tlen))
.func slot(x) = floor((x - tev)/per)
.func inside(x) = (x >= tev) && (slot(x) < nslot)
.func local(x) = x - tev - slot(x)*per
.func bisect(j) = e0*(j == 0) + e1*(j == 1) + e2*(j == 2) + e3*(j == 3) + e4*(j == 4) + e5*(j == 5) + e6*(j == 6) + e7*(j >= 7)
.func slotskew(x) = fine*bisect(slot(x)) + (1 - fine)*(clo + slot(x)*cstep)
.func slotstart(x) = inside(x)*pulse(local(x), 100p, 2.05n)
.func slotstop(x, d) = inside(x)*pulse(local(x), 100p + d, 2.05n)
