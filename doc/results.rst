Results
=======

These figures come from one run of ``.ci/run`` on a fresh clone of commit 2d621ff, with an empty HOME, held to two cores of this project's 8-core machine by ``taskset -c 2,3``. The commits after it change documents, share one threshold helper among the measure tests, share the deck values common to both kinds of deck, and take ngspice's rail volts in validation from the filled deck rather than the corner, which are the same numbers at every corner this run made. A rerun of ``otpole validate`` on lpflow_lsbuf_lh_hl_isowell_tap_2 after them gave the same worst energy figure. The run extracted the six cells, swept the tt tables for both input isolation cells and both level shifters and the ss_100C_1v60 tables for lpflow_inputiso1p_1, characterised sky130_fd_sc_hd__lpflow_inputiso1p_1, sky130_fd_sc_hd__lpflow_inputiso0n_1 and sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 at tt_025C_1v80, validated those three and sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1 against ngspice, ran the power checks, the stage energy test and the inverter chains, and ran ``signoff run signoff/otpole.toml`` and ``otpole report``. Its own reports are under ``build/tables/``, ``build/report/`` and ``build/signoff/otpole/``, which are not committed. ``doc/kit_report.rst`` is the kit report's summary of the same run.

Device accuracy study
---------------------

The study compares the tables with ngspice ``.op`` at 200 seeded off-grid points per geometry, drawn from -0.4 V to 2.5 V. A ratio is the worst error over its allowance, 1% of the value or 0.1% of the on-current (of the largest charge for charges), so 1.0 is the bound. The tt tables hold the five geometries of both input isolation cells and both level shifters, and the ss_100C_1v60 tables the four of lpflow_inputiso1p_1.

.. list-table::
   :header-rows: 1

   * - Corner
     - Points an axis
     - Worst ratio
   * - tt_025C_1v80
     - 67
     - 0.634, the source charge of pfet_01v8_hvt W 1.0
   * - ss_100C_1v60
     - 67
     - 0.423, the source charge of pfet_01v8_hvt W 0.42

Validation against ngspice
--------------------------

``otpole validate`` ran the same filled decks in ngspice at 9 grid points and 4 unseen cell centres for each arc and edge, and at every entry of every row and column that refinement added. The bound is 5% or 2 ps, and 5% or 2 fJ for energy.

.. list-table::
   :header-rows: 1

   * - Figure
     - lpflow_inputiso1p_1
     - lpflow_inputiso0n_1
   * - solver delay and transition
     - +0.60% (A to X rise transition, 0.01 ns, 0.5 fF)
     - +0.54% (SLEEP_B to X rise transition, 0.1225 ns, 0.5 fF)
   * - solver energy per rail
     - +0.03% (SLEEP to X fall, 0.01 ns, 9.08 fF)
     - -0.04% (A to X fall, 0.01 ns, 8.90 fF)
   * - closed form at unseen midpoints
     - -1.51% (A to X fall delay, 0.0878 ns, 43.28 fF)
     - +1.31% (A to X rise transition, 0.4665 ns, 6.15 fF)
   * - written entries at added points, delay
     - -2.44% (A to X rise, 1.0754 ns, 3.45 fF)
     - -1.98% (A to X rise, 1.0754 ns, 3.41 fF)
   * - written entries at added points, transition
     - +3.40% (A to X rise, 1.0754 ns, 9.08 fF)
     - +3.36% (A to X rise, 1.0754 ns, 8.90 fF)
   * - written tables at the same midpoints (printed, signoff judges these)
     - -1.87% (SLEEP to X fall delay, 0.4665 ns, 6.27 fF)
     - -1.77% (A to X fall delay, 0.4665 ns, 6.15 fF)
   * - square-law hand calculation of 1/P, rise and fall (factor 1.5)
     - 1.10 and 0.86
     - 1.11 and 0.85

Refinement added slews only, and both edges of each arc then took the union of the two edges' indices. lpflow_inputiso1p_1's A to X arc carries 0.4665 ns and 1.0754 ns beyond the kit's seven slews and its SLEEP to X arc 0.4665 ns. lpflow_inputiso0n_1's A to X arc carries 0.2024 ns, 0.4665 ns and 1.0754 ns, and its SLEEP_B to X arc 0.4665 ns and 1.0754 ns. After refinement every midpoint lay within 0.997 of the bound. That comes to 42 added entries on lpflow_inputiso1p_1 and 70 on lpflow_inputiso0n_1, each compared with ngspice. Four of those 224 figures, all rise transitions at 1.0754 ns, are past the design's 2.5% target for a filled entry, though inside the 5% gate. The worst is a closed form that overshoots inside its interval, 124.2 ps written against 120.1 ps in ngspice, between measured ends of 117.0 ps and 124.6 ps, where the monotone hold does not act.

The level shifters have one arc each, A to X. Refinement added no point to either, so no entry of theirs comes from the closed form, and validation compared 18 grid points and 8 unseen cell centres of each cell. The energy rows compare each of the three powered rails, VPWRIN or LOWLVPWR, VPB and VPWR, on its own.

.. list-table::
   :header-rows: 1

   * - Figure
     - lpflow_lsbuf_lh_hl_isowell_tap_2
     - lpflow_lsbuf_lh_isowell_tap_1 (left out of the library)
   * - solver delay and transition
     - -0.69% (fall transition, 1.5 ns, 0.5 fF)
     - +0.58% (rise transition, 0.1225 ns, 0.5 fF)
   * - solver energy per rail
     - -0.15% (VPWR at the fall, 0.01 ns, 12.27 fF)
     - -0.13% (VPWR at the fall, 0.01 ns, 0.5 fF)
   * - closed form at unseen midpoints
     - -1.11% (fall transition, 0.4665 ns, 8.25 fF)
     - -0.82% (fall delay, 0.0381 ns, 2.22 fF)
   * - written tables at the same midpoints (printed, signoff judges these)
     - -1.54% (fall delay, 0.4665 ns, 8.25 fF)
     - -1.53% (fall delay, 0.4665 ns, 5.59 fF)
   * - square-law hand calculation of 1/P, rise and fall (factor 1.5)
     - 1.10 and 0.84
     - 1.10 and 0.84

A rail whose energy is small passes on the 2 fJ floor. On tap_1 the LOWLVPWR energy at a 10 ps rise is -0.028 fJ in the solver against -0.020 fJ in ngspice.

Level-shifter ranges
--------------------

Characterisation proved each shifter's ranges at tt within the kit's statement of 1.2 V to 2.1 V for both. Every pair ran both output edges from the opposite state at 0.1225 ns with 10 fF on X, and passed when X crossed half of VPWR within 2 ns of A. ``otpole validate`` ran the same pairs in ngspice on the same filled decks, and the two simulators agreed on all 12 verdicts of each cell. The delays of the edges that switched in both agreed within 0.15%.

