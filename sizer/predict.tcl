namespace eval okanotch::predict {

    # first-cut devices of the traps, L and W in um
    variable devices {
        M1 {l 0.13 w 100 ng 10}
        M2 {l 0.13 w 400 ng 40}
    }

    # The capacitances are those that lie beside the MIM in equations 3 and 4 of the paper,
    # each at the nodes that the bench reads for the device's bias.
    variable benches {
        trap_2g4 {
            deck benches/trap_2g4_prediction.spice frequency 2.4e9 window {1.2e9 4.8e9}
            device M1 capacitances {Cgs Cgd} gate vgs_m1 drain vds_m1
            spiral {-l 6n -f 2.4g -srf 10.6g} names {m1 c1 l1}
        }
        trap_5g6 {
            deck benches/trap_5g6_prediction.spice frequency 5.6e9 window {2.8e9 11.2e9}
            device M2 capacitances {Cgd Cdb} gate vgs_m2 drain vds_m2
            spiral {-l 2.8n -f 5.6g -srf 14g} names {m2 c2 l2}
        }
    }

    # the corners of the locked limits, each with its passive corner
    variable corners {
        tt {mos tt temp 27 passive typ set tt_27C}
        ss {mos ss temp 85 passive wcs set ss_85C}
        ff {mos ff temp -40 passive bcs set ff_n40C}
    }

    # the saturated bias of a gm/ID flow, on one 10 um finger scaled by width
    variable saturation {vds 0.6 gmid 10 width 10 fingers 1}

    # MIM sides on the 5 nm grid, and the fixed point of the notch
    variable grid 0.005
    variable rounds 20
    variable settled 1e-7
}

proc okanotch::predict::bench {name} {
    variable benches
    if {![dict exists $benches $name]} {
        error "unknown bench '$name': the prediction benches are [join [dict keys $benches] {, }]"
    }
    dict get $benches $name
}

# corner lines of a deck
proc okanotch::predict::Header {title corner parameters} {
    variable corners
    set spec [dict get $corners $corner]
    set lines [list $title \
        ".lib cornerMOSlv.lib mos_[dict get $spec mos]" \
        ".lib cornerCAP.lib cap_[dict get $spec passive]" \
        ".lib cornerRES.lib res_[dict get $spec passive]" \
        ".include [file join $okanotch::root models inductor2.spice]" \
        ".temp [dict get $spec temp]" \
        ".param vdd=1.2"]
    dict for {name value} $parameters {
        lappend lines ".param $name=$value"
    }
    join $lines \n
}

# circuit lines of a bench, its control block left out
proc okanotch::predict::Circuit {path} {
    if {![file readable $path]} {
        error "no bench $path"
    }
    set lines [split [okanotch::read $path] \n]
    set kept {}
    set inside 0
    foreach line [lrange $lines 1 end] {
        set word [string tolower [lindex [regexp -inline {^\s*(\S*)} $line] 1]]
        if {$word eq ".control"} {
            set inside 1
        } elseif {$word eq ".endc"} {
            set inside 0
        } elseif {!$inside && $word ne ".end"} {
            lappend kept $line
        }
    }
    if {$inside} {
        error "$path opens a .control block that it does not close"
    }
    list [lindex $lines 0] [join $kept \n]
}

# sizes of a bench as .param values in SI units
proc okanotch::predict::Parameters {names transistor mim spiral} {
    lassign $names device capacitor inductor
    set parameters [dict create]
    dict set parameters ${device}_w [format %gu [dict get $transistor w]]
    dict set parameters ${device}_l [format %gu [dict get $transistor l]]
    dict set parameters ${device}_ng [dict get $transistor ng]
    dict set parameters ${capacitor}_w [format %gu [dict get $mim w]]
    dict set parameters ${capacitor}_l [format %gu [dict get $mim l]]
    foreach key {w s d} {
        dict set parameters ${inductor}_$key [format %gu [dict get $spiral $key]]
    }
    dict set parameters ${inductor}_nr [expr {int([dict get $spiral nr_r])}]
    return $parameters
}

