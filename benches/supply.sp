* ALFIT supply current: trimmed macro, idle, from a transient, in both modes
.include fixture.inc

.control
.include search.inc
tran 10n 20u
meas tran idd_a avg i(Vsupply) from=10u to=20u
let idd_ua = -idd_a*1e6
print idd_ua
destroy all

* lowpass at its own code
alterparam lp = 1
reset
.include lowpass_search.inc
tran 10n 20u
meas tran idd_lowpass_a avg i(Vsupply) from=10u to=20u
let lowpass_idd_ua = -idd_lowpass_a*1e6
print lowpass_idd_ua
.endc
.end
