# pga_comp layout

# Sizes from the schematic; the input pair's 6 um a side is drawn as four
# fingers of 1.5 um, so that each side splits evenly over two rows
set pair_w 1.5
set pair_l 0.75
set latch_w 1
set latch_l 0.3
set logic_w 0.84
set nlogic_l 0.15
set plogic_l 0.25
set reset_w 0.5

# Track pitch and the gap between devices (um)
set pitch 0.46
set gap 0.5

# Start from an empty folder of this cell's own
file delete -force build/layout/pga_comp build/layout/pga_comp.gds
file mkdir build/layout/pga_comp
cd build/layout/pga_comp
units microns
load pga_comp -force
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

# Turn a row of unit names into segments of one finger each. Fingers of
# a matched pair share no diffusion, because Magic then credits the shared
# strip to one side only and the two drains extract unequal.
proc fingers {units devices} {
    lmap unit $units { concat [dict get $devices $unit] 1 }
}

# Place one row of transistors; each segment is {gate drain source fingers}
# with an optional device type and width of its own. Sources and drains
# drop on metal1 to metal2 tracks under the row, gates rise to tracks above.
# The tracks may be given an order, from the bottom up, which can hold
# shield tracks of a supply that no device of the row uses. A place in the
# order may hold one net of each side, {sense_p sense_n}: both tracks then
# share its height, each over its own half of the row only.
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
        foreach net [list $source $drain] { if {$net ni [concat {*}$sd]} { lappend sd $net } }
        if {$gate ni [concat {*}$gates] && $gate ne $source} { lappend gates $gate }
        set total [expr {$total + [device_width $kind $l $nf] + $gap}]
    }
    set x [expr {-$total / 2}]
    set row_left $x
    set row_right [expr {-$x}]
    set pf [is_pfet $type]

    # Tap strip under the row, drawn out to the ring with the group
    lappend ::strips [list [expr {$pf ? "n" : "p"}] [expr {$y + 0.1}] [expr {$y + 0.6}]]
    set diff_bottom [expr {$y + 1.15 + [llength $sd] * $pitch}]
    set top_pad [expr {$diff_bottom + $wmax + ($pf ? 0.32 : 0.275)}]
    set half {}
    foreach place $sd k [lsearch -all $sd *] {
        foreach net $place { set ty($net) [expr {$y + 1.0 + $k * $pitch}] }
        if {[llength $place] > 1} { lappend half {*}$place }
    }
    foreach place $gates k [lsearch -all $gates *] {
        foreach net $place { set gy($net) [expr {$top_pad + 0.55 + $k * $pitch}] }
        if {[llength $place] > 1} { lappend half {*}$place }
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
            rect metal1 [expr {$sx - 0.115}] [expr {$ty($net) - 0.16}] [expr {$sx + 0.115}] [expr {$diff_bottom + 0.2}]
            via1 $sx $ty($net)
            lappend at($net) $sx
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
            lappend gat($gate) $mx
        }
        set x [expr {$x + [device_width $kind $l $nf] + $gap}]
    }

    # Tracks: whole row, or the half of a net that shares its height
    foreach {heights ends} {ty at gy gat} {
        foreach net [array names $heights] {
            set x1 $row_left
            set x2 $row_right
            if {$net in $half} {
                set xs [set ${ends}($net)]
                set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
                set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
                if {$x1 < 0 && $x2 > 0} { error "$net crosses the middle of its row" }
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

# Vertical metal3 trunk of a net, with each of its tracks run out to it;
# a net of one side runs as far as its partner, so that both trunks match
proc trunk {net x {partner {}}} {
    set low 1e9
    set high -1e9
    foreach t [concat $::tracks($net) [expr {$partner eq "" ? {} : $::tracks($partner)}]] {
        lassign $t y
        set low [expr {min($low, $y)}]
        set high [expr {max($high, $y)}]
    }
    foreach t $::tracks($net) {
        lassign $t y x1 x2
        if {$x < $x1} { rect metal2 [expr {$x - 0.2}] [expr {$y - 0.13}] $x1 [expr {$y + 0.13}] }
        if {$x > $x2} { rect metal2 $x2 [expr {$y - 0.13}] [expr {$x + 0.2}] [expr {$y + 0.13}] }
        via2 $x $y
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

# Input pair: Minp (A) and Minn (B), ABBA over BAAB
set pair {
    A {inp drain_p tail}
    B {inn drain_n tail}
    d {vss vss vss}
}

# Latch pairs: A is the side that pulls sense_p, B the side of sense_n
set nlatch {
    A {sense_n sense_p drain_p}
    B {sense_p sense_n drain_n}
    d {vss vss vss}
}
set platch {
    A {sense_n sense_p vdd}
    B {sense_p sense_n vdd}
    d {vdd vdd vdd}
}

# NMOS: the input pair at the bottom, then the tail with the strobe logic,
# the latch, the buffers on the sense nodes, and the SR latch with the
# output inverter. Every row that holds the nets of one side holds those of
# the other with mirrored neighbours: the pair and the latch in two rows,
# the second of which swaps every track of the first with its partner; the
# reset switches and the buffers in one row drawn as its own mirror image,
# each device of side B with its source and drain swapped, and each track
# of a side over its own half.
set y [begin 0]
set y [row nfet_01v8_lvt $pair_w $pair_l $y [fingers {d A B B A d} $pair]]
set y [row nfet_01v8_lvt $pair_w $pair_l $y [fingers {d B A A B d} $pair]]
set n nfet_01v8
set y [row $n $logic_w $nlogic_l $y [list {vss vss vss 1} \
    [list clk clkb vss 1 $n 0.42] {clkb gate_mid vss 1} [list strobe tail vss 1 $n 2] \
    {en strobeb gate_mid 1} [list strobeb strobe vss 1 $n 1] {vss vss vss 1}]]
set y [row $n $latch_w $latch_l $y [fingers {d A B d} $nlatch]]
set y [row $n $latch_w $latch_l $y [fingers {d B A d} $nlatch]]
set y [row $n $logic_w $nlogic_l $y [list {vss vss vss 1} \
    [list sense_p set vss 1 $n 0.42] [list set set_b vss 1 $n 0.42] \
    [list reset vss reset_b 1 $n 0.42] [list sense_n vss reset 1 $n 0.42] {vss vss vss 1}] \
    {vss {set reset} {set_b reset_b}} {{sense_p sense_n} {set reset}}]
set y [row $n $logic_w $nlogic_l $y [list {vss vss vss 1} \
    {set_b q q_mid 1} {qb q_mid vss 1} {q qb_mid vss 1} {reset_b qb qb_mid 1} \
    [list qb out vss 1 $n 0.42] {vss vss vss 1}]]
set y [group p vss $first 0.6]

# PMOS: the latch, the reset switches, the buffers, then the SR latch, the
# output inverter and the strobe logic
set y [begin $y]
set p pfet_01v8
set y [row $p $latch_w $latch_l $y [fingers {d A B d} $platch]]
set y [row $p $latch_w $latch_l $y [fingers {d B A d} $platch]]
set y [row $p $reset_w $nlogic_l $y {{vdd vdd vdd 1} \
    {strobe drain_p vdd 1} {strobe sense_p vdd 1} {strobe vdd sense_n 1} {strobe vdd drain_n 1} {vdd vdd vdd 1}} \
    {vdd {drain_p drain_n} {sense_p sense_n}}]
set y [row $p $logic_w $plogic_l $y {{vdd vdd vdd 1} \
    {sense_p set vdd 1} {set set_b vdd 1} {reset vdd reset_b 1} {sense_n vdd reset 1} {vdd vdd vdd 1}} \
    {vdd {set reset} {set_b reset_b}} {{sense_p sense_n} {set reset}}]
set y [row $p $logic_w $plogic_l $y [list {vdd vdd vdd 1} \
    {set_b q vdd 1} {qb q vdd 1} {q qb vdd 1} {reset_b qb vdd 1} {qb out vdd 1} \
    {clk clkb vdd 1} {clkb strobeb vdd 1} [list strobeb strobe vdd 1 $p 2] {en strobeb vdd 1} \
    {vdd vdd vdd 1}]]
set y [group n vdd $first 0.6]

# Trunks: the two sides mirror each other, with the inputs innermost and a
# vss trunk beside each; shared nets and clocks get a trunk on both sides,
# so that they load the two halves alike, and the decision's output runs
# outermost on the right, above the input rows
set left_edge [lindex $extent 0 0]
set right_edge [lindex $extent 0 2]
foreach e $extent {
    set left_edge [expr {min($left_edge, [lindex $e 0])}]
    set right_edge [expr {max($right_edge, [lindex $e 2])}]
}
set ports {vdd vss inp inn clk en out}
set partners {inp inn inn inp drain_p drain_n drain_n drain_p sense_p sense_n sense_n sense_p
    set reset reset set set_b reset_b reset_b set_b q qb qb q}
set left {inp vss drain_p tail sense_p strobe set set_b q clk clkb en strobeb vdd}
set right {inn vss drain_n tail sense_n strobe reset reset_b qb clk clkb en strobeb vdd out}
foreach net [array names tracks] {
    if {$net ni $left && $net ni $right && ([llength $tracks($net)] > 1 || $net in $ports)} {
        error "net $net has no trunk side"
    }
}
foreach {side edge step} [list $left $left_edge -0.8 $right $right_edge 0.8] {
    set x [expr {$edge + 1.25 * $step}]
    foreach net $side {
        trunk $net $x [expr {[dict exists $partners $net] ? [dict get $partners $net] : ""}]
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
gds write ../pga_comp.gds
puts "wrote build/layout/pga_comp.gds"
quit -noprompt
