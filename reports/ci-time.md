# Where `make test` spends its time

Informational, from the last run's own records (`tests/ci_time.py`; `make ci-time` copies it here).
Never a verdict and never compared: times differ from run to run.

- `make test`: 1399 s wall with CORES=2; the recorded checks used 2750 CPU s, 1.97 cores busy on average
- `make` before it (cargo build and the library): 87 s wall, 157 CPU s

## By flow

CPU s is user + system of the check and its children; span is the first start to the last end.

| flow | checks | span s | summed wall s | CPU s | share of CPU |
|---|---|---|---|---|---|
| char | 42 | 1386 | 1104 | 1081 | 39 % |
| block | 41 | 1381 | 366 | 381 | 14 % |
| bench | 75 | 340 | 337 | 334 | 12 % |
| logic | 23 | 494 | 260 | 254 | 9 % |
| signoff | 1 | 219 | 219 | 217 | 8 % |
| unit | 1 | 139 | 139 | 136 | 5 % |
| resize | 6 | 68 | 68 | 73 | 3 % |
| antenna | 34 | 57 | 66 | 66 | 2 % |
| access | 5 | 27 | 27 | 35 | 1 % |
| drc | 34 | 240 | 32 | 31 | 1 % |
| models | 2 | 30 | 30 | 30 | 1 % |
| decap | 27 | 293 | 32 | 24 | 1 % |
| spec | 16 | 10 | 17 | 17 | 1 % |
| mission | 12 | 161 | 17 | 17 | 1 % |
| faults | 5 | 210 | 13 | 13 | 0 % |
| xor | 11 | 12 | 12 | 12 | 0 % |
| diode | 14 | 8 | 7 | 7 | 0 % |
| error | 5 | 417 | 4 | 4 | 0 % |
| lvs | 4 | 4 | 4 | 4 | 0 % |
| unmet | 9 | 3 | 3 | 3 | 0 % |
| wicktap | 1 | 2 | 2 | 2 | 0 % |
| tests | 3 | 2 | 2 | 2 | 0 % |
| tie | 8 | 2 | 2 | 2 | 0 % |
| tools | 3 | 1 | 1 | 1 | 0 % |
| view | 3 | 1 | 1 | 1 | 0 % |
| spare | 4 | 1 | 1 | 1 | 0 % |
| verilog | 4 | 144 | 1 | 1 | 0 % |
| lib | 4 | 1 | 1 | 1 | 0 % |
| release1 | 2 | 1 | 1 | 1 | 0 % |
| cells | 4 | 89 | 1 | 0 | 0 % |
| place | 2 | 0 | 0 | 0 | 0 % |
| docs | 2 | 0 | 0 | 0 | 0 % |
| views | 1 | 0 | 0 | 0 | 0 % |

## The 25 longest checks

| check | starts at s | wall s | CPU s | cores |
|---|---|---|---|---|
| char-characterize | 2 | 1004.9 | 983.2 | 0.98 |
| bench-simulate | 311 | 289.7 | 288.2 | 0.99 |
| signoff (all sign-off checks) | 651 | 218.8 | 217.1 | 0.99 |
| logic-report-equal | 1191 | 172.6 | 166.6 | 0.97 |
| block-flow-minimum | 140 | 170.6 | 175.4 | 1.03 |
| block-flow-relaxed | 1 | 139.2 | 149.3 | 1.07 |
| unit-tests | 962 | 138.8 | 136.0 | 0.98 |
| resize-chosen-equal | 1254 | 65.5 | 70.2 | 1.07 |
| char-limits-sim | 1025 | 56.6 | 54.3 | 0.96 |
| models-section-same-as-lib | 1192 | 22.8 | 22.7 | 1.00 |
| logic-delays-minimum | 916 | 21.9 | 21.9 | 1.00 |
| drc-batch-attribution | 1147 | 21.6 | 21.1 | 0.98 |
| logic-delays-relaxed | 897 | 19.8 | 19.8 | 1.00 |
| logic-func-relaxed | 870 | 15.0 | 14.9 | 1.00 |
| block-drc-space-inside-passes | 1367 | 14.3 | 14.6 | 1.02 |
| fault-block-drc-caught | 1353 | 13.8 | 13.7 | 1.00 |
| faults-crash-is-error | 1177 | 12.5 | 12.2 | 0.98 |
| logic-func-minimum | 885 | 11.6 | 11.5 | 0.99 |
| char-hand-measured | 1092 | 11.6 | 11.5 | 0.99 |
| pin-access-relaxed | 1105 | 9.5 | 13.1 | 1.37 |
| pin-access-minimum | 1114 | 8.7 | 11.8 | 1.36 |
| fault-drc-batch-stray-marker-caught | 1168 | 8.4 | 8.3 | 0.99 |
| fault-models-section-wrong-corner-caught | 1215 | 7.3 | 7.3 | 1.00 |
| fault-decap-gatecuts-caught | 1115 | 7.2 | 4.1 | 0.56 |
| mission-vias-space-at-passes | 1245 | 7.2 | 7.2 | 1.00 |

## Sign-off stages

Tool s is the sum of the stage's checks' run times (wall, each check's own).

| profile | stage | checks | span s | tool s |
|---|---|---|---|---|
| minimum | drc | 120 | 85 | 52 |
| minimum | faults | 12 | 2 | 24 |
| minimum | lvs | 40 | 0 | 1 |
| minimum | mag | 40 | 0 | 3 |
| minimum | spice | 7 | 2 | 1 |
| relaxed | drc | 88 | 81 | 63 |
| relaxed | faults | 12 | 3 | 31 |
| relaxed | lvs | 40 | 0 | 2 |
| relaxed | mag | 40 | 0 | 4 |
| relaxed | spice | 7 | 17 | 1 |
