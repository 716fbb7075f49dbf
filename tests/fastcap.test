package require tcltest
namespace import tcltest::*
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root sizer]
package require okanotch

set cases [file join $root tests cases]
set work [file join $root build tests fastcap]
file delete -force $work
file mkdir $work
set okanotch::fastcap::build $work
set okanotch::inductor::build [file join $work inductor]

# L2 of spiral_test, two rings, the cheapest drawn geometry
set l2 {w 8 s 2.1 d 110 nr_r 2}
set epsilon0 8.8541878128e-18

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# one coarse solve of L2, shared by the tests that need it
proc coarse {} {
    global l2 coarse_figures
    if {![info exists coarse_figures]} {
        set coarse_figures [okanotch::fastcap::solve $l2 -level 0]
    }
    return $coarse_figures
}

proc square {name layer x0 y0 x1 y1} {
    list $name $layer [list $x0 $y0 $x1 $y0 $x1 $y1 $x0 $y1]
}

# a 100 um plate with a 20 um guard ring 1 um away, all on one layer
proc guarded {} {
    set guard [list]
    foreach {x0 y0 x1 y1} {-71.5 -71.5 71.5 -50.5  -71.5 50.5 71.5 71.5  -71.5 -50.5 -50.5 50.5  50.5 -50.5 71.5 50.5} {
        lappend guard [square guard Plate $x0 $y0 $x1 $y1]
    }
    list [square plate Plate -50 -50 50 50] {*}$guard
}

# z of the kit's EM cross-section at the first mask of a layer, from its sums
proc xsect_height {mask} {
    set path [file join [okanotch::kit] libs.tech klayout tech xsect sg13g2_for_EM.xs]
    set values [dict create]
    set z 0.0
    foreach line [split [okanotch::read $path] \n] {
        set line [string trim $line]
        if {[regexp {^(t_\w+)\s*=\s*([0-9.]+)$} $line -> name value]} {
            dict set values $name $value
        } elseif {[regexp {^z\s*=\s*z\s*\+\s*(.*)$} $line -> sum]} {
            foreach term [split $sum +] {
                set z [expr {$z + [dict get $values [string trim $term]]}]
            }
        } elseif {[regexp "mask\\($mask\\)" $line]} {
            return $z
        }
    }
    error "no mask $mask in $path"
}

# stack

test fastcap-stack-heights {the lower faces of TopMetal2 and TopMetal1 are 11.23 and 6.43 um, as in the kit's EM cross-section} -body {
    set stack [okanotch::fastcap::stack]
    list [dict get $stack TopMetal2_bottom] [dict get $stack TopMetal2_top] [dict get $stack TopMetal1_bottom] \
        [dict get $stack TopVia2_bottom] [dict get $stack TopVia2_top] \
        [expr {abs([dict get $stack TopMetal2_bottom] - [xsect_height mask_TM2]) < 1e-9}] \
        [expr {abs([dict get $stack TopMetal1_bottom] - [xsect_height mask_TM1]) < 1e-9}]
} -result {11.23 14.23 6.43 8.43 11.23 1 1}

test fastcap-stack-interfaces {above TopMetal2 the solver sees ER 4.1 to 6.6 at 14.23 um and 6.6 to 1 at 14.63 um} -body {
    set stack [okanotch::fastcap::stack]
    lmap name {interface_1_z interface_1_er_below interface_1_er_above interface_2_z interface_2_er_below interface_2_er_above} {
        dict get $stack $name
    }
} -result {14.23 4.1 6.6 14.63 6.6 1.0}

test fastcap-stack-reduction-hand {fox and nitride merged into ER 4.1 change the area capacitance under TopMetal2 by the series rule} -body {
    # 0.4 um of ER 3.95 and 0.04 um of ER 6.5 under 10.79 um of ER 4.1
    set effective [expr {11.23 / (0.4 / 3.95 + 0.04 / 6.5 + 10.79 / 4.1)}]
    set stack [okanotch::fastcap::stack]
    puts [format "effective ER under TopMetal2 %.6f, the merged 4.1 changes its area capacitance by %+.4f%%" \
        $effective [expr {100 * (4.1 / $effective - 1)}]]
    list [dict get $stack reduced_below] [near [dict get $stack effective_er_TopMetal2] $effective 1e-7] \
        [near [dict get $stack reduction_TopMetal2] [expr {4.1 / $effective - 1}] 1e-5]
} -result {6.43 1 1}

