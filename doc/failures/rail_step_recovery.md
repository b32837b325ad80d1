# Steps off a rail after the input has sat on it

## 1 Failure

The bench rail powers the buffer up from a 2 us supply ramp with the input on a rail, holds it there for 4 us more and then steps it by 1 V, 0 V to 1 V and VDD to VDD - 1 V, into the threshold line's load. Before the fix the rising step missed the 60 ns of the main job at every corner, and the falling step at all but ss_cold_rc_low (`signoff sim signoff/burvane.toml rail --corner CORNER` on 2fe8fad, input stage extracted).

| corner | 0 V to 1 V | VDD to VDD - 1 V |
|---|---|---|
| tt | 95.3 ns | 75.6 ns |
| ss_cold | 108.0 ns | 101.0 ns |
| ff_hot | 211.3 ns | 84.2 ns |
| ss_cold_rc_low | 64.2 ns | 60.3 ns |

No other bench starts a step with the input on a rail. The function bench's steps end 0.15 V from a rail, where the output devices are still saturated.

## 2 Cause

With the input at 0 V the output must sink the line's 90 uA at 0 V, so XON works in triode, and the loop's remaining error times the first stage's gain drives gate_n as far as the first stage reaches. At tt gate_n sat at 1.51 V against 0.56 V in normal operation. The class-AB device XABN then turns off, XABP carries the whole class-AB current, and gate_p rises to 1.55 V, above sink_l (1.54 V), so XCPR has no drain-source voltage left and its booster drives boost_p to 0.14 V. After the edge the input stage's slew current must first bring gate_n down through its Miller capacitor and XON's gate, and the output did not leave 0 V for about 25 ns. boost_p then climbs at the booster's 20 uA into XCPR's gate, about 6 mV/ns, and the output sat 20 mV to 2 mV short of its level until it had returned, near 90 ns. With the input at VDD the same happens to gate_p (0.17 V), gate_n (0.15 V) and boost_n (1.65 V).

## 3 First fix: output current limits

The first fix limited how far each output gate is driven. A copy of XON at 1/400 of its width sat on gate_n, its current was mirrored against 10 uA from vbn, and twice the excess was sunk from gate_n, so gate_n stopped where XON would carry about 4 mA in saturation at tt. XOP had the same limit on gate_p. With the limits the rail bench gave 37.9/43.6 ns at tt, 64.8/64.5 ns at ss_cold, 207.1/58.1 ns at ff_hot and 37.7/38.9 ns at ss_cold_rc_low, 0 V to 1 V and VDD to VDD - 1 V (`signoff sim signoff/burvane.toml rail` on 4631df4, input stage extracted).

Idle, the copy carries less than its 10 uA unit source, so that source, XKN4 or XKP4, worked in triode in all of normal operation. The headroom row fell from 48.3, 67.4 and 29.4 mV to -113.9, -81.8 and -93.2 mV at tt, ss_cold and ss_cold_rc_low (`signoff sim signoff/burvane.toml headroom` on c907b21), so the limits broke a row that had held.

## 4 Second fix: gate clamps

Each gate now has a clamp whose devices are either saturated or off in normal operation (ip/output_stage.spice, Output gate clamps). The reference is a diode copy of the output device at its quiescent density and 10 uA, offset by 10 uA in 12 kohm for gate_n and 18 kohm for gate_p. A 20 uA pair of the other type compares the gate with the reference, and its far side feeds a 1:5 mirror onto the gate. A 100 kohm resistor across the mirror's diode takes the 1 uA to 3 uA that the far side carries in normal operation, so the clamp device draws at most 62 nA there (ff_hot, output at 0.2 V), and it empties the mirror within nanoseconds of the release. With the input on a rail the clamps carry the 8 uA to 35 uA that the first stage pushes into the gate, and hold gate_n at 0.73 V and gate_p at 1.01 V at tt, against 0.56 V and 1.28 V at mid-scale.

Figures of the second fix, from `signoff sim signoff/burvane.toml rail headroom` at the six corners of the configuration on commit 3b9ea7e, input stage extracted:

| corner | 0 V to 1 V | VDD to VDD - 1 V | output from the rail, 0 V / VDD | headroom |
|---|---|---|---|---|
| tt | 34.8 ns | 37.4 ns | 14.5 mV / 19.4 mV | 48.3 mV |
| ss_cold | 61.8 ns | 62.4 ns | 10.0 mV / 8.3 mV | 79.3 mV |
| ff_hot | 203.7 ns | 49.4 ns | 20.3 mV / 24.7 mV | -199.5 mV |
| ss_cold_rc_low | 34.8 ns | 36.6 ns | 10.5 mV / 6.9 mV | 31.1 mV |
| ff_1v98_100 | 263.0 ns | 59.9 ns | 19.5 mV / 24.2 mV | -209.7 mV |
| ff_1v98_100_rc_high | 325.4 ns | 71.0 ns | 19.0 mV / 23.9 mV | -223.3 mV |

