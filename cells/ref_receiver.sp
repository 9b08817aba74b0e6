* Reference receiver with duty latch
.subckt ref_receiver ref tap_p tap_n enable ref_p ref_n vdd vss

* reset tap inputs
* A small first stage keeps the reset cell's load close to its neighbours', and a twin on the
* other side balances it. Both are skewed, with 0.2 um NMOS for a lower threshold at ss_cold.
xmr1p rst_b tap_p vdd vdd sg13_lv_pmos w=0.15u l=0.13u    $ light load on the cell
xmr1n rst_b tap_p vss vss sg13_lv_nmos w=0.4u l=0.2u      $ falls early on a rising tap
xmr2p rst rst_b vdd vdd sg13_lv_pmos w=1.5u l=0.13u       $ fan-out of three, rises early
xmr2n rst rst_b vss vss sg13_lv_nmos w=0.3u l=0.13u
xmdp tap_dummy tap_n vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ twin of xmr1p
xmdn tap_dummy tap_n vss vss sg13_lv_nmos w=0.4u l=0.2u   $ twin of xmr1n
xwrst_b rst_b vss cparasitic c=0.5f
xwrst rst vss cparasitic c=1f

* enable inverter
xmep enable_b enable vdd vdd sg13_lv_pmos w=0.3u l=0.13u  $ minimum, static control
xmen enable_b enable vss vss sg13_lv_nmos w=0.15u l=0.13u

* set window delay
* long channel: its falling delay sets how long the set pulse lasts
xmwp refd_b ref vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xmwn refd_b ref vss vss sg13_lv_nmos w=0.15u l=1u

* latch state before the edge
* d1 falls slowly after the latch sets, so during a set pulse it still shows the state before
* the edge, and it rises again only while ref is low, so an edge that has cleared a stuck latch
* cannot set it again. Its delay comes from a long channel like the set pulse's, so the two
* track over corners.
xmhp1 d1_x ref_p vdd vdd sg13_lv_pmos w=0.3u l=0.13u      $ latch clear
xmhp2 d1 ref d1_x vdd sg13_lv_pmos w=0.3u l=0.13u         $ and ref low
xmhn d1 ref_p vss vss sg13_lv_nmos w=0.15u l=3u           $ three times xmwn, outlasts the set pulse

* set pulse, low from each rising ref edge until refd_b falls, if the latch was clear
xmsp1 set_b ref vdd vdd sg13_lv_pmos w=0.4u l=0.13u
xmsp2 set_b refd_b vdd vdd sg13_lv_pmos w=0.4u l=0.13u
xmsp3 set_b enable vdd vdd sg13_lv_pmos w=0.4u l=0.13u
xmsp4 set_b d1 vdd vdd sg13_lv_pmos w=0.4u l=0.13u
xmsn1 set_b ref sn1 vss sg13_lv_nmos w=1.2u l=0.13u       $ four in series, drive the wide set device
xmsn2 sn1 refd_b sn2 vss sg13_lv_nmos w=1.2u l=0.13u
xmsn3 sn2 enable sn3 vss sg13_lv_nmos w=1.2u l=0.13u
xmsn4 sn3 d1 vss vss sg13_lv_nmos w=1.2u l=0.13u

* stuck pulse, the same window whatever the latch holds
xmtp1 stuck_b ref vdd vdd sg13_lv_pmos w=0.3u l=0.13u     $ minimum, drives one inverter
xmtp2 stuck_b refd_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmtp3 stuck_b enable vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmtn1 stuck_b ref tn1 vss sg13_lv_nmos w=0.45u l=0.13u    $ three in series
xmtn2 tn1 refd_b tn2 vss sg13_lv_nmos w=0.45u l=0.13u
xmtn3 tn2 enable vss vss sg13_lv_nmos w=0.45u l=0.13u

* latch on the line input
* Set and reset drive ref_p directly against a weak keeper, so a reset reaches the line input
* two inverters after the reset cell, about 0.16 ns at ss_cold.
xmset ref_p set_b vdd vdd sg13_lv_pmos w=2u l=0.13u       $ overpowers the keeper NMOS
xmrs1 ref_p rst rs1 vss sg13_lv_nmos w=4u l=0.2u ng=2     $ on top, so only ref_p discharges when rst rises
xmrs2 rs1 primed vss vss sg13_lv_nmos w=8u l=0.2u ng=2    $ wide, already on, adds little to the stack
xmclr ref_p enable_b vss vss sg13_lv_nmos w=0.5u l=0.13u  $ clears the latch while enable is low
xmkp ref_p ref_n vdd vdd sg13_lv_pmos w=0.15u l=0.2u      $ keeper, weaker than every driver of ref_p
xmkn ref_p ref_n vss vss sg13_lv_nmos w=0.15u l=0.2u
xmnp ref_n ref_p vdd vdd sg13_lv_pmos w=1.6u l=0.13u      $ drives c-3 and c-2 with their wires, about 8 fF
xmnn ref_n ref_p vss vss sg13_lv_nmos w=0.8u l=0.13u

* reset priming
* The reset acts only on a rising reset tap that finds primed high. primed is set while the latch
* is set and the reset tap is low, and cleared while the latch is clear, so a reset tap that is
* still high from the previous pass cannot clear a new launch.
xmpp1 pu1 rst vdd vdd sg13_lv_pmos w=1u l=0.13u           $ reset tap low
xmpp2 primed ref_n pu1 vdd sg13_lv_pmos w=1u l=0.13u      $ and the latch set; charges the reset gate in about 0.1 ns
xmpn1 primed ref_n vss vss sg13_lv_nmos w=0.3u l=0.13u    $ cleared with the latch
xmpn2 primed enable_b vss vss sg13_lv_nmos w=0.3u l=0.13u
xmqp primed_b primed vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmqn primed_b primed vss vss sg13_lv_nmos w=0.15u l=0.13u
xmkp2 primed primed_b vdd vdd sg13_lv_pmos w=0.15u l=1u   $ weak keeper
xmkn2 primed primed_b vss vss sg13_lv_nmos w=0.15u l=1u   $ weak keeper

* stuck latch clear
* A latch left set with every tap high never sees a rising reset tap. A reference edge that finds
* it set since before the last low half of ref, with the reset tap high, clears it for the rest
* of the pulse, and the next edge sets it as usual.
xmtip stuck stuck_b vdd vdd sg13_lv_pmos w=1u l=0.13u     $ drives 3 um of gate
xmtin stuck stuck_b vss vss sg13_lv_nmos w=0.3u l=0.13u
xmdip d1_b d1 vdd vdd sg13_lv_pmos w=1u l=0.13u           $ drives 3 um of gate
xmdin d1_b d1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xmcs1 ref_p stuck cs1 vss sg13_lv_nmos w=3u l=0.2u ng=2   $ three in series clear ref_p within the pulse at ss_cold
xmcs2 cs1 d1_b cs2 vss sg13_lv_nmos w=3u l=0.2u ng=2
xmcs3 cs2 tap_dummy vss vss sg13_lv_nmos w=3u l=0.2u ng=2 $ the twin's output, off the reset path
.ends ref_receiver
