# pga_core layout

# Sizes from the schematics
set unit_w 1.26
set unit_l 0.5
set pair_fingers 42
set tail_w 4
set tail_l 2
set ncas_w 2
set ncas_l 0.5
set pcas_w 8
set pcas_l 1
set source_w 1
set source_l 1
set cmfb_units 10
set sense_w 2
set sense_l 0.9
set sense_units 4
set sense_res_l 12
set ff_cap 7
set switch_w 1
set switch_l 0.5
set logic_l 0.15
set divider_l 40
set divider_units 47

# Track pitch and the gap between devices (um)
set pitch 0.46
set gap 0.5

# Start from an empty folder, so that no cell of an earlier run is loaded
file delete -force build/layout
file mkdir build/layout
cd build/layout
units microns
load pga_core -force
set count 0

# Snap to the 5 nm grid
proc g {value} { format %.3f [expr {round($value * 200) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}

# Vias with their metal run on in the direction of the wires
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via2 {x y} {
    rect metal2 [expr {$x - 0.21}] [expr {$y - 0.16}] [expr {$x + 0.21}] [expr {$y + 0.16}]
    rect via2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Finger pitch of a generated transistor
proc finger_pitch {l} { expr {$l < 0.5 ? 0.48 : $l + 0.29} }
proc is_pfet {type} { string match p* $type }
proc device_width {type l nf} {
    expr {$nf * [finger_pitch $l] + 0.29 + ([is_pfet $type] ? 0.36 : 0)}
}

# Remember a horizontal metal2 track of a net
proc track {net y x1 x2} {
    lappend ::tracks($net) [list $y $x1 $x2]
    rect metal2 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
}

# Place one row of transistors; each segment is {gate drain source fingers}
# with an optional device type and width of its own, and every segment is
# its own generated device. Sources and drains drop on
# metal1 to metal2 tracks under the row, gates rise to tracks above it.
proc row {type w l y segments} {
    global pitch gap
    set sd {}
    set gates {}
    set total [expr {-$gap}]
    set wmax $w
    foreach seg $segments {
        lassign $seg gate drain source nf kind width
        if {$kind eq ""} { set kind $type }
        if {$width eq ""} { set width $w }
        set wmax [expr {max($wmax, $width)}]
        foreach net [list $source $drain] { if {$net ni $sd} { lappend sd $net } }
        if {$gate ni $gates && $gate ne $source} { lappend gates $gate }
        set total [expr {$total + [device_width $kind $l $nf] + $gap}]
    }
    set x [expr {-$total / 2}]
    set row_left $x
    set row_right [expr {-$x}]
    set pf [is_pfet $type]
    set p [finger_pitch $l]

    # Substrate or well taps along the row, then the tracks
    set tap [expr {$pf ? "n" : ([string match *nvt $type] ? "mvp" : "p")}]
    tap_strip $tap $row_left [expr {$y + 0.1}] $row_right [expr {$y + 0.6}]
    foreach net $sd {
        set sdy($net) [expr {$y + 1.0 + [lsearch $sd $net] * $pitch}]
    }
    set diff_bottom [expr {$y + 1.15 + [llength $sd] * $pitch}]
    set top_pad [expr {$diff_bottom + $wmax + ($pf ? 0.32 : 0.275)}]
    foreach net $gates {
        set gy($net) [expr {$top_pad + 0.55 + [lsearch $gates $net] * $pitch}]
    }
    foreach net $sd { track $net $sdy($net) $row_left $row_right }
    foreach net $gates { track $net $gy($net) $row_left $row_right }

    # Devices
    foreach seg $segments {
        lassign $seg gate drain source nf kind width
        if {$kind eq ""} { set kind $type }
        if {$width eq ""} { set width $w }
        set pad [expr {$diff_bottom + $width + ($pf ? 0.32 : 0.275)}]
        set name D[incr ::count]
        set cell_bottom [expr {$diff_bottom - ($pf ? 0.31 : 0.13)}]
        box [g $x]um [g $cell_bottom]um [g $x]um [g $cell_bottom]um
        magic::gencell sky130::sky130_fd_pr__$kind $name w $width l $l nf $nf guard 0 topc 1 botc 0
        select cell $name
        lassign [box values] bx1 by1 bx2 by2
        select clear
        set strip0 [expr {$bx1 + ($pf ? 0.18 : 0) + 0.145}]
        set diff_bottom_here [expr {$by1 + ($pf ? 0.31 : 0.13)}]
        if {abs($diff_bottom_here - $diff_bottom) > 0.003} {
            error "$name: diffusion at $diff_bottom_here, expected $diff_bottom"
        }

        # Sources and drains down to their tracks
        for {set i 0} {$i <= $nf} {incr i} {
            set sx [expr {$strip0 + $i * $p}]
            set net [expr {$i % 2 ? $drain : $source}]
            rect metal1 [expr {$sx - 0.115}] [expr {$sdy($net) - 0.16}] [expr {$sx + 0.115}] [expr {$diff_bottom + 0.2}]
            via1 $sx $sdy($net)
        }

        # Gates joined along the pads, then up to the gate track
        set gx0 [expr {$strip0 + $p / 2}]
        set gx1 [expr {$gx0 + ($nf - 1) * $p}]
        if {$gate eq $source} {
            # a dummy: its gate ties to the first strip
            rect metal1 [expr {$strip0 - 0.115}] [expr {$pad - 0.115}] [expr {$gx1 + 0.115}] [expr {$pad + 0.115}]
            rect metal1 [expr {$strip0 - 0.115}] [expr {$diff_bottom + 0.2}] [expr {$strip0 + 0.115}] [expr {$pad}]
        } else {
            rect metal1 [expr {$gx0 - 0.115}] [expr {$pad - 0.115}] [expr {$gx1 + 0.115}] [expr {$pad + 0.115}]
            set mx [expr {$gx0 + ($nf / 2) * $p}]
            rect metal1 [expr {$mx - 0.115}] $pad [expr {$mx + 0.115}] [expr {$gy($gate) + 0.16}]
            via1 $mx $gy($gate)
        }
        set x [expr {$x + [device_width $kind $l $nf] + $gap}]
    }
    set top [expr {$top_pad + 0.55 + max([llength $gates] - 1, 0) * $pitch + 0.45}]
    lappend ::rows [list $row_left $y $row_right $top]
    return $top
}

# Common-centroid order of the A and B segments of one row: ABBA repeated,
# and the complement on odd rows so that the centroids meet in two dimensions
proc abba {count odd} {
    set order {}
    for {set i 0} {$i < $count} {incr i} {
        set a [expr {($i % 4 == 0 || $i % 4 == 3) ^ $odd}]
        lappend order [expr {$a ? "A" : "B"}]
    }
    return $order
}

# Segments of a matched pair row: A and B take {gate drain source}
proc pair_row {order fingers a b dummy} {
    set segments [list [list $dummy $dummy $dummy 1]]
    foreach side $order {
        lappend segments [concat [expr {$side eq "A" ? $a : $b}] $fingers]
    }
    lappend segments [list $dummy $dummy $dummy 1]
}

# Tap layers: p substrate, p substrate near thick-oxide devices, n well
proc tap_layers {kind} {
    switch $kind {
        p { return {psubdiff psubdiffcont} }
        mvp { return {mvpsubdiff mvpsubdiffcont} }
        n { return {nsubdiff nsubdiffcont} }
    }
}

# Tap strip under a row, on local interconnect only
proc tap_strip {kind x1 y1 x2 y2} {
    lassign [tap_layers $kind] diff cont
    rect $diff $x1 $y1 $x2 $y2
    rect locali [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    rect $cont [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
}

# Tap ring around a group; kind is p, mvp or n
proc ring {kind x1 y1 x2 y2 net} {
    lassign [tap_layers $kind] diff cont
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 0.6}] $x1 [expr {$y2 - 0.6}] $x2 $y2 \
            $x1 $y1 [expr {$x1 + 0.6}] $y2 [expr {$x2 - 0.6}] $y1 $x2 $y2] {
        rect $diff $a $b $c $d
        rect locali [expr {$a + 0.07}] [expr {$b + 0.07}] [expr {$c - 0.07}] [expr {$d - 0.07}]
        rect $cont [expr {$a + 0.15}] [expr {$b + 0.15}] [expr {$c - 0.15}] [expr {$d - 0.15}]
        rect viali [expr {$a + 0.2}] [expr {$b + 0.2}] [expr {$c - 0.2}] [expr {$d - 0.2}]
        rect metal1 [expr {$a + 0.12}] [expr {$b + 0.12}] [expr {$c - 0.12}] [expr {$d - 0.12}]
    }

    # tie the bottom side to a metal2 track of its net
    set ty [expr {$y1 + 0.3}]
    for {set x [expr {$x1 + 1}]} {$x < $x2 - 1} {set x [expr {$x + 4}]} { via1 $x $ty }
    track $net $ty $x1 $x2
}

# Vertical metal3 trunk of a net, with each of its tracks run out to it
proc trunk {net x} {
    set low 1e9
    set high -1e9
    foreach t $::tracks($net) {
        lassign $t y x1 x2
        if {$x < $x1} { rect metal2 [expr {$x - 0.2}] [expr {$y - 0.13}] $x1 [expr {$y + 0.13}] }
        if {$x > $x2} { rect metal2 $x2 [expr {$y - 0.13}] [expr {$x + 0.2}] [expr {$y + 0.13}] }
        via2 $x $y
        set low [expr {min($low, $y)}]
        set high [expr {max($high, $y)}]
    }
    rect metal3 [expr {$x - 0.2}] [expr {$low - 0.3}] [expr {$x + 0.2}] [expr {$high + 0.3}]
    set ::trunk($net) [list $x $low $high]
}

# Grounded metal3 shield beside a summing node's trunk, tied to the
# nearest vss track
proc shield {x net} {
    set ys [lmap t $::tracks($net) {lindex $t 0}]
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    set best {}
    foreach t $::tracks(vss) {
        set d [expr {abs([lindex $t 0] - ($low + $high) / 2)}]
        if {$best eq "" || $d < [lindex $best 1]} { set best [list [lindex $t 0] $d] }
    }
    set y [lindex $best 0]
    set from [lindex $::trunk(vss) 0]
    rect metal2 [expr {min($x, $from) - 0.2}] [expr {$y - 0.13}] [expr {max($x, $from) + 0.2}] [expr {$y + 0.13}]
    via2 $x $y
    rect metal3 [expr {$x - 0.2}] [expr {min($low, $y) - 1.0}] [expr {$x + 0.2}] [expr {max($high, $y) + 1.0}]
}

# Port label on the top end of a trunk, or on a lone track
proc pin {net} {
    if {[info exists ::trunk($net)]} {
        lassign $::trunk($net) x low high
        box [g [expr {$x - 0.2}]]um [g [expr {$high - 0.2}]]um [g [expr {$x + 0.2}]]um [g [expr {$high + 0.2}]]um
        label $net c metal3
    } else {
        lassign [lindex $::tracks($net) 0] y x1 x2
        box [g $x1]um [g [expr {$y - 0.13}]]um [g [expr {$x1 + 0.5}]]um [g [expr {$y + 0.13}]]um
        label $net c metal2
    }
    port make
}

# Tap ring around the rows placed since the group began
proc group {kind net first margin} {
    set left 1e9
    set right -1e9
    foreach r [lrange $::rows $first end] {
        lassign $r x1 y1 x2 y2
        set left [expr {min($left, $x1)}]
        set right [expr {max($right, $x2)}]
    }
    set bottom [lindex $::rows $first 1]
    set top [lindex $::rows end 3]
    set x1 [expr {$left - $margin - 0.6}]
    set x2 [expr {$right + $margin + 0.6}]
    set y1 [expr {$bottom - 1.2}]
    set y2 [expr {$top + 0.6}]
    if {$kind eq "n"} {
        rect nwell [expr {$x1 - 0.2}] [expr {$y1 - 0.2}] [expr {$x2 + 0.2}] [expr {$y2 + 0.2}]
    }
    ring $kind $x1 $y1 $x2 $y2 $net
    lappend ::extent [list $x1 $y1 $x2 $y2]
    return [expr {$y2 + 1.5}]
}
proc begin {y} {
    set ::first [llength $::rows]
    return [expr {$y + 1.2}]
}

# Resistors of one generated array, each {top bottom}, with a dummy at each end
proc resistors {x y l pairs dummy} {
    set n [expr {[llength $pairs] + 2}]
    set name R[incr ::count]
    box [g $x]um [g $y]um [g $x]um [g $y]um
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name w 0.35 l $l nx $n guard 1
    select cell $name
    lassign [box values] bx1 by1 bx2 by2
    select clear
    set cx [expr {($bx1 + $bx2) / 2}]
    set cy [expr {($by1 + $by2) / 2}]
    set heads {}
    set all [concat [list [list $dummy $dummy]] $pairs [list [list $dummy $dummy]]]
    for {set i 0} {$i < $n} {incr i} {
        lappend heads [list [expr {$cx + ($i - ($n - 1) / 2.0) * 0.83}] \
            [expr {$cy + $l / 2.0 + 1.0}] [expr {$cy - $l / 2.0 - 1.0}] [lindex $all $i]]
    }
    return [list $heads $bx1 $by1 $bx2 $by2]
}

# Resistor heads onto tracks above and below the array
proc resistor_tracks {placed} {
    global pitch
    lassign $placed heads bx1 by1 bx2 by2
    set above {}
    set below {}
    foreach h $heads {
        lassign $h x top bottom nets
        lassign $nets up down
        if {$up ni $above} { lappend above $up }
        if {$down ni $below} { lappend below $down }
    }
    foreach h $heads {
        lassign $h x top bottom nets
        lassign $nets up down
        set ty [expr {$by2 + 0.4 + [lsearch $above $up] * $pitch}]
        set by [expr {$by1 - 0.4 - [lsearch $below $down] * $pitch}]
        rect metal1 [expr {$x - 0.125}] $top [expr {$x + 0.125}] [expr {$ty + 0.16}]
        rect metal1 [expr {$x - 0.125}] [expr {$by - 0.16}] [expr {$x + 0.125}] $bottom
        via1 $x $ty
        via1 $x $by
    }
    foreach net $above { track $net [expr {$by2 + 0.4 + [lsearch $above $net] * $pitch}] $bx1 $bx2 }
    foreach net $below { track $net [expr {$by1 - 0.4 - [lsearch $below $net] * $pitch}] $bx1 $bx2 }
    return [expr {$by2 + 0.4 + [llength $above] * $pitch}]
}

# Divider heads: neighbours on one net joined on metal1, the named nets
# taken to tracks above and below the array
proc divider_wires {placed outside} {
    global pitch
    lassign $placed heads bx1 by1 bx2 by2
    set above {}
    set below {}
    set previous {}
    foreach h $heads {
        lassign $h x top bottom nets
        lassign $nets up down
        if {$previous ne ""} {
            lassign $previous px ptop pbottom pnets
            if {[lindex $pnets 0] eq $up} { rect metal1 $px [expr {$top - 0.15}] $x [expr {$top + 0.15}] }
            if {[lindex $pnets 1] eq $down} { rect metal1 $px [expr {$bottom - 0.15}] $x [expr {$bottom + 0.15}] }
        }
        set previous $h
        if {$up in $outside} {
            if {$up ni $above} { lappend above $up }
            set ty [expr {$by2 + 0.4 + [lsearch $above $up] * $pitch}]
            rect metal1 [expr {$x - 0.125}] $top [expr {$x + 0.125}] [expr {$ty + 0.16}]
            via1 $x $ty
        }
        if {$down in $outside} {
            if {$down ni $below} { lappend below $down }
            set ty [expr {$by1 - 0.4 - [lsearch $below $down] * $pitch}]
            rect metal1 [expr {$x - 0.125}] [expr {$ty - 0.16}] [expr {$x + 0.125}] $bottom
            via1 $x $ty
        }
    }
    foreach net $above { track $net [expr {$by2 + 0.4 + [lsearch $above $net] * $pitch}] $bx1 $bx2 }
    foreach net $below { track $net [expr {$by1 - 0.4 - [lsearch $below $net] * $pitch}] $bx1 $bx2 }
    return [expr {$by2 + 0.4 + [llength $above] * $pitch}]
}

# MIM capacitor: top plate out on metal4 and down to a metal2 track,
# bottom plate up to a metal2 track
proc mim {x y size top bottom} {
    set name C[incr ::count]
    box [g $x]um [g $y]um [g $x]um [g $y]um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $size l $size
    select cell $name
    lassign [box values] bx1 by1 bx2 by2
    select clear
    set cy [expr {($by1 + $by2) / 2}]
    set ty [expr {$by2 + 1.6}]

    # the generator's top plate sits 0.73 um left of the cell's centre, with
    # the bottom plate's own metal4 column to its right
    set tx [expr {($bx1 + $bx2) / 2 - 0.73}]
    rect metal4 [expr {$tx - 0.25}] [expr {$cy}] [expr {$tx + 0.25}] [expr {$ty + 0.25}]
    rect via3 [expr {$tx - 0.16}] [expr {$ty - 0.16}] [expr {$tx + 0.16}] [expr {$ty + 0.16}]
    rect metal3 [expr {$tx - 0.3}] [expr {$ty - 0.3}] [expr {$tx + 0.3}] [expr {$ty + 0.3}]
    via2 $tx $ty
    track $top $ty $tx $tx
    set bx [expr {$bx1 + 0.5}]
    set byy [expr {$by2 + 0.5}]
    rect metal3 [expr {$bx - 0.2}] [expr {$by2 - 0.5}] [expr {$bx + 0.2}] [expr {$byy + 0.2}]
    via2 $bx $byy
    track $bottom $byy $bx $bx
    return [expr {$ty + 0.5}]
}

set rows {}
set extent {}

# Trim DAC cells: name, fingers a side, tail net, fold_n gate, fold_p gate
set dac_cells {
    0 1 t0 ga0 gb0
    1 2 t1 ga1 gb1
    2 4 t2 ga2 gb2
    u1 8 tu1 gau1 gbu1
    u2 8 tu2 gau2 gbu2
    u3 8 tu3 gau3 gbu3
    s 1 ts vcm gbs
}

# Point-symmetric placement over two rows of 32 columns: cells 0 and s
# cross-couple in the middle, every other cell takes column pairs about
# the centre, two fingers of each side in each pair
proc dac_array {} {
    set columns 32
    for {set c 0} {$c < $columns} {incr c} { set at(0,$c) {}; set at(1,$c) {} }
    set mid [expr {$columns / 2}]
    set at(0,[expr {$mid - 1}]) {0 A}
    set at(1,$mid) {0 B}
    set at(0,$mid) {s A}
    set at(1,[expr {$mid - 1}]) {s B}
    set order {1 u1 u2 u3 2 u1 u2 u3 2 u1 u2 u3 u1 u2 u3}
    set c [expr {$mid - 2}]
    foreach cell $order {
        set m [expr {$columns - 1 - $c}]
        set at(0,$c) [list $cell A]
        set at(1,$m) [list $cell A]
        set at(1,$c) [list $cell B]
        set at(0,$m) [list $cell B]
        incr c -1
    }
    set rows {}
    for {set r 0} {$r < 2} {incr r} {
        set line {}
        for {set c 0} {$c < $columns} {incr c} { lappend line $at($r,$c) }
        lappend rows $line
    }
    return $rows
}

# Unit tails of the DAC, point-symmetric over two rows of 16
proc dac_tails {} {
    set columns 16
    set mid [expr {$columns / 2}]
    set at(0,[expr {$mid - 1}]) t0
    set at(1,$mid) ts
    set c [expr {$mid - 2}]
    set pairs {t1 tu1 tu2 tu3 t2 tu1 tu2 tu3 t2 tu1 tu2 tu3 tu1 tu2 tu3}
    set free {}
    for {set c 0} {$c < $columns} {incr c} {
        foreach r {0 1} { if {![info exists at($r,$c)]} { lappend free [list $r $c] } }
    }
    # fill point-symmetric pairs from the centre outward
    set free [lsort -command {apply {{a b} {
        expr {abs([lindex $a 1] - 7.5) < abs([lindex $b 1] - 7.5) ? -1 : 1}}}} $free]
    foreach net $pairs {
        foreach spot $free {
            lassign $spot r c
            if {[info exists at($r,$c)]} continue
            set at($r,$c) $net
            set at([expr {1 - $r}],[expr {$columns - 1 - $c}]) $net
            break
        }
    }
    set rows {}
    foreach r {0 1} {
        set line {}
        for {set c 0} {$c < $columns} {incr c} { lappend line $at($r,$c) }
        lappend rows $line
    }
    return $rows
}

set rows {}
set extent {}

# Trim DAC logic, then the NMOS of the OTA, DAC and CMFB in one ring
set y [begin 0]
set n nfet_01v8
set y [row $n 0.42 $logic_l $y [list {vss vss vss 1} \
    {code0 b0_b vss 1} {b0_b b0 vss 1} {code1 b1_b vss 1} {b1_b b1 vss 1} {code2 b2_b vss 1} {b2_b b2 vss 1} \
    {code3 b3_b vss 1} {code4 b4_b vss 1} {b4_b b4 vss 1} \
    [list b3_b u1 du1_mid 1 $n 0.84] [list b4_b du1_mid vss 1 $n 0.84] {u1 u1_b vss 1} \
    {b3_b u3 vss 1} {b4_b u3 vss 1} {u3 u3_b vss 1} \
    {search search_b vss 1} {search_b search_on vss 1} {pd dac_pd_b vss 1} [list dac_pd_b foot vss 1 $n 2] \
    {pd pd_b vss 1} {vss vss vss 1}]]

# DAC unit tails
foreach line [dac_tails] {
    set segments {{vss vss vss 1}}
    foreach net $line { lappend segments [list vbn $net vss 1] }
    lappend segments {vss vss vss 1}
    set y [row $n $tail_w $tail_l $y $segments]
}

# DAC unit fingers
foreach {cell fingers tail a b} $dac_cells { set dac($cell) [list $tail $a $b] }
foreach line [dac_array] {
    set segments {{vss vss vss 1}}
    foreach spot $line {
        lassign $spot cell side
        lassign $dac($cell) tail a b
        if {$side eq "A"} {
            lappend segments [list $a fold_n $tail 1]
        } else {
            lappend segments [list $b fold_p $tail 1]
        }
    }
    lappend segments {vss vss vss 1}
    set y [row nfet_01v8_lvt $unit_w $unit_l $y $segments]
}

# Input pair: 42 fingers a side in segments of three over two rows
set y [row nfet_01v8_lvt $unit_w $unit_l $y [pair_row [abba 14 0] 3 {xp fold_n tail} {xn fold_p tail} vss]]
set y [row nfet_01v8_lvt $unit_w $unit_l $y [pair_row [abba 14 1] 3 {xp fold_n tail} {xn fold_p tail} vss]]

# Tail, 42 unit tails over two rows
set half [expr {$pair_fingers / 2}]
foreach line {0 1} {
    set y [row $n $tail_w $tail_l $y [list {vss vss vss 1} [list vbn tail vss $half] {vss vss vss 1}]]
}

# Sinks over four rows and NMOS cascodes over two, side A on fold_n and outn
foreach odd {0 1 0 1} {
    set y [row $n $tail_w $tail_l $y [pair_row [abba 7 $odd] 3 {vbn sinkn vss} {vbn sinkp vss} vss]]
}
foreach odd {0 1} {
    set y [row $n $ncas_w $ncas_l $y [pair_row [abba 14 $odd] 3 {vbnc outn sinkn} {vbnc outp sinkp} vss]]
}

# Common-mode feedback tails
set y [row $n $tail_w $tail_l $y [pair_row [abba 10 0] 1 {vbn taila vss} {vbn tailb vss} vss]]
set y [row $n $tail_w $tail_l $y [pair_row [abba 10 1] 1 {vbn taila vss} {vbn tailb vss} vss]]
set y [group p vss $first 0.6]

# PMOS cascodes and folding sources
set y [begin $y]
foreach odd {0 1} {
    set y [row pfet_01v8 $pcas_w $pcas_l $y [pair_row [abba 21 $odd] 2 {vbpc outn fold_n} {vbpc outp fold_p} vdd]]
}
foreach odd {0 1} {
    set y [row pfet_01v8 $source_w $source_l $y [pair_row [abba 8 $odd] 3 {vbp fold_n vdd} {vbp fold_p vdd} vdd]]
}
foreach odd {0 1} {
    set y [row pfet_01v8_lvt $source_w $source_l $y [pair_row [abba 11 $odd] 5 {vcmfb fold_n vdd} {vcmfb fold_p vdd} vdd]]
}

# Common-mode diode and its cascode
set y [row pfet_01v8_lvt $source_w $source_l $y [list {vdd vdd vdd 1} \
    [list vcmfb diode_drain vdd $cmfb_units] [list vbpc vcmfb diode_drain $cmfb_units pfet_01v8 $pcas_w] {vdd vdd vdd 1 pfet_01v8}]]

# PMOS logic: DAC bit buffers and decoder, pd inverters, CMFB pull-up
set p pfet_01v8
set y [row $p 0.84 $logic_l $y [list {vdd vdd vdd 1} \
    {code0 b0_b vdd 1} {b0_b b0 vdd 1} {code1 b1_b vdd 1} {b1_b b1 vdd 1} {code2 b2_b vdd 1} {b2_b b2 vdd 1} \
    {code3 b3_b vdd 1} {code4 b4_b vdd 1} {b4_b b4 vdd 1} \
    {b3_b u1 vdd 1} {b4_b u1 vdd 1} {u1 u1_b vdd 1} \
    [list b3_b u3 du3_mid 1 $p 1.68] [list b4_b du3_mid vdd 1 $p 1.68] {u3 u3_b vdd 1} \
    {search search_b vdd 1} {search_b search_on vdd 1} {pd dac_pd_b vdd 1} \
    {pd pd_b vdd 1} [list pd_b vcmfb vdd 1 $p 1] {vdd vdd vdd 1}]]
set y [group n vdd $first 0.6]

# Native sense pairs, each pair common-centroid, and the DAC's pass gates
set y [begin $y]
set sense [expr {$sense_units / 2}]
set y [row nfet_03v3_nvt $sense_w $sense_l $y [list {vss vss vss 1} \
    [list outp vdd sa1 $sense] [list vcm vcmfb sa2 $sense] [list vcm vcmfb sa2 $sense] [list outp vdd sa1 $sense] \
    [list outn vdd sb1 $sense] [list vcm vcmfb sb2 $sense] [list vcm vcmfb sb2 $sense] [list outn vdd sb1 $sense] \
    {vss vss vss 1}]]
set switches {{vss vss vss 1}}
foreach {cell on on_b} {0 b0 b0_b 1 b1 b1_b 2 b2 b2_b u1 u1 u1_b u2 b4 b4_b u3 u3 u3_b} {
    lassign $dac($cell) tail a b
    lappend switches [list $on $a vref 1] [list $on_b $a vcm 1] [list $on $b vcm 1] [list $on_b $b vref 1]
}
lappend switches {search_on gbs vref 1} {search_b gbs vcm 1} {vss vss vss 1}
set y [row nfet_03v3_nvt $switch_w $switch_l $y $switches]
set y [group mvp vss $first 1.0]

# Degeneration resistors
set placed [resistors -30 [expr {$y + 1}] $sense_res_l {{sa1 taila} {sa2 taila} {sb1 tailb} {sb2 tailb}} vss]
set y_res [resistor_tracks $placed]

# Reference divider: three strings of three units from vcm to vref, then 47
# units in series to the foot; neighbouring heads of one net are joined
set chain {{vcm top1_1} {top1_2 top1_1} {top1_2 vref} {top2_2 vref} {top2_2 top2_1} {vcm top2_1}
           {vcm top3_1} {top3_2 top3_1} {top3_2 vref}}
set previous vref
for {set i 1} {$i <= $divider_units} {incr i} {
    set next [expr {$i == $divider_units ? "foot" : "div$i"}]
    lappend chain [expr {$i % 2 ? [list $next $previous] : [list $previous $next]}]
    set previous $next
}
set placed [resistors -20 [expr {$y + 1}] $divider_l $chain vss]
set y [divider_wires $placed {vcm vref foot vss}]

# Feed-forward capacitors
# The places -12 and 4 leave room for ff_cap up to 12 um before the two meet,
# so that a larger CFP and CFN change only ff_cap and the top edge.
set y [expr {max($y, $y_res) + 1.5}]
mim -12 $y $ff_cap vcmfb outn
set y [mim 4 $y $ff_cap vcmfb outp]

# Trunks: side A on the left, side B and the rest on the right, the
# summing nodes outermost on their sides
set core_left 1e9
set core_right -1e9
foreach e $extent {
    set core_left [expr {min($core_left, [lindex $e 0])}]
    set core_right [expr {max($core_right, [lindex $e 2])}]
}
set ports {vdd vss xp xn outp outn vcm pd vbn vbnc vbp vbpc code4 code3 code2 code1 code0 search}
set left {vss vbn tail fold_n sinkn outn vbnc taila sa1 sa2 pd pd_b dac_pd_b foot
    t0 t1 t2 tu1 tu2 tu3 ts ga0 ga1 ga2 gau1 gau2 gau3 b0 b0_b b1 b1_b b2 b2_b code0 code1 code2 xp}
set right {vdd vbp vbpc fold_p sinkp outp vcmfb vcm diode_drain tailb sb1 sb2 vref
    gb0 gb1 gb2 gbu1 gbu2 gbu3 gbs b3_b b4 b4_b u1 u1_b u3 u3_b search_b search_on code3 code4 search xn}
foreach net [array names tracks] {
    if {$net ni $left && $net ni $right && ([llength $tracks($net)] > 1 || $net in $ports)} {
        error "net $net has no trunk side"
    }
}
foreach {side edge step} [list $left $core_left -0.8 $right $core_right 0.8] {
    set x [expr {$edge + 1.25 * $step}]
    foreach net $side {
        if {$net in {xp xn}} {
            shield $x $net
            set x [expr {$x + $step}]
        }
        if {[llength $tracks($net)] > 1 || $net in $ports} {
            trunk $net $x
            set x [expr {$x + $step}]
        }
    }
}
foreach net $ports { pin $net }

# Name every inner net, so that the benches can probe it in the extraction
foreach net [lsort [array names tracks]] {
    if {$net ni $ports} {
        lassign [lindex $tracks($net) 0] y x1 x2
        box [g $x1]um [g [expr {$y - 0.13}]]um [g [expr {$x1 + 0.3}]]um [g [expr {$y + 0.13}]]um
        label $net c metal2
    }
}

# Write the layout
select top cell
writeall force
gds write pga_core.gds
puts "wrote build/layout/pga_core.gds"
quit -noprompt
