* alfit_buffer block bench: dc level, gain, input capacitance, noise, HD3, supply current

* models, typical corner
* Swap the three parameter files (fet_ss with res_low and cap_high, or
* fet_ff with res_high and cap_low) and the supply and temperature below
* to run the other corners.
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

.include ../netlist/alfit_buffer.spice

.param vcm=1.1 ibias=5u
.param amplitude=59m

* supplies
* ibuf comes from its own supply so that vdd carries the block's current only
vdd vdd 0 {vdd}
vbias vdd_bias 0 {vdd}
ibuf vdd_bias ibuf {ibias}

* filter output, about the follower-connected OTA output resistance
vsig sig 0 dc {vcm} ac 1 sin({vcm} {amplitude} 1e6)
rsource sig in 20k noisy=0

xbuf vdd 0 in out ibuf alfit_buffer
cload out 0 2p

.options reltol=1e-5 abstol=1e-13 vntol=1e-8

.control
set wr_singlescale
set specwindow=none

op
let vout_dc = v(out)
let vx_dc = v(xbuf.x)
let idd_ua = -i(vdd)*1e6
print vout_dc vx_dc idd_ua

ac lin 1 1e6 1e6
let gain = mag(v(out)/v(in))
let cin_ff = imag(i(vsig)/v(in))/(2*pi*1e6)*(-1e15)
print gain cin_ff

* input-referred noise, 0.5 to 1.5 MHz
* The source resistor is made noiseless, so the total is the buffer's own.
noise v(out) vsig lin 201 0.5e6 1.5e6
setplot noise2
let vn_in_uv = inoise_total*1e6
print vn_in_uv

* HD3 over ten periods after settling
* The step is 10 us / 4096 so that the FFT needs no zero padding.
tran 2.44140625n 11.99755859u 2u
linearize v(out)
fft v(out)
let hd2_dbc = db(mag(v(out)[20])/mag(v(out)[10]))
let hd3_dbc = db(mag(v(out)[30])/mag(v(out)[10]))
let out_peak_mv = mag(v(out)[10])*1e3
print out_peak_mv hd2_dbc hd3_dbc
.endc

.end
