namespace eval okanotch::study {

    # the arrangements of the front-end study, in the plan's order
    variable candidates {
        paper {traps {gate} about "both traps behind C1 and Cgs1 from the gate node of M1"}
        after_gain {traps {gate2g4 output} about "the 2.4 GHz trap at the input, the 5.6 GHz trap at the buffer's drain"}
        two_traps {traps {gate output} about "5.6 GHz rejection shared by a trap at M1's gate and one at the buffer's drain, one C2"}
        cancelled {traps {cancelled} about "one 5.6 GHz trap at M1's gate whose loss a source follower partly cancels"}
    }

    # spiral targets
    variable spirals {
        L1 {-l 6n -f 2.4g -srf 10.6g}
        L2 {-l 2.8n -f 5.6g -srf 14g}
        L5 {-l 2.6n -f 6.1g -srf 14g}
        L7 {-l 0.8n -f 6.1g -srf 14g}
        L8 {-l 0.85n -f 6.1g -srf 14g}
    }

    # targets of the gate-node trap's spiral, the least that closes both zeros is taken
    variable gateTargets {4n 5n 6n 7n 8n 10n 12n}

    # first-cut currents in mA, the reference's density carried by every mirrored device
    variable currents {pair 5.2 M5 2.4 reference 0.2}

    # first-cut passives: ohms, farads
    variable passives {
        RL 110 RD 100 Rx 10e3 Ry 10e3 Rbias 20e3 source 50
        Rgate_top 12e3 Rgate_bottom 4e3
        block 2e-12 decouple 10e-12 Cs 1e-12
    }

    # the loss-cancelling source follower's first-cut sink, in 2 um fingers, and the share of
    # Ceq2 that its own capacitance may hold
    variable sinkFingers 2
    variable followerShare 0.7

    # M2's 10 um fingers and the notch of the trap at the buffer's drain at tt, which the choice
    # may change to bring the MIM share inside its bounds and the corners inside the window
    variable m2Fingers 40
    variable notchTarget 5.6e9

    variable cache [dict create]

    # a study with another L1 writes its candidates beside the others, under this suffix
    variable variant ""
}

proc okanotch::study::candidate {name} {
    variable candidates
    if {![dict exists $candidates $name]} {
        error "unknown candidate '$name': the candidates are [join [dict keys $candidates] {, }]"
    }
    dict get $candidates $name
}

# spiral geometry of a target, once per process
proc okanotch::study::target {arguments} {
    variable cache
    if {![dict exists $cache target $arguments]} {
        dict set cache target $arguments [dict get [okanotch::target::size {*}$arguments] geometry]
    }
    dict get $cache target $arguments
}

proc okanotch::study::spiral {name} {
    variable spirals
    target [dict get $spirals $name]
}

# rppd of a resistance at tt, w in um, from two lengths of the kit's model
proc okanotch::study::rppd {resistance width} {
    variable cache
    if {![dict exists $cache rppd $width]} {
        set lines [list "rppd fit" [okanotch::predict::Header "" tt {}]]
        foreach index {1 2} length {10 20} {
            lappend lines "V$index a$index 0 1" "XR$index a$index 0 0 rppd w=${width}u l=${length}u"
        }
        lappend lines ".control" "op" "let r1 = -1/i(V1)" "let r2 = -1/i(V2)" "echo r1 = \$&r1" "echo r2 = \$&r2" ".endc" ".end"
        set figures [okanotch::ngspice::figures [okanotch::ngspice::run [okanotch::ngspice::folder study rppd] [join $lines \n]] {r1 r2}]
        set slope [expr {([dict get $figures r2] - [dict get $figures r1])/10.0}]
        dict set cache rppd $width [list $slope [expr {[dict get $figures r1] - 10*$slope}]]
    }
    lassign [dict get $cache rppd $width] slope offset
    set length [expr {($resistance - $offset)/$slope}]
    if {$length < 0.5} {
        error "an rppd of $resistance ohm is too short at w = $width um ([format %.3f $length] um)"
    }
    dict create w $width l [format %.2f [expr {round($length/0.01)*0.01}]]
}

