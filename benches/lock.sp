Lock of the delay-locked loop from reset or from a control rail

* In the 400 MHz band a step of T/80 gave the error and lock time of T/125 within 0.2 ps, in
* 27% less time. At 200 MHz T/80 (62.5 ps) moved the error by 3 to 29 ps, so the lower bands keep
* T/125.
.param fref=400e6 start=0 gap=0 steps={fref > 300e6 ? 80 : 125}
.param period={1/fref}
.param tmax={period/steps}
.param gap_start={55*period}
.param tstop={gap > 0 ? gap_start + (gap + 15)*period : 60*period}
.param range1={fref > 240e6 ? vdd : 0}
.param range0={(fref > 175e6 && fref < 240e6) || fref > 340e6 ? vdd : 0}

.include cells/delay_line.sp
.include cells/dll_core.sp

.include benches/selector_input_load.sp

* supply, bias and pins
* The bench current ramps with the supply, as a real reference does.
.if (start == 0)
vsupply vdd 0 pwl(0 0 2n {vdd})
iref vdd iref pwl(0 0 2n 10u)
venable enable_source 0 pwl(0 0 {5*period} 0 {5*period+50p} {vdd})
.else
vsupply vdd 0 {vdd}
iref vdd iref 10u
venable enable_source 0 {vdd}
.endif
renable enable_source enable 50
vrange1 range1_source 0 {range1}
rrange1 range1_source range1 50
vrange0 range0_source 0 {range0}
rrange0 range0_source range0 50

* reference at 45% duty through 50 ohm
* With a gap the reference stops for gap periods from period 55, ten periods after the typical
* corner locks from reset at 400 MHz. Both gate edges fall at the start of
* a period, while the clock is low, so no pulse is cut short.
.if (gap > 0)
vclock clock_source 0 pulse(0 {vdd} {period/2} 50p 50p {0.45*period-50p} {period})
vgate gate_source 0 pwl(0 1 {gap_start} 1 {gap_start+50p} 0 {gap_start+gap*period} 0 {gap_start+gap*period+50p} 1)
bref ref_source 0 v = v(clock_source) * v(gate_source)
.else
vref ref_source 0 pulse(0 {vdd} {period/2} 50p 50p {0.45*period-50p} {period})
.endif
rref ref_source ref 50

xcore ref iref enable range1 range0
+ ph_p0 ph_p1 ph_p2 ph_p3 ph_p4 ph_p5 ph_p6 ph_p7 ph_p8 ph_p9 ph_p10 ph_p11 ph_p12 ph_p13
+ ph_p14 ph_p15 ph_p16 ph_p17 ph_p18 ph_p19 ph_p20 ph_p21 ph_p22 ph_p23 ph_p24 ph_p25 ph_p26
+ ph_p27 ph_p28 ph_p29 ph_p30 ph_p31 ph_n0 ph_n1 ph_n2 ph_n3 ph_n4 ph_n5 ph_n6 ph_n7 ph_n8
+ ph_n9 ph_n10 ph_n11 ph_n12 ph_n13 ph_n14 ph_n15 ph_n16 ph_n17 ph_n18 ph_n19 ph_n20 ph_n21
+ ph_n22 ph_n23 ph_n24 ph_n25 ph_n26 ph_n27 ph_n28 ph_n29 ph_n30 ph_n31
+ vdd 0 dll_core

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

