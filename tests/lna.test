package require tcltest
namespace import tcltest::*
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root sizer]
package require okanotch

set cases [file join $root tests cases lna]
set work [file join $root build tests lna]
file delete -force $work
file mkdir $work

proc within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# one bench run on one test network at a corner, run once
set measured [dict create]
proc measure {bench network corner} {
    global root cases work measured
    set key $bench/$network/$corner
    if {![dict exists $measured $key]} {
        dict set measured $key [okanotch::lna::run [file join $root benches uwb_lna_$bench.spice] \
            [file join $cases $network.spice] $corner [file join $work $network-$bench-$corner]]
    }
    dict get $measured $key
}

proc figure {bench network corner name} {
    dict get [measure $bench $network $corner] $name
}

# complex numbers as {re im}
proc complex {re {im 0.0}} {
    list [expr {double($re)}] [expr {double($im)}]
}

proc plus {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc minus {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}

proc times {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]
}

proc over {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br*$br + $bi*$bi}]
    list [expr {($ar*$br + $ai*$bi)/$d}] [expr {($ai*$br - $ar*$bi)/$d}]
}

proc magnitude {a} {
    expr {hypot([lindex $a 0], [lindex $a 1])}
}

proc db {a} {
    expr {20*log10([magnitude $a])}
}

# The gain stages of tests/cases/lna, element for element. RFIN sees Rin and series R L C
# branches to VSS, a VCVS of gain 4 drives RFOUT through Rout, and Rfeedback with the
# feedback branches joins RFIN to RFOUT. Only Rin and the input branches are noisy.
proc stage {inputs {feedback {}}} {
    dict create gain 4.0 rin 50.0 rout 50.0 rfeedback 1e6 inputs $inputs feedback $feedback
}

set networks [dict create \
    dips_deeper_first [stage {{10 10e-9 206.778e-15} {40 10e-9 136.995e-15} {40 10e-9 45.0316e-15} {10 10e-9 28.0668e-15}}] \
    dips_deeper_second [stage {{40 10e-9 206.778e-15} {10 10e-9 136.995e-15} {10 10e-9 45.0316e-15} {40 10e-9 28.0668e-15}}] \
    edges_lower [stage {{5 10e-9 374.709e-15}}] \
    edges_upper [stage {{5 10e-9 93.6771e-15} {5 10e-9 20.1932e-15}}] \
    rejection_low_smaller [stage {{5 10e-9 439.762e-15} {5 10e-9 80.7726e-15} {15 10e-9 158.314e-15}}] \
    rejection_high_smaller [stage {{5 10e-9 439.762e-15} {5 10e-9 80.7726e-15} {15 10e-9 39.5786e-15}}] \
    rejection_below [stage {{20.711 10e-9 439.762e-15} {12.681 10e-9 80.7726e-15}}] \
    rejection_above [stage {{20.632 10e-9 439.762e-15} {12.640 10e-9 80.7726e-15}}] \
    feedback_first [stage {} {{2000 1e-6 1.58314e-15} {5000 1e-6 0.395786e-15}}] \
    feedback_second [stage {} {{5000 1e-6 1.58314e-15} {2000 1e-6 0.395786e-15}}]]

# admittance of series R L C branches
proc branches {list frequency} {
    set omega [expr {2*acos(-1)*$frequency}]
    set sum [complex 0]
    foreach branch $list {
        lassign $branch r l c
        set sum [plus $sum [over [complex 1] [complex $r [expr {$omega*$l - 1/($omega*$c)}]]]]
    }
    return $sum
}

proc inputAdmittance {network frequency} {
    plus [complex [expr {1.0/[dict get $network rin]}]] [branches [dict get $network inputs] $frequency]
}

# Y11 Y12 Y21 Y22 of a gain stage
proc stageY {network frequency} {
    set input [inputAdmittance $network $frequency]
    set feedback [plus [complex [expr {1.0/[dict get $network rfeedback]}]] [branches [dict get $network feedback] $frequency]]
    set output [complex [expr {1.0/[dict get $network rout]}]]
    list [plus $input $feedback] [minus {0 0} $feedback] \
        [minus [minus {0 0} [times [complex [dict get $network gain]] $output]] $feedback] [plus $output $feedback]
}