# M3, M4 and Rf of the balanced cancellation. With rd small, X and Y carry the same signal,
# so Zin = Rf/(1 + (gm3 + gm4) RL') sets Rf for 50 ohm, and M1's noise, which reaches X and Y
# with opposite signs, cancels at Z when gm4 Rx = gm3 Ry (equations 5 to 9 with H = 1).
proc okanotch::study::Pair {table gate} {
    variable currents
    variable passives
    set fingers [expr {round(10*[dict get $currents pair]/[dict get $currents reference]/10.0)}]
    set perFinger [okanotch::tables::lookup $table gm 0.13 10 1 $gate 0.6]
    set source [dict get $passives source]
    set load [dict get $passives RL]
    set best {}
    for {set m3 1} {$m3 < $fingers} {incr m3} {
        set m4 [expr {$fingers - $m3}]
        set gm3 [expr {$m3*$perFinger}]
        set gm4 [expr {$m4*$perFinger}]
        set rf [expr {3.0*$source}]
        for {set round 0} {$round < 50} {incr round} {
            set loaded [expr {$load*$rf/($load + $rf)}]
            set rf [expr {$source*(1 + ($gm3 + $gm4)*$loaded)}]
        }
        set ry [expr {($rf + $loaded)/(1 + $gm3*$loaded)}]
        set balance [expr {abs($gm4*$source - $gm3*$ry)/($gm3*$ry)}]
        if {$best eq "" || $balance < [dict get $best balance]} {
            set best [dict create balance $balance gm3 $gm3 gm4 $gm4 Rf $rf Ry $ry \
                M3 [dict create l 0.13 w [expr {10*$m3}] ng $m3] M4 [dict create l 0.13 w [expr {10*$m4}] ng $m4]]
        }
    }
    return $best
}

# width of a mirrored device, 10 um fingers
proc okanotch::study::mirrored {current} {
    variable currents
    set fingers [expr {max(1, round(10*$current/[dict get $currents reference]/10.0))}]
    dict create l 0.13 w [expr {10*$fingers}] ng $fingers
}

# instance lines
proc okanotch::study::Inductor {name a b geometry} {
    format "X%s %s %s VSS inductor2 w=%gu s=%gu d=%gu nr_r=%d" $name $a $b \
        [dict get $geometry w] [dict get $geometry s] [dict get $geometry d] [dict get $geometry nr_r]
}

proc okanotch::study::Mos {name d g s device} {
    format "X%s %s %s %s VSS sg13_lv_nmos w=%gu l=%gu ng=%d" $name $d $g $s \
        [dict get $device w] [dict get $device l] [dict get $device ng]
}

proc okanotch::study::Mim {name a b geometry} {
    format "X%s %s %s cap_cmim w=%gu l=%gu" $name $a $b [dict get $geometry w] [dict get $geometry l]
}

# a MIM of several devices of the kit's largest area or less, with a count key
proc okanotch::study::Mims {name a b geometry} {
    set count [expr {[dict exists $geometry count] ? [dict get $geometry count] : 1}]
    if {$count == 1} {
        return [list [Mim $name $a $b $geometry]]
    }
    set lines {}
    for {set index 1} {$index <= $count} {incr index} {
        lappend lines [Mim ${name}_$index $a $b $geometry]
    }
    return $lines
}

proc okanotch::study::Resistor {name a b geometry} {
    format "X%s %s %s VSS rppd w=%gu l=%gu" $name $a $b [dict get $geometry w] [dict get $geometry l]
}

