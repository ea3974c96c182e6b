GIGSO gigso_sampler block bench: decisions, clk to q, part-way rails and power-down hold
* Block bench, not part of signoff. Run from the repository root: ngspice -b bench/blocks/sampler_tb.spice
* make crossings runs copies with the corner, temp and vsup lines below replaced.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vsup=1.8
.include spice/gigso_sampler.spice

* Eight strobes at 1 GHz (SCLK timing), one long strobe from 10 ns to 15.5 ns, then clk
* stays low as in power-down. Arbiter rails are ideal, one rail falls in 0.1 ns, 0.3 ns
* before each strobe, and both return high 0.1 ns after the strobe ends.
vclk clk 0 pwl(0 0 0.975n 0 1.025n {vsup} 1.475n {vsup} 1.525n 0
+ 1.975n 0 2.025n {vsup} 2.475n {vsup} 2.525n 0 2.975n 0 3.025n {vsup} 3.475n {vsup} 3.525n 0
+ 3.975n 0 4.025n {vsup} 4.475n {vsup} 4.525n 0 4.975n 0 5.025n {vsup} 5.475n {vsup} 5.525n 0
+ 5.975n 0 6.025n {vsup} 6.475n {vsup} 6.525n 0 6.975n 0 7.025n {vsup} 7.475n {vsup} 7.525n 0
+ 7.975n 0 8.025n {vsup} 8.475n {vsup} 8.525n 0 9.975n 0 10.025n {vsup} 15.475n {vsup} 15.525n 0)

* main sampler, q = 1 0 1 1 0 0 1 0, then 0 in the long strobe
vmain vmain 0 {vsup}
vclk_main clk clk_main 0
vinp_main inp_main 0 pwl(0 {vsup} 1.7n {vsup} 1.8n 0 2.6n 0 2.65n {vsup} 4.7n {vsup} 4.8n 0 5.6n 0 5.65n {vsup}
+ 5.7n {vsup} 5.8n 0 6.6n 0 6.65n {vsup} 7.7n {vsup} 7.8n 0 8.6n 0 8.65n {vsup} 9.7n {vsup} 9.8n 0 15.6n 0 15.65n {vsup})
vinn_main inn_main 0 pwl(0 {vsup} 0.7n {vsup} 0.8n 0 1.6n 0 1.65n {vsup} 2.7n {vsup} 2.8n 0 3.6n 0 3.65n {vsup}
+ 3.7n {vsup} 3.8n 0 4.6n 0 4.65n {vsup} 6.7n {vsup} 6.8n 0 7.6n 0 7.65n {vsup})
xmain inp_main inn_main clk_main vmain q_main rdy_main vmain 0 gigso_sampler
cq_main q_main 0 20f
crdy_main rdy_main 0 2f

* mirror sampler, complementary decisions, so it holds q = 1 in power-down
vmirror vmirror 0 {vsup}
vinp_mirror inp_mirror 0 pwl(0 {vsup} 0.7n {vsup} 0.8n 0 1.6n 0 1.65n {vsup} 2.7n {vsup} 2.8n 0 3.6n 0 3.65n {vsup}
+ 3.7n {vsup} 3.8n 0 4.6n 0 4.65n {vsup} 6.7n {vsup} 6.8n 0 7.6n 0 7.65n {vsup})
vinn_mirror inn_mirror 0 pwl(0 {vsup} 1.7n {vsup} 1.8n 0 2.6n 0 2.65n {vsup} 4.7n {vsup} 4.8n 0 5.6n 0 5.65n {vsup}
+ 5.7n {vsup} 5.8n 0 6.6n 0 6.65n {vsup} 7.7n {vsup} 7.8n 0 8.6n 0 8.65n {vsup} 9.7n {vsup} 9.8n 0 15.6n 0 15.65n {vsup})
xmirror inp_mirror inn_mirror clk vmirror q_mirror rdy_mirror vmirror 0 gigso_sampler
cq_mirror q_mirror 0 20f

* reference sampler, one CAL read of START won on its own clock, then normal mode
* Outside CAL its clock and enable are low and the unpowered reference lets both
* inputs float up, so it must hold its bit and read ready at every code strobe.
vref vref 0 {vsup}
vclk_ref clk_ref 0 pwl(0 0 0.2n 0 0.25n {vsup} 0.6n {vsup} 0.65n 0)
ven_ref en_ref 0 pwl(0 {vsup} 0.7n {vsup} 0.75n 0)
vinn_ref inn_ref 0 pwl(0 0 0.7n 0 0.75n {vsup})
xref vref inn_ref clk_ref en_ref q_ref rdy_ref vref 0 gigso_sampler
cq_ref q_ref 0 20f

