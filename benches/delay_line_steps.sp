Step spread of the delay line at 400 MHz with fixed starve currents

.param fref=400e6
.param period={1/fref}
.param tmax={period/125}
.param start=5n
.param tstop={start + 6*period}

.include cells/starve_bias.sp
.include benches/selector_input_load.sp

* supply and fixed bench currents into the starve bias
* They give the schematic line a delay near one period at the typical corner. The figure is
* taken against the mean step, so it holds where the drawn line's wiring or the corner moves it.
vsupply vdd 0 {vdd}
iband iband 0 70u
ifine ifine 0 30u
xstarve iband ifine vbn vbp vdd 0 starve_bias

* line input through 50 ohm, after the bias has settled
vref_p ref_p_source 0 pulse(0 {vdd} {start} 50p 50p {period/2-50p} {period})
rref_p ref_p_source ref_p 50
vref_n ref_n_source 0 pulse({vdd} 0 {start} 50p 50p {period/2-50p} {period})
rref_n ref_n_source ref_n 50

xline ref_p ref_n
+ ph_p0 ph_p1 ph_p2 ph_p3 ph_p4 ph_p5 ph_p6 ph_p7 ph_p8 ph_p9 ph_p10 ph_p11 ph_p12 ph_p13
+ ph_p14 ph_p15 ph_p16 ph_p17 ph_p18 ph_p19 ph_p20 ph_p21 ph_p22 ph_p23 ph_p24 ph_p25 ph_p26
+ ph_p27 ph_p28 ph_p29 ph_p30 ph_p31 ph_n0 ph_n1 ph_n2 ph_n3 ph_n4 ph_n5 ph_n6 ph_n7 ph_n8
+ ph_n9 ph_n10 ph_n11 ph_n12 ph_n13 ph_n14 ph_n15 ph_n16 ph_n17 ph_n18 ph_n19 ph_n20 ph_n21
+ ph_n22 ph_n23 ph_n24 ph_n25 ph_n26 ph_n27 ph_n28 ph_n29 ph_n30 ph_n31
+ s_p s_n pre_p pre_n e_p e_n post_p post_n g11_p g11_n g16_p g16_n g25_p g25_n rst_p rst_n
+ vbn vbp vdd 0 delay_line

* taps: both selectors' input inverters and the route to them
* The drawn array ends at the tap buffers, so the route to the selectors keeps its estimate. Taps
* that also feed an auxiliary buffer get a route shorter by that buffer's gate, as in the schematic.
.subckt tap_load tap vdd vss route=5f
xinputs tap vdd vss selector_input_load
xroute tap vss cparasitic c={route}
.ends tap_load
xload_p0 ph_p0 vdd 0 tap_load
xload_n0 ph_n0 vdd 0 tap_load
xload_p1 ph_p1 vdd 0 tap_load
xload_n1 ph_n1 vdd 0 tap_load
xload_p2 ph_p2 vdd 0 tap_load
xload_n2 ph_n2 vdd 0 tap_load
xload_p3 ph_p3 vdd 0 tap_load
xload_n3 ph_n3 vdd 0 tap_load
xload_p4 ph_p4 vdd 0 tap_load
xload_n4 ph_n4 vdd 0 tap_load
xload_p5 ph_p5 vdd 0 tap_load
xload_n5 ph_n5 vdd 0 tap_load
xload_p6 ph_p6 vdd 0 tap_load
xload_n6 ph_n6 vdd 0 tap_load
xload_p7 ph_p7 vdd 0 tap_load
xload_n7 ph_n7 vdd 0 tap_load
xload_p8 ph_p8 vdd 0 tap_load
xload_n8 ph_n8 vdd 0 tap_load
xload_p9 ph_p9 vdd 0 tap_load
xload_n9 ph_n9 vdd 0 tap_load
xload_p10 ph_p10 vdd 0 tap_load
xload_n10 ph_n10 vdd 0 tap_load
xload_p11 ph_p11 vdd 0 tap_load route=3.5f
xload_n11 ph_n11 vdd 0 tap_load route=3.5f
xload_p12 ph_p12 vdd 0 tap_load
xload_n12 ph_n12 vdd 0 tap_load
xload_p13 ph_p13 vdd 0 tap_load
xload_n13 ph_n13 vdd 0 tap_load
xload_p14 ph_p14 vdd 0 tap_load
xload_n14 ph_n14 vdd 0 tap_load
xload_p15 ph_p15 vdd 0 tap_load
xload_n15 ph_n15 vdd 0 tap_load
xload_p16 ph_p16 vdd 0 tap_load route=3.5f
xload_n16 ph_n16 vdd 0 tap_load route=3.5f
xload_p17 ph_p17 vdd 0 tap_load
xload_n17 ph_n17 vdd 0 tap_load
xload_p18 ph_p18 vdd 0 tap_load
xload_n18 ph_n18 vdd 0 tap_load
xload_p19 ph_p19 vdd 0 tap_load
xload_n19 ph_n19 vdd 0 tap_load
xload_p20 ph_p20 vdd 0 tap_load
xload_n20 ph_n20 vdd 0 tap_load
xload_p21 ph_p21 vdd 0 tap_load
xload_n21 ph_n21 vdd 0 tap_load
xload_p22 ph_p22 vdd 0 tap_load
xload_n22 ph_n22 vdd 0 tap_load
xload_p23 ph_p23 vdd 0 tap_load
xload_n23 ph_n23 vdd 0 tap_load
xload_p24 ph_p24 vdd 0 tap_load
xload_n24 ph_n24 vdd 0 tap_load
xload_p25 ph_p25 vdd 0 tap_load route=3.5f
xload_n25 ph_n25 vdd 0 tap_load route=3.5f
xload_p26 ph_p26 vdd 0 tap_load
xload_n26 ph_n26 vdd 0 tap_load
xload_p27 ph_p27 vdd 0 tap_load route=3.5f
xload_n27 ph_n27 vdd 0 tap_load route=3.5f
xload_p28 ph_p28 vdd 0 tap_load
xload_n28 ph_n28 vdd 0 tap_load
xload_p29 ph_p29 vdd 0 tap_load
xload_n29 ph_n29 vdd 0 tap_load
xload_p30 ph_p30 vdd 0 tap_load
xload_n30 ph_n30 vdd 0 tap_load
xload_p31 ph_p31 vdd 0 tap_load route=3.5f
xload_n31 ph_n31 vdd 0 tap_load route=3.5f

