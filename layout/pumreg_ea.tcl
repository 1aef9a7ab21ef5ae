# pumreg_ea layout, run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/pumreg_ea.tcl

# Rows are written out unit by unit in their common-centroid order, left to right. A
# stacked sink is one two-finger unit whose middle diffusion ("-") is left unconnected.

# input pair and tail
set pair_units {
    {{fold_ref tail} fb}
    {{fold_out tail} vref}
    {{fold_out tail} vref}
    {{fold_ref tail} fb}
}
set tail_unit {{tail vss} nb}

# stacked sinks, four a side
set sink_ref {{comp_ref - vss} nb}
set sink_out {{comp - vss} nb}
set sink_units [list $sink_ref $sink_out $sink_ref $sink_out $sink_out $sink_ref $sink_out $sink_ref]

# cascodes and the PMOS mirror
set ncas_units {
    {{mirror comp_ref} ncas}
    {{out comp} ncas}
    {{out comp} ncas}
    {{mirror comp_ref} ncas}
}
set pcas_units {
    {{mirror fold_ref} pcas}
    {{out fold_out} pcas}
    {{out fold_out} pcas}
    {{mirror fold_ref} pcas}
}
set top_units {
    {{fold_ref vin} mirror}
    {{fold_out vin} mirror}
    {{fold_out vin} mirror}
    {{fold_ref vin} mirror}
}

# damping triode, the load-tracking part of the damping resistance
set triode_units {
    {{damp vin} psense}
}

# res_high_po, w = 1: end_a end_b length segments
set resistors {
    {comp comp_damp 34 2}
    {fold_out fold_damp 34 2}
    {fold_ref fold_ref_damp 34 2}
    {damp vin 62 4}
}

# MIM units of 30 um, one column each, listed bottom to top as {top bottom}
# Cc_p and the fold_ref cap take the same places in their columns, so the fold branches match.
set cap_side 30
set cap_columns {
    {{comp vout} {comp vout} {comp vout} {comp vout}}
    {{out damp} {out damp} {out damp} {out damp}}
    {{fold_out vout} {fold_out vout} {comp_damp vss} {fold_damp vss}}
    {{fold_ref vss} {fold_ref vss} {fold_ref_damp vss}}
}

set ports {vin vss vref fb vout out psense nb pb ncas pcas}

# layout pitches (um)
set device_gap 1.5
set cap_gap 3.0
set res_pitch 3.0
set track_pitch 1.0
set trunk_pitch 1.2
set gap_margin 1.0
set cap_margin 2.0

set out_dir [file normalize build/layout]
file mkdir $out_dir
cd $out_dir

# Generators

proc mos_cell {type w l nf} {
    global generated
    set key "$type $w $l $nf"
    if {![info exists generated($key)]} {
        set generated($key) [magic::gencell_makecell sky130::sky130_fd_pr__${type}_g5v0d10v5 \
            w $w l $l nf $nf m 1 guard 0 topc 1 botc 0]
    }
    return $generated($key)
}

proc res_cell {l} {
    global generated
    if {![info exists generated(res$l)]} {
        set generated(res$l) [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
            w 1.0 wmax 1.0 l $l guard 0]
    }
    return $generated(res$l)
}

proc cap_cell {side} {
    global generated
    if {![info exists generated(cap$side)]} {
        set generated(cap$side) [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
            w $side l $side]
    }
    return $generated(cap$side)
}

# Items
# An item is a dict: width, height above the strip's baseline, pins {net x y side layer}
# relative to its lower left corner, and a draw script run at the absolute corner.

# With topc 1 botc 0 the generator shifts the diffusion down by this much.
array set diff_shift {nfet 0.155 pfet 0.18}
array set bar_low {nfet 0.16 pfet 0.205}

proc mos_item {type w l nf strips gate} {
    global bar_low
    set pitch [expr {$l + 0.29}]
    set width [expr {$nf * $l + ($nf + 1) * 0.29}]
    set bar_y [expr {$w + $bar_low($type) + 0.115}]
    set pins {}
    set k 0
    foreach net $strips {
        if {$net ne "-"} {
            lappend pins [list $net [expr {0.145 + $k * $pitch}] 0.4 below m1]
        }
        incr k
    }
    lappend pins [list $gate [expr {$width / 2.0}] $bar_y above m1]
    set cell [mos_cell $type $w $l $nf]
    set draw [list place_mos $cell $width $w $type]
    return [dict create width $width height [expr {$bar_y + 0.115}] pins $pins draw $draw]
}

