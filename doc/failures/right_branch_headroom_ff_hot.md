# Right-branch PMOS cascode in triode at ff_hot

## 1 Failure

The loop bench gives a DC loop gain of 44.8 dB, 47.7 dB and 38.7 dB at common modes of 0.2 V, 0.9 V and VDD - 0.2 V at ff_hot, against 76.6 dB, 80.9 dB and 73.8 dB at tt (signoff sim signoff/burvane.toml loop, each corner). The follower error at ff_hot is 8.7 mV for the same reason.

## 2 Cause

The operating point at ff_hot (summing_op bench and a device listing of the same netlist) puts gate_p at 1.68 V on a 1.98 V supply. The LVT output PMOS carries about 570 uA there with a source-gate voltage of only 0.30 V, because its threshold is lowest at ff and 100 C. The top fold node sits at 1.70 V, set by vbpc, so the right-branch cascode (XCPR) has 0.06 V to 0.08 V across it and works in triode. Its gm ro falls from 47 at tt to 1, and the first stage loses about 35 dB. The plan's review had left this stack, about 0.3 V, undecided.

## 3 Attempts

Four changes were simulated on the loop bench at the three corners, with the input stage and the bias as committed and 1.46 pF Miller capacitors:

| change | DC gain at ff_hot, low/mid/high | cost |
|---|---|---|
| output PMOS W=280 L=0.5 | 51/56/48 dB | none at tt |
| output PMOS W=400 L=0.8 | 60/69/58 dB | phase margin at VDD - 0.2 V falls to 54 deg at tt, UGF at ss_cold to 38 MHz |
| top mirror and cascodes W=400 | 46/49/40 dB | phase margin falls 4 deg |
| both of the first and third | 51/56/48 dB | phase margin at VDD - 0.2 V falls to 57 deg at tt |

## 4 Second round

The cascode biases now follow the mirror devices (see the note on the PMOS pairs), so the top mirror sits 40 mV to 90 mV above its saturation voltage at tt and ss_cold and at its edge at ff_hot. Rule 7.2 of the plan asks for each output gate at or beyond the gate of the mirror device of its type. For the NMOS side this holds at every corner run (gate_n 19 mV above bot_l at tt). For the PMOS side it does not hold together with the headroom row, because the output PMOS must also stay saturated at an output of VDD - 0.2 V. The four attempts below were run with the loop and headroom benches (signoff sim signoff/burvane.toml loop and headroom, tt and ff_hot).

| change | DC gain at ff_hot, low/mid/high | least margin at ff_hot | phase margin at VDD - 0.2 V, tt |
|---|---|---|---|
| output PMOS W=96 (gate_p at or below top_l at tt and ss_cold) | 64.4/71.5/56.1 dB | -153 mV, output PMOS at VDD - 0.2 V | 49.2 deg |
| top mirror W=960, cascodes W=720, output PMOS W=400 | 50.8/57.9/54.4 dB | -12 mV, XCPR at 0.2 V | 45.9 deg |
| output PMOS L=0.8, W=560 | 51.2/57.9/51.5 dB | -35 mV, XCPR at 0.2 V | 49.5 deg |
| output PMOS W=280 (committed) | 44.8/48.5/40.0 dB | -110 mV, XCPR at 0.2 V | 60.9 deg |

The budget at 1.98 V and 100 C shows why. At the output PMOS's current the pfet_01v8_lvt gives only 0.12 V to 0.16 V of source-gate voltage above its saturation voltage. With the output at VDD - 0.2 V its saturation voltage must stay under 0.2 V, so its source-gate voltage stays under about 0.34 V, and with the output at 0.2 V its drain-induced barrier lowering takes another 0.05 V to 0.07 V. The top mirror device and the PMOS cascode above gate_p need at least 0.1 V and 0.08 V of saturation voltage even at a few tenths of a microampere per square, and each needs about 50 mV of margin before its output resistance counts. Near the edge the cascode's gm over gds is only 7 (gds 470 uS at 10 mV of margin). The right branch is therefore short by 0.05 V to 0.1 V at ff_hot, however the densities are split. Even with both PMOS devices well saturated, the first stage would give about 41 dB at ff_hot mid (R_n about 190 kohm, GM 1.25 mS) and the output stage about 30 dB into 10 kohm, so the 70 dB rows at ff_hot have no margin in this architecture.

## 5 Third round

