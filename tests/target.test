package require tcltest
namespace import tcltest::*
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root sizer]
package require okanotch

set cases [file join $root tests cases]
set work [file join $root build tests target]
file delete -force $work
set okanotch::target::build $work
set okanotch::inductor::build [file join $work oneport]

# narrowed grid of eight triples
set narrow {-turns {3 4} -widths {6 10} -spaces {2 4}}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc candidate {q srf outer args} {
    dict merge [dict create w 10 s 2 d 100 nr_r 3 l 2.8e-9 q $q srf $srf above 0 outer $outer] $args
}

# refusal code of a search, or the result when it is accepted
proc attempt {args} {
    if {[catch {okanotch::target::size {*}$args} result options]} {
        return [list refused [dict get $options -errorcode] $result]
    }
    return [list accepted $result]
}

# picking

test target-pick-better-first {of two candidates the one of higher Q wins, given first} -body {
    set best [okanotch::target::pick [list [candidate 18 16e9 200 w 12] [candidate 17 16e9 200 w 8]] \
        -l 2.8e-9 -srf 14e9]
    dict get $best w
} -result 12

test target-pick-better-second {of two candidates the one of higher Q wins, given second} -body {
    set best [okanotch::target::pick [list [candidate 17 16e9 200 w 8] [candidate 18 16e9 200 w 12]] \
        -l 2.8e-9 -srf 14e9]
    dict get $best w
} -result 12

test target-pick-resonance-under {a higher Q whose self-resonance is 1 Hz under the bound is passed over} -body {
    set best [okanotch::target::pick [list [candidate 20 13999999999 200 w 15] [candidate 17 14e9 200 w 8]] \
        -l 2.8e-9 -srf 14e9]
    dict get $best w
} -result 8

test target-pick-outer-over {a higher Q just outside the outer diameter is passed over} -body {
    set best [okanotch::target::pick [list [candidate 20 16e9 250.01 w 15] [candidate 17 16e9 250 w 8]] \
        -l 2.8e-9 -srf 14e9 -outer 250]
    dict get $best w
} -result 8

test target-pick-inductance-outside {a higher Q with L just past the tolerance is passed over} -body {
    set best [okanotch::target::pick [list [candidate 20 16e9 200 w 15 l 2.829e-9] \
        [candidate 17 16e9 200 w 8 l 2.827e-9]] -l 2.8e-9 -srf 14e9 -tolerance 0.01]
    dict get $best w
} -result 8

test target-pick-above-sweep {a candidate without a zero below the sweep's top meets a bound under the top} -body {
    set best [okanotch::target::pick [list [candidate 20 40e9 200 w 15 above 1] [candidate 17 16e9 200 w 8]] \
        -l 2.8e-9 -srf 30e9]
    list [dict get $best w] [dict get $best above]
} -result {15 1}

test target-pick-refused {when every candidate resonates under the bound, the highest is named} -body {
    catch {okanotch::target::pick [list [candidate 17 12.5e9 200 w 8] [candidate 18 13.2e9 210 w 12]] \
        -l 2.8e-9 -srf 14e9} message options
    list [dict get $options -errorcode] $message
} -result {{OKANOTCH TARGET SRF 13.2e9 {w 12 s 2 d 100 nr_r 3}} {refused: a self-resonance of at least 14 GHz is out of reach, the highest that the search found with L within 1% of 2.8 nH inside 250 um is 13.200 GHz (w 12 s 2 d 100 nr_r 3, L 2.800 nH, Q 18.00, outer diameter 210.00 um)}}

test target-pick-none-inside {candidates all outside the outer diameter fail} -body {
    okanotch::target::pick [list [candidate 17 16e9 260]] -l 2.8e-9 -outer 250
} -returnCodes error -result {no candidate has L within 1% of 2.8 nH inside an outer diameter of 250 um}

test target-pick-empty {an empty candidate list fails} -body {
    okanotch::target::pick {} -l 2.8e-9
} -returnCodes error -result {no candidates to pick from}

