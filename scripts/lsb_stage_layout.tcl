# run by make in Magic's batch mode; LSB_STAGE_GDS names the output

set gds_out $env(LSB_STAGE_GDS)
set stdcells $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds

drc off
crashbackups stop
gds readonly true
gds read $stdcells

# drawing

proc snap {v} { return [expr {round($v * 200) / 200.0}] }

proc rect {layer x0 y0 x1 y1} {
    box [snap [expr {min($x0, $x1)}]]um [snap [expr {min($y0, $y1)}]]um \
        [snap [expr {max($x0, $x1)}]]um [snap [expr {max($y0, $y1)}]]um
    paint $layer
}

proc hwire {layer y x0 x1 {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x0, $x1) - $h}] [expr {$y - $h}] [expr {max($x0, $x1) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y0 y1 {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y0, $y1) - $h}] [expr {$x + $h}] [expr {max($y0, $y1) + $h}]
}

# one cut with pads on both metals; wx, wy up to 0.6 keep it a single cut
proc via {n x y {wx 0.3} {wy 0.3}} {
    rect via$n [expr {$x - $wx / 2.0}] [expr {$y - $wy / 2.0}] [expr {$x + $wx / 2.0}] [expr {$y + $wy / 2.0}]
}

# via1 and via2 stacked, with a middle pad large enough for Metal2's area rule
proc stack12 {x y} {
    via 1 $x $y
    via 2 $x $y 0.3 0.5
}

proc stack13 {x y} {
    via 1 $x $y
    via 2 $x $y 0.3 0.5
    via 3 $x $y 0.3 0.5
}

proc pin {name layer x y} {
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $name c $layer
    port make
}

# a substrate tie under a Metal1 rail (centre y, 0.44 high)
proc vss_rail {x0 x1 y} {
    rect metal1 $x0 [expr {$y - 0.22}] $x1 [expr {$y + 0.22}]
    rect psd [expr {$x0 + 0.3}] [expr {$y - 0.15}] [expr {$x1 - 0.3}] [expr {$y + 0.15}]
    rect psc [expr {$x0 + 0.37}] [expr {$y - 0.08}] [expr {$x1 - 0.37}] [expr {$y + 0.08}]
}

proc vdd_rail {x0 x1 y} {
    rect metal1 $x0 [expr {$y - 0.22}] $x1 [expr {$y + 0.22}]
    rect nsd [expr {$x0 + 0.3}] [expr {$y - 0.15}] [expr {$x1 - 0.3}] [expr {$y + 0.15}]
    rect nsc [expr {$x0 + 0.37}] [expr {$y - 0.08}] [expr {$x1 - 0.37}] [expr {$y + 0.08}]
}

# an instance with the child's origin at X Y; mirrored ones are x -> X - x
proc place {cell name x y {mirror 0}} {
    box 0um 0um 0um 0um
    if {!$mirror} {
        getcell $cell child 0 0 parent [snap $x] [snap $y]
    } else {
        # placed aside first, because Magic refuses an instance on an exact copy of itself
        getcell $cell child 0 0 parent 1000 [snap $y]
        lassign [box values] x0 y0 x1 y1
        sideways
        move w [snap [expr {$x0 + $x1 - 1000 - $x}]]um
    }
    identify $name
}

proc begin {cell} {
    set ::here $cell
    load $cell
}

# devices

