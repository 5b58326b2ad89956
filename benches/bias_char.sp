bias_gen characterisation with delay-unit loads, fine and coarse range

.option method=gear reltol=1e-4

* supplies
vsup vdd 0 {vdd}
vaux vdd_aux 0 {vdd}
vref vdd_ref 0 {vdd}

* reference and range select
iref vdd_ref iref 10u
vrange range 0 pulse(0 {vdd} 30u 1n 1n 30u 200u)
xdrive1 range_b range vdd_aux 0 sg13g2_inv_1
xdrive2 coarse range_b vdd_aux 0 sg13g2_inv_1

xbias iref coarse vbn_fast vbp_fast vbn_off vbp_off vbn_80 vbp_80 vbn_20 vbp_20 vdd 0 bias_gen

* starving devices of each group, drains held at mid-supply
vdn_fast dn_fast 0 {vdd/2}
vdp_fast dp_fast 0 {vdd/2}
xln_fast dn_fast vbn_fast 0 0 sg13_lv_nmos w=10u l=1u ng=4 m=47
xlp_fast dp_fast vbp_fast vdd_aux vdd_aux sg13_lv_pmos w=20u l=1u ng=4 m=47

vdn_off dn_off 0 {vdd/2}
vdp_off dp_off 0 {vdd/2}
xln_off dn_off vbn_off 0 0 sg13_lv_nmos w=10u l=1u ng=4 m=8
xlp_off dp_off vbp_off vdd_aux vdd_aux sg13_lv_pmos w=20u l=1u ng=4 m=8

vdn_80 dn_80 0 {vdd/2}
vdp_80 dp_80 0 {vdd/2}
xln_80 dn_80 vbn_80 0 0 sg13_lv_nmos w=10u l=1u ng=4 m=31
xlp_80 dp_80 vbp_80 vdd_aux vdd_aux sg13_lv_pmos w=20u l=1u ng=4 m=31

vdn_20 dn_20 0 {vdd/2}
vdp_20 dp_20 0 {vdd/2}
xln_20 dn_20 vbn_20 0 0 sg13_lv_nmos w=10u l=1u ng=4 m=3
xlp_20 dp_20 vbp_20 vdd_aux vdd_aux sg13_lv_pmos w=20u l=1u ng=4 m=3

* three more fast units, drains held at 0.4, 0.6 and 0.8 V
vmn_040 mn_040 0 0.4
vmn_060 mn_060 0 0.6
vmn_080 mn_080 0 0.8
xmn_040 mn_040 vbn_fast 0 0 sg13_lv_nmos w=10u l=1u ng=4
xmn_060 mn_060 vbn_fast 0 0 sg13_lv_nmos w=10u l=1u ng=4
xmn_080 mn_080 vbn_fast 0 0 sg13_lv_nmos w=10u l=1u ng=4
vmp_040 mp_040 0 0.4
vmp_060 mp_060 0 0.6
vmp_080 mp_080 0 0.8
xmp_040 mp_040 vbp_fast vdd_aux vdd_aux sg13_lv_pmos w=20u l=1u ng=4
xmp_060 mp_060 vbp_fast vdd_aux vdd_aux sg13_lv_pmos w=20u l=1u ng=4
xmp_080 mp_080 vbp_fast vdd_aux vdd_aux sg13_lv_pmos w=20u l=1u ng=4

.control
set num_threads=1

* diode currents and cascode bias points are probed inside the cell by device name,
* so the deck needs the schematic netlist
save all
foreach group fast off 80 20
  save @n.xbias.xmnd_{$group}.nsg13_lv_nmos[ids] @n.xbias.xmpd_{$group}.nsg13_lv_pmos[ids]
end
foreach device mnc0 mnfc mnc_fast mnc_off mnc_80 mnc_20 mnsc_fast mnsc_off mnsc_80 mnsc_20
  save @n.xbias.x{$device}.nsg13_lv_nmos[vds] @n.xbias.x{$device}.nsg13_lv_nmos[vdss]
end
foreach device mpc0 mpc_fast mpc_off mpc_80 mpc_20 mpsc_fast mpsc_off mpsc_80 mpsc_20
  save @n.xbias.x{$device}.nsg13_lv_pmos[vds] @n.xbias.x{$device}.nsg13_lv_pmos[vdss]
