Gain
====

The front-end choice put uwb_lna's 5.6 GHz trap at the buffer's drain (doc Front-end study, section Choice). ``okanotch size uwb_lna`` stacks the buffer on the noise-cancelling pair and sizes the gain stages by a search over their levers. It then chooses L2 with the stages, sizes the loss-cancelled trap on that L2, runs the block at the corners and crossings, prints its gain budget, noise cascade, stage bias and stability, and writes design/uwb_lna.sizes.spice. The design intent is in the plan, section Gain.

Every figure in this document comes from one run of ``okanotch size uwb_lna`` on the committed sources, the run that wrote the committed design/uwb_lna.sizes.spice.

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
     - rppd w = 1 um, l = 4.4 um (1200 ohm)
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
     - cap_cmim 6.27 x 6.27 um (60 fF)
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

The search starts from the stacked probe point of the plan (section Gain) and carries that probe's trap, a 3.5 nH L2 (w = 12 um, s = 5 um, d = 93 um, nr_r = 4), M2 of 25 fingers, 0.32 pF at its source, a sink of 10 copy fingers and C2 of 4.26 x 4.26 um. Eleven levers move on ladders. The chokes keep their width, spacing and four turns, and the search moves their inner diameter d.

.. list-table:: Levers
   :header-rows: 1

   * - Lever
     - Unit
     - Ladder
     - Start
     - Found
   * - current
     - 4/1 um fingers of Mstage_copy
     - 21, 23, 25, 27, 29, 31, 33, 35, 37, 39
     - 27
     - 29
   * - Rf
     - ohm
     - 300, 330, 360, 400, 440, 480, 530, 600, 660, 730
     - 600
     - 440
   * - M4
     - 10 um fingers
     - 12, 14, 16, 18, 20, 22, 24, 26
     - 18
     - 18
   * - M3
     - 10 um fingers
     - 2, 3, 4, 5, 6, 7, 8, 10
     - 5
     - 5
   * - M5
     - 10 um fingers
     - 9, 11, 13, 15, 17, 19, 21, 23
     - 15
     - 17
   * - Rz
     - ohm
     - 600, 800, 1000, 1200, 1500, 1800, 2400
     - 1200
     - 1200
   * - L8
     - nH at 6.1 GHz
     - 0.3, 0.35, 0.4, 0.49, 0.6, 0.7, 0.85
     - 0.49
     - 0.49
   * - Cout
     - pF
     - 0.4, 0.5, 0.6, 0.7, 0.85, 1.0, 1.2
     - 0.7
     - 0.7
   * - Cd
     - fF
     - 30, 45, 60, 80, 100, 130
     - 60
     - 60
   * - Z
     - d of L5 in um (w = 5 um, s = 3 um)
     - 56, 60, 65, 70, 75, 80, 86
     - 70
     - 86
   * - D5
     - d of Ld in um (w = 10 um, s = 2 um)
     - 90, 95, 100, 105.36, 110, 115, 120
     - 105.36
     - 105.36

Each aim is a set of cases, a figure and a bound. The aims at ss are the stages' targets. The others are the specification's rows, with 1 dB to spare on the rejections and the supply current held at 9.5 mA against the row's 10 mA. The rejections at the crossings are not aims, because C2 is centred again after the search (section The choice of L2).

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
   * - tt, ss, ff
     - rejection_2g4
     - 7 dB or more
   * - tt, ss, ff
     - K least, to 20 GHz
     - 1 or more
   * - ff, ff_hot, ff_top
     - supply current
     - 9.5 mA or less

A margin is the figure less its bound for a least figure, and the bound less the figure for a greatest one. The search raises the least margin over all aims. Each trial runs the sp bench at tt, ss, ff and the five crossings and the noise bench at ss. A pass tries one step either way on every lever and takes the trial with the largest least margin, if it raises the least margin by more than 0.01 in the aims' units. The search stops at the first pass without such a step, or after 12 passes.

