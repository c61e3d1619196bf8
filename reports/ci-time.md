# Where `make test` spends its time

Informational, from the last run's own records (`tests/ci_time.py`; `make ci-time` copies it here).
Never a verdict and never compared: times differ from run to run.

- `make test`: 1435 s wall with CORES=2; the recorded checks used 2727 CPU s, 1.90 cores busy on average
- `make` before it (cargo build and the library): 56 s wall, 102 CPU s

## By flow

CPU s is user + system of the check and its children; span is the first start to the last end.

| flow | checks | span s | summed wall s | CPU s | share of CPU |
|---|---|---|---|---|---|
| char | 42 | 1426 | 742 | 724 | 27 % |
| orfs | 55 | 680 | 689 | 723 | 26 % |
| block | 41 | 1266 | 329 | 345 | 13 % |
| bench | 75 | 242 | 240 | 240 | 9 % |
| logic | 23 | 578 | 203 | 196 | 7 % |
| signoff | 1 | 148 | 148 | 147 | 5 % |
| unit | 1 | 67 | 67 | 110 | 4 % |
| resize | 6 | 54 | 54 | 57 | 2 % |
| antenna | 34 | 42 | 50 | 47 | 2 % |
| models | 2 | 22 | 22 | 22 | 1 % |
| access | 5 | 14 | 17 | 20 | 1 % |
| drc | 34 | 329 | 19 | 19 | 1 % |
| decap | 27 | 375 | 17 | 17 | 1 % |
| mission | 12 | 278 | 12 | 12 | 0 % |
| spec | 16 | 8 | 12 | 12 | 0 % |
| faults | 5 | 311 | 9 | 9 | 0 % |
| xor | 11 | 8 | 8 | 8 | 0 % |
| diode | 14 | 7 | 6 | 6 | 0 % |
| error | 6 | 701 | 4 | 4 | 0 % |
| lvs | 4 | 2 | 2 | 2 | 0 % |
| unmet | 9 | 2 | 2 | 2 | 0 % |
| wicktap | 1 | 1 | 1 | 1 | 0 % |
| tests | 3 | 1 | 1 | 1 | 0 % |
| tie | 8 | 1 | 1 | 1 | 0 % |
| tools | 3 | 1 | 1 | 1 | 0 % |
| spare | 4 | 1 | 1 | 1 | 0 % |
| view | 3 | 1 | 1 | 1 | 0 % |
| verilog | 4 | 306 | 1 | 0 | 0 % |
| lib | 4 | 1 | 1 | 0 | 0 % |
| release1 | 2 | 0 | 0 | 0 | 0 % |
| cells | 4 | 69 | 1 | 0 | 0 % |
| place | 2 | 0 | 0 | 0 | 0 % |
| docs | 2 | 0 | 0 | 0 | 0 % |
| views | 1 | 0 | 0 | 0 | 0 % |

## The 25 longest checks

| check | starts at s | wall s | CPU s | cores |
|---|---|---|---|---|
| char-characterize | 1 | 677.3 | 657.0 | 0.97 |
| bench-simulate | 287 | 215.3 | 215.0 | 1.00 |
| block-flow-relaxed | 1 | 153.0 | 153.7 | 1.00 |
| signoff (all sign-off checks) | 529 | 147.8 | 146.5 | 0.99 |
| block-flow-minimum | 154 | 133.1 | 148.5 | 1.12 |
| orfs-flow-relaxed | 750 | 132.9 | 128.1 | 0.96 |
| logic-report-equal | 1124 | 130.9 | 126.3 | 0.97 |
| orfs-flow-kit | 742 | 113.3 | 115.9 | 1.02 |
| orfs-flow-minimum | 856 | 109.6 | 116.4 | 1.06 |
| orfs-util-kit-at-past-minimum | 1255 | 107.1 | 143.5 | 1.34 |
| unit-tests | 1009 | 67.5 | 109.6 | 1.63 |
| fault-orfs-util-past-kit-caught | 883 | 57.3 | 49.8 | 0.87 |
| resize-chosen-equal | 1168 | 52.0 | 55.1 | 1.06 |
| fault-orfs-util-past-minimum-caught | 962 | 46.7 | 46.4 | 0.99 |
| orfs-util-kit-at-past-relaxed | 965 | 42.2 | 42.0 | 1.00 |
| char-limits-sim | 692 | 36.8 | 36.8 | 1.00 |
| fault-orfs-util-past-relaxed-caught | 940 | 21.4 | 21.3 | 1.00 |
| logic-delays-minimum | 715 | 17.8 | 17.4 | 0.98 |
| models-section-same-as-lib | 1124 | 15.5 | 15.5 | 1.00 |
| logic-delays-relaxed | 700 | 15.3 | 15.3 | 1.00 |
| drc-batch-attribution | 1097 | 13.1 | 12.8 | 0.97 |
| fault-orfs-drc-ours-caught | 1367 | 12.6 | 12.9 | 1.02 |
| logic-func-relaxed | 677 | 12.4 | 11.3 | 0.91 |
| block-drc-space-inside-passes | 1255 | 11.5 | 11.4 | 0.99 |
| orfs-drc-space-inside-passes | 1411 | 11.3 | 11.6 | 1.02 |

## Sign-off stages

Tool s is the sum of the stage's checks' run times (wall, each check's own).

| profile | stage | checks | span s | tool s |
|---|---|---|---|---|
| minimum | drc | 120 | 52 | 33 |
| minimum | faults | 12 | 2 | 19 |
| minimum | lvs | 40 | 0 | 1 |
| minimum | mag | 40 | 0 | 2 |
| minimum | spice | 7 | 2 | 1 |
| relaxed | drc | 88 | 50 | 38 |
| relaxed | faults | 12 | 2 | 22 |
| relaxed | lvs | 40 | 0 | 1 |
| relaxed | mag | 40 | 0 | 2 |
| relaxed | spice | 7 | 12 | 1 |
