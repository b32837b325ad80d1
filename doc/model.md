# Burvane behavioural model

## 1 Design

The Verilog-A module burvane_model (model/burvane.va) stands for the whole buffer with its ports vdd, vss, in, out and pd. It is a two-stage Miller amplifier in unity feedback. The first stage is a transconductor whose gm follows the input common mode from a table and whose current is limited to the slew current of each direction. It drives one gate node with the first stage's output resistance and the output pair's gate capacitance. The Miller capacitor and its nulling resistor run from the gate node to the output, and the output stage is a transconductance with its own output resistance. One pole on the first-stage current stands for the phase that the fold nodes, the mirrors and the output pair add near the unity-gain frequency. The capacitance of the inverting input sits on the output, since the buffer ties the two together. The load is never part of the model. The bench applies 5 pF and 10 kohm to VDD/2 to the model and to the transistors alike.

In unity gain the output sits at the input's common mode, so the output pair's transconductance and resistance, the gate capacitance, the excess phase and the input pairs' capacitance change with the output level. The model therefore holds each small-signal parameter at three levels, 0.2 V, 0.9 V and VDD - 0.2 V. Between two levels it blends them with a smoothstep, whose slope is zero at each level, and it holds the end values outside the range. The output level selects the value of every small-signal parameter except the input capacitance, which follows the common mode at the input.

The model uses continuous-time constructs only, because OpenVAF compiles cross, timer, transition, idtmod and absdelay but simulates them wrongly. Every capacitance is written as the time derivative of a charge, since a coefficient outside ddt that depends on a voltage makes OpenVAF add implicit equations, with which the transient stalled. `make model` compiles the module to build/model/burvane.osdi, and each model deck loads that file with pre_osdi.

## 2 Parameters

Every parameter is fitted at the corner being judged and written on the model card of the bench's decks. The small-signal parameters come from the held-output runs at each of the three common modes. The output is held at AC ground by 1 F and the loop is closed at DC only, so the load is not in the fit. The table below lists the parameters with the block run that sets each and the values fitted at tt (`signoff sim signoff/burvane.toml model --corner tt`), where the bench prints each one as fit_NAME_UNIT_LEVEL, with LEVEL low, mid or high.

| parameter | meaning | block run | 0.2 V | 0.9 V | 1.6 V |
|---|---|---|---|---|---|
| r1 | first-stage output resistance | gate admittance at 10 Hz | 315 kohm | 336 kohm | 336 kohm |
| c1 | gate capacitance | gate admittance at 30 MHz less the Miller branch | 1.47 pF | 1.50 pF | 1.54 pF |
| cc | Miller capacitance | gates' divider with the output driven, 30 MHz | 2.70 pF | 2.67 pF | 2.68 pF |
| rz | nulling resistance | gate to compensation node, 30 MHz | 740 ohm | 735 ohm | 742 ohm |
| gmout | output-stage transconductance | output current at 10 Hz | 8.88 mS | 8.23 mS | 6.84 mS |
| rout | output-stage resistance | output current at 10 Hz, output driven | 3.43 kohm | 5.14 kohm | 2.27 kohm |
| delay | excess-phase pole | transconductance phase at 60 MHz, inverting input driven | 0.68 ns | 0.90 ns | 1.20 ns |
| cin | inverting-input capacitance | inverting-input current at 60 MHz | 1.80 pF | 1.37 pF | 1.67 pF |

The pole's time constant is set so that the phase of the current pushed into the held output, against the input difference, matches that of the model's stages at 60 MHz. The inverting input is driven for this run, because it carries the loop. The Miller branch is split from the gate load at 30 MHz, near the crossover. At ff_hot the first stage's output resistance is only 7 kohm to 10 kohm, and a split at 1 MHz read half the gate capacitance that the loop sees (Model bench, small-signal tables at three common modes, section 2).

The parameters that do not move with the operating point are given below with their tt values.

| parameter | meaning | block run | tt |
|---|---|---|---|
| gm0 to gm16 | input-stage gm at 17 common modes from 0 V to VDD | fold currents at 1 MHz, output held | 1.055 to 1.142 mS |
| islew_rise, islew_fall | slew currents | slew rate of each binding step with no load, times cc at 0.9 V | 97.4 uA, 110.3 uA |
| rail_low, rail_high | output rails | follower swept from 0 V to VDD with no load | 1.6 mV, 0.8 mV |

A pd level above VDD/2 turns every stage off through a smooth factor and leaves the output high impedance, loaded by the input capacitance alone.

## 3 Agreement bench

The command bench model (py/model.py) runs the block runs on the transistors, fits the parameters, and then simulates both binding steps (0.2 V to 1.2 V and 1.4 V to 0.4 V from 50 ohm with 0.5 ns edges) on the model and on the transistors. Settling to 1 mV is found with the project's detector. The figure settle_error_pct is the worse of the two steps of the model's settling time against the transistors'. The bench also prints the unity-gain frequency and phase margin at 0.2 V, 0.9 V and VDD - 0.2 V of both (the transistors' by double injection as in the loop bench, the model's from its closed-loop gain). These loop figures are compared with the model and never used in its fit. On the model alone it prints the THD and SFDR of a 1 MHz sine from 0.15 V to VDD - 0.15 V into the load, whose spectrum goes to model_spectrum.txt, and the ratio of the transistors' analysis time to the model's on the two steps. A run took 81 s at tt and 94 s at ss_cold and at ff_hot. At ss_cold_rc_low it took 177 s, of which about 100 s went to the follower's DC sweep for the rails, which took as long before the tables were added.

