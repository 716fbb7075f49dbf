Gain
====

The front-end choice put uwb_lna's 5.6 GHz trap at the buffer's drain (doc Front-end study, section Choice). ``okanotch size uwb_lna`` stacks the buffer on the noise-cancelling pair and sizes the gain stages by a search over their levers. It then chooses L2 with the stages, searches the stages again with the chosen trap, tunes the loss-cancelled trap again on them, writes design/uwb_lna.sizes.spice, and runs the hand-written netlist netlist/uwb_lna.spice, which reads those sizes, for its gain budget, noise cascade, stage bias, stability, figures at the corners and crossings, and kick. The design intent is in the plan, section Gain.

Every figure in this document comes from one run of ``okanotch size uwb_lna`` on the committed sources, the run that wrote the committed design/uwb_lna.sizes.spice, except those of section Signoff on the schematic, which come from ``signoff run signoff/uwb_lna.toml``. Every figure is taken with an ideal 1.2 V supply at VDD, VSS as the ground of both ports, and sg13_lv_nmos and sg13_lv_pmos at the kit's default rfmode=0, which has no gate resistance.

The gain stages
---------------

The input network, M1 and the 2.4 GHz trap are those of the front-end choice. After them the noise-cancelling pair M3 and M4 drives Z, and the buffer M5 is stacked on the pair, so that both carry one current.

M5's source is the pair's supply node S5, which three 65 x 65 um MIMs hold at AC ground. The Z choke L5, with Rz beside it, runs from S5 to Z and is the pair's load. M5's gate sits at VDD through Rbias5 and takes Z's signal through Cz. Its drain D5 is fed from VDD through the choke Ld, Cd runs from D5 to VSS, and L8 and Cout take D5 to RFOUT. The 5.6 GHz trap hangs at D5. The first cut's L7 and RD are removed, and so are its load resistor RL, its bias resistor Rref and M2's gate divider.

The stages take their current from the trap's constant-gm reference (section The constant-gm reference). Mstage_copy, a sg13_lv_pmos of 29 fingers of 4/1 um, shares the gate of the reference's PMOS mirror and feeds the diode Mref, one 4 um finger of sg13_lv_nmos at L = 0.13 um. M3 and M4 mirror Mref through Rbias3 and Rbias4, and one 75 x 75 um MIM decouples their bias node.

Every MIM is within the kit's largest MIM device of 5625 um² (rule MIM.g), and a larger capacitance is several devices. The sizer fails on a MIM past that area.

.. list-table:: The gain stages as sized
   :header-rows: 1

   * - Part
     - Nodes (drain, gate, source of a transistor)
     - Size
   * - M3
     - Z, gate3, VSS
     - sg13_lv_nmos, 5 fingers of 10 um, L = 0.13 um
   * - M4
     - Z, gate4, VSS
     - sg13_lv_nmos, 18 fingers of 10 um, L = 0.13 um
   * - Cx, Cy
     - X to gate4, Y to gate3
     - cap_cmim 36.46 x 36.46 um each
   * - Rbias3, Rbias4
     - bias to gate3 and gate4
     - rppd w = 1 um, l = 77.57 um (20 kohm)
   * - Rf with Cf
     - Z to Y
     - rppd w = 2 um, l = 3.13 um (440 ohm), Cf 36.46 x 36.46 um
   * - L5
     - S5 to Z
     - inductor2 w = 5 um, s = 3 um, d = 86 um, nr_r = 4
   * - Rz
     - S5 to Z
     - rppd w = 1 um, l = 5.57 um (1500 ohm)
   * - Cstack
     - S5 to VSS
     - three cap_cmim of 65 x 65 um
   * - Cz
     - Z to gate5
     - cap_cmim 36.46 x 36.46 um
   * - Rbias5
     - VDD to gate5
     - rppd w = 1 um, l = 77.57 um (20 kohm)
   * - M5
     - D5, gate5, S5
     - sg13_lv_nmos, 17 fingers of 10 um, L = 0.13 um
   * - Ld
     - VDD to D5
     - inductor2 w = 10 um, s = 2 um, d = 105.36 um, nr_r = 4
   * - Cd
     - D5 to VSS
     - cap_cmim 4.42 x 4.42 um (30 fF)
   * - L8
     - D5 to output
     - inductor2 w = 22 um, s = 12 um, d = 202.37 um, nr_r = 1 (0.49 nH at 6.1 GHz)
   * - Cout
     - output to RFOUT
     - cap_cmim 21.55 x 21.55 um (0.7 pF)
   * - Mstage_copy
     - bias, mirror, VDD
     - sg13_lv_pmos, 29 fingers of 4 um, L = 1 um
   * - Mref
     - bias, bias, VSS
     - sg13_lv_nmos, one 4 um finger, L = 0.13 um
   * - Cbias
     - bias to VSS
     - one cap_cmim of 75 x 75 um

The search
~~~~~~~~~~

The search starts from the stacked probe point of the plan (section Gain) and carries that probe's trap, a 3.5 nH L2 (w = 12 um, s = 5 um, d = 93 um, nr_r = 4), M2 of 25 fingers, 0.32 pF at its source, a sink of 10 copy fingers and C2 of 4.26 x 4.26 um. Eleven levers move on ladders. The chokes keep their width, spacing and four turns, and the search moves their inner diameter d. After the choice of L2 the stages are searched again from the point the first search found, with the chosen trap in place of the probe's.

.. list-table:: Levers
   :header-rows: 1

   * - Lever
     - Unit
     - Ladder
     - Start
     - First search
     - Search again
   * - current
     - 4/1 um fingers of Mstage_copy
     - 21, 23, 25, 27, 29, 31, 33, 35, 37, 39
     - 27
     - 29
     - 29
   * - Rf
     - ohm
     - 300, 330, 360, 400, 440, 480, 530, 600, 660, 730
     - 600
     - 440
     - 440
   * - M4
     - 10 um fingers
     - 12, 14, 16, 18, 20, 22, 24, 26
     - 18
     - 18
     - 18
   * - M3
     - 10 um fingers
     - 2, 3, 4, 5, 6, 7, 8, 10
     - 5
     - 5
     - 5
   * - M5
     - 10 um fingers
     - 9, 11, 13, 15, 17, 19, 21, 23
     - 15
     - 17
     - 17
   * - Rz
     - ohm
     - 600, 800, 1000, 1200, 1500, 1800, 2400
     - 1200
     - 1800
     - 1500
   * - L8
     - nH at 6.1 GHz
     - 0.3, 0.35, 0.4, 0.49, 0.6, 0.7, 0.85
     - 0.49
     - 0.49
     - 0.49
   * - Cout
     - pF
     - 0.4, 0.5, 0.6, 0.7, 0.85, 1.0, 1.2
     - 0.7
     - 0.7
     - 0.7
   * - Cd
     - fF
     - 30, 45, 60, 80, 100, 130
     - 60
     - 30
     - 30
   * - Z
     - d of L5 in um (w = 5 um, s = 3 um)
     - 56, 60, 65, 70, 75, 80, 86
     - 70
     - 86
     - 86
   * - D5
     - d of Ld in um (w = 10 um, s = 2 um)
     - 90, 95, 100, 105.36, 110, 115, 120
     - 105.36
     - 105.36
     - 105.36

Each aim is a set of cases, a figure and a bound. The aims at ss are the stages' targets. The others are the specification's rows, with 1 dB to spare on the rejections and the supply current held at 9.5 mA against the row's 10 mA. The first search has no aim on the rejections at the crossings, because the trap is chosen and its C2 set after it. The search again adds the row of rejection_5g6, 8 dB or more, at each of the five crossings.

