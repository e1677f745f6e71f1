otpole user guide
=================

otpole writes Liberty for the power-intent cells of sky130_fd_sc_hd from the kit's layouts. It extracts each cell with Magic and checks it against the kit's CDL with netgen, sweeps every transistor geometry once per process and temperature in ngspice, and then runs its own transient solver on the extracted RC netlist at every point of the kit's grid. Each stage output is fitted as a delayed single exponential, as in the paper on transient pair delay of CMOS inverter chains, and a closed form over each 3 by 3 block of the grid decides where the table needs more points. Because the device tables do not depend on the supply, you can characterise a cell again at another domain voltage without running ngspice again.

The library at tt_025C_1v80 holds the two input isolation cells, sky130_fd_sc_hd__lpflow_inputiso1p_1 and sky130_fd_sc_hd__lpflow_inputiso0n_1, and the level shifter sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2. The other level shifter, sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1, is characterised and validated in every run but left out of the library, since its tables lie more than 10% from the kit's. It and the other cells and corners stand on ``signoff/pending`` with their reasons.

The library at tt_025C_1v80_in1v20 holds both level shifters with their input rail, LOWLVPWR or VPWRIN, at 1.2 V and VPWR at 1.8 V. It is made from the tt device tables with no new ngspice sweep, and ``signoff/otpole_shift.toml`` signs it off. The kit ships every rail of its corners at one voltage, so this corner has no kit library to compare with, and the configuration says so with ``unlike_kit``. Both libraries hold sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 under one name. OpenSTA times every instance of it from the library read last and gives no warning, so you read last the library whose VPWRIN your design uses.

Running the flow
----------------

``make run`` builds the tool, extracts the six cells, sweeps the device tables of the corner and writes the library. It then characterises the two level shifters at the shifted corner, which you choose with ``SHIFT_CORNER`` and ``SHIFT_CELLS``. ``make test`` does the same, runs the unit tests, compares the solver and the closed form with ngspice and runs the sign-off. You choose the corner and cells with ``CORNER`` and ``CELLS``, and the number of workers with ``WORKERS``. ``LEFT_OUT`` names the cells that are swept and validated but not written, which is lpflow_lsbuf_lh_isowell_tap_1 by default.

Each stage keeps a stamp beside what it writes, and a second ``make run`` redoes only what changed. A stamp holds the SHA-256 of every input of its stage and of every file the stage wrote. A stage runs again when an input's content differs, when an input is added or removed, or when a file it wrote was changed or deleted, and it says which. The stamps compare content and never dates, since the kit's files are dated 1970 here and a kit updated in place would otherwise go unseen.

.. list-table::
   :header-rows: 1

   * - Stage
     - Stamp
     - Runs again when these change
   * - extract
     - ``build/extracted/CELL.stamp``
     - the cell's layout, the kit's CDL, Magic's rc file and tech file, the kit's netgen setup, the four scripts in ``extract/``, ``otpole-netlist``, the Magic and netgen versions and ``PDK_ROOT``
   * - tables
     - ``build/tables/T/tables.stamp``
     - the process and temperature, the model files that the process section reads, ngspice's version, the decks in ``decks/tables/``, the grid step and range, the study's sample, and the geometries asked for (a new geometry is swept on its own, and the other tables and the junction table of its model are kept)
   * - library entry
     - ``build/lib/C/cells/CELL.stamp``
     - the cell description, the extracted netlist, the device tables of its geometries and the inputs of their stamp, the corner file with every rail voltage, the kit's Liberty and LEF, every deck template in ``decks/`` and the otpole program

The device tables do not depend on the supply, so every corner of one process and temperature shares them. They lie in ``build/tables/T``, where T names the process and temperature as the kit's corners do, such as ``tt_025C`` for tt_025C_1v80 and tt_025C_1v80_in1v20 alike. A table file states its process and temperature, and a corner of another process or temperature refuses it. A sweep whose stamp no longer holds removes the old tables before it sweeps, and ``otpole characterise`` leaves out a cell whose tables no current stamp covers, so a table built from other inputs, or one whose accuracy study failed, is never used. The corner file is what runs a cell again when you move a domain voltage. Move LOWLVPWR or VPWRIN in ``corners/C.toml``, move the ``bias`` of the corner's signoff configuration with it, and run ``make run`` again. Every cell of that corner is then characterised again from the same tables, while extraction and the sweep are reused. ``otpole characterise`` refuses a moved rail whose configuration still gives the old voltage, as the section on level shifters says. A change to otpole's own table code is not an input of the tables. After such a change you remove ``build/tables/T`` to sweep again.

The corner's library is written from one entry a cell, kept in ``build/lib/C/cells/``. A run replaces the entries of the cells it runs and keeps the others, so ``make run CELLS=...`` adds a cell to the library or replaces it without losing the rest. An entry is never kept stale. A cell that fails is left out and its earlier entry is dropped. A kept cell whose inputs changed since it was characterised, such as after a moved rail, is dropped with a message that says why, and you characterise it again to put it back. A kept cell that now stands on ``signoff/pending`` is dropped too, so a cell written with ``TRY=1`` leaves the library at the next run that does not try it. You take a cell out of the library by removing its two files from ``build/lib/C/cells/`` and running ``make run`` again.

