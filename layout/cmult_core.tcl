# cmult_core from the kit's device generators, placed in rows and wired with straight straps

# Device units (kind, w and l in um) and counts. A device drawn as several units in parallel
# keeps the schematic's size as the sum of their widths.
array set unit {
    sampler {nmos 0.15 10}
    m1      {nmos 1 1}
    m1c     {nmos 1 1}
    load    {nmos 1 4}
    m2      {pmos 2 1}
    feedc   {pmos 4 1}
    m3      {pmos 0.15 12}
    m3c     {pmos 2 1}
}
set cb_size 36.5
set feedc_units 4
set diodes 3
set input_units 15
set input_group 3
set output_segments 9
set segment_units 3
set shared_units 4

# routing pitches, um
set gap_n 1.0
set gap_p 2.0
set track_pitch 0.8
set trunk_pitch 1.0
set trunk_width 0.36

set top cmult_core
set out build/core

# geometry helpers
proc g {v} { return [format %.3f [expr {round($v / 0.005) * 0.005}]] }

proc box_at {x1 y1 x2 y2} {
    box [g [expr {min($x1, $x2)}]]um [g [expr {min($y1, $y2)}]]um \
        [g [expr {max($x1, $x2)}]]um [g [expr {max($y1, $y2)}]]um
}

proc draw_rect {layer x1 y1 x2 y2} {
    box_at $x1 $y1 $x2 $y2
    paint $layer
}