.. list-table:: Aims of the search
   :header-rows: 1

   * - Cases
     - Figure
     - Aim
   * - ss
     - S21 least, low and high band
     - 11 dB or more
   * - ss
     - S11 worst, low and high band
     - −9 dB or less
   * - ss
     - NF at 3.1, 4.75, 6.1 and 10.6 GHz
     - 5.0 dB or less
   * - tt, ff and the five crossings
     - S21 least, low and high band
     - 10 dB or more
   * - tt, ff and the five crossings
     - S11 worst, low and high band
     - −8 dB or less
   * - tt, ss, ff
     - rejection_5g6
     - 9 dB or more
   * - the five crossings, in the search again only
     - rejection_5g6
     - 8 dB or more
   * - tt, ss, ff
     - rejection_2g4
     - 7 dB or more
   * - tt, ss, ff
     - K least, to 20 GHz
     - 1 or more
   * - ff, ff_hot, ff_top
     - supply current
     - 9.5 mA or less

A margin is the figure less its bound for a least figure, and the bound less the figure for a greatest one. Each trial runs the sp bench at tt, ss, ff and the five crossings and the noise bench at ss, nine runs in all. A pass tries one step either way on every lever. Two trials are compared on their margins from the least upwards. Each trial's margins are sorted, and the first pair that differs by more than 0.01 in the aims' units decides. A step is therefore taken when it raises a margin by more than 0.01 with every smaller margin held within 0.01, and a step that leaves the least margin where it is can still be taken for a margin above it. Of the steps that beat the point, the pass takes the best by the same comparison. The search stops at the first pass without such a step, or after 12 passes.

The first search took 2304 ngspice runs. Every one of its 12 passes took a step, so it stopped at the bound of passes.

.. list-table:: Path of the first search
   :header-rows: 1

   * - Pass
     - Step
     - Least margin, where
   * - 0
     - start
     - −4.55, s11_low_max_db at ss_cold
   * - 1
     - Rf 530
     - −3.82, s11_low_max_db at ss_cold
   * - 2
     - Z 75
     - −3.16, s11_low_max_db at ss_cold
   * - 3
     - Rf 480
     - −2.52, s11_low_max_db at ss_cold
   * - 4
     - Z 80
     - −2.00, s11_low_max_db at ss_cold
   * - 5
     - Z 86
     - −1.28, s11_low_max_db at ss_cold
   * - 6
     - Rf 440
     - −0.66, s11_low_max_db at ss_cold
   * - 7
     - M5 17
     - −0.28, s21_high_min_db at ss
   * - 8
     - current 29
     - −0.04, idd_ma at ff_hot
   * - 9
     - Cd 45
     - −0.04, idd_ma at ff_hot
   * - 10
     - Cd 30
     - −0.04, idd_ma at ff_hot
   * - 11
     - Rz 1500
     - −0.04, idd_ma at ff_hot
   * - 12
     - Rz 1800
     - −0.04, idd_ma at ff_hot

Passes 9 to 12 move Cd down to 30 fF and Rz up to 1800 ohm with the least margin at −0.04 throughout, on the supply current at ff_hot.

The search again took 369 ngspice runs. Its first pass moved Rz back to 1500 ohm and its second found no step.

.. list-table:: Path of the search again
   :header-rows: 1

   * - Pass
     - Step
     - Least margin, where
   * - 0
     - start
     - −0.03, idd_ma at ff_hot
   * - 1
     - Rz 1500
     - −0.03, idd_ma at ff_hot

The least margin of the point found is −0.03, on the supply current at ff_hot against 9.5 mA. The sized block draws 9.53 mA there (section The crossings), within the row's 10 mA. Z ends at the top of its ladder, and Cd at the bottom of its own.

The choice of L2
----------------

The sizer tries each L2 of the ladder 2.8, 3.2, 3.5 and 4.0 nH on the stages of the first search. Each is a spiral sized for its inductance at 5.6 GHz with a self-resonance of 14 GHz or above, and each gets its own trap.

#. M2 is scaled from the probe's 25 fingers at 3.5 nH in inverse proportion to L2, at least 4 fingers, and Cs with it at 0.32 pF per 25 fingers.
#. C2 is tuned to 5.6 GHz at tt on the follower bench, and M2's fingers are set once so that C2 holds 10% of Ceq2 at tt with Ceq2 kept, toward the fault's lower bound.
#. The sink is walked from an estimate, C2 is centred in the window and then balanced on the block, as for the sized trap (sections The cancelled share and Window, MIM share and C2 doubled).
#. The block runs at the corners and crossings, and with its passive branch alone at tt, ss and ff.

.. list-table:: Limits of the choice
   :header-rows: 1

   * - Limit
     - Bound
   * - rejection_5g6 at tt, ss, ff and the five crossings
     - the row's 8 dB with 1 dB to spare, 9 dB or more
   * - s11_high_band at ff and ff_wcs
     - the row's −8 dB or less
   * - C2's MIM share at tt
     - within the trap's MIM-share bounds
   * - worst cancelled share at ff and its 30 samples
     - 0.5 or less
   * - L2's self-resonance in the model
     - 14 GHz or above

The lift is S21 at 6.1 GHz at ss less the least of S21 at 3.1, 4.75 and 10.6 GHz there. The sizer also prints, for each spiral, the least margin of its block to the rows on S21 and S11 in both bands and on rejection_5g6, at tt, ss, ff and the five crossings. Those rows ask for 10 dB or more of S21, −8 dB or less of S11 and 8 dB or more of rejection_5g6.

Of the candidates within every limit the sizer takes the smallest whose lift is not negative, and without one the candidate within every limit with the most lift. When no candidate is within every limit, it chooses the same way among the candidates whose block meets every row at every corner and crossing. When no block does, it takes the candidate that misses the fewest limits, the smaller L2 on a tie.

.. list-table:: The L2 candidates
   :header-rows: 1

   * - L2 (nH)
     - w, s, d (um), turns
     - Self-resonance (GHz)
     - M2 fingers
     - Q ceiling at ss
     - Skirt at 4.75 GHz, ss, ngspice / reactance (dB)
     - Skirt at 6.1 GHz, ss, ngspice / reactance (dB)
     - Lift (dB)
   * - 2.8
     - 17, 2, 131.07, 3
     - 14.04
     - 32
     - 26.9
     - 5.90 / 2.82
     - 5.82 / 6.45
     - +0.00
   * - 3.2
     - 11, 2.5, 83.88, 4
     - 14.15
     - 28
     - 24.1
     - 4.98 / 2.09
     - 5.46 / 5.93
     - +0.37
   * - 3.5
     - 12, 3.5, 91.24, 4
     - 14.02
     - 26
     - 23.3
     - 4.68 / 1.84
     - 5.19 / 5.64
     - +0.66
   * - 4.0
     - 10, 5, 105.36, 4
     - 14.11
     - 22
     - 20.4
     - 4.27 / 1.55
     - 4.66 / 4.99
     - +1.21

.. list-table:: The candidates against the limits and the rows
   :header-rows: 1

   * - L2 (nH)
     - Worst rejection_5g6
     - S11 high band at ff / ff_wcs (dB)
     - Passive branch alone, rejection_5g6 at tt, ss, ff (dB)
     - Limits missed
     - Least margin to the rows (dB)
   * - 2.8
     - 7.77 dB at ff_wcs
     - −9.56 / −9.21
     - 11.50, 9.98, 12.17, meets the row
     - rejection_5g6 7.77 dB at ff_wcs, MIM share 12.5% outside 3.1% to 11.0%
     - −0.27
   * - 3.2
     - 8.08 dB at ff_wcs
     - −9.52 / −9.17
     - 9.62, 8.05, 11.02, meets the row
     - rejection_5g6 8.08 dB at ff_wcs, MIM share 11.0% outside 2.6% to 6.3%
     - +0.08
   * - 3.5
     - 7.70 dB at ff_wcs
     - −9.50 / −9.15
     - 8.71, 7.32, 10.00, misses the row
     - rejection_5g6 7.70 dB at ff_wcs, MIM share 9.2% outside 1.9% to 0.9%
     - −0.30
   * - 4.0
     - 6.79 dB at ff_wcs
     - −9.48 / −9.12
     - 6.97, 5.81, 8.25, misses the row
     - rejection_5g6 6.79 dB at ff_wcs, MIM share 11.5% outside 0.5% to −14.7%
     - −1.21

