okanotch reference manual
=========================

okanotch is a Tcl 8.6 package with a command-line front end, sizer/okanotch. It drives ngspice 45 in batch mode and reads the kit ihp-sg13g2 under PDK_ROOT. This manual covers the commands that exist so far.

Commands
--------

.. list-table::
   :header-rows: 1

   * - Command
     - Does
   * - ``okanotch characterise ?-device NAME?``
     - writes the full tables of sg13_lv_nmos, or of the named device, into build/tables
   * - ``okanotch characterise -compact ?-device NAME? -out tables``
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
     - times the characterisation and compares its points per core-second with a single-process loop
   * - ``okanotch predict BENCH ...``
     - sizes a prediction bench and prints its predicted notch at tt, ss and ff (Notch prediction, below)
   * - ``okanotch compare BENCH ...``
     - prints the predicted notches beside the S21 minima that ngspice finds on the benches
   * - ``okanotch paper``
     - prints the capacitances that the paper's 0.18 um example implies beside SG13G2's
   * - ``okanotch study ?-l1 L? ?CANDIDATE ...?``
     - sizes, writes and simulates the front-end candidates of uwb_lna at tt, ss and ff (doc Front-end study)
   * - ``okanotch size uwb_lna ?-check?``
     - chooses the front end over the study's attempts, searches its stacked gain stages, chooses L2 and sizes the loss-cancelled 5.6 GHz trap (doc Gain), derives the trap's notch window and MIM-share bounds, and writes design/uwb_lna.sizes.spice, or with -check holds the committed file to it. It then runs the hand-written netlist netlist/uwb_lna.spice, which reads those sizes, for the gain budget, the noise cascade, the stages' bias, K, the figures at the corners and crossings and the kick, and fails where the kick's ringing does not decay
   * - ``okanotch figures uwb_lna``
     - runs the sp, noise and kick benches of netlist/uwb_lna.spice at the corners and crossings and prints the figures beside the locked rows (doc Gain, sections The netlist and Kick)

The options of ``characterise`` are these.

.. list-table::
   :header-rows: 1

   * - Option
     - Meaning
     - Default
   * - -compact
     - the compact grid and geometries instead of the full ones
     - off
   * - -device NAME
     - the device, sg13_lv_nmos or sg13_lv_pmos
     - sg13_lv_nmos
   * - -sets NAMES
     - the corner and temperature sets to run
     - the device's sets (Characterisation, below)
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

The front end's M1 runs at VDS = 0 with no drain current, and M2 in weak inversion. Tables of gm/ID made at a saturated bias do not describe that region, so ``characterise`` tabulates sg13_lv_nmos from VDS = 0 upward in every cornerMOSlv corner, for the drawn device.

The constant-gm reference (doc Gain) mirrors its current through sg13_lv_pmos devices of one 4 um finger at L = 1 um in weak to moderate inversion, and a copy of 29 such fingers feeds the gain stages' bias. The sizer prints that copy's current from the PMOS table at its own VSG and VSD beside ngspice's at tt, ss and ff. ``characterise -device sg13_lv_pmos`` tabulates that device at the three corners of the specification.

.. list-table:: Sets
   :header-rows: 1

   * - Set
     - Corner
     - Temperature
     - Devices that run it by default
   * - tt_27C
     - tt
     - 27 °C
     - sg13_lv_nmos, sg13_lv_pmos
   * - ss_27C, ff_27C, sf_27C, fs_27C
     - ss, ff, sf, fs
     - 27 °C
     - sg13_lv_nmos
   * - ss_85C
     - ss
     - 85 °C
     - sg13_lv_nmos, sg13_lv_pmos
   * - ff_n40C
     - ff
     - −40 °C
     - sg13_lv_nmos, sg13_lv_pmos

The last two are the signoff corners of the specification. Either device runs any set that -sets names.

The source and bulk of sg13_lv_nmos are grounded (VSB = 0). Those of sg13_lv_pmos sit at a 1.2 V supply, and the deck's gate and drain sources hold VSG and VSD, so that its sweep runs from 0 to 1.2 V as the NMOS's does. Its tables give VSG and VSD in the columns VGS and VDS and every other column as a magnitude, ID as the current out of the drain. ``okanotch::tables::device`` and ``okanotch::tables::lookup`` therefore serve both devices unchanged. PSP reports the PMOS's ids, gm, gds and capacitances as magnitudes already, so the rows change no sign.

