Gain
====

The front-end choice put uwb_lna's 5.6 GHz trap at the buffer's drain (doc Front-end study, section Choice). A passive trap there cannot give 8 dB of rejection relative to the band edges without taking most of the gain at 6.1 GHz, so the trap takes a loss-cancelled form whose effective Q is higher than its spiral's. ``okanotch size uwb_lna`` sizes that trap on the chosen design, runs the block at the corners and at the crossings, and writes design/uwb_lna.sizes.spice. The gain stages are still the first cut of the front-end study. Their sizing and the gain budget per band edge come in the second half of step 4 of the plan.

Every figure in this document comes from one run of ``okanotch size uwb_lna`` on the committed sources, the run that wrote the committed design/uwb_lna.sizes.spice.

The 5.6 GHz trap
----------------

L2 runs from the buffer's drain D5 to M2's gate. M2 is a source follower in weak inversion with its drain at VDD, Cs from its source to VSS, and a sink from its source to VSS. C2 from M2's gate to VSS, M2's Cgd to its AC-grounded drain, its Cgb, and its Cgs in series with Cs resonate with L2 at the notch. The follower's gm presents −gm/(ω²·Cgs·Cs) in series with the branch, which removes part of the spiral's loss. The sink is a mirror of a constant-gm reference, so every current of the trap, M2's included, comes from a mirror. M2's gate takes its DC level from D5 through L2 and needs no divider.

.. list-table:: The trap as sized
   :header-rows: 1

   * - Part
     - Size
   * - L2
     - the front-end choice's 2.8 nH spiral, w = 17 um, s = 2 um, d = 131.07 um, nr_r = 3
   * - C2
     - cap_cmim 6.645 x 6.645 um
   * - M2
     - sg13_lv_nmos, 28 fingers of 10 um, L = 0.13 um
   * - Cs
     - cap_cmim 18.205 x 18.205 um, 0.5 pF at tt
   * - sink
     - sg13_lv_nmos, 11 fingers of 2 um, L = 1 um, a copy of the reference's copy device
   * - reference
     - the constant-gm reference below

The constant-gm reference
~~~~~~~~~~~~~~~~~~~~~~~~~

The reference is a beta multiplier in weak inversion. A PMOS mirror of 4/1 um devices feeds the unit device, four 10 um fingers at L = 1 um, and the wide device, 32 such fingers, whose source sits on the set resistor, an rppd of w = 1 um and l = 80 um. In weak inversion the unit device's gm times the set resistance is ln K, with K = 8 the ratio of the two devices, so M2's gm, a mirror of the same current in weak inversion, follows 1/R rather than the corner's mobility and threshold. A third PMOS copies the current into the copy device, one 2 um finger at L = 1 um, whose gate is the sink's.

The start-up holds a node high through a 0.15/20 um PMOS while the unit device carries no current. That node turns on a 1/0.5 um NMOS that pulls the mirror's gate low. Once the unit device conducts, a 10/1 um NMOS on its gate pulls the node to VSS and the start-up turns off.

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

ln 8 is 2.079. gm·R lies from 0.3% below it to 11.5% above it, because the unit device is near the edge of weak inversion and the wide device's source sits above the bulk.

The cancelled share
~~~~~~~~~~~~~~~~~~~

The cancelled share is the part of the branch's series resistance at 5.6 GHz that the follower removes, (r_passive − r_net)/r_passive. benches/trap_5g6_follower.spice drives the branch from an ideal source at the buffer's DC level (VDD less 0.294 V, D5 at tt), and gives the net resistance and reactance with the sink on, the resonance, the inductance from the reactance's slope, and the passive resistance with the sink's gate turned off. The effective Q is 2π·5.6 GHz·L over the net resistance.

The share follows M2's gm, so it is largest at ff −40 °C. The sizer walks the sink from 4 fingers upward, one finger at a time, with C2 tuned to 5.6 GHz at tt at each count, and runs ss, ff and the 30 fixed-seed mismatch samples at ff (seed N for sample N). The walk stops when the worst share at ff or its samples passes 0.5, or when the effective Q at ss reaches 30. The largest count within the bound is taken. The net resistance must stay positive at every corner, crossing and sample, or the sizer fails.

