* stage_char: one swap stage, residual and latency against the input difference
.include $ROOT/spice/swap_stage.sp
.param tedge=0.2n trise=40p

vsup vdd 0 {vdd}

* output inverter of a delay unit, after a kit inverter
.subckt unit_driver in out vdd vss
x1 mid in vdd vss sg13g2_inv_1
xmp out mid vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn out mid vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends

* switch gate of the next unit and its wire
.subckt unit_load in vdd vss
xms vdd in vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
c1 in vss 2f
.ends

.subckt case early late lead lag vdd vss supply
xearly early a vdd vss unit_driver
xlate late b vdd vss unit_driver
xdut a b ga gb lead lag supply vss swap_stage
xlead lead vdd vss unit_load
xlag lag vdd vss unit_load
.ends

v0 p0 0 pwl(0 0 {tedge} 0 {tedge+trise} {vdd})
v1 p1 0 pwl(0 0 {tedge+1p} 0 {tedge+1p+trise} {vdd})
v5 p5 0 pwl(0 0 {tedge+5p} 0 {tedge+5p+trise} {vdd})
v10 p10 0 pwl(0 0 {tedge+10p} 0 {tedge+10p+trise} {vdd})
v50 p50 0 pwl(0 0 {tedge+50p} 0 {tedge+50p+trise} {vdd})

* a leads, then b leads
xa1 p0 p1 la1 ga1 vdd 0 vdd case
xa5 p0 p5 la5 ga5 vdd 0 vdd case
xa10 p0 p10 la10 ga10 vdd 0 vdd case
xa50 p0 p50 la50 ga50 vdd 0 vdd case
xb1 p1 p0 lb1 gb1 vdd 0 vdd case
xb5 p5 p0 lb5 gb5 vdd 0 vdd case
xb10 p10 p0 lb10 gb10 vdd 0 vdd case
xb50 p50 p0 lb50 gb50 vdd 0 vdd case

* reference edge, a unit output inverter into a unit input
xref p0 ref vdd 0 unit_driver
xrefload ref vdd 0 unit_load

.control
set num_threads=1
save v(vdd) v(ref) v(la1) v(ga1) v(la5) v(ga5) v(la10) v(ga10) v(la50) v(ga50) v(lb1) v(gb1) v(lb5) v(gb5) v(lb10) v(gb10) v(lb50) v(gb50)
+ v(xa1.a) v(xa1.b) v(xa5.a) v(xa5.b) v(xa10.a) v(xa10.b) v(xa50.a) v(xa50.b)
+ v(xb1.a) v(xb1.b) v(xb5.a) v(xb5.b) v(xb10.a) v(xb10.b) v(xb50.a) v(xb50.b)
+ v(xa50.xdut.ah) v(xa50.xdut.bh) v(xb50.xdut.ah) v(xb50.xdut.bh)
tran 2p 1.3n
let half = 0.5 * v(vdd)[0]
let low = 0.2 * v(vdd)[0]
let high = 0.8 * v(vdd)[0]
let ps = 1e12

* input and output differences; the order of the case names the leading input
meas tran in_a1 trig v(xa1.a) val=$&half rise=1 targ v(xa1.b) val=$&half rise=1
meas tran out_a1 trig v(la1) val=$&half rise=1 targ v(ga1) val=$&half rise=1
meas tran in_b1 trig v(xb1.b) val=$&half rise=1 targ v(xb1.a) val=$&half rise=1
meas tran out_b1 trig v(lb1) val=$&half rise=1 targ v(gb1) val=$&half rise=1
meas tran late_a1 trig v(xa1.b) val=$&half rise=1 targ v(ga1) val=$&half rise=1
meas tran late_b1 trig v(xb1.a) val=$&half rise=1 targ v(gb1) val=$&half rise=1
let lost_a1 = (in_a1 - out_a1) * ps
let lost_b1 = (in_b1 - out_b1) * ps
let latency_a1 = late_a1 * ps
let latency_b1 = late_b1 * ps
echo "lost_a_1ps_ps = $&lost_a1"
echo "lost_b_1ps_ps = $&lost_b1"
echo "latency_a_1ps_ps = $&latency_a1"
echo "latency_b_1ps_ps = $&latency_b1"

