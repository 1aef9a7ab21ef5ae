# pumreg_driver layout, run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/pumreg_driver.tcl

# sizes that still move with the schematic, in its repeated units

# tail, input pair in fingers, active loads
set tail_units 3
set tail_scaled_units 9
set pair_finger_w 25
set m1_fingers 12
set m1b_fingers 4
set m2_fingers 16
set ma1_units 3
set ma2_units 4

# output mirrors and down-shift
set mdn_units 12
set mup_units 12
set mpd_units 6
set mpu_units 6
set shfeed_units 1
set shift_units 1
set shift_res_units 6
set shift_res_length 184
set shift_res_w 0.5
set shift_res_folds 4

# pass current sense
set isense_units 3
set cnv_units 3
set psense_units 3

# SRE and release boost
set md4_units 4
set md5_units 3
set md6_units 3
set lim_units 12
set mn_w 6
set mp_w 12
set mb_w 64
set mb_fingers 8
set boost_cap_units 5
set floor_wide_w 10

# up-step boost and start-up pull
set up_cap_units 3
set uth_units 1
set ucn_units 2
set sspull_units 4

# MIM groups: top bottom side units
set up_caps [list upb vout 30 $up_cap_units]
set other_caps [list {outsense shift 30 1} [list boost vout 30 $boost_cap_units] {sscmp vin 10 1} \
    {enable vss 5 1}]

set ports {vin vss vout in out outsense isense psense fb vref nb pb}

# nets whose trunks go nearest the devices, most sensitive first
set near_nets {tail da2 da1 shift in out pmir n1 n2 boost}

# The up-step detector nets and bth stay off the channel. Their trunks run over their own
# rows, where there is no other met3.
set local_nets {upb upth bth}

# layout pitches (um)
set device_gap 1.0
set cap_gap 3.0
set res_pitch 3.0
set track_pitch 1.0
set trunk_pitch 2.0
set gap_margin 1.0
set cap_margin 2.0
set top_pin_x 1.25
set pair_unit_fingers 2
set sd_metal 2.0

set out_dir [file normalize build/layout]
file mkdir $out_dir
cd $out_dir

# Generators

# Wide fingers get met1 over the lowest sd_metal um of their contacts only, where the stubs
# leave. Full-length met1 on the 25 um fingers of the pair put about a quarter of the tail
# and da2 capacitance between neighbouring strips, and li carries these currents well enough.
proc mos_cell {type w l nf} {
    global generated sd_metal
    set key "$type $w $l $nf"
    if {![info exists generated($key)]} {
        set cover 100
        if {$w > 2 * $sd_metal} {
            set cover +[expr {int(ceil(100.0 * $sd_metal / $w))}]
        }
        set generated($key) [magic::gencell_makecell sky130::sky130_fd_pr__${type}_g5v0d10v5 \
            w $w l $l nf $nf m 1 guard 0 topc 1 botc 0 viasrc $cover viadrn $cover]
    }
    return $generated($key)
}

