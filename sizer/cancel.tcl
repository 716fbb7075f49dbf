namespace eval okanotch::cancel {
    variable bench benches/trap_cancel_resistance.spice

    # greatest cancelled share (r_passive - r_trap)/r_passive that any case may take
    variable share 0.5

    # the crossings of the plan and the top of the supply range at ff, each with its passive
    # corner, temperature and supply
    variable supply 1.2
    variable crossings {
        ss_cold {mos ss passive wcs temp -40 vdd 1.2}
        ff_hot {mos ff passive bcs temp 85 vdd 1.14}
        ss_bcs {mos ss passive bcs temp 85 vdd 1.2}
        ff_wcs {mos ff passive wcs temp -40 vdd 1.2}
        ff_top {mos ff passive bcs temp -40 vdd 1.26}
    }

    # mismatch samples at tt, sample N drawn with seed N
    variable samples 30

    # capacitance at M2's source
    variable source 1e-12

    # The rppd length is searched by the secant on 1/I, which is close to linear in the length.
    variable reference {current 200e-6 width 1 lengths {10 14} grid 0.005 tolerance 0.01 rounds 6}

    # sink fingers of 2 um, walked from none up to the most
    variable finger 2
    variable counts 60

    # C2 tuning at tt
    variable tolerance 0.002
    variable rounds 6

    variable jobs 3

    variable printed {r_trap_ohm x_trap_ohm r_passive_ohm x_passive_ohm i_bias_ua i_passive_ua i_reference_ua
        f_resonance_ghz f_passive_ghz vgs_m2 vds_m2}
}

# corner lines of one case: a corner of okanotch::predict, a crossing or a mismatch sample
proc okanotch::cancel::case {name} {
    variable crossings
    variable supply
    variable samples
    set corners $okanotch::predict::corners
    if {[dict exists $corners $name]} {
        set corner [dict get $corners $name]
        return [dict create mos [dict get $corner mos] passive [dict get $corner passive] \
            temp [dict get $corner temp] vdd $supply]
    }
    if {[dict exists $crossings $name]} {
        return [dict get $crossings $name]
    }
    if {[regexp {^(?:(tt|ss|ff)_)?sample([1-9][0-9]*)$} $name -> at seed] && $seed <= $samples} {
        set corner [dict get $corners [expr {$at eq "" ? "tt" : $at}]]
        return [dict create mos [dict get $corner mos] passive [dict get $corner passive] \
            temp [dict get $corner temp] vdd $supply seed $seed]
    }
    error "unknown case '$name': the cases are [join [dict keys $corners] {, }], [join [dict keys $crossings] {, }], and sample1 to sample$samples at tt or with a corner in front, such as ff_sample1"
}

proc okanotch::cancel::cases {} {
    variable crossings
    variable samples
    set names [concat [dict keys $okanotch::predict::corners] [dict keys $crossings]]
    for {set seed 1} {$seed <= $samples} {incr seed} {
        lappend names sample$seed
    }
    return $names
}

proc okanotch::cancel::Header {title name parameters} {
    set spec [case $name]
    set suffix [expr {[dict exists $spec seed] ? "_mismatch" : ""}]
    set lines [list $title \
        ".lib cornerMOSlv.lib mos_[dict get $spec mos]$suffix" \
        ".lib cornerCAP.lib cap_[dict get $spec passive]$suffix" \
        ".lib cornerRES.lib res_[dict get $spec passive]$suffix" \
        ".include [file join $okanotch::root models inductor2.spice]" \
        ".temp [dict get $spec temp]" \
        ".param vdd=[dict get $spec vdd]"]

    # The mismatch values are drawn while the netlist is read, so the seed is an option line:
    # a set rndseed in the control block comes too late and leaves every run on its own seed.
    if {[dict exists $spec seed]} {
        lappend lines ".options seed=[dict get $spec seed]"
    }
    dict for {key value} $parameters {
        lappend lines ".param $key=$value"
    }
    join $lines \n
}

# cells are subcircuit lines that the bench instances, placed after the corner lines
proc okanotch::cancel::deck {name parameters {bench ""} {cells ""}} {
    if {$bench eq ""} {
        set bench [file join $okanotch::root $okanotch::cancel::bench]
    }
    if {![file readable $bench]} {
        error "no bench $bench"
    }
    set lines [split [okanotch::read $bench] \n]
    set header [Header [lindex $lines 0] $name $parameters]
    if {$cells ne ""} {
        append header \n $cells
    }
    join [list $header {*}[lrange $lines 1 end]] \n
}