No L2 is within every limit of the choice. Every spiral misses the aim of 9 dB on rejection_5g6 at ff_wcs, and every spiral's MIM share at tt lies outside its bounds, which narrow until the upper bound lies below the lower at 3.5 and 4.0 nH. Only the 3.2 nH spiral's block meets every row at every corner and crossing. Its least margin, +0.08 dB, is that of its 8.08 dB of rejection_5g6 at ff_wcs over the row's 8 dB. The 2.8 nH spiral's block misses a row by 0.27 dB, and the 3.5 and 4.0 nH blocks by 0.30 and 1.21 dB. The sizer therefore chose 3.2 nH, whose lift is +0.37 dB. The larger spirals lift 6.1 GHz more, by +0.66 and +1.21 dB, but their rejection at ff_wcs falls to 7.70 and 6.79 dB and their passive branch alone misses the row at ss.

These figures are those of the candidates on the first search's stages. The sized block, with the stages searched again and the trap tuned again, is given in the sections below.

The reactance expression, 10·log10(1 + (Rn/(x·ω0·L2))²), takes the branch as its reactance alone across D5's resistance Rn at 5.6 GHz, and the one-trap expression (section The skirt) adds the branch's loss. Both take D5 as a resistance (section The skirt), and both are far from ngspice at 4.75 GHz. On the sized block at ss, ngspice's skirt at 4.75 GHz is 4.99 dB against 2.60 dB from the one-trap expression and 2.09 dB from the reactance expression. At 6.1 GHz they are nearer, 5.45 dB from ngspice against 6.66 and 5.92 dB. The skirt table gives every corner and crossing.

The 5.6 GHz trap
----------------

A passive trap at D5 cannot give 8 dB of rejection relative to the band edges without taking most of the gain at 6.1 GHz, so the trap takes a loss-cancelled form whose effective Q is higher than its spiral's.

L2 runs from the buffer's drain D5 to M2's gate. M2 is a source follower in weak inversion with its drain at VDD, Cs from its source to VSS, and a sink from its source to VSS. C2 from M2's gate to VSS, M2's Cgd to its AC-grounded drain, its Cgb, and its Cgs in series with Cs resonate with L2 at the notch. The follower's gm presents −gm/(ω²·Cgs·Cs) in series with the branch, which removes part of the spiral's loss. The sink is a mirror of a constant-gm reference, so every current of the trap, M2's included, comes from a mirror. M2's gate takes its DC level from D5 through L2 and needs no divider.

The trap is tuned again on the stages as searched again. Its L2, M2 and Cs are those of the chosen candidate. The sink is walked from an estimate (section The cancelled share), C2 is centred by the window of the one-resonator model at ss and then balanced on the block (section Window, MIM share and C2 doubled), and the block runs at every corner and crossing.

.. list-table:: The trap as sized
   :header-rows: 1

   * - Part
     - Size
   * - L2
     - the L2 choice's 3.2 nH spiral, w = 11 um, s = 2.5 um, d = 83.88 um, nr_r = 4
   * - C2
     - cap_cmim 4.17 x 4.17 um
   * - M2
     - sg13_lv_nmos, 28 fingers of 10 um, L = 0.13 um
   * - Cs
     - cap_cmim 15.405 x 15.405 um
   * - sink
     - sg13_lv_nmos, 8 fingers of 2 um, L = 1 um, a copy of the reference's copy device
   * - reference
     - the constant-gm reference below, shared with the gain stages

The constant-gm reference
~~~~~~~~~~~~~~~~~~~~~~~~~

The reference is a beta multiplier in weak inversion. A PMOS mirror of 4/1 um devices feeds the unit device, four 10 um fingers at L = 1 um, and the wide device, 32 such fingers, whose source sits on the set resistor, an rppd of w = 1 um and l = 80 um. In weak inversion the unit device's gm times the set resistance is ln K, with K = 8 the ratio of the two devices, so M2's gm, a mirror of the same current in weak inversion, follows 1/R rather than the corner's mobility and threshold. A third PMOS copies the current into the copy device, one 2 um finger at L = 1 um, whose gate is the sink's.

The start-up holds a node high through a 0.15/20 um PMOS while the unit device carries no current. That node turns on a 1/0.5 um NMOS that pulls the mirror's gate low. Once the unit device conducts, a 10/1 um NMOS on its gate pulls the node to VSS and the start-up turns off.

The subcircuit constant_gm has the ports VDD, VSS, bias and mirror. The sink shares bias, the copy device's gate, and the stages' copy Mstage_copy shares mirror, the PMOS mirror's gate.

benches/constant_gm_op.spice gives the reference's operating point and benches/constant_gm_startup.spice its start-up. The start-up bench ramps the supply from 0 V over 1 us and runs 20 us in 5 ns steps. The settling time is the first sample after the last one that lies more than 1% from the final current. The sizer fails when the final current differs from the operating point's by more than 1%, or when the reference settles later than half the transient.

.. list-table:: The reference at every corner and crossing
   :header-rows: 1

   * - Case
     - Copy current (uA)
     - R (kohm)
     - gm·R of the unit device
     - Reference supply (uA)
     - Settling (us)
   * - tt
     - 3.695
     - 20.62
     - 2.190
     - 11.31
     - 1.038
   * - ss
     - 3.835
     - 22.93
     - 2.123
     - 11.67
     - 1.042
   * - ff
     - 3.373
     - 18.39
     - 2.274
     - 10.45
     - 1.038
   * - ss_cold
     - 2.531
     - 22.47
     - 2.161
     - 7.87
     - 1.048
   * - ff_hot
     - 4.996
     - 18.77
     - 2.176
     - 15.15
     - 1.028
   * - ss_bcs
     - 4.668
     - 18.77
     - 2.074
     - 14.17
     - 1.032
   * - ff_wcs
     - 2.770
     - 22.47
     - 2.318
     - 8.65
     - 1.042
   * - ff_top
     - 3.437
     - 18.39
     - 2.313
     - 10.68
     - 1.038

ln 8 is 2.079. gm·R lies from 0.3% below it to 11.5% above it, because the unit device is near the edge of weak inversion and the wide device's source sits above the bulk.

The cancelled share
~~~~~~~~~~~~~~~~~~~

The cancelled share is the part of the branch's series resistance at 5.6 GHz that the follower removes, (r_passive − r_net)/r_passive. benches/trap_5g6_follower.spice drives the branch from an ideal source at the buffer's DC level (VDD less 0.016 V, D5 at tt), and gives the net resistance and reactance with the sink on, the resonance, the inductance from the reactance's slope, and the passive resistance with the sink's gate turned off. The effective Q is 2π·5.6 GHz·L over the net resistance.

The share follows M2's gm, so it is largest at ff −40 °C. The walk of the sink starts from an estimate, the count at which the design's own sink would meet the bound of 0.5 at ff, rounded down, less one finger. At each count C2 is tuned to 5.6 GHz at tt, and ss, ff and the 30 fixed-seed mismatch samples at ff (seed N for sample N) are run. The walk rises one finger at a time until the worst share at ff or its samples passes 0.5, or the effective Q at ss reaches 30. Where its first count is already past the bound, it falls one finger at a time until the share is within it. The largest count within the bound is taken. The net resistance must stay positive at every corner, crossing and sample, or the sizer fails.

