* Differential charge integrator
.subckt integrator sum_p sum_n ctrl_p ctrl_n enable iota vdd vss

* bias diode with cascode offset
* 20k of rppd lifts the cascode gate 0.2 V above vbn, the drain room of the bottom sources.
* The mirrors use 0.5 um channels to keep the gate load on the 10 uA bias lines small.
xmbias vbn vbn vss vss sg13_lv_nmos w=5u l=0.5u ng=2     $ 10 uA, 2.5/0.5 um fingers shared by every NMOS mirror and cascode
xrbn iota vbn vss rppd w=0.5u l=39u                     $ 20k, 0.2 V cascode room at 10 uA
xw1 iota vss cparasitic c=2f

* PMOS bias and cascode offset
xmpsink vbpc vbn vss vss sg13_lv_nmos w=5u l=0.5u ng=2  $ copies iota into the PMOS diode
xrbp vbp vbpc vss rppd w=0.5u l=39u                     $ 20k, 0.2 V room for the top sources
xmpbias vbp vbp vdd vdd sg13_lv_pmos w=5u l=0.5u ng=2   $ 10 uA, 2.5/0.5 um fingers shared by every PMOS source

* input pair, split tails and degeneration
* The tails carry 30 uA each so the OTA can sink or source most of the 31 uA that the detector and
* guard steer; the resistor between the sources sets gm to about 0.34 mS, so steady slewing
* currents hold the summing nodes within about 60 mV.
xmtailp tail_p vbn vss vss sg13_lv_nmos w=15u l=0.5u ng=6 $ 30 uA, low drain room under the 0.54 V input
xmtailn tail_n vbn vss vss sg13_lv_nmos w=15u l=0.5u ng=6 $ matched to xmtailp
xrdeg tail_p tail_n vss rppd w=0.5u l=3u               $ 1.5k, sets gm and a 0.1 V linear range
xminp fold_p sum_p tail_p vss sg13_lv_nmos w=24u l=0.5u ng=8 $ near weak inversion, leaves the tail about 0.1 V at ss_cold
xminn fold_n sum_n tail_n vss sg13_lv_nmos w=24u l=0.5u ng=8 $ matched to xminp

* top sources, fixed part
xmtopp fold_p vbp vdd vdd sg13_lv_pmos w=14u l=0.5u ng=7 $ 28 uA; the CMFB part carries the corner spread of the fold mirrors
xmtopn fold_n vbp vdd vdd sg13_lv_pmos w=14u l=0.5u ng=7 $ matched to xmtopp

* top sources, common-mode controlled part
xmcmp fold_p cmr vdd vdd sg13_lv_pmos w=15u l=0.5u ng=6 $ 30 uA, three times xmcmd; more costs CMFB margin at ff_hot
xmcmn fold_n cmr vdd vdd sg13_lv_pmos w=15u l=0.5u ng=6 $ matched to xmcmp

* output cascodes and reset cut-off
* In reset the series switches float both output branches, so the reset divider alone sets the
* control level while the OTA bias is still coming up.
xmsfp fold_p enable_b fcas_p vdd sg13_lv_pmos w=8u l=0.13u   $ about 10 mV at 30 uA
xmsfn fold_n enable_b fcas_n vdd sg13_lv_pmos w=8u l=0.13u   $ matched to xmsfp
xmpcp ctrl_p vbpc fcas_p vdd sg13_lv_pmos w=12u l=0.25u ng=2 $ short channel, fold pole well above the loop crossing
xmpcn ctrl_n vbpc fcas_n vdd sg13_lv_pmos w=12u l=0.25u ng=2 $ matched to xmpcp
xmncp ctrl_p iota ncas_p vss sg13_lv_nmos w=15u l=0.5u ng=6 $ same density as xmbias, VGS tracks vbn
xmncn ctrl_n iota ncas_n vss sg13_lv_nmos w=15u l=0.5u ng=6 $ matched to xmncp
xmsbp ncas_p enable bot_p vss sg13_lv_nmos w=4u l=0.13u     $ about 10 mV at 30 uA
xmsbn ncas_n enable bot_n vss sg13_lv_nmos w=4u l=0.13u     $ matched to xmsbp
xmbotp bot_p vbn vss vss sg13_lv_nmos w=15u l=0.5u ng=6 $ 30 uA output branch
xmbotn bot_n vbn vss vss sg13_lv_nmos w=15u l=0.5u ng=6 $ matched to xmbotp

