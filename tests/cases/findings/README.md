# Findings cases

`drift.csv` holds the header and the rows of a221oi_2, clkbuf_8, inv_1 and nand2_1 at tt_025C_1v80 of `build/ci/sweep/drift.csv`, as written by `python -m oxdroop libs --scope ci` in run K7 (`doc/results.md`), cut with `grep -E '^(a221oi_2|clkbuf_8|inv_1|nand2_1),[^,]*,[^,]*,[^,]*,[a-z_]*,tt_025C_1v80,'`. These are the cells of `doc/samples/oxdroop_hd__tt_025C_1v80.lib`, and run K7's library of tt_025C_1v77 holds the same lines as `doc/samples/oxdroop_hd__tt_025C_1v77.lib` after the first, so the drift test reads our value at the step from that sample.

`ramp.csv` holds the header and the rows of the same four cells at tt_025C_1v80 of `build/ci/playback/ramp.csv` of run K7, cut with `grep -E '^tt_025C_1v80,(a221oi_2|clkbuf_8|inv_1|nand2_1),'`.

`dfrtp_1.tt_025C_1v80.lib` and `dfrtp_1.tt_025C_1v77.lib` hold dfrtp_1 alone at its family base and at one step, as written by `python tests/cases/findings/flop_steps.py` from the project's own ngspice runs. The constraint drift test reads one point of each by hand.