# S11 S12 S21 S22 of a Y matrix between 50 ohm ports
proc sOfY {y} {
    lassign [lmap term $y {times $term [complex 50]}] y11 y12 y21 y22
    set one [complex 1]
    set product [times $y12 $y21]
    set d [minus [times [plus $one $y11] [plus $one $y22]] $product]
    list [over [plus [times [minus $one $y11] [plus $one $y22]] $product] $d] \
        [over [times [complex -2] $y12] $d] \
        [over [times [complex -2] $y21] $d] \
        [over [plus [times [plus $one $y11] [minus $one $y22]] $product] $d]
}

proc rollett {s} {
    lassign $s s11 s12 s21 s22
    set delta [minus [times $s11 $s22] [times $s12 $s21]]
    expr {(1 - [magnitude $s11]**2 - [magnitude $s22]**2 + [magnitude $delta]**2)/(2*[magnitude [times $s12 $s21]])}
}

# The source and the input's own noise are both currents into RFIN, so they reach the
# output alike and F = 1 + 50 Re(Yin) T/290 for a 290 K source and the stage at T kelvin.
proc stageNF {network frequency kelvin} {
    set input [inputAdmittance $network $frequency]
    expr {10*log10(1 + 50*[lindex $input 0]*$kelvin/290.0)}
}

# sample n of the sp sweep (0.1 GHz in 10 MHz steps) and of the noise sweep (3.1 GHz)
proc spFrequency {n} {
    expr {0.1e9 + $n*10e6}
}

proc noiseFrequency {n} {
    expr {3.1e9 + $n*10e6}
}

# hand S parameter in dB at sp sample n, index 0 S11, 1 S12, 2 S21
proc handS {name index n} {
    global networks
    db [lindex [sOfY [stageY [dict get $networks $name] [spFrequency $n]]] $index]
}

proc handK {name n} {
    global networks
    rollett [sOfY [stageY [dict get $networks $name] [spFrequency $n]]]
}

proc handNF {name kelvin n} {
    global networks
    stageNF [dict get $networks $name] [noiseFrequency $n] $kelvin
}

# least or greatest of a command over the samples from to, with its sample
proc extreme {pick from to command} {
    set best {}
    for {set n $from} {$n <= $to} {incr n} {
        set value [{*}$command $n]
        if {$best eq "" || ($pick eq "min" ? $value < [lindex $best 0] : $value > [lindex $best 0])} {
            set best [list $value $n]
        }
    }
    return $best
}

# the 6 dB pi pad
#   K = 10^(6/20) = 1.99526, L = K^2 = 3.98107
#   shunt 50 (K + 1)/(K - 1) = 150.476 ohm, series 50 (K^2 - 1)/(2 K) = 37.352 ohm
#   S21 = S12 = 1/K, -6.000 dB at every frequency, and S11 below -100 dB with the rounded values
#   K = (1 - 0 - 0 + 1/L^2)/(2/L) = (L + 1/L)/2 = (3.98107 + 0.25119)/2 = 2.11613
#   idd = 1.2 V/240 ohm = 5 mA

test lna-pad-s21 {S21 of a 6 dB pad is -6.000 dB in both bands and at every edge} -body {
    lmap name {s21_low_min_db s21_high_min_db s21_3g1_db s21_4g75_db s21_6g1_db s21_10g6_db} {
        within [figure sp pad ss $name] -6.000 0.001
    }
} -result {1 1 1 1 1 1}

test lna-pad-s11 {S11 of the matched pad lies below -60 dB in both bands} -body {
    list [expr {[figure sp pad ss s11_low_max_db] < -60}] [expr {[figure sp pad ss s11_high_max_db] < -60}]
} -result {1 1}

