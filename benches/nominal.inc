* tester constants
* The nominal code is the code that the typical die trims to. The centre
* phase is the phase of out against the source at the centre of the
* schematic at tt. It is 4.5 degrees short of 180 because of the gate load
* on vo, and the search compares against it, not against 180.
set code_nominal = 14
set centre_phase_deg = 175.5
