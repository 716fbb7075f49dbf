namespace eval spiral {
    # kit rules in um
    variable grid 0.005
    variable tm2_width 2.0
    variable tm2_space 2.0
    variable tm1_width 1.64
    variable tm1_space 1.64
    variable via_size 0.9
    variable via_enclosure 0.5

    # marker margin beyond the outer ring, as the kit's PCell draws it
    variable margin 30.0

    # lead length left outside the marker, for the pin half that lies outside
    variable lead_out 2.0

    variable keys {w s d nr_r}
}

# checked geometry in grid units
proc spiral::check {geometry} {
    variable grid
    set units [spiral::check_section $geometry]
    set R [expr {round([dict get $geometry d] / (2 * $grid))}]
    set least [spiral::least_radius {*}[dict values $units]]
    if {$R < $least} {
        error [format "spiral d = %s um is under %.2f um, the least inner diameter drawn with w = %s um, s = %s um and nr_r = %d" \
            [dict get $geometry d] [expr {2 * $least * $grid}] [dict get $geometry w] [dict get $geometry s] [dict get $units N]]
    }
    dict set units R $R
    return $units
}

# keys, numbers, rules and grid; W S N in grid units
proc spiral::check_section {geometry} {
    variable grid
    variable keys
    variable tm2_width
    variable tm2_space
    variable tm1_width
    variable tm1_space
    variable via_size
    variable via_enclosure

    if {[catch {dict size $geometry}]} {
        error "spiral geometry is not a dict: $geometry"
    }
    foreach key [dict keys $geometry] {
        if {$key ni $keys} {
            error "spiral geometry has an unknown key '$key' (known: $keys)"
        }
    }
    foreach key $keys {
        if {![dict exists $geometry $key]} {
            error "spiral geometry lacks the key '$key' (needs: $keys)"
        }
        set value [dict get $geometry $key]
        if {![string is double -strict $value] || [string tolower [string trimleft $value +-]] in {nan inf infinity}} {
            error "spiral $key = '$value' is not a number"
        }
    }

    set turns [dict get $geometry nr_r]
    if {$turns < 1 || $turns != floor($turns)} {
        error "spiral nr_r = $turns is not a whole number of turns >= 1"
    }
    foreach key {w s d} {
        if {[dict get $geometry $key] <= 0} {
            error "spiral $key = [dict get $geometry $key] um must be positive"
        }
    }

    set w [dict get $geometry w]
    set s [dict get $geometry s]
    set wmin [expr {max($tm2_width, $tm1_width, $via_size + 2 * $via_enclosure)}]
    set smin [expr {max($tm2_space, $tm1_space)}]
    if {$w < $wmin - 1e-9} {
        error "spiral w = $w um is under the least width $wmin um (TM2.a, TM1.a, TopVia2 with its enclosures)"
    }
    if {$s < $smin - 1e-9} {
        error "spiral s = $s um is under the least space $smin um (TM2.b, TM1.b)"
    }

    # d is halved about the centre, so it needs twice the grid
    foreach key {w s d} step [list $grid $grid [expr {2 * $grid}]] {
        set value [dict get $geometry $key]
        set units [expr {$value / $step}]
        if {abs($units - round($units)) > 1e-6} {
            error "spiral $key = $value um is not a multiple of $step um"
        }
    }

    return [dict create W [expr {round($w / $grid)}] S [expr {round($s / $grid)}] N [expr {int($turns)}]]
}

# least inner diameter in um
proc spiral::least_diameter {w s nr_r} {
    variable grid
    set units [spiral::check_section [dict create w $w s $s d 1 nr_r $nr_r]]
    return [format %.2f [expr {2 * [spiral::least_radius {*}[dict values $units]] * $grid}]]
}

# least inner radius that fits, by bisection
proc spiral::least_radius {W S N} {
    set low 0
    set high 1
    while {![spiral::fits $W $S $high $N]} {
        set low $high
        set high [expr {2 * $high}]
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[spiral::fits $W $S $middle $N]} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return $high
}

