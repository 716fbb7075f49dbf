namespace eval okanotch::lna {
    variable cell uwb_lna

    # figures of each bench, by the last word of its file name
    variable figures {
        sp {
            s21_low_min_db s21_high_min_db s11_low_max_db s11_high_max_db
            rejection_5g6_db rejection_2g4_db s12_max_db k_min idd_ma
            s21_3g1_db s21_4g75_db s21_6g1_db s21_10g6_db
        }
        noise {
            nf_low_max_db nf_high_max_db nf_3g1_db nf_4g75_db nf_6g1_db nf_10g6_db
            onoise_3g1 onoise_4g75 onoise_6g1 onoise_10g6 celsius
        }
    }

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
        error "bench $bench is neither an sp nor a noise bench: its file name must end in _sp or _noise"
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

# deck of one bench on a netlist of the LNA at a corner
proc okanotch::lna::deck {bench cellfile corner} {
    variable cell
    corner $corner
    foreach {what path} [list bench $bench netlist $cellfile] {
        if {![file readable $path]} {
            error "no $what $path"
        }
    }
    if {![regexp -nocase -line "^\\s*\\.subckt\\s+$cell\\M" [okanotch::read $cellfile]]} {
        error "$cellfile holds no .subckt $cell"
    }

    # corner lines and the netlist in front of the bench
    set lines [split [okanotch::read $bench] \n]
    join [list [okanotch::study::Header [lindex $lines 0] $corner] \
        ".include [file normalize $cellfile]" {*}[lrange $lines 1 end]] \n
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
