Whole pulse-position generator from reset, with width and centre codes

.param fref=400e6
.param period={1/fref}
* the lock bench's maximum step
.param tmax={period/(fref > 300e6 ? 80 : 125)}
.param tstop={52*period}
.param range1={fref > 240e6 ? vdd : 0}
.param range0={(fref > 175e6 && fref < 240e6) || fref > 340e6 ? vdd : 0}

.include cells/delay_line.sp
.include cells/dll_core.sp
.include cells/pulse_dll.sp

* supply, bias and pins
* The bench current ramps with the supply, as a real reference does.
vsupply vdd 0 pwl(0 0 2n {vdd})
iref vdd iref pwl(0 0 2n 10u)
venable enable_source 0 pwl(0 0 {5*period} 0 {5*period+50p} {vdd})
renable enable_source enable 50
vrange1 range1_source 0 {range1}
rrange1 range1_source range1 50
vrange0 range0_source 0 {range0}
rrange0 range0_source range0 50

* reference at 55% duty through 50 ohm
vref ref_source 0 pulse(0 {vdd} {period/2} 50p 50p {0.55*period-50p} {period})
rref ref_source ref 50

* codes, one every three periods once the loop has locked
* width 0 centre 5 (W = 1), 14 and 10 (W = 15), 15 and 20 (W = 16),
* 4 and 26 (odd W = 5), 6 and 1 (W = 7, wrapping through phase 0)
.param t0={37*period} t1={40*period} t2={43*period} t3={46*period} t4={49*period}
vwidth3 width3_source 0 pwl(0 0 {t0} 0 {t0+50p} 0 {t1} 0 {t1+50p} {vdd} {t2} {vdd} {t2+50p} {vdd} {t3} {vdd} {t3+50p} 0 {t4} 0 {t4+50p} 0)
vwidth2 width2_source 0 pwl(0 0 {t0} 0 {t0+50p} 0 {t1} 0 {t1+50p} {vdd} {t2} {vdd} {t2+50p} {vdd} {t3} {vdd} {t3+50p} {vdd} {t4} {vdd} {t4+50p} {vdd})
vwidth1 width1_source 0 pwl(0 0 {t0} 0 {t0+50p} 0 {t1} 0 {t1+50p} {vdd} {t2} {vdd} {t2+50p} {vdd} {t3} {vdd} {t3+50p} 0 {t4} 0 {t4+50p} {vdd})
vwidth0 width0_source 0 pwl(0 0 {t0} 0 {t0+50p} 0 {t1} 0 {t1+50p} 0 {t2} 0 {t2+50p} {vdd} {t3} {vdd} {t3+50p} 0 {t4} 0 {t4+50p} 0)
vcentre4 centre4_source 0 pwl(0 0 {t0} 0 {t0+50p} 0 {t1} 0 {t1+50p} 0 {t2} 0 {t2+50p} {vdd} {t3} {vdd} {t3+50p} {vdd} {t4} {vdd} {t4+50p} 0)
vcentre3 centre3_source 0 pwl(0 0 {t0} 0 {t0+50p} 0 {t1} 0 {t1+50p} {vdd} {t2} {vdd} {t2+50p} 0 {t3} 0 {t3+50p} {vdd} {t4} {vdd} {t4+50p} 0)
vcentre2 centre2_source 0 pwl(0 0 {t0} 0 {t0+50p} {vdd} {t1} {vdd} {t1+50p} 0 {t2} 0 {t2+50p} {vdd} {t3} {vdd} {t3+50p} 0 {t4} 0 {t4+50p} 0)
vcentre1 centre1_source 0 pwl(0 0 {t0} 0 {t0+50p} 0 {t1} 0 {t1+50p} {vdd} {t2} {vdd} {t2+50p} 0 {t3} 0 {t3+50p} {vdd} {t4} {vdd} {t4+50p} 0)
vcentre0 centre0_source 0 pwl(0 0 {t0} 0 {t0+50p} {vdd} {t1} {vdd} {t1+50p} 0 {t2} 0 {t2+50p} 0 {t3} 0 {t3+50p} 0 {t4} 0 {t4+50p} {vdd})
rwidth3 width3_source width3 50
rwidth2 width2_source width2 50
rwidth1 width1_source width1 50
rwidth0 width0_source width0 50
rcentre4 centre4_source centre4 50
rcentre3 centre3_source centre3 50
rcentre2 centre2_source centre2 50
rcentre1 centre1_source centre1 50
rcentre0 centre0_source centre0 50

xdut ref iref enable range1 range0 width3 width2 width1 width0
+ centre4 centre3 centre2 centre1 centre0 pulse_p pulse_n vdd 0 pulse_dll

* output loads
cload_p pulse_p 0 20f
cload_n pulse_n 0 20f

.tran {tmax} {tstop} 0 {tmax}

.control
set wr_singlescale
set wr_vecnames
save v(pulse_p) v(pulse_n) v(ref) v(width3) v(width2) v(width1) v(width0) v(centre4) v(centre3) v(centre2) v(centre1) v(centre0) i(vsupply)
run
wrdata pulse.dat v(pulse_p) v(pulse_n) v(ref) v(width3) v(width2) v(width1) v(width0) v(centre4) v(centre3) v(centre2) v(centre1) v(centre0) i(vsupply)
rusage time
.endc

.end
