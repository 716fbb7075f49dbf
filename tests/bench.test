package require tcltest
namespace import tcltest::*
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root sizer]
package require okanotch

set bench [file join $root benches spiral_test_zin.spice]
set cases [file join $root tests cases]
set work [file join $root build tests bench]
file delete -force $work

# input impedance of R+jwL across C, far lead grounded
proc stubImpedance {l r c f} {
    set w [expr {2*acos(-1)*$f}]
    set numeratorReal $r
    set numeratorImag [expr {$w*$l}]
    set denominatorReal [expr {1 - $w*$w*$l*$c}]
    set denominatorImag [expr {$w*$r*$c}]
    set magnitude [expr {$denominatorReal**2 + $denominatorImag**2}]
    set real [expr {($numeratorReal*$denominatorReal + $numeratorImag*$denominatorImag)/$magnitude}]
    set imag [expr {($numeratorImag*$denominatorReal - $numeratorReal*$denominatorImag)/$magnitude}]
    list $real $imag
}

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance*abs($b)}
}

set figures {}
test bench-stub-runs {the bench runs on ideal spirals and prints every figure} -body {
    set deck [okanotch::ngspice::compose $bench [list [file join $cases spiral_stub.spice]]]
    set log [okanotch::ngspice::run [file join $work stub] $deck]
    set figures [okanotch::ngspice::figures $log {l1_nh l2_nh lsmall_nh lwide_nh lnotch_nh q1_2g4 q1_5g6 q2_2g4
        q2_5g6 qsmall_5g6 qwide_2g4 qwide_5g6 qnotch_5g6 srf1_ghz srf2_ghz srfwide_ghz srfnotch_ghz}]
    llength [lsearch -all -glob [dict keys $figures] *_hz]
} -result 4

test bench-stub-inductance {L matches the hand value of each stub at its frequency} -body {
    set result {}
    foreach {name l r c f} {
        l1_nh 6e-9 5 20e-15 2.4e9
        l2_nh 1e-9 1 10e-15 2.4e9
        lsmall_nh 0.03e-9 0.2 0 2.4e9
        lwide_nh 4e-9 3 40e-15 2.4e9
        lnotch_nh 2.5e-9 2 30e-15 5.6e9
    } {
        lassign [stubImpedance $l $r $c $f] real imag
        set hand [expr {$imag/(2*acos(-1)*$f)*1e9}]
        lappend result [near [dict get $figures $name] $hand 0.002] [format %.3f $hand]
    }
    set result
} -result {1 6.168 1 1.002 1 0.030 1 4.151 1 2.756}

test bench-stub-quality {Q at both bands matches the hand value, both spirals} -body {
    set result {}
    foreach {name l r c f} {
        q1_2g4 6e-9 5 20e-15 2.4e9
        q1_5g6 6e-9 5 20e-15 5.6e9
        q2_2g4 1e-9 1 10e-15 2.4e9
        q2_5g6 1e-9 1 10e-15 5.6e9
        qsmall_5g6 0.03e-9 0.2 0 5.6e9
        qwide_2g4 4e-9 3 40e-15 2.4e9
        qwide_5g6 4e-9 3 40e-15 5.6e9
        qnotch_5g6 2.5e-9 2 30e-15 5.6e9
    } {
        lassign [stubImpedance $l $r $c $f] real imag
        lappend result [near [dict get $figures $name] [expr {$imag/$real}] 0.002]
    }
    set result
} -result {1 1 1 1 1 1 1 1}

test bench-stub-resonance {self-resonance matches 1/LC minus (R/L) squared} -body {
    set result {}
    foreach {name l r c} {srf1_ghz 6e-9 5 20e-15 srf2_ghz 1e-9 1 10e-15 srfwide_ghz 4e-9 3 40e-15
            srfnotch_ghz 2.5e-9 2 30e-15} {
        set hand [expr {sqrt(1/($l*$c) - ($r/$l)**2)/(2*acos(-1))/1e9}]
        lappend result [near [dict get $figures $name] $hand 0.002]
    }
    set result
} -result {1 1 1 1}

test bench-stub-order {no two spirals are swapped} -body {
    lmap name {l1_nh l2_nh lsmall_nh lwide_nh lnotch_nh} {format %.2f [dict get $figures $name]}
} -result {6.17 1.00 0.03 4.15 2.76}

test bench-broken-cell {a cell with an unknown subcircuit fails the run} -body {
    set deck [okanotch::ngspice::compose $bench [list [file join $cases spiral_stub_broken.spice]]]
    okanotch::ngspice::run [file join $work broken] $deck
} -returnCodes error -match glob -result {ngspice*}

test bench-missing-cell {a missing cell file fails before ngspice runs} -body {
    okanotch::ngspice::compose $bench [list [file join $cases no_such_file.spice]]
} -returnCodes error -match glob -result {no file *}

test bench-missing-figure {a figure that was not printed fails} -body {
    okanotch::ngspice::figures "l1_nh = 6.1\n" {l1_nh srf1_ghz}
} -returnCodes error -result {ngspice printed no figure srf1_ghz}

test bench-nan-figure {a figure printed as nan fails} -body {
    okanotch::ngspice::figures "srf1_ghz = nan\n" {srf1_ghz}
} -returnCodes error -match glob -result {*not a finite number}

test bench-error-line {an error line in a log fails whatever the exit status} -body {
    okanotch::ngspice::check "Error: no such vector q1\n" deck.log
} -returnCodes error -match glob -result {ngspice reported an error*}

cleanupTests
