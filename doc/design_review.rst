Design review
=============

The table holds every finding of the design review of the plan (the document "Design review of the okanotch-sizer plan"), in the project's terms. Each row gives the case that fails, its severity, the fix or the reason for none, and the test or run that covers it. Where a row names a step, the step is one of the architecture's steps and nothing covers the finding yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the 5.6 GHz trap across the input, S11 at 6.1 GHz and rejection_5g6 cannot both be met. A trap reactance large enough for S11 leaves 4 to 5 dB of rejection at a TopMetal2 Q of 15.
     - breaks rows
     - The node of the 5.6 GHz trap is not fixed. The sizer computes S11, NF and both rejections together for three arrangements before any trap is drawn, and the choice is recorded here.
     - ``okanotch size uwb_lna`` (doc Front-end study, section Choice): the chosen trap at the buffer's drain meets s11_low_band, s11_high_band and rejection_5g6 at every corner.
   * - R2
     - With X and Y at the gate level of M4, M1 has little overdrive. Its channel resistance rises from about 75 ohm at tt to 287 ohm at ss 85 °C and 1.14 V, and M1 is off at ss −40 °C.
     - breaks rows
     - X and Y are tied to VSS in DC and the gates of M3 and M4 are AC-coupled and biased from replicas, so M1 runs at VDS = 0 with its gate at VDD.
     - The channel-resistance column of the tables (doc/okanotch.rst), and step 4, the corners of trap_2g4.
   * - R3
     - A symmetric ±2.5% notch window includes cases with 6.3 dB of rejection. Cdb of M2 moves against Cgd, so the MOS part does not offset the MIM at the cap corners, and the trap loss was optimistic. A trim is the same at every corner and cannot narrow the spread.
     - breaks rejection_5g6
     - The sizer derives an asymmetric window from the trap loss at ss 85 °C, applies the passive corners with the MOS tables of the same corner, and prints the rejection at each. The inductor model carries the metal's temperature coefficient. No trim is part of the design.
     - ``okanotch size uwb_lna``: for the loss-cancelled trap, the window of −3.50% to +1.70% from the trap's net loss at ss 85 °C, with the notch inside it at every corner (doc Gain), and tests/choice.test (choice-window-hand). The temperature coefficient is in the inductor model (doc Inductor model). Step 5 holds the drawn trap to it.
   * - R4
     - With the MIM at 5% of Ceq2, doubling C2 moves the notch by only 2 to 3% and rejection_5g6 still passes, so the planted fault escapes.
     - breaks the faults check
     - The MIM share of Ceq2 is a sizer output bounded on both sides, printed with the rejection under a doubled C2 at every corner. The design is never weakened to catch the fault.
     - ``okanotch size uwb_lna``: for the loss-cancelled trap, the bounds of 5.3% to 75.1% with the design's share at 23.4%, and C2 doubled leaving −2.82, −4.11 and −1.71 dB at tt, ss and ff (doc Gain); tests/choice.test (choice-lower-*, choice-upper-*). The fault entry itself is step 8 (pending row okanotch:faults).
   * - R5
     - The kit's LVS deck counts turns as separate TopMetal2 pieces and measures the diameter from the core's extent, so a plain spiral with one underpass is read with the wrong turns and a zero diameter, and LVS fails on every inductor cell.
     - breaks LVS of every inductor cell
     - The own generator draws a symmetric octagon with one TopMetal2 ring per turn, TopMetal1 crossovers and both leads on one side. inductor2 is instanced with three terminals.
     - lvs of spiral_test, which holds the smallest geometry that the generator accepts, one 250 um across and one sized from a target (signoff run signoff/spiral_test.toml).
   * - R6
     - With a reactive Y node the ratio that nulls M1's noise is near quadrature and changes sign across the notch, so no balanced point exists and 0.3 to 1.5 dB of NF is lost.
     - costs NF margin
     - Rf from Z to Y makes Y resistive in band. The noise-factor expressions are derived again for this arrangement and the sizer prints the null ratio's magnitude and phase at the band edges.
     - ``okanotch size uwb_lna`` prints the null ratio at the band edges, 1.92 at +154° at 3.1 GHz to 0.70 at +139° at 10.6 GHz for the first-cut pair. The mismatch sizing is step 6 (pending row okanotch:mismatch_sizing).
   * - R7
     - The trap skirts divide the signal ahead of M3 and M4 by 5 to 7 dB at the band edges. A 50 ohm termination at X costs at least 3 dB. The target was set on a 95th percentile while the row takes every sample.
     - breaks NF rows
     - No resistive termination. The NF budget is cascaded per band edge at ss 85 °C, L1 is at least 6 nH, and the target is the largest of 30 samples.
     - ``okanotch size uwb_lna`` and ``okanotch study``: NF at the four band edges of every candidate at tt, ss and ff, with the best of three attempts recorded (doc Front-end study). Step 6 (pending rows uwb_lna:spec:nf_low_band and nf_high_band).
   * - R8
     - The stage budgets added to more than their total, and the current of a mirrored design rises to about 9.8 mA at ff −40 °C with bcs resistors. Fixed gate biases exceed 10 mA.
     - breaks supply_current
     - 7.8 mA nominal, every stage a mirror copy of one reference, M2 counted at its worst corner, and the ff −40 °C current printed by the sizer.
     - ``okanotch size uwb_lna``: 9.58 mA at ff −40 °C for the chosen design, every stage a mirror copy of one reference. The block's own netlist is pending (row uwb_lna:spec:supply_current).
   * - R9
     - Switching the model's substrate branch off after layout and keeping Magic's lossless capacitance to VSS removes about 0.2 dB of loss per port at 10 GHz and flatters the traps.
     - optimistic NF after extraction
     - The own extraction instances each inductor2 with its substrate branch switched off and writes the same branch, with its loss, as explicit elements from the model's own expressions. The spiral metal inside each IND marker is left out of the wiring capacitance, so the coupling is counted once.
     - The extraction tests (tests/extraction.test) and pex of spiral_test.
   * - R10
     - A pending row for a check that has nothing to judge makes signoff fail the row.
     - breaks CI
     - Such rows are left out of signoff/pending. The parts they stand for are listed as project rows until their layout exists.
     - `signoff lock` and every signoff run of CI.
   * - R11
     - At VDS = 0 the drain current is zero, gm is numerical noise, and a divide in the control script fails while ngspice still exits 0. Points at leakage level give meaningless ratios. Tcl takes nan as a double.
     - breaks the tables
     - Raw ID, gm and gds are written and the ratios formed in Tcl with stated edge rules. Every log is searched for errors and every data file held to its row count.
     - tests/tables.test (the VDS = 0 row, the low-current flag, a NaN cell, a truncated data file and a log with an ngspice error).
   * - R12
     - An unbounded sweep grid gives tables of about 80 MB a corner and several minutes each.
     - breaks the CI budget
     - A fixed grid of 394,944 points a set with the finger axes, full tables built on demand and compact tables committed. One run of ``okanotch benchmark`` built the full tables of seven sets in 98 s on 8 cores.
     - The compact tables under tables/, regenerated and compared in CI by tests/tables.test.
   * - R13
     - One series trap of quality factor Q leaves about 6.3 dB of rejection at Q = 15 once its loss at 6.1 GHz is held to 3 dB, before any corner spread.
     - breaks rejection_5g6
     - The front-end study includes the 5.6 GHz rejection shared between two traps isolated by gain, sized from one C2 parameter, and the sizer prints the rejection against Q.
     - ``okanotch size uwb_lna``: the model's centred rejection of 5.1 to 13.3 dB for a Q of 10 to 30 at the buffer's drain, and ``okanotch study``: 14.3 dB at tt from two traps.