.. list-table:: The sink walk
   :header-rows: 1

   * - Sink fingers
     - Worst share, at ff_sample14
     - Effective Q at ss
   * - 8
     - 0.473
     - 22.4
   * - 9
     - 0.517
     - 23.3

The walk tried 8 and 9 fingers. Nine fingers pass the bound, so the walk took 8. The share bound stops the walk before the effective Q at ss reaches 30. The walk's figures are taken with C2 tuned to 5.6 GHz at tt, and the branch table below is taken with C2 as balanced, so the two differ a little.

With the cancellation scaled until the nominal share at ff meets the bound, mismatch aside, the effective Q at ss is at most 24.1. The share's spread from ss to ff sets that ceiling. The passive resistance falls from 7.104 ohm at ss to 5.560 ohm at ff, and the cancellation rises from 1.792 to 2.302 ohm, because M2's gm follows 1/R of the reference's rppd, 22.93 kohm at ss against 18.39 kohm at ff.

.. list-table:: The branch at every corner and crossing
   :header-rows: 1

   * - Case
     - r_passive (ohm)
     - r_net (ohm)
     - Share
     - Q passive
     - Q effective
     - Resonance (GHz)
     - Sink (uA)
   * - tt
     - 6.394
     - 4.407
     - 0.311
     - 18.5
     - 26.9
     - 5.6013
     - 36.47
   * - ss
     - 7.104
     - 5.312
     - 0.252
     - 16.7
     - 22.4
     - 5.6402
     - 36.65
   * - ff
     - 5.560
     - 3.258
     - 0.414
     - 21.2
     - 36.2
     - 5.5560
     - 34.62
   * - ss_cold
     - 5.619
     - 3.887
     - 0.308
     - 21.1
     - 30.4
     - 5.6041
     - 24.29
   * - ff_hot
     - 7.042
     - 4.723
     - 0.329
     - 16.8
     - 25.1
     - 5.5960
     - 48.92
   * - ss_bcs
     - 7.247
     - 4.791
     - 0.339
     - 16.5
     - 25.0
     - 5.7235
     - 43.67
   * - ff_wcs
     - 5.437
     - 3.745
     - 0.311
     - 21.5
     - 31.2
     - 5.4742
     - 29.07
   * - ff_top
     - 5.563
     - 3.168
     - 0.431
     - 21.2
     - 37.2
     - 5.5581
     - 35.94

Over the 30 samples at ff the net resistance ran from 2.928 to 3.456 ohm, the share from 0.379 to 0.472 and the effective Q from 34.1 to 40.3, with the sink's current from 31.61 to 39.70 uA. The worst share, 0.472 at ff_sample14, is within the bound of 0.5, and the net resistance is positive everywhere.

The share's spread is the point of the constant-gm sink. An rppd-referenced sink, a diode of ten copy fingers under an rppd of l = 89.89 um that gives the same sink current at tt, cancels a share of 0.222 at ss and 0.498 at ff, 2.24 times. The constant-gm sink gives 0.252 and 0.414, 1.64 times.

The skirt
~~~~~~~~~

A series trap of net resistance R at a node of resistance Rn is still a reactance x·Q·R at the band edge, with x = f/f0 − f0/f and Q its effective Q. With a = Rn/R and b = (x·Q)², the loss at the edge is 10·log10(((1 + a)² + b)/(1 + b)), and the rejection relative to the edge is 20·log10(1 + a) + 10·log10((1 + b)/((1 + a)² + b)). ``okanotch::trap::skirt`` evaluates both. tests/trap.test holds it against a hand calculation at a = 2.52 and Q = 15 with x = 0.171, 6.95 dB of rejection and 3.98 dB of loss, and at a = 4.718 and Q = 15, where 8 dB of rejection costs 7.14 dB. The reactance expression, ``okanotch::trap::reactance``, leaves the branch's loss out and gives 10·log10(1 + (Rn/(x·ω0·L2))²).

The simulated skirt is S21 of the block without the trap branch less S21 with it. The expressions take Rn as the real part of the buffer's drain impedance at 5.6 GHz with the branch left out, the branch's effective Q at the case, and f0 at the block's notch at the case.

.. list-table:: Skirt at the band edges, dB
   :header-rows: 1

   * - Case
     - Rn (ohm)
     - a
     - 4.75 GHz, ngspice
     - 4.75 GHz, one-trap
     - 4.75 GHz, reactance
     - 6.1 GHz, ngspice
     - 6.1 GHz, one-trap
     - 6.1 GHz, reactance
   * - tt
     - 31.74
     - 7.20
     - 5.34
     - 2.63
     - 2.20
     - 4.54
     - 5.97
     - 5.34
   * - ss
     - 32.38
     - 6.09
     - 4.99
     - 2.60
     - 2.09
     - 5.45
     - 6.66
     - 5.92
   * - ff
     - 31.56
     - 9.69
     - 5.87
     - 2.72
     - 2.41
     - 3.58
     - 5.30
     - 4.85
   * - ss_cold
     - 32.93
     - 8.47
     - 5.31
     - 2.71
     - 2.32
     - 4.86
     - 6.19
     - 5.62
   * - ff_hot
     - 30.87
     - 6.54
     - 5.42
     - 2.58
     - 2.13
     - 4.24
     - 5.76
     - 5.10
   * - ss_bcs
     - 32.43
     - 6.77
     - 5.00
     - 2.23
     - 1.77
     - 6.68
     - 7.91
     - 7.16
   * - ff_wcs
     - 31.70
     - 8.47
     - 5.95
     - 3.25
     - 2.91
     - 3.12
     - 4.58
     - 4.18
   * - ff_top
     - 31.36
     - 9.90
     - 5.81
     - 2.68
     - 2.37
     - 3.55
     - 5.28
     - 4.84

At 4.75 GHz ngspice's skirt lies 2.39 to 3.15 dB above the one-trap expression and 2.90 to 3.46 dB above the reactance expression. At 6.1 GHz both expressions lie above ngspice, the one-trap expression by 1.21 to 1.73 dB and the reactance expression by 0.47 to 1.29 dB. Where the notch sits high, as at ss_bcs, the skirt at 6.1 GHz grows to 6.68 dB, and where it sits low, as at ff_wcs, the skirt at 4.75 GHz grows to 5.95 dB.

Window, MIM share and C2 doubled
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The window is derived as for the passive trap (doc Front-end study, section Notch window and MIM share), with the follower branch's net resistance and inductance at ss in the one-resonator model. The first window, from the branch as walked, sets the centre. C2 is tuned so that the branch's resonance at tt sits where the spread of the corners and crossings about tt leaves equal margins to both edges. The crossings are part of that spread because ss transistors with bcs passives raise the branch's resonance above tt's and ff transistors with wcs passives lower it, 5.7235 and 5.4742 GHz against 5.6013 GHz in the branch table. The spread is −2.26% to +2.18% about tt, and its centre in the first window puts the branch at tt −0.07% from 5.6 GHz.

C2 is then balanced on the block, because the window comes from the model at ss and the block's nodes and losses at the crossings differ from it. A golden-section search moves the branch's tt resonance over ±1% about the centre. Each trial tunes C2 to its offset on the follower bench and runs the block as a trial of the search does, the sp bench at tt, ss, ff and the five crossings and the noise bench at ss. Its figure is the block's least margin to the search's aims on S21, S11 and rejection_5g6 and to the row of rejection_5g6 at each crossing. The aims that C2 hardly moves, the supply current, K and NF, are left out, so that none of them sets a floor under which two offsets cannot be told apart. The search runs the centre, then two points of the bracket, then one point a round, seven trials in all, and keeps the trial with the greatest least margin, the first of equal ones.

