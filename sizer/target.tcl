namespace eval okanotch::target {
    variable library [file join $okanotch::root models inductor2.spice]
    variable build [file join $okanotch::root build target]
    variable runs 0

    # run folders of this process's last search
    variable folders [list]

    # grid of the search, w and s in um
    variable turns {1 2 3 4 5 6 7 8 9 10}
    variable widths {2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 20 22 25}
    variable spaces {2 2.5 3 3.5 4 5 6 7 8 10 12}

    variable tolerance 0.01
    variable rounds 8
    variable jobs 3

    # geometries that one search may evaluate at most
    variable limit 25000

    # inductor2 instances in one deck
    # ngspice's time per instance grows with the deck, so decks of about 50
    # instances run faster in sum than one large deck.
    variable instances 50

    # sweep for the self-resonance in Hz, from one step up to the top
    variable step 20e6
    variable top 40e9

    # generator grid of w and s in um, d goes in steps of twice this
    variable grid 0.005
    variable leastWidth 2.0
    variable leastSpace 2.0

    variable least [dict create]
}

proc okanotch::target::Number {name value} {
    if {[catch {okanotch::number $value} number]} {
        error "option $name: $number"
    }
    return $number
}

proc okanotch::target::Whole {name value least most} {
    set number [Number $name $value]
    if {$number != floor($number) || $number < $least || $number > $most} {
        error "option $name must be a whole number from $least to $most, got $value"
    }
    return [expr {int($number)}]
}

proc okanotch::target::Defaults {} {
    variable turns
    variable widths
    variable spaces
    variable tolerance
    variable rounds
    variable jobs
    variable limit
    return [dict create -turns $turns -widths $widths -spaces $spaces -tolerance $tolerance \
        -rounds $rounds -jobs $jobs -limit $limit]
}

# widths or spaces in um, on the generator's grid
proc okanotch::target::Lengths {name values least} {
    variable grid
    if {[catch {llength $values} count] || $count == 0} {
        error "option $name needs a list of lengths in um, got \"$values\""
    }
    set lengths [list]
    foreach value $values {
        if {![okanotch::finite $value]} {
            error "option $name: \"$value\" is not a number of um"
        }
        if {$value < $least - 1e-9} {
            error "option $name: $value um is under the least $least um"
        }
        if {abs($value / $grid - round($value / $grid)) > 1e-6} {
            error "option $name: $value um is not a multiple of $grid um"
        }
        lappend lengths [expr {$value * 1}]
    }
    return [lsort -real -unique $lengths]
}

proc okanotch::target::Turns {values} {
    if {[catch {llength $values} count] || $count == 0} {
        error "option -turns needs a list of whole numbers, got \"$values\""
    }
    set turns [list]
    foreach value $values {
        if {![okanotch::finite $value] || $value < 1 || $value != floor($value)} {
            error "option -turns: \"$value\" is not a whole number of at least 1"
        }
        lappend turns [expr {int($value)}]
    }
    return [lsort -integer -unique $turns]
}

proc okanotch::target::Least {w s nr_r} {
    variable least
    set key [list $w $s $nr_r]
    if {![dict exists $least $key]} {
        dict set least $key [okanotch::layout::least_diameter $w $s $nr_r]
    }
    return [dict get $least $key]
}

proc okanotch::target::Geometry {triple units} {
    lassign $triple w s nr_r
    return [dict create w $w s $s d [expr {$units / 100.0}] nr_r $nr_r]
}

proc okanotch::target::Name {geometry} {
    dict with geometry {}
    return "w $w s $s d $d nr_r $nr_r"
}

proc okanotch::target::Nanohenry {value} {
    return [format %.4g [expr {$value * 1e9}]]
}

proc okanotch::target::Gigahertz {value} {
    return [format %.4g [expr {$value / 1e9}]]
}