# first-cut sizes of every part that the arrangements share
proc okanotch::study::first_cut {} {
    variable currents
    variable passives
    set sizes [dict create]
    foreach name {L1 L2 L5 L7 L8} {
        dict set sizes spiral $name [spiral $name]
    }
    dict set sizes device M1 [dict get $okanotch::predict::devices M1]
    variable m2Fingers
    dict set sizes device M2 [dict create l 0.13 w [expr {10*$m2Fingers}] ng $m2Fingers]
    dict set sizes device M5 [mirrored [dict get $currents M5]]
    dict set sizes device reference {l 0.13 w 10 ng 1}
    dict set sizes device sink [dict create l 0.13 w [expr {2*$okanotch::study::sinkFingers}] ng $okanotch::study::sinkFingers]

    # the reference's drop, from its VGS at the mirrored density
    set table [okanotch::predict::table tt]
    set density [expr {[dict get $currents reference]*1e-3}]
    set gate 0.3
    for {set step 0} {$step < 40} {incr step} {
        set current [okanotch::tables::lookup $table ID 0.13 10 1 $gate $gate]
        if {$current >= $density} break
        set gate [expr {$gate + 0.01}]
    }
    dict set sizes reference_vgs $gate

    # the noise-cancelling pair and Rf
    set pair [Pair $table $gate]
    dict set sizes device M3 [dict get $pair M3]
    dict set sizes device M4 [dict get $pair M4]
    dict set sizes pair $pair

    # L3 against the capacitance of the input nodes, as a low-pass section into 50 ohm
    set values [okanotch::tables::device $table 0.13 [dict get $pair M4 w] [dict get $pair M4 ng] $gate 0.6]
    set input [expr {[dict get $values Cgs] + [dict get $values Cgd]}]
    set values [okanotch::tables::device $table 0.13 [dict get $pair M3 w] [dict get $pair M3 ng] $gate 0.6]
    set input [expr {$input + [dict get $values Cgs] + [dict get $values Cgd]}]
    set inductance [expr {pow([dict get $passives source], 2)*$input}]
    dict set sizes input_capacitance $input
    dict set sizes spiral L3 [target [list -l [format %.3gn [expr {$inductance*1e9}]] -f 6.1g -srf 14g]]

    set resistors [dict create \
        Rref [list [expr {(1.2 - $gate)/$density}] 1] \
        Rf [list [dict get $pair Rf] 2] RL [list [dict get $passives RL] 4] RD [list [dict get $passives RD] 4] \
        Rx [list [dict get $passives Rx] 1] Ry [list [dict get $passives Ry] 1] Rbias [list [dict get $passives Rbias] 1] \
        Rgate_top [list [dict get $passives Rgate_top] 1] Rgate_bottom [list [dict get $passives Rgate_bottom] 1]]
    dict for {name spec} $resistors {
        dict set sizes resistor $name [rppd {*}$spec]
    }
    foreach name {block decouple Cs} {
        dict set sizes mim $name [okanotch::predict::square [dict get $passives $name]]
    }
    return $sizes
}

