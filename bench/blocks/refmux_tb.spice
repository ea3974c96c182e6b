GIGSO gigso_refmux block bench, run by hand at tt, ss_cold and ff_hot
* Block bench, not part of signoff. For ss_cold use "ss", -40 and 1.62, for ff_hot "ff", 85 and 1.98.
* Run from the repository root: ngspice -b bench/blocks/refmux_tb.spice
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

* reference rails, ideal 50 ps edges, each rail low for 0.5 ns in turn
vqa1 qa1 0 pwl(0 {vsup} 1n {vsup} 1.05n 0 1.5n 0 1.55n {vsup})
vqb1 qb1 0 pwl(0 {vsup} 2n {vsup} 2.05n 0 2.5n 0 2.55n {vsup})
vqa2 qa2 0 pwl(0 {vsup} 3n {vsup} 3.05n 0 3.5n 0 3.55n {vsup})
vqb2 qb2 0 pwl(0 {vsup} 4n {vsup} 4.05n 0 4.5n 0 4.55n {vsup})

* The sense sources give the charge each rail delivers, that is the load it sees.
* mux 0 selects REF1
vs0_qa1 qa1 qa1_0 0
vs0_qb1 qb1 qb1_0 0
vs0_qa2 qa2 qa2_0 0
vs0_qb2 qb2 qb2_0 0
xmux0 qa1_0 qb1_0 qa2_0 qb2_0 sel0 ra0 rb0 vdda 0 gigso_refmux
cra0 ra0 0 3f
crb0 rb0 0 3f

* mux 1 selects REF2
vs1_qa1 qa1 qa1_1 0
vs1_qb1 qb1 qb1_1 0
vs1_qa2 qa2 qa2_1 0
vs1_qb2 qb2 qb2_1 0
xmux1 qa1_1 qb1_1 qa2_1 qb2_1 sel1 ra1 rb1 vdda 0 gigso_refmux
cra1 ra1 0 3f
crb1 rb1 0 3f

.control
set num_threads=1
tran 1p 25n 0 5p
let vsup = v(vdda)[0]
let vhalf = vsup / 2
set vh = "$&vhalf"

* falling and rising rail, 50 % to 50 %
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
* both muxes, rails high and refsel static
meas tran idle_current avg i(vdda) from=15n to=25n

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
.endc
.end
