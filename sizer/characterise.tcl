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

    # The lengths and finger widths in um of each device's full and compact plans, and its
    # default sets where it does not take every set. The PMOS covers the reference's mirror.
    variable devices {
        sg13_lv_nmos {
            polarity n
            full {lengths {0.13 0.18 0.25 0.5} fingers {2 5 10}}
            compact {lengths 0.13 fingers 10}
        }
        sg13_lv_pmos {
            polarity p sets {tt_27C ss_85C ff_n40C}
            full {lengths {0.5 1 2} fingers 4}
            compact {lengths 1 fingers 4}
        }
    }
    variable counts {1 2 3 4}
    variable abstol 1e-12
    variable columns {VGS VDS L W NG ID gm gds ID/W gm/ID fT Cgs Cgd Cdb Cgg Rch flag}

    # device of a run that names none
    variable device sg13_lv_nmos

    # raw values of one device in a data line, in this order
    variable raw {ID gm gds Cgg Cgd Cdd}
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
proc okanotch::characterise::plan {compact {device sg13_lv_nmos}} {
    variable devices
    variable counts
    check_device $device
    if {$compact} {
        return [dict merge [dict get $devices $device compact] \
            [dict create counts $counts vgs [vgs_grid 0.05] vds [vds_grid 0.05]]]
    }
    dict merge [dict get $devices $device full] [dict create counts $counts vgs [vgs_grid] vds [vds_grid]]
}

proc okanotch::characterise::set_names {} {
    variable sets
    dict keys $sets
}

proc okanotch::characterise::device_names {} {
    variable devices
    dict keys $devices
}

proc okanotch::characterise::check_device {name} {
    variable devices
    if {![dict exists $devices $name]} {
        error "unknown device '$name': the devices are [join [device_names] {, }]"
    }
}

# sets that a device runs when none are named
proc okanotch::characterise::device_sets {name} {
    variable devices
    check_device $name
    if {[dict exists $devices $name sets]} {
        return [dict get $devices $name sets]
    }
    set_names
}

proc okanotch::characterise::check_set {name} {
    variable sets
    if {![dict exists $sets $name]} {
        error "unknown corner '$name': the sets are [join [set_names] {, }]"
    }
}

# one deck for one set, length and finger width
proc okanotch::characterise::deck {name length finger plan {device sg13_lv_nmos}} {
    variable sets
    variable abstol
    variable devices
    check_set $name
    check_device $device
    set corner [dict get $sets $name corner]
    set temp [dict get $sets $name temp]
    set vgs [dict get $plan vgs]
    set step [expr {([lindex $vgs end] - [lindex $vgs 0])/([llength $vgs] - 1)}]

    set lines [list "$device $name L=$length finger $finger" \
        ".lib cornerMOSlv.lib mos_$corner" \
        ".temp $temp" \
        ".options abstol=$abstol"]
    if {[dict get $devices $device polarity] eq "n"} {
        set source 0
        lappend lines "Vgate gate 0 dc 0" "Vdrain drain 0 dc 0"
    } else {

        # The PMOS's sources hold VSG and VSD under a 1.2 V supply at source and bulk, so that
        # the sweep and the bias columns run from 0 to 1.2 V as for the NMOS. PSP reports ids,
        # gm, gds and the capacitances of a PMOS as magnitudes, so no value changes sign.
        set source supply
        lappend lines "Vsupply supply 0 dc 1.2" "Vgate supply gate dc 0" "Vdrain supply drain dc 0"
    }
    foreach count [dict get $plan counts] {
        lappend lines "XM$count drain gate $source $source $device w=[expr {$count*$finger}]u l=${length}u ng=$count"
    }

    # The capacitances are the operating point's. Its cgd and cgg leave the overlaps
    # out and its cdd leaves out the overlap and the junction, so those terms are added.
    set saves {}
    set vectors {}
    set lets {}
    foreach count [dict get $plan counts] {
        set instance "@n.xm$count.n$device"
        foreach parameter {ids gm gds cgg cgd cdd cgsol cgdol cjd} {
            lappend saves "$instance\[$parameter\]"
        }
        lappend lets \
            "  let id$count = $instance\[ids\]" \
            "  let gm$count = $instance\[gm\]" \
            "  let gds$count = $instance\[gds\]" \
            "  let cgg$count = $instance\[cgg\] + $instance\[cgsol\] + $instance\[cgdol\]" \
            "  let cgd$count = $instance\[cgd\] + $instance\[cgdol\]" \
            "  let cdd$count = $instance\[cdd\] + $instance\[cgdol\] + $instance\[cjd\]"
        lappend vectors id$count gm$count gds$count cgg$count cgd$count cdd$count
    }
    lappend lines ".control" \
        "save [join $saves]" \
        "set appendwrite" \
        "set wr_singlescale" \
        "set wr_vecnames=false" \
        "foreach vds [dict get $plan vds]" \
        "  alter Vdrain dc = \$vds" \
        "  echo point vds=\$vds" \
        "  dc Vgate [lindex $vgs 0] [lindex $vgs end] [format %.6g $step]" \
        {*}$lets \
        "  wrdata points.txt [join $vectors]" \
        "  destroy all" \
        "end" \
        ".endc" \
        ".end"
    join $lines \n
}

