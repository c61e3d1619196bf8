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
| inv_2 | inv_2 | 5.00 / 3.75 | 4.86 / 5.00 | 81.6 / 79.6 | 45.6 / 45.9 | 72.0/31.0 / 68.4/30.9 | 41.3 / 41.8 | +3 % | -1 % | 1.96 / 1.89 | area +33 % |
| inv_4 | inv_4 | 7.51 / 6.26 | 9.78 / 10.30 | 64.9 / 63.0 | 37.5 / 37.8 | 47.6/23.3 / 45.3/24.0 | 52.7 / 52.5 | +3 % | +0 % | 2.02 / 1.91 | area +20 % |
| nand2_1 | nand2_1 | 5.00 / 3.75 | 2.54 / 2.72 | 139.6 / 135.8 | 96.3 / 96.3 | 146.6/91.2 / 141.2/91.2 | 40.8 / 41.7 | +3 % | -2 % | 1.45 / 1.41 | area +33 % |
| nand2_2 | nand2_2 | 7.51 / 6.26 | 6.04 / 5.19 | 99.2 / 98.3 | 69.0 / 74.7 | 88.7/53.7 / 88.4/60.1 | 49.5 / 50.1 | +6 % | -1 % | 1.47 / 1.30 | area +20 %, delay +6 % |
| nand2_4 | nand2_4 | 12.51 / 11.26 | 12.26 / 9.99 | 83.6 / 77.8 | 58.3 / 59.7 | 67.4/39.8 / 62.2/42.1 | 72.8 / 66.9 | +10 % | +9 % | 1.47 / 1.27 | area +11 %, delay +10 %, energy +9 % |
| nor2_1 | nor2_1 | 5.00 / 3.75 | 2.58 / 2.75 | 243.3 / 233.9 | 70.6 / 70.3 | 270.5/58.8 / 257.8/58.1 | 41.5 / 41.7 | +11 % | -0 % | 3.48 / 3.41 | area +33 %, delay +11 % |
| nor2_2 | nor2_2 | 7.51 / 6.26 | 5.83 / 5.19 | 179.6 / 166.0 | 55.7 / 53.6 | 181.1/41.0 / 160.5/38.5 | 55.6 / 50.4 | +24 % | +10 % | 3.70 / 3.50 | area +20 %, delay +24 %, energy +10 % |
| nor2_4 | nor2_4 | 12.51 / 11.26 | 10.96 / 10.18 | 131.3 / 127.2 | 45.2 / 45.2 | 115.0/29.4 / 109.9/30.1 | 71.1 / 68.7 | +24 % | +4 % | 3.73 / 3.52 | area +11 %, delay +24 % |
| aoi21_1 | a21oi_1 | 6.26 / 5.00 | 2.58 / 2.92 | 284.5 / 281.6 | 108.3 / 109.2 | 305.6/102.6 / 301.0/103.7 | 44.0 / 44.2 | +1 % | -0 % | 2.73 / 2.71 | area +25 % |
| aoi21_2 | a21oi_2 | 11.26 / 8.76 | 6.00 / 5.47 | 225.0 / 192.9 | 87.7 / 77.2 | 219.2/74.7 / 179.8/63.7 | 61.5 / 54.6 | +17 % | +13 % | 2.76 / 2.81 | area +29 %, delay +17 %, energy +13 % |
| oai21_1 | o21ai_1 | 6.26 / 5.00 | 2.58 / 3.10 | 294.0 / 263.6 | 116.6 / 115.6 | 316.9/105.9 / 282.7/109.2 | 47.7 / 44.8 | +12 % | +6 % | 2.53 / 2.50 | area +25 %, delay +12 %, energy +6 % |
| oai21_2 | o21ai_2 | 13.76 / 8.76 | 7.28 / 5.66 | 223.3 / 192.4 | 91.8 / 83.8 | 220.3/73.5 / 183.3/65.9 | 64.0 / 54.3 | +18 % | +18 % | 2.54 / 2.41 | area +57 %, delay +18 %, energy +18 % |

## minimum

