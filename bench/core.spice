GIGSO arbiter core alone: offsets of A0..A7 and both references by bisection

* supply and CAL
vdda vdda 0 {vdd}
vcal cal 0 {vdd}
.csparam tstep=40p
.csparam vsupply={vdd}

* spine drivers
* A 50 ps edge through 150 Ohm, about the output resistance of the tree's spine driver.
rs s_src s 150
rp p_src p 150

* slots
* Slot j starts at tev + j*per. START rises 100 ps into it and STOP the slot's
* skew later, both high for 1.2 ns. The coarse pass steps the skew by cstep
* from clo; a bisection step gives slot k the skew e<k> of arbiter k (A0..A7,
* then REF1 and REF2).
.param fine=0 nslot=16 clo=-60p cstep=8p tev=2n per=2n
.param e0=0 e1=0 e2=0 e3=0 e4=0 e5=0 e6=0 e7=0 e8=0 e9=0
.csparam nslot=16 clo=-60p cstep=8p tev=2n per=2n
.func edge(x) = max(0, min(1, x/50p))
.func pulse(x, ton, tlen) = min(edge(x - ton), 1 - edge(x - ton - tlen))
.func slot(x) = floor((x - tev)/per)
.func inside(x) = (x >= tev) && (slot(x) < nslot)
.func local(x) = x - tev - slot(x)*per
.func pick(j) = e0*(j == 0) + e1*(j == 1) + e2*(j == 2) + e3*(j == 3) + e4*(j == 4) + e5*(j == 5) + e6*(j == 6) + e7*(j == 7) + e8*(j == 8) + e9*(j >= 9)
.func skew(x) = fine*pick(slot(x)) + (1 - fine)*(clo + slot(x)*cstep)
bs s_src 0 v = {vdd} * inside(time) * pulse(local(time), 100p, 1.2n)
bp p_src 0 v = {vdd} * inside(time) * pulse(local(time), 100p + skew(time), 1.2n)

* trim at code 4
vt_low t_low 0 0
vt_high t_high 0 {vdd}

xcore s p vdda cal t_low t_low t_high t_low t_low t_high t_low t_low t_high t_low t_low t_high t_low t_low t_high t_low t_low t_high t_low t_low t_high t_low t_low t_high
+ ya0 ya1 ya2 ya3 ya4 ya5 ya6 ya7 yb0 yb1 yb2 yb3 yb4 yb5 yb6 yb7 ya_r1 yb_r1 ya_r2 yb_r2 vdda 0 gigso_core

* sampler inputs and rails
cya0 ya0 0 5f
cya1 ya1 0 5f
cya2 ya2 0 5f
cya3 ya3 0 5f
cya4 ya4 0 5f
cya5 ya5 0 5f
cya6 ya6 0 5f
cya7 ya7 0 5f
cyb0 yb0 0 5f
cyb1 yb1 0 5f
cyb2 yb2 0 5f
cyb3 yb3 0 5f
cyb4 yb4 0 5f
cyb5 yb5 0 5f
cyb6 yb6 0 5f
cyb7 yb7 0 5f
cya_r1 ya_r1 0 5f
cyb_r1 yb_r1 0 5f
cya_r2 ya_r2 0 5f
cyb_r2 yb_r2 0 5f

.control
set num_threads=1
setplot const
let low = vector(10)*0
let high = vector(10)*0
let found = vector(10)*0

* coarse pass
alterparam fine=0
reset
let tstop = tev + nslot*per
tran $&tstep $&tstop 0 $&tstep
linearize v(ya0) v(ya1) v(ya2) v(ya3) v(ya4) v(ya5) v(ya6) v(ya7) v(yb0) v(yb1) v(yb2) v(yb3) v(yb4) v(yb5) v(yb6) v(yb7) v(ya_r1) v(yb_r1) v(ya_r2) v(yb_r2)
let diff0 = v(ya0) - v(yb0)
let diff1 = v(ya1) - v(yb1)
let diff2 = v(ya2) - v(yb2)
let diff3 = v(ya3) - v(yb3)
let diff4 = v(ya4) - v(yb4)
let diff5 = v(ya5) - v(yb5)
let diff6 = v(ya6) - v(yb6)
let diff7 = v(ya7) - v(yb7)
* REF2 takes STOP on its A side, so START wins there when yb_r2 is high.
let diff8 = v(ya_r1) - v(yb_r1)
let diff9 = v(yb_r2) - v(ya_r2)
let j = 0
while j < nslot
  let idx = floor((tev + j*per + 1.3n)/tstep)
  let k = 0
  while k < 10
    let decided = diff$&k
    if (decided[idx] > 0) & (found[k] = 0)
      let found[k] = 1
      let high[k] = clo + j*cstep
      let low[k] = high[k] - cstep
    end
    let k = k + 1
  end
  let j = j + 1
end

