* weights: each stage alone, each decision, fine and coarse range
.include $ROOT/spice/delay_lines.sp
.include $ROOT/spice/swap_stage.sp
.include $ROOT/spice/lsb_stage.sp
.include $ROOT/benches/stages.inc

.param coarse_sel=0

vip vdd_ip 0 {vdd}
vdrv vdd_drv 0 {vdd}
iref vdd_ip iref 10u
vcoarse coarse_src 0 {coarse_sel*vdd}
xdc0 coarse_n coarse_src vdd_drv 0 sg13g2_inv_1
xdc1 coarse coarse_n vdd_drv 0 sg13g2_inv_1
xbias iref coarse vbn_fast vbp_fast vbn_off vbp_off vbn_80 vbp_80 vbn_20 vbp_20 vdd_ip 0 bias_gen

* a leads by 500 ps, re-arm, then b leads by 500 ps
va a_src 0 pwl(0 0 5n 0 5.05n {vdd} 40n {vdd} 40.05n 0 55.5n 0 55.55n {vdd} 90n {vdd} 90.05n 0)
vb b_src 0 pwl(0 0 5.5n 0 5.55n {vdd} 40n {vdd} 40.05n 0 55n 0 55.05n {vdd} 90n {vdd} 90.05n 0)
vr rearm_src 0 pwl(0 {vdd} 2n {vdd} 2.05n 0 42n 0 42.05n {vdd} 50n {vdd} 50.05n 0)
xda0 a_n a_src vdd_drv 0 sg13g2_inv_1
xda1 a a_n vdd_drv 0 sg13g2_inv_2
xdb0 b_n b_src vdd_drv 0 sg13g2_inv_1
xdb1 b b_n vdd_drv 0 sg13g2_inv_2
xdr0 rearm_n rearm_src vdd_drv 0 sg13g2_inv_2
xdr1 rearm rearm_n vdd_drv 0 sg13g2_inv_8
xdr2 rearm_b rearm vdd_drv 0 sg13g2_inv_8

xset a b vbn_fast vbp_fast vbn_80 vbp_80 vbn_20 vbp_20 rearm rearm_b vdd_ip 0 stage_set
xd0 a b vbn_fast vbp_fast vbn_off vbp_off rearm rearm_b vdd_ip 0 fixture_d0

.control
foreach sel 0 1
  if $sel = 1
    alterparam coarse_sel=1
    reset
    set range = coarse
  else
    set range = fine
  end
  tran 50p 95n 0 1n
  let half = v(vdd_ip)[0]/2
  let total = 0
  foreach k 1 2 3 4 5 6 7
    if $k eq 7
      set here = "xset.xf7.xs.xstage"
    else
      set here = "xset.xf{$k}.xs"
    end
    set next = "xset.xf{$k}.xnext.xn"
    set sah = "{$here}.ah"
    set sbh = "{$here}.bh"
    set nah = "{$next}.ah"
    set nbh = "{$next}.bh"
    meas tran sa1 when v($sah)=$&half rise=1
    meas tran sb1 when v($sbh)=$&half rise=1
    meas tran na1 when v($nah)=$&half rise=1
    meas tran nb1 when v($nbh)=$&half rise=1
    meas tran sa2 when v($sah)=$&half rise=2
    meas tran sb2 when v($sbh)=$&half rise=2
    meas tran na2 when v($nah)=$&half rise=2
    meas tran nb2 when v($nbh)=$&half rise=2
    let wa = ((na1 - sa1) - (nb1 - sb1))*1e12
    let wb = ((na2 - sb2) - (nb2 - sa2))*1e12
    let wmean = (wa + wb)/2
    let offset = (wa - wb)/2
    echo "w{$k}_a_{$range}_ps = $&wa"
    echo "w{$k}_b_{$range}_ps = $&wb"
    echo "offset{$k}_{$range}_ps = $&offset"
    let total = total + wmean
    set wname = "w{$k}_{$range}"
    set $wname = "$&wmean"
  end
  meas tran d0a when v(a)=$&half rise=1
  meas tran d0b when v(b)=$&half rise=1
  meas tran d0na when v(xd0.xnext.xn.ah)=$&half rise=1
  meas tran d0nb when v(xd0.xnext.xn.bh)=$&half rise=1
  let w0 = ((d0na - d0a) - (d0nb - d0b))*1e12
  echo "w0_{$range}_ps = $&w0"
  echo "sum_{$range}_ps = $&total"
  set sum_{$range} = "$&total"
end
let fsr_ratio = $sum_coarse/$sum_fine
echo "fsr_ratio = $&fsr_ratio"
let group_fine = (($w6_fine + $w7_fine)/3)/(($w4_fine + $w5_fine)/3)
let group_coarse = (($w6_coarse + $w7_coarse)/3)/(($w4_coarse + $w5_coarse)/3)
echo "group_20_80_fine = $&group_fine"
echo "group_20_80_coarse = $&group_coarse"
.endc
.end
