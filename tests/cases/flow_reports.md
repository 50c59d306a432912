# flow_reports -- where the flow bench's test cases come from

Reports of `flow/run.sh` on this project's logic, kept so that the flow bench's readers
(benches/flow.py) are tested on the flow's own formats:

| file | from | changed |
|---|---|---|
| flow_corners.rpt | 6_corners.rpt (flow/corner_report.tcl) of a two-lane flat run, 2026-12-22 | none |
| flow_metrics.json | 6_report.json of the same run | 30 of its 71 keys |
| flow_drc.lyrdb | 6_drc.lyrdb of the platform's deck on a two-lane flat run | two of its five markers (M2.j/k, M3.j/k) |
| flow_synth_stat.txt | synth_stat.txt of the eight-lane flat synthesis, 2026-12-22 | none |
