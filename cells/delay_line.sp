* Feedforward delay line with tap buffers

.subckt delay_line ref_p ref_n ph_p0 ph_p1 ph_p2 ph_p3 ph_p4 ph_p5 ph_p6 ph_p7 ph_p8 ph_p9
+ ph_p10 ph_p11 ph_p12 ph_p13 ph_p14 ph_p15 ph_p16 ph_p17 ph_p18 ph_p19 ph_p20 ph_p21 ph_p22
+ ph_p23 ph_p24 ph_p25 ph_p26 ph_p27 ph_p28 ph_p29 ph_p30 ph_p31 ph_n0 ph_n1 ph_n2 ph_n3 ph_n4
+ ph_n5 ph_n6 ph_n7 ph_n8 ph_n9 ph_n10 ph_n11 ph_n12 ph_n13 ph_n14 ph_n15 ph_n16 ph_n17 ph_n18
+ ph_n19 ph_n20 ph_n21 ph_n22 ph_n23 ph_n24 ph_n25 ph_n26 ph_n27 ph_n28 ph_n29 ph_n30 ph_n31 s_p
+ s_n pre_p pre_n e_p e_n post_p post_n g11_p g11_n g19_p g19_n rst_p rst_n vbn vbp vdd vss

* cells c-3 to c36
* c-3 and c-2 take their feedforward from the line input, so the first edge is shaped like the rest
xcm3 ref_p ref_n ref_p ref_n om3_p om3_n vbn vbp vdd vss delay_cell
xcm2 om3_p om3_n ref_p ref_n om2_p om2_n vbn vbp vdd vss delay_cell
xcm1 om2_p om2_n om3_p om3_n om1_p om1_n vbn vbp vdd vss delay_cell
xc0 om1_p om1_n om2_p om2_n o0_p o0_n vbn vbp vdd vss delay_cell
xc1 o0_p o0_n om1_p om1_n o1_p o1_n vbn vbp vdd vss delay_cell
xc2 o1_p o1_n o0_p o0_n o2_p o2_n vbn vbp vdd vss delay_cell
xc3 o2_p o2_n o1_p o1_n o3_p o3_n vbn vbp vdd vss delay_cell
xc4 o3_p o3_n o2_p o2_n o4_p o4_n vbn vbp vdd vss delay_cell
xc5 o4_p o4_n o3_p o3_n o5_p o5_n vbn vbp vdd vss delay_cell
xc6 o5_p o5_n o4_p o4_n o6_p o6_n vbn vbp vdd vss delay_cell
xc7 o6_p o6_n o5_p o5_n o7_p o7_n vbn vbp vdd vss delay_cell
xc8 o7_p o7_n o6_p o6_n o8_p o8_n vbn vbp vdd vss delay_cell
xc9 o8_p o8_n o7_p o7_n o9_p o9_n vbn vbp vdd vss delay_cell
xc10 o9_p o9_n o8_p o8_n o10_p o10_n vbn vbp vdd vss delay_cell
xc11 o10_p o10_n o9_p o9_n o11_p o11_n vbn vbp vdd vss delay_cell
xc12 o11_p o11_n o10_p o10_n o12_p o12_n vbn vbp vdd vss delay_cell
xc13 o12_p o12_n o11_p o11_n o13_p o13_n vbn vbp vdd vss delay_cell
xc14 o13_p o13_n o12_p o12_n o14_p o14_n vbn vbp vdd vss delay_cell
xc15 o14_p o14_n o13_p o13_n o15_p o15_n vbn vbp vdd vss delay_cell
xc16 o15_p o15_n o14_p o14_n o16_p o16_n vbn vbp vdd vss delay_cell
xc17 o16_p o16_n o15_p o15_n o17_p o17_n vbn vbp vdd vss delay_cell
xc18 o17_p o17_n o16_p o16_n o18_p o18_n vbn vbp vdd vss delay_cell
xc19 o18_p o18_n o17_p o17_n o19_p o19_n vbn vbp vdd vss delay_cell
xc20 o19_p o19_n o18_p o18_n o20_p o20_n vbn vbp vdd vss delay_cell
xc21 o20_p o20_n o19_p o19_n o21_p o21_n vbn vbp vdd vss delay_cell
xc22 o21_p o21_n o20_p o20_n o22_p o22_n vbn vbp vdd vss delay_cell
xc23 o22_p o22_n o21_p o21_n o23_p o23_n vbn vbp vdd vss delay_cell
xc24 o23_p o23_n o22_p o22_n o24_p o24_n vbn vbp vdd vss delay_cell
xc25 o24_p o24_n o23_p o23_n o25_p o25_n vbn vbp vdd vss delay_cell
xc26 o25_p o25_n o24_p o24_n o26_p o26_n vbn vbp vdd vss delay_cell
xc27 o26_p o26_n o25_p o25_n o27_p o27_n vbn vbp vdd vss delay_cell
xc28 o27_p o27_n o26_p o26_n o28_p o28_n vbn vbp vdd vss delay_cell
xc29 o28_p o28_n o27_p o27_n o29_p o29_n vbn vbp vdd vss delay_cell
xc30 o29_p o29_n o28_p o28_n o30_p o30_n vbn vbp vdd vss delay_cell
xc31 o30_p o30_n o29_p o29_n o31_p o31_n vbn vbp vdd vss delay_cell
xc32 o31_p o31_n o30_p o30_n o32_p o32_n vbn vbp vdd vss delay_cell
xc33 o32_p o32_n o31_p o31_n o33_p o33_n vbn vbp vdd vss delay_cell
xc34 o33_p o33_n o32_p o32_n o34_p o34_n vbn vbp vdd vss delay_cell
xc35 o34_p o34_n o33_p o33_n o35_p o35_n vbn vbp vdd vss delay_cell
xc36 o35_p o35_n o34_p o34_n o36_p o36_n vbn vbp vdd vss delay_cell

