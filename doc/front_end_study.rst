Front-end study
===============

The front-end study compares four arrangements of uwb_lna's two notches on complete first-cut schematics, before any trap cell is drawn. ``okanotch study`` sizes each candidate, writes it as build/study/CANDIDATE/uwb_lna.spice, and simulates it with the testbenches below at tt, ss and ff. ``okanotch size uwb_lna`` runs the study three times, chooses the arrangement, derives the notch window and the MIM-share bounds for it, and writes its sizes to design/uwb_lna.sizes.spice (section Choice).

Common first cut
----------------

Every candidate shares one core. Only the kit's sg13_lv_nmos, cap_cmim and rppd and the project's inductor2 model appear in it, and every bias is made from VDD.

.. list-table::
   :header-rows: 1

   * - Part
     - First cut
   * - input
     - C3 (2 pF) and the series spiral L3 into X, L3 = (50 ohm)² times the gate capacitance of M3 and M4, so that L3 and that capacitance form a low-pass section into 50 ohm
   * - M1
     - 100 um as ten 10 um fingers, drain Y, source X, gate at VDD through L1. X and Y are held at VSS by 10 kohm rppd, so M1 runs at VDS = 0
   * - 2.4 GHz trap
     - C1 from X to M1's gate, L1 from the gate to VDD, L1 from ``-l 6n -f 2.4g -srf 10.6g``
   * - noise-cancelling pair
     - M4's gate AC-coupled to X, M3's to Y, both drains at Z with RL = 110 ohm and L5 (2.6 nH) to VDD, Rf from Z to Y through a 2 pF MIM
   * - buffer
     - M5 (2.4 mA) with L7 (0.8 nH) in series with its gate, RD = 100 ohm, and L8 (0.85 nH) in series with the output
   * - bias
     - one rppd reference of 0.2 mA into a diode-connected 10 um device, and every stage a mirror copy of it through 20 kohm rppd, all at the reference's current density
   * - M2's gate
     - a quarter of VDD from an rppd divider decoupled by 10 pF

The pair shares 5.2 mA, 26 fingers of 10 um. Its split and Rf come from equations 5 to 9 of "Interference Rejection in UWB LNA using Front-End Triode MOSFET" with H = 1, since rd of a few ohms makes X and Y carry the same signal. Rf = 50·(1 + (gm3 + gm4)·RL′) matches the input, with RL′ the load of Z, and the split is the one whose gm4·Rx comes nearest gm3·Ry, the balanced cancellation of M1's noise. The first cut takes 6 fingers for M3 and 20 for M4. It is the nominal optimum, not yet the mismatch-robust point of step 6.

Arrangements
------------

.. list-table::
   :header-rows: 1

   * - Candidate
     - 5.6 GHz trap
   * - paper
     - L2, C2 and M2's drain at M1's gate node, behind C1 and Cgs1, as in the paper
   * - after_gain
     - L2 (2.8 nH), C2 and M2's drain at the buffer's drain, a low-impedance node after the gain
   * - two_traps
     - both of the above, their MIMs from one C2 parameter
   * - cancelled
     - at M1's gate, L2 to M2's gate, M2 a source follower with its drain at VDD, 1 pF at its source and a mirrored sink of two 2 um fingers

With the 5.6 GHz trap at the gate node, L1 lies beside the trap branch, and X sees C1 + Cgs1 in series with both. The sizer solves the two conditions together, lossless, with the model's effective inductances. With the 6 nH L1 the 4 and 5 nH spirals of the sizer's ladder of targets give no pair of zeros, so the sizer takes the least that does, here 6 nH (w = 9 um, s = 2 um, d = 79.75 um, nr_r = 5, self-resonance 9.75 GHz). The follower's capacitance in the cancelled candidate holds at most 70% of Ceq2, which cut M2 there to 150 um.

Testbenches
-----------

benches/uwb_lna_sp.spice and benches/uwb_lna_noise.spice follow signoff's deck convention, and signoff runs them on the block's hand-written netlist (doc Gain, section The netlist). The sp bench sweeps 0.1 to 20 GHz in 10 MHz steps, so every band edge is a sample, and prints the figures of the locked rows and S21 and S11 at the four band edges. The noise bench drives RFIN from a 50 ohm source into a noiseless 50 ohm load.

NF is referred to a 290 K source at every corner. The source resistor carries dtemp equal to 16.85 °C less the corner temperature, and the output noise is divided by 4k·290·50 times the squared transfer from the source's emf. ngspice 45 gives zero noise for ``dtemp={16.85-temper}`` on an instance, so the bench reads the corner temperature from a behavioural thermometer in the operating point and sets dtemp with ``alter``.

