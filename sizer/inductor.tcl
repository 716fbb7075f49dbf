namespace eval okanotch::inductor {
    variable keys {w s d nr_r}
    variable library [file join $okanotch::root models inductor2.spice]
    variable build [file join $okanotch::root build inductor]
    variable runs 0

    # TopMetal2 thickness in um, for the segment self inductance
    variable thickness 3.0
}

proc okanotch::inductor::check {geometry} {
    variable keys
    if {[catch {dict size $geometry} size]} {
        error "inductor geometry is not a dict of w s d nr_r (um): \"$geometry\""
    }
    if {2 * $size != [llength $geometry]} {
        error "inductor geometry gives a key twice: \"$geometry\""
    }
    foreach key [dict keys $geometry] {
        if {$key ni $keys} {
            error "inductor geometry has an unknown key \"$key\" (the keys are w s d nr_r, in um)"
        }
    }
    foreach key $keys {
        if {![dict exists $geometry $key]} {
            error "inductor geometry has no $key (the keys are w s d nr_r, in um)"
        }
        set value [dict get $geometry $key]
        if {![okanotch::finite $value]} {
            error "inductor geometry: $key is not a number: \"$value\""
        }
    }
    foreach key {w s d} {
        set value [dict get $geometry $key]
        if {$value <= 0} {
            error "inductor geometry: $key must be greater than 0 um, got $value"
        }
    }
    set turns [dict get $geometry nr_r]
    if {$turns < 1 || $turns != floor($turns)} {
        error "inductor geometry: nr_r must be a whole number of at least 1, got $turns"
    }
    return $geometry
}

proc okanotch::inductor::Options {arguments defaults} {
    set options [okanotch::options $arguments $defaults]
    dict for {name value} $options {
        if {![okanotch::finite $value]} {
            error "option $name is not a number: \"$value\""
        }
    }
    return $options
}

proc okanotch::inductor::Instance {geometry {sub 1}} {
    set words [list inductor2]
    foreach key {w s d} {
        lappend words $key=[format %.12g [expr {[dict get $geometry $key] * 1e-6}]]
    }
    lappend words nr_r=[expr {int([dict get $geometry nr_r])}] sub=$sub
    return [join $words]
}

proc okanotch::inductor::Parameters {geometry} {
    set words [list .param]
    foreach key {w s d} {
        lappend words $key=[format %.12g [expr {[dict get $geometry $key] * 1e-6}]]
    }
    lappend words n=[expr {int([dict get $geometry nr_r])}]
    return [join $words]
}

# ngspice run in its own folder
proc okanotch::inductor::Spice {kind deck} {
    variable build
    variable runs
    set run [file join $build $kind-[pid]-[incr runs]]
    file delete -force $run
    okanotch::ngspice::run $run $deck
    return $run
}

proc okanotch::inductor::model {geometry args} {
    check $geometry
    set options [Options $args {-temp 27}]
    set temperature [dict get $options -temp]
    variable library

    set names {l cs cox csub rsub length area sidewall}
    set deck [list "inductor2 model evaluation" ".include \"$library\"" [Parameters $geometry]]
    foreach name $names {
        if {$name eq "sidewall"} {
            lappend deck "V$name $name 0 {ind2_sidewall(w,s)}"
        } else {
            lappend deck "V$name $name 0 {ind2_$name\(w,s,d,n)}"
        }
    }
    lappend deck \
        "X1 la 0 0 [Instance $geometry 0]" \
        "I1 0 la 1" \
        ".temp $temperature" \
        ".control" \
        "set num_threads=1" \
        "op" \
        "set numdgt=15" \
        "print [join [lmap name $names {string cat v( $name )}]] v(la) > values.txt" \
        ".endc" \
        ".end"
    set run [Spice model [join $deck \n]]

    set values [Values [file join $run values.txt] [list {*}$names la]]
    dict set values rdc [dict get $values la]
    dict unset values la

    # length and area in um
    dict set values length [expr {[dict get $values length] * 1e6}]
    dict set values area [expr {[dict get $values area] * 1e12}]
    return $values
}

# print output of ngspice, one "v(NAME) = VALUE" a line
proc okanotch::inductor::Values {file names} {
    if {![file exists $file]} {
        error "ngspice wrote no values: $file is missing"
    }
    set channel [open $file]
    set text [read $channel]
    close $channel
    set values [dict create]
    foreach line [split [string trim $text] \n] {
        if {![regexp {^v\((\w+)\) = (\S+)$} [string trim $line] -> name value] || ![okanotch::finite $value]} {
            error "unparsed line in $file: \"$line\""
        }
        if {$name ni $names || [dict exists $values $name]} {
            error "unexpected value in $file: \"$line\""
        }
        dict set values $name [expr {double($value)}]
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "ngspice gave no value for $name in $file"
        }
    }
    return $values
}

