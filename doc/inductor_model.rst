Inductor model
==============

The kit has no ngspice model for its device inductor2, so the project supplies a lumped one in models/inductor2.spice. It describes the octagonal spiral that the project's generator draws: one TopMetal2 ring per turn, TopMetal1 crossovers between the rings, and both leads on one side of the outer ring. FastCap2 checks its capacitances against the drawn spiral. Its inductance at high frequency, its series resistance and its substrate loss have no field-solver estimate, so those are the weakest link of the design. Every figure that the sizer takes from the model inherits the uncertainty stated under Limits.

Design
------

The model is the subcircuit ``inductor2 LA LB SUB``. A series branch joins the two leads, a capacitance Cs is across them, and each lead has a shunt branch to the substrate terminal through its oxide capacitance and an inner substrate node.

.. code-block:: text

   LA --L0--R0--[R1||L1]--[R2||L2]--[R3||L3]--[R4||L4]-- LB
   LA ---------------------- Cs ------------------------ LB
   LA --Coxa-- na --(Rsuba || Csuba)-- SUB
   LB --Coxb-- nb --(Rsubb || Csubb)-- SUB

.. list-table:: Elements
   :header-rows: 1

   * - Element
     - Between
     - Value
   * - L0
     - LA and the series branch
     - L
   * - R0
     - in the series branch
     - Rdc at the circuit temperature
   * - R\ *k* parallel L\ *k*, *k* = 1 to 4
     - in the series branch, ending at LB
     - a\ :sub:`k` Rdc at the circuit temperature, parallel to a\ :sub:`k` Lint / (8 c\ :sub:`k`)
   * - Cs
     - LA and LB
     - Cs
   * - Coxa, Coxb
     - each lead and its substrate node
     - Cox
   * - Rsuba, Rsubb
     - each substrate node and SUB
     - Rsub
   * - Csuba, Csubb
     - each substrate node and SUB
     - Csub

The expressions are global ``.func`` definitions in the same file, so that the tool and the own extraction evaluate exactly what the subcircuit uses. Lengths are in metres inside the file. Below, n is nr_r, k\ :sub:`8` = tan(π/8), and an octagon is measured across its flats, as the kit's LVS deck measures the core.

.. list-table:: Expressions
   :header-rows: 1

   * - Quantity
     - Function
     - Expression
   * - outer diameter
     - ``ind2_dout``
     - d\ :sub:`out` = d + 2nw + 2(n − 1)s
   * - drawn length
     - ``ind2_length``
     - ℓ = 8k\ :sub:`8` [n(d + w) + n(n − 1)(w + s)], the centre lines of the n rings
   * - drawn area
     - ``ind2_area``
     - wℓ
   * - inductance
     - ``ind2_l``
     - L = μ\ :sub:`0` n² d\ :sub:`avg` c\ :sub:`1`/2 · [ln(c\ :sub:`2`/ρ) + c\ :sub:`3` ρ + c\ :sub:`4` ρ²], with d\ :sub:`avg` = (d\ :sub:`out` + d)/2, ρ = (d\ :sub:`out` − d)/(d\ :sub:`out` + d), and the octagon's c\ :sub:`1` = 1.07, c\ :sub:`2` = 2.29, c\ :sub:`3` = 0, c\ :sub:`4` = 0.19 (Mohan, Hershenson, Boyd and Lee, "Simple accurate expressions for planar spiral inductances", IEEE JSSC 1999)
   * - DC resistance at 27 °C
     - ``ind2_rdc``
     - Rdc = R\ :sub:`sh` ℓ/w
   * - skin ladder scale
     - ``ind2_lint``
     - Lint = μ\ :sub:`0` t ℓ/w
   * - capacitance across the leads
     - ``ind2_cs``
     - Cs = Σ\ :sub:`g=1..n−1` [c\ :sub:`sw`\ (w, s) G\ :sub:`g` + w² C\ :sub:`ov`] (P\ :sub:`g`/ℓ)² + c\ :sub:`sw`\ (w, s) w, written in closed form with power sums
   * - oxide capacitance of one lead
     - ``ind2_cox``
     - Cox = ½ [C\ :sub:`a` · 2k\ :sub:`8` (d\ :sub:`out`\ ² − d²) + C\ :sub:`f` · 8k\ :sub:`8` (d\ :sub:`out` + d)]
   * - substrate resistance of one lead
     - ``ind2_rsub``
     - Rsub = ρ\ :sub:`sub`/(2a), with a = d\ :sub:`out` (2k\ :sub:`8`/π)\ :sup:`½`
   * - substrate capacitance of one lead
     - ``ind2_csub``
     - Csub = 2ε\ :sub:`Si` a