* cell to cell wires
* c8 also drives the reset buffer, whose gate stands in for part of its wire
xwm3_p om3_p vss cparasitic c=1f
xwm3_n om3_n vss cparasitic c=1f
xwm2_p om2_p vss cparasitic c=1f
xwm2_n om2_n vss cparasitic c=1f
xwm1_p om1_p vss cparasitic c=1f
xwm1_n om1_n vss cparasitic c=1f
xw0_p o0_p vss cparasitic c=1f
xw0_n o0_n vss cparasitic c=1f
xw1_p o1_p vss cparasitic c=1f
xw1_n o1_n vss cparasitic c=1f
xw2_p o2_p vss cparasitic c=1f
xw2_n o2_n vss cparasitic c=1f
xw3_p o3_p vss cparasitic c=1f
xw3_n o3_n vss cparasitic c=1f
xw4_p o4_p vss cparasitic c=1f
xw4_n o4_n vss cparasitic c=1f
xw5_p o5_p vss cparasitic c=1f
xw5_n o5_n vss cparasitic c=1f
xw6_p o6_p vss cparasitic c=1f
xw6_n o6_n vss cparasitic c=1f
xw7_p o7_p vss cparasitic c=1f
xw7_n o7_n vss cparasitic c=1f
xw8_p o8_p vss cparasitic c=0.6f
xw8_n o8_n vss cparasitic c=0.6f
xw9_p o9_p vss cparasitic c=1f
xw9_n o9_n vss cparasitic c=1f
xw10_p o10_p vss cparasitic c=1f
xw10_n o10_n vss cparasitic c=1f
xw11_p o11_p vss cparasitic c=1f
xw11_n o11_n vss cparasitic c=1f
xw12_p o12_p vss cparasitic c=1f
xw12_n o12_n vss cparasitic c=1f
xw13_p o13_p vss cparasitic c=1f
xw13_n o13_n vss cparasitic c=1f
xw14_p o14_p vss cparasitic c=1f
xw14_n o14_n vss cparasitic c=1f
xw15_p o15_p vss cparasitic c=1f
xw15_n o15_n vss cparasitic c=1f
xw16_p o16_p vss cparasitic c=1f
xw16_n o16_n vss cparasitic c=1f
xw17_p o17_p vss cparasitic c=1f
xw17_n o17_n vss cparasitic c=1f
xw18_p o18_p vss cparasitic c=1f
xw18_n o18_n vss cparasitic c=1f
xw19_p o19_p vss cparasitic c=1f
xw19_n o19_n vss cparasitic c=1f
xw20_p o20_p vss cparasitic c=1f
xw20_n o20_n vss cparasitic c=1f
xw21_p o21_p vss cparasitic c=1f
xw21_n o21_n vss cparasitic c=1f
xw22_p o22_p vss cparasitic c=1f
xw22_n o22_n vss cparasitic c=1f
xw23_p o23_p vss cparasitic c=1f
xw23_n o23_n vss cparasitic c=1f
xw24_p o24_p vss cparasitic c=1f
xw24_n o24_n vss cparasitic c=1f
xw25_p o25_p vss cparasitic c=1f
xw25_n o25_n vss cparasitic c=1f
xw26_p o26_p vss cparasitic c=1f
xw26_n o26_n vss cparasitic c=1f
xw27_p o27_p vss cparasitic c=1f
xw27_n o27_n vss cparasitic c=1f
xw28_p o28_p vss cparasitic c=1f
xw28_n o28_n vss cparasitic c=1f
xw29_p o29_p vss cparasitic c=1f
xw29_n o29_n vss cparasitic c=1f
xw30_p o30_p vss cparasitic c=1f
xw30_n o30_n vss cparasitic c=1f
xw31_p o31_p vss cparasitic c=1f
xw31_n o31_n vss cparasitic c=1f
xw32_p o32_p vss cparasitic c=1f
xw32_n o32_n vss cparasitic c=1f
xw33_p o33_p vss cparasitic c=1f
xw33_n o33_n vss cparasitic c=1f
xw34_p o34_p vss cparasitic c=1f
xw34_n o34_n vss cparasitic c=1f
xw35_p o35_p vss cparasitic c=1f
xw35_n o35_n vss cparasitic c=1f
xw36_p o36_p vss cparasitic c=1f
xw36_n o36_n vss cparasitic c=1f

