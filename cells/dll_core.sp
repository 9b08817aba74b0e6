* Delay-locked loop core

.subckt dll_core ref iref enable range1 range0
+ ph_p0 ph_p1 ph_p2 ph_p3 ph_p4 ph_p5 ph_p6 ph_p7 ph_p8 ph_p9 ph_p10 ph_p11 ph_p12 ph_p13
+ ph_p14 ph_p15 ph_p16 ph_p17 ph_p18 ph_p19 ph_p20 ph_p21 ph_p22 ph_p23 ph_p24 ph_p25 ph_p26
+ ph_p27 ph_p28 ph_p29 ph_p30 ph_p31 ph_n0 ph_n1 ph_n2 ph_n3 ph_n4 ph_n5 ph_n6 ph_n7 ph_n8
+ ph_n9 ph_n10 ph_n11 ph_n12 ph_n13 ph_n14 ph_n15 ph_n16 ph_n17 ph_n18 ph_n19 ph_n20 ph_n21
+ ph_n22 ph_n23 ph_n24 ph_n25 ph_n26 ph_n27 ph_n28 ph_n29 ph_n30 ph_n31
+ vdd vss

* reference and line
xreceiver ref rst_p rst_n enable ref_p ref_n vdd vss ref_receiver
xline ref_p ref_n
+ ph_p0 ph_p1 ph_p2 ph_p3 ph_p4 ph_p5 ph_p6 ph_p7 ph_p8 ph_p9 ph_p10 ph_p11 ph_p12 ph_p13
+ ph_p14 ph_p15 ph_p16 ph_p17 ph_p18 ph_p19 ph_p20 ph_p21 ph_p22 ph_p23 ph_p24 ph_p25 ph_p26
+ ph_p27 ph_p28 ph_p29 ph_p30 ph_p31 ph_n0 ph_n1 ph_n2 ph_n3 ph_n4 ph_n5 ph_n6 ph_n7 ph_n8
+ ph_n9 ph_n10 ph_n11 ph_n12 ph_n13 ph_n14 ph_n15 ph_n16 ph_n17 ph_n18 ph_n19 ph_n20 ph_n21
+ ph_n22 ph_n23 ph_n24 ph_n25 ph_n26 ph_n27 ph_n28 ph_n29 ph_n30 ph_n31
+ s_p s_n pre_p pre_n e_p e_n post_p post_n g11_p g11_n g16_p g16_n g25_p g25_n rst_p rst_n
+ vbn vbp vdd vss delay_line

* loop
* The detector and the guard copy the starve current from vbn, so their currents follow the
* line's own current in every band and corner.
xdetector s_p s_n e_p e_n pre_p pre_n post_p post_n window sum_p sum_n vbn vdd vss phase_detector
xguard s_p s_n e_p e_n g11_p g11_n g16_p g16_n g25_p g25_n ref enable sum_p sum_n window vbn
+ vdd vss range_guard
xintegrator sum_p sum_n ctrl_p ctrl_n enable iota vdd vss integrator
xtransconductor ctrl_p ctrl_n ifine itc vdd vss transconductor
xstarve iband ifine vbn vbp vdd vss starve_bias
xbias iref range1 range0 iband itc iota vdd vss bias_gen

* routing between blocks
xw_ctrl_p ctrl_p vss cparasitic c=15f
xw_ctrl_n ctrl_n vss cparasitic c=15f
xw_sum_p sum_p vss cparasitic c=8f
xw_sum_n sum_n vss cparasitic c=8f
xw_ifine ifine vss cparasitic c=10f
xw_iband iband vss cparasitic c=10f
xw_itc itc vss cparasitic c=10f
xw_iota iota vss cparasitic c=10f
xw_window window vss cparasitic c=5f
.ends dll_core
