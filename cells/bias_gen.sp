* Bias generator

.subckt bias_gen iref range1 range0 iband itc iota vdd vss

* bench current input
* unit NMOS of 0.3/0.5 um at 0.25 uA; a plain diode, so the pin has a path to ground at power-up
xmn_ref iref iref vss vss sg13_lv_nmos w=0.3u l=0.5u m=40

* cascode bias, one main and one cascode replica in series
* The outputs' mains then sit at the diode's own drain voltage at every corner, where they
* were 0.3 V apart and the ratios moved by up to 30% in weak inversion.
* It is fed from the input diode without a cascode, so that it cannot wait on itself at power-up.
xmn_cas_feed cascode_feed iref vss vss sg13_lv_nmos w=0.3u l=0.5u m=40
xmp_cas_feed cascode_feed cascode_feed vdd vdd sg13_lv_pmos w=0.5u l=0.5u m=4
xmp_cas_source cascode cascode_feed vdd vdd sg13_lv_pmos w=0.5u l=0.5u m=4
xmn_cas_replica cascode cascode replica vss sg13_lv_nmos w=0.3u l=0.3u m=40
xmn_main_replica replica replica vss vss sg13_lv_nmos w=0.3u l=0.5u m=40

* range pin inverters for the decoded segments
xmp_range1_b range1_b range1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmn_range1_b range1_b range1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmp_range0_b range0_b range0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmn_range0_b range0_b range0 vss vss sg13_lv_nmos w=0.5u l=0.13u

* band current segments, one per band
* The line's corner spread shrinks toward the low bands, so each band takes its own offset and
* fine range: 7, 9, 10 and 5 units give 7, 9, 10 and 5 uA of band current.
xmn_band0 band0_drain iref vss vss sg13_lv_nmos w=0.3u l=0.5u m=7
xmn_band0_cas band0_top cascode band0_drain vss sg13_lv_nmos w=0.3u l=0.3u m=7
xmn_band0_sw1 band0_mid range1_b band0_top vss sg13_lv_nmos w=2u l=0.13u
xmn_band0_sw0 band_master range0_b band0_mid vss sg13_lv_nmos w=2u l=0.13u
xmn_band1 band1_drain iref vss vss sg13_lv_nmos w=0.3u l=0.5u m=9
xmn_band1_cas band1_top cascode band1_drain vss sg13_lv_nmos w=0.3u l=0.3u m=9
xmn_band1_sw1 band1_mid range1_b band1_top vss sg13_lv_nmos w=2u l=0.13u
xmn_band1_sw0 band_master range0 band1_mid vss sg13_lv_nmos w=2u l=0.13u
xmn_band2 band2_drain iref vss vss sg13_lv_nmos w=0.3u l=0.5u m=10
xmn_band2_cas band2_top cascode band2_drain vss sg13_lv_nmos w=0.3u l=0.3u m=10
xmn_band2_sw1 band2_mid range1 band2_top vss sg13_lv_nmos w=2u l=0.13u
xmn_band2_sw0 band_master range0_b band2_mid vss sg13_lv_nmos w=2u l=0.13u
xmn_band3 band3_drain iref vss vss sg13_lv_nmos w=0.3u l=0.5u m=5
xmn_band3_cas band3_top cascode band3_drain vss sg13_lv_nmos w=0.3u l=0.3u m=5
xmn_band3_sw1 band3_mid range1 band3_top vss sg13_lv_nmos w=2u l=0.13u
xmn_band3_sw0 band_master range0 band3_mid vss sg13_lv_nmos w=2u l=0.13u

* transconductor tail segments, one per band
* 5, 8, 22 and 66 units give 10, 16, 44 and 132 uA of itc. The 400 MHz band needs a fine range
* near three times its lock current, the low bands much less.
xmn_tc0 tc0_drain iref vss vss sg13_lv_nmos w=0.3u l=0.5u m=5
xmn_tc0_cas tc0_top cascode tc0_drain vss sg13_lv_nmos w=0.3u l=0.3u m=5
xmn_tc0_sw1 tc0_mid range1_b tc0_top vss sg13_lv_nmos w=2u l=0.13u
xmn_tc0_sw0 tc_master range0_b tc0_mid vss sg13_lv_nmos w=2u l=0.13u
xmn_tc1 tc1_drain iref vss vss sg13_lv_nmos w=0.3u l=0.5u m=8
xmn_tc1_cas tc1_top cascode tc1_drain vss sg13_lv_nmos w=0.3u l=0.3u m=8
xmn_tc1_sw1 tc1_mid range1_b tc1_top vss sg13_lv_nmos w=2u l=0.13u
xmn_tc1_sw0 tc_master range0 tc1_mid vss sg13_lv_nmos w=2u l=0.13u
xmn_tc2 tc2_drain iref vss vss sg13_lv_nmos w=0.3u l=0.5u m=22
xmn_tc2_cas tc2_top cascode tc2_drain vss sg13_lv_nmos w=0.3u l=0.3u m=22
xmn_tc2_sw1 tc2_mid range1 tc2_top vss sg13_lv_nmos w=2u l=0.13u
xmn_tc2_sw0 tc_master range0_b tc2_mid vss sg13_lv_nmos w=2u l=0.13u
xmn_tc3 tc3_drain iref vss vss sg13_lv_nmos w=0.3u l=0.5u m=66
xmn_tc3_cas tc3_top cascode tc3_drain vss sg13_lv_nmos w=0.3u l=0.3u m=66
xmn_tc3_sw1 tc3_mid range1 tc3_top vss sg13_lv_nmos w=2u l=0.13u
xmn_tc3_sw0 tc_master range0 tc3_mid vss sg13_lv_nmos w=2u l=0.13u

* transconductor tail, 8 times its diode of eight units
xmp_tc_master tc_master tc_master vdd vdd sg13_lv_pmos w=0.5u l=0.5u m=8
xmp_itc itc tc_master vdd vdd sg13_lv_pmos w=0.5u l=0.5u m=64

* band current, sunk from the starve mirror, 4 times its diode
xmp_band_master band_master band_master vdd vdd sg13_lv_pmos w=0.5u l=0.5u m=2
xmp_band band_diode band_master vdd vdd sg13_lv_pmos w=0.5u l=0.5u m=4
xmn_band_diode band_diode band_diode vss vss sg13_lv_nmos w=2u l=2u m=1
xmn_band iband band_diode vss vss sg13_lv_nmos w=2u l=2u m=2

* integrator bias, 10 uA in every band
xmn_ota ota_drain iref vss vss sg13_lv_nmos w=0.3u l=0.5u m=40
xmn_ota_cas ota_diode cascode ota_drain vss sg13_lv_nmos w=0.3u l=0.3u m=40
xmp_ota_diode ota_diode ota_diode vdd vdd sg13_lv_pmos w=0.5u l=0.5u m=4
xmp_ota iota ota_diode vdd vdd sg13_lv_pmos w=0.5u l=0.5u m=4

* local routing
xw_band band_diode vss cparasitic c=3f
xw_band_master band_master vss cparasitic c=3f
xw_tc_master tc_master vss cparasitic c=3f
.ends bias_gen
