GIGSO offset search: bisection of all eight offsets and the reference-tap skew
.include ../spice/gigso.spice
.include common/dut.spice

.param code0=4 code1=4 code2=4 code3=4 code4=4 code5=4 code6=4 code7=4

.include common/slots.spice
.csparam tapskew=1

bstart start_src 0 v = {vdd} * slotstart(time)
bstop stop_src 0 v = {vdd} * slotstop(time, slotskew(time))
vsclk sclk_src 0 0
vpd pd_src 0 pwl 0 {vdd} 2n {vdd} 2.05n 0
vcal cal_src 0 0
vrefsel refsel_src 0 0

.control
set num_threads=1

* offset search, 12 ps or a seeded bracket down to 0.375 ps
set nsteps = 5
if seeded = 1
  let steps = seedsteps
  set nsteps = "$&steps"
end
.include common/bisect.spice
* An arbiter that was not found prints no offset, so the figures that need it fail.
let k = 0
while k < 8
  let offset = (low[k] + high[k])/2/1p
  if found[k] = 1
    echo "bisect$&k = $&offset"
  end
  let k = k + 1
end

* skew at the core's feed
* One event at d = 0 with every trim code at 0, 4 and 7 in turn. The trim bench
* leaves it out (tapskew 0).
if tapskew = 1
  foreach trimcode 0 4 7
    let bit = 0
    while bit < 24
      let weight = 2^(bit - 3*floor(bit/3))
      let level = vdd_value*(floor($trimcode/weight) - 2*floor($trimcode/weight/2))
      alter vtrim$&bit = $&level
      let bit = bit + 1
    end
    alter vskew0 = 0
    tran $&tstep 6n 0 $&tstep
    meas tran tap_start when v(xdut.spine_s)=$&half rise=1
    meas tran tap_stop when v(xdut.spine_p)=$&half rise=1
    let feedskew = (tap_stop - tap_start)/1p
    echo "tap_skew_code$trimcode = $&feedskew"
  end
end
.endc
.end
