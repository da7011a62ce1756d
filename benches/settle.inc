* settling of the vector current after start_time, kept as the worst so far
* The settling time is the last time that current lies more than 1 % from its
* final value, counted from start_time, and 0 where it stays inside from then
* on. A run whose current still leaves the band in its last settle_hold has
* not settled: unsettled is set to 1 and settle_worst is left as it was.
* In a let, > is a redirection, so the comparison is written gt.
* A failed let keeps the old value, so a missing current leaves measured at 0.
unlet final outside last_outside hold_start settle
let measured = 0
let final = current[length(current) - 1]
let outside = abs(current - final) gt 0.01*abs(final)
let last_outside = vecmax(time*outside)
let hold_start = time[length(time) - 1] - $settle_hold
let measured = length(last_outside) + length(hold_start)
if measured ne 2
  set unsettled = 1
  echo "not settled: no settling time from the vector current"
else
  if last_outside gt hold_start
    set unsettled = 1
    echo "not settled: current leaves 1 % of its final value at $&last_outside s, in the last $settle_hold s"
  else
    let settle = last_outside - $start_time
    if settle lt 0
      let settle = 0
    end
    echo "settled $&settle s after $start_time s"
    if settle gt $settle_worst
      set settle_worst = "$&settle"
    end
  end
end
