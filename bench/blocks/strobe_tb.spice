GIGSO gigso_strobe block bench: self-timed strobe, SCLK path, power-down and VALID through gigso_ready
* Block bench, not part of signoff. Run from the repository root: ngspice -b bench/blocks/strobe_tb.spice
* make crossings runs copies with the corner, temp and vsup lines below replaced.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vsup=1.8
.include spice/gigso_tree.spice
.include spice/gigso_strobe.spice
.include spice/gigso_ready.spice

* supplies, trees and strobe apart
vtree vtree 0 {vsup}
vstrobe vstrobe 0 {vsup}

* pins, 1 kOhm and 20 fF with 50 ps edges
* PD high for 200 ns (pins low, then high), released with both pins high, three pairs
* (STOP 20 ps late, START 30 ps late, together), then five CAL cycles at 1 GHz
vpd pd_src 0 pwl(0 {vsup} 200n {vsup} 200.05n 0 232n 0 232.05n {vsup})
rpd pd_src pd 1k
cpd pd 0 20f
vcal cal_src 0 pwl(0 0 224n 0 224.05n {vsup} 232.5n {vsup} 232.55n 0)
rcal cal_src cal 1k
ccal cal 0 20f
vstart start_src 0 pwl(0 0 100n 0 100.05n {vsup} 204n {vsup} 204.05n 0
+ 207n 0 207.05n {vsup} 210n {vsup} 210.05n 0
+ 213.03n 0 213.08n {vsup} 216.05n {vsup} 216.1n 0
+ 219n 0 219.05n {vsup} 222n {vsup} 222.05n 0
+ 226n 0 226.05n {vsup} 226.5n {vsup} 226.55n 0 227n 0 227.05n {vsup} 227.5n {vsup} 227.55n 0
+ 228n 0 228.05n {vsup} 228.5n {vsup} 228.55n 0 229n 0 229.05n {vsup} 229.5n {vsup} 229.55n 0
+ 230n 0 230.05n {vsup} 230.5n {vsup} 230.55n 0)
rstart start_src start 1k
cstart start 0 20f
vstop stop_src 0 pwl(0 0 100n 0 100.05n {vsup} 204.1n {vsup} 204.15n 0
+ 207.02n 0 207.07n {vsup} 210.02n {vsup} 210.07n 0
+ 213n 0 213.05n {vsup} 216n {vsup} 216.05n 0
+ 219n 0 219.05n {vsup} 222n {vsup} 222.05n 0
+ 226.01n 0 226.06n {vsup} 226.51n {vsup} 226.56n 0 227.01n 0 227.06n {vsup} 227.51n {vsup} 227.56n 0
+ 228.01n 0 228.06n {vsup} 228.51n {vsup} 228.56n 0 229.01n 0 229.06n {vsup} 229.51n {vsup} 229.56n 0
+ 230.01n 0 230.06n {vsup} 230.51n {vsup} 230.56n 0)
rstop stop_src stop 1k
cstop stop 0 20f
vsclk sclk_src 0 pwl(0 0 226.35n 0 226.4n {vsup} 226.85n {vsup} 226.9n 0 227.35n 0 227.4n {vsup} 227.85n {vsup} 227.9n 0
+ 228.35n 0 228.4n {vsup} 228.85n {vsup} 228.9n 0 229.35n 0 229.4n {vsup} 229.85n {vsup} 229.9n 0
+ 230.35n 0 230.4n {vsup} 230.85n {vsup} 230.9n 0)
rsclk sclk_src sclk 1k
csclk sclk 0 20f

* trees and spine loads
xstart start pd ss idle_start vtree 0 gigso_tree
xstop stop pd sp idle_stop vtree 0 gigso_tree
rsa ss ss1 40
rsb ss ss2 40
csa ss1 0 72f
csb ss2 0 72f
rpa sp sp1 40
rpb sp sp2 40
cpa sp1 0 72f
cpb sp2 0 72f

* strobe, eight code sampler clocks, two reference sampler clocks and the VALID pin
xstrobe ss sp idle_start idle_stop sclk pd cal rdy clk clkref valid vstrobe 0 gigso_strobe
cclk clk 0 80f
cclkref clkref 0 20f
cvalid valid 0 10f

