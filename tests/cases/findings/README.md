# Findings cases

`drift.csv` holds the header and the clkbuf_8 rows of tt_025C_1v80 of `build/ci/sweep/drift.csv`, as written by `python -m oxdroop libs --scope ci` in run K4 (`doc/results.md`), cut with `grep '^clkbuf_8,A-X,positive_unate,combinational,[a-z_]*,tt_025C_1v80,'`. Run K4's library of tt_025C_1v77 holds the same lines as `doc/samples/oxdroop_hd__tt_025C_1v77.lib` after the first, so the drift test reads our value at the step from that sample.

`ramp.csv` holds the header and the clkbuf_8 rows of tt_025C_1v80 of `build/ci/playback/ramp.csv`, as written by `python -m oxdroop playback --scope ci` on the stored run P1 (`doc/results.md`), cut with `grep '^tt_025C_1v80,clkbuf_8,'`.
