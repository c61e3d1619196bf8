# Synthetic report for flows/unmet (tests/cases/unmet/test_unmet.py): each figure sits exactly at its limit
  (must pass) or just past it (must fail). Not a measurement.

## minimum

| cell | kit | area um2 | rise ps | misses |
|---|---|---|---|---|
| at_limit | k1 | 1.000 / 1.000 | 105.0 / 100.0 | meets |
| past_limit | k1 | 1.001 / 1.000 | 105.1 / 100.0 | area +0.1 % |
| not_kit_width | - | - | - | - |

## balance

| profile | cell | chosen |
|---|---|---|
| relaxed | low_at_limit | wn 420 (0.80) |
| relaxed | low_past_limit | wn 420 (0.79) |
| relaxed | high_at_limit | wn 420 (1.25) |
| relaxed | high_past_limit | wn 420 (1.26) |

## margins

| cell | netlist | margin mV | cuts |
|---|---|---|---|
| tie_at_limit | rc | 0.0 | 2 |
| tie_past_limit | rc | -0.1 | 1 |
| tie_reference | sch | -5.0 | 1 |

## drawn relaxed

| cell | kit | rise/fall @FO4 |
|---|---|---|
| r_low_at_limit | k1 | 0.80 / 1.00 |
| r_high_at_limit | k1 | 1.25 / 1.30 |

## drawn minimum

| cell | kit | rise/fall @FO4 |
|---|---|---|
| m_low_past_limit | k1 | 0.79 / 1.00 |
| m_high_past_limit | k1 | 1.26 / 1.00 |
| m_inside | k1 | 1.00 / 1.40 |
