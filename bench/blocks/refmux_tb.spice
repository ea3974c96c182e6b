GIGSO gigso_refmux block bench: REF select after the reference samplers, CAL and arbiter enables
* Block bench, not part of signoff. Run from the repository root: ngspice -b bench/blocks/refmux_tb.spice
* make crossings runs copies with the corner, temp and vsup lines below replaced.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vsup=1.8
.include spice/gigso_refmux.spice

vdda vdda 0 {vsup}

* pins through 1 kOhm and 20 fF
* CAL high from 1 ns to 20 ns, REFSEL high from 10 ns, PD high from 24 ns
* with CAL raised again at 26 ns, which PD must override.
vcal cal_src 0 pwl(0 0 1n 0 1.05n {vsup} 20n {vsup} 20.05n 0 26n 0 26.05n {vsup})
rcal cal_src cal 1k
ccal cal 0 20f
vsel sel_src 0 pwl(0 0 10n 0 10.05n {vsup})
rsel sel_src sel 1k
csel sel 0 20f
vpd pd_src 0 pwl(0 0 24n 0 24.05n {vsup})
rpd pd_src pd 1k
cpd pd 0 20f

* reference sampler outputs, ideal 50 ps edges
* q1 pulses high at 3 ns and 13 ns, q2 at 6 ns and 16 ns, each for 1 ns.
vq1 q1 0 pwl(0 0 3n 0 3.05n {vsup} 4n {vsup} 4.05n 0 13n 0 13.05n {vsup} 14n {vsup} 14.05n 0)
vq2 q2 0 pwl(0 0 6n 0 6.05n {vsup} 7n {vsup} 7.05n 0 16n 0 16.05n {vsup} 17n {vsup} 17.05n 0)

xmux q1 q2 sel cal pd ref calen run vdda 0 gigso_refmux
cref ref 0 10f
* footer gates of the reference pair and of the graded arbiters
ccalen calen 0 300f
crun run 0 500f

.control
set num_threads=1
tran 2p 30n 0 2p
let rail = v(vdda)[0]
let high = 0.9*rail
let low = 0.1*rail

* REF follows q1 with REFSEL low and q2 with it high, and nothing else
let errors = 0
foreach at 3.6n 6.6n 13.6n 16.6n 21n 28n
  meas tran level find v(ref) at=$at
  let expect = 0
  if ($at = 3.6n) | ($at = 16.6n)
    let expect = 1
  end
  if (expect = 1) & (level < high)
    let errors = errors + 1
  end
  if (expect = 0) & (level > low)
    let errors = errors + 1
  end
end
echo "select_errors = $&errors"

* delays
meas tran q_ref trig v(q1) val=$&rail/2 rise=1 targ v(ref) val=$&rail/2 rise=1
let q_to_ref_ps = q_ref/1p
echo "q_to_ref_ps = $&q_to_ref_ps"
meas tran cal_en trig v(cal) val=$&rail/2 rise=1 targ v(calen) val=$&rail/2 rise=1
let calen_rise_ps = cal_en/1p
echo "calen_rise_ps = $&calen_rise_ps"

* PD overrides CAL and stops the arbiters
meas tran calen_pd max v(calen) from=27n to=30n
meas tran run_pd max v(run) from=27n to=30n
let calen_pd_v = calen_pd
let run_pd_v = run_pd
echo "calen_pd_v = $&calen_pd_v"
echo "run_pd_v = $&run_pd_v"
meas tran idle avg i(vdda) from=28n to=30n
let pd_na = -idle/1n
echo "pd_na = $&pd_na"

let failed = errors
if (calen_pd_v > low) | (run_pd_v > low)
  let failed = failed + 1
end
echo "failed_checks = $&failed"
.endc
.end
