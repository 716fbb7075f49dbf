namespace eval okanotch::gain {

    # The search starts from the stacked probe point of the plan (section Gain): the buffer on
    # the pair, the stages fed from a copy of the constant-gm reference's PMOS mirror, chokes at
    # Z and D5, L7 and RD removed, and the 3.5 nH L2. Spirals in um, MIMs in farads.
    variable start {
        current 27 Rf 600 M4 18 M3 5 M5 15 Rz 1200 L8 0.49 Cout 0.7e-12 Cd 60e-15 Z 70 D5 105.36
    }
    variable fixed {
        reference {l 0.13 w 4 ng 1}
        choke_z {w 5 s 3 nr_r 4}
        choke_d5 {w 10 s 2 nr_r 4}
        stack {w 65 l 65 count 3}
        decouple {w 75 l 75 count 1}
        L2 {w 12 s 5 d 93 nr_r 4}
        M2 25 source 0.32e-12 sink 10 C2 {w 4.26 l 4.26} inductance 3.5
    }

    # spirals of the L2 choice in nH, smallest first, each a target at 5.6 GHz whose
    # self-resonance is at 14 GHz or above
    variable inductors {2.8 3.2 3.5 4.0}

    # C2's share of Ceq2 at tt that M2's fingers are set for, toward the fault's lower bound
    variable mimShare 0.10

    # ladders of the levers, each holding its start
    variable levers {
        current {21 23 25 27 29 31 33 35 37 39}
        Rf {300 330 360 400 440 480 530 600 660 730}
        M4 {12 14 16 18 20 22 24 26}
        M3 {2 3 4 5 6 7 8 10}
        M5 {9 11 13 15 17 19 21 23}
        Rz {600 800 1000 1200 1500 1800 2400}
        L8 {0.3 0.35 0.4 0.49 0.6 0.7 0.85}
        Cout {0.4e-12 0.5e-12 0.6e-12 0.7e-12 0.85e-12 1.0e-12 1.2e-12}
        Cd {30e-15 45e-15 60e-15 80e-15 100e-15 130e-15}
        Z {56 60 65 70 75 80 86}
        D5 {90 95 100 105.36 110 115 120}
    }

    # The aims of the search, each a case, a figure, a bound and its sense. The aims at ss are
    # the stages' targets, the others the specification's rows, with 1 dB to spare on the
    # rejections and the supply held at 9.5 mA. The crossings' rejections wait for C2 to be
    # centred again after the search.
    variable aims {
        ss s21_low_min_db min 11 ss s21_high_min_db min 11
        ss s11_low_max_db max -9 ss s11_high_max_db max -9
        ss nf_3g1_db max 5.0 ss nf_4g75_db max 5.0 ss nf_6g1_db max 5.0 ss nf_10g6_db max 5.0
        tt s21_low_min_db min 10 tt s21_high_min_db min 10 ff s21_low_min_db min 10 ff s21_high_min_db min 10
        tt s11_low_max_db max -8 tt s11_high_max_db max -8 ff s11_low_max_db max -8 ff s11_high_max_db max -8
        tt rejection_5g6_db min 9 ss rejection_5g6_db min 9 ff rejection_5g6_db min 9
        tt rejection_2g4_db min 7 ss rejection_2g4_db min 7 ff rejection_2g4_db min 7
        tt k_min min 1 ss k_min min 1 ff k_min min 1
        ff idd_ma max 9.5 ff_hot idd_ma max 9.5 ff_top idd_ma max 9.5
        ss_cold s21_low_min_db min 10 ss_cold s21_high_min_db min 10
        ff_hot s21_low_min_db min 10 ff_hot s21_high_min_db min 10
        ss_bcs s21_low_min_db min 10 ss_bcs s21_high_min_db min 10
        ff_wcs s21_low_min_db min 10 ff_wcs s21_high_min_db min 10
        ff_top s21_low_min_db min 10 ff_top s21_high_min_db min 10
        ss_cold s11_low_max_db max -8 ss_cold s11_high_max_db max -8
        ff_hot s11_low_max_db max -8 ff_hot s11_high_max_db max -8
        ss_bcs s11_low_max_db max -8 ss_bcs s11_high_max_db max -8
        ff_wcs s11_low_max_db max -8 ff_wcs s11_high_max_db max -8
        ff_top s11_low_max_db max -8 ff_top s11_high_max_db max -8
    }

    # the stacked devices whose VDS over VDSAT the sizer holds at 50 mV or more at ss
    variable devices {M3 sg13_lv_nmos M4 sg13_lv_nmos M5 sg13_lv_nmos Mstage_copy sg13_lv_pmos}

    # nodes of the gain budget after the source, ending at RFOUT
    variable chain {X Z gate5 D5}

    # passes of the search, each trying one step either way on every lever
    variable passes 12

    # a step is taken only when it raises a margin by this much, in the aims' units, with every
    # smaller margin held within it
    variable gainStep 0.01
}

