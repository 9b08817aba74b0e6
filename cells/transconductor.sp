* Fine-current transconductor
.subckt transconductor ctrl_p ctrl_n ifine itc vdd vss

* tail mirror
* long channel keeps the saturation voltage near 0.1 V at the largest band current
xmd itc itc vss vss sg13_lv_nmos w=40u l=2u
xmt tail itc vss vss sg13_lv_nmos w=40u l=2u

* standing fine current
* A small fixed share of itc keeps the fine mirror biased at the slow rail, where the pair steers
* all of the tail away; the band mirror gives up the same amount.
xms ifine itc vss vss sg13_lv_nmos w=5u l=2u    $ itc/8

* split degeneration
* Each resistor carries only its own side's current, so the tail keeps its headroom at full steering.
xrp tail src_p vss rppd w=0.5u l=3.5u    $ about 1.8 kOhm: full steering near 0.4 V in the 400 MHz band
xrn tail src_n vss rppd w=0.5u l=3.5u

* input pair
* wide, and longer than minimum for a low threshold: the tail keeps 0.1 V at ss_cold at full steering
xm_p ifine ctrl_p src_p vss sg13_lv_nmos w=40u l=0.5u
xm_n vdd ctrl_n src_n vss sg13_lv_nmos w=40u l=0.5u
.ends transconductor
