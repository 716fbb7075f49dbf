namespace eval okanotch::choice {

    # the study's attempts, each a first cut with its L1 target and RL
    variable attempts {
        1 {L1 {-l 6n -f 2.4g -srf 10.6g} RL 110 about "the first cut with a 6 nH L1"}
        2 {L1 {-l 4n -f 2.4g -srf 14g} RL 110 about "a 4 nH L1 that resonates above 14 GHz"}
        3 {L1 {-l 4n -f 2.4g -srf 14g} RL 150 about "a 4 nH L1 and RL raised to 150 ohm for gain"}
    }

    # offsets of the notch searched for the window, and the bisection of its edges
    variable scan {from -0.08 to 0.08 step 0.0005 rounds 40}

    # 751 points from 3.1 to 10.6 GHz in 10 MHz steps: the bands and 5.6 GHz by index
    variable grid {start 3.1e9 stop 10.6e9 points 751 low {0 165} high {300 750} notch 250}

    # quality factors of the centred-rejection table
    variable qualities {10 15 20 25 30}

    variable sizes [file join $okanotch::root design uwb_lna.sizes.spice]

    # the sized block's traps, and the keys of the sizes that its text lowers to parameter names
    variable traps {gate2g4 follower}
    variable keys {
        spiral {L1 L2 L2g L3 L5 L7 L8 Ld}
        device {M1 M2 M3 M4 M5 reference sink stage_copy gm_copy gm_kick gm_mirror gm_pull gm_sense gm_unit gm_wide}
        resistor {Rbias Rf Rx Ry Rz RL RD Rref Rgate_top Rgate_bottom gm_set}
        mim {C1 C2 C2_output Cd Cout Cs block decouple stack}
    }
    variable fields {spiral {d nr_r s w} device {l ng w} resistor {l w} mim {count l w}}
}

proc okanotch::choice::attempt {number} {
    variable attempts
    if {![dict exists $attempts $number]} {
        error "unknown attempt '$number': the attempts are [join [dict keys $attempts] {, }]"
    }
    set spec [dict get $attempts $number]
    dict set okanotch::study::spirals L1 [dict get $spec L1]
    dict set okanotch::study::passives RL [dict get $spec RL]
    set okanotch::study::variant _attempt$number
    return $spec
}

# rows of the locked limits that the choice weighs, stretch rows left out
proc okanotch::choice::rows {} {
    lmap row [okanotch::study::limits] {
        if {[dict get $row stretch] || [lindex [split [dict get $row figure] .] 0] ni {sp noise}} continue
        set row
    }
}

# misses and shortfall of one candidate's figures over the corners
proc okanotch::choice::score {corners rows} {
    set missed 0
    set shortfall 0.0
    set least ""
    dict for {corner result} $corners {
        set figures [dict merge [dict get $result sp] [dict get $result noise]]
        foreach row $rows {
            set figure [lindex [split [dict get $row figure] .] end]
            if {![dict exists $figures $figure]} {
                error "no figure $figure for the row [dict get $row name] at $corner"
            }
            set value [dict get $figures $figure]
            if {![okanotch::finite $value]} {
                error "the figure $figure at $corner is '$value', which is not a number"
            }
            if {[dict exists $row min]} {
                set margin [expr {$value - [dict get $row min]}]
            } else {
                set margin [expr {[dict get $row max] - $value}]
            }
            if {$margin < 0} {
                incr missed
                set shortfall [expr {$shortfall - $margin}]
            }
            if {$least eq "" || $margin < [lindex $least 0]} {
                set least [list $margin [dict get $row name] $corner]
            }
        }
    }
    dict create missed $missed shortfall $shortfall least $least
}

# the best of scored candidates: every row met with the greatest least margin, or else the
# fewest missed rows and corners with the least total shortfall
proc okanotch::choice::best {scored} {
    if {![llength $scored]} {
        error "no candidate to choose from"
    }
    set best ""
    foreach entry $scored {
        foreach key {name missed shortfall least} {
            if {![dict exists $entry $key]} {
                error "a scored candidate has no $key"
            }
        }
        if {$best eq ""} {
            set best $entry
            continue
        }
        set a [list [dict get $entry missed] [dict get $entry shortfall] [expr {-[lindex [dict get $entry least] 0]}]]
        set b [list [dict get $best missed] [dict get $best shortfall] [expr {-[lindex [dict get $best least] 0]}]]
        if {[lindex $a 0] < [lindex $b 0]
                || ([lindex $a 0] == [lindex $b 0] && [lindex $a 0] > 0 && [lindex $a 1] < [lindex $b 1])
                || ([lindex $a 0] == [lindex $b 0] && [lindex $a 0] == 0 && [lindex $a 2] < [lindex $b 2])} {
            set best $entry
        }
    }
    return $best
}

