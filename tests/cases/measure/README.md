# ngspice output cases

Logs that ngspice 45 wrote for decks filled from `decks/`, with the lpflow_inputiso1p_1 subcircuit of the kit netlist, `sky130.lib.spice` section tt, 25 C and VPWR at 1.8 V. They are read by `tests/unit/measure/SpiceOutputTest.cc` and `KitDeckTest.cc`. They end in `.txt` because the tree ignores `.log` files.

| File | Deck | Holds |
|---|---|---|
| `arc_a_rise.txt` | `isolation_arc.sp`, A rising with SLEEP low, X rising, 0.1 ns edge (full swing in 0.1 ns / 0.6), 5 fF, window 0.1 ns to 2 ns | every measure of the template |
| `arc_wrong_way.txt` | the same point with X asked to fall | the failed `delay` and `slew_time` measures |
| `arc_garbled.txt` | `arc_a_rise.txt` with the digits of the delay made unreadable | a result line that is not a number |
| `leakage.txt` | `isolation_leakage.sp`, data pin A, enable pin SLEEP | the power of vvpwr and vvpb in each of the four input states |
| `batch.txt` | `isolation_arc.sp` with the batch block, points p0 (1.5 ns, 0.5 fF) and p1 (0.023 ns, 2 fF), window 0.1 ns to 6 ns | two points in one process |
| `batch_param_failed.txt` | a probe deck of the first row's point with a `param` measure, `transition = slew_time / 0.75`, run as a batch of points p1 and p2 | the param measure failing on the second run |
