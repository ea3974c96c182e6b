GIGSO gigso_arbiter block bench: offset, regeneration time constant and metastable level
* Run from the repository root: ngspice -b bench/blocks/arbiter_tb.spice
* make crossings runs copies with the corner, temp and vsup lines below replaced.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vsup=1.8
.include spice/gigso_arbiter.spice

.param d=0 wa=3.35 wb=2.7 code=4 wx=5 wf=20 wq=8 wp=6 wd=6.95 wfp=1.5 wfn=0.42 wt=2
.option reltol=1e-5

* drivers
* START rises at 1 ns, STOP d later, each 100 ps from rail to rail through 200 Ohm
* and 30 fF of spine, as a tap of the drawn spine sees them.
vsup vdda 0 {vsup}
vstart start_src 0 pwl 0 0 1n 0 1.1n {vsup}
vstop stop_src 0 pwl 0 0 {1n + d} 0 {1.1n + d} {vsup}
rstart start_src a 200
cstart a 0 30f
rstop stop_src b 200
cstop b 0 30f

* trim code
vt0 t0 0 {vsup*(floor(code/1)-2*floor(code/2))}
vt1 t1 0 {vsup*(floor(code/2)-2*floor(code/4))}
vt2 t2 0 {vsup*(floor(code/4)-2*floor(code/8))}

xarb a b ya yb vdda t0 t1 t2 vdda 0 gigso_arbiter wa={wa} wb={wb} wx={wx} wf={wf} wq={wq} wpa={wp} wpb={wp} wd={wd} wfp={wfp} wfn={wfn} wt={wt}
* sampler gate and 20 um of rail
cya ya 0 5f
cyb yb 0 5f

.control
set num_threads=1
setplot const
let offset = 0
let t1 = 0
let low = -60p
let high = 60p
let n = 0
* bisection, read 0.8 ns after START
while n < 20
  let mid = (low + high)/2
  alterparam d = $&mid
  reset
  tran 1p 3n 0 1p
  meas tran va find v(ya) at=2.9n
  meas tran vb find v(yb) at=2.9n
  if va > vb
    let high = mid
  else
    let low = mid
  end
  let n = n + 1
end
let const.offset = (low + high)/2
let offset_ps = offset/1p
echo "offset_ps = $&offset_ps"

* resolution time at 1 ps and 0.01 ps above the offset
let dd = const.offset + 1p
alterparam d = $&dd
reset
tran 1p 3.5n 0 1p
let diff = abs(v(ya) - v(yb))
let tres1 = 0
meas tran tres1 when diff=0.9 rise=1
let const.t1 = tres1
meas tran qmeta find v(xarb.qa) at=1.15n
let dd = const.offset + 0.01p
alterparam d = $&dd
reset
tran 1p 3.5n 0 1p
let diff = abs(v(ya) - v(yb))
let tres2 = 0
meas tran tres2 when diff=0.9 rise=1
meas tran qmeta2 find v(xarb.qa) at=1.25n
meas tran qmetb2 find v(xarb.qb) at=1.25n
meas tran out_ya find v(ya) at=1.25n
meas tran out_yb find v(yb) at=1.25n
let tau_ps = (tres2 - const.t1)/log(100)/1p
echo "tau_ps = $&tau_ps"
echo "metastable_qa = $&qmeta2"
echo "metastable_qb = $&qmetb2"
let r1 = (const.t1 - 1.1n)/1p
echo "resolve_1ps_ps = $&r1"
let output_min = out_ya
if out_yb < output_min
  let output_min = out_yb
end
let vs = v(vdda)[0]
echo "output_min_v = $&output_min"

* checks
* The offset must lie inside the search range, both resolution runs must reach a 0.9 V
* split, and while the mutex is still balanced both outputs must stand above half the supply.
let failed = 0
if abs(const.offset) > 55p
  let failed = failed + 1
end
if (const.t1 <= 1.1n) | (tres2 <= const.t1) | (tau_ps > 100)
  let failed = failed + 1
end
if (abs(qmeta2 - qmetb2) < 0.2) & (output_min < 0.5*vs)
  let failed = failed + 1
end
echo "failed_checks = $&failed"
.endc
.end
