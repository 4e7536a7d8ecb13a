# Findings cases

`drift.csv` holds the header and the clkbuf_8 rows of tt_025C_1v80 of `build/ci/sweep/drift.csv`, as written by `python -m oxdroop libs --scope ci` in run K4 (`doc/results.md`), cut with `grep '^clkbuf_8,A-X,positive_unate,combinational,[a-z_]*,tt_025C_1v80,'`. Run K4's library of tt_025C_1v77 holds the same lines as `doc/samples/oxdroop_hd__tt_025C_1v77.lib` after the first, so the drift test reads our value at the step from that sample.

`ramp.csv` holds the header and the clkbuf_8 rows of tt_025C_1v80 of `build/ci/playback/ramp.csv`, as written by `python -m oxdroop playback --scope ci` on the stored run P1 (`doc/results.md`), cut with `grep '^tt_025C_1v80,clkbuf_8,'`.

`dfrtp_1.tt_025C_1v80.lib` and `dfrtp_1.tt_025C_1v77.lib` hold dfrtp_1 alone at its family base and at one step, as written by `python tests/cases/findings/flop_steps.py` from the project's own ngspice runs. The constraint drift test reads one point of each by hand.
