* Range guard with start-up count and dead-line detector

* Flip-flop of the range guard
* Master open while the clock is low, slave while it is high, so it takes its input at the rising
* clock edge. Clear forces q low and leaves the master holding 0.
.subckt guard_flop d q clock clock_b clear clear_b vdd vss
xm1n master_in clock_b d vss sg13_lv_nmos w=0.3u l=0.13u    $ master gate, open while the clock is low
xm1p master_in clock d vdd sg13_lv_pmos w=0.45u l=0.13u
xm2n master master_in master_x vss sg13_lv_nmos w=0.6u l=0.13u    $ NAND2 of data and clear_b, so clear leaves the master holding 0
xm2r master_x clear_b vss vss sg13_lv_nmos w=0.6u l=0.13u    $ two in series, sized up twice
xm2p master master_in vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xm2q master clear_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xm3n master_fb master vss vss sg13_lv_nmos w=0.15u l=0.13u    $ keeper, minimum
xm3p master_fb master vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xm4n master_in clock master_fb vss sg13_lv_nmos w=0.15u l=0.13u    $ keeper gate, closed while the clock is high
xm4p master_in clock_b master_fb vdd sg13_lv_pmos w=0.15u l=0.13u
xm5n slave_in clock master vss sg13_lv_nmos w=0.3u l=0.13u    $ slave gate, open while the clock is high
xm5p slave_in clock_b master vdd sg13_lv_pmos w=0.45u l=0.13u
xm6n q slave_in vss vss sg13_lv_nmos w=0.3u l=0.13u    $ NOR2 of slave and clear
xm6r q clear vss vss sg13_lv_nmos w=0.3u l=0.13u
xm6p slave_x clear vdd vdd sg13_lv_pmos w=0.6u l=0.13u    $ two in series, sized up twice
xm6q q slave_in slave_x vdd sg13_lv_pmos w=0.6u l=0.13u
xm7n slave_fb q vss vss sg13_lv_nmos w=0.15u l=0.13u    $ keeper, minimum
xm7p slave_fb q vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xm8n slave_in clock_b slave_fb vss sg13_lv_nmos w=0.15u l=0.13u    $ keeper gate, closed while the clock is low
xm8p slave_in clock slave_fb vdd sg13_lv_pmos w=0.15u l=0.13u
.ends guard_flop

.subckt range_guard s_p s_n e_p e_n g11_p g11_n g16_p g16_n g25_p g25_n ref enable sum_p sum_n
+ window vbn vdd vss

* reset from enable
xmrsn reset enable vss vss sg13_lv_nmos w=0.3u l=0.13u    $ static control
xmrsp reset enable vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmrbn reset_b reset vss vss sg13_lv_nmos w=0.3u l=0.13u    $ static control
xmrbp reset_b reset vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* clock from S
* Both sides of S see one small inverter, and so do both sides of E below. The sampled taps
* pass the same two stages as the clock, so the flags switch at the line's own thresholds.
xmk1n clk_a s_p vss vss sg13_lv_nmos w=0.3u l=0.13u    $ light load on S
xmk1p clk_a s_p vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmk2n clk clk_a vss vss sg13_lv_nmos w=1.2u l=0.13u    $ about 12 fF of clock gates
xmk2p clk clk_a vdd vdd sg13_lv_pmos w=2.4u l=0.13u
xmk3n clkb_a s_n vss vss sg13_lv_nmos w=0.3u l=0.13u    $ light load on S
xmk3p clkb_a s_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmk4n clkb clkb_a vss vss sg13_lv_nmos w=1.2u l=0.13u    $ about 12 fF of clock gates
xmk4p clkb clkb_a vdd vdd sg13_lv_pmos w=2.4u l=0.13u

* dummy loads on E
xmde1n e_dummy_p e_p vss vss sg13_lv_nmos w=0.3u l=0.13u    $ as xmk1n
xmde1p e_dummy_p e_p vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmde2n e_dummy_n e_n vss vss sg13_lv_nmos w=0.3u l=0.13u    $ as xmk3n
xmde2p e_dummy_n e_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* long tap, high when tap 11 or tap 16 is high
xmlan long_tap g11_n la vss sg13_lv_nmos w=0.3u l=0.13u     $ NAND2 on the low sides
xmlbn la g16_n vss vss sg13_lv_nmos w=0.3u l=0.13u
xmlap long_tap g11_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmlbp long_tap g16_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmlcn long_tap_b long_tap vss vss sg13_lv_nmos w=0.3u l=0.13u
xmlcp long_tap_b long_tap vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* tap 16 alone, high when tap 16 is high
xmtan tap16_b g16_p vss vss sg13_lv_nmos w=0.3u l=0.13u    $ as the NAND2 input on g16_n
xmtap tap16_b g16_p vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmtbn tap16 tap16_b vss vss sg13_lv_nmos w=0.3u l=0.13u
xmtbp tap16 tap16_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* short tap, high when tap 25 is low
xmsan short_tap_b g25_n vss vss sg13_lv_nmos w=0.3u l=0.13u
xmsap short_tap_b g25_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmsbn short_tap short_tap_b vss vss sg13_lv_nmos w=0.3u l=0.13u
xmsbp short_tap short_tap_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* dummy loads on the other tap sides
xmgd11n g11_dummy g11_p vss vss sg13_lv_nmos w=0.3u l=0.13u    $ as the NAND2 input
xmgd11p g11_dummy g11_p vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmgd25n g25_dummy g25_p vss vss sg13_lv_nmos w=0.3u l=0.13u    $ as the inverter on g25_n
xmgd25p g25_dummy g25_p vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* flag flip-flops