* mid-supply reference
xrrt vdd vref vss rppd w=0.5u l=120u                    $ 60k, 10 uA divider; rppd, as rhigh's own capacitance is slow
xrrb vref vss vss rppd w=0.5u l=120u                    $ matched to xrrt
xcref vref vss cap_cmim w=3u l=3u                       $ 14 fF supply filter

* reset divider
* Only in reset; it holds both controls and summing nodes, about 0.7 pF with the transconductor
* gates, at mid-supply within a few ns of the supply ramp.
xmrsp rtop enable vdd vdd sg13_lv_pmos w=8u l=0.13u     $ 0.2k, small beside 6k
xrrst rtop vref vss rppd w=0.5u l=12u                   $ 6k, 3k source with xrrsb
xrrsb vref rbot vss rppd w=0.5u l=12u                   $ matched to xrrst
xmrsn rbot enable_b vss vss sg13_lv_nmos w=4u l=0.13u   $ matched on-resistance to xmrsp

* common-mode error amplifier
* Two degenerated pairs compare each output with vref and add their reference-side currents,
* so the sensing loads the outputs with gates only; at full swing the two saturate alike.
xmcap vdd ctrl_p cta vss sg13_lv_nmos w=5u l=1u          $ weak inversion, gate load only
xmcar cmr vref ctb vss sg13_lv_nmos w=5u l=1u            $ matched to xmcap
xmcnp vdd ctrl_n ctc vss sg13_lv_nmos w=5u l=1u          $ matched to xmcap
xmcnr cmr vref ctd vss sg13_lv_nmos w=5u l=1u            $ matched to xmcap
xrda cta ctb vss rppd w=0.5u l=29u                      $ 15k, both pairs saturate alike past 0.2 V of swing
xrdb ctc ctd vss rppd w=0.5u l=29u                      $ matched to xrda
xmta cta vbn vss vss sg13_lv_nmos w=2.5u l=0.5u          $ 5 uA split tail
xmtb ctb vbn vss vss sg13_lv_nmos w=2.5u l=0.5u          $ 5 uA split tail
xmtc ctc vbn vss vss sg13_lv_nmos w=2.5u l=0.5u          $ 5 uA split tail
xmtd ctd vbn vss vss sg13_lv_nmos w=2.5u l=0.5u          $ 5 uA split tail
xmcmd cmr cmr vdd vdd sg13_lv_pmos w=5u l=0.5u ng=2      $ 10 uA nominal, same fingers as xmcmp

* integrating capacitors
xw2 sum_p vss cparasitic c=2f
xw3 sum_n vss cparasitic c=2f
xcintp ctrl_p sum_p cap_cmim w=18u l=18u                $ 0.5 pF, sets the loop gain
xcintn ctrl_n sum_n cap_cmim w=18u l=18u                $ matched to xcintp

* reset switches
xminv enable_b enable vss vss sg13_lv_nmos w=0.5u l=0.13u   $ minimum inverter, static control
xmipv enable_b enable vdd vdd sg13_lv_pmos w=1u l=0.13u     $ minimum inverter, static control
* Both halves are barely on at mid-supply at ss_cold, so they are wide enough to settle about
* 0.3 pF of control load within a few ns there.
xmsnp ctrl_p enable_b sum_p vss sg13_lv_nmos w=4u l=0.13u   $ 0.54 V of gate drive at ss_cold, a few fF across Cint
xmspp ctrl_p enable sum_p vdd sg13_lv_pmos w=4u l=0.13u     $ 0.54 V of gate drive at ss_cold, a few fF across Cint
xmsnn ctrl_n enable_b sum_n vss sg13_lv_nmos w=4u l=0.13u   $ matched to xmsnp
xmspn ctrl_n enable sum_n vdd sg13_lv_pmos w=4u l=0.13u     $ matched to xmspp

* hold the summing nodes at vref
xmrnp sum_p enable_b vref vss sg13_lv_nmos w=4u l=0.13u     $ as xmsnp; off, it sees only the OTA input error
xmrpp sum_p enable vref vdd sg13_lv_pmos w=4u l=0.13u       $ as xmspp; off, it sees only the OTA input error
xmrnn sum_n enable_b vref vss sg13_lv_nmos w=4u l=0.13u     $ matched to xmrnp
xmrpn sum_n enable vref vdd sg13_lv_pmos w=4u l=0.13u       $ matched to xmrpp
.ends integrator
