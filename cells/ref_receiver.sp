* Reference receiver with duty latch
.subckt ref_receiver ref tap_p tap_n enable ref_p ref_n vdd vss

* reset buffer
* A minimum first stage keeps the load on the reset cell close to its wire.
xmr1p_p rb_p tap_p vdd vdd sg13_lv_pmos w=0.3u l=0.13u    $ minimum, light load on the cell
xmr1n_p rb_p tap_p vss vss sg13_lv_nmos w=0.15u l=0.13u
xmr1p_n rb_n tap_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u    $ minimum, light load on the cell
xmr1n_n rb_n tap_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xmr2p_p rst_p rb_p vdd vdd sg13_lv_pmos w=1.2u l=0.13u    $ drives the route and the latch reset gate
xmr2n_p rst_p rb_p vss vss sg13_lv_nmos w=0.6u l=0.13u
xmr2p_n rst_n rb_n vdd vdd sg13_lv_pmos w=1.2u l=0.13u    $ drives the route and the latch reset gate
xmr2n_n rst_n rb_n vss vss sg13_lv_nmos w=0.6u l=0.13u
xwrst_p rst_p vss cparasitic c=5f
xwrst_n rst_n vss cparasitic c=5f

* set window delay
* long channel: its falling delay sets how long the set pulse lasts
xmdp refd_b ref vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xmdn refd_b ref vss vss sg13_lv_nmos w=0.15u l=1u

* set pulse, low from each rising ref edge until refd_b falls
xmsp1 set_b ref vdd vdd sg13_lv_pmos w=0.4u l=0.13u
xmsp2 set_b refd_b vdd vdd sg13_lv_pmos w=0.4u l=0.13u
xmsp3 set_b enable vdd vdd sg13_lv_pmos w=0.4u l=0.13u
xmsn1 set_b ref sn1 vss sg13_lv_nmos w=1u l=0.13u    $ three in series, drives the wide set device
xmsn2 sn1 refd_b sn2 vss sg13_lv_nmos w=1u l=0.13u
xmsn3 sn2 enable vss vss sg13_lv_nmos w=1u l=0.13u

* reset arming
* arm charges while rst is low and, once rst rises, decays through the resistor towards rst_n, so the
* reset stack conducts for about 200 ps after each rising rst edge
xmarm arm rst_p vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xrarm rst_n arm vss rhigh w=0.5u l=20u

* latch on the line input
* Set and reset pulses drive ref_p directly against a weak keeper, so a reset reaches the line
* input after one gate.
xmset ref_p set_b vdd vdd sg13_lv_pmos w=2u l=0.13u    $ overpowers the keeper NMOS
xmrs1 ref_p rst_p rs1 vss sg13_lv_nmos w=1.2u l=0.13u    $ two in series overpower the keeper PMOS; light load on rst_p
xmrs2 rs1 arm vss vss sg13_lv_nmos w=2u l=0.13u
xmkp ref_p ref_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u    $ keeper, weaker than every driver of ref_p
xmkn ref_p ref_n vss vss sg13_lv_nmos w=0.15u l=0.2u
xmnp ref_n ref_p vdd vdd sg13_lv_pmos w=1.6u l=0.13u    $ drives c-3 and c-2 with their wires, about 8 fF
xmnn ref_n ref_p vss vss sg13_lv_nmos w=0.8u l=0.13u

* enable clear
* pulls ref_n high against its driver while enable is low; the keeper then clears ref_p
xmclr ref_n enable vdd vdd sg13_lv_pmos w=2u l=0.13u

* stuck-state recovery
* A set pulse that finds the latch already set also arms the reset, so a latch left set with rst
* high clears. held falls slowly after ref_p rises, so a latch that the same pulse sets does not
* arm it, and rises quickly after a reset, ready for the next edge.
xmhp held ref_p vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmhn hn ref_p vss vss sg13_lv_nmos w=0.15u l=0.13u
xrheld held hn vss rhigh w=0.5u l=17u    $ with the capacitor, sets the slow fall
xcheld held vss cap_cmim w=1.2u l=1.2u
xmap1 ap1 held vdd vdd sg13_lv_pmos w=1u l=0.13u
xmap2 arm set_b ap1 vdd sg13_lv_pmos w=1u l=0.13u
.ends ref_receiver
