# Spare logic cells beside sky130_fd_sc_hd

Bench (flows/logic/logic.py, `make logic-report`): each cell's Magic-extracted netlist with R and C
(extresist; the flows/spice recipe), ours from `build/<profile>/wicktap.gds`, the kit's from its GDS with
the same recipe; ngspice, tt, 25 C, 1.8 V. Input: an ideal ramp of 0.0531 ns 20-80 % (the kit Liberty's
index_1[2]). Load: an ideal capacitor, **9.52 fF** (kit-figures.md reference point) and **FO4** = 4 x the
cell's own measured input C of the switching pin. Side inputs: the first non-controlling assignment in
binary order (AOI21 B1: A1=A2=0; OAI21 B1: A1=0, A2=1), the same for the kit cell. Delay 50 %-50 %,
slew 20-80 %. Input C = charge drawn by the pin over a full edge / VDD (mean of rise and fall, Miller
part included). Energy = VPWR+VPB supply energy of one output rise + one fall at 9.52 fF (load charge
included), mean over the arcs. Area from the LEF SIZE.

Target: area <= kit, delay and energy no more than 5 % above the kit cell. `ours / kit`;
delay, slew and C columns give the worst (largest) arc; Δ = ours vs kit, worst arc and edge.

## relaxed

| cell | kit | area um2 | Cin fF | rise ps | fall ps | out slew r/f ps | E fJ/cycle | Δ delay | Δ E | rise/fall @FO4 | misses |
|---|---|---|---|---|---|---|---|---|---|---|---|
| inv_1 | inv_1 | 3.75 / 3.75 | 2.44 / 2.61 | 124.7 / 120.8 | 63.8 / 63.7 | 132.1/52.2 / 126.3/52.1 | 37.8 / 38.3 | +3 % | -1 % | 1.96 / 1.91 | meets |
| inv_2 | inv_2 | 5.00 / 3.75 | 4.97 / 5.00 | 89.5 / 79.6 | 48.8 / 45.9 | 81.5/33.9 / 68.4/30.9 | 44.9 / 41.8 | +12 % | +7 % | 2.00 / 1.89 | area +33 %, delay +12 %, energy +7 % |
| inv_4 | inv_4 | 7.51 / 6.26 | 9.78 / 10.30 | 64.9 / 63.0 | 37.5 / 37.8 | 47.6/23.3 / 45.3/24.0 | 52.7 / 52.5 | +3 % | +0 % | 2.02 / 1.91 | area +20 % |
| nand2_1 | nand2_1 | 5.00 / 3.75 | 2.56 / 2.72 | 140.1 / 135.8 | 96.6 / 96.3 | 147.4/91.7 / 141.2/91.2 | 41.0 / 41.7 | +3 % | -2 % | 1.45 / 1.41 | area +33 % |
| nand2_2 | nand2_2 | 10.01 / 6.26 | 5.81 / 5.19 | 102.9 / 98.3 | 72.5 / 74.7 | 94.7/57.5 / 88.4/60.1 | 52.1 / 50.1 | +10 % | +4 % | 1.47 / 1.30 | area +60 %, delay +10 % |
| nand2_4 | nand2_4 | 12.51 / 11.26 | 12.26 / 9.99 | 83.6 / 77.8 | 58.3 / 59.7 | 67.4/39.8 / 62.2/42.1 | 72.8 / 66.9 | +10 % | +9 % | 1.47 / 1.27 | area +11 %, delay +10 %, energy +9 % |
| nor2_1 | nor2_1 | 6.26 / 3.75 | 2.52 / 2.75 | 248.3 / 233.9 | 71.5 / 70.3 | 274.2/60.0 / 257.8/58.1 | 42.0 / 41.7 | +13 % | +1 % | 3.49 / 3.41 | area +67 %, delay +13 % |
| nor2_2 | nor2_2 | 7.51 / 6.26 | 4.95 / 5.19 | 181.2 / 166.0 | 56.4 / 53.6 | 179.9/41.8 / 160.5/38.5 | 53.9 / 50.4 | +25 % | +7 % | 3.57 / 3.50 | area +20 %, delay +25 %, energy +7 % |
| nor2_4 | nor2_4 | 21.27 / 11.26 | 12.00 / 10.18 | 149.3 / 127.2 | 48.4 / 45.2 | 136.5/33.4 / 109.9/30.1 | 83.0 / 68.7 | +41 % | +21 % | 3.85 / 3.52 | area +89 %, delay +41 %, energy +21 % |
| aoi21_1 | a21oi_1 | 7.51 / 5.00 | 2.56 / 2.92 | 300.0 / 281.6 | 119.0 / 109.2 | 320.1/114.4 / 301.0/103.7 | 48.1 / 44.2 | +13 % | +9 % | 2.77 / 2.71 | area +50 %, delay +13 %, energy +9 % |
| aoi21_2 | a21oi_2 | 11.26 / 8.76 | 6.00 / 5.47 | 225.0 / 192.9 | 87.7 / 77.2 | 219.2/74.7 / 179.8/63.7 | 61.5 / 54.6 | +17 % | +13 % | 2.76 / 2.81 | area +29 %, delay +17 %, energy +13 % |
| oai21_1 | o21ai_1 | 7.51 / 5.00 | 2.53 / 3.10 | 291.2 / 263.6 | 119.1 / 115.6 | 311.5/109.1 / 282.7/109.2 | 45.4 / 43.6 | +10 % | +4 % | 2.54 / 2.50 | area +50 %, delay +10 % |
| oai21_2 | o21ai_2 | 11.26 / 8.76 | 6.79 / 5.66 | 215.7 / 192.4 | 88.7 / 83.8 | 213.6/70.9 / 183.3/65.9 | 62.6 / 54.3 | +15 % | +15 % | 2.55 / 2.41 | area +29 %, delay +15 %, energy +15 % |

