# run by make layout; the last argument is the folder that receives ring.gds and ring.mag
set out [lindex $argv end]
if {![file isdirectory $out]} {
    puts stderr "ring.tcl: no output folder $out"
    quit -noprompt
}
cd $out
drc off
snap internal
cellname create ring
load ring

# the unit MIM and its spacings; every unit has one size
set unit 2.0
set pitch_same [expr {$unit + 0.84}]
set gap_other 1.54

# column pitch, the control column's width and the core's x inside a column
set column 12.6
set control 8.0
set core 6.3

proc f {value} { return [format %.3fum $value] }

proc r {layer x1 y1 x2 y2} {
    box [f $x1] [f $y1] [f $x2] [f $y2]
    paint $layer
}

# vias of one cut, with the extra enclosure in one direction that the cut rules ask for
proc v1 {x y} {
    r via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    r m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    r m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}
proc v2 {x y} {
    r via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    r m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    r m3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
}
proc v3 {x y} {
    r via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    r m3 [expr {$x - 0.21}] [expr {$y - 0.17}] [expr {$x + 0.21}] [expr {$y + 0.17}]
    r m4 [expr {$x - 0.17}] [expr {$y - 0.21}] [expr {$x + 0.17}] [expr {$y + 0.21}]
}

# a kit device, centred at x y; topc and botc stay on so that it is symmetric about its centre
proc device {name type x y args} {
    box 0 0 0 0
    magic::gencell sky130::$type $name guard 0 {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set width [magic::i2u [expr {$x2 - $x1}]]
    set height [magic::i2u [expr {$y2 - $y1}]]
    move to [f [expr {$x - $width / 2.0}]] [f [expr {$y - $height / 2.0}]]
    select clear
}

# the gate pad row that nothing connects, widened to the least metal1 area
proc pad {x y} { r m1 [expr {$x - 0.2}] [expr {$y - 0.115}] [expr {$x + 0.2}] [expr {$y + 0.115}] }

# source/drain strip k of nf fingers at pitch l + 0.29, from the device centre
proc strip {x nf l k} {
    if {$nf == 1} {
        return [expr {$x + ($k == 0 ? -1 : 1) * ($l / 2.0 + 0.145)}]
    }
    return [expr {$x + ($k - $nf / 2.0) * ($l + 0.29)}]
}

# substrate and well ties: a contact strip with its diffusion and local interconnect
proc tap {kind x1 y1 x2 y2} {
    if {$kind == "p"} { set contact psc; set diffusion psd } else { set contact nsc; set diffusion nsd }
    r $contact $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        r li [expr {$x1 - 0.08}] $y1 [expr {$x2 + 0.08}] $y2
        r $diffusion [expr {$x1 - 0.12}] $y1 [expr {$x2 + 0.12}] $y2
    } else {
        r li $x1 [expr {$y1 - 0.08}] $x2 [expr {$y2 + 0.08}]
        r $diffusion $x1 [expr {$y1 - 0.12}] $x2 [expr {$y2 + 0.12}]
    }
}

# a rail of metal1 over a tie, with mcon along it
proc rail {kind x1 x2 y} {
    tap $kind [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
    r mcon [expr {$x1 + 0.4}] [expr {$y - 0.085}] [expr {$x2 - 0.4}] [expr {$y + 0.085}]
    r m1 $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
}

# MIM unit with its lower left corner at x y; plates and top metal are drawn by the caller
proc mim {x y} {
    global unit
    r mimcap $x $y [expr {$x + $unit}] [expr {$y + $unit}]
    r mimcc [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + $unit - 0.2}] [expr {$y + $unit - 0.2}]
}

# heights
set rail_low 0.3
set switch_bottom 1.3
set bus_b {7.45 6.85 6.25}
set rail_mid 8.3
set sink_y 12.4
set n_core_y 19.8
set enable_b_y 23.65
set track_y {24.8 25.8 26.8}
set enable_y 27.95
set nwell_low 27.5
set p_core_y 32.85
set source_y 42.2
set rail_top 47.3
set nwell_top 48.0

set width [expr {$control + 3 * $column}]
set right [expr {$width + 0.5}]