# bias of the bench's device from its operating point
proc okanotch::predict::Bias {spec corner parameters} {
    set path [file join $okanotch::root [dict get $spec deck]]
    lassign [Circuit $path] title circuit
    set gate [dict get $spec gate]
    set drain [dict get $spec drain]

    # the bench forms its bias vectors in its control block, so those lines are taken from it
    set lets {}
    foreach line [Control $path] {
        if {[regexp "^\\s*let\\s+($gate|$drain)\\s*=" $line]} {
            lappend lets $line
        }
    }
    if {[llength $lets] != 2} {
        error "$path forms [llength $lets] of the bias vectors $gate and $drain, expected both"
    }
    set deck [join [list [Header $title $corner $parameters] $circuit ".control" "op" {*}$lets \
        "echo $gate = \$&$gate" "echo $drain = \$&$drain" ".endc" ".end"] \n]
    set figures [okanotch::ngspice::figures [okanotch::ngspice::run [okanotch::ngspice::folder predict op-$corner] $deck] [list $gate $drain]]
    list [dict get $figures $gate] [dict get $figures $drain]
}

# control lines of a bench
proc okanotch::predict::Control {path} {
    set lines [split [okanotch::read $path] \n]
    set kept {}
    set inside 0
    foreach line $lines {
        set word [string tolower [lindex [regexp -inline {^\s*(\S*)} $line] 1]]
        if {$word eq ".control"} {
            set inside 1
        } elseif {$word eq ".endc"} {
            set inside 0
        } elseif {$inside} {
            lappend kept $line
        }
    }
    return $kept
}

# capacitance of cap_cmim at a corner, from the kit's model at 1 GHz
proc okanotch::predict::mim {geometries corner} {
    set lines [list [Header "cap_cmim capacitance" $corner {}]]
    set control [list ".control" "ac lin 1 1e9 1e9"]
    set names {}
    set index 0
    foreach geometry $geometries {
        incr index
        lappend lines "V$index p$index 0 dc 0 ac 1" \
            "XC$index p$index 0 cap_cmim w=[format %gu [dict get $geometry w]] l=[format %gu [dict get $geometry l]]"
        lappend control "let c$index = imag(-i(V$index))/(2*pi*1e9)" "echo c$index = \$&c$index"
        lappend names c$index
    }
    lappend control ".endc" ".end"
    set log [okanotch::ngspice::run [okanotch::ngspice::folder predict mim-$corner] [join [concat $lines $control] \n]]
    set figures [okanotch::ngspice::figures $log $names]
    lmap name $names {dict get $figures $name}
}

# square MIM of a capacitance at tt, on the grid
proc okanotch::predict::square {capacitance} {
    variable grid
    if {$capacitance <= 0} {
        error "the MIM would need [format %.1f [expr {$capacitance*1e15}]] fF: the device and the spiral alone tune below the target"
    }

    # area and perimeter coefficients from two squares of the kit's model
    lassign [mim {{w 10 l 10} {w 20 l 20}} tt] small large
    set perimeter [expr {(4*$small - $large)/80.0}]
    set area [expr {($small - 40*$perimeter)/100.0}]
    set side [expr {(-4*$perimeter + sqrt(16*$perimeter*$perimeter + 4*$area*$capacitance))/(2*$area)}]
    set side [expr {round($side/$grid)*$grid}]
    dict create w [format %.3f $side] l [format %.3f $side]
}

# effective inductance of the spiral at a corner, LB grounded
proc okanotch::predict::Spiral {geometry corner} {
    variable corners
    okanotch::inductor::oneport $geometry -temp [dict get $corners $corner temp] -start 0.5e9 -stop 15e9 -points 1451
}

proc okanotch::predict::Inductance {response frequency} {
    dict get [okanotch::inductor::at $response $frequency] l
}

# notch of one capacitance and the spiral, fixed point of f = 1/(2 pi sqrt(L(f) C))
proc okanotch::predict::notch {response capacitance start} {
    variable rounds
    variable settled
    set frequency $start
    for {set round 0} {$round < $rounds} {incr round} {
        set next [expr {1.0/(2*acos(-1)*sqrt([Inductance $response $frequency]*$capacitance))}]
        if {abs($next - $frequency) <= $settled*$frequency} {
            return $next
        }
        set frequency $next
    }
    error "the notch did not settle in $rounds rounds, last at [format %.6g $frequency] Hz"
}