# figures of every case, at most jobs runs at once
proc okanotch::cancel::run {names parameters {bench ""} {cells ""} {printed ""}} {
    variable jobs
    if {$printed eq ""} {
        set printed $okanotch::cancel::printed
    }
    set base [okanotch::ngspice::folder cancel cases]
    set folders [lmap name $names {file join $base $name}]
    set decks [lmap name $names {deck $name $parameters $bench $cells}]
    okanotch::ngspice::pool $folders $decks $jobs
    set results [dict create]
    foreach name $names folder $folders {
        set log [file join $folder deck.log]
        if {[catch {okanotch::ngspice::figures [okanotch::read $log] $printed} figures]} {
            error "$name: $figures"
        }
        dict set results $name $figures
    }
    return $results
}

proc okanotch::cancel::cancelled {figures} {
    foreach name {r_passive_ohm r_trap_ohm} {
        if {![dict exists $figures $name]} {
            error "the figures hold no $name"
        }
        set value [dict get $figures $name]
        if {![okanotch::finite $value]} {
            error "$name is '$value', which is not a number"
        }
    }
    set passive [dict get $figures r_passive_ohm]
    if {$passive <= 0} {
        error "the passive branch has $passive ohm, so no share of it can be cancelled"
    }
    expr {($passive - [dict get $figures r_trap_ohm])/$passive}
}

# case of the greatest cancelled share, the first of equal ones
proc okanotch::cancel::worst {results} {
    if {![dict size $results]} {
        error "no case to judge"
    }
    set found ""
    dict for {name figures} $results {
        if {[catch {cancelled $figures} value]} {
            error "$name: $value"
        }
        if {$found eq "" || $value > [dict get $found share]} {
            set found [dict create case $name share $value]
        }
    }
    return $found
}

proc okanotch::cancel::judge {results} {
    variable share
    set found [worst $results]
    dict set found bound $share
    dict set found within [expr {[dict get $found share] <= $share}]
    return $found
}

# largest count of the walk whose worst share is within the bound
# The walk is in rising count and ends at the first count past the bound. Its worst share must
# rise with the count, since a fall would leave a larger count that the walk did not try.
proc okanotch::cancel::pick {walk} {
    variable share
    if {![llength $walk]} {
        error "no count was walked"
    }
    set chosen ""
    set previous ""
    foreach step $walk {
        set count [dict get $step count]
        set value [dict get $step share]
        if {$previous ne ""} {
            lassign $previous lastCount lastValue
            if {$count <= $lastCount} {
                error "the walk goes from $lastCount to $count fingers, not upwards"
            }
            if {$value < $lastValue} {
                error [format "the worst share falls from %.4f at %d fingers to %.4f at %d, so the walk cannot decide" \
                    $lastValue $lastCount $value $count]
            }
            if {$lastValue > $share} {
                error "the walk goes on past $lastCount fingers, whose worst share [format %.4f $lastValue] exceeds $share"
            }
        }
        if {$value <= $share} {
            set chosen $count
        }
        set previous [list $count $value]
    }
    if {$chosen eq ""} {
        error [format "no count keeps the worst share within %g, the least is %.4f at %d fingers" \
            $share [dict get [lindex $walk 0] share] [dict get [lindex $walk 0] count]]
    }
    return $chosen
}

# .param values of the bench
proc okanotch::cancel::Parameters {spiral transistor mim source length count} {
    variable finger
    variable reference
    set parameters [dict create notch [dict get [okanotch::predict::bench trap_5g6] frequency]]
    foreach key {w s d} {
        dict set parameters l2_$key [format %gu [dict get $spiral $key]]
    }
    dict set parameters l2_nr [expr {int([dict get $spiral nr_r])}]
    if {$mim eq ""} {
        dict set parameters c2_w 0
        dict set parameters c2_l 0
    } else {
        dict set parameters c2_w [format %gu [dict get $mim w]]
        dict set parameters c2_l [format %gu [dict get $mim l]]
    }
    foreach key {w l ng} {
        set value [dict get $transistor $key]
        dict set parameters m2_$key [expr {$key eq "ng" ? $value : [format %gu $value]}]
    }
    dict set parameters cs_w [format %gu [dict get $source w]]
    dict set parameters cs_l [format %gu [dict get $source l]]
    dict set parameters reference_w [format %gu [dict get $reference width]]
    dict set parameters reference_l [format %gu $length]

    # no fingers is one finger turned off, so that the deck keeps its sink
    set fingers [expr {max($count, 1)}]
    dict set parameters sink_w [format %gu [expr {$finger*$fingers}]]
    dict set parameters sink_ng $fingers
    dict set parameters sink_on [expr {$count > 0 ? 1 : 0}]
    return $parameters
}

