GIGSO gigso_refmux block bench: both selections in CAL, then parked
* Block bench, not part of signoff. Run from the repository root: ngspice -b bench/blocks/refmux_tb.spice
* make crossings runs copies with the corner, temp and vsup lines below replaced.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vsup=1.8
.include spice/gigso_refmux.spice

vdda vdda 0 {vsup}
* refsel is a macro pin, static here
vsel0 sel0_src 0 0
rsel0 sel0_src sel0 1k
csel0 sel0 0 20f
vsel1 sel1_src 0 {vsup}
rsel1 sel1_src sel1 1k
csel1 sel1 0 20f

* CAL high until 10 ns, then both muxes park
vcal cal_src 0 pwl(0 {vsup} 10n {vsup} 10.05n 0)
rcal cal_src cal 1k
ccal cal 0 20f

* reference rails, ideal 50 ps edges, each rail low for 0.5 ns in turn, in CAL and again parked
vqa1 qa1 0 pwl(0 {vsup} 1n {vsup} 1.05n 0 1.5n 0 1.55n {vsup} 13n {vsup} 13.05n 0 13.5n 0 13.55n {vsup})
vqb1 qb1 0 pwl(0 {vsup} 2n {vsup} 2.05n 0 2.5n 0 2.55n {vsup} 14n {vsup} 14.05n 0 14.5n 0 14.55n {vsup})
vqa2 qa2 0 pwl(0 {vsup} 3n {vsup} 3.05n 0 3.5n 0 3.55n {vsup} 15n {vsup} 15.05n 0 15.5n 0 15.55n {vsup})
vqb2 qb2 0 pwl(0 {vsup} 4n {vsup} 4.05n 0 4.5n 0 4.55n {vsup} 16n {vsup} 16.05n 0 16.5n 0 16.55n {vsup})

* The sense sources give the charge each rail delivers, that is the load it sees.
* mux 0 selects REF1
vs0_qa1 qa1 qa1_0 0
vs0_qb1 qb1 qb1_0 0
vs0_qa2 qa2 qa2_0 0
vs0_qb2 qb2 qb2_0 0
xmux0 qa1_0 qb1_0 qa2_0 qb2_0 sel0 cal ra0 rb0 vdda 0 gigso_refmux
cra0 ra0 0 3f
crb0 rb0 0 3f

* mux 1 selects REF2
vs1_qa1 qa1 qa1_1 0
vs1_qb1 qb1 qb1_1 0
vs1_qa2 qa2 qa2_1 0
vs1_qb2 qb2 qb2_1 0
xmux1 qa1_1 qb1_1 qa2_1 qb2_1 sel1 cal ra1 rb1 vdda 0 gigso_refmux
cra1 ra1 0 3f
crb1 rb1 0 3f

.control
set num_threads=1
tran 1p 25n 0 5p
let vsup = v(vdda)[0]
let vhalf = vsup / 2
set vh = "$&vhalf"

* falling and rising rail, 50 % to 50 %
let fall0_ra = -1
let fall0_rb = -1
let fall1_ra = -1
let fall1_rb = -1
let rise0_ra = -1
let rise1_ra = -1
meas tran fall0_ra trig v(qa1) val=$vh fall=1 targ v(ra0) val=$vh fall=1
meas tran fall0_rb trig v(qb1) val=$vh fall=1 targ v(rb0) val=$vh fall=1
meas tran fall1_ra trig v(qb2) val=$vh fall=1 targ v(ra1) val=$vh fall=1
meas tran fall1_rb trig v(qa2) val=$vh fall=1 targ v(rb1) val=$vh fall=1
meas tran rise0_ra trig v(qa1) val=$vh rise=1 targ v(ra0) val=$vh rise=1
meas tran rise1_ra trig v(qb2) val=$vh rise=1 targ v(ra1) val=$vh rise=1

* the other output and the unselected pair must leave the outputs alone
meas tran hold0_rb_min min v(rb0) from=0.9n to=1.9n
meas tran hold0_ra_min min v(ra0) from=1.9n to=2.9n
meas tran off0_min min v(ra0) from=2.9n to=4.9n
meas tran off0_rb_min min v(rb0) from=2.9n to=4.9n
meas tran off1_ra_min min v(ra1) from=0.9n to=2.9n
meas tran off1_rb_min min v(rb1) from=0.9n to=2.9n
meas tran hold1_ra_min min v(ra1) from=2.9n to=3.9n
meas tran hold1_rb_min min v(rb1) from=3.9n to=4.9n