A cell or corner that is not supported yet stops the run before extraction. ``make run`` first asks ``otpole supported``, which refuses a cell that the corner file does not list and any cell or corner that stands on ``signoff/pending`` as ``CONFIGURATION:liberty:CELL/C/present`` or ``CONFIGURATION:liberty:C/present``, and it prints the row with its reason. ``make run TRY=1`` runs it anyway, and ``otpole characterise`` takes ``--try`` for the same.

``make signoff`` first runs ``otpole bias`` on the signoff configurations. signoff simulates at its own copy of each corner's ``vdd``, ``temp`` and ``process`` and of each cell's ``bias`` voltages, so the check holds them to the corner files within 1 uV. A rail without a ``bias`` is taken at ``vdd`` for power and n-well rails and at 0 V for ground and p-well rails. A moved rail in a corner file then fails this check until the configuration moves with it, so signoff never passes a library made at other rails than it simulates. ``otpole characterise`` makes the same comparison for the cells it runs before it runs any, so such a library is not written in the first place. ``make signoff`` then runs both sign-offs, the second even when the first fails, and fails when either does.

``make binary`` compiles through ccache, which ``make`` installs with the other packages, and keeps the cache in ``build/ccache``. signoff builds each of its faults in a copy of the project and its build folder, so the copied cache leaves each fault to compile only the files that its patch changes.

You can run each stage by hand from the project root after ``make binary``. ``build/cmake/otpole help`` lists the commands, and ``build/cmake/otpole help COMMAND`` or ``COMMAND --help`` gives a command's options.