proc okanotch::cancel::Single {name parameters {bench ""} {cells ""} {printed ""}} {
    dict get [run [list $name] $parameters $bench $cells $printed] $name
}

# rppd length that gives the reference current at tt
proc okanotch::cancel::reference {parameters} {
    variable reference
    dict with reference {}
    set found [secant [list okanotch::cancel::ReferenceCurrent $parameters] $lengths $current $grid $tolerance $rounds \
        "the reference current"]
    dict create w $width l [format %.3f [dict get $found length]] current [dict get $found measured]
}

proc okanotch::cancel::ReferenceCurrent {parameters length} {
    dict set parameters reference_l [format %gu $length]
    expr {[dict get [Single tt $parameters] i_reference_ua]*1e-6}
}

# length on the grid at which the measured current comes within the tolerance of the target
# 1/I is close to linear in an rppd's length, so the secant runs on it from the first two lengths.
proc okanotch::cancel::secant {measure lengths current grid tolerance rounds what} {
    set points {}
    foreach length $lengths {
        lappend points [list $length [expr {1.0/[{*}$measure $length]}]]
    }
    for {set round 0} {$round < $rounds} {incr round} {
        lassign [lindex $points end-1] l0 y0
        lassign [lindex $points end] l1 y1
        if {$y1 == $y0} {
            error "$what does not move between $l0 and $l1 um"
        }
        set length [expr {round(($l0 + (1.0/$current - $y0)*($l1 - $l0)/($y1 - $y0))/$grid)*$grid}]
        if {$length <= 0} {
            error "$what would need an rppd of $length um"
        }
        set measured [{*}$measure $length]
        if {abs($measured - $current) <= $tolerance*$current} {
            return [dict create length $length measured $measured]
        }
        lappend points [list $length [expr {1.0/$measured}]]
    }
    error [format "%s did not come within %g%% of %g uA in %d rounds, last %.2f uA at l = %.3f um" \
        $what [expr {100*$tolerance}] [expr {$current*1e6}] $rounds [expr {$measured*1e6}] $length]
}

# C2 that tunes the branch to the notch at tt, or a refusal with the numbers
# 1/f^2 is linear in C2 for a constant L, so the secant on it settles in a few rounds.
proc okanotch::cancel::tune {parameters {bench ""} {cells ""} {printed ""}} {
    variable tolerance
    variable rounds
    set through [list $bench $cells $printed]
    set target [dict get $parameters notch]
    dict set parameters c2_w 0
    dict set parameters c2_l 0
    set open [Single tt $parameters {*}$through]
    set frequency [expr {[dict get $open f_resonance_ghz]*1e9}]
    if {$frequency <= $target} {
        error [format "refused: without C2 the branch resonates at %.4f GHz at tt with %.2f uA in the sink, at or below the %.4f GHz notch, so no C2 tunes it" \
            [expr {$frequency/1e9}] [dict get $open i_bias_ua] [expr {$target/1e9}]]
    }

    # first MIM from the spiral's target inductance, then the secant
    set inductance [okanotch::number [dict get [okanotch::predict::bench trap_5g6] spiral -l]]
    set points [list [list 0.0 [expr {1.0/($frequency*$frequency)}]]]
    set needed [expr {1.0/(4*acos(-1)**2*$inductance)*(1.0/($target*$target) - 1.0/($frequency*$frequency))}]
    for {set round 0} {$round < $rounds} {incr round} {
        set geometry [okanotch::predict::square $needed]
        set capacitance [lindex [okanotch::predict::mim [list $geometry] tt] 0]
        dict set parameters c2_w [format %gu [dict get $geometry w]]
        dict set parameters c2_l [format %gu [dict get $geometry l]]
        set figures [Single tt $parameters {*}$through]
        set frequency [expr {[dict get $figures f_resonance_ghz]*1e9}]
        if {abs($frequency - $target) <= $tolerance*$target} {
            return [dict create mim $geometry capacitance $capacitance figures $figures]
        }
        lappend points [list $capacitance [expr {1.0/($frequency*$frequency)}]]
        lassign [lindex $points end-1] c0 y0
        lassign [lindex $points end] c1 y1
        if {$y1 == $y0} {
            error "the resonance does not move between C2 of [format %.2f [expr {$c0*1e15}]] and [format %.2f [expr {$c1*1e15}]] fF"
        }
        set needed [expr {$c0 + (1.0/($target*$target) - $y0)*($c1 - $c0)/($y1 - $y0)}]
    }
    error [format "C2 did not tune the branch to within %g%% of %.4f GHz in %d rounds, last %.4f GHz with %.2f fF" \
        [expr {100*$tolerance}] [expr {$target/1e9}] $rounds [expr {$frequency/1e9}] [expr {$capacitance*1e15}]]
}