The capacitances of a device per um of width depend on how it is drawn. At tt, VGS = 0.3 V and VDS = 0.6 V, Cgd is 5.86 fF for one 10 um finger and 17.43 fF for four, because the overlap capacitance carries a part for each device beside the part for each finger. The kit's subcircuit gives the drain area and perimeter by one expression for odd finger counts and another for even ones, so the junction part of Cdb does not scale with the count either. Within one parity and at a fixed finger width, every quantity of the device is a line in the finger count. The tables therefore hold devices of one to four fingers of each finger width, and a lookup of any count uses the two tabulated counts of its parity.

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

.. list-table:: Geometries
   :header-rows: 1

   * - Device
     - Tables
     - L
     - Finger width
     - NG
     - Points of a set
   * - sg13_lv_nmos
     - full
     - 0.13, 0.18, 0.25 and 0.5 um
     - 2, 5 and 10 um
     - 1, 2, 3 and 4
     - 394,944
   * - sg13_lv_nmos
     - compact
     - 0.13 um
     - 10 um
     - 1, 2, 3 and 4
     - 4,500
   * - sg13_lv_pmos
     - full
     - 0.5, 1 and 2 um
     - 4 um
     - 1, 2, 3 and 4
     - 98,736
   * - sg13_lv_pmos
     - compact
     - 1 um
     - 4 um
     - 1, 2, 3 and 4
     - 4,500

Each run covers one set, one length and one finger width. Its deck holds the four devices on shared gate and drain nodes, steps VDS with ``alter`` and sweeps VGS with a dc analysis at each step. The sweep saves the model's operating-point currents, conductances and capacitances of every device.

Columns
-------

.. list-table::
   :header-rows: 1

   * - Column
     - Unit
     - Source
   * - VGS, VDS
     - V
     - the bias, VSG and VSD for sg13_lv_pmos
   * - L, W
     - um
     - the drawn length and the total width, NG times the finger width
   * - NG
     -
     - the finger count
   * - ID, gm, gds
     - A, S, S
     - the operating point's ids, gm and gds
   * - ID/W
     - A/m
     - ID over W
   * - gm/ID
     - 1/V
     - gm over ID
   * - fT
     - Hz
     - gm/(2π Cgg)
   * - Cgg
     - F
     - cgg + cgsol + cgdol, the intrinsic part and both overlaps
   * - Cgd
     - F
     - cgd + cgdol
   * - Cgs
     - F
     - Cgg − Cgd, which holds the gate-to-bulk part as well, since source and bulk are joined
   * - Cdb
     - F
     - cdd + cgdol + cjd − Cgd, all that the drain sees besides the gate
   * - Rch
     - ohm
     - 1/gds, the incremental channel resistance
   * - flag
     -
     - ok, or low_current

The operating point's cgd and cgg leave the overlaps out, and its cdd leaves out the overlap and the drain junction, so the columns add them. The sums are the quasi-static capacitances that Y-parameters at 1 GHz give, with one exception. The gate resistance of the model (rg) lets the drain reach the inner gate through Cgd, which adds gm·rg·Cgd to Im(Y22)/ω and none to the operating point. With four 10 um fingers at tt, VGS = 0.6 V and VDS = 1.2 V that term is 0.54 fF against 23.1 fF of Cgd + Cdb (tests/tables.test, tables-cdb-gate-resistance). In weak inversion and in triode at VDS = 0, where the traps run, it is under 0.1% of Cdb.

In triode Cdb is not a junction capacitance alone. At VDS = 0 with the gate at 1.2 V it is negative for sg13_lv_nmos at L = 0.5 um, where the intrinsic cdd falls below cgd. For sg13_lv_pmos it is negative there at every tabulated length, −3.5 fF for one 4 um finger at L = 1 um, and Y-parameters give the same value (tests/tables_pmos.test, tables-pmos-y-triode).

Edge rules
----------

ngspice writes the raw ID, gm, gds and capacitance sums, and the derived columns are formed in Tcl under these rules.

