namespace eval okanotch {
    variable commands {
        extract "CELL ... writes build/extracted/CELL.spice from netlist/CELL.spice"
        spiral  "prints the model's L, Q and self-resonance of the spirals of spiral_test at tt"
        characterise "?-compact? ?-device NAME? ?-sets NAMES? ?-out FOLDER? ?-jobs N? ?-kit NAME? writes the tables of sg13_lv_nmos or sg13_lv_pmos"
        benchmark "times the characterisation against a single-process loop"
        inductor "-l L -f F ?-srf F? ?-outer UM? sizes a spiral for a target inductance at a frequency"
        fastcap "?-refine? ?-geometry DICT? solves the spiral capacitances with FastCap2 against the model"
        predict "BENCH ... prints the predicted notches of trap_2g4 and trap_5g6 at tt, ss and ff"
        compare "BENCH ... prints the predicted notches beside the S21 minima that ngspice finds"
        paper "prints the capacitances that the paper's 0.18 um example implies beside SG13G2's"
        study "?-l1 L? ?CANDIDATE ...? sizes, writes and simulates the front-end candidates of uwb_lna at tt, ss and ff"
        size "uwb_lna ?-check? chooses the front end over the study's attempts and writes design/uwb_lna.sizes.spice"
        figures "uwb_lna prints the figures of netlist/uwb_lna.spice beside the locked rows, and its kick"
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
        {compact "the compact tables on a 50 mV grid, of the lengths that the sizer reads"}
        {device.arg sg13_lv_nmos "sg13_lv_nmos or sg13_lv_pmos"}
        {sets.arg "" "corner and temperature sets, such as tt_27C ss_85C, by default every set of the device"}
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
    set run [list -compact [dict get $parsed compact] -device [dict get $parsed device] -jobs [dict get $parsed jobs] \
        -out [dict get $parsed out] -kit [dict get $parsed kit]]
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

proc okanotch::command_study {args} {
    set names {}
    while {[llength $args]} {
        set args [lassign $args word]
        if {$word eq "-l1"} {
            if {![llength $args]} {
                error "option -l1 needs a target inductance at 2.4 GHz, such as 4n"
            }
            set args [lassign $args target]
            dict set study::spirals L1 [list -l $target -f 2.4g -srf 14g]
            set study::variant _l1_$target
        } else {
            lappend names $word
        }
    }
    if {![llength $names]} {
        set names [dict keys $study::candidates]
    }
    foreach name $names {
        study::candidate $name
    }
    set rows [study::limits]
    set failures {}
    foreach name $names {
        set result [study::run $name]
        set sized [dict get $result sized]
        set sizes [dict get $sized sizes]
        puts "$name: [dict get [study::candidate $name] about]"
        puts "netlist [file join build study $name$study::variant uwb_lna.spice]"
        set mims {}
        foreach key {C1 C2 C2_output} {
            if {[regexp "X$key " [okanotch::read [dict get $result netlist]]]} {
                lappend mims "$key [dict get $sizes mim $key w] um square"
            }
        }
        set spirals {}
        foreach key {L1 L2g L2} {
            if {[dict exists $result resonances $key]} {
                set geometry [dict get $sizes spiral $key]
                lappend spirals [format "%s w=%g s=%g d=%g nr_r=%d self-resonance %.2f GHz" $key [dict get $geometry w] \
                    [dict get $geometry s] [dict get $geometry d] [dict get $geometry nr_r] \
                    [expr {[dict get $result resonances $key]/1e9}]]
            }
        }
        puts "traps: [join $mims {, }]"
        foreach {key label} {share "MIM share of Ceq2 at M1's gate" share_output "MIM share of Ceq2 at the buffer's drain"} {
            if {[dict exists $sized $key]} {
                puts [format "  %s %.1f%%" $label [expr {100*[dict get $sized $key]}]]
            }
        }
        puts [format "  M2 W=%g um NG=%d" [dict get $sizes device M2 w] [dict get $sizes device M2 ng]]
        foreach line $spirals {
            puts "  $line"
        }
        set failures [concat $failures [Figures $name $result $rows]]

        if {"cancelled" in [dict get [study::candidate $name] traps]} {
            set cancelled [study::cancellation $sizes]
            puts [format "%-10s %12s %12s %8s %10s" case r_passive/ohm r_trap/ohm share i_bias/uA]
            dict for {case figures} [dict get $cancelled results] {
                if {[string match sample* $case]} {
                    continue
                }
                puts [format "%-10s %12.3f %12.3f %8.3f %10.1f" $case [dict get $figures r_passive_ohm] \
                    [dict get $figures r_trap_ohm] [cancel::cancelled $figures] [dict get $figures i_bias_ua]]
            }
            set summary [cancel::summary [dict get $cancelled results]]
            puts [format "%d samples: r_trap %.3f to %.3f ohm, share %.3f to %.3f" [dict get $summary count] \
                [dict get $summary r_trap_ohm least] [dict get $summary r_trap_ohm greatest] \
                [dict get $summary share least] [dict get $summary share greatest]]
            set judgement [dict get $cancelled judgement]
            puts [format "worst cancelled share %.3f at %s, bound %g" [dict get $judgement share] [dict get $judgement case] \
                [dict get $judgement bound]]
        }
        puts ""
    }
    if {[llength $failures]} {
        error [join $failures \n]
    }
}

proc okanotch::command_size {args} {
    set check 0
    set blocks {}
    foreach word $args {
        if {$word eq "-check"} {
            set check 1
        } else {
            lappend blocks $word
        }
    }
    if {$blocks ne {uwb_lna}} {
        error "size takes the block uwb_lna, the only one the sizer sizes so far"
    }
    set limit ""
    foreach row [study::limits] {
        if {[dict get $row name] eq "rejection_5g6"} {
            set limit [dict get $row min]
        }
    }
    if {$limit eq ""} {
        error "the limits hold no row rejection_5g6"
    }

    # every attempt of every arrangement
    set studied [choice::study]
    puts [format "%-8s %-11s %7s %10s  %s" attempt arrangement missed shortfall "least margin"]
    foreach entry [dict get $studied scored] {
        lassign [dict get $entry least] margin row corner
        puts [format "%-8s %-11s %7d %10.2f  %+.2f, %s at %s" [dict get $entry attempt] [dict get $entry name] \
            [dict get $entry missed] [dict get $entry shortfall] $margin $row $corner]
    }
    puts "missed counts the rows and corners missed, shortfall adds up how far in the rows' units; stretch rows are left out"
    set best [dict get $studied best]
    set name [dict get $best name]
    set number [dict get $best attempt]
    set result [dict get $studied results $number $name]
    puts "chosen: $name, attempt $number ([dict get $choice::attempts $number about])"
    puts ""

    # rows that no arrangement closes, with each attempt's best worst-corner figure
    foreach row [choice::rows] {
        set figure [lindex [split [dict get $row figure] .] end]
        set kind [lindex [split [dict get $row figure] .] 0]
        set closed 0
        set bests {}
        dict for {attempt names} [dict get $studied results] {
            set best ""
            dict for {candidate studiedResult} $names {
                set worst ""
                foreach corner {tt ss ff} {
                    set value [dict get $studiedResult corners $corner $kind $figure]
                    set value [expr {[dict exists $row min] ? $value : -$value}]
                    if {$worst eq "" || $value < $worst} {
                        set worst $value
                    }
                }
                set bound [expr {[dict exists $row min] ? [dict get $row min] : -[dict get $row max]}]
                if {$worst >= $bound} {
                    set closed 1
                }
                if {$best eq "" || $worst > [lindex $best 0]} {
                    set best [list $worst $candidate]
                }
            }
            lassign $best value candidate
            lappend bests [format "attempt %s %.2f (%s)" $attempt [expr {[dict exists $row min] ? $value : -$value}] $candidate]
        }
        if {!$closed} {
            puts "no arrangement closes [dict get $row name]: [join $bests {, }]"
        }
    }
    puts ""

    # M2 brought inside the MIM-share bounds, then window, centres and C2 doubled
    set refined [choice::refine $name $number $result $limit]
    set result [dict get $refined result]
    set notch [dict get $refined notch]
    puts "$name as sized, [file join build study [file tail [file dirname [dict get $result netlist]]] uwb_lna.spice]"
    set failures [Figures $name $result [study::limits]]
    if {[llength $failures]} {
        error [join $failures \n]
    }
    foreach round [dict get $refined rounds] {
        lassign $round fingers target share lower upper inside
        puts [format "M2 of %d fingers, notch tuned to %.4f GHz at tt: MIM share %.1f%%, bounds %.1f%% to %.1f%%, %s" \
            $fingers [expr {$target/1e9}] [expr {100*$share}] [expr {100*$lower}] [expr {100*$upper}] \
            [expr {$inside ? "share and every corner inside" : "outside"}]]
    }
    set found [dict get $notch window]
    set branch [dict get $notch branch]
    puts [format "trap at ss 85 C: %.2f ohm at its resonance of %.4f GHz, L %.3f nH" [dict get $branch loss] \
        [expr {[dict get $branch resonance]/1e9}] [expr {[dict get $branch inductance]*1e9}]]
    puts [format "window of the one-resonator model for %g dB: %+.2f%% to %+.2f%%, peak %.2f dB at %+.2f%%" $limit \
        [expr {100*[dict get $found low]}] [expr {100*[dict get $found high]}] [dict get $found peak] \
        [expr {100*[dict get $found centre]}]]
    puts [format "%-6s %12s %9s %10s %18s" corner notch/GHz offset "MIM share" "rejection, C2 x2"]
    foreach corner {tt ss ff} {
        set offset [dict get $notch offsets $corner]
        set inside [expr {$offset >= [dict get $found low] && $offset <= [dict get $found high] ? "" : " outside"}]
        puts [format "%-6s %12.4f %+8.2f%% %9.1f%% %15.2f dB%s" $corner [expr {[dict get $notch minima $corner high]/1e9}] \
            [expr {100*$offset}] [expr {100*[dict get $notch shares $corner]}] [dict get $notch doubled $corner] $inside]
    }
    Bounds $notch "the design's share"
    set line "centred rejection of the model against Q:"
    foreach {quality value} [dict get $notch qualities] {
        append line [format " Q %g %.1f dB," $quality $value]
    }
    puts [string trimright $line ,]

    # the noise null of M1
    set line "M1's noise through M3 against M4 at Z (magnitude, phase):"
    foreach {edge magnitude phase} [choice::null $result] {
        append line [format " %s GHz %.2f %+.0f deg," $edge $magnitude $phase]
    }
    puts [string trimright $line ,]
    puts ""

    # predicted notches beside ngspice
    set predicted [choice::predicted $name $number $result]
    puts [format "%-6s %16s %16s %8s %16s %16s %8s" corner "2.4 predicted" "2.4 ngspice" miss "5.6 predicted" "5.6 ngspice" miss]
    set judged {}
    foreach corner {tt ss ff} {
        set row [dict get $predicted $corner]
        set low [dict get $notch minima $corner low]
        set high [dict get $notch minima $corner high]
        puts [format "%-6s %12.4f GHz %12.4f GHz %+7.2f%% %12.4f GHz %12.4f GHz %+7.2f%%" $corner \
            [expr {[dict get $row low]/1e9}] [expr {$low/1e9}] [expr {100*[notch::miss [dict get $row low] $low]}] \
            [expr {[dict get $row high]/1e9}] [expr {$high/1e9}] [expr {100*[notch::miss [dict get $row high] $high]}]]
        lappend judged [dict create bench "uwb_lna 2.4 GHz" corner $corner predicted [dict get $row low] simulated $low] \
            [dict create bench "uwb_lna 5.6 GHz" corner $corner predicted [dict get $row high] simulated $high]
    }
    set judgement [notch::judge $judged]
    if {[llength [dict get $judgement misses]]} {
        error "[llength [dict get $judgement misses]] predicted notches of uwb_lna miss ngspice by more than [expr {100*$notch::limit}]%"
    }
    puts ""

    # the gain stages stacked on the front end, searched from the plan's probe point
    set folder [file join $okanotch::root build gain]
    set searched [gain::search $name [dict get $result sized] [file join $folder search]]
    Gain $searched "from the plan's probe point"

    # L2 chosen with the stages
    set choice [gain::choose $name [dict create sizes [dict get $searched sizes]] $limit [file join $folder inductors]]
    Inductors $choice $limit

    # the stages searched again with the chosen trap, and the trap tuned again on them
    set chosen [dict get $choice chosen]
    set again [gain::search $name [dict create sizes [dict get $chosen tuned sizes]] [file join $folder again] \
        [dict get $searched point] [gain::crossed $gain::aims]]
    Gain $again "again from that point with the chosen L2's trap"
    set trapFolder [file join $folder trap]
    set tuned [trap::tune $name [dict create sizes [dict get $again sizes]] $limit $trapFolder]
    set trapped [trap::finish $tuned $name $limit $trapFolder]
    Trap $name $trapped $limit $trapFolder

    # the sizes, and the hand-written netlist that reads them
    set sizes [dict get $trapped sizes]
    gain::mims $sizes
    puts [choice::write [choice::text $name $number $sizes $choice::traps] $check]
    set cell [lna::schematic]
    puts "[string range $cell [string length $okanotch::root]+1 end] reads every size"
    puts ""

    # budgets, bias, stability, figures and kick of the hand-written netlist
    Budget [gain::budget $cell [file join $folder budget]]
    Noise [budget::noise $cell ss [gain::groups [read $cell]] [file join $folder noise]]
    Bias $sizes $cell [file join $folder bias]
    Stability $cell [file join $folder stability]
    Schematic $cell [file join $folder schematic]
}

proc okanotch::command_figures {args} {
    if {$args ne {uwb_lna}} {
        error "figures takes the block uwb_lna"
    }
    Schematic [lna::schematic] [file join $okanotch::root build figures]
}

# the hand-written netlist at the corners and crossings beside the locked rows, and its kick
proc okanotch::Schematic {cell folder} {
    set corners {tt ss ff}
    set crossings [dict keys $cancel::crossings]
    set cases [concat $corners $crossings]
    set runs {}
    foreach case $cases {
        foreach kind {sp noise kick} {
            lappend runs [list $kind $case]
        }
    }
    set figures [lindex [gain::Evaluate [list $cell] $folder $runs] 0]

    puts "uwb_lna on [string range $cell [string length $okanotch::root]+1 end], nominal, beside the locked rows"
    puts [format "%-16s %12s" row limit][join [lmap case $cases {format " %8s" $case}] ""]
    set misses [dict create]
    foreach row [study::limits] {
        lassign [split [dict get $row figure] .] kind figure
        set limit [expr {[dict exists $row min] ? ">= [dict get $row min]" : "<= [dict get $row max]"}][expr {[dict exists $row unit] ? " [dict get $row unit]" : ""}]
        set name [dict get $row name][expr {[dict get $row stretch] ? " *" : ""}]
        set line [format "%-16s %12s" $name $limit]
        foreach case $cases {
            if {$kind ni {sp noise kick}} {
                append line [format " %8s" -]
                continue
            }
            if {![dict exists $figures $case $kind $figure]} {
                error "the $kind bench printed no $figure for the row [dict get $row name] at $case"
            }
            set value [dict get $figures $case $kind $figure]
            append line [format " %8.2f" $value]
            if {([dict exists $row min] && $value < [dict get $row min]) || ([dict exists $row max] && $value > [dict get $row max])} {
                dict lappend misses $case [dict get $row name]
            }
        }
        puts $line
    }
    puts "* a stretch row; - a row whose bench is not written; NF is the nominal figure, signoff takes 30 mismatch samples"
    foreach case $cases {
        set missed [expr {[dict exists $misses $case] ? [dict get $misses $case] : {}}]
        puts "misses at $case[expr {$case in $crossings ? " (a crossing)" : ""}]: [expr {[llength $missed] ? [join $missed {, }] : "none"}]"
    }
    puts ""

    # ringing after a current kick, late against early
    puts "kick of 1 mA for 40 ps into D5 and into Z, peak-to-peak 1 to 6 and 41 to 46 periods of 5.6 GHz after it"
    puts [format "%-8s %12s %12s %10s %12s %12s %10s  %s" case "D5 early/mV" "D5 late/uV" ratio "Z early/mV" "Z late/uV" ratio decays]
    set failures {}
    foreach case $cases {
        set judged [lna::decays [dict get $figures $case kick]]
        set line [format %-8s $case]
        foreach node $lna::kicked {
            set values [dict get $judged nodes $node]
            append line [format " %12.3f %12.4f %10.2e" [expr {1e3*[dict get $values early]}] \
                [expr {1e6*[dict get $values late]}] [dict get $values ratio]]
            if {![dict get $values decayed]} {
                lappend failures "[string toupper $node] at $case"
            }
        }
        puts "$line  [expr {[dict get $judged verdict] eq "pass" ? "yes" : "no"}]"
    }
    if {[llength $failures]} {
        error "the ringing does not fall to [format %g $lna::decay] of its early peak-to-peak at [join $failures {, }]"
    }
    puts "the ringing falls to [format %g $lna::decay] of its early peak-to-peak or less at both nodes at every corner and crossing"
    puts ""
}

# the search's path and the point it found
proc okanotch::Gain {searched start} {
    puts "gain stages: the buffer stacked on the pair, both fed from a copy of the constant-gm reference's mirror"
    puts "search $start, best step of every lever either way per pass with the margins compared from the least upwards, at most $gain::passes passes, [dict get $searched runs] runs"
    puts [format "%-5s %-8s %10s  %s" pass lever value "least margin"]
    foreach step [dict get $searched path] {
        lassign [dict get $step least] corner figure margin
        puts [format "%-5d %-8s %10s  %+.2f, %s at %s" [dict get $step pass] [dict get $step lever] [dict get $step value] $margin $figure $corner]
    }
    set line "levers:"
    dict for {lever value} [dict get $searched point] {
        append line " $lever $value,"
    }
    puts [string trimright $line ,]
    puts "the levers are the stage copy in 4/1 um fingers, Rf and Rz in ohms, M3, M4 and M5 in 10 um fingers, L8 in nH, Cout and Cd in farads, and the Z and D5 chokes' inner diameters d in um"
    puts ""
}

# the L2 table and the choice
proc okanotch::Inductors {choice limit} {
    puts "L2 chosen with the gain stages, each spiral's trap walked and centred again"
    puts [format "%-5s %-26s %8s %4s %8s %15s %15s %17s %15s %8s" L2/nH "w s d turns" srf/GHz M2 "Q ceiling" "skirt 4.75 ss" "skirt 6.1 ss" "worst rejection" "S11 ff/ff_wcs" "lift"]
    foreach candidate [dict get $choice candidates] {
        if {[dict exists $candidate failed]} {
            puts [format "%-5s %s" [dict get $candidate inductance] [dict get $candidate failed]]
            continue
        }
        set tuned [dict get $candidate tuned]
        set geometry [dict get $candidate geometry]
        set ceiling [trap::ceiling [dict get $tuned rows ss] [dict get $tuned rows ff] [dict get $tuned judged bound]]
        set skirt [dict get $tuned skirts ss]
        lassign [dict get $candidate judged rejection] rejection case
        puts [format "%-5s %-26s %8.2f %4d %8.1f %6.2f / %6.2f %6.2f / %6.2f %9.2f %-7s %6.2f / %6.2f %+8.2f" [dict get $candidate inductance] \
            "[dict get $geometry w] [dict get $geometry s] [dict get $geometry d] [dict get $geometry nr_r]" \
            [expr {[dict get $candidate resonance]/1e9}] [dict get $candidate fingers] $ceiling \
            [dict get $skirt 4.75 simulated] [dict get $skirt 4.75 reactance] [dict get $skirt 6.1 simulated] [dict get $skirt 6.1 reactance] \
            $rejection $case [dict get $tuned block corners ff sp s11_high_max_db] [dict get $tuned crossings ff_wcs s11_high_max_db] \
            [dict get $candidate lift]]
        set passive [dict get $tuned passive]
        set meets [expr {[tcl::mathfunc::min {*}[dict values $passive]] >= $limit}]
        puts [format "      passive branch alone: rejection_5g6 %.2f, %.2f and %.2f dB at tt, ss and ff, %s" \
            [dict get $passive tt] [dict get $passive ss] [dict get $passive ff] [expr {$meets ? "meets the row" : "misses the row"}]]
        set missed [dict get $candidate missed]
        puts "      limits missed: [expr {[llength $missed] ? [join $missed {; }] : "none"}]"
        puts [format "      least margin to the rows on S21, S11 and rejection_5g6 at every corner and crossing: %+.2f dB" [dict get $candidate rows]]
    }
    puts "skirts are ngspice / the reactance expression 10 log10(1 + (Rn/(x w0 L2))^2); lift is S21 at 6.1 GHz at ss less the least of 3.1, 4.75 and 10.6 GHz"
    set chosen [dict get $choice chosen]
    if {![llength [dict get $chosen missed]]} {
        puts "chosen: [dict get $chosen inductance] nH, within every limit"
    } elseif {[dict get $chosen rows] >= 0} {
        puts "no L2 meets every limit of the choice; chosen: [dict get $chosen inductance] nH, whose block meets every row at every corner and crossing"
    } else {
        puts "no L2 meets every limit of the choice or every row; chosen: [dict get $chosen inductance] nH, which misses the fewest limits"
    }
    puts ""
}

# stage gains and skirts at tt, ss and ff
proc okanotch::Budget {found} {
    puts "gain budget from ngspice's node voltages, dB (stages from the available source voltage; skirts are S21 without the trap less S21 with it)"
    puts [format "%-7s %6s %9s %7s %9s %10s %10s %8s %10s %10s" corner GHz source-X X-Z Z-gate5 gate5-D5 D5-RFOUT S21 "skirt 2.4" "skirt 5.6"]
    foreach corner {tt ss ff} {
        dict for {edge row} [dict get $found $corner sized] {
            puts [format "%-7s %6s %9.2f %7.2f %9.2f %10.2f %10.2f %8.2f %10.2f %10.2f" $corner $edge {*}[dict get $row stages] \
                [dict get $row s21_db] [dict get $found $corner skirt $edge 2g4] [dict get $found $corner skirt $edge 5g6]]
        }
    }
    puts ""
}

# the noise cascade at ss
proc okanotch::Noise {found} {
    puts "noise cascade at ss from ngspice's noise contributions: NF in dB after the source and each group"
    set groups [dict keys [dict get $found 3.1 cascade]]
    set line [format "%-6s" GHz]
    foreach group [lrange $groups 1 end] {
        append line [format " %9s" $group]
    }
    puts $line
    dict for {edge row} $found {
        set line [format "%-6s" $edge]
        foreach group [lrange $groups 1 end] {
            append line [format " %9.2f" [dict get $row cascade $group]]
        }
        puts $line
    }
    puts "Rx holds Rx and Ry, Rf holds Rf and its MIM, the pair holds M3, M4, their gates' MIMs and bias resistors and Z's choke and Rz, the buffer holds M5 and D5's parts to RFOUT, bias the stages' reference and its MIMs"
    puts ""
}

# the stages' bias at every corner and crossing
proc okanotch::Bias {sizes cell folder} {
    set cases [concat {tt ss ff} [dict keys $cancel::crossings]]
    puts "stage bias from the constant-gm reference: headroom is VDS less VDSAT in mV, the copy's current from the sg13_lv_pmos table beside ngspice"
    puts [format "%-8s %8s %8s %8s %8s %12s %12s %14s %10s" case M3 M4 M5 copy "reference/mA" "stack/mA" "copy table/mA" supply/mA]
    set short {}
    foreach case $cases {
        set figures [gain::Operating $cell $case [file join $folder $case]]
        set table [expr {$case in {tt ss ff} ? [format %.4f [gain::Copy $sizes $case $figures]] : "-"}]
        puts [format "%-8s %8.0f %8.0f %8.0f %8.0f %12.4f %12.3f %8s/%.4f %10.3f" $case \
            {*}[lmap device {M3 M4 M5 Mstage_copy} {expr {1000*[dict get $figures ${device}_headroom]}}] \
            [dict get $figures reference_ma] [dict get $figures stack_ma] $table [dict get $figures copy_ma] [dict get $figures idd_ma]]
        if {$case eq "ss"} {
            set short [gain::headroom $figures]
        }
    }
    puts "the tables hold no corner of the crossings, so the copy's table current is given at tt, ss and ff"
    if {[llength $short]} {
        error "VDS over VDSAT is under 50 mV at ss for [join $short {, }]"
    }
    puts "every stacked device keeps 50 mV over VDSAT at ss"
    puts ""
}

# least K and the span below 1 at every corner and crossing
proc okanotch::Stability {cell folder} {
    puts [format "%-8s %8s %8s  %s" case "least K" GHz "K below 1"]
    foreach case [concat {tt ss ff} [dict keys $cancel::crossings]] {
        set found [gain::stable [gain::Stability $cell $case [file join $folder $case]]]
        set span [dict get $found span]
        puts [format "%-8s %8.3f %8.2f  %s" $case [dict get $found least] [expr {[dict get $found frequency]/1e9}] \
            [expr {[llength $span] ? [format "%.2f to %.2f GHz" [expr {[lindex $span 0]/1e9}] [expr {[lindex $span 1]/1e9}]] : "nowhere from 0.1 to 20 GHz"}]]
    }
    puts ""
}

# the sized trap's figures at every corner, crossing and sample
proc okanotch::Trap {name trapped limit folder} {
    set sizes [dict get $trapped sizes]
    set corners {tt ss ff}
    set crossings [dict keys $cancel::crossings]
    set cases [concat $corners $crossings]
    trap::complete [dict get $trapped rows] $cases "trap branch"
    trap::complete [dict get $trapped crossings] $crossings "sp bench"
    puts "the 5.6 GHz trap as a source follower at the buffer's drain, [string range [file join $folder uwb_lna.spice] [string length $okanotch::root]+1 end]"

    # the constant-gm reference
    set ratio [trap::ratio $sizes]
    puts [format "constant-gm reference, wide over unit device K = %g, ln K = %.3f, start-up from a %g us supply ramp" \
        $ratio [expr {log($ratio)}] [expr {[dict get $trap::startup ramp]*1e6}]]
    puts [format "%-8s %10s %10s %10s %8s %10s %10s" case finger/uA unit/uA R/kohm gm*R supply/uA settle/us]
    foreach case $cases {
        set row [dict get $trapped reference $case]
        puts [format "%-8s %10.3f %10.3f %10.2f %8.3f %10.2f %10.3f" $case [dict get $row finger_ua] [dict get $row unit_ua] \
            [expr {[dict get $row resistor_ohm]/1e3}] [expr {[dict get $row unit_gm_us]*1e-6*[dict get $row resistor_ohm]}] \
            [dict get $row supply_ua] [dict get $row settle_us]]
    }

    # the walk and the chosen sink
    set walked [dict get $trapped walk]
    puts "sink walk at ff and its [llength [trap::samples]] samples, with the effective Q at ss: [join [lmap step [dict get $walked steps] {
        format "%d fingers %.3f (%s) Q %.1f" [dict get $step count] [dict get $step share] [dict get $step case] [dict get $step quality]}] {, }]"
    set last [lindex [dict get $walked steps] end]
    if {[dict get $last quality] < $trap::aim} {
        puts [format "the share bound stops the walk before the effective Q at ss reaches %g: %.1f at %d fingers" \
            $trap::aim [dict get $last quality] [dict get $last count]]
    }
    set m2 [dict get $sizes device M2]
    set sink [dict get $sizes device sink]
    puts [format "M2 %d fingers of 10 um, Cs %s x %s um, C2 %s x %s um, sink %d fingers of %g/%g um, buffer's drop %.3f V at tt" \
        [dict get $m2 ng] [dict get $sizes mim Cs w] [dict get $sizes mim Cs l] [dict get $sizes mim C2 w] [dict get $sizes mim C2 l] \
        [dict get $sink ng] [dict get $sizes device gm_copy w] [dict get $sink l] [dict get $trapped drop]]

    # the branch at every corner and crossing, and the samples
    puts [format "%-8s %10s %10s %8s %10s %10s %10s %10s" case r_passive r_net share Q_passive Q_eff f0/GHz sink/uA]
    foreach case $cases {
        set row [dict get $trapped rows $case]
        puts [format "%-8s %10.3f %10.3f %8.3f %10.1f %10.1f %10.4f %10.2f" $case [dict get $row r_passive_ohm] \
            [dict get $row r_trap_ohm] [dict get $row share] [dict get $row q_passive] [dict get $row q_effective] \
            [dict get $row f_resonance_ghz] [dict get $row i_bias_ua]]
    }
    set summary [dict get $trapped summary]
    foreach statistic {least greatest mean} {
        puts [format "%-8s %10.3f %10.3f %8.3f %10s %10.1f %10s %10.2f" "ff $statistic" \
            [dict get $summary r_passive_ohm $statistic] [dict get $summary r_trap_ohm $statistic] \
            [dict get $summary share $statistic] "" [dict get $summary q_effective $statistic] "" [dict get $summary i_bias_ua $statistic]]
    }
    puts "the ff rows of least, greatest and mean are over [dict get $summary count] mismatch samples, each column on its own"
    set judged [dict get $trapped judged]
    puts [format "worst cancelled share %.3f at %s, bound %g; the net resistance is positive at every case above and every sample" \
        [dict get $judged share] [dict get $judged case] [dict get $judged bound]]
    puts [format "with the cancellation scaled until the nominal ff share meets the bound, the effective Q at ss is at most %.1f" \
        [trap::ceiling [dict get $trapped rows ss] [dict get $trapped rows ff] [dict get $judged bound]]]
    set spread [dict get $trapped spread]
    set line "share from ss to ff:"
    foreach kind {constant rppd} label [list "constant-gm sink" [format "rppd-referenced sink (rppd l = %g um, same tt current)" [dict get $spread length]]] {
        set slow [dict get $spread $kind ss share]
        set fast [dict get $spread $kind ff share]
        append line [format " %s %.3f to %.3f, %.2f times," $label $slow $fast [expr {$fast/$slow}]]
    }
    puts [string trimright $line ,]
    puts ""

    # the block at the corners
    set block [dict get $trapped block]
    puts [format "the block's supply current at ff, %.2f mA, holds the sink's %.2f uA and the reference's %.2f uA of the follower and reference benches" \
        [dict get $block corners ff sp idd_ma] [dict get $trapped rows ff i_bias_ua] [dict get $trapped reference ff supply_ua]]
    set failures [Figures $name $block [study::limits]]
    if {[llength $failures]} {
        error [join $failures \n]
    }
    puts ""

    # the block at the crossings
    puts [format "%-26s" figure][join [lmap case $crossings {format " %10s" $case}] ""]
    foreach {label figure format} {
        "S11 low band worst/dB" s11_low_max_db %10.2f
        "S11 high band worst/dB" s11_high_max_db %10.2f
        "S21 low band least/dB" s21_low_min_db %10.2f
        "S21 high band least/dB" s21_high_min_db %10.2f
        "NF low band worst/dB" nf_low_max_db %10.2f
        "NF high band worst/dB" nf_high_max_db %10.2f
        "rejection_5g6/dB" rejection_5g6_db %10.2f
        "rejection_2g4/dB" rejection_2g4_db %10.2f
        "supply current/mA" idd_ma %10.2f
        "K least, to 20 GHz" k_min %10.3f
    } {
        set line [format "%-26s" $label]
        foreach case $crossings {
            append line [format " $format" [dict get $trapped crossings $case $figure]]
        }
        puts $line
    }
    set line [format "%-26s" "cancelled share"]
    foreach case $crossings {
        append line [format " %10.3f" [dict get $trapped rows $case share]]
    }
    puts $line
    foreach case $crossings {
        set judged [study::misses [dict get $trapped crossings $case] [study::limits] {sp noise}]
        set missed [dict get $judged missed]
        puts "misses at $case: [expr {[llength $missed] ? [join $missed {, }] : "none"}]"
    }
    puts ""

    # skirt beside the one-trap and reactance expressions
    puts [format "%-8s %8s %8s %22s %22s" case node/ohm a "4.75 GHz skirt, dB" "6.1 GHz skirt, dB"]
    foreach corner $cases {
        set skirt [dict get $trapped skirts $corner]
        puts [format "%-8s %8.2f %8.2f %6.2f %6.2f %6.2f %8.2f %6.2f %6.2f" $corner [dict get $skirt node] [dict get $skirt a] \
            [dict get $skirt 4.75 simulated] [dict get $skirt 4.75 expression] [dict get $skirt 4.75 reactance] \
            [dict get $skirt 6.1 simulated] [dict get $skirt 6.1 expression] [dict get $skirt 6.1 reactance]]
    }
    puts "each skirt is ngspice, the one-trap expression and the reactance expression; ngspice's is S21 without the trap branch less S21 with it; the expressions take the node's resistance at 5.6 GHz, the branch's effective Q and the block's notch"

    # window, shares and C2 doubled
    set window [dict get $trapped window]
    puts [format "window of the one-resonator model at ss for %g dB: %+.2f%% to %+.2f%%, peak %.2f dB at %+.2f%%" $limit \
        [expr {100*[dict get $window low]}] [expr {100*[dict get $window high]}] [dict get $window peak] \
        [expr {100*[dict get $window centre]}]]
    set centring [dict get $trapped centring]
    set resonances [dict values [dict get $centring resonances]]
    puts [format "the centre of the window for the corners' and crossings' spread of %+.2f%% to %+.2f%% about tt puts the branch at tt %+.2f%% from 5.6 GHz" \
        [expr {100*[tcl::mathfunc::min {*}$resonances]}] [expr {100*[tcl::mathfunc::max {*}$resonances]}] [expr {100*[dict get $centring target]}]]
    set balance [dict get $centring balance]
    puts "least margin of the block to the aims on S21, S11 and rejection_5g6 against the branch's tt offset: [join [lmap trial [dict get $balance tried] {
        format "%+.2f%% %+.2f (%s at %s)" [expr {100*[dict get $trial offset]}] [dict get $trial least] [dict get $trial figure] [dict get $trial case]}] {, }]"
    puts [format "C2 tunes the branch at tt to %+.2f%% from 5.6 GHz, the best of those, with %+.2f for %s at %s" \
        [expr {100*[dict get $balance offset]}] [dict get $balance least] [dict get $balance figure] [dict get $balance case]]
    puts [format "%-8s %12s %9s %10s %12s %9s %18s" case notch/GHz offset "MIM share" predicted miss "rejection, C2 x2"]
    set judged {}
    foreach corner $corners {
        set offset [dict get $trapped offsets $corner]
        set simulated [dict get $trapped minima $corner]
        set predicted [dict get $trapped predicted $corner]
        set inside [expr {$offset >= [dict get $window low] && $offset <= [dict get $window high] ? "" : " outside"}]
        puts [format "%-8s %12.4f %+8.2f%% %9.1f%% %12.4f %+8.2f%% %15.2f dB%s" $corner [expr {$simulated/1e9}] \
            [expr {100*$offset}] [expr {100*[dict get $trapped shares $corner]}] [expr {$predicted/1e9}] \
            [expr {100*[notch::miss $predicted $simulated]}] [dict get $trapped doubled $corner] $inside]
        lappend judged [dict create bench "uwb_lna 5.6 GHz follower" corner $corner predicted $predicted simulated $simulated]
    }
    foreach corner $crossings {
        set simulated [dict get $trapped minima $corner]
        set offset [expr {$simulated/5.6e9 - 1}]
        set inside [expr {$offset >= [dict get $window low] && $offset <= [dict get $window high] ? "" : " outside"}]
        puts [format "%-8s %12.4f %+8.2f%% %10s %12s %9s %15.2f dB%s" $corner [expr {$simulated/1e9}] [expr {100*$offset}] \
            "" "" "" [dict get $trapped doubled $corner] $inside]
    }
    puts "the tables hold no corner of the crossings, so the MIM share and the prediction are given at tt, ss and ff"
    Bounds $trapped "the trap's MIM share"
    set passing [lmap corner $cases {expr {[dict get $trapped doubled $corner] >= $limit ? $corner : [continue]}}]
    puts [expr {[llength $passing] ? "C2 doubled still meets rejection_5g6 at [join $passing {, }]" : "C2 doubled fails rejection_5g6 at every corner and crossing"}]
    set judgement [notch::judge $judged]
    if {[llength [dict get $judgement misses]]} {
        error "[llength [dict get $judgement misses]] predicted notches of the follower trap miss ngspice by more than [expr {100*$notch::limit}]%"
    }
}