## 4 Results

The table below gives the figures of one run at each corner (`signoff sim signoff/burvane.toml model --corner CORNER`), with the input stage extracted and the power-down pin in place. Settling times are in ns, UGF in MHz and phase margin in degrees, model first and transistors second.

| corner | settle_error_pct | rise | fall | UGF at 0.2 / 0.9 / VDD - 0.2 V | PM at 0.2 / 0.9 / VDD - 0.2 V |
|---|---|---|---|---|---|
| tt | 5.0 | 38.7 / 36.9 | 36.8 / 35.0 | 70.6 / 66.6 / 59.3 against 72.2 / 65.0 / 58.6 | 75.7 / 70.1 / 61.3 against 76.3 / 67.8 / 60.4 |
| ss_cold | 5.3 | 56.6 / 53.7 | 53.1 / 51.5 | 53.0 / 50.5 / 49.4 against 54.7 / 48.5 / 49.9 | 82.2 / 74.0 / 69.1 against 85.2 / 72.6 / 72.8 |
| ff_hot | 3.9 | 29.2 / 28.7 | 27.2 / 26.1 | 79.7 / 74.4 / 60.2 against 79.0 / 72.2 / 59.1 | 67.9 / 60.5 / 61.8 against 68.9 / 58.4 / 58.5 |
| ss_cold_rc_low | 12.5 | 31.9 / 36.4 | 30.7 / 28.5 | 79.9 / 74.2 / 69.8 against 83.1 / 73.7 / 71.0 | 69.0 / 60.9 / 55.5 against 68.7 / 57.7 / 56.0 |

The differences of the same runs are given below, the UGF in percent of the transistors' and the phase margin in degrees. The target of 10% and 5 deg is met at each common mode and corner, with at most 4.0% and 3.7 deg.

| corner | UGF at 0.2 / 0.9 / VDD - 0.2 V | PM at 0.2 / 0.9 / VDD - 0.2 V |
|---|---|---|
| tt | -2.3 / +2.5 / +1.3 | -0.6 / +2.4 / +0.8 |
| ss_cold | -3.1 / +4.0 / -1.0 | -2.9 / +1.4 / -3.7 |
| ff_hot | +0.8 / +3.1 / +2.0 | -1.0 / +2.1 / +3.3 |
| ss_cold_rc_low | -3.8 / +0.6 / -1.6 | +0.3 / +3.3 / -0.5 |

The model figures of the same runs are given below. The power-down figure is the output's distance from VDD/2 after pd has been high for 10 us with the input at 0.2 V. The speed-up compares analysis times of a few tens of milliseconds on the model, so it moves by a factor of two between runs.

| corner | model_thd_db | model_sfdr_db | model_speedup | model_pd_rest_mv |
|---|---|---|---|---|
| tt | -63.0 | 64.4 | 232 | -0.009 |
| ss_cold | -64.6 | 67.3 | 149 | -0.29 |
| ff_hot | -53.1 | 55.5 | 185 | 0.000 |
| ss_cold_rc_low | -66.0 | 67.5 | 262 | -0.10 |

The model's loop gain now changes with the output level, and the sine sees that change. Its THD is therefore 1 dB to 17 dB higher than that of the model with one set of parameters, most at ff_hot, where the output resistance falls to 1.2 kohm at VDD - 0.2 V. No transistor run of the sine was made to compare it with.

The row model_agreement (at most 20%) is met at every corner. The project's own row model_ugf_high holds the model's unity-gain frequency at VDD - 0.2 V to the specification's floor of 40 MHz, and the planted fault miller_capacitor_size is aimed at it. That fault draws each Miller capacitor at the whole 2.6 pF, and the model follows it through its fitted capacitance. The table below gives the figures of the patched tree from the fault check (`signoff run signoff/burvane.toml --only faults`), which found the row missed at three of the four corners and the fault caught. The same check's clean run gave the figures of the first results table to the last printed digit.

| corner | settle_error_pct | model UGF at VDD - 0.2 V | transistor UGF at VDD - 0.2 V | model_ugf_high |
|---|---|---|---|---|
| tt | 1.5 | 38.4 MHz | 34.7 MHz | missed |
| ss_cold | 2.6 | 31.7 MHz | 28.1 MHz | missed |
| ff_hot | 4.9 | 39.2 MHz | 37.3 MHz | missed |
| ss_cold_rc_low | 3.2 | 44.9 MHz | 42.6 MHz | met |

## 5 Limits

The model's loop follows the transistors' within 4.0% in unity-gain frequency and 3.7 deg in phase margin at the three common modes and the four corners, but only at those points. Between them it blends the fitted values, and no run compared the two there. The gates gate_p and gate_n of the class-AB output pair are one node in the model, and the model places all the excess phase in one pole on the first-stage current, so the loop gain is fitted near the crossover and not above it. The settling agreement at ss_cold_rc_low stays the loosest figure, at 12.5%, because the model's rising step settles 4.5 ns before the transistors'. The model is not a substitute for the loop bench's phase-margin rows, which stay on the transistors.
