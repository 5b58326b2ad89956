* pair: one delay pair of each group against the fast line, fine and coarse range
.include $ROOT/spice/delay_lines.sp

.param coarse_sel=0

vip vdd_ip 0 {vdd}
vdrv vdd_drv 0 {vdd}
iref vdd_ip iref 10u
vcoarse coarse_src 0 {coarse_sel*vdd}
xdc0 coarse_n coarse_src vdd_drv 0 sg13g2_inv_1
xdc1 coarse coarse_n vdd_drv 0 sg13g2_inv_1
xbias iref coarse vbn_fast vbp_fast vbn_off vbp_off vbn_80 vbp_80 vbn_20 vbp_20 vdd_ip 0 bias_gen

vin in_src 0 pwl(0 0 5n 0 5.05n {vdd} 40n {vdd} 40.05n 0)
vr rearm_src 0 pwl(0 {vdd} 2n {vdd} 2.05n 0 42n 0 42.05n {vdd})
xdi0 in_n in_src vdd_drv 0 sg13g2_inv_1
xdi1 in in_n vdd_drv 0 sg13g2_inv_2
xdr0 rearm_n rearm_src vdd_drv 0 sg13g2_inv_2
xdr1 rearm rearm_n vdd_drv 0 sg13g2_inv_4
xdr2 rearm_b rearm vdd_drv 0 sg13g2_inv_4

* three units of each group in a row: the middle one is measured
xf0 in f0 vbn_fast vbp_fast rearm rearm_b vdd_ip 0 line1
xf1 f0 f1 vbn_fast vbp_fast rearm rearm_b vdd_ip 0 line1
xf2 f1 f2 vbn_fast vbp_fast rearm rearm_b vdd_ip 0 line1
xs0 in s0 vbn_80 vbp_80 rearm rearm_b vdd_ip 0 line1
xs1 s0 s1 vbn_80 vbp_80 rearm rearm_b vdd_ip 0 line1
xs2 s1 s2 vbn_80 vbp_80 rearm rearm_b vdd_ip 0 line1
xl0 in l0 vbn_20 vbp_20 rearm rearm_b vdd_ip 0 line1
xl1 l0 l1 vbn_20 vbp_20 rearm rearm_b vdd_ip 0 line1
xl2 l1 l2 vbn_20 vbp_20 rearm rearm_b vdd_ip 0 line1
xo0 in o0 vbn_off vbp_off rearm rearm_b vdd_ip 0 line1
xo1 o0 o1 vbn_off vbp_off rearm rearm_b vdd_ip 0 line1
xo2 o1 o2 vbn_off vbp_off rearm rearm_b vdd_ip 0 line1

.control
foreach sel 0 1
  if $sel = 1
    alterparam coarse_sel=1
    reset
    set range = coarse
  else
    set range = fine
  end
  tran 20p 45n 0 1n
  meas tran supply find v(rearm_b) at=10n
  let half = supply/2
  meas tran tf0 when v(f0)=$&half rise=1
  meas tran tf1 when v(f1)=$&half rise=1
  meas tran ts0 when v(s0)=$&half rise=1
  meas tran ts1 when v(s1)=$&half rise=1
  meas tran tl0 when v(l0)=$&half rise=1
  meas tran tl1 when v(l1)=$&half rise=1
  meas tran to0 when v(o0)=$&half rise=1
  meas tran to1 when v(o1)=$&half rise=1
  meas tran tfall when v(f1)=$&half fall=1
  let unit_fast = (tf1 - tf0)*1e12
  let pair80 = ((ts1 - ts0) - (tf1 - tf0))*1e12
  let pair20 = ((tl1 - tl0) - (tf1 - tf0))*1e12
  let pair_off = ((to1 - to0) - (tf1 - tf0))*1e12
  echo "unit_fast_{$range}_ps = $&unit_fast"
  echo "pair80_{$range}_ps = $&pair80"
  echo "pair20_{$range}_ps = $&pair20"
  echo "pair_off_{$range}_ps = $&pair_off"
  set p80_{$range} = "$&pair80"
  set p20_{$range} = "$&pair20"
end
let ratio80 = $p80_coarse/$p80_fine
let ratio20 = $p20_coarse/$p20_fine
let group_fine = $p20_fine/$p80_fine
echo "ratio80 = $&ratio80"
echo "ratio20 = $&ratio20"
echo "group_20_80_fine = $&group_fine"
.endc
.end
