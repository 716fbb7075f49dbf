namespace eval okanotch::trap {
    variable bench benches/trap_5g6_follower.spice

    # The constant-gm reference: a PMOS mirror over the unit and wide NMOS in weak inversion,
    # the wide device ratio times the unit, with the set resistor at the wide device's source.
    # The start-up pulls the mirror's gate low while the unit device carries no current.
    # The copy device is the diode that every sink finger mirrors. L and W in um.
    variable reference {
        gm_mirror {l 1 w 4 ng 1}
        gm_unit {l 1 w 40 ng 4}
        gm_wide {l 1 w 320 ng 32}
        gm_pull {l 20 w 0.15 ng 1}
        gm_sense {l 1 w 10 ng 1}
        gm_kick {l 0.5 w 1 ng 1}
        gm_copy {l 1 w 2 ng 1}
    }
    variable resistor {w 1 l 80}

    # the walk of the sink in copy fingers, where no estimate gives its first count
    variable walk {first 4 step 1 last 40}

    # effective Q at ss at which the walk stops short of the share bound
    variable aim 30

    # mismatch samples of the walk and of the final cases, all at ff
    variable corner ff

    # supply ramp of the start-up transient, its step and its end, in seconds
    variable startup {ramp 1e-6 step 5e-9 stop 20e-6}

    # The rppd-referenced sink of the comparison: a diode of copy fingers under an rppd whose
    # length gives the same sink current at tt, searched by the secant on 1/I.
    variable rppd {w 1 diode 10 lengths {20 40} grid 0.01 tolerance 0.005 rounds 8}

    # half-width of the balance's search about the centred target, and its rounds, each one
    # block run at every corner and crossing after the start's
    variable balance {width 0.01 rounds 6}

    # band-edge samples of the choice's grid, and the frequency at which the effective Q is taken
    variable edges {4.75 165 6.1 300}
    variable centre 5.6e9

    variable printed {r_trap_ohm x_trap_ohm r_passive_ohm x_passive_ohm i_bias_ua i_passive_ua i_reference_ua
        f_resonance_ghz f_passive_ghz l_trap_nh vgs_m2 vds_m2 vds_sink}
}

# instance lines of the reference
proc okanotch::trap::Pmos {name d g s device} {
    format "X%s %s %s %s VDD sg13_lv_pmos w=%gu l=%gu ng=%d" $name $d $g $s \
        [dict get $device w] [dict get $device l] [dict get $device ng]
}

proc okanotch::trap::Reference {sizes} {
    set device [dict get $sizes device]
    set mirror [dict get $device gm_mirror]
    join [list ".subckt constant_gm VDD VSS bias mirror" \
        [Pmos Mmirror mirror mirror VDD $mirror] \
        [Pmos Mmirror_out unit mirror VDD $mirror] \
        [Pmos Mmirror_copy bias mirror VDD $mirror] \
        [okanotch::study::Mos Munit unit unit VSS [dict get $device gm_unit]] \
        [okanotch::study::Mos Mwide mirror unit set [dict get $device gm_wide]] \
        [okanotch::study::Resistor Rset set VSS [dict get $sizes resistor gm_set]] \
        [Pmos Mpull start VSS VDD [dict get $device gm_pull]] \
        [okanotch::study::Mos Msense start unit VSS [dict get $device gm_sense]] \
        [okanotch::study::Mos Mkick mirror start VSS [dict get $device gm_kick]] \
        [okanotch::study::Mos Mcopy bias bias VSS [dict get $device gm_copy]] \
        ".ends constant_gm"] \n
}

# ratio of the wide device to the unit device, from their widths
proc okanotch::trap::ratio {sizes} {
    set unit [dict get $sizes device gm_unit]
    set wide [dict get $sizes device gm_wide]
    if {[dict get $unit l] != [dict get $wide l]} {
        error "the unit and wide devices differ in length, [dict get $unit l] and [dict get $wide l] um"
    }
    expr {double([dict get $wide w])/[dict get $unit w]}
}

