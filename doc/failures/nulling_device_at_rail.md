# Nulling device turns off with the output at a rail

## 1 Failure

The first version of the tracking nulling resistors had no poly resistor in parallel. The gm bench then gave a spread of 13.1% at tt (8.5% before), with the minimum at a common mode of 10 mV, and 27.3% at ff_hot (signoff sim signoff/burvane.toml gm, each corner).

## 2 Cause

The nulling device's gate sits on the class-AB bias node, a fixed voltage above the output gate. With the input near a rail the output saturates and one output gate is driven far towards the other rail (gate_n reaches 1.3 V with the input at 0 V), so the device's gate drive vanishes and it turns off. The Miller capacitor then no longer holds that gate at the 1 MHz probe of the gm bench, the fold nodes see a higher impedance and less of the pairs' current reaches the fold-current probes.

## 3 Fix

A 5.2 kohm poly resistor sits in parallel with each nulling device (XRBP, XRBN), so the zero never opens, and the devices were made narrower to keep the same total resistance in normal operation. The spread is back to 8.5% at tt and 21.4% at ff_hot (commit e72fb4d). The function bench, whose steps end 0.15 V from either rail, settles in 42.2 ns at tt and 55.2 ns at ss_cold.
