* Starve bias for the delay line
.subckt starve_bias iband ifine vbn vbp vdd vss

* band current mirror
* long channel for mirror accuracy; wide enough to leave 0.3 V of drain headroom above vbn at ss_cold
xmpb_d iband iband vdd vdd sg13_lv_pmos w=8u l=0.5u
xmpb_m vbn iband vdd vdd sg13_lv_pmos w=8u l=0.5u

* fine current mirror
* smaller gate than the band mirror: this pole falls with the fine current
xmpf_d ifine ifine vdd vdd sg13_lv_pmos w=6u l=0.5u
xmpf_m vbn ifine vdd vdd sg13_lv_pmos w=6u l=0.5u

* vbn diode
* one finger of each cell's NMOS starve device
xmnd vbn vbn vss vss sg13_lv_nmos w=2u l=0.3u

* vbp mirror and diode
* the diode is half of each cell's PMOS starve device, so both starve currents are twice the diode current
xmnm vbp vbn vss vss sg13_lv_nmos w=2u l=0.3u
xmpd vbp vbp vdd vdd sg13_lv_pmos w=3u l=0.15u ng=2
.ends starve_bias