# the stacked stages on a sized front end at one point of the levers
proc okanotch::gain::Apply {sizes point} {
    variable fixed
    dict with fixed {}
    dict set sizes stages stacked
    dict with point {
        dict set sizes device stage_copy [dict create l 1 w [expr {4*$current}] ng $current]
        foreach name {M3 M4 M5} {
            set count [set $name]
            dict set sizes device $name [dict create l 0.13 w [expr {10*$count}] ng $count]
        }
        dict set sizes resistor Rf [okanotch::study::rppd $Rf 2]
        dict set sizes resistor Rz [okanotch::study::rppd $Rz 1]
        dict set sizes spiral L5 [dict merge $choke_z [dict create d $Z]]
        dict set sizes spiral Ld [dict merge $choke_d5 [dict create d $D5]]
        dict set sizes spiral L8 [okanotch::study::target [list -l ${L8}n -f 6.1g -srf 14g]]
        dict set sizes mim Cout [Mim $Cout]
        dict set sizes mim Cd [Mim $Cd]
    }
    dict set sizes device reference $reference
    dict set sizes mim stack $stack
    dict set sizes mim decouple $decouple
    foreach key {RL RD Rref Rgate_top Rgate_bottom} {
        dict unset sizes resistor $key
    }
    dict unset sizes spiral L7
    return $sizes
}

# the trap's parts of the start, before L2 is chosen
proc okanotch::gain::Trap {sizes} {
    variable fixed
    dict with fixed {}
    dict set sizes spiral L2 $L2
    dict set sizes device M2 [dict create l 0.13 w [expr {10*$M2}] ng $M2]
    dict set sizes mim Cs [Mim $source]
    set sizes [okanotch::trap::sizes $sizes $sink]
    dict set sizes mim C2 $C2
    return $sizes
}

# a square MIM of a capacitance, at most the kit's largest device
proc okanotch::gain::Mim {capacitance} {
    set geometry [okanotch::predict::square $capacitance]
    okanotch::gain::bounded $geometry
    return $geometry
}

# area of a MIM, at most the kit's largest device of 5625 um² (rule MIM.g)
proc okanotch::gain::bounded {geometry} {
    foreach key {w l} {
        if {![dict exists $geometry $key] || ![okanotch::finite [dict get $geometry $key]] || [dict get $geometry $key] <= 0} {
            error "a MIM needs a positive $key, got '[expr {[dict exists $geometry $key] ? [dict get $geometry $key] : ""}]'"
        }
    }
    set area [expr {[dict get $geometry w]*[dict get $geometry l]}]
    if {$area > 5625} {
        error "a MIM of [dict get $geometry w] x [dict get $geometry l] um is [format %.1f $area] um², over the kit's largest device of 5625 um²"
    }
    return $area
}

# every MIM of a sizes dict within the kit's largest device
proc okanotch::gain::mims {sizes} {
    dict for {name geometry} [dict get $sizes mim] {
        if {[catch {bounded $geometry} message]} {
            error "$name: $message"
        }
    }
}