The run took 1755 ngspice runs. Eight passes took a step and the ninth found none.

.. list-table:: Path of the search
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

The least margin of the point found is −0.04, on the supply current at ff_hot against 9.5 mA. The sized block draws 9.54 mA there (section The crossings), within the row's 10 mA. Z ends at the top of its ladder.

The choice of L2
----------------

The sizer tries each L2 of the ladder 2.8, 3.2, 3.5 and 4.0 nH on the searched stages. Each is a spiral sized for its inductance at 5.6 GHz with a self-resonance of 14 GHz or above, and each gets its own trap.

#. M2 is scaled from the probe's 25 fingers at 3.5 nH in inverse proportion to L2, at least 4 fingers, and Cs with it at 0.32 pF per 25 fingers.
#. C2 is tuned to 5.6 GHz at tt on the follower bench, and M2's fingers are set once so that C2 holds 10% of Ceq2 at tt with Ceq2 kept, toward the fault's lower bound.
#. The sink is walked from an estimate and C2 is centred in the window, as for the sized trap (sections The cancelled share and Window, MIM share and C2 doubled).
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

The lift is S21 at 6.1 GHz at ss less the least of S21 at 3.1, 4.75 and 10.6 GHz there. Of the candidates within every limit the sizer takes the smallest whose lift is not negative. Without one, it takes the candidate within every limit with the most lift. When no candidate is within every limit, it takes the one that misses the fewest, the smaller L2 on a tie.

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
     - 5.80 / 2.61
     - 5.81 / 6.45
     - −0.04
   * - 3.2
     - 11, 2.5, 83.88, 4
     - 14.15
     - 28
     - 24.1
     - 4.96 / 1.96
     - 5.29 / 5.80
     - +0.50
   * - 3.5
     - 12, 3.5, 91.24, 4
     - 14.02
     - 26
     - 23.3
     - 4.75 / 1.80
     - 4.75 / 5.28
     - +1.06
   * - 4.0
     - 10, 5, 105.36, 4
     - 14.11
     - 22
     - 20.4
     - 4.30 / 1.48
     - 4.37 / 4.77
     - +1.46

.. list-table:: The candidates against the limits
   :header-rows: 1

   * - L2 (nH)
     - Worst rejection_5g6
     - S11 high band at ff / ff_wcs (dB)
     - Passive branch alone, rejection_5g6 at tt, ss, ff (dB)
     - Limits missed
   * - 2.8
     - 8.36 dB at ff_wcs
     - −9.33 / −8.95
     - 11.41, 9.64, 12.37, meets the row
     - rejection_5g6 8.36 dB at ff_wcs
   * - 3.2
     - 8.06 dB at ss_bcs
     - −9.29 / −8.91
     - 9.51, 8.01, 10.99, meets the row
     - rejection_5g6 8.06 dB at ss_bcs, MIM share 10.8% outside 2.7% to 5.7%
   * - 3.5
     - 7.07 dB at ff_wcs
     - −9.27 / −8.89
     - 8.75, 7.48, 9.87, misses the row
     - rejection_5g6 7.07 dB at ff_wcs, MIM share 9.7% outside 1.5% to −3.4%
   * - 4.0
     - 6.58 dB at ff_wcs
     - −9.25 / −8.87
     - 6.94, 5.80, 8.21, misses the row
     - rejection_5g6 6.58 dB at ff_wcs, MIM share 11.6% outside 0.3% to −16.3%

No L2 meets every limit of the choice. The 2.8 nH spiral misses one, rejection_5g6 of 8.36 dB at ff_wcs against the 9 dB aim, and the others miss two, so the sizer chose 2.8 nH. That rejection still meets the row's 8 dB, and the spiral's passive branch alone meets rejection_5g6 at tt, ss and ff. Its lift is −0.04 dB. The larger spirals lift 6.1 GHz more, but they lose depth at the crossings, and their MIM-share bounds narrow until the upper bound lies below the lower at 3.5 and 4.0 nH.

