* msb: swap stages 1 to 7 alone, fine range, MSB weight in LSB before and after the D1 trim
.include $ROOT/spice/delay_lines.sp
.include $ROOT/spice/swap_stage.sp
.include $ROOT/spice/lsb_stage.sp
.include $ROOT/benches/stages.inc
.include $ROOT/benches/msb_die.inc

.control
save vdd_ip
+ xset.xf1.ai xset.xf1.bi xset.xf1.an xset.xf1.bn
+ xset.xf2.ai xset.xf2.bi xset.xf2.an xset.xf2.bn
+ xset.xf3.ai xset.xf3.bi xset.xf3.an xset.xf3.bn
+ xset.xf4.ai xset.xf4.bi xset.xf4.an xset.xf4.bn
+ xset.xf5.ai xset.xf5.bi xset.xf5.an xset.xf5.bn
+ xset.xf6.ai xset.xf6.bi xset.xf6.an xset.xf6.bn
+ xset.xf7.ai xset.xf7.bi xset.xf7.an xset.xf7.bn

* every stage at code 32, each decision in its own run. steps of at most 10 ps keep a reading
* within about 0.05 LSB, where the project's 1 ns allows about 0.13 LSB of scatter from die to die.
set runs = ( )
foreach lead_b 0 1
  if $lead_b = 1
    alterparam first=1
    reset
  end
  tran 10p 8n 0 10p
  set runs = ( $runs $curplot )
  let half = v(vdd_ip)[0]/2
  foreach k 1 2 3 4 5 6 7
    set here = "xset.xf{$k}"
    meas tran sa when v({$here}.ai)=$&half rise=1
    meas tran sb when v({$here}.bi)=$&half rise=1
    meas tran na when v({$here}.an)=$&half rise=1
    meas tran nb when v({$here}.bn)=$&half rise=1
    if $lead_b = 0
      let w$k = ((na - sa) - (nb - sb))*1e12
    else
      let w$k = ((na - sb) - (nb - sa))*1e12
    end
  end
end
let total = 0
foreach k 1 2 3 4 5 6 7
  let w$k = ($runs[1].w$k + $runs[2].w$k)/2
  let total = total + w$k
end
let msb_untrimmed = 254*w1/total
echo "d1_untrimmed_ps = $&w1"
echo "sum_ps = $&total"
echo "msb_untrimmed_lsb = $&msb_untrimmed"

* trim search: one step adds step to D1, in units of the sum over 254, and moves msb_lsb by 126/254 of it
let step = 0.585
let code = floor(32 + 254*(128 - msb_untrimmed)/(126*step) + 0.5)
if code > 63
  let code = 63
end
if code < 0
  let code = 0
end
* each run makes a new plot, so the figures carry over as variables
set trim = "$&code"
set sum_ps = "$&total"
set d1_untrimmed = "$&w1"
let w1_a = $runs[1].w1
set d1_a_untrimmed = "$&w1_a"

* stage 1 alone at the trim code, a leading, as it fires in the converter. The trim changes a
* line, and either decision runs its leading edge down the same slow line, so both decisions
* move alike. With all seven stages firing at once the trim steps came out 1 to 2 ps noisy.
alterparam code=$trim
alterparam others=0
alterparam first=0
reset
tran 10p 8n 0 10p
let half = v(vdd_ip)[0]/2
meas tran sa when v(xset.xf1.ai)=$&half rise=1
meas tran sb when v(xset.xf1.bi)=$&half rise=1
meas tran na when v(xset.xf1.an)=$&half rise=1
meas tran nb when v(xset.xf1.bn)=$&half rise=1
let w1_trimmed = $d1_untrimmed + ((na - sa) - (nb - sb))*1e12 - $d1_a_untrimmed
let msb_lsb = 254*w1_trimmed/($sum_ps - $d1_untrimmed + w1_trimmed)
echo "trim_code = $trim"
echo "d1_ps = $&w1_trimmed"
echo "msb_lsb = $&msb_lsb"
.endc
.end