test lna-pad-flat {a flat S21 rejects nothing at 5.6 GHz or at 2.4 GHz} -body {
    list [within [figure sp pad ss rejection_5g6_db] 0 1e-4] [within [figure sp pad ss rejection_2g4_db] 0 1e-4]
} -result {1 1}

test lna-pad-k {K of the pad is (L + 1/L)/2 = 2.11613} -body {
    within [figure sp pad ss k_min] 2.11613 1e-4
} -result 1

test lna-pad-s12 {S12 of the pad equals its S21, -6.000 dB} -body {
    within [figure sp pad ss s12_max_db] -6.000 0.001
} -result 1

test lna-pad-idd {a 240 ohm load on the 1.2 V supply draws 5 mA} -body {
    within [figure sp pad ss idd_ma] 5.0 1e-4
} -result 1

# NF of the pad with a 290 K source, the pad at the corner temperature
#   F = 1 + (L - 1) T/290, L - 1 = 2.98107
#   ss  85 C, T = 358.15 K: 1 + 2.98107 x 1.23500 = 4.68162, 6.7040 dB
#   tt  27 C, T = 300.15 K: 1 + 2.98107 x 1.03500 = 4.08541, 6.1124 dB
#   ff -40 C, T = 233.15 K: 1 + 2.98107 x 0.80397 = 3.39668, 5.3105 dB
# A source at the corner temperature would read 10 log10(L T/290), 6.9167 dB at 85 C, and
# a pad at 290 K would read 10 log10(L) = 6.000 dB.

foreach {corner celsius hand} {ss 85 6.7040 tt 27 6.1124 ff -40 5.3105} {
    test lna-pad-nf-$corner "NF of the pad at $celsius C with the source at 290 K is $hand dB" -body {
        set values [lmap name {nf_low_max_db nf_high_max_db nf_3g1_db nf_4g75_db nf_6g1_db nf_10g6_db} {
            within [figure noise pad $corner $name] $hand 0.001
        }]
        lappend values [within [figure noise pad $corner celsius] $celsius 1e-9]
    } -result {1 1 1 1 1 1 1}
}

test lna-pad-onoise {onoise of the pad at 85 C is 0.25059 sqrt(4 k 50 (290 + 2.98107 x 358.15 K))} -body {
    # |Av| = |S21|/2 = 1/(2 K) = 0.25059, onoise = 0.25059 x sqrt(4 x 1.380649e-23 x 50 x 1357.67) = 4.8520e-10
    lmap name {onoise_3g1 onoise_4g75 onoise_6g1 onoise_10g6} {
        within [figure noise pad ss $name] 4.8520e-10 0.0005e-10
    }
} -result {1 1 1 1}

# two dips in each band
#   dips at 3.5 and 4.3 GHz in the low band, 7.5 and 9.5 GHz in the high band, 10 nH each and
#   C = 1/((2 pi f)^2 10 nH), so every dip lies on a sample (340, 420, 740 and 940)
#   at a 10 ohm dip Yin is about 1/50 + 1/10, so S21 = 4 Zin/(Zin + 50) = 4 x 8.33/58.3 = 0.571, -4.9 dB,
#   S11 = (8.33 - 50)/(8.33 + 50), -2.9 dB, and NF = 10 log10(1 + 6 x 300.15/290) = 8.6 dB at tt
#   at a 40 ohm dip S21 is 4 x 22.2/72.2 = 1.23, +1.8 dB, so the 10 ohm dip is the band's extreme
# The tests take the exact values at every sample, where the other dips and Rfeedback add a little.

