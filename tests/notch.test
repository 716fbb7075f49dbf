package require tcltest
namespace import tcltest::*
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root sizer]
package require okanotch

set cases [file join $root tests cases notch]
set work [file join $root build tests notch]
file delete -force $work
file mkdir $work

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc resonance {l c} {
    expr {1/(2*acos(-1)*sqrt($l*$c))}
}

# one deck of tests/cases/notch run once, its response read
proc simulate {deck} {
    global cases work
    set folder [file join $work $deck]
    if {![file exists [file join $folder s21.txt]]} {
        okanotch::ngspice::run $folder [okanotch::read [file join $cases $deck.spice]]
    }
    okanotch::notch::response [file join $folder s21.txt]
}

proc row {bench predicted simulated} {
    dict create bench $bench corner tt predicted $predicted simulated $simulated
}

proc benches {rows} {
    lmap row $rows {dict get $row bench}
}

# series LC trap with a closed-form resonance
#   L C = 2.8 nH x 0.288 pF = 8.064e-22 s2, sqrt(L C) = 28.397 ps
#   f0 = 1/(2 pi sqrt(L C)) = 5.60460 GHz
#   |S21| at f0 = 2R/(2R + Z0) = 2/52, 20 log10(2/52) = -28.299 dB
# The grid steps 2 MHz, so the nearest sample is 0.60 MHz (1.1e-4) from f0 and only the
# parabola brings the frequency inside 1e-5.

test notch-series-lc-frequency {the notch of a series LC trap lies at 1/(2 pi sqrt(L C))} -body {
    set found [okanotch::notch::minimum [simulate series_lc]]
    near [dict get $found frequency] [resonance 2.8e-9 0.288e-12] 1e-5
} -result 1

test notch-series-lc-depth {the notch of a series LC trap is 2R/(2R + Z0) deep} -body {
    set found [okanotch::notch::minimum [simulate series_lc]]
    expr {abs([dict get $found depth] - 20*log10(2.0/52)) <= 0.01}
} -result 1

# two traps, 1 ohm and 4 ohm in series
#   2.8 nH with 0.56 pF, 4.0193 GHz
#   2.8 nH with 0.22 pF, 6.4125 GHz
#   20 log10(2/52) = -28.3 dB for 1 ohm, 20 log10(8/58) = -17.2 dB for 4 ohm
# The other trap's reactance shifts each notch by less than 0.1%.

test notch-two-traps-deeper-low {of two notches the deeper one is found when it is the lower} -body {
    set found [okanotch::notch::minimum [simulate two_traps_deeper_low]]
    near [dict get $found frequency] [resonance 2.8e-9 0.56e-12] 0.005
} -result 1

test notch-two-traps-deeper-high {of two notches the deeper one is found when it is the higher} -body {
    set found [okanotch::notch::minimum [simulate two_traps_deeper_high]]
    near [dict get $found frequency] [resonance 2.8e-9 0.22e-12] 0.005
} -result 1

test notch-two-traps-window-high {a window around the shallower higher notch returns it} -body {
    set found [okanotch::notch::minimum [simulate two_traps_deeper_low] -from 5e9 -to 8e9]
    list [near [dict get $found frequency] [resonance 2.8e-9 0.22e-12] 0.005] \
        [expr {abs([dict get $found depth] - 20*log10(8.0/58)) <= 0.1}]
} -result {1 1}

test notch-two-traps-window-low {a window around the shallower lower notch returns it} -body {
    set found [okanotch::notch::minimum [simulate two_traps_deeper_high] -from 3e9 -to 5e9]
    list [near [dict get $found frequency] [resonance 2.8e-9 0.56e-12] 0.005] \
        [expr {abs([dict get $found depth] - 20*log10(8.0/58)) <= 0.1}]
} -result {1 1}

# synthetic responses

test notch-parabola-unequal-steps {samples of an exact parabola on unequal steps give its vertex} -body {
    set response [lmap f {1.0 2.0 2.5 4.0 6.0} {list $f [expr {3*($f - 2.7)**2 - 20}]}]
    set found [okanotch::notch::minimum $response]
    list [format %.9f [dict get $found frequency]] [format %.9f [dict get $found depth]]
} -result {2.700000000 -20.000000000}

test notch-lowest-second {a lowest sample next to the first is refined} -body {
    dict get [okanotch::notch::minimum {{1 -1} {2 -3} {3 -1} {4 0}}] frequency
} -result 2.0