* At VDS = 0, and wherever ID is not positive, gm/ID and fT are na. The drain current is zero there and gm is numerical noise.
* Rch is 1/gds at every point, VDS = 0 included, and na where gds is not positive.
* A point whose drain current is under 1000 times abstol (abstol is set to 1e-12 A, so under 1 nA) is flagged low_current. Its ratios reflect leakage.
* NaN and Inf are never written. A raw value that is not a finite number fails the run.

Runs
----

Each ngspice run has its own folder under build/characterise/DEVICE, one thread (num_threads=1), the kit's .spiceinit beside the deck and PDK=ihp-sg13g2. A pool starts as many runs at once as the machine has cores. While they run, the terminal shows the points done against the points planned for each set.

ngspice can exit with status 0 after a failed divide or a missing vector. Every log is therefore searched for errors, every data file is held to its expected row count, and the VGS of every data row is held to the grid, whatever the exit status. A failed run stops the command with a message that names the set, the length, the finger width and the bias point. The command deletes the tables it is about to write before it starts, and writes the new ones only when every run has passed, so a failed command leaves no table in place.

Lookup
------

``okanotch::tables::device TABLE L W NG VGS VDS`` returns every column for a drawn device of NG fingers and total width W at a tabulated L. It interpolates the columns that add up over the fingers (ID, gm, gds and the capacitances) bilinearly in VGS and VDS at each of the two tabulated counts of NG's parity and finger width W/NG, takes the line through them to NG, and forms ID/W, gm/ID, fT, Rch and the flag from the result by the edge rules. ``okanotch::tables::lookup TABLE COLUMN L W NG VGS VDS`` returns one column. A lookup fails for a bias outside the grid, a length or finger width that is not tabulated, a parity with fewer than two tabulated counts, a count that is not whole, and a column that is na. It never extrapolates in VGS or VDS.

The sizer reads the committed compact table of a corner with ``okanotch::predict::table CORNER ?DEVICE?``, where CORNER is tt, ss or ff (the sets tt_27C, ss_85C and ff_n40C) and DEVICE is sg13_lv_nmos by default. ``okanotch::predict::table ss sg13_lv_pmos`` reads tables/sg13_lv_pmos_ss_85C.csv, and ``okanotch::tables::lookup $table gm 1 4 1 0.45 0.6`` then gives gm of one 4 um PMOS finger at L = 1 um, VSG = 0.45 V and VSD = 0.6 V. A device other than the two fails with both named.

``okanotch::tables::read PATH`` loads a table and fails on a missing generator line, a wrong header, a cell that is neither a number nor na, na in a bias or geometry column, or an unknown flag.

Compact tables
--------------

The compact tables are committed as tables/DEVICE_SET.csv. Those of sg13_lv_nmos cover all seven sets and are written by ``make compact-tables``. Those of sg13_lv_pmos cover tt_27C, ss_85C and ff_n40C and are written by ``okanotch characterise -compact -device sg13_lv_pmos -out tables``. The first line of each names the generator. They hold what the sizer looks up, the 10 um NMOS finger at L = 0.13 um and the reference's 4 um PMOS finger at L = 1 um. CI regenerates the compact tables and compares them with the committed ones (tests/tables.test and tests/tables_pmos.test). Two values agree when they differ by at most 0.1% of the larger. Values below a noise floor in both tables agree whatever their ratio: 1e-12 A for ID, 1e-12 S for gm and gds, 1e-7 A/m for ID/W and 1e-19 F for the capacitances. ``make tables`` builds the full sg13_lv_nmos tables in build/tables, and ``okanotch characterise -device sg13_lv_pmos`` the full sg13_lv_pmos tables beside them. One run of ``okanotch characterise -device sg13_lv_pmos -jobs 3`` built the full PMOS tables of the three sets in 12.3 s.

Checks
------

tests/tables.test holds lookups of the committed tt table against separate ngspice runs at tt 27 °C and L = 0.13 um, and prints both values of each.

