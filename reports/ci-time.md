# Where `make test` spends its time

Informational, from the last run's own records (`tests/ci_time.py`; `make ci-time` copies it here).
Never a verdict and never compared: times differ from run to run.

- `make test`: 1260 s wall with CORES=2; the recorded checks used 2484 CPU s, 1.97 cores busy on average
- `make` before it (cargo build and the library): 74 s wall, 133 CPU s

## By flow

CPU s is user + system of the check and its children; span is the first start to the last end.

| flow | checks | span s | summed wall s | CPU s | share of CPU |
|---|---|---|---|---|---|
| char | 42 | 1250 | 1118 | 1105 | 45 % |
| block | 41 | 1206 | 394 | 399 | 16 % |
| bench | 75 | 312 | 311 | 310 | 12 % |
| logic | 23 | 404 | 198 | 224 | 9 % |
| signoff | 1 | 176 | 176 | 175 | 7 % |
| unit | 1 | 112 | 112 | 109 | 4 % |
| antenna | 33 | 40 | 48 | 48 | 2 % |
| models | 2 | 22 | 22 | 22 | 1 % |
| drc | 34 | 129 | 20 | 20 | 1 % |
| access | 5 | 19 | 19 | 19 | 1 % |
| decap | 21 | 198 | 14 | 14 | 1 % |
| spec | 16 | 9 | 14 | 14 | 1 % |
| faults | 3 | 117 | 8 | 8 | 0 % |
| diode | 14 | 5 | 5 | 5 | 0 % |
| lvs | 4 | 2 | 2 | 2 | 0 % |
| unmet | 8 | 2 | 2 | 2 | 0 % |
| tests | 3 | 1 | 1 | 1 | 0 % |
| xor | 2 | 1 | 1 | 1 | 0 % |
| tools | 3 | 1 | 1 | 1 | 0 % |
| wicktap | 1 | 1 | 1 | 1 | 0 % |
| tie | 8 | 1 | 1 | 1 | 0 % |
| view | 3 | 1 | 1 | 1 | 0 % |
| spare | 4 | 1 | 0 | 0 | 0 % |
| release1 | 2 | 0 | 0 | 0 | 0 % |
| cells | 1 | 0 | 0 | 0 | 0 % |
| verilog | 2 | 0 | 0 | 0 | 0 % |
| place | 2 | 0 | 0 | 0 | 0 % |
| views | 1 | 0 | 0 | 0 | 0 % |
| lib | 2 | 0 | 0 | 0 | 0 % |
| docs | 2 | 0 | 0 | 0 | 0 % |

## The 25 longest checks

| check | starts at s | wall s | CPU s | cores |
|---|---|---|---|---|
| char-characterize | 1 | 1035.2 | 1022.2 | 0.99 |
| bench-simulate | 355 | 282.1 | 282.0 | 1.00 |
| block-flow-minimum | 153 | 202.1 | 205.9 | 1.02 |
| signoff (all sign-off checks) | 668 | 176.1 | 174.5 | 0.99 |
| block-flow-relaxed | 1 | 151.9 | 153.9 | 1.01 |
| unit-tests | 940 | 111.8 | 109.2 | 0.98 |
| logic-report-equal | 1142 | 105.1 | 131.5 | 1.25 |
| char-limits-sim | 1050 | 54.7 | 54.0 | 0.99 |
| logic-delays-relaxed | 874 | 22.9 | 23.0 | 1.00 |
| logic-delays-minimum | 897 | 22.7 | 22.6 | 1.00 |
| logic-func-relaxed | 844 | 18.4 | 18.3 | 0.99 |
| models-section-same-as-lib | 1144 | 16.6 | 16.6 | 1.00 |
| drc-batch-attribution | 1122 | 14.1 | 13.6 | 0.96 |
| logic-func-minimum | 862 | 11.6 | 11.5 | 0.99 |
| block-drc-space-inside-passes | 1196 | 9.8 | 9.8 | 0.99 |
| fault-block-drc-caught | 1187 | 9.3 | 9.2 | 0.99 |
| faults-crash-is-error | 1134 | 7.9 | 7.7 | 0.98 |
| char-hand-measured | 1052 | 6.6 | 6.5 | 1.00 |
| pin-access-relaxed | 1075 | 6.5 | 6.5 | 1.00 |
| pin-access-minimum | 1081 | 5.8 | 6.4 | 1.10 |
| fault-models-section-wrong-corner-caught | 1160 | 5.7 | 5.7 | 1.00 |
| fault-drc-batch-stray-marker-caught | 1136 | 5.0 | 4.9 | 0.99 |
| fault-pin-access-blocked-caught | 1087 | 4.6 | 4.6 | 1.00 |
| fault-antenna-diode-area-half-caught | 1126 | 3.0 | 3.1 | 1.03 |
| fault-logic-cut_series-relaxed-caught | 925 | 2.8 | 2.6 | 0.93 |

## Sign-off stages

Tool s is the sum of the stage's checks' run times (wall, each check's own).

| profile | stage | checks | span s | tool s |
|---|---|---|---|---|
| minimum | drc | 120 | 62 | 38 |
| minimum | faults | 12 | 2 | 23 |
| minimum | lvs | 40 | 0 | 1 |
| minimum | mag | 40 | 0 | 3 |
| minimum | spice | 7 | 2 | 1 |
| relaxed | drc | 88 | 59 | 46 |
| relaxed | faults | 12 | 2 | 28 |
| relaxed | lvs | 40 | 0 | 1 |
| relaxed | mag | 40 | 0 | 3 |
| relaxed | spice | 7 | 16 | 1 |
