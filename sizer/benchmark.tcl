namespace eval okanotch::benchmark {}

# the same points as one op and noise loop in a single ngspice process
proc okanotch::benchmark::loop_deck {name plan} {
    set sets $okanotch::characterise::sets
    set corner [dict get $sets $name corner]
    set temp [dict get $sets $name temp]
    set device $okanotch::characterise::device
    set width $okanotch::characterise::width
    set lines [list "$device $name as one op and noise loop" \
        ".lib cornerMOSlv.lib mos_$corner" \
        ".temp $temp" \
        "Vgate gate 0 dc 0 ac 1"]
    set index 0
    foreach length [dict get $plan lengths] {
        incr index

        # the drain current is read as a voltage across a 1 ohm transresistance, as for its noise
        lappend lines \
            "Vdrain$index drain$index 0 dc 0" \
            "XM$index drain$index gate 0 0 $device w=${width}u l=${length}u" \
            "Hcurrent$index current$index 0 Vdrain$index 1"
    }
    lappend lines ".control" "set appendwrite" "set wr_singlescale" \
        "foreach vds [dict get $plan vds]"
    for {set i 1} {$i <= $index} {incr i} {
        lappend lines "  alter Vdrain$i dc = \$vds"
    }
    lappend lines "  foreach vgs [dict get $plan vgs]" "    alter Vgate dc = \$vgs" "    op"
    for {set i 1} {$i <= $index} {incr i} {
        lappend lines \
            "    let id = @n.xm$i.n${device}\[ids\]" \
            "    let gm = @n.xm$i.n${device}\[gm\]" \
            "    let gds = @n.xm$i.n${device}\[gds\]" \
            "    let cgg = @n.xm$i.n${device}\[cgg\]" \
            "    wrdata loop.txt id gm gds cgg" \
            "    noise v(current$i) Vgate lin 1 1e9 1e9" \
            "    destroy all"
    }
    lappend lines "  end" "end" ".endc" ".end"
    join $lines \n
}

proc okanotch::benchmark::run {} {
    variable ::okanotch::root
    set work [file join $root build benchmark]
    file delete -force $work
    file mkdir $work
    set cores [okanotch::characterise::cores]
    set plan [okanotch::characterise::plan 0]
    set perSet [expr {[llength [dict get $plan lengths]]*[llength [dict get $plan vgs]]*[llength [dict get $plan vds]]}]
    set sets [okanotch::characterise::set_names]

    # the full characterisation
    set start [clock milliseconds]
    okanotch::characterise::run -out [file join $work tables] -progress 0
    set full [expr {([clock milliseconds] - $start)/1000.0}]

    # one set through the pool
    set start [clock milliseconds]
    okanotch::characterise::run -sets tt_27C -out [file join $work tt] -progress 0
    set pool [expr {([clock milliseconds] - $start)/1000.0}]

    # the same set as one loop in one process
    set folder [file join $work loop]
    set start [clock milliseconds]
    okanotch::ngspice::run $folder [loop_deck tt_27C $plan]
    set loop [expr {([clock milliseconds] - $start)/1000.0}]
    set rows [llength [split [string trim [okanotch::read [file join $folder loop.txt]]] \n]]
    if {$rows != $perSet} {
        error "the single-process loop wrote $rows points, expected $perSet"
    }

    set total [expr {$perSet*[llength $sets]}]
    puts [format "cores                                %d" $cores]
    puts [format "full characterisation, %d sets       %.1f s for %d points, %.0f points/s" \
        [llength $sets] $full $total [expr {$total/$full}]]
    puts [format "tt_27C through the pool              %.1f s for %d points, %.0f points/s" \
        $pool $perSet [expr {$perSet/$pool}]]
    puts [format "tt_27C as one op and noise loop      %.1f s for %d points, %.0f points/s" \
        $loop $perSet [expr {$perSet/$loop}]]
    puts [format "ratio of the loop's time to the pool's  %.2f" [expr {$loop/$pool}]]
}