# decks of inductor2 instances, LA driven, LB and the substrate grounded
proc okanotch::target::Deck {kind geometries frequency} {
    variable library
    variable step
    variable top
    set lines [list "inductor2 batch" ".include \"$library\"" ".temp 27"]
    set index 0
    foreach geometry $geometries {
        lappend lines \
            "X$index la$index 0 0 [okanotch::inductor::Instance $geometry 1]" \
            "V$index la$index 0 dc 0 ac 1"
        if {$kind eq "near"} {
            dict with geometry {}
            lappend lines [format "Vouter%d outer%d 0 dc {ind2_dout(%.12g,%.12g,%.12g,%d)}" \
                $index $index [expr {$w * 1e-6}] [expr {$s * 1e-6}] [expr {$d * 1e-6}] $nr_r]
        }
        incr index
    }
    lappend lines ".control" "set num_threads=1"
    set vectors [list]
    set outers [list]
    for {set i 0} {$i < $index} {incr i} {
        lappend vectors zr$i zi$i
        lappend outers v(outer$i)
    }
    if {$kind eq "near"} {
        # three points with the target frequency in the middle
        lappend lines "op" "set numdgt=15" "print [join $outers] > outer.txt" \
            [format "ac lin 3 %.12g %.12g" [expr {$frequency * 0.999}] [expr {$frequency * 1.001}]]
        set file near.txt
    } else {
        lappend lines [format "ac lin %d %.12g %.12g" [expr {round($top / $step)}] $step $top]
        set file sweep.txt
    }
    for {set i 0} {$i < $index} {incr i} {
        lappend lines "let zr$i = real(-1/i(v$i))" "let zi$i = imag(-1/i(v$i))"
    }
    lappend lines "set wr_singlescale" "wrdata $file [join $vectors]" ".endc" ".end"
    return [join $lines \n]
}

# decks of one round, each in its own folder under build/target
proc okanotch::target::Run {decks jobs} {
    variable build
    variable runs
    set folders [list]
    foreach deck $decks {
        lappend folders [file join $build [pid]-[incr runs]]
    }
    lappend [namespace current]::folders {*}$folders
    okanotch::ngspice::pool $folders $decks $jobs
    return $folders
}

# wrdata table of a batch, one frequency column and two columns an instance
proc okanotch::target::Table {file count rows} {
    if {![file readable $file]} {
        error "ngspice wrote no data: $file is missing"
    }
    set text [string trim [okanotch::read $file]]
    if {[regexp -nocase {[^-+0-9.e \t\n]} $text character]} {
        error "$file holds \"$character\", which belongs to no finite number"
    }
    set lines [split $text \n]
    if {[llength $lines] != $rows} {
        error "$file holds [llength $lines] rows, expected $rows"
    }
    set table [list]
    foreach line $lines {
        if {[llength $line] != 2 * $count + 1} {
            error "$file holds a row of [llength $line] values, expected [expr {2 * $count + 1}]"
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                error "unparsed value \"$value\" in $file"
            }
        }
        lappend table $line
    }
    return $table
}

# outer diameters printed by ngspice, in um
proc okanotch::target::Outers {file count} {
    if {![file readable $file]} {
        error "ngspice wrote no outer diameters: $file is missing"
    }
    set outers [dict create]
    foreach line [split [string trim [okanotch::read $file]] \n] {
        if {![regexp {^v\(outer(\d+)\) = (\S+)$} [string trim $line] -> index value]
                || ![okanotch::finite $value] || $index >= $count || [dict exists $outers $index]} {
            error "unparsed line in $file: \"$line\""
        }
        dict set outers $index [expr {double([format %.6f [expr {$value * 1e6}]])}]
    }
    if {[dict size $outers] != $count} {
        error "$file holds [dict size $outers] outer diameters, expected $count"
    }
    return [lmap index [lsort -integer [dict keys $outers]] {dict get $outers $index}]
}

