GIGSO timing: STOP to a settled code, 4 ps either side of every offset
.include ../spice/gigso.spice
.include common/dut.spice

.param code0=4 code1=4 code2=4 code3=4 code4=4 code5=4 code6=4 code7=4
.include common/slots.spice

* timed events
* With timed 1, slot 3k takes lo<k> - 4 ps, slot 3k+1 hi<k> + 4 ps and slot
* 3k+2 lo<k> - 4 ps again, so CODE[k] rises and then falls. The bracket of a
* 1.5 ps search is [lo, hi], so every skew is at least 4 ps from the offset.
.param timed=0
.param lo0=0 lo1=0 lo2=0 lo3=0 lo4=0 lo5=0 lo6=0 lo7=0
.param hi0=0 hi1=0 hi2=0 hi3=0 hi4=0 hi5=0 hi6=0 hi7=0
.func pick(k, v0, v1, v2, v3, v4, v5, v6, v7) = v0*(k == 0) + v1*(k == 1) + v2*(k == 2) + v3*(k == 3) + v4*(k == 4) + v5*(k == 5) + v6*(k == 6) + v7*(k >= 7)
.func lofor(j) = pick(floor(j/3), lo0, lo1, lo2, lo3, lo4, lo5, lo6, lo7) - 4p
.func hifor(j) = pick(floor(j/3), hi0, hi1, hi2, hi3, hi4, hi5, hi6, hi7) + 4p
.func timedskew(j) = (j - 3*floor(j/3) == 1)*hifor(j) + (j - 3*floor(j/3) != 1)*lofor(j)

bstart start_src 0 v = {vdd} * slotstart(time)
bstop stop_src 0 v = {vdd} * slotstop(time, timed*timedskew(slot(time)) + (1 - timed)*slotskew(time))
vpd pd_src 0 pwl 0 {vdd} 2n {vdd} 2.05n 0
vsclk sclk_src 0 0
vcal cal_src 0 0
vrefsel refsel_src 0 0

.control
set num_threads=1

* offset search, 12 ps down to 1.5 ps
set nsteps = 3
.include common/bisect.spice

* events either side of each offset
let k = 0
while k < 8
  let bound = low[k]
  alterparam lo$&k = $&bound
  let bound = high[k]
  alterparam hi$&k = $&bound
  let k = k + 1
end
alterparam timed=1
alterparam nslot=24
reset
let tstop = tev + 24*per
tran $&tstep $&tstop 0 $&tstep

* STOP pin to CODE[k], rising in slot 3k+1 and falling in slot 3k+2
let worst = 0
let k = 0
while k < 8
  let slotrise = tev + (3*k + 1)*per
  let slotfall = tev + (3*k + 2)*per
  meas tran rise_delay trig v(stop) val=$&half td=$&slotrise rise=1 targ v(code$&k) val=$&half td=$&slotrise rise=1
  meas tran fall_delay trig v(stop) val=$&half td=$&slotfall rise=1 targ v(code$&k) val=$&half td=$&slotfall fall=1
  if rise_delay > worst
    let worst = rise_delay
  end
  if fall_delay > worst
    let worst = fall_delay
  end
  let k = k + 1
end
let valid_ns = worst/1n
echo "valid_ns = $&valid_ns"
.endc
.end
