* Pulse-position generator

.subckt pulse_dll ref iref enable range1 range0 width3 width2 width1 width0
+ centre4 centre3 centre2 centre1 centre0 pulse_p pulse_n vdd vss

* locked line
xcore ref iref enable range1 range0
+ ph_p0 ph_p1 ph_p2 ph_p3 ph_p4 ph_p5 ph_p6 ph_p7 ph_p8 ph_p9 ph_p10 ph_p11 ph_p12 ph_p13
+ ph_p14 ph_p15 ph_p16 ph_p17 ph_p18 ph_p19 ph_p20 ph_p21 ph_p22 ph_p23 ph_p24 ph_p25 ph_p26
+ ph_p27 ph_p28 ph_p29 ph_p30 ph_p31 ph_n0 ph_n1 ph_n2 ph_n3 ph_n4 ph_n5 ph_n6 ph_n7 ph_n8
+ ph_n9 ph_n10 ph_n11 ph_n12 ph_n13 ph_n14 ph_n15 ph_n16 ph_n17 ph_n18 ph_n19 ph_n20 ph_n21
+ ph_n22 ph_n23 ph_n24 ph_n25 ph_n26 ph_n27 ph_n28 ph_n29 ph_n30 ph_n31
+ vdd vss dll_core

* code mapping
xmap width3 width2 width1 width0 centre4 centre3 centre2 centre1 centre0
+ start4 start3 start2 start1 start0 end4 end3 end2 end1 end0 vdd vss pulse_map

* edge selection
xstart
+ ph_p0 ph_p1 ph_p2 ph_p3 ph_p4 ph_p5 ph_p6 ph_p7 ph_p8 ph_p9 ph_p10 ph_p11 ph_p12 ph_p13
+ ph_p14 ph_p15 ph_p16 ph_p17 ph_p18 ph_p19 ph_p20 ph_p21 ph_p22 ph_p23 ph_p24 ph_p25 ph_p26
+ ph_p27 ph_p28 ph_p29 ph_p30 ph_p31 ph_n0 ph_n1 ph_n2 ph_n3 ph_n4 ph_n5 ph_n6 ph_n7 ph_n8
+ ph_n9 ph_n10 ph_n11 ph_n12 ph_n13 ph_n14 ph_n15 ph_n16 ph_n17 ph_n18 ph_n19 ph_n20 ph_n21
+ ph_n22 ph_n23 ph_n24 ph_n25 ph_n26 ph_n27 ph_n28 ph_n29 ph_n30 ph_n31
+ start4 start3 start2 start1 start0 start_p start_n vdd vss phase_selector
xend
+ ph_p0 ph_p1 ph_p2 ph_p3 ph_p4 ph_p5 ph_p6 ph_p7 ph_p8 ph_p9 ph_p10 ph_p11 ph_p12 ph_p13
+ ph_p14 ph_p15 ph_p16 ph_p17 ph_p18 ph_p19 ph_p20 ph_p21 ph_p22 ph_p23 ph_p24 ph_p25 ph_p26
+ ph_p27 ph_p28 ph_p29 ph_p30 ph_p31 ph_n0 ph_n1 ph_n2 ph_n3 ph_n4 ph_n5 ph_n6 ph_n7 ph_n8
+ ph_n9 ph_n10 ph_n11 ph_n12 ph_n13 ph_n14 ph_n15 ph_n16 ph_n17 ph_n18 ph_n19 ph_n20 ph_n21
+ ph_n22 ph_n23 ph_n24 ph_n25 ph_n26 ph_n27 ph_n28 ph_n29 ph_n30 ph_n31
+ end4 end3 end2 end1 end0 end_p end_n vdd vss phase_selector

* pulse
xcombiner start_p start_n end_p end_n enable pulse_p pulse_n vdd vss edge_combiner

* routing from the selectors to the combiner
xw_start_p start_p vss cparasitic c=5f
xw_start_n start_n vss cparasitic c=5f
xw_end_p end_p vss cparasitic c=5f
xw_end_n end_n vss cparasitic c=5f
.ends pulse_dll