Cs has three parts, each weighted by the square of the voltage across it as a fraction of the voltage across the leads. The first is the sidewall capacitance between adjacent rings. G\ :sub:`g` is the centre-line length of gap g, counted from the inside, and P\ :sub:`g` is the drawn length of the rings inside that gap. In a symmetric winding the path between two facing points of adjacent rings runs through every ring inside them, so the voltage across gap g is the fraction P\ :sub:`g`/ℓ of the voltage across the leads. The second is the overlap of the TopMetal2 bridge and the TopMetal1 underpass at each crossover. The bridge joins the outer ring's left half to the inner ring's right half and the underpass the other two halves, so the voltage between them is that of the gap they cross. The third is the two ring ends that face each other across the lead gap with the whole voltage between them, taken as the sidewall coefficient over a length w. For the first cut of L1 (w = 6 um, s = 2.1 um, d = 120 um, nr_r = 5), ``okanotch::inductor::model {w 6 s 2.1 d 120 nr_r 5}`` gives Cs = 60.1 fF, of which the sidewalls give 59.0 fF, the four crossovers 0.5 fF and the lead ends 0.6 fF. The sidewall part therefore sets the self-resonance.

Cox counts the whole area under the winding, gaps included, and the fringe of its outer and inner edge only. The gaps are narrower than the 11.23 um of oxide under TopMetal2, so their field ends on the neighbouring rings. Rsub and Csub treat the spiral's footprint as a disc of the same area on a half-space of substrate, whose spreading resistance is ρ\ :sub:`sub`/(4a) and whose capacitance is 4ε\ :sub:`Si` a. Each lead carries half the footprint.

.. list-table:: Constants
   :header-rows: 1

   * - Constant
     - Value
     - Source
   * - R\ :sub:`sh`, TopMetal2 sheet resistance
     - 0.011 ohm/sq
     - sg13g2_typ.itf (RPSQ) and SG13G2_os_process_spec.pdf, section 2.13 (RSTM2)
   * - t, TopMetal2 thickness
     - 3 um
     - sg13g2_typ.itf and SG13G2_os_process_spec.pdf, section 2.16 (TTM2)
   * - TC1, TopMetal2 temperature coefficient
     - 3800 ppm/K
     - SG13G2_os_process_spec.pdf, section 2.13 (TC1RSTM2)
   * - C\ :sub:`a`, TopMetal2 to substrate per area
     - 3.233 aF/um²
     - ihp-sg13g2-extract.tech (defaultareacap allm7). It equals ε\ :sub:`r` = 4.1 over the 11.23 um of dielectric under TopMetal2 in sg13g2_typ.itf.
   * - C\ :sub:`f`, TopMetal2 fringe to substrate per edge length
     - 31.175 aF/um
     - ihp-sg13g2-extract.tech (defaultperimeter allm7)
   * - c\ :sub:`sw`\ (w, s), sidewall between TopMetal2 lines
     - (682 + 48.6 ln w)/(s + 2.02)\ :sup:`1.425` aF/um, w and s in um
     - a fit to tables/fastcap_sidewall.csv (section FastCap2), within 5% of every row
   * - C\ :sub:`ov`, TopMetal2 over TopMetal1 per area
     - 12.965 aF/um²
     - ihp-sg13g2-extract.tech (defaultoverlap allm7 allm6), 13 aF/um² in SG13G2_os_process_spec.pdf (CATOPMET2)
   * - ρ\ :sub:`sub`, substrate resistivity
     - 50 ohm·cm
     - SG13G2_os_process_spec.pdf, section 2.13 (RSBLK)
   * - ε\ :sub:`Si`
     - 11.9 ε\ :sub:`0`
     - the usual value for silicon