.. list-table::
   :header-rows: 1

   * - Figure
     - Device and bias
     - Second estimate
     - Limit
   * - ID, gm, Cgs, Cgd, Cdb, Cgg
     - M2's drawn count (W = 400 um, NG = 40) and one more finger (410 um, 41), VGS = 0.3 V, VDS = 0.6 V
     - Y-parameters at 1 GHz of two devices, one driven at the gate and one at the drain, and their operating point
     - 2%
   * - Cgs, Cgd, Cdb, Cgg
     - M2's drawn count between grid points, VGS = 0.32 V, VDS = 0.57 V
     - the same
     - 2%
   * - Cgs, Cgd, Cdb, Cgg
     - M1's drawn count (W = 100 um, NG = 10) and one more finger, VGS = 1.2 V, VDS = 0
     - the same
     - 2%
   * - fT
     - one 10 um finger, VGS = 0.7 V, VDS = 0.6 V
     - gm from an op and Cgg from a gate-driven ac run
     - 0.2%
   * - Rch
     - one 10 um finger, VGS = 1.2 V, VDS = 10 mV
     - ΔVDS/ΔID of two op runs at 9.5 and 10.5 mV
     - 0.5%
   * - Im(Y22)/ω − Cgd − Cdb
     - four 10 um fingers, VGS = 0.6 V, VDS = 1.2 V
     - gm·rg·Cgd of the operating point
     - 5%

One run of tests/tables.test on the committed tables printed lookups of M2 within 0.1% of the Y-parameters at the grid point and within 0.6% between grid points, and lookups of M1 within 0.01%.

tests/tables_pmos.test holds lookups of the committed sg13_lv_pmos tt table against separate ngspice runs at tt 27 °C and L = 1 um in the same way, with source and bulk at the 1.2 V supply. Its ID is the current of the drain's source at the operating point and its gm is Re(Y21) at 1 GHz, so that neither comes from the values that the table was made from.

.. list-table::
   :header-rows: 1

   * - Figure
     - Device and bias
     - Second estimate
     - Limit
   * - ID, gm, Cgs, Cgd, Cdb, Cgg
     - the mirror's finger (W = 4 um, NG = 1), two fingers and five fingers, VSG = 0.45 V, VSD = 0.6 V
     - Y-parameters at 1 GHz of two devices, one driven at the gate and one at the drain, and the drain current
     - 2%
   * - Cgs, Cgd, Cdb, Cgg
     - the mirror's finger between grid points, VSG = 0.47 V, VSD = 0.57 V
     - the same
     - 2%
   * - Cgs, Cgd, Cdb, Cgg
     - the mirror's finger in triode, VSG = 1.2 V, VSD = 0
     - the same
     - 2%
   * - fT
     - one 4 um finger, VSG = 0.7 V, VSD = 0.6 V
     - gm from an op and Cgg from a gate-driven ac run
     - 0.2%
   * - Rch
     - one 4 um finger, VSG = 1.2 V, VSD = 10 mV
     - ΔVSD/ΔID of two op runs at 9.5 and 10.5 mV
     - 0.5%

One run of tests/tables_pmos.test printed lookups of the mirror within 0.09% of the Y-parameters at grid points, five fingers included, and within 0.53% between grid points. ``PDK=ihp-sg13g2 tclsh tests/all.tcl tables_pmos.test`` took 2.6 s.

Benchmark
---------

``make benchmark`` times the full characterisation of all seven sets on every core. It then runs the same points twice, each in one process, once by the tables' method and once as an op and noise loop of the kind a techsweep-style flow runs, and prints the points per core-second of each. The points of that comparison are tt_27C at L = 0.13 um with 10 um fingers and NG of 1 to 4. It is a measurement, not a test.

One run of ``okanotch benchmark`` on an 8-core machine printed the figures below.

.. list-table::
   :header-rows: 1

   * - Run
     - Points
     - Time
     - Rate
   * - full characterisation, seven sets, 8 cores
     - 2,764,608
     - 97.8 s
     - 28,269 points per second
   * - tables' method, one process
     - 32,912
     - 1.7 s
     - 19,708 points per core-second
   * - op and noise loop, one process
     - 32,912
     - 19.8 s
     - 1,664 points per core-second

The tables' method gave 11.8 times the loop's points per core-second. The loop solves one operating point and one noise analysis at each bias, where the dc sweep steps through a whole VGS axis in one analysis. In the full characterisation most of the time goes into forming and writing the rows in Tcl.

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


Notch prediction
----------------

