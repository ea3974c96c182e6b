GIGSO gigso_tree block bench: pin to spine edges, idle detect and power-down
* Block bench, not part of signoff. Run from the repository root: ngspice -b bench/blocks/tree_tb.spice
* make crossings runs copies with the corner, temp and vsup lines below replaced.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vsup=1.8
.include spice/gigso_tree.spice

* supplies
vdda vdda 0 {vsup}

* pins, 1 kOhm and 20 fF with 50 ps edges
* PD high with the pins low, then with the pins high, then released with the pins high
vpd pd_src 0 pwl(0 {vsup} 600n {vsup} 600.05n 0)
rpd pd_src pd 1k
cpd pd 0 20f
vstart start_src 0 pwl(0 0 300n 0 300.05n {vsup} 602n {vsup} 602.05n 0 605n 0 605.05n {vsup} 607n {vsup} 607.05n 0)
rstart start_src start 1k
cstart start 0 20f
vstop stop_src 0 pwl(0 0 300n 0 300.05n {vsup} 602n {vsup} 602.05n 0 605n 0 605.05n {vsup} 607n {vsup} 607.05n 0)
rstop stop_src stop 1k
cstop stop 0 20f

* trees
xstart start pd spine_start idle_start vdda 0 gigso_tree
xstop stop pd spine_stop idle_stop vdda 0 gigso_tree

* spine loads, wire and taps lumped on each side of the centre feed
rsa spine_start sa1 40
rsb spine_start sa2 40
csa sa1 0 75f
csb sa2 0 75f
rpa spine_stop pa1 40
rpb spine_stop pa2 40
cpa pa1 0 75f
cpb pa2 0 75f
cis idle_start 0 2f
cip idle_stop 0 2f

.control
set num_threads=1
save v(vdda) v(start) v(stop) v(spine_start) v(spine_stop) v(idle_start) i(vdda)
tran 2p 610n 0 10p
meas tran vs find v(vdda) at=1n
let half = vs / 2
let low = vs * 0.2
let high = vs * 0.8

* power-down current, both trees, last 100 ns of each state
meas tran q_low integ i(vdda) from=200n to=300n
meas tran q_high integ i(vdda) from=500n to=600n
let pd_na_pins_low = -q_low / 100n / 2 * 1e9
let pd_na_pins_high = -q_high / 100n / 2 * 1e9
meas tran spine_pd_max max v(spine_start) from=300n to=600n

* START tree, pin to spine
let delay_rise = -1
let delay_fall = -1
let edge_rise = -1
let edge_fall = -1
let idle_delay = -1
let t_start = 0
let t_stop = 1
meas tran delay_rise trig v(start) val=$&half rise=2 targ v(spine_start) val=$&half rise=2
meas tran delay_fall trig v(start) val=$&half fall=2 targ v(spine_start) val=$&half fall=2
meas tran edge_rise trig v(spine_start) val=$&low rise=2 targ v(spine_start) val=$&high rise=2
meas tran edge_fall trig v(spine_start) val=$&high fall=2 targ v(spine_start) val=$&low fall=2
meas tran idle_delay trig v(start) val=$&half fall=2 targ v(idle_start) val=$&half rise=2

* START and STOP rise and fall, both trees
meas tran q_pair integ i(vdda) from=604.5n to=609.5n
let energy_pj = -q_pair * vs * 1e12

* identical stimulus, so any skew here is systematic
meas tran t_start when v(spine_start)=$&half rise=2
meas tran t_stop when v(spine_stop)=$&half rise=2
let skew_ps = (t_stop - t_start) * 1e12

let delay_rise_ps = delay_rise * 1e12
let delay_fall_ps = delay_fall * 1e12
let edge_rise_ps = edge_rise * 1e12
let edge_fall_ps = edge_fall * 1e12
let idle_delay_ps = idle_delay * 1e12
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "edge_rise_ps = $&edge_rise_ps"
echo "edge_fall_ps = $&edge_fall_ps"
echo "idle_delay_ps = $&idle_delay_ps"
echo "energy_pair_pj = $&energy_pj"
echo "skew_ps = $&skew_ps"
echo "pd_na_pins_low = $&pd_na_pins_low"
echo "pd_na_pins_high = $&pd_na_pins_high"
echo "spine_pd_max_v = $&spine_pd_max"

* checks
* Both edges and idle must come through, the spine must stay low in power-down, and
* the two trees must match within 1 ps.
let failed = 0
if (delay_rise <= 0) | (delay_fall <= 0) | (edge_rise <= 0) | (edge_fall <= 0) | (idle_delay <= 0)
  let failed = failed + 1
end
if spine_pd_max > 0.1*vs
  let failed = failed + 1
end
if abs(skew_ps) > 1
  let failed = failed + 1
end
echo "failed_checks = $&failed"
.endc
.end