.. list-table:: The sink walk
   :header-rows: 1

   * - Sink fingers
     - Worst share, at ff_sample14
     - Effective Q at ss
   * - 4
     - 0.186
     - 20.6
   * - 5
     - 0.223
     - 21.1
   * - 6
     - 0.271
     - 21.6
   * - 7
     - 0.306
     - 22.2
   * - 8
     - 0.354
     - 22.8
   * - 9
     - 0.386
     - 23.4
   * - 10
     - 0.434
     - 24.1
   * - 11
     - 0.465
     - 24.7
   * - 12
     - 0.512
     - 25.5

The walk took 11 fingers. The share bound stops it before the effective Q at ss reaches the plan's aim of 30. With the cancellation scaled until the nominal share at ff meets the bound, mismatch aside, the effective Q at ss is at most 26.8, so the aim is out of reach for this form. The share's spread from ss to ff sets that ceiling. The passive resistance falls from 5.41 ohm at ss to 4.48 ohm at ff, and the cancellation rises from 1.32 to 1.82 ohm, because M2's gm follows 1/R of the reference's rppd, which is 25% higher at ss than at ff. A run of the same sizing with copy fingers of 2/0.5 um, walked in steps of two fingers, took 10 fingers with a worst share of 0.480 at ff and an effective Q of 24.4 at ss. The samples then lay up to 0.080 above the nominal share at ff, where the 1 um fingers leave 0.050.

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
     - 4.987
     - 3.471
     - 0.304
     - 20.4
     - 29.3
     - 5.5501
     - 45.41
   * - ss
     - 5.411
     - 4.096
     - 0.243
     - 18.8
     - 24.8
     - 5.5507
     - 45.94
   * - ff
     - 4.480
     - 2.658
     - 0.407
     - 22.7
     - 38.2
     - 5.5440
     - 42.58
   * - ss_cold
     - 4.427
     - 3.202
     - 0.277
     - 22.9
     - 31.6
     - 5.5229
     - 29.06
   * - ff_hot
     - 5.462
     - 3.578
     - 0.345
     - 18.7
     - 28.5
     - 5.5762
     - 62.24
   * - ss_bcs
     - 5.635
     - 3.715
     - 0.341
     - 18.3
     - 27.7
     - 5.6834
     - 55.05
   * - ff_wcs
     - 4.286
     - 3.028
     - 0.294
     - 23.4
     - 33.2
     - 5.4168
     - 35.57

Over the 30 samples at ff the net resistance ran from 2.425 to 2.799 ohm, the share from 0.378 to 0.457 and the effective Q from 36.3 to 41.9, with the sink's current from 39.51 to 48.06 uA. The worst share, 0.457 at ff_sample14, is within the bound of 0.5, and the net resistance is positive everywhere.

The share's spread is the point of the constant-gm sink. An rppd-referenced sink, a diode of ten copy fingers under an rppd of l = 90 um that gives the same sink current at tt, cancels a share of 0.213 at ss and 0.491 at ff, 2.31 times. The constant-gm sink gives 0.243 and 0.407, 1.67 times.

The skirt
~~~~~~~~~

A series trap of net resistance R at a node of resistance Rn is still a reactance x·Q·R at the band edge, with x = f/f0 − f0/f and Q its effective Q. With a = Rn/R and b = (x·Q)², the loss at the edge is 10·log10(((1 + a)² + b)/(1 + b)), and the rejection relative to the edge is 20·log10(1 + a) + 10·log10((1 + b)/((1 + a)² + b)). ``okanotch::trap::skirt`` evaluates both. tests/trap.test holds it against a hand calculation at a = 2.52 and Q = 15 with x = 0.171, 6.95 dB of rejection and 3.98 dB of loss, and at a = 4.718 and Q = 15, where 8 dB of rejection costs 7.14 dB.

