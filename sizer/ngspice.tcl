namespace eval okanotch::ngspice {
    variable folders 0
    variable finished [list]
    variable output
    variable errorPatterns {
        {(?i)\merror\M}
        {(?i)\mfatal\M}
        {(?i)no such vector}
        {(?i)could not find}
        {(?i)not available or has zero length}
        {(?i)unknown (parameter|subckt|model)}
        {(?i)singular matrix}
        {(?i)timestep too small}
        {(?i)\mfailed\M}
    }
}

# a fresh run folder under build/AREA
proc okanotch::ngspice::folder {area kind} {
    variable folders
    file join $okanotch::root build $area $kind-[pid]-[incr folders]
}

# run folder with the kit's .spiceinit and the deck
proc okanotch::ngspice::prepare {folder deck} {
    set spiceinit [file join [okanotch::kit] libs.tech ngspice .spiceinit]
    if {![file readable $spiceinit]} {
        error "the kit's .spiceinit is missing ($spiceinit)"
    }
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    file delete -force $folder
    file mkdir $folder
    okanotch::write [file join $folder .spiceinit] "[okanotch::read $spiceinit]\nset num_threads=1\n"
    okanotch::write [file join $folder deck.spice] $deck\n
}

# run one deck in its own folder
proc okanotch::ngspice::run {folder deck} {
    prepare $folder $deck
    set here [pwd]
    cd $folder
    set status [catch {exec env PDK=ihp-sg13g2 ngspice -b -o deck.log deck.spice 2>@1} message]
    cd $here

    set path [file join $folder deck.log]
    if {$status} {
        error "ngspice failed in $folder: [lindex [split $message \n] 0]"
    }
    if {![file readable $path]} {
        error "ngspice wrote no log in $folder"
    }
    set log [okanotch::read $path]
    check $log $path
    return $log
}

# ngspice started in its run folder, output read through a pipe
proc okanotch::ngspice::start {folder deck} {
    prepare $folder $deck
    set here [pwd]
    cd $folder
    set status [catch {open "|env PDK=ihp-sg13g2 ngspice -b -o deck.log deck.spice 2>@1" r} channel]
    cd $here
    if {$status} {
        error "ngspice did not start in $folder: $channel"
    }
    fconfigure $channel -blocking 0
    return $channel
}

# bounded pool of runs, one folder each, every log checked
proc okanotch::ngspice::pool {folders decks jobs} {
    variable finished
    variable output
    set running [dict create]
    set next 0
    set failure ""
    set finished [list]
    while {([llength $decks] > $next && $failure eq "") || [dict size $running]} {
        while {$failure eq "" && [dict size $running] < $jobs && $next < [llength $decks]} {
            set folder [lindex $folders $next]
            if {[catch {start $folder [lindex $decks $next]} channel]} {
                set failure $channel
                break
            }
            fileevent $channel readable [list [namespace current]::Readable $channel]
            dict set running $channel $folder
            set output($channel) ""
            incr next
        }
        if {![dict size $running]} break
        vwait [namespace current]::finished
        set ended $finished
        set finished [list]
        foreach channel $ended {
            set folder [dict get $running $channel]
            dict unset running $channel
            fconfigure $channel -blocking 1
            set text $output($channel)
            unset output($channel)
            if {[catch {close $channel} message]} {
                set failure "ngspice failed in $folder: [lindex [split $message \n] 0]"
                continue
            }
            if {[catch {Finished $folder $text} message]} {
                set failure $message
            }
        }
    }
    if {$failure ne ""} {
        error $failure
    }
}

proc okanotch::ngspice::Readable {channel} {
    variable finished
    variable output
    append output($channel) [read $channel]
    if {[eof $channel]} {
        fileevent $channel readable {}
        lappend finished $channel
    }
}

proc okanotch::ngspice::Finished {folder text} {
    if {[string trim $text] ne ""} {
        check $text "the output of ngspice in $folder"
    }
    set log [file join $folder deck.log]
    if {![file readable $log]} {
        error "ngspice wrote no log in $folder"
    }
    check [okanotch::read $log] $log
}

# search the log whatever the exit status
proc okanotch::ngspice::check {log where} {
    variable errorPatterns
    foreach line [split $log \n] {
        foreach pattern $errorPatterns {
            if {[regexp $pattern $line]} {
                error "ngspice reported an error in $where: [string trim $line]"
            }
        }
    }
}

# figures printed as name = number
proc okanotch::ngspice::figures {log {expected {}}} {
    set figures [dict create]
    foreach line [split $log \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s+=\s+(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
                || [string match -nocase *inf* $value]} {
            error "ngspice printed $name = $value, which is not a finite number"
        }
        dict set figures $name $value
    }
    foreach name $expected {
        if {![dict exists $figures $name]} {
            error "ngspice printed no figure $name"
        }
    }
    return $figures
}

# bench with its cells and temperature
proc okanotch::ngspice::compose {bench includes {temp 27}} {
    if {![file readable $bench]} {
        error "no bench $bench"
    }
    set lines [split [okanotch::read $bench] \n]
    set deck [lindex $lines 0]\n
    foreach path $includes {
        if {![file readable $path]} {
            error "no file $path to include in [file tail $bench]"
        }
        append deck ".include [file normalize $path]\n"
    }
    append deck ".temp $temp\n"
    append deck [join [lrange $lines 1 end] \n]
    return $deck
}
