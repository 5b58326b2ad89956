* one die for the msb benches: swap stages 1 to 7, fine range, with its bias and trim register

* msb_held moves the supply away from the corner's own
.param supply={vdd}

* each decision starts armed from the operating point, so no re-arm is simulated
.param t0=2n lead=500p first=0
* stages 2 to 7 get no edges while stage 1 runs again at its trim code
.param code=32 others=1

vip vdd_ip 0 {supply}
vdrv vdd_drv 0 {supply}
iref vdd_ip iref 10u
vcoarse coarse_src 0 0
xdc0 coarse_n coarse_src vdd_drv 0 sg13g2_inv_1
xdc1 coarse coarse_n vdd_drv 0 sg13g2_inv_1
xbias iref coarse vbn_fast vbn_off vbn_160 vbn_80 vbn_20 vbk vdd_ip 0 bias_gen

* first = 0: a leads, first = 1: b leads
va a_src 0 pwl(0 0 {t0+lead*first} 0 {t0+lead*first+50p} {supply})
vb b_src 0 pwl(0 0 {t0+lead*(1-first)} 0 {t0+lead*(1-first)+50p} {supply})
varm arm_src 0 pwl(0 0 {t0-1n} 0 {t0-1n+50p} {supply})
xda0 a_n a_src vdd_drv 0 sg13g2_inv_1
xda1 a1 a_n vdd_drv 0 sg13g2_inv_2
xdb0 b_n b_src vdd_drv 0 sg13g2_inv_1
xdb1 b1 b_n vdd_drv 0 sg13g2_inv_2
ea a_rest 0 a_src 0 {others}
eb b_rest 0 b_src 0 {others}
xdra0 ar_n a_rest vdd_drv 0 sg13g2_inv_1
xdra1 a ar_n vdd_drv 0 sg13g2_inv_2
xdrb0 br_n b_rest vdd_drv 0 sg13g2_inv_1
xdrb1 b br_n vdd_drv 0 sg13g2_inv_2
xdr0 arm_n arm_src vdd_drv 0 sg13g2_inv_2
xdr1 rearm_b arm_n vdd_drv 0 sg13g2_inv_8
crw rearm_b 0 40f

* the trim register
vt0 trim0 0 {supply*(floor(code/1) - 2*floor(code/2))}
vt1 trim1 0 {supply*(floor(code/2) - 2*floor(code/4))}
vt2 trim2 0 {supply*(floor(code/4) - 2*floor(code/8))}
vt3 trim3 0 {supply*(floor(code/8) - 2*floor(code/16))}
vt4 trim4 0 {supply*(floor(code/16) - 2*floor(code/32))}
vt5 trim5 0 {supply*floor(code/32)}

xset a1 b1 a b vbn_fast vbn_160 vbn_80 vbn_20 vbk iref rearm_b trim0 trim1 trim2 trim3 trim4 trim5 vdd_ip 0 stage_set