The reactance expression, 10·log10(1 + (Rn/(x·ω0·L2))²), takes the branch as its reactance alone across D5's resistance Rn at 5.6 GHz, and the one-trap expression (section The skirt) adds the branch's loss. Both are far from ngspice at 4.75 GHz, where the buffer's drain is not resistive. ``okanotch::choice::Node`` on the block as sized with the branch taken out gives D5 as 34.6 − j18.8 ohm at 4.75 GHz at ss, against 31.4 − j15.0 ohm at 5.6 GHz, and the expressions take the node as a resistance. On the chosen spiral at ss, ngspice's skirt at 4.75 GHz is 5.80 dB against 3.07 dB from the one-trap expression and 2.61 dB from the reactance expression. At 6.1 GHz they are nearer, 5.81 dB from ngspice against 7.07 and 6.45 dB. The skirt table below gives every corner and crossing.

The 5.6 GHz trap
----------------

A passive trap at D5 cannot give 8 dB of rejection relative to the band edges without taking most of the gain at 6.1 GHz, so the trap takes a loss-cancelled form whose effective Q is higher than its spiral's.

L2 runs from the buffer's drain D5 to M2's gate. M2 is a source follower in weak inversion with its drain at VDD, Cs from its source to VSS, and a sink from its source to VSS. C2 from M2's gate to VSS, M2's Cgd to its AC-grounded drain, its Cgb, and its Cgs in series with Cs resonate with L2 at the notch. The follower's gm presents −gm/(ω²·Cgs·Cs) in series with the branch, which removes part of the spiral's loss. The sink is a mirror of a constant-gm reference, so every current of the trap, M2's included, comes from a mirror. M2's gate takes its DC level from D5 through L2 and needs no divider.

.. list-table:: The trap as sized
   :header-rows: 1

   * - Part
     - Size
   * - L2
     - the L2 choice's 2.8 nH spiral, w = 17 um, s = 2 um, d = 131.07 um, nr_r = 3
   * - C2
     - cap_cmim 4.665 x 4.665 um
   * - M2
     - sg13_lv_nmos, 32 fingers of 10 um, L = 0.13 um
   * - Cs
     - cap_cmim 16.47 x 16.47 um
   * - sink
     - sg13_lv_nmos, 9 fingers of 2 um, L = 1 um, a copy of the reference's copy device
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
   * - 9
     - 0.484
     - 25.2
   * - 10
     - 0.543
     - 26.2

The walk started at 10 fingers, past the bound, and fell to 9 fingers, which it took. The share bound stops the walk before the effective Q at ss reaches 30. With the cancellation scaled until the nominal share at ff meets the bound, mismatch aside, the effective Q at ss is at most 26.9. The share's spread from ss to ff sets that ceiling. The passive resistance falls from 5.549 ohm at ss to 4.497 ohm at ff, and the cancellation rises from 1.497 to 1.933 ohm, because M2's gm follows 1/R of the reference's rppd, 22.93 kohm at ss against 18.39 kohm at ff.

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
     - 5.065
     - 3.401
     - 0.329
     - 20.1
     - 30.0
     - 5.5824
     - 41.04
   * - ss
     - 5.549
     - 4.052
     - 0.270
     - 18.4
     - 25.2
     - 5.6193
     - 41.23
   * - ff
     - 4.497
     - 2.564
     - 0.430
     - 22.6
     - 39.6
     - 5.5389
     - 38.95
   * - ss_cold
     - 4.551
     - 3.100
     - 0.319
     - 22.4
     - 32.8
     - 5.5818
     - 27.33
   * - ff_hot
     - 5.493
     - 3.549
     - 0.354
     - 18.6
     - 28.8
     - 5.5804
     - 55.05
   * - ss_bcs
     - 5.701
     - 3.647
     - 0.360
     - 18.1
     - 28.3
     - 5.7063
     - 49.14
   * - ff_wcs
     - 4.367
     - 2.948
     - 0.325
     - 23.1
     - 34.2
     - 5.4537
     - 32.71
   * - ff_top
     - 4.500
     - 2.489
     - 0.447
     - 22.6
     - 40.8
     - 5.5409
     - 40.44

