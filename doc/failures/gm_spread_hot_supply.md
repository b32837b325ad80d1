# gm spread at ss with 1.98 V and 100 C

## 1 Failure

The input stage's own bench gave a gm spread of 19.8% at the project's corner ss_1v98_100 (ss, 1.98 V, 100 C, resistors and capacitors typical), against the specification's 15%. The greatest gm was 1.341 mS at 0.41 V and the least 1.119 mS at VDD (`signoff sim signoff/input_stage.toml stage_gm --corner ss_1v98_100` on 085c95f, input stage extracted). The same stage met the row at tt, ss_cold and ff_hot, and the hot crossings ss at 1.62 V and 100 C, sf and fs at 1.98 V and 100 C missed it as well (17.5%, 20.4% and 22.0% in the table of Corner crossings).

## 2 Cause

Below about 0.4 V only the two PMOS pairs conduct, and near VDD only the two NMOS pairs, so the spread is set by how far the gm of one pair type stands above the other's. The two types move apart with temperature. The PMOS pairs (W/L 817 at L=0.35) come closer to weak inversion as they heat, while the NMOS pairs (W/L 27 at L=1.5) stayed in moderate inversion. The table below gives gm/ID of one device of each pair at its tail current (22, 31, 39 and 44 uA), diode-connected with its source on its bulk, from a single-device deck run outside the project.

| device | ss_cold | tt | ss_1v98_100 | ff_hot | hot over cold |
|---|---|---|---|---|---|
| PMOS pair, W=286 L=0.35 | 20.4 | 17.2 | 15.3 | 13.7 | 0.75 |
| NMOS pair, W=40 L=1.5 | 20.9 | 16.5 | 13.4 | 13.1 | 0.64 |
| NMOS pair, W=46 L=1.3 | 22.1 | 17.8 | 14.6 | 14.3 | 0.66 |

In the stage at ss_1v98_100, PMOS pair A gave 0.660 mS at 0.2 V and NMOS pair A 0.557 mS at 1.96 V, with tail currents within 2.3% of each other, so the PMOS pairs stood 18% above the NMOS pairs. The spread grows with the supply because the PMOS tails' drain voltage at the bottom of the range grows with it. From 1.62 V to 1.98 V at ss and 100 C the current of PMOS pair A at 0.4 V rose by 7% and that of NMOS pair A at VDD by 5%, and the spread rose from 15.8% to 19.3% (scratch decks of section 5).

The overlap near 0.4 V adds a peak above the PMOS plateau. There NMOS pair A turns on before the NMOS control pair has taken the whole tail of PMOS pair B. The control tail is 1.05 times the tail that it steals only while both devices have the same drain voltage. At 1.98 V the PMOS tail's drain voltage is about 1 V higher than the control tail's at that point, and channel-length modulation of the L=1 tails takes up the 5%. The peak was 1.5% at ss_1v98_100.

## 3 Fix

The NMOS main pairs keep their 60 um2 of gate for offset and go from W=40 L=1.5 to W=46 L=1.3 (W/L 35), which moves them deeper into weak inversion. Their gm/ID rises by 5.7% at ss_cold and by 8.8% at ss_1v98_100, so the gm ratio of the two types now lies on either side of one over temperature, the NMOS pairs ahead when cold and the PMOS pairs ahead when hot. The NMOS control pair keeps 1.4 times their width at their length (W=64.5 L=1.3), so that it switches as before relative to NMOS pair A. The end dummies follow the main finger (W=11.5 L=1.3). The groups, tails and wells of the layout are unchanged, and the cell grows from 58.03 um by 114.72 um to 58.03 um by 117.63 um.

The table below gives the spread before and after, with the input stage extracted. The stage's bench (stage_gm) and the buffer's gm bench are the same deck and give the same figure at a corner.

| corner | before | after |
|---|---|---|
| tt | 10.8% | 6.3% |
| ss_cold | 8.1% | 11.1% |
| ff_hot | 12.8% | 8.4% |
| ss_1v98_100 | 19.8% | 10.8% |

The figures after come from `signoff run signoff/input_stage.toml -j 3` on a working copy of 085c95f with the input stage of 6282dae, which ended in SIGNOFF PASS with DRC and LVS clean and the planted layout fault caught. The before figure at ss_1v98_100 is the run of section 1, and the other three are the gm bench of `make results` on be8a88c (README, section 2.1).

The spread at ss_cold rises from 8.1% to 11.1%. Its least gm (0.927 mS at 0.73 V) sits just after the low transition, where the NMOS tail is not yet in saturation, and its greatest (1.030 mS at 1.61 V) at the top. The overlap peak at ss_1v98_100 is unchanged (1.343 mS at 0.415 V) and now sets the greatest gm there, against 1.212 mS at VDD.

## 4 Other rows

