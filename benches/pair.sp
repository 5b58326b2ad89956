pair: one delay pair of each group against the fast line, fine and coarse range
.param ifast=190u fingers=12 keep=1.4u share20=0.672 div=1

vsup vdd 0 {vdd}
vdrv vdd_drv 0 {vdd}

* fixture bias: one starving finger under a switch, its drain held at 0.7 vdd
* the amplifier is bounded to the rails, because a linear one also settles with vbn thousands of volts
* negative, and cdrain is its dominant pole, because without it the loop rings at the time step
.subckt replica vbn vdd vss current=1u
iload vdd drain {current}
xswitch drain vdd mid vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xfinger mid vbn vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vhold hold vss {0.7*vdd}
cdrain drain vss 10p
bhold vbn vss v={vdd/2}*(1 + tanh(1e3*(v(drain) - v(hold))))
.ends

xbias_fast vbn_fast vdd 0 replica current={ifast/fingers/div}
xbias_off vbn_off vdd 0 replica current={ifast/9/fingers/div}
xbias_80 vbn_80 vdd 0 replica current={ifast/3/fingers/div}
xbias_20 vbn_20 vdd 0 replica current={ifast*share20/fingers/div}

* keeper bias, no range step
xkeep vbk vbk vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
ikeep vbk 0 {keep}

* edges: re-arm ends, then the input rises
vrearm rearm_src 0 pwl(0 0 0.2n 0 0.25n {vdd})
vin in_src 0 pwl(0 0 0.6n 0 0.65n {vdd})
xdr0 rearm_n rearm_src vdd_drv 0 sg13g2_inv_1
xdr1 rearm_b rearm_n vdd_drv 0 sg13g2_inv_4
xdi0 in_n in_src vdd_drv 0 sg13g2_inv_1
xdi1 in in_n vdd_drv 0 sg13g2_inv_4

* three units of each group in a row, the middle one is timed
.subckt unit in out vbn vbk rearm_b vdd vss
x1 in out x vbn vbk rearm_b vdd vss delay_unit
cwire out vss 2f
.ends

xf0 in f0 vbn_fast vbk rearm_b vdd 0 unit
xf1 f0 f1 vbn_fast vbk rearm_b vdd 0 unit
xf2 f1 f2 vbn_fast vbk rearm_b vdd 0 unit
xo0 in o0 vbn_off vbk rearm_b vdd 0 unit
xo1 o0 o1 vbn_off vbk rearm_b vdd 0 unit
xo2 o1 o2 vbn_off vbk rearm_b vdd 0 unit
xs0 in s0 vbn_80 vbk rearm_b vdd 0 unit
xs1 s0 s1 vbn_80 vbk rearm_b vdd 0 unit
xs2 s1 s2 vbn_80 vbk rearm_b vdd 0 unit
xl0 in l0 vbn_20 vbk rearm_b vdd 0 unit
xl1 l0 l1 vbn_20 vbk rearm_b vdd 0 unit
xl2 l1 l2 vbn_20 vbk rearm_b vdd 0 unit

.control
save f0 f1 o0 o1 s0 s1 l0 l1 vdd
set range = fine
set stop = 2.5n
foreach sel 0 1
  if $sel = 1
    alterparam div=4
    reset
    set range = coarse
    set stop = 6n
  end
  tran 10p $stop
  meas tran supply find v(vdd) at=0.1n
  let half = supply/2
  let low = 0.2*supply
  let high = 0.8*supply
  meas tran tf0 when v(f0)=$&half rise=1
  meas tran tf1 when v(f1)=$&half rise=1
  meas tran to0 when v(o0)=$&half rise=1
  meas tran to1 when v(o1)=$&half rise=1
  meas tran ts0 when v(s0)=$&half rise=1
  meas tran ts1 when v(s1)=$&half rise=1
  meas tran tl0 when v(l0)=$&half rise=1
  meas tran tl1 when v(l1)=$&half rise=1
  meas tran rise_fast trig v(f1) val=$&low rise=1 td=0.6n targ v(f1) val=$&high rise=1 td=0.6n
  meas tran rise_80 trig v(s1) val=$&low rise=1 td=0.6n targ v(s1) val=$&high rise=1 td=0.6n
  let unit_fast = (tf1 - tf0)*1e12
  let pair80 = ((ts1 - ts0) - (tf1 - tf0))*1e12
  let pair20 = ((tl1 - tl0) - (tf1 - tf0))*1e12
  let pair_off = ((to1 - to0) - (tf1 - tf0))*1e12
  let rise_fast_ps = rise_fast*1e12
  let rise_80_ps = rise_80*1e12
  echo "unit_fast_{$range}_ps = $&unit_fast"
  echo "pair80_{$range}_ps = $&pair80"
  echo "pair20_{$range}_ps = $&pair20"
  echo "pair_off_{$range}_ps = $&pair_off"
  echo "rise_fast_{$range}_ps = $&rise_fast_ps"
  echo "rise_80_{$range}_ps = $&rise_80_ps"
  set p80_{$range} = "$&pair80"
  set p20_{$range} = "$&pair20"
end
let ratio80 = $p80_coarse/$p80_fine
let ratio20 = $p20_coarse/$p20_fine
let group = $p20_fine/$p80_fine
echo "ratio80 = $&ratio80"
echo "ratio20 = $&ratio20"
echo "group_20_80_fine = $&group"
.endc
.end
