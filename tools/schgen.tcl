# Schematic writer

set pdk_sym_dir [file join $env(PDK_ROOT) sky130A libs.tech xschem sky130_fd_pr]
set here [file dirname [file normalize [info script]]]
set cell_dir [file normalize [file join $here .. cells]]

# Read the pin centres of a symbol, in symbol order
proc symbol_pins {path} {
    set fh [open $path]
    set text [read $fh]
    close $fh
    set pins {}
    foreach line [split $text \n] {
        if {[regexp {^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)} $line -> x1 y1 x2 y2 name]} {
            lappend pins $name [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
        }
    }
    return $pins
}

# Cell description verbs
proc cell {name} {
    set ::cell(name) $name
    set ::cell(ports) {}
    set ::cell(items) {}
    set ::cell(wires) {}
}
proc port {name dir} { lappend ::cell(ports) $name $dir }
proc dev {model name pins attrs note} {
    lappend ::cell(items) [list kit $model $name $pins $attrs $note]
}
proc sub {cellname name pins note} {
    lappend ::cell(items) [list sub $cellname $name $pins {} $note]
}
proc wire {net femto} { lappend ::cell(wires) $net $femto }

# Map a model to its kit symbol and attribute set
proc kit_instance {model name attrs} {
    set symbol $model
    if {[string match res_high_po* $model]} {
        set attrs [dict merge {W 0.35 L 10 mult 1} $attrs]
        set body "name=$name W=[dict get $attrs W] L=[dict get $attrs L] model=$model spiceprefix=X mult=[dict get $attrs mult]"
        return [list $symbol $body]
    }
    if {[string match cap_mim* $model]} {
        set attrs [dict merge {MF 1} $attrs]
        set body "name=$name model=$model W=[dict get $attrs W] L=[dict get $attrs L] MF=[dict get $attrs MF] spiceprefix=X"
        return [list $symbol $body]
    }
    set attrs [dict merge {nf 1 mult 1} $attrs]
    set body "name=$name L=[dict get $attrs L] W=[dict get $attrs W] nf=[dict get $attrs nf] mult=[dict get $attrs mult]"
    append body " model=$model spiceprefix=X"
    return [list $symbol $body]
}

# Write the schematic: devices on a grid, every terminal tied to its net by
# a label, each device's sizing note beside it
proc write_schematic {} {
    global cell pdk_sym_dir cell_dir
    set name $cell(name)
    set out [open [file join $cell_dir $name.sch] w]
    puts $out "v {xschem version=3.4.5 file_version=1.2}"
    puts $out "G {}"
    puts $out "K {}"
    puts $out "V {}"
    puts $out "S {}"
    puts $out "E {}"
    puts $out "T {$name: typed out by tools/schgen.tcl from cells/$name.tcl, do not edit} 0 -140 0 0 0.4 0.4 {}"

    # Place ports
    set y 0
    set index 0
    foreach {pname dir} $cell(ports) {
        set sym [dict get {in ipin.sym out opin.sym inout iopin.sym} $dir]
        puts $out "C {$sym} -300 $y 0 0 {name=p[incr index] lab=$pname}"
        incr y 30
    }

    # Place devices on a grid, five to a row
    set column 0
    set row 0
    foreach item $cell(items) {
        lassign $item kind model iname pins attrs note
        set x [expr {$column * 520}]
        set yy [expr {$row * 220}]
        if {$kind eq "kit"} {
            lassign [kit_instance $model $iname $attrs] symbol body
            set sympath [file join $pdk_sym_dir $symbol.sym]
            puts $out "C {sky130_fd_pr/$symbol.sym} $x $yy 0 0 {$body}"
        } else {
            set sympath [file join $cell_dir $model.sym]
            puts $out "C {$model.sym} $x $yy 0 0 {name=$iname}"
        }
        if {![file exists $sympath]} { error "no symbol $sympath for $iname" }
        foreach {pin px py} [symbol_pins $sympath] {
            if {![dict exists $pins $pin]} { error "$iname: pin $pin not connected" }
            set net [dict get $pins $pin]
            set flip [expr {$px < 0 ? 0 : 1}]
            puts $out "C {lab_pin.sym} [expr {$x + $px}] [expr {$yy + $py}] 0 $flip {name=l_${iname}_$pin sig_type=std_logic lab=$net}"
        }
        foreach pin [dict keys $pins] {
            if {[lsearch -exact [symbol_pins $sympath] $pin] < 0} { error "$iname: no pin $pin on $model" }
        }
        puts $out "T {$note} [expr {$x - 40}] [expr {$yy + 60}] 0 0 0.18 0.18 {}"
        if {[incr column] == 5} { set column 0; incr row }
    }
    close $out
}

# Write the symbol, pins in port order
proc write_symbol {} {
    global cell cell_dir
    set name $cell(name)
    set count [expr {[llength $cell(ports)] / 2}]
    set height [expr {20 * $count + 20}]
    set out [open [file join $cell_dir $name.sym] w]
    puts $out "v {xschem version=3.4.5 file_version=1.2}"
    puts $out "G {}"
    puts $out "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"}"
    puts $out "V {}"
    puts $out "S {}"
    puts $out "E {}"
    puts $out "L 4 -80 0 80 0 {}"
    puts $out "L 4 -80 $height 80 $height {}"
    puts $out "L 4 -80 0 -80 $height {}"
    puts $out "L 4 80 0 80 $height {}"
    set y 20
    foreach {pname dir} $cell(ports) {
        puts $out "B 5 -82.5 [expr {$y - 2.5}] -77.5 [expr {$y + 2.5}] {name=$pname dir=$dir}"
        puts $out "L 4 -100 $y -80 $y {}"
        puts $out "T {$pname} -75 [expr {$y - 6}] 0 0 0.15 0.15 {}"
        incr y 20
    }
    puts $out "T {@symname} -40 -20 0 0 0.25 0.25 {}"
    puts $out "T {@name} -40 [expr {$height + 5}] 0 0 0.2 0.2 {}"
    close $out
}

if {[info exists argv0] && [file tail $argv0] eq "schgen.tcl"} {
    source [lindex $argv 0]
    write_symbol
    write_schematic
    puts "typed out $::cell(name).sch and $::cell(name).sym"
}
