* Range guard with start-up count and dead-line detector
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
* Master open while the clock is low, slave while it is high, so each takes its input at the rising
* edge of S. Every flip-flop below is sized as this first one.

* long sample, inverted: l1_q low means a long tap was high
xml11n l1_d clkb long_tap_b vss sg13_lv_nmos w=0.3u l=0.13u    $ master gate, open while the clock is low
xml11p l1_d clk long_tap_b vdd sg13_lv_pmos w=0.45u l=0.13u
xml12n l1_m l1_d l1_x vss sg13_lv_nmos w=0.6u l=0.13u    $ NAND2 of data and reset_b, so reset leaves the master holding 0
xml12r l1_x reset_b vss vss sg13_lv_nmos w=0.6u l=0.13u    $ two in series, sized up twice
xml12p l1_m l1_d vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xml12q l1_m reset_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xml13n l1_f l1_m vss vss sg13_lv_nmos w=0.15u l=0.13u    $ keeper, minimum
xml13p l1_f l1_m vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xml14n l1_d clk l1_f vss sg13_lv_nmos w=0.15u l=0.13u    $ keeper gate, closed while the clock is high
xml14p l1_d clkb l1_f vdd sg13_lv_pmos w=0.15u l=0.13u
xml15n l1_e clk l1_m vss sg13_lv_nmos w=0.3u l=0.13u    $ slave gate, open while the clock is high
xml15p l1_e clkb l1_m vdd sg13_lv_pmos w=0.45u l=0.13u
xml16n l1_q l1_e vss vss sg13_lv_nmos w=0.3u l=0.13u    $ NOR2 of slave and reset
xml16r l1_q reset vss vss sg13_lv_nmos w=0.3u l=0.13u
xml16p l1_y reset vdd vdd sg13_lv_pmos w=0.6u l=0.13u    $ two in series, sized up twice
xml16q l1_q l1_e l1_y vdd sg13_lv_pmos w=0.6u l=0.13u
xml17n l1_h l1_q vss vss sg13_lv_nmos w=0.15u l=0.13u    $ keeper, minimum
xml17p l1_h l1_q vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xml18n l1_e clkb l1_h vss sg13_lv_nmos w=0.15u l=0.13u    $ keeper gate, closed while the clock is low
xml18p l1_e clk l1_h vdd sg13_lv_pmos w=0.15u l=0.13u

* long sample one S edge earlier
xml21n l2_d clkb l1_q vss sg13_lv_nmos w=0.3u l=0.13u
xml21p l2_d clk l1_q vdd sg13_lv_pmos w=0.45u l=0.13u
xml22n l2_m l2_d l2_x vss sg13_lv_nmos w=0.6u l=0.13u
xml22r l2_x reset_b vss vss sg13_lv_nmos w=0.6u l=0.13u
xml22p l2_m l2_d vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xml22q l2_m reset_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xml23n l2_f l2_m vss vss sg13_lv_nmos w=0.15u l=0.13u
xml23p l2_f l2_m vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xml24n l2_d clk l2_f vss sg13_lv_nmos w=0.15u l=0.13u
xml24p l2_d clkb l2_f vdd sg13_lv_pmos w=0.15u l=0.13u
xml25n l2_e clk l2_m vss sg13_lv_nmos w=0.3u l=0.13u
xml25p l2_e clkb l2_m vdd sg13_lv_pmos w=0.45u l=0.13u
xml26n l2_q l2_e vss vss sg13_lv_nmos w=0.3u l=0.13u
xml26r l2_q reset vss vss sg13_lv_nmos w=0.3u l=0.13u
xml26p l2_y reset vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xml26q l2_q l2_e l2_y vdd sg13_lv_pmos w=0.6u l=0.13u
xml27n l2_h l2_q vss vss sg13_lv_nmos w=0.15u l=0.13u
xml27p l2_h l2_q vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xml28n l2_e clkb l2_h vss sg13_lv_nmos w=0.15u l=0.13u
xml28p l2_e clk l2_h vdd sg13_lv_pmos w=0.15u l=0.13u

