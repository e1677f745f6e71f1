Design review
=============

This table is the project's own account of the review of the plan that is kept beside the specification, and of the second review of the plan filed as issue 5. For each finding you find the failing case, how serious it is, what the project did about it and the test or run that covers it. A finding that a later issue takes names that issue.

Severity is *serious* when the fault would put a wrong figure into a written library or let a wrong library pass, and *minor* otherwise.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A closed form that is bilinear in slew and load cannot follow a delay that peaks inside a slew interval. On lpflow_inputiso1p_1, A to X rising at 1.31 fF, such a fill gave 114.9 ps where ngspice gave 132.3 ps, and refinement could never add a point because it asked the same form.
     - serious
     - Every kit grid point is simulated. The closed form is quadratic in ln s and linear in C with a cross term over 3 by 3 blocks, it fills only added points, and refinement compares it with bilinear interpolation at all 120 midpoints of a 7 by 7 grid.
     - ``tests/unit/pole`` (a peaked curve whose midpoint the form predicts and refinement adds), and the closed-form figures of ``otpole validate`` at four unseen cell centres per arc and edge.
   * - 2
     - An exponential fitted by least squares makes the 20% to 80% time 14% to 35% too long.
     - serious
     - P comes from the measured slew-threshold time and td from the 50% crossing. The residual is reported as a shape figure only.
     - ``tests/unit/pole`` (a straight ramp gives td = 0.2 T and 1/P = 0.433 T on both edges, and an exact exponential gives back its P and td), and the transition figures of ``otpole validate``.
   * - 3
     - A derate applied the wrong way makes every hdll transition 44% low, and hdll has no driver waveform.
     - serious
     - A transition is the measured time divided by ``slew_derate_from_library``. Without a driver waveform the input is a straight ramp whose full swing is the slew times the derate over the share between the slew thresholds.
     - ``tests/unit/liberty`` (a header with derate 0.75 and no waveform) and ``tests/unit/measure`` (transition with derate 0.75).
   * - 4
     - signoff's own RC extraction is not the characterised netlist, and ``extresist`` counts coupling capacitance twice (4.75 fF against 2.86 fF on lpflow_inputiso1p_1).
     - serious
     - Capacitors come from the C-only extraction. The extracted netlists are committed, signoff simulates them through ``netlist``, and ``[[rebuilt]]`` proves them equal to each fresh extraction.
     - ``tests/unit/extract`` (per-net and per-pair capacitance totals equal the C-only run), and ``[[rebuilt]]`` in every ``signoff run`` of CI.
   * - 5
     - A kit median gated only per corner lets a cell at 20% pass beside a pooled 8.6%.
     - serious
     - A per-cell median from signoff's reference table, 10% for every cell (see case 3 of the second review). The report fails while a cell over 10% is still in the written library.
     - ``tests/unit/report``: a cell just over 10% is left out and listed and one just under is kept, two cells' medians in both orders, an even count, a garbled, empty or missing reference table, a ``report.json`` without the reference item or figure, and a pooled median just past its tolerance from signoff's figure. ``otpole report`` runs in every CI run after ``signoff run``.
   * - 6
     - CI on two cores would take 72 to 88 minutes before the build, the tests and the fault builds.
     - serious
     - Budgets in CPU-minutes, fault builds counted, one cell and one corner in CI for now, and ngspice validation run in one process per arc and edge, so that the model library loads once.
     - The CI time and core count recorded in ``doc/results.rst`` for every landing.
   * - 7
     - The accuracy parts did not add up to signoff's bound, and signoff's ngspice options differed from the plan's.
     - serious
     - An error budget that sums to 5%, and the same ``[spice]`` options in the validation decks and in ``signoff/otpole.toml``.
     - signoff ``arcs`` between points, and the solver and closed-form figures of ``otpole validate``.
   * - 8
     - A DC solution cannot show a level shifter's function or range, since a latch holds a state it cannot reach.
     - serious
     - Function and each range end shown by a transient from the opposite state.
     - Fixed at tt. The function stage shows every output edge of both shifters from the opposite state and requires X to cross half of VPWR within 2 ns. The written ranges are proven at the four pairs of their ends together, and ``otpole validate`` runs those pairs and the first failing pair outside each end in ngspice on the same decks. ``Shifter.DcStateIsNoProofOfSwitching`` in ``make power`` runs the probe's case, LOWLVPWR 0.8 V with VPWR 2.1 V, where ngspice's DC state holds X at 2.1 V with A high while A rising from the opposite state leaves X at 26 nV in the solver and below half of VPWR in ngspice. The cold and skewed corners stay with ``spec:level-shifter-ranges``.
   * - 9
     - A short-circuit window from BSIM4 ``vth`` is reversed on the 1.2 V rail.
     - serious
     - Constant-current thresholds at 100 nA times W/L from the tables, with the drain at the stage's rail, and an empty window printed as such.
     - ``tests/unit/measure`` (the 1.2 V rail with BSIM4's ``vth`` gives an empty window, a window a millivolt open and one just shut, both input edges against hand-worked ramps), and the stage energy test in every CI run, which compares each stage's short-circuit energy and whole supply energy with ngspice at ss_100C_1v60 and on a 1.2 V rail within 5%. On the 1.2 V rail the constant-current thresholds still leave every window of lpflow_inputiso1p_1 empty (VDD - \|Vtp\| about 0.40 V against Vtn about 0.62 V), so that case compares the supply energy alone.
   * - 10
     - Inverting the enable polarity changed nothing in the written library.
     - serious
     - The active level sets the side states and the enable arc's sense and edges, and every arc is checked against the function.
     - ``[[fault]]`` ``enable_polarity``: ``otpole characterise`` exits non-zero and names the enable arc. ``tests/unit/arcs`` on both active levels.
   * - 11
     - A rail-exchange fault dropped the cell instead of failing its arcs.
     - serious
     - Every threshold is a share of the deck's source on the pin's related rail.
     - Built. The level-shifter decks read each rail from the source that the filled deck ties to it, the input rail for A and VPWR for X, in the solver's measurements and in the deck's ``.meas`` lines alike. ``LevelShifterArc.ExchangedRailSourcesMoveTheThresholdsSoTheArcFails`` exchanges the two rail sources in a copy of the template and shows the thresholds following the sources while the input edge keeps its level. At the shifted corner the exchange is caught by characterisation instead, as the section on issue 10 below says.

Second review (issue 5)
-----------------------

The cases of the second review were found by reading the plan. Each was run in the shortest simulation that could show it, in ngspice on the committed extracted netlists (decks and logs were kept outside the repository).

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - Case
     - Failing case and what the probe showed
     - Severity
     - Fix
     - Status
   * - 1
     - Level-shifter ranges are proved one end at a time, so a permitted pair of rails can fail. The probe drove lpflow_lsbuf_lh_isowell_tap_1 from the opposite state with 10 fF on X. With LOWLVPWR at 0.8 V, X never switched at VPWR 1.6 V or 2.1 V, at ss 100 C, ss -40 C or sf -40 C. At ss 100 C, LOWLVPWR 0.96 V switched within 2 ns at VPWR 1.6 V but not at 2.1 V, where the fall took 2.39 ns. At ss -40 C and sf -40 C, both edges needed 1.2 V.
     - serious
     - Prove each range by transient at its opposite extremes together, lowest input with highest output and the reverse, at ss 100 C, ss -40 C and sf -40 C.
     - Held at tt. The tt library writes each range only as far as the four pairs of its ends switch together, the lowest input rail with the highest VPWR and the reverse among them, and validation runs them in ngspice. The study at the cold and skewed corners stands as ``spec:level-shifter-ranges``.
   * - 2
     - Exchanging VPWR and KAPWR in lpflow_isobufsrckapwr_16 passes every check at equal rails. The probe's ``.op`` at A = 0 and SLEEP = 0 with VPWR at 1.6 V and KAPWR at 1.8 V put 26.2 pW on the well source with the rails as drawn and 12.6 pW with the two sources exchanged, while at equal rails the two decks are the same circuit. Its transients did not finish in ngspice within the probe's CPU limit, so delay and per-rail energy at unequal rails were not measured.
     - serious
     - A project check of this cell with VPWR and KAPWR unequal, comparing the written Liberty's delay, per-rail energy and leakage with a separately written ngspice deck.
     - Held for leakage, open for delay and energy. Not built yet: ``spec:kapwr-unequal-rails``, with the ngspice run time listed as ``miss:kapwr-ngspice-runtime``.
   * - 3
     - A class of arcs may carry a wider kit-median bound of up to 20%, so a cell at 19% would be written as passing, which eases a gate.
     - serious
     - Every cell is held to a per-cell median of 10%. The measured cause, such as the share that wiring causes, is reported beside the error and eases nothing.
     - Held. The plan drops the wider bound, and ``otpole report`` holds every cell to 10% in every CI run (first review, case 5).

Review of the changed plan
--------------------------

The plan changed in eight places while the first release was built. Two fresh reviewers, given only the specification and the changed plan, worked concrete cases in ngspice and Magic. Their findings and what became of them follow.

.. list-table::
   :header-rows: 1
   :widths: 22 40 8 30

   * - Change
     - Finding and failing case
     - Severity
     - Action
   * - Validation batches run every point of an arc and edge in one ngspice process.
     - The batch gave every point the longest window and step of the batch, so the written figure, which came from the point's own window, was never the one compared.
     - serious
     - Fixed. Each point now runs its own ``tran`` and its own measures, filled from the template's ``.meas`` lines, and the solver reruns the same window. ``tests/unit/measure`` holds a batch of two windows.
   * - The largest step is the deck's ``.tran`` step, capped at 20 ps.
     - A 20 ps cap moved ngspice's own 20% to 80% time by about 1 ps at a 1.5 ns edge (58.8 ps against 59.8 ps at 1 fF), which uses half of signoff's 2 ps floor while validation, which shares the cap, cannot see it.
     - minor
     - Fixed. The cap is 5 ps.
   * - Device tables reach 0.2 V past the specification's range, for a floating node's overshoot.
     - The room holds at the kit's fastest edge. The reviewer measured 0.49 V at tt, 0.53 V at ff -40 C and 1.95 V, and 0.55 V at a 2.1 V domain, with 10 ps edges. A 3 ps edge reached 0.69 V and a step 0.72 V, where the drain junction clamps it.
     - minor
     - Kept at 0.2 V, since the grid's slews start at 10 ps. The forward-biased band misses the study's bound and stands as ``miss:tables-overshoot-band``.
   * - Intrinsic tables are swept with AD = AS = 0 and PD = PS = W, with a junction model of area, perimeter and gate edge less BSIM4's default diode.
     - BSIM4 puts a default junction on a diffusion with no area, which at 0.72 V forward carries about 10^4 times the current of a real one. The model must cancel it exactly through the fitted term d, and the study's floor cannot see an error there. The reviewer also found that PD = 0 gives the same junction as PD = W, so the stated reason does not hold.
     - serious for floating-node runs
     - Open. The validation points pass, but no point overshoots far enough to test it. Listed as ``miss:tables-default-junction``, with the reviewer's fix of a tiny non-zero AD and AS for the next table build.
   * - The solver factorises with a fixed pivot order and falls back to SparseLU on a small pivot.
     - The fallback tests the pivot's size, not the answer. A pivot of 1e-13 of its row passes and gives a relative solve error of 2e-4, which slows Newton but gave no wrong converged answer in any case built.
     - minor
     - Open, named in the closing note. A residual check after each solve would test the answer itself.
   * - Tables hold positive vds only and fold the rest by exchanging drain and source.
     - The fold plane lies diagonally across the bulk-referred grid, so cells that straddle it take corners from the other side, which smears BSIM4's slope jump at vds = 0 much as before. Newton stays usable.
     - minor
     - Open, named in the closing note.
   * - Diffusion and diffusion-contact resistance are left out of ``extresist``, since the models carry them as ``rsh`` times ``nrs`` and ``nrd``.
     - Sound for contacted terminals. On a stack node with no contact, the model still adds its default resistance: on lpflow_inputiso1p_1 the node between the two series PMOS gets 2 x 783 ohm where the drawn diffusion is 98.5 ohm, and A to X fall at 0.1225 ns and 3.45 fF is 262.4 ps against 253.5 ps with layout-derived ``nrs`` and ``nrd`` (3.4% slow). signoff simulates the same netlist and models, so no check can see it. The reviewer also showed that the kit median passing after the change is no evidence, since any cut in resistance moves the median toward the kit; the reason for the change is the model's own definition of ``nrd`` and ``nrs``.
     - serious
     - Open. Listed as ``miss:stack-node-source-resistance``. The fix is to write ``nrs`` and ``nrd`` per terminal from the layout, which needs tables for each value.
   * - Magic runs with address randomisation off, a clean environment and a fixed folder, twice.
     - What moves Magic's result is the contents of the environment, such as the length of ``PDK_ROOT`` or ``LANG``, not address randomisation. A machine with the kit at another path can give another netlist that passes its own two runs. ``[[rebuilt]]`` then fails loudly. The shared folder also needed a lock.
     - minor
     - The environment is fixed and the folder is locked. A kit at another path stays a known limit, named in ``extract/README.md``.
   * - Every cell is held to a per-cell kit median of 10%, with no wider class bound.
     - The specification's own probe put the isobufsrc cells near 20%, so they would be left out at every kit corner, and the shifted corner has no kit reference at all.
     - serious for the product
     - Kept, as the second review asks: no bound is eased to keep a cell. A cell over 10% is left out and listed with its median, and the shifted corner, which has no kit reference, has no kit median.

Found while building issue 3
----------------------------

These faults were found by probes while the second isolation cell, the short-circuit energy, the inverter chains and the kit report were built. Each was run in ngspice on this machine.

.. list-table::
   :header-rows: 1
   :widths: 40 8 30 22

   * - Failing case
     - Severity
     - Action
     - Covered by
   * - The sweep at ss_100C_1v60 stopped on the junction split of pfet_01v8_hvt, 29.4 uA against 25.4 uA predicted at 0.65 V forward. The kit's wrapper puts 0.14 / W squares of diffusion resistance and the ``rbodymod = 1`` body network in series with each junction, and at 100 C their drop cuts a probe's current by a fifth, which no split by area and perimeter can follow. With ``nrd = nrs = 0`` and the body resistances at 1 mOhm the split holds to the same ratio from 0.3 V to 0.65 V forward.
     - serious
     - Fixed. The junction probes are swept without both resistances, so the tables hold the junction alone. The solver has no such resistance in a junction's path, which stands as ``miss:junction-series-resistance``.
     - ``TablesNgspice.JunctionSplitHoldsAtSlowHotCorner``, which failed before the fix, and the ss sweep with its accuracy study in every CI run.
   * - ngspice's BSIM4 ``[id]`` is the channel current's magnitude from whichever diffusion acts as drain, not the current into the named drain. A second simulation that signs it by the named terminals got the stack PMOS of lpflow_inputiso1p_1 backwards, 10.50 fJ against the solver's 10.49 fJ with the opposite sign.
     - minor
     - The stage energy test signs each current by the voltages of its two diffusions.
     - The stage energy test, where every stage then agreed within 1.3%.
   * - ``scripts/misses.sh`` ran each listed failing test from inside its test folder while it wrote the output to a path relative to the project, so the shell could not open the output, the test never ran, and the failed redirection passed as the expected failure. A fixed test would never have been noticed.
     - minor
     - Fixed. The script takes the build folder's absolute path and counts a listed test as failing only when gtest prints a FAILED line for it. A run that crashes or never reaches the test fails the script.
     - ``tests/scripts/misses_test.sh`` on stand-in binaries that fail, pass, crash and are missing, in every ``make unit``.

Repairs after the review of the first release (issue 7)
-------------------------------------------------------

The first release was timed on a path its tests never saw, compared with separately written ngspice decks and checked item by item against sign-off's report. These are the items that did not hold, and what each became.

.. list-table::
   :header-rows: 1
   :widths: 40 8 30 22

   * - Failing case
     - Severity
     - Action
     - Covered by
   * - Leakage was written as a VPB group and a VPWR group for each state. OpenSTA ignores ``related_pg_pin`` on leakage and keeps one group for each ``when``, so ``report_power`` on lpflow_inputiso1p_1 with both inputs at 0 gave 0.124 pW where the cell leaks 2.827 pW.
     - serious
     - Fixed. Each state's leakage is written once as the sum over every rail's source, and the writer refuses a second group with the same ``when``. The split by rail stays in the characterisation report.
     - ``Power.LeakageInOpenStaEqualsNgspice`` in ``make power``, which runs ``report_power`` on one instance of each written cell in each input state and failed on every state before the fix (-42% to -99%). ``Leakage.*`` and ``LibertyWriter.BrokenModelsAreRefused``.
   * - The SLEEP fall of lpflow_inputiso1p_1's input-pin power was 1.628 fJ against 1.015 fJ in a separately written deck, and no well energy was written. The cause is the start state. The node between the two series PMOS floats with A and SLEEP at 1. The solver's DC solution put it at 1.20 V, ngspice's at 1.80 V, while a SLEEP rise leaves it at 2.1 V, so the fall charged it from a level that no real sequence of edges gives.
     - serious
     - Fixed. An input-pin power run makes the opposite edge first and measures the second, and every powered rail, VPB included, has its own ``internal_power`` group on the input pins and on the output's arcs.
     - ``Power.InputPowerAgreesWithSecondDeck`` in ``make power``, against ``tests/cases/flow/input_power_inputiso1p_1.sp`` within 5% or 1 aJ for each rail and edge, which failed before the fix on the missing VPB groups. ``IsolationArc.InputPowerPointRunsTheOppositeEdgeFirst`` and ``InputEdge.OppositeEdgeComesFirst``.
   * - Entries filled from the closed form were not monotone. At 0.5 fF, A to X fall_transition was 39.91 ps at the added slew 0.2024 ns, below the measured 40.61 ps and 40.67 ps on either side. The two edges of one arc also carried different ``index_1`` vectors, and validation never ran ngspice at an added point.
     - serious
     - Fixed. A filled entry is held between its two measured neighbours along an axis where the four simulated entries around the interval are monotone, and refinement checks midpoints against that same fill. Both edges of an arc are extended to one index. Validation runs ngspice at every entry of every added row and column, under the 5% or 2 ps gate.
     - ``tests/unit/pole`` (a row whose form dips, the last interval, both directions, a peaked row left free, both edges on one index) and ``tests/unit/flow`` (the list of added points, and added points just inside and just past 5%), which failed on the old code. The added-point figures of ``otpole validate`` in every CI run.
   * - The written header lacked ``technology``, the library defaults and each cell's ``cell_footprint``, and an input's ``max_transition`` was the largest table slew.
     - minor
     - Fixed. The reader takes these from the kit and fails when one is missing or garbled. Inputs carry the kit's ``default_max_transition``. Outputs keep the largest value of their own transition tables, which is the kit's rule for every output at every corner but the two ss corners at 1.60 V.
     - ``KitHeader.*`` (each attribute read, missing, garbled and just past its limit), ``LibertyWriter.DefaultsSitBesideTheUnits`` and ``LibertyToolRead.*``.
   * - ``scripts/misses.sh`` could not notice a listed test that passes.
     - minor
     - Fixed while building issue 3, as the last row of the table above says.
     - ``tests/scripts/misses_test.sh`` in every ``make unit``.
   * - The fault ``output_pmos_length`` was caught by a leakage item, not on its arc.
     - minor
     - The fault now names the A to X rise delay item with ``fails``, and ``doc/results.rst`` gives the faulted delay against ngspice.
     - signoff's ``faults`` check in every CI run.
   * - A mutant that exchanged rise and fall in ``CellSetup::grid`` survived, since every sky130_fd_sc_hd corner gives both tables one grid.
     - minor
     - A kit case whose cell_rise and cell_fall grids differ in length and in every value on both axes. The code was right, and the case now fails on the mutant.
     - ``CellSetup.GridFollowsTheOutputEdge``.
   * - The pending list keyed unbuilt parts of the specification as ``brief:``.
     - minor
     - Renamed to ``spec:`` in ``signoff/pending``, in the pending check and its tests, and in this document.
     - ``Pending.AccuracyGatesAreFound``.

These weaknesses were found while the repairs were built and are not fixed.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Finding
     - Where it stands
   * - The monotone hold assumes that the simulated entries around an interval show its shape. On lpflow_inputiso1p_1, A to X rise delay at 0.5 fF is 156.6 ps at 0.651 ns and 164.65 ps at 1.5 ns, while ngspice gives 167.0 ps at 1.075 ns, a peak inside the last interval. The closed form predicts 164.46 ps there, below the cap, so the hold does not act and the entry misses by 1.5%. A form that followed the peak would be held down to 164.65 ps.
     - Named here and in the closing note of issue 7. Validation at every added point would fail on it past 5%.
   * - After both edges of an arc share one index, refinement does not check the midpoints beside the rows that came from the other edge again. Validation compares those entries with ngspice, and the printed interpolation figures cover a few midpoints, but no gate holds interpolation there.
     - Named here and in the closing note of issue 7.
   * - The solver's DC solution of a node that floats between two off transistors is not ngspice's. On lpflow_inputiso1p_1 with A and SLEEP at 1 the solver gives 1.20 V and ngspice 1.80 V, since the tables do not resolve the picoampere leakage that sets it. Input-pin power no longer starts from such a state, but an arc run still starts from DC.
     - ``miss:solver-floating-node-dc``. Every arc of the two isolation cells starts with its stack nodes driven.
   * - At the two ss corners at 1.60 V the kit stops ``max_capacitance`` short of the grid's last load, near the load where the rise transition reaches 1.5 ns, where otpole would write the last load.
     - To be settled when an ss corner is characterised. It stands under ``otpole:liberty:ss_100C_1v60/present``.

Found while building the level shifters (issue 8)
-------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 40 8 30 22

   * - Failing case
     - Severity
     - Action
     - Covered by
   * - A source current in the solver rings from step to step under the trapezoidal rule, and the cubic that joined its samples integrated to the wrong charge. On lpflow_lsbuf_lh_isowell_tap_1, A rising at 0.0531 ns with 128 fF on X, the VPB energy came out -1.265 fJ where ngspice gives +1.238 fJ, and the LOWLVPWR energy near zero where ngspice gives -0.311 fJ. The delay was right, and no validation point lay on that slew.
     - serious
     - Fixed. A source current is joined by straight lines, with a backward Euler step's end current held over that step, so its integral is the charge that the steps moved. The same point now gives +1.236 fJ and -0.306 fJ.
     - ``Transient.RingingCurrentIntegratesToTheStoredCharge``, a 1 ohm, 100 fF circuit stepped at 5 ps whose current turns 186 times, within 1e-4 of the stored charge. A plain trapezoid of the samples missed it by 0.27%.
   * - The latch's set and reset nets drive one polarity each, so the short-circuit window of the paper does not exist for them, and the stage energy code stopped the cell.
     - minor
     - Such a stage gets no short-circuit figure, and the report says why. Pair delays are left out where the rising and falling input take different stages.
     - The characterisation report of both shifters in every CI run.
   * - lpflow_lsbuf_lh_isowell_tap_1 has a kit median of 10.53%, over the 10% bound, with the kit faster. signoff's arcs pass it against ngspice on the committed netlist. With the 50 signal resistors of that netlist shorted and nothing else changed, signoff's reference check gives 7.57%.
     - serious
     - The cell is left out of the library and listed as ``otpole:liberty:sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1/tt_025C_1v80/present`` with its median and that cause. It is still swept and validated in every CI run. The kit's unwired netlist could not be characterised for a second figure, since it has no junction areas and the solver's operating point left the tables.
     - ``otpole report`` in every CI run, which fails while a cell over 10% is in the library.
   * - The solver's operating point does not converge on lpflow_lsbuf_lh_isowell_tap_1 with A high at LOWLVPWR 0.8 V and VPWR 2.1 V, where ngspice holds X at 2.1 V.
     - minor
     - Not fixed. Every run that otpole makes starts with A at the level that the input drives.
     - ``miss:solver-latch-dc``.


Make and the command line (issue 9)
-----------------------------------

The first release was tried as a new user would, from a fresh clone with the README's two commands. The plan's review of the changes after the first release had named two of its faults, the first two rows below. The other rows are the issue's own items.

.. list-table::
   :header-rows: 1
   :widths: 40 8 30 22

   * - Failing case
     - Severity
     - Action
     - Covered by
   * - A moved domain voltage changed no prerequisite of a cell's library entry, because the corner file was none and the tables do not depend on the supply. lpflow_lsbuf_lh_isowell_tap_1 falls in 521 ps at LOWLVPWR 1.2 V and in 1697 ps at 1.0 V, so a library kept after the rail moved would be three times fast, and signoff, which simulates at its own copy of the rail, would pass it.
     - serious
     - Fixed. Each cell's entry has a stamp whose inputs include the corner file with every rail, the kit's Liberty, the deck templates and the otpole program, and an entry whose stamp no longer holds is run again or dropped. ``otpole bias`` holds every signoff configuration's ``vdd``, ``temp``, ``process`` and ``bias`` to the corner files, and ``make signoff`` runs it before ``signoff run``.
     - ``Reuse.MovedInputRailRunsTheShifterAgain`` in ``make reuse``, where VPWRIN moved from 1.80 V to 1.20 V runs lpflow_lsbuf_lh_hl_isowell_tap_2 again and drops the two cells not run. ``BiasCheck.MovedInputRailFails``, ``BiasCheck.RailMovedUnderAnUnchangedNameFails`` and ``BiasCheck.ToleranceHoldsOneMicrovolt``.
   * - make's time stamps cannot see a change in the kit, since its model library, Liberty and layouts are dated 1970 here, so a kit updated in place would leave old tables and netlists in use.
     - serious
     - Fixed. Every stage's stamp holds the SHA-256 of each input's content and never its date. Extraction stamps the layout, CDL, tech file and netgen setup, the tables stamp every model file that the process section reads, and a library entry stamps the kit's Liberty and LEF.
     - ``Stamp.ContentChangedUnderADate1970IsSeen``, which rewrites an input with text of the same length, dates it back to 1970 and requires the stamp to see it. ``ModelFiles.*`` and ``tests/scripts/extract_stamp_test.sh``.
   * - A second ``make run`` redid Magic, netgen, the ngspice sweep and the accuracy study, so a moved rail could not be characterised again in seconds through ``make``.
     - serious for the product
     - Fixed. Extraction, the tables and each library entry keep a stamp, and a stage whose stamp holds is reused. ``doc/results.rst`` gives the time of a second run and of a run after a moved rail.
     - ``Reuse.SecondRunRunsNothing`` and ``tests/scripts/extract_stamp_test.sh``.
   * - ``make run CELLS=X`` replaced the corner's library with X alone.
     - serious
     - Fixed. The library is written from one entry a cell, and a run replaces the entries of the cells it runs and keeps the others whose stamps hold. An entry whose inputs changed and whose run failed, or that is stale or edited, is dropped with a message.
     - ``Reuse.CellOfChangedInputRunsAloneAndTheOthersStay``, ``Reuse.FailedRunDropsItsEntry``, ``Reuse.DamagedEntryIsDropped`` and ``LibertyEntries.*``.
   * - A cell or corner on ``signoff/pending`` ran as if it were supported. lpflow_isobufsrc_8 ran 12 minutes before refinement stopped it.
     - minor
     - Fixed. ``make run`` asks ``otpole supported`` before extraction, and ``otpole characterise`` asks again before any run. Both name the pending row and stop unless you give ``TRY=1`` or ``--try``. The shifted corner, which is not built yet, stands as ``otpole_shift:liberty:tt_025C_1v80_in1v20/present``.
     - ``Supported.*`` and ``Pending.AbsentRowsNameTheCellOrTheCorner``.
   * - ``otpole --help`` and ``otpole help`` printed "unknown command", ``characterise --workers abc`` ended with exit 134 and ``sweep --workers abc`` printed only "stoi". A netlist cut before ``.ends`` was reported against the generated deck's line.
     - minor
     - Fixed. Every command answers ``--help``, ``help COMMAND`` gives the same, and every number on the command line is read whole or refused with the option's name. The deck reader names the included netlist and the line of its open ``.subckt``.
     - ``CommandLine.*``, ``Text.*`` and ``Deck.IncludedNetlistCutBeforeEndsNamesTheNetlist`` on ``tests/cases/solver/buffer_cell_cut.spice``.
   * - The guide's ``extract/extract_cells.sh build/extracted`` failed by hand, it named ``otpole`` as if it were on PATH, and it said that every failed run keeps its deck. ``extract/dc_check.sh``, two unit tests and a solver case named the kit at ``/opt/pdk``.
     - minor
     - Fixed. The driver finds the tools where CMake builds them, the guide gives ``build/cmake/otpole`` and says which failures keep a deck, and the script, tests and case take the kit from ``PDK_ROOT``.
     - ``DcCheck.*``, which runs the check with the kit linked at another path, and ``tests/scripts/extract_stamp_test.sh``.

A review of the change, given the guide's promises and the code, found these faults in it, each with a case run in a copy of the project. All are fixed.

.. list-table::
   :header-rows: 1
   :widths: 40 8 30 22

   * - Failing case
     - Severity
     - Action
     - Covered by
   * - A cell whose entry inputs could not be read, such as with a device table removed, stopped ``otpole characterise`` before the library was written again, so the old library stayed with cells whose rail had moved.
     - serious
     - Fixed. Every failure of a cell, whatever its kind, leaves that cell out and drops its entry, the library is always written again from what is current, and a library that cannot be written is removed.
     - ``Reuse.MissingTableLeavesNoStaleLibrary``.
   * - An entry made with ``--try`` stayed in the library after a later run without it, so lpflow_lsbuf_lh_isowell_tap_1 could come back into the release library after one tried run.
     - serious
     - Fixed. A kept cell that the corner file does not list or that stands on ``signoff/pending`` is dropped at the next run that does not try it.
     - ``Reuse.KeptCellThatTurnsPendingIsDropped``.
   * - Tables outside the current stamp stayed in the corner's folder after the sweep's inputs changed, and characterisation read them, since an entry did not depend on the table decks or the stamp.
     - serious
     - Fixed. A sweep whose stamp no longer holds removes the old tables first, an entry takes the inputs of the table stamp as its own, and characterisation leaves out a cell whose tables no current stamp covers.
     - ``Reuse.MissingTableLeavesNoStaleLibrary``.
   * - A geometry added to a stamped corner wrote its model's junction table again, whose last digits move with the other devices in the deck, so every cell on that model was dropped.
     - serious for the product
     - Fixed. A sweep that adds geometries keeps the junction tables of the models that its stamp already covers.
     - ``Reuse.AddedGeometryKeepsTheOtherTables``.
   * - ``otpole stamp`` ended with exit 134 when the stamp could not be renamed into place.
     - minor
     - Fixed. The command reports any error with exit 2 and removes its temporary file, whose name now holds the process number.
     - ``Stamp.CommandChecksAndWrites``.
   * - A pending row ``otpole:liberty`` with no item, which signoff reads as every item, did not stop a run.
     - minor
     - Fixed. Keys are split at their first two colons, as signoff does, and a missing item matches everything.
     - ``Pending.AbsentRowsReadKeysAsSignoffDoes``.

These weaknesses were found while the items were built and are not fixed.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Finding
     - Where it stands
   * - The stamp of the tables follows the plan and holds the model files, ngspice, the table decks, the grid and the geometries, but not the otpole program. A change to otpole's own table code therefore reuses tables built by the old code.
     - Named in the guide, which tells you to remove the corner's tables after such a change.
   * - ngspice reads its installed start-up file ``spinit`` before every run, and no stamp holds it, so a change there would not run the sweeps or the leakage again. The ngspice version that the stamps hold moves with an upgrade, but not with an edit of that file.
     - Named here and in the closing note of issue 9.
   * - ``otpole bias`` takes a rail that a configuration gives no ``bias`` at ``vdd`` for power and n-well rails and at 0 V for ground and p-well rails. signoff's help states that default only for VDD, VCC, VSS and VEE, so a check that passes could still differ from what signoff simulates for VPWR, VPB, KAPWR, LOWLVPWR or VPWRIN.
     - Named here and in the closing note of issue 9. Writing every rail's ``bias`` in the configurations would take the assumption away.

The shifted corner (issue 10)
-----------------------------

The level shifters were characterised at tt_025C_1v80_in1v20 from the tt tables. These are the faults met on the way, and what each became. The figures come from the runs that ``doc/results.rst`` names, unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 40 8 30 22

   * - Failing case
     - Severity
     - Action
     - Covered by
   * - Each table file stated its corner's name, so a corner of the same process and temperature at another supply was refused and swept again. A corner file at VPWR 1.6 V for lpflow_inputiso1p_1 stopped with "table file states corner 'tt_025C_1v80' where 'tt_025C_1v60' was asked for".
     - serious for the product
     - Fixed. The tables are keyed by what they depend on. A table file states its process and temperature, the folder ``build/tables/T`` is named by them, such as ``tt_025C``, and the table stamp holds the model files, ngspice's version, the table decks and the geometries.
     - ``Reuse.CornerAtAnotherSupplyReadsTheSameTables``, where a corner at VPWR 1.6 V sweeps nothing and is characterised. ``TableFile.WrongProcessTemperatureOrGeometryFails`` and ``TableFile.FolderNamesFollowTheKitsCorners``. ``make shift`` prints that the shifted corner reuses the tt tables.
   * - Finding 11 of the first review at unequal rails. With VPWR and LOWLVPWR exchanged in the level-shifter deck template, the arc at the corner's rails runs to the end, and the function check's A rise from the opposite state took 863.5 ps. The range proof then ran the pair of 2.1 V in and 1.2 V out, where the exchange put VPWR 0.9 V above the n-well, outside the device tables, so the cell was refused. The review below showed that this refusal hung on the range study's span.
     - serious
     - Fixed as the review's first row says. The fault is caught by characterisation before any run and entered as ``exchanged_rails`` with a command and the text it prints, not on the arcs delay items that the specification names.
     - ``[[fault]]`` ``exchanged_rails`` in ``signoff/otpole_shift.toml``, caught in the CI run that ``doc/results.rst`` names. The unmet arcs items stand as ``spec:fault-vpwr-lowlvpwr``.
   * - A shifted corner whose rails disagree with its signoff configuration's ``bias`` was characterised, and signoff would then simulate the library at other rails.
     - serious
     - Fixed. ``otpole characterise`` reads the configuration that the corner file names and stops before any run when a rail differs from the voltage that signoff applies, with a rail that has no ``bias`` taken at ``vdd`` or 0 V. The message names the rail, both voltages, the configuration and the cell.
     - ``BadInput.*`` on ``tests/cases/bias/shift_lowlvpwr_1v00.toml``.
   * - The level shifters' range study ran over a fixed span, and nothing held a corner's rails inside the span that the device tables answer with room for overshoot.
     - minor
     - Fixed. A corner file may ask for the study's span in ``[range_study]``, and a span or rail above 2.1 V, the study's 2.5 V less 0.4 V of room, stops the command with the rail and both voltages.
     - ``Corner.*`` and ``BadInput.*`` on ``tests/cases/arcs/corner_range_study_2v15.toml``.

A fresh reviewer, given only the specification and the changed plan, worked these cases in ngspice on the committed netlists and reasoned the rest from signoff's help. What became of each follows.

.. list-table::
   :header-rows: 1
   :widths: 40 8 30 22

   * - Failing case
     - Severity
     - Action
     - Covered by
   * - The exchanged-rails fault was refused only because the default span of the range study reaches a pair that leaves the tables. With ``[range_study] output = [1.6, 2.1]`` the worst pair keeps the n-well 0.5 V forward, inside the tables, and every pair switches within 2 ns in ngspice, so the library would be written with a rise of 1370 ps against 358 ps (tap_1, 122 ps, 10 fF).
     - serious
     - Fixed. Before every solver run the filled deck's rail sources are held to the run's rails within 1 uV, so the exchanged deck stops the cell at its first run, whatever the span. The reviewer's further proposal, a fault build that takes its ranges from the clean build so that the arcs items fail, was not followed, since it would plant the fault past a check of the design.
     - ``CellSetup.DeckRailsMustEqualTheRunsRails``, with a source 0.5 uV off passing, one 1.5 uV off failing and the exchange failing, and ``[[fault]]`` ``exchanged_rails``.
   * - The solver reads the tables between -0.6 V and -0.4 V, which the accuracy study never judges. lpflow_lsbuf_lh_isowell_tap_1's node a_714_58 undershoots to -0.464 V at ff_n40C_1v95 (10 ps, 0.5 fF), and both shifters reach -0.435 V at tt with 2.1 V in and 1.2 V out, a pair inside the claimed ranges.
     - serious
     - Not fixed. It stands on ``miss:tables-overshoot-band`` with these cases. At tt the range pair of 2.1 V in and 1.2 V out is run in ngspice by ``otpole validate``, and both simulators agreed on its verdict and its delays within 0.15%. ff_n40C_1v95 is not characterised yet.
     - ``otpole validate``'s range pairs at both corners.
   * - The bias check compares only ports that a configuration biases, so VPWR and VPB, process and temperature go unchecked. VPWR at 1.75 V moves tap_1's rise by only +3.8%, inside signoff's 5%.
     - minor
     - Partly mistaken. The characterise check compares every rail of the cell with what signoff applies, taking ``vdd`` for a power rail without a ``bias``, so VPWR is compared. Process and temperature are compared by ``otpole bias`` in ``make signoff``, not by ``otpole characterise``.
     - ``BadInput.*`` and ``BiasCheck.*``.
   * - The cost comparison is not the same work on both sides. Loading the model library takes about 8.3 s of ngspice CPU, ngspice's cost moves fourfold with its step cap (3.20 s at 1 ps, 0.80 s at 5 ps with the delay within 0.02%), and validation at the moved voltage is not counted on otpole's side.
     - minor
     - Not fixed. ``doc/results.rst`` states what each side holds, and ngspice runs each deck at the step that the deck gives. A comparison at ngspice's converged step belongs with ``miss:solver-cost``.
     - ``otpole cost`` and its report.
   * - The range study holds VPB at VPWR, so the ranges say nothing of an n-well rail above VPWR. With VPWR at 1.2 V and VPB at 2.1 V, tap_1's rise grows from 963 ps to 1567 ps, still inside 2 ns at tt.
     - minor
     - Not fixed. The guide states that the written ranges assume VPB equal to VPWR.
     - Named in the guide.

These weaknesses were found while the shifted corner was built and are not fixed.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Finding
     - Where it stands
   * - A moved rail now stops ``otpole characterise`` until the configuration's ``bias`` moves with it, so you must write a configuration for a new domain voltage before you characterise at it.
     - Named in the guide.
   * - The range study's span is not required to hold the corner's own rails, so an input span of 1.3 V to 2.1 V is accepted at LOWLVPWR 1.2 V.
     - Named here.
   * - ``otpole validate`` and ``otpole sweep`` run no bias check, and ``otpole characterise`` leaves process and temperature to ``otpole bias``.
     - Named here.
   * - ``otpole characterise`` ran its cells on about one core although it was given eight workers. ``make run`` took 231 s of wall time and 230 s of CPU for the three tt cells and the two shifters.
     - Named here, for issue 19's budget.

Input capacitance (issues 27, 31 and 34)
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Finding
     - Fix
   * - Input capacitance written as the full swing's charge over the swing timed a driver of four lpflow_lsbuf_lh_hl_isowell_tap_2 A pins 15.8% slow.
     - Reference-driver capacitance for each edge, held to ngspice within 5%, and ``otpole paths`` gates whole paths at 10%.
   * - Rising figures at the middle slew timed a driver of 96 isolation pins 20.5% fast, as Miller charge before the threshold grows with the edge.
     - Figures sized to 0.6 of ``max_transition``. The gate drives 8 to 96 pins.
   * - That share timed a driver at its ``max_capacitance``, 107 SLEEP pins, 10.9% fast, beyond the gate's 96.
     - Share 0.67. The gate fills both isolation drivers to ``max_capacitance`` from the library.
