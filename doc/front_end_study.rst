Front-end study
===============

The front-end study compares four arrangements of uwb_lna's two notches on complete first-cut schematics, before any trap cell is drawn. ``okanotch study`` sizes each candidate, writes it as build/study/CANDIDATE/uwb_lna.spice, and simulates it with the testbenches below at tt, ss and ff. The choice between the candidates, the notch window and the MIM-share bounds follow in the next part of the study.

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

The pair shares 5.2 mA, 26 fingers of 10 um. Its split and Rf come from equations 5 to 9 of "Interference Rejection in UWB LNA using Front-End Triode MOSFET" with H = 1, since rd of a few ohms makes X and Y carry the same signal. Rf = 50·(1 + (gm3 + gm4)·RL′) matches the input, with RL′ the load of Z, and the split is the one whose gm4·Rx comes nearest gm3·Ry, the balanced cancellation of M1's noise. The first cut takes 5 fingers for M3 and 21 for M4. It is the nominal optimum, not yet the mismatch-robust point of step 6.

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

benches/uwb_lna_sp.spice and benches/uwb_lna_noise.spice follow signoff's deck convention, so that signoff judges the same figures once the block is signed off. The sp bench sweeps 0.1 to 20 GHz in 10 MHz steps, so every band edge is a sample, and prints the figures of the locked rows and S21 at the four band edges. The noise bench drives RFIN from a 50 ohm source into a noiseless 50 ohm load.

NF is referred to a 290 K source at every corner. The source resistor carries dtemp equal to 16.85 °C less the corner temperature, and the output noise is divided by 4k·290·50 times the squared transfer from the source's emf. ngspice 45 gives zero noise for ``dtemp={16.85-temper}`` on an instance, so the bench reads the corner temperature from a behavioural thermometer in the operating point and sets dtemp with ``alter``.

The NF cross-check forms NF again from the same output noise with the transfer taken from the sp bench, |S21|/2, and compares the two at the four band edges. Its limit is 0.2 dB. ``okanotch study`` fails when a candidate's cross-check fails at any corner, and CI runs it in ``make test``.

tests/lna.test holds both benches against networks solved by hand. A matched 6 dB pad at 85 °C gives NF = 10·log10(1 + (L − 1)·358.15/290) = 6.704 dB, and the bench read 6.704 dB. The same pad read 6.112 dB at 27 °C and 5.311 dB at −40 °C, each its hand value.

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