# rails and wells
r nwell 0 $nwell_low $right $nwell_top
rail p 0.1 [expr {$right - 0.1}] $rail_low
rail p 0.1 [expr {$right - 0.1}] $rail_mid
rail n 0.1 [expr {$right - 0.1}] $rail_top

# ties between columns, in local interconnect so that they pass under the buses
for {set k 0} {$k <= 3} {incr k} {
    set x [expr {$control + $k * $column}]
    tap p [expr {$x - 0.15}] $rail_low [expr {$x + 0.15}] 22.6
    tap n [expr {$x - 0.15}] 28.6 [expr {$x + 0.15}] $rail_top
}

# control buses across the block
foreach y $bus_b { r m1 0.6 [expr {$y - 0.15}] [expr {$right - 0.6}] [expr {$y + 0.15}] }
r m1 0.6 [expr {$enable_b_y - 0.15}] [expr {$right - 0.6}] [expr {$enable_b_y + 0.15}]
r m1 0.6 [expr {$enable_y - 0.15}] [expr {$right - 0.6}] [expr {$enable_y + 0.15}]

# starving gates: the pad rows of the starving devices, joined across the block
set vn_y [expr {$sink_y - 3.0 - 0.275}]
set vp_y [expr {$source_y - 4.0 - 0.32}]
r m1 0.6 [expr {$vn_y - 0.115}] [expr {$right - 0.6}] [expr {$vn_y + 0.115}]
r m1 0.6 [expr {$vp_y - 0.115}] [expr {$right - 0.6}] [expr {$vp_y + 0.115}]

# vss rails joined, and vdd brought down to the control inverters
r m2 0.2 [expr {$rail_low - 0.16}] 0.6 [expr {$rail_mid + 0.16}]
v1 0.4 $rail_low
v1 0.4 $rail_mid
r m2 0.9 4.6 1.3 [expr {$rail_top + 0.16}]
v1 1.1 $rail_top

# control inverters: b0, b1, b2, enable
set control_vdd_y 4.75
r nwell 1.3 2.4 7.5 5.3
tap n 1.6 [expr {$control_vdd_y - 0.085}] 7.1 [expr {$control_vdd_y + 0.085}]
r mcon 1.7 [expr {$control_vdd_y - 0.085}] 7.0 [expr {$control_vdd_y + 0.085}]
r m1 0.9 [expr {$control_vdd_y - 0.15}] 7.2 [expr {$control_vdd_y + 0.15}]
v1 1.1 $control_vdd_y
set outputs [list [lindex $bus_b 0] [lindex $bus_b 1] [lindex $bus_b 2] $enable_b_y]
foreach k {0 1 2 3} input {b0 b1 b2 enable} {
    set x [expr {2.0 + 1.5 * $k}]
    set ny [expr {$switch_bottom + 0.21}]
    set py 3.42
    device xin_$input sky130_fd_pr__nfet_01v8 $x $ny w 0.42 l 0.15 nf 1
    device xip_$input sky130_fd_pr__pfet_01v8 $x $py w 0.84 l 0.15 nf 1
    set drain [strip $x 1 0.15 0]
    set source [strip $x 1 0.15 1]
    pad $x [expr {$ny - 0.21 - 0.275}]
    pad $x [expr {$py + 0.42 + 0.32}]

    # gate
    r m1 [expr {$x - 0.145}] [expr {$ny + 0.21 + 0.16}] [expr {$x + 0.145}] [expr {$py - 0.42 - 0.205}]
    box [f [expr {$x - 0.145}]] [f 2.3] [f [expr {$x + 0.145}]] [f 2.4]
    label $input c m1

    # sources
    v1 $source [expr {$switch_bottom + 0.16}]
    r m2 [expr {$source - 0.13}] [expr {$rail_low - 0.16}] [expr {$source + 0.13}] [expr {$switch_bottom + 0.32}]
    v1 $source $rail_low
    v1 $source [expr {$py + 0.42 - 0.16}]
    r m2 [expr {$source - 0.13}] [expr {$py + 0.1}] [expr {$source + 0.13}] [expr {$control_vdd_y + 0.16}]
    v1 $source $control_vdd_y

    # output up to its bus
    set bus [lindex $outputs $k]
    v1 $drain [expr {$ny + 0.05}]
    v1 $drain [expr {$py - 0.26}]
    r m2 [expr {$drain - 0.13}] [expr {$ny - 0.11}] [expr {$drain + 0.13}] [expr {$bus + 0.16}]
    v1 $drain $bus
}