* tap 16 sample
xmt161n t16_d clkb tap16 vss sg13_lv_nmos w=0.3u l=0.13u
xmt161p t16_d clk tap16 vdd sg13_lv_pmos w=0.45u l=0.13u
xmt162n t16_m t16_d t16_x vss sg13_lv_nmos w=0.6u l=0.13u
xmt162r t16_x reset_b vss vss sg13_lv_nmos w=0.6u l=0.13u
xmt162p t16_m t16_d vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmt162q t16_m reset_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmt163n t16_f t16_m vss vss sg13_lv_nmos w=0.15u l=0.13u
xmt163p t16_f t16_m vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xmt164n t16_d clk t16_f vss sg13_lv_nmos w=0.15u l=0.13u
xmt164p t16_d clkb t16_f vdd sg13_lv_pmos w=0.15u l=0.13u
xmt165n t16_e clk t16_m vss sg13_lv_nmos w=0.3u l=0.13u
xmt165p t16_e clkb t16_m vdd sg13_lv_pmos w=0.45u l=0.13u
xmt166n t16_q t16_e vss vss sg13_lv_nmos w=0.3u l=0.13u
xmt166r t16_q reset vss vss sg13_lv_nmos w=0.3u l=0.13u
xmt166p t16_y reset vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmt166q t16_q t16_e t16_y vdd sg13_lv_pmos w=0.6u l=0.13u
xmt167n t16_h t16_q vss vss sg13_lv_nmos w=0.15u l=0.13u
xmt167p t16_h t16_q vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xmt168n t16_e clkb t16_h vss sg13_lv_nmos w=0.15u l=0.13u
xmt168p t16_e clk t16_h vdd sg13_lv_pmos w=0.15u l=0.13u

* short sample
xms11n s1_d clkb short_tap vss sg13_lv_nmos w=0.3u l=0.13u
xms11p s1_d clk short_tap vdd sg13_lv_pmos w=0.45u l=0.13u
xms12n s1_m s1_d s1_x vss sg13_lv_nmos w=0.6u l=0.13u
xms12r s1_x reset_b vss vss sg13_lv_nmos w=0.6u l=0.13u
xms12p s1_m s1_d vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xms12q s1_m reset_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xms13n s1_f s1_m vss vss sg13_lv_nmos w=0.15u l=0.13u
xms13p s1_f s1_m vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xms14n s1_d clk s1_f vss sg13_lv_nmos w=0.15u l=0.13u
xms14p s1_d clkb s1_f vdd sg13_lv_pmos w=0.15u l=0.13u
xms15n s1_e clk s1_m vss sg13_lv_nmos w=0.3u l=0.13u
xms15p s1_e clkb s1_m vdd sg13_lv_pmos w=0.45u l=0.13u
xms16n s1_q s1_e vss vss sg13_lv_nmos w=0.3u l=0.13u
xms16r s1_q reset vss vss sg13_lv_nmos w=0.3u l=0.13u
xms16p s1_y reset vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xms16q s1_q s1_e s1_y vdd sg13_lv_pmos w=0.6u l=0.13u
xms17n s1_h s1_q vss vss sg13_lv_nmos w=0.15u l=0.13u
xms17p s1_h s1_q vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xms18n s1_e clkb s1_h vss sg13_lv_nmos w=0.15u l=0.13u
xms18p s1_e clk s1_h vdd sg13_lv_pmos w=0.15u l=0.13u

* short sample one S edge earlier
xms21n s2_d clkb s1_q vss sg13_lv_nmos w=0.3u l=0.13u
xms21p s2_d clk s1_q vdd sg13_lv_pmos w=0.45u l=0.13u
xms22n s2_m s2_d s2_x vss sg13_lv_nmos w=0.6u l=0.13u
xms22r s2_x reset_b vss vss sg13_lv_nmos w=0.6u l=0.13u
xms22p s2_m s2_d vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xms22q s2_m reset_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xms23n s2_f s2_m vss vss sg13_lv_nmos w=0.15u l=0.13u
xms23p s2_f s2_m vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xms24n s2_d clk s2_f vss sg13_lv_nmos w=0.15u l=0.13u
xms24p s2_d clkb s2_f vdd sg13_lv_pmos w=0.15u l=0.13u
xms25n s2_e clk s2_m vss sg13_lv_nmos w=0.3u l=0.13u
xms25p s2_e clkb s2_m vdd sg13_lv_pmos w=0.45u l=0.13u
xms26n s2_q s2_e vss vss sg13_lv_nmos w=0.3u l=0.13u
xms26r s2_q reset vss vss sg13_lv_nmos w=0.3u l=0.13u
xms26p s2_y reset vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xms26q s2_q s2_e s2_y vdd sg13_lv_pmos w=0.6u l=0.13u
xms27n s2_h s2_q vss vss sg13_lv_nmos w=0.15u l=0.13u
xms27p s2_h s2_q vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xms28n s2_e clkb s2_h vss sg13_lv_nmos w=0.15u l=0.13u
xms28p s2_e clk s2_h vdd sg13_lv_pmos w=0.15u l=0.13u