foreach {network band first last order at} {
    dips_deeper_first low 300 465 first 340
    dips_deeper_second low 300 465 second 420
    dips_deeper_second high 600 1050 first 740
    dips_deeper_first high 600 1050 second 940
} {
    set hand [extreme min $first $last [list handS $network 2]]
    test lna-s21-$band-deeper-$order "least S21 in the $band band with the deeper dip $order: [format %.4f [lindex $hand 0]] dB at sample $at" -body {
        list [lindex $hand 1] [within [figure sp $network tt s21_${band}_min_db] [lindex $hand 0] 0.001]
    } -result [list $at 1]

    set hand [extreme max $first $last [list handS $network 0]]
    test lna-s11-$band-deeper-$order "greatest S11 in the $band band with the deeper dip $order: [format %.4f [lindex $hand 0]] dB" -body {
        list [expr {abs([lindex $hand 1] - $at) <= 5}] [within [figure sp $network tt s11_${band}_max_db] [lindex $hand 0] 0.001]
    } -result {1 1}

    set noiseFirst [expr {$first - 300}]
    set noiseLast [expr {$last - 300}]
    set hand [extreme max $noiseFirst $noiseLast [list handNF $network 300.15]]
    test lna-nf-$band-deeper-$order "greatest NF in the $band band with the deeper dip $order: [format %.4f [lindex $hand 0]] dB at tt" -body {
        list [lindex $hand 1] [within [figure noise $network tt nf_${band}_max_db] [lindex $hand 0] 0.001]
    } -result [list [expr {$at - 300}] 1]
}

test lna-dips-idd {a 600 ohm load on the 1.2 V supply draws 2 mA} -body {
    within [figure sp dips_deeper_first tt idd_ma] 2.0 1e-4
} -result 1

# band edges
#   a dip at 2.6 GHz lowers S21 and raises S11 and NF toward the lower edge of each band
#   dips at 5.2 GHz and 11.2 GHz do so toward the upper edges, and at 10.6 GHz the 11.2 GHz dip
#   is 77 ohm of reactance away against 105 ohm for the 5.2 GHz dip at 6.1 GHz

foreach {network label low high} {edges_lower lower 300 600 edges_upper upper 465 1050} {
    set lowHand [extreme min 300 465 [list handS $network 2]]
    set highHand [extreme min 600 1050 [list handS $network 2]]
    test lna-edges-$label-s21 "least S21 of $network lies on the edge samples $low and $high" -body {
        set edges {300 3g1 465 4g75 600 6g1 1050 10g6}
        list [lindex $lowHand 1] [lindex $highHand 1] \
            [within [figure sp $network tt s21_low_min_db] [lindex $lowHand 0] 0.001] \
            [within [figure sp $network tt s21_high_min_db] [lindex $highHand 0] 0.001] \
            [within [figure sp $network tt s21_[dict get $edges $low]_db] [handS $network 2 $low] 0.001] \
            [within [figure sp $network tt s21_[dict get $edges $high]_db] [handS $network 2 $high] 0.001]
    } -result [list $low $high 1 1 1 1]

    set lowHand [extreme max 300 465 [list handS $network 0]]
    set highHand [extreme max 600 1050 [list handS $network 0]]
    test lna-edges-$label-s11 "greatest S11 of $network lies on the edge samples $low and $high" -body {
        list [lindex $lowHand 1] [lindex $highHand 1] \
            [within [figure sp $network tt s11_low_max_db] [lindex $lowHand 0] 0.001] \
            [within [figure sp $network tt s11_high_max_db] [lindex $highHand 0] 0.001]
    } -result [list $low $high 1 1]

    set lowHand [extreme max 0 165 [list handNF $network 300.15]]
    set highHand [extreme max 300 750 [list handNF $network 300.15]]
    test lna-edges-$label-nf "greatest NF of $network lies on the edge samples" -body {
        list [lindex $lowHand 1] [lindex $highHand 1] \
            [within [figure noise $network tt nf_low_max_db] [lindex $lowHand 0] 0.001] \
            [within [figure noise $network tt nf_high_max_db] [lindex $highHand 0] 0.001]
    } -result [list [expr {$low - 300}] [expr {$high - 300}] 1 1]
}

# rejection
#   notches of 5 ohm at 2.4 and 5.6 GHz: Zin = 50 || 5 = 4.55 ohm, S21 = 4 x 4.55/54.5, -9.6 dB
#   a 15 ohm dip at 4.0 GHz: Zin = 50 || 15 = 11.5 ohm, S21 = 4 x 11.5/61.5, -2.5 dB, the low band's least
#   the same dip at 8.0 GHz is the high band's least, the 5.6 GHz notch leaves +4.4 dB at 6.1 GHz
#   and 5.6 dB at 3.1 GHz

