arbiter characterisation
.param tedge=0.3n trise=40p trearm=1.5n skew=0 cases=1

vsup vdd 0 {vdd}

* output inverter of a delay unit, after a kit inverter
.subckt driver in out vdd vss
x1 mid in vdd vss sg13g2_inv_1
xmp out mid vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn out mid vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends

* each request also drives its hold chain, and each grant one swap_mux and its wire
.subckt case early late ga gb vdd vss supply
xearly early a vdd vss driver
xlate late b vdd vss driver
xholda ha a vdd vss sg13g2_inv_1
xholdb hb b vdd vss sg13g2_inv_1
xdut a b ga gb supply vss arbiter
xmux vss vss ga gb lead lag vdd vss swap_mux
c1 ga vss 5f
c2 gb vss 5f
.ends

* requests, the early one at tedge
* cases=0 holds all but the searched pair low, which keeps the search runs short
vref ref 0 pwl(0 0 {tedge} 0 {tedge+trise} {vdd*cases} {trearm} {vdd*cases} {trearm+trise} 0)
va5 a5 0 pwl(0 0 {tedge+5p} 0 {tedge+5p+trise} {vdd*cases} {trearm} {vdd*cases} {trearm+trise} 0)
va10 a10 0 pwl(0 0 {tedge+10p} 0 {tedge+10p+trise} {vdd*cases} {trearm} {vdd*cases} {trearm+trise} 0)
va1 a1 0 pwl(0 0 {tedge+1p} 0 {tedge+1p+trise} {vdd*cases} {trearm} {vdd*cases} {trearm+trise} 0)
vskew skewed 0 pwl(0 0 {tedge+skew} 0 {tedge+skew+trise} {vdd} {trearm} {vdd} {trearm+trise} 0)
vfirst first 0 pwl(0 0 {tedge} 0 {tedge+trise} {vdd} {trearm} {vdd} {trearm+trise} 0)

* a leads, then b leads, by 10, 5 and 1 ps
vpower vdd vdd_a10 0
xa10 ref a10 ga_a10 gb_a10 vdd 0 vdd_a10 case
xa5 ref a5 ga_a5 gb_a5 vdd 0 vdd case
xa1 ref a1 ga_a1 gb_a1 vdd 0 vdd case
xb5 a5 ref ga_b5 gb_b5 vdd 0 vdd case
xb10 a10 ref ga_b10 gb_b10 vdd 0 vdd case
xb1 a1 ref ga_b1 gb_b1 vdd 0 vdd case

* a arrives skew after b
xoffset skewed first ga_offset gb_offset vdd 0 vdd case

.control
set num_threads=1
tran 2p 2.6n
let half = 0.5 * v(vdd)[0]
let low = 0.1 * v(vdd)[0]
let high = 0.9 * v(vdd)[0]

* later request to grant
meas tran resolution_a10 trig v(xa10.b) val=$&half rise=1 targ v(ga_a10) val=$&half rise=1
meas tran resolution_a5 trig v(xa5.b) val=$&half rise=1 targ v(ga_a5) val=$&half rise=1
meas tran resolution_a1 trig v(xa1.b) val=$&half rise=1 targ v(ga_a1) val=$&half rise=1
meas tran resolution_b10 trig v(xb10.a) val=$&half rise=1 targ v(gb_b10) val=$&half rise=1
meas tran resolution_b5 trig v(xb5.a) val=$&half rise=1 targ v(gb_b5) val=$&half rise=1
meas tran resolution_b1 trig v(xb1.a) val=$&half rise=1 targ v(gb_b1) val=$&half rise=1
meas tran request_slew trig v(xa1.a) val=$&low rise=1 targ v(xa1.a) val=$&high rise=1
meas tran grant_slew trig v(ga_a1) val=$&low rise=1 targ v(ga_a1) val=$&high rise=1

* losing grants, and the fall after re-arm
meas tran wrong_grant_a1 max v(gb_a1) from=0 to=1.4n
meas tran wrong_grant_b1 max v(ga_b1) from=0 to=1.4n
meas tran rearm_delay trig v(xa1.b) val=$&half fall=1 targ v(ga_a1) val=$&half fall=1
meas tran charge integ i(vpower) from=0.2n to=2.6n

let ps = 1e12
let r10 = max(resolution_a10, resolution_b10) * ps
let r5 = max(resolution_a5, resolution_b5) * ps
let r1 = max(resolution_a1, resolution_b1) * ps
let asymmetry = (resolution_a1 - resolution_b1) * ps
let wrong = max(wrong_grant_a1, wrong_grant_b1) * 1000
let energy = charge * v(vdd)[0] * 1e15
echo "resolution_10ps_ps = $&r10"
echo "resolution_5ps_ps = $&r5"
echo "resolution_1ps_ps = $&r1"
echo "resolution_asymmetry_ps = $&asymmetry"
echo "losing_grant_mv = $&wrong"
echo "energy_fj = $&energy"

* decision search
* the bounds are kept in shell variables because every tran opens a new plot
set lo = -2.3e-12
set hi = 2.7e-12
alterparam cases = 0
repeat 13
  let mid = 0.5 * ($lo + $hi)
  set middle = "$&mid"
  alterparam skew = $middle
  reset
  tran 5p 1.0n
  let last = length(time) - 1
  let difference = v(xoffset.xdut.latch_a)[last] - v(xoffset.xdut.latch_b)[last]
  if difference < 0
    set lo = "$middle"
  else
    set hi = "$middle"
  end
end
let offset = 0.5 * ($lo + $hi) * 1e12
echo "offset_ps = $&offset"

* the same point referred to the arbiter pins, last run of the search
let threshold = 0.5 * v(vdd)[0]
meas tran pins trig v(xoffset.b) val=$&threshold rise=1 targ v(xoffset.a) val=$&threshold rise=1
let pins_ps = pins * 1e12
echo "offset_pins_ps = $&pins_ps"
.endc
.end
