namespace eval okanotch::notch {
    variable limit 0.10
}

# pairs of finite numbers with rising frequency
proc okanotch::notch::Points {rows places} {
    set points [list]
    foreach fields $rows place $places {
        if {[catch {llength $fields} count] || $count != 2} {
            error "$place: expected frequency and dB, found \"$fields\""
        }
        set point [list]
        foreach field $fields {
            if {![okanotch::finite $field]} {
                error "$place: \"$field\" is not a finite number"
            }
            lappend point [scan $field %g]
        }
        if {[lindex $point 0] <= 0} {
            error "$place: frequency [lindex $fields 0] Hz is not positive"
        }
        if {[llength $points] && [lindex $point 0] <= [lindex $points end 0]} {
            error "$place: frequency [lindex $fields 0] Hz does not rise above $previous Hz"
        }
        lappend points $point
        set previous [lindex $fields 0]
    }
    return $points
}

# |S21| in dB over frequency, as written by wrdata
proc okanotch::notch::response {path} {
    if {![file exists $path]} {
        error "no response file $path"
    }
    if {[catch {okanotch::read $path} text]} {
        error "cannot read response file $path: $text"
    }
    if {[string trim $text] eq ""} {
        error "response file $path is empty"
    }

    set lines [split $text \n]
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    set rows [list]
    set places [list]
    set number 0
    foreach line $lines {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {
            error "$path line $number: expected frequency and dB, found [llength $fields] fields"
        }
        lappend rows $fields
        lappend places "$path line $number"
    }

    set points [Points $rows $places]
    if {[llength $points] < 3} {
        error "response file $path holds [llength $points] points, at least three are needed"
    }
    return $points
}

# deepest point in a window, refined by a parabola
proc okanotch::notch::minimum {response args} {
    set options [okanotch::options $args {-from {} -to {}}]
    if {[catch {llength $response} count]} {
        error "the response is not a list of points"
    }
    set places [list]
    for {set number 1} {$number <= $count} {incr number} {
        lappend places "response point $number"
    }
    set points [Points $response $places]

    # window
    set bounds [list]
    foreach name {-from -to} open {-Inf Inf} {
        set value [dict get $options $name]
        if {$value eq ""} {
            lappend bounds $open
        } elseif {[okanotch::finite $value]} {
            lappend bounds [scan $value %g]
        } else {
            error "option $name is not a number of Hz: \"$value\""
        }
    }
    lassign $bounds from to
    if {$from >= $to} {
        error "the window needs -from below -to, got [dict get $options -from] and [dict get $options -to]"
    }
    set window [lmap point $points {
        if {[lindex $point 0] < $from || [lindex $point 0] > $to} continue
        set point
    }]
    if {[llength $window] < 3} {
        error "the window holds [llength $window] samples, a minimum needs at least three"
    }

    # lowest sample
    set lowest 0
    for {set index 1} {$index < [llength $window]} {incr index} {
        if {[lindex $window $index 1] < [lindex $window $lowest 1]} {
            set lowest $index
        }
    }
    set depth [lindex $window $lowest 1]
    set equal [lmap point $window {
        if {[lindex $point 1] != $depth} continue
        lindex $point 0
    }]
    if {[llength $equal] > 1} {
        error "undecided: the samples at [join $equal { Hz and }] Hz are equally lowest ($depth dB)"
    }
    set first [lindex $window 0 0]
    set last [lindex $window end 0]
    set frequency [lindex $window $lowest 0]
    if {$lowest == 0 || $lowest == [llength $window] - 1} {
        set edge [expr {$lowest ? "last" : "first"}]
        error "the lowest sample ($depth dB at $frequency Hz) is the $edge of the window from $first Hz to $last Hz, the minimum may lie outside it"
    }

    # parabola through the lowest sample and its neighbours
    lassign [lindex $window $lowest-1] before low
    lassign [lindex $window $lowest+1] after high
    set a [expr {$before - $frequency}]
    set b [expr {$after - $frequency}]
    set slopeBefore [expr {($low - $depth)/$a}]
    set slopeAfter [expr {($high - $depth)/$b}]
    set curvature [expr {($slopeAfter - $slopeBefore)/($b - $a)}]
    set slope [expr {$slopeBefore - $curvature*$a}]
    return [dict create \
        frequency [expr {$frequency - $slope/(2*$curvature)}] \
        depth [expr {$depth - $slope*$slope/(4*$curvature)}]]
}

# signed relative miss of a prediction
proc okanotch::notch::miss {predicted simulated} {
    foreach name {predicted simulated} {
        if {![okanotch::finite [set $name]]} {
            error "the $name frequency is not a number: \"[set $name]\""
        }
    }
    set reference [scan $simulated %g]
    if {$reference <= 0} {
        error "the simulated frequency must be positive, got $simulated"
    }
    expr {([scan $predicted %g] - $reference)/$reference}
}

# predictions against simulation, misses past the limit
proc okanotch::notch::judge {rows} {
    variable limit
    if {[catch {llength $rows} count] || $count == 0} {
        error "no rows to judge"
    }
    set judged [list]
    set worst {}
    set misses [list]
    set number 0
    foreach row $rows {
        incr number
        if {[catch {dict size $row}]} {
            error "row $number is not a dict: \"$row\""
        }
        set name "row $number"
        if {[dict exists $row bench] && [dict exists $row corner]} {
            set name "bench [dict get $row bench] corner [dict get $row corner]"
        }
        foreach key {bench corner predicted simulated} {
            if {![dict exists $row $key]} {
                error "$name has no $key"
            }
        }
        foreach key {predicted simulated} {
            set value [dict get $row $key]
            if {![okanotch::finite $value]} {
                error "$name: the $key frequency is not a number: \"$value\""
            }
            if {[scan $value %g] <= 0} {
                error "$name: the $key frequency must be positive, got $value"
            }
        }

        dict set row miss [miss [dict get $row predicted] [dict get $row simulated]]
        lappend judged $row
        set size [expr {abs([dict get $row miss])}]
        if {$worst eq "" || $size > abs([dict get $worst miss])} {
            set worst $row
        }
        if {$size > $limit} {
            lappend misses $row
        }
    }
    return [dict create rows $judged worst $worst misses $misses]
}
