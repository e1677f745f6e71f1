otpole user guide
=================

otpole writes Liberty for the power-intent cells of sky130_fd_sc_hd from the kit's layouts. It extracts each cell with Magic and checks it against the kit's CDL with netgen, sweeps every transistor geometry once per corner in ngspice, and then runs its own transient solver on the extracted RC netlist at every point of the kit's grid. Each stage output is fitted as a delayed single exponential, as in the paper on transient pair delay of CMOS inverter chains, and a closed form over each 3 by 3 block of the grid decides where the table needs more points. Because the device tables do not depend on the supply, you can characterise a cell again at another domain voltage without running ngspice again.

The first release covers sky130_fd_sc_hd__lpflow_inputiso1p_1 at tt_025C_1v80. The other cells and corners stand on ``signoff/pending`` with their reasons.

Running the flow
----------------

``make run`` builds the tool, extracts the six cells, sweeps the device tables of the corner and writes the library. ``make test`` does the same, runs the unit tests, compares the solver and the closed form with ngspice and runs the sign-off. You choose the corner and cells with ``CORNER`` and ``CELLS``, and the number of workers with ``WORKERS``.

.. list-table::
   :header-rows: 1

   * - Stage
     - Command
     - Writes
   * - extract
     - ``extract/extract_cells.sh build/extracted``
     - ``build/extracted/CELL.spice`` and its LVS report
   * - tables
     - ``otpole sweep --corner C --cell CELL``
     - ``build/tables/C/*.tbl`` and ``accuracy.txt``
   * - characterise
     - ``otpole characterise --corner C --cell CELL``
     - ``build/lib/C/otpole_C.lib`` and ``build/report/C/CELL/characterise.txt``
   * - validate
     - ``otpole validate --corner C --cell CELL``
     - ``build/report/C/CELL/validate.txt``
   * - sign-off
     - ``signoff run signoff/otpole.toml``
     - ``build/signoff/otpole/report.json``

``otpole simulate DECK --corner C --node NODE`` runs the solver alone on any filled deck, which helps when a run fails. A run that fails keeps its deck under ``build/runs/failed`` and names it in the message, so that you can run the same deck in ngspice.

What characterisation does
--------------------------

The function stage solves the DC state of every input vector and shows every output edge by a transient from the opposite state. The arc generator takes the enable pin's active level and the clamp value from ``cells/CELL.toml``, sets the side states, and checks each arc's sense against the Boolean difference of the function. A run whose output moves against its arc stops the cell and names the arc with the delay it saw on the other edge.

Every point of the kit's 7 by 7 grid is simulated, and a table entry there is the measured value. The closed form, quadratic in the logarithm of the slew and linear in the load with a cross term, predicts the 120 midpoints of the grid. Where bilinear interpolation of the table misses that prediction by more than 2.5% and 1 ps, the midpoint's slew or load joins the index and the new entries come from the closed form.

.. list-table::
   :header-rows: 1

   * - Figure
     - How it is measured
   * - delay
     - output crossing at the output threshold less input crossing at the input threshold, each a share of the deck's VPWR source
   * - transition
     - time between the slew thresholds divided by ``slew_derate_from_library``
   * - internal power
     - energy from VPWR over the run, less its leakage over the window and, on a rising output, the load's C V^2
   * - input capacitance
     - charge drawn from the input source over the run divided by the swing, at the middle slew and smallest load
   * - input-pin power
     - energy from VPWR when the input moves and the output holds, at each slew of the kit's input power grid
   * - leakage
     - power of the VPWR and VPB sources in ngspice ``.op`` with gmin at 1e-15 S, per input state

Extraction
----------

The extracted netlist takes its devices and resistors from Magic's ``extresist`` and its capacitors from the C-only extraction. Before extraction, the stage writes a copy of the tech file without the sheet resistance of diffusion and the resistance of diffusion contacts, because the kit's device models already carry that path as ``rsh`` times ``nrs`` and ``nrd``. Wiring, poly and poly contacts keep their resistance. ``extract/README.md`` describes the netlist format and the supply-path rule.

Device tables
-------------

Each geometry has a 3-D table of drain and bulk current and the four terminal charges over gate, drain and source voltages referred to the bulk, in steps of 50 mV. The tables reach from -0.6 V to 2.7 V, which is 0.2 V beyond the specification's -0.4 V to 2.5 V on each side. The extra room is there because a floating node overshoots. On lpflow_inputiso1p_1, with A high and SLEEP rising in 10 ps, the node between the two series PMOS reaches 2.29 V in ngspice, 0.49 V above a 1.8 V well. The accuracy study draws its 200 points per geometry from the specification's range. ``src/tables/README.md`` gives the table format and the junction model.

Parts not built yet
-------------------

These parts are described here so that their rules are fixed before they are built. Each stands on ``signoff/pending``.

The level shifters' range study shows each end of a stated voltage range by a transient from the opposite state, and a range is written only as far as the output crosses 50% within 2 ns. Liberty's input and output ranges are independent, so the study proves them at their opposite extremes together, the lowest input rail with the highest output rail and the highest input rail with the lowest output rail. It runs at ss_100C_1v60, at ss and -40 C, and at sf and -40 C, since cold and slow NMOS with fast PMOS are harder on the latch than ss_100C.

The KAPWR cell, lpflow_isobufsrckapwr_16, is checked with VPWR and KAPWR unequal, because at equal rails an exchange of the two sources or of ``related_pg_pin`` changes no delay. The check compares the written library's delay, per-rail energy and leakage with a separately written ngspice deck.

The per-cell kit median holds every cell to 10%. A cell over it is left out of the library and listed with its median, and the measured cause of the difference is reported beside it without easing the bound.

Special cases
-------------

A cell whose run fails is left out of the written library, and ``otpole characterise`` exits non-zero after writing the cells that passed. Known failing unit tests are listed in ``tests/misses.txt`` with their pending rows, and CI requires each of them still to fail, so that a fixed one is noticed and taken off the list.