.. list-table:: Trials of the balance
   :header-rows: 1

   * - Trial
     - Branch at tt from 5.6 GHz
     - Least margin (dB)
     - Where
   * - 1
     - −0.07%
     - +0.07
     - rejection_5g6 at ss_bcs
   * - 2
     - −0.31%
     - −0.38
     - rejection_5g6 at ff_wcs
   * - 3
     - +0.17%
     - −0.61
     - rejection_5g6 at ss_bcs
   * - 4
     - −0.60%
     - −1.10
     - rejection_5g6 at ff_wcs
   * - 5
     - −0.13%
     - +0.08
     - rejection_5g6 at ff_wcs
   * - 6
     - −0.02%
     - −0.08
     - rejection_5g6 at ss_bcs
   * - 7
     - −0.20%
     - −0.09
     - rejection_5g6 at ff_wcs

In every trial the least margin falls on rejection_5g6 at ss_bcs or at ff_wcs, ss_bcs when the branch sits high and ff_wcs when it sits low. C2 tunes the branch at tt to −0.13% from 5.6 GHz, the best of the trials, with +0.08 dB on rejection_5g6 at ff_wcs.

The MIM share of Ceq is C2 over C2 + Cgd + Cgb + Cgs·Cs/(Cgs + Cs), the device capacitances from the corner's tables at M2's current, entered at that current because the follower's source sits above the bulk. The bounds follow the passive trap's rules. The lower bound is judged at tt, ss and ff, where signoff judges the fault. The upper bound is judged at the corners and the crossings, each crossing taking the MIM spread of the corner with its passive corner, ss_bcs that of ff and ff_wcs that of ss.

With the balanced trap's loss at ss the window is −2.12% to +1.89%, with a peak of 11.09 dB at +0.10%.

.. list-table:: The notch at every corner
   :header-rows: 1

   * - Corner
     - Notch
     - Offset
     - MIM share
     - Predicted
     - Miss
     - rejection_5g6, C2 doubled
   * - tt
     - 5.5973 GHz
     - −0.05%
     - 11.0%
     - 5.6950 GHz
     - +1.74%
     - 4.44 dB
   * - ss
     - 5.6358 GHz
     - +0.64%
     - 12.3%
     - 5.7206 GHz
     - +1.50%
     - 4.53 dB
   * - ff
     - 5.5529 GHz
     - −0.84%
     - 9.8%
     - 5.6653 GHz
     - +2.02%
     - 4.14 dB

.. list-table:: The notch at the crossings
   :header-rows: 1

   * - Crossing
     - Notch
     - Offset
     - rejection_5g6, C2 doubled
   * - ss_cold
     - 5.6009 GHz
     - +0.02%
     - 3.56 dB
   * - ff_hot
     - 5.5918 GHz
     - −0.15%
     - 5.35 dB
   * - ss_bcs
     - 5.7185 GHz
     - +2.12%
     - 9.94 dB
   * - ff_wcs
     - 5.4710 GHz
     - −2.30%
     - 0.38 dB
   * - ff_top
     - 5.5552 GHz
     - −0.80%
     - 4.17 dB

The tables hold no corner of the crossings, so the MIM share and the prediction are given at the three corners only. The notches at the three corners and at ss_cold, ff_hot and ff_top lie inside the window. Those at ss_bcs, +2.12%, and ff_wcs, −2.30%, lie outside it.

The MIM-share bounds are 2.6% (C2 doubled leaves the window at ff) to 6.6% (the notch stays inside at ss_bcs). The trap's share at tt, 11.0%, lies outside them. The block itself meets rejection_5g6 at every corner and crossing all the same, least at ff_wcs with 8.08 dB and at ss_bcs with 8.23 dB (section The crossings). The window and its bounds come from the one-resonator model at ss, and at ss_bcs and ff_wcs the block meets the row with its notch outside that window.

C2 doubled fails rejection_5g6 at tt, ss and ff, with 4.44, 4.53 and 4.14 dB, so the planted fault of the specification is caught at the corners where signoff judges it. It also fails at ss_cold, ff_hot, ff_wcs and ff_top, and at ss_bcs C2 doubled still meets rejection_5g6 with 9.94 dB. The predicted notch is equation 4 with Ceq above and the inductor model's effective inductance at the corner. It lies 1.50% to 2.02% above ngspice, within the 10% that fails the command.

The netlist
-----------

netlist/uwb_lna.spice is the block's hand-written netlist, one device a line. It includes design/uwb_lna.sizes.spice and takes every size from it as a parameter, so the file does not change when the sizer sizes the block again. The constant-gm reference is its own subcircuit, constant_gm, in the same file. The three stack MIMs are three instances, as the layout will draw them, and stack_count in the sizes file gives their number.

The sizer writes the sizes file first and then runs the netlist, so a failing run leaves the new sizes written. Before a run it checks that the netlist reads every size and no other parameter, and that each count of the sizes file matches the instances that read its width. The generated netlists of the study and the search stay in build/.

The netlist is read by these.

.. list-table::
   :header-rows: 1

   * - Reader
     - Runs
   * - ``okanotch size uwb_lna``
     - the gain budget, the noise cascade, the stage bias, K, the sp, noise and kick benches at the corners and crossings
   * - ``okanotch figures uwb_lna``
     - the sp, noise and kick benches at the corners and crossings, without sizing again
   * - ``signoff run signoff/uwb_lna.toml``
     - the sp and noise benches at tt, ss and ff, NF on 30 mismatch samples, as the schematic of every row
   * - tests/schematic.test
     - the sp bench at tt beside the generated netlist of the same sizes

ngspice 45 may resolve a nested include's relative path against the folder of an earlier include rather than the including file's. The sizer therefore writes the netlist's text into each deck with the include made absolute. Signoff includes the schematic with the project's inductor model first, and models/ and netlist/ lie side by side, so both folders give the same sizes file.

The block at the corners
------------------------

.. list-table:: uwb_lna as sized, tt / ss / ff
   :header-rows: 1

   * - Figure
     - Value
   * - S11 low band worst (dB)
     - −11.04 / −9.94 / −10.60
   * - S11 high band worst (dB)
     - −9.50 / −9.46 / −9.49
   * - S21 low band least (dB)
     - 14.35 / 14.50 / 13.55
   * - S21 high band least (dB)
     - 11.70 / 11.22 / 11.61
   * - NF low band worst (dB)
     - 4.53 / 4.97 / 4.13
   * - NF high band worst (dB)
     - 3.51 / 4.07 / 2.95
   * - NF 3.1, 4.75, 6.1 and 10.6 GHz at tt (dB)
     - 4.53, 2.84, 2.81, 3.51
   * - NF 3.1, 4.75, 6.1 and 10.6 GHz at ss (dB)
     - 4.97, 3.32, 3.30, 4.07
   * - NF 3.1, 4.75, 6.1 and 10.6 GHz at ff (dB)
     - 4.13, 2.35, 2.33, 2.95
   * - rejection_5g6 (dB)
     - 12.55 / 10.58 / 13.89
   * - rejection_2g4 (dB)
     - 12.60 / 10.31 / 10.05
   * - supply current (mA)
     - 7.24 / 7.25 / 6.87
   * - K least, to 20 GHz
     - 1.750 / 1.778 / 1.641

The block misses only the stretch row s12_both_bands at each corner. The NF figures are nominal, and the NF rows take 30 mismatch samples at each corner, which this command does not run. iip3_7g is not simulated. The NF cross-check of the noise bench against the sp bench's transfer gives −0.000 dB at each corner. The supply current at ff, 6.87 mA, holds the sink's 34.62 uA and the reference's 10.45 uA of the follower and reference benches.