# the weak-inversion expression: gm of the unit device times R is ln K, and its current n Vt ln K / R
proc okanotch::trap::expected {ratio resistance slope temperature} {
    foreach {name value} [list ratio $ratio resistance $resistance slope $slope] {
        if {![okanotch::finite $value] || $value <= 0} {
            error "the $name is '$value', which is not a positive number"
        }
    }
    if {$ratio <= 1} {
        error "a constant-gm reference needs a ratio above 1, got $ratio"
    }
    set thermal [expr {1.380649e-23*($temperature + 273.15)/1.602176634e-19}]
    dict create gm [expr {log($ratio)/$resistance}] current [expr {$slope*$thermal*log($ratio)/$resistance}]
}

# the trap's sizes added to the design's
proc okanotch::trap::sizes {sizes count} {
    variable reference
    variable resistor
    dict for {name device} $reference {
        dict set sizes device $name $device
    }
    dict set sizes resistor gm_set $resistor
    set copy [dict get $reference gm_copy]
    dict set sizes device sink [dict create l [dict get $copy l] w [expr {[dict get $copy w]*$count}] ng $count]
    return $sizes
}

# .param values of the follower bench
proc okanotch::trap::Parameters {sizes drop {useConstant 1} {rppdLength 20}} {
    variable rppd
    set spiral [dict get $sizes spiral L2]
    set parameters [dict create notch [dict get [okanotch::predict::bench trap_5g6] frequency] drop [format %.4f $drop]]
    foreach key {w s d} {
        dict set parameters l2_$key [format %gu [dict get $spiral $key]]
    }
    dict set parameters l2_nr [expr {int([dict get $spiral nr_r])}]
    if {[dict exists $sizes mim C2]} {
        dict set parameters c2_w [format %gu [dict get $sizes mim C2 w]]
        dict set parameters c2_l [format %gu [dict get $sizes mim C2 l]]
    } else {
        dict set parameters c2_w 0
        dict set parameters c2_l 0
    }
    set m2 [dict get $sizes device M2]
    dict set parameters m2_w [format %gu [dict get $m2 w]]
    dict set parameters m2_l [format %gu [dict get $m2 l]]
    dict set parameters m2_ng [dict get $m2 ng]
    dict set parameters cs_w [format %gu [dict get $sizes mim Cs w]]
    dict set parameters cs_l [format %gu [dict get $sizes mim Cs l]]
    set copy [dict get $sizes device gm_copy]
    dict set parameters copy_w [format %gu [dict get $copy w]]
    dict set parameters copy_l [format %gu [dict get $copy l]]
    dict set parameters rppd_w [format %gu [dict get $rppd w]]
    dict set parameters rppd_l [format %gu $rppdLength]
    dict set parameters rppd_diode_w [format %gu [expr {[dict get $copy w]*[dict get $rppd diode]}]]
    dict set parameters rppd_diode_ng [dict get $rppd diode]
    dict set parameters use_constant $useConstant
    set sink [dict get $sizes device sink]
    dict set parameters sink_w [format %gu [dict get $sink w]]
    dict set parameters sink_ng [dict get $sink ng]
    return $parameters
}

proc okanotch::trap::Run {names parameters sizes} {
    variable bench
    variable printed
    okanotch::cancel::run $names $parameters [file join $okanotch::root $bench] [Reference $sizes] $printed
}

# C2 that tunes the branch to the bench's notch at tt
proc okanotch::trap::Tune {parameters sizes} {
    variable bench
    variable printed
    okanotch::cancel::tune $parameters [file join $okanotch::root $bench] [Reference $sizes] $printed
}

# share, passive and effective Q of one case's figures, at the notch
proc okanotch::trap::row {figures} {
    variable centre
    set share [okanotch::cancel::cancelled $figures]
    foreach name {l_trap_nh r_trap_ohm} {
        if {![dict exists $figures $name] || ![okanotch::finite [dict get $figures $name]]} {
            error "the figures hold no number $name"
        }
    }
    set reactance [expr {2*acos(-1)*$centre*[dict get $figures l_trap_nh]*1e-9}]
    set net [dict get $figures r_trap_ohm]
    dict create r_passive_ohm [dict get $figures r_passive_ohm] r_trap_ohm $net share $share \
        q_passive [expr {$reactance/[dict get $figures r_passive_ohm]}] \
        q_effective [expr {$net > 0 ? $reactance/$net : "inf"}] \
        f_resonance_ghz [dict get $figures f_resonance_ghz] i_bias_ua [dict get $figures i_bias_ua]
}

