* five-step trim search in lowpass on the phase of out at 500 kHz, as the tester runs it
* The deck drives the lowpass pin high. A die whose cutoff lies below 500
* kHz lags more than 90 degrees there, so a positive sin(reference - phase)
* means the cutoff is still under 500 kHz plus half a step, and the bit is
* kept.
.include lowpass_reference.inc
set phase_hz = 500e3
.include search_steps.inc
