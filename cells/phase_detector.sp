* Current-steering phase detector
.subckt phase_detector s_p s_n e_p e_n pre_p pre_n post_p post_n enable sum_p sum_n ipd vdd vss

* NMOS bias
* A diode stack (replica cascode on a tail-type diode) sets the cascode gates, so the pair drains
* sit one tail VGS above vss at every corner and band. ipd drops 0.15 V across rppd for the dummy gate.
xmnd vbn vbn vss vss sg13_lv_nmos w=5u l=0.5u ng=5      $ 5 uA, 1 um fingers shared by every NMOS mirror
xrnd ipd vbn vss rppd w=0.5u l=58u                      $ 30k, dummy gate 0.15 V above vbn
xcnb vbn vss cap_cmim w=4u l=4u                         $ 25 fF; more would hold start-up back by tens of ns
xw1 ipd vss cparasitic c=2f
xmnrs vcn vbp vdd vdd sg13_lv_pmos w=2u l=0.5u ng=2     $ 2 uA into the NMOS cascode replica
xmnrc vcn vcn nrd vss sg13_lv_nmos w=1u l=0.5u          $ cascode replica at two thirds of their density
xmnrd nrd nrd vss vss sg13_lv_nmos w=1u l=0.5u          $ one tail finger at 2x density, drains clear of the dummy gate
xcnc vcn vss cap_cmim w=3u l=3u                         $ 14 fF, holds the cascode gates

* PMOS bias, fixed part
xmfix vdp vbn vss vss sg13_lv_nmos w=3u l=0.5u ng=3     $ 3 uA, runs about 25% high at its 0.6 V drain, and the PMOS window is wider
xrpd vbp vdp vss rppd w=0.5u l=58u                      $ 30k, dummy gate 0.15 V below vbp
xmpd vbp vbp vdd vdd sg13_lv_pmos w=5u l=0.5u ng=5      $ 5 uA, 1 um fingers shared by every PMOS mirror
xcpb vbp vdd cap_cmim w=4u l=4u                         $ 25 fF; more would hold start-up back by tens of ns
xmprs vcp vbn vss vss sg13_lv_nmos w=2u l=0.5u ng=2     $ 2 uA out of the PMOS cascode replica
xmprc vcp vcp prd vdd sg13_lv_pmos w=2u l=0.5u          $ cascode replica at two thirds of their density
xmprd prd prd vdd vdd sg13_lv_pmos w=1u l=0.5u          $ one tail finger at 2x density, drains clear of the dummy gate
xcpc vcp vdd cap_cmim w=3u l=3u                         $ 14 fF, holds the cascode gates

* common-mode trim of the PMOS current
* The reference side draws from the PMOS diode and the sense side, mirrored, feeds it, so a high
* summing-node common mode lowers Ip and the balanced trim adds nothing to the reference.
xrrt vdd vref vss rppd w=0.5u l=120u                    $ 60k, 10 uA divider; rppd, as rhigh's own capacitance is slow
xrrb vref vss vss rppd w=0.5u l=120u                    $ matched to xrrt
xcref vref vss cap_cmim w=3u l=3u                       $ 14 fF supply filter
xmcmt cmtail vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=4  $ 4 uA, trim range +-4 uA of 5 uA
xmcsp cms sum_p cmtail vss sg13_lv_nmos w=2u l=0.5u ng=2 $ half of the sense device, small summing-node load
xmcsn cms sum_n cmtail vss sg13_lv_nmos w=2u l=0.5u ng=2 $ matched to xmcsp
xmcr vdp vref cmtail vss sg13_lv_nmos w=4u l=0.5u ng=4  $ equals xmcsp plus xmcsn
xmcsd cms cms vdd vdd sg13_lv_pmos w=2u l=0.5u ng=2     $ 2 uA diode, pole far above the trim crossing
xmcso vdp cms vdd vdd sg13_lv_pmos w=2u l=0.5u ng=2     $ returns the sense current to the reference

