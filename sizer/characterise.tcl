namespace eval okanotch::characterise {
    variable sets {
        tt_27C  {corner tt temp 27}
        ss_27C  {corner ss temp 27}
        ff_27C  {corner ff temp 27}
        sf_27C  {corner sf temp 27}
        fs_27C  {corner fs temp 27}
        ss_85C  {corner ss temp 85}
        ff_n40C {corner ff temp -40}
    }
    variable lengths {0.13 0.18 0.25 0.5}
    variable width 10
    variable abstol 1e-12
    variable frequency 1e9
    variable columns {VGS VDS L ID gm gds ID/W gm/ID fT Cgs Cgd Cdb Cgg cgs_op cgd_op Rch flag}
    variable device sg13_lv_nmos
}

# grids in volts
proc okanotch::characterise::vgs_grid {{step 0.01}} {
    set count [expr {round(1.2/$step)}]
    set grid {}
    for {set i 0} {$i <= $count} {incr i} {
        lappend grid [format %.3f [expr {$i*$step}]]
    }
    return $grid
}

proc okanotch::characterise::vds_grid {{step 0.025}} {
    set grid {}
    foreach millivolts {0 1 2 3 4 5 6 7 8 9 10 12 14 16 18 20 25 30 35 40 45} {
        lappend grid [format %.3f [expr {$millivolts/1000.0}]]
    }
    set count [expr {round(1.15/$step)}]
    for {set i 0} {$i <= $count} {incr i} {
        lappend grid [format %.3f [expr {0.05 + $i*$step}]]
    }
    return $grid
}

# plan of one table
proc okanotch::characterise::plan {compact} {
    variable lengths
    if {$compact} {
        return [dict create lengths {0.13} vgs [vgs_grid 0.05] vds [vds_grid 0.05]]
    }
    dict create lengths $lengths vgs [vgs_grid] vds [vds_grid]
}

proc okanotch::characterise::set_names {} {
    variable sets
    dict keys $sets
}

# one deck for one set and length
proc okanotch::characterise::deck {name length vgs vds} {
    variable sets
    variable width
    variable abstol
    variable frequency
    variable device
    if {![dict exists $sets $name]} {
        error "unknown corner '$name': the sets are [join [set_names] {, }]"
    }
    set corner [dict get $sets $name corner]
    set temp [dict get $sets $name temp]
    set instance "w=${width}u l=${length}u"

    # Two copies of the device share the bias. One is driven at the gate and one at the
    # drain, so that a single ac run gives all four Y-parameters.
    set lines [list "$device $name L=$length" \
        ".lib cornerMOSlv.lib mos_$corner" \
        ".temp $temp" \
        ".options abstol=$abstol" \
        "Vgate_a gate_a 0 dc 0 ac 1" \
        "Vdrain_a drain_a 0 dc 0 ac 0" \
        "Vgate_b gate_b 0 dc 0 ac 0" \
        "Vdrain_b drain_b 0 dc 0 ac 1" \
        "XMa drain_a gate_a 0 0 $device $instance" \
        "XMb drain_b gate_b 0 0 $device $instance" \
        ".control" \
        "set appendwrite" \
        "set wr_singlescale" \
        "set wr_vecnames=false" \
        "foreach vds $vds" \
        "  alter Vdrain_a dc = \$vds" \
        "  alter Vdrain_b dc = \$vds" \
        "  foreach vgs $vgs" \
        "    alter Vgate_a dc = \$vgs" \
        "    alter Vgate_b dc = \$vgs" \
        "    echo point vgs=\$vgs vds=\$vds" \
        "    ac lin 1 $frequency $frequency" \
        "    let id = @n.xma.n${device}\[ids\]" \
        "    let gm = @n.xma.n${device}\[gm\]" \
        "    let gds = @n.xma.n${device}\[gds\]" \
        "    let cgs_op = @n.xma.n${device}\[cgs\]" \
        "    let cgd_op = @n.xma.n${device}\[cgd\]" \
        "    wrdata points.txt i(Vgate_a) i(Vdrain_a) i(Vgate_b) i(Vdrain_b) id gm gds cgs_op cgd_op" \
        "    destroy all" \
        "  end" \
        "end" \
        ".endc" \
        ".end"]
    join $lines \n
}

