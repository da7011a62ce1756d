* in-phase and quadrature parts of out against sin(wt) and cos(wt) at phase_hz
* From the last transient, taken at a 200th of a period, from window_start to
* its end, less the mean of out over that window. The mean is taken out
* because a window one point longer than four periods lets the DC level of
* out into the quadrature part.
linearize v(out)
let window = time ge $window_start
let level = mean(window*v(out))/mean(window)
let in_phase = mean(window*(v(out) - level)*sin(2*pi*$phase_hz*time))
let quadrature = mean(window*(v(out) - level)*cos(2*pi*$phase_hz*time))
