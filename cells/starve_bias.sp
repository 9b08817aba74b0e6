* Starve bias for the delay line
.subckt starve_bias iband ifine vbn vbp vdd vss

* band current mirror
* The output is 0.625 of the diode: the fine mirror below adds twice the
* transconductor's standing current, and the sum at the slow rail stays at Iband.
xmpb_d iband iband vdd vdd sg13_lv_pmos w=8u l=0.5u    $ long channel for mirror accuracy
xmpb_m vbn iband vdd vdd sg13_lv_pmos w=5u l=0.5u

* fine current mirror, 1:2
* Doubling here rather than in the transconductor keeps that block's tail current and headroom.
xmpf_d ifine ifine vdd vdd sg13_lv_pmos w=16u l=0.3u    $ short and wide: its pole rides on the standing current
xmpf_m vbn ifine vdd vdd sg13_lv_pmos w=16u l=0.3u m=2    $ 0.3 V of drain headroom above vbn at ss_cold at 4 x Iband

* vbn diode
* a fraction of each cell's NMOS starve device, at the same length
xmnd vbn vbn vss vss sg13_lv_nmos w=3u l=0.15u

* vbp mirror and diode
* The vbp branch runs at 2x the vbn diode current into a full copy of the cells' PMOS starve
* device; the lower fan-out ratio keeps the vbp pole above 100 MHz.
xmnm vbp vbn vss vss sg13_lv_nmos w=3u l=0.15u m=2
xmpd vbp vbp vdd vdd sg13_lv_pmos w=9u l=0.15u ng=6
.ends starve_bias
