package require tcltest
namespace import tcltest::*
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root sizer]
package require okanotch

set cases [file join $root tests cases]
set work [file join $root build tests inductor]
file delete -force $work
set okanotch::inductor::build $work

set l1 {w 6 s 2.1 d 120 nr_r 5}
set l2 {w 8 s 2.1 d 120 nr_r 2}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# geometry check

test inductor-check-good {a whole geometry passes and comes back unchanged} -body {
    okanotch::inductor::check $l1
} -result {w 6 s 2.1 d 120 nr_r 5}

test inductor-check-negative-width {a negative width fails} -body {
    okanotch::inductor::check {w -2 s 2.1 d 120 nr_r 5}
} -returnCodes error -result {inductor geometry: w must be greater than 0 um, got -2}

test inductor-check-zero-width {a width of 0, just past the limit, fails} -body {
    okanotch::inductor::check {w 0 s 2.1 d 120 nr_r 5}
} -returnCodes error -result {inductor geometry: w must be greater than 0 um, got 0}

test inductor-check-zero-space {a space of 0 fails} -body {
    okanotch::inductor::check {w 6 s 0 d 120 nr_r 5}
} -returnCodes error -result {inductor geometry: s must be greater than 0 um, got 0}

test inductor-check-small-diameter {a small positive diameter passes the check} -body {
    dict get [okanotch::inductor::check {w 6 s 2.1 d 0.001 nr_r 5}] d
} -result 0.001

test inductor-check-zero-turns {nr_r of 0 fails} -body {
    okanotch::inductor::check {w 6 s 2.1 d 120 nr_r 0}
} -returnCodes error -result {inductor geometry: nr_r must be a whole number of at least 1, got 0}

test inductor-check-one-turn {nr_r of 1, the limit, passes} -body {
    dict get [okanotch::inductor::check {w 6 s 2.1 d 120 nr_r 1}] nr_r
} -result 1

test inductor-check-fractional-turns {nr_r of 1.5 fails} -body {
    okanotch::inductor::check {w 6 s 2.1 d 120 nr_r 1.5}
} -returnCodes error -result {inductor geometry: nr_r must be a whole number of at least 1, got 1.5}

test inductor-check-unknown-key {an unknown key fails} -body {
    okanotch::inductor::check {w 6 s 2.1 d 120 nr_r 5 l 6}
} -returnCodes error -result {inductor geometry has an unknown key "l" (the keys are w s d nr_r, in um)}

test inductor-check-missing-key {a missing key fails} -body {
    okanotch::inductor::check {w 6 s 2.1 nr_r 5}
} -returnCodes error -result {inductor geometry has no d (the keys are w s d nr_r, in um)}

test inductor-check-not-number {a value that is not a number fails} -body {
    okanotch::inductor::check {w 6u s 2.1 d 120 nr_r 5}
} -returnCodes error -result {inductor geometry: w is not a number: "6u"}

test inductor-check-nan {nan is not taken as a number} -body {
    okanotch::inductor::check {w 6 s nan d 120 nr_r 5}
} -returnCodes error -result {inductor geometry: s is not a number: "nan"}

test inductor-check-infinite {an infinite diameter fails} -body {
    okanotch::inductor::check {w 6 s 2.1 d 1e400 nr_r 5}
} -returnCodes error -result {inductor geometry: d is not a number: "1e400"}

test inductor-check-twice {a key given twice fails} -body {
    okanotch::inductor::check {w 6 s 2.1 d 120 nr_r 5 w 8}
} -returnCodes error -result {inductor geometry gives a key twice: "w 6 s 2.1 d 120 nr_r 5 w 8"}

test inductor-check-not-dict {an odd list fails} -body {
    okanotch::inductor::check {w 6 s}
} -returnCodes error -result {inductor geometry is not a dict of w s d nr_r (um): "w 6 s"}

# model evaluation

test inductor-model-keys {the model returns every value} -body {
    lsort [dict keys [okanotch::inductor::model $l2]]
} -result {area cox cs csub l length rdc rsub sidewall}

test inductor-greenhouse {the model's L is within 10% of the segment summation} -body {
    set mohan [dict get [okanotch::inductor::model $l1] l]
    set greenhouse [okanotch::inductor::greenhouse $l1]
    set ratio [expr {$mohan / $greenhouse}]
    puts [format "L1 %s: model %.4f nH, Greenhouse %.4f nH, ratio %.4f" \
        $l1 [expr {$mohan * 1e9}] [expr {$greenhouse * 1e9}] $ratio]
    expr {abs($ratio - 1) <= 0.10}
} -result 1

