GIGSO power-down current
.include ../spice/gigso.spice
.include common/dut.spice

.param code0=4 code1=4 code2=4 code3=4 code4=4 code5=4 code6=4 code7=4

* one conversion, then PD high for 1 us, once with CAL low and once with it high
* The conversion leaves the latches in a state that normal use can leave them in.
.func edge(x) = max(0, min(1, x/50p))
.func pulse(x, ton, tlen) = min(edge(x - ton), 1 - edge(x - ton - tlen))
bstart start_src 0 v = {vdd} * pulse(time, 4n, 2.2n)
bstop stop_src 0 v = {vdd} * pulse(time, 4.02n, 2.2n)
vpd pd_src 0 pwl 0 {vdd} 2n {vdd} 2.05n 0 9n 0 9.05n {vdd}
* SCLK strobes the conversion when CAL is high, so that no latch is left at the
* level the operating point gave it.
bsclk sclk_src 0 v = {vdd} * pulse(time, 4.4n, 0.45n)
vcal cal_src 0 0
vrefsel refsel_src 0 0

.control
set num_threads=1

* CAL low, then CAL high
* PD overrides CAL, so the reference pair and its samplers stay off either way.
* Nothing switches after the conversion, so the step may grow a hundredfold.
let longstep = 100*tstep
tran $&tstep 1.01u 0 $&longstep
meas tran current avg i(vdda) from=0.81u to=1.01u
let low_na = -current/1n
set cal_low = "$&low_na"
alter vcal = $&vdd_value
tran $&tstep 1.01u 0 $&longstep
meas tran current avg i(vdda) from=0.81u to=1.01u
let cal_high_na = -current/1n
let cal_low_na = $cal_low

let supply_na = cal_low_na
if cal_high_na > cal_low_na
  let supply_na = cal_high_na
end
echo "cal_low_na = $&cal_low_na"
echo "cal_high_na = $&cal_high_na"
echo "supply_na = $&supply_na"
.endc
.end
