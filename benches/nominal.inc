* tester constants
* The nominal code is the code that the typical die trims to. The centre
* phase is the phase of out against the source at the small-signal centre,
* from the trim bench on the extracted core at tt. It is short of 180 degrees
* because of the gate and wire load on vo. The tester's tone of 12.5 mV reads
* a further 2.8 degrees less there (tone_phase_at_centre_deg), and the tone
* search compares against that.
set code_nominal = 14
set centre_phase_deg = 174.8
set tone_phase_deg = 172.0

* The search compares against a reference half a step above the centre, so
* the trimmed centre lands within half a step of 1 MHz rather than up to one
* step below it. Half of the 1.0 % step near the nominal code, at Q = 2,
* moves the phase at 1 MHz by 2 Q 0.5 % rad, 1.15 degrees.
set reference_offset_deg = 1.15

* The tester's timing (datasheet, trim procedure): 50 us after the supply is
* up, then for each bit 8 us (eight periods) from its edge to the phase
* window, which takes the next four periods.
set power_up_wait = 50e-6
set bit_wait = 8e-6