* Part-way rails between full set decisions, so q has to fall each time. Strobes 2, 4 and 6
* see both rails at 0.5 vsup, 0 and 0.7 vsup, strobe 8 sees inn falling through the edge.
vpart vpart 0 {vsup}
vinp_part inp_part 0 pwl(0 {vsup} 1.7n {vsup} 1.8n {0.5*vsup} 2.6n {0.5*vsup} 2.65n {vsup}
+ 3.7n {vsup} 3.8n 0 4.6n 0 4.65n {vsup} 5.7n {vsup} 5.8n {0.7*vsup} 6.6n {0.7*vsup} 6.65n {vsup})
vinn_part inn_part 0 pwl(0 {vsup} 0.7n {vsup} 0.8n 0 1.6n 0 1.65n {vsup} 1.7n {vsup} 1.8n {0.5*vsup} 2.6n {0.5*vsup} 2.65n {vsup}
+ 2.7n {vsup} 2.8n 0 3.6n 0 3.65n {vsup} 3.7n {vsup} 3.8n 0 4.6n 0 4.65n {vsup} 4.7n {vsup} 4.8n 0 5.6n 0 5.65n {vsup}
+ 5.7n {vsup} 5.8n {0.7*vsup} 6.6n {0.7*vsup} 6.65n {vsup} 6.7n {vsup} 6.8n 0 7.6n 0 7.65n {vsup}
+ 7.85n {vsup} 8.15n 0 8.6n 0 8.65n {vsup})
xpart inp_part inn_part clk vpart q_part rdy_part vpart 0 gigso_sampler
cq_part q_part 0 20f
crdy_part rdy_part 0 2f

.control
set num_threads=1
tran 1p 120n 0 5p
let vsup = v(vmain)[0]
let vhalf = vsup / 2
let vlow = vsup / 10
let vhigh = vsup * 0.9
set vh = "$&vhalf"
set vl = "$&vlow"
set vx = "$&vhigh"

* clk to q, strobe 3 sets and strobe 5 clears the main sampler
let clk_q_rise = -1
let clk_q90_rise = -1
let clk_q_fall = -1
let clk_q10_fall = -1
let clk_rdy = -1
meas tran clk_q_rise trig v(clk) val=$vh rise=3 targ v(q_main) val=$vh rise=1 td=2.9n
meas tran clk_q90_rise trig v(clk) val=$vh rise=3 targ v(q_main) val=$vx rise=1 td=2.9n
meas tran clk_q_fall trig v(clk) val=$vh rise=5 targ v(q_main) val=$vh fall=1 td=4.9n
meas tran clk_q10_fall trig v(clk) val=$vh rise=5 targ v(q_main) val=$vl fall=1 td=4.9n
meas tran clk_rdy trig v(clk) val=$vh rise=3 targ v(rdy_main) val=$vh rise=1 td=2.9n

* energy per strobe from vdda, q rising, q held at 1, q falling, q held at 0
meas tran q_set integ i(vmain) from=2.8n to=3.8n
meas tran q_hold1 integ i(vmain) from=3.8n to=4.8n
meas tran q_clear integ i(vmain) from=4.8n to=5.8n
meas tran q_hold0 integ i(vmain) from=5.8n to=6.8n
let energy_set_fJ = -1e15 * q_set * vsup
let energy_hold1_fJ = -1e15 * q_hold1 * vsup
let energy_clear_fJ = -1e15 * q_clear * vsup
let energy_hold0_fJ = -1e15 * q_hold0 * vsup

* clk and rail input capacitance from the charge on one edge
meas tran q_clk integ i(vclk_main) from=2.9n to=3.4n
meas tran q_inn integ i(vinn_main) from=2.65n to=2.95n
let cclk_fF = 1e15 * q_clk / vsup
let cinn_fF = abs(1e15 * q_inn / vsup)

* reference sampler, lowest q and ready over the code strobes and its current in the long strobe
meas tran ref_q_min min v(q_ref) from=0.9n to=15.4n
meas tran ref_rdy_min min v(rdy_ref) from=0.9n to=15.4n
meas tran ref_current avg i(vref) from=14n to=15.4n