test inductor-mohan-hand {the model's L is Mohan's octagon expression as a hand calculation} -body {
    # w = 8 um, s = 2.1 um, d = 120 um, two turns
    set outer [expr {120 + 2 * 2 * 8 + 2 * 1 * 2.1}]
    set average [expr {(156.2 + 120) / 2}]
    set fill [expr {(156.2 - 120) / (156.2 + 120)}]
    set hand [expr {4e-7 * acos(-1) * 2 * 2 * 138.1e-6 * 1.07 / 2
        * (log(2.29 / 0.1310644) + 0.19 * 0.1310644 * 0.1310644)}]
    set model [dict get [okanotch::inductor::model $l2] l]
    list [format %.1f $outer] [format %.2f $average] [format %.7f $fill] \
        [format %.4f [expr {$hand * 1e9}]] [near $model $hand 0.01]
} -result {156.2 138.10 0.1310644 1.0636 1}

test inductor-rdc-hand {Rdc at 27 C is 0.011 ohm/sq times length over width} -body {
    # ring centre lines 128 and 148.2 um across, octagon perimeter 8 tan(22.5 deg) D
    set length [expr {8 * tan(acos(-1) / 8) * (128 + 148.2)}]
    set hand [expr {0.011 * $length / 8}]
    set model [okanotch::inductor::model $l2]
    list [format %.2f $length] [format %.4f $hand] \
        [near [dict get $model length] $length 1e-6] [near [dict get $model rdc] $hand 1e-6]
} -result {915.25 1.2585 1 1}

test inductor-rdc-temperature {Rdc rises at 85 C and falls at -40 C by TM2's coefficient} -body {
    set cold [dict get [okanotch::inductor::model $l1 -temp -40] rdc]
    set room [dict get [okanotch::inductor::model $l1] rdc]
    set hot [dict get [okanotch::inductor::model $l1 -temp 85] rdc]
    list [expr {$hot > $room}] [expr {$cold < $room}] \
        [near $hot [expr {$room * (1 + 3.8e-3 * 58)}] 1e-6] \
        [near $cold [expr {$room * (1 - 3.8e-3 * 67)}] 1e-6]
} -result {1 1 1 1}

test inductor-skin {the series resistance follows x/(1 - exp(-x)), x = t/(2 delta), within 2%} -body {
    set values [okanotch::inductor::model $l2]
    set rdc [dict get $values rdc]
    set cs [dict get $values cs]
    set response [okanotch::inductor::oneport $l2 -sub 0 -start 0.4e9 -stop 20e9 -points 50]
    set corner [expr {4 * 0.011 / (acos(-1) * 4e-7 * acos(-1) * 3e-6)}]
    set result {}
    foreach frequency {2.4e9 5.6e9 10e9 20e9} {
        # take Cs off the measured impedance
        set point [okanotch::inductor::at $response $frequency]
        set re [dict get $point re]
        set im [dict get $point im]
        set magnitude [expr {$re * $re + $im * $im}]
        set gr [expr {$re / $magnitude}]
        set gi [expr {-$im / $magnitude - 2 * acos(-1) * $frequency * $cs}]
        set series [expr {$gr / ($gr * $gr + $gi * $gi)}]
        set x [expr {sqrt($frequency / $corner)}]
        lappend result [near [expr {$series / $rdc}] [expr {$x / (1 - exp(-$x))}] 0.02]
    }
    set result
} -result {1 1 1 1}

test inductor-model-ngspice-error {an ngspice error fails the evaluation} -setup {
    set saved $okanotch::inductor::library
    set okanotch::inductor::library [file join $cases inductor2_broken.spice]
} -body {
    okanotch::inductor::model $l2
} -cleanup {
    set okanotch::inductor::library $saved
} -returnCodes error -match glob -result {ngspice *}

test inductor-model-no-ngspice {a missing ngspice fails the evaluation} -setup {
    set path $env(PATH)
    set env(PATH) [file join $work empty]
    array unset ::auto_execs
} -body {
    okanotch::inductor::model $l2
} -cleanup {
    set env(PATH) $path
    array unset ::auto_execs
} -returnCodes error -match glob -result {*ngspice is not on PATH*}

