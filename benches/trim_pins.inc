* trim pins and the lowpass pin at static CMOS levels
* set_code.inc sets the trim pins' levels b0 to b4, and lp sets the lowpass
* pin's (0 bandpass, 1 lowpass). The timed trim bench gives a trim pin a
* rising edge at on0 to on4 and a falling edge back to its level at off0 to
* off4, each 10 ns long; between them the pin sits at hi0 to hi4 (high
* unless a bench sets them). The mode-change bench moves the lowpass pin to
* its other level at lp_on and back at lp_off, with the trim pins at the
* same times. All of these edges lie past the end of every other bench's
* run, so there each pin stays at its level.
.param b0=0 b1=0 b2=0 b3=0 b4=0
.param hi0=1 hi1=1 hi2=1 hi3=1 hi4=1
.param on0=1 on1=1 on2=1 on3=1 on4=1
.param off0=2 off1=2 off2=2 off3=2 off4=2
.param lp=0 lp_on=1 lp_off=2
.param edge=10n
Vtrim0 trim0 0 pwl(0 {b0*vdd} {on0} {b0*vdd} {on0+edge} {hi0*vdd} {off0} {hi0*vdd} {off0+edge} {b0*vdd})
Vtrim1 trim1 0 pwl(0 {b1*vdd} {on1} {b1*vdd} {on1+edge} {hi1*vdd} {off1} {hi1*vdd} {off1+edge} {b1*vdd})
Vtrim2 trim2 0 pwl(0 {b2*vdd} {on2} {b2*vdd} {on2+edge} {hi2*vdd} {off2} {hi2*vdd} {off2+edge} {b2*vdd})
Vtrim3 trim3 0 pwl(0 {b3*vdd} {on3} {b3*vdd} {on3+edge} {hi3*vdd} {off3} {hi3*vdd} {off3+edge} {b3*vdd})
Vtrim4 trim4 0 pwl(0 {b4*vdd} {on4} {b4*vdd} {on4+edge} {hi4*vdd} {off4} {hi4*vdd} {off4+edge} {b4*vdd})
Vlowpass lowpass 0 pwl(0 {lp*vdd} {lp_on} {lp*vdd} {lp_on+edge} {(1-lp)*vdd} {lp_off} {(1-lp)*vdd} {lp_off+edge} {lp*vdd})