The third round made the output PMOS XOP and its stack copy XSP1 regular-Vt devices (pfet_01v8), so that a larger threshold moves gate_p away from the supply at ff_hot and gives the top mirror XMPR and the cascode XCPR their saturation voltage back. XABP and XSP2 stay a matched pair, and so do XABN and XSN2. Every figure in the tables below comes from `signoff sim signoff/burvane.toml BENCH --corner CORNER` with the input stage extracted from its drawing. The committed sizes were run the same way for comparison.

### 5.1 Sizes

The table below gives the devices each attempt changed from the committed output stage. The summing stage was not changed.

| attempt | devices changed |
|---|---|
| 1 | XOP pfet_01v8 W=560 L=0.5 nf=28, XSP1 pfet_01v8 W=12 L=0.5 |
| 2 | XOP pfet_01v8 W=1120 L=0.18 nf=56, XSP1 pfet_01v8 W=72 L=0.18 nf=6, XABP W=240 L=0.35 nf=16, XSP2 W=80 L=0.35 nf=4, XRZP W=180 L=0.35 nf=12 |
| 3 | as attempt 2 with XON W=320 nf=32, XSN1 W=21.2 nf=2 and XSP1 W=60 nf=3 |
| 4 | XOP pfet_01v8 W=1680 L=0.25 nf=84, XSP1 pfet_01v8 W=80 L=0.25 nf=4, XABP W=480 L=0.35 nf=32, XSP2 W=160 L=0.35 nf=8, XRZP W=360 L=0.35 nf=24, XABN W=60 nf=6, XSN2 W=19.8 nf=2, XON W=320 nf=32, XSN1 W=21.2 nf=2 |
| 5 | as attempt 2 with XSP1 W=160 nf=8, XSN1 W=7, XABN W=120 nf=12, XSN2 W=39.6 nf=4, XRZP W=360 nf=24, XRZN W=29 |

### 5.2 Results at ff_hot and tt

The table below gives the loop bench at ff_hot, the headroom bench at ff_hot and the loop bench's phase margin at VDD - 0.2 V at tt. The runs sit in build/r11-base-*, build/r11-a1-* (attempt 1), build/r11-a2-* and build/r11-a3-* (attempt 2), build/r11-a4-* (attempt 3 with XSP1 at W=80), build/r11-x-v2-* and build/r11-v2-* (attempt 3), build/r11-a5-* (attempt 4) and build/r11-s5e-* and build/r11-x-s5e-* (attempt 5), named by bench and corner.

| change | DC gain at ff_hot, low/mid/high | least margin at ff_hot | phase margin at VDD - 0.2 V, tt |
|---|---|---|---|
| committed sizes | 44.8/48.5/40.1 dB | -110 mV, XCPR at 0.2 V | 60.4 deg |
| 1, pfet_01v8 at L=0.5 | 70.1/81.4/76.4 dB | 4.4 mV, XCPL at 0.2 V | 53.8 deg |
| 2, pfet_01v8 at L=0.18, class-AB pair and XRZP at L=0.35 | 59.2/70.6/68.8 dB | 3.3 mV, XON at 0.2 V | 56.3 deg |
| 3, as 2 with XON doubled | 62.4/70.9/68.4 dB | 4.5 mV, XCPL at 0.2 V | 58.1 deg |
| 4, pfet_01v8 at L=0.25 | 66.7/76.0/72.9 dB | 0.4 mV, XSP2 at 0.2 V to VDD - 0.2 V | 47.5 deg |
| 5, as 2 with I_Q set mostly by the NMOS loop | 62.2/70.4/70.6 dB | 4.5 mV, XCPL at 0.2 V | 53.2 deg |

Attempt 1 meets every loop and headroom row at ff_hot, so the lever works there. The least margin moves from the right-branch cascode XCPR to the left-branch cascode XCPL.

### 5.3 Results at the other corners

The table below gives the rows each attempt missed at tt, ss_cold and the project's corner ss_cold_rc_low, with the bench and corner of each figure.

