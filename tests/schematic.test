package require tcltest
namespace import tcltest::*
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root sizer]
package require okanotch

set work [file join $root build tests schematic]
file delete -force $work
file mkdir $work

set netlist [file join $root netlist uwb_lna.spice]
set sizes [file join $root design uwb_lna.sizes.spice]

# a copy of the netlist beside a copy of the sizes, each with one substitution
set copies 0
proc copy {{netlistFrom ""} {netlistTo ""} {sizesFrom ""} {sizesTo ""}} {
    global work netlist sizes copies
    set folder [file join $work copy[incr copies]]
    file mkdir [file join $folder netlist] [file join $folder design]
    set text [okanotch::read $netlist]
    if {$netlistFrom ne ""} {
        set text [string map [list $netlistFrom $netlistTo] $text]
    }
    okanotch::write [file join $folder netlist uwb_lna.spice] $text
    set text [okanotch::read $sizes]
    if {$sizesFrom ne ""} {
        set text [string map [list $sizesFrom $sizesTo] $text]
    }
    okanotch::write [file join $folder design uwb_lna.sizes.spice] $text
    list [file join $folder netlist uwb_lna.spice] [file join $folder design uwb_lna.sizes.spice]
}

proc sized {text} {
    global work copies
    set path [file join $work sizes[incr copies].spice]
    okanotch::write $path $text
    return $path
}

# the sizes file
test schematic-sizes-count {the sizes file sets 99 parameters} -body {
    dict size [okanotch::lna::sizes $sizes]
} -result 99

test schematic-sizes-value {the sizes file sets M4's width as 180u} -body {
    dict get [okanotch::lna::sizes $sizes] m4_w
} -result 180u

test schematic-sizes-garbled {a sizes line that is neither a comment nor .param fails} -body {
    okanotch::lna::sizes [sized ".param m1_w=100u\nm2_w=280u\n"]
} -returnCodes error -match glob -result {*line 2 is neither a comment nor a .param line*}

test schematic-sizes-value-garbled {a size that is no SPICE number fails} -body {
    okanotch::lna::sizes [sized ".param m1_w=100x\n"]
} -returnCodes error -match glob -result {*'m1_w=100x' is not name=value}

test schematic-sizes-twice {a size set twice fails} -body {
    okanotch::lna::sizes [sized ".param m1_w=100u\n.param m1_w=90u\n"]
} -returnCodes error -match glob -result {*sets m1_w again}

test schematic-sizes-empty {a sizes file with comments only fails} -body {
    okanotch::lna::sizes [sized "* nothing\n"]
} -returnCodes error -match glob -result {*sets no parameter}

test schematic-sizes-missing {a missing sizes file fails} -body {
    okanotch::lna::sizes [file join $work none.spice]
} -returnCodes error -match glob -result {no sizes file *}

# the netlist reads every size
test schematic-reads {netlist/uwb_lna.spice reads every size of the sizes file} -body {
    okanotch::lna::reads $netlist $sizes
} -result 99

test schematic-reads-schematic {the sizer's path to the hand-written netlist} -body {
    string equal [okanotch::lna::schematic] $netlist
} -result 1

test schematic-reads-size-not-read {a netlist that writes M4's width as a number lacks the size m4_w and fails} -body {
    okanotch::lna::reads {*}[copy "w=\{m4_w\}" "w=180u"]
} -returnCodes error -match glob -result {*m4_w is not read}

test schematic-reads-size-not-set {a sizes file without m4_w fails} -body {
    okanotch::lna::reads {*}[copy "" "" ".param m4_l=0.13u m4_ng=18 m4_w=180u" ".param m4_l=0.13u m4_ng=18"]
} -returnCodes error -match glob -result {*m4_w is read but not set}

test schematic-reads-count {a stack count of 2 against three stack MIMs fails} -body {
    okanotch::lna::reads {*}[copy "" "" "stack_count=3" "stack_count=2"]
} -returnCodes error -match glob -result {*stack_count is 2, but 3 instances read stack_w}

test schematic-reads-count-more {a stack count of 4 against three stack MIMs fails} -body {
    okanotch::lna::reads {*}[copy "" "" "stack_count=3" "stack_count=4"]
} -returnCodes error -match glob -result {*stack_count is 4, but 3 instances read stack_w}

