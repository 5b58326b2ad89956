* msb: swap stages 1 to 7 alone, fine range, MSB weight in LSB
.include $ROOT/spice/delay_lines.sp
.include $ROOT/spice/swap_stage.sp
.include $ROOT/spice/lsb_stage.sp
.include $ROOT/benches/stages.inc

.param t0=2n trearm=12n lead=500p
.param window=6n

vip vdd_ip 0 {vdd}
vdrv vdd_drv 0 {vdd}
iref vdd_ip iref 10u
vcoarse coarse_src 0 0
xdc0 coarse_n coarse_src vdd_drv 0 sg13g2_inv_1
xdc1 coarse coarse_n vdd_drv 0 sg13g2_inv_1
xbias iref coarse vbn_fast vbn_off vbn_160 vbn_80 vbn_20 vbk vdd_ip 0 bias_gen

* a leads, re-arm, then b leads
va a_src 0 pwl(0 0 {t0} 0 {t0+50p} {vdd} {t0+window} {vdd} {t0+window+50p} 0
+ {t0+window+trearm+lead} 0 {t0+window+trearm+lead+50p} {vdd})
vb b_src 0 pwl(0 0 {t0+lead} 0 {t0+lead+50p} {vdd} {t0+window} {vdd} {t0+window+50p} 0
+ {t0+window+trearm} 0 {t0+window+trearm+50p} {vdd})
* armed (rearm_b high) 1 ns before the first decision and 2 ns before the second
varm arm_src 0 pwl(0 0 {t0-1n} 0 {t0-1n+50p} {vdd} {t0+window} {vdd} {t0+window+50p} 0
+ {t0+window+trearm-2n} 0 {t0+window+trearm-2n+50p} {vdd})
xda0 a_n a_src vdd_drv 0 sg13g2_inv_1
xda1 a a_n vdd_drv 0 sg13g2_inv_2
xdb0 b_n b_src vdd_drv 0 sg13g2_inv_1
xdb1 b b_n vdd_drv 0 sg13g2_inv_2
xdr0 arm_n arm_src vdd_drv 0 sg13g2_inv_2
xdr1 rearm_b arm_n vdd_drv 0 sg13g2_inv_8
crw rearm_b 0 40f

xset a b vbn_fast vbn_160 vbn_80 vbn_20 vbk rearm_b vdd_ip 0 stage_set

.control
save vdd_ip a b
+ xset.xf1.xs.ah xset.xf1.xs.bh xset.xf1.xnext.xn.ah xset.xf1.xnext.xn.bh
+ xset.xf2.xs.ah xset.xf2.xs.bh xset.xf2.xnext.xn.ah xset.xf2.xnext.xn.bh
+ xset.xf3.xs.ah xset.xf3.xs.bh xset.xf3.xnext.xn.ah xset.xf3.xnext.xn.bh
+ xset.xf4.xs.ah xset.xf4.xs.bh xset.xf4.xnext.xn.ah xset.xf4.xnext.xn.bh
+ xset.xf5.xs.ah xset.xf5.xs.bh xset.xf5.xnext.xn.ah xset.xf5.xnext.xn.bh
+ xset.xf6.xs.ah xset.xf6.xs.bh xset.xf6.xnext.xn.ah xset.xf6.xnext.xn.bh
+ xset.xf7.xs.ah xset.xf7.xs.bh xset.xf7.xnext.xn.ah xset.xf7.xnext.xn.bh
tran 20p 28n 0 1n
let half = v(vdd_ip)[0]/2
let total = 0
foreach k 1 2 3 4 5 6 7
  set here = "xset.xf{$k}.xs"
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
  let w$k = (((na1 - sa1) - (nb1 - sb1)) + ((na2 - sb2) - (nb2 - sa2)))*0.5e12
  let total = total + w$k
end
let msb_lsb = 254*w1/total
echo "d1_ps = $&w1"
echo "sum_ps = $&total"
echo "msb_lsb = $&msb_lsb"
.endc
.end