# the greatest effective Q at the slow case when the cancellation is scaled until the fast case's
# share meets the bound, mismatch aside; the cancellation follows M2's gm, so it scales with the sink
proc okanotch::trap::ceiling {slow fast bound} {
    foreach name {q_effective r_trap_ohm r_passive_ohm share} {
        foreach row [list $slow $fast] {
            if {![dict exists $row $name] || ![okanotch::finite [dict get $row $name]]} {
                error "a row holds no number $name"
            }
        }
    }
    if {[dict get $fast share] <= 0} {
        error "the fast case cancels nothing, so no scale meets the bound"
    }
    set scale [expr {$bound/[dict get $fast share]}]
    set reactance [expr {[dict get $slow q_effective]*[dict get $slow r_trap_ohm]}]
    set passive [dict get $slow r_passive_ohm]
    set net [expr {$passive - $scale*($passive - [dict get $slow r_trap_ohm])}]
    if {$net <= 0} {
        error "the scaled cancellation leaves [format %.3f $net] ohm at the slow case"
    }
    expr {$reactance/$net}
}

# cases whose net series resistance is not positive
proc okanotch::trap::negative {results} {
    set found {}
    dict for {name figures} $results {
        if {![dict exists $figures r_trap_ohm] || ![okanotch::finite [dict get $figures r_trap_ohm]]} {
            error "$name: the figures hold no number r_trap_ohm"
        }
        if {[dict get $figures r_trap_ohm] <= 0} {
            lappend found $name
        }
    }
    return $found
}

proc okanotch::trap::samples {} {
    variable corner
    set names {}
    for {set seed 1} {$seed <= $okanotch::cancel::samples} {incr seed} {
        lappend names ${corner}_sample$seed
    }
    return $names
}

# sink count of the walk: the largest within the share bound over ff and its samples, or the
# first whose effective Q at ss reaches the aim. The walk rises from first, or falls from it
# while first itself is past the bound.
proc okanotch::trap::Walk {sizes drop {first ""}} {
    variable walk
    variable aim
    set step [dict get $walk step]
    set last [dict get $walk last]
    if {$first eq ""} {
        set first [dict get $walk first]
    }
    set names [concat ss ff [samples]]
    set steps {}
    set kept [dict create]
    set count $first
    set direction 1
    while {$count >= 1 && $count <= $last} {
        set trial [sizes $sizes $count]
        dict unset trial mim C2
        set tuned [Tune [Parameters $trial $drop] $trial]
        dict set trial mim C2 [dict get $tuned mim]
        set results [Run $names [Parameters $trial $drop] $trial]
        set judged [okanotch::cancel::judge [dict remove $results ss]]
        set quality [dict get [row [dict get $results ss]] q_effective]
        lappend steps [dict create count $count share [dict get $judged share] case [dict get $judged case] quality $quality]
        dict set kept $count [dict create sizes $trial judged $judged]
        if {$count == $first && ![dict get $judged within]} {
            set direction -1
        }
        if {$direction < 0 && [dict get $judged within]} {
            break
        }
        if {$direction > 0 && (![dict get $judged within] || $quality >= $aim)} {
            break
        }
        incr count [expr {$direction*$step}]
    }
    set steps [lsort -integer -index 1 $steps]
    set chosen [okanotch::cancel::pick $steps]
    dict create count $chosen sizes [dict get $kept $chosen sizes] judged [dict get $kept $chosen judged] steps $steps
}

# the walk's first count, from the share of the design's own sink at ff scaled to the bound,
# less one so that the walk tries a count each side
proc okanotch::trap::Estimate {sizes drop} {
    set count [dict get $sizes device sink ng]
    set results [Run ff [Parameters $sizes $drop] $sizes]
    set share [okanotch::cancel::cancelled [dict get $results ff]]
    if {$share <= 0} {
        error "the design's sink of $count fingers cancels nothing at ff"
    }
    expr {max(1, int(floor($count*$okanotch::cancel::share/$share)) - 1)}
}

