namespace eval okanotch::lna {
    variable cell uwb_lna

    # figures of each bench, by the last word of its file name
    variable figures {
        sp {
            s21_low_min_db s21_high_min_db s11_low_max_db s11_high_max_db
            rejection_5g6_db rejection_2g4_db s12_max_db k_min idd_ma
            s21_3g1_db s21_4g75_db s21_6g1_db s21_10g6_db
            s11_3g1_db s11_4g75_db s11_6g1_db s11_10g6_db
        }
        noise {
            nf_low_max_db nf_high_max_db nf_3g1_db nf_4g75_db nf_6g1_db nf_10g6_db
            onoise_3g1 onoise_4g75 onoise_6g1 onoise_10g6 celsius
        }
        kick {d5_early_pp d5_late_pp z_early_pp z_late_pp}
    }

    # the hand-written netlist, which reads the sizes file that the sizer writes
    variable schematic [file join $okanotch::root netlist uwb_lna.spice]

    # kicked nodes, the late ringing's greatest share of the early one, and the least early
    # peak-to-peak in volts that shows the kick reached its node
    variable kicked {d5 z}
    variable decay 0.5
    variable ringing 1e-3

    # band edges of the cross-check
    variable edges {3g1 4g75 6g1 10g6}

    # greatest NF difference in dB between the noise bench's transfer and |S21|/2
    variable crosscheckLimit 0.2

    # NF is referred to a 50 ohm source at 290 K
    variable boltzmann 1.380649e-23
    variable kelvin 290.0
    variable impedance 50.0
}

# kind of a bench from its file name
proc okanotch::lna::Kind {bench} {
    variable figures
    set kind [lindex [split [file rootname [file tail $bench]] _] end]
    if {![dict exists $figures $kind]} {
        error "bench $bench is no sp, noise or kick bench: its file name must end in _sp, _noise or _kick"
    }
    return $kind
}

# a corner or a crossing, or a failure naming them all
proc okanotch::lna::corner {corner} {
    set crossings $okanotch::cancel::crossings
    if {![dict exists $okanotch::predict::corners $corner] && ![dict exists $crossings $corner]} {
        error "unknown corner '$corner': the corners are [join [dict keys $okanotch::predict::corners] {, }] and the crossings [join [dict keys $crossings] {, }]"
    }
}

# The netlist's text for a deck, its relative includes made absolute. ngspice 45 may resolve
# a nested include's relative path against the folder of an earlier include, so the text goes
# into the deck itself rather than through an include.
proc okanotch::lna::text {cellfile} {
    variable cell
    if {![file readable $cellfile]} {
        error "no netlist $cellfile"
    }
    set text [okanotch::read $cellfile]
    if {![regexp -nocase -line "^\\s*\\.subckt\\s+$cell\\M" $text]} {
        error "$cellfile holds no .subckt $cell"
    }
    anchored [string trimright $text \n] [file dirname [file normalize $cellfile]]
}

# deck of one bench on a netlist of the LNA at a corner
proc okanotch::lna::deck {bench cellfile corner} {
    corner $corner
    if {![file readable $bench]} {
        error "no bench $bench"
    }
    set text [text $cellfile]

    # corner lines and the netlist in front of the bench
    set lines [split [okanotch::read $bench] \n]
    join [list [okanotch::study::Header [lindex $lines 0] $corner] $text {*}[lrange $lines 1 end]] \n
}

# figures of one bench run on a netlist of the LNA at a corner
proc okanotch::lna::run {bench cellfile corner folder} {
    variable figures
    set kind [Kind $bench]
    set log [okanotch::ngspice::run $folder [deck $bench $cellfile $corner]]
    okanotch::ngspice::figures $log [dict get $figures $kind]
}

# one figure of a dict, finite
proc okanotch::lna::Figure {figures bench name} {
    if {![dict exists $figures $name]} {
        error "the $bench figures have no $name"
    }
    set value [dict get $figures $name]
    if {![okanotch::finite $value]} {
        error "the $bench figure $name is '$value', which is not a finite number"
    }
    scan $value %g
}