The kit's documents are under $PDK_ROOT/ihp-sg13g2/libs.doc/doc, its Magic tech files under libs.tech/magic and sg13g2_typ.itf under libs.tech/parasitics/itf. The model uses no kit macro.

Parameters
----------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Default
   * - w
     - TopMetal2 width of every ring
     - 6 um
   * - s
     - space between adjacent rings
     - 2.1 um
   * - d
     - inner diameter across flats, as the kit's LVS deck measures it: the core's bounding-box width minus 2(nr_r − 1)s minus 2 nr_r w
     - 120 um
   * - nr_r
     - turns, one TopMetal2 ring each
     - 2
   * - sub
     - 1 keeps the two substrate branches, 0 leaves them out
     - 1

The kit's rules TM2.a and TM2.b set w and s to at least 2.0 um. The project's generator refuses a d too small for its crossovers. The model itself accepts any positive w, s and d and any whole nr_r of at least 1, which ``okanotch::inductor::check`` enforces for the tool.

Temperature and frequency
-------------------------

R0 and the four ladder resistors carry tc1 = 3.8e-3 with ngspice's nominal temperature of 27 °C. Rdc is therefore 22% higher at 85 °C and 25% lower at −40 °C. The ladder inductors do not depend on temperature, so scaling every resistor by the same factor shifts the ladder's frequency scale with the resistivity, as the skin depth does. L, the capacitances and the substrate branch do not depend on temperature.

The series resistance grows with frequency as R(f) = Rdc · x/(1 − e\ :sup:`−x`), with x = t/(2δ) = (f/f\ :sub:`t`)\ :sup:`½`. This is the skin effect of a strip whose current flows near its top and bottom faces. The corner f\ :sub:`t` = 4R\ :sub:`sh`/(πμ\ :sub:`0` t) is where the skin depth is half the thickness, 3.7 GHz at 27 °C. ngspice takes no frequency-dependent resistor in .ac and .sp, so four R parallel L sections in series carry the growth. Their corners are c\ :sub:`k` f\ :sub:`t` with c = 0.15, 0.75, 3.75 and 18.75, and their weights a = 0.2975, 0.3431, 1.005 and 3.5293 were fitted once by least squares to R(f)/Rdc from f\ :sub:`t`/4 to 20 f\ :sub:`t`. The test inductor-skin holds the simulated series resistance within 2% of R(f) at 2.4, 5.6, 10 and 20 GHz.

A resistance that rises with frequency comes with an internal reactance of the same order, and the ladder has it. At low frequency the ladder adds 2.9 Rdc/(2π f\ :sub:`t`) to L, and the share falls with frequency. The resistors of the ladder give the thermal noise of the series resistance at every frequency, which a behavioural resistor would not.

Every element is a positive R, L or C, so the model is passive at any frequency. The tests inductor-passive-two-port and inductor-passive-port check it from 0.1 to 30 GHz at 27, 85 and −40 °C for two geometries, through the least eigenvalue of 1 − S\ :sup:`H` S and the real part of the port impedance.

The substrate switch
--------------------

With sub=0 the subcircuit keeps the series branch and Cs and leaves out Cox, Rsub and Csub of both leads. The project's own extraction instances every inductor2 with sub=0 and writes the two substrate branches as explicit elements from the same functions (doc/extraction.rst). The spiral's coupling to the substrate is then counted once, and its loss stays in the extracted netlist. The test inductor-sub-switch runs both forms in ngspice and finds the same S-parameters up to the printed precision of wrdata.

Tool
----

The package ``okanotch`` reads the model through these commands in sizer/inductor.tcl. Each ngspice run has its own folder under build/inductor.