# .param values of the reference's benches, whose probe is one copy finger
proc okanotch::trap::Copy {sizes} {
    set copy [dict get $sizes device gm_copy]
    dict create copy_w [format %gu [dict get $copy w]] copy_l [format %gu [dict get $copy l]]
}

# one sink finger's current, the unit device's gm and the set resistance at the operating point
proc okanotch::trap::Operating {sizes names} {
    okanotch::cancel::run $names [Copy $sizes] [file join $okanotch::root benches constant_gm_op.spice] \
        [Reference $sizes] {finger_ua unit_ua wide_ua unit_gm_us resistor_ohm supply_ua bias_v}
}

# one sink finger's current after the supply ramp, and the time it took to settle within 1%
proc okanotch::trap::Startup {names parameters cells} {
    variable startup
    dict with startup {}
    dict set parameters ramp $ramp
    dict set parameters step $step
    dict set parameters stop $stop
    okanotch::cancel::run $names $parameters [file join $okanotch::root benches constant_gm_startup.spice] \
        $cells {final_ua settle_us ramp_us}
}

proc okanotch::trap::Bias {sizes names} {
    set operating [Operating $sizes $names]
    set started [Startup $names [Copy $sizes] [Reference $sizes]]
    set rows [dict create]
    foreach name $names {
        dict set rows $name [dict merge [dict get $operating $name] [dict get $started $name]]
    }
    return $rows
}

# every named case among the results, or a failure naming the first that is missing
proc okanotch::trap::complete {results names what} {
    foreach name $names {
        if {![dict exists $results $name]} {
            error "no $what figures at $name"
        }
    }
}

# a reference that started: its final current within 1% of the operating point's, settled in the first half of the transient
proc okanotch::trap::started {rows} {
    variable startup
    set failures {}
    dict for {name row} $rows {
        foreach key {finger_ua final_ua settle_us} {
            if {![dict exists $row $key] || ![okanotch::finite [dict get $row $key]]} {
                error "$name: the reference's figures hold no number $key"
            }
        }
        set finger [dict get $row finger_ua]
        set final [dict get $row final_ua]
        if {$finger <= 0 || abs($final - $finger) > 0.01*$finger} {
            lappend failures [format "%s: the ramp ends at %.3f uA per finger against %.3f uA at the operating point" $name $final $finger]
        } elseif {[dict get $row settle_us] > 0.5e6*[dict get $startup stop]} {
            lappend failures [format "%s: the reference settles within 1%% at %.2f us, later than half the %g us transient" \
                $name [dict get $row settle_us] [expr {1e6*[dict get $startup stop]}]]
        }
    }
    return $failures
}

# rppd length whose reference gives the sink the same current at tt as the constant-gm reference
proc okanotch::trap::Rppd {sizes drop current} {
    variable rppd
    dict with rppd {}
    set found [okanotch::cancel::secant [list okanotch::trap::RppdCurrent $sizes $drop] $lengths [expr {$current*1e-6}] \
        $grid $tolerance $rounds "the rppd-referenced sink"]
    dict get $found length
}

proc okanotch::trap::RppdCurrent {sizes drop length} {
    expr {[dict get [Run tt [Parameters $sizes $drop 0 $length] $sizes] tt i_bias_ua]*1e-6}
}

# the one-trap expression of a series trap at a resistive node: a is the node's resistance over
# the trap's, x = f/f0 - f0/f at the band edge, and the result is in dB
proc okanotch::trap::skirt {a quality x} {
    foreach {name value} [list a $a Q $quality x $x] {
        if {![okanotch::finite $value]} {
            error "the $name is '$value', which is not a number"
        }
    }
    if {$a <= 0 || $quality <= 0} {
        error "a and Q must be positive, got a = $a and Q = $quality"
    }
    set b [expr {($x*$quality)**2}]
    set loss [expr {10*log10(((1 + $a)**2 + $b)/(1 + $b))}]
    set rejection [expr {20*log10(1 + $a) + 10*log10((1 + $b)/((1 + $a)**2 + $b))}]
    dict create loss $loss rejection $rejection
}