## minimum

| cell | kit | area um2 | Cin fF | rise ps | fall ps | out slew r/f ps | E fJ/cycle | Δ delay | Δ E | rise/fall @FO4 | misses |
|---|---|---|---|---|---|---|---|---|---|---|---|
| inv_1 | inv_1 | 3.75 / 3.75 | 2.41 / 2.61 | 133.0 / 120.8 | 65.1 / 63.7 | 144.6/54.3 / 126.3/52.1 | 36.9 / 38.3 | +10 % | -3 % | 2.05 / 1.91 | delay +10 % |
| inv_2 | inv_2 | 5.00 / 3.75 | 4.78 / 5.00 | 86.4 / 79.6 | 46.6 / 45.9 | 78.7/32.0 / 68.4/30.9 | 40.2 / 41.8 | +9 % | -4 % | 2.04 / 1.89 | area +33 %, delay +9 % |
| inv_4 | inv_4 | 6.26 / 6.26 | 9.45 / 10.30 | 65.9 / 63.0 | 38.2 / 37.8 | 48.8/23.5 / 45.3/24.0 | 49.1 / 52.5 | +5 % | -6 % | 2.01 / 1.91 | meets |
| nand2_1 | nand2_1 | 5.00 / 3.75 | 2.60 / 2.72 | 151.1 / 135.8 | 99.1 / 96.3 | 160.7/94.2 / 141.2/91.2 | 40.5 / 41.7 | +11 % | -3 % | 1.53 / 1.41 | area +33 %, delay +11 % |
| nand2_2 | nand2_2 | 7.51 / 6.26 | 5.87 / 5.19 | 104.1 / 98.3 | 69.2 / 74.7 | 95.3/54.4 / 88.4/60.1 | 47.8 / 50.1 | +11 % | -5 % | 1.55 / 1.30 | area +20 %, delay +11 % |
| nand2_4 | nand2_4 | 13.76 / 11.26 | 12.31 / 9.99 | 82.7 / 77.8 | 58.4 / 59.7 | 68.8/40.4 / 62.2/42.1 | 68.9 / 66.9 | +7 % | +3 % | 1.42 / 1.27 | area +22 %, delay +7 % |
| nor2_1 | nor2_1 | 5.00 / 3.75 | 2.61 / 2.75 | 254.6 / 233.9 | 73.0 / 70.3 | 283.5/61.5 / 257.8/58.1 | 40.9 / 41.7 | +16 % | -2 % | 3.54 / 3.41 | area +33 %, delay +16 % |
| nor2_2 | nor2_2 | 7.51 / 6.26 | 5.54 / 5.19 | 166.7 / 166.0 | 53.6 / 53.6 | 164.1/38.5 / 160.5/38.5 | 48.8 / 50.4 | +15 % | -3 % | 3.59 / 3.50 | area +20 %, delay +15 % |
| nor2_4 | nor2_4 | 23.77 / 11.26 | 12.52 / 10.18 | 154.9 / 127.2 | 48.8 / 45.2 | 142.2/33.9 / 109.9/30.1 | 78.5 / 68.7 | +47 % | +14 % | 4.04 / 3.52 | area +111 %, delay +47 %, energy +14 % |
| aoi21_1 | a21oi_1 | 7.51 / 5.00 | 2.52 / 2.92 | 306.0 / 281.6 | 119.9 / 109.2 | 338.6/116.2 / 301.0/103.7 | 47.4 / 44.2 | +20 % | +7 % | 2.84 / 2.71 | area +50 %, delay +20 %, energy +7 % |
| aoi21_2 | a21oi_2 | 11.26 / 8.76 | 5.59 / 5.47 | 216.7 / 192.9 | 83.5 / 77.2 | 207.8/70.3 / 179.8/63.7 | 56.6 / 54.6 | +12 % | +4 % | 2.93 / 2.81 | area +29 %, delay +12 % |
| oai21_1 | o21ai_1 | 8.76 / 5.00 | 2.55 / 3.10 | 312.2 / 263.6 | 123.6 / 115.6 | 337.2/114.2 / 282.7/109.2 | 48.3 / 43.6 | +22 % | +11 % | 2.53 / 2.50 | area +75 %, delay +22 %, energy +11 % |
| oai21_2 | o21ai_2 | 15.01 / 8.76 | 5.67 / 5.66 | 236.1 / 192.4 | 93.1 / 83.8 | 232.4/76.0 / 183.3/65.9 | 64.1 / 54.3 | +23 % | +18 % | 2.65 / 2.41 | area +71 %, delay +23 %, energy +18 % |

## Where we miss

Of 26 cell-profiles, 2 meet all three targets; area is larger than the kit's in 23,
the worst arc is more than 5 % slower in 22, energy more than 5 % higher in 11.
Rise/fall @FO4 is the largest rise/fall delay ratio over the arcs at FO4 (item 3: balance, for re-sizing).
Per-arc figures (input C, both loads, FO4 loads): `build/logic/report/spare-vs-kit-arcs.md`.
Bench vs Liberty: kit inv_1 here 120.8/63.7 ps rise/fall, its tt Liberty at the same point 90.3/61.6 ps (the extracted R and C slow the rise most).