* load on each rail, charge drawn on its falling edge over vsup
meas tran q0_qa1 integ i(vs0_qa1) from=0.95n to=1.45n
meas tran q0_qb1 integ i(vs0_qb1) from=1.95n to=2.45n
meas tran q0_qa2 integ i(vs0_qa2) from=2.95n to=3.45n
meas tran q0_qb2 integ i(vs0_qb2) from=3.95n to=4.45n
meas tran q1_qa1 integ i(vs1_qa1) from=0.95n to=1.45n
meas tran q1_qb1 integ i(vs1_qb1) from=1.95n to=2.45n
meas tran q1_qa2 integ i(vs1_qa2) from=2.95n to=3.45n
meas tran q1_qb2 integ i(vs1_qb2) from=3.95n to=4.45n
* parked, REF must read 0 whatever the rails do
meas tran park0_ra_max max v(ra0) from=12n to=20n
meas tran park0_rb_min min v(rb0) from=12n to=20n
meas tran park1_ra_max max v(ra1) from=12n to=20n
meas tran park1_rb_min min v(rb1) from=12n to=20n

* both muxes parked, rails high and refsel static
meas tran idle_current avg i(vdda) from=20n to=25n

echo "rail loads in fF with REF1 selected, then with REF2 selected"
let load0_qa1 = -1e15 * q0_qa1 / vsup
let load0_qb1 = -1e15 * q0_qb1 / vsup
let load0_qa2 = -1e15 * q0_qa2 / vsup
let load0_qb2 = -1e15 * q0_qb2 / vsup
let load1_qa1 = -1e15 * q1_qa1 / vsup
let load1_qb1 = -1e15 * q1_qb1 / vsup
let load1_qa2 = -1e15 * q1_qa2 / vsup
let load1_qb2 = -1e15 * q1_qb2 / vsup
print load0_qa1 load0_qb1 load0_qa2 load0_qb2
print load1_qa1 load1_qb1 load1_qa2 load1_qb2
let mismatch = vector(4)
let mismatch[0] = abs(load0_qa1 - load0_qb1)
let mismatch[1] = abs(load0_qa2 - load0_qb2)
let mismatch[2] = abs(load1_qa1 - load1_qb1)
let mismatch[3] = abs(load1_qa2 - load1_qb2)
let load_mismatch = vecmax(mismatch)
let fall_ps = vector(4)
let fall_ps[0] = fall0_ra
let fall_ps[1] = fall0_rb
let fall_ps[2] = fall1_ra
let fall_ps[3] = fall1_rb
let fall_ps = fall_ps * 1e12
let fall_max = vecmax(fall_ps)
let select_skew = (fall0_ra - fall1_ra) * 1e12
let rise0 = rise0_ra * 1e12
let rise1 = rise1_ra * 1e12
let hold = vector(8)
let hold[0] = hold0_rb_min
let hold[1] = hold0_ra_min
let hold[2] = off0_min
let hold[3] = off0_rb_min
let hold[4] = off1_ra_min
let hold[5] = off1_rb_min
let hold[6] = hold1_ra_min
let hold[7] = hold1_rb_min
let hold_min = vecmin(hold)
let park_low_max = park0_ra_max
if park1_ra_max > park_low_max
  let park_low_max = park1_ra_max
end
let park_high_min = park0_rb_min
if park1_rb_min < park_high_min
  let park_high_min = park1_rb_min
end
let idle_na = -1e9 * idle_current
echo "fall_max_ps = $&fall_max"
echo "rise_ref1_ps = $&rise0"
echo "rise_ref2_ps = $&rise1"
echo "select_skew_ps = $&select_skew"
echo "hold_min_v = $&hold_min"
echo "park_low_max_v = $&park_low_max"
echo "park_high_min_v = $&park_high_min"
echo "pair_load_mismatch_ff = $&load_mismatch"
echo "idle_na = $&idle_na"

* checks
* Every edge must pass the selected mux within 100 ps, the other rails and the parked
* mux must leave the outputs within 10 % of the rail, and parked REF must read 0.
let failed = 0
if (fall0_ra <= 0) | (fall0_rb <= 0) | (fall1_ra <= 0) | (fall1_rb <= 0) | (rise0_ra <= 0) | (rise1_ra <= 0)
  let failed = failed + 1
end
if (fall_max > 100) | (rise0 > 100) | (rise1 > 100)
  let failed = failed + 1
end
if hold_min < 0.9*vsup
  let failed = failed + 1
end
if (park_low_max > 0.1*vsup) | (park_high_min < 0.9*vsup)
  let failed = failed + 1
end
echo "failed_checks = $&failed"
.endc
.end
