* ALFIT supply rejection: trimmed macro, gain from vdd to out in AC at 100 kHz and 1 MHz, in both modes
.include fixture.inc

.control
.include search.inc

* 1 V of AC on the supply alone
* The trim and lowpass pins stay quiet, as if driven from a clean supply,
* while vcm and the source referred to it carry whatever ripple the macro
* puts on vcm.
alter vtone acmag=0
alter vsupply acmag=1
ac dec 20 10k 10meg
let rejection_db = vdb(out) - vdb(vdd)
meas ac psr_100k_db find rejection_db at=100k
meas ac psr_1meg_db find rejection_db at=1meg
print psr_100k_db psr_1meg_db
alter vsupply acmag=0
alter vtone acmag=1
destroy all

* lowpass at its own code
alterparam lp = 1
reset
.include lowpass_search.inc
alter vtone acmag=0
alter vsupply acmag=1
ac dec 20 10k 10meg
let rejection_db = vdb(out) - vdb(vdd)
meas ac lowpass_psr_100k_db find rejection_db at=100k
meas ac lowpass_psr_1meg_db find rejection_db at=1meg
print lowpass_psr_100k_db lowpass_psr_1meg_db
alter vsupply acmag=0
alter vtone acmag=1
.endc
.end
