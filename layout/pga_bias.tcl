# pga_bias layout

# Sizes from the schematic
set unit_l 2
set unit_w 4
set mirror_w 1
set mirror_l 1
set cascode_w 8
set switch_l 0.5
set chain_w 0.42
set chain_l 20

# Track pitch, gap between devices, resistor pitch (um)
set pitch 0.46
set gap 0.5
set res_pitch 0.83

# Start from an empty folder of this cell's own
file delete -force build/layout/pga_bias build/layout/pga_bias.gds
file mkdir build/layout/pga_bias
cd build/layout/pga_bias
units microns
load pga_bias -force
set count 0
set rows {}
set strips {}
set extent {}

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

# Finger pitch and width of a generated transistor. The generator spreads
# the fingers of a device at the shortest length to 0.48 um, so that the
# gate contacts fit.
proc finger_pitch {l nf} { expr {$l < 0.2 && $nf > 1 ? 0.48 : $l + 0.29} }
proc is_pfet {type} { string match p* $type }
proc device_width {type l nf} {
    expr {$nf * [finger_pitch $l $nf] + 0.29 + ([is_pfet $type] ? 0.36 : 0)}
}

# Remember a horizontal metal2 track of a net
proc track {net y x1 x2} {
    lappend ::tracks($net) [list $y $x1 $x2]
    rect metal2 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
}

# Turn a row of unit names into segments, one for each run of equal
# units, which then share their diffusion
proc runs {units devices} {
    set segments {}
    set previous {}
    foreach unit $units {
        if {$unit eq $previous} {
            lset segments end 3 [expr {[lindex $segments end 3] + 1}]
        } else {
            lappend segments [concat [dict get $devices $unit] 1]
        }
        set previous $unit
    }
    return $segments
}

# Place one row of transistors; each segment is {gate drain source fingers}
# with an optional device type and width of its own. Sources and drains
# drop on metal1 to metal2 tracks under the row, gates rise to tracks above.
# The tracks may be given an order, from the bottom up, which can hold a
# shield track of a net that no device of the row uses.
proc row {type w l y segments {sd_order {}} {gate_order {}}} {
    global pitch gap
    set sd $sd_order
    set gates $gate_order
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

    # Tap strip under the row, drawn out to the ring with the group
    lappend ::strips [list [expr {$pf ? "n" : "p"}] [expr {$y + 0.1}] [expr {$y + 0.6}]]
    foreach net $sd {
        set sdy($net) [expr {$y + 1.0 + [lsearch $sd $net] * $pitch}]
    }
    set diff_bottom [expr {$y + 1.15 + [llength $sd] * $pitch}]
    set top_pad [expr {$diff_bottom + $wmax + ($pf ? 0.32 : 0.275)}]
    foreach net $gates {
        set gy($net) [expr {$top_pad + 0.55 + [lsearch $gates $net] * $pitch}]
    }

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
        set p [finger_pitch $l $nf]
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
            lappend sdx($net) $sx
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
            lappend gx($gate) $mx
        }
        set x [expr {$x + [device_width $kind $l $nf] + $gap}]
    }
    # Tracks run only as far as their own terminals, shields the whole row
    foreach {heights ends} {sdy sdx gy gx} {
        foreach net [array names $heights] {
            set x1 $row_left
            set x2 $row_right
            if {[info exists ${ends}($net)]} {
                set xs [set ${ends}($net)]
                set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
                set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
            }
            track $net [set ${heights}($net)] $x1 $x2
        }
    }
    set top [expr {$top_pad + 0.55 + max([llength $gates] - 1, 0) * $pitch + 0.45}]
    lappend ::rows [list $row_left $y $row_right $top]
    return $top
}

# Tap layers: p substrate or n well
proc tap_layers {kind} {
    expr {$kind eq "p" ? {psubdiff psubdiffcont} : {nsubdiff nsubdiffcont}}
}

