# Where `make test` spends its time

Informational, from the last run's own records (`tests/ci_time.py`; `make ci-time` copies it here).
Never a verdict and never compared: times differ from run to run.

- `make test`: 3534 s wall with CORES=2; the recorded checks used 6697 CPU s, 1.89 cores busy on average
- `make` before it (cargo build and the library): 129 s wall, 237 CPU s

## By flow

CPU s is user + system of the check and its children; span is the first start to the last end.

| flow | checks | span s | summed wall s | CPU s | share of CPU |
|---|---|---|---|---|---|
| char | 42 | 3516 | 2161 | 2077 | 31 % |
| orfs | 55 | 1971 | 1691 | 1823 | 27 % |
| logic | 23 | 1820 | 563 | 551 | 8 % |
| block | 41 | 3160 | 550 | 548 | 8 % |
| bench | 75 | 437 | 432 | 414 | 6 % |
| signoff | 1 | 401 | 401 | 392 | 6 % |
| unit | 1 | 228 | 228 | 301 | 4 % |
| resize | 6 | 143 | 143 | 149 | 2 % |
| antenna | 34 | 72 | 89 | 89 | 1 % |
| access | 5 | 58 | 58 | 56 | 1 % |
| lvs | 17 | 289 | 40 | 39 | 1 % |
| drc | 34 | 783 | 40 | 39 | 1 % |
| models | 2 | 38 | 38 | 38 | 1 % |
| decap | 27 | 914 | 35 | 35 | 1 % |
| faults | 5 | 746 | 33 | 33 | 0 % |
| mission | 12 | 667 | 30 | 30 | 0 % |
| spec | 16 | 17 | 25 | 25 | 0 % |
| xor | 11 | 18 | 18 | 18 | 0 % |
| error | 9 | 1896 | 13 | 12 | 0 % |
| diode | 14 | 12 | 10 | 10 | 0 % |
| unmet | 9 | 4 | 4 | 4 | 0 % |
| wicktap | 1 | 3 | 3 | 3 | 0 % |
| tests | 3 | 3 | 3 | 2 | 0 % |
| tie | 8 | 2 | 2 | 2 | 0 % |
| tools | 3 | 1 | 1 | 1 | 0 % |
| view | 3 | 1 | 1 | 1 | 0 % |
| spare | 4 | 1 | 1 | 1 | 0 % |
| verilog | 4 | 1074 | 1 | 1 | 0 % |
| cells | 4 | 177 | 2 | 1 | 0 % |
| release1 | 2 | 1 | 1 | 1 | 0 % |
| lib | 7 | 178 | 0 | 0 | 0 % |
| place | 2 | 0 | 0 | 0 | 0 % |
| views | 1 | 0 | 0 | 0 | 0 % |
| docs | 2 | 0 | 0 | 0 | 0 % |

## The 25 longest checks

| check | starts at s | wall s | CPU s | cores |
|---|---|---|---|---|
| char-characterize | 3 | 1977.9 | 1913.8 | 0.97 |
| signoff (all sign-off checks) | 899 | 401.2 | 391.6 | 0.98 |
| bench-simulate | 462 | 373.9 | 356.1 | 0.95 |
| block-flow-relaxed | 2 | 350.8 | 349.6 | 1.00 |
| orfs-flow-relaxed | 1849 | 338.7 | 368.5 | 1.09 |
| logic-report-equal | 2792 | 327.7 | 318.8 | 0.97 |
| orfs-flow-minimum | 2164 | 311.6 | 337.2 | 1.08 |
| orfs-flow-kit | 1539 | 309.5 | 325.8 | 1.05 |
| orfs-util-kit-at-past-minimum | 3120 | 261.1 | 352.9 | 1.35 |
| unit-tests | 2484 | 227.5 | 300.9 | 1.32 |
| fault-orfs-util-past-minimum-caught | 2329 | 150.6 | 162.2 | 1.08 |
| resize-chosen-equal | 2894 | 139.0 | 145.5 | 1.05 |
| block-flow-minimum | 353 | 109.0 | 108.6 | 1.00 |
| char-limits-sim | 2036 | 96.2 | 94.7 | 0.98 |
| fault-orfs-util-past-relaxed-caught | 2251 | 77.8 | 43.0 | 0.55 |
| logic-delays-minimum | 1422 | 65.2 | 64.6 | 0.99 |
| fault-orfs-util-past-kit-caught | 2187 | 63.9 | 55.4 | 0.87 |
| logic-delays-relaxed | 1367 | 55.5 | 55.2 | 0.99 |
| orfs-util-kit-at-past-relaxed | 2476 | 53.1 | 51.0 | 0.96 |
| logic-func-relaxed | 1300 | 34.0 | 33.9 | 1.00 |
| faults-crash-is-error | 2771 | 32.3 | 32.1 | 0.99 |
| logic-func-minimum | 1334 | 32.1 | 31.8 | 0.99 |
| models-section-same-as-lib | 2804 | 28.6 | 28.5 | 1.00 |
| drc-batch-attribution | 2733 | 27.9 | 27.5 | 0.99 |
| fault-orfs-drc-space-past-caught | 3456 | 26.8 | 27.4 | 1.02 |

## Sign-off stages

Tool s is the sum of the stage's checks' run times (wall, each check's own).

| profile | stage | checks | span s | tool s |
|---|---|---|---|---|
| minimum | drc | 196 | 121 | 72 |
| minimum | faults | 12 | 6 | 75 |
| minimum | lvs | 40 | 0 | 2 |
| minimum | mag | 40 | 0 | 5 |
| minimum | spice | 7 | 4 | 2 |
| relaxed | drc | 164 | 98 | 82 |
| relaxed | faults | 12 | 7 | 82 |
| relaxed | lvs | 40 | 0 | 2 |
| relaxed | mag | 40 | 0 | 4 |
| relaxed | spice | 7 | 46 | 2 |
