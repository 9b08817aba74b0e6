* Selector inputs seen by one tap

* Each selector buffers every input with one inverter, so a tap sees two inverter gates
* whatever the codes. The inverter outputs carry their transmission gates and wire.
.subckt selector_input_load tap vdd vss
xn_start leaf_start tap vss vss sg13_lv_nmos w=0.6u l=0.13u
xp_start leaf_start tap vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xn_end leaf_end tap vss vss sg13_lv_nmos w=0.6u l=0.13u
xp_end leaf_end tap vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xw_start leaf_start vss cparasitic c=3f
xw_end leaf_end vss cparasitic c=3f
.ends selector_input_load
