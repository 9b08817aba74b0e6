* Line and tuning chain under a held control

* supply, bias and pins
vsupply vdd 0 {vdd}
venable enable_source 0 {vdd}
renable enable_source enable 50
iref vdd iref 10u
vrange1 range1_source 0 {range1}
rrange1 range1_source range1 50
vrange0 range0_source 0 {range0}
rrange0 range0_source range0 50

* reference at 50% duty through 50 ohm
* Its period is three band periods, so one edge has left the line before the next enters.
vref ref_source 0 pulse(0 {vdd} {reference_period/2} 50p 50p {0.5*reference_period-50p} {reference_period})
rref ref_source ref 50

* control differential through 50 ohm
rctrl_p ctrl_p_source ctrl_p 50
rctrl_n ctrl_n_source ctrl_n 50

* receiver, line and tuning chain
xreceiver ref rst_p rst_n enable ref_p ref_n vdd 0 ref_receiver
xline ref_p ref_n
+ ph_p0 ph_p1 ph_p2 ph_p3 ph_p4 ph_p5 ph_p6 ph_p7 ph_p8 ph_p9 ph_p10 ph_p11 ph_p12 ph_p13
+ ph_p14 ph_p15 ph_p16 ph_p17 ph_p18 ph_p19 ph_p20 ph_p21 ph_p22 ph_p23 ph_p24 ph_p25 ph_p26
+ ph_p27 ph_p28 ph_p29 ph_p30 ph_p31 ph_n0 ph_n1 ph_n2 ph_n3 ph_n4 ph_n5 ph_n6 ph_n7 ph_n8
+ ph_n9 ph_n10 ph_n11 ph_n12 ph_n13 ph_n14 ph_n15 ph_n16 ph_n17 ph_n18 ph_n19 ph_n20 ph_n21
+ ph_n22 ph_n23 ph_n24 ph_n25 ph_n26 ph_n27 ph_n28 ph_n29 ph_n30 ph_n31
+ s_p s_n pre_p pre_n e_p e_n post_p post_n g11_p g11_n g16_p g16_n g25_p g25_n rst_p rst_n
+ vbn vbp vdd 0 delay_line
xtransconductor ctrl_p ctrl_n ifine itc vdd 0 transconductor
xstarve iband ifine vbn vbp vdd 0 starve_bias
xbias iref range1 range0 iband itc iota vdd 0 bias_gen

* bias outputs that the loop blocks would take, held at their working levels
viota iota 0 0.6

* routing between blocks, as in the core
xw_ctrl_p ctrl_p 0 cparasitic c=15f
xw_ctrl_n ctrl_n 0 cparasitic c=15f
xw_ifine ifine 0 cparasitic c=10f
xw_iband iband 0 cparasitic c=10f
xw_itc itc 0 cparasitic c=10f

* selector inputs on every tap
xload_p0 ph_p0 vdd 0 selector_input_load
xload_n0 ph_n0 vdd 0 selector_input_load
xload_p1 ph_p1 vdd 0 selector_input_load
xload_n1 ph_n1 vdd 0 selector_input_load
xload_p2 ph_p2 vdd 0 selector_input_load
xload_n2 ph_n2 vdd 0 selector_input_load
xload_p3 ph_p3 vdd 0 selector_input_load
xload_n3 ph_n3 vdd 0 selector_input_load
xload_p4 ph_p4 vdd 0 selector_input_load
xload_n4 ph_n4 vdd 0 selector_input_load
xload_p5 ph_p5 vdd 0 selector_input_load
xload_n5 ph_n5 vdd 0 selector_input_load
xload_p6 ph_p6 vdd 0 selector_input_load
xload_n6 ph_n6 vdd 0 selector_input_load
xload_p7 ph_p7 vdd 0 selector_input_load
xload_n7 ph_n7 vdd 0 selector_input_load
xload_p8 ph_p8 vdd 0 selector_input_load
xload_n8 ph_n8 vdd 0 selector_input_load
xload_p9 ph_p9 vdd 0 selector_input_load
xload_n9 ph_n9 vdd 0 selector_input_load
xload_p10 ph_p10 vdd 0 selector_input_load
xload_n10 ph_n10 vdd 0 selector_input_load
xload_p11 ph_p11 vdd 0 selector_input_load
xload_n11 ph_n11 vdd 0 selector_input_load
xload_p12 ph_p12 vdd 0 selector_input_load
xload_n12 ph_n12 vdd 0 selector_input_load
xload_p13 ph_p13 vdd 0 selector_input_load
xload_n13 ph_n13 vdd 0 selector_input_load
xload_p14 ph_p14 vdd 0 selector_input_load
xload_n14 ph_n14 vdd 0 selector_input_load
xload_p15 ph_p15 vdd 0 selector_input_load
xload_n15 ph_n15 vdd 0 selector_input_load
xload_p16 ph_p16 vdd 0 selector_input_load
xload_n16 ph_n16 vdd 0 selector_input_load
xload_p17 ph_p17 vdd 0 selector_input_load
xload_n17 ph_n17 vdd 0 selector_input_load
xload_p18 ph_p18 vdd 0 selector_input_load
xload_n18 ph_n18 vdd 0 selector_input_load
xload_p19 ph_p19 vdd 0 selector_input_load
xload_n19 ph_n19 vdd 0 selector_input_load
xload_p20 ph_p20 vdd 0 selector_input_load
xload_n20 ph_n20 vdd 0 selector_input_load
xload_p21 ph_p21 vdd 0 selector_input_load
xload_n21 ph_n21 vdd 0 selector_input_load
xload_p22 ph_p22 vdd 0 selector_input_load
xload_n22 ph_n22 vdd 0 selector_input_load
xload_p23 ph_p23 vdd 0 selector_input_load
xload_n23 ph_n23 vdd 0 selector_input_load
xload_p24 ph_p24 vdd 0 selector_input_load
xload_n24 ph_n24 vdd 0 selector_input_load
xload_p25 ph_p25 vdd 0 selector_input_load
xload_n25 ph_n25 vdd 0 selector_input_load
xload_p26 ph_p26 vdd 0 selector_input_load
xload_n26 ph_n26 vdd 0 selector_input_load
xload_p27 ph_p27 vdd 0 selector_input_load
xload_n27 ph_n27 vdd 0 selector_input_load
xload_p28 ph_p28 vdd 0 selector_input_load
xload_n28 ph_n28 vdd 0 selector_input_load
xload_p29 ph_p29 vdd 0 selector_input_load
xload_n29 ph_n29 vdd 0 selector_input_load
xload_p30 ph_p30 vdd 0 selector_input_load
xload_n30 ph_n30 vdd 0 selector_input_load
xload_p31 ph_p31 vdd 0 selector_input_load
xload_n31 ph_n31 vdd 0 selector_input_load