# raw columns of one data line
proc okanotch::characterise::raw {line} {
    set values [regexp -all -inline {\S+} $line]
    if {[llength $values] != 14} {
        error "a data line holds [llength $values] values, expected 14"
    }
    foreach value $values {
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "a data line holds '$value', which is not a finite number"
        }
    }
    return $values
}

# derived row from raw values, edge rules of the reference manual
proc okanotch::characterise::row {vgs vds length values} {
    variable width
    variable abstol
    variable frequency
    lassign $values - gateAReal gateAImag drainAReal drainAImag gateBReal gateBImag drainBReal drainBImag \
        id gm gds cgsOp cgdOp
    set omega [expr {2*acos(-1)*$frequency}]

    # source currents flow into the source's positive node, so the device's Y is their negative
    set y11 [expr {-$gateAImag}]
    set y12 [expr {-$gateBImag}]
    set y22 [expr {-$drainBImag}]
    set cgg [expr {$y11/$omega}]
    set cgd [expr {-$y12/$omega}]
    set cgs [expr {$cgg - $cgd}]
    set cdb [expr {$y22/$omega - $cgd}]

    set idw [expr {$id/($width*1e-6)}]
    if {$vds == 0 || $id <= 0} {
        set gmid na
        set ft na
    } else {
        set gmid [expr {$gm/$id}]
        set ft [expr {$gm/(2*acos(-1)*$cgg)}]
    }
    set rch [expr {$gds > 0 ? 1.0/$gds : "na"}]
    set flag [expr {abs($id) < 1000*$abstol ? "low_current" : "ok"}]
    list $vgs $vds $length $id $gm $gds $idw $gmid $ft $cgs $cgd $cdb $cgg $cgsOp $cgdOp $rch $flag
}

# one ngspice run: deck, folder and expected rows
proc okanotch::characterise::start {name length plan folder} {
    okanotch::ngspice::start $folder [deck $name $length [dict get $plan vgs] [dict get $plan vds]]
}

# rows of a finished run, or an error naming the set and bias
proc okanotch::characterise::collect {name length plan folder} {
    set vgs [dict get $plan vgs]
    set vds [dict get $plan vds]
    set expected [expr {[llength $vgs]*[llength $vds]}]
    set log [file join $folder deck.log]
    if {![file readable $log]} {
        error "$name L=$length: ngspice wrote no log"
    }
    set text [okanotch::read $log]
    set bias "before the first point"
    foreach line [split $text \n] {
        if {[regexp {^point (vgs=\S+ vds=\S+)} $line -> point]} {
            set bias $point
            continue
        }
        if {[catch {okanotch::ngspice::check $line $log} message]} {
            error "$name L=$length at $bias: $message"
        }
    }
    set data [file join $folder points.txt]
    if {![file readable $data]} {
        error "$name L=$length: ngspice wrote no data, last point $bias, see $log"
    }
    set lines [split [string trim [okanotch::read $data]] \n]
    if {[llength $lines] != $expected} {
        set missing [llength $lines]
        set at "past the last point"
        if {$missing < $expected} {
            set at "vgs=[lindex $vgs [expr {$missing % [llength $vgs]}]] vds=[lindex $vds [expr {$missing / [llength $vgs]}]]"
        }
        error "$name L=$length: [llength $lines] data rows, expected $expected, first missing at $at"
    }
    set rows {}
    set index 0
    foreach voltage $vds {
        foreach gate $vgs {
            if {[catch {row $gate $voltage $length [raw [lindex $lines $index]]} result]} {
                error "$name L=$length at vgs=$gate vds=$voltage: $result"
            }
            lappend rows $result
            incr index
        }
    }
    return $rows
}

# rows written so far, from the data file's size
proc okanotch::characterise::done {folder} {
    set data [file join $folder points.txt]
    if {![file exists $data]} {
        return 0
    }
    # every wrdata line has the same width: 14 fields of 16 characters and a newline
    expr {[file size $data]/(14*16 + 1)}
}

