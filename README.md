# Burvane

Burvane is a rail-to-rail unity-gain buffer on SKY130, built from 1.8 V devices only. It drives the decision-threshold line of the slicers in an optical-link receiver, a load of 5 pF in parallel with 10 kohm returned to VDD/2, and a 1 V threshold step anywhere in the input range must settle to within 1 mV in 60 ns. The supply is 1.62 V to 1.98 V and the temperature -40 C to 100 C.

The buffer is a two-stage Miller amplifier with its output tied to its inverting input. Its input stage holds its transconductance constant over the whole common-mode range: four LVT main pairs sit beside two control pairs whose bulks are tied to their sources, and each control pair steals the tail current of the second main pair of the other type as the common mode approaches its rail.

```
              vbn vbp vbnc vbpc
  bias ----------+---------------------------------+
                 |                                 |
  in  --+--> input_stage --4 currents--> summing_stage --gate_p, gate_n--> output_stage --+--> out
        |     (constant gm)              (cascoded mirrors,                (class-AB, LVT, |
        |                                 floating current source)         Miller Cc)      |
        +---- inn <-------------------------------------------------------------------------+
```

## 1 Results

The table below gives every locked row at the three corners for the first cut. All figures are from the schematic (transistor netlists with junction areas and estimated wire loads; nothing is drawn or extracted yet, and there is no model yet). They come from `signoff sim signoff/burvane.toml BENCH --corner CORNER` on the committed netlists, one bench and corner at a time, with the offset row from 50 mismatch samples at tt. Rows marked open stand in `signoff/pending`.

| row | limit | tt | ss_cold | ff_hot | state |
|---|---|---|---|---|---|
| gm_spread | at most 15% | 10.4% | 15.5% | 92.7% | open |
| gain_cm_low | at least 70 dB | 76.6 dB | 84.7 dB | 44.8 dB | open |
| gain_cm_mid | at least 70 dB | 80.9 dB | 86.1 dB | 47.7 dB | open |
| gain_cm_high | at least 70 dB | 73.8 dB | 79.2 dB | 38.7 dB | open |
| ugf_cm_low | at least 40 MHz | 60.1 MHz | 45.3 MHz | 69.7 MHz | met |
| ugf_cm_mid | at least 40 MHz | 57.1 MHz | 42.7 MHz | 67.0 MHz | met |
| ugf_cm_high | at least 40 MHz | 52.7 MHz | 41.9 MHz | 57.7 MHz | met |
| pm_cm_low | at least 55 deg | 75.2 deg | 80.7 deg | 68.6 deg | met |
| pm_cm_mid | at least 55 deg | 67.7 deg | 69.0 deg | 61.5 deg | met |
| pm_cm_high | at least 55 deg | 57.3 deg | 65.2 deg | 59.5 deg | met |
| settle_rise | at most 60 ns | 34.4 ns | 50.5 ns | 27.4 ns | met |
| settle_fall | at most 60 ns | 35.0 ns | 50.0 ns | 24.8 ns | met |
| follower_error | at most 5 mV | 0.15 mV | 0.09 mV | 8.7 mV | open |
| offset_sigma | at most 3 mV | 1.95 mV | | | met |
| quiescent_current | at most 1.5 mA | 0.99 mA | | | met |
| bias_startup | at most 5 us | 0 us | 0 us | 0 us | met |
| function_tt | at most 60 ns | 44.9 ns | | | met |
| function | at most 60 ns | 44.9 ns | 54.3 ns | 28.0 ns | met |
| model_agreement | at most 20% | | | | open, no model yet |

The stretch rows (gm spread at most 6%, UGF at least 60 MHz) are printed by the sign-off run and gate nothing. The start-up time is counted from the moment the supply reaches its final value, so 0 us means that the reference had settled, with the start-up device released, before the ramp ended. The function bench powers the buffer up from a 2 us supply ramp with every node at zero, then runs the two binding steps and 1 V steps that end 0.15 V from either rail; the worst at tt is the step from VDD - 1.15 V to VDD - 0.15 V.

Two block benches print figures that no locked row judges, so the sign-off run leaves them out. They are run with `make summing_op` and `make output_ac` at each corner, and the table below gives their main figures from those runs on the committed netlists (schematic).

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| floating current I_F | 133 uA | 75 uA | 203 uA |
| class-AB branch current | 133 uA | 75 uA | 197 uA |
| output quiescent current I_Q | 354 uA | 207 uA | 568 uA |
| floating source drain-source voltage | 0.59 V | 0.24 V | 0.91 V |
| output pole, 0.2 V / 0.9 V / VDD - 0.2 V | 183 / 127 / 105 MHz | 160 / 100 / 91 MHz | 181 / 139 / 109 MHz |

The output pole is read where the open-loop phase has fallen to -135 degrees, so it lumps every non-dominant pole.

`bash .ci/run` on a clean clone of the first-cut commit took 63 s of wall time on 8 cores, of which the sign-off run took 49 s, and gave the figures of the first table.

## 2 Use

Two commands do all the set-up that they need. The first runs the main job, the whole buffer's function bench at the typical corner. The second passes the tests and runs the sign-off on every configuration in `signoff/`.

```
make function
bash .ci/run
```

`bash .ci/run` installs pytest into `.ci/site`, then runs the test command `make check`: pytest on `tests/`, then `signoff run` whole on each configuration in `signoff/`, then it prints `signoff/pending`. It fails on SIGNOFF FAIL or SIGNOFF ERROR. Other targets are `make tables` (gm/ID tables of the four devices at the three corners, into `build/gmid`), `make budget` (the settling budget), and one target a bench (`make settle CORNER=ss_cold`).

## 3 Tools

The project needs the tools below on the machine.

| tool | use |
|---|---|
| `signoff` | the project's sign-off command; only its last line SIGNOFF PASS is signed off |
| ngspice 45 | every bench |
| SKY130 PDK under `$PDK_ROOT` | device models (`libs.tech/combined`) |
| Python 3.11 | measurement code, gm/ID sweep and budget |
| pytest | tests, installed by `.ci/run` |

Only SIGNOFF PASS is signed off. While rows stand in `signoff/pending` the run ends in SIGNOFF OPEN, which is not a sign-off.

## 4 Files

The files are arranged as given below.

| path | contents |
|---|---|
| `ip/` | one hand-written SPICE subcircuit a block (`bias`, `input_stage`, `summing_stage`, `output_stage`), with `burvane_amp` and `burvane` above them |
| `benches/` | plain ngspice decks, one a bench |
| `py/` | measurement code (settling detector, gm spread, loop gain and phase margin) run as bench post scripts |
| `scripts/` | gm/ID sweep and settling budget |
| `tests/` | pytest cases, with generated inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, the copy of the locked limits and the pending list |
| `doc/` | the plan review record and a note for each design failure |