# uwb_lna of one arrangement
proc okanotch::study::netlist {name sizes {traps ""}} {
    set spec [candidate $name]
    if {$traps eq ""} {
        set traps [dict get $spec traps]
    }
    dict with sizes {}
    set lines [list "* $name: [dict get $spec about], written by okanotch study (sizer/study.tcl)"]
    set stacked [expr {[dict exists $sizes stages] && [dict get $sizes stages] eq "stacked"}]
    if {"follower" in $traps} {
        lappend lines "* the 5.6 GHz trap in its loss-cancelled form, a source follower whose sink the constant-gm reference mirrors"
    }
    if {"follower" in $traps || $stacked} {
        lappend lines [okanotch::trap::Reference $sizes]
    }
    lappend lines ".subckt uwb_lna RFIN RFOUT VDD VSS"

    # bias reference, and M2's gate divider, which the follower trap does without
    if {$stacked} {
        lappend lines \
            "Xreference VDD VSS trap_bias mirror constant_gm" \
            [okanotch::trap::Pmos Mstage_copy bias mirror VDD [dict get $device stage_copy]] \
            [Mos Mref bias bias VSS [dict get $device reference]] \
            {*}[Mims Cbias bias VSS [dict get $mim decouple]]
    } else {
        lappend lines \
            [Resistor Rref VDD bias [dict get $resistor Rref]] \
            [Mos Mref bias bias VSS [dict get $device reference]] \
            [Mim Cbias bias VSS [dict get $mim decouple]]
    }
    if {"follower" ni $traps && !$stacked} {
        lappend lines \
            [Resistor Rgate_top VDD gate2_bias [dict get $resistor Rgate_top]] \
            [Resistor Rgate_bottom gate2_bias VSS [dict get $resistor Rgate_bottom]] \
            [Mim Cgate2 gate2_bias VSS [dict get $mim decouple]]
    }

    # input network and M1, X and Y held at VSS
    lappend lines \
        [Mim C3 RFIN input [dict get $mim block]] \
        [Inductor L3 input X [dict get $spiral L3]] \
        [Resistor Rx X VSS [dict get $resistor Rx]] \
        [Resistor Ry Y VSS [dict get $resistor Ry]] \
        [Mos M1 Y G X [dict get $device M1]] \
        [Mim C1 X G [dict get $mim C1]] \
        [Inductor L1 G VDD [dict get $spiral L1]]

    # noise-cancelling stage, both gates AC-coupled and mirrored
    lappend lines \
        [Mim Cx X gate4 [dict get $mim block]] \
        [Mim Cy Y gate3 [dict get $mim block]] \
        [Resistor Rbias4 bias gate4 [dict get $resistor Rbias]] \
        [Resistor Rbias3 bias gate3 [dict get $resistor Rbias]] \
        [Mos M4 Z gate4 VSS [dict get $device M4]] \
        [Mos M3 Z gate3 VSS [dict get $device M3]] \
        [Mim Cf Z feedback [dict get $mim block]] \
        [Resistor Rf feedback Y [dict get $resistor Rf]]

    if {$stacked} {

        # The buffer sits on the pair, so both carry the pair's mirrored current. Its source S5
        # is the pair's supply, held at AC ground by MIMs, and its gate is at VDD.
        lappend lines \
            [Inductor L5 S5 Z [dict get $spiral L5]] \
            [Resistor Rz S5 Z [dict get $resistor Rz]] \
            {*}[Mims Cstack S5 VSS [dict get $mim stack]] \
            [Mim Cz Z gate5 [dict get $mim block]] \
            [Resistor Rbias5 VDD gate5 [dict get $resistor Rbias]] \
            [Mos M5 D5 gate5 S5 [dict get $device M5]] \
            [Inductor Ld VDD D5 [dict get $spiral Ld]] \
            [Mim Cd D5 VSS [dict get $mim Cd]] \
            [Inductor L8 D5 output [dict get $spiral L8]] \
            [Mim Cout output RFOUT [dict get $mim Cout]]
    } else {
        lappend lines \
            [Resistor RL VDD peaking [dict get $resistor RL]] \
            [Inductor L5 peaking Z [dict get $spiral L5]] \
            [Mim Cz Z buffer_in [dict get $mim block]] \
            [Inductor L7 buffer_in gate5 [dict get $spiral L7]] \
            [Resistor Rbias5 bias gate5 [dict get $resistor Rbias]] \
            [Mos M5 D5 gate5 VSS [dict get $device M5]] \
            [Resistor RD VDD D5 [dict get $resistor RD]] \
            [Inductor L8 D5 output [dict get $spiral L8]] \
            [Mim Cout output RFOUT [dict get $mim block]]
    }

    # 5.6 GHz traps
    foreach trap $traps {
        switch -- $trap {
            gate {
                lappend lines \
                    [Inductor L2 G trap [dict get $spiral L2g]] \
                    [Mim C2 trap VSS [dict get $mim C2]] \
                    [Mos M2 trap gate2_bias VSS [dict get $device M2]]
            }
            output {
                set suffix [expr {"gate" in $traps ? "_output" : ""}]
                lappend lines \
                    [Inductor L2$suffix D5 trap$suffix [dict get $spiral L2]] \
                    [Mim C2$suffix trap$suffix VSS [dict get $mim C2$suffix]] \
                    [Mos M2$suffix trap$suffix gate2_bias VSS [dict get $device M2]]
            }
            cancelled {
                lappend lines \
                    [Inductor L2 G trap [dict get $spiral L2g]] \
                    [Mim C2 trap VSS [dict get $mim C2]] \
                    [Mos M2 VDD trap source2 [dict get $device M2]] \
                    [Mim Cs source2 VSS [dict get $mim Cs]] \
                    [Mos Msink source2 bias VSS [dict get $device sink]]
            }
            follower {
                lappend lines \
                    [Inductor L2 D5 trap [dict get $spiral L2]] \
                    [Mim C2 trap VSS [dict get $mim C2]] \
                    [Mos M2 VDD trap source2 [dict get $device M2]] \
                    [Mim Cs source2 VSS [dict get $mim Cs]] \
                    [Mos Msink source2 trap_bias VSS [dict get $device sink]]
                if {!$stacked} {
                    lappend lines "Xreference VDD VSS trap_bias mirror constant_gm"
                }
            }
            gate2g4 {}
            default {
                error "unknown trap placement '$trap'"
            }
        }
    }
    lappend lines ".ends uwb_lna"
    join $lines \n
}