# wrdata output of ngspice, a fixed number of columns and rows
proc okanotch::inductor::Table {file columns rows} {
    if {![file exists $file]} {
        error "ngspice wrote no data: $file is missing"
    }
    set channel [open $file]
    set text [read $channel]
    close $channel
    set table [list]
    foreach line [split [string trim $text] \n] {
        if {[catch {llength $line} count] || $count != $columns} {
            error "unparsed line in $file: \"$line\""
        }
        foreach value $line {
            if {![okanotch::finite $value]} {
                error "unparsed line in $file: \"$line\""
            }
        }
        lappend table [lmap value $line {expr {double($value)}}]
    }
    if {[llength $table] != $rows} {
        error "$file holds [llength $table] rows, expected $rows"
    }
    return $table
}

# one-port response
proc okanotch::inductor::oneport {geometry args} {
    check $geometry
    set options [Options $args {-sub 1 -temp 27 -start 0.1e9 -stop 30e9 -points 300}]
    dict with options {}
    if {${-sub} ni {0 1}} {
        error "option -sub must be 0 or 1, got ${-sub}"
    }
    # ngspice 45 writes a single point for a linear sweep of two
    if {${-points} < 3 || ${-points} != floor(${-points})} {
        error "option -points must be a whole number of at least 3, got ${-points}"
    }
    if {${-start} <= 0 || ${-stop} <= ${-start}} {
        error "the sweep needs 0 < -start < -stop, got ${-start} and ${-stop}"
    }
    set points [expr {int(${-points})}]
    variable library

    # LB and the substrate grounded, LA driven
    set deck [join [list \
        "inductor2 one-port" \
        ".include \"$library\"" \
        "X1 la 0 0 [Instance $geometry ${-sub}]" \
        "V1 la 0 dc 0 ac 1" \
        ".temp ${-temp}" \
        ".control" \
        "set num_threads=1" \
        "ac lin $points ${-start} ${-stop}" \
        "let z = -1/i(v1)" \
        "let zr = real(z)" \
        "let zi = imag(z)" \
        "set wr_singlescale" \
        "wrdata zin.txt zr zi" \
        ".endc" \
        ".end"] \n]
    set run [Spice oneport $deck]

    return [Table [file join $run zin.txt] 3 $points]
}

proc okanotch::inductor::Response {response} {
    if {[llength $response] < 2} {
        error "an impedance response needs at least two points {frequency re im}"
    }
    set previous -Inf
    foreach point $response {
        if {[llength $point] != 3} {
            error "an impedance point must be {frequency re im}, got \"$point\""
        }
        foreach value $point {
            if {![okanotch::finite $value]} {
                error "an impedance point must be {frequency re im}, got \"$point\""
            }
        }
        if {[lindex $point 0] <= $previous} {
            error "the frequencies of an impedance response must rise, got [lindex $point 0] after $previous"
        }
        set previous [lindex $point 0]
    }
}

proc okanotch::inductor::at {response frequency} {
    Response $response
    if {![okanotch::finite $frequency]} {
        error "frequency is not a number: \"$frequency\""
    }
    set first [lindex $response 0 0]
    set last [lindex $response end 0]
    if {$frequency < $first || $frequency > $last} {
        error "frequency $frequency Hz is outside the response ($first to $last Hz)"
    }
    foreach point [lrange $response 1 end] previous [lrange $response 0 end-1] {
        lassign $previous f0 r0 x0
        lassign $point f1 r1 x1
        if {$frequency <= $f1} break
    }
    set fraction [expr {($frequency - $f0) / ($f1 - $f0)}]
    set re [expr {$r0 + $fraction * ($r1 - $r0)}]
    set im [expr {$x0 + $fraction * ($x1 - $x0)}]
    set omega [expr {2 * acos(-1) * $frequency}]
    if {$re <= 0} {
        error "the real part of the impedance is $re ohm at $frequency Hz, so Q is not defined"
    }
    return [dict create re $re im $im l [expr {$im / $omega}] q [expr {$im / $re}]]
}