* long sample, inverted: l1_q low means a long tap was high
xflop_long1 long_tap_b l1_q clk clkb reset reset_b vdd vss guard_flop

* long sample one S edge earlier
xflop_long2 l1_q l2_q clk clkb reset reset_b vdd vss guard_flop

* tap 16 sample
xflop_tap16 tap16 t16_q clk clkb reset reset_b vdd vss guard_flop

* short sample
xflop_short1 short_tap s1_q clk clkb reset reset_b vdd vss guard_flop

* short sample one S edge earlier
xflop_short2 s1_q s2_q clk clkb reset reset_b vdd vss guard_flop

* start-up count
* The flags and the detector window wait for the third S edge after enable, so that the line has
* run a few periods on its bias before the loop acts.
* first S edge
xflop_count1 vdd count1 clk clkb reset reset_b vdd vss guard_flop

* second S edge
xflop_count2 count1 count2 clk clkb reset reset_b vdd vss guard_flop

* third S edge
xflop_count3 count2 started clk clkb reset reset_b vdd vss guard_flop

* reference clock
xmr1n rclk_b ref vss vss sg13_lv_nmos w=0.3u l=0.13u    $ light load on the pin
xmr1p rclk_b ref vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmr2n rclk rclk_b vss vss sg13_lv_nmos w=0.6u l=0.13u    $ two flip-flops
xmr2p rclk rclk_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u

* dead-line reset, while S is high or enable is low
* Two reference edges without an S edge between them mark a dead line. Its flip-flops clear on
* the level of S rather than an edge, so a line that stops with S high never reads as dead; the
* duty latch recovers that state itself.
xmdr1n dead_reset_b clk vss vss sg13_lv_nmos w=0.3u l=0.13u  $ NOR2 of S and reset
xmdr2n dead_reset_b reset vss vss sg13_lv_nmos w=0.3u l=0.13u
xmdr1p dead_x reset vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmdr2p dead_reset_b clk dead_x vdd sg13_lv_pmos w=0.6u l=0.13u
xmdr4n dead_reset dead_reset_b vss vss sg13_lv_nmos w=0.6u l=0.13u    $ four reset gates
xmdr4p dead_reset dead_reset_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u

* dead line, one reference edge without S
xflop_dead1 vdd dead1 rclk rclk_b dead_reset dead_reset_b vdd vss guard_flop

* dead line, two reference edges without S
xflop_dead2 dead1 dead rclk rclk_b dead_reset dead_reset_b vdd vss guard_flop

* drive decisions
* A flag acts only when two successive S edges agree on it and the count has run out. A dead
* line takes the long drive, which speeds the line up. The long drive wins over the short one.
xmla1n long_b l1_q_b la1 vss sg13_lv_nmos w=0.6u l=0.13u   $ NAND3 of both long samples and started
xmla2n la1 l2_q_b la2 vss sg13_lv_nmos w=0.6u l=0.13u
xmla3n la2 started vss vss sg13_lv_nmos w=0.6u l=0.13u
xmla1p long_b l1_q_b vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xmla2p long_b l2_q_b vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xmla3p long_b started vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xmlq1n l1_q_b l1_q vss vss sg13_lv_nmos w=0.3u l=0.13u
xmlq1p l1_q_b l1_q vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmlq2n l2_q_b l2_q vss vss sg13_lv_nmos w=0.3u l=0.13u
xmlq2p l2_q_b l2_q vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmddn dead_b dead vss vss sg13_lv_nmos w=0.3u l=0.13u
xmddp dead_b dead vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmld1n long dead_b x_ld1 vss sg13_lv_nmos w=0.6u l=0.13u     $ NAND2 of long_b and dead_b
xmld2n x_ld1 long_b vss vss sg13_lv_nmos w=0.6u l=0.13u
xmld1p long long_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmld2p long dead_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmldbn long_drive_b long vss vss sg13_lv_nmos w=0.6u l=0.13u    $ two switch gates and two NAND inputs
xmldbp long_drive_b long vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xmldrn long_drive long_drive_b vss vss sg13_lv_nmos w=0.6u l=0.13u    $ two switch gates
xmldrp long_drive long_drive_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xmsh1n short_b s1_q sh1 vss sg13_lv_nmos w=0.8u l=0.13u     $ NAND4 of both short samples, started and no long drive
xmsh2n sh1 s2_q sh2 vss sg13_lv_nmos w=0.8u l=0.13u
xmsh3n sh2 started sh3 vss sg13_lv_nmos w=0.8u l=0.13u
xmsh4n sh3 long_drive_b vss vss sg13_lv_nmos w=0.8u l=0.13u
xmsh1p short_b s1_q vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xmsh2p short_b s2_q vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xmsh3p short_b started vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xmsh4p short_b long_drive_b vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xmsdn short_drive short_b vss vss sg13_lv_nmos w=0.6u l=0.13u    $ two switch gates
xmsdp short_drive short_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u

