namespace eval okanotch::extract {}

# subcircuit lines with continuations joined
proc okanotch::extract::subcircuit {path name} {
    if {![file readable $path]} {
        error "no schematic $path"
    }
    set lines {}
    foreach line [split [okanotch::read $path] \n] {
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set body {}
    set inside 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [string equal -nocase [lindex $words 1] $name]} {
            set inside 1
            set ports [lrange $words 2 end]
            continue
        }
        if {$inside && $first eq ".ends"} {
            return [list $ports $body]
        }
        if {$inside && $line ne "" && ![string match {\**} $first]} {
            lappend body $words
        }
    }
    error "no complete subcircuit $name in $path"
}

# schematic plus explicit substrate branches
proc okanotch::extract::cell {name schematic output} {
    lassign [subcircuit $schematic $name] ports body
    set geometries [okanotch::inductor::netlist $schematic]
    set lines [list ".subckt $name [join $ports]"]
    set inductors 0
    foreach words $body {
        set device [string tolower [lindex $words 4]]
        if {[string match -nocase x* [lindex $words 0]] && $device eq "inductor2"} {
            lassign $words instance la lb substrate
            set tag [string range $instance 1 end]
            set model [okanotch::inductor::model [dict get $geometries $tag]]
            lappend lines "[join $words] sub=0"
            foreach lead [list $la $lb] side {a b} {
                set node ${tag}_sub$side
                lappend lines [format "C%s_ox%s %s %s %.6g" $tag $side $lead $node [dict get $model cox]]
                lappend lines [format "R%s_sub%s %s %s %.6g" $tag $side $node $substrate [dict get $model rsub]]
                lappend lines [format "C%s_sub%s %s %s %.6g" $tag $side $node $substrate [dict get $model csub]]
            }
            incr inductors
        } else {
            lappend lines [join $words]
        }
    }
    lappend lines ".ends $name"

    file mkdir [file dirname $output]
    okanotch::write $output "* own extraction of $name from [file tail $schematic], written by sizer/extract.tcl\n[join $lines \n]\n"
    return $inductors
}

# total capacitance that Magic extracts from a GDS
proc okanotch::extract::magic_capacitance {gds cell folder} {
    global env
    if {![file readable $gds]} {
        error "no layout $gds"
    }
    if {[auto_execok magic] eq ""} {
        error "magic is not on PATH"
    }
    set rc [file join [okanotch::kit] libs.tech magic ihp-sg13g2.magicrc]
    file delete -force $folder
    file mkdir $folder
    okanotch::write [file join $folder extract.tcl] [join [list \
        "gds read [file normalize $gds]" \
        "load $cell" \
        "select top cell" \
        "extract all" \
        "ext2spice cthresh 0" \
        "ext2spice -o $cell.spice" \
        "quit -noprompt"] \n]\n
    set here [pwd]
    cd $folder
    set status [catch {exec magic -dnull -noconsole -rcfile $rc extract.tcl >& magic.log} message]
    cd $here
    set netlist [file join $folder $cell.spice]
    if {$status || ![file readable $netlist]} {
        error "magic extraction of $cell failed, see [file join $folder magic.log]"
    }

    set total 0.0
    set count 0
    foreach line [split [okanotch::read $netlist] \n] {
        if {![regexp -nocase {^c\S*\s+\S+\s+\S+\s+(\S+)} $line -> value]} {
            continue
        }
        set total [expr {$total + [okanotch::number $value]}]
        incr count
    }
    if {!$count} {
        error "magic extracted no capacitance from $cell"
    }
    return $total
}
