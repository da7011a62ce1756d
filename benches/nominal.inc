* tester constants
* The nominal code is the code that the typical die trims to. The centre
* phase is the phase of out against the source at the small-signal centre,
* from the trim bench on the extracted core at tt. It is short of 180 degrees
* because of the gate and wire load on vo. The tester's tone of 12.5 mV reads
* a further 2.7 degrees less there (tone_phase_at_centre_deg), and the tone
* search compares against that.
set code_nominal = 14
set centre_phase_deg = 174.3
set tone_phase_deg = 171.6

* The search compares against a reference half a step above the centre, so
* the trimmed centre lands within half a step of 1 MHz rather than up to one
* step below it. Half of the 1.0 % step near the nominal code, at Q = 2,
* moves the phase at 1 MHz by 2 Q 0.5 % rad, 1.15 degrees.
set reference_offset_deg = 1.15

* lowpass
* The nominal lowpass code is the code that the typical die trims to with
* the lowpass pin high. The cutoff phase is the phase of out against the
* source at the small-signal cutoff, where out lags its DC phase by 90
* degrees, so 270 degrees. The tester's tone of 12.5 mV reads 0.1 degrees
* less there (tone_phase_at_cutoff_deg). All three come from lowpass_trim
* on the extracted core at tt.
set lowpass_code_nominal = 14
set lowpass_phase_deg = 270.0
set lowpass_tone_phase_deg = 269.9

* The lowpass search compares against half a step less lag than at the
* cutoff, for the same reason as above. Near the cutoff the lag moves by
* 2 Q rad per unit of relative frequency, so half of the 1.0 % step near
* the nominal lowpass code, at Q = 0.736, is 0.42 degrees.
set lowpass_offset_deg = 0.42

* The tester's timing (datasheet, trim procedure): 100 us after the supply
* is up, then for each bit 40 us from its edge to the phase window, which
* takes the next four periods. Each code moves vcm by about 7 mV, and vcm
* settles behind its filter with a 10 us time constant, so a bit 4 edge
* leaves under 3 mV after the wait.
set power_up_wait = 100e-6
set bit_wait = 40e-6