proc place_mos {cell width w type x y} {
    global diff_shift bar_low
    place $cell [expr {$x + $width / 2.0}] [expr {$y + $w / 2.0 + $diff_shift($type)}]
    # strap the fingers' separate gate contacts
    set y1 [expr {$y + $w + $bar_low($type)}]
    rect metal1 [expr {$x + 0.31}] $y1 [expr {$x + $width - 0.31}] [expr {$y1 + 0.23}]
}

proc tap_item {type height} {
    set net [expr {$type eq "nfet" ? "vss" : "vin"}]
    return [dict create width 0.6 height $height \
        pins [list [list $net 0.3 0.4 below m1]] draw [list place_tap $type $height]]
}

proc place_tap {type height x y} {
    set xc [expr {$x + 0.3}]
    if {$type eq "nfet"} {
        set diff mvpsd
        set contact mvpsc
    } else {
        set diff mvnsd
        set contact mvnsc
    }
    rect $diff $x $y [expr {$x + 0.6}] [expr {$y + $height}]
    rect $contact [expr {$xc - 0.085}] [expr {$y + 0.12}] [expr {$xc + 0.085}] [expr {$y + $height - 0.12}]
    rect locali [expr {$xc - 0.085}] [expr {$y + 0.04}] [expr {$xc + 0.085}] [expr {$y + $height - 0.04}]
    rect viali [expr {$xc - 0.085}] [expr {$y + 0.12}] [expr {$xc + 0.085}] [expr {$y + $height - 0.12}]
    rect metal1 [expr {$xc - 0.18}] [expr {$y + 0.06}] [expr {$xc + 0.18}] [expr {$y + $height - 0.06}]
}

# A matched row: one size, a tap between every two units and a dummy at each end.
# Units take their finger count from their strips; dummies take nf.
proc mos_row {type w l nf units} {
    set rail [expr {$type eq "nfet" ? "vss" : "vin"}]
    set items [list [tap_item $type $w]]
    foreach unit [list dummy {*}$units dummy] {
        if {$unit eq "dummy"} {
            set strips [lrepeat [expr {$nf + 1}] $rail]
            set gate $rail
        } else {
            lassign $unit strips gate
        }
        lappend items [mos_item $type $w $l [expr {[llength $strips] - 1}] $strips $gate]
        lappend items [tap_item $type $w]
    }
    return $items
}

# A resistor is a chain of equal segments joined by met1 at alternate ends, so that both
# of its ends land at the bottom when the count is even.
proc res_item {end_a end_b length segments} {
    global res_pitch
    set seg [expr {double($length) / $segments}]
    set height [expr {$seg + 4.16}]
    set width [expr {($segments - 1) * $res_pitch + 1.4}]
    set last_x [expr {0.7 + ($segments - 1) * $res_pitch}]
    set pins [list [list $end_a 0.7 1.0 below m1]]
    if {$segments % 2 == 0} {
        lappend pins [list $end_b $last_x 1.0 below m1]
    } else {
        lappend pins [list $end_b $last_x [expr {$height - 1.0}] above m1]
    }
    return [dict create width $width height $height pins $pins \
        draw [list place_res [res_cell $seg] $seg $segments]]
}

proc place_res {cell seg segments x y} {
    global res_pitch
    set height [expr {$seg + 4.16}]
    for {set i 0} {$i < $segments} {incr i} {
        set xc [expr {$x + 0.7 + $i * $res_pitch}]
        place $cell $xc [expr {$y + $height / 2.0}]
        if {$i + 1 < $segments} {
            if {$i % 2 == 0} {
                set y1 [expr {$y + $height - 1.6}]
            } else {
                set y1 [expr {$y + 0.6}]
            }
            rect metal1 [expr {$xc - 0.45}] $y1 [expr {$xc + $res_pitch + 0.45}] [expr {$y1 + 1.0}]
        }
    }
}

# The top plate leaves upward on met4 and the bottom plate downward on met3. Track pads
# on met3 keep cap_margin from the plates, because capm.11 wants 1.34 um to other met3.
proc cap_item {top bottom side} {
    set width [expr {$side + 1.86}]
    set height [expr {$side + 0.4}]
    set xc [expr {$width / 2.0}]
    set pins [list [list $bottom $xc 0.3 below m3] \
        [list $top [expr {$xc - 0.73}] [expr {$height - 0.7}] above m4]]
    return [dict create width $width height $height pins $pins \
        draw [list place_cap [cap_cell $side] $width $height]]
}