test inductor-model-bad-temperature {a temperature that is not a number fails} -body {
    okanotch::inductor::model $l2 -temp hot
} -returnCodes error -result {option -temp is not a number: "hot"}

test inductor-model-bad-geometry {the model checks the geometry first} -body {
    okanotch::inductor::model {w 8 s 2.1 d 120}
} -returnCodes error -result {inductor geometry has no nr_r (the keys are w s d nr_r, in um)}

test inductor-values-missing {a value that ngspice did not print fails} -body {
    okanotch::inductor::Values [file join $cases inductor_values_missing.txt] {l cs cox}
} -returnCodes error -match glob -result {ngspice gave no value for cox in *}

test inductor-values-garbled {an unparsed line fails} -body {
    okanotch::inductor::Values [file join $cases inductor_values_garbled.txt] {l cs}
} -returnCodes error -match glob -result {unparsed line in *: "v(cs) = 3.4732O5186929664e-14"}

test inductor-values-no-file {a missing values file fails} -body {
    okanotch::inductor::Values [file join $cases no_such_file.txt] {l}
} -returnCodes error -match glob -result {ngspice wrote no values: *no_such_file.txt is missing}

test inductor-table-short {a table with too few rows fails} -body {
    okanotch::inductor::Table [file join $cases inductor_table_short.txt] 3 3
} -returnCodes error -match glob -result {*inductor_table_short.txt holds 2 rows, expected 3}

test inductor-table-columns {a table with the wrong columns fails} -body {
    okanotch::inductor::Table [file join $cases inductor_table_short.txt] 9 2
} -returnCodes error -match glob -result {unparsed line in *}

test inductor-cox-magic {the oxide rule, area under the winding plus its two edges, against Magic on square rings} -body {
    # square rings of L1, Manhattan so that Magic's fringe shielding applies
    if {[auto_execok magic] eq ""} {
        error "magic is not on PATH"
    }
    set folder [file join $work magic]
    file mkdir $folder
    set script [list "load rings"]
    for {set ring 0} {$ring < 5} {incr ring} {
        set inner [expr {(120 + 2 * $ring * 8.1) / 2}]
        set outer [expr {$inner + 6}]
        foreach {x0 y0 x1 y1} [list -$outer -$outer $outer -$inner -$outer $inner $outer $outer \
                -$outer -$inner -$inner $inner $inner -$inner $outer $inner] {
            lappend script "box values ${x0}um ${y0}um ${x1}um ${y1}um" "paint m7"
        }
    }
    lappend script "extract all" "ext2spice cthresh 0" "ext2spice -o rings.spice" "quit -noprompt"
    okanotch::write [file join $folder rings.tcl] [join $script \n]\n
    set rc [file join [okanotch::kit] libs.tech magic ihp-sg13g2.magicrc]
    set here [pwd]
    cd $folder
    set status [catch {exec magic -dnull -noconsole -rcfile $rc rings.tcl >& magic.log < /dev/null}]
    cd $here
    set netlist [file join $folder rings.spice]
    if {$status || ![file exists $netlist]} {
        error "magic failed, see [file join $folder magic.log]"
    }
    set magic 0.0
    foreach line [split [okanotch::read $netlist] \n] {
        if {[regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b value] && "sub" in [list $a $b]} {
            set magic [expr {$magic + [okanotch::number $value]}]
        }
    }

    # 3.233 aF/um2 under the winding, 31.175 aF/um along its outer and inner edge
    set square [expr {3.233e-18 * (196.8 ** 2 - 120 ** 2) + 31.175e-18 * 4 * (196.8 + 120)}]
    set octagon [expr {3.233e-18 * 0.8284271 * (196.8 ** 2 - 120 ** 2) + 31.175e-18 * 3.3137085 * (196.8 + 120)}]
    set model [expr {2 * [dict get [okanotch::inductor::model $l1] cox]}]
    puts [format "L1 as square rings: Magic %.2f fF, rule %.2f fF; as octagon: model %.2f fF" \
        [expr {$magic * 1e15}] [expr {$square * 1e15}] [expr {$model * 1e15}]]
    list [near $magic $square 0.05] [near $model $octagon 1e-6]
} -result {1 1}

