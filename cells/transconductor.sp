* Fine-current transconductor
.subckt transconductor ctrl_p ctrl_n ifine itc vdd vss

* steering reference from the supply
* The reference current follows vdd less one threshold, so the steering voltage of the input pair
* tracks the integrator's output swing at every corner, and the resistor ratio cancels their spread.
xrref vdd ref_top vss rppd w=0.5u l=68u    $ about 37k, 20 uA at tt
xmref ref_top ref_top vss vss sg13_lv_nmos w=32u l=1u ng=16
xmtaila taila ref_top vss vss sg13_lv_nmos w=32u l=1u ng=16    $ wide, so it keeps 0.07 V of room at ss_cold and full steering

* input pair with split degeneration
* Each resistor carries only its own side's current. At two thirds of the reference resistor,
* full steering lies just outside the control swing.
xra taila srca_p vss rppd w=0.5u l=46u
xrb taila srca_n vss rppd w=0.5u l=46u
xmina_p da_p ctrl_p srca_p vss sg13_lv_nmos w=40u l=1u ng=8    $ long for a low threshold, since the low input sits at 0.3 V at ss_cold
xmina_n da_n ctrl_n srca_n vss sg13_lv_nmos w=40u l=1u ng=8

* steering fraction loads and their copies
xmla_p da_p da_p vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2
xmla_n da_n da_n vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2
xmca_p gb_p da_p vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2
xmca_n gb_n da_n vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2

* translinear diodes on a common lift
* The diodes and the output pair run near weak inversion, so the output pair splits itc in the
* same ratio as the input pair splits the reference, whatever the band.
xmdb_p gb_p gb_p lift vss sg13_lv_nmos w=8u l=0.5u ng=4
xmdb_n gb_n gb_n lift vss sg13_lv_nmos w=8u l=0.5u ng=4
xmlift lift lift vss vss sg13_lv_nmos w=16u l=2u ng=8    $ puts the output tail at the itc diode's own drain voltage

* output pair on the band-scaled tail
xmd itc itc vss vss sg13_lv_nmos w=80u l=2u ng=40
xmt tailb itc vss vss sg13_lv_nmos w=80u l=2u ng=40
xms ifine itc vss vss sg13_lv_nmos w=4u l=2u ng=2    $ itc/20 so the output pair's drain stays defined at the slow rail
xmb_p ifine gb_p tailb vss sg13_lv_nmos w=80u l=0.5u ng=16
xmb_n dump gb_n tailb vss sg13_lv_nmos w=80u l=0.5u ng=16
xmdump dump dump vdd vdd sg13_lv_pmos w=40u l=0.5u ng=10    $ same as the fine diode, so both drains match
.ends transconductor