# L, Q and the outer diameter of each geometry at the frequency
proc okanotch::target::Evaluate {geometries frequency jobs} {
    Batches near $geometries $frequency $jobs
}

# self-resonance of each geometry, with above 1 where the sweep holds no zero
proc okanotch::target::Resonate {geometries jobs} {
    Batches sweep $geometries 0 $jobs
}

proc okanotch::target::Batches {kind geometries frequency jobs} {
    variable instances
    variable step
    variable top
    if {![llength $geometries]} {
        return [list]
    }
    set groups [list]
    for {set first 0} {$first < [llength $geometries]} {incr first $instances} {
        lappend groups [lrange $geometries $first [expr {$first + $instances - 1}]]
    }
    set decks [lmap group $groups {Deck $kind $group $frequency}]
    set folders [Run $decks $jobs]

    set results [list]
    foreach group $groups folder $folders {
        set count [llength $group]
        if {$kind eq "near"} {
            set table [Table [file join $folder near.txt] $count 3]
            set outers [Outers [file join $folder outer.txt] $count]
            for {set i 0} {$i < $count} {incr i} {
                set response [lmap row $table {
                    list [lindex $row 0] [lindex $row [expr {2 * $i + 1}]] [lindex $row [expr {2 * $i + 2}]]
                }]
                set point [okanotch::inductor::at $response $frequency]
                dict set point outer [lindex $outers $i]
                lappend results $point
            }
        } else {
            set rows [expr {round($top / $step)}]
            set path [file join $folder sweep.txt]
            set table [Table $path $count $rows]
            for {set i 0} {$i < $count} {incr i} {
                lappend results [Resonance $table $i]
            }
            # the sweep data is large and read once
            file delete $path
        }
    }
    return $results
}

# first zero of the reactance through okanotch::inductor::srf
proc okanotch::target::Resonance {table index} {
    set re [expr {2 * $index + 1}]
    set im [expr {2 * $index + 2}]
    set row 0
    foreach line $table {
        if {[lindex $line $im] <= 0} break
        incr row
    }
    if {$row == [llength $table]} {
        return [dict create srf [expr {double([lindex $table end 0])}] above 1]
    }

    # the pair around the zero gives srf the same answer as the whole sweep
    set first [expr {max($row - 1, 0)}]
    set response [lmap line [lrange $table $first [expr {$first + 1}]] {
        list [lindex $line 0] [lindex $line $re] [lindex $line $im]
    }]
    return [dict create srf [okanotch::inductor::srf $response] above 0]
}

# triples of the grid that fit the outer diameter, with their range of d in 10 nm units
proc okanotch::target::Triples {turns widths spaces outer} {
    set triples [list]
    set smallest ""
    foreach nr_r $turns {
        foreach w $widths {
            foreach s $spaces {
                set least [Least $w $s $nr_r]
                set low [expr {round($least * 100)}]

                # the generator's rings: ring k has its inner edge at d/2 + k(w + s)
                set rings [expr {2 * $nr_r * $w + 2 * ($nr_r - 1) * $s}]
                set high [expr {int(floor(($outer - $rings) * 100 + 1e-6))}]
                set size [expr {$least + $rings}]
                if {$smallest eq "" || $size < [lindex $smallest 0]} {
                    set smallest [list $size [Geometry [list $w $s $nr_r] $low]]
                }
                if {$high >= $low} {
                    lappend triples [list $w $s $nr_r $low $high]
                }
            }
        }
    }
    if {![llength $triples]} {
        lassign $smallest size geometry
        return -code error -errorcode [list OKANOTCH TARGET FIT $size] \
            [format "no geometry of the grid fits inside an outer diameter of %g um: the smallest is %.2f um (%s)" \
                $outer $size [Name $geometry]]
    }
    return $triples
}

