# Extraction

The extract stage turns a kit layout into the netlist that every later stage simulates. Magic extracts the flattened cell three times, netgen compares one of the extractions with the cell's `.SUBCKT` in the kit CDL, and `otpole-netlist` combines the other two into one netlist with resistors and capacitors. The stage fails unless netgen reports that the circuits match and every supply path passes the rule below.

## Running it

You extract one cell with the driver. It needs `otpole-netlist`, which it takes from `OTPOLE_NETLIST`, then from `PATH`, then from `build/cmake/src/extract`, where `make` builds it, and last from `build/bin` and `build/src/extract`.

```sh
extract/extract.sh sky130_fd_sc_hd__lpflow_inputiso1p_1 build/extracted
```

The driver also needs `otpole`, which it takes from `OTPOLE`, then from `PATH`, then from `build/cmake`, for the stamp `OUTDIR/CELL.stamp`. The stamp holds the SHA-256 of the layout, the kit's CDL, Magic's rc and tech files, the kit's netgen setup, the four scripts of this folder and `otpole-netlist`, together with the Magic and netgen versions, the cell's name and `PDK_ROOT`, and of the netlist and LVS report written. A cell whose inputs hold the same content and whose outputs are unchanged is not extracted again, and the driver prints `reusing`. The kit's files are dated 1970 here, so the stamp compares content and never dates. `tests/scripts/extract_stamp_test.sh` runs a cell twice, then after an edited netlist and with the kit at another path.

You extract the six cells of the first release with `extract/extract_cells.sh build/extracted`, which goes on after a failed cell and exits non-zero at the end if any cell failed. You check written netlists in ngspice with `extract/dc_check.sh build/extracted/*.spice`. It loads them all into one ngspice run with the tt models of the kit under `PDK_ROOT`, sweeps A from 0 V to 1.8 V with the rails at 1.8 V and 0 V, and fails a cell whose X does not move by more than 1.6 V. It stops before ngspice runs when `PDK_ROOT` is not set or holds no model library.

| File | Contents |
|---|---|
| `OUTDIR/CELL.spice` | the netlist, written only when LVS and the supply-path rule pass |
| `OUTDIR/CELL.lvs.txt` | netgen's report |
| `OUTDIR/work/CELL/first/lvs/CELL.spice` | devices as M lines, the netlist that netgen compares |
| `OUTDIR/work/CELL/first/lumped/CELL.spice` | the C-only extraction |
| `OUTDIR/work/CELL/first/resistive/CELL.spice` | the `extresist` extraction |
| `OUTDIR/work/CELL/again/` | the second Magic run, which must give the same netlist |
| `OUTDIR/work/CELL/first/magic.out`, `OUTDIR/work/CELL/netgen.out` | the tools' own output |

## How the netlist is built

The LVS copy uses the `(orig)` variant of Magic's `ngspice` extraction style, because the kit CDL has M lines with short model names and netgen cannot pair their pins with the X calls of the default style. `extract/lvs_setup.tcl` sources the kit's netgen setup and gives the CDL's short model names the same property rules, so that the CDL's extra properties are not reported as errors. `otpole-netlist` reads netgen's final result and refuses anything but a match without property errors.

The written netlist takes its devices and resistors from the `extresist` run and its capacitance from the C-only run, because `extresist` counts coupling capacitance twice (4.75 fF of wiring against 2.86 fF on lpflow_inputiso1p_1). The devices of all three extractions must agree net for net, so the written netlist is the one that netgen checked.

Capacitance is placed as follows. Each sub-node of a resistive net gets a share of its net equal to its share of the capacitance that the `extresist` run puts on that net. A C-only capacitor between nets A and B is then split so that every sub-node of A carries the capacitor's value times its share, and every sub-node of B likewise. The pieces pair the sub-nodes of the two nets in name order, so a pair of nets needs at most as many pieces as the two nets have sub-nodes together. Per-net and per-pair totals equal the C-only run's totals exactly. A sub-node whose `extresist` capacitance sums below zero gets no share, since Magic writes a few negative corrections, and a net with no `extresist` capacitance spreads evenly.

The resistive run uses a copy of the kit's tech file in which diffusion has no sheet resistance and diffusion contacts have no resistance. The device lines give no `nrs` or `nrd`, so the kit's combined models take their defaults of 0.14/W squares on each side (W in um) and add `rsh` times that at every source and drain, whatever the layout's diffusion and contacts are. The library's figures therefore hold for a netlist that carries only that default and leaves out the layout's own diffusion path. In a one-device ngspice run on this machine, an nfet_01v8 of W 0.65 um and L 0.15 um with its gate at 1.8 V and its drain at 0.1 V carried 66.5 uA with the defaults and 79.1 uA with `nrs` and `nrd` set to 0. With the kit's values, 292 of the 321 ohm between the VPWR label of lpflow_inputiso1p_1 and its output PMOS were two diffusion contacts in parallel, and the A to X rise delay at a 0.1225 ns edge and 3.45 fF was 128.4 ps in ngspice against 122.0 ps with the copy.

Magic's `extresist` can reduce a net differently when its environment differs. A run from another folder once gave one resistor of lpflow_isobufsrckapwr_16 as 48.8 ohm instead of 79.8 ohm. Each Magic run therefore starts in a fixed folder under `/tmp/otpole-extract/CELL`, held by a lock, with a clean environment and address randomisation off, and the stage runs Magic twice and refuses a cell whose two netlists differ. A machine whose kit lies at another path than `PDK_ROOT` here can still give another netlist. `[[rebuilt]]` then fails in CI, and you extract again and commit the new netlists after checking them.