Over the 30 samples at ff the net resistance ran from 2.327 to 2.710 ohm, the share from 0.400 to 0.481 and the effective Q from 37.5 to 43.6, with the sink's current from 36.20 to 43.76 uA. The worst share, 0.481 at ff_sample14, is within the bound of 0.5, and the net resistance is positive everywhere.

The share's spread is the point of the constant-gm sink. An rppd-referenced sink, a diode of ten copy fingers under an rppd of l = 89.89 um that gives the same sink current at tt, cancels a share of 0.237 at ss and 0.517 at ff, 2.18 times. The constant-gm sink gives 0.270 and 0.430, 1.59 times.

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
     - 30.75
     - 9.04
     - 6.16
     - 3.12
     - 2.73
     - 4.94
     - 6.40
     - 5.88
   * - ss
     - 31.36
     - 7.74
     - 5.80
     - 3.07
     - 2.61
     - 5.81
     - 7.07
     - 6.45
   * - ff
     - 30.58
     - 11.92
     - 6.72
     - 3.24
     - 2.96
     - 4.05
     - 5.76
     - 5.39
   * - ss_cold
     - 31.85
     - 10.27
     - 6.17
     - 3.24
     - 2.89
     - 5.22
     - 6.59
     - 6.12
   * - ff_hot
     - 29.96
     - 8.44
     - 6.21
     - 3.03
     - 2.63
     - 4.68
     - 6.23
     - 5.69
   * - ss_bcs
     - 31.41
     - 8.61
     - 5.76
     - 2.64
     - 2.20
     - 7.18
     - 8.39
     - 7.74
   * - ff_wcs
     - 30.72
     - 10.42
     - 6.87
     - 3.86
     - 3.59
     - 3.44
     - 4.98
     - 4.67
   * - ff_top
     - 30.38
     - 12.21
     - 6.66
     - 3.19
     - 2.92
     - 4.01
     - 5.73
     - 5.38

At 4.75 GHz ngspice's skirt lies 2.73 to 3.48 dB above the one-trap expression and 3.19 to 3.76 dB above the reactance expression, where D5 is not resistive (section The choice of L2). At 6.1 GHz both expressions lie above ngspice, the one-trap expression by 1.21 to 1.72 dB and the reactance expression by 0.56 to 1.37 dB. Where the notch sits high, as at ss_bcs, the skirt at 6.1 GHz grows to 7.18 dB, and where it sits low, as at ff_wcs, the skirt at 4.75 GHz grows to 6.87 dB.

Window, MIM share and C2 doubled
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The window is derived as for the passive trap (doc Front-end study, section Notch window and MIM share), with the follower branch's net resistance and inductance at ss in the one-resonator model. The first window, from the branch as walked, sets the tt notch. C2 is tuned so that the branch's resonance at tt sits where the spread of the corners and crossings about tt leaves equal margins to both edges. The crossings are part of that spread because ss transistors with bcs passives raise the branch's resonance above tt's and ff transistors with wcs passives lower it, 5.7063 and 5.4537 GHz against 5.5824 GHz in the branch table.

The MIM share of Ceq is C2 over C2 + Cgd + Cgb + Cgs·Cs/(Cgs + Cs), the device capacitances from the corner's tables at M2's current, entered at that current because the follower's source sits above the bulk. The bounds follow the passive trap's rules. The lower bound is judged at tt, ss and ff, where signoff judges the fault. The upper bound is judged at the corners and the crossings, each crossing taking the MIM spread of the corner with its passive corner, ss_bcs that of ff and ff_wcs that of ss.