* end loads
* dummy gates stand in for the main input of c37 and the feedforward inputs of c37 and c38
xmdp_main37_p vdd o36_p vdd vdd sg13_lv_pmos w=0.15u l=0.13u    $ same as the gate it stands in for
xmdn_main37_p vss o36_p vss vss sg13_lv_nmos w=1.5u l=0.13u
xmdp_main37_n vdd o36_n vdd vdd sg13_lv_pmos w=0.15u l=0.13u    $ same as the gate it stands in for
xmdn_main37_n vss o36_n vss vss sg13_lv_nmos w=1.5u l=0.13u
xmdp_ff38_p vdd o36_p vdd vdd sg13_lv_pmos w=2u l=0.13u    $ same as the gate it stands in for
xmdn_ff38_p vss o36_p vss vss sg13_lv_nmos w=1.5u l=0.13u
xmdp_ff38_n vdd o36_n vdd vdd sg13_lv_pmos w=2u l=0.13u    $ same as the gate it stands in for
xmdn_ff38_n vss o36_n vss vss sg13_lv_nmos w=1.5u l=0.13u
xmdp_ff37_p vdd o35_p vdd vdd sg13_lv_pmos w=2u l=0.13u    $ same as the gate it stands in for
xmdn_ff37_p vss o35_p vss vss sg13_lv_nmos w=1.5u l=0.13u
xmdp_ff37_n vdd o35_n vdd vdd sg13_lv_pmos w=2u l=0.13u    $ same as the gate it stands in for
xmdn_ff37_n vss o35_n vss vss sg13_lv_nmos w=1.5u l=0.13u

* tap buffers, one per cell
xbm3 om3_p om3_n tm3_p tm3_n vdd vss tap_buffer
xbm2 om2_p om2_n tm2_p tm2_n vdd vss tap_buffer
xbm1 om1_p om1_n tm1_p tm1_n vdd vss tap_buffer
xb0 o0_p o0_n ph_p0 ph_n0 vdd vss tap_buffer
xb1 o1_p o1_n ph_p1 ph_n1 vdd vss tap_buffer
xb2 o2_p o2_n ph_p2 ph_n2 vdd vss tap_buffer
xb3 o3_p o3_n ph_p3 ph_n3 vdd vss tap_buffer
xb4 o4_p o4_n ph_p4 ph_n4 vdd vss tap_buffer
xb5 o5_p o5_n ph_p5 ph_n5 vdd vss tap_buffer
xb6 o6_p o6_n ph_p6 ph_n6 vdd vss tap_buffer
xb7 o7_p o7_n ph_p7 ph_n7 vdd vss tap_buffer
xb8 o8_p o8_n ph_p8 ph_n8 vdd vss tap_buffer
xb9 o9_p o9_n ph_p9 ph_n9 vdd vss tap_buffer
xb10 o10_p o10_n ph_p10 ph_n10 vdd vss tap_buffer
xb11 o11_p o11_n ph_p11 ph_n11 vdd vss tap_buffer
xb12 o12_p o12_n ph_p12 ph_n12 vdd vss tap_buffer
xb13 o13_p o13_n ph_p13 ph_n13 vdd vss tap_buffer
xb14 o14_p o14_n ph_p14 ph_n14 vdd vss tap_buffer
xb15 o15_p o15_n ph_p15 ph_n15 vdd vss tap_buffer
xb16 o16_p o16_n ph_p16 ph_n16 vdd vss tap_buffer
xb17 o17_p o17_n ph_p17 ph_n17 vdd vss tap_buffer
xb18 o18_p o18_n ph_p18 ph_n18 vdd vss tap_buffer
xb19 o19_p o19_n ph_p19 ph_n19 vdd vss tap_buffer
xb20 o20_p o20_n ph_p20 ph_n20 vdd vss tap_buffer
xb21 o21_p o21_n ph_p21 ph_n21 vdd vss tap_buffer
xb22 o22_p o22_n ph_p22 ph_n22 vdd vss tap_buffer
xb23 o23_p o23_n ph_p23 ph_n23 vdd vss tap_buffer
xb24 o24_p o24_n ph_p24 ph_n24 vdd vss tap_buffer
xb25 o25_p o25_n ph_p25 ph_n25 vdd vss tap_buffer
xb26 o26_p o26_n ph_p26 ph_n26 vdd vss tap_buffer
xb27 o27_p o27_n ph_p27 ph_n27 vdd vss tap_buffer
xb28 o28_p o28_n ph_p28 ph_n28 vdd vss tap_buffer
xb29 o29_p o29_n ph_p29 ph_n29 vdd vss tap_buffer
xb30 o30_p o30_n ph_p30 ph_n30 vdd vss tap_buffer
xb31 o31_p o31_n ph_p31 ph_n31 vdd vss tap_buffer
xb32 o32_p o32_n t32_p t32_n vdd vss tap_buffer
xb33 o33_p o33_n t33_p t33_n vdd vss tap_buffer
xb34 o34_p o34_n t34_p t34_n vdd vss tap_buffer
xb35 o35_p o35_n t35_p t35_n vdd vss tap_buffer
xb36 o36_p o36_n t36_p t36_n vdd vss tap_buffer

