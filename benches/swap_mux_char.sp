swap_mux characterisation
.param tgrant=0.5n tdata=1.5n tfar=400p tnear=20p trise=40p trearm=3.5n

vsup vdd 0 {vdd}

* grants, then data edges tfar or tnear apart
vhigh high 0 pwl(0 0 {tgrant} 0 {tgrant+trise} {vdd} {trearm+200p} {vdd} {trearm+200p+trise} 0)
vlow low 0 0
vfirst first 0 pwl(0 0 {tdata} 0 {tdata+trise} {vdd} {trearm} {vdd} {trearm+trise} 0)
vfar far 0 pwl(0 0 {tdata+tfar} 0 {tdata+tfar+trise} {vdd} {trearm} {vdd} {trearm+trise} 0)
vnear near 0 pwl(0 0 {tdata+tnear} 0 {tdata+tnear+trise} {vdd} {trearm} {vdd} {trearm+trise} 0)

.subckt driver in out vdd vss
x1 mid in vdd vss sg13g2_inv_2
x2 out mid vdd vss sg13g2_inv_8
.ends

* delay unit input
.subckt load in vdd vss
x1 out in vdd vss sg13g2_inv_2
c1 in vss 5f
.ends

* ga asserted, a leads b by tfar
xga1 high ga1 vdd 0 driver
xgb1 low gb1 vdd 0 driver
xa1 first a1_driver vdd 0 driver
xb1 far b1 vdd 0 driver
vdata a1_driver a1 0
vselect ga1 ga1_mux 0
vpower vdd vdd_mux 0
xdut1 a1 b1 ga1_mux gb1 lead1 lag1 vdd_mux 0 swap_mux
xlead1 lead1 vdd 0 load
xlag1 lag1 vdd 0 load

* gb asserted, b leads a by tfar
xga2 low ga2 vdd 0 driver
xgb2 high gb2 vdd 0 driver
xa2 far a2 vdd 0 driver
xb2 first b2 vdd 0 driver
xdut2 a2 b2 ga2 gb2 lead2 lag2 vdd 0 swap_mux
xlead2 lead2 vdd 0 load
xlag2 lag2 vdd 0 load

* ga asserted, a leads b by tnear
xga3 high ga3 vdd 0 driver
xgb3 low gb3 vdd 0 driver
xa3 first a3 vdd 0 driver
xb3 near b3 vdd 0 driver
xdut3 a3 b3 ga3 gb3 lead3 lag3 vdd 0 swap_mux
xlead3 lead3 vdd 0 load
xlag3 lag3 vdd 0 load

* gb asserted, b leads a by tnear
xga4 low ga4 vdd 0 driver
xgb4 high gb4 vdd 0 driver
xa4 near a4 vdd 0 driver
xb4 first b4 vdd 0 driver
xdut4 a4 b4 ga4 gb4 lead4 lag4 vdd 0 swap_mux
xlead4 lead4 vdd 0 load
xlag4 lag4 vdd 0 load

.control
set num_threads=1
tran 5p 5.5n
let half = 0.5 * v(vdd)[0]
let low = 0.1 * v(vdd)[0]
let high = 0.9 * v(vdd)[0]

* rising data to rising output
meas tran a_lead trig v(a1) val=$&half rise=1 targ v(lead1) val=$&half rise=1
meas tran b_lag trig v(b1) val=$&half rise=1 targ v(lag1) val=$&half rise=1
meas tran b_lead trig v(b2) val=$&half rise=1 targ v(lead2) val=$&half rise=1
meas tran a_lag trig v(a2) val=$&half rise=1 targ v(lag2) val=$&half rise=1
meas tran a_lead_near trig v(a3) val=$&half rise=1 targ v(lead3) val=$&half rise=1
meas tran b_lag_near trig v(b3) val=$&half rise=1 targ v(lag3) val=$&half rise=1
meas tran b_lead_near trig v(b4) val=$&half rise=1 targ v(lead4) val=$&half rise=1
meas tran a_lag_near trig v(a4) val=$&half rise=1 targ v(lag4) val=$&half rise=1
meas tran data_slew trig v(a1) val=$&low rise=1 targ v(a1) val=$&high rise=1
meas tran output_slew trig v(lead1) val=$&low rise=1 targ v(lead1) val=$&high rise=1

* no output before data, and the fall at re-arm
meas tran early_lead max v(lead1) from=0 to=1.5n
meas tran early_lag max v(lag1) from=0 to=1.5n
meas tran rearm_lead trig v(a1) val=$&half fall=1 targ v(lead1) val=$&half fall=1
meas tran rearm_lag trig v(b1) val=$&half fall=1 targ v(lag1) val=$&half fall=1

* input charge of one data and one select pin, supply charge of one cycle
meas tran data_charge integ i(vdata) from=1.4n to=2.2n
meas tran select_charge integ i(vselect) from=0.4n to=1.2n
meas tran charge integ i(vpower) from=0 to=5.5n

let ps = 1e12
let delay_a_lead = a_lead * ps
let delay_b_lead = b_lead * ps
let delay_a_lag = a_lag * ps
let delay_b_lag = b_lag * ps
let skew_ga = (a_lead - b_lag) * ps
let skew_gb = (b_lead - a_lag) * ps
let skew_near_ga = (a_lead_near - b_lag_near) * ps
let skew_near_gb = (b_lead_near - a_lag_near) * ps
let data_cap = data_charge / v(vdd)[0] * 1e15
let select_cap = select_charge / v(vdd)[0] * 1e15
let energy = charge * v(vdd)[0] * 1e15
echo "delay_a_lead_ps = $&delay_a_lead"
echo "delay_b_lead_ps = $&delay_b_lead"
echo "delay_a_lag_ps = $&delay_a_lag"
echo "delay_b_lag_ps = $&delay_b_lag"
echo "lead_minus_lag_ga_ps = $&skew_ga"
echo "lead_minus_lag_gb_ps = $&skew_gb"
echo "lead_minus_lag_near_ga_ps = $&skew_near_ga"
echo "lead_minus_lag_near_gb_ps = $&skew_near_gb"
echo "data_input_ff = $&data_cap"
echo "select_input_ff = $&select_cap"
echo "energy_fj = $&energy"
.endc
.end