proc draw_via {layer x y {half 0.1}} {
    draw_rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# via1 to via4 stacked at one point, from metal `from` up to metal `to`
proc via_stack {x y from to} {
    for {set m $from} {$m < $to} {incr m} {
        draw_via via$m $x $y
        if {$m > $from} { draw_rect metal$m [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] }
    }
}

# net of the mirrored twin
proc twin {net} {
    set swap {CAA CAB CAB CAA DAA DAB DAB DAA OUTP OUTN OUTN OUTP m3ab m3bb m3bb m3ab}
    if {[dict exists $swap $net]} { return [dict get $swap $net] }
    if {$net in {VDD VSS VTR VCN VCP VBN SC s4} || [string match sc_* $net]} { return $net }
    return [string map {A B B A a b b a} $net]
}

# One generated cell per device unit: its bounding box, placement offset and pins (child coordinates)
proc prototype {key} {
    global unit proto top
    if {[info exists proto($key)]} { return $proto($key) }
    lassign $unit($key) kind w l
    set narrow [expr {$w < 0.3}]
    load scratch_$key
    box 0 0 0 0
    magic::gencell sg13g2::sg13_lv_$kind probe w $w l $l nf 1 guard [expr {$kind eq "pmos"}] \
        botc [expr {!$narrow || $kind eq "pmos"}] polycov [expr {$narrow ? 80 : 100}]
    set child [instance list celldef probe]
    load $child
    select top cell
    set pins {}
    foreach pin {D S G B} {
        if {$kind eq "nmos" && $pin eq "B"} continue
        findlabel $pin
        lassign [box values] px py
        dict set pins $pin [list $px $py]
    }

    # A narrow unit's drain and source pads are below the Metal1 and Metal2 minimum areas, and
    # its gate strips' Metal1 ends too close to their corners. The strips are cut back and the
    # pads grow downward. An NMOS unit gets its gate contact on top only. A PMOS unit keeps
    # both, because its guard ring would otherwise close in and cut the pSD around the gate.
    if {$narrow} {
        set gy [lindex [dict get $pins G] 1]
        set strips [expr {$kind eq "pmos" ? [list $gy [expr {-$gy}]] : [list $gy]}]
        foreach pin {D S} {
            lassign [dict get $pins $pin] px py
            set out [expr {$px < 0 ? -1 : 1}]
            foreach ys $strips {
                box_at [expr {$px - $out * 0.65}] [expr {$ys - 0.2}] [expr {$px - $out * 0.25}] [expr {$ys + 0.2}]
                erase metal1
                erase via1
                erase metal2
                draw_rect metal2 [expr {$px - $out * 0.65}] [expr {$ys - 0.145}] [expr {$px - $out * 0.33}] [expr {$ys + 0.145}]
            }
            draw_rect metal1 [expr {$px - 0.15}] [expr {$py - 0.24}] [expr {$px + 0.15}] [expr {$py + 0.105}]
            draw_rect metal2 [expr {$px - $out * 0.1}] [expr {$py - 0.3}] [expr {$px + $out * 0.3}] [expr {$py + 0.145}]
        }
    }
    select top cell
    set bbox [box values]

    # getcell puts the cell's fixed box, not its drawn box, at the box corner
    load scratch_$key
    box 100um 100um 100um 100um
    getcell $child
    identify placed
    select cell placed
    lassign [box values] ix iy
    load $top
    set proto($key) [list $child $bbox [expr {$ix - 100 - [lindex $bbox 0]}] [expr {$iy - 100 - [lindex $bbox 1]}] $pins]
    return $proto($key)
}

proc place_unit {name key xc yc} {
    lassign [prototype $key] child bbox offx offy
    box [g [expr {$xc - $offx}]]um [g [expr {$yc - $offy}]]um [g [expr {$xc - $offx}]]um [g [expr {$yc - $offy}]]um
    getcell $child
    identify $name
}

proc unit_size {key} {
    lassign [prototype $key] child bbox
    lassign $bbox x1 y1 x2 y2
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

proc unit_pin {key name} { return [dict get [lindex [prototype $key] 4] $name] }

load $top
set links(column) {}

# Sampler column of one side: unit groups from top to bottom, each {start_side nets}.
# A group's units run in series as a snake, so inner nodes join by short Metal2 straps.
proc group_list {side} {
    global input_units input_group output_segments segment_units shared_units
    set s [expr {$side eq "A" ? "a" : "b"}]
    set output {}
    for {set k 0} {$k < $output_segments} {incr k} {
        set nets [list SO$side]
        for {set u 1} {$u < $segment_units} {incr u} { lappend nets so$s${k}_$u }
        lappend output [list outer [concat $nets VSS]]
    }
    set input {}
    set groups [expr {$input_units / $input_group}]
    for {set k 0} {$k < $groups} {incr k} {
        set nets {}
        for {set u 0} {$u <= $input_group} {incr u} {
            set n [expr {$k * $input_group + $u}]
            lappend nets [expr {$n == 0 ? "SN$side" : ($n == $input_units ? "SC" : "sn${s}_$n")}]
        }
        lappend input [list [expr {$k % 2 ? "inner" : "outer"}] $nets]
    }
    # input groups spread evenly among the output segments
    set total [expr {$output_segments + $groups}]
    set order {}
    for {set k 0} {$k < $total} {incr k} { lappend order O }
    for {set k 0} {$k < $groups} {incr k} {
        lset order [expr {int(($k + 0.5) * $total / $groups)}] N
    }
    set list {}
    foreach kind $order {
        if {$kind eq "O"} {
            lappend list [lindex $output 0]; set output [lrange $output 1 end]
        } else {
            lappend list [lindex $input 0]; set input [lrange $input 1 end]
        }
    }
    # the shared leg: side A takes its first half from SC, side B the rest up to VSS, joined
    # straight across the centre, which needs an even half
    set half [expr {$shared_units / 2}]
    set nets {}
    for {set n 0} {$n <= $half} {incr n} {
        if {$side eq "A"} {
            lappend nets [expr {$n == 0 ? "SC" : "sc_$n"}]
        } else {
            set m [expr {$shared_units - $n}]
            lappend nets [expr {$m == $shared_units ? "VSS" : "sc_$m"}]
        }
    }
    lappend list [list inner $nets]
    return $list
}

proc draw_column {side xc ytop} {
    global links
    set dir [expr {$xc < 0 ? -1 : 1}]
    lassign [unit_size sampler] width height
    set pitch [g [expr {$height + 0.3}]]
    lassign [unit_pin sampler S] dx py
    set dx [expr {abs($dx)}]
    set gy [expr {[lindex [unit_pin sampler G] 1] - $py}]
    set outer [expr {$xc + $dir * $dx}]
    set inner [expr {$xc - $dir * $dx}]
    set y $ytop
    set n 0
    set gates {}
    set dummies [list $y]
    set y [expr {$y - $pitch}]
    foreach group [group_list $side] {
        lassign $group start nets
        set at $start
        for {set u 0} {$u < [llength $nets] - 1} {incr u} {
            place_unit x${side}s[incr n] sampler $xc [expr {$y - $py}]
            lappend gates $y
            set from [expr {$at eq "outer" ? $outer : $inner}]
            set to [expr {$at eq "outer" ? $inner : $outer}]
            if {$u == 0} {
                dict lappend links(column) [lindex $nets 0] [list $from $y $side]
            } else {
                draw_rect metal2 [expr {$from - 0.1}] $y [expr {$from + 0.1}] [expr {$y + $pitch}]
            }
            if {$u == [llength $nets] - 2} {
                dict lappend links(column) [lindex $nets end] [list $to $y $side]
            }
            set at [expr {$at eq "outer" ? "inner" : "outer"}]
            set y [expr {$y - $pitch}]
        }
    }
    lappend dummies $y

    # VTR line over the top gate contacts
    draw_rect metal3 [expr {$xc - 0.15}] [expr {[lindex $gates end] + $gy - 0.15}] \
        [expr {$xc + 0.15}] [expr {[lindex $gates 0] + $gy + 0.15}]
    foreach yg $gates { draw_via via2 $xc [expr {$yg + $gy}] }
    dict lappend links(column) VTR [list $xc [expr {[lindex $gates 0] + $gy}] $side]

    # dummies on VSS through a Metal3 bar beyond each, with the substrate tie strip
    set tie [expr {$inner - $dir * 0.9}]
    set bars {}
    foreach yd $dummies sign {1 -1} {
        place_unit x${side}d[expr {$sign > 0 ? "t" : "b"}] sampler $xc [expr {$yd - $py}]
        set bar [expr {$sign > 0 ? $yd + $gy + 0.7 : $yd - 1.0}]
        foreach x [list $outer $xc $inner] {
            set yp [expr {$x == $xc ? $yd + $gy : $yd}]
            draw_via via2 $x $yp
            draw_rect metal3 [expr {$x - 0.15}] [expr {$yp - $sign * 0.15}] [expr {$x + 0.15}] $bar
        }
        draw_rect metal3 [expr {$outer + $dir * 0.15}] [expr {$bar - 0.15}] [expr {$tie - $dir * 0.15}] [expr {$bar + 0.15}]
        via_stack $tie $bar 1 3
        dict lappend links(column) VSS [list $tie $bar $side]
        lappend bars $bar
    }
    lassign $bars top_bar bottom_bar
    draw_rect psd [expr {$tie - 0.3}] [expr {$bottom_bar - 0.4}] [expr {$tie + 0.3}] [expr {$top_bar + 0.4}]
    draw_rect psc [expr {$tie - 0.15}] [expr {$bottom_bar - 0.25}] [expr {$tie + 0.15}] [expr {$top_bar + 0.25}]
}

# Device rows above the column. Each row lists the side A devices from the centre outward as
# {name unit D S G [B]}; side B is their mirror image with the twin nets. A centre device
# sits on the centre line alone.
set rows {}
lappend rows [list m1_upper nmos {} {
    {m1a0u m1 m1a m1a_1 VG1A}
    {m1a1u m1 m1a_1 SNA VG1A}
    {m1ca m1c XA m1a VCN}
}]
lappend rows [list m1_lower nmos {} {
    {m1b0l m1 m1b m1b_1 VG1B}
    {m1b1l m1 m1b_1 SNB VG1B}
}]
# M3 next to the M1 rows keeps VG1A and VG1B short, because their wiring adds a pole to
# the node and error-amplifier loops
lappend rows [list m3 pmos {} {
    {m3ac m3c VG1A m3ab VSS m3ab}
    {m3ab m3 m3ab m3a VSS DAA}
    {m3a m3 m3a DAA VSS DAA}
}]

set loads {{m4a load DAA s4 DAB}}
for {set k 0} {$k < $diodes} {incr k} { lappend loads [list mda$k load DAA s4 DAA] }
lappend rows [list loads nmos {m4t load s4 VSS VBN} $loads]
set feed_upper {}
set feed_lower {}
for {set k 0} {$k < $feedc_units} {incr k} {
    set device [list mfca$k feedc CAA XA VCP VDD]
    if {$k % 2} { lappend feed_lower $device } else { lappend feed_upper $device }
}
lappend rows [list m2_upper pmos {} [concat {{m2au m2 DAA XA OUTP XA}} $feed_upper]]
lappend rows [list m2_lower pmos {} [concat {{m2bl m2 DAB XB OUTN XB}} $feed_lower]]

# sampler columns, then the trunk slots beside them
lassign [unit_size sampler] swidth sheight
set units_a [expr {$output_segments * $segment_units + $input_units + $shared_units / 2 + 2}]
set colheight [expr {$units_a * [g [expr {$sheight + 0.3}]]}]
set inner_slots 6
set column_x [expr {-(1.5 + $inner_slots * $trunk_pitch + 1.5 + $swidth / 2)}]
set column_top [expr {$colheight}]
foreach side {A B} sign {1 -1} {
    draw_column $side [expr {$sign * $column_x}] $column_top
}

# trunk x of each column net: inner nets between the column and the centre, outer ones beyond
set trunks {}
set used {}
proc next_slot {key} {
    global used
    dict incr used $key
    return [dict get $used $key]
}
foreach {net points} $links(column) {
    if {[string match sc_* $net]} continue
    foreach point $points {
        lassign $point x y side
        set key "$net $side"
        if {[dict exists $trunks $key]} continue
        set is_inner [expr {abs($x) < abs($column_x)}]
        if {$net eq "VTR"} {
            set xt $column_x
        } elseif {$is_inner} {
            set xt [expr {-(1.5 + [next_slot "inner $side"] * $trunk_pitch)}]
        } else {
            set xt [expr {$column_x - $swidth / 2 - 0.5 - [next_slot "outer $side"] * $trunk_pitch}]
        }
        if {$side eq "B"} { set xt [expr {-$xt}] }
        dict set trunks $key $xt
    }
}
if {[dict get $used "inner A"] > $inner_slots} { error "column needs [dict get $used {inner A}] inner trunks, $inner_slots slots" }

# column straps out to the trunks; sc_ nets join straight across
set spans {}
foreach {net points} $links(column) {
    if {[string match sc_* $net]} {
        lassign [lindex $points 0] xa ya
        lassign [lindex $points 1] xb yb
        draw_via via2 $xa $ya
        draw_via via2 $xb $yb
        draw_rect metal3 [expr {min($xa, $xb) - 0.15}] [expr {$ya - 0.15}] [expr {max($xa, $xb) + 0.15}] [expr {$ya + 0.15}]
        continue
    }
    foreach point $points {
        lassign $point x y side
        set xt [dict get $trunks "$net $side"]
        if {$net ne "VTR"} {
            draw_via via2 $x $y
            set dir [expr {$xt > $x ? 1 : -1}]
            draw_rect metal3 [expr {$x - $dir * 0.15}] [expr {$y - 0.15}] [expr {$xt + $dir * 0.15}] [expr {$y + 0.15}]
        }
        via_stack $xt $y 3 5
        dict lappend spans "$net $side" $y
    }
}

# column nets with a trunk on each side join in the first channel
set join {}
foreach key [dict keys $trunks] {
    lassign $key net side
    if {$side eq "A" && [dict exists $trunks "$net B"]} { lappend join $net }
}

# rows, each with a channel of Metal4 tracks above it
set y [expr {$column_top + $sheight + 2.5}]
set channels {}
foreach row $rows {
    lassign $row rowname kind centre devices
    set gap [expr {$kind eq "pmos" ? $gap_p : $gap_n}]
    set height 0
    foreach device [concat [list $centre] $devices] {
        if {$device eq ""} continue
        set height [expr {max($height, [lindex [unit_size [lindex $device 1]] 1])}]
    }
    set yc [expr {$y + $height / 2}]
    set pins {}
    set edge [expr {-$gap / 2}]
    if {$centre ne ""} {
        set key [lindex $centre 1]
        place_unit [lindex $centre 0] $key 0 $yc
        foreach name {D S G} net [lrange $centre 2 4] {
            lassign [unit_pin $key $name] px py
            lappend pins [list $net $px [expr {$yc + $py}]]
        }
        set edge [expr {-[lindex [unit_size $key] 0] / 2 - $gap}]
    }
    foreach device $devices {
        lassign $device name key
        set width [lindex [unit_size $key] 0]
        set xc [expr {$edge - $width / 2}]
        set edge [expr {$edge - $width - $gap}]
        foreach sign {1 -1} {
            set x [expr {$sign * $xc}]
            set label [expr {$sign > 0 ? $name : [twin $name]}]
            if {$label eq $name && $sign < 0} { set label ${name}_twin }
            place_unit $label $key $x $yc
            foreach pinname {D S G B} net [lrange $device 2 5] {
                if {$net eq ""} continue
                if {$sign < 0} { set net [twin $net] }
                if {$pinname eq "B"} {
                    # well tie on the guard ring's outer side
                    set ring [expr {-[lindex [prototype $key] 2]}]
                    set px [expr {$x + $sign * ($ring - 0.2)}]
                    set py $yc
                    draw_rect metal1 [expr {$px - $sign * 0.15}] [expr {$py - 0.2}] [expr {$px + $sign * 0.28}] [expr {$py + 0.2}]
                    draw_rect metal2 [expr {$px - 0.15}] [expr {$py - 0.25}] [expr {$px + 0.15}] [expr {$py + 0.25}]
                    draw_via via1 $px $py
                    lappend pins [list $net $px $py]
                    continue
                }
                lassign [unit_pin $key $pinname] px py
                lappend pins [list $net [expr {$sign * $px + $x}] [expr {$yc + $py}]]
            }
        }
    }
    set ybottom $y
    set ytop [expr {$y + $height}]
    if {$kind eq "nmos"} {
        # substrate tie strip under the row, on VSS at both ends
        set tie [expr {$ybottom - 0.8}]
        set xend [expr {-$edge - $gap + 1.0}]
        draw_rect psd [expr {-$xend}] [expr {$tie - 0.3}] $xend [expr {$tie + 0.3}]
        draw_rect psc [expr {-$xend + 0.1}] [expr {$tie - 0.15}] [expr {$xend - 0.1}] [expr {$tie + 0.15}]
        foreach sign {1 -1} {
            set px [expr {$sign * ($xend - 0.25)}]
            draw_rect metal2 [expr {$px - 0.15}] [expr {$tie - 0.25}] [expr {$px + 0.15}] [expr {$tie + 0.25}]
            draw_via via1 $px $tie
            lappend pins [list VSS $px $tie]
        }
    }
    set nets [lmap p $pins {lindex $p 0}]
    if {$channels eq ""} { lappend nets {*}$join }
    set nets [lsort -unique $nets]
    set base [expr {$ytop + 1.0}]
    set tracks {}
    foreach net $nets { dict set tracks $net [expr {$base + [lsearch $nets $net] * $track_pitch}] }
    lappend channels [list $rowname $pins $tracks]
    set y [expr {$base + [llength $nets] * $track_pitch + 2.0}]
}
set rows_top $y

# nets that need a trunk: in more than one channel, or in the column
set count {}
foreach channel $channels {
    foreach net [dict keys [lindex $channel 2]] { dict incr count $net }
}
set sidea {XA CAA VG1A DAA SNA SOA OUTP m1a m1a_1 m3a m3ab}
set slots {}

# row trunks take the free slots nearest the centre line; column trunks that rise into the
# rows, and XA and XB, keep theirs
set taken {-0.8}
foreach key [dict keys $trunks] {
    lassign $key net side
    if {$side eq "A" && ([dict exists $count $net] || $net in $join)} { lappend taken [dict get $trunks $key] }
}
set slot_x -1.5
proc free_slot {} {
    global slot_x taken trunk_pitch
    while 1 {
        set slot_x [expr {$slot_x - $trunk_pitch}]
        set clear 1
        foreach x $taken { if {abs($x - $slot_x) < 0.9 * $trunk_pitch} { set clear 0 } }
        if {$clear} { return $slot_x }
    }
}
foreach net [lsort [dict keys $count]] {
    set column_a [dict exists $trunks "$net A"]
    set column_b [dict exists $trunks "$net B"]
    if {$column_a || $column_b} continue
    if {[dict get $count $net] < 2 && $net ni {XA XB}} continue
    set canonical [expr {[twin $net] in $sidea ? [twin $net] : $net}]
    if {$net in {XA XB}} {
        set xt -0.8
    } elseif {[dict exists $slots $canonical]} {
        set xt [dict get $slots $canonical]
    } else {
        set xt [free_slot]
        dict set slots $canonical $xt
    }
    if {$net in $sidea} {
        dict set trunks "$net A" $xt
    } elseif {[twin $net] in $sidea} {
        dict set trunks "$net B" [expr {-$xt}]
    } else {
        dict set trunks "$net A" $xt
        dict set trunks "$net B" [expr {-$xt}]
    }
}

# stubs up to the tracks, tracks out to the trunks
foreach channel $channels {
    lassign $channel rowname pins tracks
    foreach net [dict keys $tracks] {
        set yt [dict get $tracks $net]
        set xs {}
        foreach p $pins {
            lassign $p pnet px py
            if {$pnet ne $net} continue
            draw_via via2 $px $py
            draw_rect metal3 [expr {$px - 0.15}] [expr {$py - 0.15}] [expr {$px + 0.15}] [expr {$yt + 0.15}]
            draw_via via3 $px $yt
            lappend xs $px
        }
        foreach side {A B} {
            if {[dict exists $trunks "$net $side"]} {
                set xt [dict get $trunks "$net $side"]
                draw_via via4 $xt $yt
                lappend xs $xt
                dict lappend spans "$net $side" $yt
            }
        }
        set x1 [expr {min([tcl::mathfunc::min {*}$xs], [tcl::mathfunc::max {*}$xs] - 1.0)}]
        set x2 [expr {max([tcl::mathfunc::max {*}$xs], $x1 + 1.0)}]
        draw_rect metal4 [expr {$x1 - 0.25}] [expr {$yt - 0.15}] [expr {$x2 + 0.25}] [expr {$yt + 0.15}]
        dict set labels $net [list metal4 [expr {$x1 - 0.2}] $yt]
    }
}

# base capacitor on the centre line above the rows, XA on its top plate and XB on its bottom plate
set cb_half [expr {$cb_size / 2 + 0.6}]
set cb_y [expr {$rows_top + 4.0 + $cb_half}]
set plate [expr {$cb_y - $cb_half}]
box [g [expr {-$cb_half}]]um [g $plate]um [g [expr {-$cb_half}]]um [g $plate]um
# the generator caps w and l at 30 um unless its limits are given
magic::gencell sg13g2::cap_cmim xcb w $cb_size l $cb_size wmax [expr {$cb_size + 1}] lmax [expr {$cb_size + 1}]
set xa [dict get $trunks "XA A"]
set xb [dict get $trunks "XB B"]
set v5 [expr {$plate - 3.0}]
dict lappend spans "XA A" $v5
dict lappend spans "XB B" [expr {$plate + 1.0}]
draw_via via5 $xa $v5 0.5
draw_rect metal6 [expr {$xa - 1.0}] [expr {$v5 - 1.0}] [expr {$xa + 1.0}] [expr {$plate + 4.0}]

# trunks over their spans
foreach {key ys} $spans {
    lassign $key net side
    set xt [dict get $trunks $key]
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [tcl::mathfunc::max {*}$ys]
    set half [expr {$trunk_width / 2}]
    draw_rect metal5 [expr {$xt - $half}] [expr {$y1 - 0.2}] [expr {$xt + $half}] [expr {$y2 + 0.2}]
    dict set labels $net [list metal5 $xt [expr {$y2 + 0.15}]]
}

# port labels, in the schematic's order
set ports {VDD VSS OUTP OUTN XA XB CAA CAB VG1A VG1B DAA DAB SNA SNB SC SOA SOB VTR VCN VCP VBN}
set index 0
foreach net $ports {
    if {![dict exists $labels $net]} { error "port $net is drawn nowhere" }
    lassign [dict get $labels $net] layer x y
    box [g $x]um [g $y]um [g $x]um [g $y]um
    label $net c $layer
    port make [incr index]
}

select top cell
puts "cmult_core: [box values] um, [llength [cellname list children $top]] device cells"
file mkdir $out
gds write $out/$top.gds
quit -noprompt
