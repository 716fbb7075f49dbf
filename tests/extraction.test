package require tcltest
namespace import tcltest::*
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root sizer]
package require okanotch

set cases [file join $root tests cases]
set work [file join $root build tests extraction]
file delete -force $work
file mkdir $work
set schematic [file join $root netlist spiral_test.spice]
set extracted [file join $work spiral_test.spice]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance*abs($b)}
}

# element values of one netlist line
proc elementValue {path name} {
    foreach line [split [okanotch::read $path] \n] {
        if {[lindex $line 0] eq $name} {
            return [lindex $line 3]
        }
    }
    error "no element $name in $path"
}

test extraction-writes {each inductor2 gets sub=0 and six explicit elements} -body {
    set count [okanotch::extract::cell spiral_test $schematic $extracted]
    set text [okanotch::read $extracted]
    list $count [regexp -all -line {inductor2 .* sub=0$} $text] \
        [regexp -all -line {^[CR]L[0-9A-Z]+_(ox|sub)[ab] } $text]
} -result {5 5 30}

test extraction-values {explicit elements carry the model's values for their own spiral} -body {
    set result {}
    foreach {tag geometry} {L1 {w 5 s 4 d 111.2 nr_r 5} L2 {w 8 s 2.1 d 110 nr_r 2}} {
        set model [okanotch::inductor::model $geometry]
        foreach {element key} [list C${tag}_oxa cox R${tag}_subb rsub C${tag}_suba csub] {
            lappend result [near [elementValue $extracted $element] [dict get $model $key] 1e-5]
        }
    }
    set result
} -result {1 1 1 1 1 1}

test extraction-same-twoport {the extracted netlist simulates as the schematic with its substrate branches} -body {
    set bench [file join $root benches spiral_test_zin.spice]
    set model [file join $root models inductor2.spice]
    set names {l1_nh l2_nh lsmall_nh lwide_nh lnotch_nh q1_2g4 q1_5g6 q2_2g4 q2_5g6 qsmall_5g6 qwide_2g4 qwide_5g6
        qnotch_5g6 srf1_ghz srf2_ghz srfwide_ghz srfnotch_ghz}
    set schematicFigures [okanotch::ngspice::figures [okanotch::ngspice::run [file join $work schematic] \
        [okanotch::ngspice::compose $bench [list $model $schematic] 85]] $names]
    set extractedFigures [okanotch::ngspice::figures [okanotch::ngspice::run [file join $work extracted] \
        [okanotch::ngspice::compose $bench [list $model $extracted] 85]] $names]
    lmap name $names {near [dict get $extractedFigures $name] [dict get $schematicFigures $name] 1e-4}
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1}

test extraction-substrate-counted-once {without sub=0 the branches would be doubled, which the bench sees} -body {
    set doubled [file join $work doubled.spice]
    okanotch::write $doubled [string map {" sub=0" ""} [okanotch::read $extracted]]
    set bench [file join $root benches spiral_test_zin.spice]
    set model [file join $root models inductor2.spice]
    set once [okanotch::ngspice::figures [okanotch::ngspice::run [file join $work once] \
        [okanotch::ngspice::compose $bench [list $model $extracted]]] srf1_ghz]
    set twice [okanotch::ngspice::figures [okanotch::ngspice::run [file join $work twice] \
        [okanotch::ngspice::compose $bench [list $model $doubled]]] srf1_ghz]
    expr {[dict get $twice srf1_ghz] < 0.95*[dict get $once srf1_ghz]}
} -result 1

test extraction-unknown-parameter {an unknown parameter on inductor2 fails} -body {
    okanotch::extract::cell spiral_test [file join $cases extract_unknown_parameter.spice] [file join $work bad.spice]
} -returnCodes error -match glob -result {*instance XL1 has an unknown parameter "q"}

test extraction-negative-width {a negative width fails} -body {
    okanotch::extract::cell spiral_test [file join $cases extract_negative_width.spice] [file join $work bad.spice]
} -returnCodes error -match glob -result {*w*}

test extraction-garbled-number {a value that is no number fails} -body {
    okanotch::number abc
} -returnCodes error -result {not a SPICE number: "abc"}

test extraction-missing-subcircuit {a schematic without the cell fails} -body {
    okanotch::extract::cell nocell $schematic [file join $work bad.spice]
} -returnCodes error -match glob -result {no complete subcircuit nocell in *}

test extraction-missing-schematic {a missing schematic fails} -body {
    okanotch::extract::cell spiral_test [file join $cases no_such_file.spice] [file join $work bad.spice]
} -returnCodes error -match glob -result {no schematic *}

test extraction-suffixes {SPICE suffixes scale as ngspice reads them} -body {
    lmap text {6u 2.1U 120e-6 1meg 3M 40f 5} {format %.6g [okanotch::number $text]}
} -result {6e-06 2.1e-06 0.00012 1e+06 0.003 4e-14 5}

test extraction-trailing-letters {a number with letters after its suffix fails} -body {
    okanotch::number 40fF
} -returnCodes error -result {not a SPICE number: "40fF"}

test extraction-main-job {the main job prints the model's figures of every spiral of the test cell} -body {
    set output [exec tclsh [file join $root sizer okanotch] spiral]
    list [regexp -line {^XL1\s+w=5 s=4 d=111.2 nr_r=5\s+193\.2\s+6\.\d+\s} $output] \
        [regexp -line {^XLSMALL\s.*\s>100$} $output] [regexp -line {^XLNOTCH\s.*\s241\.1\s} $output] \
        [llength [regexp -all -line -inline {^XL} $output]]
} -result {1 1 1 5}

# The model's Cox of both leads against the capacitance that Magic extracts for the same
# drawn spiral. A difference over 30% is a listed miss, not a failure of the suite.
test extraction-cox-magic {the model's Cox is within 30% of Magic's capacitance for L1} -body {
    set geometry [dict get [okanotch::inductor::netlist $schematic] L1]
    set gds [okanotch::layout::spiral $geometry]
    set magic [okanotch::extract::magic_capacitance $gds [file rootname [file tail $gds]] [file join $work magic]]
    set model [expr {2*[dict get [okanotch::inductor::model $geometry] cox]}]
    set ratio [expr {$model/$magic}]
    puts [format "Cox of both leads %.2f fF, Magic %.2f fF, ratio %.3f" [expr {$model*1e15}] [expr {$magic*1e15}] $ratio]
    expr {abs($ratio - 1) <= 0.3}
} -result 1

cleanupTests
