* ALFIT bench fixture: supply, trim pins, 1 kOhm source about vcm, 2 pF load
.include ../netlist/alfit.spice

.param amp=0 ftone=1meg
.param ramp_from=1 ramp=1n

* the start-up bench ramps the supply from ramp_from*vdd
Vsupply vdd 0 dc {vdd} pwl(0 {ramp_from*vdd} {ramp} {vdd})
.include trim_pins.inc

* source referred to the vcm pin, which drives nothing else
Ereference reference 0 vcm 0 1
Vtone source reference dc 0 ac 1 sin(0 {amp} {ftone})
Rsource source in 1k

Cload out 0 2p
Xdut vdd 0 in out vcm trim0 trim1 trim2 trim3 trim4 lowpass alfit
