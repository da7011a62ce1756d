* alfit_bias block bench: output currents, supply range, compliance, noise, start-up

* models, typical corner
* Swap the three parameter files (fet_ss with res_low and cap_high, or
* fet_ff with res_high and cap_low) and the supply and temperature below
* to run the other corners and the crossings.
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.param vdd=1.8
.temp 27

.include ../netlist/alfit_bias.spice

.param tramp=10u
.csparam vdd_nominal={vdd}

* supply, ramped from 0 V for the start-up runs
vdd vdd 0 dc {vdd} ac 1 pwl(0 0 {tramp} {vdd})

xbias vdd 0 idac ibuf alfit_bias

* loads: the trim DAC's reference diode and the buffer's bias diode
* The meters also shift the pin voltage in the compliance sweeps.
vdac_meter idac dac_diode 0
xdac_diode dac_diode dac_diode 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=80 mult=80
vbuf_meter ibuf buf_diode 0
xbuf_diode buf_diode buf_diode 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* idac as a voltage for .noise (1 V per A)
hdac_sense dac_sense 0 vdac_meter 1

* working point
* The all-off state is a solution too, so the loop is set near its working
* point. The start-up runs below check that it gets there on its own.
.nodeset v(xbias.ngate)=0.8

.control
set wr_singlescale

* operating point at the nominal supply
op
let idac_ua = i(vdac_meter)*1e6
let ibuf_ua = i(vbuf_meter)*1e6
let idd_ua = -i(vdd)*1e6
let block_ua = idd_ua - idac_ua - ibuf_ua
let vdac_pin = v(idac)
let vbuf_pin = v(ibuf)
print idac_ua ibuf_ua idd_ua block_ua vdac_pin vbuf_pin
set idac_op = $&idac_ua
set ibuf_op = $&ibuf_ua

* supply range
dc vdd 1.0 1.985 5m
let idac_sweep = i(vdac_meter)*1e6
let ibuf_sweep = i(vbuf_meter)*1e6
meas dc idac_162 find idac_sweep at=1.62
meas dc idac_180 find idac_sweep at=1.8
meas dc idac_198 find idac_sweep at=1.98
meas dc ibuf_162 find ibuf_sweep at=1.62
meas dc ibuf_198 find ibuf_sweep at=1.98
let idac_supply_pct = 100*(idac_198 - idac_162)/idac_180
let ibuf_supply_pct = 100*(ibuf_198 - ibuf_162)/idac_180
let regulation_limit = 0.99*idac_180
let vdd_min = 0
meas dc vdd_min when idac_sweep=regulation_limit cross=last
print idac_supply_pct ibuf_supply_pct
print vdd_min

* compliance and output resistance at 1.62 V
* The meter in series with each diode sweeps the pin voltage.
alter vdd dc=1.62
dc vdac_meter -0.4 0.9 5m
let idac_pin = i(vdac_meter)*1e6
meas dc idac_at_06 find idac_pin when v(idac)=0.6
meas dc idac_at_10 find idac_pin when v(idac)=1.0
let rout_dac_mohm = 0.4/(idac_at_06 - idac_at_10)
let compliance_limit = 0.99*idac_at_06
meas dc vdac_max find v(idac) when idac_pin=compliance_limit cross=last
print idac_at_06 idac_at_10 rout_dac_mohm vdac_max
dc vbuf_meter -0.4 0.9 5m
let ibuf_pin = i(vbuf_meter)*1e6
meas dc ibuf_at_05 find ibuf_pin when v(ibuf)=0.5
meas dc ibuf_at_10 find ibuf_pin when v(ibuf)=1.0
let rout_buf_mohm = 0.5/(ibuf_at_05 - ibuf_at_10)
let compliance_limit = 0.99*ibuf_at_05
meas dc vbuf_max find v(ibuf) when ibuf_pin=compliance_limit cross=last
print ibuf_at_05 ibuf_at_10 rout_buf_mohm vbuf_max
alter vdd dc=$&vdd_nominal

* output current noise, 0.5 to 1.5 MHz
noise v(dac_sense) vdd lin 201 0.5e6 1.5e6
let idac_noise_na = onoise_total*1e9
let idac_noise_ppm = 1e6*onoise_total/($idac_op*1e-6)
print idac_noise_na idac_noise_ppm
setplot const

* start-up from 0 V: 10 us ramp, then 1 ms ramp
* Settling counts from the end of the ramp, to within 1 % of the final current.
foreach ramp 10e-6 1e-3
  alterparam tramp=$ramp
  reset
  let tstop = $ramp + 150e-6
  let tstep = $ramp/2000
  tran $&tstep $&tstop 0 0.5u uic
  let idac_tran = i(vdac_meter)*1e6
  let ibuf_tran = i(vbuf_meter)*1e6
  meas tran idac_final find idac_tran at=$&tstop
  meas tran ibuf_final find ibuf_tran at=$&tstop
  let idac_high = 1.01*idac_final
  let idac_low = 0.99*idac_final
  let ibuf_high = 1.01*ibuf_final
  let ibuf_low = 0.99*ibuf_final
  let t_dac_high = 0
  let t_dac_low = 0
  let t_buf_high = 0
  let t_buf_low = 0
  meas tran t_dac_high when idac_tran=idac_high cross=last
  meas tran t_dac_low when idac_tran=idac_low cross=last
  meas tran t_buf_high when ibuf_tran=ibuf_high cross=last
  meas tran t_buf_low when ibuf_tran=ibuf_low cross=last
  let t_last = t_dac_high
  if t_dac_low > t_last
    let t_last = t_dac_low
  end
  if t_buf_high > t_last
    let t_last = t_buf_high
  end
  if t_buf_low > t_last
    let t_last = t_buf_low
  end
  let settle_us = (t_last - $ramp)*1e6
  if settle_us < 0
    let settle_us = 0
  end
  let ramp_us = $ramp*1e6
  let idac_final_vs_op_pct = 100*(idac_final - $idac_op)/$idac_op
  let ibuf_final_vs_op_pct = 100*(ibuf_final - $ibuf_op)/$ibuf_op
  print ramp_us idac_final ibuf_final idac_final_vs_op_pct ibuf_final_vs_op_pct settle_us
end
.endc

.end
