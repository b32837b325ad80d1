# Burvane behavioural model

## 1 Design

The Verilog-A module burvane_model (model/burvane.va) stands for the whole buffer with its ports vdd, vss, in, out and pd. It is a two-stage Miller amplifier in unity feedback. The first stage is a transconductor whose gm follows the input common mode from a table and whose current is limited to the slew current of each direction. Its current passes through one lag pole, which stands for the phase that the fold nodes, the mirrors and the output pair add near the unity-gain frequency, into a gate node with the first stage's output resistance and the output pair's gate capacitance. The Miller capacitor and its nulling resistor run from the gate node to the output. The output stage is a transconductance from the gate node, fading near each rail, and its output resistance is carried by the gate level that holds the unloaded output at each level. The capacitance of the inverting input sits on the output, since the buffer ties the two together. The load is never part of the model. The bench applies 5 pF and 10 kohm to VDD/2 to the model and to the transistors alike.

In unity gain the output sits at the input's common mode, so the small-signal parameters change with the output level. The loop parameters (gate capacitance, Miller capacitance, nulling resistance, lag and input capacitance) are held at three levels, 0.2 V, 0.9 V and VDD - 0.2 V. The output stage (gmout and rout) and the first stage's output resistance r1 set the follower's distortion, so they are held on a grid of eleven output levels from 0.15 V to VDD - 0.15 V that contains the three levels.

The model uses continuous-time constructs only, because OpenVAF compiles cross, timer, transition, idtmod and absdelay but simulates them wrongly. Every capacitance is written as the time derivative of a charge, since a coefficient outside ddt that depends on a voltage makes OpenVAF add implicit equations, with which the transient stalled. `make model` compiles the module to build/model/burvane.osdi, and each model deck loads that file with pre_osdi.

## 2 Equations

The symbols below are x = V(out), vg = V(gate), vc = V(comp), vd = V(in) - V(out) and VDD = V(vdd, vss).

Level blend. A loop parameter p with values p_low, p_mid and p_high at the three levels is p(x) = p_low + (p_mid - p_low) S(t) below 0.9 V, with t = (x - 0.2 V)/(0.9 V - 0.2 V) held within 0 to 1, and the same form between 0.9 V and VDD - 0.2 V. S(t) = 3t^2 - 2t^3 has zero slope at each level, so a small-signal run at a level sees the fitted value alone. Outside the range the end value holds.

Grid interpolation. On the grid, r1 and gmout are cubic Hermite curves through the fitted values, with each knot's slope taken from its two neighbours (Catmull-Rom, one-sided at the ends). They hold their end values beyond the end levels.

Input stage. gm(V(in)) is linear between 17 table points from 0 V to VDD.

First stage with its slew limit:

    i1 = I_rise tanh(gm vd / I_rise)    for vd >= 0
    i1 = I_fall tanh(gm vd / I_fall)    for vd < 0

For a pair in weak inversion the current is I tanh(vd / (2 n Ut)) and gm = I / (2 n Ut), so the same form follows from the pair. In the tt run of section 5 the steered sweep of section 3 lies within 3.5% of the slew current of this form at every point, with gm from its own slope at the balanced input.

Lag pole. The lag node carries the first-stage current as a voltage across the scale resistance R_s, so that

    delay d(i_lag)/dt + i_lag = enable i1,    i_lag = V(lag) / R_s

Gate node, with the soft clamp:

    i_lag + vg / r1(x) + d(c1(x) vg)/dt + i_clamp + (vg - vc) / rz(x) = 0
    i_clamp = G_clamp V_knee [ln(1 + exp((vg - V_swing)/V_knee)) - ln(1 + exp((-vg - V_swing)/V_knee))]

Miller branch. The nulling resistor carries (vg - vc)/rz(x). The Miller capacitor carries the time derivative of q_cc = -Q_cc(x - vc), where Q_cc(u) is the integral of the blended cc from 0 V to u. Its incremental capacitance is then cc at the level. A blended value times the voltage would add the blend's slope times the voltage across the capacitor, a volt or more, to the incremental capacitance.

