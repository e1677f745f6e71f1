# Timed path cases

Inputs of `tests/unit/sta/TimedPathsTest.cc`, which runs neither OpenSTA nor ngspice. The report ends in `.txt` because the tree ignores `.log` files.

| File | Holds |
|---|---|
| `report_inputiso1p_into_shifter_1.txt` | the `sta.log` that OpenSTA 3.1.0 wrote for `sta/path_delays.tcl` filled for circuit inputiso1p_into_shifter_1 at 0.047 ns, on the tt_025C_1v80 library whose A pin of lpflow_lsbuf_lh_hl_isowell_tap_2 is 6.783 fF; the tests garble, cut and blank its figures |
| `inputiso1p_only.lib` | the header of that library with a cut lpflow_inputiso1p_1 whose X has delay tables from A only |
| `paths_small.toml` | one lpflow_inputiso1p_1 driving one lpflow_lsbuf_lh_hl_isowell_tap_2 at 0.047 ns |
| `small_circuit.v` and `small_circuit.sp` | the Verilog and the ngspice deck of that circuit, with the models at `/kit/sky130.lib.spice` and the netlists under `/netlists` |
| `paths_level_two.toml`, `paths_slew_zero.toml`, `paths_no_loads.toml`, `paths_count_word.toml`, `paths_name_twice.toml`, `paths_unknown_key.toml` | lists that the reader must refuse |
| `paths_blocked.toml`, `paths_side_missing.toml`, `paths_no_pin.toml` | lists that read, with a circuit that the cells refuse: SLEEP at 1 holds X, a load input with no level, and a load pin that does not exist |
