package require tcltest
namespace import tcltest::*
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root sizer]
package require okanotch

proc figures {pairs} {
    set found [dict create]
    foreach {corner kind name value} $pairs {
        dict set found $corner $kind $name $value
    }
    return $found
}

# the kit's largest MIM device

test gain-mim-largest {a MIM of 75 x 75 um is the largest device and passes} -body {
    okanotch::gain::bounded {w 75 l 75}
} -result 5625

test gain-mim-past {a MIM of 75.01 x 75 um fails} -body {
    okanotch::gain::bounded {w 75.01 l 75}
} -returnCodes error -result {a MIM of 75.01 x 75 um is 5625.8 um², over the kit's largest device of 5625 um²}

test gain-mim-sizes {a sizes dict with one MIM past the bound fails and names it} -body {
    okanotch::gain::mims {mim {C2 {w 4.26 l 4.26} decouple {w 81.595 l 81.595}}}
} -returnCodes error -result {decouple: a MIM of 81.595 x 81.595 um is 6657.7 um², over the kit's largest device of 5625 um²}

test gain-mim-garbled {a MIM without a width fails} -body {
    okanotch::gain::bounded {l 75}
} -returnCodes error -result {a MIM needs a positive w, got ''}

test gain-mim-square {a capacitance over the largest device is refused where the sizer makes one MIM} -body {
    okanotch::gain::Mim 20e-12
} -returnCodes error -match glob -result {a MIM of * um is *, over the kit's largest device of 5625 um²}

# margins of the search

test gain-margins-senses {a least figure counts above its bound, a greatest below it} -body {
    set found [figures {ss sp s21_low_min_db 11.5 ss sp s11_low_max_db -9.25}]
    okanotch::gain::margins $found {ss s21_low_min_db min 11 ss s11_low_max_db max -9}
} -result {{ss s21_low_min_db 0.5} {ss s11_low_max_db 0.25}}

test gain-margins-noise {an NF aim reads the noise figures} -body {
    okanotch::gain::margins [figures {ss noise nf_3g1_db 5.25}] {ss nf_3g1_db max 5.0}
} -result {{ss nf_3g1_db -0.25}}

test gain-margins-missing {a figure that a case lacks fails} -body {
    okanotch::gain::margins [figures {ss sp s21_low_min_db 11.5}] {ff s21_low_min_db min 10}
} -returnCodes error -result {no figure s21_low_min_db at ff}

test gain-margins-garbled {a figure that is not a number fails} -body {
    okanotch::gain::margins [figures {ss sp idd_ma 7.2x}] {ss idd_ma max 9.5}
} -returnCodes error -result {the figure idd_ma at ss is '7.2x', which is not a number}

test gain-margins-sense {an aim of neither sense fails} -body {
    okanotch::gain::margins [figures {ss sp idd_ma 7.2}] {ss idd_ma most 9.5}
} -returnCodes error -result {an aim's sense is min or max, not 'most'}

test gain-least-order {the least of unequal margins, either way round} -body {
    list [okanotch::gain::least {{ss a 0.3} {ff b -0.2}}] [okanotch::gain::least {{ff b -0.2} {ss a 0.3}}]
} -result {{ff b -0.2} {ff b -0.2}}

test gain-least-equal {of equal margins the first is named} -body {
    okanotch::gain::least {{tt a 0.1} {ss b 0.1}}
} -result {tt a 0.1}

test gain-least-none {no margins fail} -body {
    okanotch::gain::least {}
} -returnCodes error -result {no margins}

test gain-better-least {a raised least margin wins, either way round} -body {
    set low {{ss a -0.3} {ff b 0.5}}
    set high {{ss a -0.1} {ff b 0.2}}
    list [okanotch::gain::better $high $low 0.01] [okanotch::gain::better $low $high 0.01]
} -result {1 0}

test gain-better-next {with the least within the step, the next margin decides} -body {
    okanotch::gain::better {{ss a -0.1} {ff b 0.4}} {{ss a -0.105} {ff b 0.2}} 0.01
} -result 1

test gain-better-step {margins that differ by less than the step do not win} -body {
    okanotch::gain::better {{ss a -0.095} {ff b 0.205}} {{ss a -0.1} {ff b 0.2}} 0.01
} -result 0

test gain-better-counts {margins of unequal counts fail} -body {
    okanotch::gain::better {{ss a -0.1}} {{ss a -0.1} {ff b 0.2}} 0.01
} -returnCodes error -result {margins of unequal counts, 1 and 2}

test gain-neighbours-ends {a lever at the top of its ladder steps only down} -body {
    set point [dict create current 39 Rf 300 M4 18 M3 5 M5 15 Rz 1200 L8 0.49 Cout 0.7e-12 Cd 60e-15 Z 70 D5 105.36]
    set steps [okanotch::gain::Neighbours $point]
    list [lmap step $steps {expr {[lindex $step 0] eq "current" ? [lindex $step 1] : [continue]}}] \
        [lmap step $steps {expr {[lindex $step 0] eq "Rf" ? [lindex $step 1] : [continue]}}] [llength $steps]
} -result {37 330 20}

test gain-neighbours-off {a lever off its ladder fails} -body {
    set point [dict create current 28 Rf 300 M4 18 M3 5 M5 15 Rz 1200 L8 0.49 Cout 0.7e-12 Cd 60e-15 Z 70 D5 105.36]
    okanotch::gain::Neighbours $point
} -returnCodes error -result {the lever current stands at 28, which is not on its ladder}

# the L2 choice

proc judged {args} {
    dict merge [dict create rejection {9.0 ff_wcs} s11 {8.0 ff} share 0.10 lower 0.03 upper 0.15 cancelled 0.5 bound 0.5 resonance 14e9] $args
}

test gain-limits-at {every limit met exactly is no miss} -body {
    okanotch::gain::limits [judged] 8 -8
} -result {}

test gain-limits-rejection {a rejection just under its margin misses} -body {
    okanotch::gain::limits [judged rejection {8.99 ss_bcs}] 8 -8
} -result {{rejection_5g6 8.99 dB at ss_bcs, under 9 dB}}

test gain-limits-s11 {S11 just over the row misses} -body {
    okanotch::gain::limits [judged s11 {7.99 ff_wcs}] 8 -8
} -result {{s11_high_band -7.99 dB at ff_wcs, over -8 dB}}

test gain-limits-upper {a MIM share just over the upper bound misses} -body {
    okanotch::gain::limits [judged share 0.1501] 8 -8
} -result {{MIM share 15.0% outside 3.0% to 15.0%}}

test gain-limits-lower {a MIM share just under the lower bound misses} -body {
    okanotch::gain::limits [judged share 0.0299] 8 -8
} -result {{MIM share 3.0% outside 3.0% to 15.0%}}

test gain-limits-cancelled {a cancelled share just over the bound misses} -body {
    okanotch::gain::limits [judged cancelled 0.5001] 8 -8
} -result {{cancelled share 0.500 over 0.5}}

test gain-limits-resonance {a self-resonance just under 14 GHz misses} -body {
    okanotch::gain::limits [judged resonance 13.99e9] 8 -8
} -result {{self-resonance 13.99 GHz under 14 GHz}}

test gain-limits-missing {figures without the resonance fail} -body {
    okanotch::gain::limits [dict remove [judged] resonance] 8 -8
} -returnCodes error -result {the L2 figures hold no resonance}

proc candidate {inductance missed lift rows} {
    dict create inductance $inductance missed $missed lift $lift rows $rows
}

test gain-pick-smallest {the smallest within every limit that lifts 6.1 GHz is chosen} -body {
    dict get [okanotch::gain::pick [list [candidate 2.8 {} -0.1 0.5] [candidate 3.2 {} 0.2 0.5] [candidate 3.5 {} 0.6 0.5]]] inductance
} -result 3.2

test gain-pick-lift {with no lift at all, the most lift wins, either way round} -body {
    list [dict get [okanotch::gain::pick [list [candidate 2.8 {} -0.3 0.5] [candidate 3.2 {} -0.1 0.5]]] inductance] \
        [dict get [okanotch::gain::pick [list [candidate 3.2 {} -0.1 0.5] [candidate 2.8 {} -0.3 0.5]]] inductance]
} -result {3.2 3.2}

test gain-pick-rows {with none within the limits, one whose block meets every row wins} -body {
    dict get [okanotch::gain::pick [list [candidate 2.8 {a} 0.0 -0.2] [candidate 3.2 {a b} 0.4 0.08]]] inductance
} -result 3.2

test gain-pick-row-edge {a row margin just under zero does not count as met} -body {
    dict get [okanotch::gain::pick [list [candidate 2.8 {a} 0.0 -0.01] [candidate 3.2 {a b} 0.4 -0.001]]] inductance
} -result 2.8

test gain-pick-fewest {with no rows met, the fewest misses win, the first of equal ones} -body {
    list [dict get [okanotch::gain::pick [list [candidate 2.8 {a b} 0.0 -0.2] [candidate 3.2 {a} 0.4 -0.1]]] inductance] \
        [dict get [okanotch::gain::pick [list [candidate 2.8 {a} 0.0 -0.2] [candidate 3.2 {b} 0.4 -0.1]]] inductance]
} -result {3.2 2.8}

test gain-pick-missing {a candidate without its row margin fails} -body {
    okanotch::gain::pick [list [dict create inductance 2.8 missed {} lift 0.1]]
} -returnCodes error -result {the L2 of 2.8 nH holds no rows}

test gain-pick-none {no judged candidate fails} -body {
    okanotch::gain::pick [list [dict create inductance 2.8 failed "no spiral"]]
} -returnCodes error -result {no L2 to choose from}

test gain-worst-order {the least rejection of unequal ones, either way round} -body {
    list [okanotch::gain::worst {ss_bcs 9.5 ff_wcs 8.4} {ss_bcs ff_wcs}] [okanotch::gain::worst {ff_wcs 8.4 ss_bcs 9.5} {ff_wcs ss_bcs}]
} -result {{8.4 ff_wcs} {8.4 ff_wcs}}

test gain-worst-equal {of equal rejections the first named is picked} -body {
    okanotch::gain::worst {tt 9.0 ss 9.0} {ss tt}
} -result {9.0 ss}

test gain-worst-missing {a case without its figure fails} -body {
    okanotch::gain::worst {tt 9.0 ss 9.0} {tt ss ff_wcs}
} -returnCodes error -result {no figure at ff_wcs}

test gain-lift-order {S21 at 6.1 GHz above or below the least of the other edges} -body {
    list [okanotch::gain::lift {s21_3g1_db 14 s21_4g75_db 13 s21_6g1_db 11.5 s21_10g6_db 11}] \
        [okanotch::gain::lift {s21_3g1_db 14 s21_4g75_db 13 s21_6g1_db 11 s21_10g6_db 11.5}]
} -result {0.5 -0.5}

test gain-lift-missing {figures without 10.6 GHz fail} -body {
    okanotch::gain::lift {s21_3g1_db 14 s21_4g75_db 13 s21_6g1_db 11}
} -returnCodes error -result {the ss figures hold no number s21_10g6_db}

# the reactance of the trap's skirt

test gain-reactance-hand {the reactance expression against a hand calculation at 6.1 GHz} -body {

    # x = 6.1/5.6 - 5.6/6.1 = 0.171253, x w0 L = 0.171253 * 2 pi 5.6e9 * 2.8e-9 = 16.8716 ohm,
    # 10 log10(1 + (33/16.8716)^2) = 10 log10(4.82573) = 6.8355 dB
    set x [expr {6.1/5.6 - 5.6/6.1}]
    format %.3f [okanotch::trap::reactance 33 $x 5.6e9 2.8e-9]
} -result 6.836

test gain-reactance-below {below the notch x is negative and the skirt the same for its magnitude} -body {
    set x [expr {4.75/5.6 - 5.6/4.75}]
    expr {abs([okanotch::trap::reactance 33 $x 5.6e9 2.8e-9] - [okanotch::trap::reactance 33 [expr {-$x}] 5.6e9 2.8e-9]) < 1e-12}
} -result 1

test gain-reactance-zero {x of zero, at the notch itself, fails} -body {
    okanotch::trap::reactance 33 0 5.6e9 2.8e-9
} -returnCodes error -match glob -result {the node, the notch and L must be positive and x not zero*}

# stability

test gain-stable-span {least K, its frequency and the span below 1} -body {
    okanotch::gain::stable {{1e9 3.0} {12e9 0.9} {14e9 0.1} {16e9 0.8} {18e9 1.2}}
} -result {least 0.1 frequency 14e9 span {12e9 16e9}}

test gain-stable-pad {K of a matched 6 dB pad by hand and by the sp bench} -body {

    # S11 = S22 = 0 and S21 = S12 = s = 10^(-6/20) = 0.501187, so delta = -s^2 and
    # K = (1 + s^4)/(2 s^2) = 1.063096/0.502377 = 2.1161; the sp bench prints k_min to six digits
    set cell [file join $root tests cases lna pad.spice]
    set work [file join $root build tests gain]
    set found [okanotch::gain::stable [okanotch::gain::Stability $cell tt [file join $work stability]]]
    set bench [okanotch::lna::run [file join $root benches uwb_lna_sp.spice] $cell tt [file join $work sp]]
    list [format %.4f [dict get $found least]] [expr {abs([dict get $found least] - [dict get $bench k_min]) < 1e-5}] [dict get $found span]
} -result {2.1161 1 {}}

test gain-stable-order {the least of unequal minima, either way round} -body {
    list [dict get [okanotch::gain::stable {{1e9 0.5} {2e9 0.7}}] frequency] [dict get [okanotch::gain::stable {{1e9 0.7} {2e9 0.5}}] frequency]
} -result {1e9 2e9}

test gain-stable-above {K of exactly 1 everywhere leaves no span} -body {
    dict get [okanotch::gain::stable {{1e9 1.0} {2e9 2.0}}] span
} -result {}

test gain-stable-garbled {a garbled point fails} -body {
    okanotch::gain::stable {{1e9 1.0} {2e9 nan}}
} -returnCodes error -result {a K point is '2e9 nan', which is not two numbers}

test gain-stable-empty {no points fail} -body {
    okanotch::gain::stable {}
} -returnCodes error -result {no K to judge}

# headroom and netlist variants

test gain-headroom-past {a device 1 mV under the plan's 50 mV is named, one at 50 mV is not} -body {
    okanotch::gain::headroom {M3_headroom 0.049 M4_headroom 0.05 M5_headroom 0.3 Mstage_copy_headroom 0.2}
} -result M3

test gain-headroom-missing {an operating point without M5 fails} -body {
    okanotch::gain::headroom {M3_headroom 0.1 M4_headroom 0.1 Mstage_copy_headroom 0.2}
} -returnCodes error -result {the operating point holds no headroom of M5}

test gain-without-missing {a netlist short of one of the trap's instances fails} -body {
    okanotch::gain::Without "XL2 D5 trap VSS inductor2 w=1u\nXC2 trap VSS cap_cmim w=1u l=1u\n" 5g6
} -returnCodes error -result {the netlist holds 2 of the 5.6 GHz trap's five instances}

test gain-without-l1 {L1 is replaced by a resistor to VDD} -body {
    okanotch::gain::Without "XL1 G VDD VSS inductor2 w=9u s=8u d=120.01u nr_r=4\nXM1 Y G X VSS sg13_lv_nmos\n" 2g4
} -result "RL1_open G VDD 100k\nXM1 Y G X VSS sg13_lv_nmos\n"

cleanupTests