# the cases that a trial runs: sp at the corners and crossings, noise at ss
proc okanotch::gain::Cases {} {
    concat [lmap corner {tt ss ff} {list sp $corner}] \
        [lmap crossing [dict keys $okanotch::cancel::crossings] {list sp $crossing}] [list {noise ss}]
}

# figures of several netlists at every case of a trial, pooled
proc okanotch::gain::Evaluate {cells folder {runs ""}} {
    if {$runs eq ""} {
        set runs [Cases]
    }
    set decks {}
    set folders {}
    set index 0
    foreach cell $cells {
        foreach run $runs {
            lassign $run kind corner
            lappend decks [okanotch::lna::deck [file join $okanotch::root benches uwb_lna_$kind.spice] $cell $corner]
            lappend folders [file join $folder trial$index ${kind}_$corner]
        }
        incr index
    }
    okanotch::ngspice::pool $folders $decks $okanotch::cancel::jobs
    set results {}
    set index 0
    foreach cell $cells {
        set figures [dict create]
        foreach run $runs {
            lassign $run kind corner
            set log [okanotch::read [file join $folder trial$index ${kind}_$corner deck.log]]
            set names [dict get $okanotch::lna::figures $kind]
            if {[catch {okanotch::ngspice::figures $log $names} found]} {
                error "$cell at $corner: $found"
            }
            dict set figures $corner $kind $found
        }
        lappend results $figures
        incr index
    }
    return $results
}

# margin of every aim, positive where it is met
proc okanotch::gain::margins {figures {aims ""}} {
    if {$aims eq ""} {
        set aims $okanotch::gain::aims
    }
    set margins {}
    foreach {corner figure sense bound} $aims {
        set kind [expr {[string match nf_* $figure] ? "noise" : "sp"}]
        if {![dict exists $figures $corner $kind $figure]} {
            error "no figure $figure at $corner"
        }
        set value [dict get $figures $corner $kind $figure]
        if {![okanotch::finite $value]} {
            error "the figure $figure at $corner is '$value', which is not a number"
        }
        switch -- $sense {
            min {set margin [expr {$value - $bound}]}
            max {set margin [expr {$bound - $value}]}
            default {error "an aim's sense is min or max, not '$sense'"}
        }
        lappend margins [list $corner $figure $margin]
    }
    return $margins
}

# the least margin and where it falls, the first of equal ones
proc okanotch::gain::least {margins} {
    if {![llength $margins]} {
        error "no margins"
    }
    set found [lindex $margins 0]
    foreach margin [lrange $margins 1 end] {
        if {[lindex $margin 2] < [lindex $found 2]} {
            set found $margin
        }
    }
    return $found
}

# points one step either way on every lever
proc okanotch::gain::Neighbours {point} {
    variable levers
    set found {}
    dict for {lever ladder} $levers {
        set index [lsearch -exact -real $ladder [dict get $point $lever]]
        if {$index < 0} {
            error "the lever $lever stands at [dict get $point $lever], which is not on its ladder"
        }
        foreach step {-1 1} {
            set next [expr {$index + $step}]
            if {$next >= 0 && $next < [llength $ladder]} {
                lappend found [list $lever [lindex $ladder $next] [dict replace $point $lever [lindex $ladder $next]]]
            }
        }
    }
    return $found
}

