* Behavioural stand-in for the macro, with answers known in closed form
* It lets the project's measurement decks run on a filter whose centre,
* Q, distortion, noise, supply current, supply coupling and drift are set
* here, and so are the lowpass mode's cutoff, Q and the level step of out on
* a mode change.
.param fake_f_low=850k fake_slope=10k fake_jump_code=16 fake_jump=6k
.param fake_q=2 fake_k2=0 fake_k3=0 fake_rnoise=99k fake_idd=100u
.param fake_tc_hot=0 fake_tc_cold=0 fake_lag=1e-18 fake_dc=0 fake_code_tau=1e-18
.param fake_lp_ratio=0.5 fake_lp_q=0.7071 fake_lp_level=0 fake_lp_tau_on=1n fake_lp_tau_off=1n
.param fake_psr=0 fake_lp_psr=0 fake_psr_pole=300k

.subckt alfit vdd vss in out vcm trim0 trim1 trim2 trim3 trim4 lowpass
Vvcm vcm vss 0.9
* the code that the pins set, which the centre follows with a known time constant
Bcode code_set vss v='(v(trim0)>0.9) + 2*(v(trim1)>0.9) + 4*(v(trim2)>0.9) + 8*(v(trim3)>0.9) + 16*(v(trim4)>0.9)'
Rcode code_set code 1 noisy=0
Ccode code vss {fake_code_tau}

* centre: a straight line in the code with one larger step, and a drift
Bcentre centre vss v='(fake_f_low + fake_slope*v(code) + fake_jump*(v(code) > fake_jump_code - 0.5))
+ * (1 + fake_tc_hot*max(temper - 27, 0) + fake_tc_cold*min(temper - 27, 0))'
Rcentre centre vss 1meg noisy=0

* ideal biquad of the macro, with C1 = Q^2 C2 and g = 2 pi f0 sqrt(C1 C2)
Rnoise in quiet {fake_rnoise}
Cquiet quiet vss 1f
Bota1 vss vo i='2*pi*v(centre)*fake_q*1p*(v(vcm) - v(vo))'
Bota2 vss v1 i='2*pi*v(centre)*fake_q*1p*(v(vcm) - v(vo))'
Bota3 vss vo i='2*pi*v(centre)*fake_q*1p*(v(v1) - v(v2))'
Bota4 vss v2 i='2*pi*v(centre)*fake_q*1p*(v(quiet) - v(v1))'
C1 v1 vss {fake_q*fake_q*1p}
C2 v2 vss 1p
Rv1 v1 vcm 1e12 noisy=0
Rv2 v2 vcm 1e12 noisy=0
Cvo vo vss 1f
Rvo vo vss 1e12 noisy=0

* lowpass mode, 1 with the lowpass pin high
Bmode mode vss v='v(lowpass) > 0.9'
Rmode mode vss 1meg noisy=0

* ideal lowpass biquad of its own on w1, cutoff fake_lp_ratio of the centre, Q = fake_lp_q
Bcutoff cutoff vss v='fake_lp_ratio*v(centre)'
Rcutoff cutoff vss 1meg noisy=0
Blp1 vss wo i='2*pi*v(cutoff)*fake_lp_q*1p*(v(vcm) - v(wo))'
Blp2 vss w1 i='2*pi*v(cutoff)*fake_lp_q*1p*(v(vcm) - v(wo))'
Blp3 vss wo i='2*pi*v(cutoff)*fake_lp_q*1p*(v(w1) - v(w2))'
Blp4 vss w2 i='2*pi*v(cutoff)*fake_lp_q*1p*(v(quiet) - v(w1))'
Cw1 w1 vss {fake_lp_q*fake_lp_q*1p}
Cw2 w2 vss 1p
Rw1 w1 vcm 1e12 noisy=0
Rw2 w2 vcm 1e12 noisy=0
* wo takes a hundredth of the load on vo, so that its pole moves Q by under 0.05 %.
Cwo wo vss 1e-17
Rwo wo vss 1e12 noisy=0

* level step of out in lowpass, with time constant fake_lp_tau_on into lowpass and fake_lp_tau_off back
Blevel vss level i='1p*(fake_lp_level*v(mode) - v(level))/(v(mode) > 0.5 ? fake_lp_tau_on : fake_lp_tau_off)'
Clevel level vss 1p

* vo in bandpass, w1 in lowpass
Bselect lag_in vss v='v(mode)*v(w1) + (1 - v(mode))*v(vo)'

* output lag of a known time constant, a known offset, then known second and third order terms
* ngspice's ^ takes the magnitude of a negative base, so the powers are products.
Rlag lag_in lag 1 noisy=0
Clag lag vss {fake_lag}
Bout out vss v='v(lag) + v(level) + v(ripple) + fake_dc + fake_k2*(v(lag) - v(vcm))*(v(lag) - v(vcm)) + fake_k3*(v(lag) - v(vcm))*(v(lag) - v(vcm))*(v(lag) - v(vcm))'

* supply
Rsupply vdd vss {vdd/fake_idd}

* supply into out: fake_psr of vdd in bandpass, fake_lp_psr in lowpass, through one pole at fake_psr_pole
* Only the departure of vdd from its DC value couples, so the DC level of out is untouched.
Bcouple couple vss v='(fake_psr*(1 - v(mode)) + fake_lp_psr*v(mode))*(v(vdd) - vdd)'
Rripple couple ripple 1 noisy=0
Cripple ripple vss {1/(6.283185307*fake_psr_pole)}
.ends alfit
