GIGSO offsets: bisection, cycle-count windows and reference-tap skew
.include ../spice/gigso.spice
.include common/dut.spice

.param code0=4 code1=4 code2=4 code3=4 code4=4 code5=4 code6=4 code7=4

* run modes
* calmode 1 runs the four calibration windows, calmode 0 the event slots of
* the offset search.
.param calmode=1
.include common/slots.spice

* calibration windows
* Window w opens at tw + w*wlen with d = +60 ps (+62 ps in windows 2 and 3)
* and runs ncyc cycles of oscA (1 ns) against oscB (996 ps), so d falls by
* 4 ps a cycle. SCLK (M = 1) rises 350 ps after oscA. Windows 0 and 2 count
* against REF1, windows 1 and 3 against REF2. The trim search runs the first
* two alone (nwin 2, search 0).
.param tw=6n wlen=42n ncyc=36
.csparam nwin=4 search=1
.func osc(x, t0, period, n) = ((x >= t0) && (x < t0 + n*period))*pulse(x - t0 - floor((x - t0)/period)*period, 0, period/2 - 50p)
.func osca(x) = osc(x, tw, 1n, ncyc) + osc(x, tw + wlen, 1n, ncyc) + osc(x, tw + 2*wlen, 1n, ncyc) + osc(x, tw + 3*wlen, 1n, ncyc)
.func oscb(x) = osc(x, tw + 60p, 996p, ncyc) + osc(x, tw + wlen + 60p, 996p, ncyc) + osc(x, tw + 2*wlen + 62p, 996p, ncyc) + osc(x, tw + 3*wlen + 62p, 996p, ncyc)
.func sclk(x) = osc(x, tw + 350p, 1n, ncyc) + osc(x, tw + wlen + 350p, 1n, ncyc) + osc(x, tw + 2*wlen + 350p, 1n, ncyc) + osc(x, tw + 3*wlen + 350p, 1n, ncyc)

bstart start_src 0 v = {vdd} * (calmode*osca(time) + (1 - calmode)*slotstart(time))
bstop stop_src 0 v = {vdd} * (calmode*oscb(time) + (1 - calmode)*slotstop(time, slotskew(time)))
bsclk sclk_src 0 v = {vdd} * calmode*sclk(time)
vpd pd_src 0 pwl 0 {vdd} 2n {vdd} 2.05n 0
vcal cal_src 0 {vdd*calmode}
vrefsel refsel_src 0 pwl 0 0 {tw + wlen - 3n} 0 {tw + wlen - 3n + 50p} {vdd}
+ {tw + 2*wlen - 3n} {vdd} {tw + 2*wlen - 3n + 50p} 0 {tw + 3*wlen - 3n} 0 {tw + 3*wlen - 3n + 50p} {vdd}

* counting logic
* Eight gigso_count copies, one per arbiter, capture CODE and REF on VALID.
* Each window is preceded by a restart and followed by a report, which
* prints the running counts.
vrstn rstn 0 pwl 0 0 3n 0 3.05n {vdd}
vrestart restart 0 pwl 0 0 {tw - 2n} 0 {tw - 2n + 50p} {vdd} {tw - 1n} {vdd} {tw - 1n + 50p} 0
+ {tw + wlen - 2n} 0 {tw + wlen - 2n + 50p} {vdd} {tw + wlen - 1n} {vdd} {tw + wlen - 1n + 50p} 0
+ {tw + 2*wlen - 2n} 0 {tw + 2*wlen - 2n + 50p} {vdd} {tw + 2*wlen - 1n} {vdd} {tw + 2*wlen - 1n + 50p} 0
+ {tw + 3*wlen - 2n} 0 {tw + 3*wlen - 2n + 50p} {vdd} {tw + 3*wlen - 1n} {vdd} {tw + 3*wlen - 1n + 50p} 0
vreport report 0 pwl 0 0 {tw + ncyc*1n + 1n} 0 {tw + ncyc*1n + 1n + 50p} {vdd} {tw + ncyc*1n + 2n} {vdd} {tw + ncyc*1n + 2n + 50p} 0
+ {tw + wlen + ncyc*1n + 1n} 0 {tw + wlen + ncyc*1n + 1n + 50p} {vdd} {tw + wlen + ncyc*1n + 2n} {vdd} {tw + wlen + ncyc*1n + 2n + 50p} 0
+ {tw + 2*wlen + ncyc*1n + 1n} 0 {tw + 2*wlen + ncyc*1n + 1n + 50p} {vdd} {tw + 2*wlen + ncyc*1n + 2n} {vdd} {tw + 2*wlen + ncyc*1n + 2n + 50p} 0
+ {tw + 3*wlen + ncyc*1n + 1n} 0 {tw + 3*wlen + ncyc*1n + 1n + 50p} {vdd} {tw + 3*wlen + ncyc*1n + 2n} {vdd} {tw + 3*wlen + ncyc*1n + 2n + 50p} 0
aadc [valid rstn restart code0 code1 code2 code3 code4 code5 code6 code7 ref report] [dvalid drstn drestart dcode0 dcode1 dcode2 dcode3 dcode4 dcode5 dcode6 dcode7 dref dreport] adc
.model adc adc_bridge(in_low={vdd/2 - 0.05} in_high={vdd/2 + 0.05} rise_delay=1p fall_delay=1p)
acount [dvalid drstn drestart dcode0 dcode1 dcode2 dcode3 dcode4 dcode5 dcode6 dcode7 dref dreport] [seen0 seen1 seen2 seen3 seen4 seen5 seen6 seen7] count8
.model count8 d_cosim(simulation="ivlng" delay=1p sim_args=["$ROOT/build/cosim/gigso_count8.vvp"])

.control
set num_threads=1

* calibration windows
let tstop = 6n + nwin*42n
tran 10p $&tstop 0 10p

if search = 0
  quit
end

* offset search, 12 ps down to 0.375 ps
alterparam calmode=0
set nsteps = 5
.include common/bisect.spice
let k = 0
while k < 8
  let offset = (low[k] + high[k])/2/1p
  if found[k] = 0
    let offset = 1e6
  end
  echo "bisect$&k = $&offset"
  let k = k + 1
end

* skew at the reference taps
* One event at d = 0 with every trim code at 0, 4 and 7 in turn.
foreach trimcode 0 4 7
  alterparam code0=$trimcode
  alterparam code1=$trimcode
  alterparam code2=$trimcode
  alterparam code3=$trimcode
  alterparam code4=$trimcode
  alterparam code5=$trimcode
  alterparam code6=$trimcode
  alterparam code7=$trimcode
  alterparam e0=0
  reset
  tran 10p 6n 0 10p
  meas tran tap_start when v(xdut.sr)=$&half rise=1
  meas tran tap_stop when v(xdut.pr)=$&half rise=1
  let tapskew = (tap_stop - tap_start)/1p
  echo "tap_skew_code$trimcode = $&tapskew"
end
.endc
.end