# every cut on the straight part of its side, every landing inside its ring
proc spiral::fits {W S R N} {
    set rings [spiral::rings $W $S $R $N]
    set cross [spiral::crossover $W $S]
    set half [expr {[spiral::lead_gap $S] / 2}]
    set outer [lindex $rings end]
    if {[dict get $outer flat_in] < $half || [dict get $outer flat_out] < $half + $W} {
        return 0
    }
    for {set k 0} {$k < $N - 1} {incr k} {
        set inner [lindex $rings $k]
        set outer [lindex $rings $k+1]
        if {[dict get $inner flat_in] < [dict get $cross inner_cut]
                || [dict get $inner flat_out] < [dict get $cross inner_landing]
                || [dict get $outer flat_in] < [dict get $cross outer_cut]
                || [dict get $outer flat_out] < [dict get $cross outer_landing]} {
            return 0
        }
    }
    return 1
}

# ring edges: orthogonal radii and diagonal constants (|x| + |y| = c)
proc spiral::rings {W S R N} {
    set diagonal_width [expr {int(ceil($W * sqrt(2) - 1e-9))}]
    set diagonal_space [expr {int(ceil($S * sqrt(2) - 1e-9))}]
    set rings [list]
    set c [expr {round($R * sqrt(2))}]
    for {set k 0} {$k < $N} {incr k} {
        set in [expr {$R + $k * ($W + $S)}]
        set out [expr {$in + $W}]
        set c_in $c
        set c_out [expr {$c_in + $diagonal_width}]
        lappend rings [dict create in $in out $out c_in $c_in c_out $c_out \
            flat_in [expr {$c_in - $in}] flat_out [expr {$c_out - $out}]]
        set c [expr {$c_out + $diagonal_space}]
    }
    return $rings
}

proc spiral::lead_gap {S} {
    return [expr {2 * (($S + 1) / 2)}]
}

# crossover on the top side, x only (lanes at a and a + W + S)
proc spiral::crossover {W S} {
    set P [expr {$W + $S}]
    set delta [expr {int(ceil($W * sqrt(2) - 1e-9))}]
    set gap [expr {int(ceil($S * sqrt(2) - 1e-9))}]

    # bridge lines x + y = a + c1 and a + c2, centred on (0, a + W + S/2)
    set c1 [expr {int(floor((2 * $W + $S - $delta) / 2.0))}]
    set c2 [expr {$c1 + $delta}]

    # ends of the four lane pieces, and the via landings
    set outer_left_end [expr {$c2 - $P - $W}]
    set inner_right_start $c1
    set inner_left_end [expr {$c1 - $W - $gap}]
    set outer_right_start [expr {$c2 - $P + $gap}]
    set landing $W

    return [dict create P $P c1 $c1 c2 $c2 \
        outer_left_end $outer_left_end inner_right_start $inner_right_start \
        inner_left_end $inner_left_end outer_right_start $outer_right_start \
        landing $landing \
        inner_cut [expr {max(abs($inner_left_end), abs($inner_right_start))}] \
        inner_landing [expr {$landing - $inner_left_end}] \
        outer_cut [expr {max(abs($outer_left_end), abs($outer_right_start))}] \
        outer_landing [expr {$outer_right_start + $landing}]]
}

# ring piece counter-clockwise between two cuts
proc spiral::piece {ring from x_from to x_to} {
    foreach edge {out in} {
        set r [dict get $ring $edge]
        set f [expr {[dict get $ring c_$edge] - $r}]
        set corners [list $f [expr {-$r}] $r [expr {-$f}] $r $f $f $r \
            [expr {-$f}] $r [expr {-$r}] $f [expr {-$r}] [expr {-$f}] [expr {-$f}] [expr {-$r}]]
        set first [expr {$from eq "top" ? 4 : 0}]
        set last [expr {$to eq "top" ? 3 : 7}]
        if {$last < $first} {incr last 8}
        set y_from [expr {$from eq "top" ? $r : -$r}]
        set y_to [expr {$to eq "top" ? $r : -$r}]
        set path [list $x_from $y_from]
        for {set i $first} {$i <= $last} {incr i} {
            set j [expr {$i % 8}]
            lappend path [lindex $corners [expr {2 * $j}]] [lindex $corners [expr {2 * $j + 1}]]
        }
        lappend path $x_to $y_to
        set path_$edge $path
    }
    set polygon $path_out
    for {set i [expr {[llength $path_in] - 2}]} {$i >= 0} {incr i -2} {
        lappend polygon [lindex $path_in $i] [lindex $path_in $i+1]
    }
    return [spiral::clean $polygon]
}