# corner lines of a deck at a corner or at a crossing
proc okanotch::study::Header {title corner} {
    if {[dict exists $okanotch::cancel::crossings $corner]} {
        return [okanotch::cancel::Header $title $corner {}]
    }
    okanotch::predict::Header $title $corner {}
}

# a deck of one candidate at a corner, ports as 50 ohm loads
proc okanotch::study::Deck {title corner netlist control} {
    join [list [Header $title $corner] $netlist \
        "Xdut RFIN RFOUT VDD 0 uwb_lna" "Vsupply VDD 0 {vdd}" "Rin RFIN 0 50" "Rout RFOUT 0 50" \
        ".control" {*}$control ".endc" ".end"] \n
}

# a deck that reaches inner nodes of the candidate through extra ports named probe_NODE
proc okanotch::study::ProbeDeck {title corner netlist nodes top control} {
    set ports [join [concat {RFIN RFOUT VDD VSS} $nodes]]
    set count [regsub -line {^\.subckt uwb_lna RFIN RFOUT VDD VSS$} $netlist ".subckt uwb_lna $ports" netlist]
    if {$count != 1} {
        error "the candidate's netlist has no subcircuit line of uwb_lna to open"
    }
    set probes [join [lmap node $nodes {string cat probe_ $node}]]
    join [list [Header $title $corner] $netlist \
        "Xdut RFIN RFOUT VDD 0 $probes uwb_lna" "Vsupply VDD 0 {vdd}" {*}$top \
        ".control" {*}$control ".endc" ".end"] \n
}

# node voltages of the operating point
proc okanotch::study::Operating {netlist corner nodes} {
    set control [list "op"]
    foreach node $nodes {
        lappend control "let $node = v(xdut.$node)" "echo $node = \$&$node"
    }
    lappend control "let idd = -i(Vsupply)" "echo idd = \$&idd"
    set log [okanotch::ngspice::run [okanotch::ngspice::folder study op-$corner] [Deck "operating point" $corner $netlist $control]]
    okanotch::ngspice::figures $log [concat $nodes idd]
}

proc okanotch::study::Sum {values columns} {
    set sum 0.0
    foreach column $columns {
        set sum [expr {$sum + [dict get $values $column]}]
    }
    return $sum
}

# reactance of the gate node to AC ground: L1 beside the 5.6 GHz branch
proc okanotch::study::Gate {omega l1 l2 ceq2} {
    set coil [expr {$omega*$l1}]
    if {$ceq2 eq ""} {
        return $coil
    }
    set branch [expr {$omega*$l2 - 1.0/($omega*$ceq2)}]
    expr {$coil*$branch/($coil + $branch)}
}

# residual of the 5.6 GHz condition for a Ceq2, with Ceq1 from the 2.4 GHz condition
proc okanotch::study::Residual {ceq2 l1low l1high l2low l2high} {
    set low [expr {2*acos(-1)*2.4e9}]
    set high [expr {2*acos(-1)*5.6e9}]
    set gate [Gate $low $l1low $l2low $ceq2]
    if {$gate <= 0} {
        return ""
    }
    set ceq1 [expr {1.0/($low*$gate)}]
    list [expr {[Gate $high $l1high $l2high $ceq2] - 1.0/($high*$ceq1)}] $ceq1
}

