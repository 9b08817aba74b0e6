* Differential tap buffer
.subckt tap_buffer in_p in_n out_p out_n vdd vss

* output inverters
* small gate to load the cell lightly; drives a tap route and the selector inputs, about 11 fF
xmp_p out_p in_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmn_p out_p in_n vss vss sg13_lv_nmos w=0.3u l=0.13u
xmp_n out_n in_p vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmn_n out_n in_p vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends tap_buffer