proc okanotch::inductor::srf {response} {
    Response $response
    lassign [lindex $response 0] f0 - x0
    if {$x0 <= 0} {
        error "the impedance is not inductive at the first frequency $f0 Hz"
    }
    foreach point [lrange $response 1 end] {
        lassign $point f1 - x1
        if {$x1 <= 0} {
            return [expr {$f0 + ($f1 - $f0) * $x0 / ($x0 - $x1)}]
        }
        set f0 $f1
        set x0 $x1
    }
    error "no self-resonance below $f0 Hz"
}

# segment summation
proc okanotch::inductor::Segments {geometry} {
    set w [dict get $geometry w]
    set s [dict get $geometry s]
    set d [dict get $geometry d]
    set pitch [expr {$w + $s}]
    set side [expr {tan(acos(-1) / 8)}]
    set segments [list]
    for {set ring 0} {$ring < int([dict get $geometry nr_r])} {incr ring} {
        set apothem [expr {($d + $w) / 2 + $ring * $pitch}]
        set half [expr {$apothem * $side}]
        for {set k 0} {$k < 8} {incr k} {
            set angle [expr {$k * acos(-1) / 4}]
            set cx [expr {$apothem * cos($angle)}]
            set cy [expr {$apothem * sin($angle)}]
            set ux [expr {-sin($angle)}]
            set uy [expr {cos($angle)}]
            lappend segments [list \
                [expr {$cx - $half * $ux}] [expr {$cy - $half * $uy}] \
                [expr {$cx + $half * $ux}] [expr {$cy + $half * $uy}]]
        }
    }
    return $segments
}

proc okanotch::inductor::Atanh {x} {
    return [expr {0.5 * log((1 + $x) / (1 - $x))}]
}

proc okanotch::inductor::Distance {x0 y0 x1 y1} {
    return [expr {hypot($x1 - $x0, $y1 - $y0)}]
}

# Greenhouse's geometric mean distance of two strips of width w
proc okanotch::inductor::Gmd {distance width} {
    set ratio [expr {($width / $distance) ** 2}]
    set series 0.0
    set power $ratio
    foreach divisor {12 60 168 360 660} {
        set series [expr {$series + $power / $divisor}]
        set power [expr {$power * $ratio}]
    }
    return [expr {$distance * exp(-$series)}]
}

proc okanotch::inductor::Parallel {z distance} {
    set x [expr {abs($z) / $distance}]
    return [expr {abs($z) * log($x + sqrt($x * $x + 1)) - hypot($z, $distance)}]
}

proc okanotch::inductor::Mutual {first second width} {
    variable thickness
    lassign $first px0 py0 px1 py1
    lassign $second qx0 qy0 qx1 qy1
    set l [Distance $px0 $py0 $px1 $py1]
    set m [Distance $qx0 $qy0 $qx1 $qy1]
    set ux [expr {($px1 - $px0) / $l}]
    set uy [expr {($py1 - $py0) / $l}]
    set vx [expr {($qx1 - $qx0) / $m}]
    set vy [expr {($qy1 - $qy0) / $m}]
    set cosine [expr {$ux * $vx + $uy * $vy}]
    set cross [expr {$ux * $vy - $uy * $vx}]

    # parallel strips, Greenhouse
    if {abs($cross) < 1e-9} {
        set distance [expr {abs(($qx0 - $px0) * $uy - ($qy0 - $py0) * $ux)}]
        if {$distance < 1e-9 * $l} {
            # pieces of one strip, Greenhouse's distance of a bar from itself
            set distance [expr {0.2235 * ($width + $thickness)}]
        } else {
            set distance [Gmd $distance $width]
        }
        set a1 0.0
        set b1 $l
        set a2 [expr {($qx0 - $px0) * $ux + ($qy0 - $py0) * $uy}]
        set b2 [expr {($qx1 - $px0) * $ux + ($qy1 - $py0) * $uy}]
        if {$a2 > $b2} {
            lassign [list $b2 $a2] a2 b2
        }
        set sum [expr {[Parallel [expr {$b1 - $a2}] $distance] + [Parallel [expr {$a1 - $b2}] $distance]
            - [Parallel [expr {$b1 - $b2}] $distance] - [Parallel [expr {$a1 - $a2}] $distance]}]
        return [expr {($cosine > 0 ? 1 : -1) * 1e-13 * $sum}]
    }

    # filaments at an angle in one plane, Grover
    set alpha [expr {(($qx0 - $px0) * $vy - ($qy0 - $py0) * $vx) / $cross}]
    set ox [expr {$px0 + $alpha * $ux}]
    set oy [expr {$py0 + $alpha * $uy}]
    set mu [expr {($px0 - $ox) * $ux + ($py0 - $oy) * $uy}]
    set nu [expr {($qx0 - $ox) * $vx + ($qy0 - $oy) * $vy}]
    set r1 [Distance $px1 $py1 $qx1 $qy1]
    set r2 [Distance $px1 $py1 $qx0 $qy0]
    set r3 [Distance $px0 $py0 $qx0 $qy0]
    set r4 [Distance $px0 $py0 $qx1 $qy1]
    set sum 0.0
    # a term whose factor is zero belongs to filaments that meet at a corner
    foreach {factor argument sign} [list \
            [expr {$mu + $l}] [expr {$m / ($r1 + $r2)}] 1 \
            [expr {$nu + $m}] [expr {$l / ($r1 + $r4)}] 1 \
            $mu [expr {$m / ($r3 + $r4)}] -1 \
            $nu [expr {$l / ($r2 + $r3)}] -1] {
        if {abs($factor) > 1e-9 * ($l + $m)} {
            set sum [expr {$sum + $sign * $factor * [Atanh $argument]}]
        }
    }
    return [expr {1e-13 * 2 * $cosine * $sum}]
}

