* ALFIT core nodes: node admittances, OTA transadmittances and the share of vo on vcm, OTAs biased, in both modes
* Each node in turn takes 1 A of AC current while the other two and vcm sit
* at AC ground through 1 F, so the node sees its own capacitance (MIM, gates,
* drains and wiring) and the output conductance of the OTA that drives it.
* The grounded nodes take the OTAs' output currents, j w 1 F v(node), which
* give each OTA's transadmittance from each input at 1 MHz.

Vsupply vdd 0 {vdd}
.include trim_pins.inc

* bias and DAC as in the macro, inputs on vcm
Xbias vdd 0 idac ibuf alfit_bias
Xdac vdd 0 idac trim0 trim1 trim2 trim3 trim4 vbn vcm alfit_trim_dac
Xdut vdd 0 vcm vcm in3 vo vbn v1 lowpass v2 alfit_core_nodes
Xbuffer vdd 0 vo out ibuf v1 lowpass alfit_buffer
Cload out 0 2p
Xwires 0 vbn vcm vo v1 alfit_wires

* AC drive and AC grounds, set by alterparam
.param drive_v1=0 drive_v2=0 drive_vo=0 drive_in3=0
Iv1 0 v1 dc 0 ac {drive_v1}
Iv2 0 v2 dc 0 ac {drive_v2}
Ivo 0 vo dc 0 ac {drive_vo}
Vin3 in3 vcm dc 0 ac {drive_in3}
.param ground_v1=1 ground_v2=1 ground_vo=1 ground_vcm=1
Cground_v1 v1 0 {ground_v1}
Cground_v2 v2 0 {ground_v2}
Cground_vo vo 0 {ground_vo}
Cground_vcm vcm 0 {ground_vcm}

.control
.include nominal.inc

* In lowpass the arrays are rebuilt and the buffer hangs on v1, so each
* figure is taken again at the nominal lowpass code and named lowpass_*.
* The model bench runs one mode at a time, on a core without that mode's
* units, and sets modes before this deck.
if $?modes
else
  set modes = ( bandpass lowpass )
end
set prefix = ""
set trial = $code_nominal
foreach mode $modes
  strcmp other_mode $mode "lowpass"
  if $other_mode = 0
    alterparam lp = 1
    alterparam drive_in3 = 0
    alterparam ground_vcm = 1
    set prefix = lowpass_
    set trial = $lowpass_code_nominal
  end
  .include set_code.inc
  let w = 2*pi*1meg


  foreach node v1 v2 vo
    alterparam drive_v1 = 0
    alterparam drive_v2 = 0
    alterparam drive_vo = 0
    alterparam ground_v1 = 1
    alterparam ground_v2 = 1
    alterparam ground_vo = 1
    alterparam drive_$node = 1
    alterparam ground_$node = 1e-18
    reset
    ac lin 1 1meg 1meg
    let admittance = 1/v($node)
    let {$prefix}c_{$node}_pf = imag(admittance)/w*1e12
    let {$prefix}g_{$node}_us = real(admittance)*1e6
    print {$prefix}c_{$node}_pf {$prefix}g_{$node}_us

    if $node eq v1
      let into_vo = j(w)*v(vo)/v(v1)
      let into_v2 = -j(w)*v(v2)/v(v1)
      let {$prefix}g_ota3_inp_us = mag(into_vo)*1e6
      let {$prefix}phase_ota3_inp_deg = 180/pi*cph(into_vo)
      let {$prefix}g_ota4_inn_us = mag(into_v2)*1e6
      let {$prefix}phase_ota4_inn_deg = 180/pi*cph(into_v2)
      print {$prefix}g_ota3_inp_us {$prefix}phase_ota3_inp_deg {$prefix}g_ota4_inn_us {$prefix}phase_ota4_inn_deg
    end
    if $node eq v2
      let into_vo = -j(w)*v(vo)/v(v2)
      let {$prefix}g_ota3_inn_us = mag(into_vo)*1e6
      let {$prefix}phase_ota3_inn_deg = 180/pi*cph(into_vo)
      print {$prefix}g_ota3_inn_us {$prefix}phase_ota3_inn_deg
    end
    if $node eq vo
      let into_v1 = -j(w)*v(v1)/v(vo)
      let {$prefix}g_ota2_inn_us = mag(into_v1)*1e6
      let {$prefix}phase_ota2_inn_deg = 180/pi*cph(into_v1)
      print {$prefix}g_ota2_inn_us {$prefix}phase_ota2_inn_deg
    end
    destroy all
  end

  * OTA4 from in3
  alterparam drive_vo = 0
  alterparam ground_vo = 1
  alterparam drive_in3 = 1
  reset
  ac lin 1 1meg 1meg
  let into_v2 = j(w)*v(v2)
  let {$prefix}g_ota4_inp_us = mag(into_v2)*1e6
  let {$prefix}phase_ota4_inp_deg = 180/pi*cph(into_v2)
  print {$prefix}g_ota4_inp_us {$prefix}phase_ota4_inp_deg
  destroy all

  * vcm let go, vo driven
  * The inputs of OTA1 and OTA2 on vcm couple part of vo onto it, against
  * the DAC's filter.
  alterparam drive_in3 = 0
  alterparam drive_vo = 1
  alterparam ground_vo = 1e-18
  alterparam ground_vcm = 1e-18
  reset
  ac lin 1 1meg 1meg
  let {$prefix}vcm_share = mag(v(vcm)/v(vo))
  let {$prefix}vcm_share_deg = 180/pi*cph(v(vcm)/v(vo))
  print {$prefix}vcm_share {$prefix}vcm_share_deg
end
.endc
.end
