# Kit report cases

Cut-down copies of what the project's run wrote at tt_025C_1v80, in which otpole characterised lpflow_inputiso1p_1 and `signoff run signoff/otpole.toml` (signoff 1.6c) compared its library with the kit's tables. They are read by `tests/unit/report/`.

| File | Cut from | Holds |
|---|---|---|
| `reference.tt_025C_1v80.csv` | signoff's `models/reference.tt_025C_1v80.csv`, 476 entries | 24 rows as signoff wrote them, the two middle entries by absolute error and 11 pairs of entries 21 places further out on either side, so the median is that of the whole table |
| `report.json` | signoff's `report.json` | the reference check and three failed `present` items of the liberty check, with the count in the reference item's text changed from 476 to 24 entries to match the cut table; the figure is unchanged |
| `otpole_tt_025C_1v80.lib` | `build/lib/tt_025C_1v80/otpole_tt_025C_1v80.lib` | the header up to the operating conditions, and the cell group of lpflow_inputiso1p_1 without its pins |
