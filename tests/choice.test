package require tcltest
namespace import tcltest::*
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root sizer]
package require okanotch

set work [file join $root build tests choice]
file delete -force $work
file mkdir $work

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# the one-resonator model on the grid: flat gain, a 25 ohm node, 5 ohm of loss and 2.84 nH
set frequencies [lmap i [lsearch -all [lrepeat 751 x] x] {expr {3.1e9 + $i*1e7}}]
set model [dict create frequencies $frequencies nodes [lrepeat 751 {25.0 0.0}] gains [lrepeat 751 0.0] \
    loss 5.0 inductance 2.84e-9]

# closed-form rejection: the band minima of |Zt/(Zt + R)| lie at the band edges next to the notch,
# 4.75 and 6.1 GHz, with X = 2 pi f L (1 - (f0/f)^2)
proc hand {offset} {
    set f0 [expr {5.6e9*(1 + $offset)}]
    set values {}
    foreach f {4.75e9 6.1e9 5.6e9} {
        set x [expr {2*acos(-1)*$f*2.84e-9*(1 - ($f0/$f)**2)}]
        lappend values [expr {sqrt(25.0 + $x*$x)/sqrt(900.0 + $x*$x)}]
    }
    lassign $values low high centre
    expr {20*log10(min($low, $high)/$centre)}
}

test choice-window-hand {the window's edges hold 8 dB by the hand calculation, and 0.01% outside them does not} -body {
    set found [okanotch::choice::window $model 8]
    set low [dict get $found low]
    set high [dict get $found high]
    puts [format "window for 5 ohm, 25 ohm node, 2.84 nH: %+.3f%% to %+.3f%%" [expr {100*$low}] [expr {100*$high}]]
    list [near [hand $low] 8.0 0.001] [near [hand $high] 8.0 0.001] \
        [expr {[hand [expr {$low - 0.0001}]] < 8}] [expr {[hand [expr {$high + 0.0001}]] < 8}] \
        [expr {$low < 0 && $high > 0}]
} -result {1 1 1 1 1}

test choice-window-model {the model's rejection equals the hand calculation at an offset} -body {
    near [okanotch::choice::rejection $model -0.01] [hand -0.01] 1e-9
} -result 1

