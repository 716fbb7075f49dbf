namespace eval okanotch {
    variable commands {
        extract "CELL ... writes build/extracted/CELL.spice from netlist/CELL.spice"
        spiral  "prints the deck-measured geometry of spiral_test and its L, Q and self-resonance at tt"
        characterise "?-compact? ?-sets NAMES? ?-out FOLDER? ?-jobs N? ?-kit NAME? writes the sg13_lv_nmos tables"
        benchmark "times the characterisation against a single-process loop"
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
    set cell spiral_test
    set gds [file join $root build gds $cell.gds]
    set extracted [file join $root build extracted $cell.spice]
    foreach path [list $gds $extracted] {
        if {![file readable $path]} {
            error "no [file tail $path]: run make layout extract first"
        }
    }

    # drawn against deck-measured geometry
    set drawn [inductor::netlist [file join $root netlist $cell.spice]]
    set measured [layout::inductors $gds]
    if {[llength $measured] != [dict size $drawn]} {
        error "the deck found [llength $measured] inductors in $cell, the schematic has [dict size $drawn]"
    }
    puts [format "%-8s %-6s %10s %10s" instance key drawn deck]
    dict for {instance geometry} $drawn {
        set best ""
        set bestError Inf
        foreach candidate $measured {
            set error 0.0
            foreach key {w s d nr_r} {
                set error [expr {$error + abs([dict get $candidate $key] - [dict get $geometry $key])}]
            }
            if {$error < $bestError} {
                set bestError $error
                set best $candidate
            }
        }
        foreach key {w s d nr_r} {
            puts [format "%-8s %-6s %10.3f %10.3f" X$instance $key [dict get $geometry $key] [dict get $best $key]]
        }
    }

    # L, Q and self-resonance at tt
    set bench [file join $root benches ${cell}_sp.spice]
    set deck [ngspice::compose $bench [list [file join $root models inductor2.spice] $extracted] 27]
    set log [ngspice::run [file join $root build spiral $cell tt] $deck]
    set names {l1_nh q1_2g4 q1_5g6 srf1_ghz l2_nh q2_2g4 q2_5g6 srf2_ghz}
    set figures [ngspice::figures $log $names]
    puts ""
    puts "tt 27 C, extracted netlist, [file tail $bench]"
    foreach name $names {
        puts [format "%-10s %8.3f" $name [dict get $figures $name]]
    }
}
