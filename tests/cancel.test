package require tcltest
namespace import tcltest::*
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root sizer]
package require okanotch

set cases [file join $root tests cases cancel]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance*abs($b)}
}

# figures of one case from its two resistances
proc figures {passive trap} {
    dict create r_passive_ohm $passive r_trap_ohm $trap
}

# the 2.8 nH spiral that okanotch::target::size gives for trap_5g6, the 1 pF Cs and the
# reference length that okanotch::cancel::reference finds, so that a bench test needs no search
set spiral {w 17 s 2 d 131.07 nr_r 3}
set source {w 25.765 l 25.765}
set length 12.195
set transistor [dict get $okanotch::predict::devices M2]

proc bench {count {device ""}} {
    global spiral source length transistor
    if {$device eq ""} {
        set device $transistor
    }
    okanotch::cancel::Parameters $spiral $device "" $source $length $count
}

# the worst case and the bound

test cancel-worst-first {the worst share is found when its case comes first} -body {
    set found [okanotch::cancel::worst [dict create ff [figures 4.0 1.6] tt [figures 4.7 3.3] ss [figures 5.2 4.1]]]
    list [dict get $found case] [format %.4f [dict get $found share]]
} -result {ff 0.6000}

test cancel-worst-last {the worst share is found when its case comes last} -body {
    set found [okanotch::cancel::worst [dict create ss [figures 5.2 4.1] tt [figures 4.7 3.3] ff [figures 4.0 1.6]]]
    list [dict get $found case] [format %.4f [dict get $found share]]
} -result {ff 0.6000}

test cancel-bound-past {a worst share of 0.5001 is refused} -body {
    set judged [okanotch::cancel::judge [dict create tt [figures 10.0 4.999] ff [figures 10.0 6.0]]]
    list [dict get $judged case] [format %.4f [dict get $judged share]] [dict get $judged within]
} -result {tt 0.5001 0}

test cancel-bound-inside {a worst share of 0.4999 is accepted} -body {
    set judged [okanotch::cancel::judge [dict create ff [figures 10.0 6.0] tt [figures 10.0 5.001]]]
    list [dict get $judged case] [format %.4f [dict get $judged share]] [dict get $judged within]
} -result {tt 0.4999 1}

test cancel-share-garbled {a garbled resistance fails} -body {
    okanotch::cancel::cancelled [figures 4.7 3.3x]
} -returnCodes error -result {r_trap_ohm is '3.3x', which is not a number}

test cancel-share-missing {figures without the passive resistance fail} -body {
    okanotch::cancel::cancelled [dict create r_trap_ohm 3.3]
} -returnCodes error -result {the figures hold no r_passive_ohm}

test cancel-share-passive-zero {a passive resistance of zero fails} -body {
    okanotch::cancel::cancelled [figures 0.0 -1.0]
} -returnCodes error -result {the passive branch has 0.0 ohm, so no share of it can be cancelled}

test cancel-worst-empty {no case to judge fails} -body {
    okanotch::cancel::worst {}
} -returnCodes error -result {no case to judge}

# the walk of the sink

proc walk {args} {
    lmap {count share} $args {dict create count $count share $share}
}

test cancel-pick-last-within {the pick is the last count within the bound} -body {
    okanotch::cancel::pick [walk 0 0.0 1 0.2431 2 0.4999 3 0.5001]
} -result 2

test cancel-pick-falls {a worst share that falls with the count leaves the walk undecided} -body {
    okanotch::cancel::pick [walk 0 0.0 1 0.3 2 0.2 3 0.6]
} -returnCodes error -result {the worst share falls from 0.3000 at 1 fingers to 0.2000 at 2, so the walk cannot decide}

test cancel-pick-none {a walk whose first count is past the bound fails} -body {
    okanotch::cancel::pick [walk 0 0.5001]
} -returnCodes error -result {no count keeps the worst share within 0.5, the least is 0.5001 at 0 fingers}

test cancel-pick-past {a walk that goes on past the bound fails} -body {
    okanotch::cancel::pick [walk 0 0.0 1 0.6 2 0.7]
} -returnCodes error -result {the walk goes on past 1 fingers, whose worst share 0.6000 exceeds 0.5}

# the samples' summary