test notch-lowest-first {a lowest first sample fails} -body {
    okanotch::notch::minimum {{1 -5} {2 -4} {3 -3} {4 -2}}
} -returnCodes error -result {the lowest sample (-5.0 dB at 1.0 Hz) is the first of the window from 1.0 Hz to 4.0 Hz, the minimum may lie outside it}

test notch-lowest-last {a lowest last sample fails} -body {
    okanotch::notch::minimum {{1 -2} {2 -3} {3 -4} {4 -5}}
} -returnCodes error -result {the lowest sample (-5.0 dB at 4.0 Hz) is the last of the window from 1.0 Hz to 4.0 Hz, the minimum may lie outside it}

test notch-window-cuts-minimum {a window that ends before the minimum fails} -body {
    okanotch::notch::minimum {{1 0} {2 -1} {3 -2} {4 -3} {5 -4} {6 -3}} -from 1 -to 4
} -returnCodes error -match glob -result {the lowest sample (-3.0 dB at 4.0 Hz) is the last of the window *}

test notch-equal-lowest {two equally lowest samples fail, both named} -body {
    okanotch::notch::minimum {{1 0} {2 -3} {3 -1} {4 -3} {5 0}}
} -returnCodes error -result {undecided: the samples at 2.0 Hz and 4.0 Hz are equally lowest (-3.0 dB)}

test notch-window-two-samples {a window of two samples fails} -body {
    okanotch::notch::minimum {{1 0} {2 -1} {3 -2} {4 -1} {5 0}} -from 1.5 -to 3.5
} -returnCodes error -result {the window holds 2 samples, a minimum needs at least three}

test notch-response-two-samples {a response of two samples fails} -body {
    okanotch::notch::minimum {{1 0} {2 -1}}
} -returnCodes error -result {the window holds 2 samples, a minimum needs at least three}

test notch-window-equal-bounds {-from equal to -to fails} -body {
    okanotch::notch::minimum {{1 0} {2 -1} {3 0}} -from 2 -to 2
} -returnCodes error -result {the window needs -from below -to, got 2 and 2}

test notch-window-reversed {-from above -to fails} -body {
    okanotch::notch::minimum {{1 0} {2 -1} {3 0}} -from 3 -to 1
} -returnCodes error -result {the window needs -from below -to, got 3 and 1}

test notch-window-garbled {a bound that is not a number of Hz fails} -body {
    okanotch::notch::minimum {{1 0} {2 -1} {3 0}} -from 1g
} -returnCodes error -result {option -from is not a number of Hz: "1g"}

test notch-list-nan {a response point of nan fails} -body {
    okanotch::notch::minimum {{1 0} {2 nan} {3 0}}
} -returnCodes error -result {response point 2: "nan" is not a finite number}

test notch-list-not-rising {a response whose frequency falls fails} -body {
    okanotch::notch::minimum {{1 0} {3 -1} {2 0}}
} -returnCodes error -result {response point 3: frequency 2 Hz does not rise above 3 Hz}

test notch-list-zero-frequency {a response that starts at 0 Hz fails} -body {
    okanotch::notch::minimum {{0 0} {1 -1} {2 0}}
} -returnCodes error -result {response point 1: frequency 0 Hz is not positive}

test notch-list-three-fields {a response point of three numbers fails} -body {
    okanotch::notch::minimum {{1 0} {2 -1 0} {3 0}}
} -returnCodes error -result {response point 2: expected frequency and dB, found "2 -1 0"}

# response files

test notch-response-read {a wrdata file is read as frequency and dB pairs} -body {
    set response [simulate series_lc]
    list [llength $response] [lindex $response 0 0] [lindex $response end 0]
} -result {101 5500000000.0 5700000000.0}

test notch-response-missing {a missing file fails} -body {
    okanotch::notch::response [file join $cases response_missing.txt]
} -returnCodes error -match glob -result {no response file */response_missing.txt}

test notch-response-empty {an empty file fails} -body {
    okanotch::notch::response [file join $cases response_empty.txt]
} -returnCodes error -match glob -result {response file */response_empty.txt is empty}

test notch-response-three-fields {a line of three fields fails, named} -body {
    okanotch::notch::response [file join $cases response_three_fields.txt]
} -returnCodes error -match glob -result {*/response_three_fields.txt line 3: expected frequency and dB, found 3 fields}

test notch-response-nan {a nan fails, its line named} -body {
    okanotch::notch::response [file join $cases response_nan.txt]
} -returnCodes error -match glob -result {*/response_nan.txt line 3: "nan" is not a finite number}

