* sequence: sa_tdc, fine range, 10 periods at 10 MS/s
.include $ROOT/spice/delay_lines.sp
.include $ROOT/spice/swap_stage.sp
.include $ROOT/spice/lsb_stage.sp
.include $ROOT/spice/sa_tdc.sp
.include $ROOT/build/spice/tdc_decoder.sp

* intervals at mid-code of a 20 ps LSB, up to 200 LSB: the gain varies by about
* 15% over the corners, and the top intervals must not saturate at fast_hot
.param lsb=20p cal=0 tcal=0
.param t1={3.5*lsb} t2={31.5*lsb} t3={59.5*lsb} t4={87.5*lsb}
.param t5={115.5*lsb} t6={143.5*lsb} t7={171.5*lsb} t8={199.5*lsb}

* supplies: the IP apart from the bench drivers
vip vdd_ip 0 {vdd}
vdrv vdd_drv 0 {vdd}
iref vdd_ip iref 10u

* host: rearm high for 10 ns at the start of each period, START 10 ns later
vrearm rearm_src 0 pulse({vdd} 0 10n 50p 50p 90n 100n)
vcoarse coarse_src 0 0
vstart start_src 0 pwl(
+ 20n 0 20.05n {vdd} 25n {vdd} 25.05n 0
+ 120n 0 120.05n {vdd} 125n {vdd} 125.05n 0
+ 220n 0 220.05n {vdd} 225n {vdd} 225.05n 0
+ 320n 0 320.05n {vdd} 325n {vdd} 325.05n 0
+ 420n 0 420.05n {vdd} 425n {vdd} 425.05n 0
+ 520n 0 520.05n {vdd} 525n {vdd} 525.05n 0
+ 620n 0 620.05n {vdd} 625n {vdd} 625.05n 0
+ 720n 0 720.05n {vdd} 725n {vdd} 725.05n 0
+ 820n 0 820.05n {vdd} 825n {vdd} 825.05n 0)
vstop stop_src 0 pwl(
+ {20n+t1+cal*(tcal-t1)} 0 {20.05n+t1+cal*(tcal-t1)} {vdd} {25n+t1+cal*(tcal-t1)} {vdd} {25.05n+t1+cal*(tcal-t1)} 0
+ {120n+t2} 0 {120.05n+t2} {vdd} {125n+t2} {vdd} {125.05n+t2} 0
+ {220n+t3} 0 {220.05n+t3} {vdd} {225n+t3} {vdd} {225.05n+t3} 0
+ {320n+t4} 0 {320.05n+t4} {vdd} {325n+t4} {vdd} {325.05n+t4} 0
+ {420n+t5} 0 {420.05n+t5} {vdd} {425n+t5} {vdd} {425.05n+t5} 0
+ {520n+t6} 0 {520.05n+t6} {vdd} {525n+t6} {vdd} {525.05n+t6} 0
+ {620n+t7} 0 {620.05n+t7} {vdd} {625n+t7} {vdd} {625.05n+t7} 0
+ {720n+t8} 0 {720.05n+t8} {vdd} {725n+t8} {vdd} {725.05n+t8} 0
+ 920n 0 920.05n {vdd} 925n {vdd} 925.05n 0)

* stdcell drivers give the IP real edges
xdstart0 start_n start_src vdd_drv 0 sg13g2_inv_1
xdstart1 start start_n vdd_drv 0 sg13g2_inv_2
xdstop0 stop_n stop_src vdd_drv 0 sg13g2_inv_1
xdstop1 stop stop_n vdd_drv 0 sg13g2_inv_2
xdrearm0 rearm_n rearm_src vdd_drv 0 sg13g2_inv_1
xdrearm1 rearm rearm_n vdd_drv 0 sg13g2_inv_2
xdcoarse0 coarse_n coarse_src vdd_drv 0 sg13g2_inv_1
xdcoarse1 coarse coarse_n vdd_drv 0 sg13g2_inv_1

* trim code 32 sets no offset on D1
xdut start stop rearm coarse 0 0 0 0 0 vdd_drv iref code0 code1 code2 code3 code4 code5 code6 code7 done vdd_ip 0 sa_tdc

* the host's register inputs
ccode0 code0 0 3f
ccode1 code1 0 3f
ccode2 code2 0 3f
ccode3 code3 0 3f
ccode4 code4 0 3f
ccode5 code5 0 3f
ccode6 code6 0 3f
ccode7 code7 0 3f
cdone done 0 5f

.control
save v(start) v(stop) v(rearm) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) i(vip)
tran 50p 1u 0 1n
write sequence.raw

* full scale at this corner, from the line through the unsaturated codes of the first seven
meas tran supply find v(rearm) at=5n
let half = supply/2
let xs = vector(7)
let ys = vector(7)
let k = 0
foreach n 1 2 3 4 5 6 7
  meas tran tstart when v(start)=$&half rise=$n
  meas tran tstop when v(stop)=$&half rise=$n
  let tread = k*100e-9 + 98e-9
  let code = 0
  foreach bit 7 6 5 4 3 2 1 0
    meas tran level find v(code$bit) at=$&tread
    let code = 2*code + (level gt half)
  end
  let xs[k] = tstop - tstart
  let ys[k] = code
  let k = k + 1
end
let inside = (ys gt 0)*(ys lt 255)
let xm = mean(inside*xs)/mean(inside)
let ym = mean(inside*ys)/mean(inside)
let slope = mean(inside*(xs - xm)*(ys - ym))/mean(inside*(xs - xm)*(xs - xm))
let tfull = xm + (254.5 - ym)/slope
let tfull_ns = tfull*1e9
echo "full_scale_interval_ns = $&tfull_ns"

* STOP to DONE near this corner's full scale, never beyond it. The first try
* aims 2 LSB below the fitted full scale; a saturated try aims 6 LSB lower.
let lsb = 1/slope
set half_v = "$&half"
set lsb_v = "$&lsb"
set tfull_v = "$&tfull"
foreach attempt 1 2 3
  let tcal = $tfull_v - (6*$attempt - 4)*$lsb_v
  alterparam tcal = $&tcal
  alterparam cal = 1
  reset
  tran 50p 45n 0 1n
  let fscode = 0
  foreach bit 7 6 5 4 3 2 1 0
    meas tran level find v(code$bit) at=43e-9
    let fscode = 2*fscode + (level gt $half_v)
  end
  echo "full_scale_try_$attempt = $&fscode"
  if fscode lt 255
    break
  end
end
write fullscale.raw
.endc
.end