Second review
-------------

A second reading of the plan and the specification found the cases below. Each was checked by the shortest run or hand calculation named in its row.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - ngspice puts the 50 ohm source at the corner temperature, so at ss 85 °C a bench that divides by the source's own noise refers NF to 358 K instead of 290 K and reads low. A probe of a matched 50 ohm pad at 85 °C read 3.01 dB that way, against 3.49 dB referred to 290 K, the hand value 1 + 358/290. The same probe showed that ngspice 45 mishandles the resistor's instance parameter temp in noise (temp=16.85 read 3.67 dB), while dtemp gives the hand value.
     - breaks NF rows
     - Every noise bench and the sizer refer NF to 290 K. The source resistor carries dtemp equal to 16.85 °C less the corner temperature, and the output noise is divided by 4k·290·50 times the squared gain.
     - benches/uwb_lna_noise.spice with its NF cross-check in every run of ``okanotch size uwb_lna``, and tests/lna.test (lna-pad-nf-ss, lna-pad-nf-tt and lna-pad-nf-ff against 1 + (L − 1)·T/290 for a matched pad).
   * - S2
     - An extraction of wiring capacitance alone misses the leads of a trap. A lead 150 um long and 10 um wide adds about 0.11 nH (Grover's straight-bar expression), which lowers a notch set by L2 = 2.84 nH by 1.9%, and with ss and wcs passives the centre leaves a window of −3.0% to +1.3%. Vias, fingers and lower-metal leads add about 1.7 ohm of loss.
     - breaks rejection_5g6
     - The own extraction of every trap cell adds the wiring resistance and the calculated inductance of the leads and ground returns, and the sizer sizes L2 and C2 with both included.
     - The trap cells of steps 4 and 5 (pending row okanotch:trap_leads).

Findings of the work
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The plan asks for L1 of at least 6 nH (R7) and a self-resonance of at least 14 GHz for every spiral. ``okanotch inductor -l 6n -f 2.4g -srf 14g`` refuses the target, because no 6 nH spiral of its grid within 250 um reaches 14 GHz in the model. The highest, w = 2 um, s = 12 um, d = 69.01 um and nr_r = 6, resonates at 12.87 GHz with a Q of 3.4 at 2.4 GHz, and the drawn L1 of spiral_test resonates at 9.72 GHz with a Q of 8.5. The sidewall capacitance between the outer rings sets the resonance, and FastCap2 put it 1.2 to 1.9 times higher than the model first had it (V1).
     - breaks the inductor budget
     - A 4 nH L1 that resonates at 14.07 GHz, chosen by the front-end study over the 6 nH L1 (doc Front-end study, sections L1 against its resonance and Choice). Its cost is NF at 3.1 GHz.
     - ``okanotch size uwb_lna`` (attempt 2 chosen). The row srf1 of spiral_test stays out of reach for the 6 nH spiral with three recorded attempts.
   * - W2
     - Magic's capacitance for a spiral drawn by the generator is less than half the model's Cox, because the fill-block marker over the spiral takes the fringe out of Magic's result. The own extraction still holds more than half of Magic's capacitance, so signoff's pex passes, but Magic gives no second estimate of Cox for the drawn octagon.
     - weakens the model check
     - FastCap2 is the second estimate of Cox and Cs for the drawn spirals (doc Inductor model, section FastCap2). The Magic case stays as a listed miss.
     - tests/fastcap.test (fastcap-model-*), tests/inductor.test (inductor-cox-magic) and tests/extraction.test (extraction-cox-magic, a listed miss).

Review of the step 3 change
---------------------------

The second turn of the design review read the split of step 3 into three parts. The rows below are its findings in the project's terms.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - Read as the static capacitance between the two halves, Cs of a spiral is about four times too large, because neighbouring rings belong to opposite halves and carry only part of the lead voltage between them.
     - moves every self-resonance
     - The solver cuts the spiral into path segments, applies a linear voltage profile and takes Cs from the stored energy. The model's sidewall coefficient was replaced by a fit to FastCap2 solves of parallel TopMetal2 lines, and its crossover and lead-end terms follow the same voltage rule.
     - tests/fastcap.test (fastcap-two-rings, fastcap-energy-hand, fastcap-model-*), tables/fastcap_spirals.csv and tables/fastcap_sidewall.csv.
   * - V2
     - Adding the conductor thicknesses that the ITF embeds in the dielectric above them puts TopMetal2 15.8 um over the substrate instead of 11.23 um, which lowers its capacitance to ground by 17%.
     - weakens the model check
     - The stack builder puts each conductor's lower face at the sum of the dielectric thicknesses below it, from the base of the diffusion layer.
     - tests/fastcap.test (fastcap-stack-heights, against the kit's EM cross-section).
   * - V3
     - Cdb of sg13_lv_nmos does not split into a per-finger and a per-device part, because the kit's subcircuit treats odd and even finger counts differently.
     - moves the 5.6 GHz notch
     - The tables carry one to four fingers of each finger width, and a lookup of any count takes the line through the two tabulated counts of its parity, since each parity's area and perimeter expressions are linear in the count.
     - tests/tables.test (tables-y-m2, tables-y-m2-next, tables-y-m2-off-grid, tables-y-m1, tables-y-m1-next and tables-lookup-count-line), and ``okanotch compare trap_2g4 trap_5g6`` in CI.
   * - V4
     - A trap_5g6 cell fixed before the study chose the arrangement would set the MIM share of Ceq2 outside its bounds.
     - breaks rejection_5g6 or the faults check
     - The traps of the notch prediction are benches. The cell schematics follow the choice.
     - ``okanotch size uwb_lna``: the loss-cancelled trap's MIM share is 23.4% at tt, inside its bounds of 5.3% to 75.1% (doc Gain). The trap_5g6 cell follows the choice in step 5.
   * - V5
     - A converged FastCap2 solve does not fit CI.
     - breaks the CI budget
     - ``make fastcap`` solves outside CI and commits generated tables. CI reruns one coarse spiral and one pair of lines against their rows.
     - tests/fastcap.test (fastcap-coarse-table, fastcap-sidewall-table).

Review of the gain-stage change
-------------------------------

The review of the change that put the gain stages ahead of the trap cells (the document "Design review of the okanotch-sizer plan", section Review of the gain-stage change) made five findings. The first half of step 4 fixes the trap's form, bias, window and bounds, and the second half sizes the gain stages.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - M2's gate at a fixed quarter of VDD lets its weak-inversion current run away when hot and fast. At ff 85 °C with 1.14 V and bcs passives M2 drew 0.84 mA, the block 10.22 mA, and rejection_5g6 fell to 4.07 dB.
     - breaks rejection_5g6 at a crossing
     - Every current of the trap comes from a mirror. M2 is a source follower whose sink a constant-gm reference mirrors, and its gate takes its DC level from the buffer's drain. The sizer runs the four crossings on the schematic and prints both rejections and the supply current there.
     - ``okanotch size uwb_lna``, the run that wrote the committed sizes (doc Gain, section The crossings): at ff_hot the sink draws 48.92 uA, the block 9.53 mA, and rejection_5g6 is 12.46 dB. tests/trap.test (trap-crossing-missing, trap-crossing-header, trap-reference-corners, trap-startup-*).
   * - G2
     - The one-trap bound dropped the trap's loss at the band edge and understated the edge loss. For 8 dB at Q = 15 the exact form needs 7.1 dB at 6.1 GHz.
     - breaks the S21 budget
     - The exact expression is a function of the tool, and the sizer prints it beside the skirt from ngspice at both band edges next to the notch.
     - tests/trap.test (trap-skirt-hand at a = 2.52 and Q = 15, trap-skirt-eight), and ``okanotch size uwb_lna``, the run that wrote the committed sizes, whose skirt at 6.1 GHz is 4.54, 5.45 and 3.58 dB from ngspice at tt, ss and ff against 5.97, 6.66 and 5.30 dB from the expression (doc Gain, section The skirt). The same run prints the gain budget per band edge from ngspice's node voltages with both traps' skirts (doc Gain, section Gain budget).
   * - G3
     - A cancellation that follows gm of an rppd-referenced sink is about 2.1 times larger at ff than at ss, so a cancellation sized at ss drives the branch's net resistance negative at ff.
     - breaks stability and rejection_5g6
     - The sink is mirrored from a constant-gm reference, the cancelled share is sized at ff −40 °C over 30 mismatch samples within a bound of 0.5, the net resistance must stay positive at every corner, crossing and sample, and the sink is counted in the supply current at ff.
     - ``okanotch size uwb_lna``, the run that wrote the committed sizes, prints the share per corner, crossing and sample summary: 0.252 at ss and 0.414 at ff, 1.64 times, against 2.24 times for an rppd-referenced sink of the same current, with the worst sample at 0.472 (doc Gain). tests/trap.test (trap-bound-*, trap-samples-*, trap-negative-*).
   * - G4
     - Flanking peaks at the trap's node cannot recover the skirt, because the buffer's drain is already resistive, about 33 ohm. Poles at 4.75 and 6.1 GHz would gain 1.8 dB at 6.1 GHz and cost 15 dB or more at the outer band edges.
     - costs gain
     - The lever is dropped, and the gain is shaped before the buffer.
     - None needed.
   * - G5
     - The step order left the trap's bias, window and MIM share to the trap cells and the crossings to the last step, after S21 is signed off with the skirt, so a row met early could fail later.
     - breaks rows met earlier
     - Step 4 fixes the trap's form, bias, window and MIM-share bounds and runs the crossings on the schematic. The trap cells only draw it.
     - ``okanotch size uwb_lna``, the run that wrote the committed sizes (doc Gain): the trap's form, its window of −2.12% to +1.89% at ss, its MIM-share bounds and the five crossings, printed on the block with the gain stages sized, so that the rows met at tt, ss and ff are met with the trap as it will be drawn.

Review of the trap-depth change
-------------------------------

The review of the change that let the sizer choose L2 with the gain stages (the document "Design review of the okanotch-sizer plan", section Review of the trap-depth change) made five findings. Every figure in the rows below comes from ``okanotch size uwb_lna``, the run that wrote the committed sizes (doc Gain).

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - The depth called spare is spare only at the corners. At the crossings the notch sits near the window's edges, so rejection_5g6 falls to about 9 dB at ff_wcs and ss_bcs, and the upper MIM-share bound was derived at ff only.
     - breaks rejection_5g6 at a crossing
     - For every L2 it tries, the sizer centres C2 again and then balances it on the block for the greatest least margin over the corners and crossings. It judges rejection_5g6 with 1 dB to spare at every corner and crossing, and derives the upper MIM-share bound at ss_bcs and ff_wcs as well as at ff.
     - doc Gain, section The choice of L2. No L2 of the ladder keeps 1 dB to spare at every crossing. The chosen 3.2 nH spiral gives 8.08 dB at ff_wcs and 8.23 dB at ss_bcs, which meet the row and miss the aim, and the one-resonator window puts its MIM share of 11.0% outside bounds of 2.6% to 6.6%. tests/choice.test (choice-upper-*), tests/gain.test (gain-limits-*, gain-pick-*), tests/trap.test (trap-golden-*).
   * - H2
     - A larger L2 costs S11 of the high band at ff and ff_wcs, which already had little margin.
     - breaks s11_high_band
     - s11_high_band at ff and ff_wcs is a limit of the L2 choice and is printed for each L2.
     - doc Gain, section The choice of L2: −9.56 to −9.48 dB at ff and −9.21 to −9.12 dB at ff_wcs over the four spirals. tests/gain.test (gain-limits-s11).
   * - H3
     - The cancellation compresses under a strong 5.6 GHz interferer, because M2's gate sees the branch's Q-magnified voltage.
     - weakens rejection_5g6 at large signal
     - Where the gain allows, L2's passive branch alone meets rejection_5g6 at tt, ss and ff, and the sizer prints whether it does. The large-signal bench belongs to the 5.6 GHz trap cell's step.
     - doc Gain, section The choice of L2: the chosen spiral's passive branch alone gives 9.62, 8.05 and 11.02 dB at tt, ss and ff on the first search's stages. The large-signal bench is the trap cell's step.
   * - H4
     - C2 is centred on the schematic, and a larger L2 makes the notch more sensitive to gate wiring and to the inductor model's capacitances.
     - moves the notch after layout
     - L2's self-resonance in the model is held at 14 GHz or above as a limit of the choice. The sizer runs the K sweep and the kick on the chosen L2's block at every corner and crossing. C2 is centred again with the extracted gate capacitance in the trap cell's step.
     - tests/gain.test (gain-limits-resonance), tests/kick.test. The chosen spiral resonates at 14.15 GHz in the model, and its block's kick decays at every case (doc Gain, section Kick). The centring with extracted capacitance is the trap cell's step.
   * - H5
     - The aim of an effective Q of about 30 at ss has no design point with the spirals here, because the share bound holds the effective Q at ss to about 1.4 times the passive Q.
     - sets an unreachable aim
     - The aim is dropped. The sizer prints the effective-Q ceiling of each L2, and the gain stages are sized for 11 dB at ss after the skirt.
     - doc Gain: ceilings of 26.9, 24.1, 23.3 and 20.4 for 2.8, 3.2, 3.5 and 4.0 nH, and the band minima at ss of 14.50 and 11.22 dB.

Review of the stacked-buffer change
-----------------------------------

The review of the change that stacked the buffer on the pair (the document "Design review of the okanotch-sizer plan", section Review of the stacked-buffer change) made five findings. The figures below come from the same run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - J1
     - NF at 3.1 GHz at ss stays over the row, and an rppd-referenced stack spends its current at ff rather than at ss.
     - breaks nf_low_band
     - The stages take their current from a PMOS copy of the constant-gm reference's mirror, so the current falls at ff and rises at ss. The sizer aims at a nominal NF of 5.0 dB at ss at each band edge and prints the noise cascade there.
     - doc Gain, sections Stage bias and Noise cascade: the stack draws 7.09 mA at ss and 6.73 mA at ff, and NF at 3.1 GHz is 4.97 dB at ss. The worst of 30 samples at ss belongs to the mismatch step.
   * - J2
     - Two decoupling MIMs of 80 x 80 um and the decoupling MIM of 81.6 x 81.6 um break the kit's largest MIM device area of 5625 um² (rule MIM.g).
     - breaks DRC
     - Every MIM of the sizes file is at most 5625 um², and a larger capacitance is several devices netlisted one by one. The sizer refuses a sizes file with a larger MIM.
     - tests/gain.test (gain-mim-largest, gain-mim-past, gain-mim-sizes, gain-mim-square). The stack MIMs are three of 65 x 65 um and the bias MIM one of 75 x 75 um.
   * - J3
     - The supply current passes 10 mA inside the plan's own supply range, at ff −40 °C with bcs passives at 1.26 V, and the reference branch draws 0.36 mA.
     - breaks supply_current
     - The stages' reference does not follow VDD. The sizer runs ff −40 °C with bcs passives at 1.26 V as the crossing ff_top, aims at 9.5 mA there, at ff and at ff_hot in its search, and prints the stage reference's branch.
     - doc Gain: 7.16 mA at ff_top and 9.53 mA at ff_hot, 0.03 mA over the aim and within the row, and the stage reference's branch 0.072 to 0.143 mA at every case.
   * - J4
     - In the stack, a sweep of the pair's currents also moves the buffer, S21, S11 and the supply current.
     - breaks rows met earlier
     - The mismatch step trades gm4/gm3 at a fixed W3 + W4 and a fixed reference, and judges every S-parameter row and the ff current of each candidate.
     - The mismatch step.
   * - J5
     - The stack moved the 5.6 GHz notch down and widened its spread.
     - breaks rejection_5g6 at a crossing
     - C2 is centred again and balanced on the stacked netlist over the corners and crossings for every L2, and M2's fingers are set for a MIM share of 10% at tt. The C2-doubled rejection is printed at every corner and crossing.
     - doc Gain: the notch spreads from −2.30% at ff_wcs to +2.12% at ss_bcs about 5.6 GHz, and C2 doubled fails rejection_5g6 at every corner and crossing but ss_bcs (9.94 dB).

Front-end choice
----------------

``okanotch size uwb_lna`` ran the four arrangements of the plan in three attempts and chose the 5.6 GHz trap at the buffer's drain with a 4 nH L1 (doc Front-end study, section Choice, which holds every figure). The table gives the row-corner pairs that each arrangement missed in each attempt, of 27 without the stretch rows, and the rows besides S21 that ``okanotch study`` found it missing in attempt 1.

.. list-table::
   :header-rows: 1

   * - Arrangement
     - Missed in attempts 1, 2 and 3
     - Rows missed besides S21 in attempt 1
   * - paper, both traps at M1's gate
     - 23, 21, 20
     - NF in both bands, S11 in both bands, both rejections
   * - after_gain, the 5.6 GHz trap at the buffer's drain
     - 13, 10, 14
     - nf_low_band at tt and ss, nf_high_band at ss, s11_high_band, rejection_5g6 at ff
   * - two_traps, a trap at each
     - 20, 20, 20
     - NF in both bands, S11 in both bands, rejection_2g4
   * - cancelled, one loss-cancelled trap at M1's gate
     - 23, 20, 20
     - NF in both bands, S11 in both bands, both rejections

The trap at the buffer's drain is chosen because it leaves the input to the 2.4 GHz trap and the match, so S11 holds in both bands, and because its node is low in impedance and in the signal path, where a 2.8 nH spiral of Q 18 gives 8.92 dB or more of rejection at every corner once M2 brings the MIM share inside its bounds and the notch is centred in its window. The gate-node arrangements need a spiral of 5 to 6 nH beside L1 to place both zeros at all, which costs S11 and the low band's NF. The rows that no arrangement closes, s21_low_band, s21_high_band, nf_low_band and nf_high_band, stay listed with the best figure of each attempt. The first-cut pair and buffer of steps 6 and 7 are where they close.
