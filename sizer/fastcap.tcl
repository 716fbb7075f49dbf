namespace eval okanotch::fastcap {
    variable script [file join $okanotch::root sizer fastcap.py]
    variable build [file join $okanotch::root build fastcap]
    variable table [file join $okanotch::root tables fastcap_spirals.csv]
    variable sidewall_table [file join $okanotch::root tables fastcap_sidewall.csv]
    variable runs 0

    # spacing of the planes and the ground plate beyond the spiral, um
    variable margin 50

    # refinement: largest step of cox_a, cox_b and cs that counts as converged,
    # the panel bound of one level and the last level
    variable step_limit 0.02
    variable panel_limit 80000
    variable last_level 10
    variable jobs 3

    # two rings of the review, 200 um outer
    variable review {w 10 s 2.1 d 155.8 nr_r 2}

    # four parallel TopMetal2 lines for the sidewall coupling, um
    variable line_widths {2 5 8 18}
    variable line_spaces {2 2.5 3 4 6 8 12}
    variable line_length 300
    variable line_level 2

    variable layers {metal7 TopMetal2 metal6 TopMetal1 via6 TopVia2}
    variable figures {level panels conductors margin path_length segments_a segments_b cox_a cox_b cs c_static}
}

proc okanotch::fastcap::itf {} {
    set path [file join [okanotch::kit] libs.tech parasitics itf sg13g2_typ.itf]
    if {![file readable $path]} {
        error "no ITF stack $path"
    }
    return $path
}

# plan and rings of the generator, in grid units
proc okanotch::fastcap::plan {geometry} {
    variable ::okanotch::root
    set generator [interp create]
    set status [catch {
        $generator eval [list source [file join $root layout spiral.tcl]]
        set plan [$generator eval [list spiral::plan $geometry]]
        set units [dict get $plan units]
        dict set plan rings [$generator eval [list spiral::rings \
            [dict get $units W] [dict get $units S] [dict get $units R] [dict get $units N]]]
        dict set plan grid [$generator eval {set spiral::grid}]
        set plan
    } result]
    interp delete $generator
    if {$status} {
        error $result
    }
    return $result
}

# solver input of one spiral
proc okanotch::fastcap::input {geometry level {margin ""}} {
    variable layers
    if {$margin eq ""} {
        set margin $okanotch::fastcap::margin
    }
    set plan [plan $geometry]
    set lines [list "itf [itf]" "grid [dict get $plan grid]" "level $level" "margin $margin"]
    set k 0
    foreach ring [dict get $plan rings] {
        lappend lines "ring [incr k] [dict get $ring in] [dict get $ring out] [dict get $ring c_in] [dict get $ring c_out]"
    }
    foreach {type points} [dict get $plan polygons] {
        if {$type in {inductor pblock}} continue
        if {![dict exists $layers $type]} {
            error "the generator drew a polygon of type $type, which the solver does not know"
        }
        lappend lines "polygon [dict get $layers $type] $points"
    }
    set leads [dict values [dict get $plan leads]]
    foreach {type box} [dict get $plan boxes] {
        if {$type eq "metal7" && $box in $leads} continue
        if {$type ne "via6"} {
            error "the generator drew a box of type $type, which the solver does not know"
        }
        lappend lines "box [dict get $layers $type] $box"
    }
    dict for {name box} [dict get $plan leads] {
        lappend lines "lead $name $box"
    }
    return [join $lines \n]\n
}