# values of one data line: the VGS of the sweep, then the raw values of each device
proc okanotch::characterise::fields {line counts} {
    variable raw
    set expected [expr {1 + [llength $raw]*$counts}]
    if {[catch {llength $line} size] || $size != $expected} {
        error "a data line holds [expr {[catch {llength $line}] ? "unreadable" : $size}] values, expected $expected"
    }
    foreach value $line {
        if {![regexp {^[-+]?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$} $value]} {
            error "a data line holds '$value', which is not a finite number"
        }
    }
    return $line
}

# table row of one device from its raw values, edge rules of the reference manual
proc okanotch::characterise::row {vgs vds length width count values} {
    variable abstol
    lassign $values id gm gds cgg cgd cdd
    set cgs [expr {$cgg - $cgd}]
    set cdb [expr {$cdd - $cgd}]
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
    list $vgs $vds $length $width $count $id $gm $gds $idw $gmid $ft $cgs $cgd $cdb $cgg $rch $flag
}

# csv line of a row
proc okanotch::characterise::line {row} {
    set cells {}
    foreach value $row {
        if {[string is double -strict $value]} {
            lappend cells [format %.6g $value]
        } else {
            lappend cells $value
        }
    }
    join $cells ,
}

proc okanotch::characterise::start {name length finger plan folder {device sg13_lv_nmos}} {
    okanotch::ngspice::start $folder [deck $name $length $finger $plan $device]
}

# csv lines of a finished run, or an error naming the set, geometry and bias
proc okanotch::characterise::collect {name length finger plan folder} {
    variable raw
    set vgs [dict get $plan vgs]
    set vds [dict get $plan vds]
    set counts [dict get $plan counts]
    set run "$name L=$length finger $finger"
    set expected [expr {[llength $vgs]*[llength $vds]}]
    set log [file join $folder deck.log]
    if {![file readable $log]} {
        error "$run: ngspice wrote no log"
    }
    set text [okanotch::read $log]
    set bias "before the first point"
    foreach line [split $text \n] {
        if {[regexp {^point (vds=\S+)} $line -> point]} {
            set bias $point
            continue
        }
        if {[catch {okanotch::ngspice::check $line $log} message]} {
            error "$run at $bias: $message"
        }
    }
    set data [file join $folder points.txt]
    if {![file readable $data]} {
        error "$run: ngspice wrote no data, last point $bias, see $log"
    }
    set lines [split [string trimright [okanotch::read $data] \n] \n]
    if {[llength $lines] != $expected} {
        set missing [llength $lines]
        set at "past the last point"
        if {$missing < $expected} {
            set at "vgs=[lindex $vgs [expr {$missing % [llength $vgs]}]] vds=[lindex $vds [expr {$missing / [llength $vgs]}]]"
        }
        error "$run: [llength $lines] data rows, expected $expected, first missing at $at"
    }

    set width [llength $raw]
    set csv [dict create]
    set index 0
    foreach voltage $vds {
        foreach gate $vgs {
            set where "$run at vgs=$gate vds=$voltage"
            if {[catch {fields [lindex $lines $index] [llength $counts]} values]} {
                error "$where: $values"
            }
            if {abs([lindex $values 0] - $gate) > 1e-6} {
                error "$where: the sweep is at VGS = [lindex $values 0]"
            }
            set first 1
            foreach count $counts {
                set device [lrange $values $first [expr {$first + $width - 1}]]
                incr first $width
                if {[catch {row $gate $voltage $length [expr {$count*$finger}] $count $device} result]} {
                    error "$where ng=$count: $result"
                }
                dict lappend csv $count [line $result]
            }
            incr index
        }
    }
    set text ""
    foreach count $counts {
        append text [join [dict get $csv $count] \n]\n
    }
    return $text
}

