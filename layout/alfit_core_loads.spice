* ALFIT core: the estimated loads in the LVS view of the drawn core
* In the layout these loads are its wiring and the idle plates, which LVS does
* not compare and the extraction brings, so the cell holds no element here.
.subckt alfit_core_loads vdd vss v1 v2 vo b1 b2
.ends alfit_core_loads
