* Bias generator

.subckt bias_gen iref range1 range0 iband itc ipd iguard iota vdd vss

* bench current input
* unit NMOS of 0.5/2 um at 0.25 uA; the series switch copies the segments' drain stack
xmn_ref ref_drain iref vss vss sg13_lv_nmos w=0.5u l=2u m=40
xmn_ref_sw iref vdd ref_drain vss sg13_lv_nmos w=2u l=0.13u

* band segments into the master diode
* 15, 5, 13 and 7 units give 3.75:5:7:10 uA, as 150:200:280:400 MHz
xmn_base base_drain iref vss vss sg13_lv_nmos w=0.5u l=2u m=15
xmn_base_sw master vdd base_drain vss sg13_lv_nmos w=2u l=0.13u
xmn_r0 r0_drain iref vss vss sg13_lv_nmos w=0.5u l=2u m=5
xmn_r0_sw master range0 r0_drain vss sg13_lv_nmos w=2u l=0.13u
xmn_r1 r1_drain iref vss vss sg13_lv_nmos w=0.5u l=2u m=13
xmn_r1_sw master range1 r1_drain vss sg13_lv_nmos w=2u l=0.13u
xmn_both both_drain iref vss vss sg13_lv_nmos w=0.5u l=2u m=7
xmn_both_sw1 both_mid range1 both_drain vss sg13_lv_nmos w=2u l=0.13u
xmn_both_sw0 master range0 both_mid vss sg13_lv_nmos w=2u l=0.13u

* master diode, 10 uA in the 400 MHz band
* 1 um length keeps |VGS| near 0.55 V at ss_cold with room for the outputs
xmp_master master master vdd vdd sg13_lv_pmos w=2u l=1u m=2

* band-scaled outputs
* unit devices of 2/1 um, so each ratio is a count
* ipd and iguard at half the master, 5 uA in the 400 MHz band
xmp_ipd ipd master vdd vdd sg13_lv_pmos w=2u l=1u m=1
xmp_iguard iguard master vdd vdd sg13_lv_pmos w=2u l=1u m=1
* itc at 1.5 times the band current, 60 uA in the 400 MHz band
xmp_itc itc master vdd vdd sg13_lv_pmos w=2u l=1u m=12

* band current, sunk from the starve mirror
* 4 times the master: 40 uA in the 400 MHz band
xmp_band band_diode master vdd vdd sg13_lv_pmos w=2u l=1u m=2
xmn_band_diode band_diode band_diode vss vss sg13_lv_nmos w=2u l=2u m=1
xmn_band iband band_diode vss vss sg13_lv_nmos w=2u l=2u m=4

* integrator bias, 10 uA in every band
xmn_ota ota_drain iref vss vss sg13_lv_nmos w=0.5u l=2u m=40
xmn_ota_sw ota_diode vdd ota_drain vss sg13_lv_nmos w=2u l=0.13u
xmp_ota_diode ota_diode ota_diode vdd vdd sg13_lv_pmos w=2u l=1u m=2
xmp_ota iota ota_diode vdd vdd sg13_lv_pmos w=2u l=1u m=2

* local routing
xw_master master vss cparasitic c=3f
xw_band band_diode vss cparasitic c=3f
.ends bias_gen
