* ALFIT core: estimated loads of the drawn core's wiring and idle plates
* Typed from Magic's capacitance extraction of layout/alfit_core.tcl, to
* 1 fF. The drawn core brings these with its extraction, so only the
* schematic view takes them; LVS takes the empty cell of
* layout/alfit_core_loads.spice. The core's OTAs carry no estimate here.
.subckt alfit_core_loads vdd vss v1 v2 vo b1 b2

* bottom plates of the switched units
* In bandpass the twenty idle C2 plates hang from v2 through b2, about
* 0.3 pF more on v2, some 8 % of C2. The C1 plates hang from v1 in lowpass.
Cb2 b2 vss 319f
Cb2_v2 b2 v2 255f
Cb1 b1 vss 237f
Cb1_v1 b1 v1 63f
Cb1_b2 b1 b2 20f

* v1, v2 and vo routes
Cv1 v1 vss 243f
Cv1_vdd v1 vdd 8f
Cv1_v2 v1 v2 21f
Cv1_vo v1 vo 7f
Cv2 v2 vss 123f
Cv2_vdd v2 vdd 7f
Cv2_vo v2 vo 2f
Cvo vo vss 26f
Cvo_vdd vo vdd 14f

.ends alfit_core_loads