# Tap strip on local interconnect
proc tap_strip {kind x1 y1 x2 y2} {
    lassign [tap_layers $kind] diff cont
    rect $diff $x1 $y1 $x2 $y2
    rect locali [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    rect $cont [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
}

# Tap ring around a group, its bottom side tied to a metal2 track of its net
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
    set ty [expr {$y1 + 0.3}]
    for {set x [expr {$x1 + 1}]} {$x < $x2 - 1} {set x [expr {$x + 4}]} { via1 $x $ty }
    track $net $ty $x1 $x2
}

# Tap ring around the rows placed since the group began, with every row's
# tap strip run out to it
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
    foreach s $::strips {
        lassign $s skind sy1 sy2
        tap_strip $skind [expr {$x1 + 0.3}] $sy1 [expr {$x2 - 0.3}] $sy2
    }
    set ::strips {}
    lappend ::extent [list $x1 $y1 $x2 $y2]
    return [expr {$y2 + 1.5}]
}
proc begin {y} {
    set ::first [llength $::rows]
    return [expr {$y + 1.2}]
}

# Resistors in one row of generated cells at the array's pitch, each
# {top bottom length}, centred on one line; heads go to tracks above and
# below the row
proc resistors {y units} {
    global pitch res_pitch
    set lmax 0
    set above {}
    set below {}
    foreach unit $units {
        lassign $unit up down l
        set lmax [expr {max($lmax, $l)}]
        if {$up ni $above} { lappend above $up }
        if {$down ni $below} { lappend below $down }
    }
    set n [llength $units]
    set bottom_track [expr {$y + 0.5}]
    set low [expr {$bottom_track + ([llength $below] - 1) * $pitch + 0.6}]
    set cy [expr {$low + $lmax / 2.0 + 2.1}]
    set high [expr {$cy + $lmax / 2.0 + 2.1}]
    set top_track [expr {$high + 0.6}]
    set x1 [expr {-($n - 1) / 2.0 * $res_pitch}]
    set i 0
    foreach unit $units {
        lassign $unit up down l
        set x [expr {$x1 + $i * $res_pitch}]
        set name R[incr ::count]
        box [g [expr {$x - 0.175}]]um [g [expr {$cy - $l / 2.0 - 2.08}]]um [g [expr {$x - 0.175}]]um [g [expr {$cy - $l / 2.0 - 2.08}]]um
        magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name w 0.35 l $l nx 1 guard 0
        select cell $name
        lassign [box values] bx1 by1 bx2 by2
        select clear
        set rx [expr {($bx1 + $bx2) / 2}]
        set ry [expr {($by1 + $by2) / 2}]
        if {abs($rx - $x) > 0.003 || abs($ry - $cy) > 0.003} {
            error "$name: centre at $rx $ry, expected $x $cy"
        }
        set ty [expr {$top_track + [lsearch $above $up] * $pitch}]
        set by [expr {$bottom_track + [lsearch $below $down] * $pitch}]
        rect metal1 [expr {$x - 0.125}] [expr {$cy + $l / 2.0 + 1.0}] [expr {$x + 0.125}] [expr {$ty + 0.16}]
        rect metal1 [expr {$x - 0.125}] [expr {$by - 0.16}] [expr {$x + 0.125}] [expr {$cy - $l / 2.0 - 1.0}]
        via1 $x $ty
        via1 $x $by
        incr i
    }
    set left [expr {$x1 - 0.6}]
    set right [expr {-$x1 + 0.6}]
    foreach net $above { track $net [expr {$top_track + [lsearch $above $net] * $pitch}] $left $right }
    foreach net $below { track $net [expr {$bottom_track + [lsearch $below $net] * $pitch}] $left $right }
    set top [expr {$top_track + [llength $above] * $pitch}]
    lappend ::rows [list $left $y $right $top]
    return $top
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

# Port label on the top end of a trunk
proc pin {net} {
    lassign $::trunk($net) x low high
    box [g [expr {$x - 0.2}]]um [g [expr {$high - 0.2}]]um [g [expr {$x + 0.2}]]um [g [expr {$high + 0.2}]]um
    label $net c metal3
    port make
}

# Reference units: M5 (A, the vbn diode) and M6 (B, four times A, on the
# resistor), with one finger of M9 (C) or M16 (S) beside the middle A of
# each row. The second and fourth rows are the first reversed, so that the
# A and B centroids fall on the array's centre and those of C and S lie
# within a finger of it.
set reference {
    A {vbn vbn vss}
    B {vbn vbp ref_source}
    C {vbn vbpc vss}
    S {vbn start vss}
    d {vss vss vss}
}
set pattern {B B A B B B B X A B B B B A B B}

# Mirror units: M3 (A, onto vbn), M4 (B, the vbp diode), M7 (C, onto vbnc)
set mirror {
    A {vbp vbn vdd}
    B {vbp vbp vdd}
    C {vbp vbnc vdd}
    d {vdd vdd vdd}
}

# NMOS: the reference array, then the start-up and power-down switches
# and the vbnc diode in one row beside it
set y [begin 0]
foreach line {0 1 2 3} middle {C C C S} {
    set units [string map [list X $middle] $pattern]
    if {$line % 2} { set units [lreverse $units] }
    set y [row nfet_01v8 $unit_w $unit_l $y [runs [concat d $units d] $reference]]
}
set n nfet_01v8
set y [row $n 2 $switch_l $y [list {vss vss vss 1} \
    {vbnc vbnc vbnc_foot 3} [list pd vbnc vss 1 $n 1] [list start vdd vbnc 1 $n 0.42] \
    [list start vdd vbn 1 $n 1] [list pd vbn vss 1 $n 2] [list start vbp vss 1 $n 0.42] \
    [list start vbpc vss 1 $n 0.42] [list pd start vss 1 $n 0.42] [list pd pd_b vss 1 $n 0.42] \
    {vss vss vss 1}] {} {start vbnc vss pd}]
set y [group p vss $first 0.6]

# PMOS: the mirror in three rows, the vbpc diode, the switches, and the
# start-up's pull-up chain
set y [begin $y]
foreach line {{A B B A C A B B A} {B A A B C B A A B} {A B B A C A B B A}} {
    set y [row pfet_01v8 $mirror_w $mirror_l $y [runs [concat d $line d] $mirror]]
}
set y [row pfet_01v8 $cascode_w $mirror_l $y {{vdd vdd vdd 1} {vbpc vbpc vbpc_head 3} {vdd vdd vdd 1}}]
set p pfet_01v8
set y [row $p 1 $switch_l $y [list {vdd vdd vdd 1} \
    {pd pd_b vdd 1} [list pd_b vbp vdd 1 $p 2] {pd_b vbpc vdd 1} [list pd start start_pull 1 $p 0.42] \
    {vdd vdd vdd 1}] {start start_pull vbp vbpc vdd pd_b}]
set y [row $p $chain_w $chain_l $y {{vss start_pull start_pull1 1} {vss start_pull1 start_pull2 1}}]
set y [row $p $chain_w $chain_l $y {{vss start_pull2 start_pull3 1} {vss start_pull3 vdd 1}}]
set y [group n vdd $first 0.6]

# Resistors: R1 to R7 in the middle, the cascode strings around them, a
# dummy at each end
set y [begin $y]
set units {{vss vss 24} {vbpc_mid1 vdd 24} {vbnc_mid vbnc_foot 16.6}}
for {set i 1} {$i <= 7} {incr i} { lappend units {ref_source vss 17.5} }
lappend units {vbnc_mid vss 16.6} {vbpc_mid1 vbpc_mid2 24} {vbpc_head vbpc_mid2 24} {vss vss 24}
set y [resistors $y $units]
set y [group p vss $first 1.0]

# Trunks outside the rings: NMOS side on the left, PMOS side on the right
set left_edge 1e9
set right_edge -1e9
foreach e $extent {
    set left_edge [expr {min($left_edge, [lindex $e 0])}]
    set right_edge [expr {max($right_edge, [lindex $e 2])}]
}
set ports {vdd vss pd vbn vbnc vbp vbpc}
set left {vss vbn ref_source vbnc vbnc_foot start start_pull vss pd}
set right {vdd vbp vbpc vbpc_head start_pull2 vdd pd_b}
foreach net [array names tracks] {
    if {$net ni $left && $net ni $right && ([llength $tracks($net)] > 1 || $net in $ports)} {
        error "net $net has no trunk side"
    }
}
foreach {side edge step} [list $left $left_edge -0.8 $right $right_edge 0.8] {
    set x [expr {$edge + 1.25 * $step}]
    foreach net $side {
        trunk $net $x
        set x [expr {$x + $step}]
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
gds write ../pga_bias.gds
puts "wrote build/layout/pga_bias.gds"
quit -noprompt