# the skirt of a branch that is only its reactance x w0 L across a node of resistance Rn, in dB
proc okanotch::trap::reactance {node x frequency inductance} {
    foreach {name value} [list node $node x $x frequency $frequency inductance $inductance] {
        if {![okanotch::finite $value]} {
            error "the $name is '$value', which is not a number"
        }
    }
    if {$node <= 0 || $frequency <= 0 || $inductance <= 0 || $x == 0} {
        error "the node, the notch and L must be positive and x not zero, got $node ohm, $frequency Hz, $inductance H and x = $x"
    }
    expr {10*log10(1 + ($node/($x*2*acos(-1)*$frequency*$inductance))**2)}
}

# S21 of the grid at one index
proc okanotch::trap::At {response index} {
    lindex $response $index 1
}

# Ceq of the trap from the tables at M2's current: C2, Cgd and Cgb to ground, and Cgs in series with Cs
proc okanotch::trap::Capacitance {sizes corner current vds} {
    set table [okanotch::predict::table $corner]
    lassign [okanotch::predict::mim [list [dict get $sizes mim C2] [dict get $sizes mim Cs]] $corner] c2 cs
    set m2 [dict get $sizes device M2]
    set device [okanotch::cancel::expression $table $m2 $current $vds 5.6e9 $cs $c2]
    set cgs [dict get $device cgs]
    set cgd [dict get $device cgd]
    set values [okanotch::tables::device $table [dict get $m2 l] [dict get $m2 w] [dict get $m2 ng] [dict get $device vgs] $vds]
    set cgb [expr {[dict get $values Cgg] - $cgs - $cgd}]
    set devices [expr {$cgd + $cgb + $cgs*$cs/($cgs + $cs)}]
    dict create mim $c2 device $devices total [expr {$c2 + $devices}] cgs $cgs cgd $cgd cgb $cgb cs $cs
}

# The block's least margin to the gain stages' aims on S21, S11 and rejection_5g6, and to the row
# of rejection_5g6 at the crossings, with C2 tuning the branch to an offset from 5.6 GHz at tt.
# The aims that C2 hardly moves, the supply, K and NF, are left out, so that none of them sets a
# floor under which the search cannot tell two offsets apart.
proc okanotch::trap::Margin {name sizes drop folder offset} {
    set untuned $sizes
    dict unset untuned mim C2
    set tuning [Parameters $untuned $drop]
    dict set tuning notch [expr {5.6e9*(1 + $offset)}]
    dict set sizes mim C2 [dict get [Tune $tuning $sizes] mim]
    set folder [file join $folder [format %+.5f $offset]]
    set cell [okanotch::gain::Cell $name $sizes $folder]
    set figures [lindex [okanotch::gain::Evaluate [list $cell] $folder] 0]
    set aims {}
    foreach {case figure sense bound} $okanotch::gain::aims {
        if {$figure in {s21_low_min_db s21_high_min_db s11_low_max_db s11_high_max_db rejection_5g6_db}} {
            lappend aims $case $figure $sense $bound
        }
    }
    set aims [okanotch::gain::crossed $aims]
    lassign [okanotch::gain::least [okanotch::gain::margins $figures $aims]] worst figure least
    dict create least $least case $worst figure $figure sizes $sizes
}

# Golden-section search for the greatest value of a command about a start, bounded by its
# rounds: the start, then two points of the bracket, then one point a round. Each trial is the
# command's dict with its offset, and the best is the first of the greatest.
proc okanotch::trap::golden {command start width rounds} {
    if {$rounds < 2} {
        error "a golden-section search needs 2 rounds or more, got $rounds"
    }
    set trial {{command offset} {
        set found [{*}$command $offset]
        if {![dict exists $found least] || ![okanotch::finite [dict get $found least]]} {
            error "the trial at [format %+.5f $offset] gives no number least"
        }
        dict set found offset $offset
    }}
    set ratio [expr {(sqrt(5) - 1)/2}]
    set low [expr {$start - $width}]
    set high [expr {$start + $width}]
    set a [expr {$high - $ratio*($high - $low)}]
    set b [expr {$low + $ratio*($high - $low)}]
    set tried [list [apply $trial $command $start]]
    lappend tried [set first [apply $trial $command $a]] [set second [apply $trial $command $b]]
    for {set round 2} {$round < $rounds} {incr round} {
        if {[dict get $first least] >= [dict get $second least]} {
            set high $b
            set b $a
            set second $first
            set a [expr {$high - $ratio*($high - $low)}]
            lappend tried [set first [apply $trial $command $a]]
        } else {
            set low $a
            set a $b
            set first $second
            set b [expr {$low + $ratio*($high - $low)}]
            lappend tried [set second [apply $trial $command $b]]
        }
    }
    set best [lindex $tried 0]
    foreach found [lrange $tried 1 end] {
        if {[dict get $found least] > [dict get $best least]} {
            set best $found
        }
    }
    dict create best $best tried $tried
}