The NF cross-check forms NF again from the same output noise with the transfer taken from the sp bench, |S21|/2, and compares the two at the four band edges. Its limit is 0.2 dB. ``okanotch study`` fails when a candidate's cross-check fails at any corner, and CI runs it in ``make test``.

tests/lna.test holds both benches against networks whose figures the test writes in closed form. A matched 6 dB pad at 85 °C gives NF = 10·log10(1 + (L − 1)·358.15/290) = 6.704 dB, and the bench read 6.704 dB. The same pad read 6.112 dB at 27 °C and 5.311 dB at −40 °C, each its closed-form value.

Results
-------

One run of ``okanotch study`` and one of ``okanotch study -l1 4n after_gain paper`` printed the figures below. The NF figures are those of the nominal schematic, where the locked NF rows take 30 mismatch samples. The supply current at ff is that at −40 °C.

.. list-table:: Figures at tt / ss / ff
   :header-rows: 1

   * - Figure
     - paper
     - after_gain
     - two_traps
     - cancelled
     - after_gain, 4 nH L1
     - paper, 4 nH L1
   * - S11 low band worst (dB)
     - −5.90 / −5.72 / −5.97
     - −15.93 / −15.27 / −15.36
     - −5.73 / −5.52 / −5.84
     - −5.98 / −5.89 / −5.94
     - −9.53 / −9.88 / −8.51
     - −5.80 / −5.64 / −5.85
   * - S11 high band worst (dB)
     - −6.81 / −6.85 / −6.49
     - −7.60 / −7.55 / −7.31
     - −7.28 / −7.24 / −6.50
     - −6.50 / −6.85 / −5.83
     - −8.80 / −8.75 / −8.44
     - −5.14 / −5.55 / −4.52
   * - S21 low band least (dB)
     - 6.39 / 5.00 / 7.67
     - 4.35 / 2.68 / 5.89
     - 2.61 / 0.65 / 4.41
     - 6.65 / 5.32 / 7.87
     - 4.39 / 2.69 / 5.77
     - 5.98 / 4.52 / 7.34
   * - S21 high band least (dB)
     - 5.14 / 4.19 / 5.95
     - 1.00 / 0.31 / 1.47
     - −2.51 / −2.87 / −2.49
     - 4.66 / 3.65 / 5.67
     - 1.06 / 0.36 / 1.54
     - 4.04 / 3.18 / 4.64
   * - NF 3.1 GHz (dB)
     - 5.49 / 6.25 / 4.54
     - 5.55 / 6.41 / 4.56
     - 5.58 / 6.34 / 4.60
     - 5.06 / 5.96 / 4.04
     - 6.38 / 7.19 / 5.47
     - 5.96 / 6.62 / 5.05
   * - NF 4.75 GHz (dB)
     - 6.31 / 7.41 / 5.04
     - 4.86 / 5.82 / 3.78
     - 6.71 / 7.92 / 5.31
     - 5.70 / 6.85 / 4.49
     - 4.88 / 5.86 / 3.78
     - 6.96 / 8.07 / 5.60
   * - NF 6.1 GHz (dB)
     - 8.31 / 8.73 / 7.72
     - 5.18 / 5.94 / 4.25
     - 9.13 / 9.48 / 8.57
     - 8.26 / 8.98 / 7.28
     - 5.15 / 5.92 / 4.21
     - 9.52 / 9.79 / 9.14
   * - NF 10.6 GHz (dB)
     - 4.99 / 5.91 / 4.00
     - 4.86 / 5.76 / 3.90
     - 5.00 / 5.92 / 4.01
     - 4.99 / 5.91 / 4.00
     - 4.72 / 5.59 / 3.78
     - 4.80 / 5.68 / 3.85
   * - rejection_5g6 (dB)
     - 6.47 / 7.64 / 4.63
     - 9.06 / 9.30 / 7.42
     - 14.33 / 15.98 / 11.11
     - 5.33 / 6.74 / 3.93
     - 9.06 / 9.30 / 7.41
     - 7.44 / 8.44 / 5.28
   * - rejection_2g4 (dB)
     - 3.17 / 2.22 / 4.20
     - 9.91 / 7.09 / 10.15
     - 0.34 / −1.24 / 1.94
     - 4.26 / 3.19 / 5.52
     - 14.06 / 10.31 / 12.81
     - 7.93 / 5.96 / 9.30
   * - supply current (mA)
     - 8.58 / 7.59 / 9.59
     - 8.55 / 7.57 / 9.56
     - 8.66 / 7.65 / 9.66
     - 8.53 / 7.56 / 9.56
     - 8.55 / 7.57 / 9.56
     - 8.58 / 7.59 / 9.59
   * - K least, to 20 GHz
     - 0.460 / 0.659 / 0.293
     - 0.401 / 0.587 / 0.245
     - 0.485 / 0.693 / 0.309
     - 0.460 / 0.658 / 0.293
     - 0.371 / 0.551 / 0.220
     - 0.423 / 0.613 / 0.262
   * - rd of M1 (ohm)
     - 5.97 / 6.96 / 5.35
     - 5.96 / 6.96 / 5.35
     - 5.97 / 6.96 / 5.35
     - 5.96 / 6.96 / 5.35
     - 5.96 / 6.96 / 5.35
     - 5.97 / 6.96 / 5.35