With the centred trap's loss at ss the window is −2.83% to +2.11%, with a peak of 13.06 dB at −0.25%. The corners' and crossings' spread is −2.29% to +2.20% about tt, and C2 puts the branch at tt at −0.31% from 5.6 GHz, the centre of the window for that spread.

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
     - 5.5798 GHz
     - −0.36%
     - 11.9%
     - 5.6747 GHz
     - +1.70%
     - 4.04 dB
   * - ss
     - 5.6166 GHz
     - +0.30%
     - 13.3%
     - 5.6985 GHz
     - +1.46%
     - 4.48 dB
   * - ff
     - 5.5368 GHz
     - −1.13%
     - 10.6%
     - 5.6467 GHz
     - +1.99%
     - 3.19 dB

.. list-table:: The notch at the crossings
   :header-rows: 1

   * - Crossing
     - Notch
     - Offset
     - rejection_5g6, C2 doubled
   * - ss_cold
     - 5.5794 GHz
     - −0.37%
     - 3.41 dB
   * - ff_hot
     - 5.5783 GHz
     - −0.39%
     - 4.50 dB
   * - ss_bcs
     - 5.7034 GHz
     - +1.85%
     - 9.81 dB
   * - ff_wcs
     - 5.4514 GHz
     - −2.65%
     - −0.52 dB
   * - ff_top
     - 5.5390 GHz
     - −1.09%
     - 3.25 dB

The tables hold no corner of the crossings, so the MIM share and the prediction are given at the three corners only. Every notch lies inside the window.

The MIM-share bounds are 3.5% (C2 doubled leaves the window at ff) to 15.7% (the notch stays inside at ff_wcs), and the share at tt, 11.9%, lies inside them. C2 doubled fails rejection_5g6 at tt, ss and ff, so the planted fault of the specification is caught at the corners. It also fails at every crossing but ss_bcs, where C2 doubled still meets rejection_5g6 with 9.81 dB. The predicted notch is equation 4 with Ceq above and the inductor model's effective inductance at the corner. It lies 1.46% to 1.99% above ngspice, within the 10% that fails the command.

The block at the corners
------------------------

.. list-table:: uwb_lna as sized, tt / ss / ff
   :header-rows: 1

   * - Figure
     - Value
   * - S11 low band worst (dB)
     - −10.67 / −9.69 / −10.20
   * - S11 high band worst (dB)
     - −9.32 / −9.27 / −9.33
   * - S21 low band least (dB)
     - 13.31 / 13.48 / 12.47
   * - S21 high band least (dB)
     - 11.57 / 11.04 / 11.49
   * - NF 3.1, 4.75, 6.1 and 10.6 GHz at tt (dB)
     - 4.54, 2.85, 2.82, 3.51
   * - NF 3.1, 4.75, 6.1 and 10.6 GHz at ss (dB)
     - 4.98, 3.33, 3.30, 4.08
   * - NF 3.1, 4.75, 6.1 and 10.6 GHz at ff (dB)
     - 4.14, 2.36, 2.34, 2.96
   * - rejection_5g6 (dB)
     - 14.33 / 12.79 / 14.53
   * - rejection_2g4 (dB)
     - 11.73 / 9.48 / 9.08
   * - supply current (mA)
     - 7.25 / 7.25 / 6.87
   * - K least, to 20 GHz
     - 1.851 / 1.882 / 1.740

The block misses only the stretch row s12_both_bands at each corner. The NF figures are nominal, and the NF rows take 30 mismatch samples at each corner, which this command does not run. iip3_7g is not simulated. The NF cross-check of the noise bench against the sp bench's transfer gives −0.000 dB at each corner. The supply current at ff, 6.87 mA, holds the sink's 38.95 uA and the reference's 10.45 uA of the follower and reference benches.

