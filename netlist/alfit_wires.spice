* ALFIT estimated wire loads between the blocks
* The bias, DAC and buffer sit beside the drawn core, so each route is taken
* as metal 2 at 0.1 fF/um: about 250 um for vbn and vcm along the core's OTA
* column, 150 um for vo to the buffer's follower gate.
.subckt alfit_wires vss vbn vcm vo
Cwire_vbn vbn vss 25f
Cwire_vcm vcm vss 25f
Cwire_vo vo vss 15f
.ends alfit_wires