# rejection_5g6 of the one-resonator model: a series trap of loss r and inductance L with its
# notch at f0 across a node of impedance Z(f), on the band gain G(f) of the block without it
proc okanotch::choice::rejection {model offset} {
    variable grid
    dict with model {}
    set f0 [expr {5.6e9*(1 + $offset)}]
    set values {}
    foreach frequency $frequencies node $nodes gain $gains {
        lassign $node zr zi
        set x [expr {2*acos(-1)*$frequency*$inductance*(1 - ($f0/$frequency)**2)}]
        set top [expr {hypot($loss, $x)}]
        set bottom [expr {hypot($loss + $zr, $x + $zi)}]
        lappend values [expr {$gain + 20*log10($top/$bottom)}]
    }
    lassign [dict get $grid low] a b
    lassign [dict get $grid high] c d
    set least [expr {min([tcl::mathfunc::min {*}[lrange $values $a $b]], [tcl::mathfunc::min {*}[lrange $values $c $d]])}]
    expr {$least - [lindex $values [dict get $grid notch]]}
}

# offsets of the notch within which the model holds the row's rejection
proc okanotch::choice::window {model limit} {
    variable scan
    dict with scan {}
    set best ""
    set count [expr {round(($to - $from)/$step)}]
    for {set i 0} {$i <= $count} {incr i} {
        set offset [expr {$from + $i*$step}]
        set value [rejection $model $offset]
        if {$best eq "" || $value > [lindex $best 1]} {
            set best [list $offset $value]
        }
    }
    lassign $best centre peak
    if {$peak < $limit} {
        error [format "no window: the model's best rejection is %.2f dB at %+.2f%%, under %g dB" $peak [expr {100*$centre}] $limit]
    }
    set edges {}
    foreach direction {-1 1} end [list $from $to] {
        set inside $centre
        set outside $end
        if {[rejection $model $outside] >= $limit} {
            error [format "the window reaches the end of the search at %+.1f%%" [expr {100*$end}]]
        }

        # the scan brackets the edge, the bisection finds it
        for {set offset $centre} {$direction*($end - $offset) > 0} {set offset [expr {$offset + $direction*$step}]} {
            if {[rejection $model $offset] < $limit} {
                set outside $offset
                break
            }
            set inside $offset
        }
        for {set round 0} {$round < $rounds} {incr round} {
            set middle [expr {($inside + $outside)/2.0}]
            if {[rejection $model $middle] >= $limit} {
                set inside $middle
            } else {
                set outside $middle
            }
        }
        lappend edges $inside
    }
    dict create low [lindex $edges 0] high [lindex $edges 1] centre $centre peak $peak
}

# the least MIM share of Ceq2 at which C2 doubled moves the notch out under the window at
# some corner, so that the fault fails the row
proc okanotch::choice::lower {offsets low} {
    Offsets $offsets
    set least ""
    dict for {corner offset} $offsets {
        set share [expr {((1 + $offset)/(1 + $low))**2 - 1}]
        if {$least eq "" || $share < [lindex $least 0]} {
            set least [list $share $corner]
        }
    }
    return $least
}