.. list-table::
   :header-rows: 1

   * - Command
     - Result
   * - ``okanotch::inductor::check GEOMETRY``
     - the geometry dict {w s d nr_r} in um, or an error naming the fault
   * - ``okanotch::inductor::model GEOMETRY ?-temp C?``
     - a dict of l (H), rdc (ohm at the temperature), cs, cox, csub (F), rsub (ohm), length (um) and area (um²), each per lead where it applies
   * - ``okanotch::inductor::oneport GEOMETRY ?options?``
     - the impedance at LA with LB and SUB grounded, as rows {f re im}
   * - ``okanotch::inductor::twoport GEOMETRY ?options?``
     - the 50 ohm S-parameters, with -explicit 1 for sub=0 plus explicit branches
   * - ``okanotch::inductor::at RESPONSE F``, ``srf RESPONSE``
     - L and Q at a frequency, and the first zero crossing of the reactance
   * - ``okanotch::inductor::greenhouse GEOMETRY``
     - L by segment summation
   * - ``okanotch::inductor::distributed GEOMETRY ?options?``
     - the impedance of the winding simulated as a network of pieces
   * - ``okanotch::inductor::passivity RESPONSE``
     - the least eigenvalue of 1 − S\ :sup:`H` S over a two-port response

Checks
------

FastCap2 checks Cox and Cs of every spiral that spiral_test draws (section FastCap2). Three further estimates check the model at one geometry, the first cut of L1 (w = 6 um, s = 2.1 um, d = 120 um, nr_r = 5). The figures below are printed by ``tclsh tests/all.tcl inductor.test``.

The segment summation, ``okanotch::inductor::greenhouse``, checks L. It splits the n concentric octagons into their straight sides and adds Greenhouse's self inductance of each side and the mutual inductance of every pair of sides, with the sign set by the current directions. Parallel sides use Greenhouse's expression with the geometric mean distance of two strips. Sides at 45° and 135° use Grover's closed form for two filaments at an angle in one plane, and sides at 90° have none. The crossovers and the leads are left out, as in Mohan's expression. For L1 the model gives 6.008 nH and the summation 5.743 nH, a ratio of 1.046 (test inductor-greenhouse, limit 10%).

Magic checks Cox. The check draws L1's five rings as squares with the same w, s and d, because Magic did not shield the fringe between rings across the 45° edges when the rings were drawn as octagons. Magic extracts 116.45 fF to the substrate, and the rule of the model applied to the squares gives 118.16 fF (test inductor-cox-magic, limit 5%). The model's 2Cox for the octagon is 97.89 fF. Magic's capacitance of a spiral as the generator draws it is no check of Cox, because the TopMetal2 no-fill marker over the spiral takes the fringe out of Magic's result. For the drawn L1 of spiral_test (w = 5 um, s = 4 um, d = 111.2 um, nr_r = 5) Magic gives 43.19 fF against the model's 98.30 fF for both leads, a ratio of 2.28 (test extraction-cox-magic, a listed miss at its limit of 30%). That is close to the drawn metal's area term alone.

The network of pieces, ``okanotch::inductor::distributed``, checks Cs and the lumping. It follows the symmetric winding from LA to LB in pieces of one octagon side or half a side. Each piece has its partial self inductance, a mutual inductance with every other piece, its DC resistance and a share of the oxide capacitance by length. Facing pieces of adjacent rings are joined by the model's sidewall coefficient, so this network needs no assumption about the voltage along the winding, and the ring ends at the lead gap by the same coefficient over w. It has no crossovers. At 0.1 GHz its L is 5.744 nH against 5.743 nH from the summation (test inductor-distributed-inductance). Its self-resonance is 7.20 GHz against 7.41 GHz from the lumped model for L1, and 12.04 GHz against 12.51 GHz for w = 2 um, s = 8 um, d = 74.2 um and nr_r = 6 (test inductor-distributed-resonance, limit 10%).

The tests also hold L to Mohan's expression and Rdc to 0.011 ohm/sq times ℓ/w, each written out as a hand calculation in the test, and Rdc at 85 °C and −40 °C to TC1.

FastCap2
--------

