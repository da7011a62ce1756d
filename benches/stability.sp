* ALFIT stability: buffer loop, OTA1 as a follower and the replica-tail loop on vbn, each broken at its gates, in both modes
* scripts/stability.py runs this with the open copies of the core, the buffer and the DAC.

Vsupply vdd 0 {vdd}
.include trim_pins.inc

* Each break is closed at DC through its inductor, and its source drives the
* gates through the capacitor at AC. A break that is not being measured gets
* 1 pH and 1 aF (loop_break.inc). With the 1 F left in, the gates would sit at
* AC ground above 160 kHz and that loop would stay open.

Xbias vdd 0 idac ibuf alfit_bias

* DAC with the gates of its eight replica tail units on their own node
* The core's tails stay on vbn as load.
Xdac vdd 0 idac trim0 trim1 trim2 trim3 trim4 vbn vcm replica_gate alfit_trim_dac_open
Lreplica vbn replica_gate 1G
Creplica replica_gate replica_inject 1
Vreplica replica_inject 0 dc 0 ac 0

* filter with OTA1's inn gates on their own node
Xcore vdd 0 vcm vcm vcm vo vbn v1 lowpass follower_gate alfit_core_open
Lfollower vo follower_gate 1G
Cfollower follower_gate follower_inject 1
Vfollower follower_inject 0 dc 0 ac 0

* buffer with the gate of its shunt device on its own node
* While its loop is measured, x keeps the gate's load: a copy of the shunt,
* its drain held at out, is tied to x through Lcopy. Otherwise Lcopy holds
* the copy's gate at x's level at DC alone.
Xbuffer vdd 0 vo out ibuf v1 lowpass buffer_drive buffer_gate buffer_copy buffer_load alfit_buffer_open
Lcopy buffer_drive buffer_copy 1G
Eload buffer_load 0 out 0 1
Lbuffer buffer_drive buffer_gate 1G
Cbuffer buffer_gate buffer_inject 1
Vbuffer buffer_inject 0 dc 0 ac 0
Cload out 0 2p
Xwires 0 vbn vcm vo v1 alfit_wires

.control
.include nominal.inc

* In lowpass the buffer follows v1 and the arrays are rebuilt, so each loop
* is measured again with the figures named lowpass_*.
set prefix = ""
foreach mode bandpass lowpass
  strcmp other_mode $mode "lowpass"
  if $other_mode = 0
    alterparam lp = 1
    set prefix = lowpass_
  end

  * buffer loop at codes 0, nominal and 31, the worst kept
  * The code's reset undoes every alter, so the breaks are set after it.
  set buffer_worst = 360
  foreach trial 0 $code_nominal 31
    .include set_code.inc
    set loop = buffer
    .include loop_break.inc
    ac dec 50 10k 2g
    let loop_gain = -v(buffer_drive)/v(buffer_gate)
    .include loop_margin.inc
    let {$prefix}buffer_pm_code{$trial}_deg = phase_margin
    print {$prefix}buffer_pm_code{$trial}_deg
    if phase_margin lt $buffer_worst
      set buffer_worst = "$&phase_margin"
    end
    destroy all
  end
  let {$prefix}buffer_pm_deg = $buffer_worst
  print {$prefix}buffer_pm_deg

  * follower loop, nominal code
  set trial = $code_nominal
  .include set_code.inc
  set loop = follower
  .include loop_break.inc
  ac dec 50 10k 2g
  let loop_gain = -v(vo)/v(follower_gate)
  .include loop_margin.inc
  let {$prefix}follower_pm_deg = phase_margin
  print {$prefix}follower_pm_deg
  destroy all

  * replica-tail loop
  set loop = replica
  .include loop_break.inc
  ac dec 50 10k 2g
  let loop_gain = -v(vbn)/v(replica_gate)
  .include loop_margin.inc
  let {$prefix}replica_pm_deg = phase_margin
  print {$prefix}replica_pm_deg
  destroy all
end
.endc
.end