# the greatest MIM share that keeps the notch inside the window at ff with bcs and at ss with
# wcs, and at any other case given a MIM spread, from the design's own offsets and share; a
# case whose MIM shrinks is held at the window's upper edge and one whose MIM grows at its lower
proc okanotch::choice::upper {offsets share spreads low high} {
    Offsets $offsets
    foreach corner {ff ss} {
        if {![dict exists $offsets $corner] || ![dict exists $spreads $corner]} {
            error "the upper bound needs the offset and the MIM spread at $corner"
        }
    }
    set found ""
    foreach corner [concat ff ss [dict keys [dict remove $spreads ff ss]]] {
        if {![dict exists $offsets $corner]} {
            error "the upper bound needs the offset at $corner"
        }
        set spread [dict get $spreads $corner]
        set rest [expr {(1 + [dict get $offsets $corner])*sqrt(1 + $spread*$share)}]
        if {$spread < 0} {
            set bound [expr {(1 - ($rest/(1 + $high))**2)/(-$spread)}]
        } elseif {$spread > 0} {
            set bound [expr {(($rest/(1 + $low))**2 - 1)/$spread}]
        } else {
            continue
        }
        if {$found eq "" || $bound < [lindex $found 0]} {
            set found [list $bound $corner]
        }
    }
    return $found
}

proc okanotch::choice::Offsets {offsets} {
    if {[catch {dict size $offsets} size] || !$size} {
        error "no notch offsets"
    }
    dict for {corner offset} $offsets {
        if {![okanotch::finite $offset]} {
            error "the notch offset at $corner is '$offset', which is not a number"
        }
    }
}

# S21 of a candidate's netlist over the grid and its minimum near a notch, with ports
proc okanotch::choice::Response {netlist corner from to {sweep ""}} {
    variable grid
    dict with grid {}
    if {$sweep ne ""} {
        lassign $sweep start stop points
    }
    set folder [okanotch::ngspice::folder study s21-$corner]
    set control [list "sp lin $points $start $stop" "let s21db = db(s_2_1)" "set wr_singlescale" \
        "set wr_vecnames=false" "wrdata s21.txt s21db"]
    set deck [okanotch::study::ProbeDeck "S21 response" $corner $netlist {} \
        {"Vport1 RFIN 0 dc 0 ac 1 portnum 1 z0 50" "Vport2 RFOUT 0 dc 0 ac 0 portnum 2 z0 50"} $control]
    okanotch::ngspice::run $folder $deck
    set response [okanotch::notch::response [file join $folder s21.txt]]
    if {[llength $response] != $points} {
        error "the S21 response at $corner holds [llength $response] points, expected $points"
    }
    if {$from eq ""} {
        return [list $response {}]
    }
    list $response [okanotch::notch::minimum $response -from $from -to $to]
}

# impedance of the trap's node with the trap left out, over the grid
proc okanotch::choice::Node {netlist node corner} {
    variable grid
    dict with grid {}
    set folder [okanotch::ngspice::folder study node-$corner]
    set control [list "ac lin $points $start $stop" "let zr = real(v(probe_$node))" "let zi = imag(v(probe_$node))" \
        "set wr_singlescale" "set wr_vecnames=false" "wrdata node.txt zr zi"]
    set deck [okanotch::study::ProbeDeck "node impedance" $corner $netlist [list $node] \
        [list "Rin RFIN 0 50" "Rout RFOUT 0 50" "Iprobe 0 probe_$node dc 0 ac 1"] $control]
    okanotch::ngspice::run $folder $deck
    set lines [split [string trim [okanotch::read [file join $folder node.txt]]] \n]
    if {[llength $lines] != $points} {
        error "the node impedance at $corner holds [llength $lines] points, expected $points"
    }
    lmap line $lines {
        if {[llength $line] != 3} {
            error "a line of the node impedance holds [llength $line] values, expected 3"
        }
        lrange $line 1 2
    }
}

# loss and inductance of the trap branch alone at its resonance, driven from its node's bias
proc okanotch::choice::Branch {sizes corner node gate} {
    set spiral [dict get $sizes spiral L2]
    set folder [okanotch::ngspice::folder study branch-$corner]
    set lines [list "trap branch" [okanotch::predict::Header "" $corner {}] \
        "Vdrive node 0 dc $node ac 1" "Vgate gate 0 dc $gate" \
        [string map {VSS 0} [okanotch::study::Inductor L2 node trap $spiral]] \
        [okanotch::study::Mim C2 trap 0 [dict get $sizes mim C2]] \
        [string map {VSS 0} [okanotch::study::Mos M2 trap gate 0 [dict get $sizes device M2]]] \
        ".control" "ac lin 2501 4e9 9e9" "let z = 1/(-i(Vdrive))" "let zr = real(z)" "let zi = imag(z)" \
        "set wr_singlescale" "set wr_vecnames=false" "wrdata branch.txt zr zi" ".endc" ".end"]
    okanotch::ngspice::run $folder [join $lines \n]
    set previous ""
    foreach line [split [string trim [okanotch::read [file join $folder branch.txt]]] \n] {
        lassign $line frequency r x
        if {$previous ne "" && [lindex $previous 2] < 0 && $x >= 0} {
            lassign $previous f0 r0 x0
            set share [expr {-$x0/($x - $x0)}]
            set resonance [expr {$f0 + $share*($frequency - $f0)}]
            set loss [expr {$r0 + $share*($r - $r0)}]
            set slope [expr {($x - $x0)/(2*acos(-1)*($frequency - $f0))}]
            return [dict create resonance $resonance loss $loss inductance [expr {$slope/2.0}]]
        }
        set previous [list $frequency $r $x]
    }
    error "the trap branch at $corner does not resonate between 4 and 9 GHz"
}