Output stage with its rails:

    drive  = -gmout(x) (vg - vg0(x))
    i_out  = enable drive [s room_high + (1 - s) room_low]
    s         = (1 + tanh(drive / (gmout V_knee))) / 2
    room_high = (1 + tanh((VDD - x - rail_high) / V_knee)) / 2
    room_low  = (1 + tanh((x - rail_low) / V_knee)) / 2

i_out flows into the output. vg0(x) is the gate level that holds the unloaded output at level x. It is a cubic Hermite curve through the fitted gate levels gate_k, with the slope -1/(gmout_k rout_k) at each knot, and it goes on along the end slopes beyond the end levels. On that curve the output's small-signal conductance is exactly 1/rout_k at each grid level, and between levels it follows the integral of the fitted curve. The earlier three-level model drove the output with (x - VDD/2)/rout(x), whose slope between levels is not 1/rout.

Power-down:

    enable = 1 / (1 + exp((V(pd) - VDD/2) / pd_width))

Input capacitance. The output carries the time derivative of Q_cin(x), the integral of the blended cin from 0 V to x. It stays when enable is zero, because the input pairs' gates remain on the line.

## 3 Parameters

Every fitted parameter comes from a block run at the corner being judged and is written on the model card of the bench's decks. No parameter comes from the whole buffer's response to the two steps that the agreement row compares.

The small-signal parameters come from held-output runs. The output is held at AC ground by 1 F and the loop is closed at DC only, so the load is not in the fit. The table below lists the fitted parameters with the run that sets each and their values at tt, where the bench prints each as fit_NAME_UNIT_LEVEL. The values come from `signoff sim signoff/burvane.toml model --corner tt` on commit fcf62b1, with the input stage extracted.

| parameter | meaning | block run | 0.2 V | 0.9 V | 1.6 V |
|---|---|---|---|---|---|
| c1 | gate capacitance | gate admittance at 30 MHz less the Miller branch of the divider | 2.37573 pF | 2.50343 pF | 2.59184 pF |
| cc | Miller capacitance | open-loop gain into the load at 60 MHz, its magnitude with the lag in place (section 3.1) | 2.7878 pF | 2.9141 pF | 2.96592 pF |
| rz | nulling resistance | gate to compensation node, 30 MHz | 527.348 ohm | 525.724 ohm | 550.689 ohm |
| delay | lag pole | open-loop gain into the load at 60 MHz, its phase (section 3.1) | 0.591169 ns | 1.00487 ns | 1.47872 ns |
| cin | inverting-input capacitance | inverting-input current at 60 MHz | 1.80779 pF | 1.26422 pF | 1.67403 pF |

The divider of the gates with the output driven at 30 MHz splits the gate load from the Miller branch. Its Miller capacitance, 2.7871 pF, 2.79527 pF and 2.79848 pF in the same run, is printed as fit_cc_held_pf_LEVEL and sets the span of the crossover fit.

### 3.1 Crossover fit

The Miller capacitance and the lag are fitted together on the open-loop gain into the specification's load at 60 MHz. Two runs of the fit deck give that gain: iout/vd with the inverting input driven and the output held, and the output-driven admittance Yo = -iout with the inputs held and the output driven with 1 V. With the load admittance Y_L = 1/(10 kohm) + jw(5 pF + cin), the transistors' open-loop gain is

    A = (iout/vd) / (Y_L + Yo)

The model's gain without the lag pole, A_m(cc), follows from the same expression with the fitted stages and a trial Miller capacitance. The lag takes the phase difference phi = arg(A_m/A), and the Miller capacitance is the one for which

    |A_m(cc)| cos(phi) = |A|,    delay = tan(phi)/w

so that the model's gain with the pole, A_m/(1 + jw delay), equals A in magnitude and phase. phi must lie between 0 deg and 81 deg, so a lead is refused. The capacitance is searched from 0.5 to 3 times the divider's value, over which the gain falls as the capacitance grows, and a gain that no capacitance in that span gives is refused.