test choice-window-none {a loss that leaves no offset at 8 dB fails} -body {
    okanotch::choice::window [dict replace $model loss 15.0] 8
} -returnCodes error -match glob -result {no window: the model's best rejection is * dB at *, under 8 dB}

test choice-window-garbled {a model without its loss fails} -body {
    okanotch::choice::window [dict remove $model loss] 8
} -returnCodes error -match glob -result {*loss*}

# bounds of the MIM share

test choice-lower-slow {the least share that takes C2 doubled out of the window, at ss} -body {
    # ((1 + offset)/(1 + low))^2 - 1 with low = -2.7%: tt 0.05627, ss 0.03107, ff 0.07324
    lassign [okanotch::choice::lower {tt 0.0 ss -0.012 ff 0.008} -0.027] share corner
    list [near $share 0.03107 1e-5] $corner
} -result {1 ss}

test choice-lower-fast {the same with the least at ff, the corners in the other order} -body {
    lassign [okanotch::choice::lower {ff -0.015 ss 0.010 tt 0.0} -0.027] share corner
    list [near $share [expr {(0.985/0.973)**2 - 1}] 1e-9] $corner
} -result {1 ff}

test choice-lower-edge {just above the lower bound C2 doubled leaves the window, just under it stays} -body {
    lassign [okanotch::choice::lower {tt 0.0 ss -0.012 ff 0.008} -0.027] share
    set past [expr {0.988/sqrt(1 + $share + 1e-4) - 1}]
    set short [expr {0.988/sqrt(1 + $share - 1e-4) - 1}]
    list [expr {$past < -0.027}] [expr {$short >= -0.027}]
} -result {1 1}

test choice-upper-fast {the greatest share that keeps ff with bcs inside the window} -body {
    # ff: rest = 1.001 sqrt(1 - 0.1 x 0.105) = 0.99573, (1 - (rest/1.009)^2)/0.1 = 0.26129
    # ss: rest = 0.985 sqrt(1 + 0.0105) = 0.99016, ((rest/0.973)^2 - 1)/0.1 = 0.35579
    lassign [okanotch::choice::upper {tt -0.008 ss -0.015 ff 0.001} 0.105 {ff -0.1 ss 0.1} -0.027 0.009] share corner
    list [near $share 0.26129 1e-4] $corner
} -result {1 ff}

test choice-upper-slow {the greatest share that keeps ss with wcs inside, the tighter of the two} -body {
    lassign [okanotch::choice::upper {tt -0.008 ss -0.024 ff -0.012} 0.105 {ff -0.1 ss 0.1} -0.027 0.009] share corner
    set rest [expr {0.976*sqrt(1.0105)}]
    list [near $share [expr {(($rest/0.973)**2 - 1)/0.1}] 1e-9] $corner
} -result {1 ss}

test choice-upper-edge {just above the upper bound ff with bcs leaves the window, just under it stays} -body {
    lassign [okanotch::choice::upper {tt -0.008 ss -0.015 ff 0.001} 0.105 {ff -0.1 ss 0.1} -0.027 0.009] share
    set rest [expr {1.001*sqrt(1 - 0.1*0.105)}]
    set past [expr {$rest/sqrt(1 - 0.1*($share + 1e-4)) - 1}]
    set short [expr {$rest/sqrt(1 - 0.1*($share - 1e-4)) - 1}]
    list [expr {$past > 0.009}] [expr {$short <= 0.009}]
} -result {1 1}

test choice-upper-missing {an upper bound without the ff offset fails} -body {
    okanotch::choice::upper {tt 0.0 ss -0.01} 0.1 {ff -0.1 ss 0.1} -0.027 0.009
} -returnCodes error -result {the upper bound needs the offset and the MIM spread at ff}

test choice-offsets-garbled {a garbled offset fails} -body {
    okanotch::choice::lower {tt 0.0 ss nan ff 0.01} -0.027
} -returnCodes error -result {the notch offset at ss is 'nan', which is not a number}

test choice-fingers-hand {M2's fingers for a 10% share from a 25.2% design of 40 fingers and 215 fF} -body {
    # Ceq2 = 215/0.748 = 287.43 fF, M2 takes 0.9 of it, 258.69 fF, 40 x 258.69/215 = 48.13
    okanotch::choice::fingers 0.252 215e-15 40 0.10
} -result 48

test choice-fingers-garbled {a share of 1 fails} -body {
    okanotch::choice::fingers 1.0 215e-15 40 0.10
} -returnCodes error -result {a MIM share must lie under 1, got 1.0 and 0.10}

test choice-centre-hand {the tt offset that gives both window edges equal margins} -body {
    # spread below tt -1.28%, above +1.30%, so (-2.75 + 0.94 + 1.28 - 1.30)/2 = -0.915%
    near [okanotch::choice::centre {tt 0.0021 ss -0.0107 ff 0.0151} -0.0275 0.0094] -0.00915 1e-9
} -result 1

# the choice between scored candidates

test choice-best-fewer {fewer missed rows win whichever comes first} -body {
    set a {name a attempt 1 missed 3 shortfall 10 least {-5 s21_low_band tt}}
    set b {name b attempt 1 missed 2 shortfall 20 least {-8 s21_low_band ss}}
    list [dict get [okanotch::choice::best [list $a $b]] name] [dict get [okanotch::choice::best [list $b $a]] name]
} -result {b b}

test choice-best-shortfall {at equal misses the least shortfall wins, in both orders} -body {
    set a {name a attempt 1 missed 2 shortfall 7 least {-5 s21_low_band tt}}
    set b {name b attempt 2 missed 2 shortfall 5 least {-4 s21_low_band ss}}
    list [dict get [okanotch::choice::best [list $a $b]] name] [dict get [okanotch::choice::best [list $b $a]] name]
} -result {b b}

test choice-best-margin {with every row met the greatest least margin wins, in both orders} -body {
    set a {name a attempt 1 missed 0 shortfall 0 least {1.0 s21_low_band tt}}
    set b {name b attempt 1 missed 0 shortfall 0 least {2.0 nf_low_band ss}}
    list [dict get [okanotch::choice::best [list $a $b]] name] [dict get [okanotch::choice::best [list $b $a]] name]
} -result {b b}

test choice-best-empty {no candidate fails} -body {
    okanotch::choice::best {}
} -returnCodes error -result {no candidate to choose from}

set rows {{name s21_low_band figure sp.s21_low_min_db min 10 stretch 0} {name nf_low_band figure noise.nf_low_max_db max 5.5 stretch 0}}

test choice-score-hand {misses and shortfall of two corners against two rows} -body {
    # tt: S21 9.9 misses by 0.1, NF 5.4 meets; ss: S21 12 meets, NF 6.0 misses by 0.5
    set corners {tt {sp {s21_low_min_db 9.9} noise {nf_low_max_db 5.4}} ss {sp {s21_low_min_db 12} noise {nf_low_max_db 6.0}}}
    set score [okanotch::choice::score $corners $rows]
    list [dict get $score missed] [near [dict get $score shortfall] 0.6 1e-9] [lrange [dict get $score least] 1 2]
} -result {2 1 {nf_low_band ss}}

test choice-score-garbled {a figure that is not a number fails} -body {
    okanotch::choice::score {tt {sp {s21_low_min_db 9.9x} noise {nf_low_max_db 5.4}}} $rows
} -returnCodes error -result {the figure s21_low_min_db at tt is '9.9x', which is not a number}

test choice-score-missing {a missing figure fails} -body {
    okanotch::choice::score {tt {sp {} noise {nf_low_max_db 5.4}}} $rows
} -returnCodes error -result {no figure s21_low_min_db for the row s21_low_band at tt}

# the committed sizes file

test choice-write-differs {sizes that differ from the committed file fail the check} -body {
    set saved $okanotch::choice::sizes
    set okanotch::choice::sizes [file join $work committed.spice]
    okanotch::write $okanotch::choice::sizes "* sizes\n.param m2_ng=49\n"
    set status [catch {okanotch::choice::write "* sizes\n.param m2_ng=48" 1} message]
    set okanotch::choice::sizes $saved
    list $status [string match {*differs from the sizes built now*m2_ng=49*m2_ng=48*} $message]
} -result {1 1}

test choice-write-missing {a missing committed file fails the check} -body {
    set saved $okanotch::choice::sizes
    set okanotch::choice::sizes [file join $work none.spice]
    set status [catch {okanotch::choice::write "* sizes" 1} message]
    set okanotch::choice::sizes $saved
    list $status [string match {no committed sizes file *} $message]
} -result {1 1}

test choice-attempt-unknown {an unknown attempt fails} -body {
    okanotch::choice::attempt 4
} -returnCodes error -result {unknown attempt '4': the attempts are 1, 2, 3}

cleanupTests
