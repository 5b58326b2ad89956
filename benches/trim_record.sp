* trim record: D1 against every trim code, a leading, fine and coarse range
.include $ROOT/spice/delay_lines.sp
.include $ROOT/spice/swap_stage.sp
.include $ROOT/benches/stages.inc

.param code=32 coarse_sel=0 t0=2n lead=500p

vip vdd_ip 0 {vdd}
vdrv vdd_drv 0 {vdd}
iref vdd_ip iref 10u
vcoarse coarse_src 0 {coarse_sel*vdd}
xdc0 coarse_n coarse_src vdd_drv 0 sg13g2_inv_1
xdc1 coarse coarse_n vdd_drv 0 sg13g2_inv_1
xbias iref coarse vbn_fast vbn_off vbn_160 vbn_80 vbn_20 vbk vdd_ip 0 bias_gen

* the host's static trim register
vt0 trim0 0 {vdd*(floor(code/1) - 2*floor(code/2))}
vt1 trim1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vt2 trim2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vt3 trim3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vt4 trim4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vt5 trim5 0 {vdd*floor(code/32)}

va a_src 0 pwl(0 0 {t0} 0 {t0+50p} {vdd})
vb b_src 0 pwl(0 0 {t0+lead} 0 {t0+lead+50p} {vdd})
varm arm_src 0 pwl(0 0 {t0-1n} 0 {t0-1n+50p} {vdd})
xda0 a_n a_src vdd_drv 0 sg13g2_inv_1
xda1 a a_n vdd_drv 0 sg13g2_inv_2
xdb0 b_n b_src vdd_drv 0 sg13g2_inv_1
xdb1 b b_n vdd_drv 0 sg13g2_inv_2
xdr0 arm_n arm_src vdd_drv 0 sg13g2_inv_2
xdr1 rearm_b arm_n vdd_drv 0 sg13g2_inv_8
crw rearm_b 0 40f

xf a b vbn_fast vbn_160 vbk iref rearm_b trim0 trim1 trim2 trim3 trim4 trim5 vdd_ip 0 fixture_d1

.control
* a step is a few ps, so the time step is held to a fraction of it
option trtol=7
save vdd_ip xf.ai xf.bi xf.an xf.bn
set range = fine
set stop = 8n
set step = 8p
foreach sel 0 1
  if $sel = 1
    alterparam coarse_sel=1
    set range = coarse
    set stop = 26n
    set step = 16p
  end
  foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
    alterparam code=$code
    reset
    tran 1p $stop 0 $step
    let half = v(vdd_ip)[0]/2
    meas tran sa when v(xf.ai)=$&half rise=1
    meas tran sb when v(xf.bi)=$&half rise=1
    meas tran na when v(xf.an)=$&half rise=1
    meas tran nb when v(xf.bn)=$&half rise=1
    let d1 = ((na - sa) - (nb - sb))*1e12
    echo "d1_{$range}_{$code}_ps = $&d1"
  end
end
.endc
.end
