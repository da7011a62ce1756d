* The cells of bench
* alfit_bias
.subckt alfit_bias a b
.ends