* start-up count
* The flags and the detector window wait for the third S edge after enable, so that the line has
* run a few periods on its bias before the loop acts.
* first S edge
xmn11n n1_d clkb vdd vss sg13_lv_nmos w=0.3u l=0.13u
xmn11p n1_d clk vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xmn12n n1_m n1_d n1_x vss sg13_lv_nmos w=0.6u l=0.13u
xmn12r n1_x reset_b vss vss sg13_lv_nmos w=0.6u l=0.13u
xmn12p n1_m n1_d vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmn12q n1_m reset_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmn13n n1_f n1_m vss vss sg13_lv_nmos w=0.15u l=0.13u
xmn13p n1_f n1_m vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xmn14n n1_d clk n1_f vss sg13_lv_nmos w=0.15u l=0.13u
xmn14p n1_d clkb n1_f vdd sg13_lv_pmos w=0.15u l=0.13u
xmn15n n1_e clk n1_m vss sg13_lv_nmos w=0.3u l=0.13u
xmn15p n1_e clkb n1_m vdd sg13_lv_pmos w=0.45u l=0.13u
xmn16n count1 n1_e vss vss sg13_lv_nmos w=0.3u l=0.13u
xmn16r count1 reset vss vss sg13_lv_nmos w=0.3u l=0.13u
xmn16p n1_y reset vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmn16q count1 n1_e n1_y vdd sg13_lv_pmos w=0.6u l=0.13u
xmn17n n1_h count1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xmn17p n1_h count1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xmn18n n1_e clkb n1_h vss sg13_lv_nmos w=0.15u l=0.13u
xmn18p n1_e clk n1_h vdd sg13_lv_pmos w=0.15u l=0.13u

* second S edge
xmn21n n2_d clkb count1 vss sg13_lv_nmos w=0.3u l=0.13u
xmn21p n2_d clk count1 vdd sg13_lv_pmos w=0.45u l=0.13u
xmn22n n2_m n2_d n2_x vss sg13_lv_nmos w=0.6u l=0.13u
xmn22r n2_x reset_b vss vss sg13_lv_nmos w=0.6u l=0.13u
xmn22p n2_m n2_d vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmn22q n2_m reset_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmn23n n2_f n2_m vss vss sg13_lv_nmos w=0.15u l=0.13u
xmn23p n2_f n2_m vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xmn24n n2_d clk n2_f vss sg13_lv_nmos w=0.15u l=0.13u
xmn24p n2_d clkb n2_f vdd sg13_lv_pmos w=0.15u l=0.13u
xmn25n n2_e clk n2_m vss sg13_lv_nmos w=0.3u l=0.13u
xmn25p n2_e clkb n2_m vdd sg13_lv_pmos w=0.45u l=0.13u
xmn26n count2 n2_e vss vss sg13_lv_nmos w=0.3u l=0.13u
xmn26r count2 reset vss vss sg13_lv_nmos w=0.3u l=0.13u
xmn26p n2_y reset vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmn26q count2 n2_e n2_y vdd sg13_lv_pmos w=0.6u l=0.13u
xmn27n n2_h count2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xmn27p n2_h count2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xmn28n n2_e clkb n2_h vss sg13_lv_nmos w=0.15u l=0.13u
xmn28p n2_e clk n2_h vdd sg13_lv_pmos w=0.15u l=0.13u