* window logic
* A NAND3 and two inverters form the window; their delay only shifts the 4-step margins.
xmwp1 win_n pre_p vdd vdd sg13_lv_pmos w=1u l=0.13u     $ minimum, drives one inverter
xmwp2 win_n post_n vdd vdd sg13_lv_pmos w=1u l=0.13u    $ minimum, drives one inverter
xmwp3 win_n enable vdd vdd sg13_lv_pmos w=1u l=0.13u    $ minimum, drives one inverter
xmwn1 win_n pre_p wn1 vss sg13_lv_nmos w=1.5u l=0.13u   $ three in series, sized up by half
xmwn2 wn1 post_n wn2 vss sg13_lv_nmos w=1.5u l=0.13u    $ three in series, sized up by half
xmwn3 wn2 enable vss vss sg13_lv_nmos w=1.5u l=0.13u    $ three in series, sized up by half
xmwip win win_n vdd vdd sg13_lv_pmos w=4u l=0.13u       $ 50 ps edge into about 30 fF of switch gates
xmwin win win_n vss vss sg13_lv_nmos w=2u l=0.13u       $ 50 ps edge into about 30 fF of switch gates
xmwbp win_b win vdd vdd sg13_lv_pmos w=4u l=0.13u       $ 50 ps edge into about 30 fF of switch gates
xmwbn win_b win vss vss sg13_lv_nmos w=2u l=0.13u       $ 50 ps edge into about 30 fF of switch gates
xmdpr vss pre_n vss vss sg13_lv_nmos w=1.5u l=0.13u     $ dummy gate, equal load on pre_p and pre_n
xmdpo vss post_p vss vss sg13_lv_nmos w=1.5u l=0.13u    $ dummy gate, equal load on post_p and post_n

* NMOS tail, dummy halves and steering pair
* While S and E are both low the dummy halves feed the tail equally through both drains, so low
* and high S = E states both split In evenly and no drain or tail node ever floats.
xmnt ncom vbn vss vss sg13_lv_nmos w=25u l=0.5u ng=25   $ In = 25 uA, five times the reference
xmndms nds ipd ncom vss sg13_lv_nmos w=12u l=0.5u ng=12 $ about tail density, ncom 0.15 V above vss
xmndme nde ipd ncom vss sg13_lv_nmos w=12u l=0.5u ng=12 $ matched to xmndms
xmns nds s_p ncom vss sg13_lv_nmos w=2u l=0.13u         $ switch, fast edge, few fF on the tap
xmne nde e_p ncom vss sg13_lv_nmos w=2u l=0.13u         $ matched to xmns

* NMOS window steering and cascodes
* Outside the window both pair drains go to the dump cascode, which holds them at their working
* level and keeps the S and E falling edges away from the summing nodes.
xmnws nms win nds vss sg13_lv_nmos w=2u l=0.13u         $ about 10 mV at 25 uA
xmnwe nme win nde vss sg13_lv_nmos w=2u l=0.13u         $ matched to xmnws
xmnds ndump win_b nds vss sg13_lv_nmos w=2u l=0.13u     $ ties both drains to the dump while closed
xmnde ndump win_b nde vss sg13_lv_nmos w=2u l=0.13u     $ matched to xmnds
xmncs sum_p vcn nms vss sg13_lv_nmos w=4u l=0.5u       $ long for output resistance, isolates sum_p
xmnce sum_n vcn nme vss sg13_lv_nmos w=4u l=0.5u       $ matched to xmncs
xmncd vdd vcn ndump vss sg13_lv_nmos w=8u l=0.5u ng=2   $ two cascodes wide for the whole tail

* PMOS tail, dummy halves and steering pair
* Drains cross to the other summing node, so both pairs conduct together and cancel in common mode.
xmpt pcom vbp vdd vdd sg13_lv_pmos w=25u l=0.5u ng=25   $ Ip = 25 uA, five times the reference
xmpdms pds vdp pcom vdd sg13_lv_pmos w=12u l=0.5u ng=12 $ about tail density, pcom 0.15 V below vdd
xmpdme pde vdp pcom vdd sg13_lv_pmos w=12u l=0.5u ng=12 $ matched to xmpdms
xmps pds s_n pcom vdd sg13_lv_pmos w=4u l=0.13u         $ switch, fast edge, few fF on the tap
xmpe pde e_n pcom vdd sg13_lv_pmos w=4u l=0.13u         $ matched to xmps

* PMOS window steering and cascodes
xmpws pms win_b pds vdd sg13_lv_pmos w=4u l=0.13u       $ about 15 mV at 25 uA
xmpwe pme win_b pde vdd sg13_lv_pmos w=4u l=0.13u       $ matched to xmpws
xmpds pdump win pds vdd sg13_lv_pmos w=4u l=0.13u       $ ties both drains to the dump while closed
xmpde pdump win pde vdd sg13_lv_pmos w=4u l=0.13u       $ matched to xmpds
xmpcs sum_n vcp pms vdd sg13_lv_pmos w=8u l=0.5u       $ long for output resistance, isolates sum_n
xmpce sum_p vcp pme vdd sg13_lv_pmos w=8u l=0.5u       $ matched to xmpcs
xmpcd vss vcp pdump vdd sg13_lv_pmos w=16u l=0.5u ng=2  $ two cascodes wide for the whole tail
.ends phase_detector