proc okanotch::inductor::greenhouse {geometry} {
    variable thickness
    check $geometry
    set width [dict get $geometry w]
    set segments [Segments $geometry]

    # self inductance of each segment, Greenhouse's bar
    set total 0.0
    foreach segment $segments {
        set l [Distance {*}$segment]
        set total [expr {$total + 2e-13 * $l * (log(2 * $l / ($width + $thickness)) + 0.50049
            + ($width + $thickness) / (3 * $l))}]
    }

    # every pair once, counted twice
    set count [llength $segments]
    for {set i 0} {$i < $count} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set total [expr {$total + 2 * [Mutual [lindex $segments $i] [lindex $segments $j] $width]}]
        }
    }
    return $total
}

# two-port S-parameters, 50 ohm
proc okanotch::inductor::twoport {geometry args} {
    check $geometry
    set options [Options $args {-explicit 0 -temp 27 -start 0.1e9 -stop 30e9 -points 300}]
    dict with options {}
    if {${-explicit} ni {0 1}} {
        error "option -explicit must be 0 or 1, got ${-explicit}"
    }
    # ngspice 45 writes a single point for a linear sweep of two
    if {${-points} < 3 || ${-points} != floor(${-points})} {
        error "option -points must be a whole number of at least 3, got ${-points}"
    }
    if {${-start} <= 0 || ${-stop} <= ${-start}} {
        error "the sweep needs 0 < -start < -stop, got ${-start} and ${-stop}"
    }
    set points [expr {int(${-points})}]
    variable library

    set deck [list "inductor2 two-port" ".include \"$library\""]
    if {${-explicit}} {
        # the substrate branches written out as the own extraction does
        set values [model $geometry -temp ${-temp}]
        lappend deck "X1 p1 p2 0 [Instance $geometry 0]"
        foreach lead {p1 p2} side {a b} {
            lappend deck \
                [format "Cox%s %s sub%s %.12g" $side $lead $side [dict get $values cox]] \
                [format "Rsub%s sub%s 0 %.12g" $side $side [dict get $values rsub]] \
                [format "Csub%s sub%s 0 %.12g" $side $side [dict get $values csub]]
        }
    } else {
        lappend deck "X1 p1 p2 0 [Instance $geometry 1]"
    }
    lappend deck \
        "V1 p1 0 dc 0 ac 1 portnum 1 z0 50" \
        "V2 p2 0 dc 0 ac 0 portnum 2 z0 50" \
        ".temp ${-temp}" \
        ".control" \
        "set num_threads=1" \
        "sp lin $points ${-start} ${-stop}" \
        "set wr_singlescale" \
        "wrdata s.txt S_1_1 S_2_1 S_1_2 S_2_2" \
        ".endc" \
        ".end"
    set run [Spice twoport [join $deck \n]]

    return [Table [file join $run s.txt] 9 $points]
}

