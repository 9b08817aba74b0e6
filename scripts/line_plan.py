# Order and taps of the delay line, shared by the netlist generator and the layout script

FIRST, LAST = -3, 36          # 3 pre-cursor, 32 main and 5 post-cursor cells
END_DUMMIES = 2               # c37 and c38 load c35 and c36 as a real next cell would
START_DUMMIES = 6             # row ends and fold of the drawn array, inputs tied off
RESET_CELL = 4                # its output resets the duty latch in ref_receiver
AUX_TAPS = {-1: "s", 11: "g11", 16: "g16", 25: "g25", 27: "pre", 31: "e", 35: "post"}