The output-driven run is part of the fit because the model's single gate node does not carry the phase that gate_p and gate_n add when the output moves (failure note Model bench: lag fit blind to the output gates at ff_hot). The magnitude is part of it because the gain boosters add an admittance at the gates that falls through the crossover region, which the divider at 30 MHz does not see and the single gate node cannot carry (failure note Model bench: Miller capacitance of the loop at fast devices and 100 C). The divider's value still splits the gate load c1 from the Miller branch, and the bench prints it as fit_cc_held_pf_LEVEL beside the fitted fit_cc_pf_LEVEL. At tt the fitted capacitance lies within 6% of the divider's, and at ff_1v98_100 it is 18% to 24% above it, where the boosters' admittance is largest (section 5).

The grid parameters come from the same held-output run at 10 Hz, with the input driven (r1 and gmout) and with the output driven (rout). The gate level is the trapezoid integral of -1/(gmout rout) from 0.9 V, where it is zero. Their tt values are given below.

| level (V) | 0.15 | 0.2 | 0.375 | 0.55 | 0.725 | 0.9 | 1.075 | 1.25 | 1.425 | 1.6 | 1.65 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| r1 (kohm) | 312.567 | 313.629 | 317.741 | 330.972 | 334.223 | 335.964 | 338.066 | 340.502 | 343.076 | 336.393 | 331.143 |
| gmout (mS) | 8.80893 | 8.89497 | 8.80309 | 8.66714 | 8.4869 | 8.24628 | 8.0025 | 7.75156 | 7.46568 | 6.84674 | 6.34336 |
| rout (kohm) | 2.38374 | 3.41994 | 4.70695 | 5.01915 | 5.11101 | 5.13147 | 5.07903 | 4.92155 | 4.40209 | 2.26876 | 1.37886 |
| gate (mV) | 19.2372 | 17.2248 | 12.2368 | 8.11365 | 4.08501 | 0 | -4.22059 | -8.66697 | -13.623 | -21.9184 | -26.3861 |

The grid shows why three levels were too few. rout is flat near 5 kohm from 0.375 V to 1.25 V and falls steeply within 0.4 V of each rail, where the three-level blend had spread the fall over the whole range.

The parameters that do not move with the output level are given below with their tt values.

| parameter | meaning | block run | tt |
|---|---|---|---|
| gm0 to gm16 | input-stage gm at 17 common modes from 0 V to VDD | fold currents at 1 MHz, output held | 1087.53 to 1176.45 uS |
| islew_rise, islew_fall | slew currents | steered-pair run below, mean of the three common modes | 116.355 uA, 118.123 uA |
| rail_low, rail_high | output rails | follower swept from 0 V to VDD with no load | 1.59148 mV, 0.799264 mV |

The slew currents come from a block run (deck model_slew) in which the output is held at the common mode and gate_p and gate_n are held by sources at their quiescent levels, read from the held-output run's operating point. The inputs are swept about each common mode (0.2 V, 0.9 V and VDD - 0.2 V) to a differential input of 0.5 V each way, which steers every pair fully. The slew current of each direction is the change in the current that the summing stage delivers into the two gates, from the balanced input to the fully steered one. 2 I_T is read from the tail replica of the summing_op bench, a copy of one tail on vbn with its drain held at 0.3 V, in the same deck.

The model carries one pair of slew currents, the mean of the three common modes, and not a blend over levels. At every corner the three common modes give the same current within the spread shown in section 5, a few percent. During a step the pairs' common mode moves from the mid-point of the two levels to the final level, so a blend would need the common mode of the pairs rather than the output level, and it would change the slewing time by less than the spread.

Every constant set by hand is listed below with its reason. None was chosen by comparing the model with the transistors on the binding steps.