FastCap2 (PyPI package FastCap2 2.1), a quasi-static capacitance solver, solves each drawn spiral of spiral_test and the two rings of the design review's case V1 (doc Design review). sizer/fastcap.py builds the problem and ``okanotch fastcap`` runs it.

The conductors are the polygons that layout/spiral.tcl paints, taken from ``spiral::plan`` of the same geometry dict: the TopMetal2 rings and bridges, the TopMetal1 underpasses and the TopVia2 landings as solid boxes. The leads are left out, as the model's length leaves them out. The metal is cut into path segments along the winding from LA to LB, and each segment is one conductor. The ground plane is the substrate surface.

The stack comes from the kit's libs.tech/parasitics/itf/sg13g2_typ.itf. Each conductor is embedded in the dielectric listed above it, with its lower face at the sum of the dielectric thicknesses below it, counted from the base of the diffusion layer. The Trench layer lies below that base and is left out. This puts TopMetal1 at 6.43 to 8.43 um and TopMetal2 at 11.23 to 14.23 um, the heights of the kit's EM cross-section. The solver gets two dielectric interfaces, ER 4.1 to 6.6 at 14.23 um, open where the metal's top faces are, and ER 6.6 to 1.0 at 14.63 um. Everything from 0.44 um to 14.23 um is ER 4.1. The thin fox (ER 3.95) and nitride (ER 6.5) layers at the bottom are merged into ER 4.1, which raises the area capacitance under TopMetal2 by 0.0037%. The builder merges layers only while the effect stays under 0.1%. The interface planes and the ground plate end 50 um beyond the spiral, and doubling that margin moved the review case by at most 0.3%.

From the capacitance matrix of one solve, Cox of a lead is the capacitance to ground of the segments of its half, and Cs is the energy rule: Cs = Σ\ :sub:`i<j` c\ :sub:`ij` (v\ :sub:`i` − v\ :sub:`j`)², with the segment voltages v falling linearly along the path from 1 at LA to 0 at LB and c\ :sub:`ij` the mutual capacitances. The static capacitance between the two halves is printed beside it. For two rings the voltage across the gap is half the lead voltage everywhere, so Cs is close to a quarter of the static value. The solver gives 0.244 of it for both two-ring geometries, L2 and the review case. For the review case the solver gives 57.2 fF static and 13.96 fF by the energy rule, where the review's probe gave 76.9 fF and about 18 fF. With ER 4.1 up to any height the solver gives 66.9 fF and 16.4 fF, so the review's figures are not reproduced, though their ratio is.

The mesh is graded towards every edge and corner. ``make fastcap`` solves each geometry at rising levels until Cox of both leads and Cs move by less than 2% from one level to the next, bounded by 80,000 panels, and writes the generated table tables/fastcap_spirals.csv with every level. All six geometries met the step at level 1, with 800 to 13,400 panels. Solved further outside the table, L2 gave Cs of 10.03 and 10.09 fF at levels 2 and 3, and the review case 39.26, 42.48 and 14.07 fF at level 3, all within 1% of level 1.

The same command with ``-sidewall`` solves four parallel TopMetal2 lines 300 um long at level 2 for w of 2, 5, 8 and 18 um and s of 2 to 12 um, and writes the coupling per um between the middle two into tables/fastcap_sidewall.csv. The model's c\ :sub:`sw`\ (w, s) is a least-squares fit to those 28 rows and lies within 5% of each (test fastcap-model-sidewall).

