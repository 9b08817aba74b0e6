* Current-steering phase detector
.subckt phase_detector s_p s_n e_p e_n pre_p pre_n post_p post_n window sum_p sum_n vbn vdd vss

* bias current, a copy of the starve current
* The pair currents follow the line's own current, so the loop gain (In + Ip) KDL / Cint, with KDL
* close to T gm / I, holds in every band and corner. In + Ip is a third of the vbn diode current.
* The NMOS side and the bias devices take their copy through pb; the PMOS tail has a diode of its
* own, pp, which alone takes the common-mode trim, so the trim moves Ip and not In.
xmbc pb vbn vss vss sg13_lv_nmos w=1u l=0.3u            $ one finger of the vbn diode, a third of its current
xmpd pb pb vdd vdd sg13_lv_pmos w=4u l=0.5u ng=4        $ 1 um fingers shared by every PMOS mirror
xcpb pb vdd cap_cmim w=3u l=3u                          $ 14 fF, holds the PMOS gates
xmnf nb pb vdd vdd sg13_lv_pmos w=4u l=0.5u ng=4        $ the same current into the NMOS diode
xmbp pp vbn vss vss sg13_lv_nmos w=1u l=0.3u            $ matched to xmbc, feeds the PMOS tail's diode
xmppd pp pp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=4       $ matched to xmpd
xcpp pp vdd cap_cmim w=3u l=3u                          $ 14 fF, holds the PMOS tail gate
xmnd nb nb vss vss sg13_lv_nmos w=4u l=0.5u ng=4        $ 1 um fingers shared by every NMOS mirror
xcnb nb vss cap_cmim w=3u l=3u                          $ 14 fF, holds the NMOS gates

* dummy gate offsets
* A short-channel NMOS diode sits 0.15 to 0.2 V above a long one at the same current in every
* corner, and a long, narrow PMOS diode about 0.2 V below, so the offsets hold at any band current
* where resistors carrying the band-scaled current would not.
xmnof ndg pb vdd vdd sg13_lv_pmos w=1u l=0.5u           $ one finger
xmnoo ndg ndg vss vss sg13_lv_nmos w=0.3u l=0.13u       $ narrow and short, about 0.2 V above nb
xmpof pdg nb vss vss sg13_lv_nmos w=1u l=0.5u           $ one finger
xmpoo pdg pdg vdd vdd sg13_lv_pmos w=0.5u l=1u          $ narrow and long, about 0.2 V below pb

* NMOS cascode bias
* A replica cascode on a tail-type diode sets the cascode gates, so the pair drains sit one tail
* VGS above vss at every corner and band.
xmnrs vcn pb vdd vdd sg13_lv_pmos w=1u l=0.5u           $ one finger into the NMOS cascode replica
xmnrc vcn vcn nrd vss sg13_lv_nmos w=1u l=0.5u          $ cascode replica, half the cascodes' full density
xmnrd nrd nrd vss vss sg13_lv_nmos w=0.5u l=0.5u        $ tail finger at 2x density, drains clear of the dummy gate
xcnc vcn vss cap_cmim w=3u l=3u                         $ 14 fF, holds the cascode gates

* PMOS cascode bias
xmprs vcp nb vss vss sg13_lv_nmos w=1u l=0.5u           $ one finger out of the PMOS cascode replica
xmprc vcp vcp prd vdd sg13_lv_pmos w=2u l=0.5u          $ cascode replica, half the cascodes' full density
xmprd prd prd vdd vdd sg13_lv_pmos w=0.5u l=0.5u        $ tail finger at 2x density, drains clear of the dummy gate
xcpc vcp vdd cap_cmim w=3u l=3u                         $ 14 fF, holds the cascode gates

* common-mode trim of the PMOS current
* The reference side draws from the PMOS tail's diode and the sense side, mirrored, feeds it, so
* a high summing-node common mode lowers Ip and the balanced trim adds nothing to the diode.
xrrt vdd vref vss rppd w=0.5u l=120u                    $ 60k, 10 uA divider; rppd, as rhigh's own capacitance is slow
xrrb vref vss vss rppd w=0.5u l=120u                    $ matched to xrrt
xcref vref vss cap_cmim w=3u l=3u                       $ 14 fF supply filter
xmcmt cmtail nb vss vss sg13_lv_nmos w=3u l=0.5u ng=3   $ trim range of three quarters of the diode current
xmcsp cms sum_p cmtail vss sg13_lv_nmos w=2u l=0.5u ng=2 $ half of the sense device, small summing-node load
xmcsn cms sum_n cmtail vss sg13_lv_nmos w=2u l=0.5u ng=2 $ matched to xmcsp
xmcr pp vref cmtail vss sg13_lv_nmos w=4u l=0.5u ng=4   $ equals xmcsp plus xmcsn
xmcsd cms cms vdd vdd sg13_lv_pmos w=2u l=0.5u ng=2     $ diode, pole far above the trim crossing
xmcso pp cms vdd vdd sg13_lv_pmos w=2u l=0.5u ng=2      $ returns the sense current to the reference