# Ceq1 and Ceq2 of traps that share M1's gate node, lossless. The 5.6 GHz condition has
# poles where L1 resonates with the branch, so the roots are bracketed on a grid first and
# a bracket across a pole is refused, and the root nearest the branch's own resonance is kept.
proc okanotch::study::Coupled {l1low l1high l2low l2high} {
    set high [expr {2*acos(-1)*5.6e9}]
    set alone [expr {1.0/($high*$high*$l2high)}]
    set previous {}
    set brackets {}
    for {set step 0} {$step <= 400} {incr step} {
        set ceq2 [expr {20e-15*pow(500.0, $step/400.0)}]
        set value [Residual $ceq2 $l1low $l1high $l2low $l2high]
        if {$value ne "" && $previous ne ""} {
            lassign $previous before residual
            set now [lindex $value 0]
            if {$residual*$now <= 0 && abs($residual) < 1e3 && abs($now) < 1e3} {
                lappend brackets [list $before $ceq2]
            }
        }
        set previous [expr {$value eq "" ? "" : [list $ceq2 [lindex $value 0]]}]
    }
    if {![llength $brackets]} {
        error "no Ceq2 from 20 fF to 10 pF puts the 5.6 GHz zero of the gate-node traps at 5.6 GHz"
    }
    set best [lindex [lsort -real -index 1 [lmap bracket $brackets {
        list $bracket [expr {abs(log([lindex $bracket 0]/$alone))}]
    }]] 0 0]
    lassign $best lower upper
    set below [lindex [Residual $lower $l1low $l1high $l2low $l2high] 0]
    for {set round 0} {$round < 60} {incr round} {
        set middle [expr {sqrt($lower*$upper)}]
        set value [lindex [Residual $middle $l1low $l1high $l2low $l2high] 0]
        if {$value*$below <= 0} {
            set upper $middle
        } else {
            set lower $middle
            set below $value
        }
    }
    set ceq2 [expr {sqrt($lower*$upper)}]
    list [lindex [Residual $ceq2 $l1low $l1high $l2low $l2high] 1] $ceq2
}

# the least spiral of the ladder for which the gate-node traps have both zeros
proc okanotch::study::GateSpiral {l1low l1high} {
    variable gateTargets
    variable cache
    variable spirals
    set key [dict get $spirals L1]
    if {[dict exists $cache gate $key]} {
        return [dict get $cache gate $key]
    }
    set tried {}
    foreach target $gateTargets {
        set geometry [target [list -l $target -f 5.6g]]
        set response [okanotch::predict::Spiral $geometry tt]
        set l2low [okanotch::predict::Inductance $response 2.4e9]
        set l2high [okanotch::predict::Inductance $response 5.6e9]
        if {![catch {Coupled $l1low $l1high $l2low $l2high} found]} {
            dict set cache gate $key [list $geometry {*}$found]
            return [dict get $cache gate $key]
        }
        lappend tried $target
    }
    error "no spiral of [join $tried {, }] gives the gate-node traps both zeros"
}

