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