test cancel-summary-order {least and greatest of the samples in both orders} -body {
    set low [dict create r_passive_ohm 4.6 r_trap_ohm 3.1 f_resonance_ghz 5.22 i_bias_ua 53.0]
    set high [dict create r_passive_ohm 4.7 r_trap_ohm 3.5 f_resonance_ghz 5.26 i_bias_ua 72.0]
    lmap order [list [list sample1 $low sample2 $high] [list sample1 $high sample2 $low]] {
        set summary [okanotch::cancel::summary [dict create tt $low {*}$order]]
        list [dict get $summary r_trap_ohm least] [dict get $summary r_trap_ohm greatest] \
            [format %.2f [dict get $summary i_bias_ua mean]] [dict get $summary count]
    }
} -result {{3.1 3.5 62.50 2} {3.1 3.5 62.50 2}}

test cancel-summary-alike {samples that are all alike fail} -body {
    set one [dict create r_passive_ohm 4.6 r_trap_ohm 3.1 f_resonance_ghz 5.22 i_bias_ua 53.0]
    okanotch::cancel::summary [dict create sample1 $one sample2 $one]
} -returnCodes error -result {all 2 samples give r_trap_ohm = 3.1, so no mismatch was drawn}

# cases and their corner lines

test cancel-case-unknown {an unknown crossing fails} -body {
    okanotch::cancel::case ff_cold
} -returnCodes error -result {unknown case 'ff_cold': the cases are tt, ss, ff, ss_cold, ff_hot, ss_bcs, ff_wcs, ff_top, and sample1 to sample30 at tt or with a corner in front, such as ff_sample1}

test cancel-case-sample-past {sample 31 lies past the samples} -body {
    okanotch::cancel::case sample31
} -returnCodes error -match glob -result {unknown case 'sample31'*}

test cancel-case-sample-zero {there is no sample 0} -body {
    okanotch::cancel::case sample0
} -returnCodes error -match glob -result {unknown case 'sample0'*}

test cancel-cases-count {three corners, five crossings and thirty samples} -body {
    llength [okanotch::cancel::cases]
} -result 38

test cancel-header-crossing {the hot fast crossing takes ff, bcs, 85 C and 1.14 V} -body {
    set lines [split [okanotch::cancel::Header title ff_hot {}] \n]
    lmap pattern {{.lib cornerMOSlv.lib mos_ff} {.lib cornerCAP.lib cap_bcs} {.lib cornerRES.lib res_bcs}
            {.temp 85} {.param vdd=1.14} {.options seed=*}} {
        expr {[lsearch -glob $lines $pattern] >= 0}
    }
} -result {1 1 1 1 1 0}

test cancel-header-sample {a sample takes the mismatch sections at tt and its seed} -body {
    set lines [split [okanotch::cancel::Header title sample7 {}] \n]
    lmap pattern {{.lib cornerMOSlv.lib mos_tt_mismatch} {.lib cornerCAP.lib cap_typ_mismatch}
            {.lib cornerRES.lib res_typ_mismatch} {.temp 27} {.param vdd=1.2} {.options seed=7}} {
        expr {[lsearch -exact $lines $pattern] >= 0}
    }
} -result {1 1 1 1 1 1}

test cancel-size-counts {a walk of no count is refused} -body {
    okanotch::cancel::size -counts 0
} -returnCodes error -result {option -counts must be a whole number of at least 1, got 0}

test cancel-size-tune {a tune option other than 0 or 1 is refused} -body {
    okanotch::cancel::size -tune 2
} -returnCodes error -result {option -tune must be 0 or 1, got 2}

test cancel-size-case {an unknown case among the options is refused before any run} -body {
    okanotch::cancel::size -cases {tt nokit}
} -returnCodes error -match glob -result {unknown case 'nokit'*}

# benches that fail

test cancel-bench-missing {a missing bench fails} -body {
    okanotch::cancel::run tt [bench 0] [file join $cases absent.spice]
} -returnCodes error -match glob -result {no bench *absent.spice}

test cancel-bench-no-trap {a bench that prints no r_trap_ohm fails} -body {
    okanotch::cancel::run tt [bench 0] [file join $cases no_trap.spice]
} -returnCodes error -result {tt: ngspice printed no figure r_trap_ohm}