# C1 and C2 of one arrangement at tt from the tables at the operating point
proc okanotch::study::size {name} {
    variable cache
    variable passives
    variable followerShare
    variable notchTarget
    set spec [candidate $name]
    set traps [dict get $spec traps]
    set key [list [dict get $okanotch::study::spirals L1] [dict get $passives RL] $okanotch::study::m2Fingers]
    if {![dict exists $cache first $key]} {
        dict set cache first $key [first_cut]
    }
    set sizes [dict get $cache first $key]
    set placeholder [okanotch::predict::square 100e-15]
    foreach key {C1 C2 C2_output} {
        dict set sizes mim $key $placeholder
    }
    set nodes {G X Y gate2_bias D5 Z gate3 gate4 gate5}
    if {"gate" in $traps || "cancelled" in $traps || ("output" in $traps && "gate" ni $traps)} {
        lappend nodes trap
    }
    if {"cancelled" in $traps} {
        lappend nodes source2
    }
    if {"output" in $traps && "gate" in $traps} {
        lappend nodes trap_output
    }

    # effective inductances of the model at both notches
    set l1 [okanotch::predict::Spiral [dict get $sizes spiral L1] tt]
    set l2 [okanotch::predict::Spiral [dict get $sizes spiral L2] tt]
    set l1low [okanotch::predict::Inductance $l1 2.4e9]
    set l1high [okanotch::predict::Inductance $l1 5.6e9]
    set gateNode [expr {"gate" in $traps || "cancelled" in $traps}]
    if {$gateNode} {
        lassign [GateSpiral $l1low $l1high] geometry ceq1 ceq2
        dict set sizes spiral L2g $geometry
    }
    set bias [Operating [netlist $name $sizes] tt $nodes]

    # device capacitances at the bias
    set table [okanotch::predict::table tt]
    dict with bias {}
    set m1 [dict get $sizes device M1]
    set m2 [dict get $sizes device M2]
    set cm1 [Sum [okanotch::tables::device $table 0.13 [dict get $m1 w] [dict get $m1 ng] [expr {$G - $X}] [expr {$Y - $X}]] {Cgs Cgd}]

    set high [expr {2*acos(-1)*5.6e9}]
    set low [expr {2*acos(-1)*2.4e9}]
    set report [dict create bias $bias cm1 $cm1]

    if {$gateNode} {
        if {"cancelled" in $traps} {

            # The follower's Cgd and its Cgs in series with Cs may exceed Ceq2 on their own, so its
            # finger count is cut until they hold at most the device share of Ceq2.
            set cs [lindex [okanotch::predict::mim [list [dict get $sizes mim Cs]] tt] 0]
            for {set round 0} {$round < 4} {incr round} {
                set values [okanotch::tables::device $table 0.13 [dict get $m2 w] [dict get $m2 ng] \
                    [expr {$trap - $source2}] [expr {1.2 - $source2}]]
                set cm2 [expr {[dict get $values Cgd] + [dict get $values Cgs]*$cs/([dict get $values Cgs] + $cs)}]
                if {$cm2 <= $followerShare*$ceq2} {
                    break
                }
                set fingers [expr {max(1, int(floor([dict get $m2 ng]*$followerShare*$ceq2/$cm2)))}]
                set m2 [dict create l 0.13 w [expr {10*$fingers}] ng $fingers]
                dict set sizes device M2 $m2
                set bias [Operating [netlist $name $sizes] tt $nodes]
                dict with bias {}
            }
            if {$cm2 > $followerShare*$ceq2} {
                error "the follower's capacitance stays at [format %.1f [expr {$cm2*1e15}]] fF of Ceq2 = [format %.1f [expr {$ceq2*1e15}]] fF after 4 rounds"
            }
        } else {
            set cm2 [Sum [okanotch::tables::device $table 0.13 [dict get $m2 w] [dict get $m2 ng] $gate2_bias $trap] {Cgd Cdb}]
        }
        dict set sizes mim C2 [okanotch::predict::square [expr {$ceq2 - $cm2}]]
        dict set report cm2 $cm2
        dict set report ceq2 $ceq2
        dict set report share [expr {1 - $cm2/$ceq2}]
    } else {
        set ceq1 [expr {1.0/($low*$low*$l1low)}]
    }
    dict set sizes mim C1 [okanotch::predict::square [expr {$ceq1 - $cm1}]]
    dict set report ceq1 $ceq1

    if {"output" in $traps} {
        set node [expr {"gate" in $traps ? $trap_output : $trap}]
        set cm2 [Sum [okanotch::tables::device $table 0.13 [dict get $m2 w] [dict get $m2 ng] $gate2_bias $node] {Cgd Cdb}]
        set tuned [expr {2*acos(-1)*$notchTarget}]
        set ceq [expr {1.0/($tuned*$tuned*[okanotch::predict::Inductance $l2 $notchTarget])}]
        set key [expr {"gate" in $traps ? "C2_output" : "C2"}]
        dict set sizes mim $key [okanotch::predict::square [expr {$ceq - $cm2}]]
        dict set report cm2_output $cm2
        dict set report share_output [expr {1 - $cm2/$ceq}]
    }
    dict set report sizes $sizes
    return $report
}

# rows of the locked limits: name, figure, min or max, stretch
proc okanotch::study::limits {{path ""}} {
    if {$path eq ""} {
        set path [file join $okanotch::root signoff uwb_lna.limits.toml]
    }
    if {![file readable $path]} {
        error "no limits file $path"
    }
    set rows {}
    set row {}
    foreach line [split [okanotch::read $path] \n] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {[dict size $row]} {
                lappend rows $row
            }
            set row [expr {$line eq {[[spec]]} ? [dict create stretch 0] : {}}]
            continue
        }
        if {$row eq "" || ![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            continue
        }
        set value [string trim $value \"]
        if {$key in {min max}} {
            if {![string is double -strict $value]} {
                error "$path: the $key of [dict get $row name] is '$value', which is not a number"
            }
        }
        if {$key eq "stretch"} {
            set value [expr {$value eq "true"}]
        }
        dict set row $key $value
    }
    if {[dict size $row]} {
        lappend rows $row
    }
    if {![llength $rows]} {
        error "$path holds no rows"
    }
    return $rows
}

