# Model bench: Miller capacitance of the loop at fast devices and 100 C

## 1 Failure

At fast devices and 100 C with typical or high passives the model settled well before the transistors, and model_agreement was missed at ff_1v98_100 and ff_1v98_100_rc_high. The table below gives the bench's figures at the six corners on commit 2b4469d (`signoff sim signoff/burvane.toml model --corner CORNER`, input stage extracted), model first and transistors second. Settling times are in ns and UGF in MHz.

| corner | settle_error_pct | rise | fall | UGF at 0.2 / 0.9 / VDD - 0.2 V |
|---|---|---|---|---|
| tt | 12.2 | 29.2 / 31.8 | 32.8 / 37.4 | 67.6 / 60.8 / 53.4 against 70.3 / 58.5 / 51.4 |
| ss_cold | 7.4 | 49.4 / 53.4 | 51.7 / 54.0 | 52.6 / 47.8 / 45.3 against 57.5 / 46.2 / 43.1 |
| ff_hot | 19.8 | 24.7 / 30.8 | 23.1 / 25.4 | 89.5 / 75.3 / 60.4 against 85.0 / 65.9 / 54.1 |
| ss_cold_rc_low | 10.2 | 27.9 / 31.0 | 29.7 / 31.6 | 84.1 / 73.9 / 66.3 against 96.6 / 74.0 / 64.7 |
| ff_1v98_100 | 26.8 | 29.3 / 40.1 | 28.5 / 29.6 | 74.9 / 62.7 / 51.0 against 68.5 / 53.3 / 45.2 |
| ff_1v98_100_rc_high | 27.8 | 36.0 / 49.9 | 35.1 / 42.0 | 63.4 / 53.0 / 43.7 against 56.6 / 44.2 / 38.3 |

The model also slewed faster. Between 0.45 V and 0.95 V the rising step moved at 49.8 V/us on the model and 38.7 V/us on the transistors at ff_1v98_100, and at 64.8 V/us and 51.1 V/us at ff_hot.

## 2 Cause

The lag fit took only the phase of the open-loop gain at 60 MHz from the block runs, and the magnitude followed from the other parameters. The table below gives the model's open-loop gain at 60 MHz, with its fitted lag, over the gain built from the same fit runs (the runs of section 1).

| corner | 0.2 V | 0.9 V | VDD - 0.2 V |
|---|---|---|---|
| ss_cold | 0.959 | 1.010 | 1.086 |
| ss_cold_rc_low | 0.978 | 1.015 | 1.042 |
| tt | 0.996 | 1.037 | 1.055 |
| ff_hot | 1.109 | 1.157 | 1.139 |
| ff_1v98_100 | 1.128 | 1.173 | 1.154 |
| ff_1v98_100_rc_high | 1.151 | 1.192 | 1.176 |

The excess at the fast hot corners is the admittance that the gain boosters add at the output gates. A scratch copy of the fit deck on the netlist of the ff_1v98_100 run passed the summing stage's gate_p and gate_n through zero-volt sources and drove the output with the inputs held, at 0.9 V. The summing stage's output admittance, referred to the mean gate, was 4.69 pF at 1 MHz, 1.81 pF at 26 MHz and 0.71 pF at 75 MHz, with its conductance rising to 456 uS. With boost_p and boost_n held by 1 uF the same admittance was 1.29 pF, 1.39 pF and 1.13 pF, so the boosters' loops add it, and it falls as their gain rolls off through the crossover region. In the same run the current transfer from the fold currents to the gates stayed within 2% and 7 deg of unity up to 26 MHz, so the input and summing stages' gain is not the cause. The same sweep on the tt netlist read the gate capacitance c1 at 1 MHz 0.54 pF above its value at 30 MHz, against 3.6 pF at ff_1v98_100.

The divider of the fit reads the Miller branch at 30 MHz and sees the capacitors alone (2.57 pF, 2.80 pF and 2.80 pF at ff_1v98_100). The model's single gate node holds one capacitance c1 and cannot carry an admittance that falls with frequency, so the loop gain near the crossover lacked the boosters' part. The excess is larger at ff_1v98_100 and ff_1v98_100_rc_high than at ff_hot, which has the same devices with the passives low, and no run has separated the passives' part.

The slewing is a separate difference. In a scratch record of the transistors' rising step at ff_1v98_100 the Miller capacitors carried 111 uA at 38.7 V/us, against the 150 uA of the steered-pair run, and holding boost_p and boost_n by 1 uF left the slew rate at 38.1 V/us. About 10 uA of the difference charges the tail nodes of the pairs (section 4), and the rest has not been separated.

## 3 Fix

The Miller capacitance is now fitted on the open-loop gain at 60 MHz together with the lag. The lag pole takes the phase that the fitted stages lack, and the Miller capacitance is the one that then gives the measured magnitude (Burvane behavioural model, section 3.1). The divider's value still splits the gate load from the Miller branch and is printed as fit_cc_held_pf_LEVEL. Every parameter still comes from block runs at the corner being judged.

