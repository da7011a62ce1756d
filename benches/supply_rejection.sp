* ALFIT supply rejection: trimmed macro, gain from vdd to out in AC at 100 kHz and 1 MHz, in both modes
.include fixture.inc

.control
* 1 V of AC on the supply alone, the filter trimmed in each mode
* The trim and lowpass pins stay quiet, as if driven from a clean supply,
* while vcm and the source referred to it carry whatever ripple the macro
* puts on vcm.
set prefix = ""
foreach mode bandpass lowpass
  strcmp other_mode $mode "lowpass"
  if $other_mode = 0
    alterparam lp = 1
    reset
    set prefix = lowpass_
    .include lowpass_search.inc
  else
    .include search.inc
  end

  alter vtone acmag=0
  alter vsupply acmag=1
  ac dec 20 10k 10meg
  let rejection_db = vdb(out) - vdb(vdd)
  meas ac {$prefix}psr_100k_db find rejection_db at=100k
  meas ac {$prefix}psr_1meg_db find rejection_db at=1meg
  print {$prefix}psr_100k_db {$prefix}psr_1meg_db
  alter vsupply acmag=0
  alter vtone acmag=1
  destroy all
end
.endc
.end
