* Starve bias for the delay line
.subckt starve_bias iband ifine vbn vbp vdd vss

* band current, turned into a sink on the fine node
* The band current joins the fine current before the one mirror into vbn, so both see the same
* ratio, and the fine diode never runs below the band current.
xmpb_d iband iband vdd vdd sg13_lv_pmos w=4u l=1u ng=2    $ long channel, the band current is only 4 to 8 uA
xmpb_c nb iband vdd vdd sg13_lv_pmos w=4u l=1u ng=2
xmnb_d nb nb vss vss sg13_lv_nmos w=2u l=1u ng=2
xmnb_m ifine nb vss vss sg13_lv_nmos w=2u l=1u ng=2    $ 1:1 chain, long so the 0.2 V between its drain and the diode's costs little

* fine and band current mirror, 1:2 into the vbn diode
xmpf_d ifine ifine vdd vdd sg13_lv_pmos w=40u l=0.5u ng=10    $ wide, so the transconductor's output pair keeps 0.1 V of room at ss_cold
xmpf_m vbn ifine vdd vdd sg13_lv_pmos w=80u l=0.5u ng=20    $ 0.5 um, as its drain sits up to 0.3 V off the diode's across corners

* vbn diode
* half of each cell's NMOS starve device, at the same length and finger width
xmnd vbn vbn vss vss sg13_lv_nmos w=3u l=0.3u ng=3

* vbp mirror and diode
* The vbp branch runs at 2x the vbn diode current into a full copy of the cells' PMOS starve
* device, which gives vbp a lower fan-out ratio than vbn.
xmnm vbp vbn vss vss sg13_lv_nmos w=6u l=0.3u ng=6
xmpd vbp vbp vdd vdd sg13_lv_pmos w=18u l=0.15u ng=12
.ends starve_bias
