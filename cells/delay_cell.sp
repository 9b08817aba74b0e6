* Starved feedforward delay cell
.subckt delay_cell in_p in_n ff_p ff_n out_p out_n vbn vbp vdd vss

* out_p side, starved NAND of in_n and ff_n
* The feedforward input arrives a step before the main one. It releases the rising output through
* its own PMOS, while the falling output waits for the main input at the top of the NMOS stack, so
* no path fights another and the crossing lies between the two.
xmps_p tp_p vbp vdd vdd sg13_lv_pmos w=18u l=0.15u ng=12    $ same as the vbp diode, wide for a low drop at ss_cold
xmpf_p out_p ff_n tp_p vdd sg13_lv_pmos w=2u l=0.13u    $ releases the rising edge, wider only loads the cell two back
xmpm_p out_p in_n tp_p vdd sg13_lv_pmos w=0.15u l=0.13u    $ minimum: only holds the output high until the feedforward takes over
xmnm_p out_p in_n mn_p vss sg13_lv_nmos w=1.5u l=0.25u    $ releases the falling edge, 0.25 um for a lower threshold at ss_cold
xmnf_p mn_p ff_n tn_p vss sg13_lv_nmos w=1.5u l=0.13u    $ already on when the main input arrives, short so it turns off early
xmns_p tn_p vbn vss vss sg13_lv_nmos w=6u l=0.3u ng=6    $ 2x the vbn diode

* out_n side, starved NAND of in_p and ff_p
xmps_n tp_n vbp vdd vdd sg13_lv_pmos w=18u l=0.15u ng=12    $ same as the vbp diode, wide for a low drop at ss_cold
xmpf_n out_n ff_p tp_n vdd sg13_lv_pmos w=2u l=0.13u    $ releases the rising edge, wider only loads the cell two back
xmpm_n out_n in_p tp_n vdd sg13_lv_pmos w=0.15u l=0.13u    $ minimum: only holds the output high until the feedforward takes over
xmnm_n out_n in_p mn_n vss sg13_lv_nmos w=1.5u l=0.25u    $ releases the falling edge, 0.25 um for a lower threshold at ss_cold
xmnf_n mn_n ff_p tn_n vss sg13_lv_nmos w=1.5u l=0.13u    $ already on when the main input arrives, short so it turns off early
xmns_n tn_n vbn vss vss sg13_lv_nmos w=6u l=0.3u ng=6    $ 2x the vbn diode

* cross-coupled keepers
* They tie the two sides together, which keeps the three chains that the feedforward interleaves
* in step; without them a start-up error decays over tens of cells.
xmkp_p out_p out_n vdd vdd sg13_lv_pmos w=0.15u l=0.13u    $ minimum: unstarved, so they slow every edge
xmkn_p out_p out_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xmkp_n out_n out_p vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xmkn_n out_n out_p vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends delay_cell
