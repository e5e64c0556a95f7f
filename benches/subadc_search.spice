.control
set num_threads=1

* pair i = 14 m + k is comparator k + 1 at common mode m (middle, low, high); the state is made
* before the run so that it stays in the constant plot, and later plots update it by index
let nominal = (2*vector(14) - 13)/32
let levels = vector(3)
let levels[0] = cm_mid
let levels[1] = cm_low
let levels[2] = cm_high
* a common mode set equal to the middle one is left out
let active = vector(3)*0 + 1
if cm_low = cm_mid
  let active[1] = 0
end
if cm_high = cm_mid
  let active[2] = 0
end
let start = vector(42)*0
let low = vector(42)*0
let high = vector(42)*0
let haslow = vector(42)*0
let hashigh = vector(42)*0
* the middle pairs widen from 2 mV, since mismatch spreads their thresholds by about 4 mV; the
* others start within a few millivolts of theirs and widen from 1 mV
let reach = vector(42)*0 + resolution/2
let k = 0
while k < 14
  let reach[k] = resolution
  let k = k + 1
end
let ready = vector(42)*0
let closed = vector(42)*0
let rises = vector(max_cycles)*0
let falls = vector(max_cycles)*0
let tested = vector(max_cycles)*0
let decided = vector(max_cycles)*0
let k = 0
while k < 14
  let start[k] = nominal[k]
  let ready[k] = 1
  let k = k + 1
end
let slot = vector(42)*0
let trial = vector(42)*0
* cycles run, undecided count, level now applied to each input
let state = vector(4)*0

* the middle starts follow the ladder's own span, so that its drop in the reference resistors
* costs no decisions
op
let span = (v(vrefp_ladder) - v(vrefn_ladder))/(2*vref)
let k = 0
while k < 14
  let start[k] = nominal[k]*span
  let k = k + 1
end
setplot const