* start from a control rail: -1 is the fast rail, +1 the slow one
* start = 2 begins with the duty latch set and every cell of the line high, the state that a
* latch without recovery would keep, with the control at mid-scale. The reset cell's output is
* rst, so the list skips its own name, and the receiver starts unprimed.
.param rail_offset={start == 2 ? 0 : start*(vdd/2 - 0.3)}
.if (start == 0)
.else
.ic v(xcore.ctrl_p)={vdd/2 - rail_offset} v(xcore.ctrl_n)={vdd/2 + rail_offset}
+ v(xcore.sum_p)={vdd/2} v(xcore.sum_n)={vdd/2}
.endif
.if (start == 2)
.ic v(xcore.ref_p)={vdd} v(xcore.ref_n)=0 v(xcore.rst_p)={vdd} v(xcore.rst_n)=0
+ v(xcore.xreceiver.primed)=0 v(xcore.xreceiver.d1)=0
+ v(xcore.xline.om3_p)={vdd} v(xcore.xline.om3_n)=0 v(xcore.xline.om2_p)={vdd} v(xcore.xline.om2_n)=0
+ v(xcore.xline.om1_p)={vdd} v(xcore.xline.om1_n)=0 v(xcore.xline.o0_p)={vdd} v(xcore.xline.o0_n)=0
+ v(xcore.xline.o1_p)={vdd} v(xcore.xline.o1_n)=0 v(xcore.xline.o2_p)={vdd} v(xcore.xline.o2_n)=0
+ v(xcore.xline.o3_p)={vdd} v(xcore.xline.o3_n)=0 v(xcore.xline.o5_p)={vdd} v(xcore.xline.o5_n)=0
+ v(xcore.xline.o6_p)={vdd} v(xcore.xline.o6_n)=0 v(xcore.xline.o7_p)={vdd} v(xcore.xline.o7_n)=0
+ v(xcore.xline.o8_p)={vdd} v(xcore.xline.o8_n)=0 v(xcore.xline.o9_p)={vdd} v(xcore.xline.o9_n)=0
+ v(xcore.xline.o10_p)={vdd} v(xcore.xline.o10_n)=0 v(xcore.xline.o11_p)={vdd} v(xcore.xline.o11_n)=0
+ v(xcore.xline.o12_p)={vdd} v(xcore.xline.o12_n)=0 v(xcore.xline.o13_p)={vdd} v(xcore.xline.o13_n)=0
+ v(xcore.xline.o14_p)={vdd} v(xcore.xline.o14_n)=0 v(xcore.xline.o15_p)={vdd} v(xcore.xline.o15_n)=0
+ v(xcore.xline.o16_p)={vdd} v(xcore.xline.o16_n)=0 v(xcore.xline.o17_p)={vdd} v(xcore.xline.o17_n)=0
+ v(xcore.xline.o18_p)={vdd} v(xcore.xline.o18_n)=0 v(xcore.xline.o19_p)={vdd} v(xcore.xline.o19_n)=0
+ v(xcore.xline.o20_p)={vdd} v(xcore.xline.o20_n)=0 v(xcore.xline.o21_p)={vdd} v(xcore.xline.o21_n)=0
+ v(xcore.xline.o22_p)={vdd} v(xcore.xline.o22_n)=0 v(xcore.xline.o23_p)={vdd} v(xcore.xline.o23_n)=0
+ v(xcore.xline.o24_p)={vdd} v(xcore.xline.o24_n)=0 v(xcore.xline.o25_p)={vdd} v(xcore.xline.o25_n)=0
+ v(xcore.xline.o26_p)={vdd} v(xcore.xline.o26_n)=0 v(xcore.xline.o27_p)={vdd} v(xcore.xline.o27_n)=0
+ v(xcore.xline.o28_p)={vdd} v(xcore.xline.o28_n)=0 v(xcore.xline.o29_p)={vdd} v(xcore.xline.o29_n)=0
+ v(xcore.xline.o30_p)={vdd} v(xcore.xline.o30_n)=0 v(xcore.xline.o31_p)={vdd} v(xcore.xline.o31_n)=0
+ v(xcore.xline.o32_p)={vdd} v(xcore.xline.o32_n)=0 v(xcore.xline.o33_p)={vdd} v(xcore.xline.o33_n)=0
+ v(xcore.xline.o34_p)={vdd} v(xcore.xline.o34_n)=0 v(xcore.xline.o35_p)={vdd} v(xcore.xline.o35_n)=0
+ v(xcore.xline.o36_p)={vdd} v(xcore.xline.o36_n)=0 v(xcore.xline.d37_p)={vdd} v(xcore.xline.d37_n)=0
+ v(xcore.xline.d38_p)={vdd} v(xcore.xline.d38_n)=0
.endif

.tran {tmax} {tstop} 0 {tmax}

.control
set wr_singlescale
set wr_vecnames
save v(xcore.s_p) v(xcore.s_n) v(xcore.g11_p) v(xcore.g11_n) v(xcore.g16_p) v(xcore.g16_n)
+ v(xcore.g25_p) v(xcore.g25_n) v(xcore.e_p) v(xcore.e_n) v(xcore.ctrl_p) v(xcore.ctrl_n)
+ v(xcore.sum_p) v(xcore.sum_n)
run
wrdata lock.dat v(xcore.s_p) v(xcore.s_n) v(xcore.g11_p) v(xcore.g11_n) v(xcore.g16_p) v(xcore.g16_n)
+ v(xcore.g25_p) v(xcore.g25_n) v(xcore.e_p) v(xcore.e_n) v(xcore.ctrl_p) v(xcore.ctrl_n)
+ v(xcore.sum_p) v(xcore.sum_n)
rusage time
.endc

.end
