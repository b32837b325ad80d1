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

## 3 Fix

The output stage limits how far each output gate is driven. A copy of XON at 1/400 of its width sits on gate_n, its current is mirrored against 10 uA from vbn, and twice the excess is sunk from gate_n, so gate_n stops where XON would carry about 4 mA in saturation at tt. XOP has the same limit on gate_p. Below the limit the excess node sits on its rail and the limit draws no current from the gate, so gain, loop and settling rows see nothing of it. In the binding steps the limits carried 0.07 nA or less at tt, ss_cold and ff_hot, in scratch runs of the settle stimulus with a limit of 1.9 mA. The devices on the gates still add capacitance. With copies at 1/100 the rising step at ff_hot took 30.95 ns (CI run of 8c3614e) against 30.77 ns without the limits (a scratch copy of that settle run with the output stage of 394b909), which took model_agreement there from 19.7% to 20.1%. The copies at 1/400 and their small mirrors give 30.82 ns and 19.8% (`signoff sim signoff/burvane.toml model settle --corner ff_hot` on 4631df4, input stage extracted).

The level of the limit is a trade. The output sits where the limited gate leaves the output device in triode, 8.3 mV above vss and 11.2 mV below vdd at tt with the final limit. The gm bench closes its DC loop through the output, so at 0 V and VDD the pairs see that distance as a differential input. With the limit at 1.3 mA the output sat 21.6 mV and 30.2 mV from the rails at tt, and the gm spread there rose to 15.8% (`signoff sim` of gm, all corners, on the working copy), against the specification's 15%. With copies at 1/100 and 40 uA the gm bench gives 11.4% at tt and 12.1% at ff_hot, from scratch copies of the gm runs with the limited output stage. At ss_cold the step off the rail grows with the limit instead: 58.6 ns at 1.3 mA (the same run), 63.0 ns with copies at 1/100 and 40 uA, 68.4 ns at 1/200 and 40 uA (scratch copies of the rail runs), and 64.8 ns with the final copies at 1/400 and 10 uA.

## 4 What stays open

At ss_cold a 1 V step takes about 53 ns even from a settled start (settle bench), so the few nanoseconds that gate_n needs to come back from the limit leave no room. A limit low enough to meet the row there breaks the gm spread at tt.

At ff_hot XCPR works in triode at every level (headroom row, signoff/pending), because the top mirror and XCPR share XOP's small source-gate voltage. With the input at 0 V the limited gate_n (0.85 V against 0.52 V at mid-scale) still turns XABN off, XABP carries the whole class-AB current, and gate_p sits at 1.74 V, above sink_l at 1.72 V. No level of boost_p can then give XCPR a drain-source voltage, its booster saturates near 0.2 V, and the rising step waits for it to return. Three further changes were tried on working copies with the limit at 1.3 mA, each from the rail stimulus at ff_hot with the input stage extracted (the limit alone gave 201.2 ns there):

| change | 0 V to 1 V at ff_hot | why it was not kept |
|---|---|---|
| a floor under the XCPR booster's output mirror, an LVT follower of vbpc with 40 uA | 86.1 ns | the booster returns from 0.94 V at 6 mV/ns, and the floor left sink_r 4 mV above sink_l at the end level |
| the XCPR booster's currents doubled | 100.4 ns | boost_p still starts from 0.2 V and returns at 12 mV/ns, and the booster's loop moves with it |
| part of the limit's excess sourced into ab_n, which keeps XABN on | 72.0 ns with the output 31 mV from vss; 47.2 ns with 1.5 times that part, but the output then rests 133 mV from vss | the rest level turns over between the two sizes, so it cannot hold over corners and mismatch |

With the final limits the bench gives the figures below (`signoff sim signoff/burvane.toml rail` on 4631df4, input stage extracted).

| corner | 0 V to 1 V | VDD to VDD - 1 V | output from the rail, 0 V / VDD |
|---|---|---|---|
| tt | 37.9 ns | 43.6 ns | 8.3 mV / 11.2 mV |
| ss_cold | 64.8 ns | 64.5 ns | 5.8 mV / 6.7 mV |
| ff_hot | 207.1 ns | 58.1 ns | 11.4 mV / 13.0 mV |
| ss_cold_rc_low | 37.7 ns | 38.9 ns | 4.5 mV / 4.4 mV |

The row rail_step stays in signoff/pending, missed at ss_cold and ff_hot. The ff_hot case shares its cause with the headroom row.
