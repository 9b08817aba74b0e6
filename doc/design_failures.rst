Design failures
===============

Each entry is a failure met while building the circuit, with its cause and
the fix that went in.

Band mirrors off by a factor of two
-----------------------------------

The first bias_gen scaled its outputs by device width (for example a single
24 um PMOS for the 1.5 times band current into the transconductor). At tt the
transconductor tail got 32 uA where 58 uA was intended, and the sunk band
current was 30% high. The wide single-finger devices and the band segments
of other widths did not track the 4 um diode, and each segment had a switch
in its drain stack that the diode lacked. The mirrors now use unit devices
(2/1 um PMOS, 0.5/2 um NMOS) multiplied by a count, and the reference diode
has the same series switch as the segments. The ratios then held within 2%
across tt, ss_cold and ff_hot in a DC run of bias_gen alone; the absolute
currents still move by about 10% across corners (see the README).