# least, greatest and mean of the samples
proc okanotch::cancel::summary {results {columns {r_passive_ohm r_trap_ohm share f_resonance_ghz i_bias_ua}}} {
    set names [lsearch -all -inline -regexp [dict keys $results] {^((tt|ss|ff)_)?sample[0-9]+$}]
    if {![llength $names]} {
        error "no mismatch sample among the results"
    }
    set summary [dict create count [llength $names]]
    foreach column $columns {
        set values [lmap name $names {
            set figures [dict get $results $name]
            expr {$column eq "share" && ![dict exists $figures share] ? [cancelled $figures] : [dict get $figures $column]}
        }]
        set sorted [lsort -real $values]
        dict set summary $column [dict create least [lindex $sorted 0] greatest [lindex $sorted end] \
            mean [expr {[tcl::mathop::+ {*}$values]/[llength $values]}]]
    }

    # samples that are all alike drew no mismatch
    if {[llength $names] > 1 && [dict get $summary r_trap_ohm least] == [dict get $summary r_trap_ohm greatest]} {
        error "all [llength $names] samples give r_trap_ohm = [dict get $summary r_trap_ohm least], so no mismatch was drawn"
    }
    return $summary
}

# change of the trap's series resistance by -gm/(w^2 Cgs Cs), from a table at the follower's current
# The table's device has its source on the bulk while the follower's sits about 0.8 V above it,
# so the table is entered at the follower's current rather than at its VGS. Beside the branch
# lie Cgd and C2, which scale a series resistance in the branch by (Cm/(Cm + Cgd + C2))^2.
proc okanotch::cancel::expression {table transistor current vds frequency source parallel} {
    set l [dict get $transistor l]
    set w [dict get $transistor w]
    set ng [dict get $transistor ng]
    set gates [lsort -real -unique [lmap row [dict get $table rows] {lindex $row 0}]]
    set low [lindex $gates 0]
    set high [lindex $gates end]
    set lowCurrent [dict get [okanotch::tables::device $table $l $w $ng $low $vds] ID]
    set highCurrent [dict get [okanotch::tables::device $table $l $w $ng $high $vds] ID]
    if {$current <= $lowCurrent || $current >= $highCurrent} {
        error [format "%.3g A lies outside the table's currents at VDS = %g V, %.3g to %.3g A" \
            $current $vds $lowCurrent $highCurrent]
    }

    # bisection on VGS
    for {set round 0} {$round < 40} {incr round} {
        set vgs [expr {($low + $high)/2.0}]
        if {[dict get [okanotch::tables::device $table $l $w $ng $vgs $vds] ID] < $current} {
            set low $vgs
        } else {
            set high $vgs
        }
    }
    set values [okanotch::tables::device $table $l $w $ng $vgs $vds]
    set gm [dict get $values gm]
    set cgs [dict get $values Cgs]
    set cgd [dict get $values Cgd]
    set omega [expr {2*acos(-1)*$frequency}]
    set series [expr {-$gm/($omega*$omega*$cgs*$source)}]
    set branch [expr {$cgs*$source/($cgs + $source)}]
    set scale [expr {($branch/($branch + $cgd + $parallel))**2}]
    dict create vgs $vgs gm $gm cgs $cgs cgd $cgd series $series scale $scale change [expr {$series*$scale}]
}

