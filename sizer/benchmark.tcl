namespace eval okanotch::benchmark {

    # points of the comparison per core
    variable sample {set tt_27C length 0.13 finger 10}
}

# the same points as one op and noise loop in a single ngspice process
proc okanotch::benchmark::loop_deck {name plan} {
    set sets $okanotch::characterise::sets
    set corner [dict get $sets $name corner]
    set temp [dict get $sets $name temp]
    set device $okanotch::characterise::device
    set length [lindex [dict get $plan lengths] 0]
    set finger [lindex [dict get $plan fingers] 0]
    set lines [list "$device $name as one op and noise loop" \
        ".lib cornerMOSlv.lib mos_$corner" \
        ".temp $temp" \
        "Vgate gate 0 dc 0 ac 1" \
        "Vdrain drain 0 dc 0"]
    foreach count [dict get $plan counts] {

        # the drain current is read as a voltage across a 1 ohm transresistance, as for its noise
        lappend lines \
            "Vsense$count drain sense$count 0" \
            "XM$count sense$count gate 0 0 $device w=[expr {$count*$finger}]u l=${length}u ng=$count" \
            "Hcurrent$count current$count 0 Vsense$count 1"
    }
    lappend lines ".control" "set appendwrite" "set wr_singlescale" "set wr_vecnames=false" \
        "foreach vds [dict get $plan vds]" \
        "  alter Vdrain dc = \$vds" \
        "  foreach vgs [dict get $plan vgs]" \
        "    alter Vgate dc = \$vgs" \
        "    op"
    foreach count [dict get $plan counts] {
        set instance "@n.xm$count.n$device"
        lappend lines \
            "    let id = $instance\[ids\]" \
            "    let gm = $instance\[gm\]" \
            "    let gds = $instance\[gds\]" \
            "    let cgg = $instance\[cgg\] + $instance\[cgsol\] + $instance\[cgdol\]" \
            "    let cgd = $instance\[cgd\] + $instance\[cgdol\]" \
            "    let cdd = $instance\[cdd\] + $instance\[cgdol\] + $instance\[cjd\]" \
            "    wrdata loop.txt id gm gds cgg cgd cdd" \
            "    noise v(current$count) Vgate lin 1 1e9 1e9" \
            "    destroy all"
    }
    lappend lines "  end" "end" ".endc" ".end"
    join $lines \n
}

proc okanotch::benchmark::run {} {
    variable ::okanotch::root
    variable sample
    set work [file join $root build benchmark]
    file delete -force $work
    file mkdir $work
    set cores [okanotch::characterise::cores]
    set full [okanotch::characterise::plan 0]
    set sets [okanotch::characterise::set_names]
    set perSet [expr {[llength [dict get $full lengths]]*[llength [dict get $full fingers]]*[llength [dict get $full counts]]
        *[llength [dict get $full vgs]]*[llength [dict get $full vds]]}]
    set total [expr {$perSet*[llength $sets]}]

    # the full characterisation on every core
    set start [clock milliseconds]
    okanotch::characterise::run -out [file join $work tables] -work [file join $work runs] -progress 0
    set wall [expr {([clock milliseconds] - $start)/1000.0}]

    # one set, length and finger width by both methods in one process each
    set plan [dict merge $full [dict create lengths [list [dict get $sample length]] fingers [list [dict get $sample finger]]]]
    set points [expr {[llength [dict get $plan counts]]*[llength [dict get $plan vgs]]*[llength [dict get $plan vds]]}]
    set name [dict get $sample set]
    set start [clock milliseconds]
    okanotch::characterise::run -sets $name -plan $plan -jobs 1 -out [file join $work single] \
        -work [file join $work single_runs] -progress 0
    set tables [expr {([clock milliseconds] - $start)/1000.0}]

    set folder [file join $work loop]
    set start [clock milliseconds]
    okanotch::ngspice::run $folder [loop_deck $name $plan]
    set loop [expr {([clock milliseconds] - $start)/1000.0}]
    set rows [llength [split [string trim [okanotch::read [file join $folder loop.txt]]] \n]]
    if {$rows != $points} {
        error "the single-process loop wrote $rows points, expected $points"
    }

    set sampleName "$name L=[dict get $sample length] um, [dict get $sample finger] um fingers, NG [join [dict get $plan counts] {, }]"
    puts [format "cores                                        %d" $cores]
    puts [format "full characterisation, %d sets, every core    %.1f s for %d points, %.0f points/s" \
        [llength $sets] $wall $total [expr {$total/$wall}]]
    puts "comparison points                            $sampleName"
    puts [format "tables' method, one process                  %.1f s for %d points, %.0f points per core-second" \
        $tables $points [expr {$points/$tables}]]
    puts [format "op and noise loop, one process               %.1f s for %d points, %.0f points per core-second" \
        $loop $points [expr {$points/$loop}]]
    puts [format "tables' method against the loop, per core    %.2f times" [expr {$loop/$tables}]]
}