# Illinois steps on d for each triple of the grid, one batch of decks a round
proc okanotch::target::search {args} {
    variable folders
    variable leastWidth
    variable leastSpace
    set options [okanotch::options $args [dict merge [dict create -l "" -f "" -outer 250] [Defaults]]]
    lassign [Target [dict get $options -l] [dict get $options -f] [dict get $options -outer]] target frequency outer
    set tolerance [Number -tolerance [dict get $options -tolerance]]
    if {$tolerance <= 0 || $tolerance >= 1} {
        error "option -tolerance must lie between 0 and 1, got [dict get $options -tolerance]"
    }
    set rounds [Whole -rounds [dict get $options -rounds] 1 100]
    set jobs [Whole -jobs [dict get $options -jobs] 1 3]
    set limit [Whole -limit [dict get $options -limit] 1 1000000]
    set triples [Triples [Turns [dict get $options -turns]] \
        [Lengths -widths [dict get $options -widths] $leastWidth] \
        [Lengths -spaces [dict get $options -spaces] $leastSpace] $outer]
    set planned [expr {[llength $triples] * ($rounds + 2)}]
    if {$planned > $limit} {
        error "the search could evaluate $planned geometries ([llength $triples] of w, s and nr_r, $rounds rounds), more than the limit of $limit"
    }
    foreach folder $folders {
        file delete -force $folder
    }
    set folders [list]

    # every triple at its least and its largest d
    set geometries [list]
    set owners [list]
    set index 0
    foreach triple $triples {
        lassign $triple - - - low high
        foreach units [lsort -integer -unique [list $low $high]] {
            lappend geometries [Geometry $triple $units]
            lappend owners [list $index $units]
        }
        incr index
    }
    set results [Evaluate $geometries $frequency $jobs]
    set count [llength $geometries]
    set points [dict create]
    foreach owner $owners geometry $geometries result $results {
        lassign $owner index units
        dict lappend points $index [Point $geometry $result $target]
    }

    # triples whose L crosses the target between their least and largest d
    set active [dict create]
    dict for {index evaluated} $points {
        set low [lindex $evaluated 0]
        set high [lindex $evaluated end]
        if {[dict get $low g] < 0 && [dict get $high g] > 0} {
            dict set active $index [dict create lo $low hi $high side ""]
        }
    }

    set round 0
    while {$round < $rounds && [dict size $active]} {
        set geometries [list]
        set owners [list]
        dict for {index state} $active {
            set units [Step $state]
            if {$units eq "" || [Close [dict get $points $index] $target $tolerance]} {
                dict unset active $index
                continue
            }
            lappend geometries [Geometry [lrange [lindex $triples $index] 0 2] $units]
            lappend owners $index
        }
        if {![llength $geometries]} break
        set results [Evaluate $geometries $frequency $jobs]
        incr count [llength $geometries]
        incr round
        foreach index $owners geometry $geometries result $results {
            set point [Point $geometry $result $target]
            dict lappend points $index $point
            set state [dict get $active $index]
            if {[dict get $point g] == 0} {
                dict unset active $index
                continue
            }
            set kept [expr {[dict get $point g] < 0 ? "hi" : "lo"}]
            set moved [expr {$kept eq "hi" ? "lo" : "hi"}]
            dict set state $moved $point

            # Illinois: the end kept twice in a row counts half
            if {[dict get $state side] eq $kept && ![dict get $state $kept capacitive]} {
                dict set state $kept g [expr {[dict get $state $kept g] / 2}]
            }
            dict set state side $kept
            dict set active $index $state
        }
    }

    # the nearest point of each triple, and the reach of the grid
    set nearest [list]
    set below ""
    set above ""
    set capacitive 0
    dict for {index evaluated} $points {
        set best ""
        foreach point $evaluated {
            if {[dict get $point capacitive]} {
                incr capacitive
                continue
            }
            if {$best eq "" || abs([dict get $point l] - $target) < abs([dict get $best l] - $target)} {
                set best $point
            }
            if {[dict get $point g] < 0 && ($below eq "" || [dict get $point l] > [dict get $below l])} {
                set below $point
            }
            if {[dict get $point g] > 0 && ($above eq "" || [dict get $point l] < [dict get $above l])} {
                set above $point
            }
        }
        if {$best ne "" && abs([dict get $best l] - $target) <= $tolerance * $target} {
            lappend nearest $best
        }
    }

    set candidates [list]
    set resonances [Resonate [lmap point $nearest {dict get $point geometry}] $jobs]
    foreach point $nearest resonance $resonances {
        if {[dict get $resonance srf] <= $frequency} {
            error [format "ngspice gives %s a reactance that crosses zero at %.4g Hz, below %.4g Hz where it is positive" \
                [Name [dict get $point geometry]] [dict get $resonance srf] $frequency]
        }
        lappend candidates [dict merge [dict get $point geometry] \
            [dict filter $point key l q outer] $resonance]
    }
    return [dict create candidates $candidates count $count rounds $round \
        below $below above $above capacitive $capacitive triples [llength $triples]]
}