* tap routes
* taps that also feed an auxiliary buffer get 1.5 fF less route, which that buffer's gate makes up
* taps without a port carry 6 fF more, standing in for the selector inputs
xwtm3_p tm3_p vss cparasitic c=11f
xwtm3_n tm3_n vss cparasitic c=11f
xwtm2_p tm2_p vss cparasitic c=11f
xwtm2_n tm2_n vss cparasitic c=11f
xwtm1_p tm1_p vss cparasitic c=9.5f
xwtm1_n tm1_n vss cparasitic c=9.5f
xwt0_p ph_p0 vss cparasitic c=5f
xwt0_n ph_n0 vss cparasitic c=5f
xwt1_p ph_p1 vss cparasitic c=5f
xwt1_n ph_n1 vss cparasitic c=5f
xwt2_p ph_p2 vss cparasitic c=5f
xwt2_n ph_n2 vss cparasitic c=5f
xwt3_p ph_p3 vss cparasitic c=5f
xwt3_n ph_n3 vss cparasitic c=5f
xwt4_p ph_p4 vss cparasitic c=5f
xwt4_n ph_n4 vss cparasitic c=5f
xwt5_p ph_p5 vss cparasitic c=5f
xwt5_n ph_n5 vss cparasitic c=5f
xwt6_p ph_p6 vss cparasitic c=5f
xwt6_n ph_n6 vss cparasitic c=5f
xwt7_p ph_p7 vss cparasitic c=5f
xwt7_n ph_n7 vss cparasitic c=5f
xwt8_p ph_p8 vss cparasitic c=5f
xwt8_n ph_n8 vss cparasitic c=5f
xwt9_p ph_p9 vss cparasitic c=5f
xwt9_n ph_n9 vss cparasitic c=5f
xwt10_p ph_p10 vss cparasitic c=5f
xwt10_n ph_n10 vss cparasitic c=5f
xwt11_p ph_p11 vss cparasitic c=3.5f
xwt11_n ph_n11 vss cparasitic c=3.5f
xwt12_p ph_p12 vss cparasitic c=5f
xwt12_n ph_n12 vss cparasitic c=5f
xwt13_p ph_p13 vss cparasitic c=5f
xwt13_n ph_n13 vss cparasitic c=5f
xwt14_p ph_p14 vss cparasitic c=5f
xwt14_n ph_n14 vss cparasitic c=5f
xwt15_p ph_p15 vss cparasitic c=5f
xwt15_n ph_n15 vss cparasitic c=5f
xwt16_p ph_p16 vss cparasitic c=5f
xwt16_n ph_n16 vss cparasitic c=5f
xwt17_p ph_p17 vss cparasitic c=5f
xwt17_n ph_n17 vss cparasitic c=5f
xwt18_p ph_p18 vss cparasitic c=5f
xwt18_n ph_n18 vss cparasitic c=5f
xwt19_p ph_p19 vss cparasitic c=3.5f
xwt19_n ph_n19 vss cparasitic c=3.5f
xwt20_p ph_p20 vss cparasitic c=5f
xwt20_n ph_n20 vss cparasitic c=5f
xwt21_p ph_p21 vss cparasitic c=5f
xwt21_n ph_n21 vss cparasitic c=5f
xwt22_p ph_p22 vss cparasitic c=5f
xwt22_n ph_n22 vss cparasitic c=5f
xwt23_p ph_p23 vss cparasitic c=5f
xwt23_n ph_n23 vss cparasitic c=5f
xwt24_p ph_p24 vss cparasitic c=5f
xwt24_n ph_n24 vss cparasitic c=5f
xwt25_p ph_p25 vss cparasitic c=5f
xwt25_n ph_n25 vss cparasitic c=5f
xwt26_p ph_p26 vss cparasitic c=5f
xwt26_n ph_n26 vss cparasitic c=5f
xwt27_p ph_p27 vss cparasitic c=3.5f
xwt27_n ph_n27 vss cparasitic c=3.5f
xwt28_p ph_p28 vss cparasitic c=5f
xwt28_n ph_n28 vss cparasitic c=5f
xwt29_p ph_p29 vss cparasitic c=5f
xwt29_n ph_n29 vss cparasitic c=5f
xwt30_p ph_p30 vss cparasitic c=5f
xwt30_n ph_n30 vss cparasitic c=5f
xwt31_p ph_p31 vss cparasitic c=3.5f
xwt31_n ph_n31 vss cparasitic c=3.5f
xwt32_p t32_p vss cparasitic c=11f
xwt32_n t32_n vss cparasitic c=11f
xwt33_p t33_p vss cparasitic c=11f
xwt33_n t33_n vss cparasitic c=11f
xwt34_p t34_p vss cparasitic c=11f
xwt34_n t34_n vss cparasitic c=11f
xwt35_p t35_p vss cparasitic c=9.5f
xwt35_n t35_n vss cparasitic c=9.5f
xwt36_p t36_p vss cparasitic c=11f
xwt36_n t36_n vss cparasitic c=11f