# NF of the noise bench beside NF from the same output noise over |S21|/2
proc okanotch::lna::crosscheck {noise sp} {
    variable edges
    variable crosscheckLimit
    variable boltzmann
    variable kelvin
    variable impedance
    foreach name {noise sp} {
        if {[catch {dict size [set $name]}]} {
            error "the $name figures are not a dict"
        }
    }

    set rows [dict create]
    set worst {}
    foreach edge $edges {
        set figure [Figure $noise noise nf_${edge}_db]
        set density [Figure $noise noise onoise_$edge]
        set s21 [Figure $sp sp s21_${edge}_db]
        if {$density <= 0} {
            error "the noise figure onoise_$edge is $density, an output noise density must be positive"
        }

        # volts at the output per volt of source emf
        set transfer [expr {pow(10.0, $s21/20.0)/2.0}]
        set formed [expr {10*log10($density*$density/(4*$boltzmann*$kelvin*$impedance*$transfer*$transfer))}]
        set difference [expr {$formed - $figure}]
        dict set rows $edge [dict create noise $figure sp $formed difference $difference]
        if {$worst eq "" || abs($difference) > abs([dict get $worst difference])} {
            set worst [dict create edge $edge difference $difference]
        }
    }
    set verdict [expr {abs([dict get $worst difference]) > $crosscheckLimit ? "fail" : "pass"}]
    dict create edges $rows worst $worst limit $crosscheckLimit verdict $verdict
}

# parameters of a sizes text, in its order
proc okanotch::lna::parameters {text where} {
    set parameters [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^\s*(\*.*)?$} $line]} {
            continue
        }
        if {![regexp -nocase {^\.param\s+(.*)$} $line -> words]} {
            error "$where line $number is neither a comment nor a .param line: $line"
        }
        foreach word $words {
            if {![regexp {^([a-z][a-z0-9_]*)=(\S+)$} $word -> name value] || [catch {okanotch::number $value}]} {
                error "$where line $number: '$word' is not name=value"
            }
            if {[dict exists $parameters $name]} {
                error "$where line $number sets $name again"
            }
            dict set parameters $name $value
        }
    }
    if {![dict size $parameters]} {
        error "$where sets no parameter"
    }
    return $parameters
}

proc okanotch::lna::sizes {path} {
    if {![file readable $path]} {
        error "no sizes file $path"
    }
    parameters [okanotch::read $path] $path
}

# The netlist reads every size and no other parameter. A NAME_count size is a number of
# instances, each reading NAME_w, because a subcircuit of the kit is repeated, not multiplied.
proc okanotch::lna::reads {netlist sizes} {
    set parameters [sizes $sizes]
    if {![file readable $netlist]} {
        error "no netlist $netlist"
    }
    set text [okanotch::read $netlist]
    set included 0
    foreach {line path} [regexp -all -inline -line -nocase {^\s*\.include\s+(\S+)\s*$} $text] {
        if {[file normalize [file join [file dirname $netlist] $path]] eq [file normalize $sizes]} {
            set included 1
        }
    }
    if {!$included} {
        error "$netlist does not include [file tail $sizes]"
    }

    set read [dict create]
    foreach {match name} [regexp -all -inline {\{\s*([A-Za-z_][A-Za-z0-9_]*)\s*\}} $text] {
        dict incr read [string tolower $name]
    }
    set missing {}
    dict for {name value} $parameters {
        if {[regexp {^(.*)_count$} $name -> stem]} {
            set count [expr {[dict exists $read ${stem}_w] ? [dict get $read ${stem}_w] : 0}]
            if {$count != $value} {
                lappend missing "$name is $value, but $count instances read ${stem}_w"
            }
        } elseif {![dict exists $read $name]} {
            lappend missing "$name is not read"
        }
    }
    dict for {name count} $read {
        if {![dict exists $parameters $name]} {
            lappend missing "$name is read but not set"
        }
    }
    if {[llength $missing]} {
        error "$netlist and [file tail $sizes] disagree: [join $missing {; }]"
    }
    return [dict size $parameters]
}

# a netlist's text with its relative includes made absolute, for a copy written elsewhere
proc okanotch::lna::anchored {text folder} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^(\s*\.include\s+)(\S+)\s*$} $line -> head path] && [file pathtype $path] eq "relative"} {
            set line $head[file normalize [file join $folder $path]]
        }
        lappend lines $line
    }
    join $lines \n
}

# the hand-written netlist, once it reads every size
proc okanotch::lna::schematic {} {
    variable schematic
    reads $schematic $okanotch::choice::sizes
    return $schematic
}

# the kick's ringing at each node, late against early
proc okanotch::lna::decays {figures} {
    variable kicked
    variable decay
    variable ringing
    set nodes [dict create]
    set verdict pass
    foreach node $kicked {
        set early [Figure $figures kick ${node}_early_pp]
        set late [Figure $figures kick ${node}_late_pp]
        if {$early < $ringing} {
            error "the kick at $node rings [format %.3g $early] V peak-to-peak early, under the [format %g $ringing] V that shows it reached the node"
        }
        set ratio [expr {$late/$early}]
        set decayed [expr {$ratio <= $decay}]
        if {!$decayed} {
            set verdict fail
        }
        dict set nodes $node [dict create early $early late $late ratio $ratio decayed $decayed]
    }
    dict create nodes $nodes limit $decay verdict $verdict
}
