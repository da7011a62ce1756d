* ALFIT MIM unit bench: capacitance of one 21.2 um cap_mim_m3_1 unit, for the model
Vdrive top 0 dc {vdd/2} ac 1
Xunit top 0 sky130_fd_pr__cap_mim_m3_1 w=21.2 l=21.2

.control
ac lin 1 1meg 1meg
let unit_pf = imag(-i(Vdrive))/(2*pi*1meg)*1e12
print unit_pf
.endc
.end
