package require tcltest
namespace import tcltest::*
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root sizer]
package require okanotch

set cases [file join $root tests cases trap]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance*abs($b)}
}

proc figures {passive trap} {
    dict create r_passive_ohm $passive r_trap_ohm $trap
}

# the reference's devices alone, as okanotch::trap::sizes adds them
set reference [dict create device $okanotch::trap::reference resistor [dict create gm_set $okanotch::trap::resistor]]

# the constant-gm reference

test trap-reference-hand {the expression's gm and current agree with a hand calculation} -body {
    set found [okanotch::trap::expected 8 20000 1.5 27]
    list [format %.2f [expr {[dict get $found gm]*1e6}]] [format %.3f [expr {[dict get $found current]*1e6}]]
} -result {103.97 4.034}

test trap-reference-ratio-one {a ratio of 1 gives no reference} -body {
    okanotch::trap::expected 1 20000 1.3 27
} -returnCodes error -result {a constant-gm reference needs a ratio above 1, got 1}

test trap-reference-garbled {a garbled resistance fails} -body {
    okanotch::trap::expected 8 20k0 1.3 27
} -returnCodes error -result {the resistance is '20k0', which is not a positive number}

test trap-reference-corners {ngspice's unit device holds gm R within 10% of ln K at tt, and the sink finger's current over tt, ss and ff} -body {
    set rows [okanotch::trap::Operating $reference {tt ss ff}]
    set tt [dict get $rows tt]
    set resistance [dict get $tt resistor_ohm]
    set expected [okanotch::trap::expected [okanotch::trap::ratio $reference] $resistance 1.0 27]
    set measured [expr {[dict get $tt unit_gm_us]*1e-6}]
    set spread [lmap corner {ss ff} {
        expr {abs([dict get $rows $corner finger_ua]/[dict get $tt finger_ua] - 1) <= 0.15}
    }]
    list [near $measured [dict get $expected gm] 0.10] [expr {[dict get $tt finger_ua] > 2 && [dict get $tt finger_ua] < 6}] $spread
} -result {1 1 {1 1}}

# start-up

test trap-startup-step {a bias that steps at 5 us settles one sample after the step} -body {
    set cells [okanotch::read [file join $cases step_reference.spice]]
    set rows [okanotch::trap::Startup tt [dict create copy_w 2u copy_l 0.5u] $cells]
    set settle [dict get $rows tt settle_us]
    expr {$settle > 5.0 && $settle <= 5.0 + 2*[dict get $okanotch::trap::startup step]*1e6}
} -result 1

test trap-startup-within {a final current 0.9% from the operating point's passes} -body {
    okanotch::trap::started [dict create tt {finger_ua 4.0 final_ua 4.036 settle_us 1.1}]
} -result {}

test trap-startup-past {a final current 1.1% from the operating point's fails} -body {
    okanotch::trap::started [dict create tt {finger_ua 4.0 final_ua 4.044 settle_us 1.1}]
} -result {{tt: the ramp ends at 4.044 uA per finger against 4.000 uA at the operating point}}

test trap-startup-late {a reference that settles just after half the transient fails} -body {
    okanotch::trap::started [dict create ss {finger_ua 4.0 final_ua 4.0 settle_us 10.01}]
} -result {{ss: the reference settles within 1% at 10.01 us, later than half the 20 us transient}}

test trap-startup-early {a reference that settles just before half the transient passes} -body {
    okanotch::trap::started [dict create ss {finger_ua 4.0 final_ua 4.0 settle_us 9.99}]
} -result {}

