* ALFIT timed trim: the tester's five-step search in the datasheet's timing, on transistors
* The supply ramps from 0 V in 10 us with every trim pin low, and the 12.5 mV
* tone at 1 MHz runs from time zero. Each bit's pin rises (10 ns edge) after
* the power-up wait or at the end of the last bit's window, the phase of out
* is taken over the four periods after the bit wait, and the bit is kept or
* dropped at once, as a pin edge at the end of its window. There is no
* operating point between the steps: a tester decides between steps, so each
* step is a transient from time zero with the decisions so far in the pins'
* waveforms. Each step's phase is then compared with the phase of a settled
* tone at the same code (phase.inc), and the centre at the found code is
* taken by AC (centre.inc).
.include fixture.inc
.param amp=12.5m

.control
set search_tone
.include search_reference.inc
alterparam ramp_from=0
alterparam ramp=10u
alterparam ftone=1meg
set phase_hz = 1e6
let first_edge = 10u + $power_up_wait
let bit_time = $bit_wait + 4u
set first_edge = "$&first_edge"
set bit_time = "$&bit_time"

set code = 0
set step = 16
set index = 0
set trials = ( )
set timed_phases = ( )
set timed_leads = ( )
foreach bit 4 3 2 1 0
  let edge_on = $first_edge + $index*$bit_time
  let window_start = edge_on + $bit_wait
  let window_end = edge_on + $bit_time
  set edge_on = "$&edge_on"
  set window_start = "$&window_start"
  set window_end = "$&window_end"
  alterparam on{$bit} = $edge_on
  reset
  tran 5n $window_end 0 5n
  .include tone_window.inc
  let lead = $reference_sin*in_phase - $reference_cos*quadrature
  let phase = 180/pi*cph(in_phase + j(quadrature))
  if phase < 0
    let phase = phase + 360
  end
  let sum = $code + $step
  set trials = ( $trials "$&sum" )
  set timed_phases = ( $timed_phases "$&phase" )
  set timed_leads = ( $timed_leads "$&lead" )
  if lead > 0
    set code = "$&sum"
  else
    alterparam off{$bit} = $window_end
  end
  let half = $step/2
  set step = "$&half"
  let next = $index + 1
  set index = "$&next"
  destroy all
end

* the phase of a settled tone at each step's code, from an operating point at full supply
alterparam ramp_from=1
set timing_error_max = 0
set decisions_changed = 0
set index = 1
foreach bit 4 3 2 1 0
  set trial = $trials[$index]
  .include set_code.inc
  .include phase.inc
  let lead = $reference_sin*in_phase - $reference_cos*quadrature
  let timed_lead = $timed_leads[$index]
  if lead*timed_lead <= 0
    let changed = $decisions_changed + 1
    set decisions_changed = "$&changed"
  end
  let step_code = $trial
  let step_phase_deg = $timed_phases[$index]
  let step_settled_deg = phase_deg
  let step_error_deg = step_phase_deg - step_settled_deg
  let bit{$bit}_code = step_code
  let bit{$bit}_phase_deg = step_phase_deg
  let bit{$bit}_settled_deg = step_settled_deg
  let bit{$bit}_timing_error_deg = step_error_deg
  print bit{$bit}_code bit{$bit}_phase_deg bit{$bit}_settled_deg bit{$bit}_timing_error_deg
  if abs(step_error_deg) > $timing_error_max
    let worst = abs(step_error_deg)
    set timing_error_max = "$&worst"
  end
  let next = $index + 1
  set index = "$&next"
  destroy all
end

* centre at the code that the timed search found
set trial = $code
.include set_code.inc
.include centre.inc
let code = $code
let f0_error_pct = 100*abs(f_centre/1meg - 1)
let centre_khz = f_centre/1k
let timing_error_max_deg = $timing_error_max
let decisions_changed = $decisions_changed
print code f0_error_pct centre_khz timing_error_max_deg decisions_changed
.endc
.end
