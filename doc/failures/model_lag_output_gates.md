# Model bench: lag fit blind to the output gates at ff_hot

## 1 Failure

After the gain boosters, the output-stage copies with their servo and the longer floating-source devices were merged, the model bench stopped at ff_hot with "transconductance lag: phase lag of -10.2 deg at 6e+07 Hz is outside 0 to 81 deg" (`signoff sim signoff/burvane.toml model --corner ff_hot` on commit a4b9c9b). The held-output fit saw a lead of 10.3 deg, 4.9 deg and 0.1 deg at 0.2 V, 0.9 V and VDD - 0.2 V. With the negative lags set to zero in a scratch copy of the fit on the same netlist, the model's phase margins came to 74.9 deg, 73.4 deg and 76.9 deg against 66.4 deg, 65.4 deg and 65.0 deg on the transistors, and its UGF at 0.9 V to 81.0 MHz against 67.8 MHz.

## 2 Cause

The lag was fitted on the forward transadmittance alone (iout/vd with the output held), so anything that acts only when the output moves was outside the fit. A scratch run of the same netlist drove the output with the inputs held, at 30 MHz, 60 MHz and 90 MHz. The open-loop gain built from the two runs, iout/vd divided by the load plus the output-driven admittance, fell within 2.1 deg of the phase of the transistors' double-injection loop gain at every common mode and frequency. The model's open-loop gain from its fitted stages lay 4.9 deg, 10.1 deg and 13.5 deg ahead of it at 60 MHz. The error is in the output-driven path. With the output driven at 30 MHz the mean gate voltage leads the output by 11 deg on the transistors, and the model's single gate node makes it lag by 8 deg. Above 15 MHz gate_p and gate_n part (gate_p/gate_n turns from 3 deg at 7 MHz to -25 deg at 28 MHz and -59 deg at 58 MHz at 0.2 V, held-output sweep), and the model holds their mean only.

The slow P booster is not the cause of the phase gap. With a fast ideal gain of 30 added to the XCPR booster in a scratch deck, the gap stayed (transistors 67.4 deg, 60.2 deg and 64.7 deg against the model's 70.3 deg, 72.0 deg and 75.2 deg), and the transistors' binding steps settled later (32.8 ns and 36.7 ns against 29.0 ns and 30.5 ns). Holding boost_p with 1 uF moved them to 28.4 ns and 29.4 ns.

## 3 Fix

The lag is now fitted on the open-loop gain into the specification's load (5 pF and 10 kohm, with the fitted input capacitance), built from the output-held run and a new output-driven run at 60 MHz. A negative lag is still refused, and a test case with a known turn of the output-driven current checks each side. At ff_hot the fitted delays are 0.234 ns, 0.482 ns and 0.636 ns, and the model's phase margins are 67.3 deg, 60.7 deg and 63.5 deg against 66.3 deg, 65.3 deg and 65.2 deg (`signoff sim signoff/burvane.toml model --corner ff_hot` on commit ed73657). The row stays met at tt (7.92%), ss_cold (4.12%) and ss_cold_rc_low (13.2%) with the same command.

## 4 Still missed

model_agreement at ff_hot stays at 26.4%, because the model's steps settle in 24.0 ns and 22.5 ns against 29.0 ns and 30.6 ns on the transistors (same ff_hot run). The difference is now in the large-signal part of the records. On the rising step the transistors slew at 54 V/us against 63 V/us on the model, and they overshoot by 14 mV where the model does not. On the falling step their output stays 1.2 mV to 1.6 mV below its final level from 46 ns to 50 ns. In that record boost_p falls by 97 mV during the slew and recovers over about 20 ns. The model carries neither the booster's kick nor the lower rising slew, and no run has yet split these two.

## 5 Floating PMOS back at its first length

The 1.1 um XFP of the floating source's fix was the larger part of the gap. With XFP and its copy back at L=0.5 and XFN kept at L=1, the same command on the tree of be8a88c gives 19.72% at ff_hot, the rising step 24.7 ns on the model against 30.8 ns on the transistors and the falling step 23.1 ns against 25.4 ns. The row is met there with 0.3% to spare, and the rising step's lower slew rate stays the open part of the difference.