proc okanotch::target::Target {l f outer} {
    foreach {name value} [list -l $l -f $f] {
        if {$value eq ""} {
            error "a target needs -l (H) and -f (Hz), $name is missing"
        }
    }
    set target [Number -l $l]
    set frequency [Number -f $f]
    if {![okanotch::finite $outer]} {
        error "option -outer is not a number of um: \"$outer\""
    }
    if {$target <= 0} {
        error "option -l must be greater than 0 H, got $l"
    }
    if {$frequency <= 0} {
        error "option -f must be greater than 0 Hz, got $f"
    }
    if {$outer <= 0} {
        error "option -outer must be greater than 0 um, got $outer"
    }
    return [list $target $frequency $outer]
}

# one evaluated geometry, g its distance from the target, capacitive past resonance
proc okanotch::target::Point {geometry result target} {
    set capacitive [expr {[dict get $result im] <= 0}]
    set l [dict get $result l]
    return [dict create geometry $geometry units [expr {round([dict get $geometry d] * 100)}] \
        l $l q [dict get $result q] outer [dict get $result outer] capacitive $capacitive \
        g [expr {$capacitive ? 1.0 : $l - $target}]]
}

proc okanotch::target::Close {points target tolerance} {
    foreach point $points {
        if {![dict get $point capacitive] && abs([dict get $point l] - $target) <= $tolerance / 10 * $target} {
            return 1
        }
    }
    return 0
}

# next d in 10 nm units strictly inside the bracket, or "" when none is left
proc okanotch::target::Step {state} {
    set lo [dict get $state lo]
    set hi [dict get $state hi]
    set a [dict get $lo units]
    set b [dict get $hi units]
    if {$b - $a <= 1} {
        return ""
    }
    if {[dict get $hi capacitive]} {
        set units [expr {($a + $b) / 2}]
    } else {
        set ga [dict get $lo g]
        set gb [dict get $hi g]
        set units [expr {round($a + ($b - $a) * (-$ga) / ($gb - $ga))}]
    }
    return [expr {min(max($units, $a + 1), $b - 1)}]
}