proc okanotch::fastcap::fresh {folder} {
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# run folder of one geometry and level
proc okanotch::fastcap::folder {geometry level} {
    variable build
    variable runs
    return [file join $build [okanotch::layout::name $geometry] L$level-[pid]-[incr runs]]
}

# the solver in a run folder, one thread, its last line as the reason of a failure
proc okanotch::fastcap::launch {folder arguments} {
    variable script
    set python [okanotch::layout::python]
    set command [list env OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 $python $script {*}$arguments]
    set here [pwd]
    cd $folder
    set status [catch {open "|$command 2>@1" r} channel]
    cd $here
    if {$status} {
        error "cannot start the solver in $folder: $channel"
    }
    fconfigure $channel -blocking 0
    close [open [file join $folder solver.log] w]
    return $channel
}

# output so far into the run folder's log
proc okanotch::fastcap::drain {channel folder} {
    set log [open [file join $folder solver.log] a]
    puts -nonewline $log [read $channel]
    close $log
    return [eof $channel]
}

proc okanotch::fastcap::finish {channel folder} {
    fconfigure $channel -blocking 1
    drain $channel $folder
    if {[catch {close $channel}]} {
        error "the solver failed in $folder: [reason [file join $folder solver.log]]"
    }
}

proc okanotch::fastcap::reason {log} {
    if {![file readable $log]} {
        return "no log"
    }
    foreach line [lreverse [split [string trim [okanotch::read $log]] \n]] {
        if {[string match "fastcap: *" $line]} {
            return [string range $line 9 end]
        }
    }
    return "see $log"
}

proc okanotch::fastcap::run {folder arguments} {
    finish [launch $folder $arguments] $folder
}

# name = value lines, every value a finite number, every expected name present
proc okanotch::fastcap::parse {path {expected {}}} {
    if {![file readable $path]} {
        error "the solver wrote no result $path"
    }
    set figures [dict create]
    foreach line [split [string trimright [okanotch::read $path] \n] \n] {
        if {![regexp {^([A-Za-z][A-Za-z0-9_]*) = (\S+)$} $line -> name value]
                || ![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "unparsed line in $path: \"$line\""
        }
        if {[dict exists $figures $name]} {
            error "$path gives $name twice"
        }
        dict set figures $name [expr {double($value)}]
    }
    foreach name $expected {
        if {![dict exists $figures $name]} {
            error "$path gives no $name"
        }
    }
    return $figures
}

# the stack that the solver builds from an ITF
proc okanotch::fastcap::stack {{path ""}} {
    variable build
    if {$path eq ""} {
        set path [itf]
    }
    set folder [fresh [file join $build stack-[pid]]]
    set status [catch {exec [okanotch::layout::python] $okanotch::fastcap::script stack $path > [file join $folder stack.txt] 2>@1}]
    if {$status} {
        error "the solver refused the stack: [reason [file join $folder stack.txt]]"
    }
    return [parse [file join $folder stack.txt] {TopMetal2_bottom TopMetal2_top TopMetal1_bottom TopMetal1_top}]
}

proc okanotch::fastcap::Options {arguments defaults} {
    set options [okanotch::options $arguments $defaults]
    if {![string is integer -strict [dict get $options -level]] || [dict get $options -level] < 0} {
        error "option -level must be a whole number of at least 0, got \"[dict get $options -level]\""
    }
    if {![string is double -strict [dict get $options -margin]] || [dict get $options -margin] <= 0} {
        error "option -margin must be a positive number of um, got \"[dict get $options -margin]\""
    }
    return $options
}

# one solve: figures of the result, capacitances in F
proc okanotch::fastcap::solve {geometry args} {
    variable margin
    variable figures
    set options [Options $args [dict create -level 0 -margin $margin]]
    okanotch::inductor::check $geometry
    set text [input $geometry [dict get $options -level] [dict get $options -margin]]
    set folder [fresh [folder $geometry [dict get $options -level]]]
    okanotch::write [file join $folder input.txt] $text
    run $folder {solve input.txt result.txt}
    return [parse [file join $folder result.txt] $figures]
}

# panel count of one level, without a solve
proc okanotch::fastcap::panels {geometry level} {
    variable margin
    set folder [fresh [folder $geometry $level]]
    okanotch::write [file join $folder input.txt] [input $geometry $level $margin]
    run $folder {panels input.txt}
    set count [dict get [parse [file join $folder solver.log] {panels conductors}] panels]
    if {$count != floor($count)} {
        error "the solver counted $count panels"
    }
    return [expr {int($count)}]
}

# largest relative change of the compared figures between two levels
proc okanotch::fastcap::step {previous current} {
    set largest 0.0
    foreach name {cox_a cox_b cs} {
        foreach figures [list $previous $current] {
            if {![dict exists $figures $name] || ![string is double -strict [dict get $figures $name]]
                    || [dict get $figures $name] <= 0} {
                error "a level gives no positive $name to compare"
            }
        }
        set change [expr {abs(double([dict get $current $name]) - [dict get $previous $name]) / [dict get $previous $name]}]
        set largest [expr {max($largest, $change)}]
    }
    return $largest
}

proc okanotch::fastcap::met {step {limit ""}} {
    if {$limit eq ""} {
        set limit $okanotch::fastcap::step_limit
    }
    expr {$step < $limit}
}

# a level is started only when its panel count is inside the bound
proc okanotch::fastcap::admit {panels {limit ""}} {
    if {$limit eq ""} {
        set limit $okanotch::fastcap::panel_limit
    }
    if {![string is integer -strict $panels] || $panels <= 0} {
        error "panel count \"$panels\" is not a positive whole number"
    }
    expr {$panels <= $limit}
}

# every inductor2 of the test cell's schematic and the review case, each once
proc okanotch::fastcap::geometries {} {
    variable ::okanotch::root
    variable review
    set geometries [list]
    set keys [list]
    dict for {name geometry} [okanotch::inductor::netlist [file join $root netlist spiral_test.spice]] {
        set key [Key $geometry]
        if {$key ni $keys} {
            lappend keys $key
            lappend geometries $geometry
        }
    }
    if {[Key $review] ni $keys} {
        lappend geometries $review
    }
    return $geometries
}

# geometry as w s d nr_r numbers, for comparing and for the table
proc okanotch::fastcap::Key {geometry} {
    okanotch::inductor::check $geometry
    lmap key {w s d nr_r} {format %.6g [dict get $geometry $key]}
}

# levels of every geometry from 0 upwards, at most -jobs solves at once
proc okanotch::fastcap::refine {geometries args} {
    variable margin
    variable figures
    variable panel_limit
    variable step_limit
    variable last_level
    variable jobs
    set options [dict merge [dict create -limit $panel_limit -step $step_limit -last $last_level -jobs $jobs -progress 1] $args]
    foreach key [dict keys $options] {
        if {$key ni {-limit -step -last -jobs -progress}} {
            error "unknown option $key (options are -limit, -step, -last, -jobs, -progress)"
        }
    }
    dict with options {}
    foreach {name least most} {-limit 1 1e9 -last 0 12 -jobs 1 3} {
        set value [set $name]
        if {![string is integer -strict $value] || $value < $least || $value > $most} {
            error "option $name must be a whole number from $least to [expr {int($most)}], got \"$value\""
        }
    }
    if {![string is double -strict ${-step}] || ${-step} <= 0 || ${-step} >= 1} {
        error "option -step must be a fraction between 0 and 1, got \"${-step}\""
    }

    # state of each geometry: next level, rows so far, status once finished
    set states [list]
    foreach geometry $geometries {
        okanotch::inductor::check $geometry
        lappend states [dict create geometry $geometry level 0 rows {} status ""]
    }
    set running [dict create]
    set status [catch {
        while 1 {
            # start levels on idle geometries
            for {set i 0} {$i < [llength $states] && [dict size $running] < ${-jobs}} {incr i} {
                set state [lindex $states $i]
                if {[dict get $state status] ne "" || [dict exists $running $i]} continue
                set geometry [dict get $state geometry]
                set level [dict get $state level]
                if {$level > ${-last}} {
                    Close states $i last_level
                    continue
                }
                set count [panels $geometry $level]
                if {![admit $count ${-limit}]} {
                    Close states $i panel_bound
                    if {${-progress}} {
                        puts "[Key $geometry] level $level not started: $count panels, over the bound of ${-limit}"
                    }
                    continue
                }
                set folder [fresh [folder $geometry $level]]
                okanotch::write [file join $folder input.txt] [input $geometry $level $margin]
                dict set running $i [list [launch $folder {solve input.txt result.txt}] $folder [clock milliseconds]]
            }
            if {![dict size $running]} break

            # collect finished solves
            after 1000
            dict for {i job} $running {
                lassign $job channel folder started
                if {![drain $channel $folder]} continue
                dict unset running $i
                finish $channel $folder
                set result [parse [file join $folder result.txt] $figures]
                set state [lindex $states $i]
                set row [dict create level [dict get $state level] panels [expr {int([dict get $result panels])}] \
                    seconds [expr {([clock milliseconds] - $started) / 1000.0}] \
                    cox_a [dict get $result cox_a] cox_b [dict get $result cox_b] cs [dict get $result cs] \
                    c_static [dict get $result c_static] step "" met first status refined]
                set rows [dict get $state rows]
                if {[llength $rows]} {
                    dict set row step [step [lindex $rows end] $row]
                    dict set row met [expr {[met [dict get $row step] ${-step}] ? "yes" : "no"}]
                }
                dict lappend state rows $row
                dict incr state level
                lset states $i $state
                if {${-progress}} {
                    puts [format "%s level %d: %d panels, %.0f s, cox_a %.3f fF, cox_b %.3f fF, cs %.3f fF, step %s" \
                        [Key [dict get $state geometry]] [dict get $row level] [dict get $row panels] [dict get $row seconds] \
                        [expr {[dict get $row cox_a] * 1e15}] [expr {[dict get $row cox_b] * 1e15}] \
                        [expr {[dict get $row cs] * 1e15}] \
                        [expr {[dict get $row step] eq "" ? "none" : [format %.2f%% [expr {100 * [dict get $row step]}]]}]]
                }
                if {[dict get $row met] eq "yes"} {
                    Close states $i converged
                }
            }
        }
    } message errorOptions]
    if {$status} {
        dict for {i job} $running {
            catch {exec kill {*}[pid [lindex $job 0]]}
            catch {close [lindex $job 0]}
        }
        return -options $errorOptions $message
    }
    return $states
}

# the last row of a finished geometry carries its status
proc okanotch::fastcap::Close {statesName i status} {
    upvar 1 $statesName states
    set state [lindex $states $i]
    dict set state status $status
    set rows [dict get $state rows]
    if {[llength $rows]} {
        lset rows end [dict replace [lindex $rows end] status $status]
        dict set state rows $rows
    }
    lset states $i $state
}

proc okanotch::fastcap::columns {} {
    return {w s d nr_r level panels seconds cox_a cox_b cs c_static step met status}
}

proc okanotch::fastcap::table_text {states} {
    set text "# FastCap2 capacitance of the drawn spirals in fF, one row a geometry and level, generated by okanotch fastcap -refine (sizer/fastcap.tcl)\n"
    append text [join [columns] ,]\n
    foreach state $states {
        foreach row [dict get $state rows] {
            set cells [Key [dict get $state geometry]]
            lappend cells [dict get $row level] [dict get $row panels] [format %.1f [dict get $row seconds]]
            foreach name {cox_a cox_b cs c_static} {
                lappend cells [format %.6g [expr {[dict get $row $name] * 1e15}]]
            }
            if {[dict get $row step] eq ""} {
                lappend cells ""
            } else {
                lappend cells [format %.6g [dict get $row step]]
            }
            lappend cells [dict get $row met]
            lappend cells [dict get $row status]
            append text [join $cells ,]\n
        }
    }
    return $text
}

# rows of the committed table, strictly
proc okanotch::fastcap::read_table {{path ""}} {
    if {$path eq ""} {
        set path $okanotch::fastcap::table
    }
    if {![file readable $path]} {
        error "no table $path: run okanotch fastcap -refine"
    }
    set lines [split [string trimright [okanotch::read $path] \n] \n]
    if {![string match "# *generated by okanotch fastcap -refine*" [lindex $lines 0]]} {
        error "$path does not begin with the line that names its generator"
    }
    if {[lindex $lines 1] ne [join [columns] ,]} {
        error "$path has the header \"[lindex $lines 1]\", expected \"[join [columns] ,]\""
    }
    set rows [list]
    foreach line [lrange $lines 2 end] {
        set cells [split $line ,]
        if {[llength $cells] != [llength [columns]]} {
            error "unparsed line in $path: \"$line\""
        }
        set row [dict create]
        foreach name [columns] value $cells {
            dict set row $name $value
        }
        foreach name {w s d nr_r level panels seconds cox_a cox_b cs c_static} {
            set value [dict get $row $name]
            if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                error "unparsed line in $path: \"$line\""
            }
        }
        if {!([dict get $row met] eq "first" && [dict get $row step] eq "")
                && !([dict get $row met] in {yes no} && [string is double -strict [dict get $row step]])} {
            error "unparsed line in $path: \"$line\""
        }
        if {[dict get $row status] ni {refined converged panel_bound last_level}} {
            error "unparsed line in $path: \"$line\""
        }
        if {[dict get $row status] eq "converged" && [dict get $row met] ne "yes"} {
            error "$path marks a row converged that did not meet the step: \"$line\""
        }
        lappend rows $row
    }
    return $rows
}

# the last row of a geometry in the table
proc okanotch::fastcap::final {rows geometry} {
    set key [Key $geometry]
    set found ""
    foreach row $rows {
        if {[lmap name {w s d nr_r} {format %.6g [dict get $row $name]}] eq $key} {
            set found $row
        }
    }
    if {$found eq ""} {
        error "the table holds no row of w s d nr_r = $key"
    }
    if {[dict get $found status] eq "refined"} {
        error "the table's rows of $key end without a status"
    }
    return $found
}

proc okanotch::fastcap::percent {value reference} {
    format %+.1f%% [expr {100.0 * ($value - $reference) / $reference}]
}

# model against solver, capacitances in fF
proc okanotch::fastcap::compare {rows geometries} {
    set lines [list [format "%-22s %-5s %-11s %9s %8s %7s %8s %7s %8s %9s %7s" \
        "w s d nr_r (um)" level status "cox model" cox_a diff cox_b diff "cs model" "cs solver" diff]]
    foreach geometry $geometries {
        set row [final $rows $geometry]
        set model [okanotch::inductor::model $geometry]
        set cox [expr {[dict get $model cox] * 1e15}]
        set cs [expr {[dict get $model cs] * 1e15}]
        set status [expr {[dict get $row status] eq "converged" ? "converged" : "unconverged"}]
        lappend lines [format "%-22s %-5d %-11s %9.2f %8.2f %7s %8.2f %7s %8.2f %9.2f %7s" \
            [Key $geometry] [dict get $row level] $status \
            $cox [dict get $row cox_a] [percent $cox [dict get $row cox_a]] \
            [dict get $row cox_b] [percent $cox [dict get $row cox_b]] \
            $cs [dict get $row cs] [percent $cs [dict get $row cs]]]
    }
    lappend lines "diff is the model against the solver. cox is per lead and cs across the leads. The solver leaves the leads out, as the model's length does."
    return [join $lines \n]
}

proc okanotch::command_fastcap {args} {
    package require cmdline
    set options [list \
        {refine "solve every geometry at rising levels and write tables/fastcap_spirals.csv"} \
        {sidewall "solve the sidewall coupling of TopMetal2 lines and write tables/fastcap_sidewall.csv"} \
        {geometry.arg "" "solve one geometry {w s d nr_r} in um"} \
        {level.arg 0 "mesh level of -geometry"} \
        [list margin.arg $fastcap::margin "spacing of the planes beyond the spiral in um, with -geometry"] \
        [list limit.arg $fastcap::panel_limit "panel bound of one level, with -refine"]]
    set arguments $args
    if {[catch {cmdline::getoptions arguments $options "okanotch fastcap"} parsed]} {
        error $parsed
    }
    if {[llength $arguments]} {
        error "fastcap takes no argument [lindex $arguments 0]"
    }
    if {[dict get $parsed refine] && [dict get $parsed geometry] ne ""} {
        error "fastcap takes -refine or -geometry, not both"
    }

    if {[dict get $parsed sidewall]} {
        set rows [list]
        foreach w $fastcap::line_widths {
            foreach s $fastcap::line_spaces {
                set coupling [fastcap::line_coupling $w $s]
                lappend rows [list $w $s $fastcap::line_length $fastcap::line_level [format %.6g $coupling]]
                puts [format "w %g s %g: %.2f aF/um" $w $s $coupling]
            }
        }
        set path $fastcap::sidewall_table
        okanotch::write $path.part [fastcap::sidewall_text $rows]
        file rename -force $path.part $path
        puts "wrote $path"
        puts [fastcap::sidewall_compare [fastcap::read_sidewall]]
        return
    }

    if {[dict get $parsed geometry] ne ""} {
        set geometry [dict get $parsed geometry]
        set figures [fastcap::solve $geometry -level [dict get $parsed level] -margin [dict get $parsed margin]]
        set model [inductor::model $geometry]
        puts "[fastcap::Key $geometry] level [dict get $parsed level], margin [dict get $parsed margin] um, leads left out"
        foreach name {panels conductors depth seconds_solve path_length} {
            puts [format "%-14s %g" $name [dict get $figures $name]]
        }
        dict for {name value} $figures {
            if {[string match c_ring_* $name] || $name in {cox_a cox_b cs c_static}} {
                puts [format "%-14s %.3f fF" $name [expr {$value * 1e15}]]
            }
        }
        puts [format "%-14s %.3f fF per lead, cs %.3f fF" "model cox" [expr {[dict get $model cox] * 1e15}] \
            [expr {[dict get $model cs] * 1e15}]]
        return
    }

    set geometries [fastcap::geometries]
    if {[dict get $parsed refine]} {
        set states [fastcap::refine $geometries -limit [dict get $parsed limit]]
        set path $fastcap::table
        okanotch::write $path.part [fastcap::table_text $states]
        file rename -force $path.part $path
        puts "wrote $path"
    }

    # every geometry of the table, and the schematic's that it lacks
    set rows [fastcap::read_table]
    set tabled [list]
    foreach row $rows {
        set geometry [dict create]
        foreach key {w s d nr_r} {
            dict set geometry $key [dict get $row $key]
        }
        if {[fastcap::Key $geometry] ni [lmap item $tabled {fastcap::Key $item}]} {
            lappend tabled $geometry
        }
    }
    puts [fastcap::compare $rows $tabled]
    foreach geometry $geometries {
        if {[fastcap::Key $geometry] ni [lmap item $tabled {fastcap::Key $item}]} {
            puts "not in the table, run make fastcap: w s d nr_r = [fastcap::Key $geometry]"
        }
    }
}

# given conductors over the stack of an ITF: each {name layer {x y ...}} in um
proc okanotch::fastcap::conductors {itf conductors args} {
    variable margin
    set options [Options $args [dict create -level 0 -margin $margin]]
    set grid 0.005
    set lines [list "itf $itf" "grid $grid" "level [dict get $options -level]" "margin [dict get $options -margin]"]
    foreach conductor $conductors {
        lassign $conductor name layer points
        set units [list]
        foreach value $points {
            if {![string is double -strict $value]} {
                error "conductor $name has a coordinate \"$value\" that is not a number"
            }
            set unit [expr {$value / $grid}]
            if {abs($unit - round($unit)) > 1e-6} {
                error "conductor $name has a coordinate $value um off the $grid um grid"
            }
            lappend units [expr {round($unit)}]
        }
        lappend lines "conductor $name $layer $units"
    }
    set folder [fresh [file join $okanotch::fastcap::build conductors-[pid]-[incr okanotch::fastcap::runs]]]
    okanotch::write [file join $folder input.txt] [join $lines \n]\n
    run $folder {solve input.txt result.txt}
    return [parse [file join $folder result.txt] {panels}]
}

# figures of a capacitance matrix file under the linear voltage profile
proc okanotch::fastcap::energy {matrix} {
    variable build
    if {![file readable $matrix]} {
        error "no matrix $matrix"
    }
    set folder [fresh [file join $build energy-[pid]-[incr okanotch::fastcap::runs]]]
    run $folder [list energy [file normalize $matrix] result.txt]
    return [parse [file join $folder result.txt] {cox_a cox_b cs c_static}]
}

# coupling in aF/um between the middle two of four parallel TopMetal2 lines
proc okanotch::fastcap::line_coupling {w s {length ""} {level ""}} {
    variable line_length
    variable line_level
    if {$length eq ""} {
        set length $line_length
    }
    if {$level eq ""} {
        set level $line_level
    }
    set conductors [list]
    set y 0.0
    foreach name {a b c d} {
        lappend conductors [list $name TopMetal2 [list 0 $y $length $y $length [expr {$y + $w}] 0 [expr {$y + $w}]]]
        set y [expr {$y + $w + $s}]
    }
    set figures [conductors [itf] $conductors -level $level]
    if {![dict exists $figures c_b_c]} {
        error "the solver gave no coupling c_b_c for the lines w = $w um, s = $s um"
    }
    return [expr {[dict get $figures c_b_c] / $length * 1e18}]
}

proc okanotch::fastcap::sidewall_text {rows} {
    set text "# FastCap2 coupling between the middle two of four parallel TopMetal2 lines over the kit's stack, per um of length in aF/um, generated by okanotch fastcap -sidewall (sizer/fastcap.tcl)\n"
    append text "w,s,length,level,coupling\n"
    foreach row $rows {
        append text [join $row ,]\n
    }
    return $text
}

# rows of the sidewall table, strictly
proc okanotch::fastcap::read_sidewall {{path ""}} {
    variable sidewall_table
    if {$path eq ""} {
        set path $sidewall_table
    }
    if {![file readable $path]} {
        error "no sidewall table $path: run okanotch fastcap -sidewall"
    }
    set lines [split [string trim [okanotch::read $path]] \n]
    if {![string match "# *generated by okanotch fastcap -sidewall*" [lindex $lines 0]]} {
        error "$path does not begin with its generator line"
    }
    if {[lindex $lines 1] ne "w,s,length,level,coupling"} {
        error "$path has the columns \"[lindex $lines 1]\", expected w,s,length,level,coupling"
    }
    set rows [list]
    foreach line [lrange $lines 2 end] {
        set values [split $line ,]
        if {[llength $values] != 5} {
            error "unparsed line in $path: \"$line\""
        }
        foreach value $values {
            if {![string is double -strict $value] || [string match -nocase *n* $value] || $value <= 0} {
                error "unparsed line in $path: \"$line\""
            }
        }
        lappend rows [dict create w [lindex $values 0] s [lindex $values 1] length [lindex $values 2] \
            level [lindex $values 3] coupling [lindex $values 4]]
    }
    if {![llength $rows]} {
        error "$path holds no rows"
    }
    return $rows
}

# the model's sidewall coefficient against each row, in aF/um
proc okanotch::fastcap::sidewall_compare {rows} {
    set text [format "%-6s %-6s %9s %9s %8s" w s solver model diff]
    foreach row $rows {
        set model [expr {[dict get [okanotch::inductor::model [dict create w [dict get $row w] s [dict get $row s] \
            d 100 nr_r 2]] sidewall] * 1e12}]
        append text \n [format "%-6g %-6g %9.2f %9.2f %7.1f%%" [dict get $row w] [dict get $row s] \
            [dict get $row coupling] $model [expr {100.0 * ($model - [dict get $row coupling]) / [dict get $row coupling]}]]
    }
    return $text
}

