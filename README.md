# otpole

otpole characterises the power-intent cells of sky130_fd_sc_hd, the isolation cells and level shifters that sit across two rails, and writes Liberty that OpenSTA and Yosys read. It extracts the kit's layouts with Magic and checks them against the kit's CDL with netgen. It sweeps every transistor geometry once per process and temperature in ngspice, runs its own transient solver on the extracted RC netlists, and fits each stage with the single-pole method of the paper on transient pair delay of CMOS inverter chains. Because the device tables do not depend on supply voltage, you can characterise a cell again in seconds when a domain voltage moves.

You find the user guide in `doc/guide.rst`, the figures of the last recorded run in `doc/results.rst` and the review of the design's faults in `doc/design_review.rst`.

## Commands

You need only two commands. Both install the Debian packages that the build uses (as root) and check that the tools below are on the machine.

| Command | What it does |
|---|---|
| `make run` | Extracts the six cells, sweeps the device tables and writes `build/lib/tt_025C_1v80/otpole_tt_025C_1v80.lib` for the default cells, sky130_fd_sc_hd__lpflow_inputiso1p_1, sky130_fd_sc_hd__lpflow_inputiso0n_1 and the level shifter sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 at tt_025C_1v80. It then writes `build/lib/tt_025C_1v80_in1v20/otpole_tt_025C_1v80_in1v20.lib` for both level shifters at the shifted corner, where the input rail is at 1.2 V and VPWR at 1.8 V, from the same device tables. A second run redoes only the stages whose inputs changed. |
| `make test` | Builds, runs the unit tests, runs the flow, compares the solver and the closed form with ngspice (`otpole validate`) at both corners, compares the leakage that OpenSTA reads, the input-pin power and a level shifter's power by rail with ngspice (`make power`), compares each stage's short-circuit and supply energy with ngspice, runs the paper's inverter chains (`otpole chain`), times whole paths through the written library in OpenSTA against ngspice (`otpole paths`), prints `signoff/pending`, runs `signoff run signoff/otpole.toml` and `signoff run signoff/otpole_shift.toml` and holds every cell to the kit median (`otpole report`). CI runs this through `.ci/run`. |

You can choose the cells and the corner with `make run CELLS="..." CORNER=...` and the number of workers with `WORKERS=N`. The library of a corner keeps the cells of earlier runs whose inputs are unchanged, so a run of one cell adds or replaces that cell. A cell or corner that stands on `signoff/pending` stops the run at its start with the row that names it, and `TRY=1` runs it anyway. Each stage keeps a stamp of its inputs' content, so a moved rail in a corner file characterises that corner's cells again from the same device tables, once the bias of the corner's signoff configuration has moved with it. `doc/guide.rst` lists what each stage depends on. The level shifter sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1 is validated in every test run but left out of the tt_025C_1v80 library, as `signoff/pending` explains. The shifted corner has no kit library to be held to, so both level shifters are written there.

## Tools the project needs

| Tool | Used for |
|---|---|
| Magic 8.3 and netgen | extraction and LVS against the kit's CDL |
| ngspice 45 | device tables, leakage and the validation runs |
| OpenSTA (`sta`) and Yosys | reading the written Liberty, and the leakage check's `report_power` |
| gnuplot (Debian's `gnuplot-nox`) | the kit report's error histograms |
| `signoff` | the project's sign-off |
| the sky130A kit under `$PDK_ROOT` | layouts, CDL, Liberty headers and grids, device models |

`signoff run signoff/otpole.toml` and `signoff run signoff/otpole_shift.toml` are the project's sign-off, one for the kit's corners and one for the shifted corner. Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed stands on `signoff/pending`, which lists every part of the specification that is not built yet, and no release is cut while that list holds a row.
