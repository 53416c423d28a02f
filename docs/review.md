# Review table

Each finding of the design review (see doc/design_review.rst) is listed with what covers it now and the latest result. Figures come from `signoff sim signoff/modulator.toml BENCH --corner CORNER` runs of the schematic (nothing is drawn yet), with nominal devices unless samples are named.

| Id | Covered by | Latest result |
|---|---|---|
REVIEW_ROWS