# drop repeated and collinear vertices
proc spiral::clean {polygon} {
    set points [list]
    foreach {x y} $polygon {
        if {[llength $points] && [lindex $points end-1] == $x && [lindex $points end] == $y} continue
        lappend points $x $y
    }
    if {[lindex $points 0] == [lindex $points end-1] && [lindex $points 1] == [lindex $points end]} {
        set points [lrange $points 0 end-2]
    }
    set count [expr {[llength $points] / 2}]
    set kept [list]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lrange $points [expr {2 * (($i + $count - 1) % $count)}] end] xa ya
        lassign [lrange $points [expr {2 * $i}] end] xb yb
        lassign [lrange $points [expr {2 * (($i + 1) % $count)}] end] xc yc
        if {($xb - $xa) * ($yc - $yb) - ($yb - $ya) * ($xc - $xb) != 0} {
            lappend kept $xb $yb
        }
    }
    return $kept
}

proc spiral::mirror_y {polygon} {
    set mirrored [list]
    foreach {x y} $polygon {
        lappend mirrored $x [expr {-$y}]
    }
    return $mirrored
}

proc spiral::rect {x0 y0 x1 y1} {
    return [list [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]]
}

# shapes in grid units: polygons and boxes per Magic type, leads and marker
proc spiral::plan {geometry} {
    variable margin
    variable lead_out
    variable grid

    set units [spiral::check $geometry]
    dict with units {}
    set rings [spiral::rings $W $S $R $N]
    set cross [spiral::crossover $W $S]
    set gap [spiral::lead_gap $S]
    set P [dict get $cross P]

    # cut on each side of each ring: {left_end right_start} or none
    for {set k 0} {$k < $N} {incr k} {
        set cut($k,top) {}
        set cut($k,bottom) {}
    }
    set pairs [list]
    for {set outer [expr {$N - 1}]; set side top} {$outer >= 1} {incr outer -1} {
        set inner [expr {$outer - 1}]
        lappend pairs $outer $side
        set cut($outer,$side) [list [dict get $cross outer_left_end] [dict get $cross outer_right_start]]
        set cut($inner,$side) [list [dict get $cross inner_left_end] [dict get $cross inner_right_start]]
        set side [expr {$side eq "top" ? "bottom" : "top"}]
    }
    set last [expr {$N - 1}]
    set cut($last,bottom) [list [expr {-$gap / 2}] [expr {$gap / 2}]]

    set polygons [list]
    set boxes [list]

    # rings
    for {set k 0} {$k < $N} {incr k} {
        set ring [lindex $rings $k]
        set top $cut($k,top)
        set bottom $cut($k,bottom)
        if {[llength $top] && [llength $bottom]} {
            lappend polygons metal7 [spiral::piece $ring top [lindex $top 0] bottom [lindex $bottom 0]]
            lappend polygons metal7 [spiral::piece $ring bottom [lindex $bottom 1] top [lindex $top 1]]
        } elseif {[llength $top]} {
            lappend polygons metal7 [spiral::piece $ring top [lindex $top 0] top [lindex $top 1]]
        } else {
            lappend polygons metal7 [spiral::piece $ring bottom [lindex $bottom 1] bottom [lindex $bottom 0]]
        }
    }

    # crossovers: TopMetal2 bridge from outer left to inner right, TopMetal1 underpass mirrored
    set c1 [dict get $cross c1]
    set c2 [dict get $cross c2]
    set landing [dict get $cross landing]
    foreach {outer side} $pairs {
        set a [dict get [lindex $rings $outer-1] in]
        set bridge [list \
            [expr {$c1 - $P - $W}] [expr {$a + $P + $W}] \
            [expr {$c2 - $P - $W}] [expr {$a + $P + $W}] \
            $c2 $a \
            $c1 $a]
        set underpass [list \
            [expr {[dict get $cross inner_left_end] - $landing}] $a \
            [expr {-$c1}] $a \
            [expr {$P - $c1}] [expr {$a + $P}] \
            [expr {[dict get $cross outer_right_start] + $landing}] [expr {$a + $P}] \
            [expr {[dict get $cross outer_right_start] + $landing}] [expr {$a + $P + $W}] \
            [expr {-($c2 - $P - $W)}] [expr {$a + $P + $W}] \
            [expr {$W - $c2}] [expr {$a + $W}] \
            [expr {[dict get $cross inner_left_end] - $landing}] [expr {$a + $W}]]
        set vias [list \
            [spiral::rect [expr {[dict get $cross inner_left_end] - $landing}] $a [dict get $cross inner_left_end] [expr {$a + $W}]] \
            [spiral::rect [dict get $cross outer_right_start] [expr {$a + $P}] [expr {[dict get $cross outer_right_start] + $landing}] [expr {$a + $P + $W}]]]
        if {$side eq "bottom"} {
            set bridge [spiral::mirror_y $bridge]
            set underpass [spiral::mirror_y $underpass]
            set vias [lmap via $vias {
                lassign $via x0 y0 x1 y1
                spiral::rect $x0 [expr {-$y0}] $x1 [expr {-$y1}]
            }]
        }
        lappend polygons metal7 [spiral::clean $bridge] metal6 [spiral::clean $underpass]
        foreach via $vias {
            lappend boxes via6 $via
        }
    }

    # leads straight down from the outer ring, LA on the left
    set outer [lindex $rings end]
    set marker_r [expr {[dict get $outer out] + round($margin / $grid)}]
    set marker_c [expr {round($marker_r * sqrt(2))}]
    set lead_end [expr {-$marker_r - round($lead_out / $grid)}]
    set half [expr {$gap / 2}]
    set leads [dict create \
        LA [spiral::rect [expr {-$half - $W}] $lead_end [expr {-$half}] [expr {-[dict get $outer in]}]] \
        LB [spiral::rect $half $lead_end [expr {$half + $W}] [expr {-[dict get $outer in]}]]]
    dict for {name lead} $leads {
        lappend boxes metal7 $lead
    }

    # marker octagon, also the well block under the spiral
    set f [expr {$marker_c - $marker_r}]
    set marker [list $f -$marker_r $marker_r [expr {-$f}] $marker_r $f $f $marker_r \
        [expr {-$f}] $marker_r -$marker_r $f -$marker_r [expr {-$f}] [expr {-$f}] -$marker_r]
    lappend polygons inductor $marker pblock $marker

    return [dict create polygons $polygons boxes $boxes leads $leads \
        marker $marker marker_edge [expr {-$marker_r}] units $units]
}

proc spiral::um {value} {
    variable grid
    return [format %.3fum [expr {$value * $grid}]]
}

# draws in the edit cell; returns the marker radius and the leads' ends outside it, in um
proc spiral::draw {geometry} {
    variable grid
    set plan [spiral::plan $geometry]

    foreach {type polygon} [dict get $plan polygons] {
        polygon $type {*}[lmap value $polygon {spiral::um $value}]
    }
    foreach {type rect} [dict get $plan boxes] {
        box {*}[lmap value $rect {spiral::um $value}]
        paint $type
    }

    # lead labels on the marker edge, for marks.py
    set edge [dict get $plan marker_edge]
    set ends [dict create]
    dict for {name lead} [dict get $plan leads] {
        lassign $lead x0 y0 x1 y1
        set x [expr {($x0 + $x1) / 2}]
        box [spiral::um $x] [spiral::um $edge] [spiral::um $x] [spiral::um $edge]
        label IND_$name c metal7
        dict set ends $name [lmap value [list $x0 $y0 $x1 $y0] {expr {$value * $grid}}]
    }
    box 0 0 0 0
    return [dict create marker_radius [expr {-$edge * $grid}] leads $ends]
}