* sampler ready stand-ins
* The code samplers' ready follows clk both ways after 150 ps. The reference
* samplers' ready follows clkref after 200 ps, so in CAL VALID is timed from
* ready8, and reads high while CAL is low or PD high, as their enable makes it.
aclk [clk clkref cal pd] [clk_d clkref_d cal_d pd_d] to_digital
.model to_digital adc_bridge(in_low={vsup/2-0.01} in_high={vsup/2+0.01} rise_delay=1e-12 fall_delay=1e-12)
acode clk_d ready_code_d code_ready
.model code_ready d_buffer(rise_delay=150p fall_delay=150p)
aref clkref_d ref_clocked_d ref_ready
.model ref_ready d_buffer(rise_delay=200p fall_delay=200p)
acalen [cal_d ~pd_d] calen_d calen_and
.model calen_and d_and(rise_delay=1e-12 fall_delay=1e-12)
aref_idle [ref_clocked_d ~calen_d] ready_ref_d ref_idle
.model ref_idle d_or(rise_delay=1e-12 fall_delay=1e-12)
aready [ready_code_d ready_ref_d] [ready_code ready8] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vsup} t_rise=50p t_fall=50p)
xready ready_code ready_code ready_code ready_code ready_code ready_code ready_code ready_code ready8 ready8 rdy vstrobe 0 gigso_ready

.control
set num_threads=1
save v(vstrobe) v(ss) v(sp) v(sclk) v(clk) v(clkref) v(ready_code) v(ready8) v(rdy) v(valid) i(vstrobe)
tran 2p 234n 0 10p
meas tran vs find v(vstrobe) at=1n
let half = vs / 2
let low = vs * 0.2
let high = vs * 0.8

* power-down current, last 50 ns of each state
meas tran q_low integ i(vstrobe) from=50n to=100n
meas tran q_high integ i(vstrobe) from=150n to=200n
let pd_na_pins_low = -q_low / 50n * 1e9
let pd_na_pins_high = -q_high / 50n * 1e9

* clk rising edges per phase
let n = length(time)
let above = v(clk) gt half
let now = above[1,n-1]
let before = above[0,n-2]
let t = time[1,n-1]
let up = now gt before
let fired_pd = mean(up * (t lt 199.5n)) * (n - 1)
let fired_release = mean(up * (t gt 199.5n) * (t lt 206.9n)) * (n - 1)
let fired_pair1 = mean(up * (t gt 206.9n) * (t lt 212.9n)) * (n - 1)
let fired_pair2 = mean(up * (t gt 212.9n) * (t lt 218.9n)) * (n - 1)
let fired_pair3 = mean(up * (t gt 218.9n) * (t lt 224n)) * (n - 1)
let fired_cal = mean(up * (t gt 224n) * (t lt 232n)) * (n - 1)
let fired_after = mean(up * (t gt 232n)) * (n - 1)
let valid_above = v(valid) gt half
let valid_now = valid_above[1,n-1]
let valid_before = valid_above[0,n-2]
let valid_edges = mean(valid_now gt valid_before) * (n - 1)
meas tran clk_pd_max max v(clk) from=0 to=206.9n

* clkref rising edges, in CAL and outside it
let ref_above = v(clkref) gt half
let ref_up = ref_above[1,n-1] gt ref_above[0,n-2]
let fired_ref_cal = mean(ref_up * (t gt 224n) * (t lt 232n)) * (n - 1)
let fired_ref_normal = mean(ref_up * ((t lt 224n) + (t gt 232n))) * (n - 1)

* normal mode, later spine to clk
let delay_pair1 = -1
let delay_pair2 = -1
let delay_fall = -1
let edge_rise = -1
let edge_fall = -1
let valid_rise = -1
let valid_fall = -1
let delay_sclk = -1
let delay_sclk_fall = -1
let t_ss = 0
let t_sp = 1
meas tran delay_pair1 trig v(sp) val=$&half rise=2 targ v(clk) val=$&half rise=1
meas tran delay_pair2 trig v(ss) val=$&half rise=3 targ v(clk) val=$&half rise=2
meas tran delay_fall trig v(ss) val=$&half fall=2 targ v(clk) val=$&half fall=1
meas tran edge_rise trig v(clk) val=$&low rise=1 targ v(clk) val=$&high rise=1
meas tran edge_fall trig v(clk) val=$&high fall=1 targ v(clk) val=$&low fall=1
* The reference samplers read ready in normal mode, so the code samplers' ready comes
* last there. VALID is held until the next sampler clock.
meas tran valid_rise trig v(ready_code) val=$&half rise=1 targ v(valid) val=$&half rise=1
meas tran valid_fall trig v(clk) val=$&half rise=2 targ v(valid) val=$&half fall=1

