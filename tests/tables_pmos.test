package require tcltest
namespace import tcltest::*
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root sizer]
package require okanotch

set work [file join $root build tests tables_pmos]
file delete -force $work
file mkdir $work

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance*abs($b)}
}

# op and ac of one device under the 1.2 V supply, printed as name = value
proc deviceRun {folder lines} {
    set deck [join [concat [list "pmos probe" ".lib cornerMOSlv.lib mos_tt" ".temp 27" "Vsupply supply 0 dc 1.2"] \
        $lines [list ".end"]] \n]
    okanotch::ngspice::figures [okanotch::ngspice::run $folder $deck]
}

# Y-parameter capacitances, gm and the terminal current of a drawn device at tt 27 C
proc yRun {folder length width fingers vsg vsd} {
    set device "sg13_lv_pmos w=${width}u l=${length}u ng=$fingers"

    # The sources hold VSG and VSD, so the drain current and the currents of the ac runs
    # come out of them with the NMOS's signs and the NMOS's expressions apply unchanged.
    deviceRun $folder [list \
        "Vgate_a supply gate_a dc $vsg ac 1" \
        "Vdrain_a supply drain_a dc $vsd ac 0" \
        "Vgate_b supply gate_b dc $vsg ac 0" \
        "Vdrain_b supply drain_b dc $vsd ac 1" \
        "XMa drain_a gate_a supply supply $device" \
        "XMb drain_b gate_b supply supply $device" \
        ".control" \
        "op" \
        "let id = -i(Vdrain_a)" \
        "echo id = \$&id" \
        "ac lin 1 1e9 1e9" \
        "let gm = real(-i(Vdrain_a))" \
        "let cgg = imag(-i(Vgate_a))/(2*pi*1e9)" \
        "let cgd = imag(i(Vgate_b))/(2*pi*1e9)" \
        "let cdd = imag(-i(Vdrain_b))/(2*pi*1e9)" \
        "echo gm = \$&gm" \
        "echo cgg = \$&cgg" \
        "echo cgd = \$&cgd" \
        "echo cdd = \$&cdd" \
        ".endc"]
}

# devices, sets and kits

test tables-pmos-unknown-device {an unknown device fails with the known ones named} -body {
    okanotch::characterise::run -compact 1 -device sg13_hv_pmos -out [file join $work unknown_device] -progress 0
} -returnCodes error -result {unknown device 'sg13_hv_pmos': the devices are sg13_lv_nmos, sg13_lv_pmos}

test tables-pmos-unknown-set {an unknown set fails with the known ones named} -body {
    okanotch::characterise::run -compact 1 -device sg13_lv_pmos -sets {tt_27C zz_27C} \
        -out [file join $work unknown_set] -progress 0
} -returnCodes error -result {unknown corner 'zz_27C': the sets are tt_27C, ss_27C, ff_27C, sf_27C, fs_27C, ss_85C, ff_n40C}

test tables-pmos-unknown-kit {the kit name nokit fails} -body {
    okanotch::characterise::run -compact 1 -device sg13_lv_pmos -kit nokit -out [file join $work nokit] -progress 0
} -returnCodes error -result {kit nokit is not supported: okanotch works on ihp-sg13g2 only}

test tables-pmos-plan {the compact plan holds the mirror's 4 um finger at L = 1 um at the three corners} -body {
    set plan [okanotch::characterise::plan 1 sg13_lv_pmos]
    list [dict get $plan lengths] [dict get $plan fingers] [dict get $plan counts] \
        [okanotch::characterise::device_sets sg13_lv_pmos]
} -result {1 4 {1 2 3 4} {tt_27C ss_85C ff_n40C}}

test tables-pmos-predict-table {the sizer reads the PMOS table of a corner by its device} -body {
    set table [okanotch::predict::table ss sg13_lv_pmos]
    list [file tail [dict get $table path]] [lsort -unique [lmap key [okanotch::tables::geometries $table] {lindex $key 0}]]
} -result {sg13_lv_pmos_ss_85C.csv 1}

test tables-pmos-predict-unknown-device {the sizer's table of an unknown device fails} -body {
    okanotch::predict::table tt sg13_hv_pmos
} -returnCodes error -result {unknown device 'sg13_hv_pmos': the devices are sg13_lv_nmos, sg13_lv_pmos}

# the compact tables as CI regenerates them

set built [file join $work compact]
test tables-pmos-regenerate {the committed compact PMOS tables are rebuilt within 0.1%} -body {
    okanotch::characterise::run -compact 1 -device sg13_lv_pmos -out $built -progress 0 \
        -work [file join $work compact_runs]
    set differences {}
    foreach name [okanotch::characterise::device_sets sg13_lv_pmos] {
        set file [okanotch::characterise::table_name $name sg13_lv_pmos]
        set committed [okanotch::tables::read [file join $root tables $file]]
        set new [okanotch::tables::read [file join $built $file]]
        lappend differences {*}[lrange [okanotch::tables::compare $committed $new] 0 4]
    }
    set differences
} -result {}

# second estimates at one bias point each