test fastcap-stack-reduction-past-limit {a bottom stack that changes TopMetal1's area capacitance by just over 0.1% keeps its interfaces} -body {
    # fox of ER 3.894 gives 0.0994%, 3.893 gives 0.1011%
    set kit [okanotch::read [okanotch::fastcap::itf]]
    set result [list]
    foreach er {3.894 3.893} {
        set path [file join $work fox_$er.itf]
        okanotch::write $path [regsub {(DIELECTRIC fox\s+\{THICKNESS=0.4\s+ER=)3.95} $kit "\\1$er"]
        set stack [okanotch::fastcap::stack $path]
        lappend result [format %.4f [expr {100 * [dict get $stack reduction_TopMetal1]}]] [dict get $stack reduced_below] \
            [dict exists $stack interface_3_z]
    }
    set result
} -result {0.0994 6.43 0 0.1011 0.0 1}

test fastcap-stack-garbled {a garbled thickness fails with its line} -body {
    okanotch::fastcap::stack [file join $cases fastcap_garbled.itf]
} -returnCodes error -match glob -result {the solver refused the stack: *fastcap_garbled.itf line 7: DIELECTRIC oxTopMetal1 THICKNESS 'abc' is not a number}

test fastcap-stack-no-er {a dielectric without ER fails} -body {
    okanotch::fastcap::stack [file join $cases fastcap_no_er.itf]
} -returnCodes error -match glob -result {*fastcap_no_er.itf line 7: DIELECTRIC oxTopMetal1 has no ER}

test fastcap-stack-no-topmetal2 {a stack without TopMetal2 fails} -body {
    okanotch::fastcap::stack [file join $cases fastcap_no_topmetal2.itf]
} -returnCodes error -match glob -result {*fastcap_no_topmetal2.itf: no CONDUCTOR or VIA TopMetal2}

test fastcap-stack-missing {a missing ITF fails} -body {
    okanotch::fastcap::stack [file join $cases nokit.itf]
} -returnCodes error -match glob -result {*cannot read the ITF *nokit.itf*}

# plates

test fastcap-plate {a 100 um plate 10 um over the ground plane lies between eps A/d and the circumscribed disc} -body {
    # A conductor inside another has the smaller capacitance, and Kirchhoff's
    # C = eps (pi a^2/h + 2a (ln(8 pi a/h) - 1)) holds for a disc over a plane
    # with a/h = 7 within a few percent.
    set figures [okanotch::fastcap::conductors [file join $cases fastcap_plate.itf] [list [square plate Plate -50 -50 50 50]]]
    set epsilon [expr {$epsilon0 * 4.1}]
    set parallel [expr {$epsilon * 100 * 100 / 10}]
    set a [expr {50 * sqrt(2)}]
    set disc [expr {$epsilon * (acos(-1) * $a * $a / 10 + 2 * $a * (log(8 * acos(-1) * $a / 10) - 1))}]
    set c [dict get $figures c_plate]
    puts [format "plate %.2f fF, eps A/d %.2f fF, circumscribed disc %.2f fF" \
        [expr {$c * 1e15}] [expr {$parallel * 1e15}] [expr {$disc * 1e15}]]
    list [expr {$c > $parallel}] [expr {$c < $disc}]
} -result {1 1}

test fastcap-two-dielectrics {ER 2 and ER 8 under a guarded plate change it from one ER 8 as series capacitors do, within 2%} -body {
    # The guard at the plate's potential takes the fringe, and the plate's
    # upper side sees ER 8 in both stacks, so the difference is the part below.
    # The area counts half of the 1 um gap. The tolerance covers the upper side,
    # which the lower stack still changes a little at the gap.
    set two [dict get [okanotch::fastcap::conductors [file join $cases fastcap_two_layers.itf] [guarded]] c_plate]
    set one [dict get [okanotch::fastcap::conductors [file join $cases fastcap_uniform.itf] [guarded]] c_plate]
    set area [expr {101.0 * 101.0}]
    set series [expr {$epsilon0 * $area / (5 / 2.0 + 5 / 8.0)}]
    set parallel [expr {$epsilon0 * 8 * $area / 10}]
    puts [format "guarded plate: two layers %.3f fF, ER 8 %.3f fF, difference %.3f fF, series minus ER 8 %.3f fF" \
        [expr {$two * 1e15}] [expr {$one * 1e15}] [expr {($two - $one) * 1e15}] [expr {($series - $parallel) * 1e15}]]
    near [expr {$two - $one}] [expr {$series - $parallel}] 0.02
} -result 1

test fastcap-truncation {doubling the planes' margin from the tool's 50 um to 100 um moves the plate by less than 0.5%} -body {
    set plate [list [square plate Plate -50 -50 50 50]]
    set near [dict get [okanotch::fastcap::conductors [file join $cases fastcap_plate.itf] $plate -margin 50] c_plate]
    set far [dict get [okanotch::fastcap::conductors [file join $cases fastcap_plate.itf] $plate -margin 100] c_plate]
    puts [format "plate at a margin of 50 um %.3f fF, of 100 um %.3f fF" [expr {$near * 1e15}] [expr {$far * 1e15}]]
    near $near $far 0.005
} -result 1

# The planes stop 25 um past the plate here, half the tool's margin. A change over
# 0.5% is a listed miss, since it says the planes need the tool's 50 um.
test fastcap-truncation-25 {halving the planes' margin to 25 um moves the plate by less than 0.5%} -body {
    set plate [list [square plate Plate -50 -50 50 50]]
    set short [dict get [okanotch::fastcap::conductors [file join $cases fastcap_plate.itf] $plate -margin 25] c_plate]
    set tool [dict get [okanotch::fastcap::conductors [file join $cases fastcap_plate.itf] $plate -margin 50] c_plate]
    puts [format "plate at a margin of 25 um %.3f fF, of 50 um %.3f fF" [expr {$short * 1e15}] [expr {$tool * 1e15}]]
    near $short $tool 0.005
} -result 1

test fastcap-solver-fault {a layer missing from the ITF stops the solver, and the Tcl side reports its reason} -body {
    okanotch::fastcap::conductors [file join $cases fastcap_plate.itf] [list [square plate Nolayer -50 -50 50 50]]
} -returnCodes error -match glob -result {the solver failed in *: *no CONDUCTOR or VIA Nolayer}

test fastcap-off-grid {a conductor off the 5 nm grid fails before the solver} -body {
    okanotch::fastcap::conductors [file join $cases fastcap_plate.itf] [list [square plate Plate -50.001 -50 50 50]]
} -returnCodes error -result {conductor plate has a coordinate -50.001 um off the 0.005 um grid}

# energy rule

test fastcap-energy-hand {Cs, Cox and the static capacitance of a hand-written matrix of four segments} -body {
    # positions 1, 3, 5 and 7 of 8 um give v = 7/8, 5/8, 3/8, 1/8
    # Cs = 2 (1/4)^2 + 1 (1/2)^2 + 0.5 (3/4)^2 + 3 (1/4)^2 + 1 (1/2)^2 + 2 (1/4)^2 = 1.21875 fF
    # static = c13 + c14 + c23 + c24 = 1 + 0.5 + 3 + 1 = 5.5 fF, Cox = row sums 1 + 2 and 2 + 1
    set figures [okanotch::fastcap::energy [file join $cases fastcap_matrix.txt]]
    lmap name {cox_a cox_b cs c_static} {format %.5f [expr {[dict get $figures $name] * 1e15}]}
} -result {3.00000 3.00000 1.21875 5.50000}

test fastcap-energy-short-row {a matrix with a short row fails} -body {
    okanotch::fastcap::energy [file join $cases fastcap_matrix_short.txt]
} -returnCodes error -match glob -result {*row s4 holds 3 values, expected 4}

# spirals

test fastcap-refused-width {a width that the generator refuses is refused with its message} -body {
    okanotch::fastcap::solve {w 1.995 s 2.1 d 155.8 nr_r 2}
} -returnCodes error -result {spiral w = 1.995 um is under the least width 2.0 um (TM2.a, TM1.a, TopVia2 with its enclosures)}

test fastcap-refused-diameter {a diameter 10 nm under the least is refused with the generator's message} -body {
    set least [okanotch::layout::least_diameter 8 2.1 2]
    okanotch::fastcap::solve [list w 8 s 2.1 d [format %.2f [expr {$least - 0.01}]] nr_r 2]
} -returnCodes error -match glob -result {spiral d = * um is under * um, the least inner diameter drawn with w = 8 um, s = 2.1 um and nr_r = 2}

test fastcap-two-rings {Cs of two rings lies near a quarter of the ring-to-ring capacitance, within hand bounds} -body {
    # The voltage across the gap is 1/2 where the path enters the outer ring and
    # falls to l_inner/(l_inner + l_outer) where it leaves, so the ring-to-ring
    # part of Cs lies between C_ring (l_inner/(l_inner + l_outer))^2 and C_ring/4.
    # The lead ends face each other across s with the whole voltage. Their
    # parallel-plate w t eps/s is 0.41 fF, some 5% of C_ring/4, and twice that
    # with the fringe; the crossover pieces add a few percent more. The upper
    # bound is C_ring/4 plus 15%.
    set figures [coarse]
    set ring [dict get $figures c_ring_1_2]
    set inner [expr {8 * tan(acos(-1) / 8) * (110 + 8)}]
    set outer [expr {8 * tan(acos(-1) / 8) * (110 + 8 + 2 * 10.1)}]
    set low [expr {$ring * ($inner / ($inner + $outer)) ** 2}]
    set high [expr {1.15 * $ring / 4}]
    set cs [dict get $figures cs]
    puts [format "L2 level 0: ring to ring %.3f fF, static between halves %.3f fF, Cs %.3f fF, bounds %.3f to %.3f fF, Cs/(C_ring/4) %.3f" \
        [expr {$ring * 1e15}] [expr {[dict get $figures c_static] * 1e15}] [expr {$cs * 1e15}] \
        [expr {$low * 1e15}] [expr {$high * 1e15}] [expr {$cs / ($ring / 4)}]]
    list [expr {$cs > $low}] [expr {$cs < $high}]
} -result {1 1}

test fastcap-halves {each half of L2 has segments and the path is about the model's length} -body {
    # the model's length leaves out the crossovers, here two pieces of some 15 um
    set figures [coarse]
    set model [dict get [okanotch::inductor::model $l2] length]
    list [expr {[dict get $figures segments_a] > 0}] [expr {[dict get $figures segments_b] > 0}] \
        [near [dict get $figures path_length] $model 0.05]
} -result {1 1 1}

test fastcap-coarse-table {level 0 of L2 equals its row of the committed table within 0.01%} -body {
    set figures [coarse]
    set found ""
    foreach row [okanotch::fastcap::read_table] {
        if {[lmap key {w s d nr_r} {format %.6g [dict get $row $key]}] eq [okanotch::fastcap::Key $l2]
                && [dict get $row level] == 0} {
            set found $row
        }
    }
    if {$found eq ""} {
        error "the table holds no level 0 row of L2"
    }
    set result [list [expr {[dict get $figures panels] == [dict get $found panels]}]]
    foreach name {cox_a cox_b cs c_static} {
        lappend result [near [expr {[dict get $figures $name] * 1e15}] [dict get $found $name] 1e-4]
    }
    set result
} -result {1 1 1 1 1}

# result parsing

test fastcap-parse-garbled {a garbled result line fails} -body {
    okanotch::fastcap::parse [file join $cases fastcap_result_garbled.txt] $okanotch::fastcap::figures
} -returnCodes error -match glob -result {unparsed line in *fastcap_result_garbled.txt: "cox_b == 2.7e-14"}

test fastcap-parse-missing {a result without cs fails} -body {
    okanotch::fastcap::parse [file join $cases fastcap_result_missing.txt] $okanotch::fastcap::figures
} -returnCodes error -match glob -result {*fastcap_result_missing.txt gives no cs}

test fastcap-parse-nan {a result with cs = nan fails} -body {
    okanotch::fastcap::parse [file join $cases fastcap_result_nan.txt] $okanotch::fastcap::figures
} -returnCodes error -match glob -result {unparsed line in *fastcap_result_nan.txt: "cs = nan"}

test fastcap-parse-no-file {a solver that wrote no result fails} -body {
    okanotch::fastcap::parse [file join $work none.txt] $okanotch::fastcap::figures
} -returnCodes error -match glob -result {the solver wrote no result *none.txt}

# refinement

test fastcap-step-orders {the step is the largest change of cox_a, cox_b and cs, whichever changes most} -body {
    set base {cox_a 100 cox_b 100 cs 10}
    list [format %.3f [okanotch::fastcap::step $base {cox_a 103 cox_b 101 cs 10}]] \
        [format %.3f [okanotch::fastcap::step $base {cox_a 101 cox_b 103 cs 10}]] \
        [format %.3f [okanotch::fastcap::step $base {cox_a 101 cox_b 100 cs 9.7}]] \
        [format %.3f [okanotch::fastcap::step {cox_a 101 cox_b 100 cs 9.7} {cox_a 100 cox_b 100 cs 10}]]
} -result {0.030 0.030 0.030 0.031}

test fastcap-step-limit {a step of 1.99% meets the 2% limit, one of 2.01% does not} -body {
    set base {cox_a 100 cox_b 100 cs 10}
    list [okanotch::fastcap::met [okanotch::fastcap::step $base {cox_a 101.99 cox_b 100 cs 10}]] \
        [okanotch::fastcap::met [okanotch::fastcap::step $base {cox_a 100 cox_b 100 cs 10.201}]]
} -result {1 0}

test fastcap-step-missing {a level without cs cannot be compared} -body {
    okanotch::fastcap::step {cox_a 1 cox_b 1 cs 1} {cox_a 1 cox_b 1}
} -returnCodes error -result {a level gives no positive cs to compare}

test fastcap-panel-bound {a level at the panel bound starts, one panel more does not} -body {
    list [okanotch::fastcap::admit 80000 80000] [okanotch::fastcap::admit 80001 80000]
} -result {1 0}

test fastcap-panel-count-garbled {a panel count that is not a whole number fails} -body {
    okanotch::fastcap::admit 12.5 80000
} -returnCodes error -result {panel count "12.5" is not a positive whole number}

test fastcap-refine-options {a garbled panel bound fails before any solve} -body {
    okanotch::fastcap::refine [list $l2] -limit abc
} -returnCodes error -result {option -limit must be a whole number from 1 to 1000000000, got "abc"}

test fastcap-table-garbled {a table row with a word for a number fails} -body {
    okanotch::fastcap::read_table [file join $cases fastcap_table_garbled.csv]
} -returnCodes error -match glob -result {unparsed line in *fastcap_table_garbled.csv: "8,2.1,110,2,1,*"}

test fastcap-table-false-convergence {a row marked converged that missed the step fails} -body {
    okanotch::fastcap::read_table [file join $cases fastcap_table_converged_miss.csv]
} -returnCodes error -match glob -result {*marks a row converged that did not meet the step: *}

test fastcap-table-unconverged {a geometry that stopped at the panel bound is read as such} -body {
    set rows [okanotch::fastcap::read_table [file join $cases fastcap_table_bound.csv]]
    dict get [okanotch::fastcap::final $rows {w 8 s 2.1 d 110 nr_r 2}] status
} -result panel_bound

test fastcap-options {an unknown option fails} -body {
    okanotch::fastcap::solve $l2 -levels 2
} -returnCodes error -result {unknown option "-levels" (options are -level, -margin)}

test fastcap-level-garbled {a level that is not a whole number fails} -body {
    okanotch::fastcap::solve $l2 -level 1.5
} -returnCodes error -result {option -level must be a whole number of at least 0, got "1.5"}

# model against the committed solver tables

# A difference over 25% is a listed miss, not a failure of the suite.
set schematic [okanotch::inductor::netlist [file join $root netlist spiral_test.spice]]
dict set schematic review $okanotch::fastcap::review
dict for {name geometry} $schematic {
    test fastcap-model-$name "the model's Cox and Cs of $name are within 25% of the converged solver" -body {
        set row [okanotch::fastcap::final [okanotch::fastcap::read_table] $geometry]
        set model [okanotch::inductor::model $geometry]
        set cox [expr {[dict get $model cox] * 1e15}]
        set cs [expr {[dict get $model cs] * 1e15}]
        puts [format "%s (%s): model cox %.2f cs %.2f fF, solver cox_a %.2f cox_b %.2f cs %.2f fF, %s" $name \
            [okanotch::fastcap::Key $geometry] $cox $cs [dict get $row cox_a] [dict get $row cox_b] \
            [dict get $row cs] [dict get $row status]]
        list [dict get $row status] [near $cox [dict get $row cox_a] 0.25] [near $cox [dict get $row cox_b] 0.25] \
            [near $cs [dict get $row cs] 0.25]
    } -result {converged 1 1 1}
}

test fastcap-model-sidewall {the model's sidewall coefficient is within 5% of every row of the sidewall table} -body {
    set misses [list]
    foreach row [okanotch::fastcap::read_sidewall] {
        set model [expr {[dict get [okanotch::inductor::model [dict create w [dict get $row w] s [dict get $row s] \
            d 100 nr_r 2]] sidewall] * 1e12}]
        if {![near $model [dict get $row coupling] 0.05]} {
            lappend misses [format "w %g s %g: model %.2f, solver %.2f aF/um" [dict get $row w] [dict get $row s] \
                $model [dict get $row coupling]]
        }
    }
    set misses
} -result {}

test fastcap-sidewall-table {the lines w = 2 um, s = 12 um solve to their row of the sidewall table within 0.01%} -body {
    set found ""
    foreach row [okanotch::fastcap::read_sidewall] {
        if {[dict get $row w] == 2 && [dict get $row s] == 12} {
            set found $row
        }
    }
    if {$found eq ""} {
        error "the sidewall table holds no row of w = 2 um, s = 12 um"
    }
    near [okanotch::fastcap::line_coupling 2 12 [dict get $found length] [dict get $found level]] \
        [dict get $found coupling] 1e-4
} -result 1

test fastcap-sidewall-hand {two lines 12 um apart couple more than the parallel plates of their sides alone} -body {
    # eps0 4.1 t / s = 8.854e-18 * 4.1 * 3 / 12 = 9.08 aF/um, the field through the sides alone
    set row ""
    foreach candidate [okanotch::fastcap::read_sidewall] {
        if {[dict get $candidate w] == 2 && [dict get $candidate s] == 12} {
            set row $candidate
        }
    }
    set plates [expr {$epsilon0 * 1e18 * 4.1 * 3 / 12}]
    list [format %.2f $plates] [expr {[dict get $row coupling] > $plates && [dict get $row coupling] < 3 * $plates}]
} -result {9.08 1}

test fastcap-sidewall-garbled {a sidewall table with a word for a number fails} -body {
    okanotch::fastcap::read_sidewall [file join $cases fastcap_sidewall_garbled.csv]
} -returnCodes error -match glob -result {unparsed line in *fastcap_sidewall_garbled.csv: "2,twelve,300,2,17.18"}

test fastcap-sidewall-missing {a missing sidewall table fails} -body {
    okanotch::fastcap::read_sidewall [file join $cases no_such_table.csv]
} -returnCodes error -match glob -result {no sidewall table *no_such_table.csv*}

cleanupTests