# least eigenvalue of 1 - S'S over the sweep, negative for an active network
proc okanotch::inductor::passivity {response} {
    if {[llength $response] < 1} {
        error "an S-parameter response needs at least one point"
    }
    set least Inf
    foreach point $response {
        if {[llength $point] != 9} {
            error "an S-parameter point must be {frequency s11 s21 s12 s22} with real and imaginary parts, got \"$point\""
        }
        foreach value $point {
            if {![okanotch::finite $value]} {
                error "an S-parameter point must be {frequency s11 s21 s12 s22} with real and imaginary parts, got \"$point\""
            }
        }
        lassign $point - r11 i11 r21 i21 r12 i12 r22 i22
        set a [expr {1 - ($r11 * $r11 + $i11 * $i11 + $r21 * $r21 + $i21 * $i21)}]
        set d [expr {1 - ($r12 * $r12 + $i12 * $i12 + $r22 * $r22 + $i22 * $i22)}]
        set br [expr {-($r11 * $r12 + $i11 * $i12 + $r21 * $r22 + $i21 * $i22)}]
        set bi [expr {-($r11 * $i12 - $i11 * $r12 + $r21 * $i22 - $i21 * $r22)}]
        set lambda [expr {($a + $d) / 2 - sqrt((($a - $d) / 2) ** 2 + $br * $br + $bi * $bi)}]
        set least [expr {min($least, $lambda)}]
    }
    return $least
}

# SPICE number with an optional scale suffix
# inductor2 instances of a netlist, geometry in um
proc okanotch::inductor::netlist {file} {
    if {![file exists $file]} {
        error "no netlist $file"
    }
    set channel [open $file]
    set text [read $channel]
    close $channel

    # continuation lines
    set lines [list]
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set instances [dict create]
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set model [lsearch -nocase -exact $words inductor2]
        if {$model < 0 || ![string match -nocase x* [lindex $words 0]]} continue
        set name [string range [lindex $words 0] 1 end]
        if {$model != 4} {
            error "$file: instance X$name of inductor2 needs three terminals: \"$line\""
        }
        set geometry [dict create]
        foreach word [lrange $words 5 end] {
            if {![regexp {^(\w+)=(\S+)$} $word -> key value]} {
                error "$file: instance X$name has an unparsed parameter \"$word\""
            }
            set key [string tolower $key]
            if {$key eq "sub"} continue
            if {$key ni {w s d nr_r}} {
                error "$file: instance X$name has an unknown parameter \"$key\""
            }
            if {[catch {okanotch::number $value} number]} {
                error "$file: instance X$name: $number"
            }
            if {$key ne "nr_r"} {
                set number [format %.12g [expr {$number * 1e6}]]
            }
            dict set geometry $key [expr {double($number)}]
        }
        if {[catch {check $geometry} message]} {
            error "$file: instance X$name: $message"
        }
        dict set instances $name $geometry
    }
    return $instances
}

# path of the symmetric winding from LA to LB
# Each piece is {x0 y0 x1 y1 side ring}, ring 1 innermost. The path runs
# counterclockwise half a ring at a time inwards, once round the innermost
# ring and out again on the other halves, crossing over at the top and bottom.
proc okanotch::inductor::Half {apothem half ring} {
    set a $apothem
    set h [expr {$apothem * tan(acos(-1) / 8)}]
    if {$half eq "right"} {
        set corners [list 0 -$a $h -$a $a -$h $a $h $h $a 0 $a]
        set sides {bottom2 k7 k0 k1 top1}
    } else {
        set corners [list 0 $a -$h $a -$a $h -$a -$h -$h -$a 0 -$a]
        set sides {top2 k3 k4 k5 bottom1}
    }
    set pieces [list]
    foreach side $sides {x0 y0} [lrange $corners 0 end-2] {x1 y1} [lrange $corners 2 end] {
        if {$side eq ""} break
        lappend pieces [list [expr {double($x0)}] [expr {double($y0)}] [expr {double($x1)}] [expr {double($y1)}] $side $ring]
    }
    return $pieces
}

proc okanotch::inductor::Path {geometry} {
    set w [dict get $geometry w]
    set s [dict get $geometry s]
    set d [dict get $geometry d]
    set turns [expr {int([dict get $geometry nr_r])}]
    set other {right left left right}

    set inwards [list]
    set outwards [list]
    set half right
    for {set ring $turns} {$ring >= 2} {incr ring -1} {
        set apothem [expr {($d + $w) / 2 + ($ring - 1) * ($w + $s)}]
        lappend inwards {*}[Half $apothem $half $ring]
        set outwards [concat [Half $apothem [dict get $other $half] $ring] $outwards]
        set half [dict get $other $half]
    }
    set apothem [expr {($d + $w) / 2}]
    set innermost [concat [Half $apothem $half 1] [Half $apothem [dict get $other $half] 1]]
    return [concat $inwards $innermost $outwards]
}