set committed [okanotch::predict::table tt sg13_lv_pmos]

test tables-pmos-ft-second-estimate {fT at VSG = 0.7 V, VSD = 0.6 V against gm/(2 pi Cgg) from its own ac run} -body {
    set ft [okanotch::tables::lookup $committed fT 1 4 1 0.7 0.6]
    set figures [deviceRun [file join $work ft] {
        "Vg supply g dc 0.7 ac 1"
        "Vd supply d dc 0.6"
        "XM1 d g supply supply sg13_lv_pmos w=4u l=1u"
        ".control"
        "op"
        "let gm = @n.xm1.nsg13_lv_pmos[gm]"
        "echo gm = $&gm"
        "ac lin 1 1e9 1e9"
        "let cgg = imag(-i(Vg))/(2*pi*1e9)"
        "echo cgg = $&cgg"
        ".endc"
    }]
    set hand [expr {[dict get $figures gm]/(2*acos(-1)*[dict get $figures cgg])}]
    puts [format "fT at VSG 0.7 V, VSD 0.6 V: table %.4g Hz, gm/(2 pi Cgg) %.4g Hz" $ft $hand]
    near $ft $hand 0.002
} -result 1

test tables-pmos-rch-second-estimate {Rch at VSG = 1.2 V, VSD = 10 mV against dVSD/dID of two DC points} -body {
    set rch [okanotch::tables::lookup $committed Rch 1 4 1 1.2 0.01]
    set figures [deviceRun [file join $work rch] {
        "Vg supply g dc 1.2"
        "Vd supply d dc 0.0095"
        "XM1 d g supply supply sg13_lv_pmos w=4u l=1u"
        ".control"
        "op"
        "let low = -i(Vd)"
        "echo low = $&low"
        "alter Vd dc = 0.0105"
        "op"
        "let high = -i(Vd)"
        "echo high = $&high"
        ".endc"
    }]
    set hand [expr {0.001/([dict get $figures high] - [dict get $figures low])}]
    puts [format "Rch at VSG 1.2 V, VSD 10 mV: table %.4g ohm, two DC points %.4g ohm" $rch $hand]
    near $rch $hand 0.005
} -result 1

# lookups of the reference's mirror against direct Y-parameter runs

proc yCheck {name width fingers vsg vsd columns} {
    global committed work mirror
    set length [dict get $mirror l]
    set table [okanotch::tables::device $committed $length $width $fingers $vsg $vsd]
    set run [yRun [file join $work y_$name] $length $width $fingers $vsg $vsd]
    set direct [dict create ID [dict get $run id] gm [dict get $run gm] Cgg [dict get $run cgg] \
        Cgd [dict get $run cgd] Cgs [expr {[dict get $run cgg] - [dict get $run cgd]}] \
        Cdb [expr {[dict get $run cdd] - [dict get $run cgd]}]]
    set out {}
    foreach column $columns {
        set a [dict get $table $column]
        set b [dict get $direct $column]
        puts [format "%s W=%g NG=%s VSG=%s VSD=%s %s: lookup %.5g, direct %.5g, %+.3f%%" \
            $name $width $fingers $vsg $vsd $column $a $b [expr {100*($a/$b - 1)}]]
        if {![near $a $b 0.02]} {
            lappend out "$column [format %.5g $a] against [format %.5g $b]"
        }
    }
    return $out
}

set mirror [dict get $okanotch::trap::reference gm_mirror]
set mirrorFinger [expr {[dict get $mirror w]/double([dict get $mirror ng])}]

test tables-pmos-y-mirror {the mirror's finger at VSG = 0.45 V, VSD = 0.6 V, lookup against Y-parameters within 2%} -body {
    yCheck mirror [dict get $mirror w] [dict get $mirror ng] 0.45 0.6 {ID gm Cgs Cgd Cdb Cgg}
} -result {}

test tables-pmos-y-mirror-next {one finger more than the mirror, lookup against Y-parameters within 2%} -body {
    yCheck mirror_next [expr {[dict get $mirror w] + $mirrorFinger}] [expr {[dict get $mirror ng] + 1}] 0.45 0.6 \
        {ID gm Cgs Cgd Cdb Cgg}
} -result {}

test tables-pmos-y-copy {five mirror fingers, past the tabulated counts, lookup against Y-parameters within 2%} -body {
    yCheck copy [expr {5*$mirrorFinger}] 5 0.45 0.6 {ID gm Cgs Cgd Cdb Cgg}
} -result {}

test tables-pmos-y-off-grid {the mirror's finger between grid points, capacitances against Y-parameters within 2%} -body {
    yCheck mirror_between [dict get $mirror w] [dict get $mirror ng] 0.47 0.57 {Cgs Cgd Cdb Cgg}
} -result {}

test tables-pmos-y-triode {the mirror's finger in triode at VSD = 0, where Cdb is negative, against Y-parameters within 2%} -body {
    yCheck mirror_triode [dict get $mirror w] [dict get $mirror ng] 1.2 0.0 {Cgs Cgd Cdb Cgg}
} -result {}

cleanupTests
