package require tcltest
namespace import tcltest::*
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root sizer]
package require okanotch

set cases [file join $root tests cases budget]
set work [file join $root build tests budget]
file delete -force $work
file mkdir $work

proc within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc db {ratio} {
    expr {20*log10($ratio)}
}

proc parallel {a b} {
    expr {$a*$b/($a + $b)}
}

set edges {3.1 4.75 6.1 10.6}

# the gain budget

# The stages of tests/cases/budget/two_stage.spice behind a 50 ohm source and into a 50 ohm load.
# Node a divides the emf by the source, Rseries and Rshunt. G1 drives Rb alone, G2 drives Rc
# beside Rdivider in series with Rtail and the load, and RFOUT divides node c.
set load [parallel 200.0 50.0]
set hand [list \
    [db [expr {300.0/(50.0 + 100.0 + 300.0)/0.5}]] \
    [db [expr {0.02*200.0}]] \
    [db [expr {0.01*[parallel 150.0 [expr {100.0 + $load}]]}]] \
    [db [expr {$load/(100.0 + $load)}]]]

test budget-gain-hand {the stage gains and their sum agree with a hand calculation at every band edge} -body {
    set budget [okanotch::budget::run [file join $cases two_stage.spice] tt {a b c} [file join $work two_stage-tt]]
    set sum [expr [join $hand +]]
    lmap edge $edges {
        set row [dict get $budget $edge]
        list {*}[lmap stage [dict get $row stages] expected $hand {within $stage $expected 0.05}] \
            [within [dict get $row s21_db] $sum 0.05]
    }
} -result {{1 1 1 1 1} {1 1 1 1 1} {1 1 1 1 1} {1 1 1 1 1}}

test budget-gain-unequal {the hand calculation's stages are unequal and none is 0 dB} -body {
    list [llength [lsort -unique -real $hand]] [lmap stage $hand {expr {abs($stage) > 0.5}}]
} -result {4 {1 1 1 1}}

test budget-gain-missing {a log without one node voltage fails} -body {
    okanotch::budget::gains [okanotch::read [file join $cases gain_missing.log]] {a b c}
} -returnCodes error -result {the log holds no |v(xdut.b)| at 6.1 GHz (v_b_6g1)}

test budget-gain-garbled {a garbled node voltage fails} -body {
    okanotch::budget::gains [okanotch::read [file join $cases gain_garbled.log]] {a b c}
} -returnCodes error -result {ngspice printed v_c_3g1 = 1.93l034e+00, which is not a finite number}

test budget-gain-zero {a node voltage of zero fails} -body {
    okanotch::budget::gains [okanotch::read [file join $cases gain_zero.log]] {a b c}
} -returnCodes error -result {|v(xdut.b)| at 4.75 GHz is 0, so the gain from a to b is not finite}

test budget-gain-port {a chain that names a port fails} -body {
    okanotch::budget::gains [okanotch::read [file join $cases gain_missing.log]] {a RFOUT}
} -returnCodes error -result {the chain names the port RFOUT: it takes inner nodes of the subcircuit and ends at RFOUT by itself}

# the noise cascade

# The noise of tests/cases/budget/shunt_stage.spice at ss, 85 C, behind a 50 ohm source at 290 K.
# R1 shunts RFIN, the unity VCVS copies RFIN, R2 runs in series to RFOUT, and R3 with the
# noiseless load shunts RFOUT. Each share is 4kTR times the square of the transfer of its
# resistor's emf to RFOUT, over 4k 290 K 50 ohm times the square of the source's transfer.
set kelvin [expr {85 + 273.15}]
set source 50.0
set r1 200.0
set r2 20.0
set r3 500.0
set output [parallel $r3 50.0]
set transfer [expr {$r1/($r1 + $source)*$output/($r2 + $output)}]
set power [expr {290.0*$source*$transfer**2}]
set shares [dict create \
    input [expr {$kelvin*$r1*($source/($r1 + $source)*$output/($r2 + $output))**2/$power}] \
    output [expr {$kelvin*$r2*($output/($r2 + $output))**2/$power}] \
    other [expr {$kelvin*$r3*([parallel $r2 50.0]/($r3 + [parallel $r2 50.0]))**2/$power}]]