Each trap of the front end is a series resonator from a signal node to AC ground. Its notch lies where the spiral resonates with the MIM and the device capacitances beside it, f1 = 1/(2π·sqrt(Ceq1·L1)) and f2 = 1/(2π·sqrt(Ceq2·L2)) (equations 3 and 4 of the paper). ``okanotch predict`` sizes each trap for its target from the tables of the drawn device and the inductor model, and predicts its notch at tt, ss and ff. ``okanotch compare`` runs the same sizes on a prediction bench with ngspice .sp and prints the S21 minimum beside the prediction.

Benches
~~~~~~~

The prediction benches are hand-written SPICE in benches/. Each places its trap as a shunt branch on a line between two 50 ohm ports, with the kit's sg13_lv_nmos, cap_cmim and rppd, the project's inductor2 model, and every bias made from VDD. They are benches for the prediction, not the trap cells, whose schematics follow the front-end study.

.. list-table::
   :header-rows: 1

   * - Bench
     - Branch
     - Bias
     - Device capacitance
   * - trap_2g4 (benches/trap_2g4_prediction.spice)
     - M1 with drain and source on the line, C1 from the line to M1's gate, L1 from the gate to VDD
     - gate at VDD through L1, channel at 0 V through the ports
     - Cgs1 + Cgd1
   * - trap_5g6 (benches/trap_5g6_prediction.spice)
     - L2 from the line to the trap node, C2 and M2's drain on the trap node
     - gate at a quarter of VDD and the line at half of VDD from rppd dividers with MIM decoupling, ports DC-blocked
     - Cgd2 + Cdb2

Sizing
~~~~~~

.. list-table::
   :header-rows: 1

   * - Bench
     - Spiral target
     - Device
     - Target notch
   * - trap_2g4
     - ``-l 6n -f 2.4g -srf 10.6g``
     - M1, W = 100 um as ten 10 um fingers, L = 0.13 um
     - 2.4 GHz
   * - trap_5g6
     - ``-l 2.8n -f 5.6g -srf 14g``
     - M2, W = 400 um as forty 10 um fingers, L = 0.13 um
     - 5.6 GHz

The spiral comes from ``okanotch inductor`` with the target of the table. The device's bias at each corner is the operating point of the bench's own circuit, which the MIM does not move. At tt the MIM is the capacitance that equation 3 or 4 leaves once the device capacitance at its bias is taken from 1/(ω²·L), with L the model's effective inductance at the target. The MIM is drawn square, its side from the area and perimeter coefficients of the kit's cap_cmim and rounded to the 5 nm grid.

The effective inductance is Im(Z)/ω of the model with LB and the substrate grounded. Its lead capacitance to the substrate at LA shunts the inductance as the lead capacitance at the trap node would add to Ceq, so to first order both give the same notch. The prediction at a corner is the fixed point of f = 1/(2π·sqrt(L(f)·Ceq)), with the model at the corner's temperature, the MIM of the kit's model at the corner's passive corner (typical, wcs at ss, bcs at ff) and the device capacitance from the corner's table at the bias of that corner. The fixed point stops when a step moves f by less than 1e-7 of itself and fails after 20 steps.

Beside each prediction the command prints two more. The flow column is the prediction of a saturated gm/ID flow, which takes the capacitances per um of one 10 um finger at VDS = 0.6 V and at the VGS where gm/ID falls through 10 S/A, and scales them by the drawn width. The drawn column uses the drawn device at the same saturated bias, which separates the error of the bias from that of the geometry. Each of the two prints its device capacitance and its notch.

Comparison
~~~~~~~~~~

``okanotch compare`` runs each bench at the three corners with the predicted sizes and finds the S21 minimum with ``okanotch::notch::minimum``: the lowest sample of the sweep inside the bench's window, refined by the parabola through it and its neighbours in dB. A lowest sample at the window's edge, equally lowest samples, a response file that is missing, empty or garbled, and a bias figure that the bench does not print all fail the command. A prediction that misses the S21 minimum by more than 10% is a miss. The command prints every miss and fails unless the row okanotch:notch_prediction is in signoff/pending, and it fails when that row is listed while no prediction of the two benches misses. CI runs ``okanotch compare trap_2g4 trap_5g6`` in ``make test``.