# the candidate of best Q among those that meet the target
proc okanotch::target::pick {candidates args} {
    set options [okanotch::options $args [dict create -l "" -tolerance [dict get [Defaults] -tolerance] -srf 0 -outer 250]]
    if {[dict get $options -l] eq ""} {
        error "pick needs the target -l (H)"
    }
    set target [Number -l [dict get $options -l]]
    set tolerance [Number -tolerance [dict get $options -tolerance]]
    set bound [Number -srf [dict get $options -srf]]
    set outer [dict get $options -outer]
    if {![okanotch::finite $outer]} {
        error "option -outer is not a number of um: \"$outer\""
    }
    if {$target <= 0} {
        error "option -l must be greater than 0 H, got [dict get $options -l]"
    }
    if {![llength $candidates]} {
        error "no candidates to pick from"
    }

    set fitting [list]
    foreach candidate $candidates {
        Candidate $candidate
        if {abs([dict get $candidate l] - $target) <= $tolerance * $target
                && [dict get $candidate outer] <= $outer * (1 + 1e-9)} {
            lappend fitting $candidate
        }
    }
    if {![llength $fitting]} {
        return -code error -errorcode [list OKANOTCH TARGET NONE] \
            [format "no candidate has L within %g%% of %s nH inside an outer diameter of %g um" \
                [expr {$tolerance * 100}] [Nanohenry $target] $outer]
    }

    set best ""
    set highest ""
    foreach candidate $fitting {
        if {$highest eq "" || [dict get $candidate srf] > [dict get $highest srf]} {
            set highest $candidate
        }
        # Where the sweep holds no zero, srf is the sweep's top, which is below the true figure.
        if {[dict get $candidate srf] < $bound} continue
        if {$best eq "" || [dict get $candidate q] > [dict get $best q]
                || ([dict get $candidate q] == [dict get $best q]
                    && [dict get $candidate outer] < [dict get $best outer])} {
            set best $candidate
        }
    }
    if {$best eq ""} {
        set geometry [dict filter $highest key w s d nr_r]
        set qualifier [expr {[dict get $highest above] ? "above " : ""}]
        return -code error -errorcode [list OKANOTCH TARGET SRF [dict get $highest srf] $geometry] \
            [format "refused: a self-resonance of at least %s GHz is out of reach, the highest that the search found with L within %g%% of %s nH inside %g um is %s%.3f GHz (%s, L %.3f nH, Q %.2f, outer diameter %.2f um)" \
                [Gigahertz $bound] [expr {$tolerance * 100}] [Nanohenry $target] $outer \
                $qualifier [expr {[dict get $highest srf] / 1e9}] [Name $geometry] \
                [expr {[dict get $highest l] * 1e9}] [dict get $highest q] [dict get $highest outer]]
    }
    return $best
}

proc okanotch::target::Candidate {candidate} {
    set keys {w s d nr_r l q srf above outer}
    if {[catch {dict size $candidate} size] || 2 * $size != [llength $candidate]} {
        error "a candidate is not a dict of [join $keys {, }]: \"$candidate\""
    }
    foreach key $keys {
        if {![dict exists $candidate $key]} {
            error "a candidate has no $key: \"$candidate\""
        }
        if {![okanotch::finite [dict get $candidate $key]]} {
            error "a candidate's $key is not a number: \"$candidate\""
        }
    }
    if {[dict get $candidate above] ni {0 1}} {
        error "a candidate's above must be 0 or 1: \"$candidate\""
    }
}