Every candidate meets supply_current at every corner. None meets s21_low_band or s21_high_band, and none meets the stretch rows s12_both_bands and stability_k. The other rows that each misses are these.

.. list-table::
   :header-rows: 1

   * - Candidate
     - Rows missed besides S21 and the stretch rows
   * - paper
     - nf_low_band (tt, ss), nf_high_band, s11_low_band, s11_high_band, rejection_5g6, rejection_2g4
   * - after_gain
     - nf_low_band (tt, ss), nf_high_band (ss), s11_high_band, rejection_5g6 (ff)
   * - two_traps
     - nf_low_band (tt, ss), nf_high_band, s11_low_band, s11_high_band, rejection_2g4
   * - cancelled
     - nf_low_band (tt, ss), nf_high_band, s11_low_band, s11_high_band, rejection_5g6, rejection_2g4
   * - after_gain, 4 nH L1
     - nf_low_band (tt, ss), nf_high_band (ss), rejection_5g6 (ff)
   * - paper, 4 nH L1
     - nf_low_band, nf_high_band, s11_low_band, s11_high_band, rejection_5g6 (tt, ff), rejection_2g4 (ss)

The first-cut core gains too little in every arrangement. Its gain is the subject of steps 6 and 7, which size the pair, the load of Z and the buffer.

The 5.6 GHz trap at M1's gate gives 6.5 dB or less at tt, because the gate node's trap has to sit above its own resonance to put the zero of X at 5.6 GHz, and its 6 nH spiral has a Q of 11. At the buffer's drain the same rejection takes a 2.8 nH spiral of Q 18 and reaches 9.1 dB at tt and 7.4 dB at ff, where the bcs MIM lifts the notch. Two traps reach 14.3 dB, but the low band loses its gain and rejection_2g4 falls to 0.3 dB at tt.

Loss cancellation
-----------------

In the cancelled candidate the trap branch alone, from a node at VDD, was run at every corner, at the crossings and over 30 mismatch samples at tt (benches/trap_cancel_resistance.spice). The cancelled share is the part of the branch's series resistance at 5.6 GHz that the follower removes, and it is bounded at 0.5 so that the net resistance keeps at least half its passive value everywhere.

.. list-table::
   :header-rows: 1

   * - Case
     - Passive (ohm)
     - Net (ohm)
     - Cancelled share
     - Sink current (uA)
   * - tt
     - 13.483
     - 11.799
     - 0.125
     - 61.3
   * - ss
     - 14.975
     - 13.782
     - 0.080
     - 52.9
   * - ff
     - 11.723
     - 9.199
     - 0.215
     - 69.7
   * - ss at −40 °C
     - 11.624
     - 10.249
     - 0.118
     - 42.3
   * - ff at 85 °C and 1.14 V
     - 15.066
     - 13.017
     - 0.136
     - 76.9
   * - ss with bcs passives
     - 15.143
     - 13.248
     - 0.125
     - 62.5
   * - ff with wcs passives
     - 11.579
     - 9.970
     - 0.139
     - 58.9

Over the 30 samples the net resistance ran from 11.546 to 12.036 ohm and the share from 0.107 to 0.143. The net resistance stays positive with the worst share at 0.215, but the passive branch of the 6 nH spiral has 11.6 to 15.1 ohm, so the net trap stays weaker than the after_gain trap.

L1 against its resonance
------------------------

