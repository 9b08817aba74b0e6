* Edge-triggered pulse combiner

.subckt edge_combiner start_p start_n end_p end_n enable pulse_p pulse_n vdd vss

* Invert enable
* 0.3/0.6: static, drives the two window gates
xenn enb enable vss vss sg13_lv_nmos w=0.3u l=0.13u
xenp enb enable vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* Open a set window of two to three gate delays on the rising edge of start
* NOR 0.6/1.2, then inverters sized for the 15u and 11u window devices.
* Enable low parks the chain with both window devices off.
xsw1n sw1 start_p vss vss sg13_lv_nmos w=0.6u l=0.13u
xsw1m sw1 enb vss vss sg13_lv_nmos w=0.6u l=0.13u
xsw1p xsw1 enb vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xsw1q sw1 start_p xsw1 vdd sg13_lv_pmos w=1.2u l=0.13u
xsw2n sw2 sw1 vss vss sg13_lv_nmos w=1.5u l=0.13u
xsw2p sw2 sw1 vdd vdd sg13_lv_pmos w=2.7u l=0.13u
xsw3n sw3 sw2 vss vss sg13_lv_nmos w=1u l=0.13u
xsw3p sw3 sw2 vdd vdd sg13_lv_pmos w=1.8u l=0.13u

* Set the start state
* 11u NMOS and 15u PMOS series pairs pull qbs low and qs high together in about
* 40 ps at ss_cold, the edge rate the output gates need for a one-step pulse.
* Clock devices sit next to the state nodes: the window devices below them are
* fully on before the edge.
xssn1 qbs start_p xssn vss sg13_lv_nmos w=11u l=0.13u ng=2
xssn2 xssn sw3 vss vss sg13_lv_nmos w=11u l=0.13u ng=2
xssp1 qs start_n xssp vdd sg13_lv_pmos w=15u l=0.13u ng=4
xssp2 xssp sw2 vdd vdd sg13_lv_pmos w=15u l=0.13u ng=4
* 0.3/0.5 latch, but 1u NMOS on qs: a clear of qbs must pull the heavy qs
* node down within a few hundred ps, and the set pair still wins easily
xsln qbs qs vss vss sg13_lv_nmos w=0.3u l=0.13u
xslp qbs qs vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xsmn qs qbs vss vss sg13_lv_nmos w=1u l=0.13u
xsmp qs qbs vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* Open the end set window
* same sizes as the start side throughout, so both edges see one path
xew1n ew1 end_p vss vss sg13_lv_nmos w=0.6u l=0.13u
xew1m ew1 enb vss vss sg13_lv_nmos w=0.6u l=0.13u
xew1p xew1 enb vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xew1q ew1 end_p xew1 vdd sg13_lv_pmos w=1.2u l=0.13u
xew2n ew2 ew1 vss vss sg13_lv_nmos w=1.5u l=0.13u
xew2p ew2 ew1 vdd vdd sg13_lv_pmos w=2.7u l=0.13u
xew3n ew3 ew2 vss vss sg13_lv_nmos w=1u l=0.13u
xew3p ew3 ew2 vdd vdd sg13_lv_pmos w=1.8u l=0.13u

* Set the end state
xesn1 qbe end_p xesn vss sg13_lv_nmos w=11u l=0.13u ng=2
xesn2 xesn ew3 vss vss sg13_lv_nmos w=11u l=0.13u ng=2
xesp1 qe end_n xesp vdd sg13_lv_pmos w=15u l=0.13u ng=4
xesp2 xesp ew2 vdd vdd sg13_lv_pmos w=15u l=0.13u ng=4
xeln qbe qe vss vss sg13_lv_nmos w=0.3u l=0.13u
xelp qbe qe vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xemn qe qbe vss vss sg13_lv_nmos w=1u l=0.13u
xemp qe qbe vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* Clear the start state while the end state is set
* NOR 0.6/1.2 and inverter 0.6/1.0 hold the clear one and two gates behind qe,
* so it cannot speed up the falling output edge it follows.
xran1 rbs qe vss vss sg13_lv_nmos w=0.6u l=0.13u
xran2 rbs enb vss vss sg13_lv_nmos w=0.6u l=0.13u
xrap1 xra enb vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xrap2 rbs qe xra vdd sg13_lv_pmos w=1.2u l=0.13u
xrsn rs rbs vss vss sg13_lv_nmos w=0.6u l=0.13u
xrsp rs rbs vdd vdd sg13_lv_pmos w=1u l=0.13u
* 3u pull-up on qbs outruns the 0.3u latch NMOS; 2u pull-down on qs drops it
* before the end state can clear, so the output gates never see both high
xscp qbs rbs vdd vdd sg13_lv_pmos w=3u l=0.13u
xscn qs rs vss vss sg13_lv_nmos w=2u l=0.13u

* Clear the end state once the start state is clear
* NAND 0.6/0.6 into the 3u clear device
xrbn1 rbe qe xrb vss sg13_lv_nmos w=0.6u l=0.13u
xrbn2 xrb qbs vss vss sg13_lv_nmos w=0.6u l=0.13u
xrbp1 rbe qe vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xrbp2 rbe qbs vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xecp qbe rbe vdd vdd sg13_lv_pmos w=3u l=0.13u

* Clear the end state while disabled
* 1u; the latch then drops qe. The start state clears through its NOR.
xedp qbe enable vdd vdd sg13_lv_pmos w=1u l=0.13u

* Drive outputs: start and not end
* NOR 4.5u NMOS and 20u series PMOS for pulse_p, NAND 8u series NMOS and 7u
* PMOS for pulse_n: full swing into 20 fF within one 78 ps step at ss_cold.
* The switching input of each series pair sits next to the output, so the
* inner node is already charged when the pulse starts. The falling edge then
* lags by about 15 ps, the same for every width; the mirrored split order
* removes the lag but loses the one-step pulse at ss_cold.
xgon1 pulse_p qbs vss vss sg13_lv_nmos w=4.5u l=0.13u ng=2
xgon2 pulse_p qe vss vss sg13_lv_nmos w=4.5u l=0.13u ng=2
xgop1 xgo qe vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4
xgop2 pulse_p qbs xgo vdd sg13_lv_pmos w=20u l=0.13u ng=4
xgan1 pulse_n qs xga vss sg13_lv_nmos w=8u l=0.13u ng=2
xgan2 xga qbe vss vss sg13_lv_nmos w=8u l=0.13u ng=2
xgap1 pulse_n qs vdd vdd sg13_lv_pmos w=7u l=0.13u ng=2
xgap2 pulse_n qbe vdd vdd sg13_lv_pmos w=7u l=0.13u ng=2

* Local wiring
xwqs qs vss cparasitic c=0.5f
xwqbs qbs vss cparasitic c=0.5f
xwqe qe vss cparasitic c=0.5f
xwqbe qbe vss cparasitic c=0.5f

.ends edge_combiner
