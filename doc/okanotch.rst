okanotch reference manual
=========================

okanotch is a Tcl 8.6 package with a command-line front end, sizer/okanotch. It drives ngspice 45 in batch mode and reads the kit ihp-sg13g2 under PDK_ROOT. This manual covers the commands that exist so far.

Commands
--------

.. list-table::
   :header-rows: 1

   * - Command
     - Does
   * - ``okanotch characterise``
     - writes the full sg13_lv_nmos tables into build/tables
   * - ``okanotch characterise -compact -out tables``
     - writes the compact tables that are committed under tables/
   * - ``okanotch extract CELL ...``
     - writes the own extraction build/extracted/CELL.spice (doc/extraction.rst)
   * - ``okanotch spiral``
     - prints the model's L, Q and self-resonance of every spiral of spiral_test at 27 °C, the main job
   * - ``okanotch inductor -l L -f F ?-srf F? ?-outer UM?``
     - sizes a spiral for a target inductance at a frequency (Inductor sizing, below)
   * - ``okanotch fastcap``
     - prints the FastCap2 capacitances of the test cell's spirals beside the model's (doc/inductor_model.rst)
   * - ``okanotch benchmark``
     - times the characterisation against a single-process loop

The options of ``characterise`` are these.

.. list-table::
   :header-rows: 1

   * - Option
     - Meaning
     - Default
   * - -compact
     - the compact grid instead of the full one
     - off
   * - -sets NAMES
     - the corner and temperature sets to run
     - all seven
   * - -out FOLDER
     - where the tables go
     - build/tables, or build/tables_compact with -compact
   * - -jobs N
     - ngspice runs at once
     - the core count
   * - -kit NAME
     - the process kit, which must be ihp-sg13g2
     - ihp-sg13g2

Characterisation
----------------

The front end's M1 runs at VDS = 0 with no drain current, and M2 in weak inversion. Tables of gm/ID made at a saturated bias do not describe that region, so ``characterise`` tabulates sg13_lv_nmos from VDS = 0 upward in every cornerMOSlv corner.

.. list-table:: Sets
   :header-rows: 1

   * - Set
     - Corner
     - Temperature
   * - tt_27C, ss_27C, ff_27C, sf_27C, fs_27C
     - tt, ss, ff, sf, fs
     - 27 °C
   * - ss_85C
     - ss
     - 85 °C
   * - ff_n40C
     - ff
     - −40 °C

The last two are the signoff corners of the specification. Every set uses one device of W = 10 um and one finger with source and bulk grounded (VSB = 0).

.. list-table:: Grid
   :header-rows: 1

   * - Axis
     - Full tables
     - Compact tables
   * - VGS
     - 0 to 1.2 V in 10 mV steps, 121 points
     - 0 to 1.2 V in 50 mV steps, 25 points
   * - VDS
     - 0, 1 to 10 mV in 1 mV steps, 12 to 20 mV in 2 mV steps, 25 to 45 mV in 5 mV steps, then 50 mV to 1.2 V in 25 mV steps, 68 points
     - the same points under 50 mV, then 50 mV to 1.2 V in 50 mV steps, 45 points
   * - L
     - 0.13, 0.18, 0.25 and 0.5 um
     - 0.13 um
   * - points of a set
     - 32,912
     - 1,125

Each bias point is one ngspice ac run at 1 GHz. Two copies of the device share the bias, one driven at the gate and one at the drain, so that the run gives all four Y-parameters and the capacitances include the overlap parts. The same run gives the model's operating-point ID, gm, gds, cgs and cgd.

Columns
-------