proc res_cell {l} {
    global generated shift_res_w
    if {![info exists generated(res$l)]} {
        set generated(res$l) [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
            w $shift_res_w wmax $shift_res_w l $l guard 0]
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

# A row of single devices {w l strips gate}, with a tap as tall as the taller neighbour
# between every two
proc mos_misc {type devices} {
    set items {}
    set last_w 0.0
    foreach device $devices {
        lassign $device w l strips gate
        lappend items [tap_item $type [expr {max($w, $last_w)}]]
        lappend items [mos_item $type $w $l [expr {[llength $strips] - 1}] $strips $gate]
        set last_w $w
    }
    lappend items [tap_item $type $last_w]
    return $items
}

# Common-centroid order of {unit count} groups: each group's units spread evenly over one
# half and mirrored into the other, with the odd units of each group in the middle.
proc centroid {groups} {
    set half {}
    set middle {}
    foreach group $groups {
        lassign $group unit count
        set n [expr {$count / 2}]
        for {set k 0} {$k < $n} {incr k} {
            lappend half [list [expr {($k + 0.5) / $n}] $unit]
        }
        if {$count % 2} {
            lappend middle $unit
        }
    }
    set half [lmap entry [lsort -real -index 0 $half] {lindex $entry 1}]
    return [concat $half $middle [lreverse $half]]
}

# Strips of a device of nf fingers, drains at both ends
proc finger_strips {drain source nf} {
    set strips [list $drain]
    for {set k 1} {$k <= $nf} {incr k} {
        lappend strips [expr {$k % 2 ? $source : $drain}]
    }
    return $strips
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

# A group of equal MIMs side by side. The top plates are tied on met5 just above the group,
# because the generator brings every bottom plate up to met4 along its right edge. Only the
# first unit's top plate leaves upward, at its left edge, so a detector node gets one short
# pin. Every bottom plate leaves downward on met3. Track pads on met3 keep cap_margin from
# the plates, because capm.11 wants 1.34 um to other met3.
proc cap_item {top bottom side {count 1}} {
    global cap_gap top_pin_x
    set unit [expr {$side + 1.86}]
    set width [expr {$count * $unit + ($count - 1) * $cap_gap}]
    set height [expr {$side + 0.4}]
    set pins {}
    for {set k 0} {$k < $count} {incr k} {
        lappend pins [list $bottom [expr {$k * ($unit + $cap_gap) + $unit / 2.0}] 0.3 below m3]
    }
    lappend pins [list $top $top_pin_x [expr {$height - 0.7}] above m4]
    return [dict create width $width height $height pins $pins \
        draw [list place_cap [cap_cell $side] $unit $height $count]]
}

proc place_cap {cell unit height count x y} {
    global cap_gap top_pin_x
    for {set k 0} {$k < $count} {incr k} {
        place $cell [expr {$x + $k * ($unit + $cap_gap) + $unit / 2.0}] [expr {$y + $height / 2.0}]
    }
    if {$count > 1} {
        set tie_y [expr {$y + $height + 1.0}]
        for {set k 0} {$k < $count} {incr k} {
            set stub_x [expr {$x + $k * ($unit + $cap_gap) + $top_pin_x}]
            if {$k > 0} {
                rect metal4 [expr {$stub_x - 0.3}] [expr {$y + $height - 1.0}] [expr {$stub_x + 0.3}] $tie_y
            }
            via4 $stub_x $tie_y
        }
        rect metal5 [expr {$x + $top_pin_x - 0.8}] [expr {$tie_y - 0.8}] \
            [expr {$x + ($count - 1) * ($unit + $cap_gap) + $top_pin_x + 0.8}] [expr {$tie_y + 0.8}]
    }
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

proc via4 {x y} {
    rect metal4 [expr {$x - 0.65}] [expr {$y - 0.65}] [expr {$x + 0.65}] [expr {$y + 0.65}]
    rect metal5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    rect via4 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
}

# Strips, bottom to top
# Every terminal drops a vertical stub into the gap beside its strip and lands on a met2
# track of its net, and tracks run west to met3 trunks in a channel along the left edge
# (except those of local_nets).
# Stubs of the strip below and the strip above stay in their own half of a gap, so only
# different layers ever cross. Every run of PMOS strips shares one n-well.

set strips {}

# up-step boost at the bottom edge, on top of its own capacitors, so that upb and upth stay local
# Muth2 (w 1.5) is narrower than the units of the centroid row, so it sits in the row of single
# devices beside it, and the threshold is not common-centroid with Murest
lappend strips [list cap [list [cap_item {*}$up_caps]]]
set up_row [mos_row nfet 2 4 1 [centroid [list \
    [list {{upth vss} nb} $uth_units] \
    {{{upb vss} nb} 1} \
    [list {{n2 vss} nb} $ucn_units]]]]
lappend strips [list nfet [concat [lrange [mos_misc nfet {
    {1.5 0.5 {out vss} upth}
    {0.42 0.5 {upth vss} busy}
    {1.5 4 {upth vss} nb}}] 0 end-1] $up_row]]
lappend strips [list pfet [mos_row pfet 8 1 1 [centroid [list \
    [list {{n2 vin} upb} $ucn_units] \
    {{{upb vin} upb} 1} \
    {{{upth vin} upb} 1}]]]]

# Mn and its floor follower, start-up pull, soft start, with the pair's nets nearest the trunks
lappend strips [list nfet [mos_misc nfet [list \
    {2 0.5 {in sspull} busy} \
    [list $mn_w 0.5 {out vss} n2] \
    {0.5 1 {n2 vss} n2} \
    {2 0.5 {n2 vss} busy} \
    {2 1 {vin n2} nfloor} \
    {4 1 {nfloor nfloor_mid} nfloor} \
    [list [expr {$floor_wide_w / 2.0}] 0.5 [finger_strips nfloor_mid vss 2] nfloor_mid] \
    {8 0.5 {psense cnv} vin} \
    {8 1 {sscmp sstail} fb} \
    {1 8 {ssref sstail} vref} \
    {2 1 {enable vss} sscmp} \
    {2 1 {busy vss} enable}]]]

# release boost, right under Mbc in the row above, so that bth stays local
lappend strips [list pfet [mos_misc pfet [list \
    [list [expr {$mb_w / double($mb_fingers)}] 0.5 [finger_strips in vin $mb_fingers] bth] \
    {2 0.5 {bth vin} bth} \
    {1.4 3 {bth vin} psense} \
    {4 4 {bth vin} pb}]]]

# isense copies and the boost detector
set isense_row [centroid [list \
    [list {{isense vss} isense} $isense_units] \
    [list {{cnv vss} isense} $cnv_units] \
    {{{bdlim vss} isense} 1} \
    {{{boost bdlim} boost} 1} \
    {{{bth blim} boost} 1} \
    {{{blim vss} isense} 1}]]
lappend strips [list nfet [mos_row nfet 4 1 1 $isense_row]]

# nb sinks
set nb_row [centroid [list \
    [list {{lim1 vss} nb} $lim_units] \
    [list {{shift vss} nb} $shift_units] \
    [list {{sspull vss} nb} $sspull_units] \
    {{{sstail vss} nb} 1} \
    {{{pceil ceil_feed} nb} 1} \
    {{{ceil_feed vss} nb} 1}]]
lappend strips [list nfet [mos_row nfet 2 4 1 $nb_row]]

# Ma2 with its copies, then Ma1 with its copies
set da2_row [centroid [list \
    [list {{pmir vss} da2} $mup_units] \
    [list {{da2 vss} da2} $ma2_units] \
    [list {{n2 vss} da2} $md6_units] \
    [list {{n1 lim1} da2} $md5_units]]]
lappend strips [list nfet [mos_row nfet 2 1 1 $da2_row]]

set da1_row [centroid [list \
    [list {{out vss} da1} $mdn_units] \
    [list {{da1 vss} da1} $ma1_units] \
    {{{sd3 vss} da1} 1}]]
lappend strips [list nfet [mos_row nfet 2 1 1 $da1_row]]

# input pair, M1 and M1b on in and M2 on shift, in units of two fingers around a shared source
foreach {name fingers} [list m1 $m1_fingers m1b $m1b_fingers m2 $m2_fingers] {
    if {$fingers % $pair_unit_fingers} {
        error "$name has $fingers fingers, not a multiple of $pair_unit_fingers"
    }
    set pair_count($name) [expr {$fingers / $pair_unit_fingers}]
}
proc pair_unit {drain gate} {
    global pair_unit_fingers
    return [list [finger_strips $drain tail $pair_unit_fingers] $gate]
}
set pair_row [centroid [list \
    [list [pair_unit da1 in] $pair_count(m1)] \
    [list [pair_unit da2 shift] $pair_count(m2)] \
    [list [pair_unit n2 in] $pair_count(m1b)]]]
lappend strips [list pfet [mos_row pfet $pair_finger_w 0.5 $pair_unit_fingers $pair_row]]

# top mirror
set mirror_row [centroid [list \
    [list {{pmir vin} pmir} $mpd_units] \
    [list {{out vin} pmir} $mpu_units]]]
lappend strips [list pfet [mos_row pfet 8 2 1 $mirror_row]]

# psense tail and diode, then the Md3 mirror
set psense_row [centroid [list \
    [list {{tail vin} psense} $tail_scaled_units] \
    [list {{psense vin} psense} $psense_units]]]
set sd3_row [centroid [list \
    [list {{n1 vin} sd3} $md4_units] \
    {{{sd3 vin} sd3} 1}]]
set row [mos_row pfet 8 1 1 $psense_row]
lappend row [mos_item pfet 4 1 1 {pceil pceil_mid} pceil] [tap_item pfet 8]
lappend strips [list pfet [concat $row [lrange [mos_row pfet 4 1 1 $sd3_row] 1 end]]]

# pb sources
set pb_row [centroid [list \
    [list {{tail vin} pb} $tail_units] \
    [list {{out vin} pb} $shfeed_units] \
    {{{enable vin} pb} 1} \
    {{{nfloor floor_feed} pb} 1} \
    {{{floor_feed vin} pb} 1}]]
lappend strips [list pfet [mos_row pfet 4 4 1 $pb_row]]

# Mp and its ceiling, boost rest, soft start
lappend strips [list pfet [mos_misc pfet [list \
    [list $mp_w 0.5 {out vin} n1] \
    {1 1 {n1 vin} n1} \
    {2 1 {n1 vss} pceil} \
    {1.26 3 {boost vin} psense} \
    [list 12.5 0.5 [finger_strips pceil_mid vin 4] pceil_mid] \
    {2 1 {busy vin} enable} \
    {2 2 {ssref vin} ssref} \
    {2 2 {sscmp vin} ssref} \
    {2 2 {ssref vin} ssref} \
    {1 20 {sscmp vin} pb}]]]

# shift resistor, one chain of equal segments, with shift at the end nearest the trunks
lappend strips [list res [list [res_item shift outsense \
    [expr {$shift_res_units * $shift_res_length}] [expr {$shift_res_units * $shift_res_folds}]]]]

# the other MIMs in one row
set row {}
foreach group $other_caps {
    lappend row [cap_item {*}$group]
}
lappend strips [list cap $row]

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

# Rows of every strip, bottom up: base, top and the track of each net on each side
set y 0.0
set geometry {}
set trunk_ys {}
foreach strip $strips {
    lassign $strip kind items
    set below [side_nets $items below]
    set above [side_nets $items above]
    set margin [expr {$kind eq "cap" ? $cap_margin : $gap_margin}]
    set y [expr {$y + $gap_margin}]
    set base [expr {$y + [llength $below] * $track_pitch + $margin}]
    set height 0.0
    foreach item $items {
        set height [expr {max($height, [dict get $item height])}]
    }
    set top [expr {$base + $height}]
    set track_y {}
    set i 0
    foreach net $below {
        dict set track_y below $net [expr {$base - $margin - $i * $track_pitch - 0.5}]
        incr i
    }
    set i 0
    foreach net $above {
        dict set track_y above $net [expr {$top + $margin + $i * $track_pitch + 0.5}]
        incr i
    }
    dict for {side nets} $track_y {
        dict for {net ty} $nets {
            dict lappend trunk_ys $net $ty
        }
    }
    lappend geometry [list $base $top $track_y]
    set y [expr {$top + $margin + [llength $above] * $track_pitch}]
}
set cell_top [expr {$y + $gap_margin}]

# Trunk slots: trunks whose spans don't overlap share a slot. The nets that the load step
# is sensitive to take the slots nearest the devices, then the nets with the most tracks,
# so that their tracks don't cross the whole channel.
set span {}
foreach net $trunk_nets {
    if {[dict exists $trunk_ys $net]} {
        set ys [lsort -real [dict get $trunk_ys $net]]
        dict set span $net [list [expr {[lindex $ys 0] - 0.3}] [expr {[lindex $ys end] + 0.3}] [llength $ys]]
    } else {
        dict set span $net {0.0 2.0 0}
    }
}
set ranked {}
foreach net $trunk_nets {
    if {$net in $local_nets} {
        continue
    }
    set rank [lsearch -exact $near_nets $net]
    if {$rank < 0} {
        set rank [llength $near_nets]
    }
    lappend ranked [list $net $rank [expr {-[lindex [dict get $span $net] 2]}]]
}
set order [lmap entry [lsort -integer -index 1 [lsort -integer -index 2 [lsort -index 0 $ranked]]] {
    lindex $entry 0
}]
set slots {}
foreach net $order {
    lassign [dict get $span $net] y1 y2
    set slot 0
    foreach taken $slots {
        set free 1
        foreach interval $taken {
            lassign $interval t1 t2
            if {$y1 < $t2 + $trunk_pitch && $t1 < $y2 + $trunk_pitch} {
                set free 0
                break
            }
        }
        if {$free} {
            break
        }
        incr slot
    }
    if {$slot == [llength $slots]} {
        lappend slots {}
    }
    lset slots $slot [concat [lindex $slots $slot] [list [list $y1 $y2]]]
    set trunk_slot($net) $slot
}
set slot_count [llength $slots]
set items_x [expr {$slot_count * $trunk_pitch + 3.0}]
foreach net $order {
    set trunk_x($net) [expr {0.6 + ($slot_count - 1 - $trunk_slot($net)) * $trunk_pitch}]
}

# Top cell

cellname create pumreg_driver
load pumreg_driver
snap internal
units microns

# Place the strips and collect the tracks
set pmos_runs {}
set last_kind ""
set tracks {}
set cell_right 0.0
foreach strip $strips geometry_row $geometry {
    lassign $strip kind items
    lassign $geometry_row base top track_y
    set gap [expr {$kind eq "cap" ? $cap_gap : $kind eq "res" ? $res_pitch - 1.4 : $device_gap}]
    set x $items_x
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
        if {$last_kind ne "pfet"} {
            lappend pmos_runs {}
        }
        lset pmos_runs end [concat [lindex $pmos_runs end] [list [list $base $top [expr {$x - $device_gap}]]]]
    }
    set last_kind $kind
}

# An n-well over every run of PMOS strips
foreach run $pmos_runs {
    set well_right 0.0
    foreach box $run {
        set well_right [expr {max($well_right, [lindex $box 2])}]
    }
    rect nwell [expr {$items_x - 1.0}] [expr {[lindex $run 0 0] - 1.0}] \
        [expr {$well_right + 1.0}] [expr {[lindex $run end 1] + 0.5}]
}

# Local trunks at the middle of their pins, each clear of the ones already placed
foreach net $local_nets {
    set xs {}
    dict for {key pin_xs} $tracks {
        if {[lindex $key 1] eq $net} {
            lappend xs {*}$pin_xs
        }
    }
    set x [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]
    foreach other $local_nets {
        if {[info exists trunk_x($other)] && abs($x - $trunk_x($other)) < $trunk_pitch} {
            set x [expr {$trunk_x($other) + $trunk_pitch}]
        }
    }
    set trunk_x($net) $x
}

# Tracks on met2, each from its trunk to its last pin
set trunk_span {}
dict for {key xs} $tracks {
    lassign $key side net ty
    set xs [lsort -real $xs]
    set x1 [expr {[lindex $xs 0] - 0.23}]
    set x2 [expr {[lindex $xs end] + 0.23}]
    if {[info exists trunk_x($net)]} {
        set x1 [expr {min($x1, $trunk_x($net) - 0.3)}]
        set x2 [expr {max($x2, $trunk_x($net) + 0.3)}]
        via2 $trunk_x($net) $ty
        dict lappend trunk_span $net $ty
    }
    rect metal2 $x1 [expr {$ty - 0.2}] $x2 [expr {$ty + 0.2}]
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
    puts "pumreg_driver drc: $why ([llength $boxes])"
}
puts "pumreg_driver: [drc list count total] Magic DRC errors,\
    [format %.1f $cell_right] by [format %.1f $cell_top] um, [llength $trunk_nets] trunks in $slot_count slots"
gds write pumreg_driver.gds
save pumreg_driver
set device_cells {}
foreach {key cell} [array get generated] {
    lappend device_cells $cell
}
writeall force {*}$device_cells
quit -noprompt
