* trim pins at static CMOS levels, set by set_code.inc through b0 to b4
* The timed trim bench gives a pin a rising edge at on0 to on4 and a falling
* edge back to its level at off0 to off4, each 10 ns long. Both lie past the
* end of every other bench's run, so there the pin stays at its level.
.param b0=0 b1=0 b2=0 b3=0 b4=0
.param on0=1 on1=1 on2=1 on3=1 on4=1
.param off0=2 off1=2 off2=2 off3=2 off4=2
.param edge=10n
Vtrim0 trim0 0 pwl(0 {b0*vdd} {on0} {b0*vdd} {on0+edge} {vdd} {off0} {vdd} {off0+edge} {b0*vdd})
Vtrim1 trim1 0 pwl(0 {b1*vdd} {on1} {b1*vdd} {on1+edge} {vdd} {off1} {vdd} {off1+edge} {b1*vdd})
Vtrim2 trim2 0 pwl(0 {b2*vdd} {on2} {b2*vdd} {on2+edge} {vdd} {off2} {vdd} {off2+edge} {b2*vdd})
Vtrim3 trim3 0 pwl(0 {b3*vdd} {on3} {b3*vdd} {on3+edge} {vdd} {off3} {vdd} {off3+edge} {b3*vdd})
Vtrim4 trim4 0 pwl(0 {b4*vdd} {on4} {b4*vdd} {on4+edge} {vdd} {off4} {vdd} {off4+edge} {b4*vdd})
