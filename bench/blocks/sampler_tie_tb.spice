GIGSO gigso_sampler with equal inputs: ready must follow the split of the latch
* Block bench, not part of signoff. Run from the repository root: ngspice -b bench/blocks/sampler_tie_tb.spice
* make crossings runs copies with the corner, temp and vsup lines below replaced.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vsup=1.8
.include spice/gigso_sampler.spice

* One strobe as SCLK gives it, 450 ps high. Each sampler sees both inputs at one
* level, from ground to the supply, which covers the level of an undecided
* arbiter's output stage at every corner. The last one sees 30 mV, the
* fixed bias that moves a threshold by under 0.1 ps.
vdda vdda 0 {vsup}
vclk clk 0 pwl(0 0 1n 0 1.05n {vsup} 1.5n {vsup} 1.55n 0)
vl0 l0 0 0
vl1 l1 0 {0.25*vsup}
vl2 l2 0 {0.5*vsup}
vl3 l3 0 {0.75*vsup}
vl4 l4 0 {vsup}
vl5 l5 0 {0.5*vsup + 0.03}
xs0 l0 l0 clk vdda q0 rdy0 vdda 0 gigso_sampler
xs1 l1 l1 clk vdda q1 rdy1 vdda 0 gigso_sampler
xs2 l2 l2 clk vdda q2 rdy2 vdda 0 gigso_sampler
xs3 l3 l3 clk vdda q3 rdy3 vdda 0 gigso_sampler
xs4 l4 l4 clk vdda q4 rdy4 vdda 0 gigso_sampler
xs5 l5 l2 clk vdda q5 rdy5 vdda 0 gigso_sampler
cq0 q0 0 10f
cq1 q1 0 10f
cq2 q2 0 10f
cq3 q3 0 10f
cq4 q4 0 10f
cq5 q5 0 10f

.control
set num_threads=1
tran 1p 2.5n 0 1p
let half = v(vdda)[0]/2
let early = 0
let undecided = 0
let apart0 = abs(v(xs0.setb) - v(xs0.resetb))
let apart1 = abs(v(xs1.setb) - v(xs1.resetb))
let apart2 = abs(v(xs2.setb) - v(xs2.resetb))
let apart3 = abs(v(xs3.setb) - v(xs3.resetb))
let apart4 = abs(v(xs4.setb) - v(xs4.resetb))
let apart5 = abs(v(xs5.setb) - v(xs5.resetb))
let k = 0
while k < 6
  let split = 0
  let ready = 0
  meas tran split when apart$&k=$&half rise=1 from=1n
  meas tran ready when v(rdy$&k)=$&half rise=1 from=1n
  * A sampler that never splits must never raise ready.
  if split = 0
    let undecided = undecided + 1
    if ready > 0
      let early = early + 1
    end
  else
    if (ready > 0) & (ready < split)
      let early = early + 1
    end
    let split_ps = (split - 1.025n)/1p
    let ready_ps = (ready - 1.025n)/1p
    echo "split$&k = $&split_ps"
    echo "ready$&k = $&ready_ps"
  end
  let k = k + 1
end
echo "undecided = $&undecided"
echo "early_ready = $&early"
let failed = early + undecided
echo "failed_checks = $&failed"
.endc
.end
