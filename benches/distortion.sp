* ALFIT distortion against amplitude: trimmed filter, tone at its centre, 50 and 400 mVpp at out
* Outside CI. It checks the model's record of HD3 and THD against amplitude.
.include fixture.inc

.control
.include search.inc
.include centre.inc
foreach level 50 400
  let vpp = $level/1000
  set out_vpp = "$&vpp"
  .include tone.inc
  let hd3_{$level}mvpp_dbc = hd3_out_dbc
  let thd_{$level}mvpp_dbc = 20*log10(sqrt(harmonic2^2 + harmonic3^2 + harmonic4^2 + harmonic5^2)/harmonic1)
  let out_{$level}mvpp = 2*harmonic1*1000
  print hd3_{$level}mvpp_dbc thd_{$level}mvpp_dbc out_{$level}mvpp
end
.endc
.end