* CAL, SCLK pin to clk
meas tran delay_sclk trig v(sclk) val=$&half rise=1 targ v(clk) val=$&half rise=4
meas tran delay_sclk_fall trig v(sclk) val=$&half fall=1 targ v(clk) val=$&half fall=4

* tap symmetry, both pins together
meas tran t_ss when v(ss)=$&half rise=4
meas tran t_sp when v(sp)=$&half rise=4
let skew_ps = (t_sp - t_ss) * 1e12

* one conversion, strobe and ready gate supply
meas tran q_conv integ i(vstrobe) from=206.9n to=212.9n
let energy_pj = -q_conv * vs * 1e12

let delay_pair1_ps = delay_pair1 * 1e12
let delay_pair2_ps = delay_pair2 * 1e12
let delay_fall_ps = delay_fall * 1e12
let edge_rise_ps = edge_rise * 1e12
let edge_fall_ps = edge_fall * 1e12
let valid_rise_ps = valid_rise * 1e12
let valid_fall_ps = valid_fall * 1e12
let delay_sclk_ps = delay_sclk * 1e12
let delay_sclk_fall_ps = delay_sclk_fall * 1e12
echo "fired_pd = $&fired_pd"
echo "fired_release = $&fired_release"
echo "fired_pair1 = $&fired_pair1"
echo "fired_pair2 = $&fired_pair2"
echo "fired_pair3 = $&fired_pair3"
echo "fired_cal = $&fired_cal"
echo "fired_after = $&fired_after"
echo "fired_ref_cal = $&fired_ref_cal"
echo "fired_ref_normal = $&fired_ref_normal"
echo "valid_edges = $&valid_edges"
echo "clk_pd_max_v = $&clk_pd_max"
echo "delay_pair1_ps = $&delay_pair1_ps"
echo "delay_pair2_ps = $&delay_pair2_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "edge_rise_ps = $&edge_rise_ps"
echo "edge_fall_ps = $&edge_fall_ps"
echo "valid_rise_ps = $&valid_rise_ps"
echo "valid_fall_ps = $&valid_fall_ps"
echo "delay_sclk_ps = $&delay_sclk_ps"
echo "delay_sclk_fall_ps = $&delay_sclk_fall_ps"
echo "skew_ps = $&skew_ps"
echo "energy_pj = $&energy_pj"
echo "pd_na_pins_low = $&pd_na_pins_low"
echo "pd_na_pins_high = $&pd_na_pins_high"

* checks
* No strobe in power-down, at the release or after CAL, exactly one per conversion and
* one per SCLK cycle, the reference samplers' clock in CAL only, a VALID edge for each
* conversion and cycle, every delay found and the taps matched within 1 ps. The edge
* counts are means times a length, so they are compared to whole numbers within 0.5.
let failed = 0
if (fired_pd > 0.5) | (fired_release > 0.5) | (fired_after > 0.5) | (clk_pd_max > 0.1*vs) | (fired_ref_normal > 0.5)
  let failed = failed + 1
end
if (abs(fired_pair1 - 1) > 0.5) | (abs(fired_pair2 - 1) > 0.5) | (abs(fired_pair3 - 1) > 0.5) | (abs(fired_cal - 5) > 0.5) | (abs(fired_ref_cal - 5) > 0.5)
  let failed = failed + 1
end
if abs(valid_edges - 8) > 0.5
  let failed = failed + 1
end
if (delay_pair1 <= 0) | (delay_pair2 <= 0) | (delay_fall <= 0) | (valid_rise <= 0) | (valid_fall <= 0) | (delay_sclk <= 0)
  let failed = failed + 1
end
if abs(skew_ps) > 1
  let failed = failed + 1
end
echo "failed_checks = $&failed"
.endc
.end
