# Liberty stage

The liberty stage reads what otpole takes from the kit's Liberty and writes the library that otpole characterises. The reader takes the thresholds, the slew derate, the units, the driver waveform and the index grids of the cells you ask for, and it never keeps a table's values. The writer takes a whole library in SI units and writes it in the units of the kit's header, with every voltage taken from the corner that you give it.

## Reading the kit header

You name the kit and the corner, and `kitFiles` gives you the kit's Liberty and LEF. You then read the header and the grids of your cells with `readKitHeader`, using the cells' full names.

```cpp
KitFiles files = kitFiles("sky130hd", "tt_025C_1v80");
KitHeader header = readKitHeader(files.liberty, {files.cellPrefix + "lpflow_inputiso1p_1"});
const KitTable &grid = header.cell(files.cellPrefix + "lpflow_inputiso1p_1").table("X", "cell_rise", "A");
auto edge = header.inputEdge(grid.slews[3], Edge::Rise);
double area = readLefArea(files.lef, files.cellPrefix + "lpflow_inputiso1p_1");
```

| Kit | Liberty under `$PDK_ROOT` | LEF under `$PDK_ROOT` |
|---|---|---|
| sky130hd | `sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__CORNER.lib` | `sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef` |
| sky130hdll | `sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__CORNER.lib.gz` | `sky130_fd_sc_hdll/lef/sky130_fd_sc_hdll_merged.lef` |

The header holds these results. Every time is in seconds and every capacitance in farads, whatever units the kit file uses.

| Result | What it holds |
|---|---|
| `thresholds` | the eight delay and slew thresholds in percent, and as shares of the swing through `input`, `output`, `slewLower` and `slewUpper` |
| `slewDerate` | `slew_derate_from_library`, which is 1.0 for hd and 0.75 for hdll |
| `units` | each unit as written and its size in SI units, and `energyScale()` for internal power tables |
| `driverWaveform` | the times of `normalized_driver_waveform` for each of its slews, where `hasDriverWaveform` is true |
| `technology` | the library's `technology`, which must be `cmos` |
| `defaults` | `default_max_transition`, `default_fanout_load` and the default input, output and inout pin capacitances |
| `cells` | for each cell, its `cell_footprint` and the slew and load axes of every delay, transition and internal power table |

The written library carries the technology, the five defaults and each cell's footprint as the kit states them. An input pin's `max_transition` is the kit's `default_max_transition`, which `inputMaxTransition` refuses where it lies past the largest slew of the cell's tables. An output pin's `max_transition` is the largest value of its own transition tables, which is the kit's rule for outputs at every corner but the two ss corners at 1.60 V.

`inputEdge` gives the input edge for a table slew as points of time and share of the swing, starting at time zero. Where the library has a driver waveform, the times are interpolated between its slews, and a slew outside them fails. Where it has none, as in hdll, the edge is a straight ramp whose full swing takes the slew times the derate divided by the share of the swing between the slew thresholds. With a derate of 0.75 and thresholds of 20% and 80%, a 100 ps slew gives a ramp of 125 ps.

The reader fails with `otpole::Failure` on a missing cell, threshold, derate, unit, technology or default, on a garbled number, on syntax it cannot parse, on a template variable other than a slew or a load, and on a file that is cut short, whether plain or gzipped. `kitFiles` fails for a kit other than sky130hd and sky130hdll, for an unset `PDK_ROOT` and for a corner that the kit does not ship.

## Writing a library

You fill a `LibraryModel` with the header from the reader, the corner's operating conditions and rails, and one `CellModel` for each cell, and you pass it to `writeLiberty` or `writeLibertyFile`. The writer checks the whole model first and writes nothing if the check fails. It refuses a figure that is not finite, a table whose shape does not match its indices, a pin or rail that is named but not defined, an input without its three capacitances and an output without its function and limits.

| Model figure | Written in |
|---|---|
| times and slews | the library's `time_unit` |
| capacitances and loads | `capacitive_load_unit` |
| internal energy per transition | capacitive_load_unit times voltage_unit squared, which is pJ for the kit's 1pf and 1V |
| leakage | `leakage_power_unit` |
| voltages | `voltage_unit` |
| area | square microns, as the LEF gives it |

Each input state has one `leakage_power` group, holding the total over every rail, and the writer refuses a second group with the same `when`, since OpenSTA would keep only one of them. Internal power keeps one group for each rail with `related_pg_pin`, which the tools sum.

Every table keeps its own `index_1` and `index_2`, so a refined grid needs no template of its own. The writer adds one template for each table shape in use. Numbers are written with ten significant digits, so the same model always gives the same text.

## Tests

The tests are in `tests/unit/liberty/` and the case files in `tests/cases/liberty/`. The tests named `LibertyToolRead.*` run `sta` and `yosys` on a written library and fail if either tool is missing or complains. You can leave them out with `ctest -E LibertyToolRead`.