# csv text of a table, first line naming its generator
proc okanotch::characterise::csv_text {name rows compact} {
    variable columns
    set kind [expr {$compact ? "compact" : "full"}]
    set text "# $kind table of sg13_lv_nmos at $name, generated by okanotch characterise (sizer/characterise.tcl)\n"
    append text [join $columns ,]\n
    foreach row $rows {
        set cells {}
        foreach value $row {
            if {[string is double -strict $value]} {
                lappend cells [format %.6g $value]
            } else {
                lappend cells $value
            }
        }
        append text [join $cells ,]\n
    }
    return $text
}

proc okanotch::characterise::table_name {name} {
    return sg13_lv_nmos_$name.csv
}

# every set, through a pool of ngspice runs
proc okanotch::characterise::run {args} {
    variable ::okanotch::root
    set options [dict merge [dict create -compact 0 -sets [set_names] -out "" -jobs 0 -progress 1 -kit ihp-sg13g2] $args]
    foreach key [dict keys $options] {
        if {$key ni {-compact -sets -out -jobs -progress -kit}} {
            error "unknown option $key"
        }
    }
    dict with options {}
    okanotch::kit ${-kit}
    set plan [plan ${-compact}]
    foreach name ${-sets} {
        deck $name 0.13 {0} {0}
    }
    set out ${-out}
    if {$out eq ""} {
        set out [file join $root build [expr {${-compact} ? "tables_compact" : "tables"}]]
    }
    set jobs ${-jobs}
    if {$jobs <= 0} {
        set jobs [cores]
    }

    # the old tables go first, so that a failed run leaves none in place
    file mkdir $out
    foreach name ${-sets} {
        file delete -force [file join $out [table_name $name]]
    }
    set work [file join $root build characterise]

    set queue {}
    foreach name ${-sets} {
        foreach length [dict get $plan lengths] {
            lappend queue [list $name $length [file join $work $name L$length]]
        }
    }
    set perRun [expr {[llength [dict get $plan vgs]]*[llength [dict get $plan vds]]}]
    set planned [dict create]
    foreach name ${-sets} {
        dict set planned $name [expr {$perRun*[llength [dict get $plan lengths]]}]
    }

    set running {}
    set finished {}
    set results [dict create]
    set status [catch {
        while {[llength $queue] || [llength $running]} {
            while {[llength $running] < $jobs && [llength $queue]} {
                lassign [lindex $queue 0] name length folder
                set queue [lrange $queue 1 end]
                lappend running [list [start $name $length $plan $folder] $name $length $folder]
            }
            after 500
            set still {}
            foreach job $running {
                lassign $job channel name length folder
                append output($folder) [read $channel]
                if {[eof $channel]} {
                    fconfigure $channel -blocking 1
                    if {[catch {close $channel} message]} {
                        error "$name L=$length: ngspice ended with an error ([string trim $message])"
                    }
                    if {[string trim $output($folder)] ne ""} {
                        okanotch::ngspice::check $output($folder) "the output of ngspice for $name L=$length"
                    }
                    dict lappend results $name {*}[collect $name $length $plan $folder]
                    lappend finished $folder
                } else {
                    lappend still $job
                }
            }
            set running $still
            if {${-progress}} {
                progress $planned $plan $running $finished $perRun
            }
        }
    } message options]
    if {$status} {
        foreach job $running {
            catch {exec kill [pid [lindex $job 0]]}
            catch {close [lindex $job 0]}
        }
        if {${-progress}} {
            puts ""
        }
        return -options $options $message
    }
    if {${-progress}} {
        puts ""
    }

    # tables appear only when every run of every set has passed
    set written {}
    foreach name ${-sets} {
        set path [file join $out [table_name $name]]
        okanotch::write $path.part [csv_text $name [dict get $results $name] ${-compact}]
        lappend written $path
    }
    foreach path $written {
        file rename -force $path.part $path
    }
    return $written
}

proc okanotch::characterise::progress {planned plan running finished perRun} {
    set parts {}
    dict for {name total} $planned {
        set count 0
        foreach folder $finished {
            if {[file tail [file dirname $folder]] eq $name} {
                incr count $perRun
            }
        }
        foreach job $running {
            if {[lindex $job 1] eq $name} {
                incr count [done [lindex $job 3]]
            }
        }
        lappend parts "$name $count/$total"
    }
    puts -nonewline "\r[join $parts {  }]"
    flush stdout
}

proc okanotch::characterise::cores {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        return 1
    }
    return $count
}
