# Report stage

The report stage judges each written cell against the kit's tables after a sign-off run. signoff gates only the median over all cells of a corner, so a cell far from the kit can hide behind the others. The report takes signoff's own reference table of each corner, finds the median of every cell, and fails when a cell over 10% is still in the written library. No class of arcs has a wider bound.

## Running the report

You run the report from the project's root after `signoff run`, with the same configuration.

```sh
signoff run signoff/otpole.toml
build/cmake/otpole report --config signoff/otpole.toml
```

The report reads the configuration's name and its corners, and the files that it includes. It then reads `build/signoff/NAME/report.json` and, for each corner, `build/signoff/NAME/models/reference.CORNER.csv`. It prints each step as it goes and exits non-zero when any corner fails.

| Option | Default | Use |
|---|---|---|
| `--config FILE` | none, required | the signoff configuration |
| `--signoff FOLDER` | `build/signoff/NAME` | signoff's output for the configuration |
| `--out FOLDER` | `build/report` | where each corner's report and histograms go |
| `--plot-script FILE` | `src/report/kit_error_histogram.gp` | the gnuplot script |
| `--summary FILE --run TEXT` | no summary | a short reStructuredText summary that names the run in TEXT |

## What the report checks

For each cell, the report takes the median of |own - kit| / kit over the cell's delay and transition entries (cell_rise, cell_fall, rise_transition and fall_transition). Rows of other tables are left out. With an even count, the median is the mean of the two middle values, which is the definition that signoff's figure follows.

| Check | Fails when |
|---|---|
| same definition as signoff | the median over all rows of the corner differs from signoff's `kit_median_error_CORNER_extracted_pct` by more than 0.01 points, or signoff's text counts another number of entries |
| per-cell median | a cell over 10% is still in the library. You leave it out and list it in `signoff/pending` as `NAME:liberty:CELL/CORNER/present` with its median |
| same library as signoff | the library's SHA-256 differs from the one that `report.json` records, or the reference table has rows of a cell that the library does not hold. You run signoff again |
| inputs | the reference table or `report.json` is missing or garbled, or has no reference item or figure for the corner |
| histograms | gnuplot is not on PATH (Debian's `gnuplot-nox`), exits non-zero, or writes no PNG |

The report lists, without failing, a corner whose corner file says `kit_reference = false`, a cell of the library that has no row in the reference table, a corner with no library, and the cells that signoff found missing from a library, with their pending reasons.

## Results

| File | Holds |
|---|---|
| `build/report/CORNER/kit_report.txt` | the pooled median beside signoff's, each cell's median over all, delay and transition entries, its verdict and its worst entry |
| `build/report/CORNER/kit_error_data.png`, `kit_error_enable.png` | histograms of the signed error 100 (own - kit) / kit, in 1% bins, with a panel for delay and one for transition tables |
| `build/report/CORNER/kit_error_CLASS_KIND.dat` | the errors that gnuplot plots, one entry a line |
| the `--summary` file | the per-cell table of each corner, the corners and cells with no kit tables, and the run that made it |

An arc is in the enable class when its related pin has `role = "enable"` in the cell's description under `cells/`, and in the data class when it has `role = "data"`. The report writes no summary when any corner fails.