# device capacitance at a bias, for the drawn geometry
proc okanotch::predict::Device {table transistor capacitances vgs vds} {
    set values [okanotch::tables::device $table [dict get $transistor l] [dict get $transistor w] \
        [dict get $transistor ng] $vgs $vds]
    set sum 0.0
    foreach column $capacitances {
        set sum [expr {$sum + [dict get $values $column]}]
    }
    return $sum
}

# VGS where gm/ID of one finger falls through the saturation target at its VDS
proc okanotch::predict::saturated {table length} {
    variable saturation
    dict with saturation {}
    set gates {}
    foreach key [okanotch::tables::geometries $table] {
        lassign $key l w n
        if {abs($l - $length) < 1e-9 && abs($w - $width) < 1e-9 && $n == $fingers} {
            set gates [lindex [okanotch::tables::grid $table $key] 0]
        }
    }
    if {![llength $gates]} {
        error "[dict get $table path] has no rows of one $width um finger at L = $length"
    }
    set previous {}
    foreach gate $gates {
        set value [okanotch::tables::device $table $length $width $fingers $gate $vds]
        set ratio [dict get $value gm/ID]
        if {$ratio eq "na" || [dict get $value flag] ne "ok"} {
            continue
        }
        if {$previous ne "" && [lindex $previous 1] >= $gmid && $ratio < $gmid} {
            lassign $previous lower above
            return [expr {$lower + ($gate - $lower)*($above - $gmid)/($above - $ratio)}]
        }
        set previous [list $gate $ratio]
    }
    error "gm/ID of one finger does not fall through $gmid S/A at VDS = $vds V in [dict get $table path]"
}

proc okanotch::predict::table {corner {device sg13_lv_nmos}} {
    variable corners
    set name [okanotch::characterise::table_name [dict get $corners $corner set] $device]
    okanotch::tables::read [file join $okanotch::root tables $name]
}

# sizes and predicted notches of a prediction bench at tt, ss and ff
proc okanotch::predict::run {name} {
    variable devices
    variable corners
    variable saturation
    set spec [bench $name]
    set transistor [dict get $devices [dict get $spec device]]
    set target [dict get $spec frequency]
    set capacitances [dict get $spec capacitances]

    # spiral from its target
    set spiral [dict get [okanotch::target::size {*}[dict get $spec spiral]] geometry]

    # operating points, which the MIM does not move
    set placeholder [Parameters [dict get $spec names] $transistor {w 10 l 10} $spiral]
    set bias [dict create]
    set responses [dict create]
    set tables [dict create]
    foreach corner [dict keys $corners] {
        dict set bias $corner [Bias $spec $corner $placeholder]
        dict set responses $corner [Spiral $spiral $corner]
        dict set tables $corner [table $corner]
    }

    # MIM from equation 3 or 4 at tt
    lassign [dict get $bias tt] vgs vds
    set device [Device [dict get $tables tt] $transistor $capacitances $vgs $vds]
    set omega [expr {2*acos(-1)*$target}]
    set needed [expr {1.0/($omega*$omega*[Inductance [dict get $responses tt] $target]) - $device}]
    set geometry [square $needed]
    set parameters [Parameters [dict get $spec names] $transistor $geometry $spiral]

    # every corner by the drawn-device tables and by a saturated gm/ID flow
    set rows {}
    foreach corner [dict keys $corners] mim [lmap corner [dict keys $corners] {lindex [mim [list $geometry] $corner] 0}] {
        lassign [dict get $bias $corner] vgs vds
        set table [dict get $tables $corner]
        set device [Device $table $transistor $capacitances $vgs $vds]
        set response [dict get $responses $corner]
        set predicted [notch $response [expr {$mim + $device}] $target]

        # the flow's capacitance per um of one finger, and the drawn device at the same bias
        set gate [saturated $table [dict get $transistor l]]
        set finger [dict create l [dict get $transistor l] w [dict get $saturation width] ng [dict get $saturation fingers]]
        set perWidth [expr {[Device $table $finger $capacitances $gate [dict get $saturation vds]]/[dict get $saturation width]}]
        set flow [expr {$perWidth*[dict get $transistor w]}]
        set drawn [Device $table $transistor $capacitances $gate [dict get $saturation vds]]

        lappend rows [dict create corner $corner vgs $vgs vds $vds device $device mim $mim \
            inductance [Inductance $response $predicted] predicted $predicted \
            saturated_vgs $gate saturated_device $flow saturated [notch $response [expr {$mim + $flow}] $target] \
            saturated_drawn_device $drawn saturated_drawn [notch $response [expr {$mim + $drawn}] $target]]
    }
    dict create bench $name spiral $spiral transistor $transistor mim $geometry parameters $parameters rows $rows
}