.. list-table::
   :header-rows: 1

   * - Cell
     - input_voltage_range
     - output_voltage_range
     - First failing pair below the input range
     - First failing pair below the output range
   * - lpflow_lsbuf_lh_hl_isowell_tap_2
     - 1.20 V to 2.10 V
     - 1.20 V to 2.10 V
     - VPWRIN 0.95 V with VPWR 2.10 V, where X stays at 2.1 V 2 ns after A falls
     - VPWRIN 2.10 V with VPWR 1.00 V, where X is at 0.32 V 2 ns after A rises
   * - lpflow_lsbuf_lh_isowell_tap_1
     - 1.20 V to 2.10 V
     - 1.20 V to 2.10 V
     - LOWLVPWR 0.95 V with VPWR 2.10 V, where X stays at 2.1 V 2 ns after A falls
     - LOWLVPWR 2.10 V with VPWR 1.00 V, where X is at 0.18 V 2 ns after A rises

Both upper ends sit on the study's edge of 2.1 V, so nothing above them was run. The slowest edge inside the claimed ranges was tap_1's rise with LOWLVPWR at 1.2 V and VPWR at 1.2 V, 962.7 ps. Outside, tap_1 still switched down to LOWLVPWR 1.00 V at VPWR 2.1 V, where its fall took 1784.9 ps, and the pair of 0.8 V with 2.1 V, the case of the review, fails in both simulators (``Shifter.DcStateIsNoProofOfSwitching``).

The monotone hold acts on a filled entry whose simulated neighbours run one way. Without it, lpflow_inputiso1p_1's A to X fall_transition at 0.5 fF had 39.91 ps at 0.2024 ns between 40.61 ps and 40.67 ps. With it that midpoint no longer misses, so 0.2024 ns is not added to that arc, and the row reads 40.61, 40.61, 40.61, 40.61, 40.67, 44.70, 49.84, 61.05 and 70.53 ps.

Power and leakage
-----------------

``make power`` ran ``report_power`` in OpenSTA on one instance of each written cell in each of its input states and compared the leakage with the sum of ngspice's rail sources. All ten states agreed to the printed digits, within 0.01%. Before the repair of issue 7 the same test read -42% to -99% on every state, since OpenSTA kept one of the two groups of each state. The table gives two states of each cell. The level shifter's input rail leaks through its input inverter when A is high.

.. list-table::
   :header-rows: 1

   * - Cell, state
     - VPB (pW)
     - VPWR (pW)
     - Input rail (pW)
     - OpenSTA's leakage (pW)
   * - lpflow_inputiso1p_1, !A&!SLEEP
     - 2.703
     - 0.124
     - 
     - 2.827
   * - lpflow_inputiso1p_1, A&SLEEP
     - 4.052
     - 0.209
     - 
     - 4.261
   * - lpflow_inputiso0n_1, !A&!SLEEP_B
     - 2.703
     - 0.016
     - 
     - 2.719
   * - lpflow_inputiso0n_1, A&SLEEP_B
     - 8.102
     - 0.217
     - 
     - 8.320
   * - lpflow_lsbuf_lh_hl_isowell_tap_2, !A
     - 8.029
     - 1.064
     - 0.058 (VPWRIN)
     - 9.151
   * - lpflow_lsbuf_lh_hl_isowell_tap_2, A
     - 5.251
     - 1.264
     - 2.711 (VPWRIN)
     - 9.226

The second deck, ``tests/cases/flow/input_power_inputiso1p_1.sp``, moved each input of lpflow_inputiso1p_1 through a rise, a fall and a second rise in 100 ps while the other input held X at 1. The library's input-pin power is read at the deck's 60 ps slew between its index points. The bound is 5% or 1 aJ.

.. list-table::
   :header-rows: 1

   * - Edge
     - Rail
     - Library (fJ)
     - Second deck (fJ)
     - Error
   * - A rise
     - VPWR
     - -0.03135
     - -0.03144
     - +0.26%
   * - A rise
     - VPB
     - -0.6883
     - -0.6751
     - -1.94%
   * - A fall
     - VPWR
     - +0.03145
     - +0.03141
     - +0.13%
   * - A fall
     - VPB
     - +0.6751
     - +0.6752
     - 0.00%
   * - SLEEP rise
     - VPWR
     - -1.0108
     - -1.0142
     - +0.33%
   * - SLEEP rise
     - VPB
     - -0.4973
     - -0.4946
     - -0.55%
   * - SLEEP fall
     - VPWR
     - +1.0114
     - +1.0149
     - -0.34%
   * - SLEEP fall
     - VPB
     - +0.4974
     - +0.4947
     - +0.54%

The first release wrote 1.628 fJ for the SLEEP fall, measured from a DC start, and no VPB figure.

A third deck, ``tests/cases/flow/arc_power_lsbuf_tap_2.sp``, written apart from the templates, moved A of lpflow_lsbuf_lh_hl_isowell_tap_2 up and then down in 100 ps with 5 fF on X, which lies between two load points of the tables, and integrated each rail over each edge. The library's ``internal_power`` of each rail is read at 60 ps and 5 fF, with the load's C V^2 added back to VPWR on the rise. The bound is 5% or 0.1 fJ.

.. list-table::
   :header-rows: 1

   * - Edge of X
     - Rail
     - Library (fJ)
     - Third deck (fJ)
     - Error
   * - rise
     - VPWRIN
     - -0.3408
     - -0.3472
     - +1.85%
   * - rise
     - VPB
     - +0.5516
     - +0.5521
     - -0.10%
   * - rise
     - VPWR
     - +69.30
     - +69.35
     - -0.06%
   * - fall
     - VPWRIN
     - +21.59
     - +21.58
     - +0.05%
   * - fall
     - VPB
     - -0.5515
     - -0.5512
     - +0.07%
   * - fall
     - VPWR
     - +50.43
     - +50.44
     - -0.01%

The same test exchanged the library's VPWRIN and VPWR tables, which missed by -57% to +15394% on both edges, and multiplied or divided each figure above 1 fJ by 2, which missed by 38% or more. Both would fail. Before the fix of the source currents, which ``doc/design_review.rst`` describes, tap_1's VPB rise energy at 0.0531 ns had the wrong sign at two loads, and the neighbouring entries of the same table showed it.

