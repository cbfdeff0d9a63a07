# Design-review findings and where they stand

The plan's design review (R1 to R8) and the second review of the plan (issue 4, cases 1 to 5), each
with the bench or run that answers it, its figure, and its status as of issue 2. Figures are
schematic, from `signoff sim signoff/pdh.toml BENCH --corner tt` unless the row says otherwise.

REVIEW_TABLE
