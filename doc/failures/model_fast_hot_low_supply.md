# Model bench: the booster's return at fast devices, 1.62 V and 100 C

## 1 Failure

The specification asks the model and the extracted transistors to agree on the settling time within 20% at every corner, and every corner takes in the crossings of the supply and temperature ends. At ff, 1.62 V, 100 C with typical passives, a crossing that none of the six corners of the configuration reaches, the model bench gave 25.8% on commit 286c83e. The row model_agreement_ff_1v62_100 of the project's own now judges the model bench there (the corner ff_1v98_100 with its supply at 1.62 V).

The model bench was run once at every crossing of the supply ends (1.62 V, 1.98 V) and temperature ends (-40 C, 100 C) with typical, slow and fast devices and typical passives, through a scratch configuration that adds the twelve corners to signoff/burvane.toml (`signoff sim CONFIG model` on the working copy of commit 1b07599, input stage extracted). Settling times in ns, model first and transistors second:

| devices, supply, temperature | settle_error_pct | rise | fall |
|---|---|---|---|
| tt, 1.62 V, -40 C | 14.7 | 37.3 / 43.7 | 41.3 / 41.8 |
| tt, 1.62 V, 100 C | 16.1 | 27.1 / 32.3 | 31.8 / 31.8 |
| tt, 1.98 V, -40 C | 9.0 | 36.2 / 39.8 | 37.5 / 40.4 |
| tt, 1.98 V, 100 C | 8.6 | 30.5 / 31.1 | 29.9 / 32.7 |
| ss, 1.62 V, -40 C | 11.8 | 38.2 / 43.3 | 40.7 / 41.2 |
| ss, 1.62 V, 100 C | 10.6 | 27.7 / 27.0 | 30.3 / 33.9 |
| ss, 1.98 V, -40 C | 11.1 | 35.8 / 40.3 | 37.0 / 39.0 |
| ss, 1.98 V, 100 C | 11.6 | 28.6 / 27.6 | 28.3 / 32.1 |
| ff, 1.62 V, -40 C | 13.2 | 36.6 / 42.1 | 42.1 / 43.1 |
| ff, 1.62 V, 100 C | 26.2 | 36.2 / 38.7 | 35.9 / 48.6 |
| ff, 1.98 V, -40 C | 7.8 | 36.2 / 38.0 | 38.3 / 41.5 |
| ff, 1.98 V, 100 C | 13.5 | 34.7 / 39.9 | 33.8 / 29.7 |

Only ff, 1.62 V, 100 C misses, on the falling step.

## 2 Cause

The transistors' falling step (1.4 V to 0.4 V) enters the 1 mV band about 29 ns after the edge, undershoots to 1.7 mV below its level near 35 ns, and creeps back with a time constant of about 18 ns (1.5 mV at 40 ns, 0.95 mV at 50 ns, 0.5 mV at 60 ns). The creep has the time constant of the XCPR booster's loop. At this corner XCPR works in triode (headroom -160.4 mV at 0.2 V, `signoff sim` of headroom through the crossings' scratch configuration on the working copy of 2880c34), so the booster's own loop has little gain: in the block run of attempt 3 with the output held, its loop gain is 5.0, 4.5 and 6.4 at 0.2 V, 0.9 V and VDD - 0.2 V and crosses unity at 8.9, 15.5 and 23.2 MHz (18, 10 and 7 ns), against a loop crossover of the buffer near 50 MHz. The XCNR booster's loop crosses at 62 MHz to 67 MHz there. The model has no booster. It leaves the band at 35.9 ns with no undershoot, and it slews more slowly than the transistors (85 mV against 19 mV from the level 25 ns after the edge), which hides part of the gap.

## 3 Attempts

Each attempt ran on a working copy of commit 1b07599 with the input stage extracted.

| attempt | change | result | why it was not kept |
|---|---|---|---|
| 1 | the XCPR booster's tail, fold sources, cascodes and mirror doubled, 40 uA in its tail | the booster's loop crosses at 10.3 MHz at ff_hot at 0.2 V (5.3 MHz before) | the row booster_pm falls to 56.0, 58.5 and 55.8 deg at tt, ss_cold and ss_cold_rc_low against 60 deg (`signoff sim signoff/burvane.toml booster`) |
| 2 | the same at 1.5 times, 30 uA in its tail | booster_pm holds (62.1 deg at tt), but the transistors' falling step slows to 50.2 ns at ff, 1.62 V, 100 C (27.8%) and from 29.7 ns to 42.7 ns at ff_1v98_100 (19.8% against 13.5%) (`signoff sim signoff/burvane.toml model --corner ff_1v98_100`) | it worsens the row it was aimed at; the function row at ff_1v98_100_rc_high fell from 76.6 ns to 63.4 ns in the same tree (`signoff sim signoff/burvane.toml function`), and that gain was left out with the change |
| 3 | a booster lag in the model: a node that follows the first-stage current through the slower booster's time constant (from its loop's crossing), and a share of the current's change held back from the gate, from the first stage into AC-held gates with the boosters' loops closed and open | the shares came out at -18%, -37% and -58% with both loops open and at +19%, -52% and -77% with XCPR's alone; the model's steps then took 84.3 ns and 90.0 ns (rising, falling) and 93.4 ns and 57.5 ns at ff, 1.62 V, 100 C (118% and 142%) | the held-gate runs overstate the booster's effect in the closed loop by an order of magnitude; a form with the unboosted conductance on the gate node instead gave 28.8% |

The small-signal runs that attempt 3 drew on hold both gates at AC, and the shares they give carry tails of tens of nanoseconds beyond the transistors', whose creep is about 1.5 mV. No block run of the project measures that return at the same corner without the compared steps.

## 4 What stays open

The row model_agreement_ff_1v62_100 stays in signoff/pending with 26.2%, the three attempts above and the crossings of section 1. A model of the booster's return would need a block run in the time domain at the corner, for example the summing and output stages with the pairs' currents stepped as in slewing and the output held, and a circuit change would need a booster whose loop gains speed at 100 C without losing its phase margin at ss_cold and tt.