Magic also numbers sub-nodes differently on every run, so `otpole-netlist` renames them from the circuit alone. A node named like its net keeps the name, a net with one node takes the net's name, and the other nodes become the net name without its final `#`, a dot and a number (`a_68_297.3`). The numbers come from colour refinement over devices, resistors and capacitors. Devices, resistors and capacitors are then sorted by content and named `X0`, `R0` and `C0` upwards, and every value is written with `%.6g`. Two runs give byte-identical files, and so does input whose lines and sub-node numbers are shuffled.

| Line | Format |
|---|---|
| device | `Xn d g s b sky130_fd_pr__MODEL w= l= ad= as= pd= ps=`, in um and um^2, with `nf=` and `m=` only when not 1 |
| resistor | `Rn a b OHMS` |
| capacitor | `Cn a b FARADS` |

The file has no `.option`, `.lib` or `.include` lines, and its ports follow the CDL's order.

## Supply-path rule

No source or drain on a supply net may be more than 1 kOhm from the supply's port label, measured along the least-resistance path through the resistor network. A terminal that its label does not reach fails too. Bulk terminals are not judged, since they reach the rail through well resistance and carry almost no current. The supply nets are the ports named VPWR, VGND, VPB, VNB, KAPWR, LOWLVPWR and VPWRIN. The tool prints the worst path of each supply net and names the net, terminal and resistance of a violation.

The two isowell level shifters keep their supply nets ideal (`extresist ignore`), and only their signal nets get resistance. VGND is also the NMOS body of these cells, and Magic's resistance extraction traces it through the substrate.

| Cell | Worst supply path with resistance on every net | Written netlist |
|---|---|---|
| lpflow_lsbuf_lh_isowell_tap_1 | VPWR 360 ohm, VGND 259 ohm, LOWLVPWR 377 ohm, VGND resistors up to 9.8 kOhm | supply nets ideal |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | VPWR 385 ohm, VGND 259 ohm, VPWRIN 377 ohm, VGND resistors up to 9.8 kOhm | supply nets ideal |

## Results

These figures come from `extract/extract_cells.sh`, run in a scratch folder, with the tech-file copy and the second Magic run of each cell. The six cells took 17.1 s of user and 3.6 s of system CPU time together. Both runs of every cell gave the same netlist, and a run from a second clone with another HOME gave byte-identical files.

| Cell | netgen | Devices | Resistors | Capacitors | Wiring, C-only run | Wiring, extresist run | Worst supply path |
|---|---|---|---|---|---|---|---|
| lpflow_inputiso1p_1 | match | 6 | 25 | 176 | 2.859 fF | 4.749 fF | VGND 32.8 ohm |
| lpflow_inputiso0n_1 | match | 6 | 31 | 188 | 2.911 fF | 4.831 fF | VPWR 34.5 ohm |
| lpflow_isobufsrc_8 | match | 36 | 272 | 1661 | 11.744 fF | 21.261 fF | VGND 48.8 ohm |
| lpflow_isobufsrckapwr_16 | match | 58 | 470 | 3393 | 21.311 fF | 38.559 fF | VGND 47.1 ohm |
| lpflow_lsbuf_lh_isowell_tap_1 | match | 16 | 50 | 421 | 9.786 fF | 9.072 fF | ideal |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | match | 18 | 53 | 448 | 9.766 fF | 9.058 fF | ideal |

The tool also prints every internal net that drives a gate, with its nodes at drivers and at gates. The CDL name is found by matching the devices around the net.

| Cell | CDL net | Extracted net | Nodes at drivers | Nodes at gates |
|---|---|---|---|---|
| lpflow_inputiso1p_1 | net36 | a_68_297# | a_68_297.3, .4 and .6 | a_68_297.5 (NMOS) and .7 (PMOS) |
| lpflow_inputiso0n_1 | net36 | a_59_75# | a_59_75.3, .5 and .6 | a_59_75.4 (NMOS) and .7 (PMOS) |
| lpflow_isobufsrc_8 | Ab | a_123_297# | 4 nodes | 16 nodes |
| lpflow_isobufsrckapwr_16 | net58 | a_147_47# | 2 nodes | 8 nodes |
| lpflow_isobufsrckapwr_16 | net66 | a_341_47# | 12 nodes | 8 nodes |
| lpflow_isobufsrckapwr_16 | Ab | a_1122_47# | 8 nodes | 32 nodes |
| lpflow_lsbuf_lh_isowell_tap_1 | a_505_297# | a_505_297# | 2 nodes | 4 nodes |
| lpflow_lsbuf_lh_isowell_tap_1 | a_620_911# | a_620_911# | 5 nodes | 3 nodes |
| lpflow_lsbuf_lh_isowell_tap_1 | a_714_58# | a_714_58# | 5 nodes | 1 node |
| lpflow_lsbuf_lh_isowell_tap_1 | a_1028_32# | a_1028_32# | 2 nodes | 2 nodes |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | a_505_297# | a_505_297# | 2 nodes | 4 nodes |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | a_620_911# | a_620_911# | 5 nodes | 3 nodes |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | a_714_47# | a_714_47# | 5 nodes | 1 node |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | a_1032_911# | a_1032_911# | 2 nodes | 4 nodes |

The kit CDL of the two level shifters already uses Magic's net names.