test inductor-options-points {a sweep of three points runs, two points fail} -body {
    list [llength [okanotch::inductor::oneport $l2 -start 1e9 -stop 2e9 -points 3]] \
        [catch {okanotch::inductor::oneport $l2 -points 2} message] $message
} -result {3 1 {option -points must be a whole number of at least 3, got 2}}

test inductor-options-unknown {an unknown option fails} -body {
    okanotch::inductor::twoport $l2 -corner ss
} -returnCodes error -result {unknown option "-corner" (options are -explicit, -temp, -start, -stop, -points)}

test inductor-options-explicit {-explicit takes only 0 or 1} -body {
    okanotch::inductor::twoport $l2 -explicit 2
} -returnCodes error -result {option -explicit must be 0 or 1, got 2}

test inductor-options-odd {an option without a value fails} -body {
    okanotch::inductor::model $l2 -temp
} -returnCodes error -result {option -temp has no value}

# network of pieces

test inductor-path {the winding runs from the bottom of the outer ring back to it, as long as the model's length} -body {
    set path [okanotch::inductor::Path $l2]
    set length 0.0
    foreach piece $path {
        set length [expr {$length + hypot([lindex $piece 2] - [lindex $piece 0], [lindex $piece 3] - [lindex $piece 1])}]
    }
    list [llength $path] [lrange [lindex $path 0] 0 1] [lrange [lindex $path end] 2 3] \
        [near $length [dict get [okanotch::inductor::model $l2] length] 1e-9]
} -result {20 {0.0 -74.1} {0.0 -74.1} 1}

test inductor-distributed-inductance {the network's L at 0.1 GHz is the segment summation within 2%} -body {
    set response [okanotch::inductor::distributed $l1 -start 0.1e9 -stop 1e9 -points 10]
    set network [dict get [okanotch::inductor::at $response 0.1e9] l]
    set greenhouse [okanotch::inductor::greenhouse $l1]
    puts [format "L1: network %.4f nH, Greenhouse %.4f nH at 0.1 GHz" [expr {$network * 1e9}] [expr {$greenhouse * 1e9}]]
    near $network $greenhouse 0.02
} -result 1

test inductor-distributed-resonance {the lumped resonance is within 10% of the network's} -body {
    set result {}
    foreach geometry [list $l1 {w 2 s 8 d 74.2 nr_r 6}] {
        set network [okanotch::inductor::srf [okanotch::inductor::distributed $geometry -stop 40e9 -points 400]]
        set lumped [okanotch::inductor::srf [okanotch::inductor::oneport $geometry -stop 40e9 -points 400]]
        puts [format "%s: resonance of the network %.2f GHz, of the lumped model %.2f GHz" \
            $geometry [expr {$network / 1e9}] [expr {$lumped / 1e9}]]
        lappend result [near $lumped $network 0.10]
    }
    set result
} -result {1 1}

test inductor-distributed-bad-geometry {the network checks the geometry first} -body {
    okanotch::inductor::distributed {w 8 s 2.1 d 120 nr_r 0}
} -returnCodes error -result {inductor geometry: nr_r must be a whole number of at least 1, got 0}

# substrate switch and passivity

test inductor-sub-switch {sub=0 with the explicit branches gives the S-parameters of sub=1} -body {
    set whole [okanotch::inductor::twoport $l1 -points 60]
    set split [okanotch::inductor::twoport $l1 -explicit 1 -points 60]
    set worst 0.0
    foreach a $whole b $split {
        foreach x [lrange $a 1 end] y [lrange $b 1 end] {
            set worst [expr {max($worst, abs($x - $y))}]
        }
    }
    puts [format "sub switch: largest S-parameter difference %.3g" $worst]
    expr {$worst < 1e-6}
} -result 1

test inductor-passive-two-port {1 - S'S stays positive semidefinite up to 30 GHz} -body {
    set result {}
    foreach geometry [list $l1 $l2] {
        foreach temperature {27 85 -40} {
            set response [okanotch::inductor::twoport $geometry -temp $temperature]
            lappend result [expr {[okanotch::inductor::passivity $response] >= -1e-9}]
        }
    }
    set result
} -result {1 1 1 1 1 1}

test inductor-passive-port {Re of the port impedance stays positive up to 30 GHz} -body {
    set result {}
    foreach geometry [list $l1 $l2] {
        foreach temperature {27 85 -40} {
            set least Inf
            foreach point [okanotch::inductor::oneport $geometry -temp $temperature] {
                set least [expr {min($least, [lindex $point 1])}]
            }
            lappend result [expr {$least > 0}]
        }
    }
    set result
} -result {1 1 1 1 1 1}

