* delay lines of identical current-starved units

* one unit with its estimated wire load
.subckt line1 in out vbn vbk rearm_b vdd vss
x1 in out x vbn vbk rearm_b vdd vss delay_unit
cwire out vss 2f
.ends line1

.subckt line2 in out vbn vbk rearm_b vdd vss
x1 in mid vbn vbk rearm_b vdd vss line1
x2 mid out vbn vbk rearm_b vdd vss line1
.ends line2

.subckt line4 in out vbn vbk rearm_b vdd vss
x1 in mid vbn vbk rearm_b vdd vss line2
x2 mid out vbn vbk rearm_b vdd vss line2
.ends line4

.subckt line8 in out vbn vbk rearm_b vdd vss
x1 in mid vbn vbk rearm_b vdd vss line4
x2 mid out vbn vbk rearm_b vdd vss line4
.ends line8

.subckt line16 in out vbn vbk rearm_b vdd vss
x1 in mid vbn vbk rearm_b vdd vss line8
x2 mid out vbn vbk rearm_b vdd vss line8
.ends line16

* D0: ten pairs of the offset group make its 128 LSB
.subckt line10 in out vbn vbk rearm_b vdd vss
x1 in mid vbn vbk rearm_b vdd vss line8
x2 mid out vbn vbk rearm_b vdd vss line2
.ends line10
