# CI of the OTA documents change, 23 December 2026

The change touched documents only (the OTA datasheet draft, the OTA sizing page's Power-down
section and the design review); no testbench, netlist or layout changed, and no simulation was
run for it.

`.ci/run` on a clean clone of commit e5f01e0 with HOME unset and `CI=true`, on all eight cores
of this machine (not pinned to two): exit 0 in 1838 s, `make test` 232 s with 940 passed,
0 failed and 3 listed misses (gmid-3.2, mimarray-small-1, noise_formula-3.2), `make signoff`
1015 s: the placed cell's DRC passed (8 s), primitives OPEN on lvs of the ring cells (82 s),
ota OPEN on spec (924 s), por OPEN on spec (1 s).

Testbench times of that run (`tclsh runs/times.tcl ota primitives`, the sum of every run's
time, several runs side by side): ota ac 141 runs 256 s, noise 7 runs 10 s, offset 30 runs
1450 s, pd 7 runs 468 s, quiescent 67 runs 3162 s, settle 7 runs 1351 s, slew 37 runs 242 s;
primitives cm 12 s, dp 5 s, lad 4 s, mim 5 s.

On two cores the same testbenches took 74 minutes in all at commit 148f6d3 (Placement runs,
23 December 2026, CI), over the client's 60 minutes; that was not rerun here and stays open.