# Best-neighbour climb, bounded by the passes: every pass runs one step either way on every lever
# and takes the best step if it raises the margins, compared from the least upwards. A search
# that starts again from a point keeps the trap of the sizes it is given.
proc okanotch::gain::search {name sized folder {point ""} {aims ""}} {
    variable start
    variable passes
    variable gainStep
    if {$aims eq ""} {
        set aims $okanotch::gain::aims
    }

    # the start's trap, or the trap that the sizes already hold when the search starts again
    if {$point eq ""} {
        set base [Trap [dict get $sized sizes]]
        set point $start
    } else {
        set base [dict get $sized sizes]
    }
    set cell [Cell $name [Apply $base $point] [file join $folder start]]
    set figures [lindex [Evaluate [list $cell] [file join $folder start]] 0]
    set margins [margins $figures $aims]
    set path [list [dict create pass 0 lever start value "" least [least $margins]]]
    set runs [llength [Cases]]
    for {set pass 1} {$pass <= $passes} {incr pass} {
        set steps [Neighbours $point]
        set cells {}
        set index 0
        foreach step $steps {
            lappend cells [Cell $name [Apply $base [lindex $step 2]] [file join $folder pass$pass cell$index]]
            incr index
        }
        set results [Evaluate $cells [file join $folder pass$pass]]
        incr runs [expr {[llength $cells]*[llength [Cases]]}]
        set chosen ""
        foreach step $steps result $results {
            set found [margins $result $aims]
            if {[better $found $margins $gainStep] && ($chosen eq "" || [better $found [lindex $chosen 1] $gainStep])} {
                set chosen [list $step $found $result]
            }
        }
        if {$chosen eq ""} {
            break
        }
        lassign $chosen step margins figures
        set point [lindex $step 2]
        lappend path [dict create pass $pass lever [lindex $step 0] value [lindex $step 1] least [least $margins]]
    }
    set sizes [Apply $base $point]
    dict create point $point sizes $sizes figures $figures least [least $margins] path $path runs $runs
}

# 1 when the first margins beat the second, both ordered from the least: the first pair that
# differs by more than the step decides
proc okanotch::gain::better {first second step} {
    if {[llength $first] != [llength $second]} {
        error "margins of unequal counts, [llength $first] and [llength $second]"
    }
    foreach a [lsort -real [lmap margin $first {lindex $margin 2}]] b [lsort -real [lmap margin $second {lindex $margin 2}]] {
        if {$a > $b + $step} {
            return 1
        }
        if {$a < $b - $step} {
            return 0
        }
    }
    return 0
}

# the aims with the row of rejection_5g6 at every crossing, once the trap is chosen
proc okanotch::gain::crossed {aims} {
    foreach case [dict keys $okanotch::cancel::crossings] {
        lappend aims $case rejection_5g6_db min [Row rejection_5g6 min]
    }
    return $aims
}

# a candidate's netlist written to its folder
proc okanotch::gain::Cell {name sizes folder} {
    file mkdir $folder
    set cell [file join $folder uwb_lna.spice]
    okanotch::write $cell [okanotch::study::netlist $name $sizes {gate2g4 follower}]\n
    return $cell
}

# One L2 of the choice: M2 and Cs scaled from the start's with Ceq2, M2's fingers set once for
# the MIM share, then the trap tuned. The model's self-resonance of L2 comes with it.
proc okanotch::gain::Candidate {name sizes inductance limit folder} {
    variable fixed
    variable mimShare
    set geometry [okanotch::study::target [list -l ${inductance}n -f 5.6g -srf 14g]]
    dict set sizes spiral L2 $geometry
    set start [dict get $fixed M2]
    set fingers [expr {max(4, round($start*[dict get $fixed inductance]/$inductance))}]
    set sizes [Follower $sizes $fingers]
    set sizes [okanotch::trap::sizes $sizes [dict get $sizes device sink ng]]

    # M2's fingers for the MIM share at tt
    set drop [okanotch::trap::Drop $name $sizes]
    dict unset sizes mim C2
    dict set sizes mim C2 [dict get [okanotch::trap::Tune [okanotch::trap::Parameters $sizes $drop] $sizes] mim]
    set figures [dict get [okanotch::trap::Run tt [okanotch::trap::Parameters $sizes $drop] $sizes] tt]
    set capacitance [okanotch::trap::Capacitance $sizes tt [expr {[dict get $figures i_bias_ua]*1e-6}] [dict get $figures vds_m2]]
    set share [expr {[dict get $capacitance mim]/[dict get $capacitance total]}]
    set fingers [okanotch::choice::fingers $share [dict get $capacitance device] $fingers $mimShare]
    set sizes [Follower $sizes $fingers]

    set tuned [okanotch::trap::tune $name [dict create sizes $sizes] $limit $folder]
    set response [okanotch::inductor::oneport $geometry -stop 40e9 -points 2000]
    dict create inductance $inductance geometry $geometry fingers $fingers \
        resonance [okanotch::inductor::srf $response] tuned $tuned
}