# S21 minimum of the bench at a corner
proc okanotch::predict::simulate {spec parameters corner} {
    set path [file join $okanotch::root [dict get $spec deck]]
    if {![file readable $path]} {
        error "no bench $path"
    }
    set lines [split [okanotch::read $path] \n]
    set deck [join [list [Header [lindex $lines 0] $corner $parameters] {*}[lrange $lines 1 end]] \n]
    set folder [okanotch::ngspice::folder predict sp-$corner]
    set log [okanotch::ngspice::run $folder $deck]
    set figures [okanotch::ngspice::figures $log [list [dict get $spec gate] [dict get $spec drain]]]
    lassign [dict get $spec window] from to
    set found [okanotch::notch::minimum [okanotch::notch::response [file join $folder s21.txt]] -from $from -to $to]
    dict merge $found [dict create vgs [dict get $figures [dict get $spec gate]] vds [dict get $figures [dict get $spec drain]]]
}

# predictions beside the benches' S21 minima
proc okanotch::predict::compare {names} {
    set results {}
    set judged {}
    foreach name $names {
        set result [run $name]
        set spec [bench $name]
        set rows {}
        foreach row [dict get $result rows] {
            set found [simulate $spec [dict get $result parameters] [dict get $row corner]]
            dict set row simulated [dict get $found frequency]
            dict set row depth [dict get $found depth]
            lappend rows $row
            lappend judged [dict create bench $name corner [dict get $row corner] \
                predicted [dict get $row predicted] simulated [dict get $found frequency]]
        }
        dict set result rows $rows
        lappend results $result
    }
    dict create results $results judgement [okanotch::notch::judge $judged]
}

# the paper's 0.18 um example, equations 3 and 4
namespace eval okanotch::predict {
    variable paper {
        trap_5g6 {capacitor 143e-15 inductor 2.65e-9 frequency 5.6e9 implied Cgd2 capacitances {Cgd} vgs 0.3 vds 0.6}
        trap_2g4 {capacitor 684e-15 inductor 4e-9 frequency 2.4e9 implied Cgs1+Cgd1 capacitances {Cgs Cgd} vgs 1.2 vds 0.0}
    }

    # the paper's devices are 100 um wide, drawn here as ten 10 um fingers
    variable paperDevice {w 100 ng 10}
}

proc okanotch::predict::implied {capacitor inductor frequency} {
    foreach name {capacitor inductor frequency} {
        set value [set $name]
        if {![okanotch::finite $value] || $value <= 0} {
            error "the $name is '$value', which is not a positive number"
        }
    }
    set omega [expr {2*acos(-1)*$frequency}]
    expr {1.0/($omega*$omega*$inductor) - $capacitor}
}

proc okanotch::predict::paper {} {
    variable paper
    variable paperDevice

    # L = 0.18 um as in the paper, by the tables' own method at tt
    set plan [dict merge [okanotch::characterise::plan 1] {lengths 0.18}]
    set work [file join $okanotch::root build paper]
    set path [lindex [okanotch::characterise::run -sets tt_27C -plan $plan -jobs 1 -out $work \
        -work [file join $work runs] -progress 0] 0]
    set long [okanotch::tables::read $path]
    set short [table tt]

    set rows {}
    dict for {name spec} $paper {
        dict with spec {}
        set row [dict create bench $name implied_name $implied implied_value [implied $capacitor $inductor $frequency] \
            capacitor $capacitor inductor $inductor frequency $frequency vgs $vgs vds $vds]
        foreach {key table length} [list long $long 0.18 short $short 0.13] {
            set values [okanotch::tables::device $table $length [dict get $paperDevice w] [dict get $paperDevice ng] $vgs $vds]
            dict set row $key [dict filter $values key Cgs Cgd Cdb]
        }
        lappend rows $row
    }
    return $rows
}
