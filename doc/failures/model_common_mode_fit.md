# Model bench: small-signal tables at three common modes

## 1 Failure

Two failures were met while the model's small-signal parameters were moved into tables at 0.2 V, 0.9 V and VDD - 0.2 V.

The first model with tables wrote each capacitance as a coefficient times the ddt of a voltage, with the coefficient taken from the table at the output level. The transient of the binding steps on the model stalled on the 0.2 V to 1.2 V step between 90 ns and 100 ns, with the output settled, and the bench was stopped after 90 s in that one run (signoff sim signoff/burvane.toml model --corner tt). Short runs to 30 ns, 60 ns and 90 ns finished in a few tens of milliseconds.

The second cut split the Miller branch from the gate load at 1 MHz, as the single-valued model had done. It met the targets at tt and ss_cold_rc_low, but at ff_hot its phase margin at 0.9 V was 65.8 deg against 58.4 deg on the transistors and 63.8 deg against 58.5 deg at VDD - 0.2 V, and its rising step settled in 23.0 ns against 28.7 ns, a settle_error_pct of 19.9% (signoff sim signoff/burvane.toml model --corner ff_hot).

## 2 Cause

A coefficient outside ddt that moves with a node voltage makes OpenVAF add an implicit equation for the derivative, three of them in this model. With these equations the transient stalled. The same model with constant coefficients, or with the input capacitance left out, ran to 320 ns.

At ff_hot the first stage's output resistance is only 7 kohm to 10 kohm, because of the low first-stage gain recorded for the rows gain_cm_low to gain_cm_high. The first-stage pole then sits near 6 MHz, and the gate capacitance read at 1 MHz came to 1.0 pF to 1.6 pF against 2.3 pF read at 10 MHz. The gates gate_p and gate_n are two nodes joined by the floating class-AB control, and the model's one gate node holds their mean only. A fit far below the crossover gave the model 10% to 37% more transconductance and output admittance than the transistors between 10 MHz and 60 MHz.

## 3 Fix

Every capacitance in the model is now the ddt of a charge, so OpenVAF adds no implicit equation, and each step on the model takes 24 ms to 42 ms of analysis again (signoff sim signoff/burvane.toml model at tt and ss_cold). The table interpolation has zero slope at each fitted level, so the charge form adds nothing to a small-signal run at those levels.

The Miller branch is now split at 30 MHz, near the crossover. A run of the fit alone at 10 MHz and 30 MHz on the ff_hot and tt netlists showed the phase margin error at 0.9 V falling from 7.4 deg to 3.2 deg and 2.1 deg at ff_hot, and from 3.7 deg to 3.5 deg and 2.3 deg at tt. The results with the 30 MHz split are in the Burvane behavioural model, section 4.