signoff's ``arcs`` check has its own rough energy items, which it compares within a factor of 1.35. They take the rise and fall energy of an input at 10 ps and 0.5 fF, and the library's figures there are -0.0131 fJ for A and +0.0331 fJ for SLEEP of lpflow_inputiso1p_1, summed over both rails. signoff's own ngspice runs gave 0.3685 fJ and 0.1097 fJ a cycle. The second deck, run by hand at a 10 ps slew, gives -0.0020 fJ and +0.0495 fJ a cycle over both rails, so signoff's figures rest on another definition of the cycle, whose decks the project did not study. The items pass only because the factor is wide and both sides are small, and the project's bound is the second deck's 5%. On the output's arcs the same items agree closely. For tap_2's X, rise_power plus fall_power from A over all three rails is 124.6 fJ at 10 ps and 0.5 fF in the library and in signoff's ngspice run alike.

Short-circuit energy
--------------------

Characterisation measured every stage at the grid's middle point, a slew of 0.1225 ns with the middle load (9.08 fF on lpflow_inputiso1p_1, 8.90 fF on lpflow_inputiso0n_1). The table gives the data arcs. Energies are in fJ, and the share is the short-circuit energy over the supply energy where that is positive.

.. list-table::
   :header-rows: 1

   * - Cell, output edge
     - Stage
     - Window (ns)
     - Short-circuit
     - C VDD^2
     - Supply
     - Share
   * - lpflow_inputiso1p_1, X rise
     - 1, input rise
     - 0.1688 to 0.2153
     - -0.072
     - 13.43
     - -0.166
     - none
   * - 
     - 2, input fall
     - 0.2541 to 0.2700
     - -0.109
     - 37.27
     - 36.73
     - -0.3%
   * - lpflow_inputiso1p_1, X fall
     - 1, input fall
     - 0.1888 to 0.2353
     - -0.124
     - 13.43
     - 12.78
     - -1.0%
   * - 
     - 2, input rise
     - 0.3503 to 0.4170
     - -0.151
     - 37.27
     - -0.573
     - none
   * - lpflow_inputiso0n_1, X rise
     - 1, input rise
     - 0.1688 to 0.2153
     - -0.091
     - 13.35
     - -0.319
     - none
   * - 
     - 2, input fall
     - 0.2677 to 0.2880
     - -0.122
     - 36.91
     - 36.26
     - -0.3%
   * - lpflow_inputiso0n_1, X fall
     - 1, input fall
     - 0.1888 to 0.2353
     - -0.131
     - 13.35
     - 12.80
     - -1.0%
   * - 
     - 2, input rise
     - 0.3069 to 0.3386
     - -0.114
     - 36.91
     - -0.400
     - none