test inductor-passivity-orders {the least margin is found in either order} -body {
    set lossless {1e9 0 0 1 0 1 0 0 0}
    set active {2e9 1.01 0 0 0 0 0 0 0}
    list [format %.4f [okanotch::inductor::passivity [list $lossless $active]]] \
        [format %.4f [okanotch::inductor::passivity [list $active $lossless]]]
} -result {-0.0201 -0.0201}

test inductor-passivity-limit {a reflection just under 1 is passive, just over is not} -body {
    list [expr {[okanotch::inductor::passivity {{1e9 0.9999 0 0 0 0 0 0 0}}] > 0}] \
        [expr {[okanotch::inductor::passivity {{1e9 1.0001 0 0 0 0 0 0 0}}] < 0}]
} -result {1 1}

test inductor-passivity-garbled {a garbled S-parameter point fails} -body {
    okanotch::inductor::passivity {{1e9 0.5 0 0 0}}
} -returnCodes error -match glob -result {an S-parameter point must be *}

# response figures

test inductor-srf-interpolated {the resonance is the first zero crossing of the reactance} -body {
    set response {{1e9 1 100} {2e9 2 50} {3e9 3 -50} {4e9 4 20} {5e9 5 -20}}
    format %.4g [okanotch::inductor::srf $response]
} -result 2.5e+09

test inductor-srf-none {a reactance that never crosses zero fails} -body {
    okanotch::inductor::srf {{1e9 1 100} {2e9 2 50}}
} -returnCodes error -result {no self-resonance below 2e9 Hz}

test inductor-srf-capacitive {a reactance that starts negative fails} -body {
    okanotch::inductor::srf {{1e9 1 -100} {2e9 2 50}}
} -returnCodes error -result {the impedance is not inductive at the first frequency 1e9 Hz}

test inductor-srf-garbled {a point without a reactance fails} -body {
    okanotch::inductor::srf {{1e9 1 100} {2e9 2}}
} -returnCodes error -result {an impedance point must be {frequency re im}, got "2e9 2"}

test inductor-at-interpolated {L and Q at a frequency between two points} -body {
    set point [okanotch::inductor::at {{1e9 1 10} {3e9 3 30}} 2e9]
    list [dict get $point re] [dict get $point im] [format %.4f [dict get $point q]]
} -result {2.0 20.0 10.0000}

test inductor-at-edge {the last frequency is inside, just past it is not} -body {
    set response {{1e9 1 10} {3e9 3 30}}
    list [dict get [okanotch::inductor::at $response 3e9] re] \
        [catch {okanotch::inductor::at $response 3.000001e9} message] $message
} -result {3.0 1 {frequency 3.000001e9 Hz is outside the response (1e9 to 3e9 Hz)}}

test inductor-at-falling {frequencies that do not rise fail} -body {
    okanotch::inductor::at {{3e9 1 10} {1e9 3 30}} 2e9
} -returnCodes error -result {the frequencies of an impedance response must rise, got 1e9 after 3e9}

# netlist and the spiral test cell

test inductor-netlist {the geometries of spiral_test are read in um} -body {
    okanotch::inductor::netlist [file join $root netlist spiral_test.spice]
} -result {L1 {w 5.0 s 4.0 d 111.2 nr_r 5.0} L2 {w 8.0 s 2.1 d 110.0 nr_r 2.0} LSMALL {w 2.0 s 2.0 d 10.47 nr_r 1.0} LWIDE {w 8.0 s 2.1 d 193.6 nr_r 3.0} LNOTCH {w 17.0 s 2.0 d 131.07 nr_r 3.0}}

test inductor-netlist-garbled {a garbled parameter fails} -body {
    okanotch::inductor::netlist [file join $cases inductor_netlist_bad.spice]
} -returnCodes error -match glob -result {*inductor_netlist_bad.spice: instance XL1: not a SPICE number: "12O0u"}

test inductor-netlist-terminals {an instance with two terminals fails} -body {
    okanotch::inductor::netlist [file join $cases inductor_netlist_two_terminals.spice]
} -returnCodes error -match glob -result {*instance XL1 of inductor2 needs three terminals*}

cleanupTests