| constant | value | reason |
|---|---|---|
| V_knee (knee) | 10 mV | width of the rail and source-sink transitions, small against the 0.15 V between the sine's extremes and the rails, wide enough for the solver |
| V_swing (gate_swing) | 1 V | clamp threshold of the gate node, far beyond the gate excursion of normal operation (tens of mV), so that an overdriven first stage cannot charge the gate node without bound |
| G_clamp (gate_clamp) | 1 mS | clamp conductance beyond V_swing |
| pd_width | 50 mV | width of the power-down transition, small against VDD/2 for a pin at CMOS levels |
| R_s (scale) | 1 kohm | turns the first-stage current into a voltage on the lag node; the current is the same for any value, and 1 kohm keeps the node near 0.1 V at the slew currents |
| steered input | 0.5 V | differential input of the slew run; over its last 0.1 V the current moves by less than 1% at tt, ss_cold and ff_hot |
| grid ends | 0.15 V from each rail | the sine's extremes |
| grid steps | 4 between 0.2 V and 0.9 V, 4 between 0.9 V and VDD - 0.2 V | puts the three common modes on the grid |
| gm table | 17 points | a point every VDD/16 (0.1125 V at 1.8 V), unchanged from the earlier model |
| fit frequencies | 10 Hz, 30 MHz, 60 MHz, gm at 1 MHz | DC for r1, gmout and rout; near the crossover for the divider, the Miller capacitance and the lag |
| crossover span | 0.5 to 3 times the divider's Miller capacitance | search span of the crossover fit, wide against the 0.95 to 1.27 times that the six corners of section 5 give |

A pd level above VDD/2 turns every stage off through the smooth factor and leaves the output high impedance, loaded by the input capacitance alone.

## 4 Agreement bench

The command bench model (py/model.py) runs the block runs on the transistors, fits the parameters, and then simulates both binding steps (0.2 V to 1.2 V and 1.4 V to 0.4 V from 50 ohm with 0.5 ns edges) on the model and on the transistors. Settling to 1 mV is found with the project's detector. The figure settle_error_pct is the worse of the two steps of the model's settling time against the transistors'. The bench also prints the unity-gain frequency and phase margin at 0.2 V, 0.9 V and VDD - 0.2 V of both (the transistors' by double injection as in the loop bench, the model's from its closed-loop gain). These loop figures are compared with the model and never used in its fit. On the model alone it prints HD2, HD3, THD and SFDR of a 1 MHz sine from 0.15 V to VDD - 0.15 V into the load, whose spectrum goes to model_spectrum.txt, the ratio of the transistors' analysis time to the model's on the two steps, and the output's distance from VDD/2 after pd has been high for 10 us with the input at 0.2 V.

With BURVANE_TRANSISTOR_SINE=1 in its environment the bench also runs the same sine on the transistors and prints transistor_hd2_db, transistor_hd3_db, transistor_thd_db and transistor_sfdr_db. `make sine` does this at tt. The record takes about 70 s, so CI leaves it out.

## 5 Results

The table below gives the figures of one run at each of the six corners of `signoff/burvane.toml` with the crossover fit of section 3.1, each from `signoff sim signoff/burvane.toml model --corner CORNER` on commit fcf62b1 with the input stage extracted. Settling times are in ns, UGF in MHz, phase margin in degrees and capacitances in pF, model first and transistors second. The Miller capacitance is given as the divider's value and as fitted.

