package require tcltest
namespace import tcltest::*
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root sizer]
package require okanotch

set cases [file join $root tests cases study]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance*abs($b)}
}

# the locked limits and the rows a candidate misses

test study-limits-locked {the locked uwb_lna limits give every row with its figure and bound} -body {
    set rows [okanotch::study::limits]
    set found {}
    foreach row $rows {
        if {[dict get $row name] in {s21_low_band nf_high_band rejection_5g6 stability_k}} {
            lappend found [dict get $row name] [dict get $row figure] \
                [expr {[dict exists $row min] ? "min [dict get $row min]" : "max [dict get $row max]"}] [dict get $row stretch]
        }
    }
    set found
} -result {s21_low_band sp.s21_low_min_db {min 10} 0 nf_high_band noise.nf_high_max_db {max 5.5} 0 rejection_5g6 sp.rejection_5g6_db {min 8} 0 stability_k sp.k_min {min 1} 1}

test study-limits-garbled {a bound that is not a number fails} -body {
    okanotch::study::limits [file join $cases garbled.limits.toml]
} -returnCodes error -match glob -result {*the min of s21_low_band is 'ten', which is not a number}

test study-limits-missing {a missing limits file fails} -body {
    okanotch::study::limits [file join $cases none.limits.toml]
} -returnCodes error -match glob -result {no limits file *}

set two [okanotch::study::limits [file join $cases two.limits.toml]]

test study-misses-past {a minimum just under and a maximum just over their bounds are missed} -body {
    dict get [okanotch::study::misses {s21_low_min_db 9.999 nf_low_max_db 5.5001} $two {sp noise}] missed
} -result {s21_low_band nf_low_band}

test study-misses-inside {a minimum and a maximum at their bounds are met} -body {
    dict get [okanotch::study::misses {s21_low_min_db 10.0 nf_low_max_db 5.5} $two {sp noise}] missed
} -result {}

test study-misses-unrun {a row of a bench that the study does not run is named, not judged} -body {
    dict get [okanotch::study::misses {s21_low_min_db 12 nf_low_max_db 4} $two {sp noise}] unrun
} -result {iip3_7g}

test study-misses-absent {a figure that a run bench did not print fails} -body {
    okanotch::study::misses {s21_low_min_db 12} $two {sp noise}
} -returnCodes error -result {no figure nf_low_max_db for the row nf_low_band}

test study-misses-garbled {a figure that is not a number fails} -body {
    okanotch::study::misses {s21_low_min_db 12 nf_low_max_db nan} $two {sp noise}
} -returnCodes error -result {the figure nf_low_max_db of the row nf_low_band is 'nan', which is not a number}

# the traps at M1's gate, lossless, against the reactances written out here

test study-coupled-hand {both zeros of the X node lie at 2.4 and 5.6 GHz for the Ceq1 and Ceq2 found} -body {
    # constant L1 = 6 nH and L2 = 8 nH; the X node sees 1/(j w Ceq1) in series with
    # j w L1 beside j w L2 + 1/(j w Ceq2), so its reactance is -1/(w Ceq1) + X1 Xb/(X1 + Xb)
    lassign [okanotch::study::Coupled 6e-9 6e-9 8e-9 8e-9] ceq1 ceq2
    set out {}
    foreach frequency {2.4e9 5.6e9} {
        set w [expr {2*acos(-1)*$frequency}]
        set x1 [expr {$w*6e-9}]
        set xb [expr {$w*8e-9 - 1.0/($w*$ceq2)}]
        set total [expr {-1.0/($w*$ceq1) + $x1*$xb/($x1 + $xb)}]
        lappend out [expr {abs($total) < 1e-3*abs(1.0/($w*$ceq1))}]
    }
    list {*}$out [expr {$ceq1 > 0 && $ceq2 > 0}]
} -result {1 1 1}

test study-coupled-none {a 2.8 nH L2 beside a 6 nH L1 has no pair of zeros} -body {
    okanotch::study::Coupled 6e-9 6e-9 2.8e-9 2.8e-9
} -returnCodes error -result {no Ceq2 from 20 fF to 10 pF puts the 5.6 GHz zero of the gate-node traps at 5.6 GHz}

# the noise-cancelling pair

test study-pair-balance {the pair's Rf matches 50 ohm and its gm ratio is the best balance of the finger splits} -body {
    set table [okanotch::predict::table tt]
    set pair [okanotch::study::Pair $table 0.56]
    dict with pair {}
    set load 110.0
    set loaded [expr {$load*$Rf/($load + $Rf)}]
    set input [expr {$Rf/(1 + ($gm3 + $gm4)*$loaded)}]
    set ry [expr {($Rf + $loaded)/(1 + $gm3*$loaded)}]
    list [near $input 50 1e-6] [near $Ry $ry 1e-9] [expr {$balance < 0.2}] \
        [expr {[dict get $M3 ng] + [dict get $M4 ng]}]
} -result {1 1 1 26}

# candidates

test study-candidate-unknown {an unknown candidate fails with the known ones named} -body {
    okanotch::study::candidate nokit
} -returnCodes error -result {unknown candidate 'nokit': the candidates are paper, after_gain, two_traps, cancelled}

test study-netlist-kit-only {a candidate holds only the kit's devices and the inductor2 model, no ideal element} -body {
    set sizes [dict create \
        spiral [dict create L1 {w 7 s 8 d 111.88 nr_r 5} L2 {w 17 s 2 d 131.07 nr_r 3} L2g {w 9 s 2 d 79.75 nr_r 5} \
            L3 {w 17 s 2 d 117.58 nr_r 2} L5 {w 17 s 2 d 121.14 nr_r 3} L7 {w 14 s 2 d 96.22 nr_r 2} L8 {w 14 s 2 d 100.7 nr_r 2}] \
        device [dict create M1 {l 0.13 w 100 ng 10} M2 {l 0.13 w 400 ng 40} M3 {l 0.13 w 50 ng 5} M4 {l 0.13 w 210 ng 21} \
            M5 {l 0.13 w 120 ng 12} reference {l 0.13 w 10 ng 1} sink {l 0.13 w 4 ng 2}] \
        resistor [dict create Rref {w 1 l 12} Rf {w 2 l 2} RL {w 4 l 1.4} RD {w 4 l 1.3} Rx {w 1 l 38} Ry {w 1 l 38} \
            Rbias {w 1 l 77} Rgate_top {w 1 l 46} Rgate_bottom {w 1 l 15}] \
        mim [dict create block {w 36 l 36} decouple {w 81 l 81} Cs {w 25 l 25} C1 {w 14 l 14} C2 {w 4 l 4} C2_output {w 7 l 7}]]
    set out {}
    foreach name {paper after_gain two_traps cancelled} {
        set lines [split [okanotch::study::netlist $name $sizes] \n]
        set devices [lsearch -all -inline -regexp $lines {^[^*.]}]
        set ideal [lsearch -all -inline -regexp $devices {^[^Xx]}]
        set kinds [lsort -unique [lmap line $devices {lindex $line end-[expr {[string match *inductor2* $line] ? 4 : [string match *sg13_lv_nmos* $line] ? 3 : 2}]}]]
        lappend out $name [llength $ideal] $kinds
    }
    set out
} -result {paper 0 {cap_cmim inductor2 rppd sg13_lv_nmos} after_gain 0 {cap_cmim inductor2 rppd sg13_lv_nmos} two_traps 0 {cap_cmim inductor2 rppd sg13_lv_nmos} cancelled 0 {cap_cmim inductor2 rppd sg13_lv_nmos}}

cleanupTests