# rows written so far, from the data file's size
proc okanotch::characterise::done {folder counts} {
    variable raw
    set data [file join $folder points.txt]
    if {![file exists $data]} {
        return 0
    }

    # every wrdata line has the same width: fields of 16 characters and a newline
    expr {[file size $data]/((1 + [llength $raw]*$counts)*16 + 1)}
}

proc okanotch::characterise::heading {name compact {device sg13_lv_nmos}} {
    variable columns
    set kind [expr {$compact ? "compact" : "full"}]
    return "# $kind table of $device at $name, generated by okanotch characterise (sizer/characterise.tcl)\n[join $columns ,]\n"
}

proc okanotch::characterise::table_name {name {device sg13_lv_nmos}} {
    check_device $device
    return ${device}_$name.csv
}

# every set, through a pool of ngspice runs
proc okanotch::characterise::run {args} {
    variable ::okanotch::root
    variable device
    set options [okanotch::options $args [dict create -compact 0 -device $device -sets "" -out "" -jobs 0 \
        -progress 1 -kit ihp-sg13g2 -work "" -plan ""]]
    dict with options {}
    okanotch::kit ${-kit}
    check_device ${-device}
    set plan ${-plan}
    if {$plan eq ""} {
        set plan [plan ${-compact} ${-device}]
    }
    if {![llength ${-sets}]} {
        set -sets [device_sets ${-device}]
    }
    foreach name ${-sets} {
        check_set $name
    }
    set out ${-out}
    if {$out eq ""} {
        set out [file join $root build [expr {${-compact} ? "tables_compact" : "tables"}]]
    }
    set jobs ${-jobs}
    if {$jobs <= 0} {
        set jobs [cores]
    }
    set work ${-work}
    if {$work eq ""} {
        set work [file join $root build characterise ${-device}]
    }

    # the old tables go first, so that a failed run leaves none in place
    file mkdir $out
    foreach name ${-sets} {
        file delete -force [file join $out [table_name $name ${-device}]]
    }

    set queue {}
    foreach name ${-sets} {
        foreach length [dict get $plan lengths] {
            foreach finger [dict get $plan fingers] {
                lappend queue [list $name $length $finger [file join $work $name L$length W$finger]]
            }
        }
    }
    set counts [llength [dict get $plan counts]]
    set perRun [expr {[llength [dict get $plan vgs]]*[llength [dict get $plan vds]]}]
    set planned [dict create]
    foreach name ${-sets} {
        dict set planned $name [expr {$perRun*$counts*[llength [dict get $plan lengths]]*[llength [dict get $plan fingers]]}]
    }
    set runs $queue

    set running {}
    set finished {}
    set status [catch {
        while {[llength $queue] || [llength $running]} {
            while {[llength $running] < $jobs && [llength $queue]} {
                lassign [lindex $queue 0] name length finger folder
                set queue [lrange $queue 1 end]
                lappend running [list [start $name $length $finger $plan $folder ${-device}] $name $length $finger $folder]
            }
            after 200
            set still {}
            foreach job $running {
                lassign $job channel name length finger folder
                append output($folder) [read $channel]
                if {[eof $channel]} {
                    fconfigure $channel -blocking 1
                    if {[catch {close $channel} message]} {
                        error "$name L=$length finger $finger: ngspice ended with an error ([string trim $message])"
                    }
                    if {[string trim $output($folder)] ne ""} {
                        okanotch::ngspice::check $output($folder) "the output of ngspice for $name L=$length finger $finger"
                    }
                    okanotch::write [file join $folder rows.csv] [collect $name $length $finger $plan $folder]
                    lappend finished $folder
                } else {
                    lappend still $job
                }
            }
            set running $still
            if {${-progress}} {
                progress $planned $running $finished $perRun $counts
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
        set path [file join $out [table_name $name ${-device}]]
        set channel [open $path.part w]
        puts -nonewline $channel [heading $name ${-compact} ${-device}]
        foreach job $runs {
            if {[lindex $job 0] eq $name} {
                puts -nonewline $channel [okanotch::read [file join [lindex $job 3] rows.csv]]
            }
        }
        close $channel
        lappend written $path
    }
    foreach path $written {
        file rename -force $path.part $path
    }
    return $written
}

proc okanotch::characterise::progress {planned running finished perRun counts} {
    set parts {}
    dict for {name total} $planned {
        set count 0
        foreach folder $finished {
            if {[file tail [file dirname [file dirname $folder]]] eq $name} {
                incr count [expr {$perRun*$counts}]
            }
        }
        foreach job $running {
            if {[lindex $job 1] eq $name} {
                incr count [expr {[done [lindex $job 4] $counts]*$counts}]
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