.. list-table::
   :header-rows: 1

   * - Column
     - Unit
     - Source
   * - VGS, VDS
     - V
     - the bias
   * - L
     - um
     - the drawn length
   * - ID, gm, gds
     - A, S, S
     - the model's operating point (ids, gm, gds)
   * - ID/W
     - A/m
     - ID over 10 um
   * - gm/ID
     - 1/V
     - gm over ID
   * - fT
     - Hz
     - gm/(2π Cgg)
   * - Cgg
     - F
     - Im(Y11)/ω
   * - Cgd
     - F
     - −Im(Y12)/ω
   * - Cgs
     - F
     - Cgg − Cgd, which holds the gate-to-bulk part as well, since source and bulk are joined
   * - Cdb
     - F
     - Im(Y22)/ω − Cgd
   * - cgs_op, cgd_op
     - F
     - the model's operating-point cgs and cgd, which leave the overlap out
   * - Rch
     - ohm
     - 1/gds, the incremental channel resistance
   * - flag
     -
     - ok, or low_current

Cdb from Y22 holds what the drain sees besides the gate, so in triode it is not a junction capacitance alone. At VDS = 0 with the gate at 1.2 V it is negative for L = 0.5 um, where the channel's distributed resistance under the gate enters Y22.

Edge rules
----------

ngspice writes the raw ID, gm, gds, operating-point capacitances and branch currents, and the derived columns are formed in Tcl under these rules.

* At VDS = 0, and wherever ID is not positive, gm/ID and fT are na. The drain current is zero there and gm is numerical noise.
* Rch is 1/gds at every point, VDS = 0 included, and na where gds is not positive.
* A point whose drain current is under 1000 times abstol (abstol is set to 1e-12 A, so under 1 nA) is flagged low_current. Its ratios reflect leakage.
* NaN and Inf are never written. A raw value that is not a finite number fails the run.

Runs
----

Each ngspice run covers one set and one length. It has its own folder under build/characterise, one thread (num_threads=1), the kit's .spiceinit beside the deck and PDK=ihp-sg13g2. A pool starts as many runs at once as the machine has cores. While they run, the terminal shows the points done against the points planned for each set.

ngspice can exit with status 0 after a failed divide or a missing vector. Every log is therefore searched for errors, and every data file is held to its expected row count, whatever the exit status. A failed run stops the command with a message that names the set, the length and the bias point. The command deletes the tables it is about to write before it starts, and writes the new ones only when every run has passed, so a failed command leaves no table in place.

Lookup
------

``okanotch::tables::lookup TABLE L COLUMN VGS VDS`` interpolates bilinearly in VGS and VDS at a tabulated L. It fails for a bias outside the grid, a length that is not tabulated, and a corner point that is na. It never extrapolates. ``okanotch::tables::read PATH`` loads a table and fails on a missing generator line, a wrong header, a cell that is neither a number nor na, or an unknown flag.

Compact tables
--------------

The compact table of each set is committed as tables/sg13_lv_nmos_SET.csv, written by ``make compact-tables``. Its first line names the generator. CI regenerates the compact tables and compares them with the committed ones (tests/tables.test). Two values agree when they differ by at most 0.1% of the larger. Values below a noise floor in both tables agree whatever their ratio: 1e-12 A for ID, 1e-12 S for gm and gds, 1e-7 A/m for ID/W and 1e-19 F for the capacitances. ``make tables`` builds the full tables in build/tables.

Checks
------

tests/tables.test makes three second estimates at one bias point each, at tt 27 °C and L = 0.13 um, and prints them.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bias
     - Second estimate
     - Limit
   * - fT
     - VGS = 0.7 V, VDS = 0.6 V
     - gm from an op and Cgg from a gate-driven ac run of a single device
     - 0.2%
   * - Rch
     - VGS = 1.2 V, VDS = 10 mV
     - ΔVDS/ΔID of two op runs at 9.5 and 10.5 mV
     - 0.5%
   * - Cgd − cgd_op
     - VGS = 0.8 V, VDS = 1.0 V
     - the model's overlap capacitance cgdol
     - 10%

Benchmark
---------

``make benchmark`` times the full characterisation of all seven sets, then the tt_27C set through the pool, and then the same tt_27C points as one op and noise loop in a single ngspice process, as a techsweep-style flow runs them. It is a measurement, not a test.

One run of ``make benchmark`` on an 8-core machine printed the figures below. The pool runs one process for each length, so a single set keeps only four cores busy.