The table below gives the same figures with the crossover fit (`signoff sim signoff/burvane.toml model --corner CORNER` on a working copy of 2b4469d with the fit of bfe9ad6, input stage extracted). model_agreement is met at every corner, and the UGF of the model now lies within 6% of the transistors' except at 0.2 V at ss_cold_rc_low (11% below, 13% before).

| corner | settle_error_pct | rise | fall | UGF at 0.2 / 0.9 / VDD - 0.2 V |
|---|---|---|---|---|
| tt | 9.8 | 30.8 / 31.8 | 33.7 / 37.4 | 67.9 / 58.5 / 50.8 against 70.3 / 58.5 / 51.4 |
| ss_cold | 6.1 | 50.1 / 53.4 | 52.0 / 54.0 | 55.5 / 47.2 / 41.4 against 57.5 / 46.2 / 43.1 |
| ff_hot | 11.8 | 27.2 / 30.8 | 26.1 / 25.4 | 82.3 / 66.1 / 53.4 against 85.0 / 65.9 / 54.1 |
| ss_cold_rc_low | 11.0 | 27.6 / 31.0 | 29.9 / 31.6 | 86.2 / 72.8 / 63.9 against 96.6 / 74.0 / 64.7 |
| ff_1v98_100 | 14.1 | 34.9 / 40.1 | 33.8 / 29.6 | 66.3 / 53.0 / 43.7 against 68.5 / 53.3 / 45.2 |
| ff_1v98_100_rc_high | 8.0 | 45.9 / 49.9 | 44.7 / 42.0 | 53.6 / 42.8 / 36.0 against 56.6 / 44.2 / 38.3 |

The fitted Miller capacitance lies 18% to 24% above the divider's at ff_1v98_100, 22% to 28% at ff_1v98_100_rc_high, 15% to 21% at ff_hot and within 10% at tt, ss_cold and ss_cold_rc_low. It also lowers the model's slew rate at the fast hot corners, to 41.2 V/us against 38.7 V/us on the transistors' rising step at ff_1v98_100.

model_ugf_high is now missed at ff_1v98_100_rc_high, with 36.0 MHz, because the transistors' own UGF at VDD - 0.2 V is 38.3 MHz in the same run (43.7 MHz on the model before). The row follows the transistors there, and the loop bench's row ugf_cm_high on the transistors is the one to mend. The planted fault miller_capacitor_size still reaches the model through the fitted cc (Burvane behavioural model, section 7).

## 4 Attempts not kept

Each attempt below was simulated on the model alone, with its own model card, against the transistor records of the runs of section 1, unless it says otherwise.

The nulling resistance was taken from the real part of the divider's branch at 30 MHz (249 ohm at 0.9 V, against 530 ohm from the compensation nodes) and the lag fitted again. The UGF came to 67.5 MHz, 56.0 MHz and 47.1 MHz, and the settling error only fell to 24.8%, because the rising step's slewing was unchanged.

A second branch on the gate node, a capacitance behind a resistance fitted on the gate admittance at 1 MHz and 30 MHz, carried the boosters' admittance, with the nulling resistance and the lag fitted on the gain at 60 MHz. Its 10 mV steps at 0.4 V and 1.2 V at ff_1v98_100 followed the transistors' slow tail, which the model of 2b4469d lacks (at 1.2 V and 16 ns after the edge, 112 uV on the transistors, 88 uV on this model and 15 uV on the model of 2b4469d). On the binding steps it gave 44.0% at ff_1v98_100 (falling step 42.6 ns against 29.6 ns), 55.3% at ff_hot, 15.1% at ff_1v98_100_rc_high and 13.3% at tt. The branch (10.4 pF behind 2.2 kohm at 0.2 V) is charged by the gate's excursion during slewing and leaves a tail of about 1.5 mV with a time constant near 20 ns, which the transistors do not show.

The gate capacitance c1 was fitted on the magnitude at 60 MHz instead of the Miller capacitance, in the fit's expressions alone. It came to 5.8 pF to 7.6 pF, the lag turned into a lead of 4.8 deg and 6.5 deg at 0.2 V and 0.9 V, and the phase margins there fell to 65.0 deg and 62.1 deg against 70.0 deg and 67.6 deg on the transistors, so the binding steps were not run.

The slewing current was measured with the inverting input ramped at 38.7 V/us from 0.2 V to 1.2 V, the non-inverting input at 1.2 V and the output and gates held, in a scratch copy of the slew deck. The summing stage delivered 10 uA to 11 uA less than with a static input, the current that charges the moving tail nodes of the pairs. A tail capacitance in the model would need a charge that depends on the steering, and was not added. Holding vbn and vbp, or boost_p and boost_n, by 1 uF in the transistors' rising step left its slew rate between 38.1 V/us and 39.6 V/us, so neither the bias nor the boosters slow it.