.. list-table:: Model against FastCap2, converged level, per lead for Cox (make fastcap)
   :header-rows: 1

   * - Spiral
     - w, s, d (um), nr_r
     - Cox model (fF)
     - Cox solver, LA and LB half (fF)
     - Cs model (fF)
     - Cs solver (fF)
     - Cs difference
     - Cs difference before the correction
   * - L1
     - 5, 4, 111.2, 5
     - 49.15
     - 50.86, 50.90
     - 32.82
     - 29.75
     - +10.3%
     - −24.7%
   * - L2
     - 8, 2.1, 110, 2
     - 25.65
     - 25.49, 27.57
     - 10.39
     - 10.07
     - +3.1%
     - −40.8%
   * - LSMALL
     - 2, 2, 10.47, 1
     - 1.42
     - 1.33, 1.33
     - 0.20
     - 0.43
     - −54.3%
     - −100%
   * - LWIDE
     - 8, 2.1, 193.6, 3
     - 56.42
     - 58.47, 58.81
     - 40.35
     - 36.04
     - +12.0%
     - −36.1%
   * - LNOTCH
     - 17, 2, 131.07, 3
     - 74.04
     - 78.99, 79.10
     - 35.41
     - 32.68
     - +8.4%
     - not solved
   * - review case
     - 10, 2.1, 155.8, 2
     - 39.44
     - 39.31, 42.45
     - 14.85
     - 13.96
     - +6.4%
     - −38.5%

The last column is the model before its Cs was corrected, when c\ :sub:`sw` was Magic's 227.323/(s + 1.893) aF/um, the crossovers counted at the whole lead voltage and the lead ends not at all. Two lines 2 um apart coupled 1.6 to 1.9 times more than Magic's coefficient, because its sidewall term is close to the parallel plates of the 3 um sides and leaves out the fringe through the oxide and nitride above and below. LNOTCH was sized with the corrected model. Cox of every spiral lies within 8% of the solver. Cs lies within 13% for every spiral of two rings or more. The smallest spiral, a single ring, has 0.43 fF in the solver against 0.20 fF in the model, which has no term for the ring's coupling across its own core. That case is a listed miss (fastcap-model-LSMALL), and its absolute error is 0.23 fF. The tests fastcap-model-* hold each spiral to 25%.

.. list-table:: Options of ``okanotch fastcap``
   :header-rows: 1

   * - Option
     - Does
   * - none
     - prints the model against the converged rows of tables/fastcap_spirals.csv
   * - -refine ?-limit PANELS?
     - solves every spiral of netlist/spiral_test.spice and the review case at rising levels and writes tables/fastcap_spirals.csv
   * - -sidewall
     - solves the parallel lines and writes tables/fastcap_sidewall.csv
   * - -geometry DICT ?-level N? ?-margin UM?
     - solves one geometry at one level and prints its figures beside the model's

``make fastcap`` runs ``-sidewall`` and then ``-refine``. The runs behind the tables above took 9.2 minutes for the lines on one core and 9.6 minutes for the spirals on three.

CI does not refine. tests/fastcap.test solves level 0 of L2 and the lines w = 2 um, s = 12 um and holds them to their rows of the committed tables within 0.01%, and runs the short solver tests: a plate over the ground plane between εA/d and the circumscribed disc, two dielectrics under a guarded plate against series capacitors, the energy rule on a hand-written matrix, the two-ring ratio, garbled and missing ITF layers, and the geometries that the generator refuses.

Limits
------

FastCap2 checks the capacitances only. The segment summation and Mohan's expression both treat the current as uniform across each strip, and the network of pieces uses the same oxide total and substrate branch as the model. Nothing here gives a second estimate of L at high frequency, of the series resistance or of the substrate loss. Measured spirals would settle the following points.

* R(f) leaves out current crowding between turns, which raises the resistance of the inner turns at several gigahertz. It also treats the strip's sides as carrying no current, which errs the other way for narrow lines. Q is uncertain by more than L.
* L is a static current-sheet value. Its change with frequency through current crowding has no estimate.
* The substrate branch treats the footprint as a disc on a half-space with its ground far away. Substrate ties close to the spiral would raise Csub and lower Rsub. The substrate resistivity does not change with temperature in the model.
* Cs takes the voltage along the winding as proportional to the drawn length. FastCap2's energy rule makes the same assumption. The network of pieces, which makes none, supports it within 4% for the two geometries above.
* Cox uses Magic's area and fringe coefficients, which FastCap2 supports within 8%. The area term matches the stack exactly.
* ℓ and the area leave out the leads and the crossover pieces on TopMetal1. The leads are wiring of the cell and belong to its extraction.
* Mohan's expression is fitted for spirals whose fill ratio ρ is neither very small nor close to 1. The model does not warn outside that range.
