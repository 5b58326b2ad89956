bias_gen replica loops, return ratio and phase margin in both ranges

vsup vdd 0 {vdd}
vaux vdd_aux 0 {vdd}
iref vdd iref 10u
vrange range 0 0
xdrive1 range_b range vdd_aux 0 sg13g2_inv_1
xdrive2 coarse range_b vdd_aux 0 sg13g2_inv_1

xbias iref coarse vbn_fast vbn_off vbn_160 vbn_80 vbn_20 vbk vdd 0 bias_gen

* starving gates of each line, 12 fingers a unit, and wire
xload_fast 0 vbn_fast 0 0 sg13_lv_nmos w=348u l=0.5u ng=348
xload_off 0 vbn_off 0 0 sg13_lv_nmos w=120u l=0.5u ng=120
xload_160 0 vbn_160 0 0 sg13_lv_nmos w=84u l=0.5u ng=84
xload_80 0 vbn_80 0 0 sg13_lv_nmos w=12u l=0.5u ng=12
xload_20 0 vbn_20 0 0 sg13_lv_nmos w=36u l=0.5u ng=36
cwire_fast vbn_fast 0 50f
cwire_off vbn_off 0 50f
cwire_160 vbn_160 0 30f
cwire_80 vbn_80 0 50f
cwire_20 vbn_20 0 50f
* D1's slow line hangs off the 160 ps line through the trim bank, at code 32
xtrim vbn_160 vbn_d1 iref 0 0 0 0 0 vdd_aux vdd 0 trim_bank
xload_d1 0 vbn_d1 0 0 sg13_lv_nmos w=96u l=0.5u ng=96
cwire_d1 vbn_d1 0 25f
xload_keep vdd_aux vbk vdd_aux vdd_aux sg13_lv_pmos w=29u l=2u ng=58

* one unit leg a group, switch held on and drain at 0.7 vdd, for the range step
vleg_fast leg_fast 0 {0.7*vdd}
xsw_fast leg_fast vdd_aux mid_fast 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xleg_fast mid_fast vbn_fast 0 0 sg13_lv_nmos w=12u l=0.5u ng=12 as=4.36p ad=4.56p ps=28.72u pd=29.12u
vleg_off leg_off 0 {0.7*vdd}
xsw_off leg_off vdd_aux mid_off 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xleg_off mid_off vbn_off 0 0 sg13_lv_nmos w=12u l=0.5u ng=12 as=4.36p ad=4.56p ps=28.72u pd=29.12u
vleg_160 leg_160 0 {0.7*vdd}
xsw_160 leg_160 vdd_aux mid_160 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xleg_160 mid_160 vbn_160 0 0 sg13_lv_nmos w=12u l=0.5u ng=12 as=4.36p ad=4.56p ps=28.72u pd=29.12u
vleg_80 leg_80 0 {0.7*vdd}
xsw_80 leg_80 vdd_aux mid_80 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xleg_80 mid_80 vbn_80 0 0 sg13_lv_nmos w=12u l=0.5u ng=12 as=4.36p ad=4.56p ps=28.72u pd=29.12u
vleg_20 leg_20 0 {0.7*vdd}
xsw_20 leg_20 vdd_aux mid_20 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xleg_20 mid_20 vbn_20 0 0 sg13_lv_nmos w=12u l=0.5u ng=12 as=4.36p ad=4.56p ps=28.72u pd=29.12u

* test current into each replica drain, and a hold on each line that is
* open (1 Tohm) for the loop and closed (1 mohm) to remove the replica's feedback
iinj_fast 0 xbias.d_fast dc 0 ac 0
iinj_off 0 xbias.d_off dc 0 ac 0
iinj_160 0 xbias.d_160 dc 0 ac 0
iinj_80 0 xbias.d_80 dc 0 ac 0
iinj_20 0 xbias.d_20 dc 0 ac 0
rhold_fast vbn_fast hold_fast 1e12
rhold_off vbn_off hold_off 1e12
rhold_160 vbn_160 hold_160 1e12
rhold_80 vbn_80 hold_80 1e12
rhold_20 vbn_20 hold_20 1e12
vhold_fast hold_fast 0 0
vhold_off hold_off 0 0
vhold_160 hold_160 0 0
vhold_80 hold_80 0 0
vhold_20 hold_20 0 0

.control
set num_threads=1
set worst = 360
op
let level = v(vdd)
set supply = $&level
destroy $curplot

* 4:1 range step of each group's unit current
set step_error = 0
foreach group fast off 160 80 20
  alter vrange dc = 0
  op
  let unit = -i(vleg_{$group})
  set fine = $&unit
  destroy $curplot
  alter vrange dc = $supply
  op
  let unit = -i(vleg_{$group})
  let step = $fine/unit
  let error = max($step_error, 25*abs(step - 4))
  set step_error = $&error
  echo step_{$group} = $&step
  destroy $curplot
end
echo step_error_max_pct = $step_error
alter vrange dc = 0

foreach step 0 1
  set range = fine
  if $step > 0
    set range = coarse
    alter vrange dc = $supply
  end
  foreach group fast off 160 80 20
    op
    let level = v(vbn_{$group})
    set line = $&level
    destroy $curplot
    alter iinj_{$group} ac = 1

    * drain impedance with the loop closed
    ac dec 20 1 10g
    let closed = v(xbias.d_{$group})
    set closed_plot = $curplot

    * and with the line held at its operating point
    alter vhold_{$group} dc = $line
    alter rhold_{$group} = 1e-3
    ac dec 20 1 10g
    let killed = v(xbias.d_{$group})
    let loop = killed/{$closed_plot}.closed - 1
    let loop_mag = mag(loop)
    let loop_deg = 180*cph(loop)/pi
    * unity crossing, interpolated on log|T| between the two points around it
    let upper = floor(mean(loop_mag ge 1)*length(loop_mag) + 0.5)
    let lower = upper - 1
    let share = ln(loop_mag[lower])/(ln(loop_mag[lower]) - ln(loop_mag[upper]))
    let freq = real(frequency)
    let crossing_hz = freq[lower]*(freq[upper]/freq[lower])^share
    let crossing_deg = loop_deg[lower] + share*(loop_deg[upper] - loop_deg[lower])
    let margin = 180 + crossing_deg
    let crossing_khz = crossing_hz/1e3
    let gain_db = 20*log10(loop_mag[0])
    let worst = min($worst, margin)
    set worst = $&worst
    echo phase_margin_{$group}_{$range}_deg = $&margin
    echo crossing_{$group}_{$range}_khz = $&crossing_khz
    echo loop_gain_{$group}_{$range}_db = $&gain_db
    echo vbn_{$group}_{$range}_v = $line

    alter rhold_{$group} = 1e12
    alter iinj_{$group} ac = 0
    destroy $closed_plot
    destroy $curplot
  end
end
echo phase_margin_deg = $worst
.endc

.end