One run of ``okanotch compare trap_2g4 trap_5g6`` printed the table below. The misses are those of the prediction against the S21 minimum.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Device bias VGS, VDS
     - Device / MIM capacitance
     - Predicted
     - S21 minimum
     - Miss
     - Flow
     - Flow miss
     - Drawn miss
   * - trap_2g4
     - tt
     - 1.200 V, 0
     - 163.3 / 569.7 fF
     - 2.3999 GHz
     - 2.3952 GHz
     - +0.20%
     - 2.4041 GHz
     - +0.38%
     - +2.83%
   * - trap_2g4
     - ss
     - 1.200 V, 0
     - 156.1 / 626.5 fF
     - 2.3229 GHz
     - 2.3175 GHz
     - +0.23%
     - 2.3262 GHz
     - +0.38%
     - +2.68%
   * - trap_2g4
     - ff
     - 1.200 V, 0
     - 171.7 / 512.9 fF
     - 2.4834 GHz
     - 2.4795 GHz
     - +0.16%
     - 2.4866 GHz
     - +0.29%
     - +2.90%
   * - trap_5g6
     - tt
     - 0.310 V, 0.572 V
     - 230.5 / 58.0 fF
     - 5.6004 GHz
     - 5.6100 GHz
     - −0.17%
     - 4.7056 GHz
     - −16.12%
     - −1.11%
   * - trap_5g6
     - ss
     - 0.308 V, 0.578 V
     - 231.3 / 63.7 fF
     - 5.5452 GHz
     - 5.5515 GHz
     - −0.11%
     - 4.6453 GHz
     - −16.32%
     - −0.94%
   * - trap_5g6
     - ff
     - 0.312 V, 0.574 V
     - 230.6 / 52.3 fF
     - 5.6506 GHz
     - 5.6652 GHz
     - −0.26%
     - 4.7584 GHz
     - −16.01%
     - −1.45%

The sizes of that run were L1 w = 7 um, s = 8 um, d = 111.88 um, nr_r = 5 with C1 a 19.435 um square, and L2 w = 17 um, s = 2 um, d = 131.07 um, nr_r = 3 with C2 a 6.165 um square. At tt the saturated flow puts Cgd2 + Cdb2 at 372.8 fF, where the drawn device at the same saturated bias has 237.0 fF, so one finger scaled by width overstates the forty-finger M2 by 57% and the flow misses the 5.6 GHz notch by 16%. The saturated bias alone moves that notch by about 1%. For M1 the two errors cancel. One finger scaled by width overstates Cgs1 + Cgd1 at the saturated bias by 29% (160.6 against 124.6 fF), and the saturated bias understates the triode value by 24% (124.6 against 163.3 fF), so the flow misses the 2.4 GHz notch by under 0.4% and the drawn device at the saturated bias by 2.7 to 2.9%.

The paper's example
-------------------

``okanotch paper`` re-derives the 0.18 um example of "Interference Rejection in UWB LNA using Front-End Triode MOSFET" (section Circuit Design). It prints the Cgd2 that equation 4 implies for C2 = 143 fF and L2 = 2.65 nH at 5.6 GHz, and the Cgs1 + Cgd1 that equation 3 implies for C1 = 684 fF and L1 = 4 nH at 2.4 GHz. Beside them it prints the SG13G2 values for the paper's 100 um devices as ten 10 um fingers at tt 27 °C, M1 at VGS = 1.2 V and VDS = 0, and M2 at the weak-inversion bias of the prediction bench, VGS = 0.3 V and VDS = 0.6 V. The L = 0.18 um values come from a table that the command builds by the tables' own method in build/paper, and the L = 0.13 um values from the committed tt table. The values are compared, never used as a pass mark.

One run of ``okanotch paper`` printed these values.

.. list-table::
   :header-rows: 1

   * - Term
     - Implied by the paper
     - SG13G2, L = 0.18 um
     - SG13G2, L = 0.13 um
   * - Cgd2
     - 161.8 fF
     - 40.6 fF (Cdb 18.2 fF)
     - 40.6 fF (Cdb 18.2 fF)
   * - Cgs1 + Cgd1
     - 415.4 fF
     - 226.2 fF
     - 163.3 fF

The implied Cgd2 is four times what a 100 um SG13G2 device shows in weak inversion, so the paper's C2 does not carry over, and the prediction benches size their own MIMs. tests/predict.test holds both implied values to hand calculations written in the test.