| corner | settle_error_pct | rise | fall | UGF at 0.2 / 0.9 / VDD - 0.2 V | PM at 0.2 / 0.9 / VDD - 0.2 V | cc, divider | cc, fitted | delay (ns) |
|---|---|---|---|---|---|---|---|---|
| tt | 8.2 | 30.0 / 31.6 | 33.8 / 36.8 | 67.3 / 60.3 / 53.1 against 70.2 / 60.2 / 53.8 | 75.2 / 69.1 / 60.1 against 75.7 / 68.5 / 60.8 | 2.79 / 2.80 / 2.80 | 2.79 / 2.91 / 2.97 | 0.591 / 1.005 / 1.479 |
| ss_cold | 9.8 | 50.2 / 55.7 | 52.4 / 53.8 | 55.0 / 48.3 / 43.2 against 58.0 / 47.4 / 45.1 | 85.5 / 78.0 / 73.5 against 88.5 / 77.9 / 74.8 | 3.08 / 3.08 / 3.13 | 2.94 / 3.12 / 3.45 | 0.686 / 1.090 / 1.476 |
| ff_hot | 10.9 | 27.3 / 30.6 | 26.2 / 27.5 | 82.3 / 67.6 / 55.4 against 85.0 / 67.3 / 56.2 | 64.4 / 62.1 / 63.4 against 63.7 / 62.1 / 61.3 | 2.32 / 2.52 / 2.52 | 2.66 / 3.07 / 3.04 | 0.427 / 0.656 / 0.750 |
| ss_cold_rc_low | 19.0 | 27.7 / 34.2 | 30.0 / 31.6 | 86.6 / 74.6 / 67.1 against 95.1 / 76.0 / 68.0 | 76.4 / 66.9 / 58.7 against 73.3 / 65.8 / 60.7 | 2.49 / 2.50 / 2.52 | 2.42 / 2.54 / 2.64 | 0.453 / 0.815 / 1.157 |
| ff_1v98_100 | 13.9 | 34.7 / 39.9 | 33.8 / 29.7 | 66.3 / 54.1 / 45.3 against 68.5 / 54.4 / 46.9 | 69.3 / 68.6 / 68.4 against 70.0 / 67.0 / 65.0 | 2.57 / 2.81 / 2.80 | 3.03 / 3.49 / 3.46 | 0.671 / 0.867 / 0.942 |
| ff_1v98_100_rc_high | 11.8 | 45.4 / 49.8 | 44.8 / 40.1 | 53.7 / 43.7 / 37.3 against 56.6 / 45.1 / 39.7 | 74.6 / 74.4 / 73.2 against 75.5 / 71.3 / 68.8 | 2.84 / 3.11 / 3.09 | 3.45 / 3.97 / 3.95 | 0.912 / 1.094 / 1.177 |

The row model_agreement (at most 20%) is met at every corner. The model's UGF lies within 6% of the transistors' at each common mode and corner but 0.2 V at ss_cold_rc_low, where it lies 9% below, and its phase margin within 4.4 deg. The row is thinnest at ss_cold_rc_low (19.0%), where the transistors' rising step takes 34.2 ns. The row model_ugf_high (at least 40 MHz) is met at five corners and missed at ff_1v98_100_rc_high, where the model gives 37.3 MHz because the transistors give 39.7 MHz at VDD - 0.2 V in the same run, below the same floor (signoff/pending). The earlier fit, which took only the phase at 60 MHz, stood at 26.8% at ff_1v98_100 and 27.8% at ff_1v98_100_rc_high (failure note Model bench: Miller capacitance of the loop at fast devices and 100 C).

