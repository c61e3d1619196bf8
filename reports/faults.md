# fault catch table (short)

GENERATED -- do not edit. Copy of `build/reports/faults-short.md`, written by `flows/faults/faults.py --table` at the end of `make signoff`; the full table (with what was damaged in each copy) is `build/reports/faults.md`.

One row per damaged copy and check. CAUGHT: the check ran to its end and failed for the reason its damage class names; the verdict column is that check's own verdict (the reasons that caught it first). MISSED (it passed), WRONG-REASON (it failed for another reason), ERROR (no verdict on the clean or the damaged copy: a crash, no end marker, a missing input or result), NO-BASELINE (the clean copy failed) and NOT-APPLIED (nothing to damage where there must be) each fail the cell's record.

| issue | damage | profile | cell | catching check | result | verdict |
|---|---|---|---|---|---|---|
| 1 | space_li | relaxed | aoi21_4 | klayout-drc:row | CAUGHT | KLayout deck: 1 x li.3 |
| 1 | space_li | relaxed | aoi21_4 | magic-drc:row | CAUGHT | Magic drc(full): 8 x li.3 |
| 1 | space_li | relaxed | decap_12 | klayout-drc:row | CAUGHT | KLayout deck: 4 x li.3 |
| 1 | space_li | relaxed | decap_12 | magic-drc:row | CAUGHT | Magic drc(full): 48 x li.3 (and 24 x 1 other rule) |
| 1 | space_li | relaxed | diode_8 | klayout-drc:row | CAUGHT | KLayout deck: 5 x li.3 |
| 1 | space_li | relaxed | diode_8 | magic-drc:row | CAUGHT | Magic drc(full): 48 x li.3 (and 24 x 1 other rule) |
| 1 | space_li | relaxed | fill_8 | klayout-drc:row | CAUGHT | KLayout deck: 10 x li.3 |
| 1 | space_li | relaxed | fill_8 | magic-drc:row | CAUGHT | Magic drc(full): 188 x li.3 (and 64 x 1 other rule) |
| 1 | space_li | relaxed | inv_4 | klayout-drc:row | CAUGHT | KLayout deck: 1 x li.3 |
| 1 | space_li | relaxed | inv_4 | magic-drc:row | CAUGHT | Magic drc(full): 8 x li.3 |
| 1 | space_li | relaxed | nand2_4 | klayout-drc:row | CAUGHT | KLayout deck: 2 x li.3 (and 1 x 1 other rule) |
| 1 | space_li | relaxed | nand2_4 | magic-drc:row | CAUGHT | Magic drc(full): 20 x li.3 (and 24 x 3 other rules) |
| 1 | space_li | relaxed | nor2_4 | klayout-drc:row | CAUGHT | KLayout deck: 1 x li.3 |
| 1 | space_li | relaxed | nor2_4 | magic-drc:row | CAUGHT | Magic drc(full): 48 x li.3 (and 32 x 1 other rule) |
| 1 | space_li | relaxed | oai21_4 | klayout-drc:row | CAUGHT | KLayout deck: 1 x li.3 |
| 1 | space_li | relaxed | oai21_4 | magic-drc:row | CAUGHT | Magic drc(full): 24 x li.3 (and 8 x 1 other rule) |
| 1 | space_li | relaxed | spare_1 | klayout-drc:row | CAUGHT | KLayout deck: 1 x li.3 |
| 1 | space_li | relaxed | spare_1 | magic-drc:row | CAUGHT | Magic drc(full): 24 x li.3 (and 8 x 1 other rule) |
| 1 | space_li | relaxed | tap_2 | klayout-drc:row | CAUGHT | KLayout deck: 4 x li.3 |
| 1 | space_li | relaxed | tap_2 | magic-drc:row | CAUGHT | Magic drc(full): 16 x li.3 |
| 1 | space_li | relaxed | tiehi_2 | klayout-drc:row | CAUGHT | KLayout deck: 5 x li.3 |
| 1 | space_li | relaxed | tiehi_2 | magic-drc:row | CAUGHT | Magic drc(full): 8 x li.3 |
| 1 | space_li | relaxed | tielo_2 | klayout-drc:row | CAUGHT | KLayout deck: 5 x li.3 |
| 1 | space_li | relaxed | tielo_2 | magic-drc:row | CAUGHT | Magic drc(full): 8 x li.3 |
| 1 | space_li | minimum | aoi21_1 | klayout-drc:row | CAUGHT | KLayout deck: 5 x li.3 |
| 1 | space_li | minimum | aoi21_1 | magic-drc:row | CAUGHT | Magic drc(full): 8 x li.3 |
| 1 | space_li | minimum | decap_3 | klayout-drc:row | CAUGHT | KLayout deck: 4 x li.3 |
| 1 | space_li | minimum | decap_3 | magic-drc:row | CAUGHT | Magic drc(full): 32 x li.3 (and 4 x 1 other rule) |
| 1 | space_li | minimum | diode_1 | klayout-drc:row | CAUGHT | KLayout deck: 5 x li.3 |
| 1 | space_li | minimum | diode_1 | magic-drc:row | CAUGHT | Magic drc(full): 32 x li.3 (and 24 x 1 other rule) |
| 1 | space_li | minimum | fill_1 | klayout-drc:row | CAUGHT | KLayout deck: 10 x li.3 |
| 1 | space_li | minimum | fill_1 | magic-drc:row | CAUGHT | Magic drc(full): 76 x li.3 (and 8 x 1 other rule) |
| 1 | space_li | minimum | inv_1 | klayout-drc:row | CAUGHT | KLayout deck: 1 x li.3 |
| 1 | space_li | minimum | inv_1 | magic-drc:row | CAUGHT | Magic drc(full): 8 x li.3 |
| 1 | space_li | minimum | nand2_1 | klayout-drc:row | CAUGHT | KLayout deck: 1 x li.3 |
| 1 | space_li | minimum | nand2_1 | magic-drc:row | CAUGHT | Magic drc(full): 8 x li.3 |
| 1 | space_li | minimum | nor2_1 | klayout-drc:row | CAUGHT | KLayout deck: 1 x li.3 |
| 1 | space_li | minimum | nor2_1 | magic-drc:row | CAUGHT | Magic drc(full): 8 x li.3 |
| 1 | space_li | minimum | oai21_1 | klayout-drc:row | CAUGHT | KLayout deck: 5 x li.3 |
| 1 | space_li | minimum | oai21_1 | magic-drc:row | CAUGHT | Magic drc(full): 8 x li.3 |
| 1 | space_li | minimum | spare_1 | klayout-drc:row | CAUGHT | KLayout deck: 1 x li.3 |
| 1 | space_li | minimum | spare_1 | magic-drc:row | CAUGHT | Magic drc(full): 8 x li.3 |
| 1 | space_li | minimum | tap_1 | klayout-drc:row | CAUGHT | KLayout deck: 4 x li.3 |
| 1 | space_li | minimum | tap_1 | magic-drc:row | CAUGHT | Magic drc(full): 8 x li.3 |
| 1 | space_li | minimum | tiehi_1 | klayout-drc:row | CAUGHT | KLayout deck: 5 x li.3 |
| 1 | space_li | minimum | tiehi_1 | magic-drc:row | CAUGHT | Magic drc(full): 24 x li.3 (and 8 x 1 other rule) |
| 1 | space_li | minimum | tielo_1 | klayout-drc:row | CAUGHT | KLayout deck: 5 x li.3 |
| 1 | space_li | minimum | tielo_1 | magic-drc:row | CAUGHT | Magic drc(full): 8 x li.3 |
| 1 | space_poly | relaxed | aoi21_4 | klayout-drc:row | CAUGHT | KLayout deck: 1 x poly.2 |
| 1 | space_poly | relaxed | aoi21_4 | magic-drc:row | CAUGHT | Magic drc(full): 14 x poly.2 |
| 1 | space_poly | relaxed | decap_12 | klayout-drc:row | CAUGHT | KLayout deck: 1 x poly.2 |
| 1 | space_poly | relaxed | decap_12 | magic-drc:row | CAUGHT | Magic drc(full): 5 x poly.2 |
| 1 | space_poly | relaxed | fill_8 | klayout-drc:row | CAUGHT | KLayout deck: 1 x poly.2 |
| 1 | space_poly | relaxed | fill_8 | magic-drc:row | CAUGHT | Magic drc(full): 4 x poly.2 |
| 1 | space_poly | relaxed | inv_4 | klayout-drc:row | CAUGHT | KLayout deck: 1 x poly.2 (and 2 x 1 other rule) |
| 1 | space_poly | relaxed | inv_4 | magic-drc:row | CAUGHT | Magic drc(full): 20 x poly.2 (and 60 x 3 other rules) |
| 1 | space_poly | relaxed | nand2_4 | klayout-drc:row | CAUGHT | KLayout deck: 1 x poly.2 (and 2 x 1 other rule) |
| 1 | space_poly | relaxed | nand2_4 | magic-drc:row | CAUGHT | Magic drc(full): 20 x poly.2 (and 44 x 2 other rules) |
| 1 | space_poly | relaxed | nor2_4 | klayout-drc:row | CAUGHT | KLayout deck: 1 x poly.2 (and 2 x 1 other rule) |
| 1 | space_poly | relaxed | nor2_4 | magic-drc:row | CAUGHT | Magic drc(full): 46 x poly.2 (and 64 x 3 other rules) |
| 1 | space_poly | relaxed | oai21_4 | klayout-drc:row | CAUGHT | KLayout deck: 1 x poly.2 |
| 1 | space_poly | relaxed | oai21_4 | magic-drc:row | CAUGHT | Magic drc(full): 20 x poly.2 |
| 1 | space_poly | relaxed | spare_1 | klayout-drc:row | CAUGHT | KLayout deck: 1 x poly.2 (and 2 x 1 other rule) |
| 1 | space_poly | relaxed | spare_1 | magic-drc:row | CAUGHT | Magic drc(full): 54 x poly.2 (and 56 x 3 other rules) |
| 1 | space_poly | relaxed | tiehi_2 | klayout-drc:row | CAUGHT | KLayout deck: 1 x poly.2 (and 2 x 1 other rule) |
| 1 | space_poly | relaxed | tiehi_2 | magic-drc:row | CAUGHT | Magic drc(full): 20 x poly.2 (and 62 x 3 other rules) |
| 1 | space_poly | relaxed | tielo_2 | klayout-drc:row | CAUGHT | KLayout deck: 1 x poly.2 (and 2 x 1 other rule) |
| 1 | space_poly | relaxed | tielo_2 | magic-drc:row | CAUGHT | Magic drc(full): 20 x poly.2 (and 60 x 3 other rules) |
| 1 | space_poly | minimum | aoi21_1 | klayout-drc:row | CAUGHT | KLayout deck: 1 x poly.2 |
| 1 | space_poly | minimum | aoi21_1 | magic-drc:row | CAUGHT | Magic drc(full): 18 x poly.2 |
| 1 | space_poly | minimum | decap_3 | klayout-drc:row | CAUGHT | KLayout deck: 1 x poly.2 (and 1 x 1 other rule) |
| 1 | space_poly | minimum | decap_3 | magic-drc:row | CAUGHT | Magic drc(full): 7 x poly.2 (and 10 x 1 other rule) |
| 1 | space_poly | minimum | nand2_1 | klayout-drc:row | CAUGHT | KLayout deck: 1 x poly.2 (and 1 x 1 other rule) |
| 1 | space_poly | minimum | nand2_1 | magic-drc:row | CAUGHT | Magic drc(full): 40 x poly.2 (and 24 x 2 other rules) |
| 1 | space_poly | minimum | nor2_1 | klayout-drc:row | CAUGHT | KLayout deck: 1 x poly.2 (and 1 x 1 other rule) |
| 1 | space_poly | minimum | nor2_1 | magic-drc:row | CAUGHT | Magic drc(full): 40 x poly.2 (and 28 x 3 other rules) |
| 1 | space_poly | minimum | oai21_1 | klayout-drc:row | CAUGHT | KLayout deck: 1 x poly.2 |
| 1 | space_poly | minimum | oai21_1 | magic-drc:row | CAUGHT | Magic drc(full): 18 x poly.2 |
| 1 | space_poly | minimum | spare_1 | klayout-drc:row | CAUGHT | KLayout deck: 1 x poly.2 (and 1 x 1 other rule) |
| 1 | space_poly | minimum | spare_1 | magic-drc:row | CAUGHT | Magic drc(full): 42 x poly.2 (and 27 x 2 other rules) |
| 1 | space_diff | relaxed | aoi21_4 | klayout-drc:row | CAUGHT | KLayout deck: 1 x difftap.3 (and 10 x 2 other rules) |
| 1 | space_diff | relaxed | aoi21_4 | magic-drc:row | CAUGHT | Magic drc(full): 298 x diff/tap.3 (and 502 x 9 other rules) |
| 1 | space_diff | relaxed | decap_12 | klayout-drc:row | CAUGHT | KLayout deck: 1 x difftap.3 (and 5 x 2 other rules) |
| 1 | space_diff | relaxed | decap_12 | magic-drc:row | CAUGHT | Magic drc(full): 29 x diff/tap.3 (and 169 x 11 other rules) |
| 1 | space_diff | relaxed | inv_4 | klayout-drc:row | CAUGHT | KLayout deck: 1 x difftap.3 (and 3 x 2 other rules) |
| 1 | space_diff | relaxed | inv_4 | magic-drc:row | CAUGHT | Magic drc(full): 94 x diff/tap.3 (and 292 x 8 other rules) |
| 1 | space_diff | relaxed | nand2_4 | klayout-drc:row | CAUGHT | KLayout deck: 1 x difftap.3 (and 9 x 2 other rules) |
| 1 | space_diff | relaxed | nand2_4 | magic-drc:row | CAUGHT | Magic drc(full): 202 x diff/tap.3 (and 334 x 9 other rules) |
| 1 | space_diff | relaxed | nor2_4 | klayout-drc:row | CAUGHT | KLayout deck: 1 x difftap.3 (and 9 x 2 other rules) |
| 1 | space_diff | relaxed | nor2_4 | magic-drc:row | CAUGHT | Magic drc(full): 218 x diff/tap.3 (and 358 x 9 other rules) |
| 1 | space_diff | relaxed | oai21_4 | klayout-drc:row | CAUGHT | KLayout deck: 1 x difftap.3 (and 11 x 2 other rules) |
| 1 | space_diff | relaxed | oai21_4 | magic-drc:row | CAUGHT | Magic drc(full): 358 x diff/tap.3 (and 498 x 9 other rules) |
| 1 | space_diff | relaxed | spare_1 | klayout-drc:row | CAUGHT | KLayout deck: 1 x difftap.3 |
| 1 | space_diff | relaxed | spare_1 | magic-drc:row | CAUGHT | Magic drc(full): 36 x diff/tap.3 |
| 1 | space_diff | relaxed | tiehi_2 | klayout-drc:row | CAUGHT | KLayout deck: 1 x difftap.3 (and 3 x 2 other rules) |
| 1 | space_diff | relaxed | tiehi_2 | magic-drc:row | CAUGHT | Magic drc(full): 71 x diff/tap.3 (and 158 x 9 other rules) |
| 1 | space_diff | relaxed | tielo_2 | klayout-drc:row | CAUGHT | KLayout deck: 1 x difftap.3 (and 3 x 2 other rules) |
| 1 | space_diff | relaxed | tielo_2 | magic-drc:row | CAUGHT | Magic drc(full): 71 x diff/tap.3 (and 158 x 9 other rules) |
| 1 | space_diff | minimum | aoi21_1 | klayout-drc:row | CAUGHT | KLayout deck: 1 x difftap.3 (and 4 x 2 other rules) |
| 1 | space_diff | minimum | aoi21_1 | magic-drc:row | CAUGHT | Magic drc(full): 106 x diff/tap.3 (and 396 x 14 other rules) |
| 1 | space_diff | minimum | decap_3 | klayout-drc:row | CAUGHT | KLayout deck: 1 x difftap.3 (and 3 x 2 other rules) |
| 1 | space_diff | minimum | decap_3 | magic-drc:row | CAUGHT | Magic drc(full): 27 x diff/tap.3 (and 278 x 15 other rules) |
| 1 | space_diff | minimum | inv_1 | klayout-drc:row | CAUGHT | KLayout deck: 1 x difftap.3 (and 2 x 2 other rules) |
| 1 | space_diff | minimum | inv_1 | magic-drc:row | CAUGHT | Magic drc(full): 44 x diff/tap.3 (and 172 x 10 other rules) |
| 1 | space_diff | minimum | nand2_1 | klayout-drc:row | CAUGHT | KLayout deck: 1 x difftap.3 (and 3 x 2 other rules) |
| 1 | space_diff | minimum | nand2_1 | magic-drc:row | CAUGHT | Magic drc(full): 58 x diff/tap.3 (and 104 x 4 other rules) |
| 1 | space_diff | minimum | nor2_1 | klayout-drc:row | CAUGHT | KLayout deck: 1 x difftap.3 (and 3 x 2 other rules) |
| 1 | space_diff | minimum | nor2_1 | magic-drc:row | CAUGHT | Magic drc(full): 70 x diff/tap.3 (and 112 x 4 other rules) |
| 1 | space_diff | minimum | oai21_1 | klayout-drc:row | CAUGHT | KLayout deck: 1 x difftap.3 (and 4 x 2 other rules) |
| 1 | space_diff | minimum | oai21_1 | magic-drc:row | CAUGHT | Magic drc(full): 121 x diff/tap.3 (and 176 x 8 other rules) |
| 1 | space_diff | minimum | spare_1 | klayout-drc:row | CAUGHT | KLayout deck: 1 x difftap.3 (and 2 x 2 other rules) |
| 1 | space_diff | minimum | spare_1 | magic-drc:row | CAUGHT | Magic drc(full): 25 x diff/tap.3 (and 144 x 9 other rules) |
| 1 | space_diff | minimum | tiehi_1 | klayout-drc:row | CAUGHT | KLayout deck: 1 x difftap.3 (and 2 x 2 other rules) |
| 1 | space_diff | minimum | tiehi_1 | magic-drc:row | CAUGHT | Magic drc(full): 25 x diff/tap.3 (and 128 x 9 other rules) |
| 1 | space_diff | minimum | tielo_1 | klayout-drc:row | CAUGHT | KLayout deck: 1 x difftap.3 (and 2 x 2 other rules) |
| 1 | space_diff | minimum | tielo_1 | magic-drc:row | CAUGHT | Magic drc(full): 25 x diff/tap.3 (and 128 x 9 other rules) |
| - | rail_mcon | relaxed | aoi21_4 | klayout-drc:alone | CAUGHT | KLayout deck: 1 x ct.1_a |
| - | rail_mcon | relaxed | aoi21_4 | magic-drc:alone | CAUGHT | Magic drc(full): 1 x mcon.1 |
| - | rail_mcon | relaxed | decap_12 | klayout-drc:alone | CAUGHT | KLayout deck: 1 x ct.1_a |
| - | rail_mcon | relaxed | decap_12 | magic-drc:alone | CAUGHT | Magic drc(full): 1 x mcon.1 |
| - | rail_mcon | relaxed | diode_8 | klayout-drc:alone | CAUGHT | KLayout deck: 1 x ct.1_a |
| - | rail_mcon | relaxed | diode_8 | magic-drc:alone | CAUGHT | Magic drc(full): 1 x mcon.1 |
| - | rail_mcon | relaxed | fill_8 | klayout-drc:alone | CAUGHT | KLayout deck: 1 x ct.1_a |
| - | rail_mcon | relaxed | fill_8 | magic-drc:alone | CAUGHT | Magic drc(full): 1 x mcon.1 |
| - | rail_mcon | relaxed | inv_4 | klayout-drc:alone | CAUGHT | KLayout deck: 1 x ct.1_a |
| - | rail_mcon | relaxed | inv_4 | magic-drc:alone | CAUGHT | Magic drc(full): 1 x mcon.1 |
| - | rail_mcon | relaxed | nand2_4 | klayout-drc:alone | CAUGHT | KLayout deck: 1 x ct.1_a |
| - | rail_mcon | relaxed | nand2_4 | magic-drc:alone | CAUGHT | Magic drc(full): 1 x mcon.1 |
| - | rail_mcon | relaxed | nor2_4 | klayout-drc:alone | CAUGHT | KLayout deck: 1 x ct.1_a |
| - | rail_mcon | relaxed | nor2_4 | magic-drc:alone | CAUGHT | Magic drc(full): 1 x mcon.1 |
| - | rail_mcon | relaxed | oai21_4 | klayout-drc:alone | CAUGHT | KLayout deck: 1 x ct.1_a |
| - | rail_mcon | relaxed | oai21_4 | magic-drc:alone | CAUGHT | Magic drc(full): 1 x mcon.1 |
| - | rail_mcon | relaxed | spare_1 | klayout-drc:alone | CAUGHT | KLayout deck: 1 x ct.1_a |
| - | rail_mcon | relaxed | spare_1 | magic-drc:alone | CAUGHT | Magic drc(full): 1 x mcon.1 |
| - | rail_mcon | relaxed | tap_2 | klayout-drc:alone | CAUGHT | KLayout deck: 1 x ct.1_a |
| - | rail_mcon | relaxed | tap_2 | magic-drc:alone | CAUGHT | Magic drc(full): 1 x mcon.1 |
| - | rail_mcon | relaxed | tiehi_2 | klayout-drc:alone | CAUGHT | KLayout deck: 1 x ct.1_a |
| - | rail_mcon | relaxed | tiehi_2 | magic-drc:alone | CAUGHT | Magic drc(full): 1 x mcon.1 |
| - | rail_mcon | relaxed | tielo_2 | klayout-drc:alone | CAUGHT | KLayout deck: 1 x ct.1_a |
| - | rail_mcon | relaxed | tielo_2 | magic-drc:alone | CAUGHT | Magic drc(full): 1 x mcon.1 |
| - | rail_mcon | minimum | aoi21_1 | klayout-drc:alone | CAUGHT | KLayout deck: 1 x ct.1_a |
| - | rail_mcon | minimum | aoi21_1 | magic-drc:alone | CAUGHT | Magic drc(full): 1 x mcon.1 |
| - | rail_mcon | minimum | decap_3 | klayout-drc:alone | CAUGHT | KLayout deck: 1 x ct.1_a |
| - | rail_mcon | minimum | decap_3 | magic-drc:alone | CAUGHT | Magic drc(full): 1 x mcon.1 |
| - | rail_mcon | minimum | diode_1 | klayout-drc:alone | CAUGHT | KLayout deck: 1 x ct.1_a |
| - | rail_mcon | minimum | diode_1 | magic-drc:alone | CAUGHT | Magic drc(full): 1 x mcon.1 |
| - | rail_mcon | minimum | fill_1 | klayout-drc:alone | CAUGHT | KLayout deck: 1 x ct.1_a |
| - | rail_mcon | minimum | fill_1 | magic-drc:alone | CAUGHT | Magic drc(full): 1 x mcon.1 |
| - | rail_mcon | minimum | inv_1 | klayout-drc:alone | CAUGHT | KLayout deck: 1 x ct.1_a |
| - | rail_mcon | minimum | inv_1 | magic-drc:alone | CAUGHT | Magic drc(full): 1 x mcon.1 |
| - | rail_mcon | minimum | nand2_1 | klayout-drc:alone | CAUGHT | KLayout deck: 1 x ct.1_a |
| - | rail_mcon | minimum | nand2_1 | magic-drc:alone | CAUGHT | Magic drc(full): 1 x mcon.1 |
| - | rail_mcon | minimum | nor2_1 | klayout-drc:alone | CAUGHT | KLayout deck: 1 x ct.1_a |
| - | rail_mcon | minimum | nor2_1 | magic-drc:alone | CAUGHT | Magic drc(full): 1 x mcon.1 |
| - | rail_mcon | minimum | oai21_1 | klayout-drc:alone | CAUGHT | KLayout deck: 1 x ct.1_a |
| - | rail_mcon | minimum | oai21_1 | magic-drc:alone | CAUGHT | Magic drc(full): 1 x mcon.1 |
| - | rail_mcon | minimum | spare_1 | klayout-drc:alone | CAUGHT | KLayout deck: 1 x ct.1_a |
| - | rail_mcon | minimum | spare_1 | magic-drc:alone | CAUGHT | Magic drc(full): 1 x mcon.1 |
| - | rail_mcon | minimum | tap_1 | klayout-drc:alone | CAUGHT | KLayout deck: 1 x ct.1_a |
| - | rail_mcon | minimum | tap_1 | magic-drc:alone | CAUGHT | Magic drc(full): 1 x mcon.1 |
| - | rail_mcon | minimum | tiehi_1 | klayout-drc:alone | CAUGHT | KLayout deck: 1 x ct.1_a |
| - | rail_mcon | minimum | tiehi_1 | magic-drc:alone | CAUGHT | Magic drc(full): 1 x mcon.1 |
| - | rail_mcon | minimum | tielo_1 | klayout-drc:alone | CAUGHT | KLayout deck: 1 x ct.1_a |
| - | rail_mcon | minimum | tielo_1 | magic-drc:alone | CAUGHT | Magic drc(full): 1 x mcon.1 |
| - | rail_mcons | relaxed | aoi21_4 | wicktap-check | CAUGHT | wicktap check: no mcon shape at Rect { x0: 145, y0: -85, x1: 315, y1: 85 } (template edge); no mcon shape at Rect { x0: 605, y0: -85, x1: 775, y1: 85 } (template edge) |
| - | rail_mcons | relaxed | decap_12 | wicktap-check | CAUGHT | wicktap check: no mcon shape at Rect { x0: 145, y0: -85, x1: 315, y1: 85 } (template edge); no mcon shape at Rect { x0: 605, y0: -85, x1: 775, y1: 85 } (template edge) |
| - | rail_mcons | relaxed | diode_8 | wicktap-check | CAUGHT | wicktap check: no mcon shape at Rect { x0: 145, y0: -85, x1: 315, y1: 85 } (template edge); no mcon shape at Rect { x0: 605, y0: -85, x1: 775, y1: 85 } (template edge) |
| - | rail_mcons | relaxed | fill_8 | wicktap-check | CAUGHT | wicktap check: no mcon shape at Rect { x0: 145, y0: -85, x1: 315, y1: 85 } (template edge); no mcon shape at Rect { x0: 605, y0: -85, x1: 775, y1: 85 } (template edge) |
| - | rail_mcons | relaxed | inv_4 | wicktap-check | CAUGHT | wicktap check: no mcon shape at Rect { x0: 145, y0: -85, x1: 315, y1: 85 } (template edge); no mcon shape at Rect { x0: 605, y0: -85, x1: 775, y1: 85 } (template edge) |
| - | rail_mcons | relaxed | nand2_4 | wicktap-check | CAUGHT | wicktap check: no mcon shape at Rect { x0: 145, y0: -85, x1: 315, y1: 85 } (template edge); no mcon shape at Rect { x0: 605, y0: -85, x1: 775, y1: 85 } (template edge) |
| - | rail_mcons | relaxed | nor2_4 | wicktap-check | CAUGHT | wicktap check: no mcon shape at Rect { x0: 145, y0: -85, x1: 315, y1: 85 } (template edge); no mcon shape at Rect { x0: 605, y0: -85, x1: 775, y1: 85 } (template edge) |
| - | rail_mcons | relaxed | oai21_4 | wicktap-check | CAUGHT | wicktap check: no mcon shape at Rect { x0: 145, y0: -85, x1: 315, y1: 85 } (template edge); no mcon shape at Rect { x0: 605, y0: -85, x1: 775, y1: 85 } (template edge) |
| - | rail_mcons | relaxed | spare_1 | wicktap-check | CAUGHT | wicktap check: no mcon shape at Rect { x0: 145, y0: -85, x1: 315, y1: 85 } (template edge); no mcon shape at Rect { x0: 605, y0: -85, x1: 775, y1: 85 } (template edge) |
| - | rail_mcons | relaxed | tap_2 | wicktap-check | CAUGHT | wicktap check: no mcon shape at Rect { x0: 145, y0: -85, x1: 315, y1: 85 } (template edge); no mcon shape at Rect { x0: 605, y0: -85, x1: 775, y1: 85 } (template edge) |
| - | rail_mcons | relaxed | tiehi_2 | wicktap-check | CAUGHT | wicktap check: no mcon shape at Rect { x0: 145, y0: -85, x1: 315, y1: 85 } (template edge); no mcon shape at Rect { x0: 605, y0: -85, x1: 775, y1: 85 } (template edge) |
| - | rail_mcons | relaxed | tielo_2 | wicktap-check | CAUGHT | wicktap check: no mcon shape at Rect { x0: 145, y0: -85, x1: 315, y1: 85 } (template edge); no mcon shape at Rect { x0: 605, y0: -85, x1: 775, y1: 85 } (template edge) |
| - | rail_mcons | minimum | aoi21_1 | wicktap-check | CAUGHT | wicktap check: no mcon shape at Rect { x0: 145, y0: -85, x1: 315, y1: 85 } (template edge); no mcon shape at Rect { x0: 605, y0: -85, x1: 775, y1: 85 } (template edge) |
| - | rail_mcons | minimum | decap_3 | wicktap-check | CAUGHT | wicktap check: no mcon shape at Rect { x0: 145, y0: -85, x1: 315, y1: 85 } (template edge); no mcon shape at Rect { x0: 605, y0: -85, x1: 775, y1: 85 } (template edge) |
| - | rail_mcons | minimum | diode_1 | wicktap-check | CAUGHT | wicktap check: no mcon shape at Rect { x0: 145, y0: -85, x1: 315, y1: 85 } (template edge); no mcon shape at Rect { x0: 605, y0: -85, x1: 775, y1: 85 } (template edge) |
| - | rail_mcons | minimum | fill_1 | wicktap-check | CAUGHT | wicktap check: no mcon shape at Rect { x0: 145, y0: -85, x1: 315, y1: 85 } (template edge) |
| - | rail_mcons | minimum | inv_1 | wicktap-check | CAUGHT | wicktap check: no mcon shape at Rect { x0: 145, y0: -85, x1: 315, y1: 85 } (template edge); no mcon shape at Rect { x0: 605, y0: -85, x1: 775, y1: 85 } (template edge) |
| - | rail_mcons | minimum | nand2_1 | wicktap-check | CAUGHT | wicktap check: no mcon shape at Rect { x0: 145, y0: -85, x1: 315, y1: 85 } (template edge); no mcon shape at Rect { x0: 605, y0: -85, x1: 775, y1: 85 } (template edge) |
| - | rail_mcons | minimum | nor2_1 | wicktap-check | CAUGHT | wicktap check: no mcon shape at Rect { x0: 145, y0: -85, x1: 315, y1: 85 } (template edge); no mcon shape at Rect { x0: 605, y0: -85, x1: 775, y1: 85 } (template edge) |
| - | rail_mcons | minimum | oai21_1 | wicktap-check | CAUGHT | wicktap check: no mcon shape at Rect { x0: 145, y0: -85, x1: 315, y1: 85 } (template edge); no mcon shape at Rect { x0: 605, y0: -85, x1: 775, y1: 85 } (template edge) |
| - | rail_mcons | minimum | spare_1 | wicktap-check | CAUGHT | wicktap check: no mcon shape at Rect { x0: 145, y0: -85, x1: 315, y1: 85 } (template edge); no mcon shape at Rect { x0: 605, y0: -85, x1: 775, y1: 85 } (template edge) |
| - | rail_mcons | minimum | tap_1 | wicktap-check | CAUGHT | wicktap check: no mcon shape at Rect { x0: 145, y0: -85, x1: 315, y1: 85 } (template edge) |
| - | rail_mcons | minimum | tiehi_1 | wicktap-check | CAUGHT | wicktap check: no mcon shape at Rect { x0: 145, y0: -85, x1: 315, y1: 85 } (template edge); no mcon shape at Rect { x0: 605, y0: -85, x1: 775, y1: 85 } (template edge) |
| - | rail_mcons | minimum | tielo_1 | wicktap-check | CAUGHT | wicktap check: no mcon shape at Rect { x0: 145, y0: -85, x1: 315, y1: 85 } (template edge); no mcon shape at Rect { x0: 605, y0: -85, x1: 775, y1: 85 } (template edge) |
| 2/3 | signal_contacts | relaxed | aoi21_4 | lvs | CAUGHT | netgen: Netlists do not match. (nets 14 vs 13) |
| 2/3 | signal_contacts | relaxed | diode_8 | lvs | CAUGHT | netgen: Top level cell failed pin matching. |
| 2/3 | signal_contacts | relaxed | inv_4 | lvs | CAUGHT | netgen: Top level cell failed pin matching. (nets 10 vs 6) |
| 2/3 | signal_contacts | relaxed | nand2_4 | lvs | CAUGHT | netgen: Netlists do not match. (nets 12 vs 11) |
| 2/3 | signal_contacts | relaxed | nor2_4 | lvs | CAUGHT | netgen: Netlists do not match. (nets 12 vs 11) |
| 2/3 | signal_contacts | relaxed | oai21_4 | lvs | CAUGHT | netgen: Netlists do not match. (nets 15 vs 13) |
| 2/3 | signal_contacts | relaxed | spare_1 | lvs | CAUGHT | netgen: Top level cell failed pin matching. (nets 12 vs 11) |
| 2/3 | signal_contacts | relaxed | tiehi_2 | lvs | CAUGHT | netgen: Top level cell failed pin matching. |
| 2/3 | signal_contacts | relaxed | tielo_2 | lvs | CAUGHT | netgen: Top level cell failed pin matching. |
| 2/3 | signal_contacts | minimum | aoi21_1 | lvs | CAUGHT | netgen: Netlists do not match. (nets 12 vs 10) |
| 2/3 | signal_contacts | minimum | diode_1 | lvs | CAUGHT | netgen: Top level cell failed pin matching. |
| 2/3 | signal_contacts | minimum | inv_1 | lvs | CAUGHT | netgen: Netlists do not match. (nets 7 vs 6) |
| 2/3 | signal_contacts | minimum | nand2_1 | lvs | CAUGHT | netgen: Netlists do not match. (nets 10 vs 8) |
| 2/3 | signal_contacts | minimum | nor2_1 | lvs | CAUGHT | netgen: Top level cell failed pin matching. (nets 10 vs 8) |
| 2/3 | signal_contacts | minimum | oai21_1 | lvs | CAUGHT | netgen: Netlists do not match. (nets 11 vs 10) |
| 2/3 | signal_contacts | minimum | spare_1 | lvs | CAUGHT | netgen: Top level cell failed pin matching. (nets 12 vs 11) |
| 2/3 | signal_contacts | minimum | tiehi_1 | lvs | CAUGHT | netgen: Top level cell failed pin matching. |
| 2/3 | signal_contacts | minimum | tielo_1 | lvs | CAUGHT | netgen: Top level cell failed pin matching. |
| 2/3 | gate_contacts | relaxed | aoi21_4 | lvs | CAUGHT | netgen: Top level cell failed pin matching. (nets 16 vs 13) |
| 2/3 | gate_contacts | relaxed | decap_12 | lvs | CAUGHT | netgen: Top level cell failed pin matching. (nets 6 vs 4) |
| 2/3 | gate_contacts | relaxed | inv_4 | lvs | CAUGHT | netgen: Top level cell failed pin matching. |
| 2/3 | gate_contacts | relaxed | nand2_4 | lvs | CAUGHT | netgen: Top level cell failed pin matching. (nets 14 vs 11) |
| 2/3 | gate_contacts | relaxed | nor2_4 | lvs | CAUGHT | netgen: Top level cell failed pin matching. (nets 14 vs 11) |
| 2/3 | gate_contacts | relaxed | oai21_4 | lvs | CAUGHT | netgen: Top level cell failed pin matching. (nets 16 vs 13) |
| 2/3 | gate_contacts | relaxed | spare_1 | lvs | CAUGHT | netgen: Netlists do not match. (nets 17 vs 11) |
| 2/3 | gate_contacts | relaxed | tiehi_2 | lvs | CAUGHT | netgen: Top level cell failed pin matching. (nets 7 vs 6) |
| 2/3 | gate_contacts | relaxed | tielo_2 | lvs | CAUGHT | netgen: Netlists do not match. (nets 7 vs 6) |
| 2/3 | gate_contacts | minimum | aoi21_1 | lvs | CAUGHT | netgen: Top level cell failed pin matching. |
| 2/3 | gate_contacts | minimum | decap_3 | lvs | CAUGHT | netgen: Top level cell failed pin matching. (nets 6 vs 4) |
| 2/3 | gate_contacts | minimum | inv_1 | lvs | CAUGHT | netgen: Top level cell failed pin matching. |
| 2/3 | gate_contacts | minimum | nand2_1 | lvs | CAUGHT | netgen: Top level cell failed pin matching. |
| 2/3 | gate_contacts | minimum | nor2_1 | lvs | CAUGHT | netgen: Top level cell failed pin matching. |
| 2/3 | gate_contacts | minimum | oai21_1 | lvs | CAUGHT | netgen: Top level cell failed pin matching. |
| 2/3 | gate_contacts | minimum | spare_1 | lvs | CAUGHT | netgen: Netlists do not match. (nets 17 vs 11) |
| 2/3 | gate_contacts | minimum | tiehi_1 | lvs | CAUGHT | netgen: Top level cell failed pin matching. (nets 7 vs 6) |
| 2/3 | gate_contacts | minimum | tielo_1 | lvs | CAUGHT | netgen: Top level cell failed pin matching. (nets 7 vs 6) |
| 2/3 | ntap_contacts | relaxed | tap_2 | lvs | CAUGHT | netgen port check: orphan node 'w_n38_261#' with nwell+ndiff/nsd area (not tied to a port) |
| 2/3 | ntap_contacts | relaxed | tap_2 | magic-drc:alone | CAUGHT | Magic drc(full): 1 x nwell.4 |
| 2/3 | ntap_contacts | minimum | tap_1 | lvs | CAUGHT | netgen port check: orphan node 'w_n38_261#' with nwell+ndiff/nsd area (not tied to a port) |
| 2/3 | ntap_contacts | minimum | tap_1 | magic-drc:alone | CAUGHT | Magic drc(full): 1 x nwell.4 |
| 2/3 | ptap_contacts | relaxed | tap_2 | lvs | CAUGHT | netgen port check: substrate node 'a_29_63#' is not a port net |
| 2/3 | ptap_contacts | minimum | tap_1 | lvs | CAUGHT | netgen port check: substrate node 'a_29_63#' is not a port net |
| - | out_label | relaxed | aoi21_4 | lvs | CAUGHT | netgen: Top level cell failed pin matching. |
| - | out_label | relaxed | diode_8 | lvs | CAUGHT | netgen: Top level cell failed pin matching. |
| - | out_label | relaxed | inv_4 | lvs | CAUGHT | netgen: Top level cell failed pin matching. |
| - | out_label | relaxed | nand2_4 | lvs | CAUGHT | netgen: Top level cell failed pin matching. |
| - | out_label | relaxed | nor2_4 | lvs | CAUGHT | netgen: Top level cell failed pin matching. |
| - | out_label | relaxed | oai21_4 | lvs | CAUGHT | netgen: Top level cell failed pin matching. |
| - | out_label | relaxed | spare_1 | lvs | CAUGHT | netgen: Top level cell failed pin matching. |
| - | out_label | relaxed | tiehi_2 | lvs | CAUGHT | netgen: Top level cell failed pin matching. |
| - | out_label | relaxed | tielo_2 | lvs | CAUGHT | netgen: Top level cell failed pin matching. |
| - | out_label | minimum | aoi21_1 | lvs | CAUGHT | netgen: Top level cell failed pin matching. |
| - | out_label | minimum | diode_1 | lvs | CAUGHT | netgen: Top level cell failed pin matching. |
| - | out_label | minimum | inv_1 | lvs | CAUGHT | netgen: Top level cell failed pin matching. |
| - | out_label | minimum | nand2_1 | lvs | CAUGHT | netgen: Top level cell failed pin matching. |
| - | out_label | minimum | nor2_1 | lvs | CAUGHT | netgen: Top level cell failed pin matching. |
| - | out_label | minimum | oai21_1 | lvs | CAUGHT | netgen: Top level cell failed pin matching. |
| - | out_label | minimum | spare_1 | lvs | CAUGHT | netgen: Top level cell failed pin matching. |
| - | out_label | minimum | tiehi_1 | lvs | CAUGHT | netgen: Top level cell failed pin matching. |
| - | out_label | minimum | tielo_1 | lvs | CAUGHT | netgen: Top level cell failed pin matching. |
| 4 | one_of_pair | relaxed | aoi21_4 | redundancy | CAUGHT | redundancy: 20 single-cut connections (baseline 19); single now: diff(S/D)→li1 Y at (1.255, 0.650) |
| 4 | one_of_pair | relaxed | decap_12 | redundancy | CAUGHT | redundancy: 1 single-cut connections (baseline 0); single now: diff(S/D)→li1 VGND at (0.555, 0.455) |
| 4 | one_of_pair | relaxed | diode_8 | redundancy | CAUGHT | redundancy: 1 single-cut connections (baseline 0); single now: diff(S/D)→li1 DIODE at (1.695, 0.475) |
| 4 | one_of_pair | relaxed | inv_4 | redundancy | CAUGHT | redundancy: 1 single-cut connections (baseline 0); single now: poly→li1 A at (1.465, 1.100) |
| 4 | one_of_pair | relaxed | nand2_4 | redundancy | CAUGHT | redundancy: 15 single-cut connections (baseline 14); single now: diff(S/D)→li1 Y at (1.275, 0.650) |
| 4 | one_of_pair | relaxed | nor2_4 | redundancy | CAUGHT | redundancy: 12 single-cut connections (baseline 11); single now: diff(S/D)→li1 Y at (0.915, 0.650) |
| 4 | one_of_pair | relaxed | oai21_4 | redundancy | CAUGHT | redundancy: 19 single-cut connections (baseline 18); single now: poly→li1 A2 at (1.455, 1.100) |
| 4 | one_of_pair | relaxed | spare_1 | redundancy | CAUGHT | redundancy: 12 single-cut connections (baseline 11); single now: diff(S/D)→li1 INV_Y at (2.220, 0.650) |
| 4 | one_of_pair | relaxed | tap_2 | redundancy | CAUGHT | redundancy: 1 single-cut connections (baseline 0); single now: tap→li1 VGND at (0.545, 0.495) |
| 4 | one_of_pair | relaxed | tiehi_2 | redundancy | CAUGHT | redundancy: 1 single-cut connections (baseline 0); single now: diff(S/D)→li1 HI at (0.835, 2.085) |
| 4 | one_of_pair | relaxed | tielo_2 | redundancy | CAUGHT | redundancy: 1 single-cut connections (baseline 0); single now: diff(S/D)→li1 LO at (0.835, 0.645) |
| 7 | lef_pin_moved | relaxed | aoi21_4 | wicktap-check | CAUGHT | wicktap check: LEF pin A1 li1 Rect { x0: 1055, y0: 1100, x1: 1725, y1: 1270 } has no matching GDS pin shape and label |
| 7 | lef_pin_moved | relaxed | decap_12 | wicktap-check | CAUGHT | wicktap check: LEF pin VGND met1 Rect { x0: 50, y0: -240, x1: 5570, y1: 240 } has no matching GDS pin shape and label |
| 7 | lef_pin_moved | relaxed | diode_8 | wicktap-check | CAUGHT | wicktap check: LEF pin DIODE li1 Rect { x0: 1325, y0: 275, x1: 1995, y1: 2445 } has no matching GDS pin shape and label |
| 7 | lef_pin_moved | relaxed | fill_8 | wicktap-check | CAUGHT | wicktap check: LEF pin VGND met1 Rect { x0: 50, y0: -240, x1: 3730, y1: 240 } has no matching GDS pin shape and label |
| 7 | lef_pin_moved | relaxed | inv_4 | wicktap-check | CAUGHT | wicktap check: LEF pin A li1 Rect { x0: 1095, y0: 1100, x1: 1765, y1: 1270 } has no matching GDS pin shape and label |
| 7 | lef_pin_moved | relaxed | nand2_4 | wicktap-check | CAUGHT | wicktap check: LEF pin A li1 Rect { x0: 1155, y0: 1020, x1: 1665, y1: 1350 } has no matching GDS pin shape and label |
| 7 | lef_pin_moved | relaxed | nor2_4 | wicktap-check | CAUGHT | wicktap check: LEF pin A li1 Rect { x0: 1225, y0: 1100, x1: 1895, y1: 1270 } has no matching GDS pin shape and label |
| 7 | lef_pin_moved | relaxed | oai21_4 | wicktap-check | CAUGHT | wicktap check: LEF pin A1 li1 Rect { x0: 490, y0: 1100, x1: 820, y1: 1270 } has no matching GDS pin shape and label |
| 7 | lef_pin_moved | relaxed | spare_1 | wicktap-check | CAUGHT | wicktap check: LEF pin INV_Y li1 Rect { x0: 2190, y0: 310, x1: 2520, y1: 820 } has no matching GDS pin shape and label |
| 7 | lef_pin_moved | relaxed | tap_2 | wicktap-check | CAUGHT | wicktap check: LEF pin VGND met1 Rect { x0: 50, y0: -240, x1: 970, y1: 240 } has no matching GDS pin shape and label |
| 7 | lef_pin_moved | relaxed | tiehi_2 | wicktap-check | CAUGHT | wicktap check: LEF pin HI li1 Rect { x0: 805, y0: 1745, x1: 1135, y1: 2255 } has no matching GDS pin shape and label |
| 7 | lef_pin_moved | relaxed | tielo_2 | wicktap-check | CAUGHT | wicktap check: LEF pin LO li1 Rect { x0: 805, y0: 305, x1: 1135, y1: 815 } has no matching GDS pin shape and label |
| 7 | lef_pin_moved | minimum | aoi21_1 | wicktap-check | CAUGHT | wicktap check: LEF pin A1 li1 Rect { x0: 140, y0: 1100, x1: 470, y1: 1270 } has no matching GDS pin shape and label |
| 7 | lef_pin_moved | minimum | decap_3 | wicktap-check | CAUGHT | wicktap check: LEF pin VGND met1 Rect { x0: 50, y0: -240, x1: 1430, y1: 240 } has no matching GDS pin shape and label |
| 7 | lef_pin_moved | minimum | diode_1 | wicktap-check | CAUGHT | wicktap check: LEF pin DIODE li1 Rect { x0: 345, y0: 255, x1: 675, y1: 2465 } has no matching GDS pin shape and label |
| 7 | lef_pin_moved | minimum | fill_1 | wicktap-check | CAUGHT | wicktap check: LEF pin VGND met1 Rect { x0: 50, y0: -240, x1: 510, y1: 240 } has no matching GDS pin shape and label |
| 7 | lef_pin_moved | minimum | inv_1 | wicktap-check | CAUGHT | wicktap check: LEF pin A li1 Rect { x0: 140, y0: 1100, x1: 845, y1: 1270 } has no matching GDS pin shape and label |
| 7 | lef_pin_moved | minimum | nand2_1 | wicktap-check | CAUGHT | wicktap check: LEF pin A li1 Rect { x0: 140, y0: 1100, x1: 470, y1: 1270 } has no matching GDS pin shape and label |
| 7 | lef_pin_moved | minimum | nor2_1 | wicktap-check | CAUGHT | wicktap check: LEF pin A li1 Rect { x0: 140, y0: 1100, x1: 470, y1: 1270 } has no matching GDS pin shape and label |
| 7 | lef_pin_moved | minimum | oai21_1 | wicktap-check | CAUGHT | wicktap check: LEF pin A1 li1 Rect { x0: 140, y0: 1100, x1: 470, y1: 1270 } has no matching GDS pin shape and label |
| 7 | lef_pin_moved | minimum | spare_1 | wicktap-check | CAUGHT | wicktap check: LEF pin INV_Y li1 Rect { x0: 2245, y0: 570, x1: 2415, y1: 900 } has no matching GDS pin shape and label |
| 7 | lef_pin_moved | minimum | tap_1 | wicktap-check | CAUGHT | wicktap check: LEF pin VGND met1 Rect { x0: 50, y0: -240, x1: 510, y1: 240 } has no matching GDS pin shape and label |
| 7 | lef_pin_moved | minimum | tiehi_1 | wicktap-check | CAUGHT | wicktap check: LEF pin HI li1 Rect { x0: 785, y0: 1915, x1: 1115, y1: 2085 } has no matching GDS pin shape and label |
| 7 | lef_pin_moved | minimum | tielo_1 | wicktap-check | CAUGHT | wicktap check: LEF pin LO li1 Rect { x0: 785, y0: 475, x1: 1115, y1: 645 } has no matching GDS pin shape and label |
| - | met1_over_pin | relaxed | aoi21_4 | wicktap-check | CAUGHT | wicktap check: pin B1 has no L1M1 access spot (cell met1 within 140 nm of every via pad) |
| - | met1_over_pin | relaxed | diode_8 | wicktap-check | CAUGHT | wicktap check: pin DIODE has no L1M1 access spot (cell met1 within 140 nm of every via pad) |
| - | met1_over_pin | relaxed | inv_4 | wicktap-check | CAUGHT | wicktap check: pin A has no L1M1 access spot (cell met1 within 140 nm of every via pad) |
| - | met1_over_pin | relaxed | nor2_4 | wicktap-check | CAUGHT | wicktap check: pin A has no L1M1 access spot (cell met1 within 140 nm of every via pad) |
| - | met1_over_pin | relaxed | oai21_4 | wicktap-check | CAUGHT | wicktap check: pin B1 has no L1M1 access spot (cell met1 within 140 nm of every via pad) |
| - | met1_over_pin | relaxed | spare_1 | wicktap-check | CAUGHT | wicktap check: pin INV_Y has no L1M1 access spot (cell met1 within 140 nm of every via pad) |
| - | met1_over_pin | relaxed | tiehi_2 | wicktap-check | CAUGHT | wicktap check: pin HI has no L1M1 access spot (cell met1 within 140 nm of every via pad) |
| - | met1_over_pin | relaxed | tielo_2 | wicktap-check | CAUGHT | wicktap check: pin LO has no L1M1 access spot (cell met1 within 140 nm of every via pad) |
| - | met1_over_pin | minimum | aoi21_1 | wicktap-check | CAUGHT | wicktap check: pin A1 has no L1M1 access spot (cell met1 within 140 nm of every via pad) |
| - | met1_over_pin | minimum | diode_1 | wicktap-check | CAUGHT | wicktap check: pin DIODE has no L1M1 access spot (cell met1 within 140 nm of every via pad) |
| - | met1_over_pin | minimum | inv_1 | wicktap-check | CAUGHT | wicktap check: pin A has no L1M1 access spot (cell met1 within 140 nm of every via pad) |
| - | met1_over_pin | minimum | nand2_1 | wicktap-check | CAUGHT | wicktap check: pin A has no L1M1 access spot (cell met1 within 140 nm of every via pad) |
| - | met1_over_pin | minimum | nor2_1 | wicktap-check | CAUGHT | wicktap check: pin A has no L1M1 access spot (cell met1 within 140 nm of every via pad) |
| - | met1_over_pin | minimum | oai21_1 | wicktap-check | CAUGHT | wicktap check: pin A1 has no L1M1 access spot (cell met1 within 140 nm of every via pad) |
| - | met1_over_pin | minimum | spare_1 | wicktap-check | CAUGHT | wicktap check: pin INV_Y has no L1M1 access spot (cell met1 within 140 nm of every via pad) |
| - | met1_over_pin | minimum | tiehi_1 | wicktap-check | CAUGHT | wicktap check: pin HI has no L1M1 access spot (cell met1 within 140 nm of every via pad) |
| - | met1_over_pin | minimum | tielo_1 | wicktap-check | CAUGHT | wicktap check: pin LO has no L1M1 access spot (cell met1 within 140 nm of every via pad) |
| 9 | lef_edited | relaxed | aoi21_4 | wicktap-check | CAUGHT | wicktap check: LEF SIZE Some(("6.900", "2.720")) differs from the GDS areaid box ("6.440", "2.720") |
| 9 | lef_edited | relaxed | decap_12 | wicktap-check | CAUGHT | wicktap check: LEF SIZE Some(("5.980", "2.720")) differs from the GDS areaid box ("5.520", "2.720") |
| 9 | lef_edited | relaxed | diode_8 | wicktap-check | CAUGHT | wicktap check: LEF SIZE Some(("3.680", "2.720")) differs from the GDS areaid box ("3.220", "2.720") |
| 9 | lef_edited | relaxed | fill_8 | wicktap-check | CAUGHT | wicktap check: LEF SIZE Some(("4.140", "2.720")) differs from the GDS areaid box ("3.680", "2.720") |
| 9 | lef_edited | relaxed | inv_4 | wicktap-check | CAUGHT | wicktap check: LEF SIZE Some(("3.220", "2.720")) differs from the GDS areaid box ("2.760", "2.720") |
| 9 | lef_edited | relaxed | nand2_4 | wicktap-check | CAUGHT | wicktap check: LEF SIZE Some(("5.060", "2.720")) differs from the GDS areaid box ("4.600", "2.720") |
| 9 | lef_edited | relaxed | nor2_4 | wicktap-check | CAUGHT | wicktap check: LEF SIZE Some(("5.520", "2.720")) differs from the GDS areaid box ("5.060", "2.720") |
| 9 | lef_edited | relaxed | oai21_4 | wicktap-check | CAUGHT | wicktap check: LEF SIZE Some(("7.360", "2.720")) differs from the GDS areaid box ("6.900", "2.720") |
| 9 | lef_edited | relaxed | spare_1 | wicktap-check | CAUGHT | wicktap check: LEF SIZE Some(("7.820", "2.720")) differs from the GDS areaid box ("7.360", "2.720") |
| 9 | lef_edited | relaxed | tap_2 | wicktap-check | CAUGHT | wicktap check: LEF SIZE Some(("1.380", "2.720")) differs from the GDS areaid box ("0.920", "2.720") |
| 9 | lef_edited | relaxed | tiehi_2 | wicktap-check | CAUGHT | wicktap check: LEF SIZE Some(("2.300", "2.720")) differs from the GDS areaid box ("1.840", "2.720") |
| 9 | lef_edited | relaxed | tielo_2 | wicktap-check | CAUGHT | wicktap check: LEF SIZE Some(("2.300", "2.720")) differs from the GDS areaid box ("1.840", "2.720") |
| 9 | lef_edited | minimum | aoi21_1 | wicktap-check | CAUGHT | wicktap check: LEF SIZE Some(("2.760", "2.720")) differs from the GDS areaid box ("2.300", "2.720") |
| 9 | lef_edited | minimum | decap_3 | wicktap-check | CAUGHT | wicktap check: LEF SIZE Some(("1.840", "2.720")) differs from the GDS areaid box ("1.380", "2.720") |
| 9 | lef_edited | minimum | diode_1 | wicktap-check | CAUGHT | wicktap check: LEF SIZE Some(("1.380", "2.720")) differs from the GDS areaid box ("0.920", "2.720") |
| 9 | lef_edited | minimum | fill_1 | wicktap-check | CAUGHT | wicktap check: LEF SIZE Some(("0.920", "2.720")) differs from the GDS areaid box ("0.460", "2.720") |
| 9 | lef_edited | minimum | inv_1 | wicktap-check | CAUGHT | wicktap check: LEF SIZE Some(("1.840", "2.720")) differs from the GDS areaid box ("1.380", "2.720") |
| 9 | lef_edited | minimum | nand2_1 | wicktap-check | CAUGHT | wicktap check: LEF SIZE Some(("1.840", "2.720")) differs from the GDS areaid box ("1.380", "2.720") |
| 9 | lef_edited | minimum | nor2_1 | wicktap-check | CAUGHT | wicktap check: LEF SIZE Some(("1.840", "2.720")) differs from the GDS areaid box ("1.380", "2.720") |
| 9 | lef_edited | minimum | oai21_1 | wicktap-check | CAUGHT | wicktap check: LEF SIZE Some(("2.760", "2.720")) differs from the GDS areaid box ("2.300", "2.720") |
| 9 | lef_edited | minimum | spare_1 | wicktap-check | CAUGHT | wicktap check: LEF SIZE Some(("6.900", "2.720")) differs from the GDS areaid box ("6.440", "2.720") |
| 9 | lef_edited | minimum | tap_1 | wicktap-check | CAUGHT | wicktap check: LEF SIZE Some(("0.920", "2.720")) differs from the GDS areaid box ("0.460", "2.720") |
| 9 | lef_edited | minimum | tiehi_1 | wicktap-check | CAUGHT | wicktap check: LEF SIZE Some(("1.840", "2.720")) differs from the GDS areaid box ("1.380", "2.720") |
| 9 | lef_edited | minimum | tielo_1 | wicktap-check | CAUGHT | wicktap check: LEF SIZE Some(("1.840", "2.720")) differs from the GDS areaid box ("1.380", "2.720") |
| - | ref_ports_swapped | relaxed | aoi21_4 | lvs | CAUGHT | netgen: Circuits match uniquely. (vs wicktap__aoi21_4.cdl, finger by finger) |
| - | ref_ports_swapped | relaxed | decap_12 | lvs | CAUGHT | netgen: Circuits match uniquely. (vs wicktap__decap_12.cdl, finger by finger) |
| - | ref_ports_swapped | relaxed | diode_8 | lvs | CAUGHT | netgen: Circuits match uniquely. (vs wicktap__diode_8.cdl, finger by finger) |
| - | ref_ports_swapped | relaxed | fill_8 | lvs | CAUGHT | netgen port check: port order: the extraction (VGND VNB VPB VPWR) differs from the reference .SUBCKT (VNB VGND VPB VPWR): VGND, VNB out of place |
| - | ref_ports_swapped | relaxed | inv_4 | lvs | CAUGHT | netgen: Circuits match uniquely. (vs wicktap__inv_4.cdl, finger by finger) |
| - | ref_ports_swapped | relaxed | nand2_4 | lvs | CAUGHT | netgen: Circuits match uniquely. (vs wicktap__nand2_4.cdl, finger by finger) |
| - | ref_ports_swapped | relaxed | nor2_4 | lvs | CAUGHT | netgen: Circuits match uniquely. (vs wicktap__nor2_4.cdl, finger by finger) |
| - | ref_ports_swapped | relaxed | oai21_4 | lvs | CAUGHT | netgen: Circuits match uniquely. (vs wicktap__oai21_4.cdl, finger by finger) |
| - | ref_ports_swapped | relaxed | spare_1 | lvs | CAUGHT | netgen: Circuits match uniquely. (vs wicktap__spare_1.cdl, finger by finger) |
| - | ref_ports_swapped | relaxed | tap_2 | lvs | CAUGHT | netgen port check: port order: the extraction (VGND VPWR) differs from the reference .SUBCKT (VPWR VGND): VGND, VPWR out of place |
| - | ref_ports_swapped | relaxed | tiehi_2 | lvs | CAUGHT | netgen: Circuits match uniquely. (vs wicktap__tiehi_2.cdl, finger by finger) |
| - | ref_ports_swapped | relaxed | tielo_2 | lvs | CAUGHT | netgen: Circuits match uniquely. (vs wicktap__tielo_2.cdl, finger by finger) |
| - | ref_ports_swapped | minimum | aoi21_1 | lvs | CAUGHT | netgen: Circuits match uniquely. (vs wicktap__aoi21_1.cdl, finger by finger) |
| - | ref_ports_swapped | minimum | decap_3 | lvs | CAUGHT | netgen: Circuits match uniquely. (vs wicktap__decap_3.cdl, finger by finger) |
| - | ref_ports_swapped | minimum | diode_1 | lvs | CAUGHT | netgen: Circuits match uniquely. (vs wicktap__diode_1.cdl, finger by finger) |
| - | ref_ports_swapped | minimum | fill_1 | lvs | CAUGHT | netgen port check: port order: the extraction (VGND VNB VPB VPWR) differs from the reference .SUBCKT (VNB VGND VPB VPWR): VGND, VNB out of place |
| - | ref_ports_swapped | minimum | inv_1 | lvs | CAUGHT | netgen: Circuits match uniquely. (vs wicktap__inv_1.cdl, finger by finger) |
| - | ref_ports_swapped | minimum | nand2_1 | lvs | CAUGHT | netgen: Circuits match uniquely. (vs wicktap__nand2_1.cdl, finger by finger) |
| - | ref_ports_swapped | minimum | nor2_1 | lvs | CAUGHT | netgen: Circuits match uniquely. (vs wicktap__nor2_1.cdl, finger by finger) |
| - | ref_ports_swapped | minimum | oai21_1 | lvs | CAUGHT | netgen: Circuits match uniquely. (vs wicktap__oai21_1.cdl, finger by finger) |
| - | ref_ports_swapped | minimum | spare_1 | lvs | CAUGHT | netgen: Circuits match uniquely. (vs wicktap__spare_1.cdl, finger by finger) |
| - | ref_ports_swapped | minimum | tap_1 | lvs | CAUGHT | netgen port check: port order: the extraction (VGND VPWR) differs from the reference .SUBCKT (VPWR VGND): VGND, VPWR out of place |
| - | ref_ports_swapped | minimum | tiehi_1 | lvs | CAUGHT | netgen: Circuits match uniquely. (vs wicktap__tiehi_1.cdl, finger by finger) |
| - | ref_ports_swapped | minimum | tielo_1 | lvs | CAUGHT | netgen: Circuits match uniquely. (vs wicktap__tielo_1.cdl, finger by finger) |
| - | verilog_ports_swapped | relaxed | aoi21_4 | lvs | CAUGHT | netgen: Circuits match uniquely. (vs wicktap__aoi21_4.cdl, finger by finger) |
| - | verilog_ports_swapped | relaxed | decap_12 | lvs | CAUGHT | netgen: Circuits match uniquely. (vs wicktap__decap_12.relaxed.cdl, finger by finger) |
| - | verilog_ports_swapped | relaxed | diode_8 | lvs | CAUGHT | netgen: Circuits match uniquely. (vs wicktap__diode_8.cdl, finger by finger) |
| - | verilog_ports_swapped | relaxed | fill_8 | lvs | CAUGHT | netgen port check: port order: the verilog view (VNB VGND VPB VPWR) differs from the reference .SUBCKT (VGND VNB VPB VPWR): VNB, VGND out of place |
| - | verilog_ports_swapped | relaxed | inv_4 | lvs | CAUGHT | netgen: Circuits match uniquely. (vs wicktap__inv_4.cdl, finger by finger) |
| - | verilog_ports_swapped | relaxed | nand2_4 | lvs | CAUGHT | netgen: Circuits match uniquely. (vs wicktap__nand2_4.cdl, finger by finger) |
| - | verilog_ports_swapped | relaxed | nor2_4 | lvs | CAUGHT | netgen: Circuits match uniquely. (vs wicktap__nor2_4.relaxed.cdl, finger by finger) |
| - | verilog_ports_swapped | relaxed | oai21_4 | lvs | CAUGHT | netgen: Circuits match uniquely. (vs wicktap__oai21_4.cdl, finger by finger) |
| - | verilog_ports_swapped | relaxed | spare_1 | lvs | CAUGHT | netgen: Circuits match uniquely. (vs wicktap__spare_1.cdl, finger by finger) |
| - | verilog_ports_swapped | relaxed | tap_2 | lvs | CAUGHT | netgen port check: port order: the verilog view (VPWR VGND) differs from the reference .SUBCKT (VGND VPWR): VPWR, VGND out of place |
| - | verilog_ports_swapped | relaxed | tiehi_2 | lvs | CAUGHT | netgen: Circuits match uniquely. (vs wicktap__tiehi_2.cdl, finger by finger) |
| - | verilog_ports_swapped | relaxed | tielo_2 | lvs | CAUGHT | netgen: Circuits match uniquely. (vs wicktap__tielo_2.cdl, finger by finger) |
| - | verilog_ports_swapped | minimum | aoi21_1 | lvs | CAUGHT | netgen: Circuits match uniquely. (vs wicktap__aoi21_1.cdl, finger by finger) |
| - | verilog_ports_swapped | minimum | decap_3 | lvs | CAUGHT | netgen: Circuits match uniquely. (vs wicktap__decap_3.cdl, finger by finger) |
| - | verilog_ports_swapped | minimum | diode_1 | lvs | CAUGHT | netgen: Circuits match uniquely. (vs wicktap__diode_1.cdl, finger by finger) |
| - | verilog_ports_swapped | minimum | fill_1 | lvs | CAUGHT | netgen port check: port order: the verilog view (VNB VGND VPB VPWR) differs from the reference .SUBCKT (VGND VNB VPB VPWR): VNB, VGND out of place |
| - | verilog_ports_swapped | minimum | inv_1 | lvs | CAUGHT | netgen: Circuits match uniquely. (vs wicktap__inv_1.cdl, finger by finger) |
| - | verilog_ports_swapped | minimum | nand2_1 | lvs | CAUGHT | netgen: Circuits match uniquely. (vs wicktap__nand2_1.cdl, finger by finger) |
| - | verilog_ports_swapped | minimum | nor2_1 | lvs | CAUGHT | netgen: Circuits match uniquely. (vs wicktap__nor2_1.cdl, finger by finger) |
| - | verilog_ports_swapped | minimum | oai21_1 | lvs | CAUGHT | netgen: Circuits match uniquely. (vs wicktap__oai21_1.cdl, finger by finger) |
| - | verilog_ports_swapped | minimum | spare_1 | lvs | CAUGHT | netgen: Circuits match uniquely. (vs wicktap__spare_1.cdl, finger by finger) |
| - | verilog_ports_swapped | minimum | tap_1 | lvs | CAUGHT | netgen port check: port order: the verilog view (VPWR VGND) differs from the reference .SUBCKT (VGND VPWR): VPWR, VGND out of place |
| - | verilog_ports_swapped | minimum | tiehi_1 | lvs | CAUGHT | netgen: Circuits match uniquely. (vs wicktap__tiehi_1.cdl, finger by finger) |
| - | verilog_ports_swapped | minimum | tielo_1 | lvs | CAUGHT | netgen: Circuits match uniquely. (vs wicktap__tielo_1.cdl, finger by finger) |
| - | lef_pins_swapped | relaxed | aoi21_4 | lvs | CAUGHT | netgen: Circuits match uniquely. (vs wicktap__aoi21_4.cdl, finger by finger) |
| - | lef_pins_swapped | relaxed | decap_12 | lvs | CAUGHT | netgen: Circuits match uniquely. (vs wicktap__decap_12.relaxed.cdl, finger by finger) |
| - | lef_pins_swapped | relaxed | diode_8 | lvs | CAUGHT | netgen: Circuits match uniquely. (vs wicktap__diode_8.cdl, finger by finger) |
| - | lef_pins_swapped | relaxed | fill_8 | lvs | CAUGHT | netgen port check: port order: the lef view (VNB VGND VPB VPWR) differs from the reference .SUBCKT (VGND VNB VPB VPWR): VNB, VGND out of place |
| - | lef_pins_swapped | relaxed | inv_4 | lvs | CAUGHT | netgen: Circuits match uniquely. (vs wicktap__inv_4.cdl, finger by finger) |
| - | lef_pins_swapped | relaxed | nand2_4 | lvs | CAUGHT | netgen: Circuits match uniquely. (vs wicktap__nand2_4.cdl, finger by finger) |
| - | lef_pins_swapped | relaxed | nor2_4 | lvs | CAUGHT | netgen: Circuits match uniquely. (vs wicktap__nor2_4.relaxed.cdl, finger by finger) |
| - | lef_pins_swapped | relaxed | oai21_4 | lvs | CAUGHT | netgen: Circuits match uniquely. (vs wicktap__oai21_4.cdl, finger by finger) |
| - | lef_pins_swapped | relaxed | spare_1 | lvs | CAUGHT | netgen: Circuits match uniquely. (vs wicktap__spare_1.cdl, finger by finger) |
| - | lef_pins_swapped | relaxed | tap_2 | lvs | CAUGHT | netgen port check: port order: the lef view (VPWR VGND) differs from the reference .SUBCKT (VGND VPWR): VPWR, VGND out of place |
| - | lef_pins_swapped | relaxed | tiehi_2 | lvs | CAUGHT | netgen: Circuits match uniquely. (vs wicktap__tiehi_2.cdl, finger by finger) |
| - | lef_pins_swapped | relaxed | tielo_2 | lvs | CAUGHT | netgen: Circuits match uniquely. (vs wicktap__tielo_2.cdl, finger by finger) |
| - | lef_pins_swapped | minimum | aoi21_1 | lvs | CAUGHT | netgen: Circuits match uniquely. (vs wicktap__aoi21_1.cdl, finger by finger) |
| - | lef_pins_swapped | minimum | decap_3 | lvs | CAUGHT | netgen: Circuits match uniquely. (vs wicktap__decap_3.cdl, finger by finger) |
| - | lef_pins_swapped | minimum | diode_1 | lvs | CAUGHT | netgen: Circuits match uniquely. (vs wicktap__diode_1.cdl, finger by finger) |
| - | lef_pins_swapped | minimum | fill_1 | lvs | CAUGHT | netgen port check: port order: the lef view (VNB VGND VPB VPWR) differs from the reference .SUBCKT (VGND VNB VPB VPWR): VNB, VGND out of place |
| - | lef_pins_swapped | minimum | inv_1 | lvs | CAUGHT | netgen: Circuits match uniquely. (vs wicktap__inv_1.cdl, finger by finger) |
| - | lef_pins_swapped | minimum | nand2_1 | lvs | CAUGHT | netgen: Circuits match uniquely. (vs wicktap__nand2_1.cdl, finger by finger) |
| - | lef_pins_swapped | minimum | nor2_1 | lvs | CAUGHT | netgen: Circuits match uniquely. (vs wicktap__nor2_1.cdl, finger by finger) |
| - | lef_pins_swapped | minimum | oai21_1 | lvs | CAUGHT | netgen: Circuits match uniquely. (vs wicktap__oai21_1.cdl, finger by finger) |
| - | lef_pins_swapped | minimum | spare_1 | lvs | CAUGHT | netgen: Circuits match uniquely. (vs wicktap__spare_1.cdl, finger by finger) |
| - | lef_pins_swapped | minimum | tap_1 | lvs | CAUGHT | netgen port check: port order: the lef view (VPWR VGND) differs from the reference .SUBCKT (VGND VPWR): VPWR, VGND out of place |
| - | lef_pins_swapped | minimum | tiehi_1 | lvs | CAUGHT | netgen: Circuits match uniquely. (vs wicktap__tiehi_1.cdl, finger by finger) |
| - | lef_pins_swapped | minimum | tielo_1 | lvs | CAUGHT | netgen: Circuits match uniquely. (vs wicktap__tielo_1.cdl, finger by finger) |
| - | lef_pin_kind | relaxed | aoi21_4 | lvs | CAUGHT | netgen: Circuits match uniquely. (vs wicktap__aoi21_4.cdl, finger by finger) |
| - | lef_pin_kind | relaxed | decap_12 | lvs | CAUGHT | netgen: Circuits match uniquely. (vs wicktap__decap_12.relaxed.cdl, finger by finger) |
| - | lef_pin_kind | relaxed | diode_8 | lvs | CAUGHT | netgen: Circuits match uniquely. (vs wicktap__diode_8.cdl, finger by finger) |
| - | lef_pin_kind | relaxed | fill_8 | lvs | CAUGHT | netgen port check: port VGND use differs: lef POWER, verilog GROUND |
| - | lef_pin_kind | relaxed | inv_4 | lvs | CAUGHT | netgen: Circuits match uniquely. (vs wicktap__inv_4.cdl, finger by finger) |
| - | lef_pin_kind | relaxed | nand2_4 | lvs | CAUGHT | netgen: Circuits match uniquely. (vs wicktap__nand2_4.cdl, finger by finger) |
| - | lef_pin_kind | relaxed | nor2_4 | lvs | CAUGHT | netgen: Circuits match uniquely. (vs wicktap__nor2_4.relaxed.cdl, finger by finger) |
| - | lef_pin_kind | relaxed | oai21_4 | lvs | CAUGHT | netgen: Circuits match uniquely. (vs wicktap__oai21_4.cdl, finger by finger) |
| - | lef_pin_kind | relaxed | spare_1 | lvs | CAUGHT | netgen: Circuits match uniquely. (vs wicktap__spare_1.cdl, finger by finger) |
| - | lef_pin_kind | relaxed | tap_2 | lvs | CAUGHT | netgen port check: port VGND use differs: lef POWER, verilog GROUND |
| - | lef_pin_kind | relaxed | tiehi_2 | lvs | CAUGHT | netgen: Circuits match uniquely. (vs wicktap__tiehi_2.cdl, finger by finger) |
| - | lef_pin_kind | relaxed | tielo_2 | lvs | CAUGHT | netgen: Circuits match uniquely. (vs wicktap__tielo_2.cdl, finger by finger) |
| - | lef_pin_kind | minimum | aoi21_1 | lvs | CAUGHT | netgen: Circuits match uniquely. (vs wicktap__aoi21_1.cdl, finger by finger) |
| - | lef_pin_kind | minimum | decap_3 | lvs | CAUGHT | netgen: Circuits match uniquely. (vs wicktap__decap_3.cdl, finger by finger) |
| - | lef_pin_kind | minimum | diode_1 | lvs | CAUGHT | netgen: Circuits match uniquely. (vs wicktap__diode_1.cdl, finger by finger) |
| - | lef_pin_kind | minimum | fill_1 | lvs | CAUGHT | netgen port check: port VGND use differs: lef POWER, verilog GROUND |
| - | lef_pin_kind | minimum | inv_1 | lvs | CAUGHT | netgen: Circuits match uniquely. (vs wicktap__inv_1.cdl, finger by finger) |
| - | lef_pin_kind | minimum | nand2_1 | lvs | CAUGHT | netgen: Circuits match uniquely. (vs wicktap__nand2_1.cdl, finger by finger) |
| - | lef_pin_kind | minimum | nor2_1 | lvs | CAUGHT | netgen: Circuits match uniquely. (vs wicktap__nor2_1.cdl, finger by finger) |
| - | lef_pin_kind | minimum | oai21_1 | lvs | CAUGHT | netgen: Circuits match uniquely. (vs wicktap__oai21_1.cdl, finger by finger) |
| - | lef_pin_kind | minimum | spare_1 | lvs | CAUGHT | netgen: Circuits match uniquely. (vs wicktap__spare_1.cdl, finger by finger) |
| - | lef_pin_kind | minimum | tap_1 | lvs | CAUGHT | netgen port check: port VGND use differs: lef POWER, verilog GROUND |
| - | lef_pin_kind | minimum | tiehi_1 | lvs | CAUGHT | netgen: Circuits match uniquely. (vs wicktap__tiehi_1.cdl, finger by finger) |
| - | lef_pin_kind | minimum | tielo_1 | lvs | CAUGHT | netgen: Circuits match uniquely. (vs wicktap__tielo_1.cdl, finger by finger) |
| - | mag_contact | relaxed | aoi21_4 | mag-view | CAUGHT | mag view: xor licon: .mag and GDS differ by 0.0289 um2 in (1.255,0.310;1.425,0.480) |
| - | mag_contact | relaxed | decap_12 | mag-view | CAUGHT | mag view: xor licon: .mag and GDS differ by 0.0289 um2 in (0.215,0.455;0.385,0.625) |
| - | mag_contact | relaxed | inv_4 | mag-view | CAUGHT | mag view: xor licon: .mag and GDS differ by 0.0289 um2 in (0.785,0.310;0.955,0.480) |
| - | mag_contact | relaxed | nand2_4 | mag-view | CAUGHT | mag view: xor licon: .mag and GDS differ by 0.0289 um2 in (1.275,0.310;1.445,0.480) |
| - | mag_contact | relaxed | nor2_4 | mag-view | CAUGHT | mag view: xor licon: .mag and GDS differ by 0.0289 um2 in (0.915,0.310;1.085,0.480) |
| - | mag_contact | relaxed | oai21_4 | mag-view | CAUGHT | mag view: xor licon: .mag and GDS differ by 0.0289 um2 in (4.675,0.310;4.845,0.480) |
| - | mag_contact | relaxed | spare_1 | mag-view | CAUGHT | mag view: xor licon: .mag and GDS differ by 0.0289 um2 in (2.220,0.310;2.390,0.480) |
| - | mag_contact | relaxed | tap_2 | mag-view | CAUGHT | mag view: xor licon: .mag and GDS differ by 0.0289 um2 in (0.205,0.495;0.375,0.665) |
| - | mag_contact | relaxed | tiehi_2 | mag-view | CAUGHT | mag view: xor licon: .mag and GDS differ by 0.0289 um2 in (0.835,1.745;1.005,1.915) |
| - | mag_contact | relaxed | tielo_2 | mag-view | CAUGHT | mag view: xor licon: .mag and GDS differ by 0.0289 um2 in (0.835,0.305;1.005,0.475) |
| - | mag_contact | minimum | aoi21_1 | mag-view | CAUGHT | mag view: xor licon: .mag and GDS differ by 0.0289 um2 in (0.235,0.650;0.405,0.820) |
| - | mag_contact | minimum | decap_3 | mag-view | CAUGHT | mag view: xor licon: .mag and GDS differ by 0.0289 um2 in (0.175,0.475;0.345,0.645) |
| - | mag_contact | minimum | inv_1 | mag-view | CAUGHT | mag view: xor licon: .mag and GDS differ by 0.0289 um2 in (0.815,0.650;0.985,0.820) |
| - | mag_contact | minimum | nand2_1 | mag-view | CAUGHT | mag view: xor licon: .mag and GDS differ by 0.0289 um2 in (0.185,0.650;0.355,0.820) |
| - | mag_contact | minimum | nor2_1 | mag-view | CAUGHT | mag view: xor licon: .mag and GDS differ by 0.0289 um2 in (0.185,0.650;0.355,0.820) |
| - | mag_contact | minimum | oai21_1 | mag-view | CAUGHT | mag view: xor licon: .mag and GDS differ by 0.0289 um2 in (1.815,0.650;1.985,0.820) |
| - | mag_contact | minimum | spare_1 | mag-view | CAUGHT | mag view: xor licon: .mag and GDS differ by 0.0289 um2 in (2.195,0.650;2.365,0.820) |
| - | mag_contact | minimum | tap_1 | mag-view | CAUGHT | mag view: xor licon: .mag and GDS differ by 0.0289 um2 in (0.145,0.495;0.315,0.665) |
| - | mag_contact | minimum | tiehi_1 | mag-view | CAUGHT | mag view: xor licon: .mag and GDS differ by 0.0289 um2 in (0.815,1.915;0.985,2.085) |
| - | mag_contact | minimum | tielo_1 | mag-view | CAUGHT | mag view: xor licon: .mag and GDS differ by 0.0289 um2 in (0.815,0.475;0.985,0.645) |
| - | mag_ports_swapped | relaxed | aoi21_4 | mag-view | CAUGHT | mag view: lvs(netgen): port order: the extraction (A2 A1 B1 Y VGND VNB VPB VPWR) differs from the reference .SUBCKT (A1 A2 B1 Y VGND VNB VPB VPWR): A2, A1 out of place |
| - | mag_ports_swapped | relaxed | decap_12 | mag-view | CAUGHT | mag view: lvs(netgen): port order: the extraction (VNB VGND VPB VPWR) differs from the reference .SUBCKT (VGND VNB VPB VPWR): VNB, VGND out of place |
| - | mag_ports_swapped | relaxed | diode_8 | mag-view | CAUGHT | mag view: lvs(netgen): port order: the extraction (VGND DIODE VNB VPB VPWR) differs from the reference .SUBCKT (DIODE VGND VNB VPB VPWR): VGND, DIODE out of place |
| - | mag_ports_swapped | relaxed | fill_8 | mag-view | CAUGHT | mag view: lvs(ports): port order: the extraction (VNB VGND VPB VPWR) differs from the reference .SUBCKT (VGND VNB VPB VPWR): VNB, VGND out of place |
| - | mag_ports_swapped | relaxed | inv_4 | mag-view | CAUGHT | mag view: lvs(netgen): port order: the extraction (Y A VGND VNB VPB VPWR) differs from the reference .SUBCKT (A Y VGND VNB VPB VPWR): Y, A out of place |
| - | mag_ports_swapped | relaxed | nand2_4 | mag-view | CAUGHT | mag view: lvs(netgen): port order: the extraction (B A Y VGND VNB VPB VPWR) differs from the reference .SUBCKT (A B Y VGND VNB VPB VPWR): B, A out of place |
| - | mag_ports_swapped | relaxed | nor2_4 | mag-view | CAUGHT | mag view: lvs(netgen): port order: the extraction (B A Y VGND VNB VPB VPWR) differs from the reference .SUBCKT (A B Y VGND VNB VPB VPWR): B, A out of place |
| - | mag_ports_swapped | relaxed | oai21_4 | mag-view | CAUGHT | mag view: lvs(netgen): port order: the extraction (A2 A1 B1 Y VGND VNB VPB VPWR) differs from the reference .SUBCKT (A1 A2 B1 Y VGND VNB VPB VPWR): A2, A1 out of place |
| - | mag_ports_swapped | relaxed | spare_1 | mag-view | CAUGHT | mag view: lvs(netgen): port order: the extraction (NAND2_Y INV_Y NOR2_Y VGND VNB VPB VPWR) differs from the reference .SUBCKT (INV_Y NAND2_Y NOR2_Y VGND VNB VPB VPWR): NAND2_Y, INV_Y out of place |
| - | mag_ports_swapped | relaxed | tap_2 | mag-view | CAUGHT | mag view: lvs(ports): port order: the extraction (VPWR VGND) differs from the reference .SUBCKT (VGND VPWR): VPWR, VGND out of place |
| - | mag_ports_swapped | relaxed | tiehi_2 | mag-view | CAUGHT | mag view: lvs(netgen): port order: the extraction (VGND HI VNB VPB VPWR) differs from the reference .SUBCKT (HI VGND VNB VPB VPWR): VGND, HI out of place |
| - | mag_ports_swapped | relaxed | tielo_2 | mag-view | CAUGHT | mag view: lvs(netgen): port order: the extraction (VGND LO VNB VPB VPWR) differs from the reference .SUBCKT (LO VGND VNB VPB VPWR): VGND, LO out of place |
| - | mag_ports_swapped | minimum | aoi21_1 | mag-view | CAUGHT | mag view: lvs(netgen): port order: the extraction (A2 A1 B1 Y VGND VNB VPB VPWR) differs from the reference .SUBCKT (A1 A2 B1 Y VGND VNB VPB VPWR): A2, A1 out of place |
| - | mag_ports_swapped | minimum | decap_3 | mag-view | CAUGHT | mag view: lvs(netgen): port order: the extraction (VNB VGND VPB VPWR) differs from the reference .SUBCKT (VGND VNB VPB VPWR): VNB, VGND out of place |
| - | mag_ports_swapped | minimum | diode_1 | mag-view | CAUGHT | mag view: lvs(netgen): port order: the extraction (VGND DIODE VNB VPB VPWR) differs from the reference .SUBCKT (DIODE VGND VNB VPB VPWR): VGND, DIODE out of place |
| - | mag_ports_swapped | minimum | fill_1 | mag-view | CAUGHT | mag view: lvs(ports): port order: the extraction (VNB VGND VPB VPWR) differs from the reference .SUBCKT (VGND VNB VPB VPWR): VNB, VGND out of place |
| - | mag_ports_swapped | minimum | inv_1 | mag-view | CAUGHT | mag view: lvs(netgen): port order: the extraction (Y A VGND VNB VPB VPWR) differs from the reference .SUBCKT (A Y VGND VNB VPB VPWR): Y, A out of place |
| - | mag_ports_swapped | minimum | nand2_1 | mag-view | CAUGHT | mag view: lvs(netgen): port order: the extraction (B A Y VGND VNB VPB VPWR) differs from the reference .SUBCKT (A B Y VGND VNB VPB VPWR): B, A out of place |
| - | mag_ports_swapped | minimum | nor2_1 | mag-view | CAUGHT | mag view: lvs(netgen): port order: the extraction (B A Y VGND VNB VPB VPWR) differs from the reference .SUBCKT (A B Y VGND VNB VPB VPWR): B, A out of place |
| - | mag_ports_swapped | minimum | oai21_1 | mag-view | CAUGHT | mag view: lvs(netgen): port order: the extraction (A2 A1 B1 Y VGND VNB VPB VPWR) differs from the reference .SUBCKT (A1 A2 B1 Y VGND VNB VPB VPWR): A2, A1 out of place |
| - | mag_ports_swapped | minimum | spare_1 | mag-view | CAUGHT | mag view: lvs(netgen): port order: the extraction (NAND2_Y INV_Y NOR2_Y VGND VNB VPB VPWR) differs from the reference .SUBCKT (INV_Y NAND2_Y NOR2_Y VGND VNB VPB VPWR): NAND2_Y, INV_Y out of place |
| - | mag_ports_swapped | minimum | tap_1 | mag-view | CAUGHT | mag view: lvs(ports): port order: the extraction (VPWR VGND) differs from the reference .SUBCKT (VGND VPWR): VPWR, VGND out of place |
| - | mag_ports_swapped | minimum | tiehi_1 | mag-view | CAUGHT | mag view: lvs(netgen): port order: the extraction (VGND HI VNB VPB VPWR) differs from the reference .SUBCKT (HI VGND VNB VPB VPWR): VGND, HI out of place |
| - | mag_ports_swapped | minimum | tielo_1 | mag-view | CAUGHT | mag view: lvs(netgen): port order: the extraction (VGND LO VNB VPB VPWR) differs from the reference .SUBCKT (LO VGND VNB VPB VPWR): VGND, LO out of place |
| - | mag_locali | relaxed | aoi21_4 | mag-view | CAUGHT | mag view: xor li1: .mag and GDS differ by 0.0008 um2 in (4.715,0.810;4.795,0.820) |
| - | mag_locali | relaxed | decap_12 | mag-view | CAUGHT | mag view: xor li1: .mag and GDS differ by 0.0102 um2 in (4.795,1.065;4.855,1.235) |
| - | mag_locali | relaxed | diode_8 | mag-view | CAUGHT | mag view: xor li1: .mag and GDS differ by 0.0289 um2 in (1.525,0.475;1.695,0.645) |
| - | mag_locali | relaxed | fill_8 | mag-view | CAUGHT | mag view: xor li1: .mag and GDS differ by 0.0246 um2 in (0.000,2.635;0.145,2.805) |
| - | mag_locali | relaxed | inv_4 | mag-view | CAUGHT | mag view: xor li1: .mag and GDS differ by 0.0119 um2 in (2.295,0.820;2.465,0.890) |
| - | mag_locali | relaxed | nand2_4 | mag-view | CAUGHT | mag view: xor li1: .mag and GDS differ by 0.0064 um2 in (1.965,1.190;2.045,1.270) |
| - | mag_locali | relaxed | nor2_4 | mag-view | CAUGHT | mag view: xor li1: .mag and GDS differ by 0.0119 um2 in (0.425,0.820;0.595,0.890) |
| - | mag_locali | relaxed | oai21_4 | mag-view | CAUGHT | mag view: xor li1: .mag and GDS differ by 0.0128 um2 in (4.300,0.650;4.380,0.810) |
| - | mag_locali | relaxed | spare_1 | mag-view | CAUGHT | mag view: xor li1: .mag and GDS differ by 0.0119 um2 in (6.755,0.820;6.925,0.890) |
| - | mag_locali | relaxed | tap_2 | mag-view | CAUGHT | mag view: xor li1: .mag and GDS differ by 0.0136 um2 in (0.375,1.625;0.545,1.705) |
| - | mag_locali | relaxed | tiehi_2 | mag-view | CAUGHT | mag view: xor li1: .mag and GDS differ by 0.0136 um2 in (0.285,1.100;0.365,1.270) |
| - | mag_locali | relaxed | tielo_2 | mag-view | CAUGHT | mag view: xor li1: .mag and GDS differ by 0.0136 um2 in (1.005,1.100;1.085,1.270) |
| - | mag_locali | minimum | aoi21_1 | mag-view | CAUGHT | mag view: xor li1: .mag and GDS differ by 0.0136 um2 in (2.130,1.100;2.210,1.270) |
| - | mag_locali | minimum | decap_3 | mag-view | CAUGHT | mag view: xor li1: .mag and GDS differ by 0.0034 um2 in (1.035,1.080;1.055,1.250) |
| - | mag_locali | minimum | diode_1 | mag-view | CAUGHT | mag view: xor li1: .mag and GDS differ by 0.0136 um2 in (0.545,0.475;0.625,0.645) |
| - | mag_locali | minimum | fill_1 | mag-view | CAUGHT | mag view: xor li1: .mag and GDS differ by 0.0246 um2 in (0.000,2.635;0.145,2.805) |
| - | mag_locali | minimum | inv_1 | mag-view | CAUGHT | mag view: xor li1: .mag and GDS differ by 0.0136 um2 in (0.715,1.100;0.795,1.270) |
| - | mag_locali | minimum | nand2_1 | mag-view | CAUGHT | mag view: xor li1: .mag and GDS differ by 0.0136 um2 in (0.960,1.100;1.040,1.270) |
| - | mag_locali | minimum | nor2_1 | mag-view | CAUGHT | mag view: xor li1: .mag and GDS differ by 0.0136 um2 in (0.090,1.100;0.170,1.270) |
| - | mag_locali | minimum | oai21_1 | mag-view | CAUGHT | mag view: xor li1: .mag and GDS differ by 0.0014 um2 in (1.505,1.100;1.515,1.240) |
| - | mag_locali | minimum | spare_1 | mag-view | CAUGHT | mag view: xor li1: .mag and GDS differ by 0.0136 um2 in (3.225,1.100;3.305,1.270) |
| - | mag_locali | minimum | tap_1 | mag-view | CAUGHT | mag view: xor li1: .mag and GDS differ by 0.0136 um2 in (0.145,1.795;0.315,1.875) |
| - | mag_locali | minimum | tiehi_1 | mag-view | CAUGHT | mag view: xor li1: .mag and GDS differ by 0.0136 um2 in (0.735,1.100;0.815,1.270) |
| - | mag_locali | minimum | tielo_1 | mag-view | CAUGHT | mag view: xor li1: .mag and GDS differ by 0.1865 um2 in (0.735,1.270;1.065,1.835) |
| 5 | logic function wrong (Verilog vs layout) | - | - | - | ELSEWHERE | flows/logic: fault-logic-swap_a1_b1-*-caught, fault-logic-cut_series-*-caught |
| 6 | Liberty timing/function edited | - | - | - | ELSEWHERE | flows/char: fault-char-delay-halved-caught, fault-char-lib-edited-caught, fault-char-sta-broken-caught |
| 8 | Liberty pin vs LEF pin mismatch | - | - | - | ELSEWHERE | crates/views liberty::readback::a_damaged_liberty_is_caught (unit-tests) |

488 CAUGHT (88 (damage, cell, profile) combinations not applicable: nothing of that kind in the cell)