test cancel-bench-nan {a bench whose r_trap_ohm is nan fails} -body {
    okanotch::cancel::run tt [bench 0] [file join $cases nan_trap.spice]
} -returnCodes error -result {tt: ngspice printed r_trap_ohm = nan, which is not a finite number}

test cancel-bench-no-resonance {a resonance outside 4 to 7 GHz fails} -body {
    # a 30 um square C2 of about 1.4 pF takes the branch below 4 GHz
    set parameters [bench 0]
    dict set parameters c2_w 30u
    dict set parameters c2_l 30u
    okanotch::cancel::run tt $parameters
} -returnCodes error -match glob -result {ngspice reported an error in *measure*out of interval}

# the bench itself

test cancel-bench-off {with the sink off in both analyses the share is exactly 0} -body {
    set figures [dict get [okanotch::cancel::run tt [bench 0]] tt]
    list [okanotch::cancel::cancelled $figures] [expr {abs([dict get $figures i_bias_ua]) < 0.01}]
} -result {0.0 1}

test cancel-seeds {one seed twice gives the same r_trap_ohm, two seeds differ} -body {
    set first [okanotch::cancel::run {sample1 sample2} [bench 2]]
    set again [okanotch::cancel::run {sample1} [bench 2]]
    set one [dict get $first sample1 r_trap_ohm]
    set two [dict get $first sample2 r_trap_ohm]
    list [expr {$one == [dict get $again sample1 r_trap_ohm]}] [expr {$one != $two}]
} -result {1 1}

test cancel-reference {the rppd reference carries 0.2 mA at tt within 1%} -body {
    set found [okanotch::cancel::reference [bench 0]]
    list [dict get $found w] [near [dict get $found current] 200e-6 0.01]
} -result {1 1}

test cancel-expression {-gm/(w^2 Cgs Cs) against the bench at tt with two sink fingers} -body {
    # As run: the bench gave r_passive 4.6686 ohm and r_trap 3.2860 ohm, a change of -1.383 ohm,
    # with 62.28 uA in M2 and VDS = 0.386 V. The table at that current gives VGS = 0.306 V,
    # gm = 1.669 mS, Cgs = 203.7 fF and Cgd = 162.0 fF, and Cs is 999.9 fF. At 5.6 GHz
    # -gm/(w^2 Cgs Cs) is -6.62 ohm in the branch of Cgs and Cs (Cm = 169.2 fF), and Cgd beside
    # it scales that by (169.2/(169.2 + 162.0))^2 = 0.261 to -1.728 ohm at the trap's input.
    # The bench's change is 0.80 of it, since gmb, Csb of M2 and Cdb of the sink are left out.
    global transistor source
    set figures [dict get [okanotch::cancel::run tt [bench 2]] tt]
    set change [expr {[dict get $figures r_trap_ohm] - [dict get $figures r_passive_ohm]}]
    set capacitance [lindex [okanotch::predict::mim [list $source] tt] 0]
    set hand [okanotch::cancel::expression [okanotch::predict::table tt] $transistor \
        [expr {[dict get $figures i_bias_ua]*1e-6}] [dict get $figures vds_m2] 5.6e9 $capacitance 0]
    list [expr {$change < 0}] [near $change [dict get $hand change] 0.3]
} -result {1 1}

test cancel-expression-outside {a current past the table's fails} -body {
    okanotch::cancel::expression [okanotch::predict::table tt] $transistor 1.0 0.4 5.6e9 1e-12 0
} -returnCodes error -match glob -result {1 A lies outside the table's currents at VDS = 0.4 V*}

# C2 at tt

test cancel-tune-refused {the 400 um M2 and the spiral alone resonate below 5.6 GHz, so C2 is refused} -body {
    okanotch::cancel::tune [bench 0]
} -returnCodes error -match glob -result {refused: without C2 the branch resonates at 5.29* GHz at tt with 0.00 uA in the sink, at or below the 5.6000 GHz notch, so no C2 tunes it}

test cancel-tune-smaller {a 300 um M2 leaves room for C2, which tunes the branch to 5.6 GHz within 0.2%} -body {
    set tuned [okanotch::cancel::tune [bench 1 {l 0.13 w 300 ng 30}]]
    list [expr {[dict get $tuned capacitance] > 0}] \
        [near [dict get $tuned figures f_resonance_ghz] 5.6 0.002]
} -result {1 1}

cleanupTests
