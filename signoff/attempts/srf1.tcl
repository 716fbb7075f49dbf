lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] sizer]
package require okanotch

set attempts {
    1 {w 5 s 4 d 111.2 nr_r 5} "the drawn L1"
    2 {w 7 s 8 d 111.88 nr_r 5} "the best Q at 6 nH with a self-resonance of at least 10.6 GHz, from okanotch inductor -l 6n -f 2.4g -srf 10.6g"
    3 {w 2 s 12 d 69.01 nr_r 6} "the highest self-resonance at 6 nH inside 250 um, which okanotch inductor -l 6n -f 2.4g -srf 14g names when it refuses the target"
}

foreach {number geometry purpose} $attempts {
    set response [okanotch::inductor::oneport $geometry -stop 40e9 -points 800]
    set point [okanotch::inductor::at $response 2.4e9]
    set srf [okanotch::inductor::srf $response]
    dict with geometry {}
    set outer [expr {$d + 2*$nr_r*$w + 2*($nr_r - 1)*$s}]
    set text "Written by signoff/attempts/srf1.tcl from the model okanotch::inductor::oneport at 27 C.\n\n"
    append text "Attempt $number for the row srf1 of spiral_test, $purpose.\n\n"
    append text [format "| geometry | w=%gu s=%gu d=%gu nr_r=%d |\n|---|---|\n" $w $s $d $nr_r]
    append text [format "| outer diameter | %.1f um |\n" $outer]
    append text [format "| L at 2.4 GHz | %.2f nH |\n" [expr {[dict get $point l]*1e9}]]
    append text [format "| Q at 2.4 GHz | %.1f |\n" [dict get $point q]]
    append text [format "| self-resonance | %.2f GHz |\n" [expr {$srf/1e9}]]
    append text [format "| limit | 14 GHz |\n"]
    okanotch::write [file join [file dirname [info script]] srf1_$number.md] $text
}
