Results
=======

These figures come from one run of ``.ci/run`` on a fresh clone of the code as committed with this file, with an empty HOME, held to two cores of this project's 8-core machine by ``taskset -c 0,1``. The run extracted the six cells, swept the tt tables, characterised sky130_fd_sc_hd__lpflow_inputiso1p_1 at tt_025C_1v80, validated it against ngspice and ran ``signoff run signoff/otpole.toml``. Its own reports are ``build/tables/tt_025C_1v80/accuracy.txt``, ``build/report/tt_025C_1v80/lpflow_inputiso1p_1/`` and ``build/signoff/otpole/report.json``, which are not committed.

Device accuracy study
---------------------

The study compares the tables with ngspice ``.op`` at 200 seeded off-grid points per geometry, drawn from -0.4 V to 2.5 V. A ratio is the worst error over its allowance, 1% of the value or 0.1% of the on-current (of the largest charge for charges), so 1.0 is the bound.

.. list-table::
   :header-rows: 1

   * - Geometry
     - Worst current ratio
     - Worst charge ratio
   * - nfet_01v8, W 0.42, L 0.15
     - 0.133 (drain current)
     - 0.372 (source charge)
   * - nfet_01v8, W 0.65, L 0.15
     - 0.121 (drain current)
     - 0.336 (source charge)
   * - pfet_01v8_hvt, W 0.42, L 0.15
     - 0.068 (drain current)
     - 0.592 (source charge)
   * - pfet_01v8_hvt, W 1.0, L 0.15
     - 0.069 (drain current)
     - 0.634 (source charge)

Validation against ngspice
--------------------------

``otpole validate`` ran the same filled decks in ngspice at 9 grid points and 4 unseen cell centres for each of the four arcs and edges. The bound is 5% or 2 ps, and 5% or 2 fJ for energy.

.. list-table::
   :header-rows: 1

   * - Figure
     - Worst point
     - Error
   * - solver delay and transition
     - A to X rise, 0.01 ns, 0.5 fF, transition 25.20 ps against 25.05 ps
     - +0.60%
   * - solver energy per rail
     - SLEEP to X fall, 0.01 ns, 164.8 fF, VPWR 14.386 fJ against 14.392 fJ
     - -0.04%
   * - closed form at unseen midpoints
     - A to X fall, 0.0878 ns, 43.28 fF, delay 412.3 ps against 418.6 ps
     - -1.51%
   * - written tables at the same midpoints (printed, signoff judges these)
     - A to X rise, 0.4665 ns, 6.266 fF, transition 88.92 ps against 87.21 ps
     - +1.96%

The square-law hand calculation of section 1.2.2 of Principles and Applications of Microelectronic Circuit Design, with beta and Vt fitted to the tables at 0.75 and 1.0 of the rail, gave the output stage's 1/P at the fastest slew and largest load within the factor of 1.5.

.. list-table::
   :header-rows: 1

   * - Output edge
     - Device
     - Beta, Vt
     - 1/P measured
     - 1/P by hand
     - Ratio
   * - rise
     - pfet_01v8_hvt W 1.0
     - 179.7 uA/V^2, 0.580 V
     - 1266.5 ps
     - 1146.7 ps
     - 1.10
   * - fall
     - nfet_01v8 W 0.65
     - 221.5 uA/V^2, 0.165 V
     - 523.9 ps
     - 607.2 ps
     - 0.86

Added grid points
-----------------

Every point of the kit's 7 by 7 grid was simulated. Refinement added these slews, each filled from the closed form, and no load.

.. list-table::
   :header-rows: 1

   * - Arc and output edge
     - Added slews
     - Worst midpoint after refinement, share of the bound
   * - A to X rise
     - 0.4665 ns, 1.0754 ns
     - 0.96
   * - A to X fall
     - 0.2024 ns, 0.4665 ns
     - 0.94
   * - SLEEP to X rise
     - 0.4665 ns
     - 0.997
   * - SLEEP to X fall
     - 0.2024 ns
     - 0.93

Kit median and sign-off
-----------------------

signoff's ``reference`` gave a median error of 8.92% against the kit's tt tables over 476 entries of the cell (at most 10%). ``arcs`` passed 24 of 24 items, ``logic``, ``rebuilt`` and ``lock`` passed, and the three faults were each caught. The verdict was SIGNOFF OPEN, because five cells and two corners stand on ``signoff/pending``.

Cost
----

The solver ran the 36 solver points of validation in 3.86 s of CPU, 0.107 s a point. ngspice ran 52 points in 36.1 s of CPU in four batches. A lone library load took 5.97 s in the same run, which leaves 0.234 s a point. The solver's cost is therefore 0.46 of ngspice's per point, where the design asks for 0.2 or less, and the miss stands as ``miss:solver-cost``. CPU time depends on what else the machine runs, since cores that share their execution units slow each other: an earlier run of the same decks on eight cores measured 0.53, and one beside other jobs measured 0.98, when a lone library load took 9.3 s. The figure is a benchmark, and no test gates on it. Counting each deck with its own library load, as a single deck in ngspice costs, the solver takes about a sixtieth of ngspice's time.

Characterisation of the cell took 224 solver runs in 20.0 s of CPU, including the function check and the input-pin power runs, and the leakage run took 6.0 s of ngspice CPU, most of it the library load.

CI time
-------

The whole ``.ci/run`` took 804 s of wall time on the two cores, with 22.8 minutes of user and 1.2 minutes of system CPU time, well inside the 60 minutes that CI may take on a 2-core machine. The sign-off's three faults took 386 s of it. The previous commit's run on all 8 cores took 458 s.