* every round gives each open pair one trial, in consecutive cycles of one transient that stops
* after the round
let rounds = 0
while state[0] < max_cycles
  let first = state[0]
  let count = 0
  let i = 0
  while i < 42
    if ready[i] > 0
      let open = 1
      if haslow[i] + hashigh[i] = 2
        if high[i] - low[i] < resolution*1.000001
          let open = 0
        end
      end
      if open
        let slot[count] = i
        * below the start first, then outwards by doubling steps until the threshold is
        * bracketed, then halving
        let bracket = haslow[i] + hashigh[i]
        if bracket = 0
          let trial[count] = start[i] - resolution/2
        end
        if bracket = 1
          if haslow[i] > 0
            let trial[count] = low[i] + reach[i]
          else
            let trial[count] = high[i] - reach[i]
          end
        end
        if bracket = 2
          let trial[count] = (low[i] + high[i])/2
        end
        let count = count + 1
      end
    end
    let i = i + 1
  end
  if count = 0
    break
  end
  if first + count > max_cycles
    break
  end

  * the input steps early in each reset phase; the run's first trial is held from the start
  let plus = vector(4*count + 2)
  let minus = vector(4*count + 2)
  if first = 0
    let state[2] = levels[floor(slot[0]/14)] + trial[0]/2
    let state[3] = levels[floor(slot[0]/14)] - trial[0]/2
  end
  let plus[1] = state[2]
  let minus[1] = state[3]
  let w = 2
  let s = 0
  while s < count
    if first + s > 0
      let level = levels[floor(slot[s]/14)]
      let tstep = (first + s)*tper + tchange
      let plus[w] = tstep
      let plus[w + 1] = plus[w - 1]
      let plus[w + 2] = tstep + tedge
      let plus[w + 3] = level + trial[s]/2
      let minus[w] = tstep
      let minus[w + 1] = minus[w - 1]
      let minus[w + 2] = tstep + tedge
      let minus[w + 3] = level - trial[s]/2
      let w = w + 4
    end
    let s = s + 1
  end
  let state[2] = plus[w - 1]
  let state[3] = minus[w - 1]
  let last = w - 1
  let plus = plus[0,$&last]
  let minus = minus[0,$&last]
  set pluslist = ( $&plus )
  set minuslist = ( $&minus )
  alter @vsinp[pwl] = [ $pluslist ]
  alter @vsinn[pwl] = [ $minuslist ]
  let tnext = (first + count)*tper + tchange - tlead
  if first = 0
    stop when time > $&tnext
    let tend = max_cycles*tper + tper
    tran 50p $&tend 0 $&tmax
    let latch_half = 0.5*v(dvdd)[0]
    let output_half = 0.5*v(vdd)[0]
  else
    delete all
    stop when time > $&tnext
    resume
  end
  let rounds = rounds + 1

  * decisions, each read just before the latch resets
  let s = 0
  while s < count
    let cycle = first + s
    let i = slot[s]
    let j = i - 14*floor(i/14) + 1
    let tfrom = cycle*tper
    let rise = -1
    let fall = -1
    meas tran rise when v(lat)=$&latch_half rise=1 td=$&tfrom > /dev/null
    meas tran fall when v(lat)=$&latch_half fall=1 td=$&rise > /dev/null
    if fall < rise
      echo "latch edges of cycle $&cycle not found"
      break
    end
    let rises[cycle] = rise
    let falls[cycle] = fall
    let tested[cycle] = i
    let tread = fall - tread_lead
    meas tran up find v(q$&j) at=$&tread > /dev/null
    meas tran down find v(qb$&j) at=$&tread > /dev/null
    let above = up gt output_half
    let below = down gt output_half
    if above eq below
      * an undecided comparator counts as below, since it sits within a step of its threshold
      let state[1] = state[1] + 1
      let above = 0
      echo "undecided: cycle $&cycle, comparator $&j, pair $&i"
    else
      let decided[cycle] = 1
    end
    let value = trial[s]
    if above
      if hashigh[i] = 0
        let high[i] = value
      end
      if value < high[i]
        let high[i] = value
      end
      let hashigh[i] = 1
    else
      if haslow[i] = 0
        let low[i] = value
      end
      if value > low[i]
        let low[i] = value
      end
      let haslow[i] = 1
    end
    if haslow[i] + hashigh[i] = 1
      let reach[i] = 2*reach[i]
    end
    let state[0] = cycle + 1
    let s = s + 1
  end
  if s < count
    break
  end

  * closed pairs
  let i = 0
  while i < 42
    if haslow[i] + hashigh[i] = 2
      if high[i] - low[i] < resolution*1.000001
        let closed[i] = 1
      end
    end
    let i = i + 1
  end

  * a low or high pair opens once its middle pair and the same common mode of its inward
  * neighbour are closed, and starts from its middle threshold moved by the shift extrapolated
  * from the inward neighbours; the shift grows towards the outer comparators (16 mV for 1 and 14
  * at 0.57 V at ss_1p08V_m40C), and a start from the middle threshold cost them several trials
  let m = 1
  while m < 3
    if active[m] > 0
      let k = 0
      while k < 14
        let i = 14*m + k
        let inner = k + 1
        let further = k + 2
        if k > 6
          let inner = k - 1
          let further = k - 2
        end
        let open = 0
        if ready[i] = 0
          if closed[k] > 0
            let open = 1
            if k <> 6
              if k <> 7
                let open = closed[14*m + inner]
              end
            end
          end
        end
        if open > 0
          let middle = (low[k] + high[k])/2
          let predicted = 0
          if k <> 6
            if k <> 7
              let inner_shift = (low[14*m + inner] + high[14*m + inner])/2 - (low[inner] + high[inner])/2
              let predicted = inner_shift
              if abs(k - 6.5) > 2
                let further_shift = (low[14*m + further] + high[14*m + further])/2 - (low[further] + high[further])/2
                let predicted = 2*inner_shift - further_shift
              end
            end
          end
          let start[i] = middle + predicted
          let ready[i] = 1
        end
        let k = k + 1
      end
    end
    let m = m + 1
  end
end

* slowest decision, and the taps at the instants that the comparators use them
let cycles = state[0]
let slowest = 0
let worst_rise = 0
let worst_fall = 0
let taps = vector(14)*2 + 3
let quiet = vector(14)
let t = 0
while t < 14
  let tap = taps[t]
  let quiet[t] = v(xsubadc.t$&tap)[0]
  let t = t + 1