test trap-startup-missing {a start-up row without its settling time fails} -body {
    okanotch::trap::started [dict create ff {finger_ua 4.0 final_ua 4.0}]
} -returnCodes error -result {ff: the reference's figures hold no number settle_us}

# the cancelled share, its bound and the net resistance

test trap-bound-ff-past {a share of 0.5001 at ff fails the bound with ss first} -body {
    set judged [okanotch::cancel::judge [dict create ss [figures 12.0 7.0] ff [figures 10.0 4.999]]]
    list [dict get $judged case] [format %.4f [dict get $judged share]] [dict get $judged within]
} -result {ff 0.5001 0}

test trap-bound-ss-past {a share of 0.5001 at ss fails the bound with ff first} -body {
    set judged [okanotch::cancel::judge [dict create ff [figures 10.0 5.5] ss [figures 10.0 4.999]]]
    list [dict get $judged case] [format %.4f [dict get $judged share]] [dict get $judged within]
} -result {ss 0.5001 0}

test trap-bound-inside {a share of 0.4999 at ff is within the bound} -body {
    set judged [okanotch::cancel::judge [dict create ss [figures 12.0 7.0] ff [figures 10.0 5.001]]]
    list [dict get $judged case] [format %.4f [dict get $judged share]] [dict get $judged within]
} -result {ff 0.4999 1}

test trap-samples-worst-first {the worst sample is found when it comes first} -body {
    set results [dict create ff_sample1 [figures 5.0 2.4] ff_sample2 [figures 5.0 2.9] ff_sample3 [figures 5.1 3.0]]
    set judged [okanotch::cancel::judge $results]
    list [dict get $judged case] [format %.2f [dict get $judged share]]
} -result {ff_sample1 0.52}

test trap-samples-worst-last {the worst sample is found when it comes last} -body {
    set results [dict create ff_sample1 [figures 5.1 3.0] ff_sample2 [figures 5.0 2.9] ff_sample3 [figures 5.0 2.4]]
    set judged [okanotch::cancel::judge $results]
    list [dict get $judged case] [format %.2f [dict get $judged share]]
} -result {ff_sample3 0.52}

test trap-samples-summary {the samples' least and greatest net resistance, whichever order they come in} -body {
    set results [dict create ff_sample2 [figures 5.0 2.9] ff_sample1 [figures 5.0 2.4] ff_sample3 [figures 5.1 3.0]]
    set summary [okanotch::cancel::summary $results {r_trap_ohm share}]
    list [dict get $summary count] [dict get $summary r_trap_ohm least] [dict get $summary r_trap_ohm greatest]
} -result {3 2.4 3.0}

test trap-negative-first {a net resistance of zero is found when it comes first} -body {
    okanotch::trap::negative [dict create ff_sample1 [figures 5.0 0.0] ff_sample2 [figures 5.0 0.001]]
} -result ff_sample1

test trap-negative-last {a negative net resistance is found when it comes last} -body {
    okanotch::trap::negative [dict create ff_hot [figures 5.0 0.001] ff [figures 5.0 -0.001]]
} -result ff

test trap-negative-garbled {a garbled net resistance fails} -body {
    okanotch::trap::negative [dict create ff [figures 5.0 nan]]
} -returnCodes error -result {ff: the figures hold no number r_trap_ohm}

test trap-row-quality {the effective and passive Q agree with a hand calculation} -body {
    set row [okanotch::trap::row {r_passive_ohm 6.0 r_trap_ohm 3.0 l_trap_nh 2.8 f_resonance_ghz 5.6 i_bias_ua 60}]
    list [format %.2f [dict get $row q_effective]] [format %.2f [dict get $row q_passive]] [format %.2f [dict get $row share]]
} -result {32.84 16.42 0.50}

test trap-ceiling-hand {the Q ceiling agrees with a hand calculation} -body {
    set slow {r_passive_ohm 5.0 r_trap_ohm 4.0 share 0.2 q_effective 25.0}
    set fast {r_passive_ohm 4.0 r_trap_ohm 2.8 share 0.3 q_effective 30.0}
    format %.2f [okanotch::trap::ceiling $slow $fast 0.5]
} -result 30.00

test trap-ceiling-swapped {the ceiling with slow and fast swapped is a different figure} -body {
    set slow {r_passive_ohm 5.0 r_trap_ohm 4.0 share 0.2 q_effective 25.0}
    set fast {r_passive_ohm 4.0 r_trap_ohm 2.8 share 0.3 q_effective 30.0}
    format %.2f [okanotch::trap::ceiling $fast $slow 0.5]
} -result 84.00

test trap-ceiling-garbled {a garbled share fails} -body {
    okanotch::trap::ceiling {r_passive_ohm 5.0 r_trap_ohm 4.0 share 0.2x q_effective 25.0} \
        {r_passive_ohm 4.0 r_trap_ohm 2.8 share 0.3 q_effective 30.0} 0.5
} -returnCodes error -result {a row holds no number share}

# the crossings

test trap-crossing-missing {a crossing missing from the sp bench's figures fails} -body {
    set crossed [dict create ss_cold {} ss_bcs {} ff_wcs {}]
    okanotch::trap::complete $crossed [dict keys $okanotch::cancel::crossings] "sp bench"
} -returnCodes error -result {no sp bench figures at ff_hot}

test trap-crossing-header {a crossing's deck carries its corners, temperature and supply} -body {
    set header [okanotch::cancel::Header title ff_hot {}]
    list [regexp -line {^\.lib cornerMOSlv\.lib mos_ff$} $header] [regexp -line {^\.lib cornerCAP\.lib cap_bcs$} $header] \
        [regexp -line {^\.temp 85$} $header] [regexp -line {^\.param vdd=1\.14$} $header]
} -result {1 1 1 1}

# the one-trap expression

test trap-skirt-hand {the expression agrees with a hand calculation at a = 2.52 and Q = 15} -body {
    set found [okanotch::trap::skirt 2.52 15 0.171]
    list [format %.2f [dict get $found rejection]] [format %.2f [dict get $found loss]]
} -result {6.95 3.98}

test trap-skirt-eight {8 dB at Q = 15 costs 7.14 dB at the band edge} -body {
    set found [okanotch::trap::skirt 4.718 15 0.171]
    list [format %.2f [dict get $found rejection]] [format %.2f [dict get $found loss]]
} -result {8.00 7.14}

test trap-skirt-garbled {a garbled Q fails} -body {
    okanotch::trap::skirt 2.52 1O 0.171
} -returnCodes error -result {the Q is '1O', which is not a number}

test trap-skirt-negative {a negative a fails} -body {
    okanotch::trap::skirt -1 15 0.171
} -returnCodes error -result {a and Q must be positive, got a = -1 and Q = 15}

# the balance's golden-section search

proc parabola {peak offset} {
    dict create least [expr {10 - 1e4*($offset - $peak)**2}]
}

test trap-golden-inside {a peak inside the bracket is found within 0.2% after six rounds} -body {
    set found [okanotch::trap::golden {parabola 0.004} 0.0 0.01 6]
    list [expr {abs([dict get $found best offset] - 0.004) < 0.002}] [llength [dict get $found tried]]
} -result {1 7}

test trap-golden-either-side {a peak below the start and one above it are both found} -body {
    set below [dict get [okanotch::trap::golden {parabola -0.006} 0.0 0.01 6] best offset]
    set above [dict get [okanotch::trap::golden {parabola 0.006} 0.0 0.01 6] best offset]
    list [expr {$below < -0.004}] [expr {$above > 0.004}]
} -result {1 1}

test trap-golden-start {a peak at the start keeps the start, the first of equal values} -body {
    dict get [okanotch::trap::golden {parabola 0.0} 0.0 0.01 4] best offset
} -result 0.0

test trap-golden-rounds {fewer than two rounds fail} -body {
    okanotch::trap::golden {parabola 0.0} 0.0 0.01 1
} -returnCodes error -result {a golden-section search needs 2 rounds or more, got 1}

proc unvalued {offset} {
    dict create case tt
}

test trap-golden-garbled {a trial without its least value fails} -body {
    okanotch::trap::golden unvalued 0.0 0.01 3
} -returnCodes error -result {the trial at +0.00000 gives no number least}

cleanupTests
