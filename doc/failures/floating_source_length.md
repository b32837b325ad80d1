# Long floating devices slow the step

## 1 Failure

The first fix for the floating source's copies (note Floating current source copies at other drain voltages) made XFN, XFP and their copies 2 um long at about the old densities, XFP at W = 720 um. I_F over I_T then ran from 2.14 to 2.53 over the four corners, but the settle bench at tt went from 36.3/34.0 ns to 56.5/55.4 ns (rise/fall) and at ss_cold from 52.3/50.1 ns to 69.8/73.0 ns, over the 60 ns limit (`signoff sim signoff/burvane.toml settle --corner CORNER` with that netlist in the tree, not committed, and the settling detector of cc07e55).

## 2 Cause

After slewing, top_l falls by about 18 mV at tt. XFP's gate capacitance, 1440 um2 of gate with its source and bulk on top_l, carries the step into float_p, so XFP's source-gate voltage stays where it was and the translinear loop takes its new split only as float_p recovers. The tail reached 1.25 mV at 60 ns and took about 40 ns to decay. Runs of the settle deck at tt with the netlist edited in a scratch folder, read by the same detector, showed the cause.

| stage, cascoded mirror copies, XFN and XFP as committed unless listed | rise, fall at tt |
|---|---|
| as committed | 36.3, 33.9 ns |
| 5 pF from float_p to top_l | 54.2, 56.1 ns |
| 5 pF from float_p to vss | 36.4, 33.8 ns |
| XFN at L = 2 um, XFP W = 720 um L = 2 um, XFP's copy at L = 0.5 um | 62.5, 63.2 ns |
| XFN at L = 2 um, XFP as committed, XFP's copy at L = 2 um | 36.9, 28.5 ns |

Twice the stack current on the P side did not help (56.2/54.5 ns against 56.5/55.4 ns), so the recovery is not set by the stack's impedance alone. XFN at L = 2 um did the same on bot_l at ff_hot: with XFP at L = 1 um the rise there was 29.5 ns against 25.3 ns with XFN at L = 1 um (scratch runs of the settle deck at ff_hot, DC-level detector), and the committed stage gives 27.7 ns. A longer XFP also needs more source-gate voltage at ss_cold at the same current, which lowers float_p and the stack sink XSPB's drain: XFP at W = 300 um and L = 1.25 um left XSPB 0.7 mV over its saturation voltage at ss_cold_rc_low.

## 3 Fix

XFN is 1 um long (W = 60 um) and XFP 1.1 um (W = 264 um, 290 um2 of gate), which keeps every settling figure at or below the committed one. The XFN copy then moves by at most 7.7% over the corners. The XFP copy moves by up to 12.3% at ss_cold_rc_low and 10.1% at ff_hot, so the plan's 10% is missed there.

## 4 Result

The figures below come from `signoff sim signoff/burvane.toml BENCH --corner CORNER` on this tree, against the committed stage with the same settling detector (DC levels).

| bench, corner | committed | this stage |
|---|---|---|
| settle, tt | 36.34 / 34.04 ns | 34.93 / 32.41 ns |
| settle, ss_cold | 52.32 / 50.09 ns | 51.24 / 48.90 ns |
| settle, ff_hot | 27.67 / 23.11 ns | 25.16 / 21.08 ns |
| function, tt | 42.83 ns | 38.43 ns |
| function, ss_cold | 56.24 ns | 54.37 ns |
| function, ff_hot | 31.56 ns | 28.87 ns |

XSPB keeps 48 mV over its saturation voltage at ss_cold and 3 mV at ss_cold_rc_low, against 133 mV and 82 mV with the committed stage (scratch operating points of the summing_op deck). The headroom row reads it as the least margin at both corners (48.4 mV and 2.6 mV). The sink copies the vbn reference's density, so no width gives it more room.

## 5 Model agreement at ff_hot

The model bench at ff_hot (`signoff sim signoff/burvane.toml model --corner ff_hot`) gives a settling error of 26.96% on this stage, over the 20% of row model_agreement, against 5.42% with the committed stage. The transistors' fall now settles in 21.08 ns and the fitted model's in 26.76 ns. A run with the committed XFN and XFP lengths and I_F trimmed to the same 2.61 I_T at ff_hot (scratch tree) gave 25.95 ns on the transistors, 26.61 ns on the model and 6.90%. The lower I_F therefore slows the model and the transistors alike, and the shorter fall comes from the longer floating devices, whose effect on the loop the block fit does not carry. At tt and ss_cold the error is 9.71% and 4.12% (6.93% and 6.92% before). The model and its fit are outside this change and are left as they are.

## 6 Cold crossing sf, 1.62 V, -40 C

The longer XFP costs most at sf with 1.62 V and -40 C. The headroom bench there (`signoff sim` with a scratch configuration that adds the crossing, not committed) gives XSPB 35.5 mV into triode and I_F at 1.94 I_T, XFP carrying 29.0 uA against XFN's 57.8 uA at mid-scale. The committed stage gave a least margin of 10.1 mV there, in the output stage's own sink. A scratch attempt that fed XSPB from a low-density NMOS diode (a vbn copy mirrored through two PMOS devices, 20 uA more supply current) still left XSPB 5.7 mV into triode and I_F at 2.00 I_T at that crossing, and widened the I_F span at the four corners to 2.11 to 2.67 I_T, so it was not kept. The crossing is not run in CI, and it is left open here.

## 7 XFP back at L=0.5

With the boosters and the new output stage merged, this stage's XFP at L=1.1 took model_agreement at ff_hot to 26.4% (failure note Model bench: lag fit blind to the output gates at ff_hot). XFP and its copy XSP2 are back at W=240 and W=52, L=0.5, and XFN stays at L=1. The row is then met at ff_hot (19.72%, `signoff sim signoff/burvane.toml model --corner ff_hot` on be8a88c), and I_F over I_T is 2.23, 2.72 and 3.00 at ss_cold, tt and ff_hot (bench summing_op, same tree), outside the 2.1 to 2.6 that the plan asks at tt and ff_hot. The item stays open in signoff/pending as review_copy_drain.
