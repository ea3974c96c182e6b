* skew sweep: one START/STOP event every per, skews dfirst + j*dstep
* The deck sets tev, per, nev, dfirst and dstep as .param and as .csparam.

.param code0=4 code1=4 code2=4 code3=4 code4=4 code5=4 code6=4 code7=4

* event train
* START rises 100 ps into slot j and STOP d_j later. Both stay high for 2.05 ns.
.func edge(x) = max(0, min(1, x/50p))
.func pulse(x, ton, tlen) = min(edge(x - ton), 1 - edge(x - ton - tlen))
.func slot(x) = floor((x - tev)/per)
.func inside(x) = (x >= tev) && (slot(x) < nev)
.func skew(x) = dfirst + slot(x)*dstep

* PD release with both pins high
* PD falls at 3 ns while START and STOP are high from 1 ns to 5 ns. No strobe
* may follow until both pins have been low.
bstart start_src 0 v = {vdd} * (pulse(time, 1n, 4n) + inside(time)*pulse(time - tev - slot(time)*per, 100p, 2.05n))
bstop stop_src 0 v = {vdd} * (pulse(time, 1n, 4n) + inside(time)*pulse(time - tev - slot(time)*per, 100p + skew(time), 2.05n))
vpd pd_src 0 pwl 0 {vdd} 3n {vdd} 3.05n 0
vsclk sclk_src 0 0
vcal cal_src 0 0
vrefsel refsel_src 0 0

.control
set num_threads=1
setplot const
let half = 0
let tstop = tev + nev*per + 1n
tran $&tstep $&tstop 0 $&tstep
meas tran supply avg v(vdda) from=0 to=1n
let const.half = supply/2

* false conversions before the first event
meas tran valid_early max v(valid) from=0 to=$&tev
let false_valid = 0
if valid_early > half
  let false_valid = 1
end
echo "false_valid = $&false_valid"

* code of each event, read just before the next one
linearize v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
let j = 0
while j < nev
  let idx = floor((tev + (j + 1)*per - 0.2n)/tstep)
  let code = 0
  let k = 0
  while k < 8
    if v(code$&k)[idx] > half
      let code = code + 2^k
    end
    let k = k + 1
  end
  let skew = (dfirst + j*dstep)/1p
  echo "skew$&j = $&skew"
  echo "code$&j = $&code"
  let j = j + 1
end
.endc