test notch-response-not-rising {a frequency that does not rise fails, its line named} -body {
    okanotch::notch::response [file join $cases response_not_rising.txt]
} -returnCodes error -match glob -result {*/response_not_rising.txt line 4: frequency 5.50400000e+09 Hz does not rise above 5.50400000e+09 Hz}

test notch-response-two-points {a file of two points fails} -body {
    okanotch::notch::response [file join $cases response_two_points.txt]
} -returnCodes error -match glob -result {response file */response_two_points.txt holds 2 points, at least three are needed}

# miss

test notch-miss-signed {a prediction under the simulation misses by a negative fraction} -body {
    list [okanotch::notch::miss 4e9 5e9] [okanotch::notch::miss 6e9 5e9]
} -result {-0.2 0.2}

test notch-miss-zero {a simulated frequency of zero fails} -body {
    okanotch::notch::miss 5e9 0
} -returnCodes error -result {the simulated frequency must be positive, got 0}

test notch-miss-garbled {a predicted frequency that is not a number fails} -body {
    okanotch::notch::miss 0x10 5e9
} -returnCodes error -result {the predicted frequency is not a number: "0x10"}

# judging

test notch-judge-past-high {a prediction 1.1001 times the simulation is a miss} -body {
    set judged [okanotch::notch::judge [list [row trap [expr {1.1001*5.6e9}] 5.6e9]]]
    benches [dict get $judged misses]
} -result trap

test notch-judge-past-low {a prediction 0.8999 times the simulation is a miss} -body {
    set judged [okanotch::notch::judge [list [row trap [expr {0.8999*5.6e9}] 5.6e9]]]
    benches [dict get $judged misses]
} -result trap

test notch-judge-inside {predictions 1.0999 and 0.9001 times the simulation are no misses} -body {
    set judged [okanotch::notch::judge [list [row high [expr {1.0999*5.6e9}] 5.6e9] [row low [expr {0.9001*5.6e9}] 5.6e9]]]
    list [llength [dict get $judged rows]] [dict get $judged misses]
} -result {2 {}}

test notch-judge-worst-low-first {-12% is worse than +11% when given first} -body {
    set judged [okanotch::notch::judge [list [row low 4.4e9 5e9] [row high 5.55e9 5e9]]]
    set worst [dict get $judged worst]
    list [dict get $worst bench] [format %.4f [dict get $worst miss]] [benches [dict get $judged misses]]
} -result {low -0.1200 {low high}}

test notch-judge-worst-low-second {-12% is worse than +11% when given second} -body {
    set judged [okanotch::notch::judge [list [row high 5.55e9 5e9] [row low 4.4e9 5e9]]]
    set worst [dict get $judged worst]
    list [dict get $worst bench] [format %.4f [dict get $worst miss]] [benches [dict get $judged misses]]
} -result {low -0.1200 {high low}}

test notch-judge-worst-high {+12% is worse than -11% in either order} -body {
    set first [okanotch::notch::judge [list [row high 5.6e9 5e9] [row low 4.45e9 5e9]]]
    set second [okanotch::notch::judge [list [row low 4.45e9 5e9] [row high 5.6e9 5e9]]]
    list [dict get $first worst bench] [dict get $second worst bench]
} -result {high high}

test notch-judge-worst-tie {of two equal misses the first is the worst} -body {
    set judged [okanotch::notch::judge [list [row over 1.25e9 1e9] [row under 0.75e9 1e9]]]
    dict get $judged worst bench
} -result over

test notch-judge-missing-simulated {a row without its simulated frequency fails, named} -body {
    okanotch::notch::judge [list [row good 5.6e9 5.6e9] [dict remove [row trap 5.6e9 5.6e9] simulated]]
} -returnCodes error -result {bench trap corner tt has no simulated}

test notch-judge-garbled {a frequency of 5.6e9x fails, named} -body {
    okanotch::notch::judge [list [row trap 5.6e9x 5.6e9]]
} -returnCodes error -result {bench trap corner tt: the predicted frequency is not a number: "5.6e9x"}

test notch-judge-nan {a frequency of nan fails, named} -body {
    okanotch::notch::judge [list [row trap 5.6e9 nan]]
} -returnCodes error -result {bench trap corner tt: the simulated frequency is not a number: "nan"}

test notch-judge-negative {a negative frequency fails, named} -body {
    okanotch::notch::judge [list [row trap 5.6e9 -5.6e9]]
} -returnCodes error -result {bench trap corner tt: the simulated frequency must be positive, got -5.6e9}

test notch-judge-empty {an empty list of rows fails} -body {
    okanotch::notch::judge {}
} -returnCodes error -result {no rows to judge}

cleanupTests