proc rejection {network} {
    set low [lindex [extreme min 300 465 [list handS $network 2]] 0]
    set high [lindex [extreme min 600 1050 [list handS $network 2]] 0]
    list [expr {min($low, $high) - [handS $network 2 550]}] [expr {$low - [handS $network 2 230]}] $low $high
}

test lna-rejection-low-smaller "rejection at 5.6 GHz from the low band's minimum, [format %.4f [lindex [rejection rejection_low_smaller] 0]] dB" -body {
    lassign [rejection rejection_low_smaller] hand - low high
    list [expr {$low < $high}] [within [figure sp rejection_low_smaller tt rejection_5g6_db] $hand 0.001]
} -result {1 1}

test lna-rejection-high-smaller "rejection at 5.6 GHz from the high band's minimum, [format %.4f [lindex [rejection rejection_high_smaller] 0]] dB" -body {
    lassign [rejection rejection_high_smaller] hand - low high
    list [expr {$high < $low}] [within [figure sp rejection_high_smaller tt rejection_5g6_db] $hand 0.001]
} -result {1 1}

test lna-rejection-2g4-dip "rejection at 2.4 GHz from a dip inside the low band, [format %.4f [lindex [rejection rejection_low_smaller] 1]] dB" -body {
    within [figure sp rejection_low_smaller tt rejection_2g4_db] [lindex [rejection rejection_low_smaller] 1] 0.001
} -result 1

# rows' limits, 8 dB at 5.6 GHz and 6 dB at 2.4 GHz
#   notches of 20.711 and 12.681 ohm reject 5.9900 dB and 7.9901 dB, of 20.632 and 12.640 ohm
#   6.0100 dB and 8.0101 dB; the least S21 lies at 3.1 GHz in the low band and 6.1 GHz in the high

foreach {network side hand5 hand2} {rejection_below below 7.9901 5.9900 rejection_above above 8.0101 6.0100} {
    test lna-rejection-5g6-$side "rejection at 5.6 GHz just $side the 8 dB limit, $hand5 dB" -body {
        set value [figure sp $network tt rejection_5g6_db]
        list [within [lindex [rejection $network] 0] $hand5 0.0001] [within $value $hand5 0.001] [expr {$value >= 8}]
    } -result [list 1 1 [expr {$side eq "above"}]]

    test lna-rejection-2g4-$side "rejection at 2.4 GHz just $side the 6 dB limit, $hand2 dB" -body {
        set value [figure sp $network tt rejection_2g4_db]
        list [within [lindex [rejection $network] 1] $hand2 0.0001] [within $value $hand2 0.001] [expr {$value >= 6}]
    } -result [list 1 1 [expr {$side eq "above"}]]
}

# reverse paths and K
#   1 uH with C = 1/((2 pi f)^2 1 uH) resonates at 4.0 GHz (sample 390) and 8.0 GHz (sample 790)
#   a 2 kohm path into 50 || 50 ohm at RFIN gives S12 = 25/2000 = 0.0125, -38 dB
#   with S21 = 2, K = (1 + |S12 S21|^2)/(2 |S12 S21|) = 20.0 against 50.0 for the 5 kohm path
#   the tests take the exact values, where the paths load RFIN and each other a little

foreach {network order at} {feedback_first first 390 feedback_second second 790} {
    set hand [extreme min 0 1990 [list handK $network]]
    test lna-k-$order "least K with the stronger reverse path $order: [format %.4f [lindex $hand 0]]" -body {
        list [expr {abs([lindex $hand 1] - $at) <= 2}] [within [figure sp $network tt k_min] [lindex $hand 0] 0.001]
    } -result {1 1}

    set low [extreme max 300 465 [list handS $network 1]]
    set high [extreme max 600 1050 [list handS $network 1]]
    set hand [expr {max([lindex $low 0], [lindex $high 0])}]
    test lna-s12-$order "greatest S12 over both bands with the stronger reverse path $order: [format %.4f $hand] dB" -body {
        within [figure sp $network tt s12_max_db] $hand 0.001
    } -result 1
}

