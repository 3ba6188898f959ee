# Garbled signoff excerpts for the report tests

The excerpts `report.json` and `reference.tt.csv` in `tests/fixtures/report/` were cut from a signoff run of this project, `signoff run signoff/pifan_ci.toml --only arcs,reference -v` (signoff 1.6c, run `pifan_ci`, verdict PARTIAL), on `build/liberty/pifan_tt_0p70v_25c_R.lib` with sha256 ad59f5c7…2251e98. The JSON keeps six of the thirteen arcs items (four of them delay and slew items) and the whole reference check, whose figure kit_median_error_tt_plain_pct is 2.7924 over 480 entries. The CSV keeps its header, three rows of each delay and slew table and the row furthest from the kit (cell_fall at index 9 0, +23.3%). Its CRLF line ends are those that signoff writes.

The files here are garbled copies of those two, one fault each, small prove reports written for the prove-step histograms, and the corner cases of the report's signoff configuration.

| File | Fault |
|---|---|
| `report_no_arcs.json` | the arcs check is removed |
| `report_table_text.json` | table_ps of slew/A-Y/fall is the text "81.57 ps" |
| `report_no_ngspice.json` | ngspice_ps of delay/A-Y/fall is an empty list |
| `reference_no_kit_ps.csv` | the kit_ps column is removed |
| `reference_constraint_row.csv` | the second row is relabelled setup_rising, rise_constraint |
| `prove_nested.json` | a prove report with points and a worst of a group, one point past its bound |
| `prove_no_ratio.json` | a prove report with no ratio |
| `prove_text_ratio.json` | a ratio that is text |
| `prove_worst_only.json` | a prove report that keeps only the worst of each group |
| `prove_no_run.json` | a prove report that names no run |
| `prove_gates.json` | a prove report with a gate row, a row marked `"gate": false` past its bound, and a row with no mark |
| `prove_gate_text.json` | a gate mark that is the text "no" |
| `prove_gate_only_outside.json` | a prove report whose only ratio is outside the gate |
| `corners.toml` | the corners that the histogram report reads: tt, tt_0p80v with unlike_kit, tt_0p50v with no lib, ss and ff |
| `corners_twice.toml` | two corners whose lib patterns both name the 0.70 V libraries |
| `corners_kit_only.toml` | the tt corner alone, which names no 0.80 V library |
| `corners_garbled.toml` | a `[[corner]` table that is not closed |
| `report_two_supplies.json` | a report whose inputs are a 0.80 V SL library, a 0.70 V R library and a patch |
| `report_three_corners.json` | a report whose inputs are libraries of ff, ss and tt, not in the order of the corners |
| `report_with_sample.json` | a report whose inputs hold the committed ss sample beside the built ss and tt libraries |
| `corners_rebuilt.toml` | tt and ss corners with a `[[rebuilt]]` entry whose committed pattern names the ss sample |