* detector and guard inputs, one selector input load each as a stand-in
xload_s_p s_p vdd 0 tap_load
xload_s_n s_n vdd 0 tap_load
xload_e_p e_p vdd 0 tap_load
xload_e_n e_n vdd 0 tap_load
xload_pre_p pre_p vdd 0 tap_load
xload_pre_n pre_n vdd 0 tap_load
xload_post_p post_p vdd 0 tap_load
xload_post_n post_n vdd 0 tap_load
xload_g11_p g11_p vdd 0 tap_load
xload_g11_n g11_n vdd 0 tap_load
xload_g16_p g16_p vdd 0 tap_load
xload_g16_n g16_n vdd 0 tap_load
xload_g25_p g25_p vdd 0 tap_load
xload_g25_n g25_n vdd 0 tap_load

.tran {tmax} {tstop} 0 {tmax}

.control
save v(ph_p0) v(ph_n0) v(ph_p1) v(ph_n1) v(ph_p2) v(ph_n2) v(ph_p3) v(ph_n3) v(ph_p4) v(ph_n4)
+ v(ph_p5) v(ph_n5) v(ph_p6) v(ph_n6) v(ph_p7) v(ph_n7) v(ph_p8) v(ph_n8) v(ph_p9) v(ph_n9)
+ v(ph_p10) v(ph_n10) v(ph_p11) v(ph_n11) v(ph_p12) v(ph_n12) v(ph_p13) v(ph_n13) v(ph_p14) v(ph_n14)
+ v(ph_p15) v(ph_n15) v(ph_p16) v(ph_n16) v(ph_p17) v(ph_n17) v(ph_p18) v(ph_n18) v(ph_p19) v(ph_n19)
+ v(ph_p20) v(ph_n20) v(ph_p21) v(ph_n21) v(ph_p22) v(ph_n22) v(ph_p23) v(ph_n23) v(ph_p24) v(ph_n24)
+ v(ph_p25) v(ph_n25) v(ph_p26) v(ph_n26) v(ph_p27) v(ph_n27) v(ph_p28) v(ph_n28) v(ph_p29) v(ph_n29)
+ v(ph_p30) v(ph_n30) v(ph_p31) v(ph_n31)
run
rusage time

* time each tap's differential crossing of the fourth rising edge
* Each edge enters a settled line, so the fourth reaches every tap in order.
let crossing = vector(32)
let index = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let tap = v(ph_p$k) - v(ph_n$k)
  meas tran edge when tap=0 rise=4
  let crossing[index] = edge
  let index = index + 1
end

* compare each of the 31 steps with their mean
let steps = crossing[1,31] - crossing[0,30]
let mean = mean(steps)
let spread = maximum(abs(steps/mean - 1))
let mean_ps = mean*1e12
let slowest_ps = maximum(steps)*1e12
let fastest_ps = minimum(steps)*1e12
echo "mean_step_ps = $&mean_ps"
echo "slowest_step_ps = $&slowest_ps"
echo "fastest_step_ps = $&fastest_ps"
echo "step_spread_lsb = $&spread"
.endc

.end