# mos NAME n|p W L NF X Y ?SIDE? ?COVER?: W per finger, centred at X Y. N devices get their gate contacts on
# top and p devices at the bottom, so facing rows share one channel for the gate wires; SIDE overrides that.
# COVER is the percentage of each source and drain column that carries contacts.
proc mos {name type w l nf x y {side ""} {cover 100}} {
    if {$side eq ""} { set side [expr {$type eq "n" ? "top" : "bottom"}] }
    set key $type,$w,$l,$nf,$side,$cover
    if {![info exists ::generated($key)]} {
        set top [expr {$side eq "top"}]
        set device [expr {$type eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
        set cell [magic::gencell_makecell sg13g2::$device w $w l $l nf $nf m 1 diffcov $cover \
                      topc $top botc [expr {!$top}] viasrc 0 viadrn 0 viagate 0]
        load $cell
        findlabel [expr {$nf == 1 ? "D" : "D0"}]
        lassign [box values] lx ly
        set ::generated($key) [list $cell $lx $ly]
        load $::here
    }
    lassign $::generated($key) cell lx ly
    set pitch [expr {$l + 0.38}]
    box 0um 0um 0um 0um
    getcell $cell child [expr {$lx + $nf * $pitch / 2.0}] $ly parent [snap $x] [snap $y]
    identify $name
    set ::device($name) [list $type $w $l $nf [snap $x] [snap $y] $side $cover]
}

# contact column K (0 to NF) of a device, and the gate contact of finger K
proc col {name k} {
    lassign $::device($name) type w l nf x y
    set pitch [expr {$l + 0.38}]
    return [snap [expr {$x - $nf * $pitch / 2.0 + $k * $pitch}]]
}

proc gx {name {k 0}} {
    lassign $::device($name) type w l nf x y
    return [snap [expr {[col $name $k] + ($l + 0.38) / 2.0}]]
}

proc gy {name} {
    lassign $::device($name) type w l nf x y side
    if {$side eq "top"} { return [snap [expr {$y + $w / 2.0 + 0.22}]] }
    return [snap [expr {$y - $w / 2.0 - 0.22}]]
}

# ends of a contact column's Metal1
proc ctop {name} {
    lassign $::device($name) type w l nf x y side cover
    return [snap [expr {$y + max(0.08, ($w / 2.0 - 0.07) * $cover / 100.0)}]]
}

proc cbot {name} {
    lassign $::device($name) type w l nf x y side cover
    return [snap [expr {$y - max(0.08, ($w / 2.0 - 0.07) * $cover / 100.0)}]]
}

# column K down to the VSS rail or up to the VDD rail
proc to_rail {name k rail} {
    set x [col $name $k]
    lassign $::device($name) type
    if {$type eq "n"} {
        rect metal1 [expr {$x - 0.13}] $rail [expr {$x + 0.13}] [expr {[cbot $name] + 0.1}]
    } else {
        rect metal1 [expr {$x - 0.13}] [expr {[ctop $name] - 0.1}] [expr {$x + 0.13}] $rail
    }
}

# gate pads of all fingers joined by Metal1, grown away from the channel
proc join_gates {name} {
    lassign $::device($name) type w l nf x y side
    set y [gy $name]
    set h [expr {max(0.23, ($l - 0.04) / 2.0)}]
    set grow [expr {$side eq "top" ? 0.1 : -0.1}]
    set y0 [expr {min($y - 0.08, $y - 0.08 + $grow)}]
    set y1 [expr {max($y + 0.08, $y + 0.08 + $grow)}]
    rect metal1 [expr {[gx $name 0] - $h}] $y0 [expr {[gx $name [expr {$nf - 1}]] + $h}] $y1
}

# drain vias sit 0.1 inside the column's end that faces the channel
proc drain_via_n {name} { return [snap [expr {[ctop $name] - 0.25}]] }
proc drain_via_p {name} { return [snap [expr {[cbot $name] + 0.25}]] }

# n and p device of one column joined at column K by Metal2
proc drain_spine {n p k} {
    set xn [col $n $k]
    set xp [col $p $k]
    set yn [drain_via_n $n]
    set yp [drain_via_p $p]
    via 1 $xn $yn
    via 1 $xp $yp
    rect metal2 [expr {min($xn, $xp) - 0.15}] [expr {$yn - 0.15}] [expr {max($xn, $xp) + 0.15}] [expr {$yp + 0.15}]
}

proc gate_strap {n p} {
    rect metal1 [expr {[gx $n] - 0.13}] [expr {[gy $n] - 0.08}] [expr {[gx $n] + 0.13}] [expr {[gy $p] + 0.08}]
}

# Metal2 from a drain spine across the channel to a gate strap
proc spine_to_gate {x y gate} {
    set xv [expr {$gate + ($x < $gate ? -0.6 : 0.6)}]
    hwire metal2 $y $x $xv
    via 1 $xv $y
    hwire metal1 $y $xv $gate
}

# delay unit: in out x vbn vbk rearm_b vdd vss

set unit_width 18.8
array set unit_pin {in {13.75 3.2} rearm_b {13.6 10.3} vbk {8.8 11.0} vbn {0.45 1.23} out {18.055 5.0}}

proc draw_delay_unit {} {
    begin delay_unit
    set nt 3.0
    set pb 4.6
    set w $::unit_width

    # n row, tops aligned but for the starving device
    mos mns n 1 0.5 12 6.43 [expr {$nt - 1.0}] bottom 20
    mos mn1 n 2 0.13 1 12.8 [expr {$nt - 1.0}]
    mos mnd1 n 1 0.13 1 14.6 [expr {$nt - 0.5}]
    mos mnd2 n 2 0.13 1 16.2 [expr {$nt - 1.0}]
    mos mno n 1 0.13 1 17.8 [expr {$nt - 0.5}]

    # p row, bottoms aligned
    mos mpk p 0.5 2 1 8.8 [expr {$pb + 0.25}]
    mos mpks p 0.5 0.13 1 11.25 [expr {$pb + 0.25}]
    mos mpr p 1 0.13 1 12.8 [expr {$pb + 0.5}]
    mos mpd1 p 4 0.13 1 14.6 [expr {$pb + 2.0}]
    mos mpd2 p 0.5 0.13 1 16.2 [expr {$pb + 0.25}]
    mos mpo p 2 0.13 1 17.8 [expr {$pb + 1.0}]

    # rails and well
    vss_rail 0 $w 0.22
    vdd_rail 0 $w 9.42
    rect nwell 0 3.9 $w 9.95
    foreach name {mnd1 mnd2 mno} { to_rail $name 0 0.3 }
    foreach name {mpk mpr mpd1 mpd2 mpo} { to_rail $name 0 9.3 }

    # starving device: gates joined below it, sources down to the rail on Metal2 across the gate strap,
    # and m on Metal1 above it. m is kept small because its charge is shared with x at every edge.
    join_gates mns
    for {set k 0} {$k <= 12} {incr k 2} {
        via 1 [col mns $k] [cbot mns]
        via 1 [col mns $k] 0.22
        vwire metal2 [col mns $k] 0.22 [cbot mns]
    }
    for {set k 1} {$k <= 11} {incr k 2} {
        rect metal1 [expr {[col mns $k] - 0.13}] [expr {[ctop mns] - 0.1}] [expr {[col mns $k] + 0.13}] 2.8
    }
    hwire metal1 2.8 [col mns 1] [col mn1 0] 0.2

    # x: input drain, re-arm drain, keeper drain, first inverter's gate
    set x [col mn1 1]
    via 1 $x 2.8
    via 1 $x 5.1
    vwire metal2 $x 2.8 5.3
    rect metal1 [expr {[col mpks 1] - 0.13}] [ctop mpks] [expr {[col mpks 1] + 0.13}] 5.45
    via 1 [col mpks 1] 5.3
    hwire metal2 5.3 [col mpks 1] $x
    hwire metal2 3.75 $x 14.0
    via 1 14.0 3.75
    hwire metal1 3.75 14.0 [gx mnd1] 0.26

    # inverters
    foreach {n p} {mnd1 mpd1 mnd2 mpd2 mno mpo} {
        gate_strap $n $p
        drain_spine $n $p 1
    }
    foreach {from to} {mnd1 mnd2 mnd2 mno} {
        set xv [expr {[gx $to] - 0.6}]
        hwire metal2 3.75 [col $from 1] $xv
        via 1 $xv 3.75
        hwire metal1 3.75 $xv [gx $to] 0.26
    }

    # k: keeper bias device into the keeper switch
    hwire metal1 4.85 [col mpk 1] [col mpks 0] 0.26

    # d1 back to the keeper switch, over x on Metal3
    set d1 [col mnd1 1]
    via 2 $d1 4.38 0.3 0.3
    hwire metal3 4.38 $d1 [gx mpks]
    rect metal1 [expr {[gx mpks] - 0.15}] 4.15 [expr {[gx mpks] + 0.15}] 4.46
    stack12 [gx mpks] 4.305

    # in: gate of the input device, brought up to Metal4
    lassign $::unit_pin(in) xi yi
    set gin [gy mn1]
    rect metal1 [gx mn1] [expr {$gin - 0.08}] $xi [expr {$gin + 0.08}]
    foreach n {1 2 3} { via $n $xi $yi 0.5 0.3 }
    pin in metal4 $xi $yi

    # rearm_b: re-arm gate, up to the top edge on Metal2
    lassign $::unit_pin(rearm_b) xr yr
    set gr [gy mpr]
    rect metal1 [gx mpr] [expr {$gr - 0.08}] [expr {$xr + 0.15}] [expr {$gr + 0.08}]
    via 1 $xr $gr
    vwire metal2 $xr $gr $yr
    via 2 $xr $yr 0.3 0.5
    pin rearm_b metal3 $xr $yr

    # vbk: keeper bias gate, up to the top edge
    lassign $::unit_pin(vbk) xk yk
    join_gates mpk
    via 1 $xk [expr {[gy mpk] - 0.05}]
    vwire metal2 $xk [expr {[gy mpk] - 0.05}] $yk
    via 2 $xk $yk 0.3 0.5
    pin vbk metal3 $xk $yk

    # vbn: starving gates, out at the left end
    lassign $::unit_pin(vbn) xv yv
    rect metal1 0.3 [expr {[gy mns] - 0.18}] [gx mns 0] [expr {[gy mns] + 0.08}]
    via 1 $xv $yv
    via 2 $xv $yv 0.3 0.5
    pin vbn metal3 $xv $yv

    lassign $::unit_pin(out) xo yo
    via 2 $xo $yo 0.3 0.5
    pin out metal3 $xo $yo

    pin x metal2 $x 3.75
    pin vss metal1 1.0 0.22
    pin vdd metal1 1.0 9.42
}

# charge capacitor of a unit: an NMOS whose gate is x and whose source and drain are the unit's input,
# drawn in the unit's own coordinates beside the switch, between m's bus and the well, and placed over
# each unit. The input comes over on Metal3, away from m's bus, because its edge kicks m through any
# wire alongside.
set charge_cap_size {0.2 0.46}

proc draw_charge_cap {} {
    begin charge_cap
    lassign $::charge_cap_size w l
    set y [expr {[gy mn1] + 0.15}]
    mos mc n $w $l 1 11.6 $y

    # source and drain joined across the gate, then up to Metal3 clear of the gate pad and of m
    set xs [expr {[col mc 1] + 0.3}]
    set ys [expr {$y + 0.03}]
    rect metal1 [col mc 0] [expr {$y - 0.1}] $xs [expr {$y + 0.06}]
    rect metal1 [col mc 1] [expr {$y - 0.1}] $xs [expr {$y + 0.16}]
    via 1 $xs $ys 0.3 0.26
    via 2 $xs $ys 0.3 0.5
    lassign $::unit_pin(in) xi yi
    hwire metal3 $yi $xs $xi

    # gate up past the spacing of the joined columns, then on Metal1 to x's spine at the switch drain
    set yx [expr {$y + 0.52}]
    rect metal1 [expr {[gx mc] - 0.25}] [gy mc] [expr {[gx mc] + 0.25}] [expr {$yx + 0.08}]
    hwire metal1 $yx [gx mc] [col mn1 1] 0.16
    via 1 [col mn1 1] $yx
}

# arbiter: the half for input a lies left of the axis (x < 0); the b half is its mirror image

set arbiter_half_width 8.3
set arbiter_pickup -1.5

proc draw_arbiter_half {} {
    begin arbiter_half
    set nt 4.0
    set pb 5.6
    set w $::arbiter_half_width
    set ch 4.8

    # columns from the axis outwards: latch, input, filter, grant, output
    mos nf n 3 0.18 1 -0.9 [expr {$nt - 1.5}]
    mos pf p 4 0.13 1 -0.9 [expr {$pb + 2.0}]
    mos nr n 3 0.18 1 -2.5 [expr {$nt - 1.5}]
    mos pr p 1 0.13 1 -2.5 [expr {$pb + 0.5}]
    mos fn n 0.3 0.13 1 -4.1 [expr {$nt - 0.15}]
    mos fp p 1 0.13 1 -4.1 [expr {$pb + 0.5}]
    mos ni n 2 0.13 1 -5.7 [expr {$nt - 1.0}]
    mos ip p 0.5 0.13 1 -5.7 [expr {$pb + 0.25}]
    mos on n 1 0.13 1 -7.3 [expr {$nt - 0.5}]
    mos op p 8 0.13 1 -7.3 [expr {$pb + 4.0}]

    vss_rail -$w 0 0.22
    vdd_rail -$w 0 14.42
    rect nwell -$w 4.9 0 14.95
    foreach {name k} {nr 0 fn 1 ni 1 on 1} { to_rail $name $k 0.3 }
    foreach {name k} {pf 0 pr 1 ip 1 op 1} { to_rail $name $k 14.3 }
    foreach {n p} {nf pf nr pr fn fp ni ip on op} { gate_strap $n $p }

    # latch stack
    hwire metal1 2.5 [col nf 0] [col nr 1] 0.26

    # latch: spine at the axis, then over to the re-arm device and the filter gate on Metal3
    drain_spine nf pf 1
    set spine [snap [expr {([col nf 1] + [col pf 1]) / 2.0}]]
    rect metal2 [expr {$spine - 0.15}] [drain_via_n nf] [expr {$spine + 0.15}] 6.35
    via 2 $spine 6.2
    set leg [expr {[gx fn] + 0.45}]
    hwire metal3 6.2 $spine $leg
    stack12 [col pr 0] 6.2
    vwire metal3 $leg 6.2 $ch
    stack12 $leg $ch
    hwire metal1 $ch $leg [gx fn]

    # other half's latch: its gate strap, the filter source, and a pickup for the crossing tracks
    set pickup $::arbiter_pickup
    hwire metal1 $ch [gx nf] $pickup
    via 1 $pickup $ch
    vwire metal2 $pickup 4.4 7.0
    hwire metal2 7.0 $pickup [col fp 1]
    rect metal1 [expr {[col fp 1] - 0.13}] [ctop fp] [expr {[col fp 1] + 0.13}] 7.15
    via 1 [col fp 1] 7.0

    # input gate, brought up to Metal4
    stack13 [gx nr] $ch

    # filter, grant and output
    drain_spine fn fp 0
    spine_to_gate [col fn 0] $ch [gx ni]
    drain_spine ni ip 0
    spine_to_gate [col ni 0] $ch [gx on]
    drain_spine on op 0

    set ::arbiter_spine $spine
    set ::arbiter_input [list [gx nr] $ch]
    set ::arbiter_grant [list [col op 0] $ch]
}

proc draw_arbiter {} {
    begin arbiter
    place arbiter_half left 0 0
    place arbiter_half right 0 0 1

    # crossing tracks of equal length, each from a latch spine to the other half's pickup. Both lie
    # between the spine's and the pickup's ends, so their vertical parts add up to the same length.
    foreach {side y} {-1 4.5 1 5.05} {
        set from [expr {$side * $::arbiter_spine}]
        set to [expr {-$side * $::arbiter_pickup}]
        via 2 $from $y
        via 2 $to $y
        hwire metal3 $y $from $to
    }

    foreach {name side layer point} [list a 1 metal4 $::arbiter_input b -1 metal4 $::arbiter_input \
                                         ga 1 metal2 $::arbiter_grant gb -1 metal2 $::arbiter_grant] {
        lassign $point x y
        set x [expr {$side * $x}]
        rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        pin $name $layer $x $y
    }
    rect metal1 -1 0 1 0.44
    pin vss metal1 0 0.22
    rect metal1 -1 14.2 1 14.64
    pin vdd metal1 0 14.42
}

# swap multiplexer: the half that drives lead lies left of the axis, the half that drives lag mirrors it.
# A half holds, from the axis outwards, the quarter fed by ga, the output gate and the quarter fed by gb.

set mux_nt 4.0
set mux_pb 8.0
# channel levels: the quarters' outputs on Metal2 at the first and last, the inputs on Metal4 between
set mux_levels {4.65 5.2 5.75 6.3 6.85 7.4}

# a two-input NAND of the quarter: ns and ps on input g, nd and pd on input a, output spine at nd's middle column
proc draw_quarter {prefix xns xnd} {
    set nt $::mux_nt
    set pb $::mux_pb
    set dir [expr {$xnd > $xns ? 1 : -1}]
    set ns ${prefix}ns
    set nd ${prefix}nd
    set ps ${prefix}ps
    set pd ${prefix}pd
    mos $ns n 3 0.13 2 $xns [expr {$nt - 1.5}]
    mos $nd n 1.5 0.3 2 $xnd [expr {$nt - 0.75}]
    mos $ps p 4 0.13 1 $xns [expr {$pb + 2.0}]
    mos $pd p 0.3 0.13 1 [expr {$xnd + $dir * 0.255}] [expr {$pb + 0.15}]

    to_rail $ns 0 0.3
    to_rail $ns 2 0.3
    to_rail $ps [expr {$dir > 0 ? 0 : 1}] 12.7
    to_rail $pd [expr {$dir > 0 ? 1 : 0}] 12.7

    # stack: nd's outer columns to ns's middle one
    set ys [expr {$nt - 1.1}]
    foreach x [list [col $nd 0] [col $nd 2] [col $ns 1]] { via 1 $x $ys }
    hwire metal2 $ys [col $ns 1] [col $nd [expr {$dir > 0 ? 2 : 0}]]

    # output: nd's middle column up to pd, pd bridged to ps on Metal1
    set xq [col $nd 1]
    via 1 $xq [expr {$nt - 0.32}]
    rect metal1 [expr {$xq - 0.15}] [expr {$pb + 0.05}] [expr {$xq + 0.15}] [expr {$pb + 0.6}]
    via 1 $xq [expr {$pb + 0.45}]
    vwire metal2 $xq [expr {$nt - 0.32}] [expr {$pb + 0.45}]
    set xpq [col $ps [expr {$dir > 0 ? 1 : 0}]]
    rect metal1 [expr {min($xq, $xpq) - 0.13}] [expr {$pb + 0.05}] [expr {max($xq, $xpq) + 0.13}] [expr {$pb + 0.25}]

    join_gates $nd
    join_gates $ns
    rect metal1 [expr {[gx $pd] - 0.13}] [expr {$nt + 0.14}] [expr {[gx $pd] + 0.13}] [expr {$pb - 0.14}]
    rect metal1 [expr {$xns - 0.13}] [expr {$nt + 0.14}] [expr {$xns + 0.13}] [expr {$pb - 0.14}]
}

proc draw_mux_half {} {
    begin mux_half
    set nt $::mux_nt
    set pb $::mux_pb
    lassign $::mux_levels l1 l2 l3 l4 l5 l6

    draw_quarter qi -1.0 -2.9
    draw_quarter qo -12.2 -10.3

    # output gate: two series pairs, their inputs crossed
    foreach {name x} {n2 -4.7 n1 -5.8 n3 -7.35 n4 -8.45} { mos $name n 0.4 0.13 1 $x [expr {$nt - 0.2}] }
    foreach {name x} {p1 -5.8 p2 -7.35} { mos $name p 2.8 0.13 1 $x [expr {$pb + 1.4}] }
    set yb [expr {$nt - 0.2}]
    foreach {a ka b kb} {n2 0 n1 1 n1 0 n3 1 n3 0 n4 1} { hwire metal1 $yb [col $a $ka] [col $b $kb] 0.26 }
    to_rail n2 1 0.3
    to_rail n4 0 0.3
    to_rail p1 1 12.7
    to_rail p2 0 12.7
    hwire metal1 [expr {$pb + 0.5}] [col p1 0] [col p2 1] 0.26
    foreach {n p} {n1 p1 n3 p2} { gate_strap $n $p }
    rect metal1 [expr {[gx n2] - 0.13}] [expr {$nt + 0.14}] [expr {[gx n2] + 0.13}] [expr {$l6 + 0.15}]
    rect metal1 [expr {[gx n4] - 0.13}] [expr {$nt + 0.14}] [expr {[gx n4] + 0.13}] [expr {$l1 + 0.15}]

    # quarter outputs into the output gate
    hwire metal2 $l1 [col qind 1] [gx n4]
    foreach name {n1 n4} { via 1 [gx $name] $l1 }
    hwire metal2 $l6 [col qond 1] [gx n2]
    foreach name {n3 n2} { via 1 [gx $name] $l6 }

    # output across the channel on Metal3, then outwards to the point above the delay unit's centre
    set xo [snap [expr {([col n1 0] + [col n3 1]) / 2.0}]]
    stack12 $xo $yb
    stack12 $xo [expr {$pb + 0.5}]
    vwire metal3 $xo $yb [expr {$pb + 0.5}]
    set xd [expr {-$::unit_width / 2.0}]
    hwire metal3 $yb $xo $xd
    via 3 $xd $yb

    vss_rail -13.5 0 0.22
    vdd_rail -13.5 0 12.82
    rect nwell -13.5 [expr {$pb - 0.7}] 0 13.35

    # each quarter's inputs: g on its strap, a beside its strap, clear of the output spine
    set ::mux_inputs [list \
        [list [gx qips] [gx qips]] [list [gx qipd] [expr {[col qind 1] - 0.9}]] \
        [list [gx qops] [gx qops]] [list [gx qopd] [expr {[col qond 1] + 0.9}]]]
}

# input of a quarter from a Metal4 track: a stack on the gate strap, or beside it for the a input
proc mux_input {strap x y} {
    if {$strap != $x} { hwire metal1 $y $strap $x }
    via 1 $x $y
    via 2 $x $y 0.3 0.5
    via 3 $x $y
}

proc draw_swap_mux {} {
    begin swap_mux
    place mux_half lead_half 0 0
    place mux_half lag_half 0 0 1
    lassign $::mux_levels l1 l2 l3 l4 l5 l6

    # tracks across both halves: ga and gb to the same quarter on each side, a and b to the
    # inner quarter on their own side and the outer one on the other. ga's track runs as far out
    # as gb's, so the two grants carry the same wire.
    lassign $::mux_inputs qi_g qi_a qo_g qo_a
    set span [expr {-[lindex $qo_g 1]}]
    foreach {net level left right} [list ga $l2 $qi_g $qi_g a $l3 $qi_a $qo_a b $l4 $qo_a $qi_a gb $l5 $qo_g $qo_g] {
        lassign $left strap x
        mux_input $strap $x $level
        lassign $right strap x1
        mux_input [expr {-$strap}] [expr {-$x1}] $level
        if {$net eq "ga" || $net eq "gb"} {
            hwire metal4 $level -$span $span
        } else {
            hwire metal4 $level $x [expr {-$x1}]
        }
        pin $net metal4 $x $level
    }
    foreach {net side} {lead -1 lag 1} {
        set x [expr {$side * $::unit_width / 2.0}]
        rect metal4 [expr {$x - 0.15}] [expr {$::mux_nt - 0.45}] [expr {$x + 0.15}] [expr {$::mux_nt + 0.05}]
        pin $net metal4 $x [expr {$::mux_nt - 0.2}]
    }
    rect metal1 -1 0 1 0.44
    pin vss metal1 0 0.22
    rect metal1 -1 12.6 1 13.04
    pin vdd metal1 0 12.82
}

# hold chain: kit inverters in a row, input at the left end

set hold_cells {sg13g2_inv_1 sg13g2_inv_1 sg13g2_inv_1 sg13g2_inv_1 sg13g2_inv_1 sg13g2_inv_1 sg13g2_inv_2 sg13g2_inv_4}

proc draw_hold_chain {} {
    set widths {}
    foreach cell [lsort -unique $::hold_cells] {
        load $cell
        dict set widths $cell [lindex [property FIXED_BBOX] 2]
    }
    begin hold_chain
    set x 0
    set xs {}
    foreach cell $::hold_cells {
        lappend xs $x
        place $cell hold[llength $xs] $x 0
        set x [expr {$x + [dict get $widths $cell]}]
    }

    # each output to the next input, over the gap between Y and A
    foreach k {0 1 2 3 4 5 6} {
        set y_left [expr {[lindex $::hold_cells $k] eq "sg13g2_inv_2" ? 1.0 : 0.855}]
        set a_right [expr {[lindex $::hold_cells [expr {$k + 1}]] eq "sg13g2_inv_4" ? 0.6 : 0.5}]
        rect metal1 [expr {[lindex $xs $k] + $y_left}] 1.52 [expr {[lindex $xs [expr {$k + 1}]] + $a_right}] 1.85
    }

    via 1 0.47 1.685
    pin in metal1 0.47 1.685
    set xo [expr {[lindex $xs 7] + 2.39}]
    via 1 $xo 1.7
    via 2 $xo 1.7 0.3 0.5
    via 3 $xo 1.7 0.3 0.5
    via 4 $xo 1.7
    pin out metal1 $xo 1.7
    pin vss metal1 0.7 0
    pin vdd metal1 0.7 3.78
    return $x
}

draw_delay_unit
draw_charge_cap
draw_arbiter_half
draw_arbiter
draw_mux_half
draw_swap_mux
set hold_width [draw_hold_chain]

# lsb_stage: the a path left of the axis and the b path right of it, signals flowing down

proc draw_lsb_stage {} {
    begin lsb_stage
    set w $::unit_width
    set edge 20.4
    set mux_y 12.0
    set hold_y 26.6
    set arb_y 31.8
    set top 47.2
    set bottom -0.8
    lassign $::mux_levels l1 l2 l3 l4 l5 l6

    place delay_unit slow [expr {-$w}] 0
    place delay_unit fast 0 0
    place charge_cap slow_cap [expr {-$w}] 0
    place charge_cap fast_cap 0 0
    place swap_mux mux 0 $mux_y
    set hold_x [expr {-$::hold_width - 0.9}]
    place hold_chain hold_a $hold_x $hold_y
    place hold_chain hold_b [expr {-$hold_x}] $hold_y 1
    place arbiter arb 0 $arb_y

    # supplies: every rail runs across the block, vss fed at the left edge and vdd at the right
    set vss_rails [list 0.22 [expr {$mux_y + 0.22}] $hold_y [expr {$arb_y + 0.22}]]
    set vdd_rails [list 9.42 [expr {$mux_y + 12.82}] [expr {$hold_y + 3.78}] [expr {$arb_y + 14.42}]]
    foreach y [concat $vss_rails $vdd_rails] { rect metal1 -$edge [expr {$y - 0.22}] $edge [expr {$y + 0.22}] }
    rect metal2 -$edge 0 [expr {-$edge + 0.8}] [expr {$arb_y + 0.44}]
    rect metal2 [expr {$edge - 0.8}] 9.2 $edge [expr {$arb_y + 14.64}]
    foreach y $vss_rails { rect via1 -$edge [expr {$y - 0.22}] [expr {-$edge + 0.8}] [expr {$y + 0.22}] }
    foreach y $vdd_rails { rect via1 [expr {$edge - 0.8}] [expr {$y - 0.22}] $edge [expr {$y + 0.22}] }
    pin vss metal2 [expr {-$edge + 0.4}] [expr {$arb_y / 2.0}]
    pin vdd metal2 [expr {$edge - 0.4}] [expr {$arb_y / 2.0}]

    # a and b: top edge, arbiter input, then along the top of the hold chain to its input
    set ya [expr {$arb_y - 0.5}]
    set xin [expr {$hold_x + 0.47}]
    foreach {net side} {a -1 b 1} {
        set x [expr {-$side * [lindex $::arbiter_input 0]}]
        vwire metal4 $x [expr {$top - 0.15}] $ya
        via 3 $x $ya
        hwire metal3 $ya $x [expr {$side * -$xin}]
        via 2 [expr {$side * -$xin}] $ya
        vwire metal2 [expr {$side * -$xin}] $ya [expr {$hold_y + 1.685}]
        pin $net metal4 $x [expr {$top - 0.15}]
    }

    # ga and gb: arbiter outputs to the top edge and down to the multiplexer on Metal5
    foreach {net side level} [list ga -1 $l2 gb 1 $l5] {
        lassign $::arbiter_grant x y
        set x [expr {-$side * $x}]
        set y [expr {$arb_y + $y}]
        via 2 $x $y 0.3 0.5
        via 3 $x $y 0.3 0.5
        via 4 $x $y
        vwire metal5 $x [expr {$top - 0.15}] [expr {$mux_y + $level}]
        via 4 $x [expr {$mux_y + $level}]
        pin $net metal5 $x [expr {$top - 0.15}]
    }

    # ah and bh: hold chain outputs down to the multiplexer's input tracks
    set xh [expr {-($hold_x + $::hold_width - 0.49)}]
    foreach {net side level} [list ah -1 $l3 bh 1 $l4] {
        set x [expr {$side * $xh}]
        vwire metal5 $x [expr {$hold_y + 1.7}] [expr {$mux_y + $level}]
        via 4 $x [expr {$mux_y + $level}]
        pin $net metal5 $x [expr {$mux_y + 9.0}]
    }

    # lead and lag: the multiplexer leaves them above each unit's centre, so from there both
    # routes to the unit inputs are the same shape
    set yk 11.6
    set yo [expr {$mux_y + $::mux_nt - 0.2}]
    foreach side {-1 1} {
        set xd [expr {$side * $w / 2.0}]
        lassign $::unit_pin(in) xi yi
        if {$side < 0} { set xi [expr {$xi - $w}] }
        vwire metal4 $xd $yo $yk
        via 3 $xd $yk
        hwire metal3 $yk $xd $xi
        via 3 $xi $yk
        vwire metal4 $xi $yk $yi
    }

    # bias and re-arm along the units; ports at the bottom and right edges
    foreach net {rearm_b vbk} {
        lassign $::unit_pin($net) x y
        hwire metal3 $y [expr {$x - $w}] [expr {$edge - 0.15}]
        pin $net metal3 [expr {$edge - 0.2}] $y
    }
    foreach {net pin offset} [list vbn_20 vbn -$w vbn_fast vbn 0 out_a out -$w out_b out 0] {
        lassign $::unit_pin($pin) x y
        set x [expr {$x + $offset}]
        via 3 $x $y
        vwire metal4 $x $y [expr {$bottom + 0.15}]
        pin $net metal4 $x [expr {$bottom + 0.15}]
    }
}

draw_lsb_stage

# output

begin lsb_stage
gds write $gds_out
quit -noprompt
