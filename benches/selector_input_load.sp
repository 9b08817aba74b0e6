* Selector transmission gates seen by one tap

* One leaf gate of each selector: the start selector's is on, the end selector's off.
.subckt selector_input_load tap vdd vss
xn_on tap vdd leaf_on vss sg13_lv_nmos w=1u l=0.13u
xp_on tap vss leaf_on vdd sg13_lv_pmos w=2u l=0.13u
xn_off tap vss leaf_off vss sg13_lv_nmos w=1u l=0.13u
xp_off tap vdd leaf_off vdd sg13_lv_pmos w=2u l=0.13u
xw_on leaf_on vss cparasitic c=4f
xw_off leaf_off vss cparasitic c=4f
.ends selector_input_load
