* Range guard for far-from-lock recovery
.subckt range_guard s_p s_n e_p e_n g11_p g11_n g19_p g19_n enable sum_p sum_n iguard vdd vss

* reset from enable
xmrn rst enable vss vss sg13_lv_nmos w=0.5u l=0.13u      $ minimum, static control
xmrp rst enable vdd vdd sg13_lv_pmos w=1u l=0.13u        $ minimum, static control

* long flag flip-flop
* Master is open while S is low and the slave while S is high, so the flag takes g11 at the rising
* edge of S. Both latches clear through their NOR gates while enable is low.
xml1n d11 s_n g11_p vss sg13_lv_nmos w=0.5u l=0.13u      $ minimum transmission gate
xml1p d11 s_p g11_p vdd sg13_lv_pmos w=1u l=0.13u        $ minimum transmission gate
xml2n m11 d11 vss vss  sg13_lv_nmos w=0.5u l=0.13u       $ NOR2 of data and reset
xml2r m11 rst vss vss sg13_lv_nmos w=0.5u l=0.13u        $ NOR2 of data and reset
xml2p x11b d11 vdd vdd sg13_lv_pmos w=2u l=0.13u         $ two in series, sized up twice
xml2q m11 rst x11b vdd sg13_lv_pmos w=2u l=0.13u         $ two in series, sized up twice
xml3n f11 m11 vss vss sg13_lv_nmos w=0.5u l=0.13u        $ master keeper
xml3p f11 m11 vdd vdd sg13_lv_pmos w=0.5u l=0.13u        $ weak master keeper
xml4n d11 s_p f11 vss sg13_lv_nmos w=0.5u l=0.13u        $ keeper gate, closed while S is high
xml4p d11 s_n f11 vdd sg13_lv_pmos w=1u l=0.13u          $ keeper gate, closed while S is high
xml5n e11 s_p m11 vss sg13_lv_nmos w=0.5u l=0.13u        $ slave transmission gate
xml5p e11 s_n m11 vdd sg13_lv_pmos w=1u l=0.13u          $ slave transmission gate
xml6n long e11 vss vss  sg13_lv_nmos w=0.5u l=0.13u      $ NOR2 of slave and reset
xml6r long rst vss vss sg13_lv_nmos w=0.5u l=0.13u       $ NOR2 of slave and reset
xml6p x11c e11 vdd vdd sg13_lv_pmos w=2u l=0.13u         $ two in series, sized up twice
xml6q long rst x11c vdd sg13_lv_pmos w=2u l=0.13u        $ two in series, sized up twice
xml7n h11 long vss vss sg13_lv_nmos w=0.5u l=0.13u       $ slave keeper
xml7p h11 long vdd vdd sg13_lv_pmos w=0.5u l=0.13u       $ weak slave keeper
xml8n e11 s_n h11 vss sg13_lv_nmos w=0.5u l=0.13u        $ keeper gate, closed while S is low
xml8p e11 s_p h11 vdd sg13_lv_pmos w=1u l=0.13u          $ keeper gate, closed while S is low

* short flag flip-flop
* It samples g19_n, so a set flag means g19 was low and reset leaves no flag.
xms1n d19 s_n g19_n vss sg13_lv_nmos w=0.5u l=0.13u      $ minimum transmission gate
xms1p d19 s_p g19_n vdd sg13_lv_pmos w=1u l=0.13u        $ minimum transmission gate
xms2n m19 d19 vss vss sg13_lv_nmos w=0.5u l=0.13u        $ NOR2 of data and reset
xms2r m19 rst vss vss sg13_lv_nmos w=0.5u l=0.13u        $ NOR2 of data and reset
xms2p x19b d19 vdd vdd sg13_lv_pmos w=2u l=0.13u         $ two in series, sized up twice
xms2q m19 rst x19b vdd sg13_lv_pmos w=2u l=0.13u         $ two in series, sized up twice
xms3n f19 m19 vss vss sg13_lv_nmos w=0.5u l=0.13u        $ master keeper
xms3p f19 m19 vdd vdd sg13_lv_pmos w=0.5u l=0.13u        $ weak master keeper
xms4n d19 s_p f19 vss sg13_lv_nmos w=0.5u l=0.13u        $ keeper gate, closed while S is high
xms4p d19 s_n f19 vdd sg13_lv_pmos w=1u l=0.13u          $ keeper gate, closed while S is high
xms5n e19 s_p m19 vss sg13_lv_nmos w=0.5u l=0.13u        $ slave transmission gate
xms5p e19 s_n m19 vdd sg13_lv_pmos w=1u l=0.13u          $ slave transmission gate
xms6n slow e19 vss vss sg13_lv_nmos w=0.5u l=0.13u       $ NOR2 of slave and reset
xms6r slow rst vss vss sg13_lv_nmos w=0.5u l=0.13u       $ NOR2 of slave and reset
xms6p x19c e19 vdd vdd sg13_lv_pmos w=2u l=0.13u         $ two in series, sized up twice
xms6q slow rst x19c vdd sg13_lv_pmos w=2u l=0.13u        $ two in series, sized up twice
xms7n h19 slow vss vss sg13_lv_nmos w=0.5u l=0.13u       $ slave keeper
xms7p h19 slow vdd vdd sg13_lv_pmos w=0.5u l=0.13u       $ weak slave keeper
xms8n e19 s_n h19 vss sg13_lv_nmos w=0.5u l=0.13u        $ keeper gate, closed while S is low
xms8p e19 s_p h19 vdd sg13_lv_pmos w=1u l=0.13u          $ keeper gate, closed while S is low