* window logic
* A NAND3 and two inverters form the window; their delay only shifts the 4-step margins. The
* guard's window input arms it from a reference edge until the S edge it launched has fallen.
xmwp1 win_n pre_p vdd vdd sg13_lv_pmos w=1u l=0.13u     $ minimum, drives one inverter
xmwp2 win_n post_n vdd vdd sg13_lv_pmos w=1u l=0.13u    $ minimum, drives one inverter
xmwp3 win_n window vdd vdd sg13_lv_pmos w=1u l=0.13u    $ minimum, drives one inverter
xmwn1 win_n pre_p wn1 vss sg13_lv_nmos w=1.5u l=0.13u   $ three in series, sized up by half
xmwn2 wn1 post_n wn2 vss sg13_lv_nmos w=1.5u l=0.13u    $ three in series, sized up by half
xmwn3 wn2 window vss vss sg13_lv_nmos w=1.5u l=0.13u    $ three in series, sized up by half
xmwip win win_n vdd vdd sg13_lv_pmos w=1u l=0.13u       $ about 5 fF of switch gates
xmwin win win_n vss vss sg13_lv_nmos w=0.5u l=0.13u       $ half the PMOS, as in every inverter here
xmwbp win_b win vdd vdd sg13_lv_pmos w=1u l=0.13u       $ about 5 fF of switch gates
xmwbn win_b win vss vss sg13_lv_nmos w=0.5u l=0.13u       $ half the PMOS
xmdpr vss pre_n vss vss sg13_lv_nmos w=1.5u l=0.13u     $ dummy gate, equal load on pre_p and pre_n
xmdpo vss post_p vss vss sg13_lv_nmos w=1.5u l=0.13u    $ dummy gate, equal load on post_p and post_n

* NMOS tail, dummy halves and steering pair
* While S and E are both low the dummy halves feed the tail equally through both drains, so low
* and high S = E states both split In evenly and no drain or tail node ever floats. The switching
* devices are small: at the lowest band current the tail must recharge their nodes within a
* fraction of the window, or the window's charge stays inside the detector.
xmnt ncom nb vss vss sg13_lv_nmos w=2u l=0.5u ng=2      $ In, half the diode current, a sixth of vbn's
xmndms nds ndg ncom vss sg13_lv_nmos w=0.5u l=0.5u      $ twice the tail density, ncom about 0.15 V above vss
xmndme nde ndg ncom vss sg13_lv_nmos w=0.5u l=0.5u      $ matched to xmndms
xmns nds s_p ncom vss sg13_lv_nmos w=0.3u l=0.13u       $ switch, light load on the tap
xmne nde e_p ncom vss sg13_lv_nmos w=0.3u l=0.13u       $ matched to xmns

* NMOS window steering and cascodes
* Outside the window both pair drains go to the dump cascode, which holds them at their working
* level and keeps the S and E falling edges away from the summing nodes.
xmnws nms win nds vss sg13_lv_nmos w=0.3u l=0.13u       $ about 20 mV at 15 uA
xmnwe nme win nde vss sg13_lv_nmos w=0.3u l=0.13u       $ matched to xmnws
xmnds ndump win_b nds vss sg13_lv_nmos w=0.3u l=0.13u   $ ties both drains to the dump while closed
xmnde ndump win_b nde vss sg13_lv_nmos w=0.3u l=0.13u   $ matched to xmnds
xmncs sum_p vcn nms vss sg13_lv_nmos w=0.5u l=0.5u      $ long for output resistance, isolates sum_p
xmnce sum_n vcn nme vss sg13_lv_nmos w=0.5u l=0.5u      $ matched to xmncs
xmncd vdd vcn ndump vss sg13_lv_nmos w=1u l=0.5u        $ two cascodes wide for the whole tail

* PMOS tail, dummy halves and steering pair
* Drains cross to the other summing node, so both pairs conduct together and cancel in common mode.
xmpt pcom pp vdd vdd sg13_lv_pmos w=2u l=0.5u ng=2      $ Ip, equal to In
xmpdms pds pdg pcom vdd sg13_lv_pmos w=0.5u l=0.5u      $ twice the tail density, pcom about 0.2 V below vdd
xmpdme pde pdg pcom vdd sg13_lv_pmos w=0.5u l=0.5u      $ matched to xmpdms
xmps pds s_n pcom vdd sg13_lv_pmos w=0.6u l=0.13u       $ switch, light load on the tap
xmpe pde e_n pcom vdd sg13_lv_pmos w=0.6u l=0.13u       $ matched to xmps

* PMOS window steering and cascodes
xmpws pms win_b pds vdd sg13_lv_pmos w=0.6u l=0.13u     $ about 30 mV at 15 uA
xmpwe pme win_b pde vdd sg13_lv_pmos w=0.6u l=0.13u     $ matched to xmpws
xmpds pdump win pds vdd sg13_lv_pmos w=0.6u l=0.13u     $ ties both drains to the dump while closed
xmpde pdump win pde vdd sg13_lv_pmos w=0.6u l=0.13u     $ matched to xmpds
xmpcs sum_n vcp pms vdd sg13_lv_pmos w=1u l=0.5u        $ long for output resistance, isolates sum_n
xmpce sum_p vcp pme vdd sg13_lv_pmos w=1u l=0.5u        $ matched to xmpcs
xmpcd vss vcp pdump vdd sg13_lv_pmos w=2u l=0.5u        $ two cascodes wide for the whole tail
.ends phase_detector
