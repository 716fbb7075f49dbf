if {[catch {
    source [file join [file dirname [file normalize [info script]]] spiral.tcl]

    # geometry dict in um, cell name and GDS path
    foreach name {SPIRAL_GEOMETRY SPIRAL_CELL SPIRAL_GDS} {
        if {![info exists ::env($name)]} {
            error "spiral_one.tcl needs $name in the environment"
        }
    }
    set gds [file normalize $::env(SPIRAL_GDS)]

    load $::env(SPIRAL_CELL) -silent
    spiral::draw $::env(SPIRAL_GEOMETRY)
    select top cell
    gds write $gds
    if {![file exists $gds]} {
        error "Magic wrote no $gds"
    }
} message]} {
    # Leave with status 1: an uncaught error leaves Magic waiting on stdin, and then it ends with 0.
    puts stderr "spiral_one.tcl: $message"
    exit 1
}
quit -noprompt