# the sizes file of a candidate, every instance's size as a .param
proc okanotch::choice::text {name number sizes {traps ""}} {
    variable attempts

    # only the parts that the arrangement's netlist instances
    set netlist [okanotch::study::netlist $name $sizes $traps]
    if {$traps eq ""} {
        set traps [dict get [okanotch::study::candidate $name] traps]
    }
    if {"gate" ni $traps && "cancelled" ni $traps} {
        dict unset sizes spiral L2g
    }
    if {"output" ni $traps && "follower" ni $traps} {
        dict unset sizes spiral L2
    }
    set instances {
        device {reference Mref sink Msink}
        resistor {Rgate_top Rgate_top Rgate_bottom Rgate_bottom}
        mim {C2 C2 C2_output C2_output Cs Cs}
    }
    dict for {kind pairs} $instances {
        foreach {key instance} $pairs {
            if {[dict exists $sizes $kind $key] && ![regexp -line "^X$instance " $netlist]} {
                dict unset sizes $kind $key
            }
        }
    }

    set lines [list "* uwb_lna sizes generated by okanotch size uwb_lna (sizer/choice.tcl), do not edit" \
        "* arrangement $name: [dict get [okanotch::study::candidate $name] about]" \
        "* attempt $number: [dict get $attempts $number about]"]
    if {"follower" in $traps} {
        lappend lines "* the 5.6 GHz trap in its loss-cancelled form, sized by sizer/trap.tcl"
    }
    if {[dict exists $sizes stages] && [dict get $sizes stages] eq "stacked"} {
        lappend lines "* the buffer stacked on the pair, the stages fed from the constant-gm reference, sized by sizer/gain.tcl"
    }
    foreach kind {spiral device resistor mim} {
        foreach key [lsort [dict keys [dict get $sizes $kind]]] {
            set value [dict get $sizes $kind $key]
            set words {}
            foreach field [lsort [dict keys $value]] {
                set number [dict get $value $field]
                lappend words [string tolower ${key}_$field]=[expr {$field in {ng nr_r count} ? int($number) : [format %gu $number]}]
            }
            lappend lines ".param [join $words]"
        }
    }
    join $lines \n
}

# arrangement, attempt and sizes of a sizes text, as choice::text wrote them
proc okanotch::choice::parse {text} {
    variable keys
    variable fields
    if {![regexp -line {^\* arrangement (\S+):} $text -> name] || ![regexp -line {^\* attempt (\d+):} $text -> number]} {
        error "the sizes text names no arrangement or attempt"
    }
    okanotch::study::candidate $name
    set sizes [dict create]
    if {[regexp -line {^\* the buffer stacked on the pair} $text]} {
        dict set sizes stages stacked
    }
    dict for {parameter value} [okanotch::lna::parameters $text "the sizes text"] {
        set found {}
        dict for {kind names} $keys {
            foreach key $names {
                set stem [string tolower $key]_
                set field [string range $parameter [string length $stem] end]
                if {[string equal -length [string length $stem] $stem $parameter] && $field in [dict get $fields $kind]} {
                    lappend found $kind $key $field
                }
            }
        }
        if {[llength $found] != 3} {
            error "the parameter $parameter names no single size"
        }
        lassign $found kind key field
        if {$field in {ng nr_r count}} {
            if {![string is integer -strict $value]} {
                error "$parameter is '$value', not a count"
            }
        } elseif {![regexp {^(.+)u$} $value -> value] || ![okanotch::finite $value]} {
            error "$parameter is '$value', not a length in um"
        }
        dict set sizes $kind $key $field $value
    }
    dict create name $name attempt $number sizes $sizes
}

