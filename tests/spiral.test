package require tcltest
namespace import tcltest::*
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root sizer]
package require okanotch

set work [file join $root build tests spiral]
file delete -force $work
file mkdir $work

# geometries in um
set geometries [dict create \
    own_least [dict create w 2 s 2 d [okanotch::layout::least_diameter 2 2 1] nr_r 1] \
    kit_least {w 2 s 2.1 d 25.84 nr_r 2} \
    test_cell_L1 [dict get [okanotch::layout::test_cell_geometry] L1] \
    outer_250 {w 8 s 2.1 d 193.6 nr_r 3}]

proc outer_diameter {geometry} {
    dict with geometry {}
    expr {$d + 2 * $nr_r * $w + 2 * ($nr_r - 1) * $s}
}

# the deck's reading of one GDS against the drawn geometry
proc measured_against {gds geometry {topcell ""}} {
    set devices [okanotch::layout::inductors $gds $topcell]
    if {[llength $devices] != 1} {
        return "[llength $devices] inductors"
    }
    okanotch::layout::differences [lindex $devices 0] $geometry
}

proc kit_pcell {name geometry} {
    global env work root
    set gds [file join $work pcell_$name.gds]
    set settings [dict create KLAYOUT_PATH [file join [okanotch::kit] libs.tech klayout] \
        PCELL_NR_R [dict get $geometry nr_r] PCELL_GDS $gds]
    foreach key {w s d} {
        dict set settings PCELL_[string toupper $key] [format %gu [dict get $geometry $key]]
    }
    set saved [array get env]
    array set env $settings
    set status [catch {exec klayout -zz -r [file join $root tests cases pcell_inductor2.py] \
        < /dev/null 2>@1} output]
    foreach variable [dict keys $settings] {
        unset env($variable)
    }
    array set env $saved
    if {$status || ![file exists $gds]} {
        error "the kit's PCell inductor2 was not drawn: $output"
    }
    return $gds
}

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

test spiral-outer-250 {the third geometry is 250 um across its outer ring} -body {
    outer_diameter [dict get $geometries outer_250]
} -result 250.0

foreach name [dict keys $geometries] {
    test spiral-deck-$name "the kit's deck reads back the drawn $name geometry within 1%" -body {
        set geometry [dict get $geometries $name]
        measured_against [okanotch::layout::spiral $geometry $name] $geometry
    } -result {}
}

foreach name {kit_least test_cell_L1 outer_250} {
    test spiral-pcell-$name "the kit's deck reads the kit's PCell drawn as $name the same way" -body {
        set geometry [dict get $geometries $name]
        measured_against [kit_pcell $name $geometry] $geometry pcell_top
    } -result {}
}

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
    set least [dict get $geometries own_least d]
    okanotch::layout::spiral [dict create w 2 s 2 d [format %.2f [expr {$least - 0.01}]] nr_r 1] refuse_d
} -returnCodes error -result {spiral generator: spiral d = 10.46 um is under 10.47 um, the least inner diameter drawn with w = 2 um, s = 2 um and nr_r = 1}

test spiral-refuse-pcell-d {a d that the kit's PCell would raise to its minimum is refused} -body {
    okanotch::layout::spiral {w 6 s 2.1 d 30 nr_r 3} refuse_d
} -returnCodes error -match glob -result {spiral generator: spiral d = 30 um is under 46.71 um, *}

test spiral-netlist-matches-layout {netlist/spiral_test.spice has the geometry of layout/spiral_test.tcl} -body {
    set drawn [okanotch::layout::test_cell_geometry]
    set found [okanotch::inductor::netlist [file join $root netlist spiral_test.spice]]
    set differences [list]
    foreach name [lsort [dict keys $drawn]] {
        if {![dict exists $found $name]} {
            lappend differences "$name missing"
            continue
        }
        lappend differences {*}[okanotch::layout::differences [dict get $found $name] [dict get $drawn $name] 1e-9]
    }
    list [lsort [dict keys $found]] $differences
} -result {{L1 L2} {}}

test spiral-differences-over {a value 1.2% over is reported} -body {
    okanotch::layout::differences {w 6.072 s 2.1 d 120 nr_r 5} {w 6 s 2.1 d 120 nr_r 5}
} -result {{w 6.072 against 6}}

test spiral-differences-under {a value 1.2% under is reported} -body {
    okanotch::layout::differences {w 5.928 s 2.1 d 120 nr_r 5} {w 6 s 2.1 d 120 nr_r 5}
} -result {{w 5.928 against 6}}

test spiral-differences-inside {values within 1% either way pass} -body {
    okanotch::layout::differences {w 6.054 s 2.082 d 120 nr_r 5} {w 6 s 2.1 d 120 nr_r 5}
} -result {}

test spiral-differences-missing {a missing key is reported} -body {
    okanotch::layout::differences {w 6 s 2.1 d 120} {w 6 s 2.1 d 120 nr_r 5}
} -result {{nr_r missing}}

test spiral-parse-deck-line {an extracted inductor line is read in um} -body {
    okanotch::layout::parse_inductors "* extracted\n.SUBCKT top LA LB\n1\$1 LA LB \\\$1 inductor w=6u s=2.093u\n+ d=150.068u nr_r=3\n.ENDS top\n"
} -result {{w 6.0 s 2.093 d 150.068 nr_r 3.0}}

test spiral-parse-garbled {a garbled inductor line fails} -body {
    okanotch::layout::parse_inductors "1\$1 LA LB \\\$1 inductor w=6u s=two d=150u nr_r=3\n"
} -returnCodes error -result {not a SPICE number: "two"}

test spiral-parse-incomplete {an inductor line without d fails} -body {
    okanotch::layout::parse_inductors "1\$1 LA LB \\\$1 inductor w=6u s=2u nr_r=3\n"
} -returnCodes error -result {inductor line lacks d: 1$1 LA LB \$1 inductor w=6u s=2u nr_r=3}

test spiral-deck-missing-gds {the deck run on a missing GDS fails} -body {
    okanotch::layout::inductors [file join $work nothing.gds]
} -returnCodes error -match glob -result {no layout */nothing.gds}

test spiral-deck-no-inductor {a GDS without an inductor fails} -body {
    okanotch::layout::inductors [plain_gds]
} -returnCodes error -match glob -result {kit LVS deck found no inductor in *}

test spiral-marks-missing-file {marks.py fails on a missing GDS} -body {
    exec [okanotch::layout::python] [file join $root layout marks.py] [file join $work nothing.gds] [file join $work out.gds] 2>@1
} -returnCodes error -match glob -result {marks.py: cannot read *nothing.gds*}

test spiral-marks-no-spiral {marks.py fails on a GDS without spiral labels} -body {
    exec [okanotch::layout::python] [file join $root layout marks.py] [plain_gds] [file join $work out.gds] 2>@1
} -returnCodes error -match glob -result {marks.py: *no spiral*}

cleanupTests
