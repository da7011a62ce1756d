* ALFIT stability: output buffer loop and OTA1 as a follower, each broken at one gate
.include ../netlist/alfit_ota.spice
.include ../build/open_loop/alfit_core_open.spice
.include ../build/open_loop/alfit_buffer_open.spice

Vsupply vdd 0 {vdd}
.include trim_pins.inc

Xbias vdd 0 idac ibuf alfit_bias
Xdac vdd 0 idac trim0 trim1 trim2 trim3 trim4 vbn vcm alfit_trim_dac

* filter with OTA1's inn gates on their own node
* Closed at DC through the inductor; the source drives the gates at AC.
Xcore vdd 0 vcm vcm vcm vo vbn follower_gate alfit_core_open
Lfollower vo follower_gate 1G
Cfollower follower_gate follower_inject 1
Vfollower follower_inject 0 dc 0 ac 0

* buffer with the gate of its shunt device on its own node
Xbuffer vdd 0 vo out ibuf buffer_drive buffer_gate alfit_buffer_open
Lbuffer buffer_drive buffer_gate 1G
Cbuffer buffer_gate buffer_inject 1
Vbuffer buffer_inject 0 dc 0 ac 1
Cload out 0 2p

.control
.include nominal.inc
set trial = $code_nominal
.include set_code.inc

* buffer loop, with the follower closed
alter lfollower 1e-12
ac dec 50 10k 2g
let loop_gain = -v(buffer_drive)/v(buffer_gate)
.include loop_margin.inc
let buffer_pm_deg = phase_margin
print buffer_pm_deg
destroy all

* follower loop, with the buffer closed
alter lfollower 1g
alter lbuffer 1e-12
alter vbuffer acmag=0
alter vfollower acmag=1
ac dec 50 10k 2g
let loop_gain = -v(vo)/v(follower_gate)
.include loop_margin.inc
let follower_pm_deg = phase_margin
print follower_pm_deg
.endc
.end