proc place_cap {cell width height x y} {
    place $cell [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# Painting

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc place {cell x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0 parent ${x}um ${y}um
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.18}] [expr {$y - 0.23}] [expr {$x + 0.18}] [expr {$y + 0.23}]
    rect metal2 [expr {$x - 0.23}] [expr {$y - 0.2}] [expr {$x + 0.23}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.24}] [expr {$y - 0.2}] [expr {$x + 0.24}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.24}] [expr {$x + 0.2}] [expr {$y + 0.24}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.21}] [expr {$y - 0.26}] [expr {$x + 0.21}] [expr {$y + 0.26}]
    rect metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Strips, bottom to top
# Every terminal drops a vertical stub into the gap beside its strip and lands on a met2
# track of its net, and tracks run west to met3 trunks in a channel along the left edge.
# Stubs of the strip below and the strip above stay in their own half of a gap, so only
# different layers ever cross.

set strips {}

# sinks with the tail in the middle
set row [mos_row nfet 4 4 2 $sink_units]
set middle [expr {[llength $row] / 2 + 1}]
set row [linsert $row $middle [mos_item nfet 2 4 1 {*}$tail_unit] [tap_item nfet 4]]
lappend strips [list nfet $row]

lappend strips [list nfet [mos_row nfet 20 1 1 $ncas_units]]
lappend strips [list nfet [mos_row nfet 10 2 1 $pair_units]]
lappend strips [list pfet [mos_row pfet 4 1 1 $pcas_units]]
lappend strips [list pfet [mos_row pfet 8 8 1 $top_units]]
lappend strips [list pfet [mos_row pfet 10 1 1 $triode_units]]

set row {}
foreach resistor $resistors {
    lassign $resistor end_a end_b length segments
    lappend row [res_item $end_a $end_b $length $segments]
}
lappend strips [list res $row]

# MIM columns side by side, one strip per row of units
set cap_rows 0
foreach column $cap_columns {
    set cap_rows [expr {max($cap_rows, [llength $column])}]
}
for {set r 0} {$r < $cap_rows} {incr r} {
    set row {}
    foreach column $cap_columns {
        if {$r < [llength $column]} {
            lappend row [cap_item {*}[lindex $column $r] $cap_side]
        }
    }
    lappend strips [list cap $row]
}

# Nets of each side of each strip, in order of first appearance
proc side_nets {items side} {
    set nets {}
    foreach item $items {
        foreach pin [dict get $item pins] {
            lassign $pin net x y pin_side
            if {$pin_side eq $side && [lsearch -exact $nets $net] < 0} {
                lappend nets $net
            }
        }
    }
    return $nets
}

# Trunks: every net seen on more than one strip side, and every port
set seen {}
foreach strip $strips {
    lassign $strip kind items
    foreach side {below above} {
        foreach net [side_nets $items $side] {
            dict lappend seen $net $side
        }
    }
}
set trunk_nets $ports
dict for {net sides} $seen {
    if {[llength $sides] > 1 && [lsearch -exact $trunk_nets $net] < 0} {
        lappend trunk_nets $net
    }
}

set items_x [expr {[llength $trunk_nets] * $trunk_pitch + 3.0}]
set index 0
foreach net $trunk_nets {
    set trunk_x($net) [expr {0.6 + $index * $trunk_pitch}]
    incr index
}

# Top cell

cellname create pumreg_ea
load pumreg_ea
snap internal
units microns