The larger NMOS gm raises the UGF where the NMOS pairs conduct and leaves the offset, whose area is kept, where it was. The table below gives the rows that the pairs' size can move, with the input stage extracted, each from `signoff sim signoff/burvane.toml BENCH --corner CORNER` on a working copy of 085c95f with the input stage of 6282dae (offset with the row's 50 samples). The figures before are those of the README, section 2.1 (`make results` on be8a88c).

| row | corner | before | after |
|---|---|---|---|
| offset_sigma | tt | 2.42 mV | 2.45 mV |
| stress_offset | tt | 0.058 mV | 0.058 mV |
| quiescent_current | tt | 1.24 mA | 1.248 mA |
| follower_error | tt | 0.352 mV | 0.352 mV |
| ugf_cm_high | ss_cold | 43.1 MHz | 45.5 MHz |
| pm_cm_high | tt | 61.9 deg | 60.8 deg |
| pm_cm_mid | ff_hot | 62.9 deg | 61.9 deg |
| settle_rise, settle_fall | ss_cold | 53.4 ns, 53.9 ns | 52.8 ns, 53.9 ns |
| function | ss_cold | 55.7 ns | 55.6 ns |
| model_agreement | tt, ss_cold, ff_hot | 12.0%, 7.3%, 19.7% | 11.5%, 7.4%, 17.9% |

At the corners ff_1v98_100 and ff_1v98_100_rc_high the function row misses before and after (71.4 ns and 101.4 ns on 085c95f, 70.8 ns and 100.7 ns on a working copy of 085c95f with the input stage of 6282dae), and so does ugf_cm_high with passives high (38.3 MHz before, 39.5 MHz after).

The headroom bench gives -113.9 mV at tt on 085c95f and on a working copy of 085c95f with the input stage of 6282dae, with the least margin in XKN4 and XKP4, the unit sources of the output current limits, and -82.3 mV, -93.7 mV and -201.7 mV at ss_cold, ss_cold_rc_low and ff_hot on a working copy of 085c95f with the input stage of 6282dae. Its input-pair and tail margins are not the least at any corner.

## 5 Attempts not kept

Each attempt was run on scratch decks outside the project: benches/stage_gm.sp with 20 mV steps around the stage's schematic, at each corner's models. On the committed netlist these decks read 10.3%, 12.0%, 6.3% and 8.5% at ss_1v98_100, ss_cold, tt and ff_hot, within 1% of the extracted runs of section 3. The table below gives each attempt's spread.

| change | ss_1v98_100 | ss_cold | tt | ff_hot |
|---|---|---|---|---|
| none (085c95f) | 19.3% | 8.9% | 10.9% | 12.4% |
| NMOS pairs W=60 L=1.0, control W=84 | 7.8% | 19.2% | 13.6% | 7.4% |
| NMOS pairs W=48 L=1.25, control W=67.2 | 8.6% | 12.9% | 6.2% | 7.5% |
| NMOS pairs W=44 L=1.36, control W=61.6 | 12.9% | 11.1% | 7.2% | |
| PMOS pairs W=200 L=0.5, control W=400 | 11.7% | 17.7% | 7.9% | 12.5% |
| kept NMOS pairs, control W=55.2 | 11.3% | 11.8% | | |
| kept NMOS pairs, control W=78 | 9.4% | 13.4% | 6.0% | |
| kept NMOS pairs, control W=90 | 9.0% | 14.8% | | 6.9% |
| kept NMOS pairs, NMOS control tail 1.1 (W=33) | 12.5% | 15.9% | | |

Longer PMOS pairs lose their margin at ss_cold, because their gm falls there as much as at the hot corners. The sizes of the NMOS pairs trade the cold end against the hot end by about one percent for each. A wider control pair, or a larger control tail, steals PMOS pair B earlier and lowers the peak near 0.4 V when hot, but opens the dip after the low transition at ss_cold by more than it gains.

A single-device scan of both LVT types at equal tail currents found no pair of sizes whose gm ratio moves less than about 11% between the corners, and those that come closest need the NMOS pairs' gm about 30% above the PMOS pairs' at equal current. Removing the temperature drift of the ratio would therefore need unequal tail currents for the two types, which moves the slew current and the summing stage's fold currents, and was not tried.

## 6 Crossings

The table below gives the buffer's gm bench at the hot crossings, with the input stage extracted, from `signoff sim build/crossings/crossings.toml gm --corner CROSSING` with the scratch configuration that scripts/crossings.py writes. The figures of the table of Corner crossings came from an older tree, and `make crossings` was not run again.

| crossing | Corner crossings | 085c95f | 6282dae on 085c95f |
|---|---|---|---|
| ss, 1.62 V, 100 C | 17.5% | 16.4% | 8.8% |
| sf, 1.98 V, 100 C | 20.4% | 20.6% | 11.5% |
| fs, 1.98 V, 100 C | 22.0% | 13.4% | 9.5% |
