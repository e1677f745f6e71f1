Results
=======

These figures come from one run of ``.ci/run`` on a fresh clone of commit 444c725, with an empty HOME, held to two cores of this project's 8-core machine by ``taskset -c 0,1``. The commits after it change ``scripts/misses.sh`` and its test, the unit step of the Makefile, the process runner that ngspice and gnuplot share, the reading of command options, and documents, and none of them moves a figure below except the CI time. The run extracted the six cells, swept the tt tables for both input isolation cells and the ss_100C_1v60 tables for lpflow_inputiso1p_1, characterised sky130_fd_sc_hd__lpflow_inputiso1p_1 and sky130_fd_sc_hd__lpflow_inputiso0n_1 at tt_025C_1v80, validated both against ngspice, ran the stage energy test and the inverter chains, ran ``signoff run signoff/otpole.toml`` and ``otpole report``. Its own reports are under ``build/tables/``, ``build/report/`` and ``build/signoff/otpole/``, which are not committed. ``doc/kit_report.rst`` is the kit report's summary of the same run.

Device accuracy study
---------------------

The study compares the tables with ngspice ``.op`` at 200 seeded off-grid points per geometry, drawn from -0.4 V to 2.5 V. A ratio is the worst error over its allowance, 1% of the value or 0.1% of the on-current (of the largest charge for charges), so 1.0 is the bound. The four geometries are those of both input isolation cells.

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

``otpole validate`` ran the same filled decks in ngspice at 9 grid points and 4 unseen cell centres for each arc and edge. The bound is 5% or 2 ps, and 5% or 2 fJ for energy.

.. list-table::
   :header-rows: 1

   * - Figure
     - lpflow_inputiso1p_1
     - lpflow_inputiso0n_1
   * - solver delay and transition
     - +0.60% (A to X rise transition, 0.01 ns, 0.5 fF)
     - +0.54% (SLEEP_B to X rise transition, 0.1225 ns, 0.5 fF)
   * - solver energy per rail
     - -0.04% (SLEEP to X fall, 0.01 ns, 164.8 fF)
     - -0.07% (A to X fall, 0.01 ns, 8.90 fF)
   * - closed form at unseen midpoints
     - -1.51% (A to X fall delay, 0.0878 ns, 43.28 fF)
     - +1.31% (A to X rise transition, 0.4665 ns, 6.15 fF)
   * - written tables at the same midpoints (printed, signoff judges these)
     - +1.96% (A to X rise transition, 0.4665 ns, 6.27 fF)
     - -2.01% (A to X fall delay, 0.4665 ns, 6.15 fF)
   * - square-law hand calculation of 1/P, rise and fall (factor 1.5)
     - 1.10 and 0.86
     - 1.11 and 0.85

Refinement added two slews to each of lpflow_inputiso0n_1's data arcs and to its SLEEP_B fall, and one to its SLEEP_B rise, and no load. After refinement every midpoint lay within 0.91 of the bound.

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
     - 490
     - 4.23%
     - 4.11%
     - 4.36%
     - kept
   * - lpflow_inputiso1p_1
     - 476
     - 8.92%
     - 7.98%
     - 11.28%
     - kept

The median over all 966 entries was 6.0009%, against signoff's own figure of 6.0011%. signoff's ``arcs`` passed 48 of 48 items, ``logic``, ``rebuilt`` and ``reference`` passed, and the four faults were each caught. The verdict was SIGNOFF OPEN, because four cells and two corners stand on ``signoff/pending``.

Cost
----

Validation ran 36 solver points of each cell in 5.8 s (lpflow_inputiso1p_1) and 6.1 s (lpflow_inputiso0n_1) of CPU, and 52 ngspice points in 49.2 s and 50.7 s in four batches each. A lone library load took 9.4 s, which leaves 0.22 s and 0.26 s of ngspice a point. The solver's cost is therefore 0.73 and 0.65 of ngspice's per point, where the design asks for 0.2 or less, and the miss stands as ``miss:solver-cost``. The figure is a benchmark, and no test gates on it. Characterisation took 224 solver runs a cell, in 29.4 s and 29.1 s of CPU with the function check and the input-pin power runs.

The inverter chains took the solver 0.40 s (4 stages, 1027 steps) and 0.61 s (29 stages, 1068 steps) of CPU, against 12.2 s and 11.2 s of ngspice, of which one library load alone took 9.2 s. These are printed for information, as the paper's run-time ratios are not a test.

CI time
-------

The whole ``.ci/run`` took 1437 s of wall time on the two cores, with 38.6 minutes of user and 1.9 minutes of system CPU time, inside the 60 minutes that CI may take on a 2-core machine. The sign-off took 616 s of it, most of that in the four faults, each of which builds the tool again in a copy. A run of commit 1a5baae on all 8 cores took 816 s.