test target-pick-garbled {a candidate with a value that is not a number fails} -body {
    okanotch::target::pick [list [candidate 17 16e9 200 q high]] -l 2.8e-9
} -returnCodes error -match glob -result {a candidate's q is not a number: *}

test target-pick-missing-key {a candidate without its self-resonance fails} -body {
    okanotch::target::pick [list [dict remove [candidate 17 16e9 200] srf]] -l 2.8e-9
} -returnCodes error -match glob -result {a candidate has no srf: *}

# garbled targets

test target-command-not-number {-l abc fails} -body {
    okanotch::command_inductor -l abc -f 5.6g
} -returnCodes error -result {option -l: not a SPICE number: "abc"}

test target-command-negative {a negative L fails} -body {
    okanotch::command_inductor -l -2.8n -f 5.6g
} -returnCodes error -result {option -l must be greater than 0 H, got -2.8n}

test target-command-missing-frequency {a target without -f fails} -body {
    okanotch::command_inductor -l 2.8n
} -returnCodes error -result {a target needs -l (H) and -f (Hz), -f is missing}

test target-command-unknown-option {an unknown option fails} -body {
    okanotch::command_inductor -l 2.8n -f 5.6g -q 20
} -returnCodes error -result {okanotch inductor: Illegal option "-q" (options are -l, -f, -srf and -outer)}

test target-command-argument {a stray argument fails} -body {
    okanotch::command_inductor -l 2.8n -f 5.6g 14g
} -returnCodes error -result {inductor takes no argument 14g}

test target-command-outer {an outer diameter that is not a number of um fails} -body {
    okanotch::command_inductor -l 2.8n -f 5.6g -outer 250u
} -returnCodes error -result {option -outer is not a number of um: "250u"}

test target-resonance-at-top {a bound at the top of the sweep fails, as it cannot be decided} -body {
    okanotch::target::size -l 2.8n -f 5.6g -srf 40g
} -returnCodes error -result {the sweep for the self-resonance ends at 40 GHz, so -f and -srf must lie below it}

test target-width-under {a width of 1.995 um, under the generator's least, fails} -body {
    okanotch::target::size -l 2.8n -f 5.6g -widths {1.995 4}
} -returnCodes error -result {option -widths: 1.995 um is under the least 2.0 um}

test target-space-off-grid {a space off the 5 nm grid fails} -body {
    okanotch::target::size -l 2.8n -f 5.6g -spaces {2.002}
} -returnCodes error -result {option -spaces: 2.002 um is not a multiple of 0.005 um}

test target-turns-zero {no turns fails} -body {
    okanotch::target::size -l 2.8n -f 5.6g -turns {0 3}
} -returnCodes error -result {option -turns: "0" is not a whole number of at least 1}

test target-limit {a grid that could pass the count of geometries fails before any run} -body {
    okanotch::target::size -l 2.8n -f 5.6g {*}$narrow -rounds 8 -limit 79
} -returnCodes error -result {the search could evaluate 80 geometries (8 of w, s and nr_r, 8 rounds), more than the limit of 79}

# ngspice results

test target-table-nan {a sweep file with nan fails} -body {
    okanotch::target::Table [file join $cases target_sweep_nan.txt] 1 3
} -returnCodes error -match glob -result {*target_sweep_nan.txt holds "n", which belongs to no finite number}

test target-table-short {a sweep file with a row missing fails} -body {
    okanotch::target::Table [file join $cases target_sweep_short.txt] 1 3
} -returnCodes error -match glob -result {*target_sweep_short.txt holds 2 rows, expected 3}

test target-resonance-none {a sweep without a zero gives its top, marked above} -body {
    okanotch::target::Resonance {{1e9 1 10} {2e9 1 20} {3e9 2 5}} 0
} -result {srf 3000000000.0 above 1}

test target-resonance-between {a zero between two rows is interpolated by okanotch::inductor::srf} -body {
    dict get [okanotch::target::Resonance {{1e9 1 10 1 30} {2e9 1 20 1 10} {3e9 2 5 2 -10}} 1] srf
} -result 2500000000.0

test target-resonance-first {a sweep that starts capacitive fails} -body {
    okanotch::target::Resonance {{1e9 1 -1} {2e9 1 -2}} 0
} -returnCodes error -result {the impedance is not inductive at the first frequency 1e9 Hz}

test target-broken-model {an ngspice error in a batch fails the search} -setup {
    set saved $okanotch::target::library
    set okanotch::target::library [file join $cases inductor2_broken.spice]
} -body {
    okanotch::target::size -l 2.8n -f 5.6g -turns 3 -widths 6 -spaces 2
} -cleanup {
    set okanotch::target::library $saved
} -returnCodes error -match glob -result {ngspice *}

# refusals of the narrowed search

test target-refuse-fit {no geometry fits a 40 um outer diameter} -body {
    lassign [attempt -l 2.8n -f 5.6g {*}$narrow -outer 40] verdict code message
    list $verdict [lrange $code 0 2] [expr {[lindex $code 3] > 40}] \
        [string match "no geometry of the grid fits inside an outer diameter of 40 um: the smallest is *" $message]
} -result {refused {OKANOTCH TARGET FIT} 1 1}

test target-refuse-above {100 nH is above the narrowed grid's reach} -body {
    lassign [attempt -l 100n -f 1g {*}$narrow] verdict code message
    list $verdict [lrange $code 0 2] [expr {[lindex $code 3] < 100e-9}] [string match "refused: 100 nH at 1 GHz is above*" $message]
} -result {refused {OKANOTCH TARGET ABOVE} 1 1}

test target-refuse-below {0.1 nH is below the narrowed grid's reach} -body {
    lassign [attempt -l 0.1n -f 5.6g {*}$narrow] verdict code message
    list $verdict [lrange $code 0 2] [expr {[lindex $code 3] > 0.1e-9}] [string match "refused: 0.1 nH at 5.6 GHz is below*" $message]
} -result {refused {OKANOTCH TARGET BELOW} 1 1}

test target-above-sweep {a spiral resonating above the sweep's top is marked so} -body {
    set result [okanotch::target::size -l 0.5n -f 5g -turns 1 -widths 10 -spaces 2]
    list [dict get $result above] [dict get $result srf] [near [dict get $result l] 0.5e-9 0.01]
} -result {1 40000000000.0 1}

# the narrowed search's highest self-resonance at 2.8 nH and 5.6 GHz
set reach [attempt -l 2.8n -f 5.6g -srf 39g {*}$narrow]
set highest [lindex $reach 1 3]
set highestGeometry [lindex $reach 1 4]

test target-srf-just-above {a bound 1 MHz above the highest self-resonance found is refused} -body {
    lassign [attempt -l 2.8n -f 5.6g -srf [expr {$highest + 1e6}] {*}$narrow] verdict code
    list [lindex $reach 0] $verdict [lrange $code 0 2] [expr {[lindex $code 3] == $highest}]
} -result {refused refused {OKANOTCH TARGET SRF} 1}

test target-srf-just-below {a bound 1 MHz below the highest self-resonance found is met by its geometry} -body {
    lassign [attempt -l 2.8n -f 5.6g -srf [expr {$highest - 1e6}] {*}$narrow] verdict result
    puts "narrowed search, 2.8 nH at 5.6 GHz: highest self-resonance [format %.4f [expr {$highest / 1e9}]] GHz at $highestGeometry"
    list $verdict [expr {[dict get $result geometry] eq $highestGeometry}] [dict get $result srf]
} -result [list accepted 1 $highest]

# the full grid

test target-full-6nh-refused {6 nH at 2.4 GHz with a self-resonance of 14 GHz is refused with the highest found} -body {
    lassign [attempt -l 6n -f 2.4g -srf 14g] verdict code message
    puts $message
    list $verdict [lrange $code 0 2] [expr {[lindex $code 3] < 14e9}] \
        [string match "refused: a self-resonance of at least 14 GHz is out of reach, the highest *" $message]
} -result {refused {OKANOTCH TARGET SRF} 1 1}

test target-full-second-simulation {oneport on the geometry found for 2.8 nH at 5.6 GHz holds L, Q and the self-resonance within 0.1%} -body {
    set result [okanotch::target::size -l 2.8n -f 5.6g -srf 14g]
    set geometry [dict get $result geometry]
    set response [okanotch::inductor::oneport $geometry -start 0.1e9 -stop 30e9 -points 2991]
    set point [okanotch::inductor::at $response 5.6e9]
    set srf [okanotch::inductor::srf $response]
    puts [format "2.8 nH at 5.6 GHz: %s, search L %.4f nH Q %.3f srf %.4f GHz, oneport L %.4f nH Q %.3f srf %.4f GHz, %d geometries" \
        $geometry [expr {[dict get $result l] * 1e9}] [dict get $result q] [expr {[dict get $result srf] / 1e9}] \
        [expr {[dict get $point l] * 1e9}] [dict get $point q] [expr {$srf / 1e9}] [dict get $result count]]
    dict with geometry {}
    list [near [dict get $point l] [dict get $result l] 0.001] [near [dict get $point q] [dict get $result q] 0.001] \
        [near $srf [dict get $result srf] 0.001] [expr {$srf >= 14e9}] [near [dict get $result l] 2.8e-9 0.01] \
        [expr {[dict get $result outer] <= 250}] [expr {$d >= [okanotch::layout::least_diameter $w $s $nr_r]}] \
        [expr {abs($d * 100 - round($d * 100)) < 1e-6}]
} -result {1 1 1 1 1 1 1 1}

cleanupTests