# M2 of a count of 10 um fingers, with Cs in proportion to the start's
proc okanotch::gain::Follower {sizes fingers} {
    variable fixed
    dict set sizes device M2 [dict create l 0.13 w [expr {10*$fingers}] ng $fingers]
    dict set sizes mim Cs [Mim [expr {[dict get $fixed source]*$fingers/[dict get $fixed M2]}]]
    return $sizes
}

# the least of one figure over named cases and where it falls, the first of equal ones
proc okanotch::gain::worst {values names} {
    set found ""
    foreach name $names {
        if {![dict exists $values $name]} {
            error "no figure at $name"
        }
        set value [dict get $values $name]
        if {![okanotch::finite $value]} {
            error "the figure at $name is '$value', which is not a number"
        }
        if {$found eq "" || $value < [lindex $found 0]} {
            set found [list $value $name]
        }
    }
    if {$found eq ""} {
        error "no case to judge"
    }
    return $found
}

# the figures of one L2 that its limits judge, from a tuned trap
proc okanotch::gain::Judged {candidate} {
    set tuned [dict get $candidate tuned]
    set cases [concat {tt ss ff} [dict keys $okanotch::cancel::crossings]]
    set rejections [dict create]
    set s11 [dict create]
    foreach case $cases {
        set figures [expr {$case in {tt ss ff} ? [dict get $tuned block corners $case sp] : [dict get $tuned crossings $case]}]
        dict set rejections $case [dict get $figures rejection_5g6_db]
        dict set s11 $case [expr {-[dict get $figures s11_high_max_db]}]
    }
    dict create rejection [worst $rejections $cases] s11 [worst $s11 {ff ff_wcs}] \
        share [dict get $tuned shares tt] lower [lindex [dict get $tuned lower] 0] upper [lindex [dict get $tuned upper] 0] \
        cancelled [dict get $tuned judged share] bound [dict get $tuned judged bound] resonance [dict get $candidate resonance]
}

# the limits of the L2 choice that a candidate's judged figures miss
proc okanotch::gain::limits {judged rejection s11} {
    foreach key {rejection s11 share lower upper cancelled bound resonance} {
        if {![dict exists $judged $key]} {
            error "the L2 figures hold no $key"
        }
    }
    set missed {}
    lassign [dict get $judged rejection] value case
    if {$value < $rejection + 1} {
        lappend missed [format "rejection_5g6 %.2f dB at %s, under %g dB" $value $case [expr {$rejection + 1}]]
    }
    lassign [dict get $judged s11] value case
    if {-$value > $s11} {
        lappend missed [format "s11_high_band %.2f dB at %s, over %g dB" [expr {-$value}] $case $s11]
    }
    set share [dict get $judged share]
    if {$share > [dict get $judged upper] || $share < [dict get $judged lower]} {
        lappend missed [format "MIM share %.1f%% outside %.1f%% to %.1f%%" [expr {100*$share}] \
            [expr {100*[dict get $judged lower]}] [expr {100*[dict get $judged upper]}]]
    }
    if {[dict get $judged cancelled] > [dict get $judged bound]} {
        lappend missed [format "cancelled share %.3f over %g" [dict get $judged cancelled] [dict get $judged bound]]
    }
    if {[dict get $judged resonance] < 14e9} {
        lappend missed [format "self-resonance %.2f GHz under 14 GHz" [expr {[dict get $judged resonance]/1e9}]]
    }
    return $missed
}

# S21 at 6.1 GHz at ss against the least of the other band edges there
proc okanotch::gain::lift {figures} {
    foreach name {s21_3g1_db s21_4g75_db s21_6g1_db s21_10g6_db} {
        if {![dict exists $figures $name] || ![okanotch::finite [dict get $figures $name]]} {
            error "the ss figures hold no number $name"
        }
    }
    set others [tcl::mathfunc::min [dict get $figures s21_3g1_db] [dict get $figures s21_4g75_db] [dict get $figures s21_10g6_db]]
    expr {[dict get $figures s21_6g1_db] - $others}
}