The row model_agreement_ff_1v62_100 of the project's own judges the same bench at ff, 1.62 V, 100 C with typical passives, where it is missed: 26.2%, the model leaving the band at 35.9 ns on the falling step and the transistors at 48.6 ns, after an undershoot of 1.7 mV that creeps back at the rate of the XCPR booster's loop. At the other eleven crossings of the supply ends, the temperature ends and typical, slow and fast devices the bench gives 7.8% to 16.1% (failure note Model bench: the booster's return at fast devices, 1.62 V and 100 C, runs on the working copy of commit 1b07599, input stage extracted). The row stands in signoff/pending.

The falling step sets the figure at tt, ff_1v98_100 and ff_1v98_100_rc_high, and the rising step at the other corners. The model does not follow the transistors' overshoot on the rising step at the fast corners, and between 0.45 V and 0.95 V of the rising step it slews 5% to 15% above the transistors. The model's 1 MHz sine at tt gives HD2 -65.4 dBc, THD -64.2 dBc and SFDR 65.4 dB in the tt run above, and section 6 compares it with the transistors.

The tables below give the earlier runs of the model. They show the figures of one run at each corner on the tree of commit 4182b85, with the input stage extracted from its layout (the configuration's input_stage cell names build/gds/input_stage.gds, and each run printed "Schematic of bias, summing_stage, output_stage", the other three blocks). The tt run is `make sine` (`signoff sim signoff/burvane.toml model --corner tt` with BURVANE_TRANSISTOR_SINE=1), and the others are `signoff sim signoff/burvane.toml model --corner CORNER`. Each figure is as the bench printed it in command.log. Settling times are in ns, UGF in MHz and phase margin in degrees, model first and transistors second.

| corner | settle_error_pct | rise | fall | UGF at 0.2 / 0.9 / VDD - 0.2 V | PM at 0.2 / 0.9 / VDD - 0.2 V |
|---|---|---|---|---|---|
| tt | 6.91638 | 33.8228 / 36.3359 | 34.46 / 33.9892 | 73.4323 / 68.4109 / 59.1941 against 75.3807 / 66.9936 / 58.9305 | 74.7785 / 70.0177 / 61.5632 against 75.197 / 67.417 / 60.2187 |
| ss_cold | 6.91042 | 48.6946 / 52.3094 | 50.6129 / 50.1255 | 55.8311 / 51.6401 / 49.0607 against 58.0589 / 49.791 / 49.8905 | 81.6404 / 73.6029 / 69.3389 against 84.2908 / 72.1335 / 72.7701 |
| ff_hot | 5.36383 | 26.1679 / 27.6511 | 24.2693 / 23.0681 | 85.4442 / 80.1538 / 62.9631 against 84.2033 / 76.8347 / 60.8735 | 65.7595 / 59.1229 / 60.2752 against 67.1688 / 56.8042 / 57.5499 |
| ss_cold_rc_low | 9.72318 | 31.081 / 34.4285 | 29.0477 / 27.8134 | 83.1441 / 75.5791 / 69.4732 against 85.9193 / 75.3227 / 70.9509 | 68.0997 / 60.2265 / 55.7549 against 67.5225 / 56.7724 / 55.9698 |

In those runs the row model_agreement was met at every corner, and the project's row model_ugf_high (the model's UGF at VDD - 0.2 V, at least 40 MHz) too. The table below gives the same figures on the tree with the gain boosters, the output-stage servo and the phase-only lag fit that preceded the crossover fit (`signoff sim signoff/burvane.toml model --corner CORNER` on commit ed73657, input stage extracted). The row is missed at ff_hot, where the failure note on the lag fit and the output gates gives the part of the records that the model does not follow.

| corner | settle_error_pct | rise | fall | UGF at 0.2 / 0.9 / VDD - 0.2 V | PM at 0.2 / 0.9 / VDD - 0.2 V |
|---|---|---|---|---|---|
| tt | 7.9226 | 32.336 / 33.145 | 34.077 / 37.009 | 69.701 / 61.735 / 53.409 against 73.75 / 58.952 / 50.942 | 78.275 / 71.264 / 61.563 against 78.039 / 71.606 / 63.628 |
| ss_cold | 4.1221 | 50.026 / 52.177 | 52.268 / 53.436 | 52.794 / 47.584 / 44.934 against 58.422 / 45.845 / 42.53 | 87.125 / 78.366 / 73.053 against 89.77 / 78.381 / 75.781 |
| ff_hot | 26.36 | 24.034 / 29.02 | 22.497 / 30.55 | 93.14 / 79.003 / 61.949 against 92.82 / 68.086 / 54.841 | 67.324 / 60.676 / 63.53 against 66.272 / 65.295 / 65.15 |
| ss_cold_rc_low | 13.212 | 27.294 / 31.449 | 30.166 / 31.018 | 85.3 / 74.155 / 65.916 against 98.906 / 73.698 / 63.883 | 78.403 / 67.554 / 59.385 against 73.818 / 67.062 / 62.564 | The model's UGF lies within 4.3% of the transistors' and its phase margin within 3.5 deg, at each common mode and corner of the table.

The slew currents of the same runs are given below in uA beside 2 I_T. The three common modes agree within 5.2% (ff_hot, falling) and within 4.1% elsewhere, which is the spread that section 3 refers to.

| corner | slew_rise_ua low / mid / high | slew_fall_ua low / mid / high | fit_islew_rise_ua | fit_islew_fall_ua | two_tail_ua |
|---|---|---|---|---|---|
| tt | 115.913 / 114.909 / 118.243 | 120.264 / 115.477 / 118.627 | 116.355 | 118.123 | 114.506 |
| ss_cold | 83.7305 / 82.3994 / 84.4533 | 84.3191 / 82.5514 / 84.4547 | 83.5277 | 83.7751 | 83.4944 |
| ff_hot | 158.527 / 161.269 / 161.109 | 172.073 / 164.302 / 163.521 | 160.302 | 166.632 | 156.814 |
| ss_cold_rc_low | 115.271 / 114.129 / 116.624 | 116.473 / 114.297 / 116.281 | 115.342 | 115.684 | 116.017 |

The slew currents sit within 1.6% of 2 I_T at ss_cold and ss_cold_rc_low, and up to 5.0% above it at tt and 9.7% above it at ff_hot (falling, 0.2 V). The replica holds its drain at 0.3 V while the tails in the stage sit higher, which is the likely cause of the excess, and no run has checked it. The earlier model took its slew currents from the whole buffer's slope on the two compared steps, 100.02 uA and 111.511 uA at tt (run of the parent commit f3efbf8, same command). The block currents are larger, so the model's rising step now settles 2.5 ns before the transistors' at tt, where it settled 1.5 ns after. The model's rising step settles before the transistors' at every corner. The charge that moves the gates and the tail nodes during the step is the likely difference, since the model carries none of it, and no run has separated it. The rising step sets the figure at every corner.

The model figures of the same runs are given below. The speed-up compares analysis times of a few tens of milliseconds on the model, so it moves by a factor of two between runs.

| corner | model_hd2_db | model_hd3_db | model_thd_db | model_sfdr_db | model_speedup | model_pd_rest_mv |
|---|---|---|---|---|---|---|
| tt | -71.7811 | -98.9404 | -68.8518 | 71.7811 | 203.33 | -0.00875421 |
| ss_cold | -74.3661 | -81.3396 | -70.3485 | 74.3661 | 227.901 | -0.298304 |
| ff_hot | -66.3023 | -71.1001 | -63.5434 | 66.3023 | 135.009 | -5.11814e-07 |
| ss_cold_rc_low | -72.8815 | -95.5174 | -71.0488 | 72.8815 | 226.218 | -0.102084 |

## 6 Sine against the transistors

The table below compares the model with one transistor record of the same 1 MHz sine at tt, both from the `make sine` run on commit fcf62b1 (`signoff sim signoff/burvane.toml model --corner tt` with BURVANE_TRANSISTOR_SINE=1), and gives the model of commit 4182b85, whose lag fit took only the phase at 60 MHz, from the `make sine` run on that commit. HD2, HD3 and THD are in dBc and SFDR in dB.

| run | HD2 | HD3 | THD | SFDR |
|---|---|---|---|---|
| transistors, fcf62b1 | -71.0438 | -73.1762 | -64.509 | 70.6542 |
| model, fcf62b1 | -65.3523 | -79.5103 | -64.2096 | 65.3523 |
| transistors, 4182b85 | -70.5684 | -72.7106 | -63.859 | 69.6024 |
| model, 4182b85 | -71.7811 | -98.9404 | -68.8518 | 71.7811 |

The model's THD now lies within 0.3 dB of the transistors', but its HD2 lies 5.7 dB above theirs and its SFDR 5.3 dB below, where the model of 4182b85 followed both within 1.3 dB and 2.2 dB. The crossover fit raises the Miller capacitance at 0.2 V, 0.9 V and VDD - 0.2 V by different amounts (section 5), and the model blends the loop parameters between the three levels, which is the likely source of the added second harmonic; no run has separated it. The transistors' spectrum holds every harmonic from the second to the eighth between about -69 dBc and -77 dBc on 4182b85. Their record steps by up to 1.4 mV within one sample where the control pairs steer the tails, differently with the direction of travel, which the model's static gm table, taken at each common mode with the input held, does not carry.

## 7 Planted fault

The planted fault miller_capacitor_size draws each Miller capacitor at the whole 2.6 pF, so the Miller capacitance doubles and the model follows it through its fitted cc. It is aimed at the row model_ugf_high. With the crossover fit the doubled capacitors lower the open-loop gain of the block runs at 60 MHz, and the fit raises cc until the model's gain matches, so the model's UGF follows the transistors' down. The table below gives the patched tree's figures with the crossover fit, each from `signoff sim signoff/burvane.toml model --corner CORNER` on a working copy of 2b4469d with the crossover fit of bfe9ad6 and the patch applied. The row is missed at tt and ss_cold, as in the earlier check that caught the fault. The row now misses without the fault at ff_1v98_100_rc_high (section 5), and the fault check of `signoff run` judges a row over all corners, so it cannot see the row go from pass to fail, and the fault stands in signoff/pending.

| corner | fit_cc_held_pf_mid | fit_cc_pf_mid | model_ugf_mhz_high | transistor_ugf_mhz_high | settle_error_pct | model_ugf_high |
|---|---|---|---|---|---|---|
| tt | 5.28456 | 5.73975 | 29.3775 | 30.0579 | 6.34736 | missed (at least 40) |
| ss_cold | 5.77781 | 6.31113 | 22.1528 | 23.8689 | 2.11781 | missed |

The earlier fault check of the CI run on commit c058ee8 (`signoff run signoff/burvane.toml` within `bash .ci/run`, README section 2.2) found the row missed at tt and ss_cold and the fault caught, with the phase-only lag fit. The table below gives the patched tree's figures from that run.

| corner | fit_cc_pf_mid | model_ugf_mhz_high | transistor_ugf_mhz_high | settle_error_pct | model_ugf_high |
|---|---|---|---|---|---|
| tt | 5.04001 | 38.2911 | 34.9432 | 8.13071 | missed (at least 40) |
| ss_cold | 5.37779 | 31.4288 | 28.1487 | 10.2586 | missed |
| ff_hot | 4.69801 | 41.541 | 38.9296 | 1.03003 | met |
| ss_cold_rc_low | 4.53488 | 44.622 | 42.6369 | 6.41318 | met |

## 8 Limits

The model's loop follows the transistors' only at the three common modes, where it was compared. Between them it blends the fitted loop parameters, and no run compared the two there. The gates gate_p and gate_n of the class-AB output pair are one node in the model, and the model places all the excess phase in one pole on the first-stage current, so the loop gain is fitted near the crossover and not above it. The Miller capacitance is fitted at 60 MHz and carries there the admittance that the gain boosters add at the gates, which is larger below the crossover. At 1 MHz and 10 MHz the model's loop gain at ff_1v98_100 lies 10% to 13% under the transistors' at 0.9 V and VDD - 0.2 V, and at 1 MHz 16% over it at 0.2 V (run of section 5). The earlier fit lay 6% to 35% over it at 1 MHz. The model's slew rate is set by the steered-pair current and the fitted cc, and the transistors' slewing current lies below the steered-pair run's by an amount that no block run measures (failure note Model bench: Miller capacitance of the loop at fast devices and 100 C). The model does not overshoot the rising step as the transistors do at the fast corners (section 5), and its sine lacks the direction-dependent steps of the input stage's steering (section 6), so its HD3 and THD are not backed by the transistors. The model is not a substitute for the loop bench's phase-margin rows, which stay on the transistors. The model has no cascode booster, so it does not carry the transistors' return after a step where a booster's loop is slow, as at ff, 1.62 V, 100 C (section 5). The model carries no clamp of the output gates, only the soft clamp of its gate node at V_swing, so its output current in overload, and its recovery from an input held on a rail, are not those of the transistors (failure note Steps off a rail after the input has sat on it).
