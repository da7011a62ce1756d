* ALFIT bench fixture: supply, trim pins, 1 kOhm source about vcm, 2 pF load
.include ../netlist/alfit.spice

.param b0=0 b1=0 b2=0 b3=0 b4=0
.param amp=0 ftone=1meg
.param ramp_from=1 ramp=1n

* the start-up bench ramps the supply from ramp_from*vdd
Vsupply vdd 0 dc {vdd} pwl(0 {ramp_from*vdd} {ramp} {vdd})
Vtrim0 trim0 0 {b0*vdd}
Vtrim1 trim1 0 {b1*vdd}
Vtrim2 trim2 0 {b2*vdd}
Vtrim3 trim3 0 {b3*vdd}
Vtrim4 trim4 0 {b4*vdd}

* source referred to the vcm pin, which drives nothing else
Ereference reference 0 vcm 0 1
Vtone source reference dc 0 ac 1 sin(0 {amp} {ftone})
Rsource source in 1k

Cload out 0 2p
Xdut vdd 0 in out vcm trim0 trim1 trim2 trim3 trim4 alfit