# every L2 of the ladder tuned and judged, and the chosen one
proc okanotch::gain::choose {name sized limit folder} {
    variable inductors
    set s11 [Row s11_high_band max]
    set candidates {}
    foreach inductance $inductors {
        if {[catch {Candidate $name [dict get $sized sizes] $inductance $limit [file join $folder l2_$inductance]} candidate]} {
            if {[string match "no spiral*" $candidate] || [string match "*target*" $candidate]} {
                lappend candidates [dict create inductance $inductance failed $candidate]
                continue
            }
            error $candidate
        }
        set judged [Judged $candidate]
        dict set candidate judged $judged
        dict set candidate missed [limits $judged $limit $s11]
        dict set candidate lift [lift [dict get $candidate tuned block corners ss sp]]
        dict set candidate rows [Rows [dict get $candidate tuned]]
        lappend candidates $candidate
    }
    if {![llength [lmap candidate $candidates {expr {[dict exists $candidate failed] ? [continue] : 1}}]]} {
        error "no L2 of [join $inductors {, }] nH gives a spiral to judge"
    }
    set chosen [pick $candidates]
    dict create candidates $candidates chosen $chosen
}

# a bound of a row of the locked limits
proc okanotch::gain::Row {name key} {
    foreach row [okanotch::study::limits] {
        if {[dict get $row name] eq $name} {
            if {![dict exists $row $key]} {
                error "the row $name has no $key"
            }
            return [dict get $row $key]
        }
    }
    error "the limits hold no row $name"
}

# the sized netlist with one trap taken out: the 5.6 GHz branch removed, or the 2.4 GHz trap's
# L1 replaced by 100 kohm so that M1's gate still sits at VDD but no series path shorts X
proc okanotch::gain::Without {text trap} {
    switch -- $trap {
        5g6 {
            set count 0
            foreach instance {L2 C2 M2 Cs Msink} {
                incr count [regsub -line -all "^X$instance .*\$" $text "" text]
            }
            if {$count != 5} {
                error "the netlist holds $count of the 5.6 GHz trap's five instances"
            }
        }
        2g4 {
            if {[regsub -line {^XL1 G VDD VSS inductor2 .*$} $text {RL1_open G VDD 100k} text] != 1} {
                error "the netlist holds no L1 from G to VDD"
            }
        }
        default {
            error "a trap is 2g4 or 5g6, not '$trap'"
        }
    }
    return $text
}

# stage gains at tt, ss and ff and each trap's skirt at the band edges, from node voltages
proc okanotch::gain::budget {cell folder} {
    variable chain
    set text [okanotch::lna::anchored [okanotch::read $cell] [file dirname [file normalize $cell]]]
    set variants [dict create sized $cell]
    foreach trap {2g4 5g6} {
        set path [file join $folder without_$trap uwb_lna.spice]
        file mkdir [file dirname $path]
        okanotch::write $path [Without $text $trap]
        dict set variants $trap $path
    }
    set found [dict create]
    foreach corner {tt ss ff} {
        dict for {variant path} $variants {
            dict set found $corner $variant [okanotch::budget::run $path $corner $chain [file join $folder ${variant}_$corner]]
        }
        foreach edge [dict keys [dict get $found $corner sized]] {
            set sized [dict get $found $corner sized $edge s21_db]
            foreach trap {2g4 5g6} {
                dict set found $corner skirt $edge $trap [expr {[dict get $found $corner $trap $edge s21_db] - $sized}]
            }
        }
    }
    return $found
}

# noise groups of the stacked netlist, by its instances
proc okanotch::gain::groups {text} {
    set groups [dict create \
        trap_2g4 {M1 C1 L1} input {C3 L3} Rx {Rx Ry} Rf {Rf Cf} pair {M3 M4 Cx Cy Rbias3 Rbias4 L5 Rz} \
        buffer {M5 Cz Rbias5 Ld Cd L8 Cout} trap_5g6 {L2 C2 M2 Cs Msink}]
    set bias {reference Mstage_copy Mref}
    foreach line [split $text \n] {
        if {[regexp {^X(C(?:bias|stack)(?:_\d+)?) } $line -> name]} {
            lappend bias $name
        }
    }
    dict set groups bias $bias
    return $groups
}

