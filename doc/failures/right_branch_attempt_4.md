# Right branch, attempt 4: gain-boosted cascodes on the LVT output

## 1 Route

This attempt takes the route of Burvane architecture, section 12. Both right-branch cascodes are gain-boosted, every translinear copy is moved to the drain voltage of the device it copies, and the output device is chosen by the budget of rule 15 (`make window`, section 4). The budget compares two candidates at the output levels of the rows and at the four corners:

| candidate | rows left open by the budget | output pole, least |
|---|---|---|
| pfet_01v8 at L=0.18 (attempt 1), boosters of 20 dB | pm_cm_mid and pm_cm_high at ss_cold_rc_low (53.7 and 50.6 deg from the output pole alone) | 1.22 UGF at ss_cold_rc_low, VDD - 0.2 V |
| LVT output at L=0.5, LVT XCPR, boosters of 40 dB | headroom at ff_hot (XCPR 126 mV into triode at 0.2 V) | 1.78 UGF at ss_cold_rc_low, VDD - 0.2 V |

The LVT output leaves one row open against two, so it is kept. The regular device fits under the upper bound at ss, 1.62 V, -40 C only at about 0.3 uA/um, and the 1120 um of gate that this needs puts its output pole at 1.2 UGF where the resistors and capacitors are low.

## 2 Circuit

The table below gives the devices changed from the committed design. Each device keeps junction areas and perimeters from its fingers, and every new node is parked in power-down.

| block | change | reason |
|---|---|---|
| summing_stage | XCPL and XCPR pfet_01v8_lvt W=480 L=0.5; XCPR's gate on boost_p, XCNR's on boost_n | the booster reaches an LVT gate at ss_cold, and the left branch stays a copy of the right |
| summing_stage | XCPR booster: NMOS LVT pair on a 20 uA tail, folded through LVT copies of XCPL into an NMOS mirror at L=2 | senses 1.29 V to 1.72 V, drives boost_p from 0.58 V (ss_cold) to 1.37 V (ff_hot) |
| summing_stage | XCNR booster: PMOS LVT pair on a 20 uA tail, folded through LVT cascodes into a PMOS mirror, 0.13 pF on boost_n | senses 0.14 V to 0.18 V, drives boost_n near 0.9 V, its crossing set by the capacitor |
| summing_stage | floating source's mirror copies XSN1 and XSP1 under cascode copies XSNC and XSPC; XFN and XSN2 at L=1 | the copies work within 7 mV of XMNL and XMPL's drain voltage, and XFN's copy within 8% |
| summing_stage | top_l, bot_l, float_p and float_n parked in power-down | a free float_p let XFP lift bot_l to vdd, and the bottom mirror sank the dummies' leakage, 15.0 uA from the supply at ff_hot |
| bias | XMP6 pfet_01v8_lvt W=5.4, about three times XCPL's density | vbpc for the LVT cascode leaves XMPL and XMPR 27 mV to 40 mV at ff_hot |
| output_stage | XSP1 held at mid-scale by a servo driving its gate (copy_p); XABP and XSP2 at L=1.25, XABN and XSN2 at L=0.8 | the class-AB copies within 10.6% of their devices, XABP and XABN share I_F evenly at 0.9 V |
| output_stage | XOP W=400, XON W=216 L=0.45, Miller capacitors 1.39 pF, XRZP W=50, XRZN W=28 | output pole at 2.0 UGF or more at 0.9 V and VDD - 0.2 V at every corner |

XFP was first made 1.1 um long with its copy, which brought its copy within 12% and I_F within 2.1 I_T to 2.6 I_T. The longer XFP carries top_l's movement into float_p, and with the boosters and the new output stage it took model_agreement at ff_hot to 26.4%, so XFP and its copy stay at L=0.5 (failure notes Long floating devices slow the step, and Model bench: lag fit blind to the output gates at ff_hot).

## 3 Results

Rows at tt, ss_cold and ff_hot, with the input stage extracted, are those of the README's results table (`make results` on 2372a66). The table below gives the loop and headroom figures at the four corners, where ss_cold_rc_low comes from `signoff sim signoff/burvane.toml BENCH --corner ss_cold_rc_low` on be8a88c, which differs from 2372a66 by one power-down switch.

| corner | gain (dB) | UGF (MHz) | PM (deg) | headroom (mV) | booster_pm (deg) |
|---|---|---|---|---|---|
| tt | 115.3/117.7/109.2 | 70.3/58.5/51.4 | 75.8/69.4/61.9 | 48.3 | 70.3 |
| ss_cold | 123.0/123.5/117.0 | 57.5/46.6/43.1 | 89.2/77.8/75.2 | 67.4 | 72.3 |
| ff_hot | 79.6/88.3/83.0 | 85.0/65.9/54.2 | 63.8/62.9/62.6 | -201.7 | 67.4 |
| ss_cold_rc_low | 123.0/124.4/117.3 | 96.6/74.0/64.7 | 73.2/66.0/61.7 | 29.4 | 69.3 |

Against the committed design at ff_hot (45.3/49.1/40.4 dB, follower error 6.6 mV, gm spread 21.0%), the first stage keeps its gain there. The rows met before stay met at every corner. The thinnest are function at ss_cold (55.7 ns against 60 ns), the UGF at ss_cold at VDD - 0.2 V (43.1 MHz against 40 MHz), gm_spread at ff_hot (12.8% against 15%) and model_agreement at ff_hot (19.7% against 20%). The supply at tt rose from 0.988 mA to 1.24 mA with the boosters, the servo and the larger output pair.

## 4 Verdict

gain_cm_low, gain_cm_mid, gain_cm_high, follower_error and gm_spread at ff_hot, and the input stage's stage_gm_spread there, are met, and no row met before is given up. The output pole sits under the 2.0 UGF that rule 15 asks at 0.2 V and 0.9 V at ff_hot and ss_cold_rc_low (1.62 UGF at least, bench output_ac), with the phase-margin rows met there (pending item output_pole_floor).

The headroom row stays open at ff_hot. With sink_r held at sink_l by the booster, the top mirror and XCPR share the output PMOS's source-gate voltage, 0.32 V at 0.2 V there, and the top mirror alone needs about 0.22 V of it (failure note Right-branch PMOS cascode still in triode at ff_hot with its booster). XCPR therefore works in triode with its booster holding the fold node, which keeps the gain, and the row stays in signoff/pending with its best figure and the four records. At the hot crossings the P booster's loop slows with XCPR deeper in triode, down to 0.42 MHz at fs, 1.98 V, 100 C, where the settling misses its row (Corner crossings, section 4).