# C2 that gives the block the greatest least margin about the centred target. The window of the
# one-resonator model is taken at ss, and the crossings' nodes and losses differ from it, so the
# block itself judges the rows at the crossings, rejection_5g6 there included.
proc okanotch::trap::Balance {name sizes drop target folder} {
    variable balance
    dict with balance {}
    set found [golden [list okanotch::trap::Margin $name $sizes $drop $folder] $target $width $rounds]
    set best [dict get $found best]
    dict create sizes [dict get $best sizes] offset [dict get $best offset] least [dict get $best least] \
        case [dict get $best case] figure [dict get $best figure] tried [lmap trial [dict get $found tried] {dict remove $trial sizes}]
}

# the buffer's drop at tt, which the follower bench holds at every case
proc okanotch::trap::Drop {name sizes} {
    set operating [okanotch::study::Operating [okanotch::study::netlist $name $sizes {gate2g4 follower}] tt {D5}]
    expr {max(0.0, 1.2 - [dict get $operating D5])}
}

# the trap's sink walked and C2 centred on a design whose L2, M2 and Cs are given, and the block
# judged at the corners and crossings with the trap and with its passive branch alone
proc okanotch::trap::tune {name sized limit folder} {
    set sizes [dict get $sized sizes]
    set sizes [sizes $sizes [dict get $sizes device sink ng]]
    set corners {tt ss ff}
    set crossings [dict keys $okanotch::cancel::crossings]

    set drop [Drop $name $sizes]

    # sink walk
    set walked [Walk $sizes $drop [Estimate $sizes $drop]]
    set sizes [dict get $walked sizes]

    # window of the one-resonator model at ss, on the block without the trap
    set bare [okanotch::study::netlist $name $sizes {gate2g4}]
    set grid $okanotch::choice::grid
    set frequencies [lmap i [lsearch -all [lrepeat [dict get $grid points] x] x] {
        expr {[dict get $grid start] + $i*([dict get $grid stop] - [dict get $grid start])/([dict get $grid points] - 1)}}]
    set slowGains [lmap point [lindex [okanotch::choice::Response $bare ss "" ""] 0] {lindex $point 1}]
    set slowNode [okanotch::choice::Node $bare D5 ss]
    set branch [Run [concat $corners $crossings] [Parameters $sizes $drop] $sizes]
    set model [dict create frequencies $frequencies nodes $slowNode gains $slowGains loss [dict get $branch ss r_trap_ohm] \
        inductance [expr {[dict get $branch ss l_trap_nh]*1e-9}]]
    set window [okanotch::choice::window $model $limit]

    # C2 tuned so that the branch's resonances over the corners and crossings sit in the window
    # with equal margins, the tt resonance standing for the block's notch at tt
    set resonances [dict create]
    dict for {case figures} $branch {
        dict set resonances $case [expr {[dict get $figures f_resonance_ghz]/[dict get $branch tt f_resonance_ghz] - 1}]
    }
    set target [okanotch::choice::centre $resonances [dict get $window low] [dict get $window high]]
    set untuned $sizes
    dict unset untuned mim C2
    set tuning [Parameters $untuned $drop]
    dict set tuning notch [expr {5.6e9*(1 + $target)}]
    set tuned [Tune $tuning $sizes]
    dict set sizes mim C2 [dict get $tuned mim]
    set centring [dict create target $target resonances $resonances window $window]

    # C2 moved on the block until its least margin over the corners and crossings is greatest
    set balanced [Balance $name $sizes $drop $target [file join $folder balance]]
    set sizes [dict get $balanced sizes]
    dict set centring balance $balanced

    # every case
    set parameters [Parameters $sizes $drop]
    set results [Run [concat $corners $crossings [samples]] $parameters $sizes]
    complete $results [concat $corners $crossings [samples]] "trap branch"
    set negative [negative $results]
    if {[llength $negative]} {
        error "the trap branch's net series resistance is not positive at [join $negative {, }]"
    }
    set rows [dict create]
    foreach case [concat $corners $crossings] {
        dict set rows $case [row [dict get $results $case]]
    }
    set sampled [dict create]
    foreach case [samples] {
        dict set sampled $case [dict merge [dict get $results $case] [row [dict get $results $case]]]
    }
    set summary [okanotch::cancel::summary $sampled {r_passive_ohm r_trap_ohm share q_effective i_bias_ua}]
    set judged [okanotch::cancel::judge [dict filter $results script {case figures} {expr {$case in [concat ff [samples]]}}]]

    # the whole block at tt, ss and ff, and on the sp and noise benches at the crossings
    set sizedTrap [dict replace $sized sizes $sizes]
    set block [okanotch::study::simulate $name $sizedTrap $folder {gate2g4 follower}]
    set cell [dict get $block netlist]
    set runs [concat [lmap case $crossings {list sp $case}] [lmap case $crossings {list noise $case}]]
    set figures [lindex [okanotch::gain::Evaluate [list $cell] [file join $folder crossings] $runs] 0]
    set crossed [dict create]
    foreach case $crossings {
        dict set crossed $case [dict merge [dict get $figures $case sp] [dict get $figures $case noise]]
    }
    complete $crossed $crossings "sp bench"

    # the passive branch alone, its sink's gate at VSS
    set alone [file join $folder passive]
    file mkdir $alone
    set aloneCell [file join $alone uwb_lna.spice]
    set count [regsub -line {^(XMsink \S+) trap_bias } [okanotch::read $cell] {\1 VSS } text]
    if {$count != 1} {
        error "the trap's netlist has no sink to switch off"
    }
    okanotch::write $aloneCell $text
    set passive [dict create]
    foreach corner $corners {
        dict set passive $corner [dict get [okanotch::lna::run [file join $okanotch::root benches uwb_lna_sp.spice] $aloneCell $corner \
            [file join $alone sp_$corner]] rejection_5g6_db]
    }

    # skirt at every corner and crossing: the block with the trap branch taken out, and the node it would load
    set trapped [okanotch::read $cell]
    variable edges
    set skirts [dict create]
    set offsets [dict create]
    set minima [dict create]
    set nodes [dict create]
    set gains [dict create]
    foreach corner [concat $corners $crossings] {
        lassign [okanotch::choice::Response $bare $corner "" ""] without
        lassign [okanotch::choice::Response $trapped $corner 4.5e9 6.8e9] with high
        dict set offsets $corner [expr {[dict get $high frequency]/5.6e9 - 1}]
        dict set minima $corner [dict get $high frequency]
        set node [okanotch::choice::Node $bare D5 $corner]
        dict set nodes $corner $node
        dict set gains $corner [lmap point $without {lindex $point 1}]
        set resistance [lindex $node [dict get $okanotch::choice::grid notch] 0]
        set row [dict get $rows $corner]
        set a [expr {$resistance/[dict get $row r_trap_ohm]}]
        foreach {edge index} $edges {
            set notch [dict get $high frequency]
            set x [expr {$edge*1e9/$notch - $notch/($edge*1e9)}]
            dict set skirts $corner $edge [dict create simulated [expr {[At $without $index] - [At $with $index]}] \
                expression [dict get [skirt $a [dict get $row q_effective] $x] loss] \
                reactance [reactance $resistance $x $notch [expr {[dict get $results $corner l_trap_nh]*1e-9}]]]
        }
        dict set skirts $corner a $a
        dict set skirts $corner node $resistance
    }

    # window again with the centred trap's loss at ss
    set ss [dict get $results ss]
    set model [dict create frequencies $frequencies nodes [dict get $nodes ss] gains [dict get $gains ss] \
        loss [dict get $ss r_trap_ohm] inductance [expr {[dict get $ss l_trap_nh]*1e-9}]]
    set window [okanotch::choice::window $model $limit]

    # MIM share at every corner and its bounds
    set capacitances [dict create]
    set shares [dict create]
    foreach corner $corners {
        set figures [dict get $results $corner]
        set capacitance [Capacitance $sizes $corner [expr {[dict get $figures i_bias_ua]*1e-6}] [dict get $figures vds_m2]]
        dict set capacitances $corner $capacitance
        dict set shares $corner [expr {[dict get $capacitance mim]/[dict get $capacitance total]}]
    }
    # The MIM spread of a crossing is that of the corner with its passive corner, ss_bcs as ff
    # and ff_wcs as ss. The lower bound is the fault's, which signoff judges at the corners.
    set spreads [dict create]
    foreach corner {ss ff} {
        dict set spreads $corner [expr {[dict get $capacitances $corner mim]/[dict get $capacitances tt mim] - 1}]
    }
    dict set spreads ss_bcs [dict get $spreads ff]
    dict set spreads ff_wcs [dict get $spreads ss]
    set lower [okanotch::choice::lower [dict filter $offsets key {*}$corners] [dict get $window low]]
    set upper [okanotch::choice::upper $offsets [dict get $shares tt] $spreads [dict get $window low] [dict get $window high]]

    dict create sizes $sizes sized $sizedTrap drop $drop walk $walked results $results rows $rows \
        summary $summary judged $judged block $block crossings $crossed passive $passive skirts $skirts offsets $offsets \
        minima $minima window $window capacitances $capacitances shares $shares spreads $spreads lower $lower \
        upper $upper centring $centring
}