* bisection, 8 ps down to 0.125 ps
repeat 6
  let k = 0
  while k < 10
    let middle = (low[k] + high[k])/2
    alterparam e$&k = $&middle
    let k = k + 1
  end
  alterparam fine=1
  reset
  let tstop = tev + 10*per
  tran $&tstep $&tstop 0 $&tstep
  linearize v(ya0) v(ya1) v(ya2) v(ya3) v(ya4) v(ya5) v(ya6) v(ya7) v(yb0) v(yb1) v(yb2) v(yb3) v(yb4) v(yb5) v(yb6) v(yb7) v(ya_r1) v(yb_r1) v(ya_r2) v(yb_r2)
  let diff0 = v(ya0) - v(yb0)
  let diff1 = v(ya1) - v(yb1)
  let diff2 = v(ya2) - v(yb2)
  let diff3 = v(ya3) - v(yb3)
  let diff4 = v(ya4) - v(yb4)
  let diff5 = v(ya5) - v(yb5)
  let diff6 = v(ya6) - v(yb6)
  let diff7 = v(ya7) - v(yb7)
  let diff8 = v(ya_r1) - v(yb_r1)
  let diff9 = v(yb_r2) - v(ya_r2)
  let k = 0
  while k < 10
    let idx = floor((tev + k*per + 1.3n)/tstep)
    let middle = (low[k] + high[k])/2
    let decided = diff$&k
    if decided[idx] > 0
      let high[k] = middle
    else
      let low[k] = middle
    end
    let k = k + 1
  end
end

* in-place time constant
* Each cell races once 1 ps and once 8 ps above the top of its final bracket. The
* nearer race decides tau ln 8 later, timed from the later input to the outputs
* standing half the supply apart. The decision time 1 ps from the offset is
* printed as well.
setplot const
let halfsupply = vsupply/2
let resolve1 = vector(10)*0
let resolve8 = vector(10)*0
foreach above 1 8
  let k = 0
  while k < 10
    let skewval = high[k] + $above*1p
    alterparam e$&k = $&skewval
    let k = k + 1
  end
  alterparam fine=1
  reset
  let tstop = tev + 10*per
  tran $&tstep $&tstop 0 $&tstep
  let apart0 = abs(v(ya0) - v(yb0))
  let apart1 = abs(v(ya1) - v(yb1))
  let apart2 = abs(v(ya2) - v(yb2))
  let apart3 = abs(v(ya3) - v(yb3))
  let apart4 = abs(v(ya4) - v(yb4))
  let apart5 = abs(v(ya5) - v(yb5))
  let apart6 = abs(v(ya6) - v(yb6))
  let apart7 = abs(v(ya7) - v(yb7))
  let apart8 = abs(v(ya_r1) - v(yb_r1))
  let apart9 = abs(v(ya_r2) - v(yb_r2))
  let k = 0
  while k < 10
    let skewnow = high[k] + $above*1p
    let later = tev + k*per + 100p
    if skewnow > 0
      let later = later + skewnow
    end
    meas tran decided when apart$&k=$&halfsupply rise=1 from=$&later
    if $above = 1
      let resolve1[k] = decided - later
    else
      let resolve8[k] = decided - later
    end
    let k = k + 1
  end
end
setplot const
let taus = (resolve1 - resolve8)/log(8)/1p
let decide = resolve1/1p
let k = 0
while k < 10
  let value = taus[k]
  let late = decide[k]
  if k = 8
    echo "tau_ref1 = $&value"
    echo "decide_ref1 = $&late"
  else
    if k = 9
      echo "tau_ref2 = $&value"
      echo "decide_ref2 = $&late"
    else
      echo "tau$&k = $&value"
      echo "decide$&k = $&late"
    end
  end
  let k = k + 1
end

* figures
* An arbiter never found in the coarse pass prints no offset, so the figures that need it fail.
let offset = (low + high)/2/1p
let k = 0
while k < 8
  if found[k] = 1
    let value = offset[k]
    echo "bisect$&k = $&value"
  end
  let k = k + 1
end
if (found[8] = 1) & (found[9] = 1)
  let value = offset[8]
  echo "ref1_ps = $&value"
  let value = offset[9]
  echo "ref2_ps = $&value"
  let value = (offset[8] + offset[9])/2
  echo "ref_zero_ps = $&value"
end
let smallest = 1e6
let largest = -1e6
let k = 1
while k < 8
  let step = offset[k] - offset[k - 1]
  if (found[k] = 1) & (found[k - 1] = 1)
    if step < smallest
      let smallest = step
    end
    if step > largest
      let largest = step
    end
  end
  let k = k + 1
end
if found[0] + found[1] + found[2] + found[3] + found[4] + found[5] + found[6] + found[7] = 8
  echo "step_min_ps = $&smallest"
  echo "step_max_ps = $&largest"
end
.endc
.end
