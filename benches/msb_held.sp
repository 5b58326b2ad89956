* msb_held: MSB weight with the D1 code found at 1.2 V and 27 C, then held at this corner's supply and temperature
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

* the die's test: its own process at 1.2 V and 27 C, every stage at code 32.
* reset returns the corner's temperature, so it is set again after each one. steps of at most
* 10 ps keep a reading within about 0.05 LSB, where the project's 1 ns allows about 0.13 LSB of
* scatter from die to die, as much as the spread this bench holds.
alterparam supply=1.2
set runs = ( )
foreach lead_b 0 1
  alterparam first=$lead_b
  reset
  option temp=27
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
echo "msb_test_untrimmed_lsb = $&msb_untrimmed"

* first code from the nominal step, as in msb.sp
set step = 0.585
let code = floor(32 + 254*(128 - msb_untrimmed)/(126*$step) + 0.5)
if code > 63
  let code = 63
end
if code < 0
  let code = 0
end
set trim = "$&code"
set sum_ps = "$&total"
set d1_untrimmed = "$&w1"
set msb_untrimmed = "$&msb_untrimmed"

* stage 1 alone at code 32 and at that code, a leading, still at the test condition. alone it
* weighs a few ps less than with every stage firing, so only the difference of the two is used.
alterparam others=0
alterparam first=0
foreach i 1 2
  if $i = 1
    alterparam code=32
  else
    alterparam code=$trim
  end
  reset
  option temp=27
  tran 10p 8n 0 10p
  let half = v(vdd_ip)[0]/2
  meas tran sa when v(xset.xf1.ai)=$&half rise=1
  meas tran sb when v(xset.xf1.bi)=$&half rise=1
  meas tran na when v(xset.xf1.an)=$&half rise=1
  meas tran nb when v(xset.xf1.bn)=$&half rise=1
  let w1_alone = ((na - sa) - (nb - sb))*1e12
  set alone_$i = "$&w1_alone"
end
let w1_trimmed = $d1_untrimmed + $alone_2 - $alone_1
let msb_test = 254*w1_trimmed/($sum_ps - $d1_untrimmed + w1_trimmed)
echo "msb_test_lsb = $&msb_test"

* the code moved by this die's own step, measured between code 32 and the first code
let code = $trim
let msb_step = 126*$step/254
if code <> 32
  let msb_step = (msb_test - $msb_untrimmed)/(code - 32)
end
echo "trim_step_lsb = $&msb_step"
if msb_step > 0
  let code = code + floor((128 - msb_test)/msb_step + 0.5)
end
if code > 63
  let code = 63
end
if code < 0
  let code = 0
end
set held = "$&code"
echo "trim_code = $held"

* the code held at the corner's own supply and temperature, every stage firing
alterparam supply={vdd}
alterparam code=$held
alterparam others=1
set runs = ( )
foreach lead_b 0 1
  alterparam first=$lead_b
  reset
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
let msb_held = 254*w1/total
echo "d1_held_ps = $&w1"
echo "sum_held_ps = $&total"
echo "msb_held_lsb = $&msb_held"
.endc
.end
