# Where `make test` spends its time

Informational, from the last run's own records (`tests/ci_time.py`; `make ci-time` copies it here).
Never a verdict and never compared: times differ from run to run.

- `make test`: 1819 s wall with CORES=2; the recorded checks used 3522 CPU s, 1.94 cores busy on average
- `make` before it (cargo build and the library): 93 s wall, 168 CPU s

## By flow

CPU s is user + system of the check and its children; span is the first start to the last end.

| flow | checks | span s | summed wall s | CPU s | share of CPU |
|---|---|---|---|---|---|
| char | 32 | 1814 | 1812 | 1888 | 54 % |
| bench | 74 | 455 | 453 | 451 | 13 % |
| block | 28 | 1633 | 444 | 446 | 13 % |
| signoff | 1 | 261 | 261 | 259 | 7 % |
| unit | 1 | 161 | 161 | 160 | 5 % |
| logic | 13 | 113 | 112 | 111 | 3 % |
| antenna | 33 | 70 | 69 | 69 | 2 % |
| models | 2 | 31 | 31 | 31 | 1 % |
| drc | 2 | 31 | 31 | 31 | 1 % |
| access | 3 | 23 | 23 | 27 | 1 % |
| decap | 9 | 20 | 19 | 19 | 1 % |
| faults | 3 | 252 | 13 | 12 | 0 % |
| diode | 4 | 7 | 7 | 6 | 0 % |
| unmet | 8 | 3 | 3 | 3 | 0 % |
| xor | 2 | 2 | 2 | 2 | 0 % |
| wicktap | 1 | 2 | 2 | 2 | 0 % |
| tests | 3 | 1 | 1 | 1 | 0 % |
| tools | 3 | 1 | 1 | 1 | 0 % |
| cells | 1 | 0 | 0 | 0 | 0 % |
| verilog | 2 | 0 | 0 | 0 | 0 % |
| place | 2 | 0 | 0 | 0 | 0 % |
| views | 1 | 0 | 0 | 0 | 0 % |
| lib | 2 | 0 | 0 | 0 | 0 % |
| docs | 2 | 0 | 0 | 0 | 0 % |

## The 25 longest checks

| check | starts at s | wall s | CPU s | cores |
|---|---|---|---|---|
| char-characterize | 2 | 1744.3 | 1775.4 | 1.02 |
| bench-simulate | 421 | 410.4 | 409.5 | 1.00 |
| block-flow-relaxed | 1 | 333.5 | 332.7 | 1.00 |
| signoff (all sign-off checks) | 876 | 261.1 | 258.9 | 0.99 |
| unit-tests | 1252 | 160.7 | 160.4 | 1.00 |
| block-flow-minimum | 335 | 85.1 | 88.1 | 1.04 |
| char-limits-sim | 1764 | 41.5 | 81.0 | 1.95 |
| logic-delays-relaxed | 1170 | 34.8 | 34.7 | 1.00 |
| logic-delays-minimum | 1205 | 27.6 | 27.6 | 1.00 |
| models-section-same-as-lib | 1577 | 24.0 | 23.9 | 1.00 |
| drc-batch-attribution | 1534 | 23.1 | 22.9 | 0.99 |
| logic-func-relaxed | 1137 | 17.7 | 17.6 | 0.99 |
| fault-block-drc-caught | 1611 | 15.6 | 15.6 | 1.00 |
| logic-func-minimum | 1155 | 15.2 | 15.1 | 0.99 |
| faults-crash-is-error | 1565 | 12.5 | 12.4 | 0.99 |
| pin-access-minimum | 1445 | 8.7 | 8.7 | 1.00 |
| fault-drc-batch-stray-marker-caught | 1557 | 8.0 | 7.9 | 0.99 |
| pin-access-relaxed | 1438 | 7.6 | 11.0 | 1.44 |
| fault-models-section-wrong-corner-caught | 1601 | 7.2 | 7.2 | 1.00 |
| fault-pin-access-blocked-caught | 1454 | 7.0 | 6.9 | 1.00 |
| fault-antenna-diode-area-half-caught | 1508 | 4.8 | 4.8 | 1.00 |
| fault-decap-gatecuts-caught | 1425 | 4.2 | 4.2 | 1.00 |
| fault-decap-leak-caught | 1429 | 4.0 | 4.0 | 1.00 |
| fault-decap-short-caught | 1434 | 4.0 | 4.0 | 1.00 |
| fault-logic-swap_a1_b1-relaxed-caught | 1233 | 3.9 | 3.7 | 0.94 |

## Sign-off stages

Tool s is the sum of the stage's checks' run times (wall, each check's own).

| profile | stage | checks | span s | tool s |
|---|---|---|---|---|
| minimum | drc | 88 | 93 | 59 |
| minimum | faults | 12 | 3 | 35 |
| minimum | lvs | 40 | 0 | 2 |
| minimum | mag | 40 | 0 | 4 |
| minimum | spice | 6 | 3 | 2 |
| relaxed | drc | 88 | 90 | 70 |
| relaxed | faults | 12 | 3 | 39 |
| relaxed | lvs | 40 | 0 | 2 |
| relaxed | mag | 40 | 0 | 4 |
| relaxed | spice | 6 | 22 | 2 |
