* ALFIT OTA block bench: g at every code from bias, DAC and one OTA, and the exponent alpha
.include ../netlist/alfit_ota.spice

Vsupply vdd 0 {vdd}
.include trim_pins.inc
Xbias vdd 0 idac ibuf alfit_bias
Xdac vdd 0 idac trim0 trim1 trim2 trim3 trim4 vbn vcm alfit_trim_dac
Xbuffer vdd 0 vcm buffer_out ibuf alfit_buffer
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
  ac lin 1 100k 100k
  let g_siemens = mag(i(Vout))
  set gains = ( $gains "$&g_siemens" )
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
