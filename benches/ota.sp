* ALFIT OTA block bench: g at every code from bias, DAC and one OTA, its curvature, and the exponent alpha
.include ../netlist/alfit_ota.spice

Vsupply vdd 0 {vdd}
.include trim_pins.inc
Xbias vdd 0 idac ibuf alfit_bias
Xdac vdd 0 idac trim0 trim1 trim2 trim3 trim4 vbn vcm alfit_trim_dac
Xbuffer vdd 0 vcm buffer_out ibuf vcm lowpass alfit_buffer
Cbuffer_load buffer_out 0 2p

* output held at vcm, so the source current is g times the input
Ehold hold 0 vcm 0 1
Vout out hold 0
Edrive drive 0 vcm 0 1
Vinput inp drive dc 0 ac 1
Xota vdd 0 inp vcm out vbn alfit_ota

.control
set codes = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 )
set tails = ( )
set gains = ( )
foreach trial_code $codes
  set trial = $trial_code
  .include set_code.inc
  op
  let tail_amps = @m.xota.xtail1.msky130_fd_pr__nfet_01v8[id]
  set tails = ( $tails "$&tail_amps" )
  let vcm_code{$trial_code}_v = v(vcm)
  print vcm_code{$trial_code}_v
  ac lin 1 100k 100k
  let g_siemens = mag(i(Vout))
  set gains = ( $gains "$&g_siemens" )

* curvature from the odd and even parts at 40 and 80 mV
* With i = g1 x + g2 x^2 + g3 x^3 and the next terms, the two amplitudes
* take the fourth-order term out of g2 and the fifth-order term out of
* g3 to first order. a2 and a3 are g2/g1 and g3/g1.
  dc Vinput -80m 80m 40m
  let amps = i(Vout)
  let odd_near = (amps[3] - amps[1])/2
  let odd_far = (amps[4] - amps[0])/2
  let even_near = (amps[3] + amps[1])/2 - amps[2]
  let even_far = (amps[4] + amps[0])/2 - amps[2]
  let slope = (8*odd_near - odd_far)/(6*40m)
  let a2_code{$trial_code}_per_v = (16*even_near - even_far)/(12*40m^2)/slope
  let a3_code{$trial_code}_per_v2 = (odd_far - 2*odd_near)/(6*40m^3)/slope
  print a2_code{$trial_code}_per_v a3_code{$trial_code}_per_v2
  destroy all
end

* g in uS at each code, and the local alpha from each code to the next
* Alpha is taken against the tail current that the DAC really gives, not the code.
let index = 1
foreach trial_code $codes
  let g_code{$trial_code}_us = $gains[$&index]*1e6
  print g_code{$trial_code}_us
  if index > 1
    let alpha_code{$trial_code} = ln($gains[$&index]/$gains[$&previous])/ln($tails[$&index]/$tails[$&previous])
  end
  let previous = index
  let index = index + 1
end
foreach trial_code $codes
  if $trial_code > 0
    print alpha_code{$trial_code}
  end
end
let alpha_ota = ln($gains[32]/$gains[1])/ln($tails[32]/$tails[1])
print alpha_ota
.endc
.end