| attempt | rows missed away from ff_hot |
|---|---|
| 1 | At ss_cold the class-AB loop loses its bias. XSPB sits 87 mV into triode, XOP carries 30 uA (headroom, ss_cold), and the loop bench gives UGFs of 21.4/26.9/34.4 MHz and phase margins of 39.0/20.0/24.8 deg (loop, ss_cold). The phase margin at VDD - 0.2 V is 53.8 deg at tt (loop, tt). |
| 2 | None at tt and ss_cold on the loop bench (ss_cold UGF 40.7 MHz at 0.9 V, loop, ss_cold). The other benches were not run for this attempt. I_Q is 813 uA at ff_hot (headroom, ff_hot). The first run of this attempt kept XRZP as committed and gave 38.3 deg at tt (loop, tt), because XRZP's gate drive is XABP's source-gate voltage, which fell with the shorter and wider XABP. |
| 3 | None at tt and ss_cold on the loop, headroom, follower, settle, supply, gm and function benches. The offset bench was not run. At ss_cold_rc_low the phase margin is 54.8/44.3/43.8 deg (loop, ss_cold_rc_low), against 68.8/57.7/56.0 deg for the committed sizes, and the output pole at 0.9 V is 72 MHz against 121 MHz (output_ac, ss_cold_rc_low). With XSP1 at W=80 the function bench took 61.0 ns at ss_cold (function, ss_cold). |
| 4 | Phase margin at VDD - 0.2 V 47.5 deg at tt (loop, tt). At ss_cold the UGF at 0.9 V is 38.7 MHz and the phase margins at 0.9 V and VDD - 0.2 V are 54.0 deg and 50.4 deg (loop, ss_cold). |
| 5 | Phase margin at VDD - 0.2 V 53.2 deg at tt (loop, tt). At ss_cold the UGF at 0.2 V is 37.0 MHz (loop, ss_cold) and the function bench takes 67.8 ns (function, ss_cold). At ss_cold_rc_low the phase margin at VDD - 0.2 V is 46.0 deg (loop, ss_cold_rc_low). |

Attempt 3 is the closest. At ff_hot it meets the headroom (4.5 mV), follower (0.88 mV), gm spread (12.3%), settle (32.3 ns and 31.1 ns) and function (34.6 ns) rows and misses only the DC gain at 0.2 V and VDD - 0.2 V (62.4 dB and 68.4 dB). It was not committed, because it breaks three phase-margin rows at ss_cold_rc_low that the committed sizes meet.

### 5.4 Why the regular device does not fit

At ss_cold the class-AB control needs the source-gate voltages of XOP and XABP and the drain-source voltage of the sink XSPB to fit in 1.62 V. A single-device sweep and an operating-point listing of the buffer at the ss_cold models, both run outside the benches, give the pfet_01v8 at L=0.5 about 1.14 V to 1.17 V of source-gate voltage at the quiescent current, against 0.69 V for the LVT device, and XABP about 0.72 V. That leaves ab_p at ground at any width, as attempt 1 shows. Only lengths near 0.18 um bring the regular device down to about 0.9 V at ss_cold, and XABP must then move to L=0.35 and a low density to fit. At L=0.15 the same sweep gives the regular device only 30 mV to 90 mV more source-gate voltage than the LVT device at ff_hot, which does not free the right branch.

At L=0.18 the drain-induced barrier lowering splits XOP from its diode copy XSP1. XSP1 works at a drain-source voltage equal to its source-gate voltage (0.59 V at ff_hot, 0.94 V at ss_cold in attempt 3) and XOP at VDD less the output (1.08 V and 0.72 V), so the copy ratio moves with the corner. I_Q becomes 135/353/983 uA at ss_cold/tt/ff_hot in attempt 3 (headroom, operating point at 0.9 V), against 182/292/446 uA for the committed sizes. The high I_Q at ff_hot takes the output NMOS to the edge of saturation at 0.2 V (attempt 2). The low I_Q at ss_cold and the larger gate capacitance of the wide output devices bring the output pole at 0.9 V from 121 MHz to 72 MHz at ss_cold_rc_low (attempt 3). Making the NMOS loop set most of I_Q (attempt 5) narrows the spread to 625 uA at ff_hot, but XABP then carries a small share of the class-AB current, and the nulling device XRZP, gated at XABP's source-gate voltage, no longer follows the output PMOS.

The short output PMOS also costs gain. At ff_hot the DC gain at 0.2 V stays between 59 dB and 67 dB in attempts 2 to 5, while attempt 1 at L=0.5 reaches 70.1 dB.

## 6 Fourth round: the budget of the device window and three attempts

### 6.1 Budget

Burvane architecture, section 11, rule 6, asks for a budget of the device window before any bench runs. `make window` (scripts/window.py, from the gm/ID tables of scripts/gmid.py at tt, ss_cold, ff_hot and fs with 1.98 V and 100 C) prints the bounds on the output PMOS's source-gate voltage, every candidate device, and the gain of each route per stage at the three output levels with the fold pole beside it. Its bounds are given below.