# the MIM-share bounds of a trap and its share at tt
proc okanotch::Bounds {result label} {
    lassign [dict get $result lower] lowerShare lowerCorner
    lassign [dict get $result upper] upperShare upperCorner
    puts [format "MIM share bounds: %.1f%% (C2 doubled leaves the window at %s) to %.1f%% (the notch stays inside at %s)" \
        [expr {100*$lowerShare}] $lowerCorner [expr {100*$upperShare}] $upperCorner]
    set share [dict get $result shares tt]
    puts [format "%s at tt is %.1f%%, %s the bounds" $label [expr {100*$share}] \
        [expr {$share >= $lowerShare && $share <= $upperShare ? "inside" : "outside"}]]
}

# the figures of a simulated candidate at tt, ss and ff, and the rows it misses
proc okanotch::Figures {name result rows} {
    set failures {}
    puts [format "%-26s %10s %10s %10s" figure tt ss ff]
    foreach {label kind figure format} {
        "S11 low band worst/dB" sp s11_low_max_db %10.2f
        "S11 high band worst/dB" sp s11_high_max_db %10.2f
        "S21 low band least/dB" sp s21_low_min_db %10.2f
        "S21 high band least/dB" sp s21_high_min_db %10.2f
        "NF low band worst/dB" noise nf_low_max_db %10.2f
        "NF high band worst/dB" noise nf_high_max_db %10.2f
        "NF 3.1 GHz/dB" noise nf_3g1_db %10.2f
        "NF 4.75 GHz/dB" noise nf_4g75_db %10.2f
        "NF 6.1 GHz/dB" noise nf_6g1_db %10.2f
        "NF 10.6 GHz/dB" noise nf_10g6_db %10.2f
        "rejection_5g6/dB" sp rejection_5g6_db %10.2f
        "rejection_2g4/dB" sp rejection_2g4_db %10.2f
        "supply current/mA" sp idd_ma %10.2f
        "K least, to 20 GHz" sp k_min %10.3f
    } {
        set line [format "%-26s" $label]
        foreach corner {tt ss ff} {
            append line [format " $format" [dict get $result corners $corner $kind $figure]]
        }
        puts $line
    }
    set line [format "%-26s" "rd of M1/ohm"]
    foreach corner {tt ss ff} {
        append line [format " %10.2f" [dict get $result corners $corner rd]]
    }
    puts $line
    set line [format "%-26s" "NF cross-check worst/dB"]
    foreach corner {tt ss ff} {
        set check [dict get $result corners $corner crosscheck]
        append line [format " %10.3f" [dict get $check worst difference]]
        if {[dict get $check verdict] ne "pass"} {
            lappend failures "$name at $corner: the NF cross-check differs by [format %.3f [dict get $check worst difference]] dB"
        }
    }
    puts $line
    foreach corner {tt ss ff} {
        set figures [dict merge [dict get $result corners $corner sp] [dict get $result corners $corner noise]]
        set judged [study::misses $figures $rows {sp noise}]
        set missed [dict get $judged missed]
        puts "misses at $corner: [expr {[llength $missed] ? [join $missed {, }] : "none"}]"
        if {$corner eq "ff"} {
            puts "not simulated here: [join [dict get $judged unrun] {, }]"
        }
    }
    return $failures
}