# K over the sp sweep as frequency and value pairs
proc okanotch::gain::Stability {cell corner folder} {
    set lines [list "uwb_lna stability" [okanotch::lna::text $cell] \
        "Xdut RFIN RFOUT VDD VSS uwb_lna" "Vsupply VDD 0 {vdd}" "Vground VSS 0 dc 0" \
        "Vport1 RFIN 0 dc 0 ac 1 portnum 1 z0 50" "Vport2 RFOUT 0 dc 0 ac 0 portnum 2 z0 50" \
        ".control" "sp lin 1991 0.1g 20g" \
        "let delta = s_1_1*s_2_2 - s_1_2*s_2_1" \
        "let k = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(delta)^2)/(2*mag(s_1_2*s_2_1))" \
        "set wr_singlescale" "set wr_vecnames=false" "wrdata k.txt k" ".endc" ".end"]
    set deck [join [list [okanotch::study::Header [lindex $lines 0] $corner] {*}[lrange $lines 1 end]] \n]
    okanotch::ngspice::run $folder $deck
    set path [file join $folder k.txt]
    if {![file readable $path]} {
        error "the stability run at $corner wrote no k.txt"
    }
    set pairs {}
    foreach line [split [string trim [okanotch::read $path]] \n] {
        if {[llength $line] != 2 || ![okanotch::finite [lindex $line 0]] || ![okanotch::finite [lindex $line 1]]} {
            error "the stability run at $corner wrote the line '$line'"
        }
        lappend pairs [list [lindex $line 0] [lindex $line 1]]
    }
    if {[llength $pairs] != 1991} {
        error "the stability run at $corner wrote [llength $pairs] points, expected 1991"
    }
    return $pairs
}

# least K and its frequency, the first of equal ones, and the span where K is below 1
proc okanotch::gain::stable {pairs} {
    if {![llength $pairs]} {
        error "no K to judge"
    }
    set least ""
    set below {}
    foreach pair $pairs {
        if {[llength $pair] != 2} {
            error "a K point is '$pair', not a frequency and a value"
        }
        lassign $pair frequency value
        if {![okanotch::finite $frequency] || ![okanotch::finite $value]} {
            error "a K point is '$pair', which is not two numbers"
        }
        if {$least eq "" || $value < [lindex $least 0]} {
            set least [list $value $frequency]
        }
        if {$value < 1} {
            lappend below $frequency
        }
    }
    set span [expr {[llength $below] ? [list [tcl::mathfunc::min {*}$below] [tcl::mathfunc::max {*}$below]] : {}}]
    dict create least [lindex $least 0] frequency [lindex $least 1] span $span
}

# the stages' operating point at a case: each stacked device's VDS over VDSAT, the stage
# reference's branch, and the PMOS copy's bias for the tables' estimate of its current
proc okanotch::gain::Operating {cell corner folder} {
    variable devices
    set lines [list "uwb_lna stage bias" [okanotch::lna::text $cell] \
        "Xdut RFIN RFOUT VDD VSS uwb_lna" "Vsupply VDD 0 {vdd}" "Vground VSS 0 dc 0" "Rin RFIN 0 50" "Rout RFOUT 0 50" \
        ".control" "op"]
    set names {}
    foreach {device model} $devices {
        set instance "@n.xdut.x[string tolower $device].n$model"
        lappend lines "let ${device}_headroom = $instance\[vds\] - $instance\[vdss\]" "echo ${device}_headroom = \$&${device}_headroom"
        lappend names ${device}_headroom
    }
    lappend lines \
        "let reference_ma = @n.xdut.xmref.nsg13_lv_nmos\[ids\]*1000" \
        "let stack_ma = @n.xdut.xm5.nsg13_lv_nmos\[ids\]*1000" \
        "let copy_ma = @n.xdut.xmstage_copy.nsg13_lv_pmos\[ids\]*1000" \
        "let copy_vsg = v(VDD) - v(xdut.mirror)" "let copy_vsd = v(VDD) - v(xdut.bias)" \
        "let idd_ma = -i(Vsupply)*1000"
    foreach name {reference_ma stack_ma copy_ma copy_vsg copy_vsd idd_ma} {
        lappend lines "echo $name = \$&$name"
        lappend names $name
    }
    lappend lines ".endc" ".end"
    set deck [join [list [okanotch::study::Header [lindex $lines 0] $corner] {*}[lrange $lines 1 end]] \n]
    okanotch::ngspice::figures [okanotch::ngspice::run $folder $deck] $names
}