# enable also reaches the hold devices over its own bus
set x [expr {2.0 + 1.5 * 3 + 0.7}]
r m1 [expr {2.0 + 1.5 * 3}] 2.2 [expr {$x + 0.16}] 2.5
v1 $x 2.35
r m2 [expr {$x - 0.13}] 2.19 [expr {$x + 0.13}] [expr {$enable_y + 0.16}]
v1 $x $enable_y

# one stage in the column that starts at x0
proc stage {index x0 hold} {
    global column core unit pitch_same gap_other bus_b rail_low switch_bottom rail_mid sink_y n_core_y
    global enable_b_y track_y enable_y p_core_y source_y rail_top vn_y vp_y
    set xc [expr {$x0 + $core}]
    set previous [expr {($index + 1) % 3 + 1}]
    set own_track [lindex $track_y [expr {$index - 1}]]
    set input_track [lindex $track_y [expr {$previous - 1}]]

    # starving sink, 8 fingers of 6 um
    device xsn$index sky130_fd_pr__nfet_01v8 $xc $sink_y w 6 l 0.5 nf 8
    for {set k 0} {$k <= 8} {incr k} {
        set x [strip $xc 8 0.5 $k]
        if {$k % 2} {
            v1 $x [expr {$sink_y - 3.0 + 0.16}]
            r m2 [expr {$x - 0.13}] [expr {$rail_mid - 0.16}] [expr {$x + 0.13}] [expr {$sink_y - 3.0 + 0.32}]
            v1 $x $rail_mid
        } else {
            v1 $x [expr {$sink_y + 3.0 - 0.16}]
        }
    }
    set x [expr {[strip $xc 8 0.5 0] - 0.16}]
    r m2 $x [expr {$sink_y + 3.0 - 0.32}] [expr {[strip $xc 8 0.5 8] + 0.16}] [expr {$sink_y + 3.0}]

    # core inverter, n side
    device xn$index sky130_fd_pr__nfet_01v8_lvt $xc $n_core_y w 6 l 0.15 nf 1
    set out_n [strip $xc 1 0.15 0]
    set hn [strip $xc 1 0.15 1]
    pad $xc [expr {$n_core_y - 3.0 - 0.275}]
    v1 $hn [expr {$n_core_y - 3.0 + 0.16}]
    r m2 [expr {$hn - 0.13}] [expr {$sink_y + 3.0 - 0.32}] [expr {$hn + 0.13}] [expr {$n_core_y - 3.0 + 0.32}]
    v1 $out_n [expr {$n_core_y + 3.0 - 0.16}]
    set gate_n [expr {$n_core_y + 3.0 + 0.275}]
    set gate_x [expr {$xc - 1.34}]
    r m1 [expr {$gate_x - 0.16}] [expr {$gate_n - 0.115}] [expr {$xc + 0.145}] [expr {$gate_n + 0.115}]
    v1 $gate_x $gate_n

    # core inverter, p side: two fingers of 8 um with the output between them
    device xp$index sky130_fd_pr__pfet_01v8_lvt $xc $p_core_y w 8 l 0.35 nf 2
    set gate_p [expr {$p_core_y - 4.0 - 0.32}]
    r m1 [expr {$xc - 0.475}] [expr {$p_core_y + 4.435 - 0.23}] [expr {$xc + 0.475}] [expr {$p_core_y + 4.435}]
    r m1 [expr {$gate_x - 0.16}] [expr {$gate_p - 0.115}] [expr {$xc + 0.475}] [expr {$gate_p + 0.115}]
    v1 $gate_x $gate_p
    v1 $xc [expr {$p_core_y - 4.0 + 0.16}]
    foreach k {0 2} { v1 [strip $xc 2 0.35 $k] [expr {$p_core_y + 4.0 - 0.16}] }

    # output and input of the stage, each on its own track
    r m2 [expr {$out_n - 0.16}] [expr {$n_core_y + 3.0 - 0.32}] [expr {$xc + 0.16}] [expr {$p_core_y - 4.0 + 0.32}]
    v2 [expr {$xc - 0.11}] $own_track
    r m2 [expr {$gate_x - 0.13}] [expr {$gate_n - 0.16}] [expr {$gate_x + 0.13}] [expr {$gate_p + 0.16}]
    v2 $gate_x $input_track

    # starving source, 12 fingers of 8 um
    device xsp$index sky130_fd_pr__pfet_01v8 $xc $source_y w 8 l 0.5 nf 12
    for {set k 0} {$k <= 12} {incr k} {
        set x [strip $xc 12 0.5 $k]
        if {$k % 2} {
            v1 $x [expr {$source_y + 4.0 - 0.16}]
            r m2 [expr {$x - 0.13}] [expr {$source_y + 4.0 - 0.32}] [expr {$x + 0.13}] [expr {$rail_top + 0.16}]
            v1 $x $rail_top
        } else {
            v1 $x [expr {$source_y - 4.0 + 0.16}]
        }
    }
    r m2 [expr {[strip $xc 12 0.5 0] - 0.16}] [expr {$source_y - 4.0}] [expr {[strip $xc 12 0.5 12] + 0.16}] [expr {$source_y - 4.0 + 0.32}]
    r m2 [expr {[strip $xc 2 0.35 0] - 0.16}] [expr {$p_core_y + 4.0 - 0.32}] [expr {[strip $xc 2 0.35 2] + 0.16}] [expr {$source_y - 4.0 + 0.32}]

    # stop-state hold device beside the core
    set xh [expr {$x0 + 11.4}]
    set drain [strip $xh 1 0.15 0]
    set source [strip $xh 1 0.15 1]
    if {$hold == "n"} {
        set yh [expr {$n_core_y + 3.0 - 0.21}]
        device xhold$index sky130_fd_pr__nfet_01v8 $xh $yh w 0.42 l 0.15 nf 1
        pad $xh [expr {$yh - 0.21 - 0.275}]
        r m1 [expr {$xh - 0.145}] [expr {$yh + 0.21 + 0.16}] [expr {$xh + 0.145}] [expr {$enable_b_y}]
        v1 $drain [expr {$yh + 0.05}]
        r m2 [expr {$drain - 0.13}] [expr {$yh - 0.11}] [expr {$drain + 0.13}] [expr {$own_track + 0.18}]
        v1 $source [expr {$yh - 0.05}]
        r m2 [expr {$source - 0.13}] [expr {$rail_mid - 0.16}] [expr {$source + 0.13}] [expr {$yh + 0.11}]
        v1 $source $rail_mid
    } else {
        set yh [expr {$p_core_y - 4.0 + 0.42}]
        device xhold$index sky130_fd_pr__pfet_01v8 $xh $yh w 0.84 l 0.15 nf 1
        pad $xh [expr {$yh + 0.42 + 0.32}]
        r m1 [expr {$xh - 0.145}] $enable_y [expr {$xh + 0.145}] [expr {$yh - 0.42 - 0.205}]
        v1 $drain [expr {$yh - 0.26}]
        r m2 [expr {$drain - 0.13}] [expr {$own_track - 0.18}] [expr {$drain + 0.13}] [expr {$yh - 0.1}]
        v1 $source [expr {$yh + 0.26}]
        r m2 [expr {$source - 0.13}] [expr {$yh + 0.1}] [expr {$source + 0.13}] [expr {$rail_top + 0.16}]
        v1 $source $rail_top
    }
    v2 $drain $own_track

    # band switches under their plates: b0 one unit, b1 two, b2 four
    foreach bit {0 1 2} width {1 2 4} xs {10.02 3.54 6.38} {
        set x [expr {$x0 + $xs}]
        set y [expr {$switch_bottom + $width / 2.0}]
        device xsw${bit}_$index sky130_fd_pr__nfet_01v8 $x $y w $width l 0.15 nf 1
        set drain [strip $x 1 0.15 0]
        set source [strip $x 1 0.15 1]
        set top [expr {$switch_bottom + $width}]
        pad $x [expr {$switch_bottom - 0.275}]
        set via_y [expr {$bit == 1 ? 2.66 : $top - 0.16}]
        v1 $drain $via_y
        v2 $drain $via_y
        v1 $source [expr {$switch_bottom + 0.16}]
        r m2 [expr {$source - 0.13}] [expr {$rail_low - 0.16}] [expr {$source + 0.13}] [expr {$switch_bottom + 0.32}]
        v1 $source $rail_low
        set pad [expr {$top + 0.275}]
        set gate_via [expr {$x + 0.62}]
        r m1 [expr {$x - 0.145}] [expr {$pad - 0.115}] [expr {$gate_via + 0.16}] [expr {$pad + 0.115}]
        v1 $gate_via $pad
        set bus [lindex $bus_b $bit]
        r m2 [expr {$gate_via - 0.13}] [expr {$pad - 0.16}] [expr {$gate_via + 0.13}] [expr {$bus + 0.16}]
        v1 $gate_via $bus
    }

    # MIM rows: b1 and b0, then b2, then the fixed units
    set row1 0.9
    set row2 [expr {$row1 + $unit + $gap_other + 0.1}]
    set row3 [expr {$row2 + $unit + $gap_other + 0.1}]
    set x1 [expr {$x0 + 0.9}]
    foreach k {0 1} { mim [expr {$x1 + $k * $pitch_same}] $row1 }
    r m3 [expr {$x1 - 0.2}] [expr {$row1 - 0.2}] [expr {$x1 + $pitch_same + $unit + 0.2}] [expr {$row1 + $unit + 0.2}]
    set xb0 [expr {$x0 + 7.38}]
    mim $xb0 $row1
    r m3 [expr {$xb0 - 0.2}] [expr {$row1 - 0.2}] [expr {$x0 + 10.3}] [expr {$row1 + $unit + 0.2}]
    foreach k {0 1 2 3} { mim [expr {$x1 + $k * $pitch_same}] $row2 }
    r m3 [expr {$x1 - 0.2}] [expr {$row2 - 0.2}] [expr {$x1 + 3 * $pitch_same + $unit + 0.2}] [expr {$row2 + $unit + 0.2}]
    foreach k {0 1 2 3} { mim [expr {$x1 + $k * $pitch_same}] $row3 }
    r m3 [expr {$x1 - 0.2}] [expr {$row3 - 0.2}] [expr {$x1 + 3 * $pitch_same + $unit + 0.2}] [expr {$row3 + $unit + 0.2}]

    # fixed units to vss through the middle rail
    foreach xg {3.32 6.16} {
        v1 [expr {$x0 + $xg}] $rail_mid
        v2 [expr {$x0 + $xg}] $rail_mid
    }

    # top plates: one strip a row and a spine up to the stage's track
    foreach row [list $row1 $row2 $row3] last {9.38 11.42 11.42} {
        r m4 [expr {$x1 + 0.05}] [expr {$row + 0.15}] [expr {$x0 + $last - 0.05}] [expr {$row + $unit - 0.15}]
    }
    set spine [expr {$xc + 0.9}]
    r m4 [expr {$spine - 0.3}] [expr {$row1 + 0.15}] [expr {$spine + 0.3}] [expr {$own_track + 0.2}]
    v3 $spine $own_track
}

foreach index {1 2 3} hold {n p n} {
    stage $index [expr {$control + ($index - 1) * $column}] $hold
}

# ring nodes: three equal tracks across the three stages
set first [expr {$control + $core - 1.34 - 0.3}]
set last [expr {$control + 2 * $column + 11.18 + 0.3}]
foreach y $track_y { r m3 $first [expr {$y - 0.2}] $last [expr {$y + 0.2}] }

# ports
proc port {name layer x y} {
    box [f [expr {$x - 0.1}]] [f [expr {$y - 0.1}]] [f [expr {$x + 0.1}]] [f [expr {$y + 0.1}]]
    label $name c $layer
}
port vdd m1 3.0 $rail_top
port vss m1 3.0 $rail_low
port vp m1 3.0 $vp_y
port vn m1 3.0 $vn_y
port enable m1 3.0 $enable_y
foreach name {o1 o2 o3} y $track_y { port $name m3 [expr {$first + 0.3}] $y }

select top cell
save ring
gds write ring.gds
quit -noprompt
