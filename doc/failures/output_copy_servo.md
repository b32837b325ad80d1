# Output PMOS copy servo: divider pulled, ringing loop, slow wake-up

## 1 Design

The copy XSP1 of the output PMOS XOP used to be a diode. At ff_hot it sat at 0.37 V of source-drain voltage while XOP works at 1.07 V with the output at 0.9 V, and a single-device sweep of the copy at its own current reads 31% more current at XOP's voltage (19% at tt, 0.6% at ss_cold). The servo in ip/output_stage.spice holds the drain of XSP1 (drain_p) at vmid, a divider's half of the supply, by driving its gate copy_p. The error amplifier is an NMOS pair (XSV1, XSV2) with a 1:3 PMOS mirror whose output also sources the current of XSP2, which hangs from copy_p. Three faults were met on the way.

## 2 Failures

### 2.1 Damping resistor to vmid

The first version tied drain_p to vmid through 5.2 kohm to lower its impedance. The pair's offset (14.6 uA against 13.6 uA in its two halves at ff_hot) then drove about 1 uA through the resistor into the divider, whose source impedance is about 90 kohm, and vmid and drain_p rose together. XSP1 sat at 0.86 V instead of 0.99 V at ff_hot, and it carried 1.3 uA more than its sink XSPS. This was read from an operating point of the output_ac deck of `signoff sim signoff/burvane.toml output_ac --corner ff_hot` with the output stage replaced (scratch run s1_op_ff_hot).

### 2.2 Ringing servo loop

With the resistor returned to vss through 2 pF and 1.25 pF on copy_p, the servo loop broken at the gate of XSV1 (1 GH to drain_p, 1 F to an AC source) had 25 deg to 37 deg of phase margin at 27 MHz to 39 MHz over the four corners. The mirror pole of XSV3 and XSV4 (L=1 um, about 45 MHz) sat near the crossover, and the resistor's zero (15 MHz) sat just below it. In the settle deck at ff_hot, copy_p rang by 15 mV to 19 mV with a period of about 30 ns after the falling step, and the output stayed 0.6 mV to 1.4 mV from its final value between 45 ns and 65 ns. The settling time of the falling step rose from about 23 ns to 37 ns to 41 ns (scratch runs w2_settle_ff_hot and w4_settle_ff_hot). It stayed within its limit but was a loop fault.

### 2.3 Slow wake-up

The first power-down parking held vmid, drain_p and the damping capacitor at vdd. At wake-up XSPS had to discharge 8.2 pF by about 0.8 V with 16 uA, and the wake-up time at ss_cold grew from 1.51 us to 1.85 us (`signoff sim signoff/burvane.toml wake --corner ss_cold`, run fin3).

## 3 Fix

The damping network is 5.2 kohm in series with 8.2 pF to vss, which adds a zero near 4 MHz and carries no current at DC. copy_p has 2.45 pF to vdd, and the mirror devices are 0.5 um long. The divider now opens at its top in power-down, and drain_p is parked at vss by an NMOS switch. At wake-up vmid rises through the divider in a few nanoseconds, and XSP1, turned hard on by the servo, charges drain_p and the capacitor. The wake-up at ss_cold is 1.44 us (run fin5).

The table below gives the loop broken at the gate of XSV1, with the output at 0.9 V, in scratch decks made from each corner's output_ac run deck (loop gain at 100 Hz, crossover and phase margin).

| corner | gain (dB) | crossover (MHz) | phase margin (deg) |
|---|---|---|---|
| tt | 50.1 | 17.5 | 64.8 |
| ss_cold | 48.8 | 16.1 | 68.1 |
| ff_hot | 47.0 | 18.8 | 65.2 |
| ss_cold_rc_low | 45.7 | 24.1 | 66.5 |

A current step of 2 uA into drain_p, in the same decks, moves copy_p by 7.0 mV to 9.1 mV over the four corners, with 0.5 mV to 0.9 mV of overshoot and no ringing. With the settled servo, XSP1 works at 0.90 V, 0.81 V, 0.98 V and 0.82 V at tt, ss_cold, ff_hot and ss_cold_rc_low against 0.90 V, 0.72 V, 1.07 V and 0.72 V for XOP with the output at 0.9 V, and the same single-device sweep puts its current within 5.3% of XOP's scaled current there (run fin5 of the headroom bench).
