# Right branch, attempt 2: LVT output with a low-density fold stack

## 1 Route

This attempt takes route (b) of Burvane architecture, section 11, rule 6. The output PMOS XOP stays pfet_01v8_lvt at W=280 and L=0.5, and the fold stack above gate_p is made to need less voltage. At ff_hot the output PMOS has about 0.30 V of source-gate voltage with the output at 0.2 V, while the committed top mirror XMPR and cascode XCPR need 0.216 V and 0.179 V of saturation voltage at that corner. XCPR therefore sits 110 mV into triode. Both devices were moved to a low density near weak inversion, and the cascode bias replicas were rescaled so that XMPR and XCPR each keep 30 mV to 50 mV above their saturation voltage at ff_hot. The bottom mirror, the output pair and the class-AB control were not changed.

The floating current source's stack copy XSP1 copies XMPL, so it was rescaled with it. Left as committed, the lower source-gate voltage of the wider XMPL raised I_F from 248 uA to 411 uA at ff_hot and halved the output current.

## 2 Sizes

The table below gives the devices that the attempt changed. Every device keeps its junction areas and perimeters from its fingers.

| device | committed | attempt |
|---|---|---|
| XMPL, XMPR (pfet_01v8_lvt) | W=240 L=0.8 nf=8 | W=960 L=0.8 nf=32 |
| XCPL, XCPR (pfet_01v8) | W=240 L=0.5 nf=8 | W=480 L=0.35 nf=16 |
| XSP1 (pfet_01v8_lvt) | W=32 L=0.8 nf=2 | W=128 L=0.8 nf=4 |
| XMP6 (pfet_01v8, bias) | W=1.25 L=0.5 | W=5 L=0.35 |
| XMP8 (pfet_01v8_lvt, bias) | W=8.5 L=0.8 | W=34 L=0.8 |
| XMP9 (pfet_01v8_lvt, bias) | W=7.4 L=0.8 | W=29.6 L=0.8 |

An operating-point listing of the buffer at ff_hot, run outside the benches from the same netlists (schematic summing and output stages, extracted input stage), gives the fold stack below with the output at 0.2 V, where gate_p sits highest.

| device | committed, vds over Vdsat | attempt, vds over Vdsat | attempt, gm ro |
|---|---|---|---|
| XMPR | 0.245 V over 0.216 V | 0.169 V over 0.130 V | 7.1 |
| XCPR | 0.070 V over 0.179 V | 0.138 V over 0.105 V | 11.9 |
| XOP, source-gate | 0.315 V | 0.305 V | |

## 3 Results

Every figure comes from `signoff sim signoff/burvane.toml BENCH --corner CORNER --out FOLDER` in this worktree, with the input stage extracted from its drawing. The committed sizes were run the same way into /tmp/routeb-base-BENCH-CORNER and the attempt into /tmp/routeb-a1-BENCH-CORNER.

### 3.1 Loop

The table below gives the loop bench at the three common modes (0.2 V, 0.9 V and VDD - 0.2 V).

| corner | committed gain (dB) | attempt gain (dB) | committed UGF (MHz) | attempt UGF (MHz) | committed PM (deg) | attempt PM (deg) |
|---|---|---|---|---|---|---|
| tt | 75.6/79.3/72.2 | 73.7/75.7/67.6 | 72.2/65.0/58.6 | 66.7/59.6/54.3 | 76.3/67.8/60.4 | 75.7/62.6/52.9 |
| ss_cold | 83.5/85.7/81.4 | 81.1/81.2/75.9 | 54.7/48.5/49.9 | 51.3/45.7/47.1 | 85.2/72.6/72.8 | 83.4/66.0/62.2 |
| ff_hot | 44.8/48.5/40.1 | 57.1/63.2/53.2 | 79.0/72.2/59.1 | 72.6/67.2/56.8 | 68.9/58.4/58.5 | 67.8/54.3/53.8 |
| ss_cold_rc_low | 83.7/86.3/81.1 | 81.3/82.2/76.3 | 83.1/73.7/71.0 | 77.5/68.7/67.5 | 68.7/57.7/56.0 | 67.5/51.4/45.5 |

### 3.2 Headroom

The table below gives the least margin of drain-source over saturation voltage.

| corner | committed (mV) | least device, committed | attempt (mV) | least device, attempt |
|---|---|---|---|---|
| tt | 47.3 | XOP at VDD - 0.2 V | 50.3 | XOP at VDD - 0.2 V |
| ss_cold | 65.6 | | 70.4 | XMNR at VDD |
| ff_hot | -109.7 | XCPR at 0.2 V | -21.9 | XOP at VDD - 0.2 V |
| ss_cold_rc_low | 58.5 | | 58.5 | |

At ff_hot the fold stack keeps at least 27.5 mV (XMPR with the input at 0 V) and the bottom mirror 28.0 mV (XMNL at 0.2 V). The least margin has moved to the output PMOS itself, which is in triode with the output at VDD - 0.2 V.

### 3.3 Slow benches

