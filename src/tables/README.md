# Device tables

The device tables let the solver evaluate every transistor of an extracted cell without running ngspice. For each process and temperature, ngspice sweeps every distinct device geometry once, and otpole reads the stored sweep by tensor-product cubic Hermite interpolation. A geometry is the model name, W, L and `nf`. Supply voltages do not enter the tables, so every corner of one process and temperature shares them, and a moved domain voltage needs no new sweep. `otpole sweep` keeps them in `build/tables/T`, where T is named as the kit names its corners, such as `tt_025C` or `ff_n40C`.

## How a table is built

Each worker is one single-threaded ngspice process that loads `sky130.lib.spice` once and then sweeps every geometry of the request. The workers share out the gate voltages, so the work stays even whatever the number of geometries. Every voltage is referred to the bulk. The sweep runs from -0.6 V to 2.7 V for every process and temperature, and the accuracy study judges the tables from -0.4 V to 2.5 V, so a rail may reach 2.1 V with 0.4 V of room for overshoot.

An intrinsic table holds six quantities at each grid node.

| Quantity | Meaning |
|---|---|
| `drain_current`, `bulk_current` | current into the terminal, from 0 V ammeters in the deck |
| `gate_charge`, `drain_charge`, `source_charge`, `bulk_charge` | terminal charge in coulombs |

BSIM4's `qg`, `qd`, `qs` and `qb` outputs in ngspice hold the intrinsic charge only. The builder therefore adds the overlap charge, integrated from the `cgdo` and `cgso` outputs of a probe device, and the gate-edge junction charge, integrated from `capbd` and `capbs`. It also exchanges `qd` and `qs` when vds is negative, because BSIM4 reports them for the terminal that acts as drain. A transient check in the accuracy study compares the sum with the charge that ngspice's terminal currents carry over four voltage steps.

The table device has no diffusion area, and its perimeter equals its width. The kit's models count the gate edge in PD, so PD = 0 would mean a perimeter of minus the width. The area and the perimeter beyond the gate edge come from a separate junction table per model, which the builder separates with six probe devices of different areas, perimeters and widths. The builder stops with an error if a seventh combination does not follow the split.

The junction probes run with `nrd = nrs = 0` and with every body resistance of the `rbodymod = 1` network at 1 mOhm, so that a junction table holds the junction alone. The kit's wrapper gives each device 0.14 / W squares of diffusion resistance at its default, and at ss and 100 C the drop across it and the body network cut a probe's current at 0.65 V forward by a fifth. No split by area and perimeter can follow such a drop, and the ss sweep stopped on it. The solver therefore has no series resistance in a junction's path, which matters only where a node overshoots a rail by more than half a volt. It stands on `signoff/pending` as `miss:junction-series-resistance`.

A table stores forward operation only, over vgb, vds from 0 V and vsb. You read a bias with vds below zero through the same table with drain and source exchanged. This puts the kink that BSIM4's charges have at vds = 0 on the edge of the grid. Before folding, that kink inside the cells cost 1.7 times the accuracy bound on one sample of 200 points. The builder checks that drain and source are interchangeable at vds = 0 before it folds a table.

A PMOS table is stored as its mirror image in the n-type frame, over bulk minus terminal voltages, with currents and charges negated. You always see real polarity when you read it.

## Running the sweeps and the study

You build the tables of a process and temperature and then judge them. Every corner of that process and temperature reads them, since they do not depend on the supply.

```
build/cmake/otpole tables --process tt --temp 25 --workers 4 \
    --out /tmp/tables_tt_025C sky130_fd_pr__nfet_01v8:0.42:0.15 ...
build/cmake/otpole tables-study --process tt --temp 25 --workers 4 \
    --out /tmp/tables_tt_025C sky130_fd_pr__nfet_01v8:0.42:0.15 ...
```

These two commands build and judge tables of geometries that you name by hand, and keep no stamp. `otpole sweep` does both for the geometries of cells, and writes the stamp `tables.stamp`, by which a second run reuses the tables.

| Option | Meaning |
|---|---|
| `--process tt` | process corner of the combined library, `tt`, `ss` or `ff` |
| `--temp C` | temperature in degrees Celsius |
| `--workers N` | number of ngspice processes |
| `--out DIR` | folder that receives the tables, the run decks and `accuracy.txt` |
| `--library PATH` | model library, by default `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice` |
| `--step V` | grid step, 0.05 V by default (tables only) |
| `--keep-raw` | keep ngspice's raw output in `DIR/runs` (tables only) |
| `--samples N`, `--seed N` | size and seed of the study's bias sample, 200 and 1 by default |
| `MODEL:W:L[:NF]` | one geometry, W and L in um |

Both commands exit with 0 on success, 1 on a failed run or a missed bound, and 2 on bad usage.

## Files

| File | Holds |
|---|---|
| `DIR/MODEL_wW_lL_nfN.tbl` | intrinsic table of one geometry, named by `Geometry::key()` |
| `DIR/MODEL.junction.tbl` | area, perimeter and gate-edge junction parts of one model |
| `DIR/accuracy.txt` | the study's figures |
| `DIR/runs/` | decks, logs and the `.spiceinit` that holds ngspice to one thread |

A table file starts with a text header that states the kind, process, temperature, model, geometry, voltage range, axes and quantity names, followed by little-endian doubles and a checksum. The reader refuses a file whose header differs from what you ask for, a truncated or padded file, and a file whose checksum fails.

## Reading tables in code

| Header | Use |
|---|---|
| `tables/DeviceTables.hh` | `TableSet` is the `DeviceLibrary` of one folder of tables; `IntrinsicTable` and `JunctionTable` are its models |
| `tables/TableBuilder.hh` | `buildTables` plans the sweeps, runs ngspice and writes the files |
| `tables/AccuracyStudy.hh` | `runAccuracyStudy` judges the tables against ngspice |
| `tables/Hermite.hh` | uniform axes and the Hermite interpolation |
| `tables/Command.hh` | `tablesMain` and `tablesStudyMain` |

You pass `JunctionModel::evaluate` the AD (or AS) and PD (or PS) of the netlist and the whole device width. A voltage outside -0.4 V to 2.5 V, mirrored for a PMOS, throws `Failure`.

## Accuracy study

The study compares each table with ngspice `.op` at a fixed, seeded sample of 200 off-grid bias points. A figure passes when its error stays within 1% of the ngspice value or within a floor, whichever is larger. For currents the floor is 0.1% of the on-current at |vgs| = |vds| = 1.8 V. For a charge it is 0.1% of the largest magnitude of that charge over the table. The study also compares a device with real diffusions (AD = 0.26 W, PD = 2 (W + 0.26)) at the same points, and the charge that four voltage steps draw in an ngspice transient.

At tt and 25 C with the 50 mV grid, 59 points per axis and 9.9 MB per geometry, every figure of the four geometries of lpflow_inputiso1p_1 passed. The worst was the source charge of the PMOS with W = 1.0 um at 0.78 of its bound, near vds = 0 and vgb = -0.53 V. A second sample of 2000 points gave a worst of 0.47.
