namespace eval okanotch::layout {
    variable keys {w s d nr_r}
}

proc okanotch::layout::magicrc {} {
    set rc [file join [okanotch::kit] libs.tech magic ihp-sg13g2.magicrc]
    if {![file readable $rc]} {
        error "no Magic start-up file $rc"
    }
    return $rc
}

proc okanotch::layout::python {} {
    global env
    if {![info exists env(PYTHON_EXE)] || $env(PYTHON_EXE) eq ""} {
        error "PYTHON_EXE is not set: it names the Python that has the klayout module"
    }
    if {[auto_execok $env(PYTHON_EXE)] eq ""} {
        error "PYTHON_EXE ($env(PYTHON_EXE)) is not an executable"
    }
    return $env(PYTHON_EXE)
}

proc okanotch::layout::tool {name} {
    if {[auto_execok $name] eq ""} {
        error "$name is not on PATH"
    }
    return $name
}

proc okanotch::layout::fresh {folder} {
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# cell name such as w6_s2p1_d120_n5
proc okanotch::layout::name {geometry} {
    if {[catch {dict size $geometry}]} {
        return spiral_[format %08x [zlib crc32 $geometry]]
    }
    set parts [list]
    foreach key {w s d nr_r} tag {w s d n} {
        if {![dict exists $geometry $key]} {
            lappend parts ${tag}x
            continue
        }
        lappend parts $tag[string map {. p - m + {}} [dict get $geometry $key]]
    }
    set name [join $parts _]
    if {![regexp {^[A-Za-z0-9_]+$} $name]} {
        set name spiral_[format %08x [zlib crc32 $geometry]]
    }
    return $name
}

# lone spiral drawn in build/layout/spiral/NAME, returns its GDS
proc okanotch::layout::spiral {geometry {name ""}} {
    global env
    variable ::okanotch::root
    if {$name eq ""} {
        set name [okanotch::layout::name $geometry]
    }
    if {![regexp {^[A-Za-z0-9_]+$} $name]} {
        error "spiral name '$name' is not letters, digits and underscores"
    }
    set folder [fresh [file join $root build layout spiral $name]]
    set rc [magicrc]
    set python [python]
    tool magic

    set magic_gds [file join $folder ${name}_magic.gds]
    set gds [file join $folder $name.gds]
    set saved [array get env SPIRAL_*]
    set env(SPIRAL_GEOMETRY) $geometry
    set env(SPIRAL_CELL) $name
    set env(SPIRAL_GDS) $magic_gds
    set here [pwd]
    cd $folder
    set status [catch {exec magic -dnull -noconsole -rcfile $rc [file join $root layout spiral_one.tcl] \
        < /dev/null > magic.log 2>@1}]
    cd $here
    foreach variable {SPIRAL_GEOMETRY SPIRAL_CELL SPIRAL_GDS} {
        unset -nocomplain env($variable)
    }
    array set env $saved

    set log [file join $folder magic.log]
    if {$status || ![file exists $magic_gds]} {
        set reason "see $log"
        if {[file readable $log]} {
            foreach line [split [okanotch::read $log] \n] {
                if {[string match "spiral_one.tcl: *" $line]} {
                    set reason [string range $line 16 end]
                }
            }
        }
        error "spiral generator: $reason"
    }

    if {[catch {exec $python [file join $root layout marks.py] $magic_gds $gds 2>@1} message]} {
        error "marks.py failed on $magic_gds: $message"
    }
    return $gds
}

# least inner diameter in um that layout/spiral.tcl draws, from the generator itself
proc okanotch::layout::least_diameter {w s nr_r} {
    variable ::okanotch::root
    set generator [interp create]
    set status [catch {
        $generator eval [list source [file join $root layout spiral.tcl]]
        $generator eval [list spiral::least_diameter $w $s $nr_r]
    } result]
    interp delete $generator
    if {$status} {
        error $result
    }
    return $result
}

# inductors that the kit's deck extracts, as {w s d nr_r} in um
proc okanotch::layout::inductors {gds {topcell ""}} {
    variable ::okanotch::root
    if {![file readable $gds]} {
        error "no layout $gds"
    }
    set python [python]
    set deck [file join [okanotch::kit] libs.tech klayout tech lvs run_lvs.py]
    if {![file readable $deck]} {
        error "no kit LVS deck $deck"
    }
    set cell [file rootname [file tail $gds]]
    set folder [fresh [file join $root build layout net $cell]]
    set command [list $python $deck --layout=[file normalize $gds] --net_only --run_dir=$folder]
    if {$topcell ne ""} {
        lappend command --topcell=$topcell
    }
    set log [file join $folder run.log]
    if {[catch {exec {*}$command < /dev/null > $log 2>@1}]} {
        error "kit LVS deck failed on $gds, see $log"
    }
    set netlists [glob -nocomplain -directory $folder *_extracted.cir]
    if {[llength $netlists] != 1} {
        error "kit LVS deck wrote [llength $netlists] extracted netlists for $gds, see $log"
    }
    set devices [parse_inductors [okanotch::read [lindex $netlists 0]]]
    if {![llength $devices]} {
        error "kit LVS deck found no inductor in $gds, see [lindex $netlists 0]"
    }
    return $devices
}

# inductor lines of an extracted netlist, continuations joined
proc okanotch::layout::parse_inductors {text} {
    variable keys
    set lines [list]
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set devices [list]
    foreach line $lines {
        set first [string index [string trimleft $line] 0]
        if {$first in {* .} || ![regexp -nocase {inductor} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set at [lsearch -exact -nocase $words inductor]
        if {$at < 3} {
            error "unreadable inductor line: $line"
        }
        set device [dict create]
        foreach word [lrange $words $at+1 end] {
            if {![regexp {^([A-Za-z_]+)=(\S+)$} $word -> key value]} {
                error "unreadable parameter '$word' in inductor line: $line"
            }
            set key [string tolower $key]
            if {$key ni $keys} {
                error "unknown parameter '$key' in inductor line: $line"
            }
            set number [okanotch::number $value]
            if {$key eq "nr_r"} {
                dict set device $key $number
            } else {
                dict set device $key [expr {round($number * 1e12) / 1e6}]
            }
        }
        foreach key $keys {
            if {![dict exists $device $key]} {
                error "inductor line lacks $key: $line"
            }
        }
        lappend devices $device
    }
    return $devices
}

# relative differences over 1% between a measured and a drawn geometry
proc okanotch::layout::differences {measured drawn {tolerance 0.01}} {
    variable keys
    set differences [list]
    foreach key $keys {
        if {![dict exists $measured $key] || ![dict exists $drawn $key]} {
            lappend differences "$key missing"
            continue
        }
        set a [dict get $measured $key]
        set b [dict get $drawn $key]
        if {abs($a - $b) > $tolerance * abs($b)} {
            lappend differences "$key $a against $b"
        }
    }
    return $differences
}

# geometry dict at the top of layout/spiral_test.tcl
proc okanotch::layout::test_cell_geometry {} {
    variable ::okanotch::root
    set path [file join $root layout spiral_test.tcl]
    set command ""
    foreach line [split [okanotch::read $path] \n] {
        if {$command eq "" && ([string trim $line] eq "" || [string match #* [string trim $line]])} {
            continue
        }
        append command $line \n
        if {[info complete $command]} break
    }
    set reader [interp create -safe]
    set status [catch {$reader eval $command} result]
    interp delete $reader
    if {$status || ![regexp {^\s*set\s+inductors\s} $command] || [catch {dict create {*}$result} inductors]} {
        error "the first command of $path does not set the inductors dict"
    }
    return $inductors
}
