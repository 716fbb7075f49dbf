namespace eval okanotch {
    variable commands {
        extract "CELL ... writes build/extracted/CELL.spice from netlist/CELL.spice"
        spiral  "prints the model's L, Q and self-resonance of the spirals of spiral_test at tt"
        characterise "?-compact? ?-sets NAMES? ?-out FOLDER? ?-jobs N? ?-kit NAME? writes the sg13_lv_nmos tables"
        benchmark "times the characterisation against a single-process loop"
        inductor "-l L -f F ?-srf F? ?-outer UM? sizes a spiral for a target inductance at a frequency"
        fastcap "?-refine? ?-geometry DICT? solves the spiral capacitances with FastCap2 against the model"
    }
}

proc okanotch::main {args} {
    variable commands
    set command [lindex $args 0]
    if {$command eq "" || ![dict exists $commands $command]} {
        set usage "usage: okanotch COMMAND\n"
        dict for {name text} $commands {
            append usage [format "  %-10s %s\n" $name $text]
        }
        error [string trimright $usage]
    }
    command_$command {*}[lrange $args 1 end]
}

proc okanotch::command_characterise {args} {
    package require cmdline
    set options {
        {compact "the compact tables: L = 0.13 um on a 50 mV grid"}
        {sets.arg "" "corner and temperature sets, such as tt_27C ss_85C"}
        {out.arg "" "folder of the tables"}
        {jobs.arg 0 "ngspice runs at once, 0 for the core count"}
        {kit.arg ihp-sg13g2 "the process kit under PDK_ROOT"}
    }
    set arguments $args
    if {[catch {cmdline::getoptions arguments $options "okanotch characterise"} parsed]} {
        error $parsed
    }
    if {[llength $arguments]} {
        error "characterise takes no argument [lindex $arguments 0]"
    }
    set run [list -compact [dict get $parsed compact] -jobs [dict get $parsed jobs] -out [dict get $parsed out] \
        -kit [dict get $parsed kit]]
    if {[dict get $parsed sets] ne ""} {
        lappend run -sets [dict get $parsed sets]
    }
    foreach path [characterise::run {*}$run] {
        puts "wrote $path"
    }
}

proc okanotch::command_benchmark {args} {
    if {[llength $args]} {
        error "benchmark takes no arguments"
    }
    benchmark::run
}

proc okanotch::command_extract {args} {
    variable root
    if {![llength $args]} {
        error "extract needs at least one cell name"
    }
    foreach cell $args {
        set output [file join $root build extracted $cell.spice]
        set count [extract::cell $cell [file join $root netlist $cell.spice] $output]
        puts "$cell: $count inductor2 with explicit substrate branches in [file join build extracted $cell.spice]"
    }
}

proc okanotch::command_spiral {args} {
    variable root
    if {[llength $args]} {
        error "spiral takes no arguments"
    }
    set schematic [file join $root netlist spiral_test.spice]
    puts "spiral_test, model at tt 27 C, far lead and substrate grounded ([file join netlist spiral_test.spice])"
    puts [format "%-9s %-30s %7s %8s %8s %6s %6s %8s" instance geometry outer L2g4/nH L5g6/nH Q2g4 Q5g6 SRF/GHz]
    dict for {instance geometry} [inductor::netlist $schematic] {
        set stop 100e9
        set response [inductor::oneport $geometry -stop $stop -points 2000]
        set low [inductor::at $response 2.4e9]
        set high [inductor::at $response 5.6e9]
        if {[catch {inductor::srf $response} srf]} {
            set resonance [format ">%.0f" [expr {$stop/1e9}]]
        } else {
            set resonance [format %.2f [expr {$srf/1e9}]]
        }
        dict with geometry {}
        set outer [expr {$d + 2*$nr_r*$w + 2*($nr_r - 1)*$s}]
        puts [format "%-9s %-30s %7.1f %8.3f %8.3f %6.2f %6.2f %8s" X$instance \
            [format "w=%g s=%g d=%g nr_r=%g" $w $s $d $nr_r] $outer \
            [expr {[dict get $low l]*1e9}] [expr {[dict get $high l]*1e9}] \
            [dict get $low q] [dict get $high q] $resonance]
    }
}