# the tuned trap's reference, its rppd-referenced comparison, C2 doubled and the predicted notch
proc okanotch::trap::finish {tuned name limit folder} {
    set corners {tt ss ff}
    set crossings [dict keys $okanotch::cancel::crossings]
    set sizes [dict get $tuned sizes]
    set drop [dict get $tuned drop]
    set results [dict get $tuned results]
    set capacitances [dict get $tuned capacitances]

    # reference and its start-up
    set reference [Bias $sizes [concat $corners $crossings]]
    set failures [started $reference]
    if {[llength $failures]} {
        error [join $failures \n]
    }

    # the rppd-referenced sink beside it at ss and ff
    set length [Rppd $sizes $drop [dict get $results tt i_bias_ua]]
    set compared [Run $corners [Parameters $sizes $drop 0 $length] $sizes]
    set spread [dict create]
    foreach kind {constant rppd} source [list $results $compared] {
        foreach corner $corners {
            dict set spread $kind $corner [row [dict get $source $corner]]
        }
    }
    dict set spread length $length

    # C2 doubled on the design as sized, at every corner and crossing
    set doubled $sizes
    set side [expr {[dict get $sizes mim C2 w]*sqrt(2)}]
    dict set doubled mim C2 [dict create w [format %.3f $side] l [format %.3f $side]]
    set faulted [file join $folder doubled]
    file mkdir $faulted
    set faultedCell [file join $faulted uwb_lna.spice]
    okanotch::write $faultedCell [okanotch::study::netlist $name $doubled {gate2g4 follower}]\n
    set doubledRejection [dict create]
    foreach corner [concat $corners $crossings] {
        set figures [okanotch::lna::run [file join $okanotch::root benches uwb_lna_sp.spice] $faultedCell $corner \
            [file join $faulted sp_$corner]]
        dict set doubledRejection $corner [dict get $figures rejection_5g6_db]
    }

    # predicted notch from the tables beside the block's S21 minimum
    set predicted [dict create]
    foreach corner $corners {
        set response [okanotch::predict::Spiral [dict get $sizes spiral L2] $corner]
        dict set predicted $corner [okanotch::predict::notch $response [dict get $capacitances $corner total] 5.6e9]
    }

    dict merge $tuned [dict create reference $reference spread $spread doubled $doubledRejection predicted $predicted]
}
