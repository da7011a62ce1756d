* five-step trim search on the phase of out at 1 MHz, as the tester runs it
* Above the centre the phase falls below the centre phase, so a positive
* sin(reference - phase) means the centre is still under 1 MHz plus half a
* step, and the bit is kept.
.include search_reference.inc
set phase_hz = 1e6
.include search_steps.inc
