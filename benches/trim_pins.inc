* trim pins at static CMOS levels, set by set_code.inc through b0 to b4
.param b0=0 b1=0 b2=0 b3=0 b4=0
Vtrim0 trim0 0 {b0*vdd}
Vtrim1 trim1 0 {b1*vdd}
Vtrim2 trim2 0 {b2*vdd}
Vtrim3 trim3 0 {b3*vdd}
Vtrim4 trim4 0 {b4*vdd}