* part-way rails, q when its own rdy rises and at the end of each strobe
meas tran part_rdy2 find v(q_part) when v(rdy_part)=$vh rise=2
meas tran part_end2 find v(q_part) at=2.47n
meas tran part_rdy4 find v(q_part) when v(rdy_part)=$vh rise=4
meas tran part_end4 find v(q_part) at=4.47n
meas tran part_rdy6 find v(q_part) when v(rdy_part)=$vh rise=6
meas tran part_end6 find v(q_part) at=6.47n
meas tran part_rdy8 find v(q_part) when v(rdy_part)=$vh rise=8
meas tran part_end8 find v(q_part) at=8.47n

* power-down, clk low since 15.5 ns, q held at 0 (main) and 1 (mirror)
meas tran pd_q_main find v(q_main) at=120n
meas tran pd_q_mirror find v(q_mirror) at=120n
meas tran pd_main avg i(vmain) from=80n to=120n
meas tran pd_mirror avg i(vmirror) from=80n to=120n
let pd_main_nA = -1e9 * pd_main
let pd_mirror_nA = -1e9 * pd_mirror
let ref_current_nA = -1e9 * ref_current

print energy_set_fJ energy_hold1_fJ energy_clear_fJ energy_hold0_fJ
print cclk_fF cinn_fF
print ref_current_nA pd_main_nA pd_mirror_nA

* decisions, main and mirror at the end of each strobe, 1 0 1 1 0 0 1 0 then 0
let expect = vector(9)*0
let expect[0] = 1
let expect[2] = 1
let expect[3] = 1
let expect[6] = 1
let decision_errors = 0
let ref_errors = 0
let k = 0
while k < 9
  let t_read = (k + 1.45)*1n
  if k = 8
    let t_read = 15.4n
  end
  meas tran q_now find v(q_main) at=$&t_read
  meas tran q_other find v(q_mirror) at=$&t_read
  meas tran q_held find v(q_ref) at=$&t_read
  meas tran ref_ready find v(rdy_ref) at=$&t_read
  if (q_held < 0.9*vsup) | (ref_ready < 0.9*vsup)
    let ref_errors = ref_errors + 1
  end
  if abs(q_now - expect[k]*vsup) > 0.1*vsup
    let decision_errors = decision_errors + 1
  end
  if abs(q_other - (1 - expect[k])*vsup) > 0.1*vsup
    let decision_errors = decision_errors + 1
  end
  let k = k + 1
end
let clk_q_rise_ps = clk_q_rise * 1e12
let clk_q90_rise_ps = clk_q90_rise * 1e12
let clk_q_fall_ps = clk_q_fall * 1e12
let clk_rdy_ps = clk_rdy * 1e12
echo "decision_errors = $&decision_errors"
echo "clk_q_rise_ps = $&clk_q_rise_ps"
echo "clk_q90_rise_ps = $&clk_q90_rise_ps"
echo "clk_q_fall_ps = $&clk_q_fall_ps"
echo "clk_rdy_ps = $&clk_rdy_ps"
echo "ref_errors = $&ref_errors"
echo "ref_q_min_v = $&ref_q_min"
echo "ref_rdy_min_v = $&ref_rdy_min"
echo "part_end2_v = $&part_end2"
echo "part_end4_v = $&part_end4"
echo "part_end6_v = $&part_end6"
echo "part_end8_v = $&part_end8"
echo "pd_q_main_v = $&pd_q_main"
echo "pd_q_mirror_v = $&pd_q_mirror"
echo "pd_main_na = $&pd_main_nA"

* checks
* Every full decision must be right, q must reach 90 % within 0.4 ns, rdy must follow q,
* part-way rails must end at 0 (strobe 8 at either rail), the reference sampler must
* hold its 1 and read ready at the end of every code strobe and both latches must hold
* through power-down.
let failed = 0
if decision_errors > 0
  let failed = failed + 1
end
if (clk_q90_rise <= 0) | (clk_q10_fall <= 0) | (clk_q90_rise > 400p)
  let failed = failed + 1
end
if clk_rdy < clk_q_rise
  let failed = failed + 1
end
if (part_end2 > 0.1*vsup) | (part_end4 > 0.1*vsup) | (part_end6 > 0.1*vsup)
  let failed = failed + 1
end
if (part_end8 > 0.1*vsup) & (part_end8 < 0.9*vsup)
  let failed = failed + 1
end
if ref_errors > 0
  let failed = failed + 1
end
if (pd_q_main > 0.1*vsup) | (pd_q_mirror < 0.9*vsup)
  let failed = failed + 1
end
echo "failed_checks = $&failed"
.endc
.end
