* ALFIT estimated wire loads between the blocks
* The bias, DAC and buffer sit beside the drawn core, so each route is taken
* as metal 2 at 0.1 fF/um: about 250 um for vbn and vcm along the core's OTA
* column, 150 um for vo and for v1 to the buffer's input switches.
.subckt alfit_wires vss vbn vcm vo v1
Cwire_vbn vbn vss 25f
Cwire_vcm vcm vss 25f
Cwire_vo vo vss 15f
Cwire_v1 v1 vss 15f
.ends alfit_wires