The 6 nH L1 resonates at 10.75 GHz in the model, inside the high band. A 4 nH L1 (w = 9 um, s = 8 um, d = 120.01 um, nr_r = 4) resonates at 14.07 GHz. In the after_gain candidate it brings S11 under −8 dB in both bands at every corner and raises rejection_2g4 to 10.3 dB or more, at the cost of 0.8 dB of NF at 3.1 GHz (6.38 against 5.55 dB at tt), where the trap's skirt is nearer the band. In the paper's arrangement it helps neither S11 nor NF.

Choice
------

``okanotch size uwb_lna`` runs the four arrangements in three attempts and scores every run against the locked rows at tt, ss and ff. The stretch rows are left out of the score. A candidate that meets every row would win by its least margin. None does, so the score is the count of rows and corners missed, then the total shortfall in the rows' units.

.. list-table:: Attempts
   :header-rows: 1

   * - Attempt
     - First cut
   * - 1
     - L1 of 6 nH (``-l 6n -f 2.4g -srf 10.6g``), RL = 110 ohm
   * - 2
     - L1 of 4 nH (``-l 4n -f 2.4g -srf 14g``), which resonates at 14.07 GHz, RL = 110 ohm
   * - 3
     - L1 of 4 nH and RL = 150 ohm for gain

One run of ``okanotch size uwb_lna`` printed the scores and everything below.

.. list-table:: Rows and corners missed, and the total shortfall
   :header-rows: 1

   * - Arrangement
     - Attempt 1
     - Attempt 2
     - Attempt 3
   * - paper
     - 23, 60.57
     - 21, 65.19
     - 20, 66.40
   * - after_gain
     - 13, 47.84
     - 10, 47.78
     - 14, 46.59
   * - two_traps
     - 20, 101.36
     - 20, 104.50
     - 20, 106.40
   * - cancelled
     - 23, 59.76
     - 20, 69.74
     - 20, 70.68

The choice is after_gain in attempt 2, the 5.6 GHz trap at the buffer's drain with the 4 nH L1. It misses the fewest rows and corners, its input meets s11_low_band and s11_high_band at every corner, and its trap sits at a low-impedance node in the signal path, where a 2.8 nH spiral of Q 18 serves it. The gate-node traps need a larger spiral of lower Q beside L1 and load the input.

No arrangement closes four rows in any attempt. Each stays listed with the best worst-corner figure of each attempt.

.. list-table::
   :header-rows: 1

   * - Row
     - Attempt 1
     - Attempt 2
     - Attempt 3
   * - s21_low_band (at least 10 dB)
     - 5.32 dB, cancelled
     - 5.07 dB, cancelled
     - 5.29 dB, cancelled
   * - s21_high_band (at least 10 dB)
     - 4.19 dB, paper
     - 3.18 dB, paper
     - 2.93 dB, paper
   * - nf_low_band (at most 5.5 dB)
     - 6.41 dB, after_gain
     - 7.12 dB, cancelled
     - 6.82 dB, after_gain
   * - nf_high_band (at most 5.5 dB)
     - 5.94 dB, after_gain
     - 5.92 dB, after_gain
     - 5.67 dB, after_gain

Notch window and MIM share
~~~~~~~~~~~~~~~~~~~~~~~~~~

The window is the range of notch offsets from 5.6 GHz within which rejection_5g6 holds its 8 dB in a one-resonator model. The model is the trap branch alone at ss 85 °C, a series resistance at its resonance and the inductance from its reactance slope, placed across the impedance of the buffer's drain with the trap left out, on the S21 of the block with the trap left out, both at ss over the bands. tests/choice.test holds the model once against a hand calculation with a flat gain, a 25 ohm node, 5 ohm of loss and 2.84 nH, where the window is −2.75% to +1.25%.

The MIM share of Ceq2 is C2 over C2 + Cgd2 + Cdb2, the device capacitances from the tables at each corner's bias. Its lower bound is the least share at which C2 doubled moves the notch below the window at some corner, so that the fault fails rejection_5g6. Its upper bound is the greatest share that keeps the notch inside the window at ff with bcs and at ss with wcs, with the MIM's spread at those corners from the kit's model and the rest of each corner's offset taken from the design. The sizer brings M2's finger count to the middle of the bounds and tunes the tt notch so that the corners' spread leaves equal margins to both edges of the window, in at most three rounds.

