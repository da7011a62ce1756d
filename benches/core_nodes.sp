* ALFIT core nodes: capacitance and conductance at v1, v2 and vo with the OTAs biased
* Each node in turn takes 1 A of AC current while the other two sit at AC
* ground through 1 F, so the node sees its own capacitance (MIM, gates,
* drains and wiring) and the output conductance of the OTA that drives it.

Vsupply vdd 0 {vdd}
.include trim_pins.inc

* bias and DAC as in the macro, inputs on vcm
Xbias vdd 0 idac ibuf alfit_bias
Xdac vdd 0 idac trim0 trim1 trim2 trim3 trim4 vbn vcm alfit_trim_dac
Xdut vdd 0 vcm vcm vcm vo vbn v1 v2 alfit_core_nodes
Xbuffer vdd 0 vo out ibuf alfit_buffer
Cload out 0 2p
Xwires 0 vbn vcm vo alfit_wires

* AC drive and AC grounds, set by alterparam
.param drive_v1=0 drive_v2=0 drive_vo=0
Iv1 0 v1 dc 0 ac {drive_v1}
Iv2 0 v2 dc 0 ac {drive_v2}
Ivo 0 vo dc 0 ac {drive_vo}
.param ground_v1=1 ground_v2=1 ground_vo=1
Cground_v1 v1 0 {ground_v1}
Cground_v2 v2 0 {ground_v2}
Cground_vo vo 0 {ground_vo}

.control
.include nominal.inc
set trial = $code_nominal
.include set_code.inc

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
  let c_{$node}_pf = imag(admittance)/(2*pi*1meg)*1e12
  let g_{$node}_us = real(admittance)*1e6
  print c_{$node}_pf g_{$node}_us
  destroy all
end
.endc
.end