meas tran in_a5 trig v(xa5.a) val=$&half rise=1 targ v(xa5.b) val=$&half rise=1
meas tran out_a5 trig v(la5) val=$&half rise=1 targ v(ga5) val=$&half rise=1
meas tran in_b5 trig v(xb5.b) val=$&half rise=1 targ v(xb5.a) val=$&half rise=1
meas tran out_b5 trig v(lb5) val=$&half rise=1 targ v(gb5) val=$&half rise=1
meas tran late_a5 trig v(xa5.b) val=$&half rise=1 targ v(ga5) val=$&half rise=1
meas tran late_b5 trig v(xb5.a) val=$&half rise=1 targ v(gb5) val=$&half rise=1
let lost_a5 = (in_a5 - out_a5) * ps
let lost_b5 = (in_b5 - out_b5) * ps
let latency_a5 = late_a5 * ps
let latency_b5 = late_b5 * ps
echo "lost_a_5ps_ps = $&lost_a5"
echo "lost_b_5ps_ps = $&lost_b5"
echo "latency_a_5ps_ps = $&latency_a5"
echo "latency_b_5ps_ps = $&latency_b5"

meas tran in_a10 trig v(xa10.a) val=$&half rise=1 targ v(xa10.b) val=$&half rise=1
meas tran out_a10 trig v(la10) val=$&half rise=1 targ v(ga10) val=$&half rise=1
meas tran in_b10 trig v(xb10.b) val=$&half rise=1 targ v(xb10.a) val=$&half rise=1
meas tran out_b10 trig v(lb10) val=$&half rise=1 targ v(gb10) val=$&half rise=1
meas tran late_a10 trig v(xa10.b) val=$&half rise=1 targ v(ga10) val=$&half rise=1
meas tran late_b10 trig v(xb10.a) val=$&half rise=1 targ v(gb10) val=$&half rise=1
let lost_a10 = (in_a10 - out_a10) * ps
let lost_b10 = (in_b10 - out_b10) * ps
let latency_a10 = late_a10 * ps
let latency_b10 = late_b10 * ps
echo "lost_a_10ps_ps = $&lost_a10"
echo "lost_b_10ps_ps = $&lost_b10"
echo "latency_a_10ps_ps = $&latency_a10"
echo "latency_b_10ps_ps = $&latency_b10"

meas tran in_a50 trig v(xa50.a) val=$&half rise=1 targ v(xa50.b) val=$&half rise=1
meas tran out_a50 trig v(la50) val=$&half rise=1 targ v(ga50) val=$&half rise=1
meas tran in_b50 trig v(xb50.b) val=$&half rise=1 targ v(xb50.a) val=$&half rise=1
meas tran out_b50 trig v(lb50) val=$&half rise=1 targ v(gb50) val=$&half rise=1
meas tran late_a50 trig v(xa50.b) val=$&half rise=1 targ v(ga50) val=$&half rise=1
meas tran late_b50 trig v(xb50.a) val=$&half rise=1 targ v(gb50) val=$&half rise=1
let lost_a50 = (in_a50 - out_a50) * ps
let lost_b50 = (in_b50 - out_b50) * ps
let latency_a50 = late_a50 * ps
let latency_b50 = late_b50 * ps
echo "lost_a_50ps_ps = $&lost_a50"
echo "lost_b_50ps_ps = $&lost_b50"
echo "latency_a_50ps_ps = $&latency_a50"
echo "latency_b_50ps_ps = $&latency_b50"

* multiplexer alone, 50 ps apart: lead path minus lag path
meas tran mux_lead_a trig v(xa50.xdut.ah) val=$&half rise=1 targ v(la50) val=$&half rise=1
meas tran mux_lag_a trig v(xa50.xdut.bh) val=$&half rise=1 targ v(ga50) val=$&half rise=1
meas tran mux_lead_b trig v(xb50.xdut.bh) val=$&half rise=1 targ v(lb50) val=$&half rise=1
meas tran mux_lag_b trig v(xb50.xdut.ah) val=$&half rise=1 targ v(gb50) val=$&half rise=1
meas tran hold_a trig v(xa50.a) val=$&half rise=1 targ v(xa50.xdut.ah) val=$&half rise=1
let mux_a = (mux_lead_a - mux_lag_a) * ps
let mux_b = (mux_lead_b - mux_lag_b) * ps
let mux_delay = mux_lead_a * ps
let hold = hold_a * ps
echo "mux_lead_minus_lag_a_ps = $&mux_a"
echo "mux_lead_minus_lag_b_ps = $&mux_b"
echo "mux_delay_ps = $&mux_delay"
echo "hold_ps = $&hold"

* output edges against the reference
meas tran rise_lead trig v(la50) val=$&low rise=1 targ v(la50) val=$&high rise=1
meas tran rise_lag trig v(ga50) val=$&low rise=1 targ v(ga50) val=$&high rise=1
meas tran rise_ref trig v(ref) val=$&low rise=1 targ v(ref) val=$&high rise=1
let lead_rise = rise_lead * ps
let lag_rise = rise_lag * ps
let ref_rise = rise_ref * ps
echo "rise_lead_ps = $&lead_rise"
echo "rise_lag_ps = $&lag_rise"
echo "rise_unit_ps = $&ref_rise"
.endc
.end
