* Differential charge integrator
.subckt integrator sum_p sum_n ctrl_p ctrl_n enable iota vdd vss

* bias diode with cascode offset
* 20k of rppd lifts the cascode gate 0.2 V above vbn, the drain room of the bottom sources.
xmbias vbn vbn vss vss sg13_lv_nmos w=10u l=1u ng=4     $ 10 uA, 2.5/1 um fingers shared by every NMOS mirror and cascode
xrbn iota vbn vss rppd w=0.5u l=39u                     $ 20k, 0.2 V cascode room at 10 uA
xw1 iota vss cparasitic c=2f

* PMOS bias and cascode offset
xmpsink vbpc vbn vss vss sg13_lv_nmos w=10u l=1u ng=4 $ copies iota into the PMOS diode
xrbp vbp vbpc vss rppd w=0.5u l=29u                     $ 15k, 0.15 V room for the top sources
xmpbias vbp vbp vdd vdd sg13_lv_pmos w=10u l=1u ng=4    $ 10 uA, 2.5/1 um fingers, long for output resistance

* input pair and tail
xmtail tail vbn vss vss sg13_lv_nmos w=20u l=1u ng=8  $ 20 uA, low drain room under the 0.54 V input
xminp fold_p sum_p tail vss sg13_lv_nmos w=8u l=0.5u ng=2 $ weak inversion, gm about 0.2 mS, small gate load
xminn fold_n sum_n tail vss sg13_lv_nmos w=8u l=0.5u ng=2 $ matched to xminp

* top sources, fixed part
xmtopp fold_p vbp vdd vdd sg13_lv_pmos w=10u l=1u ng=4 $ 10 uA of the 20 uA fold current
xmtopn fold_n vbp vdd vdd sg13_lv_pmos w=10u l=1u ng=4 $ matched to xmtopp

* top sources, common-mode controlled part
xmcmp fold_p cmr vdd vdd sg13_lv_pmos w=10u l=1u ng=4 $ 10 uA, half the fold current
xmcmn fold_n cmr vdd vdd sg13_lv_pmos w=10u l=1u ng=4 $ matched to xmcmp

* output cascodes
xmpcp ctrl_p vbpc fold_p vdd sg13_lv_pmos w=10u l=0.25u ng=2 $ short channel, fold pole well above the loop crossing
xmpcn ctrl_n vbpc fold_n vdd sg13_lv_pmos w=10u l=0.25u ng=2 $ matched to xmpcp
xmncp ctrl_p iota bot_p vss sg13_lv_nmos w=10u l=1u ng=4 $ same density as xmbias, VGS tracks vbn
xmncn ctrl_n iota bot_n vss sg13_lv_nmos w=10u l=1u ng=4 $ matched to xmncp
xmbotp bot_p vbn vss vss sg13_lv_nmos w=10u l=1u ng=4 $ 10 uA output branch
xmbotn bot_n vbn vss vss sg13_lv_nmos w=10u l=1u ng=4 $ matched to xmbotp

* mid-supply reference
xrrt vdd vref vss rhigh w=0.5u l=101u                   $ 300k, 2 uA divider
xrrb vref vss vss rhigh w=0.5u l=101u                   $ matched to xrrt
xcref vref vss cap_cmim w=6u l=6u                       $ 55 fF supply filter

* common-mode error amplifier
* Two degenerated pairs compare each output with vref and add their reference-side currents,
* so the sensing loads the outputs with gates only; at full swing the two saturate alike.
xmcap vdd ctrl_p cta vss sg13_lv_nmos w=5u l=1u          $ weak inversion, gate load only
xmcar cmr vref ctb vss sg13_lv_nmos w=5u l=1u            $ matched to xmcap
xmcnp vdd ctrl_n ctc vss sg13_lv_nmos w=5u l=1u          $ matched to xmcap
xmcnr cmr vref ctd vss sg13_lv_nmos w=5u l=1u            $ matched to xmcap
xrda cta ctb vss rppd w=0.5u l=29u                      $ 15k, both pairs saturate alike past 0.2 V of swing
xrdb ctc ctd vss rppd w=0.5u l=29u                      $ matched to xrda
xmta cta vbn vss vss sg13_lv_nmos w=5u l=1u ng=2         $ 5 uA split tail
xmtb ctb vbn vss vss sg13_lv_nmos w=5u l=1u ng=2         $ 5 uA split tail
xmtc ctc vbn vss vss sg13_lv_nmos w=5u l=1u ng=2         $ 5 uA split tail
xmtd ctd vbn vss vss sg13_lv_nmos w=5u l=1u ng=2         $ 5 uA split tail
xmcmd cmr cmr vdd vdd sg13_lv_pmos w=10u l=1u ng=4       $ 10 uA nominal, same fingers as xmcmp

* integrating capacitors
xw2 sum_p vss cparasitic c=2f
xw3 sum_n vss cparasitic c=2f
xcintp ctrl_p sum_p cap_cmim w=18u l=18u                $ 0.5 pF, sets the loop gain
xcintn ctrl_n sum_n cap_cmim w=18u l=18u                $ matched to xcintp

* reset switches
xminv enable_b enable vss vss sg13_lv_nmos w=0.5u l=0.13u   $ minimum inverter, static control
xmipv enable_b enable vdd vdd sg13_lv_pmos w=1u l=0.13u     $ minimum inverter, static control
xmsnp ctrl_p enable_b sum_p vss sg13_lv_nmos w=1u l=0.13u   $ small, adds only a few fF across Cint
xmspp ctrl_p enable sum_p vdd sg13_lv_pmos w=1u l=0.13u     $ small, adds only a few fF across Cint
xmsnn ctrl_n enable_b sum_n vss sg13_lv_nmos w=1u l=0.13u   $ matched to xmsnp
xmspn ctrl_n enable sum_n vdd sg13_lv_pmos w=1u l=0.13u     $ matched to xmspp
.ends integrator