The simulated skirt is S21 of the block without the trap branch less S21 with it. The expression takes Rn as the real part of the buffer's drain impedance at 5.6 GHz with the branch left out, the branch's effective Q at the case, and f0 at the block's notch at the case.

.. list-table:: Skirt at the band edges
   :header-rows: 1

   * - Case
     - Rn (ohm)
     - a
     - 4.75 GHz, ngspice
     - 4.75 GHz, expression
     - 6.1 GHz, ngspice
     - 6.1 GHz, expression
   * - tt
     - 33.11
     - 9.54
     - 3.85 dB
     - 3.61 dB
     - 6.64 dB
     - 6.49 dB
   * - ss
     - 34.40
     - 8.40
     - 4.02 dB
     - 3.85 dB
     - 6.98 dB
     - 6.78 dB
   * - ff
     - 31.82
     - 11.97
     - 3.71 dB
     - 3.38 dB
     - 6.20 dB
     - 6.10 dB
   * - ss_cold
     - 34.41
     - 10.75
     - 4.17 dB
     - 3.97 dB
     - 6.57 dB
     - 6.34 dB
   * - ff_hot
     - 31.75
     - 8.87
     - 3.57 dB
     - 3.28 dB
     - 6.65 dB
     - 6.57 dB
   * - ss_bcs
     - 31.97
     - 8.60
     - 3.04 dB
     - 2.81 dB
     - 8.11 dB
     - 8.13 dB
   * - ff_wcs
     - 34.20
     - 11.30
     - 4.95 dB
     - 4.67 dB
     - 5.59 dB
     - 5.28 dB

The expression lies within 0.35 dB of ngspice at every corner and crossing. Where the notch sits high, as at ss_bcs, the skirt at 6.1 GHz grows to 8.1 dB, and where it sits low, as at ff_wcs, the skirt at 4.75 GHz grows to 5.0 dB.

Window, MIM share and C2 doubled
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The window is derived as for the passive trap (doc Front-end study, section Notch window and MIM share), with the follower branch's net resistance and inductance at ss in the one-resonator model. The first window, from the branch as walked, sets the tt notch. C2 is tuned so that the branch's resonance at tt sits where the spread of the corners and crossings about tt leaves equal margins to both edges. The crossings are part of that spread because ss transistors with bcs passives lift the branch's resonance about 2.4% above tt's, and ff transistors with wcs passives lower it by about as much.

The MIM share of Ceq is C2 over C2 + Cgd + Cgb + Cgs·Cs/(Cgs + Cs), the device capacitances from the corner's tables at M2's current, entered at that current because the follower's source sits above the bulk. The bounds follow the passive trap's rules.

With the centred trap's loss at ss the window is −3.50% to +1.70%, with a peak of 11.86 dB at −0.35%. C2 puts the branch at tt at −0.90%.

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
     - 5.5494 GHz
     - −0.90%
     - 23.4%
     - 5.6112 GHz
     - +1.11%
     - −2.82 dB
   * - ss
     - 5.5491 GHz
     - −0.91%
     - 25.7%
     - 5.6017 GHz
     - +0.95%
     - −4.11 dB
   * - ff
     - 5.5443 GHz
     - −1.00%
     - 21.1%
     - 5.6171 GHz
     - +1.31%
     - −1.71 dB

.. list-table:: The notch at the crossings
   :header-rows: 1

   * - Crossing
     - Notch
     - Offset
     - rejection_5g6, C2 doubled
   * - ss_cold
     - 5.5177 GHz
     - −1.47%
     - −5.02 dB
   * - ff_hot
     - 5.5763 GHz
     - −0.42%
     - −0.93 dB
   * - ss_bcs
     - 5.6807 GHz
     - +1.44%
     - 1.70 dB
   * - ff_wcs
     - 5.4176 GHz
     - −3.26%
     - −8.22 dB

The tables hold no set at the crossings' temperatures, so the MIM share and the prediction are given at the three corners only.