With both offsets at 12 kohm, a run of `signoff sim signoff/burvane.toml rail headroom gm settle loop follower supply wake function offset leak booster` at the six corners on the working copy of 2880c34 kept the other rows at their figures of fcf62b1 within a few tenths: gm spread at most 9.7% (ss_cold), settle_rise and settle_fall at ss_cold 55.7 ns and 53.9 ns, function 40.5, 56.2, 41.2, 39.3, 53.2 and 76.6 ns, offset sigma 2.46 mV at tt. The clamps' biases add about 60 uA, so the quiescent current at tt is 1.333 mA against 1.278 mA. The clean-clone CI run of 56cb8b2 then missed the input stage's row stage_gm_spread at ss, 1.98 V, 100 C: 15.3% against 15%, its least gm read at VDD with the output 30.3 mV below vdd. The gate_p offset at 18 kohm holds the output 25.1 mV from vdd there and gives 13.8%; 24 kohm and 30 kohm gave 12.9% and 12.3%, but took the step off vdd at ss_cold to 64.0 ns and 67.8 ns (scratch runs of stage_gm and rail on working copies of 56cb8b2).

The level of the clamp is a trade, tried on working copies with `signoff sim signoff/burvane.toml rail` (and headroom where named):

| clamp | tt, 0 V to 1 V / VDD to VDD - 1 V | ss_cold | why it was not kept |
|---|---|---|---|
| reference at 4 mA of the output device (copy at 1/400 and 10 uA), no offset | 36.4 / 38.6 ns | 64.3 / 58.7 ns | gate_n held at 0.84 V at ss_cold, too far for the step off 0 V |
| copy at the quiescent density, no offset | 43.7 / 59.0 ns | 61.2 / 50.8 ns | both clamps conduct 4 uA to 6 uA in normal operation at tt, and after the step off vdd the output drifts by 2 mV over 100 ns |
| 6 kohm offset | 34.0 / 36.9 ns | 60.7 / 60.9 ns | the gate_n clamp draws 3.4 uA from gate_n at ff_hot with the output at 0.2 V |
| 12 kohm offset, mirror resistor 200 kohm | 33.8 / 35.9 ns | 59.9 / 55.6 ns | the gate_n clamp draws 2.3 uA at ff_hot with the output at 0.2 V |
| 12 kohm offsets, gate_p clamp a diode pair sourcing 40 uA straight into the gate | 35.1 / 35.2 ns | 61.8 / 55.1 ns | its diode sources 0.5 uA to 3 uA into gate_p in normal operation |

A clamp current of a few microamperes in normal operation is an offset of about 1 mV to 3 mV at the first stage's output, and its slow release leaves a tail in the settling.

## 5 What stays open

At ss_cold the step off a rail is close to a step that starts near the rail from a settled state. From a settled start at 0.05 V, 0.1 V, 0.2 V and 0 V the 1 V step takes 57.3 ns, 58.0 ns, 54.6 ns and 61.1 ns, counted to the last exit from 1 mV of the record's last sample (scratch copies of the settle run at ss_cold on a working copy with the gate_n clamp of 2880c34). So the hold adds little, and the clamped start costs about 4 ns against a start at 0.05 V, where gate_n sits at 0.65 V instead of 0.77 V. The output slews at about 21 mV/ns there. The clamp level that sets those 4 ns is bounded from below by the clamps' current in normal operation at ff_hot (section 4).

At ff_hot and both ff_1v98_100 corners XCPR works in triode at every level (headroom row, signoff/pending), because the top mirror and XCPR share XOP's small source-gate voltage. With the input at 0 V the clamped gate_n (0.69 V against 0.52 V at mid-scale) still turns XABN off, XABP carries the whole class-AB current, and gate_p sits at 1.735 V, within 4 mV of sink_r, which the booster cannot hold at sink_l (1.722 V). Its output boost_p runs to 0.19 V and returns at about 6 mV/ns, and the output sits 17 mV short of its level until boost_p is back near 1.33 V, some 200 ns after the edge. Four changes were tried on working copies at ff_hot with the input stage extracted:

| change | 0 V to 1 V at ff_hot | why it was not kept |
|---|---|---|
| a floor under the XCPR booster's output mirror, an LVT follower of vbpc with 40 uA (first limits) | 86.1 ns | the booster returns from 0.94 V at 6 mV/ns, and the floor left sink_r 4 mV above sink_l at the end level |
| the XCPR booster's currents doubled (first limits) | 100.4 ns | boost_p still starts from 0.2 V and returns at 12 mV/ns, and the booster's loop moves with it |
| part of the limit's excess sourced into ab_n, which keeps XABN on (first limits) | 72.0 ns with the output 31 mV from vss; 47.2 ns with 1.5 times that part, but the output then rests 133 mV from vss | the rest level turns over between the two sizes, so it cannot hold over corners and mismatch |
| the gate_n clamp's mirror sinking from gate_p, the gate_p clamp sourcing into gate_n (gate clamps, gate_p clamp a diode pair) | 172.9 ns | XABP still carries the bottom branch's current, so gate_p only falls to 1.720 V and boost_p to 0.38 V |

The row rail_step stays in signoff/pending, missed at ss_cold and at the fast hot corners. The fast hot case shares its cause with the headroom row.
