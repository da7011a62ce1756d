* harmonic amplitudes of out, and the first three of vo, over a run saved from a whole number of periods
* Needs the variable tone (Hz) and a tran saved over ten periods of it at
* a step of a 200th of a period. The last point closes the tenth period
* and is left out.
linearize v(out) v(xdut.vo)
let period = 1/$tone
let window = time lt (time[length(time) - 1] - period/400)
let phase = 2*pi*$tone*time
let in_window = mean(window)
let harmonic1 = 2*sqrt(mean(window*v(out)*sin(phase))^2 + mean(window*v(out)*cos(phase))^2)/in_window
let harmonic2 = 2*sqrt(mean(window*v(out)*sin(2*phase))^2 + mean(window*v(out)*cos(2*phase))^2)/in_window
let harmonic3 = 2*sqrt(mean(window*v(out)*sin(3*phase))^2 + mean(window*v(out)*cos(3*phase))^2)/in_window
let harmonic4 = 2*sqrt(mean(window*v(out)*sin(4*phase))^2 + mean(window*v(out)*cos(4*phase))^2)/in_window
let harmonic5 = 2*sqrt(mean(window*v(out)*sin(5*phase))^2 + mean(window*v(out)*cos(5*phase))^2)/in_window
let vo_harmonic1 = 2*sqrt(mean(window*v(xdut.vo)*sin(phase))^2 + mean(window*v(xdut.vo)*cos(phase))^2)/in_window
let vo_harmonic2 = 2*sqrt(mean(window*v(xdut.vo)*sin(2*phase))^2 + mean(window*v(xdut.vo)*cos(2*phase))^2)/in_window
let vo_harmonic3 = 2*sqrt(mean(window*v(xdut.vo)*sin(3*phase))^2 + mean(window*v(xdut.vo)*cos(3*phase))^2)/in_window

* second and third harmonic at out and at vo, where the core alone makes them
let hd2_out_dbc = 20*log10(harmonic2/harmonic1)
let hd3_out_dbc = 20*log10(harmonic3/harmonic1)
let hd2_vo_dbc = 20*log10(vo_harmonic2/vo_harmonic1)
let hd3_vo_dbc = 20*log10(vo_harmonic3/vo_harmonic1)
print hd2_out_dbc hd3_out_dbc hd2_vo_dbc hd3_vo_dbc