.. list-table::
   :header-rows: 1

   * - Run
     - Points
     - Wall time
     - Points per second
   * - full characterisation, seven sets
     - 230,384
     - 45.3 s
     - 5,090
   * - tt_27C through the pool, four processes
     - 32,912
     - 8.2 s
     - 3,994
   * - tt_27C as one op and noise loop in one process
     - 32,912
     - 16.3 s
     - 2,020

The loop took 1.98 times the pool's wall time. For each process it is the faster of the two: it solves the four lengths in one operating point and needs no ac run, where the pool spends 33 process-seconds on the set. The pool is chosen for its Y-parameter capacitances, which the loop's operating point leaves without the overlap parts.

Inductor sizing
---------------

``okanotch inductor`` returns the spiral of best Q at a frequency among the geometries whose inductance there is within 1% of the target, whose outer diameter is within the bound, and whose self-resonance is at or above the bound. L, Q and the self-resonance are those of the inductor model at 27 °C with LB and the substrate grounded, the figures of ``okanotch::inductor::oneport``. L is Im(Z)/ω at the frequency, so it includes the rise of the reactance towards the self-resonance.

.. list-table:: Options
   :header-rows: 1

   * - Option
     - Meaning
     - Default
   * - -l L
     - target inductance, a SPICE number such as 2.8n
     - required
   * - -f F
     - frequency of the target and of Q, such as 5.6g
     - required
   * - -srf F
     - least self-resonance
     - 0
   * - -outer UM
     - largest outer diameter in um
     - 250

The search runs on the generator's grid. It takes nr_r from 1 to 10, w from 2 to 18 um in 1 um steps and 20, 22 and 25 um, and s of 2, 2.5, 3, 3.5, 4, 5, 6, 7, 8, 10 and 12 um. For each such triple d runs from the least inner diameter that the generator draws up to the largest that fits the outer diameter, on the 10 nm grid. Both ends of that range are evaluated, and each triple whose L crosses the target gets up to eight rounds of regula falsi steps on d (the Illinois variant). A round is one batch of ngspice decks with 50 inductor2 instances each, at most three running at once, and a triple stops at 0.1% from the target. The self-resonance comes from one sweep in 20 MHz steps up to 40 GHz over the geometries that meet the target. A geometry with no zero in that sweep is reported as above 40 GHz. The search refuses a grid that could need more than 25,000 geometries before it runs anything.

A target that no geometry meets is refused with the numbers that show why. When the self-resonance bound is out of reach, the message gives the highest self-resonance found at the target L and its geometry. When L itself is out of reach, it gives the nearest L on each side.

.. list-table:: Results of ``okanotch inductor`` with the corrected model
   :header-rows: 1

   * - Target
     - Result
   * - 2.8 nH at 5.6 GHz, -srf 14g
     - w = 17 um, s = 2 um, d = 131.07 um, nr_r = 3, L 2.799 nH, Q 17.81, self-resonance 14.04 GHz, outer diameter 241.1 um, 3310 geometries in 7.8 s
   * - 6 nH at 2.4 GHz, -srf 14g
     - refused, the highest self-resonance at 6 nH is 12.87 GHz (w = 2 um, s = 12 um, d = 69.01 um, nr_r = 6, Q 3.44)
   * - 6 nH at 2.4 GHz, -srf 10.6g
     - w = 7 um, s = 8 um, d = 111.88 um, nr_r = 5, L 6.000 nH, Q 9.22, self-resonance 10.75 GHz, outer diameter 245.9 um

The 2.8 nH spiral is drawn in spiral_test as LNOTCH. With the model before its Cs was corrected (doc Inductor model, section FastCap2), the same target gave w = 18 um, s = 2 um, d = 134 um and nr_r = 3 with a self-resonance of 15.23 GHz, which resonates at 13.6 GHz in the corrected model.

tests/target.test holds a bound just past the reach of a narrowed search (refused) and just under it (accepted), the choice between two candidates in both orders, candidates just past the self-resonance and outer-diameter bounds, garbled targets, and L, Q and the self-resonance of the 2.8 nH result against a separate ``oneport`` run.