end

tran 20n 90u
linearize

* fine to 30 us, coarse to 60 us, fine again to 90 us
* values are read at the end of each window on the 20 ns grid
let at_opening = 1499
let at_coarse = 2999
let at_fine = 4499
let into_coarse = (time gt 30u) * (time lt 59.9u)
let into_fine = (time gt 60u) * (time lt 89.9u)

let units_fast = 47
let units_off = 8
let units_80 = 31
let units_20 = 3
let count_fast = 9
let count_off = 1
let count_80 = 3
let count_20 = 6

* diode currents and range step
let step_error_max_pct = 0
foreach group fast off 80 20
  let diode_n = @n.xbias.xmnd_{$group}.nsg13_lv_nmos[ids]
  let diode_p = @n.xbias.xmpd_{$group}.nsg13_lv_pmos[ids]
  let mnd_{$group}_fine_ua = diode_n[at_fine]*1e6
  let mnd_{$group}_coarse_ua = diode_n[at_coarse]*1e6
  let mpd_{$group}_fine_ua = diode_p[at_fine]*1e6
  let mpd_{$group}_coarse_ua = diode_p[at_coarse]*1e6
  let step_{$group}_n = diode_n[at_fine]/diode_n[at_coarse]
  let step_{$group}_p = diode_p[at_fine]/diode_p[at_coarse]
  let step_error_max_pct = max(step_error_max_pct, 25*max(abs(step_{$group}_n - 4), abs(step_{$group}_p - 4)))
  let repeat_{$group}_ppm = max(abs(diode_n[at_opening]/diode_n[at_fine] - 1), abs(diode_p[at_opening]/diode_p[at_fine] - 1))*1e6
end

* group ratios against the fast group, and the largest error against the counts
let ratio_error_max_pct = 0
foreach group off 80 20
  let nominal = count_{$group}/count_fast
  let ratio_{$group}_n_fine = mnd_{$group}_fine_ua/mnd_fast_fine_ua
  let ratio_{$group}_n_coarse = mnd_{$group}_coarse_ua/mnd_fast_coarse_ua
  let ratio_{$group}_p_fine = mpd_{$group}_fine_ua/mpd_fast_fine_ua
  let ratio_{$group}_p_coarse = mpd_{$group}_coarse_ua/mpd_fast_coarse_ua
  foreach type n p
    foreach range fine coarse
      let error = 100*abs(ratio_{$group}_{$type}_{$range}/nominal - 1)
      let ratio_error_max_pct = max(ratio_error_max_pct, error)
    end
  end
end

* starving current of one unit at mid-supply, and settling to 0.1% after each change
let settle_max_us = 0
foreach group fast off 80 20
  foreach type n p
    let unit = abs(i(vd{$type}_{$group}))/units_{$group}
    let starve_{$type}_{$group}_fine_ua = unit[at_fine]*1e6
    let starve_{$type}_{$group}_coarse_ua = unit[at_coarse]*1e6
    let outside = abs(unit/unit[at_coarse] - 1) gt 1e-3
    let settle_vb{$type}_{$group}_coarse_us = (vecmax(time*outside*into_coarse) - 30u)*1e6
    let outside = abs(unit/unit[at_fine] - 1) gt 1e-3
    let settle_vb{$type}_{$group}_fine_us = (vecmax(time*outside*into_fine) - 60u)*1e6
    let settle_max_us = max(settle_max_us, max(settle_vb{$type}_{$group}_coarse_us, settle_vb{$type}_{$group}_fine_us))
  end
end

* fast-group unit at three drain voltages
foreach type n p
  foreach drain 040 060 080
    let unit = abs(i(vm{$type}_{$drain}))
    let map_{$type}_{$drain}_fine_ua = unit[at_fine]*1e6
    let map_{$type}_{$drain}_coarse_ua = unit[at_coarse]*1e6
    let map_{$type}_{$drain}_step = unit[at_fine]/unit[at_coarse]
  end
end