The same run prints the front-end choice's design with its first-cut stages and passive trap. Against it the least S21 at tt, ss and ff rose from 4.01, 2.48 and 5.46 dB to 14.35, 14.50 and 13.55 dB in the low band, and from 1.69, 0.61 and 2.71 dB to 11.70, 11.22 and 11.61 dB in the high band. NF at 3.1 GHz fell from 6.39, 7.20 and 5.48 dB to 4.53, 4.97 and 4.13 dB, and the least K rose from 0.372, 0.551 and 0.221 to 1.750, 1.778 and 1.641.

The crossings
-------------

The sizer runs the sp and noise benches on netlist/uwb_lna.spice at the five crossings. Each crossing's deck takes its MOS corner, its passive corner, its temperature and its supply. ff_top is ff at −40 °C with bcs passives at 1.26 V, the top of the supply range.

.. list-table:: The block at the crossings
   :header-rows: 1

   * - Figure
     - ss_cold
     - ff_hot
     - ss_bcs
     - ff_wcs
     - ff_top
   * - MOS, passives, temperature, supply
     - ss, wcs, −40 °C, 1.2 V
     - ff, bcs, 85 °C, 1.14 V
     - ss, bcs, 85 °C, 1.2 V
     - ff, wcs, −40 °C, 1.2 V
     - ff, bcs, −40 °C, 1.26 V
   * - S11 low band worst (dB)
     - −8.18
     - −11.65
     - −10.75
     - −9.10
     - −10.91
   * - S11 high band worst (dB)
     - −9.49
     - −9.24
     - −9.71
     - −9.14
     - −9.52
   * - S21 low band least (dB)
     - 14.17
     - 13.69
     - 13.88
     - 13.86
     - 13.91
   * - S21 high band least (dB)
     - 10.59
     - 11.93
     - 10.14
     - 11.01
     - 11.94
   * - NF low band worst (dB)
     - 3.61
     - 5.68
     - 6.01
     - 3.40
     - 4.07
   * - NF high band worst (dB)
     - 3.05
     - 4.01
     - 4.16
     - 2.94
     - 2.89
   * - rejection_5g6 (dB)
     - 13.15
     - 12.46
     - 8.23
     - 8.08
     - 14.14
   * - rejection_2g4 (dB)
     - 11.25
     - 10.04
     - 10.39
     - 9.28
     - 10.04
   * - supply current (mA)
     - 5.01
     - 9.53
     - 8.57
     - 5.80
     - 7.16
   * - K least, to 20 GHz
     - 1.123
     - 2.526
     - 2.343
     - 1.180
     - 1.612
   * - cancelled share
     - 0.308
     - 0.329
     - 0.339
     - 0.311
     - 0.431
   * - rows missed
     - s12_both_bands
     - nf_low_band, s12_both_bands
     - nf_low_band, s12_both_bands
     - s12_both_bands
     - s12_both_bands

The NF at the crossings is nominal and is judged against the row's 5.5 dB, although the row itself takes 30 mismatch samples at tt, ss and ff. ff_hot and ss_bcs miss nf_low_band, with 5.68 and 6.01 dB. Every other binding row is met at every corner and crossing, and the stretch row s12_both_bands is missed at all of them. rejection_5g6 is least at ff_wcs, 8.08 dB, and at ss_bcs, 8.23 dB, against the sizer's aim of 9 dB. The supply current is greatest at ff_hot, 9.53 mA. These stay in the pending list as okanotch:crossings.

Signoff on the schematic
------------------------

signoff/uwb_lna.toml names netlist/uwb_lna.spice as the schematic of the cell uwb_lna, with the sp and noise benches, the project's inductor model and no layout yet. signoff judges each row as ROW/schematic at tt, ss and ff, and the NF rows on 30 fixed-seed mismatch samples at each corner. Each row itself fails because the block has no layout to extract, and each stays in the pending list with that reason. The verdict is SIGNOFF OPEN.

.. list-table:: Rows on the schematic, ``signoff run signoff/uwb_lna.toml``, tt / ss / ff
   :header-rows: 1

   * - Row
     - Limit
     - Figure
   * - s21_low_band (dB)
     - at least 10
     - 14.35 / 14.50 / 13.55
   * - s21_high_band (dB)
     - at least 10
     - 11.70 / 11.22 / 11.61
   * - nf_low_band (dB), greatest of 30 samples
     - at most 5.5
     - 4.77 / 5.17 / 4.40
   * - nf_high_band (dB), greatest of 30 samples
     - at most 5.5
     - 3.69 / 4.24 / 3.15
   * - s11_low_band (dB)
     - at most −8
     - −11.04 / −9.94 / −10.60
   * - s11_high_band (dB)
     - at most −8
     - −9.50 / −9.46 / −9.49
   * - rejection_5g6 (dB)
     - at least 8
     - 12.55 / 10.58 / 13.89
   * - rejection_2g4 (dB)
     - at least 6
     - 12.60 / 10.31 / 10.05
   * - supply_current (mA)
     - at most 10
     - 7.24 / 7.25 / 6.87
   * - s12_both_bands (dB), stretch
     - at most −30
     - −28.90 / −28.76 / −28.71
   * - stability_k, stretch
     - at least 1
     - 1.75 / 1.78 / 1.64

The schematic meets every binding row at every corner. The least NF samples are 4.40, 4.85 and 3.98 dB in the low band and 3.38, 3.95 and 2.83 dB in the high band, and the greatest sample lies 0.17 to 0.27 dB over the nominal NF of its band and corner (section The block at the corners). The stretch row s12_both_bands is missed, and iip3_7g has no bench yet.

Gain budget
-----------

The budget runs an ac analysis of the sized netlist with a 50 ohm source of 1 V emf and a 50 ohm load, and reads the node voltages at X, Z, gate5, D5 and RFOUT. Each stage is 20·log10 of the ratio of a node's magnitude to the one before it, the first from the available source voltage of 0.5 V, so the stages add up to S21. Each skirt is S21 without a trap less S21 with it. The 5.6 GHz trap is taken out whole, and the 2.4 GHz trap by replacing L1 with 100 kohm to VDD, so that M1's gate keeps its DC level.

.. list-table:: Gain budget at ss, dB
   :header-rows: 1

   * - GHz
     - source to X
     - X to Z
     - Z to gate5
     - gate5 to D5
     - D5 to RFOUT
     - S21
     - skirt 2.4
     - skirt 5.6
   * - 3.1
     - 1.65
     - 11.16
     - −1.59
     - 10.94
     - −3.65
     - 18.50
     - 0.01
     - 2.29
   * - 4.75
     - 0.81
     - 13.17
     - −1.02
     - 2.83
     - −1.29
     - 14.50
     - −0.59
     - 4.99
   * - 6.1
     - −1.02
     - 14.35
     - −0.96
     - −0.37
     - −0.41
     - 11.58
     - −0.13
     - 5.45
   * - 10.6
     - 0.52
     - 5.34
     - −1.32
     - 6.86
     - −0.19
     - 11.22
     - −0.10
     - −0.10

``okanotch size uwb_lna`` prints the same table at tt and ff. At ss the pair gives 11.16 to 14.35 dB up to 6.1 GHz and 5.34 dB at 10.6 GHz. The buffer gives 10.94 and 6.86 dB at 3.1 and 10.6 GHz, and 2.83 and −0.37 dB at 4.75 and 6.1 GHz, where the 5.6 GHz trap's skirt takes 4.99 and 5.45 dB.

Noise cascade
-------------

The cascade runs one noise analysis at ss at each band edge, with the source resistor held at 290 K. Each group's share is its output noise power over the source's, and the NF after a group holds the source and every group up to it. The NF after the last group must lie within 0.01 dB of the NF of the total output noise, or the command fails.

