* The cells of bench
* alfit_core, extracted by Magic
.subckt alfit_core a b
.ends
* alfit_bias