# rows that a candidate's figures miss at a corner, and rows of benches not run here
proc okanotch::study::misses {figures rows benches} {
    set missed {}
    set unrun {}
    foreach row $rows {
        lassign [split [dict get $row figure] .] bench figure
        if {$bench ni $benches} {
            lappend unrun [dict get $row name]
            continue
        }
        if {![dict exists $figures $figure]} {
            error "no figure $figure for the row [dict get $row name]"
        }
        set value [dict get $figures $figure]
        if {![okanotch::finite $value]} {
            error "the figure $figure of the row [dict get $row name] is '$value', which is not a number"
        }
        if {([dict exists $row min] && $value < [dict get $row min]) || ([dict exists $row max] && $value > [dict get $row max])} {
            lappend missed [dict get $row name]
        }
    }
    dict create missed $missed unrun $unrun
}

# M1's channel resistance at a corner
proc okanotch::study::Channel {netlist corner} {
    set control [list "op" "let rd = 1/@n.xdut.xm1.nsg13_lv_nmos\[gds\]" "echo rd = \$&rd"]
    set log [okanotch::ngspice::run [okanotch::ngspice::folder study rd-$corner] [Deck "channel resistance" $corner $netlist $control]]
    dict get [okanotch::ngspice::figures $log rd] rd
}

# one candidate sized, written and simulated at tt, ss and ff
proc okanotch::study::run {name} {
    set sized [size $name]
    variable variant
    simulate $name $sized [file join $okanotch::root build study $name$variant]
}

# a sized candidate written to its folder and simulated at tt, ss and ff, with other traps if given
proc okanotch::study::simulate {name sized folder {traps ""}} {
    set sizes [dict get $sized sizes]
    file mkdir $folder
    set cell [file join $folder uwb_lna.spice]
    set netlist [netlist $name $sizes $traps]
    okanotch::write $cell $netlist\n

    set corners {}
    foreach corner {tt ss ff} {
        set sp [okanotch::lna::run [file join $okanotch::root benches uwb_lna_sp.spice] $cell $corner [file join $folder sp_$corner]]
        set noise [okanotch::lna::run [file join $okanotch::root benches uwb_lna_noise.spice] $cell $corner [file join $folder noise_$corner]]
        set check [okanotch::lna::crosscheck $noise $sp]
        dict set corners $corner [dict create sp $sp noise $noise crosscheck $check rd [Channel $netlist $corner]]
    }

    # self-resonance of the trap spirals in the model
    set resonances {}
    if {$traps eq ""} {
        set traps [dict get [candidate $name] traps]
    }
    foreach spiral [expr {[dict exists $sizes spiral L2g] ? {L1 L2g L2} : {L1 L2}}] {
        if {$spiral eq "L2" && "output" ni $traps && "follower" ni $traps} {
            continue
        }
        set response [okanotch::inductor::oneport [dict get $sizes spiral $spiral] -stop 40e9 -points 2000]
        dict set resonances $spiral [okanotch::inductor::srf $response]
    }
    dict create name $name sized $sized netlist $cell corners $corners resonances $resonances
}

# the cancelled trap's net series resistance at 5.6 GHz at every corner, crossing and sample
proc okanotch::study::cancellation {sizes} {
    variable sinkFingers
    set parameters [okanotch::cancel::Parameters [dict get $sizes spiral L2g] [dict get $sizes device M2] \
        [dict get $sizes mim C2] [dict get $sizes mim Cs] [dict get $sizes resistor Rref l] $sinkFingers]
    set results [okanotch::cancel::run [okanotch::cancel::cases] $parameters]
    dict create results $results judgement [okanotch::cancel::judge $results]
}