The same run prints the front-end choice's design with its first-cut stages and passive trap. Against it the least S21 at tt, ss and ff rose from 4.01, 2.48 and 5.46 dB to 13.31, 13.48 and 12.47 dB in the low band, and from 1.69, 0.61 and 2.71 dB to 11.57, 11.04 and 11.49 dB in the high band. NF at 3.1 GHz fell from 6.39, 7.20 and 5.48 dB to 4.54, 4.98 and 4.14 dB, and the least K rose from 0.372, 0.551 and 0.221 to 1.851, 1.882 and 1.740.

The crossings
-------------

The sizer runs the sp bench on the schematic at the five crossings. Each crossing's deck takes its MOS corner, its passive corner, its temperature and its supply. ff_top is ff at −40 °C with bcs passives at 1.26 V, the top of the supply range.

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
     - −7.94
     - −11.36
     - −10.48
     - −8.78
     - −10.49
   * - S11 high band worst (dB)
     - −9.29
     - −9.10
     - −9.55
     - −8.95
     - −9.36
   * - S21 low band least (dB)
     - 13.07
     - 12.70
     - 12.90
     - 12.72
     - 12.84
   * - S21 high band least (dB)
     - 10.45
     - 11.81
     - 9.45
     - 10.87
     - 11.82
   * - rejection_5g6 (dB)
     - 14.61
     - 14.45
     - 9.79
     - 8.36
     - 14.76
   * - rejection_2g4 (dB)
     - 10.34
     - 9.19
     - 9.49
     - 8.41
     - 9.08
   * - supply current (mA)
     - 5.01
     - 9.54
     - 8.58
     - 5.80
     - 7.17
   * - K least, to 20 GHz
     - 1.208
     - 2.653
     - 2.473
     - 1.260
     - 1.708
   * - cancelled share
     - 0.319
     - 0.354
     - 0.360
     - 0.325
     - 0.447
   * - rows missed
     - s11_low_band, s12_both_bands
     - none
     - s21_high_band, s12_both_bands
     - s12_both_bands
     - s12_both_bands

ss_cold misses s11_low_band at −7.94 dB and ss_bcs misses s21_high_band at 9.45 dB. Every crossing meets rejection_5g6, rejection_2g4 and supply_current. rejection_5g6 is least at ff_wcs, 8.36 dB against the sizer's aim of 9 dB, and the supply current is greatest at ff_hot, 9.54 mA. These stay in the pending list as okanotch:crossings. The NF bench is not run at the crossings.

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
     - 1.67
     - 10.88
     - −1.51
     - 10.31
     - −3.65
     - 17.69
     - 0.06
     - 2.88
   * - 4.75
     - 0.87
     - 13.15
     - −0.97
     - 1.73
     - −1.29
     - 13.48
     - −0.61
     - 5.80
   * - 6.1
     - −1.01
     - 14.35
     - −0.94
     - −0.94
     - −0.41
     - 11.04
     - −0.14
     - 5.81
   * - 10.6
     - 0.49
     - 5.32
     - −1.31
     - 6.77
     - −0.19
     - 11.08
     - −0.10
     - −0.19

``okanotch size uwb_lna`` prints the same table at tt and ff. At ss the pair gives 10.88 to 14.35 dB up to 6.1 GHz and 5.32 dB at 10.6 GHz. The buffer gives 10.31 and 6.77 dB at 3.1 and 10.6 GHz, and 1.73 and −0.94 dB at 4.75 and 6.1 GHz, where the 5.6 GHz trap's skirt takes 5.80 and 5.81 dB.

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
     - 4.85
     - 4.98
     - 4.98
     - 4.98
     - 4.98
   * - 4.75
     - 0.34
     - 0.55
     - 0.59
     - 1.56
     - 3.19
     - 3.31
     - 3.33
     - 3.33
     - 3.33
   * - 6.1
     - 0.25
     - 0.47
     - 0.52
     - 1.53
     - 3.02
     - 3.23
     - 3.30
     - 3.30
     - 3.30
   * - 10.6
     - 0.26
     - 0.53
     - 0.61
     - 1.84
     - 3.41
     - 4.08
     - 4.08
     - 4.08
     - 4.08