| bound | corner | committed devices | rebuilt class-AB, or a fold stack at a quarter of today's density |
|---|---|---|---|
| upper, set by the class-AB sink or the output stack | ss, 1.62 V, -40 C | 0.751 V | 0.920 V |
| lower, set by XMPR and XCPR | ff_hot | 0.450 V | 0.290 V |
| lower, set by XMPR and XCPR | fs, 1.98 V, 100 C | 0.404 V | 0.288 V |

No candidate sits inside both bounds with its saturation voltage, its drain-induced shift and the output-pole budget all met. pfet_01v8 at L=0.18 misses the rebuilt upper bound by 4 mV and shifts by 59 mV between mid-scale and the output rows, against 42 mV. pfet_01v8_lvt at L=1 fits the voltages and puts the output pole at 1.26 UGF. The table below gives the budget's verdict on each route at ff_hot, with the loop gain summed from the two stages at 0.2 V, 0.9 V and VDD - 0.2 V.

| route | gain at ff_hot (dB) | cost the budget shows |
|---|---|---|
| committed | 43.0/49.9/43.6 | XCPR 132 mV into triode |
| (a) pfet_01v8 at L=0.18, class-AB rebuilt, servo on the copy | 66.0/70.6/68.0 | I_Q spread 5.7 to 1, output pole 1.5 UGF at ss_cold with capacitors low |
| (b) LVT output, fold stack at a quarter density | 59.5/67.3/57.9 | fold pole 3.1 UGF |
| (c) route (a) with mirror supply devices at L=2 | 67.7/72.9/70.5 | as route (a), fold pole 6.8 UGF |

No route closes the six gain rows at ff_hot and at fs with 1.98 V and 100 C with the 6 dB of rule 9. Route (c) comes closest, and routes (a) and (b) were also run, so the three attempts below cover every route of rule 6.

### 6.2 Attempts

The table below gives each attempt with its record. Every figure there comes from the benches with the input stage extracted.

| attempt | record | ff_hot gain (dB) | rows met at ff_hot that the committed sizes miss | rows broken that the committed sizes meet |
|---|---|---|---|---|
| 1, route (a) | Right branch, attempt 1: regular-Vt output PMOS with a servo on its copy | 63.4/70.4/67.9 | headroom, follower_error, gm_spread, gain_cm_mid | pm_cm_mid and pm_cm_high at ss_cold_rc_low, function at ss_cold |
| 2, route (b) | Right branch, attempt 2: LVT output with a low-density fold stack | 57.1/63.2/53.2 | follower_error | gain_cm_high and pm_cm_high at tt, pm_cm_mid and pm_cm_high at ff_hot and ss_cold_rc_low |
| 3, route (c) | Right branch, attempt 3: longer mirror supply devices for the first-stage gain | 62.4/69.5/67.3 | headroom (follower and gm not run) | ugf_cm_* at ss_cold, pm_cm_* at tt, ss_cold and ss_cold_rc_low |

## 7 Open point after three attempts

The committed sizes stay, and with them the rows gain_cm_low, gain_cm_mid, gain_cm_high, follower_error, gm_spread and headroom at ff_hot and the input stage's stage_gm_spread. None of the three recorded attempts along the routes of rule 6 meets gain_cm_low or gain_cm_high at ff_hot (best 63.4 dB and 67.9 dB, attempt 1), and each of them breaks phase-margin or settling rows that the committed sizes meet. Attempt 1 meets the other ff_hot rows, and only at that cost. Two limits sit in the devices. The fold nodes must stay within a few tens of millivolts of their mirror devices' saturation voltage, so at 100 C their mirror devices give a gm ro of 10 to 16 and the first stage stays near 43 dB whatever the output device. And no output PMOS of the kit gives both the source-gate voltage that the fold stack needs at ff_hot and the output pole that ss with capacitors low needs under the 1.62 V of ss_cold. As far as these runs show, the rows are out of reach in this architecture.

## 8 Fifth round: boosted cascodes and the output device by budget

The plan's review found the gain rows reachable by the boosters that rule 9 names, which none of the three attempts tried. The budget of rule 15 (`make window`, section 4) puts both candidates at the four corners with boosters of 20 dB (regular output at L=0.18) and 40 dB (LVT output). The regular device leaves pm_cm_mid and pm_cm_high at ss_cold_rc_low open, with its output pole at 1.36 and 1.22 UGF there, and the LVT output leaves the headroom row open, with XCPR 126 mV into triode at 0.2 V at ff_hot. The LVT output was kept, with both cascodes boosted (failure note Right branch, attempt 4). The gain, follower and gm rows at ff_hot and the input stage's stage_gm_spread are met since, and headroom stays open, because the boosted XCPR still works in triode at ff_hot.