# every attempt of every arrangement, scored
proc okanotch::choice::study {} {
    variable attempts
    set rows [rows]
    set scored {}
    set results [dict create]
    foreach number [dict keys $attempts] {
        attempt $number
        foreach name [dict keys $okanotch::study::candidates] {
            set result [okanotch::study::run $name]
            dict for {corner figures} [dict get $result corners] {
                set check [dict get $figures crosscheck]
                if {[dict get $check verdict] ne "pass"} {
                    error "$name in attempt $number at $corner: the NF cross-check differs by [format %.3f [dict get $check worst difference]] dB"
                }
            }
            dict set results $number $name $result
            lappend scored [dict merge [score [dict get $result corners] $rows] [dict create name $name attempt $number]]
        }
    }
    dict create scored $scored results $results best [best $scored]
}

# window, notch centres, MIM share and its bounds, and C2 doubled, of a chosen candidate
proc okanotch::choice::notch {name number result limit} {
    attempt $number
    set sized [dict get $result sized]
    set sizes [dict get $sized sizes]
    set traps [dict get [okanotch::study::candidate $name] traps]
    if {$traps ne {gate2g4 output}} {
        error "the window is derived for one 5.6 GHz trap at the buffer's drain, and $name has [join $traps {, }]"
    }
    set netlist [okanotch::read [dict get $result netlist]]

    # centres at every corner, and the 2.4 GHz notch beside them
    set offsets [dict create]
    set minima [dict create]
    foreach corner {tt ss ff} {
        lassign [Response $netlist $corner 4.5e9 6.8e9] response high
        dict set offsets $corner [expr {[dict get $high frequency]/5.6e9 - 1}]
        dict set minima $corner high [dict get $high frequency]
        dict set minima $corner low [dict get [lindex [Response $netlist $corner 1.6e9 3.1e9 {1.5e9 3.5e9 2001}] 1] frequency]
    }

    # the one-resonator model at ss, on the block without the trap
    set bias [okanotch::study::Operating $netlist ss {D5 gate2_bias trap}]
    set branch [Branch $sizes ss [dict get $bias D5] [dict get $bias gate2_bias]]
    set bare [okanotch::study::netlist $name $sizes {gate2g4}]
    set gains [lmap point [lindex [Response $bare ss "" ""] 0] {lindex $point 1}]
    set nodes [Node $bare D5 ss]
    variable grid
    dict with grid {}
    set frequencies [lmap i [lsearch -all [lrepeat $points x] x] {expr {$start + $i*($stop - $start)/($points - 1)}}]
    set model [dict create frequencies $frequencies nodes $nodes gains $gains \
        loss [dict get $branch loss] inductance [dict get $branch inductance]]
    set found [window $model $limit]

    # MIM share at every corner and its bounds
    set shares [dict create]
    set devices [dict create]
    set spreads [dict create]
    set mims [dict create]
    foreach corner {tt ss ff} {
        set point [okanotch::study::Operating $netlist $corner {gate2_bias trap}]
        set table [okanotch::predict::table $corner]
        set m2 [dict get $sizes device M2]
        set device [okanotch::study::Sum [okanotch::tables::device $table 0.13 [dict get $m2 w] [dict get $m2 ng] \
            [dict get $point gate2_bias] [dict get $point trap]] {Cgd Cdb}]
        set mim [lindex [okanotch::predict::mim [list [dict get $sizes mim C2]] $corner] 0]
        dict set mims $corner $mim
        dict set devices $corner $device
        dict set shares $corner [expr {$mim/($mim + $device)}]
    }
    foreach corner {ss ff} {
        dict set spreads $corner [expr {[dict get $mims $corner]/[dict get $mims tt] - 1}]
    }
    set lower [lower $offsets [dict get $found low]]
    set upper [upper $offsets [dict get $shares tt] $spreads [dict get $found low] [dict get $found high]]

    # C2 doubled, the planted fault, on the design as sized
    set doubled $sizes
    set side [expr {[dict get $sizes mim C2 w]*sqrt(2)}]
    dict set doubled mim C2 [dict create w [format %.3f $side] l [format %.3f $side]]
    set folder [file join $okanotch::root build study ${name}_attempt${number}_doubled]
    file mkdir $folder
    set cell [file join $folder uwb_lna.spice]
    okanotch::write $cell [okanotch::study::netlist $name $doubled]\n
    set faulted [dict create]
    foreach corner {tt ss ff} {
        set figures [okanotch::lna::run [file join $okanotch::root benches uwb_lna_sp.spice] $cell $corner \
            [file join $folder sp_$corner]]
        dict set faulted $corner [dict get $figures rejection_5g6_db]
    }

    # centred rejection against the trap's Q
    variable qualities
    set table {}
    foreach quality $qualities {
        set loss [expr {2*acos(-1)*5.6e9*[dict get $branch inductance]/$quality}]
        lappend table $quality [rejection [dict replace $model loss $loss] 0.0]
    }

    dict create offsets $offsets minima $minima branch $branch window $found shares $shares devices $devices spreads $spreads \
        lower $lower upper $upper doubled $faulted qualities $table bias $bias
}

