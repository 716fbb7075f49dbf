package require tcltest
namespace import tcltest::*
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root sizer]
package require okanotch

set work [file join $root build tests spiral]
file delete -force $work
file mkdir $work

# a GDS with TopMetal2 and nothing else
proc plain_gds {} {
    global work
    set gds [file join $work plain_cell.gds]
    exec [okanotch::layout::python] -c {
import sys
import klayout.db as db
layout = db.Layout()
cell = layout.create_cell("plain_cell")
cell.shapes(layout.layer(134, 0)).insert(db.Box(0, 0, 10000, 10000))
layout.write(sys.argv[1])
} $gds
    return $gds
}

proc outer_diameter {geometry} {
    dict with geometry {}
    expr {$d + 2 * $nr_r * $w + 2 * ($nr_r - 1) * $s}
}

test spiral-test-cell-smallest {spiral_test holds the smallest geometry that the generator accepts} -body {
    set geometry [dict get [okanotch::inductor::netlist [file join $root netlist spiral_test.spice]] LSMALL]
    dict with geometry {}
    list $w $s $nr_r [expr {$d == [okanotch::layout::least_diameter $w $s $nr_r]}]
} -result {2.0 2.0 1.0 1}

test spiral-test-cell-widest {spiral_test holds a spiral 250 um across its outer ring} -body {
    outer_diameter [dict get [okanotch::inductor::netlist [file join $root netlist spiral_test.spice]] LWIDE]
} -result 250.0

test spiral-smallest-drawn {the smallest geometry is drawn} -body {
    file exists [okanotch::layout::spiral [dict create w 2 s 2 d [okanotch::layout::least_diameter 2 2 1] nr_r 1] smallest]
} -result 1

test spiral-refuse-negative-w {a negative width is refused} -body {
    okanotch::layout::spiral {w -6 s 2.1 d 120 nr_r 2} refuse_w
} -returnCodes error -result {spiral generator: spiral w = -6 um must be positive}

test spiral-refuse-zero-turns {nr_r of 0 is refused} -body {
    okanotch::layout::spiral {w 6 s 2.1 d 120 nr_r 0} refuse_n
} -returnCodes error -result {spiral generator: spiral nr_r = 0 is not a whole number of turns >= 1}

test spiral-refuse-half-turn {nr_r of 2.5 is refused} -body {
    okanotch::layout::spiral {w 6 s 2.1 d 120 nr_r 2.5} refuse_n
} -returnCodes error -result {spiral generator: spiral nr_r = 2.5 is not a whole number of turns >= 1}

test spiral-refuse-unknown-key {an unknown key is refused} -body {
    okanotch::layout::spiral {w 6 s 2.1 d 120 nr_r 2 l 1n} refuse_key
} -returnCodes error -result {spiral generator: spiral geometry has an unknown key 'l' (known: w s d nr_r)}

test spiral-refuse-missing-key {a missing key is refused} -body {
    okanotch::layout::spiral {w 6 s 2.1 d 120} refuse_key
} -returnCodes error -result {spiral generator: spiral geometry lacks the key 'nr_r' (needs: w s d nr_r)}

test spiral-refuse-garbled {a value that is no number is refused} -body {
    okanotch::layout::spiral {w 6u s 2.1 d 120 nr_r 2} refuse_number
} -returnCodes error -result {spiral generator: spiral w = '6u' is not a number}

test spiral-refuse-narrow {w just under TM2.a is refused} -body {
    okanotch::layout::spiral {w 1.995 s 2.1 d 120 nr_r 2} refuse_w
} -returnCodes error -match glob -result {spiral generator: spiral w = 1.995 um is under the least width 2.0 um *}

test spiral-refuse-close {s just under TM2.b is refused} -body {
    okanotch::layout::spiral {w 6 s 1.995 d 120 nr_r 2} refuse_s
} -returnCodes error -match glob -result {spiral generator: spiral s = 1.995 um is under the least space 2.0 um *}

test spiral-refuse-small-d {d one grid step under the least is refused} -body {
    set least [okanotch::layout::least_diameter 2 2 1]
    okanotch::layout::spiral [dict create w 2 s 2 d [format %.2f [expr {$least - 0.01}]] nr_r 1] refuse_d
} -returnCodes error -result {spiral generator: spiral d = 10.46 um is under 10.47 um, the least inner diameter drawn with w = 2 um, s = 2 um and nr_r = 1}

test spiral-refuse-pcell-d {a d that the kit's PCell would raise to its minimum is refused} -body {
    okanotch::layout::spiral {w 6 s 2.1 d 30 nr_r 3} refuse_d
} -returnCodes error -match glob -result {spiral generator: spiral d = 30 um is under 46.71 um, *}

test spiral-marks-missing-file {marks.py fails on a missing GDS} -body {
    exec [okanotch::layout::python] [file join $root layout marks.py] [file join $work nothing.gds] [file join $work out.gds] 2>@1
} -returnCodes error -match glob -result {marks.py: cannot read *nothing.gds*}

test spiral-marks-no-spiral {marks.py fails on a GDS without spiral labels} -body {
    exec [okanotch::layout::python] [file join $root layout marks.py] [plain_gds] [file join $work out.gds] 2>@1
} -returnCodes error -match glob -result {marks.py: *no spiral*}

cleanupTests