* auxiliary buffers for the detector and guard
* S and E both pass two buffers, so they keep the same path
xas tm1_p tm1_n s_p s_n vdd vss tap_buffer
xag11 ph_p11 ph_n11 g11_p g11_n vdd vss tap_buffer
xag19 ph_p19 ph_n19 g19_p g19_n vdd vss tap_buffer
xapre ph_p27 ph_n27 pre_p pre_n vdd vss tap_buffer
xae ph_p31 ph_n31 e_p e_n vdd vss tap_buffer
xapost t35_p t35_n post_p post_n vdd vss tap_buffer
xwas_p s_p vss cparasitic c=5f
xwas_n s_n vss cparasitic c=5f
xwag11_p g11_p vss cparasitic c=5f
xwag11_n g11_n vss cparasitic c=5f
xwag19_p g19_p vss cparasitic c=5f
xwag19_n g19_n vss cparasitic c=5f
xwapre_p pre_p vss cparasitic c=5f
xwapre_n pre_n vss cparasitic c=5f
xwae_p e_p vss cparasitic c=5f
xwae_n e_n vss cparasitic c=5f
xwapost_p post_p vss cparasitic c=5f
xwapost_n post_n vss cparasitic c=5f

* reset buffer
* Take the latch reset straight from c8, ahead of phi12 by the buffer and latch delay. A minimum
* first stage loads c8 about as much as the wire it replaces, so its step stays equal to the rest.
xmr1p_p rb_p o8_p vdd vdd sg13_lv_pmos w=0.3u l=0.13u    $ minimum, light load on the cell
xmr1n_p rb_p o8_p vss vss sg13_lv_nmos w=0.15u l=0.13u
xmr1p_n rb_n o8_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u    $ minimum, light load on the cell
xmr1n_n rb_n o8_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xmr2p_p rst_p rb_p vdd vdd sg13_lv_pmos w=1.2u l=0.13u    $ drives the route and the latch reset gate
xmr2n_p rst_p rb_p vss vss sg13_lv_nmos w=0.6u l=0.13u
xmr2p_n rst_n rb_n vdd vdd sg13_lv_pmos w=1.2u l=0.13u    $ drives the route and the latch reset gate
xmr2n_n rst_n rb_n vss vss sg13_lv_nmos w=0.6u l=0.13u
xwarst_p rst_p vss cparasitic c=5f
xwarst_n rst_n vss cparasitic c=5f

* bias lines along the array
xwvbn vbn vss cparasitic c=20f
xwvbp vbp vss cparasitic c=20f
.ends delay_line
