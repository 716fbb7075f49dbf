package require tcltest
namespace import tcltest::*
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root sizer]
package require okanotch

set cases [file join $root tests cases kick]
set work [file join $root build tests kick]
file delete -force $work
file mkdir $work

proc within {value expected tolerance} {
    expr {abs($value/$expected - 1) <= $tolerance}
}

# the kick bench on a stand-in cell at tt, run once
set measured [dict create]
proc kicked {network} {
    global root cases work measured
    if {![dict exists $measured $network]} {
        dict set measured $network [okanotch::lna::run [file join $root benches uwb_lna_kick.spice] \
            [file join $cases $network.spice] tt [file join $work $network]]
    }
    dict get $measured $network
}

proc ratio {network node} {
    dict get [okanotch::lna::decays [kicked $network]] nodes $node ratio
}

proc figures {d5early d5late zearly zlate} {
    dict create d5_early_pp $d5early d5_late_pp $d5late z_early_pp $zearly z_late_pp $zlate
}

# Each stand-in tank is 1 nH with 0.80772 pF, 5.6 GHz, so the windows lie 40 whole periods
# apart. Its envelope falls as exp(-t/2RC), and 40 periods are 7.142857 ns.
set hand [dict create]
foreach {name resistance} {d5 2500 z 5000 growing -2500} {
    dict set hand $name [expr {exp(-7.142857e-9/(2*$resistance*0.80772e-12))}]
}

test kick-damped-d5 "D5's 2.5 kohm tank falls to exp(-40 T/2RC) = [format %.5f [dict get $hand d5]]" -body {
    within [ratio damped d5] [dict get $hand d5] 0.01
} -result 1

test kick-damped-z "Z's 5 kohm tank falls to [format %.5f [dict get $hand z]], apart from D5's" -body {
    within [ratio damped z] [dict get $hand z] 0.01
} -result 1

test kick-damped-passes {tanks with positive damping at both nodes decay} -body {
    dict get [okanotch::lna::decays [kicked damped]] verdict
} -result pass

test kick-growing-d5-fails {a -2.5 kohm tank at D5 fails while Z's tank decays} -body {
    set judged [okanotch::lna::decays [kicked growing_d5]]
    list [dict get $judged verdict] [dict get $judged nodes d5 decayed] [dict get $judged nodes z decayed]
} -result {fail 0 1}

test kick-growing-d5-ratio "the -2.5 kohm tank grows by [format %.4f [dict get $hand growing]]" -body {
    within [ratio growing_d5 d5] [dict get $hand growing] 0.02
} -result 1

test kick-growing-z-fails {a -5 kohm tank at Z fails while D5's tank decays} -body {
    set judged [okanotch::lna::decays [kicked growing_z]]
    list [dict get $judged verdict] [dict get $judged nodes d5 decayed] [dict get $judged nodes z decayed]
} -result {fail 1 0}

test kick-limit-at {a late peak-to-peak of exactly half the early one decays} -body {
    dict get [okanotch::lna::decays [figures 0.02 0.01 0.004 0.002]] verdict
} -result pass

test kick-limit-past-d5 {0.50005 of the early peak-to-peak at D5 does not decay} -body {
    dict get [okanotch::lna::decays [figures 0.02 0.010001 0.004 0.001]] verdict
} -result fail

test kick-limit-past-z {0.50005 at Z does not decay, D5 well inside} -body {
    dict get [okanotch::lna::decays [figures 0.02 0.001 0.004 0.0020002]] verdict
} -result fail

test kick-limit-variable {the limit is one variable: 0.3 of the early ringing is past a limit of 0.25} -body {
    set kept $okanotch::lna::decay
    set okanotch::lna::decay 0.25
    set verdict [dict get [okanotch::lna::decays [figures 0.02 0.006 0.004 0.0001]] verdict]
    set okanotch::lna::decay $kept
    set verdict
} -result fail

test kick-ringing-at {an early peak-to-peak of exactly 1 mV shows the kick reached the node} -body {
    dict get [okanotch::lna::decays [figures 0.001 0.0001 0.004 0.0001]] verdict
} -result pass

test kick-ringing-under {an early peak-to-peak of 0.999 mV at Z is undecided and fails} -body {
    okanotch::lna::decays [figures 0.02 0.0001 0.000999 0.0000001]
} -returnCodes error -match glob -result {the kick at z rings 0.000999 V*}

test kick-missing-figure {figures without Z's late peak-to-peak fail} -body {
    okanotch::lna::decays [dict remove [figures 0.02 0.001 0.004 0.001] z_late_pp]
} -returnCodes error -result {the kick figures have no z_late_pp}

test kick-garbled-figure {a late peak-to-peak of nan fails} -body {
    okanotch::lna::decays [figures 0.02 nan 0.004 0.001]
} -returnCodes error -match glob -result {the kick figure d5_late_pp is 'nan'*}

test kick-log-without-measurement {a log that lacks the late measurement at Z fails} -body {
    okanotch::ngspice::figures [okanotch::read [file join $cases no_late.log]] [dict get $okanotch::lna::figures kick]
} -returnCodes error -result {ngspice printed no figure z_late_pp}

test kick-bench-kind {the kick bench is read by its file name} -body {
    okanotch::lna::Kind [file join $root benches uwb_lna_kick.spice]
} -result kick

cleanupTests