.. list-table:: Refinement
   :header-rows: 1

   * - Round
     - M2
     - tt notch tuned to
     - MIM share at tt
     - Bounds
   * - first cut
     - 40 fingers
     - 5.6000 GHz
     - 25.2%
     - 3.5% to 13.9%, outside
   * - 1
     - 49 fingers
     - 5.5369 GHz
     - 10.5%
     - 2.4% to 29.5%, inside, every corner's notch inside the window

The trap branch had 5.73 ohm at its resonance of 5.4910 GHz at ss 85 °C and 2.871 nH, which gives a window of −2.71% to +0.89% with its peak of 9.28 dB at −0.65%.

.. list-table:: The chosen arrangement's notch
   :header-rows: 1

   * - Corner
     - Notch
     - Offset
     - MIM share
     - rejection_5g6, C2 doubled
   * - tt
     - 5.5557 GHz
     - −0.79%
     - 10.5%
     - 4.67 dB
   * - ss
     - 5.5143 GHz
     - −1.53%
     - 11.3%
     - 3.05 dB
   * - ff
     - 5.5964 GHz
     - −0.07%
     - 9.6%
     - 6.48 dB

C2 doubled fails rejection_5g6 at every corner, so the planted fault of the specification is caught on the design as sized. The model's centred rejection at the buffer's drain was 5.1, 7.9, 10.0, 11.8 and 13.3 dB for a trap Q of 10, 15, 20, 25 and 30.

The chosen design
~~~~~~~~~~~~~~~~~

.. list-table:: after_gain as sized, tt / ss / ff
   :header-rows: 1

   * - Figure
     - Value
   * - S11 low band worst (dB)
     - −9.53 / −9.88 / −8.51
   * - S11 high band worst (dB)
     - −8.79 / −8.75 / −8.43
   * - S21 low band least (dB)
     - 4.01 / 2.48 / 5.46
   * - S21 high band least (dB)
     - 1.69 / 0.61 / 2.71
   * - NF 3.1, 4.75, 6.1 and 10.6 GHz at tt (dB)
     - 6.39, 4.98, 5.08, 4.72
   * - NF 3.1, 4.75, 6.1 and 10.6 GHz at ss (dB)
     - 7.20, 5.95, 5.93, 5.60
   * - NF 3.1, 4.75, 6.1 and 10.6 GHz at ff (dB)
     - 5.48, 3.87, 4.05, 3.78
   * - rejection_5g6 (dB)
     - 9.18 / 8.92 / 9.50
   * - rejection_2g4 (dB)
     - 13.72 / 10.12 / 12.55
   * - supply current (mA)
     - 8.56 / 7.58 / 9.58
   * - K least, to 20 GHz
     - 0.372 / 0.551 / 0.221
   * - rd of M1 (ohm)
     - 5.96 / 6.96 / 5.35

It misses s21_low_band and s21_high_band at every corner, nf_low_band at tt and ss and nf_high_band at ss, and the stretch rows s12_both_bands and stability_k. It meets s11_low_band, s11_high_band, rejection_5g6, rejection_2g4 and supply_current at every corner.

The ratio of M1's noise through M3 to that through M4 at Z, which is −1 where the noise cancels, had a magnitude of 1.92, 1.49, 1.37 and 0.70 at phases of +154°, +154°, +151° and +139° at 3.1, 4.75, 6.1 and 10.6 GHz. The first-cut pair leans to M3, and the mismatch sizing of step 6 starts from these figures.

.. list-table:: Predicted notches beside ngspice
   :header-rows: 1

   * - Corner
     - 2.4 GHz notch, predicted
     - ngspice
     - Miss
     - 5.6 GHz notch, predicted
     - ngspice
     - Miss
   * - tt
     - 2.3999 GHz
     - 2.3887 GHz
     - +0.47%
     - 5.5368 GHz
     - 5.5557 GHz
     - −0.34%
   * - ss
     - 2.3099 GHz
     - 2.2973 GHz
     - +0.55%
     - 5.4991 GHz
     - 5.5143 GHz
     - −0.27%
   * - ff
     - 2.5001 GHz
     - 2.4909 GHz
     - +0.37%
     - 5.5723 GHz
     - 5.5964 GHz
     - −0.43%

The predictions are equations 3 and 4 with the MIM of the kit's model at the corner, the device capacitances from the corner's tables at the operating point and the inductor model's effective inductance at the corner's temperature. A miss over 10% fails the command.

The same command then replaces the passive trap by its loss-cancelled form (doc Gain). design/uwb_lna.sizes.spice holds every size of that design as .param lines. ``make`` writes it, and CI builds it again with ``okanotch size uwb_lna -check`` and fails on any line that differs.