# the winding as a network of pieces, one-port response like oneport
# Every piece has its partial self inductance, a mutual inductance with every
# other piece, its DC resistance and a share of the oxide capacitance by
# length. Facing pieces of adjacent rings are joined by the model's sidewall
# capacitance, and the ring ends at the lead gap by the same coefficient over
# w. The substrate is one Rsub parallel Csub for the whole spiral.
proc okanotch::inductor::distributed {geometry args} {
    variable thickness
    check $geometry
    set options [Options $args {-start 0.1e9 -stop 30e9 -points 300}]
    dict with options {}
    # ngspice 45 writes a single point for a linear sweep of two
    if {${-points} < 3 || ${-points} != floor(${-points})} {
        error "option -points must be a whole number of at least 3, got ${-points}"
    }
    if {${-start} <= 0 || ${-stop} <= ${-start}} {
        error "the sweep needs 0 < -start < -stop, got ${-start} and ${-stop}"
    }
    set points [expr {int(${-points})}]
    set w [dict get $geometry w]
    set s [dict get $geometry s]
    set values [model $geometry]
    set pieces [Path $geometry]
    set count [llength $pieces]

    set total 0.0
    foreach piece $pieces {
        set total [expr {$total + [Distance {*}[lrange $piece 0 3]]}]
    }

    # pieces in series from la to ground
    set lines [list "inductor2 as a network of pieces"]
    set selves [list]
    set ends [list]
    for {set i 0} {$i < $count} {incr i} {
        set length [Distance {*}[lrange [lindex $pieces $i] 0 3]]
        set self [expr {2e-13 * $length * (log(2 * $length / ($w + $thickness)) + 0.50049
            + ($w + $thickness) / (3 * $length))}]
        lappend selves $self
        set from [expr {$i == 0 ? "la" : "n$i"}]
        set to [expr {$i == $count - 1 ? "0" : "n[expr {$i + 1}]"}]
        lappend ends [list $from $to]
        set oxide [expr {[dict get $values cox] * $length / $total}]
        lappend lines \
            "L$i $from m$i [format %.12g $self]" \
            "R$i m$i $to [format %.12g [expr {0.011 * $length / $w}]]" \
            "Cfrom$i $from substrate [format %.12g $oxide]" \
            "Cto$i $to substrate [format %.12g $oxide]"
    }
    lappend lines \
        "Rsubstrate substrate 0 [format %.12g [expr {[dict get $values rsub] / 2}]]" \
        "Csubstrate substrate 0 [format %.12g [expr {2 * [dict get $values csub]}]]"

    # mutual inductance
    set k 0
    for {set i 0} {$i < $count} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set mutual [Mutual [lrange [lindex $pieces $i] 0 3] [lrange [lindex $pieces $j] 0 3] $w]
            set coupling [expr {$mutual / sqrt([lindex $selves $i] * [lindex $selves $j])}]
            lappend lines "K[incr k] L$i L$j [format %.12g $coupling]"
        }
    }

    # sidewall capacitance, half at each end of the facing pieces
    set sidewall [dict get $values sidewall]
    set c 0
    for {set i 0} {$i < $count} {incr i} {
        for {set j 0} {$j < $count} {incr j} {
            lassign [lindex $pieces $i] - - - - side ring
            lassign [lindex $pieces $j] - - - - other outer
            if {$side ne $other || $outer != $ring + 1} continue
            set length [expr {([Distance {*}[lrange [lindex $pieces $i] 0 3]]
                + [Distance {*}[lrange [lindex $pieces $j] 0 3]]) / 2}]
            set capacitance [format %.12g [expr {$sidewall * $length * 1e-6 / 2}]]
            foreach a [lindex $ends $i] b [lindex $ends $j] {
                if {$a ne $b} {
                    lappend lines "Cw[incr c] $a $b $capacitance"
                }
            }
        }
    }

    # ring ends facing across the lead gap
    lappend lines "Cend la 0 [format %.12g [expr {$sidewall * $w * 1e-6}]]"

    lappend lines \
        "V1 la 0 dc 0 ac 1" \
        ".control" \
        "set num_threads=1" \
        "ac lin $points ${-start} ${-stop}" \
        "let z = -1/i(v1)" \
        "let zr = real(z)" \
        "let zi = imag(z)" \
        "set wr_singlescale" \
        "wrdata zin.txt zr zi" \
        ".endc" \
        ".end"
    set run [Spice distributed [join $lines \n]]
    return [Table [file join $run zin.txt] 3 $points]
}