test schematic-reads-no-include {a netlist that does not include the sizes file fails} -body {
    okanotch::lna::reads {*}[copy ".include ../design/uwb_lna.sizes.spice" "* sizes"]
} -returnCodes error -match glob -result {*does not include uwb_lna.sizes.spice}

test schematic-reads-missing {a missing netlist fails} -body {
    okanotch::lna::reads [file join $work none.spice] $sizes
} -returnCodes error -match glob -result {no netlist *}

test schematic-run-size-not-set {ngspice fails on the netlist when the sizes file lacks m4_w} -body {
    lassign [copy "" "" ".param m4_l=0.13u m4_ng=18 m4_w=180u" ".param m4_l=0.13u m4_ng=18"] cell
    okanotch::lna::run [file join $root benches uwb_lna_sp.spice] $cell tt [file join $work missing-run]
} -returnCodes error -match glob -result {ngspice failed in *}

# the sizes text read back
set parsed [okanotch::choice::parse [okanotch::read $sizes]]

test schematic-parse-again {the sizes read back write the same text} -body {
    string equal [okanotch::choice::text [dict get $parsed name] [dict get $parsed attempt] [dict get $parsed sizes] \
        $okanotch::choice::traps] [string trimright [okanotch::read $sizes] \n]
} -result 1

test schematic-parse-keys {the sizes read back keep the keys' case and units} -body {
    list [dict get $parsed name] [dict get $parsed attempt] [dict get $parsed sizes stages] \
        [dict get $parsed sizes spiral L2] [dict get $parsed sizes mim stack]
} -result {after_gain 2 stacked {d 83.88 nr_r 4 s 2.5 w 11} {count 3 l 65 w 65}}

test schematic-parse-garbled {a line that is not .param fails} -body {
    okanotch::choice::parse "* arrangement after_gain: x\n* attempt 2: y\nm1_w=100u"
} -returnCodes error -result {the sizes text line 3 is neither a comment nor a .param line: m1_w=100u}

test schematic-parse-unknown {a parameter that names no size fails} -body {
    okanotch::choice::parse "* arrangement after_gain: x\n* attempt 2: y\n.param m9_w=1u"
} -returnCodes error -result {the parameter m9_w names no single size}

test schematic-parse-count {a finger count that is not whole fails} -body {
    okanotch::choice::parse "* arrangement after_gain: x\n* attempt 2: y\n.param m1_ng=2.5"
} -returnCodes error -result {m1_ng is '2.5', not a count}

test schematic-parse-length {a length without its um fails} -body {
    okanotch::choice::parse "* arrangement after_gain: x\n* attempt 2: y\n.param m1_w=100"
} -returnCodes error -result {m1_w is '100', not a length in um}

test schematic-parse-no-arrangement {a text that names no arrangement fails} -body {
    okanotch::choice::parse ".param m1_w=100u"
} -returnCodes error -result {the sizes text names no arrangement or attempt}

# the sp bench on the generated and the hand-written netlist
set generated [file join $work generated uwb_lna.spice]
file mkdir [file dirname $generated]
okanotch::write $generated [okanotch::study::netlist [dict get $parsed name] [dict get $parsed sizes] $okanotch::choice::traps]\n
set bench [file join $root benches uwb_lna_sp.spice]
set figures [dict create]
foreach {label cell} [list generated $generated hand $netlist] {
    dict set figures $label [okanotch::lna::run $bench $cell tt [file join $work sp-$label]]
}
foreach edge {3g1 4g75 6g1 10g6} {
    foreach parameter {s21 s11} {
        set name ${parameter}_${edge}_db
        test schematic-sp-$parameter-$edge "[string toupper $parameter] at $edge GHz of the hand-written netlist is the generated one's within 0.01 dB at tt" -body {
            expr {abs([dict get $figures hand $name] - [dict get $figures generated $name]) <= 0.01}
        } -result 1
    }
}

test schematic-sp-idd {the supply current of the hand-written netlist is the generated one's within 0.01 mA at tt} -body {
    expr {abs([dict get $figures hand idd_ma] - [dict get $figures generated idd_ma]) <= 0.01}
} -result 1

cleanupTests
