* Bias generator

.subckt bias_gen iref range1 range0 iband itc ipd iguard iota vdd vss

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

* band segments into the master diode
* 21, 9, 20 and 20 units give 5.25, 7.5, 10.25 and 17.5 uA, a quarter of the band
* current that the line needs in the 150, 200, 280 and 400 MHz bands
xmn_base base_drain iref vss vss sg13_lv_nmos w=0.3u l=0.5u m=21
xmn_base_cas base_top cascode base_drain vss sg13_lv_nmos w=0.3u l=0.3u m=21
xmn_base_sw master vdd base_top vss sg13_lv_nmos w=2u l=0.13u
xmn_r0 r0_drain iref vss vss sg13_lv_nmos w=0.3u l=0.5u m=9
xmn_r0_cas r0_top cascode r0_drain vss sg13_lv_nmos w=0.3u l=0.3u m=9
xmn_r0_sw master range0 r0_top vss sg13_lv_nmos w=2u l=0.13u
xmn_r1 r1_drain iref vss vss sg13_lv_nmos w=0.3u l=0.5u m=20
xmn_r1_cas r1_top cascode r1_drain vss sg13_lv_nmos w=0.3u l=0.3u m=20
xmn_r1_sw master range1 r1_top vss sg13_lv_nmos w=2u l=0.13u
xmn_both both_drain iref vss vss sg13_lv_nmos w=0.3u l=0.5u m=20
xmn_both_cas both_top cascode both_drain vss sg13_lv_nmos w=0.3u l=0.3u m=20
xmn_both_sw1 both_mid range1 both_top vss sg13_lv_nmos w=2u l=0.13u
xmn_both_sw0 master range0 both_mid vss sg13_lv_nmos w=2u l=0.13u

* detector segments into their own diode
* The line's delay per control volt grows about as 1/f^2 down the bands, so the detector
* current falls as f^2 to hold the loop gain: 6, 4, 14 and 20 units give 1.5, 2.5, 5 and 10 uA.
xmn_pd_base pd_base_drain iref vss vss sg13_lv_nmos w=0.3u l=0.5u m=6
xmn_pd_base_cas pd_base_top cascode pd_base_drain vss sg13_lv_nmos w=0.3u l=0.3u m=6
xmn_pd_base_sw pd_master vdd pd_base_top vss sg13_lv_nmos w=2u l=0.13u
xmn_pd_r0 pd_r0_drain iref vss vss sg13_lv_nmos w=0.3u l=0.5u m=4
xmn_pd_r0_cas pd_r0_top cascode pd_r0_drain vss sg13_lv_nmos w=0.3u l=0.3u m=4
xmn_pd_r0_sw pd_master range0 pd_r0_top vss sg13_lv_nmos w=2u l=0.13u
xmn_pd_r1 pd_r1_drain iref vss vss sg13_lv_nmos w=0.3u l=0.5u m=14
xmn_pd_r1_cas pd_r1_top cascode pd_r1_drain vss sg13_lv_nmos w=0.3u l=0.3u m=14
xmn_pd_r1_sw pd_master range1 pd_r1_top vss sg13_lv_nmos w=2u l=0.13u
xmn_pd_both pd_both_drain iref vss vss sg13_lv_nmos w=0.3u l=0.5u m=20
xmn_pd_both_cas pd_both_top cascode pd_both_drain vss sg13_lv_nmos w=0.3u l=0.3u m=20
xmn_pd_both_sw1 pd_both_mid range1 pd_both_top vss sg13_lv_nmos w=2u l=0.13u
xmn_pd_both_sw0 pd_master range0 pd_both_mid vss sg13_lv_nmos w=2u l=0.13u
xmp_pd_master pd_master pd_master vdd vdd sg13_lv_pmos w=0.5u l=0.5u m=4

* master diode, 17.5 uA in the 400 MHz band
* unit PMOS of 0.5/0.5 um, so each output ratio below is a count
xmp_master master master vdd vdd sg13_lv_pmos w=0.5u l=0.5u m=7

* band-scaled outputs

* detector current, a quarter of its diode: 2.5 uA in the 400 MHz band
xmp_ipd ipd pd_master vdd vdd sg13_lv_pmos w=0.5u l=0.5u m=1

* guard current, 1.6 uA in the 400 MHz band and 0.5 uA in the 200 MHz band
* The line answers the control about two periods late, so a faster slew overshoots the
* detector's window and the guard then limit-cycles between its two flags. Part of it
* follows the detector's f^2 scaling and part the band's f, so the low band still crosses
* its wider control range within the lock run.
xmp_iguard_square iguard pd_master vdd vdd sg13_lv_pmos w=0.5u l=1.6u m=1
xmp_iguard_linear iguard master vdd vdd sg13_lv_pmos w=0.5u l=3u m=1
* itc at 1.5 times the band current, 105 uA in the 400 MHz band
xmp_itc itc master vdd vdd sg13_lv_pmos w=0.5u l=0.5u m=42

* band current, sunk from the starve mirror
* 4 times the master: 70 uA in the 400 MHz band
xmp_band band_diode master vdd vdd sg13_lv_pmos w=0.5u l=0.5u m=7
xmn_band_diode band_diode band_diode vss vss sg13_lv_nmos w=2u l=2u m=1
xmn_band iband band_diode vss vss sg13_lv_nmos w=2u l=2u m=4

* integrator bias, 10 uA in every band
xmn_ota ota_drain iref vss vss sg13_lv_nmos w=0.3u l=0.5u m=40
xmn_ota_cas ota_diode cascode ota_drain vss sg13_lv_nmos w=0.3u l=0.3u m=40
xmp_ota_diode ota_diode ota_diode vdd vdd sg13_lv_pmos w=0.5u l=0.5u m=4
xmp_ota iota ota_diode vdd vdd sg13_lv_pmos w=0.5u l=0.5u m=4

* local routing
xw_master master vss cparasitic c=3f
xw_band band_diode vss cparasitic c=3f
.ends bias_gen