# the PMOS copy's current from the sg13_lv_pmos table at its own VSG and VSD
proc okanotch::gain::Copy {sizes corner figures} {
    set copy [dict get $sizes device stage_copy]
    set table [okanotch::predict::table $corner sg13_lv_pmos]
    expr {1000*[okanotch::tables::lookup $table ID [dict get $copy l] [dict get $copy w] [dict get $copy ng] \
        [dict get $figures copy_vsg] [dict get $figures copy_vsd]]}
}

# devices whose VDS over VDSAT falls short of the plan's 50 mV
proc okanotch::gain::headroom {figures {limit 0.05}} {
    variable devices
    set short {}
    foreach {device model} $devices {
        if {![dict exists $figures ${device}_headroom] || ![okanotch::finite [dict get $figures ${device}_headroom]]} {
            error "the operating point holds no headroom of $device"
        }
        if {[dict get $figures ${device}_headroom] < $limit} {
            lappend short $device
        }
    }
    return $short
}

# The chosen L2: among the candidates within every limit, the smallest that lifts 6.1 GHz at ss
# to the band's other limiting edge, else the one with the most lift. Where none is within every
# limit, the same among those whose block meets every row at every corner and crossing, and
# where none does, the one that misses fewest limits, the first of equal ones.
proc okanotch::gain::pick {candidates} {
    set judged [lmap candidate $candidates {expr {[dict exists $candidate failed] ? [continue] : $candidate}}]
    if {![llength $judged]} {
        error "no L2 to choose from"
    }
    foreach rule {limits rows} {
        set chosen ""
        foreach candidate $judged {
            foreach key {missed lift rows} {
                if {![dict exists $candidate $key]} {
                    error "the L2 of [dict get $candidate inductance] nH holds no $key"
                }
            }
            if {($rule eq "limits" && [llength [dict get $candidate missed]]) || ($rule eq "rows" && [dict get $candidate rows] < 0)} {
                continue
            }
            if {[dict get $candidate lift] >= 0} {
                return $candidate
            }
            if {$chosen eq "" || [dict get $candidate lift] > [dict get $chosen lift]} {
                set chosen $candidate
            }
        }
        if {$chosen ne ""} {
            return $chosen
        }
    }
    set chosen [lindex $judged 0]
    foreach candidate [lrange $judged 1 end] {
        if {[llength [dict get $candidate missed]] < [llength [dict get $chosen missed]]} {
            set chosen $candidate
        }
    }
    return $chosen
}

# the least margin of a tuned block to the rows on S21, S11 and rejection_5g6 at every corner and crossing
proc okanotch::gain::Rows {tuned} {
    set figures [dict create]
    set aims {}
    foreach case [concat {tt ss ff} [dict keys $okanotch::cancel::crossings]] {
        dict set figures $case sp [expr {$case in {tt ss ff} ? [dict get $tuned block corners $case sp] : [dict get $tuned crossings $case]}]
        foreach {figure row sense} {
            s21_low_min_db s21_low_band min s21_high_min_db s21_high_band min s11_low_max_db s11_low_band max
            s11_high_max_db s11_high_band max rejection_5g6_db rejection_5g6 min
        } {
            lappend aims $case $figure $sense [Row $row $sense]
        }
    }
    lindex [least [margins $figures $aims]] 2
}