The pair adds the most at every edge, from 2.50 to 4.85 dB at 3.1 GHz. The bias and the other instances add nothing at two decimals.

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
     - 7.247
   * - ss
     - 244
     - 244
     - 463
     - 371
     - 0.1095
     - 7.090
     - 0.1113
     - 0.1095
     - 7.253
   * - ff
     - 335
     - 335
     - 436
     - 490
     - 0.0960
     - 6.728
     - 0.0966
     - 0.0960
     - 6.874
   * - ss_cold
     - 302
     - 302
     - 529
     - 421
     - 0.0719
     - 4.904
     - no table
     - 0.0719
     - 5.011
   * - ff_hot
     - 218
     - 218
     - 357
     - 380
     - 0.1428
     - 9.323
     - no table
     - 0.1428
     - 9.536
   * - ss_bcs
     - 207
     - 207
     - 469
     - 338
     - 0.1332
     - 8.383
     - no table
     - 0.1332
     - 8.580
   * - ff_wcs
     - 364
     - 364
     - 433
     - 514
     - 0.0789
     - 5.681
     - no table
     - 0.0789
     - 5.801
   * - ff_top
     - 385
     - 385
     - 442
     - 547
     - 0.0980
     - 7.019
     - no table
     - 0.0980
     - 7.168

The reference branch is Mref's current, which the copy feeds, and the stack is M5's current, which the pair carries too.

Stability
---------

Each case runs an sp sweep of 1991 points from 0.1 to 20 GHz with 50 ohm ports and forms Rollett's K from the S-parameters. K is below 1 nowhere from 0.1 to 20 GHz at any corner or crossing, so the stretch row stability_k is met. The command runs no kick transient.

.. list-table:: Least K
   :header-rows: 1

   * - Case
     - Least K
     - At (GHz)
   * - tt
     - 1.851
     - 3.79
   * - ss
     - 1.882
     - 3.80
   * - ff
     - 1.740
     - 3.76
   * - ss_cold
     - 1.208
     - 3.55
   * - ff_hot
     - 2.653
     - 4.03
   * - ss_bcs
     - 2.473
     - 4.04
   * - ff_wcs
     - 1.260
     - 3.51
   * - ff_top
     - 1.708
     - 3.76

Tests
-----

tests/trap.test holds the reference, the share's bounds and the skirt.

.. list-table::
   :header-rows: 1

   * - Test
     - Holds
   * - trap-reference-hand
     - the weak-inversion expression against a hand calculation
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

tests/gain.test holds the MIM bound, the search's margins and steps, the limits of the L2 choice, the reactance expression, stability, headroom and the netlists without a trap.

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
   * - gain-neighbours-ends, -off
     - a lever at the end of its ladder, which steps one way only, and a lever off its ladder, which fails
   * - gain-limits-at, -rejection, -s11, -upper, -lower, -cancelled, -resonance, -missing
     - every limit of the L2 choice met exactly and each one just missed, and figures without the self-resonance
   * - gain-worst-order, -equal, -missing
     - the least rejection in either order, the first named of equal ones, and a case without its figure
   * - gain-lift-order, -missing
     - a lift above and below zero, and figures without 10.6 GHz
   * - gain-reactance-hand, -below, -zero
     - the reactance expression against a hand calculation, 6.836 dB at 6.1 GHz for 33 ohm and 2.8 nH at 5.6 GHz, the same skirt for x of either sign, and x of zero, which fails
   * - gain-stable-span, -order, -above, -garbled, -empty
     - the least K, its frequency and the span below 1, the least of unequal minima in either order, K of exactly 1, and refused points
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
