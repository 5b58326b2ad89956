* delay lines of identical current-starved units

* one unit with its estimated wire load
.subckt line1 in out vbn vbp rearm rearm_b vdd vss
x1 in out vbn vbp rearm rearm_b vdd vss delay_unit
cwire out vss 2f
.ends line1

.subckt line2 in out vbn vbp rearm rearm_b vdd vss
x1 in mid vbn vbp rearm rearm_b vdd vss line1
x2 mid out vbn vbp rearm rearm_b vdd vss line1
.ends line2

.subckt line4 in out vbn vbp rearm rearm_b vdd vss
x1 in mid vbn vbp rearm rearm_b vdd vss line2
x2 mid out vbn vbp rearm rearm_b vdd vss line2
.ends line4

.subckt line8 in out vbn vbp rearm rearm_b vdd vss
x1 in mid vbn vbp rearm rearm_b vdd vss line4
x2 mid out vbn vbp rearm rearm_b vdd vss line4
.ends line8

.subckt line16 in out vbn vbp rearm rearm_b vdd vss
x1 in mid vbn vbp rearm rearm_b vdd vss line8
x2 mid out vbn vbp rearm rearm_b vdd vss line8
.ends line16
