# Burvane behavioural model

## 1 Design

The Verilog-A module burvane_model (model/burvane.va) stands for the whole buffer with its ports vdd, vss, in, out and pd. It is a two-stage Miller amplifier in unity feedback. The first stage is a transconductor whose gm follows the input common mode from a table and whose current is limited to the slew current of each direction. It drives one gate node with the first stage's output resistance and the output pair's gate capacitance. The Miller capacitor and its nulling resistor run from the gate node to the output, and the output stage is a transconductance with its own output resistance. One pole on the first-stage current stands for the phase that the fold nodes, the mirrors and the output pair add near the unity-gain frequency. The load is never part of the model. The bench applies 5 pF and 10 kohm to VDD/2 to the model and to the transistors alike.

The model uses continuous-time constructs only, because OpenVAF compiles cross, timer, transition, idtmod and absdelay but simulates them wrongly. `make model` compiles it to build/model/burvane.osdi, and each model deck loads that file with pre_osdi.

## 2 Parameters

Every parameter is fitted at the corner being judged and written on the model card of the bench's decks. The table below lists them with the block run that sets each and the value fitted at tt (`signoff sim signoff/burvane.toml model --corner tt`), where the bench prints each one as fit_NAME_UNIT.

| parameter | meaning | block run | tt |
|---|---|---|---|
| gm0 to gm16 | input-stage gm at 17 common modes from 0 V to VDD | fold currents at 1 MHz, output held | 1.055 to 1.142 mS |
| r1 | first-stage output resistance | gate admittance at 10 Hz, output held | 336 kohm |
| c1 | gate capacitance | gate admittance at 1 MHz less the Miller branch | 1.50 pF |
| cc | Miller capacitance | gates' divider with the output driven, 1 MHz | 2.77 pF |
| rz | nulling resistance | gate to compensation node, 1 MHz | 709 ohm |
| gmout | output-stage transconductance | output current at 10 Hz, output held | 8.23 mS |
| rout | output-stage resistance | output current at 10 Hz, output driven | 5.14 kohm |
| delay | excess-phase pole | gate admittance and output current at 50 MHz | 0.69 ns |
| islew_rise, islew_fall | slew currents | slew rate of each binding step with no load, times cc | 101 uA, 114 uA |
| rail_low, rail_high | output rails | follower swept from 0 V to VDD with no load | 1.6 mV, 0.8 mV |

The output is held at AC ground by 1 F in the small-signal runs and left unloaded in the slew and rail runs, so the load stays out of the fit. A pd level above VDD/2 turns every stage off through a smooth factor and leaves the output high impedance.

## 3 Agreement bench

The command bench model (py/model.py) runs the block runs on the transistors, fits the parameters, and then simulates both binding steps (0.2 V to 1.2 V and 1.4 V to 0.4 V from 50 ohm with 0.5 ns edges) on the model and on the transistors. Settling to 1 mV is found with the project's detector. The figure settle_error_pct is the worse of the two steps of the model's settling time against the transistors'. The bench also prints the unity-gain frequency and phase margin at 0.2 V, 0.9 V and VDD - 0.2 V of both (the transistors' by double injection as in the loop bench, the model's from its closed-loop gain). On the model alone it prints the THD and SFDR of a 1 MHz sine from 0.15 V to VDD - 0.15 V into the load, whose spectrum goes to model_spectrum.txt, and the ratio of the transistors' analysis time to the model's on the two steps. One corner takes about 80 s to 95 s.

## 4 Results

The table below gives the figures of one run at each corner (`signoff sim signoff/burvane.toml model --corner CORNER`), with the input stage extracted and the power-down pin in place. Two sets of runs on the same circuit gave the same figures to the last printed digit, apart from the speed-up. Settling times are in ns, UGF in MHz and phase margin in degrees, model first and transistors second.

| corner | settle_error_pct | rise | fall | UGF at 0.2 / 0.9 / VDD - 0.2 V | PM at 0.2 / 0.9 / VDD - 0.2 V |
|---|---|---|---|---|---|
| tt | 9.5 | 40.4 / 36.9 | 36.9 / 35.0 | 70.1 / 67.8 / 72.0 against 72.2 / 65.0 / 58.6 | 80.0 / 80.5 / 79.4 against 76.3 / 67.8 / 60.4 |
| ss_cold | 8.1 | 58.1 / 53.7 | 53.1 / 51.5 | 49.8 / 50.0 / 53.6 against 54.7 / 48.5 / 49.9 | 85.0 / 84.9 / 84.0 against 85.2 / 72.6 / 72.8 |
| ff_hot | 6.2 | 26.9 / 28.7 | 25.5 / 26.1 | 80.6 / 76.5 / 78.5 against 79.0 / 72.2 / 59.1 | 72.6 / 73.7 / 73.1 against 68.9 / 58.4 / 58.5 |
| ss_cold_rc_low | 10.3 | 32.7 / 36.4 | 30.0 / 28.5 | 79.9 / 78.5 / 82.2 against 83.1 / 73.7 / 71.0 | 71.9 / 72.3 / 71.2 against 68.7 / 57.7 / 56.0 |

The model figures of the same runs are given below. The power-down figure is the output's distance from VDD/2 after pd has been high for 10 us with the input at 0.2 V. The speed-up compares analysis times of a few tens of milliseconds on the model, so it moves by a factor of two between runs.

| corner | model_thd_db | model_sfdr_db | model_speedup | model_pd_rest_mv |
|---|---|---|---|---|
| tt | -69.1 | 71.2 | 246 | -0.010 |
| ss_cold | -65.9 | 68.7 | 214 | -0.33 |
| ff_hot | -69.9 | 73.3 | 144 | 0.000 |
| ss_cold_rc_low | -71.6 | 73.6 | 242 | -0.11 |

The row model_agreement (at most 20%) is met at every corner. The project's own row model_ugf_high holds the model's unity-gain frequency at VDD - 0.2 V to the specification's floor of 40 MHz, and the planted fault miller_capacitor_size is aimed at it. That fault draws each Miller capacitor at the whole 2.6 pF. The model follows it through its fitted capacitance, so model_agreement stays between 3.9% and 5.0%, while the model's unity-gain frequency at VDD - 0.2 V falls to 39.4 MHz at tt, 28.7 MHz at ss_cold, 45.8 MHz at ff_hot and 46.3 MHz at ss_cold_rc_low, and the row fails (signoff run signoff/burvane.toml --only faults).

## 5 Limits

The model has one set of small-signal parameters, fitted at 0.9 V. At VDD - 0.2 V the transistors lose unity-gain frequency and phase margin that the model does not follow (58.6 MHz and 60.4 deg against 72.0 MHz and 79.4 deg at tt), and the model's phase margin at 0.9 V is 12 deg to 15 deg above the transistors'. The model is therefore not a substitute for the loop bench's phase-margin rows. The settling agreement holds because both binding steps spend most of their time slewing, which the fitted slew currents follow.
