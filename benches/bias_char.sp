bias_gen characterisation with delay-unit loads, start-up and range changes

* supplies ramp up from zero, so the first window also shows start-up
vsup vdd 0 pwl(0 0 1u {vdd})
vaux vdd_aux 0 {vdd}
vref vdd_ref 0 pwl(0 0 1u {vdd})

* reference and range select
iref vdd_ref iref 10u
vrange range 0 pulse(0 {vdd} 40u 1n 1n 40u 200u)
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

* keeper gates of every unit
xload_keep vdd_aux vbk vdd_aux vdd_aux sg13_lv_pmos w=29u l=2u ng=58
cwire_keep vbk 0 50f

* one unit leg a line, switch held on and drain at 0.7 vdd
vleg_fast leg_fast 0 {0.7*vdd}
xsw_fast leg_fast vdd_aux mid_fast 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xleg_fast mid_fast vbn_fast 0 0 sg13_lv_nmos w=12u l=0.5u ng=12 as=4.36p ad=4.56p ps=28.72u pd=29.12u
vleg_off leg_off 0 {0.7*vdd}
xsw_off leg_off vdd_aux mid_off 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xleg_off mid_off vbn_off 0 0 sg13_lv_nmos w=12u l=0.5u ng=12 as=4.36p ad=4.56p ps=28.72u pd=29.12u
vleg_160 leg_160 0 {0.7*vdd}
vleg_80 leg_80 0 {0.7*vdd}
xsw_160 leg_160 vdd_aux mid_160 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsw_80 leg_80 vdd_aux mid_80 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xleg_160 mid_160 vbn_160 0 0 sg13_lv_nmos w=12u l=0.5u ng=12 as=4.36p ad=4.56p ps=28.72u pd=29.12u
xleg_80 mid_80 vbn_80 0 0 sg13_lv_nmos w=12u l=0.5u ng=12 as=4.36p ad=4.56p ps=28.72u pd=29.12u
vleg_d1 leg_d1 0 {0.7*vdd}
xsw_d1 leg_d1 vdd_aux mid_d1 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xleg_d1 mid_d1 vbn_d1 0 0 sg13_lv_nmos w=12u l=0.5u ng=12 as=4.36p ad=4.56p ps=28.72u pd=29.12u
vleg_20 leg_20 0 {0.7*vdd}
xsw_20 leg_20 vdd_aux mid_20 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xleg_20 mid_20 vbn_20 0 0 sg13_lv_nmos w=12u l=0.5u ng=12 as=4.36p ad=4.56p ps=28.72u pd=29.12u

* one keeper, its switch held on and its drain at 0.7 vdd
vleg_keep leg_keep 0 {0.7*vdd}
xkeep keep_mid vbk vdd_aux vdd_aux sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xkeep_sw leg_keep 0 keep_mid vdd_aux sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

.control
set num_threads=1
* replica currents are probed inside the cell by device name, so the deck needs the schematic netlist
save @n.xbias.xmnx_fast.nsg13_lv_nmos[ids] @n.xbias.xmnx_off.nsg13_lv_nmos[ids]
save @n.xbias.xmnx_160.nsg13_lv_nmos[ids] @n.xbias.xmnx_80.nsg13_lv_nmos[ids] @n.xbias.xmnx_20.nsg13_lv_nmos[ids]
save vdd vbn_fast vbn_off vbn_160 vbn_d1 vbn_80 vbn_20 vbk i(vsup) i(vref) i(vleg_fast) i(vleg_off) i(vleg_160) i(vleg_d1) i(vleg_80) i(vleg_20) i(vleg_keep)
tran 20n 120u
linearize

* fine to 40 us (start-up included), coarse to 80 us, fine again to 120 us
let at_coarse = 3999
let at_fine = 5999
let into_fine_first = (time gt 1u) * (time lt 39.9u)
let into_coarse = (time gt 40u) * (time lt 79.9u)
let into_fine = (time gt 80u) * (time lt 119.9u)

* unit currents, step, and settling to 0.1% of the current after a range change
* and from the start of the supply ramp
let settle_max_us = 0
let startup_max_us = 0
let step_error_max_pct = 0
foreach group fast off 160 d1 80 20
  let unit = -i(vleg_{$group})
  let unit_{$group}_fine_ua = unit[at_fine]*1e6
  let unit_{$group}_coarse_ua = unit[at_coarse]*1e6
  let step_{$group} = unit[at_fine]/unit[at_coarse]
  let step_error_max_pct = max(step_error_max_pct, 25*abs(step_{$group} - 4))
  let outside = abs(unit/unit[at_fine] - 1) gt 1e-3
  let startup_{$group}_us = vecmax(time*outside*into_fine_first)*1e6
  let settle_{$group}_fine_us = (vecmax(time*outside*into_fine) - 80u)*1e6
  let outside = abs(unit/unit[at_coarse] - 1) gt 1e-3
  let settle_{$group}_coarse_us = (vecmax(time*outside*into_coarse) - 40u)*1e6
  let settle_max_us = max(settle_max_us, max(settle_{$group}_fine_us, settle_{$group}_coarse_us))
  let startup_max_us = max(startup_max_us, startup_{$group}_us)
  let level = v(vbn_{$group})
  let vbn_{$group}_fine_v = level[at_fine]
  let vbn_{$group}_coarse_v = level[at_coarse]
end

* the replicas themselves (D1's line has none: it follows the 160 ps line)
foreach group fast off 160 80 20
  let replica = @n.xbias.xmnx_{$group}.nsg13_lv_nmos[ids]
  let replica_{$group}_fine_ua = replica[at_fine]*1e6
  let replica_step_{$group} = replica[at_fine]/replica[at_coarse]
end

* group ratios against the fast group (nominal 2/15, 1/5, 1/3 and 2/3)
let ratio_error_max_pct = 0
let nominal_off = 2/15
let nominal_160 = 1/5
let nominal_80 = 1/3
let nominal_20 = 2/3
foreach group off 160 80 20
  foreach range fine coarse
    let ratio_{$group}_{$range} = unit_{$group}_{$range}_ua/unit_fast_{$range}_ua
    let ratio_error_max_pct = max(ratio_error_max_pct, 100*abs(ratio_{$group}_{$range}/nominal_{$group} - 1))
  end
end

* keeper current, both ranges
let keep = i(vleg_keep)
let keeper_fine_ua = keep[at_fine]*1e6
let keeper_coarse_ua = keep[at_coarse]*1e6
let vbk_v = v(vbk)[at_fine]

* block supply, reference included
let supply = -i(vsup) - i(vref)
let block_fine_ua = supply[at_fine]*1e6
let block_coarse_ua = supply[at_coarse]*1e6
let block_fine_uw = supply[at_fine]*v(vdd)[at_fine]*1e6

foreach group fast off 160 d1 80 20
  print unit_{$group}_fine_ua unit_{$group}_coarse_ua step_{$group}
  print settle_{$group}_coarse_us settle_{$group}_fine_us startup_{$group}_us
  print vbn_{$group}_fine_v vbn_{$group}_coarse_v
end
foreach group fast off 160 80 20
  print replica_{$group}_fine_ua replica_step_{$group}
end
foreach group off 160 80 20
  print ratio_{$group}_fine ratio_{$group}_coarse
end
print keeper_fine_ua keeper_coarse_ua vbk_v
print step_error_max_pct ratio_error_max_pct settle_max_us startup_max_us
print block_fine_ua block_coarse_ua block_fine_uw
.endc

.end