end
let cycle = 0
while cycle < cycles
  let i = tested[cycle]
  let j = i - 14*floor(i/14) + 1
  let trise = rises[cycle]
  if decided[cycle] > 0
    let sum = v(q$&j) + v(qb$&j)
    let split = -1
    meas tran split when sum=$&output_half rise=1 td=$&trise > /dev/null
    if split - trise > slowest
      let slowest = split - trise
    end
  end
  let trise = rises[cycle] + tap_delay
  let tfall = falls[cycle] + tap_delay
  let t = 0
  while t < 14
    let tap = taps[t]
    meas tran tap_at_rise find v(xsubadc.t$&tap) at=$&trise > /dev/null
    meas tran tap_at_fall find v(xsubadc.t$&tap) at=$&tfall > /dev/null
    if abs(tap_at_rise - quiet[t]) > worst_rise
      let worst_rise = abs(tap_at_rise - quiet[t])
    end
    if abs(tap_at_fall - quiet[t]) > worst_fall
      let worst_fall = abs(tap_at_fall - quiet[t])
    end
    let t = t + 1
  end
  let cycle = cycle + 1
end
let ladder_current = 0
if cycles > 0
  let tlast = falls[cycles - 1]
  meas tran ladder_current avg i(vsrefpl) from=0 to=$&tlast > /dev/null
end

* results
let error = vector(3)*0
let shift = 0
let step = 0
let unresolved = 0
let i = 0
while i < 42
  let m = floor(i/14)
  let k = i - 14*m
  let j = k + 1
  if active[m] = 0
    let i = i + 1
    continue
  end
  if haslow[i] + hashigh[i] < 2
    let unresolved = unresolved + 1
  else
    if high[i] - low[i] > resolution*1.000001
      let unresolved = unresolved + 1
    end
    let value = (low[i] + high[i])/2
    if (high[i] - low[i])/2 > step
      let step = (high[i] - low[i])/2
    end
    if abs(value - nominal[k]) > error[m]
      let error[m] = abs(value - nominal[k])
    end
    let printed = value*1e3
    if m = 0
      echo "threshold_mv_$&j = $&printed"
    end
    if m = 1
      echo "threshold_low_cm_mv_$&j = $&printed"
    end
    if m = 2
      echo "threshold_high_cm_mv_$&j = $&printed"
    end
    if m > 0
      if closed[k] > 0
        if abs(value - (low[k] + high[k])/2) > shift
          let shift = abs(value - (low[k] + high[k])/2)
        end
      end
    end
  end
  let i = i + 1
end

let mid_error = error[0]*1e3
let low_error = error[1]*1e3
let high_error = error[2]*1e3
echo "threshold_error_mid_cm_mv = $&mid_error"
if active[1] > 0
  echo "threshold_error_low_cm_mv = $&low_error"
end
if active[2] > 0
  echo "threshold_error_high_cm_mv = $&high_error"
end
echo "unresolved = $&unresolved"
* an unresolved threshold leaves the worst error unprinted, so that no row passes on it
if unresolved = 0
  let worst = vecmax(error)*1e3
  echo "threshold_error_mv = $&worst"
  if active[1] + active[2] > 0
    let shift_mv = shift*1e3
    echo "cm_shift_mv = $&shift_mv"
  end
end
let step_mv = step*1e3
echo "step_mv = $&step_mv"
let undecided = state[1]
echo "undecided = $&undecided"
echo "cycles = $&cycles"
echo "rounds = $&rounds"
let slowest_ns = slowest*1e9
echo "decision_ns = $&slowest_ns"
let ladder = -ladder_current*1e6
echo "ladder_ua = $&ladder"
let tap_rise_mv = worst_rise*1e3
let tap_fall_mv = worst_fall*1e3
echo "tap_error_rise_mv = $&tap_rise_mv"
echo "tap_error_fall_mv = $&tap_fall_mv"
if tap_edge > 0
  echo "tap_error_mv = $&tap_rise_mv"
else
  echo "tap_error_mv = $&tap_fall_mv"
end
rusage traniter tranpoints trantime
.endc
