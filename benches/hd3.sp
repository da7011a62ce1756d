* ALFIT HD3: trimmed filter, tone at its centre, 100 mVpp at out
.include fixture.inc

.control
.include search.inc
.include centre.inc
.include tone.inc
let hd3_dbc = hd3_out_dbc
print hd3_dbc
.endc
.end
