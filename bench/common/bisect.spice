* offset search, run inside .control
* Leaves each arbiter's bracket in const.low and const.high (seconds) and
* const.found, after a coarse pass and nsteps halvings of the 12 ps bracket.
* With seeded = 1 the coarse pass is left out and arbiter k starts from
* seed<k> +/- bracket, its offset from the same run's counts, for seedsteps
* halvings. An arbiter whose bracket never turns is searched once more from
* the edge it ran into, +/- bracket, and is not found if that one never
* turns either.
setplot const
let low = vector(8)*0
let high = vector(8)*0
let found = vector(8)*0
let active = vector(8)*0 + 1
let centre = vector(8)*0
let half = vdd_value/2

if seeded = 1
  let k = 0
  while k < 8
    let centre[k] = seed$&k
    let low[k] = centre[k] - bracket
    let high[k] = centre[k] + bracket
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
* The second pass runs only if a seeded bracket never turned, and moves only
* the arbiters that are searched again.
setplot const
let pass = 0
let again = 1
while again = 1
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
      if active[k] = 1
        if v(code$&k)[idx] > half
          let high[k] = middle
        else
          let low[k] = middle
        end
      end
      let k = k + 1
    end
  end

  * seeded brackets that never turned
  let again = 0
  if seeded = 1
    let k = 0
    while k < 8
      if active[k] = 1
        let active[k] = 0
        let edge = 0
        if low[k] = centre[k] - bracket
          let edge = -1
        end
        if high[k] = centre[k] + bracket
          let edge = 1
        end
        if edge <> 0
          let found[k] = 0
          if pass = 0
            let centre[k] = centre[k] + edge*bracket
            let low[k] = centre[k] - bracket
            let high[k] = centre[k] + bracket
            let found[k] = 1
            let active[k] = 1
            let again = 1
          end
        end
      end
      let k = k + 1
    end
  end
  let pass = pass + 1
end
