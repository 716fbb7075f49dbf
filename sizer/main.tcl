namespace eval okanotch {
    variable commands {
        extract "CELL ... writes build/extracted/CELL.spice from netlist/CELL.spice"
        spiral  "prints the model's L, Q and self-resonance of the spirals of spiral_test at tt"
        characterise "?-compact? ?-sets NAMES? ?-out FOLDER? ?-jobs N? ?-kit NAME? writes the sg13_lv_nmos tables"
        benchmark "times the characterisation against a single-process loop"
        inductor "-l L -f F ?-srf F? ?-outer UM? sizes a spiral for a target inductance at a frequency"
        fastcap "?-refine? ?-geometry DICT? solves the spiral capacitances with FastCap2 against the model"
        predict "BENCH ... prints the predicted notches of trap_2g4 and trap_5g6 at tt, ss and ff"
        compare "BENCH ... prints the predicted notches beside the S21 minima that ngspice finds"
        paper "prints the capacitances that the paper's 0.18 um example implies beside SG13G2's"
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

proc okanotch::Benches {command names} {
    if {![llength $names]} {
        error "$command needs at least one bench: [join [dict keys $predict::benches] {, }]"
    }
    foreach name $names {
        predict::bench $name
    }
}

proc okanotch::Heading {result} {
    set spec [predict::bench [dict get $result bench]]
    lassign [dict get $spec names] device capacitor inductor
    set spiral [dict get $result spiral]
    set transistor [dict get $result transistor]
    set mim [dict get $result mim]
    puts [format "%s: %s w=%g s=%g d=%g nr_r=%d from %s, %s W=%g um NG=%d L=%g um, %s %g x %g um" \
        [dict get $result bench] [string toupper $inductor] [dict get $spiral w] [dict get $spiral s] [dict get $spiral d] \
        [dict get $spiral nr_r] [join [dict get $spec spiral]] [string toupper $device] [dict get $transistor w] \
        [dict get $transistor ng] [dict get $transistor l] [string toupper $capacitor] [dict get $mim w] [dict get $mim l]]
    puts "device capacitance: [join [dict get $spec capacitances] { + }] of the drawn device at its bias"
}

proc okanotch::command_predict {args} {
    Benches predict $args
    foreach name $args {
        set result [predict::run $name]
        Heading $result
        puts [format "%-6s %6s %6s %10s %8s %7s %13s %8s %9s %9s %11s" corner VGS/V VDS/V device/fF MIM/fF L/nH \
            predicted/GHz flow/fF flow/GHz drawn/fF drawn/GHz]
        foreach row [dict get $result rows] {
            dict with row {}
            puts [format "%-6s %6.3f %6.3f %10.1f %8.1f %7.3f %13.4f %8.1f %9.4f %9.1f %11.4f" $corner $vgs $vds \
                [expr {$device*1e15}] [expr {$mim*1e15}] [expr {$inductance*1e9}] [expr {$predicted/1e9}] \
                [expr {$saturated_device*1e15}] [expr {$saturated/1e9}] [expr {$saturated_drawn_device*1e15}] \
                [expr {$saturated_drawn/1e9}]]
        }
        puts ""
    }
    Legend
}

proc okanotch::Legend {} {
    puts "flow: capacitances per um of one 10 um finger at VDS = 0.6 V and gm/ID = 10 S/A, times the drawn width"
    puts "drawn: the drawn device at the same saturated bias"
}

proc okanotch::command_compare {args} {
    variable root
    Benches compare $args
    set compared [predict::compare $args]
    foreach result [dict get $compared results] {
        Heading $result
        puts [format "%-6s %6s %6s %10s %8s %7s %13s %13s %8s %8s %9s %8s %9s %11s %8s" corner VGS/V VDS/V device/fF MIM/fF \
            L/nH predicted/GHz simulated/GHz miss flow/fF flow/GHz miss drawn/fF drawn/GHz miss]
        foreach row [dict get $result rows] {
            dict with row {}
            puts [format "%-6s %6.3f %6.3f %10.1f %8.1f %7.3f %13.4f %13.4f %+7.2f%% %8.1f %9.4f %+7.2f%% %9.1f %11.4f %+7.2f%%" \
                $corner $vgs $vds [expr {$device*1e15}] [expr {$mim*1e15}] [expr {$inductance*1e9}] \
                [expr {$predicted/1e9}] [expr {$simulated/1e9}] [expr {100*[notch::miss $predicted $simulated]}] \
                [expr {$saturated_device*1e15}] [expr {$saturated/1e9}] [expr {100*[notch::miss $saturated $simulated]}] \
                [expr {$saturated_drawn_device*1e15}] [expr {$saturated_drawn/1e9}] \
                [expr {100*[notch::miss $saturated_drawn $simulated]}]]
        }
        puts ""
    }
    Legend

    set judgement [dict get $compared judgement]
    set worst [dict get $judgement worst]
    puts [format "worst miss of the prediction: %s at %s, %+.2f%% (limit %g%%)" [dict get $worst bench] \
        [dict get $worst corner] [expr {100*[dict get $worst miss]}] [expr {100*$notch::limit}]]
    set listed [regexp -line {^okanotch:notch_prediction\s} [okanotch::read [file join $root signoff pending]]]
    set misses [dict get $judgement misses]
    foreach row $misses {
        puts [format "miss: %s at %s, predicted %.4f GHz, simulated %.4f GHz, %+.2f%%" [dict get $row bench] \
            [dict get $row corner] [expr {[dict get $row predicted]/1e9}] [expr {[dict get $row simulated]/1e9}] \
            [expr {100*[dict get $row miss]}]]
    }
    if {[llength $misses] && !$listed} {
        error "[llength $misses] predictions miss by more than [expr {100*$notch::limit}]% and okanotch:notch_prediction is not in signoff/pending"
    }
    if {[llength $misses]} {
        puts "the misses are listed in signoff/pending as okanotch:notch_prediction"
    } elseif {$listed && [lsort $args] eq [lsort [dict keys $predict::benches]]} {
        error "okanotch:notch_prediction is in signoff/pending, but no prediction misses by more than [expr {100*$notch::limit}]%: the row must leave the list"
    }
}

proc okanotch::command_paper {args} {
    if {[llength $args]} {
        error "paper takes no arguments"
    }
    puts "\"Interference Rejection in UWB LNA using Front-End Triode MOSFET\", section Circuit Design, equations 3 and 4"
    puts "SG13G2 values at tt 27 C for 100 um as ten 10 um fingers, compared, never used as a pass mark"
    foreach row [predict::paper] {
        dict with row {}
        puts ""
        puts [format "%s: %s = 1/((2 pi %.1f GHz)^2 %.2f nH) - %.0f fF = %.1f fF" $bench $implied_name \
            [expr {$frequency/1e9}] [expr {$inductor*1e9}] [expr {$capacitor*1e15}] [expr {$implied_value*1e15}]]
        puts [format "  SG13G2 at VGS = %.1f V, VDS = %.1f V   %8s %8s %8s %10s" $vgs $vds Cgs/fF Cgd/fF Cdb/fF sum/fF]
        foreach key {long short} length {0.18 0.13} {
            set values [dict get $row $key]
            set sum [expr {$implied_name eq "Cgd2" ? [dict get $values Cgd] : [dict get $values Cgs] + [dict get $values Cgd]}]
            puts [format "  L = %.2f um                        %8.1f %8.1f %8.1f %10.1f" $length \
                [expr {[dict get $values Cgs]*1e15}] [expr {[dict get $values Cgd]*1e15}] [expr {[dict get $values Cdb]*1e15}] \
                [expr {$sum*1e15}]]
        }
        puts "  sum: [expr {$implied_name eq "Cgd2" ? "Cgd" : "Cgs + Cgd"}], the term that the equation names"
    }
}