* saturation margin (vds - vdss) of the output, feed and pmos master cascodes,
* switched cascodes in the fine range only, and of the nmos master cascode
let casc_margin_fine_mv = 1e3
let casc_margin_coarse_mv = 1e3
foreach device mnfc mnc_fast mnc_off mnc_80 mnc_20
  let margin = @n.xbias.x{$device}.nsg13_lv_nmos[vds] - @n.xbias.x{$device}.nsg13_lv_nmos[vdss]
  let casc_margin_fine_mv = min(casc_margin_fine_mv, 1e3*min(margin[at_fine], margin[at_opening]))
  let casc_margin_coarse_mv = min(casc_margin_coarse_mv, 1e3*margin[at_coarse])
end
foreach device mpc0 mpc_fast mpc_off mpc_80 mpc_20
  let margin = abs(@n.xbias.x{$device}.nsg13_lv_pmos[vds]) - abs(@n.xbias.x{$device}.nsg13_lv_pmos[vdss])
  let casc_margin_fine_mv = min(casc_margin_fine_mv, 1e3*min(margin[at_fine], margin[at_opening]))
  let casc_margin_coarse_mv = min(casc_margin_coarse_mv, 1e3*margin[at_coarse])
end
foreach device mnsc_fast mnsc_off mnsc_80 mnsc_20
  let margin = @n.xbias.x{$device}.nsg13_lv_nmos[vds] - @n.xbias.x{$device}.nsg13_lv_nmos[vdss]
  let casc_margin_fine_mv = min(casc_margin_fine_mv, 1e3*min(margin[at_fine], margin[at_opening]))
end
foreach device mpsc_fast mpsc_off mpsc_80 mpsc_20
  let margin = abs(@n.xbias.x{$device}.nsg13_lv_pmos[vds]) - abs(@n.xbias.x{$device}.nsg13_lv_pmos[vdss])
  let casc_margin_fine_mv = min(casc_margin_fine_mv, 1e3*min(margin[at_fine], margin[at_opening]))
end
let margin = @n.xbias.xmnc0.nsg13_lv_nmos[vds] - @n.xbias.xmnc0.nsg13_lv_nmos[vdss]
let master_casc_margin_mv = 1e3*min(margin[at_fine], margin[at_coarse])

* block supply, reference included
let supply = -i(vsup) - i(vref)
let block_fine_ua = supply[at_fine]*1e6
let block_coarse_ua = supply[at_coarse]*1e6
let block_fine_uw = supply[at_fine]*v(vdd)[at_fine]*1e6

foreach line vbn_fast vbp_fast vbn_off vbp_off vbn_80 vbp_80 vbn_20 vbp_20
  let level = v({$line})
  let {$line}_fine_v = level[at_fine]
  let {$line}_coarse_v = level[at_coarse]
end

foreach group fast off 80 20
  print step_{$group}_n step_{$group}_p
  print mnd_{$group}_fine_ua mnd_{$group}_coarse_ua mpd_{$group}_fine_ua mpd_{$group}_coarse_ua
  print starve_n_{$group}_fine_ua starve_n_{$group}_coarse_ua starve_p_{$group}_fine_ua starve_p_{$group}_coarse_ua
  print settle_vbn_{$group}_coarse_us settle_vbn_{$group}_fine_us settle_vbp_{$group}_coarse_us settle_vbp_{$group}_fine_us
  print repeat_{$group}_ppm
end
foreach group off 80 20
  print ratio_{$group}_n_fine ratio_{$group}_n_coarse ratio_{$group}_p_fine ratio_{$group}_p_coarse
end
foreach type n p
  foreach drain 040 060 080
    print map_{$type}_{$drain}_fine_ua map_{$type}_{$drain}_coarse_ua map_{$type}_{$drain}_step
  end
end
foreach line vbn_fast vbp_fast vbn_off vbp_off vbn_80 vbp_80 vbn_20 vbp_20
  print {$line}_fine_v {$line}_coarse_v
end
print step_error_max_pct ratio_error_max_pct settle_max_us
print casc_margin_fine_mv casc_margin_coarse_mv master_casc_margin_mv
print block_fine_ua block_coarse_ua block_fine_uw
.endc

.end