# sink, C2 and the cases' figures of the largest current within the bound
proc okanotch::cancel::size {args} {
    variable counts
    variable finger
    variable source
    variable share
    set options [okanotch::options $args [dict create -tune 1 -counts $counts -spiral "" -cases ""]]
    set limit [dict get $options -counts]
    if {![string is integer -strict $limit] || $limit < 1} {
        error "option -counts must be a whole number of at least 1, got $limit"
    }
    if {[dict get $options -tune] ni {0 1}} {
        error "option -tune must be 0 or 1, got [dict get $options -tune]"
    }
    set names [dict get $options -cases]
    if {$names eq ""} {
        set names [cases]
    }
    foreach name $names {
        case $name
    }
    set spec [okanotch::predict::bench trap_5g6]
    set transistor [dict get $okanotch::predict::devices [dict get $spec device]]

    # spiral, Cs and the reference
    set spiral [dict get $options -spiral]
    if {$spiral eq ""} {
        set spiral [dict get [okanotch::target::size {*}[dict get $spec spiral]] geometry]
    }
    set sourceMim [okanotch::predict::square $source]
    set start [Parameters $spiral $transistor "" $sourceMim [lindex [dict get $okanotch::cancel::reference lengths] 0] 0]
    set resistor [reference $start]

    # walk of the sink from no current upwards
    set walk {}
    set steps [dict create]
    for {set count 0} {$count <= $limit} {incr count} {
        set parameters [Parameters $spiral $transistor "" $sourceMim [dict get $resistor l] $count]
        set tuned ""
        if {[dict get $options -tune]} {
            set tuned [tune $parameters]
            set parameters [Parameters $spiral $transistor [dict get $tuned mim] $sourceMim [dict get $resistor l] $count]
        }
        set results [run $names $parameters]
        set judged [judge $results]
        dict set steps $count [dict create parameters $parameters tuned $tuned results $results judged $judged]
        lappend walk [dict create count $count share [dict get $judged share]]
        if {![dict get $judged within]} {
            break
        }
    }
    set chosen [pick $walk]
    set step [dict get $steps $chosen]
    set results [dict get $step results]
    set tuned [dict get $step tuned]

    set rows {}
    foreach name $names {
        if {[string match sample* $name]} continue
        set figures [dict get $results $name]
        lappend rows [dict create case $name r_passive_ohm [dict get $figures r_passive_ohm] \
            r_trap_ohm [dict get $figures r_trap_ohm] share [cancelled $figures] \
            f_resonance_ghz [dict get $figures f_resonance_ghz] i_bias_ua [dict get $figures i_bias_ua]]
    }
    set samples [expr {[llength [lsearch -all -glob $names sample*]] ? [summary $results] : ""}]
    dict create count $chosen width [expr {$finger*$chosen}] \
        current [expr {[dict exists $results tt] ? [dict get $results tt i_bias_ua] : ""}] \
        mim [expr {$tuned eq "" ? "" : [dict get $tuned mim]}] \
        capacitance [expr {$tuned eq "" ? "" : [dict get $tuned capacitance]}] \
        judged [dict get $step judged] bound $share spiral $spiral source $sourceMim reference $resistor \
        parameters [dict get $step parameters] rows $rows samples $samples results $results \
        walk $walk
}

# the sizing as text
proc okanotch::cancel::report {result} {
    set lines {}
    set count [dict get $result count]
    lappend lines [format "sink %d fingers of 2 um, %g um, %.2f uA at tt" $count [dict get $result width] \
        [dict get $result current]]
    if {[dict get $result mim] eq ""} {
        lappend lines "C2 left out"
    } else {
        lappend lines [format "C2 %s x %s um, %.2f fF at tt" [dict get $result mim w] [dict get $result mim l] \
            [expr {[dict get $result capacitance]*1e15}]]
    }
    lappend lines [format "reference rppd w = %g um, l = %s um, %.2f uA at tt" [dict get $result reference w] \
        [dict get $result reference l] [expr {[dict get $result reference current]*1e6}]]
    set judged [dict get $result judged]
    lappend lines [format "worst share %.4f at %s, bound %g" [dict get $judged share] [dict get $judged case] \
        [dict get $result bound]]
    lappend lines [format "%-8s %10s %10s %8s %10s %10s" case r_passive r_trap share f0/GHz i_bias/uA]
    foreach row [dict get $result rows] {
        lappend lines [format "%-8s %10.4f %10.4f %8.4f %10.4f %10.2f" [dict get $row case] \
            [dict get $row r_passive_ohm] [dict get $row r_trap_ohm] [dict get $row share] \
            [dict get $row f_resonance_ghz] [dict get $row i_bias_ua]]
    }
    set samples [dict get $result samples]
    if {$samples ne ""} {
        foreach statistic {least greatest mean} {
            lappend lines [format "%-8s %10.4f %10.4f %8.4f %10.4f %10.2f" $statistic \
                {*}[lmap column {r_passive_ohm r_trap_ohm share f_resonance_ghz i_bias_ua} {
                    dict get $samples $column $statistic}]]
        }
    }
    lappend lines "walk: [join [lmap step [dict get $result walk] {format "%d %.4f" [dict get $step count] [dict get $step share]}] {, }]"
    join $lines \n
}