The MIM-share bounds are 5.3% (C2 doubled leaves the window at ff) to 75.1% (the notch stays inside at ff), and the share at tt, 23.4%, lies inside them. C2 doubled fails rejection_5g6 at every corner and crossing on the design as sized, so the planted fault of the specification is caught. The predicted notch is equation 4 with Ceq above and the inductor model's effective inductance at the corner. It lies 0.95% to 1.31% above ngspice, within the 10% that fails the command.

The block at the corners
------------------------

.. list-table:: uwb_lna with the trap, tt / ss / ff
   :header-rows: 1

   * - Figure
     - Value
   * - S11 low band worst (dB)
     - −9.52 / −9.88 / −8.51
   * - S11 high band worst (dB)
     - −8.80 / −8.76 / −8.43
   * - S21 low band least (dB)
     - 4.34 / 3.01 / 5.57
   * - S21 high band least (dB)
     - 1.92 / 0.35 / 3.53
   * - NF 3.1, 4.75, 6.1 and 10.6 GHz at tt (dB)
     - 6.32, 4.64, 4.62, 4.72
   * - NF 3.1, 4.75, 6.1 and 10.6 GHz at ss (dB)
     - 7.14, 5.59, 5.61, 5.59
   * - NF 3.1, 4.75, 6.1 and 10.6 GHz at ff (dB)
     - 5.43, 3.63, 3.59, 3.78
   * - rejection_5g6 (dB)
     - 12.89 / 11.81 / 14.25
   * - rejection_2g4 (dB)
     - 13.92 / 10.54 / 12.54
   * - supply current (mA)
     - 8.45 / 7.50 / 9.46
   * - K least, to 20 GHz
     - 0.370 / 0.549 / 0.219

Against the passive trap of the choice, rejection_5g6 rose from 9.18, 8.92 and 9.50 dB to 12.89, 11.81 and 14.25 dB at tt, ss and ff. The low band's least S21 rose by 0.33, 0.53 and 0.11 dB. The high band's rose by 0.23 dB at tt and 0.82 dB at ff and fell by 0.26 dB at ss. The supply current at ff holds the sink and the reference, about 42 uA and 10 uA on their benches. The block still misses s21_low_band and s21_high_band at every corner, nf_low_band at tt and ss, nf_high_band at ss, and the stretch rows s12_both_bands and stability_k, which the gain stages of the next half of the step address.

The crossings
-------------

The sizer runs the sp bench on the schematic at the four crossings of the plan. Each crossing's deck takes its MOS corner, its passive corner, its temperature and its supply.

.. list-table:: The block at the crossings
   :header-rows: 1

   * - Figure
     - ss_cold
     - ff_hot
     - ss_bcs
     - ff_wcs
   * - MOS, passives, temperature, supply
     - ss, wcs, −40 °C, 1.2 V
     - ff, bcs, 85 °C, 1.14 V
     - ss, bcs, 85 °C, 1.2 V
     - ff, wcs, −40 °C, 1.2 V
   * - S11 low band worst (dB)
     - −9.58
     - −8.90
     - −8.50
     - −10.23
   * - S11 high band worst (dB)
     - −8.04
     - −9.23
     - −10.01
     - −7.22
   * - S21 low band least (dB)
     - 4.37
     - 3.35
     - 2.82
     - 4.55
   * - S21 high band least (dB)
     - 2.21
     - 1.04
     - −0.83
     - 4.12
   * - rejection_5g6 (dB)
     - 12.29
     - 13.16
     - 9.56
     - 8.94
   * - rejection_2g4 (dB)
     - 11.58
     - 11.69
     - 11.15
     - 10.10
   * - supply current (mA)
     - 6.87
     - 9.48
     - 8.80
     - 8.04
   * - cancelled share
     - 0.277
     - 0.345
     - 0.341
     - 0.294

At ff_hot, where the first cut's M2 drew 0.84 mA and the block 10.22 mA, the sink draws 62 uA, the block 9.48 mA, and rejection_5g6 is 13.16 dB. Every crossing meets rejection_5g6, rejection_2g4 and supply_current. Every crossing misses s21_low_band and s21_high_band, and ff_wcs misses s11_high_band at −7.22 dB. These stay listed under okanotch:crossings. The NF bench is not run at the crossings.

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