Every window energy at this point is small and most are negative. The slew of 0.1225 ns is fast against the stages' delays, so the input couples the output beyond its rail and the opposing device first carries current back into the output. ngspice's integral of the same device currents over the same windows gives the same signs (the stage energy test's middle-point case below). The enable arcs give the same picture, with 0.14 fJ and a share of 10.9% in stage 1 of SLEEP to X rise as the largest positive figure.

The stage energy test compared every stage of lpflow_inputiso1p_1's A to X arc, both edges, with ngspice ``meas ... integ`` of the same channel currents over the solver's window. The bound is 5%.

.. list-table::
   :header-rows: 1

   * - Case
     - Point
     - Worst short-circuit error
     - Worst supply error
   * - ss_100C_1v60
     - slew 5 ns, 0.5 fF
     - -1.28% (stage 1, input fall, 0.3064 fJ against 0.3104 fJ)
     - -0.92% (stage 1, input rise, 0.2055 fJ against 0.2074 fJ)
   * - tt_025C_1v80 with VPWR and VPB at 1.2 V
     - slew 1.5 ns, 0.5 fF
     - empty windows, zero in every stage
     - -1.08% (stage 1, input rise, -0.1414 fJ against -0.1430 fJ)
   * - tt_025C_1v80
     - slew 0.1225 ns, 9.08 fF
     - -1.52% (stage 2, input rise, -0.1506 fJ against -0.1529 fJ)
     - +0.41% (stage 1, input rise, -0.1663 fJ against -0.1656 fJ)

On the 1.2 V rail every stage's constant-current thresholds leave VDD - \|Vtp\| about 0.40 V against Vtn about 0.62 V, so each window is empty and its short-circuit energy is zero, as the spec asks for a reversed window.

The paper's inverter chains
---------------------------

``otpole chain`` drove both chains with the kit's driver waveform at 0.1225 ns, the middle slew of inv_1's grid. The errors are the solver with the pole fit against ngspice on the same deck. The paper's figures are printed beside them for comparison only, since the paper compares its analytic model with SPICE and its worst errors are of the power-delay product (10.8% and 13.2%) and of T_D in its optimisation loop (8.4%).

.. list-table::
   :header-rows: 1

   * - Chain
     - Worst stage pair delay error
     - Total pair delay T_D, solver against ngspice
     - Paper's worst error
   * - 4 stages, inv_1 to inv_8, taper 2
     - -0.43% (stage 4 fall, 52.05 ps against 52.28 ps)
     - 202.42 ps against 202.63 ps (-0.10%)
     - 10.8%
   * - 29 stages of inv_1, taper 1
     - +0.29% (stage 2 rise, 23.60 ps against 23.53 ps)
     - 799.18 ps against 799.09 ps (+0.01%)
     - 13.2%

The gate on stage 1 of the 4-stage chain passed: rise 47.60 ps against 47.57 ps (+0.06%) and fall 93.31 ps against 93.38 ps (-0.08%) against ngspice, whose rise and fall differ by 45.81 ps.

Kit median and sign-off
-----------------------

``otpole report`` took each cell's median error against the kit's tt tables from signoff's reference table.

.. list-table::
   :header-rows: 1

   * - Cell
     - Entries
     - Median
     - Delay
     - Transition
     - Verdict
   * - lpflow_inputiso0n_1
     - 532
     - 4.27%
     - 4.16%
     - 4.39%
     - kept
   * - lpflow_inputiso1p_1
     - 476
     - 9.03%
     - 8.03%
     - 10.86%
     - kept
   * - lpflow_lsbuf_lh_hl_isowell_tap_2
     - 196
     - 5.90%
     - 7.07%
     - 5.38%
     - kept

lpflow_lsbuf_lh_isowell_tap_1 is not in the recorded run's library. Before it was left out, a library of all four cells was characterised in this tree from the same code, and ``signoff run signoff/otpole.toml`` and ``otpole report`` on it gave tap_1 a median of 10.53% over 196 entries (10.53% of delay, 10.58% of transition), with the kit faster. Its worst entry is the fall delay at a 1.5 ns slew and 0.5 fF, 566.7 ps against the kit's 429.5 ps. signoff's ``arcs`` passed every tap_1 item against ngspice on the committed netlist, so the tables follow that netlist. To measure how much of the gap is the wiring, the cell was characterised once more on a copy of that netlist whose 50 signal resistors were set to 1 mOhm, and signoff's ``reference`` check alone on the result gave 7.57%. About 3 points of the 10.53% therefore come from the wiring resistance. The kit's own netlist of the cell carries no junction areas, and the solver's operating point on it failed, so no figure for the unwired cell was measured.

The median over all 1204 entries was 5.9471% against signoff's own 5.9472%, which agree within the report's 0.01 points. signoff's ``arcs`` passed 61 of 61 items, ``logic``, ``rebuilt`` and ``reference`` passed, and the four faults were each caught. The fault ``output_pmos_length`` fails on the item it names, A to X rise delay of lpflow_inputiso1p_1 at a slew of 282.3 ps and 1.314 fF, where the faulted library gives 179.5 ps against 134.1 ps in ngspice (+33.9%, with 6.7 ps allowed). ``energy_wrong_rail`` needed its patch regenerated for the new code around the rail energies, and still makes ``otpole validate`` fail on the energy per rail. The verdict was SIGNOFF OPEN, because three cells and two corners stand on ``signoff/pending``.

Input capacitance and timed paths
---------------------------------

These figures come from a run of ``.ci/run`` on a fresh clone of commit 4703740 with an empty HOME on 8 cores, which passed in 835 s. Each pin edge is written as the capacitance that a reference driver brings to the 50% threshold in the pin's own time. The driver's resistor is sized so that a capacitor of the written figure would have an edge of 1.005 ns with it, which is 0.67 of the pin's ``max_transition``. The pin's own edge in that run is longer, and the table gives it. The full-swing figure is the charge over the whole swing divided by the swing, from the solver's run of the arc at the middle slew. ``otpole validate`` ran every pin edge's deck in ngspice with the same resistor, and the last column is the written figure's worst error against it.

.. list-table:: Input capacitance at tt_025C_1v80
   :header-rows: 1

   * - Cell and pin
     - Rise written (fF)
     - Fall written (fF)
     - The pin's own edge, rise and fall (ns)
     - Full swing (fF)
     - Worst error against ngspice
   * - lpflow_inputiso1p_1 A
     - 1.587
     - 1.348
     - 1.124 and 1.532
     - 1.614
     - +0.01%
   * - lpflow_inputiso1p_1 SLEEP
     - 1.557
     - 1.325
     - 1.162 and 1.557
     - 1.620 and 1.626
     - -0.02%
   * - lpflow_inputiso0n_1 A
     - 1.532
     - 1.384
     - 1.177 and 1.422
     - 1.626
     - +0.01%
   * - lpflow_inputiso0n_1 SLEEP_B
     - 1.544
     - 1.340
     - 1.171 and 1.468
     - 1.617 and 1.603
     - -0.13%
   * - lpflow_lsbuf_lh_hl_isowell_tap_2 A
     - 6.106
     - 6.108
     - 1.266 and 1.319
     - 6.783
     - +0.01%

lpflow_lsbuf_lh_isowell_tap_1, which is validated at tt_025C_1v80 but not written there, gives 6.081 fF on a rise and 6.086 fF on a fall, each within 0.01% of ngspice. At the shifted corner, with A on 1.2 V, tap_2's A is 4.656 fF on a rise and 5.498 fF on a fall against 6.638 fF over the swing, and tap_1's is 4.634 fF and 5.475 fF against 6.610 fF. Each agreed with ngspice within 0.15%. The input stage's Miller charge comes from the output's 1.8 V swing, so it weighs more against a 1.2 V input, and the rising pin's own edge there lasts 2.03 ns.

signoff's ``arcs`` check compares each pin with the charge over the swing within a factor of 1.35. At tt_025C_1v80 the widest ratio in the run's reports is 1.23, on lpflow_inputiso1p_1's SLEEP fall, and the item passes. At the shifted corner the ratios are 1.43 on both rises, so ``signoff/otpole_shift.toml`` states with ``differs`` that its capacitance follows another definition, and signoff prints the item as not compared. In the same run ``signoff run signoff/otpole_shift.toml`` gave arcs 24 of 24, the fault caught and SIGNOFF PASS, and ``signoff run signoff/otpole.toml`` gave arcs 61 of 61, the four faults caught and SIGNOFF OPEN for the cells and corners on ``signoff/pending``. ``otpole report`` passed, with the pooled kit median at tt_025C_1v80 at 5.9471% over 1204 entries.

OpenSTA's switching power counts only the written share of a pin's charge. At 1.8 V, tap_2's A takes 19.78 fJ of C V^2 on a rise and 19.79 fJ on a fall where the full swing's charge gives 21.98 fJ, and each isolation cell's pin takes 4.96 fJ to 5.14 fJ on a rise and 4.29 fJ to 4.49 fJ on a fall against 5.19 fJ to 5.27 fJ.

How a pin's figure depends on its edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A rising pin takes more of its Miller charge before the threshold as its own edge slows. The table comes from copies of the otpole program of commit 915085a, which sized the resistor by the pin's own edge. Each copy was built with the share set to give the edge in the heading, and each ran on lpflow_inputiso1p_1 and lpflow_lsbuf_lh_hl_isowell_tap_2 at tt_025C_1v80. The column of 1.05 ns comes from the CI run of the same tree with ccache added (c408dbd).

.. list-table:: Capacitance against the pin's own edge at tt_025C_1v80 (fF)
   :header-rows: 1

   * - Pin and edge
     - 37.5 ps
     - 0.1225 ns
     - 0.4 ns
     - 0.8 ns
     - 1.05 ns
     - 1.5 ns
   * - lpflow_inputiso1p_1 A, rise
     - 1.305
     - 1.345
     - 1.443
     - 1.525
     - 1.572
     - 1.671
   * - lpflow_inputiso1p_1 A, fall
     - 1.303
     - 1.330
     - 1.342
     - 1.346
     - 1.346
     - 1.348
   * - lpflow_inputiso1p_1 SLEEP, rise
     - 1.300
     - 1.326
     - 1.395
     - 1.486
     - 1.534
     - 1.642
   * - lpflow_inputiso1p_1 SLEEP, fall
     - 1.282
     - 1.303
     - 1.314
     - 1.318
     - 1.320
     - 1.325
   * - lpflow_lsbuf_lh_hl_isowell_tap_2 A, rise
     - 4.787
     - 5.228
     - 5.687
     - 5.960
     - 6.048
     - 6.159
   * - lpflow_lsbuf_lh_hl_isowell_tap_2 A, fall
     - 5.818
     - 6.016
     - 6.085
     - 6.094
     - 6.102
     - 6.111

A driver of few pins gives them a fast edge, and one near its ``max_capacitance`` a slow one, so no single figure is right for both. Two decks of the CI run above show how far apart the two ends lie. With the loads of each deck replaced by one capacitor in ngspice, lpflow_inputiso1p_1 driving 12 of its SLEEP pins at 0.01 ns reached ngspice's delay with the real pins, 181.23 ps, at 16.28 fF, or 1.356 fF a pin. Driving 105 of them it reached 1402.87 ps at 181.3 fF, or 1.727 fF a pin. A capacitor of the written total, 1.557 fF a pin, gave 199.12 ps and 1270.70 ps, against OpenSTA's 198.80 ps and 1270.51 ps, so the driver's own tables hold and the error lies in the pin's one figure. The share of 0.67 puts the figure where the two errors balance.

Timed paths
~~~~~~~~~~~

``otpole paths`` ran the 136 paths of ``sta/paths.toml`` in the same run and passed, with 34 OpenSTA scripts and 34 ngspice decks in 67.1 s of wall time and 402.6 s of ngspice CPU. The circuits at ``max_capacitance`` drove 105 SLEEP pins from lpflow_inputiso1p_1 and 101 from lpflow_inputiso0n_1. The earlier column is the same command on the library that ``make run`` of commit e0e854d wrote, where those circuits drove 107 and 103 pins and 4 of the 136 paths failed. Each figure is the worst error of the circuit's paths to that endpoint, OpenSTA against ngspice, each rising and falling, at every slew of the circuit. Circuits of up to 12 loads run at 0.047 ns and 0.41 ns, the two twelve-pin circuits at 0.01 ns as well, circuits of 16 to 96 loads at 0.047 ns, and those at ``max_capacitance`` at 0.01 ns and 0.047 ns.

.. list-table:: Worst path error at tt_025C_1v80
   :header-rows: 1

   * - Circuit
     - Endpoint
     - Library of e0e854d
     - Library of 4703740
   * - lpflow_inputiso1p_1 into 1 tap_2 A
     - driver's output
     - +6.56%
     - +6.78%
   * -
     - the load's X
     - -2.11%
     - -2.01%
   * - lpflow_inputiso1p_1 into 4 tap_2 A
     - driver's output
     - +6.94%
     - +7.33%
   * -
     - the load's X
     - -2.34%
     - -2.11%
   * - lpflow_inputiso0n_1 into 4 tap_2 A
     - driver's output
     - +6.28%
     - +6.65%
   * -
     - the load's X
     - -2.21%
     - -1.99%
   * - lpflow_inputiso1p_1 into 4 lpflow_inputiso1p_1 A
     - driver's output
     - +6.16%
     - +6.72%
   * -
     - the load's X
     - -0.73%
     - -0.73%
   * - lpflow_inputiso1p_1 into 4 lpflow_inputiso1p_1 SLEEP
     - driver's output
     - +5.64%
     - +6.23%
   * -
     - the load's X
     - -0.75%
     - -0.66%
   * - lpflow_inputiso1p_1 into 4 lpflow_inputiso0n_1 A
     - driver's output
     - +3.81%
     - +4.15%
   * -
     - the load's X
     - -1.28%
     - -1.27%
   * - lpflow_inputiso1p_1 into 4 lpflow_inputiso0n_1 SLEEP_B
     - driver's output
     - +5.25%
     - +5.49%
   * -
     - the load's X
     - -1.31%
     - -1.31%
   * - lpflow_inputiso1p_1 into 12 lpflow_inputiso1p_1 A
     - driver's output
     - +8.59%
     - +9.59%
   * -
     - the load's X
     - -1.57%
     - -1.56%
   * - lpflow_inputiso1p_1 into 12 lpflow_inputiso1p_1 SLEEP
     - driver's output
     - +8.62%
     - +9.69%
   * -
     - the load's X
     - -1.38%
     - -1.36%
   * - lpflow_inputiso1p_1 into 8 tap_2 A
     - driver's output
     - +4.74%
     - +5.19%
   * -
     - the load's X
     - -2.90%
     - -2.61%
   * - lpflow_inputiso0n_1 into 8 tap_2 A
     - driver's output
     - +4.48%
     - +4.91%
   * -
     - the load's X
     - -2.79%
     - -2.51%
   * - lpflow_inputiso1p_1 into 16 tap_2 A
     - driver's output
     - +2.28%
     - +2.76%
   * -
     - the load's X
     - -2.90%
     - -2.55%
   * - lpflow_inputiso1p_1 into 25 tap_2 A
     - driver's output
     - +0.52%
     - +1.02%
   * -
     - the load's X
     - -3.12%
     - -2.73%
   * - lpflow_inputiso1p_1 into 96 lpflow_inputiso1p_1 A
     - driver's output
     - -6.54%
     - -5.39%
   * -
     - the load's X
     - -2.68%
     - -2.66%
   * - lpflow_inputiso1p_1 into 96 lpflow_inputiso1p_1 SLEEP
     - driver's output
     - -8.87%
     - -7.66%
   * -
     - the load's X
     - -3.70%
     - -3.64%
   * - lpflow_inputiso1p_1 into 96 lpflow_inputiso0n_1 A
     - driver's output
     - -4.39%
     - -3.66%
   * -
     - the load's X
     - -3.61%
     - -3.58%
   * - lpflow_inputiso1p_1 into 96 lpflow_inputiso0n_1 SLEEP_B
     - driver's output
     - -2.23%
     - -1.69%
   * -
     - the load's X
     - -4.60%
     - -4.57%
   * - lpflow_inputiso1p_1 into lpflow_inputiso1p_1 SLEEP to ``max_capacitance``, 107 pins and then 105
     - driver's output
     - -10.89%
     - -9.44%
   * -
     - the load's X
     - -3.93%
     - -3.85%
   * - lpflow_inputiso0n_1 into lpflow_inputiso1p_1 SLEEP to ``max_capacitance``, 103 pins and then 101
     - driver's output
     - -10.16%
     - -8.63%
   * -
     - the load's X
     - -4.39%
     - -4.30%

The worst paths are lpflow_inputiso1p_1 into 12 of its SLEEP pins, rising at 0.01 ns to the driver's output, 198.80 ps in OpenSTA against 181.23 ps in ngspice (+9.69%), and the same driver into 105 SLEEP pins, rising at 0.01 ns, 1270.51 ps against 1402.87 ps (-9.44%). The paths through a load lie within -4.57% and +1.47%. Every falling path lies within -4.57% and +0.80%.

A wider set of loads
~~~~~~~~~~~~~~~~~~~~

The share of 0.67 was chosen from runs of ``otpole paths`` at tt_025C_1v80 on libraries that copies of this tree wrote with other shares. The copies at 0.65, 0.66 and 0.67 each ran 84 circuits and 584 paths. The figures below come from the copy at 0.67, whose library was byte for byte that of the CI run above. The circuits were the 19 of ``sta/paths.toml`` and 65 more, which are not kept there, to hold CI's time. From lpflow_inputiso1p_1 they drive 2, 6, 8, 18, 24 and 48 lpflow_inputiso1p_1 A pins, 6, 18 and 24 SLEEP pins, 12 and 24 of each lpflow_inputiso0n_1 input, 2, 3, 6 and 12 tap_2 A pins, and every other input of the library to the driver's ``max_capacitance``. lpflow_inputiso0n_1 drives 6 and 12 lpflow_inputiso1p_1 A pins, 12, 24 and 96 SLEEP pins, 2 and 25 tap_2 A pins, 12 lpflow_inputiso0n_1 A pins, and every other input of the library to its ``max_capacitance``. Both drivers also drive 6, 8, 12 and 18 pins of each lpflow_inputiso1p_1 input, 1, 2 and 3 tap_2 A pins and 12 of each lpflow_inputiso0n_1 input at 0.01 ns and 0.02 ns, and lpflow_inputiso1p_1 drives 10, 14 and 16 of each lpflow_inputiso1p_1 input at 0.01 ns. The other circuits run at 0.047 ns and 0.41 ns below 16 loads and at 0.047 ns from 16 loads, and those at ``max_capacitance`` at 0.01 ns and 0.047 ns. All 584 paths passed. Each figure below is the worst error of a rising input to the driver's output over the circuit's slews, with the count in brackets where the circuit is at ``max_capacitance``.

.. list-table:: Worst rising path to the driver's output, lpflow_inputiso1p_1 as driver
   :header-rows: 1

   * - Loads
     - lpflow_inputiso1p_1 A
     - lpflow_inputiso1p_1 SLEEP
     - lpflow_inputiso0n_1 A
     - lpflow_inputiso0n_1 SLEEP_B
     - tap_2 A
   * - 1
     - -
     - -
     - -
     - -
     - +7.83%
   * - 2
     - +4.50%
     - -
     - -
     - -
     - +8.77%
   * - 3
     - -
     - -
     - -
     - -
     - +8.42%
   * - 4
     - +6.72%
     - +6.23%
     - +4.15%
     - +5.49%
     - +7.33%
   * - 6
     - +8.99%
     - +8.60%
     - -
     - -
     - +6.12%
   * - 8
     - +9.42%
     - +9.20%
     - -
     - -
     - +5.19%
   * - 10
     - +9.59%
     - +9.54%
     - -
     - -
     - -
   * - 12
     - +9.59%
     - +9.69%
     - +6.01%
     - +7.24%
     - +3.82%
   * - 14
     - +9.42%
     - +9.72%
     - -
     - -
     - -
   * - 16
     - +9.14%
     - +9.61%
     - -
     - -
     - +2.76%
   * - 18
     - +8.80%
     - +9.36%
     - -
     - -
     - -
   * - 24
     - +7.48%
     - +7.94%
     - +4.67%
     - +5.51%
     - -
   * - 25
     - -
     - -
     - -
     - -
     - +1.02%
   * - 48
     - +3.72%
     - -
     - -
     - -
     - -
   * - 96
     - -5.39%
     - -7.66%
     - -3.66%
     - -1.69%
     - -
   * - max_capacitance
     - -6.29% (103)
     - -9.44% (105)
     - -5.16% (107)
     - -2.89% (106)
     - +0.87% (26)

.. list-table:: Worst rising path to the driver's output, lpflow_inputiso0n_1 as driver
   :header-rows: 1

   * - Loads
     - lpflow_inputiso1p_1 A
     - lpflow_inputiso1p_1 SLEEP
     - lpflow_inputiso0n_1 A
     - lpflow_inputiso0n_1 SLEEP_B
     - tap_2 A
   * - 1
     - -
     - -
     - -
     - -
     - +5.98%
   * - 2
     - -
     - -
     - -
     - -
     - +7.29%
   * - 3
     - -
     - -
     - -
     - -
     - +7.31%
   * - 4
     - -
     - -
     - -
     - -
     - +6.65%
   * - 6
     - +7.39%
     - +7.08%
     - -
     - -
     - -
   * - 8
     - +7.90%
     - +7.72%
     - -
     - -
     - +4.91%
   * - 12
     - +8.37%
     - +8.45%
     - +5.24%
     - +6.30%
     - -
   * - 18
     - +7.95%
     - +8.43%
     - -
     - -
     - -
   * - 24
     - -
     - +7.38%
     - -
     - -
     - -
   * - 25
     - -
     - -
     - -
     - -
     - +1.01%
   * - 96
     - -
     - -7.51%
     - -
     - -
     - -
   * - max_capacitance
     - -5.72% (99)
     - -8.63% (101)
     - -4.54% (103)
     - -2.36% (102)
     - +1.01% (25)

The error rises from the fast side to +9.72% at 14 SLEEP pins at 0.01 ns and falls to -9.44% at ``max_capacitance``. This is the spread that one figure an edge leaves, and the share sits where the two ends balance for the library's own drivers. The copies at 0.65 and 0.66 gave +9.39% and -9.91%, and +9.55% and -9.74%, at the light and the heavy end. Every path through the first load lay within -5.32% and +2.03%.

Cost
----

Validation ran 36 solver points of each isolation cell and 18 of each level shifter against ngspice on the same decks. A cell's ngspice points ran in one batch a process for each arc and edge, and one lone library load was timed beside them and taken off each batch. The range pairs ran as 12 separate ngspice processes a shifter, 124.1 s and 126.3 s of CPU, which are kept out of these figures.

.. list-table::
   :header-rows: 1

   * - Cell
     - Solver a point (s)
     - ngspice points
     - ngspice a point without its load (s)
     - Ratio
   * - lpflow_inputiso1p_1
     - 0.192
     - 94
     - 0.175
     - 1.10
   * - lpflow_inputiso0n_1
     - 0.207
     - 122
     - 0.187
     - 1.11
   * - lpflow_lsbuf_lh_hl_isowell_tap_2
     - 0.818
     - 26
     - 1.198
     - 0.68
   * - lpflow_lsbuf_lh_isowell_tap_1
     - 0.522
     - 26
     - 0.791
     - 0.66

The design asks for 0.2 or less, and the miss stands as ``miss:solver-cost``. The figure is a benchmark, and no test gates on it. The isolation cells' ratios were 0.68 and 0.89 in the run of issue 7, and each side of the ratio moved by about a fifth between the two runs, so a single run's figure carries that much noise. Characterisation took 224 solver runs and 37.8 s and 36.1 s of CPU for the isolation cells, and 98 runs and 58.6 s for tap_2, besides the function check and the range proof.

The inverter chains took the solver 0.39 s (4 stages, 1027 steps) and 0.52 s (29 stages, 1068 steps) of CPU, against 8.51 s and 9.27 s of ngspice, of which one library load alone took 8.59 s. These are printed for information, as the paper's run-time ratios are not a test.

Reuse and a moved rail
----------------------

These times come from four runs of ``make run`` in one fresh clone of commit 3b96b48, held to two cores of this project's 8-core machine by ``taskset -c 0,1``, one after the other. The commits after it change tests, documents, the layout of the command list and the help handling, and leave the stages and their stamps as they were. The packages were already installed, so no run spent time in ``apt-get``.

.. list-table::
   :header-rows: 1

   * - Run
     - What ran
     - Wall time (s)
   * - first, in the fresh clone
     - the C++ build, Magic and netgen on six cells, the tt sweep and accuracy study of five geometries, and the three default cells
     - 600.4
   * - second, with nothing changed
     - the build check and every stamp check, and the library written again from its three entries
     - 6.1
   * - third, after VPWRIN in ``corners/tt_025C_1v80.toml`` moved from 1.80 V to 1.20 V
     - the three default cells characterised again, with extraction and the tables reused
     - 149.8
   * - fourth, after VPWRIN moved back to 1.80 V
     - the three cells again, since the corner file changed once more
     - 140.5

In the third run the solver took 26.5 s, 30.3 s and 49.3 s of CPU for lpflow_inputiso1p_1, lpflow_inputiso0n_1 and lpflow_lsbuf_lh_hl_isowell_tap_2, and the leakage runs in ngspice took 9.7 s, 9.2 s and 6.9 s. Each cell's entry depends on the whole corner file, as the plan says, so the two isolation cells also ran again although no rail of theirs moved. No ngspice sweep ran after the first run.

The level shifters at the shifted corner
----------------------------------------

These figures come from the run of ``.ci/run`` on a fresh clone of commit 93f9e6c that the section on CI time names, which characterised both level shifters at tt_025C_1v80_in1v20 with LOWLVPWR and VPWRIN at 1.2 V and VPWR at 1.8 V. The corner read the tables in ``build/tables/tt_025C`` that the tt_025C_1v80 sweep had just made, and its own sweep found all four geometries of the two cells there and ran no ngspice. Both cells passed ``otpole validate`` and are in the shifted library. The kit ships no library at this corner, so signoff's ``reference`` check and ``otpole report`` both say that no kit table was compared.

Refinement added no point to either cell, so validation compared 18 grid points and 8 unseen cell centres of each, as at tt. Each percentage is the worst of its kind against ngspice on the same filled decks, and each passed its bound.

.. list-table::
   :header-rows: 1

   * - Figure
     - lpflow_lsbuf_lh_isowell_tap_1
     - lpflow_lsbuf_lh_hl_isowell_tap_2
   * - solver delay and transition
     - +0.58% (rise transition, 0.01 ns, 0.5 fF)
     - +0.51% (rise transition, 0.01 ns, 0.5 fF)
   * - solver energy, each rail on its own
     - +0.11% (VPWR at the fall, 1.5 ns, 128.2 fF)
     - +0.10% (VPWR at the fall, 1.5 ns, 301.2 fF)
   * - closed form at unseen midpoints
     - -2.23% (rise delay, 0.4665 ns, 5.59 fF)
     - -2.35% (rise delay, 0.4665 ns, 8.25 fF)
   * - written tables at the same midpoints (printed, signoff judges these)
     - +0.45% (rise transition, 0.0381 ns, 2.22 fF)
     - -0.68% (fall transition, 0.4665 ns, 8.25 fF)
   * - square-law hand calculation of 1/P, rise and fall (factor 1.5)
     - 1.10 and 0.84
     - 1.10 and 0.84
   * - proven ``input_voltage_range`` and ``output_voltage_range``
     - 1.20 V to 2.10 V, both
     - 1.20 V to 2.10 V, both

The closed form's worst error at unseen points grew from -0.82% and -1.11% at tt_025C_1v80 to -2.23% and -2.35% here, at the rise delay of the 0.4665 ns slew. It stays inside the design's 2.5% target for a filled entry and the 5% gate, so refinement needed no point at the moved rail either.

The ranges were proven by the solver at 25 C and tt, the process and temperature of this library, in the same 13 pairs as at tt_025C_1v80, and ``otpole validate`` ran the four pairs of ends and each first failing pair in ngspice. The two simulators agreed on all 12 verdicts of each cell, and where both switched their delays agreed within 0.15%. On tap_1 the input's first failing pair is 0.95 V with VPWR at 2.1 V, where A falls and X stays at 2.1 V, and the output's is 1.00 V with the input rail at 2.1 V, where X stays at 0.18 V after A rises.

signoff's run of ``signoff/otpole_shift.toml`` passed ``liberty``, ``logic`` and all 26 ``arcs`` items of both cells, and its one fault, ``exchanged_rails``, was caught. Characterisation holds every rail source of a filled deck to the run's rails, so under that fault it refuses lpflow_lsbuf_lh_isowell_tap_1 before its first run, with the filled deck tying LOWLVPWR to 1.8 V where the corner sets 1.2 V, and the fault is entered as a command. The arcs delay items that the specification names for it are therefore not where it is caught, and ``signoff/pending`` says so. Before that check was built, the same fault ran the function check's A rise in 863.5 ps, where the review's probe gave about 864 ps, and the range proof then refused the cell at the pair of 2.1 V in and 1.2 V out, where VPWR lay 0.9 V above the n-well and outside the device tables.

The moved-voltage cost comes from one run of ``otpole cost --corner tt_025C_1v80_in1v20`` on both cells with six workers, in the project tree at commit 24d5ee6 on cores 2 to 7 of this 8-core machine, while a CI run held cores 0 and 1. Each cell was characterised afresh from the tt tables in a child ``otpole characterise``, and ngspice then ran the level-shifter arc template at the same 98 grid points of each cell, once as one process a point and once as one process for each arc and edge. Times are CPU seconds.

.. list-table::
   :header-rows: 1

   * - Cell
     - otpole
     - ngspice, a process a point
     - ngspice, batched
     - otpole over a process a point
     - otpole over batched
   * - lpflow_lsbuf_lh_isowell_tap_1
     - 52.7
     - 932.7
     - 52.5
     - 0.056
     - 1.002
   * - lpflow_lsbuf_lh_hl_isowell_tap_2
     - 69.5
     - 761.4
     - 70.3
     - 0.091
     - 0.988
   * - both
     - 122.1
     - 1694.1
     - 122.9
     - 0.072
     - 0.994

otpole's figure holds the whole characterisation, with the function check, the range proof's 13 pairs, the leakage run in ngspice and the Liberty writing, while the ngspice figures hold only the arc points, so both ratios favour ngspice. The two ngspice modes gave the same delays. Against an ngspice characteriser that loads the model library for every point, a moved rail costs the two shifters about 7% of the CPU. Against ngspice batched by arc it costs about the same CPU, which is the miss that ``miss:solver-cost`` lists. The review's probe on lpflow_inputiso1p_1 at VPWR 1.6 V had found 1.4% and 0.33, on a cell without a range proof.

CI time
-------

The whole ``.ci/run`` took 2256 s of wall time on the two cores, inside the 60 minutes that CI may take on a 2-core machine. The sign-off took about 690 s of it, 665 s of that in the four faults, each of which builds the tool again in a copy. The level shifters added about 10 minutes to the 1653 s of issue 7's run, in the sweep of their two further geometries, their characterisation and validation, and the range pairs in ngspice. A run of commit 9b0672c, which differs only in a code motion, in where the range pairs' ngspice time is counted and in the reports, took 2182 s on two other cores and 1426 s on six.

A run of ``.ci/run`` on a fresh clone of commit 0527c2e, with the stamps, the libraries kept per cell and their tests, took 2146 s with an empty HOME on cores 0 and 1 (``taskset -c 0,1``). The faults took 569 s of it and ``make reuse`` 244 s, of which 105 s went to sweeping one geometry again in a copy and 87 s to characterising lpflow_lsbuf_lh_hl_isowell_tap_2 at a moved VPWRIN. ``validate`` passed on all four cells, signoff's faults caught 4 of 4 and its arcs passed 61 of 61, the verdict was SIGNOFF OPEN, and ``otpole report`` passed.

A run of ``.ci/run`` on a fresh clone of commit 93f9e6c, which adds the shifted corner, took 2812 s with an empty HOME on cores 0 and 1, with nothing else running on the machine. The times of its stages come from the dates of the files each wrote.

.. list-table::
   :header-rows: 1

   * - Stage
     - Wall time (s)
   * - C++ build
     - 299
   * - unit tests
     - 173
   * - extraction and the tt sweep and study
     - 101
   * - characterisation and validation at tt_025C_1v80
     - 573
   * - characterisation of both shifters at tt_025C_1v80_in1v20
     - 143
   * - their validation
     - 309
   * - power, reuse, the ss sweep, stage energy and the inverter chains
     - 517
   * - both sign-offs, with 680 s in the four faults of ``otpole``, and the kit reports
     - 697

``validate`` passed on all six cell and corner pairs, signoff's arcs passed 61 of 61 in ``otpole`` and 26 of 26 in ``otpole_shift``, and their faults caught 4 of 4 and 1 of 1. The verdicts were SIGNOFF OPEN and SIGNOFF PASS, and ``otpole report`` passed on both configurations. A run of commit 1fe5130, which differs only in one builder of point requests, took 3947 s on cores 0 and 1 while another CI run and other work held the other six cores, and that other run took 1930 s on cores 2 to 7. All three runs gave the same figures at the shifted corner.

A run of ``.ci/run`` on a fresh clone of commit b0712f3, which adds the reference-driver capacitance and the timed paths, took 3563 s with an empty HOME on cores 0 and 1, with nothing else running on the machine. That is 37 s inside the 60 minutes, so a 2-core machine a little slower than this one would miss it. The times of its stages come from the dates of the files each wrote.

.. list-table::
   :header-rows: 1

   * - Stage
     - Wall time (s)
   * - package check and C++ build
     - 496
   * - unit tests
     - 89
   * - extraction and the tt sweep and study
     - 106
   * - characterisation and validation at tt_025C_1v80
     - 781
   * - characterisation of both shifters at tt_025C_1v80_in1v20
     - 132
   * - their validation
     - 356
   * - power, reuse, the ss sweep, stage energy and the inverter chains
     - 548
   * - timed paths
     - 94
   * - both sign-offs, with about 930 s in the four faults of ``otpole``, and the kit reports
     - 961

Against the run of 93f9e6c, characterisation and validation at tt grew by 208 s, in the reference drivers' solver runs and their ngspice runs in ``otpole validate``. The sign-offs grew by 264 s, mostly in the faults, which build the tool four times and validate lpflow_inputiso1p_1 twice. A run of the same commit on cores 0 and 1, while a ``make run`` held cores 4 to 7 for its first 10 minutes, took 3524 s. Both runs passed with the figures that the section on input capacitance gives.


A run of ``.ci/run`` on a fresh clone of commit f2efde2, which adds the heavier timed paths and builds through ccache, took 1663 s with an empty HOME on cores 0 and 1, while a second run of the same commit and then two runs of ``make run`` held cores 2 to 7. The times of its stages come from the dates of the files each wrote.

.. list-table::
   :header-rows: 1

   * - Stage
     - Wall time (s)
   * - package check and C++ build
     - 244
   * - unit tests
     - 76
   * - extraction and the tt sweep and study
     - 55
   * - characterisation and validation at tt_025C_1v80
     - 428
   * - characterisation of both shifters at tt_025C_1v80_in1v20
     - 68
   * - their validation
     - 186
   * - power, reuse, the ss sweep, stage energy and the inverter chains
     - 264
   * - timed paths
     - 186
   * - both sign-offs, with 144 s in the four faults of ``otpole``, and the kit reports
     - 156

Against the run of b0712f3, the faults took 144 s where they took about 930 s, since each rebuild of otpole in a fault's copy now compiles only the file that its patch changes. The timed paths took 186 s where they took 94 s, for the 28 decks of 17 circuits, 6 of them with 16 to 96 loads. Characterisation, validation and the checks after them took 871 s less than in b0712f3's run. This change sizes each reference driver of the tt cells in two solver runs, as a run of the same code that printed its runs showed, where before it took up to four. The rest of that difference was not traced. The run passed with the figures that the section on input capacitance gives, and both libraries were byte for byte those of the six-core run.

A run of ``.ci/run`` on a fresh clone of commit 4703740, which adds the circuits at ``max_capacitance`` and the twelve-pin circuits at 0.01 ns, took 1387 s with an empty HOME on cores 0 and 1, while two runs of ``make run`` on a fresh clone of commit 85d5cbd held cores 2 to 7 from its third to its seventh minute. The times of its stages come from the dates of the files each wrote.

.. list-table::
   :header-rows: 1

   * - Stage
     - Wall time (s)
   * - package check and C++ build
     - 191
   * - unit tests
     - 83
   * - extraction and the tt sweep and study
     - 41
   * - characterisation and validation at tt_025C_1v80
     - 300
   * - characterisation of both shifters at tt_025C_1v80_in1v20
     - 52
   * - their validation
     - 73
   * - power, reuse, the ss sweep, stage energy and the inverter chains
     - 308
   * - timed paths
     - 214
   * - both sign-offs, with 116 s in the four faults of ``otpole``, and the kit reports
     - 125

The timed paths took 214 s for 34 decks of 19 circuits, where the 28 decks of f2efde2's run took 186 s. The run passed with the figures that the section on input capacitance gives, and both libraries were byte for byte those of the 8-core run.