# geometry of best Q at the target, or a refusal with the numbers
proc okanotch::target::size {args} {
    variable top
    set options [okanotch::options $args [dict create -l "" -f "" -srf 0 -outer 250 -turns "" -widths "" \
        -spaces "" -tolerance [dict get [Defaults] -tolerance] -rounds "" -jobs "" -limit ""]]
    lassign [Target [dict get $options -l] [dict get $options -f] [dict get $options -outer]] target frequency outer
    set bound [Number -srf [dict get $options -srf]]
    if {$bound < 0} {
        error "option -srf must be 0 or more Hz, got [dict get $options -srf]"
    }
    if {$frequency >= $top || $bound >= $top} {
        error "the sweep for the self-resonance ends at [Gigahertz $top] GHz, so -f and -srf must lie below it"
    }

    set arguments [list -l $target -f $frequency -outer $outer -tolerance [dict get $options -tolerance]]
    foreach name {-turns -widths -spaces -rounds -jobs -limit} {
        if {[dict get $options $name] ne ""} {
            lappend arguments $name [dict get $options $name]
        }
    }
    set tolerance [Number -tolerance [dict get $options -tolerance]]
    set found [search {*}$arguments]
    set candidates [dict get $found candidates]
    set count [dict get $found count]
    set request [format "%s nH at %s GHz" [Nanohenry $target] [Gigahertz $frequency]]

    if {![llength $candidates]} {
        set below [dict get $found below]
        set above [dict get $found above]
        if {$above eq "" && ![dict get $found capacitive]} {
            set reach [expr {$below eq "" ? "nothing" : "[Nanohenry [dict get $below l]] nH ([Name [dict get $below geometry]])"}]
            return -code error -errorcode [list OKANOTCH TARGET ABOVE [expr {$below eq "" ? 0 : [dict get $below l]}]] \
                "refused: $request is above the highest L that the grid reaches inside an outer diameter of $outer um, $reach, after $count geometries"
        }
        if {$below eq ""} {
            set reach [expr {$above eq "" ? "none is inductive at [Gigahertz $frequency] GHz" : "[Nanohenry [dict get $above l]] nH ([Name [dict get $above geometry]])"}]
            return -code error -errorcode [list OKANOTCH TARGET BELOW [expr {$above eq "" ? 0 : [dict get $above l]}]] \
                "refused: $request is below the lowest L that the grid reaches, $reach, after $count geometries"
        }
        set reach [expr {$above eq "" ? "a geometry past its self-resonance" : "[Nanohenry [dict get $above l]] nH ([Name [dict get $above geometry]])"}]
        return -code error -errorcode [list OKANOTCH TARGET NEAREST [dict get $below l] [expr {$above eq "" ? 0 : [dict get $above l]}]] \
            [format "refused: no geometry of the grid has L within %g%% of %s, the nearest are %s nH (%s) and %s, after %d geometries" \
                [expr {$tolerance * 100}] $request [Nanohenry [dict get $below l]] [Name [dict get $below geometry]] \
                $reach $count]
    }

    set best [pick $candidates -l $target -tolerance $tolerance -srf $bound -outer $outer]
    return [dict create geometry [dict filter $best key w s d nr_r] \
        l [dict get $best l] q [dict get $best q] srf [dict get $best srf] above [dict get $best above] \
        outer [dict get $best outer] frequency $frequency count $count candidates [llength $candidates] \
        triples [dict get $found triples] rounds [dict get $found rounds]]
}

proc okanotch::command_inductor {args} {
    package require cmdline
    set parsed [dict create l "" f "" srf 0 outer 250]
    set arguments $args
    while {[set status [cmdline::getopt arguments {l.arg f.arg srf.arg outer.arg} option value]] > 0} {
        dict set parsed $option $value
    }
    if {$status < 0} {
        error "okanotch inductor: $value (options are -l, -f, -srf and -outer)"
    }
    if {[llength $arguments]} {
        error "inductor takes no argument [lindex $arguments 0]"
    }
    set started [clock milliseconds]
    set result [target::size -l [dict get $parsed l] -f [dict get $parsed f] \
        -srf [dict get $parsed srf] -outer [dict get $parsed outer]]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

    set geometry [dict get $result geometry]
    set frequency [target::Gigahertz [dict get $result frequency]]
    set srf [format "%.3f GHz" [expr {[dict get $result srf] / 1e9}]]
    if {[dict get $result above]} {
        set srf "above $srf, the top of the sweep"
    }
    foreach key {w s d} {
        puts [format "%-22s %s um" $key [dict get $geometry $key]]
    }
    puts [format "%-22s %s" nr_r [dict get $geometry nr_r]]
    puts [format "%-22s %.3f nH" "L at $frequency GHz" [expr {[dict get $result l] * 1e9}]]
    puts [format "%-22s %.2f" "Q at $frequency GHz" [dict get $result q]]
    puts [format "%-22s %s" self-resonance $srf]
    puts [format "%-22s %.2f um" "outer diameter" [dict get $result outer]]
    puts [format "%-22s %d in %d rounds, %.1f s" geometries [dict get $result count] [dict get $result rounds] $seconds]
}
