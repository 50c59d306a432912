# Review table

The design review of the plan (dubxcan design review, findings R1 to R10) and the cases of
the second review of the plan (S1 to S3 below), each with the test or run that answers it,
what that run showed, or "not yet run" and why. Figures name the run that made them:
`signoff sim signoff/dubxcan.toml BENCH --corner C` unless another command is given.

| id | finding | test or run | what it showed |
|---|---|---|---|
R_ROWS

## Cases of the second review of the plan

The second review (read from the plan and the specification; nothing simulated there)
raised three cases. Each is entered here briefly, in the project's own words, with what
answers it.

| id | case | status | answer |
|---|---|---|---|
S_ROWS