# runs that fail

test lna-run-no-cell {a netlist that holds no uwb_lna fails} -body {
    okanotch::lna::run [file join $root benches uwb_lna_sp.spice] [file join $cases no_cell.spice] tt [file join $work no_cell]
} -returnCodes error -match glob -result {*no_cell.spice holds no .subckt uwb_lna}

test lna-run-missing-netlist {a missing netlist fails} -body {
    okanotch::lna::run [file join $root benches uwb_lna_sp.spice] [file join $cases none.spice] tt [file join $work none]
} -returnCodes error -match glob -result {no netlist *none.spice}

test lna-run-unknown-model {a netlist with an element that ngspice cannot build fails} -body {
    okanotch::lna::run [file join $root benches uwb_lna_sp.spice] [file join $cases unknown_model.spice] tt [file join $work unknown_model]
} -returnCodes error -match glob -result {ngspice *}

test lna-run-unformed-k {K of a stage without a reverse path cannot be formed, and the run fails} -body {
    okanotch::lna::run [file join $root benches uwb_lna_sp.spice] [file join $cases unilateral.spice] tt [file join $work unilateral]
} -returnCodes error -match glob -result {ngspice reported an error in *}

test lna-run-missing-figure {a bench that does not print k_min fails} -body {
    set lines [lsearch -all -inline -not [split [okanotch::read [file join $root benches uwb_lna_sp.spice]] \n] {echo k_min *}]
    set bench [file join $work short_sp.spice]
    okanotch::write $bench [join $lines \n]
    okanotch::lna::run $bench [file join $cases pad.spice] tt [file join $work short]
} -returnCodes error -result {ngspice printed no figure k_min}

test lna-run-unknown-corner {a corner other than tt, ss and ff fails} -body {
    okanotch::lna::run [file join $root benches uwb_lna_sp.spice] [file join $cases pad.spice] sf [file join $work sf]
} -returnCodes error -result {unknown corner 'sf': the corners are tt, ss, ff and the crossings ss_cold, ff_hot, ss_bcs, ff_wcs, ff_top}

test lna-run-unknown-bench {a bench named neither sp, noise nor kick fails} -body {
    okanotch::lna::run [file join $cases uwb_lna_ac.spice] [file join $cases pad.spice] tt [file join $work ac]
} -returnCodes error -match glob -result {bench *uwb_lna_ac.spice is no sp, noise or kick bench*}

test lna-run-missing-bench {a missing bench fails} -body {
    okanotch::lna::run [file join $cases uwb_lna_sp.spice] [file join $cases pad.spice] tt [file join $work nobench]
} -returnCodes error -match glob -result {no bench *uwb_lna_sp.spice}

# NF cross-check
#   the noise bench's transfer and |S21|/2 are the same for a 50 ohm source and load, so the pad
#   agrees to the printed digits; raising S21 by d dB lowers the NF formed from it by d dB

proc shifted {changes} {
    set sp [measure sp pad tt]
    foreach {edge step} $changes {
        dict set sp s21_${edge}_db [expr {[dict get $sp s21_${edge}_db] + $step}]
    }
    return $sp
}

test lna-crosscheck-pad {both transfers of the pad give the same NF, 6.1124 dB at tt} -body {
    set result [okanotch::lna::crosscheck [measure noise pad tt] [measure sp pad tt]]
    set values [lmap edge {3g1 4g75 6g1 10g6} {
        set row [dict get $result edges $edge]
        expr {[within [dict get $row noise] 6.1124 0.001] && [within [dict get $row sp] 6.1124 0.001]
            && abs([dict get $row difference]) < 1e-4}
    }]
    lappend values [dict get $result verdict]
} -result {1 1 1 1 pass}