* flag priority
* Long wins: the short drive needs the short flag and no long flag.
xmlbn long_b long vss vss sg13_lv_nmos w=0.5u l=0.13u    $ drives two switch gates and a NAND
xmlbp long_b long vdd vdd sg13_lv_pmos w=1u l=0.13u      $ drives two switch gates and a NAND
xmsan short_b slow xsa vss sg13_lv_nmos w=1u l=0.13u     $ NAND2, two in series
xmsbn xsa long_b vss vss sg13_lv_nmos w=1u l=0.13u       $ NAND2, two in series
xmsap short_b slow vdd vdd sg13_lv_pmos w=1u l=0.13u     $ NAND2 pull-up
xmsbp short_b long_b vdd vdd sg13_lv_pmos w=1u l=0.13u   $ NAND2 pull-up
xmssn short short_b vss vss sg13_lv_nmos w=0.5u l=0.13u  $ drives two switch gates
xmssp short short_b vdd vdd sg13_lv_pmos w=1u l=0.13u    $ drives two switch gates

* guard current mirrors
xmgd iguard iguard vss vss sg13_lv_nmos w=5u l=0.5u ng=5   $ 5 uA into 1 um fingers
xw1 iguard vss cparasitic c=2f
xmgp gp iguard vss vss sg13_lv_nmos w=2u l=0.5u ng=2       $ 2 uA into the PMOS diode, saves bias power
xmgpd gp gp vdd vdd sg13_lv_pmos w=2u l=0.5u ng=2          $ 2 uA into 1 um fingers
xmnl nl iguard vss vss sg13_lv_nmos w=5u l=0.5u ng=5       $ about 6 uA sink for the long drive
xmns ns iguard vss vss sg13_lv_nmos w=5u l=0.5u ng=5       $ about 6 uA sink for the short drive
xmpl pl gp vdd vdd sg13_lv_pmos w=5u l=0.5u ng=5           $ about 6 uA source for the long drive
xmps ps gp vdd vdd sg13_lv_pmos w=5u l=0.5u ng=5           $ about 6 uA source for the short drive

* steering switches
* Long channels keep the off leakage of the open switches far below the detector error.
xmswl sum_p long nl vss sg13_lv_nmos w=1u l=0.5u           $ long: out of sum_p
xmswlp sum_n long_b pl vdd sg13_lv_pmos w=2u l=0.5u        $ long: into sum_n
xmsws sum_n short ns vss sg13_lv_nmos w=1u l=0.5u          $ short: out of sum_n
xmswsp sum_p short_b ps vdd sg13_lv_pmos w=2u l=0.5u       $ short: into sum_p

* dummy clock gates on E
* The two flip-flops hang eight gates on each side of S. Without their twin on E, the slower S
* edge moved the detector's balance point by about 20 ps.
xmdep0n vss e_p vss vss sg13_lv_nmos w=0.5u l=0.13u      $ as xml1n
xmdep0p vdd e_p vdd vdd sg13_lv_pmos w=1u l=0.13u        $ as xml1p
xmdep1n vss e_p vss vss sg13_lv_nmos w=0.5u l=0.13u
xmdep1p vdd e_p vdd vdd sg13_lv_pmos w=1u l=0.13u
xmdep2n vss e_p vss vss sg13_lv_nmos w=0.5u l=0.13u
xmdep2p vdd e_p vdd vdd sg13_lv_pmos w=1u l=0.13u
xmdep3n vss e_p vss vss sg13_lv_nmos w=0.5u l=0.13u
xmdep3p vdd e_p vdd vdd sg13_lv_pmos w=1u l=0.13u
xmden0n vss e_n vss vss sg13_lv_nmos w=0.5u l=0.13u
xmden0p vdd e_n vdd vdd sg13_lv_pmos w=1u l=0.13u
xmden1n vss e_n vss vss sg13_lv_nmos w=0.5u l=0.13u
xmden1p vdd e_n vdd vdd sg13_lv_pmos w=1u l=0.13u
xmden2n vss e_n vss vss sg13_lv_nmos w=0.5u l=0.13u
xmden2p vdd e_n vdd vdd sg13_lv_pmos w=1u l=0.13u
xmden3n vss e_n vss vss sg13_lv_nmos w=0.5u l=0.13u
xmden3p vdd e_n vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends range_guard
