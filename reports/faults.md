# fault catch table (short)

GENERATED -- do not edit. Copy of `build/reports/faults-short.md`, written by `flows/faults/faults.py --table` at the end of `make signoff`; the full table (one line per damaged cell and check) is `build/reports/faults.md`.

| issue | damage | profile | catching check | cells | caught | not caught |
|---|---|---|---|---|---|---|
| 1 | space_li | minimum | klayout-drc:row | aoi21_1, decap_3, diode_1, fill_1, inv_1, nand2_1, nor2_1, oai21_1, spare_1, tap_1, tiehi_1, tielo_1 | 12 | 0 |
| 1 | space_li | minimum | magic-drc:row | aoi21_1, decap_3, diode_1, fill_1, inv_1, nand2_1, nor2_1, oai21_1, spare_1, tap_1, tiehi_1, tielo_1 | 12 | 0 |
| 1 | space_li | relaxed | klayout-drc:row | aoi21_4, decap_12, diode_8, fill_8, inv_4, nand2_4, nor2_4, oai21_4, spare_1, tap_2, tiehi_2, tielo_2 | 12 | 0 |
| 1 | space_li | relaxed | magic-drc:row | aoi21_4, decap_12, diode_8, fill_8, inv_4, nand2_4, nor2_4, oai21_4, spare_1, tap_2, tiehi_2, tielo_2 | 12 | 0 |
| 1 | space_poly | minimum | klayout-drc:row | aoi21_1, decap_3, nand2_1, nor2_1, oai21_1, spare_1 | 6 | 0 |
| 1 | space_poly | minimum | magic-drc:row | aoi21_1, decap_3, nand2_1, nor2_1, oai21_1, spare_1 | 6 | 0 |
| 1 | space_poly | relaxed | klayout-drc:row | aoi21_4, decap_12, fill_8, inv_4, nand2_4, nor2_4, oai21_4, spare_1, tiehi_2, tielo_2 | 10 | 0 |
| 1 | space_poly | relaxed | magic-drc:row | aoi21_4, decap_12, fill_8, inv_4, nand2_4, nor2_4, oai21_4, spare_1, tiehi_2, tielo_2 | 10 | 0 |
| 1 | space_diff | minimum | klayout-drc:row | aoi21_1, decap_3, inv_1, nand2_1, nor2_1, oai21_1, spare_1, tiehi_1, tielo_1 | 9 | 0 |
| 1 | space_diff | minimum | magic-drc:row | aoi21_1, decap_3, inv_1, nand2_1, nor2_1, oai21_1, spare_1, tiehi_1, tielo_1 | 9 | 0 |
| 1 | space_diff | relaxed | klayout-drc:row | aoi21_4, decap_12, inv_4, nand2_4, nor2_4, oai21_4, spare_1, tiehi_2, tielo_2 | 9 | 0 |
| 1 | space_diff | relaxed | magic-drc:row | aoi21_4, decap_12, inv_4, nand2_4, nor2_4, oai21_4, spare_1, tiehi_2, tielo_2 | 9 | 0 |
| 2/3 | signal_contacts | minimum | lvs | aoi21_1, diode_1, inv_1, nand2_1, nor2_1, oai21_1, spare_1, tiehi_1, tielo_1 | 9 | 0 |
| 2/3 | signal_contacts | relaxed | lvs | aoi21_4, diode_8, inv_4, nand2_4, nor2_4, oai21_4, spare_1, tiehi_2, tielo_2 | 9 | 0 |
| 2/3 | gate_contacts | minimum | lvs | aoi21_1, decap_3, inv_1, nand2_1, nor2_1, oai21_1, spare_1, tiehi_1, tielo_1 | 9 | 0 |
| 2/3 | gate_contacts | relaxed | lvs | aoi21_4, decap_12, inv_4, nand2_4, nor2_4, oai21_4, spare_1, tiehi_2, tielo_2 | 9 | 0 |
| 2/3 | ntap_contacts | minimum | lvs | tap_1 | 1 | 0 |
| 2/3 | ntap_contacts | minimum | magic-drc:lone | tap_1 | 1 | 0 |
| 2/3 | ntap_contacts | relaxed | lvs | tap_2 | 1 | 0 |
| 2/3 | ntap_contacts | relaxed | magic-drc:lone | tap_2 | 1 | 0 |
| 2/3 | ptap_contacts | minimum | lvs | tap_1 | 1 | 0 |
| 2/3 | ptap_contacts | relaxed | lvs | tap_2 | 1 | 0 |
| - | out_label | minimum | lvs | aoi21_1, diode_1, inv_1, nand2_1, nor2_1, oai21_1, spare_1, tiehi_1, tielo_1 | 9 | 0 |
| - | out_label | relaxed | lvs | aoi21_4, diode_8, inv_4, nand2_4, nor2_4, oai21_4, spare_1, tiehi_2, tielo_2 | 9 | 0 |
| 4 | one_of_pair | relaxed | redundancy | aoi21_4, decap_12, diode_8, inv_4, nand2_4, nor2_4, oai21_4, spare_1, tap_2, tiehi_2, tielo_2 | 11 | 0 |
| 7 | lef_pin_moved | minimum | wicktap-check | aoi21_1, decap_3, diode_1, fill_1, inv_1, nand2_1, nor2_1, oai21_1, spare_1, tap_1, tiehi_1, tielo_1 | 12 | 0 |
| 7 | lef_pin_moved | relaxed | wicktap-check | aoi21_4, decap_12, diode_8, fill_8, inv_4, nand2_4, nor2_4, oai21_4, spare_1, tap_2, tiehi_2, tielo_2 | 12 | 0 |
| - | met1_over_pin | minimum | wicktap-check | aoi21_1, diode_1, inv_1, nand2_1, nor2_1, oai21_1, spare_1, tiehi_1, tielo_1 | 9 | 0 |
| - | met1_over_pin | relaxed | wicktap-check | aoi21_4, diode_8, inv_4, nor2_4, oai21_4, spare_1, tiehi_2, tielo_2 | 8 | 0 |
| 9 | lef_edited | minimum | cmp-lef | aoi21_1, decap_3, diode_1, fill_1, inv_1, nand2_1, nor2_1, oai21_1, spare_1, tap_1, tiehi_1, tielo_1 | 12 | 0 |
| 9 | lef_edited | relaxed | cmp-lef | aoi21_4, decap_12, diode_8, fill_8, inv_4, nand2_4, nor2_4, oai21_4, spare_1, tap_2, tiehi_2, tielo_2 | 12 | 0 |
| - | mag_contact | minimum | mag-view | aoi21_1, decap_3, inv_1, nand2_1, nor2_1, oai21_1, spare_1, tap_1, tiehi_1, tielo_1 | 10 | 0 |
| - | mag_contact | relaxed | mag-view | aoi21_4, decap_12, inv_4, nand2_4, nor2_4, oai21_4, spare_1, tap_2, tiehi_2, tielo_2 | 10 | 0 |
| - | mag_locali | minimum | mag-view | aoi21_1, decap_3, diode_1, fill_1, inv_1, nand2_1, nor2_1, oai21_1, spare_1, tap_1, tiehi_1, tielo_1 | 12 | 0 |
| - | mag_locali | relaxed | mag-view | aoi21_4, decap_12, diode_8, fill_8, inv_4, nand2_4, nor2_4, oai21_4, spare_1, tap_2, tiehi_2, tielo_2 | 12 | 0 |
| 5 | logic function wrong (Verilog vs layout) | - | - | - | ELSEWHERE | flows/logic: fault-logic-swap_a1_b1-*-caught, fault-logic-cut_series-*-caught |
| 6 | Liberty timing/function edited | - | - | - | ELSEWHERE | flows/char: fault-char-delay-halved-caught, fault-char-lib-edited-caught, fault-char-sta-broken-caught |
| 8 | Liberty pin vs LEF pin mismatch | - | - | - | ELSEWHERE | crates/views liberty::readback::a_damaged_liberty_is_caught (unit-tests) |

296 CAUGHT (88 (damage, cell, profile) combinations not applicable: nothing of that kind in the cell)
