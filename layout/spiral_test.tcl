if {[catch {
    set root [file dirname [file dirname [file normalize [info script]]]]
    source [file join $root layout spiral.tcl]
    lappend auto_path [file join $root sizer]
    package require okanotch

    # instance XNAME joins the ports NAMEA and NAMEB
    set inductors [okanotch::inductor::netlist [file join $root netlist spiral_test.spice]]
    set gds [file join $root build gds spiral_test_magic.gds]
    file mkdir [file dirname $gds]

    # um
    set marker_space 10.0
    set stub 10.0
    set tap_offset 20.0
    set tap_length 10.0
    set tap_height 1.0
    set tap_below 5.0

    # one cell per spiral
    set drawn [dict create]
    dict for {name geometry} $inductors {
        load spiral_test_$name -silent
        dict set drawn $name [spiral::draw $geometry]
    }

    # spirals side by side
    load spiral_test -silent
    set x 0.0
    set previous 0.0
    set deepest 0.0
    dict for {name spiral} $drawn {
        set radius [dict get $spiral marker_radius]
        if {$previous > 0} {
            set x [expr {$x + $previous + $marker_space + $radius}]
        }
        dict set drawn $name x $x
        box ${x}um 0um ${x}um 0um
        getcell spiral_test_$name child 0 0
        set previous $radius
        set deepest [expr {max($deepest, $radius)}]
    }

    # leads down to TopMetal1 ports
    dict for {name spiral} $drawn {
        set x [dict get $spiral x]
        set w [dict get $inductors $name w]
        foreach lead {LA LB} port {A B} {
            lassign [dict get $spiral leads $lead] x0 y x1
            set left [expr {$x + $x0}]
            set right [expr {$x + $x1}]
            box ${left}um [expr {$y - $w}]um ${right}um ${y}um
            paint via6
            box ${left}um [expr {$y - $w - $stub}]um ${right}um [expr {$y - $w}]um
            paint metal6
            label $name$port c metal6
            port make
        }
    }

    # substrate taps below the spirals on one Metal1 bar
    set top [expr {-$deepest - $tap_below}]
    set bottom [expr {$top - $tap_height}]
    set first [dict get [lindex [dict values $drawn] 0] x]
    set last [dict get [lindex [dict values $drawn] end] x]
    box [expr {$first + $tap_offset}]um ${bottom}um [expr {$last + $tap_offset + $tap_length}]um ${top}um
    paint metal1
    label VSS c metal1
    port make
    dict for {name spiral} $drawn {
        set x [dict get $spiral x]
        box [expr {$x + $tap_offset}]um ${bottom}um [expr {$x + $tap_offset + $tap_length}]um ${top}um
        paint ptapc
    }

    select top cell
    gds write $gds
    if {![file exists $gds]} {
        error "Magic wrote no $gds"
    }
} message]} {
    # Leave with status 1: an uncaught error leaves Magic waiting on stdin, and then it ends with 0.
    puts stderr "spiral_test.tcl: $message"
    exit 1
}
quit -noprompt
