* ALFIT supply current: trimmed macro, idle, from a transient
.include fixture.inc

.control
.include search.inc
tran 10n 20u
meas tran idd_a avg i(Vsupply) from=10u to=20u
let idd_ua = -idd_a*1e6
print idd_ua
.endc
.end