proc factor {shares names} {
    set factor 1.0
    foreach name $names {
        set factor [expr {$factor + [dict get $shares $name]}]
    }
    expr {10*log10($factor)}
}

proc cascaded {order} {
    global cases work edges shares
    set groups [dict create]
    foreach group $order {
        dict set groups $group [dict get {input R1 output R2} $group]
    }
    set found [okanotch::budget::noise [file join $cases shunt_stage.spice] ss $groups [file join $work shunt_stage-[join $order -]]]
    set expected [list [factor $shares {input output other}]]
    set done [list]
    foreach group [concat $order other] {
        lappend done $group
        lappend expected [factor $shares $done]
    }
    lmap edge $edges {
        set row [dict get $found $edge]
        list [dict keys [dict get $row cascade]] \
            {*}[lmap group {input output other} {
                within [expr {10*log10([dict get $row shares $group])}] [expr {10*log10([dict get $shares $group])}] 0.05
            }] \
            {*}[lmap figure [concat [dict get $row nf_db] [lrange [dict values [dict get $row cascade]] 1 end]] value $expected {
                within $figure $value 0.05
            }]
    }
}

test budget-noise-hand {the groups' shares and the cascade agree with a hand calculation} -body {
    cascaded {input output}
} -result [lrepeat 4 {{source input output other} 1 1 1 1 1 1 1}]

test budget-noise-order {the other order changes the intermediate NF but not the total} -body {
    list [expr {abs([factor $shares input] - [factor $shares output]) > 1.0}] [cascaded {output input}]
} -result [list 1 [lrepeat 4 {{source output input other} 1 1 1 1 1 1 1}]]

test budget-noise-log {the cascade of a written log agrees with a hand calculation} -body {
    set found [okanotch::budget::cascade [okanotch::read [file join $cases noise_cascade.log]] {input {R1 M1} output R2}]
    lmap edge $edges {
        set row [dict get $found $edge]
        list {*}[lmap value [dict values [dict get $row shares]] {format %.4f $value}] \
            {*}[lmap value [dict values [dict get $row cascade]] {format %.3f $value}] [format %.3f [dict get $row nf_db]]
    }
} -result [lrepeat 4 {0.3400 0.6400 0.0500 0.000 1.271 2.967 3.075 3.075}]

test budget-noise-member {a group member with no noise vector fails} -body {
    okanotch::budget::cascade [okanotch::read [file join $cases noise_cascade.log]] {input {R1 M1} output {R2 M9}}
} -returnCodes error -result {the noise log at 3.1 GHz has no vector of instance M9 of group output (nothing under xdut.xm9)}

test budget-noise-source {a log without the source contribution fails} -body {
    okanotch::budget::cascade [okanotch::read [file join $cases noise_no_source.log]] {input {R1 M1} output R2}
} -returnCodes error -result {the noise log at 3.1 GHz holds no source contribution onoise_rsource}

test budget-noise-garbled {a garbled noise log fails} -body {
    okanotch::budget::cascade [okanotch::read [file join $cases noise_garbled.log]] {input {R1 M1} output R2}
} -returnCodes error -result {the noise log has a garbled line: onoise_r.xdut.xr2.r = 8.0000#0e-10}

test budget-noise-open {contributions that fall short of the total fail} -body {
    okanotch::budget::cascade [okanotch::read [file join $cases noise_open.log]] {input {R1 M1} output R2}
} -returnCodes error -result {at 3.1 GHz the contributions add up to NF = 3.075 dB, but the total output noise gives 3.522 dB}

cleanupTests