| cell | kit | area um2 | Cin fF | rise ps | fall ps | out slew r/f ps | E fJ/cycle | Δ delay | Δ E | rise/fall @FO4 | misses |
|---|---|---|---|---|---|---|---|---|---|---|---|
| inv_1 | inv_1 | 3.75 / 3.75 | 2.41 / 2.61 | 133.0 / 120.8 | 65.1 / 63.7 | 144.6/54.3 / 126.3/52.1 | 36.9 / 38.3 | +10 % | -3 % | 2.05 / 1.91 | delay +10 % |
| inv_2 | inv_2 | 5.00 / 3.75 | 4.78 / 5.00 | 86.4 / 79.6 | 46.6 / 45.9 | 78.7/32.0 / 68.4/30.9 | 40.2 / 41.8 | +9 % | -4 % | 2.04 / 1.89 | area +33 %, delay +9 % |
| inv_4 | inv_4 | 6.26 / 6.26 | 9.45 / 10.30 | 65.9 / 63.0 | 38.2 / 37.8 | 48.8/23.5 / 45.3/24.0 | 49.1 / 52.5 | +5 % | -6 % | 2.01 / 1.91 | meets |
| nand2_1 | nand2_1 | 5.00 / 3.75 | 2.60 / 2.72 | 151.1 / 135.8 | 99.1 / 96.3 | 160.7/94.2 / 141.2/91.2 | 40.5 / 41.7 | +11 % | -3 % | 1.53 / 1.41 | area +33 %, delay +11 % |
| nand2_2 | nand2_2 | 6.26 / 6.26 | 5.69 / 5.19 | 104.9 / 98.3 | 72.5 / 74.7 | 98.9/58.8 / 88.4/60.1 | 50.2 / 50.1 | +8 % | +0 % | 1.45 / 1.30 | delay +8 % |
| nand2_4 | nand2_4 | 13.76 / 11.26 | 12.31 / 9.99 | 82.7 / 77.8 | 58.4 / 59.7 | 68.8/40.4 / 62.2/42.1 | 68.9 / 66.9 | +7 % | +3 % | 1.42 / 1.27 | area +22 %, delay +7 % |
| nor2_1 | nor2_1 | 5.00 / 3.75 | 2.61 / 2.75 | 254.6 / 233.9 | 73.0 / 70.3 | 283.5/61.5 / 257.8/58.1 | 40.9 / 41.7 | +16 % | -2 % | 3.54 / 3.41 | area +33 %, delay +16 % |
| nor2_2 | nor2_2 | 6.26 / 6.26 | 5.82 / 5.19 | 179.2 / 166.0 | 55.1 / 53.6 | 180.9/40.4 / 160.5/38.5 | 52.1 / 50.4 | +24 % | +3 % | 3.79 / 3.50 | delay +24 % |
| nor2_4 | nor2_4 | 23.77 / 11.26 | 13.23 / 10.18 | 150.1 / 127.2 | 48.2 / 45.2 | 137.4/33.1 / 109.9/30.1 | 81.0 / 68.7 | +42 % | +18 % | 3.87 / 3.52 | area +111 %, delay +42 %, energy +18 % |
| aoi21_1 | a21oi_1 | 6.26 / 5.00 | 2.55 / 2.92 | 287.3 / 281.6 | 111.9 / 109.2 | 319.8/107.6 / 301.0/103.7 | 44.6 / 44.2 | +13 % | +1 % | 2.83 / 2.71 | area +25 %, delay +13 % |
| aoi21_2 | a21oi_2 | 11.26 / 8.76 | 5.59 / 5.47 | 216.7 / 192.9 | 83.5 / 77.2 | 207.8/70.3 / 179.8/63.7 | 56.6 / 54.6 | +12 % | +4 % | 2.93 / 2.81 | area +29 %, delay +12 % |
| oai21_1 | o21ai_1 | 6.26 / 5.00 | 2.56 / 3.10 | 290.1 / 263.6 | 113.9 / 115.6 | 315.7/106.9 / 282.7/109.2 | 45.8 / 44.8 | +10 % | +2 % | 2.55 / 2.50 | area +25 %, delay +10 % |
| oai21_2 | o21ai_2 | 11.26 / 8.76 | 6.59 / 5.66 | 217.2 / 192.4 | 88.4 / 83.8 | 214.3/71.3 / 183.3/65.9 | 60.3 / 54.3 | +15 % | +11 % | 2.58 / 2.41 | area +29 %, delay +15 %, energy +11 % |

## Where we miss

Of 26 cell-profiles, 2 meet all three targets; area is larger than the kit's in 21,
the worst arc is more than 5 % slower in 20, energy more than 5 % higher in 7.
Rise/fall @FO4 is the largest rise/fall delay ratio over the arcs at FO4 (item 3: balance, for re-sizing).
Per-arc figures (input C, both loads, FO4 loads): `build/logic/report/spare-vs-kit-arcs.md`.
Bench vs Liberty: kit inv_1 here 120.8/63.7 ps rise/fall, its tt Liberty at the same point 90.3/61.6 ps (the extracted R and C slow the rise most).