.. list-table:: Noise groups
   :header-rows: 1

   * - Group
     - Instances
   * - trap_2g4
     - M1, C1, L1
   * - input
     - C3, L3
   * - Rx
     - Rx, Ry
   * - Rf
     - Rf, Cf
   * - pair
     - M3, M4, Cx, Cy, Rbias3, Rbias4, L5, Rz
   * - buffer
     - M5, Cz, Rbias5, Ld, Cd, L8, Cout
   * - trap_5g6
     - L2, C2, M2, Cs, Msink
   * - bias
     - the reference, Mstage_copy, Mref, the Cbias and Cstack MIMs
   * - other
     - every other instance

.. list-table:: NF after the source and each group at ss, dB
   :header-rows: 1

   * - GHz
     - trap_2g4
     - input
     - Rx
     - Rf
     - pair
     - buffer
     - trap_5g6
     - bias
     - other
   * - 3.1
     - 1.39
     - 1.55
     - 1.58
     - 2.50
     - 4.84
     - 4.97
     - 4.97
     - 4.97
     - 4.97
   * - 4.75
     - 0.34
     - 0.55
     - 0.59
     - 1.56
     - 3.19
     - 3.31
     - 3.32
     - 3.32
     - 3.32
   * - 6.1
     - 0.25
     - 0.47
     - 0.52
     - 1.53
     - 3.02
     - 3.22
     - 3.30
     - 3.30
     - 3.30
   * - 10.6
     - 0.26
     - 0.53
     - 0.61
     - 1.84
     - 3.41
     - 4.07
     - 4.07
     - 4.07
     - 4.07

The pair adds the most at every edge, from 2.50 to 4.84 dB at 3.1 GHz. The bias and the other instances add nothing at two decimals.

Stage bias
----------

The stage bias runs an operating point at every corner and crossing. Headroom is VDS less VDSAT of each stacked device. The copy's current is also looked up in the sg13_lv_pmos table at its own VSG and VSD, and the tables hold no corner of the crossings, so that estimate is given at tt, ss and ff only. The command fails when a stacked device keeps less than 50 mV over VDSAT at ss, and every one keeps more.

.. list-table:: Stage bias
   :header-rows: 1

   * - Case
     - M3 headroom (mV)
     - M4 headroom (mV)
     - M5 headroom (mV)
     - Copy headroom (mV)
     - Reference branch (mA)
     - Stack (mA)
     - Copy from the table (mA)
     - Copy from ngspice (mA)
     - Supply (mA)
   * - tt
     - 286
     - 286
     - 447
     - 428
     - 0.1054
     - 7.089
     - 0.1077
     - 0.1054
     - 7.243
   * - ss
     - 244
     - 244
     - 463
     - 371
     - 0.1095
     - 7.090
     - 0.1113
     - 0.1095
     - 7.248
   * - ff
     - 335
     - 335
     - 436
     - 490
     - 0.0960
     - 6.728
     - 0.0966
     - 0.0960
     - 6.870
   * - ss_cold
     - 302
     - 302
     - 529
     - 421
     - 0.0719
     - 4.904
     - no table
     - 0.0719
     - 5.008
   * - ff_hot
     - 218
     - 218
     - 357
     - 380
     - 0.1428
     - 9.323
     - no table
     - 0.1428
     - 9.530
   * - ss_bcs
     - 207
     - 207
     - 469
     - 338
     - 0.1332
     - 8.383
     - no table
     - 0.1332
     - 8.574
   * - ff_wcs
     - 364
     - 364
     - 433
     - 514
     - 0.0789
     - 5.681
     - no table
     - 0.0789
     - 5.798
   * - ff_top
     - 385
     - 385
     - 442
     - 547
     - 0.0980
     - 7.019
     - no table
     - 0.0980
     - 7.164

The reference branch is Mref's current, which the copy feeds, and the stack is M5's current, which the pair carries too.

Stability
---------

Each case runs an sp sweep of 1991 points from 0.1 to 20 GHz with 50 ohm ports and forms Rollett's K from the S-parameters. K is below 1 nowhere from 0.1 to 20 GHz at any corner or crossing with an ideal supply, so the stretch row stability_k is met. K judges only the ports, and section Kick judges the inner nodes. The block holds no decoupling between VDD and VSS, and VDD is the AC ground of L1, Ld and M2's drain, so VDD must be held at AC ground at the block's pins. Through a supply lead with no decoupling there the block oscillates.

.. list-table:: Least K
   :header-rows: 1

   * - Case
     - Least K
     - At (GHz)
   * - tt
     - 1.750
     - 3.78
   * - ss
     - 1.778
     - 3.79
   * - ff
     - 1.641
     - 3.75
   * - ss_cold
     - 1.123
     - 3.52
   * - ff_hot
     - 2.526
     - 4.03
   * - ss_bcs
     - 2.343
     - 4.04
   * - ff_wcs
     - 1.180
     - 3.49
   * - ff_top
     - 1.612
     - 3.74

Kick
----

The loss-cancelled trap is a negative resistance in series with L2, and K judges only the ports, so a resonance inside the block could ring on or grow while K holds. benches/uwb_lna_kick.spice checks the inner nodes. From the operating point, with 50 ohm at both ports, it drives 1 mA for 40 ps, with 10 ps edges, into D5 at 0.2 ns and into Z at 10.2 ns. It measures the peak-to-peak voltage of the kicked node over five periods of 5.6 GHz (178.57 ps) from one period after the kick ends, and again over five periods from 41 periods after it.

The ringing decays when the late peak-to-peak is at most half the early one, so a ring at 5.6 GHz whose Q is above about 180 fails. An early peak-to-peak under 1 mV shows that the kick did not reach the node, and the check fails. The sizer fails where the ringing does not decay at either node at any corner or crossing.

.. list-table:: Kick, ``okanotch size uwb_lna``
   :header-rows: 1

   * - Case
     - D5 early (mV)
     - D5 late (uV)
     - Z early (mV)
     - Z late (uV)
     - Decays
   * - tt
     - 29.099
     - 0.0034
     - 6.904
     - 1.4769
     - yes
   * - ss
     - 27.000
     - 0.0030
     - 6.312
     - 1.3574
     - yes
   * - ff
     - 32.198
     - 0.0032
     - 7.706
     - 1.8509
     - yes
   * - ss_cold
     - 30.990
     - 0.0017
     - 8.049
     - 1.5620
     - yes
   * - ff_hot
     - 27.540
     - 0.0057
     - 5.987
     - 1.6982
     - yes
   * - ss_bcs
     - 29.208
     - 0.0053
     - 6.054
     - 1.9123
     - yes
   * - ff_wcs
     - 29.966
     - 0.0020
     - 8.007
     - 1.3749
     - yes
   * - ff_top
     - 32.072
     - 0.0033
     - 7.819
     - 1.8398
     - yes

The ringing at D5 falls by about seven orders of magnitude over 40 periods, and that at Z by more than three.

Tests
-----

tests/trap.test holds the reference, the share's bounds, the skirt and the balance's golden-section search.