The table below gives the slow benches that were run for the attempt. The committed figures in it were not run here. Those at ff_hot are the ones in Burvane architecture, section 11.

| bench, corner | committed | attempt | folder |
|---|---|---|---|
| follower, ff_hot | 7.1 mV | 0.97 mV | /tmp/routeb-a1-follower-ff_hot |
| settle, ss_cold | not run | 55.9 ns rise, 49.0 ns fall | /tmp/routeb-a1-settle-ss_cold |
| gm, ff_hot | 21.5 % | 18.1 % | /tmp/routeb-a1-gm-ff_hot |
| function, ss_cold | not run | 59.4 ns | /tmp/routeb-a1-function-ss_cold |

## 4 Variants

Three variants of the attempt were run on the loop bench at tt, ff_hot and ss_cold_rc_low into /tmp/routeb-a2-loop-CORNER, /tmp/routeb-a3-loop-CORNER and /tmp/routeb-a4-loop-CORNER. The table below gives their gain and phase margin at the three common modes.

| variant | ff_hot gain (dB) | tt gain (dB) | tt PM (deg) | ss_cold_rc_low PM (deg) |
|---|---|---|---|---|
| a2: attempt with XRZP W=30 and XRZN W=7.5 | 57.1/63.2/53.2 | 73.7/75.7/67.6 | 72.2/63.4/54.2 | 67.2/53.1/45.2 |
| a3: top mirror W=720 nf=24, XSP1 W=96, XMP8 W=25.5, XMP9 W=22.2 | 56.3/62.7/53.1 | 73.7/75.8/67.6 | 75.7/63.7/54.5 | 67.3/52.6/47.9 |
| a4: a3 with cascodes W=720 L=0.5 nf=24, XMP6 W=7.7 L=0.5 | 56.8/64.1/55.9 | 75.7/79.2/72.0 | 75.2/60.0/49.0 | 66.8/47.9/38.5 |

In a3 XCPR keeps only 24.6 mV at ff_hot with the output at 0.2 V, and in a4 21.8 mV, below the 30 mV of rule 8.

## 5 Not run

The headroom and loop benches ran at all four corners, and the follower, settle, gm and function benches once each, as listed above. The follower, gm and function benches were not run at the other corners, the settle bench not at tt, ff_hot or ss_cold_rc_low, and the offset, supply, wake, leak, summing_op, output_ac and model benches not at all. The variants ran on the loop bench alone. No crossing was run, and the fs corner at 1.98 V and 100 C was not checked.

## 6 Verdict

The attempt closes the headroom of the fold stack at ff_hot (XCPR from -109.7 mV to 32.1 mV with the output at 0.2 V) and the follower error there (0.97 mV against 5 mV). The gm spread at ff_hot falls from 21.5 % to 18.1 %, still 3.1 points over 15 %, and the function bench at ss_cold keeps 0.6 ns of its 60 ns. It misses the gain at ff_hot by 12.9/6.8/16.8 dB (57.1/63.2/53.2 dB against 70 dB), and the headroom row at ff_hot by 21.9 mV in XOP. It also breaks rows that the committed sizes meet: gain_cm_high at tt (67.6 dB, 2.4 dB short), pm_cm_high at tt (52.9 deg), pm_cm_mid and pm_cm_high at ff_hot (54.3 and 53.8 deg) and pm_cm_mid and pm_cm_high at ss_cold_rc_low (51.4 and 45.5 deg). It is therefore not a design to keep.

The cause is the voltage itself. With about 0.30 V under gate_p at ff_hot, each device of the stack gets about 0.15 V of drain-source voltage, under five thermal voltages at 100 C, so neither is far enough into saturation for its output resistance to count. XMPR gives a gm ro of 7 and XCPR of 12, and the fold node reaches only about 30 kohm on its top side. The low-density devices then cost capacitance. The mirror's gate area quadruples the load on top_l and the cascodes' gates load the fold nodes, so the mirror pole and the fold poles move towards the UGF. That costs 6 deg to 10 deg of phase margin with the NMOS pairs conducting, and a smaller mirror (a3) wins back only 2.4 deg. A nulling resistor 1.5 times larger (a2) buys 2 deg at 0.9 V and nothing at VDD - 0.2 V. At tt the wider mirror has a lower output resistance at the same current (4.9 kohm against 6.9 kohm with the output at VDD - 0.2 V) and the shorter cascode a gm ro of 52 against 74, so the top side of the fold node halves. That takes 4.6 dB from gain_cm_high at tt. Restoring the cascode's length (a4) restores the tt gain but puts 1.5 pF of gate on each fold node and takes the phase margin at ss_cold_rc_low to 38.5 deg.

The headroom row at ff_hot is also held by XOP, which sits 20 mV to 30 mV into triode with the output at VDD - 0.2 V with both the committed and the attempted fold stack. As far as these runs show, that row and the gain at VDD - 0.2 V cannot be closed from the summing stage, because the listing puts the second-stage gain there at about 17 dB with XOP in triode.
