lsb_stage: the drawn stage 7 alone, D7 weight of each decision in the fine and the coarse range
.include $ROOT/build/xschem/arbiter.spice
.include $ROOT/spice/swap_stage.sp
.include $ROOT/benches/stages.inc

.param ifast=180u fingers=12 keep=1.2u share20=0.672
.param t0=2.5n window=2.5n trearm=5n lead=500p

vsup vdd 0 {vdd}
vdrv vdd_drv 0 {vdd}

* fixture bias as in pair.sp: one starving finger under a switch, its drain held at 0.7 vdd
.subckt replica vbn vdd vss current=1u
iload vdd drain {current}
xswitch drain vdd mid vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xfinger mid vbn vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vhold hold vss {0.7*vdd}
cdrain drain vss 10p
bhold vbn vss v={vdd/2}*(1 + tanh(1e3*(v(drain) - v(hold))))
.ends

xbias_fast vbn_fast vdd 0 replica current={ifast/fingers}
xbias_20 vbn_20 vdd 0 replica current={ifast*share20/fingers}
xkeep vbk vbk vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
ikeep vbk 0 {keep}

* a leads, re-arm, then b leads; armed 2 ns before each decision, because the re-arm edge lifts x
* above vdd and it settles for about a nanosecond
va a_src 0 pwl(0 0 {t0} 0 {t0+50p} {vdd} {t0+window} {vdd} {t0+window+50p} 0
+ {t0+window+trearm+lead} 0 {t0+window+trearm+lead+50p} {vdd})
vb b_src 0 pwl(0 0 {t0+lead} 0 {t0+lead+50p} {vdd} {t0+window} {vdd} {t0+window+50p} 0
+ {t0+window+trearm} 0 {t0+window+trearm+50p} {vdd})
varm arm_src 0 pwl(0 0 {t0-2n} 0 {t0-2n+50p} {vdd} {t0+window} {vdd} {t0+window+50p} 0
+ {t0+window+trearm-2n} 0 {t0+window+trearm-2n+50p} {vdd})
xda0 a_n a_src vdd_drv 0 sg13g2_inv_1
xda1 a a_n vdd_drv 0 sg13g2_inv_2
xdb0 b_n b_src vdd_drv 0 sg13g2_inv_1
xdb1 b b_n vdd_drv 0 sg13g2_inv_2
xdr0 arm_n arm_src vdd_drv 0 sg13g2_inv_2
xdr1 rearm_b arm_n vdd_drv 0 sg13g2_inv_8

* the stage behind its input buffers and before the next stage's arbiter and hold pair, as in the converter
xf a b vbn_fast vbn_20 vbk rearm_b vdd 0 fixture_lsb

.control
save vdd xf.ai xf.bi xf.an xf.bn
tran 10p 13n
let half = v(vdd)[0]/2
meas tran sa1 when v(xf.ai)=$&half rise=1
meas tran sb1 when v(xf.bi)=$&half rise=1
meas tran na1 when v(xf.an)=$&half rise=1
meas tran nb1 when v(xf.bn)=$&half rise=1
meas tran sa2 when v(xf.ai)=$&half rise=2
meas tran sb2 when v(xf.bi)=$&half rise=2
meas tran na2 when v(xf.an)=$&half rise=2
meas tran nb2 when v(xf.bn)=$&half rise=2
let d7_a = ((na1 - sa1) - (nb1 - sb1))*1e12
let d7_b = ((na2 - sb2) - (nb2 - sa2))*1e12
echo "d7_a_ps = $&d7_a"
echo "d7_b_ps = $&d7_b"

* coarse range: every group current divided by 4, the keeper unchanged
alterparam ifast=45u
reset
tran 10p 13n
let half = v(vdd)[0]/2
meas tran sa1 when v(xf.ai)=$&half rise=1
meas tran sb1 when v(xf.bi)=$&half rise=1
meas tran na1 when v(xf.an)=$&half rise=1
meas tran nb1 when v(xf.bn)=$&half rise=1
meas tran sa2 when v(xf.ai)=$&half rise=2
meas tran sb2 when v(xf.bi)=$&half rise=2
meas tran na2 when v(xf.an)=$&half rise=2
meas tran nb2 when v(xf.bn)=$&half rise=2
let d7_a = ((na1 - sa1) - (nb1 - sb1))*1e12
let d7_b = ((na2 - sb2) - (nb2 - sa2))*1e12
echo "d7_a_coarse_ps = $&d7_a"
echo "d7_b_coarse_ps = $&d7_b"
.endc
.end