.. list-table::
   :header-rows: 1

   * - Stage
     - Command
     - Writes
   * - extract
     - ``extract/extract_cells.sh build/extracted``
     - ``build/extracted/CELL.spice``, its LVS report and its stamp
   * - tables
     - ``build/cmake/otpole sweep --corner C --cell CELL``
     - ``build/tables/T/*.tbl``, ``accuracy.txt`` and ``tables.stamp``
   * - supported
     - ``build/cmake/otpole supported --corner C --cell CELL``
     - nothing, it only answers
   * - characterise
     - ``build/cmake/otpole characterise --corner C --cell CELL``
     - ``build/lib/C/otpole_C.lib``, the cell's entry and stamp in ``build/lib/C/cells/`` and ``build/report/C/CELL/characterise.txt``
   * - validate
     - ``build/cmake/otpole validate --corner C --cell CELL``
     - ``build/report/C/CELL/validate.txt``
   * - shifted corner
     - ``make shift`` and ``make shift-validate``, which run ``supported``, ``sweep``, ``characterise`` and ``validate`` at tt_025C_1v80_in1v20 for both level shifters
     - ``build/lib/tt_025C_1v80_in1v20/otpole_tt_025C_1v80_in1v20.lib`` and the reports of both cells
   * - power
     - ``build/cmake/tests/unit/flow/otpole_test_power``
     - the leakage that OpenSTA reads, the input-pin power of lpflow_inputiso1p_1 and the power by rail of lpflow_lsbuf_lh_hl_isowell_tap_2 against ngspice
   * - reuse
     - ``build/cmake/tests/unit/flow/otpole_test_reuse``
     - a second run that runs nothing, and copies of the project in which a changed description, a moved VPWRIN, a broken deck, an edited entry, a missing table, a new pending row and a geometry added to the tables each run or drop the right cells, and a corner at VPWR 1.6 V reads the tt tables with no sweep
   * - stage energy
     - ``build/cmake/tests/unit/flow/otpole_test_stage_energy``
     - the short-circuit and supply energy of every stage against ngspice, at ss_100C_1v60 and on a 1.2 V rail
   * - inverter chains
     - ``build/cmake/otpole chain --corner tt_025C_1v80``
     - ``build/report/chains/chain4.txt`` and ``chain29.txt``
   * - timed paths
     - ``build/cmake/otpole paths --corner C --workers N``
     - ``build/report/paths/C.txt`` and the circuits, scripts and decks under ``build/runs/paths/C``
   * - bias
     - ``build/cmake/otpole bias signoff/otpole.toml signoff/otpole_shift.toml``
     - nothing, it only answers
   * - sign-off
     - ``signoff run signoff/otpole.toml`` and ``signoff run signoff/otpole_shift.toml``
     - ``build/signoff/otpole/report.json`` and ``build/signoff/otpole_shift/report.json``
   * - kit report
     - ``build/cmake/otpole report --config signoff/otpole.toml``
     - ``build/report/C/kit_report.txt`` and the error histograms beside it
   * - cost
     - ``build/cmake/otpole cost --corner C --cell CELL``
     - ``build/report/cost/C.txt`` and the scratch runs under ``build/runs/cost/C``

``otpole characterise --output DIR`` writes the library, the entries, the reports and the run folders under DIR in place of ``build``, which is how ``otpole cost`` keeps its runs apart. ``make test`` runs every stage of the table but cost in this order, and ``make report RUN="TEXT"`` also writes ``doc/kit_report.rst``, the committed summary of the kit report, naming the run in TEXT. ``build/cmake/otpole simulate DECK --corner C --node NODE`` runs the solver alone on any filled deck, which helps when a run fails. A point run whose transient fails in the solver keeps its filled deck under ``build/runs/failed``, relative to the folder you ran from, and names it in the message, so that you can run the same deck in ngspice. Other failures keep no deck of their own. A failed function check or range proof names the vector or edge, and a refinement that misses its bound after three passes names the worst midpoint, which comes from figures already simulated.

Corner files
------------

Each corner has a file ``corners/C.toml``, and its name must agree with its process, temperature and rails. These are its keys.

.. list-table::
   :header-rows: 1

   * - Key
     - Meaning
   * - ``name``
     - the corner, such as tt_025C_1v80, or tt_025C_1v80_in1v20 where the level shifters' input rails differ from VPWR
   * - ``kit`` and ``library``
     - sky130A and sky130_fd_sc_hd
   * - ``process``
     - the section of the kit's model library, tt, ss, ff, sf or fs
   * - ``temperature``
     - the temperature in degrees C
   * - ``kit_liberty``
     - the kit's Liberty file whose header and grids the library takes, relative to the kit folder
   * - ``kit_reference``
     - true when the kit ships tables at this very corner
   * - ``configuration``
     - the signoff configuration ``signoff/NAME.toml`` whose ``bias`` the rails must agree with
   * - ``cells``
     - the cells characterised at this corner
   * - ``[rails]``
     - the voltage of every rail of the library, from 0 V up to 2.1 V, with VGND and VNB at 0 V and VPB at VPWR
   * - ``[range_study]`` ``input``
     - optional, ``[LOW, HIGH]`` in volts, the span of the level shifters' range study on their input rail, LOWLVPWR or VPWRIN, which is 0.8 V to 2.1 V when you leave it out
   * - ``[range_study]`` ``output``
     - optional, ``[LOW, HIGH]`` in volts, the same span on VPWR

What characterisation does
--------------------------

The function stage solves the DC state of every input vector and shows every output edge by a transient from the opposite state. The output must cross half of VPWR within 2 ns of the input's crossing, at the kit's middle slew and smallest load, or the cell is left out with what the run saw. The arc generator takes the enable pin's active level and the clamp value from ``cells/CELL.toml``, sets the side states, and checks each arc's sense against the Boolean difference of the function. A run whose output moves against its arc stops the cell and names the arc with the delay it saw on the other edge.

Every point of the kit's 7 by 7 grid is simulated, and a table entry there is the measured value. The closed form, quadratic in the logarithm of the slew and linear in the load with a cross term, predicts the 120 midpoints of the grid. Where bilinear interpolation of the table misses that prediction by more than 2.5% and 1 ps, the midpoint's slew or load joins the index and the new entries come from the closed form. A new entry whose measured neighbours along an axis run one way, together with the next ones out, is held between those two neighbours, so a table stays monotone where the simulated points are. Where they do not run one way, as with a delay that peaks inside a slew interval, the closed form stands. Both output edges of an arc then take the union of their indices, so cell_rise and cell_fall carry one index, and ``otpole validate`` runs ngspice at every entry of every added row and column.

.. list-table::
   :header-rows: 1

   * - Figure
     - How it is measured
   * - delay
     - output crossing at the output threshold less input crossing at the input threshold, each a share of the deck's source on the pin's related rail
   * - transition
     - time between the slew thresholds divided by ``slew_derate_from_library``
   * - internal power
     - energy from each powered rail over the run, less its leakage over the window and, on the output's own rail at a rising output, the load's C V^2
   * - input capacitance
     - the lumped capacitance that a reference driver brings to the pin's input threshold in the pin's own time, for each edge, with a driver that gives a capacitor of the figure 0.67 of the pin's ``max_transition``, at the smallest load
   * - input-pin power
     - energy from each powered rail when the input moves and the output holds, each edge after the opposite edge, less leakage
   * - leakage
     - sum of the power of every rail's source in ngspice ``.op`` with gmin at 1e-15 S, per input state

Input capacitance
-----------------

A driver's delay ends where its output crosses the threshold. Much of an input stage's charge arrives after that, once the stage's own output moves and pulls its Miller charge through the gate, so the charge over the whole swing divided by the swing overstates the load that a driver sees. otpole therefore writes the capacitance that gives a reference driver the pin's own delay. The driver is a resistor R from a step of 1 ps, in ``decks/isolation_pin.sp`` and ``decks/level_shifter_pin.sp``. The other inputs hold the arc's side states, X carries the arc's smallest load, and the step runs between VGND and the pin's rail. A lumped capacitance C reaches the input threshold p at R C ln(1 / (1 - p)) after a rising step and at R C ln(1 / p) after a falling one, which is R C ln 2 at sky130's 50%. The written C is the pin's measured delay from the step to p, divided by R and that logarithm.

R is sized so that a capacitor of the written figure, driven by R, would have an edge of 0.67 of the pin's ``max_transition``, which is 1.005 ns at the kit's corners. The pin's own edge is longer, since part of its charge comes late. A rising pin takes more of its Miller charge before the threshold as its edge slows. At tt_025C_1v80, lpflow_inputiso1p_1's A gives 1.30 fF when its own edge lasts 37.5 ps and 1.67 fF when it lasts 1.5 ns, so a driver of a few pins, whose edge is fast, sees less than any one figure, and a driver near ``max_capacitance`` sees more. Liberty holds one figure for each edge, and OpenSTA's delay calculation uses it at every load. The share of 0.67 balances the two errors for the library's own cells as drivers. A driver of 10 to 16 isolation pins at the tables' fastest slew of 0.01 ns is timed up to 9.7% slow, and one of as many SLEEP pins as its ``max_capacitance`` allows up to 9.4% fast. The share was set from the timed paths of ``sta/paths.toml`` and a wider set of loads at tt_025C_1v80, and the results section gives both. No single figure leaves much more room, since the spread is the pin's own. With each SLEEP pin replaced by a capacitor in ngspice, a driver of 12 pins at 0.01 ns behaves as if each pin held 1.36 fF, and a driver of 105 as if each held 1.73 fF, while the written 1.557 fF lies between them and the driver's own tables meet ngspice within 0.2% on a capacitor of 105 or 12 times the written figure. For lpflow_inputiso1p_1's A the written 1.587 fF lies 22% above the figure at 37.5 ps and 5% below the one at 1.5 ns, which bounds the error that the pin alone can bring to the delay of a driver unlike the library's cells. The falling figures change by 5% or less over the same edges.

R starts where a capacitor of the full-swing figure would span that edge. Each solver run measures the pin's delay to the input threshold, and R times the figure it gives sets the capacitor's edge. The second run scales R by the share that the first missed by, and each later run follows the slope of the logarithm of the edge over that of R through the last two runs. Once runs lie on both sides of the target, each next run takes the secant between the closest run on each side, or halves that bracket after two runs in a row on one side. Sizing stops when the capacitor's edge lies within 1% of the target, and a pin edge that ten runs do not size fails the cell by name. The pin's own edge cannot serve as the measure. A falling pin's Miller plateau lies near the lower slew threshold, so its edge can jump by a quarter over 0.1% of R, while its delay to the input threshold stays smooth. Each edge is written as ``rise_capacitance`` and ``fall_capacitance``, and ``capacitance`` is their mean.

.. list-table::
   :header-rows: 1

   * - Check
     - What it compares
     - Bound
   * - ``otpole validate``
     - the written figure of every pin and edge against the one that ngspice's run of the same filled deck gives, with the same R
     - 5%
   * - ``otpole paths``
     - whole paths of a library cell into one and four pins of each input of the library, into twelve isolation pins, into 8 to 96 pins, and into as many SLEEP pins as the driver's ``max_capacitance`` allows, in OpenSTA against ngspice
     - 10% a path

``build/report/C/CELL/characterise.txt`` gives each pin edge's R and the pin's slew, and the full-swing figure and both C V^2 energies beside the written one. The written figure leaves out the charge that arrives after the threshold, so OpenSTA's switching power of a net counts only the written share of it. signoff's ``arcs`` check compares input capacitance with the charge over the whole swing within a factor of 1.35, a definition that the written figure does not follow. At tt_025C_1v80 every pin lies within that factor. At tt_025C_1v80_in1v20 the shifters' A lies about 1.43 times below it on a rise, since the Miller charge of a 1.8 V output weighs more against a 1.2 V input. ``signoff/otpole_shift.toml`` therefore states with ``differs`` that its capacitance follows another definition, signoff prints the item as not compared, and the two checks above stand in.

Power and leakage
-----------------

Every powered rail of the cell has its own ``internal_power`` group with ``related_pg_pin``, on each arc of the output and on each input pin. On the isolation cells these are VPWR and the n-well VPB. The well's share is real energy. When A moves with SLEEP at 1 on lpflow_inputiso1p_1, the gate's charge against the well moves 0.68 fJ in and out of VPB, twenty times what VPWR sees. Tools that read the library sum the groups, and in a design the well is biased from VPWR, so the sum is what the supply delivers.

Input-pin power is the energy of one input edge while the other inputs hold the output still, less each rail's leakage over the window. The input first makes the opposite edge and settles, and the measured edge follows, so that a floating node starts where the last edge left it. On lpflow_inputiso1p_1 the node between the two series PMOS floats when A and SLEEP are both 1. A SLEEP rise leaves it at 2.1 V, while a DC solution of the same state puts it at 1.80 V in ngspice and at 1.20 V in the solver. Measured from a DC start, a SLEEP fall drew 0.6 fJ more than it does in a cycle. In a cycle, the energy of a rise and the following fall sum to what the cycle really costs, which is close to zero for an input that does not move the output.

Leakage is written once for each input state, as the sum over every rail's source. OpenSTA keeps only one ``leakage_power`` group for each ``when`` and ignores ``related_pg_pin`` on leakage, so a split by rail would lose most of the cell's leakage. The split by rail stays in ``build/report/C/CELL/characterise.txt``, together with the input-pin power of each rail at the middle slew.

``make power`` checks these figures after characterisation. For every cell in the written library and every input state, it runs ``report_power`` in OpenSTA on a netlist of one instance with the inputs held by case analysis, and compares the leakage with the sum of ngspice's rail sources within 1%. It also runs ``tests/cases/flow/input_power_inputiso1p_1.sp``, a deck written apart from the templates, in which A and then SLEEP make a rise, a fall and a second rise in 100 ps. Each rail's energy of the fall and of the second rise must agree with the library's input-pin power at a 60 ps slew within 5% or 1 aJ. Last, it runs ``tests/cases/flow/arc_power_lsbuf_tap_2.sp``, where A of lpflow_lsbuf_lh_hl_isowell_tap_2 rises and falls in 100 ps with 5 fF on X, and compares each rail's energy of each edge with the library's ``internal_power`` at 60 ps and 5 fF within 5% or 0.1 fJ. The test also shows that an exchange of VPWRIN and VPWR, or a factor of 2 on any rail above 1 fJ, would fail that bound.

Level shifters
--------------

The two level shifters take their input on one rail and drive X from VPWR. Each has its own deck templates, ``decks/level_shifter_arc.sp``, ``level_shifter_pin.sp``, ``level_shifter_function.sp`` and ``level_shifter_leakage.sp``, with one source for each rail, named for it. The input edge runs between VGND and the input rail. Every threshold is a share of the source that the filled deck ties to the pin's related rail, the input rail for A and VPWR for X, so the measurement code reads the deck's own sources rather than the corner. Before any solver run, characterisation also holds every rail source of the filled deck to the voltage that the run asks for, the corner's rail or the moved pair of the range study, within 1 uV. A template whose rail sources are exchanged or mistyped would otherwise characterise the cell at other rails than signoff simulates, and at the shifted corner the exchanged deck runs to the end with a slow rise. The check stops the cell instead and names the rail and both voltages. That is how the fault ``exchanged_rails`` of ``signoff/otpole_shift.toml`` is caught.

.. list-table::
   :header-rows: 1

   * - Cell
     - Input rail
     - ``level_shifter_type``
     - Ports
   * - lpflow_lsbuf_lh_isowell_tap_1
     - LOWLVPWR
     - LH
     - A LOWLVPWR VGND VPB VPWR X
   * - lpflow_lsbuf_lh_hl_isowell_tap_2
     - VPWRIN
     - HL_LH
     - A VGND VPB VPWRIN VPWR X

A level shifter's latch holds whatever state it is given, so a DC solution shows only that X can sit at the right level. The function stage therefore also runs each output edge from the opposite state, as for every cell. The latch is set through one net and reset through another, so its rising and falling input take different stages, and the report gives no pair delays for these arcs. Its set and reset stages drive one polarity each, and the report prints no short-circuit figure for them.

The written cell carries ``is_level_shifter``, ``level_shifter_type`` from the cell description, ``level_shifter_data_pin`` and ``input_signal_level`` on A, ``related_power_pin`` on the input rail for A and on VPWR for X, ``power_down_function`` naming both power rails and VGND, and one ``pg_pin`` for each supply port. These cells have no VNB. X carries one ``internal_power`` group for each powered rail, the input rail, VPB and VPWR, each holding its own charge times its own voltage. A has no input-pin power, since X follows A in every state and the arcs carry its energy.

``input_voltage_range`` and ``output_voltage_range`` are proven by transient at the library's own process and temperature, within the kit's statement for the cell. Liberty lets a user combine any input voltage with any output voltage, so a pair of rails is judged as such. A pair passes when both output edges cross half of VPWR within 2 ns of the input's crossing, from the opposite state, at the kit's middle slew with 10 fF on X. The study starts from the kit's statement for the cell, cut to the span that the corner file's ``[range_study]`` asks for on each rail, which is 0.8 V to 2.1 V unless you name another. The four pairs of range ends must all pass, the lowest input rail with the highest VPWR and the reverse among them. Where one fails, the range narrows in 50 mV steps. A failing pair at the input's low end raises that end, one at the output's low end raises that end, and any other lowers the output's high end. Each end is then scanned outward in 50 mV steps, within the span of its rail, to the first pair that fails, and the report prints every pair it ran. The study holds VPB at VPWR in every pair, so the written ranges assume that the n-well rail equals VPWR. ``otpole validate`` runs the four pairs of ends and each first failing pair in ngspice on the same filled decks. The solver and ngspice must agree on every verdict, and their delays must agree within 5% or 2 ps where both switch.

The flow stops before it writes anything when the input is wrong. A cell description whose data pin sits on the output's own rail, a ``level_shifter_type`` that the corner's rails contradict (LH with the input rail above VPWR, HL with it below), a corner without a rail that a cell uses, and a power rail at 0 V or below each stop ``otpole characterise`` with a message that names the cell, the rail and the value, and no library is written. The cases are in ``tests/cases/arcs/``.

``otpole characterise`` also holds the corner's rails to what signoff simulates. It reads the configuration that the corner file names, ``signoff/otpole_shift.toml`` for ``configuration = "otpole_shift"``, with the files it includes. For every cell of the run that the configuration lists, it compares the voltage that signoff applies to each rail with the corner's rail of the same name, within 1 uV. A rail without a ``bias`` is taken at ``vdd`` or 0 V, as ``otpole bias`` takes it. A rail that differs stops the command before any cell runs, with a message that names the corner, the rail, both voltages, the configuration and the cell, and no library or entry is written. A configuration that is missing or does not read, or that has no ``[[corner]]`` of the corner, stops the command in the same way. The cases are in ``tests/cases/bias/``, where ``shift_lowlvpwr_1v00.toml`` gives LOWLVPWR 1.0 V against the corner's 1.2 V.

The range study's span is checked when the corner file is read. Each end of ``[range_study]`` must lie on the study's 50 mV step, the low end above 0 V and below the high end. The high end may reach 2.1 V, the highest rail that the device tables, judged from -0.4 V to 2.5 V, answer with 0.4 V of room for overshoot, and every rail of ``[rails]`` is held to the same bound. A span or rail past these limits stops ``otpole characterise`` before any cell runs, with a message that names the rail and both voltages, and no library is written. So does a span that misses the kit's statement for a cell's rail altogether. The case is ``tests/cases/arcs/corner_range_study_2v15.toml``, which asks for VPWR up to 2.15 V.

Extraction
----------

The extracted netlist takes its devices and resistors from Magic's ``extresist`` and its capacitors from the C-only extraction. Before extraction, the stage writes a copy of the tech file without the sheet resistance of diffusion and the resistance of diffusion contacts. The device lines give no ``nrs`` or ``nrd``, so the kit's combined models take their defaults of 0.14/W squares on each side and add ``rsh`` times that at every source and drain. The library's figures hold for a netlist that carries only that default, and the layout's own diffusion path is left out. ``extract/README.md`` gives what the kit's values would change. Wiring, poly and poly contacts keep their resistance. ``extract/README.md`` describes the netlist format and the supply-path rule.

Device tables
-------------

Each geometry has a 3-D table of drain and bulk current and the four terminal charges over gate, drain and source voltages referred to the bulk, in steps of 50 mV. The tables reach from -0.6 V to 2.7 V, which is 0.2 V beyond the specification's -0.4 V to 2.5 V on each side. The extra room is there because a floating node overshoots. On lpflow_inputiso1p_1, with A high and SLEEP rising in 10 ps, the node between the two series PMOS reaches 2.29 V in ngspice, 0.49 V above a 1.8 V well. The accuracy study draws its 200 points per geometry from the specification's range. ``src/tables/README.md`` gives the table format and the junction model.

Short-circuit energy
--------------------

At the grid's middle point of every arc and edge, characterisation measures each stage's short-circuit energy between the three times of section 2.2 of the paper on transient pair delay of CMOS inverter chains. The window opens when the stage input passes the threshold of the device that turns on and closes when it passes the threshold of the device that turns off, so a rising input runs from Vtn to VDD - \|Vtp\| and a falling input from VDD - \|Vtp\| to Vtn. The middle time is where the output leaves the linear region of the opposing device, which carries the through current. Vtn and Vtp are constant-current thresholds, the gate voltage at which the device's table gives 100 nA times W/L with the drain at the stage's rail. Where several devices of one polarity sit on the stage input, the least threshold counts, since that device conducts first and stops last. Where VDD - \|Vtp\| is not above Vtn, the devices are never on together, and the report prints an empty window with zero energy.

The report ``build/report/C/CELL/characterise.txt`` gives these figures for every stage.

.. list-table::
   :header-rows: 1

   * - Figure
     - How it is measured
   * - short-circuit energy
     - rail voltage times the integral of the opposing devices' channel current over the window, split at the middle time into a linear and a saturated part
   * - C VDD^2 term
     - the charge that the stage's channels moved onto its output net, over the net's voltage change, times the square of the rail
   * - supply energy
     - rail voltage times the charge that the stage's PMOS delivered into the output net over the whole run
   * - share
     - short-circuit energy over supply energy, printed only where the supply energy is positive

Channel currents come from the device tables at the run's node voltages, so no capacitive current of a terminal is counted. A short-circuit energy can be negative. When a fast input couples the output beyond its rail, the opposing device first carries current back into the output, and at a fast edge that can outweigh the through current.

The stage energy test runs both edges of lpflow_inputiso1p_1's A to X arc three times: at the slowest slew and smallest load at ss_100C_1v60, at the same point with VPWR at 1.2 V at tt, and at the grid's middle point at tt, where the report takes its figures. It compares every stage's short-circuit and supply energy with ngspice ``meas ... integ`` of the same device currents between the same times, within 5%. On the 1.2 V rail the window is empty in every stage, so that case compares only the supply energy.

The paper's inverter chains
---------------------------

``otpole chain`` builds the two chains of section 3.3 of the paper from the kit's inverters. The 4-stage chain is inv_1, inv_2, inv_4 and inv_8 with a taper of 2, loaded by inv_16. The kit's inverters stop at size 16, so the 29-stage chain is 29 inv_1 with a taper of 1, loaded by one more inv_1. One deck drives each chain with a pulse of the kit's driver waveform, so every stage sees both edges, and the solver and ngspice run the same filled deck. The command prints each stage's rise, fall and average pair delay (equation 1 of the paper) and the total pair delay (equation 2) from both simulators, and the paper's own figures beside them for comparison only.

The one gate is stage 1 of the 4-stage chain. Its rise and fall pair delays must each be within 5% or 2 ps of ngspice, and they must differ from each other by more than twice that bound, so that a factor of 2 or a swapped rise and fall cannot pass. The command exits non-zero when the gate fails or a run cannot be made.

Timed paths against ngspice
---------------------------

``otpole paths`` holds the written library to ngspice over whole timed paths, where a cell's input capacitance and its driver's tables meet. Each circuit of ``sta/paths.toml`` has a driver cell whose output drives one or more copies of a load pin. Each circuit is timed at each of its slews for a rising and a falling input, to two endpoints. One is the driver's output net, which also sits on an output port with no load of its own, and the other is the first load's output. OpenSTA times the paths on the written Liberty, and ngspice runs the same circuit on the committed netlists in ``netlists/extracted``. A path fails when OpenSTA's delay differs from ngspice's by more than 10% of ngspice's delay, and the command then exits non-zero. This gate stands on no pending row.

You run it with ``make paths``, which characterises first, or by hand with ``build/cmake/otpole paths --corner C --workers N``. ``--library FILE`` times another library in place of ``build/lib/C/otpole_C.lib``. ``make test`` runs it after the inverter chains.

.. list-table::
   :header-rows: 1

   * - Key of ``sta/paths.toml``
     - Meaning
   * - ``name``
     - the circuit, a plain word that also names its run folder
   * - ``driver`` and ``driver_pin``
     - the driving cell and the input pin that the path enters
   * - ``driver_side``
     - the level, 0 or 1, of every other input of the driver, such as ``{ SLEEP = 0 }``
   * - ``load``, ``load_pin`` and ``load_side``
     - the same for the load cell
   * - ``count``
     - how many loads the driver's output drives, or ``"max_capacitance"`` for the most loads that the driver output's ``max_capacitance`` allows by the greatest of the load pin's ``capacitance``, ``rise_capacitance`` and ``fall_capacitance`` in the library timed. Only the first load's output reaches a port, and the others are left open.
   * - ``slews_ns``
     - the input slews in ns

The list drives every input pin of the tt_025C_1v80 library from a library cell, and it uses no lpflow_lsbuf_lh_isowell_tap_1, which that library leaves out. Its two circuits at ``max_capacitance`` follow the written figure, so they stay at the limit when a figure moves, and the command prints the count it takes for each. The command refuses a library that lacks a cell or a delay table that a circuit needs, a circuit whose side levels hold the cell's output still, and a circuit at ``max_capacitance`` whose driver has no ``max_capacitance``, whose load pin has no capacitance, or whose one load exceeds the limit.

The input port is driven by a linear ramp. Its time between the library's slew thresholds, read through ``slew_derate_from_library``, is the slew that the script gives ``set_input_transition``. With thresholds of 20% and 80% and no derate, the ramp takes the slew divided by 0.6 over its whole swing. Each slew has one deck, whose control block runs a rising and then a falling input as two transients. Each starts from its own operating point and ramps the input 0.2 ns into the run, so that a heavily loaded net's slow tail from one edge cannot shift the next. Each transient runs on for twice the latest arrival that OpenSTA gives the circuit, and for at least 2 ns, with a 5 ps step and the ``.options`` of ``decks/isolation_arc.sp``. The rails come from the corner file, and a side pin sits at the ground or power rail of its pin. Delays run from the input's crossing of the library's input threshold to each net's crossing of its output threshold, each a share of the pin's own rails. Before it reads a delay, the command checks that every measured net starts and ends each transient beyond the slew threshold of the state that the input gives it, so a deck that has not settled fails.

.. list-table::
   :header-rows: 1

   * - File
     - What it holds
   * - ``build/runs/paths/C/CIRCUIT/CIRCUIT.v``
     - the circuit's Verilog
   * - ``build/runs/paths/C/CIRCUIT/slew_Sps/path_delays.tcl`` and ``sta.log``
     - ``sta/path_delays.tcl`` filled for one slew, and OpenSTA's report
   * - ``build/runs/paths/C/CIRCUIT/slew_Sps/path.sp`` and ``path.log``
     - the ngspice deck of one slew and its log
   * - ``build/report/paths/C.txt``
     - the report that the command prints

The report lists the circuits and then every path on one line, with the worst path and the run's time at the end.

.. list-table::
   :header-rows: 1

   * - Column
     - What it holds
   * - circuit, loads, slew ns and input
     - the circuit, its number of loads, the input slew and the input edge
   * - endpoint
     - ``drive`` for the driver's output or ``load0_X`` for the first load's output
   * - driver sta and ngspice
     - the arrival at the driver's output in ps, in each tool
   * - load sta and ngspice
     - the arrival at the first load's output in ps, on paths that end there
   * - error
     - OpenSTA's delay to the endpoint less ngspice's, over ngspice's

Every failure to get a figure stops the command with no report and a non-zero exit. These are a library that does not read, ``sta`` or ``ngspice`` missing from PATH or ending with an error, an OpenSTA report that is cut short, garbled or lacks a path or a pin, and an ngspice measure that is missing or failed. The unit tests in ``tests/unit/sta/`` cover the report reader, the verdict just inside and just past 10%, the choice of the worst path, the count at ``max_capacitance`` at and just short of a whole number of pins, the ramp and the written Verilog and deck, with their cases in ``tests/cases/sta/``.

Cost against ngspice
--------------------

``otpole cost`` measures what you save when a domain voltage moves. It characterises each cell afresh at a corner whose device tables already exist, runs ngspice on the same arc decks at the same points, and sets the CPU times side by side. You run it with ``make cost CORNER=C CELLS="..."``, or by hand with ``build/cmake/otpole cost --corner C --cell CELL --workers N``. ``make test`` does not run it. A cell or corner that stands on ``signoff/pending`` stops it as it stops characterisation, and ``TRY=1`` or ``--try`` runs it anyway.

For each cell the command runs ``otpole characterise`` as a child process with ``--output`` set to a scratch folder under ``build/runs/cost/C``, which it empties first. No kept entry is reused, and the project's own library stays as it was. The child's CPU comes from ``wait4``, which counts the child and every process it waited for, so the ngspice leakage run counts to otpole. The command then reads each arc's delay tables from the library that the child wrote and takes the points of the kit's grid, which characterisation simulates one by one. The rows and columns that refinement added come from the closed form, so they are left out. ngspice runs the filled arc template at every point twice. The first mode starts one process a point, each loading the model library itself, as a characteriser that calls ngspice for every point does. The second runs one process for each arc and output edge, as validation does. Both modes share out their processes over the workers, one thread each.

The report is printed and written to ``build/report/cost/C.txt``, with one row a cell and a last row for the total.

.. list-table::
   :header-rows: 1

   * - Column
     - What it holds
   * - otpole
     - CPU seconds of the fresh characterisation, its ngspice leakage run included
   * - points
     - simulated points of every arc and edge, each run by ngspice in both modes
   * - ngspice per point
     - CPU seconds of one ngspice process a point
   * - ngspice batched
     - CPU seconds of one ngspice process for each arc and edge
   * - otpole/per point and otpole/batched
     - otpole's CPU over each ngspice figure, and in the total row the sum over the sum

The ngspice side runs the arc points alone, so both ratios favour ngspice. otpole's figure also holds the function check, a level shifter's range proof, the input-pin power runs, the leakage run, the table loads and the Liberty writing, and ngspice runs none of the entries that the closed form filled. The report says this and counts those entries. It also gives the largest delay difference between the two ngspice modes, which shows that they ran the same decks. A failed solver or ngspice run stops the command with the cell, the arc and the point, and no report is left.

Kit report
----------

``otpole report`` reads signoff's ``report.json`` and its reference table of each corner, and takes each cell's median of \|own - kit\| / kit over its delay and transition entries. It first takes the median over all rows of the corner and requires it to equal signoff's own figure within 0.01 points, which shows that both use one definition. Every cell is held to 10%, and no class of arcs has a wider bound. A cell over 10% must be left out of the written library and listed in ``signoff/pending`` as ``otpole:liberty:CELL/CORNER/present`` with its median, and the report fails while the library still holds it. It also lists the corners and cells that have no kit tables, and writes a histogram of the signed errors for data arcs and for enable arcs, each with a panel for delay and one for transition tables. ``src/report/README.md`` describes its checks and files.

Parts not built yet
-------------------

These parts are described here so that their rules are fixed before they are built. Each stands on ``signoff/pending``.

The level shifters' range study runs the same pairs over the whole grid from 0.8 V to 2.1 V on each rail at ss_100C_1v60, at ss and -40 C, and at sf and -40 C, since cold and slow NMOS with fast PMOS are harder on the latch. At tt the library claims only what the four pairs of ends proved.

The KAPWR cell, lpflow_isobufsrckapwr_16, is checked with VPWR and KAPWR unequal, because at equal rails an exchange of the two sources or of ``related_pg_pin`` changes no delay. The check compares the written library's delay, per-rail energy and leakage with a separately written ngspice deck.

Special cases
-------------

A cell whose run fails is left out of the written library, and ``otpole characterise`` exits non-zero after writing the cells that passed. Bad input is different. It stops the command before any cell runs, as the section on level shifters says. Known failing unit tests are listed in ``tests/misses.txt`` with their pending rows, and CI requires each of them still to fail, so that a fixed one is noticed and taken off the list.