# Place the strips bottom up and collect the tracks
set y 0.0
set pmos_boxes {}
set tracks {}
set cell_right 0.0
foreach strip $strips {
    lassign $strip kind items
    set below [side_nets $items below]
    set above [side_nets $items above]
    set margin [expr {$kind eq "cap" ? $cap_margin : $gap_margin}]

    # track rows below the strip, nearest first
    set y [expr {$y + $gap_margin}]
    set base [expr {$y + [llength $below] * $track_pitch + $margin}]
    set i 0
    foreach net $below {
        dict set track_y below $net [expr {$base - $margin - $i * $track_pitch - 0.5}]
        incr i
    }

    set height 0.0
    set x $items_x
    set gap [expr {$kind eq "cap" ? $cap_gap : $kind eq "res" ? $res_pitch - 1.4 : $device_gap}]
    foreach item $items {
        set height [expr {max($height, [dict get $item height])}]
    }
    set top [expr {$base + $height}]
    set i 0
    foreach net $above {
        dict set track_y above $net [expr {$top + $margin + $i * $track_pitch + 0.5}]
        incr i
    }

    foreach item $items {
        {*}[dict get $item draw] $x $base
        foreach pin [dict get $item pins] {
            lassign $pin net px py side layer
            set px [expr {$x + $px}]
            set py [expr {$base + $py}]
            set ty [dict get $track_y $side $net]
            set hw [expr {$layer eq "m1" ? 0.18 : 0.3}]
            set metal [dict get {m1 metal1 m3 metal3 m4 metal4} $layer]
            rect $metal [expr {$px - $hw}] [expr {min($py, $ty)}] [expr {$px + $hw}] [expr {max($py, $ty)}]
            switch $layer {
                m1 {via1 $px $ty}
                m3 {via2 $px $ty}
                m4 {
                    via3 $px $ty
                    rect metal3 [expr {$px - 0.21}] [expr {$ty - 0.24}] [expr {$px + 0.84}] [expr {$ty + 0.24}]
                    via2 [expr {$px + 0.64}] $ty
                    set px [expr {$px + 0.64}]
                }
            }
            dict lappend tracks "$side $net $ty" $px
        }
        set x [expr {$x + [dict get $item width] + $gap}]
    }
    set cell_right [expr {max($cell_right, $x)}]
    if {$kind eq "pfet"} {
        lappend pmos_boxes [list $items_x $base $x $top]
    }
    set y [expr {$top + $margin + [llength $above] * $track_pitch}]
    set track_y {}
}
set cell_top [expr {$y + $gap_margin}]

# One n-well over every PMOS strip
set nwell_x2 0.0
foreach pmos_box $pmos_boxes {
    set nwell_x2 [expr {max($nwell_x2, [lindex $pmos_box 2])}]
}
rect nwell [expr {$items_x - 1.0}] [expr {[lindex $pmos_boxes 0 1] - 1.0}] \
    [expr {$nwell_x2 - $device_gap + 1.0}] [expr {[lindex $pmos_boxes end 3] + 0.5}]

# Tracks on met2, each from its trunk to its last pin
set trunk_span {}
dict for {key xs} $tracks {
    lassign $key side net ty
    set xs [lsort -real $xs]
    if {[info exists trunk_x($net)]} {
        set x1 [expr {$trunk_x($net) - 0.3}]
        via2 $trunk_x($net) $ty
        dict lappend trunk_span $net $ty
    } else {
        set x1 [expr {[lindex $xs 0] - 0.23}]
    }
    rect metal2 $x1 [expr {$ty - 0.2}] [expr {[lindex $xs end] + 0.23}] [expr {$ty + 0.2}]
}

# Trunks on met3, with the port labels
foreach net $trunk_nets {
    set x $trunk_x($net)
    if {[dict exists $trunk_span $net]} {
        set ys [lsort -real [dict get $trunk_span $net]]
        set y1 [expr {[lindex $ys 0] - 0.3}]
        set y2 [expr {[lindex $ys end] + 0.3}]
    } else {
        set y1 0.0
        set y2 2.0
    }
    rect metal3 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
    set port [lsearch -exact $ports $net]
    if {$port >= 0} {
        box values [expr {$x - 0.3}]um ${y1}um [expr {$x + 0.3}]um [expr {$y1 + 0.6}]um
        label $net c metal3
        port make [expr {$port + 1}]
    }
}

# Outputs: GDS first, then the top cell, then the generated cells
select top cell
expand
drc check
drc catchup
foreach {why boxes} [drc listall why] {
    puts "pumreg_ea drc: $why ([llength $boxes])"
}
puts "pumreg_ea: [drc list count total] Magic DRC errors,\
    [format %.1f $cell_right] by [format %.1f $cell_top] um, [llength $trunk_nets] trunks"
gds write pumreg_ea.gds
save pumreg_ea
set device_cells {}
foreach {key cell} [array get generated] {
    lappend device_cells $cell
}
writeall force {*}$device_cells
quit -noprompt
