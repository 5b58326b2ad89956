arbiter characterisation
.param tedge=1n trise=40p trearm=3n skew=0 cases=1

vsup vdd 0 {vdd}

.subckt driver in out vdd vss
x1 mid in vdd vss sg13g2_inv_1
x2 out mid vdd vss sg13g2_inv_2
.ends

* the grants load one swap_mux, as in the converter
.subckt case early late ga gb vdd vss supply
xearly early a vdd vss driver
xlate late b vdd vss driver
xdut a b ga gb supply vss arbiter
xmux vss vss ga gb lead lag vdd vss swap_mux
c1 ga vss 5f
c2 gb vss 5f
.ends

* requests, the early one at tedge
* cases=0 holds all but the searched pair low, which keeps the search runs short
vref ref 0 pwl(0 0 {tedge} 0 {tedge+trise} {vdd*cases} {trearm} {vdd*cases} {trearm+trise} 0)
va100 a100 0 pwl(0 0 {tedge+100p} 0 {tedge+100p+trise} {vdd*cases} {trearm} {vdd*cases} {trearm+trise} 0)
va10 a10 0 pwl(0 0 {tedge+10p} 0 {tedge+10p+trise} {vdd*cases} {trearm} {vdd*cases} {trearm+trise} 0)
va1 a1 0 pwl(0 0 {tedge+1p} 0 {tedge+1p+trise} {vdd*cases} {trearm} {vdd*cases} {trearm+trise} 0)
vskew skewed 0 pwl(0 0 {tedge+skew} 0 {tedge+skew+trise} {vdd} {trearm} {vdd} {trearm+trise} 0)
vfirst first 0 pwl(0 0 {tedge} 0 {tedge+trise} {vdd} {trearm} {vdd} {trearm+trise} 0)

* a leads, then b leads, by 100, 10 and 1 ps
vpower vdd vdd_a100 0
xa100 ref a100 ga_a100 gb_a100 vdd 0 vdd_a100 case
xa10 ref a10 ga_a10 gb_a10 vdd 0 vdd case
xa1 ref a1 ga_a1 gb_a1 vdd 0 vdd case
xb100 a100 ref ga_b100 gb_b100 vdd 0 vdd case
xb10 a10 ref ga_b10 gb_b10 vdd 0 vdd case
xb1 a1 ref ga_b1 gb_b1 vdd 0 vdd case

* a arrives skew after b
xoffset skewed first ga_offset gb_offset vdd 0 vdd case

.control
set num_threads=1
tran 5p 5.5n
let half = 0.5 * v(vdd)[0]
let low = 0.1 * v(vdd)[0]
let high = 0.9 * v(vdd)[0]

* later request to grant
meas tran resolution_a100 trig v(xa100.b) val=$&half rise=1 targ v(ga_a100) val=$&half rise=1
meas tran resolution_a10 trig v(xa10.b) val=$&half rise=1 targ v(ga_a10) val=$&half rise=1
meas tran resolution_a1 trig v(xa1.b) val=$&half rise=1 targ v(ga_a1) val=$&half rise=1
meas tran resolution_b100 trig v(xb100.a) val=$&half rise=1 targ v(gb_b100) val=$&half rise=1
meas tran resolution_b10 trig v(xb10.a) val=$&half rise=1 targ v(gb_b10) val=$&half rise=1
meas tran resolution_b1 trig v(xb1.a) val=$&half rise=1 targ v(gb_b1) val=$&half rise=1
meas tran request_slew trig v(xa1.a) val=$&low rise=1 targ v(xa1.a) val=$&high rise=1
meas tran grant_slew trig v(ga_a1) val=$&low rise=1 targ v(ga_a1) val=$&high rise=1

* losing grants, and the fall after re-arm
meas tran wrong_grant_a1 max v(gb_a1) from=0 to=2.9n
meas tran wrong_grant_b1 max v(ga_b1) from=0 to=2.9n
meas tran rearm_delay trig v(xa1.b) val=$&half fall=1 targ v(ga_a1) val=$&half fall=1
meas tran rearm_grant max v(ga_a1) from=4.5n to=5.5n
meas tran charge integ i(vpower) from=0.5n to=5.5n

let ps = 1e12
let r100 = 0.5 * (resolution_a100 + resolution_b100) * ps
let r10 = 0.5 * (resolution_a10 + resolution_b10) * ps
let r1 = 0.5 * (resolution_a1 + resolution_b1) * ps
let asymmetry = (resolution_a1 - resolution_b1) * ps
let energy = charge * v(vdd)[0] * 1e15
echo "resolution_100ps_ps = $&r100"
echo "resolution_10ps_ps = $&r10"
echo "resolution_1ps_ps = $&r1"
echo "resolution_asymmetry_ps = $&asymmetry"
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
  tran 5p 1.8n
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