# predicted notches of the chosen candidate at every corner, equations 3 and 4
proc okanotch::choice::predicted {name number result} {
    attempt $number
    set sizes [dict get $result sized sizes]
    set netlist [okanotch::read [dict get $result netlist]]
    set rows [dict create]
    foreach corner {tt ss ff} {
        set point [okanotch::study::Operating $netlist $corner {G X Y gate2_bias trap}]
        dict with point {}
        set table [okanotch::predict::table $corner]
        set m1 [dict get $sizes device M1]
        set m2 [dict get $sizes device M2]
        set c1 [lindex [okanotch::predict::mim [list [dict get $sizes mim C1]] $corner] 0]
        set c2 [lindex [okanotch::predict::mim [list [dict get $sizes mim C2]] $corner] 0]
        set cm1 [okanotch::study::Sum [okanotch::tables::device $table 0.13 [dict get $m1 w] [dict get $m1 ng] \
            [expr {$G - $X}] [expr {$Y - $X}]] {Cgs Cgd}]
        set cm2 [okanotch::study::Sum [okanotch::tables::device $table 0.13 [dict get $m2 w] [dict get $m2 ng] \
            $gate2_bias $trap] {Cgd Cdb}]
        set l1 [okanotch::predict::Spiral [dict get $sizes spiral L1] $corner]
        set l2 [okanotch::predict::Spiral [dict get $sizes spiral L2] $corner]
        dict set rows $corner [dict create low [okanotch::predict::notch $l1 [expr {$c1 + $cm1}] 2.4e9] \
            high [okanotch::predict::notch $l2 [expr {$c2 + $cm2}] 5.6e9]]
    }
    return $rows
}

# sizes of the chosen candidate to the committed file, or held against it
proc okanotch::choice::write {text check} {
    variable sizes
    if {!$check} {
        file mkdir [file dirname $sizes]
        okanotch::write $sizes $text\n
        return "wrote [file join design [file tail $sizes]]"
    }
    if {![file readable $sizes]} {
        error "no committed sizes file $sizes"
    }
    set committed [split [string trimright [okanotch::read $sizes] \n] \n]
    set built [split $text \n]
    set differences {}
    foreach a $committed b $built {
        if {$a ne $b} {
            lappend differences "committed: $a" "built:     $b"
        }
    }
    if {[llength $differences]} {
        error "design/[file tail $sizes] differs from the sizes built now:\n[join [lrange $differences 0 9] \n]"
    }
    return "design/[file tail $sizes] is the sizes built now"
}