test lna-crosscheck-inside {S21 raised 0.19 dB at 3.1 GHz stays inside the 0.2 dB limit} -body {
    set result [okanotch::lna::crosscheck [measure noise pad tt] [shifted {3g1 0.19}]]
    list [dict get $result worst edge] [within [dict get $result worst difference] -0.19 1e-4] [dict get $result verdict]
} -result {3g1 1 pass}

test lna-crosscheck-past {S21 raised 0.21 dB at 3.1 GHz is past the 0.2 dB limit} -body {
    set result [okanotch::lna::crosscheck [measure noise pad tt] [shifted {3g1 0.21}]]
    list [dict get $result worst edge] [within [dict get $result worst difference] -0.21 1e-4] [dict get $result verdict]
} -result {3g1 1 fail}

test lna-crosscheck-worst-first {of 0.21 dB at 3.1 GHz and 0.05 dB at 10.6 GHz the first is worst} -body {
    set result [okanotch::lna::crosscheck [measure noise pad tt] [shifted {3g1 0.21 10g6 0.05}]]
    list [dict get $result worst edge] [dict get $result verdict]
} -result {3g1 fail}

test lna-crosscheck-worst-last {of 0.05 dB at 3.1 GHz and 0.21 dB at 10.6 GHz the last is worst} -body {
    set result [okanotch::lna::crosscheck [measure noise pad tt] [shifted {3g1 0.05 10g6 0.21}]]
    list [dict get $result worst edge] [dict get $result verdict]
} -result {10g6 fail}

test lna-crosscheck-worst-sign {a lowered S21 of 0.15 dB outweighs a raised one of 0.10 dB} -body {
    set result [okanotch::lna::crosscheck [measure noise pad tt] [shifted {4g75 -0.15 6g1 0.10}]]
    list [dict get $result worst edge] [within [dict get $result worst difference] 0.15 1e-4] [dict get $result verdict]
} -result {4g75 1 pass}

test lna-crosscheck-limit {the limit is one variable, and 0.19 dB is past a limit of 0.1 dB} -body {
    set saved $okanotch::lna::crosscheckLimit
    set okanotch::lna::crosscheckLimit 0.1
    set result [okanotch::lna::crosscheck [measure noise pad tt] [shifted {3g1 0.19}]]
    set okanotch::lna::crosscheckLimit $saved
    list $saved [dict get $result limit] [dict get $result verdict]
} -result {0.2 0.1 fail}

test lna-crosscheck-missing-sp {an sp figure dict without S21 at 6.1 GHz fails} -body {
    okanotch::lna::crosscheck [measure noise pad tt] [dict remove [measure sp pad tt] s21_6g1_db]
} -returnCodes error -result {the sp figures have no s21_6g1_db}

test lna-crosscheck-missing-noise {a noise figure dict without onoise at 4.75 GHz fails} -body {
    okanotch::lna::crosscheck [dict remove [measure noise pad tt] onoise_4g75] [measure sp pad tt]
} -returnCodes error -result {the noise figures have no onoise_4g75}

test lna-crosscheck-nan {an S21 of nan fails} -body {
    okanotch::lna::crosscheck [measure noise pad tt] [dict replace [measure sp pad tt] s21_10g6_db nan]
} -returnCodes error -result {the sp figure s21_10g6_db is 'nan', which is not a finite number}

test lna-crosscheck-text {an NF given as text fails} -body {
    okanotch::lna::crosscheck [dict replace [measure noise pad tt] nf_3g1_db 6.1dB] [measure sp pad tt]
} -returnCodes error -result {the noise figure nf_3g1_db is '6.1dB', which is not a finite number}

test lna-crosscheck-zero-noise {an output noise density of zero fails} -body {
    okanotch::lna::crosscheck [dict replace [measure noise pad tt] onoise_6g1 0] [measure sp pad tt]
} -returnCodes error -result {the noise figure onoise_6g1 is 0.0, an output noise density must be positive}

test lna-crosscheck-not-dict {figures that are not a dict fail} -body {
    okanotch::lna::crosscheck {nf_3g1_db} [measure sp pad tt]
} -returnCodes error -result {the noise figures are not a dict}

cleanupTests