* third S edge
xmn31n n3_d clkb count2 vss sg13_lv_nmos w=0.3u l=0.13u
xmn31p n3_d clk count2 vdd sg13_lv_pmos w=0.45u l=0.13u
xmn32n n3_m n3_d n3_x vss sg13_lv_nmos w=0.6u l=0.13u
xmn32r n3_x reset_b vss vss sg13_lv_nmos w=0.6u l=0.13u
xmn32p n3_m n3_d vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmn32q n3_m reset_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmn33n n3_f n3_m vss vss sg13_lv_nmos w=0.15u l=0.13u
xmn33p n3_f n3_m vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xmn34n n3_d clk n3_f vss sg13_lv_nmos w=0.15u l=0.13u
xmn34p n3_d clkb n3_f vdd sg13_lv_pmos w=0.15u l=0.13u
xmn35n n3_e clk n3_m vss sg13_lv_nmos w=0.3u l=0.13u
xmn35p n3_e clkb n3_m vdd sg13_lv_pmos w=0.45u l=0.13u
xmn36n started n3_e vss vss sg13_lv_nmos w=0.3u l=0.13u
xmn36r started reset vss vss sg13_lv_nmos w=0.3u l=0.13u
xmn36p n3_y reset vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmn36q started n3_e n3_y vdd sg13_lv_pmos w=0.6u l=0.13u
xmn37n n3_h started vss vss sg13_lv_nmos w=0.15u l=0.13u
xmn37p n3_h started vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xmn38n n3_e clkb n3_h vss sg13_lv_nmos w=0.15u l=0.13u
xmn38p n3_e clk n3_h vdd sg13_lv_pmos w=0.15u l=0.13u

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
xmdl11n dl1_d rclk_b vdd vss sg13_lv_nmos w=0.3u l=0.13u
xmdl11p dl1_d rclk vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xmdl12n dl1_m dl1_d dl1_x vss sg13_lv_nmos w=0.6u l=0.13u
xmdl12r dl1_x dead_reset_b vss vss sg13_lv_nmos w=0.6u l=0.13u
xmdl12p dl1_m dl1_d vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmdl12q dl1_m dead_reset_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmdl13n dl1_f dl1_m vss vss sg13_lv_nmos w=0.15u l=0.13u
xmdl13p dl1_f dl1_m vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xmdl14n dl1_d rclk dl1_f vss sg13_lv_nmos w=0.15u l=0.13u
xmdl14p dl1_d rclk_b dl1_f vdd sg13_lv_pmos w=0.15u l=0.13u
xmdl15n dl1_e rclk dl1_m vss sg13_lv_nmos w=0.3u l=0.13u
xmdl15p dl1_e rclk_b dl1_m vdd sg13_lv_pmos w=0.45u l=0.13u
xmdl16n dead1 dl1_e vss vss sg13_lv_nmos w=0.3u l=0.13u
xmdl16r dead1 dead_reset vss vss sg13_lv_nmos w=0.3u l=0.13u
xmdl16p dl1_y dead_reset vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmdl16q dead1 dl1_e dl1_y vdd sg13_lv_pmos w=0.6u l=0.13u
xmdl17n dl1_h dead1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xmdl17p dl1_h dead1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xmdl18n dl1_e rclk_b dl1_h vss sg13_lv_nmos w=0.15u l=0.13u
xmdl18p dl1_e rclk dl1_h vdd sg13_lv_pmos w=0.15u l=0.13u

* dead line, two reference edges without S
xmdl21n dl2_d rclk_b dead1 vss sg13_lv_nmos w=0.3u l=0.13u
xmdl21p dl2_d rclk dead1 vdd sg13_lv_pmos w=0.45u l=0.13u
xmdl22n dl2_m dl2_d dl2_x vss sg13_lv_nmos w=0.6u l=0.13u
xmdl22r dl2_x dead_reset_b vss vss sg13_lv_nmos w=0.6u l=0.13u
xmdl22p dl2_m dl2_d vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmdl22q dl2_m dead_reset_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmdl23n dl2_f dl2_m vss vss sg13_lv_nmos w=0.15u l=0.13u
xmdl23p dl2_f dl2_m vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xmdl24n dl2_d rclk dl2_f vss sg13_lv_nmos w=0.15u l=0.13u
xmdl24p dl2_d rclk_b dl2_f vdd sg13_lv_pmos w=0.15u l=0.13u
xmdl25n dl2_e rclk dl2_m vss sg13_lv_nmos w=0.3u l=0.13u
xmdl25p dl2_e rclk_b dl2_m vdd sg13_lv_pmos w=0.45u l=0.13u
xmdl26n dead dl2_e vss vss sg13_lv_nmos w=0.3u l=0.13u
xmdl26r dead dead_reset vss vss sg13_lv_nmos w=0.3u l=0.13u
xmdl26p dl2_y dead_reset vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmdl26q dead dl2_e dl2_y vdd sg13_lv_pmos w=0.6u l=0.13u
xmdl27n dl2_h dead vss vss sg13_lv_nmos w=0.15u l=0.13u
xmdl27p dl2_h dead vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xmdl28n dl2_e rclk_b dl2_h vss sg13_lv_nmos w=0.15u l=0.13u
xmdl28p dl2_e rclk dl2_h vdd sg13_lv_pmos w=0.15u l=0.13u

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
* It also stays shut while the guard drives.
xmdqn dead1_b dead1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xmdqp dead1_b dead1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmar1n armed dead1_b ar1 vss sg13_lv_nmos w=0.6u l=0.13u     $ NAND2: a reference edge since S was high, or S high
xmar2n ar1 clkb vss vss sg13_lv_nmos w=0.6u l=0.13u
xmar1p armed dead1_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmar2p armed clkb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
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