# the ratio of M1's noise through M3 to that through M4 at Z at the band edges, -1 when it cancels
proc okanotch::choice::null {result} {
    variable grid
    dict with grid {}
    set netlist [okanotch::read [dict get $result netlist]]
    set folder [okanotch::ngspice::folder study null]
    set edges {3.1 0 4.75 165 6.1 300 10.6 750}
    set control [list "op" "let gm3 = @n.xdut.xm3.nsg13_lv_nmos\[gm\]" "let gm4 = @n.xdut.xm4.nsg13_lv_nmos\[gm\]" \
        "let gm3v = gm3" "let gm4v = gm4" "ac lin $points $start $stop" \
        "let ratio = op1.gm3v*v(probe_gate3)/(op1.gm4v*v(probe_gate4))" "let magnitude = mag(ratio)" \
        "let phase = 180/pi*ph(ratio)"]
    foreach {edge index} $edges {
        set tag [string map {. g} $edge]
        lappend control "let magnitude_$tag = magnitude\[$index\]" "let phase_$tag = phase\[$index\]" \
            "echo magnitude_$tag = \$&magnitude_$tag" "echo phase_$tag = \$&phase_$tag"
    }
    set deck [okanotch::study::ProbeDeck "noise null" tt $netlist {X Y gate3 gate4} \
        [list "Rin RFIN 0 50" "Rout RFOUT 0 50" "Inoise probe_X probe_Y dc 0 ac 1"] $control]
    set names {}
    foreach {edge index} $edges {
        set tag [string map {. g} $edge]
        lappend names magnitude_$tag phase_$tag
    }
    set figures [okanotch::ngspice::figures [okanotch::ngspice::run $folder $deck] $names]
    set rows {}
    foreach {edge index} $edges {
        set tag [string map {. g} $edge]
        lappend rows $edge [dict get $figures magnitude_$tag] [dict get $figures phase_$tag]
    }
    return $rows
}

# M2's finger count for a MIM share at tt, from the share and M2's capacitance of the design
proc okanotch::choice::fingers {share device fingers target} {
    foreach {name value} [list share $share device $device fingers $fingers target $target] {
        if {![okanotch::finite $value] || $value <= 0} {
            error "the $name is '$value', which is not a positive number"
        }
    }
    if {$share >= 1 || $target >= 1} {
        error "a MIM share must lie under 1, got $share and $target"
    }

    # Ceq2 stays, so M2 takes the rest of it
    set total [expr {$device/(1 - $share)}]
    expr {max(1, round($fingers*$total*(1 - $target)/$device))}
}

# the tt notch offset that leaves equal margins to both window edges for the spread of the
# other corners, and of the crossings where they are given
proc okanotch::choice::centre {offsets low high} {
    Offsets $offsets
    foreach corner {tt ss ff} {
        if {![dict exists $offsets $corner]} {
            error "the centring needs the notch offset at $corner"
        }
    }
    set tt [dict get $offsets tt]
    set others [dict values [dict remove $offsets tt]]
    set below [expr {min(0.0, [tcl::mathfunc::min {*}$others] - $tt)}]
    set above [expr {max(0.0, [tcl::mathfunc::max {*}$others] - $tt)}]
    expr {($low + $high - $below - $above)/2.0}
}

# the chosen arrangement with M2 brought inside the MIM-share bounds and the notch centred in
# the window, at most three rounds
proc okanotch::choice::refine {name number result limit} {
    set notch [notch $name $number $result $limit]
    set rounds {}
    for {set round 0} {$round <= 3} {incr round} {
        set share [dict get $notch shares tt]
        lassign [dict get $notch lower] lower
        lassign [dict get $notch upper] upper
        set low [dict get $notch window low]
        set high [dict get $notch window high]
        set inside [expr {$share >= $lower && $share <= $upper}]
        dict for {corner offset} [dict get $notch offsets] {
            if {$offset < $low || $offset > $high} {
                set inside 0
            }
        }
        lappend rounds [list $okanotch::study::m2Fingers $okanotch::study::notchTarget $share $lower $upper $inside]
        if {$inside || $round == 3} {
            break
        }
        if {$share < $lower || $share > $upper} {
            set middle [expr {$upper > $lower ? ($lower + $upper)/2.0 : $lower}]
            set okanotch::study::m2Fingers [fingers $share [dict get $notch devices tt] $okanotch::study::m2Fingers $middle]
        }
        set offset [centre [dict get $notch offsets] $low $high]
        set measured [dict get $notch offsets tt]
        set okanotch::study::notchTarget [expr {$okanotch::study::notchTarget*(1 + $offset)/(1 + $measured)}]
        attempt $number
        append okanotch::study::variant _round[expr {$round + 1}]
        set result [okanotch::study::run $name]
        set notch [notch $name $number $result $limit]
    }
    dict create result $result notch $notch rounds $rounds
}