* boost beyond tap 16
* Past the reach of tap 16, above about 1.9 T, the line sits on the flat end of the fine range,
* where the control moves the delay hardly at all, so the long drive takes four times its
* current there. Below that the line is steep again and the boost is off.
xmbo1n boost long_drive_b vss vss sg13_lv_nmos w=0.3u l=0.13u $ NOR2 of long_drive_b and the tap 16 sample
xmbo2n boost t16_q vss vss sg13_lv_nmos w=0.3u l=0.13u
xmbo1p boost_x long_drive_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmbo2p boost t16_q boost_x vdd sg13_lv_pmos w=0.6u l=0.13u
xmbbn boost_b boost vss vss sg13_lv_nmos w=0.6u l=0.13u    $ two switch gates
xmbbp boost_b boost vdd vdd sg13_lv_pmos w=1.2u l=0.13u

* detector window enable
* The window is armed from a reference edge until the S edge that it launches has fallen again,
* so a window that no fresh S edge reaches, the last one before a stopped reference, stays shut.
* It also stays shut while the guard drives. The reference level arms it at once, because the
* flip-flop's clock-to-output delay would cut the early side of the window, where E precedes
* the S edge that the same reference edge launches.
xmdqn dead1_b dead1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xmdqp dead1_b dead1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmar1n armed dead1_b ar1 vss sg13_lv_nmos w=0.9u l=0.13u     $ NAND3: a reference edge since S was high, S high or ref high
xmar2n ar1 clkb ar2 vss sg13_lv_nmos w=0.9u l=0.13u          $ three in series, sized up by half
xmar3n ar2 rclk_b vss vss sg13_lv_nmos w=0.9u l=0.13u
xmar1p armed dead1_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmar2p armed clkb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmar3p armed rclk_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmw1n window_b started w1 vss sg13_lv_nmos w=0.8u l=0.13u    $ NAND4
xmw2n w1 long_drive_b w2 vss sg13_lv_nmos w=0.8u l=0.13u
xmw3n w2 short_b w3 vss sg13_lv_nmos w=0.8u l=0.13u
xmw4n w3 armed vss vss sg13_lv_nmos w=0.8u l=0.13u
xmw1p window_b started vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xmw2p window_b long_drive_b vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xmw3p window_b short_b vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xmw4p window_b armed vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xmwon window window_b vss vss sg13_lv_nmos w=0.6u l=0.13u    $ the detector's window gate and wire
xmwop window window_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u

* guard current, a copy of the starve current
* A forty-second of the vbn diode current, so the guard moves the line by about the same share of
* a period each period, 3 to 6% of T, in every band and corner.
xmgc gp vbn vss vss sg13_lv_nmos w=1u l=0.3u              $ one finger of the vbn diode
xmgd gp gp vdd vdd sg13_lv_pmos w=14u l=0.5u ng=14        $ 1 um fingers shared by every PMOS mirror
xmgf gn gp vdd vdd sg13_lv_pmos w=1u l=0.5u                $ one finger into the NMOS diode
xmgn gn gn vss vss sg13_lv_nmos w=1u l=0.5u                $ 1 um fingers shared by every NMOS mirror
xmpl pl gp vdd vdd sg13_lv_pmos w=1u l=0.5u                $ source for the long drive
xmps ps gp vdd vdd sg13_lv_pmos w=1u l=0.5u                $ source for the short drive
xmnl nl gn vss vss sg13_lv_nmos w=1u l=0.5u                $ sink for the long drive
xmns ns gn vss vss sg13_lv_nmos w=1u l=0.5u                $ sink for the short drive
xmpb pboost gp vdd vdd sg13_lv_pmos w=3u l=0.5u ng=3       $ three more for the boost
xmnb nboost gn vss vss sg13_lv_nmos w=3u l=0.5u ng=3       $ three more for the boost

* steering switches
* Long channels keep the off leakage of the open switches far below the detector error.
xmswl sum_p long_drive nl vss sg13_lv_nmos w=1u l=0.5u      $ long: out of sum_p
xmswlp sum_n long_drive_b pl vdd sg13_lv_pmos w=2u l=0.5u   $ long: into sum_n
xmsws sum_n short_drive ns vss sg13_lv_nmos w=1u l=0.5u     $ short: out of sum_n
xmswsp sum_p short_b ps vdd sg13_lv_pmos w=2u l=0.5u        $ short: into sum_p
xmswb sum_p boost nboost vss sg13_lv_nmos w=1u l=0.5u       $ boost: out of sum_p
xmswbp sum_n boost_b pboost vdd sg13_lv_pmos w=2u l=0.5u    $ boost: into sum_n
.ends range_guard