.. list-table::
   :header-rows: 1

   * - Test
     - Holds
   * - trap-reference-hand, -ratio-one, -garbled
     - the weak-inversion expression against a hand calculation, and a ratio of 1 and a garbled resistance, which fail
   * - trap-reference-corners
     - ngspice's gm·R of the unit device within 10% of ln K at tt, and the copy current at ss and ff within 15% of tt's
   * - trap-startup-step
     - the settling time of a bias that steps at 5 us, which must be one sample after the step
   * - trap-startup-within, -past, -early, -late, -missing
     - the start-up judgement at 0.9% and 1.1% from the operating point, just before and after half the transient, and without a settling time
   * - trap-bound-ff-past, -ss-past, -inside
     - a share of 0.5001 in either order of corners, and 0.4999
   * - trap-samples-worst-first, -worst-last, -summary
     - the worst sample found first, last and out of order
   * - trap-negative-first, -last, -garbled
     - a net resistance of zero or below, found in either order, and a garbled one
   * - trap-row-quality, trap-ceiling-hand, -swapped, -garbled
     - the effective Q and the Q ceiling against hand calculations, with the corners swapped and with a garbled share
   * - trap-crossing-missing, trap-crossing-header
     - a crossing missing from the sp figures, which fails, and the corner lines of a crossing's deck
   * - trap-skirt-hand, -eight, -garbled, -negative
     - the one-trap expression against hand calculations, and refused inputs
   * - trap-golden-inside, -either-side, -start, -rounds, -garbled
     - a peak inside the bracket, found within 0.2% after six rounds of seven trials, peaks below and above the start, a peak at the start, which keeps the start, and fewer than two rounds and a trial without its value, which fail

tests/gain.test holds the MIM bound, the search's margins, their comparison and its steps, the limits and the pick of the L2 choice, the reactance expression, stability, headroom and the netlists without a trap.

.. list-table::
   :header-rows: 1

   * - Test
     - Holds
   * - gain-mim-largest, -past, -sizes, -garbled, -square
     - a 75 x 75 um MIM, which passes, and one of 75.01 x 75 um, which fails, a sizes dict whose MIM past the bound is named, a MIM without a width, and a capacitance too large for one MIM
   * - gain-margins-senses, -noise, -missing, -garbled, -sense
     - the margins of a least and a greatest figure, an NF aim read from the noise figures, and refused figures and senses
   * - gain-least-order, -equal, -none
     - the least margin in either order, the first of equal ones, and no margins
   * - gain-better-least, -next, -step, -counts
     - a raised least margin, which wins either way round, a next margin that decides with the least within the step, margins within the step, which do not win, and margins of unequal counts, which fail
   * - gain-neighbours-ends, -off
     - a lever at the end of its ladder, which steps one way only, and a lever off its ladder, which fails
   * - gain-limits-at, -rejection, -s11, -upper, -lower, -cancelled, -resonance, -missing
     - every limit of the L2 choice met exactly and each one just missed, and figures without the self-resonance
   * - gain-pick-smallest, -lift, -rows, -row-edge, -fewest, -missing, -none
     - the smallest candidate within every limit that lifts 6.1 GHz, the most lift in either order when none lifts, a block that meets every row where no candidate is within every limit, a row margin just under zero, which does not count as met, the fewest misses and the first of equal ones, and a candidate without its row margin and no judged candidate, which fail
   * - gain-worst-order, -equal, -missing
     - the least rejection in either order, the first named of equal ones, and a case without its figure
   * - gain-lift-order, -missing
     - a lift above and below zero, and figures without 10.6 GHz
   * - gain-reactance-hand, -below, -zero
     - the reactance expression against a hand calculation, 6.836 dB at 6.1 GHz for 33 ohm and 2.8 nH at 5.6 GHz, the same skirt for x of either sign, and x of zero, which fails
   * - gain-stable-span, -order, -above, -garbled, -empty
     - the least K, its frequency and the span below 1, the least of unequal minima in either order, K of exactly 1, and refused points
   * - gain-stable-pad
     - K of a matched 6 dB pad from the stability run and from the sp bench, against 2.1161 by hand, which runs ngspice
   * - gain-headroom-past, -missing
     - a device 1 mV under 50 mV, which is named, one at 50 mV, which is not, and an operating point without M5
   * - gain-without-missing, gain-without-l1
     - a netlist short of one of the 5.6 GHz trap's instances, which fails, and L1 replaced by 100 kohm to VDD

tests/budget.test holds the gain budget and the noise cascade against hand calculations on small decks in tests/cases/budget, and refused logs. budget-gain-hand, budget-noise-hand and budget-noise-order run ngspice.

.. list-table::
   :header-rows: 1

   * - Test
     - Holds
   * - budget-gain-hand
     - the stage gains and their sum for two VCCS stages between resistive sections, within 0.05 dB of a hand calculation at every band edge
   * - budget-gain-unequal
     - that the hand calculation's stages are unequal and none is 0 dB, so that a swapped or dropped stage shows
   * - budget-gain-missing, -garbled, -zero, -port
     - a log without one node voltage, a garbled voltage, a voltage of zero, and a chain that names a port
   * - budget-noise-hand
     - the groups' shares and the cascade for resistors around a unity VCVS at ss 85 °C behind a 290 K source, within 0.05 dB of a hand calculation
   * - budget-noise-order
     - the other order of the groups, which changes the intermediate NF by more than 1 dB but not the total
   * - budget-noise-log
     - the cascade of a written log against a hand calculation
   * - budget-noise-member, -source, -garbled, -open
     - a group member without a noise vector, a log without the source's contribution, a garbled log, and contributions that fall short of the total

tests/schematic.test holds the sizes file, the check that the netlist reads every size, the sizes text read back, and the hand-written netlist against the generated one. The sp runs and schematic-run-size-not-set run ngspice.

.. list-table::
   :header-rows: 1

   * - Test
     - Holds
   * - schematic-sizes-count, -value, -garbled, -value-garbled, -twice, -empty, -missing
     - the 99 sizes and M4's width read from the committed file, and a line that is not .param, a value that is no number, a size set twice, a file without sizes and a missing file, which fail
   * - schematic-reads, -schematic
     - netlist/uwb_lna.spice reads every size, and the sizer's path to it
   * - schematic-reads-size-not-read, -size-not-set, -count, -count-more, -no-include, -missing
     - a netlist that writes M4's width as a number, a sizes file without it, a stack count one under and one over the three instances, a netlist that does not include the sizes file, and a missing netlist, which fail
   * - schematic-run-size-not-set
     - the sp bench on a copy whose sizes file lacks M4's width, which ngspice fails
   * - schematic-parse-again, -keys, -garbled, -unknown, -count, -length, -no-arrangement
     - the sizes read back write the same text, with the keys' case and units kept, and refused lines
   * - schematic-sp-s21-EDGE, schematic-sp-s11-EDGE, schematic-sp-idd
     - S21 and S11 at 3.1, 4.75, 6.1 and 10.6 GHz at tt of the hand-written netlist and of study::netlist's netlist of the same sizes, within 0.01 dB, and their supply currents within 0.01 mA

tests/kick.test holds the kick's judgement on stand-in cells in tests/cases/kick, whose D5 and Z are each a 1 nH, 0.80772 pF tank at 5.6 GHz with a parallel resistor. The kick-damped and kick-growing tests run ngspice.

.. list-table::
   :header-rows: 1

   * - Test
     - Holds
   * - kick-damped-d5, -z
     - the late over early peak-to-peak of a 2.5 kohm and a 5 kohm tank within 1% of exp(−40T/2RC), 0.1706 and 0.4130 by hand
   * - kick-damped-passes
     - tanks with positive damping at both nodes, which decay
   * - kick-growing-d5-fails, -d5-ratio, -z-fails
     - a −2.5 kohm tank at D5 or a −5 kohm tank at Z, each beside a decaying one, which fail, and the growth at D5 within 2% of 5.863 by hand
   * - kick-limit-at, -past-d5, -past-z, -variable
     - a late peak-to-peak of exactly half the early one, which decays, 0.50005 of it at either node, which does not, and the limit as one variable
   * - kick-ringing-at, -under
     - an early peak-to-peak of exactly 1 mV, which is judged, and 0.999 mV, which fails
   * - kick-missing-figure, -garbled-figure, -log-without-measurement
     - figures without Z's late peak-to-peak, a figure of nan, and a log without the late measurement at Z, which fail
   * - kick-bench-kind
     - the kick bench is known by its file name
