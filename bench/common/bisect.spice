* offset search, run inside .control
* Leaves each arbiter's bracket in const.low and const.high (seconds) and
* const.found, after a coarse pass and nsteps halvings of the 12 ps bracket.
* With seeded = 1 the coarse pass is left out and arbiter k starts from
* seed<k> +/- bracket, its offset from the same run's counts, for seedsteps
* halvings. An offset that ends on the edge of its seeded bracket is not found.
setplot const
let low = vector(8)*0
let high = vector(8)*0
let found = vector(8)*0
let half = vdd_value/2

if seeded = 1
  let k = 0
  while k < 8
    let low[k] = seed$&k - bracket
    let high[k] = seed$&k + bracket
    let found[k] = 1
    let k = k + 1
  end
else
  * coarse pass
  * Arbiter k's bracket is the first slot that reads 1 and the slot below it.
  alter vfine = 0
  let tstop = tev + nslot*per
  tran $&tstep $&tstop 0 $&tstep
  linearize v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
  let j = 0
  while j < nslot
    let idx = floor((tev + (j + 1)*per - 0.2n)/tstep)
    let k = 0
    while k < 8
      if (v(code$&k)[idx] > half) & (found[k] = 0)
        let found[k] = 1
        let high[k] = clo + j*cstep
        let low[k] = high[k] - cstep
      end
      let k = k + 1
    end
    let j = j + 1
  end
end

* bisection
repeat $nsteps
  let k = 0
  while k < 8
    let middle = (low[k] + high[k])/2/1p
    alter vskew$&k = $&middle
    let k = k + 1
  end
  alter vfine = 1
  let tstop = tev + 8*per
  tran $&tstep $&tstop 0 $&tstep
  linearize v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
  let k = 0
  while k < 8
    let idx = floor((tev + (k + 1)*per - 0.2n)/tstep)
    let middle = (low[k] + high[k])/2
    if v(code$&k)[idx] > half
      let high[k] = middle
    else
      let low[k] = middle
    end
    let k = k + 1
  end
end

* seeded brackets that never turned
if seeded = 1
  let k = 0
  while k < 8
    if (low[k] = seed$&k - bracket) | (high[k] = seed$&k + bracket)
      let found[k] = 0
    end
    let k = k + 1
  end
end
