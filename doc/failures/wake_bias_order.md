# Bias lines out of order at wake-up

## 1 Failure

In power-down the bias switches hold vbn and vbnc at vss and vbp and vbpc at vdd, and the output stage holds gate_p at vdd and gate_n at vss. When pd falls, the start-up injector restarts the core and the four lines charge towards their operating points. In the first cut of the power-down, C1 on vbn was the 1.8 pF of the bias block as it stood, equal to C2 on vbp.

The wake bench showed the output pulled towards vss before it slewed to the input. At tt the bias lines were read from the bench's own record of its 0.2 V wake-up (wake_lines.txt). vbn reached its final value about 50 ns after the core started, while vbp and vbpc took a further 250 ns to 300 ns, because they swing 1.1 V to 1.4 V from vdd against 0.7 V for vbn and carry the gate capacitance of every PMOS source and cascode. In that gap gate_n rose to 1.17 V and the output NMOS held the line at 5 mV for about 200 ns.

The table below gives the wake bench's figures before the fix. The tt column is `signoff sim signoff/burvane.toml wake --corner tt` on commit 36e08b7, with C1 at 1.8 pF and the class-AB bias nodes not yet parked. The ss_cold column is `signoff sim signoff/burvane.toml wake --corner ss_cold` on commit 2383189 with C1 set back to 1.8 pF in the working copy, so it differs from the fixed design in C1 alone.

| figure | tt | ss_cold |
|---|---|---|
| least output, input at 0.2 V (out_min_low_v) | 0.005 V | 0.119 V |
| least output, input at VDD - 0.2 V (out_min_high_v) | 0.055 V | 0.517 V |
| excursion beyond rest and final, input at VDD - 0.2 V | 845 mV | 293 mV |
| settle_us | 0.566 us | 0.879 us |

The output rests at VDD/2 in power-down, so with the input at VDD - 0.2 V it should only rise. At ss_cold it first fell from 0.81 V to 0.517 V, and at tt almost to vss. The wake-up row was met throughout, as the design review expected.

## 2 Cause

vbn feeds the NMOS tails, the floating-source sink and the class-AB stack sink XSPB, while vbp feeds the PMOS tails and the stack source XSNB. With vbn up and vbp still near vdd, XSPB pulls ab_p low and the class-AB PMOS XABP turns on, while the top cascode, whose gate is vbpc, cannot yet source current into gate_p. XABP then moves the charge of gate_p into gate_n, and the output NMOS turns on hard. The start-up injector makes the order worse, because it pulls pg far below its operating point, so MP3 charges C1 with several times its 10 uA while MN4 and MN6 discharge the larger swings of vbp and vbpc.

## 3 Fix

C1 is now a W=70 L=70 MIM capacitor of about 10 pF, so vbn arrives after vbp and vbpc at every corner. A larger C1 holds vbn more firmly in normal operation and leaves the bias current, the loop and the supply current as they were. It costs some settling, because vbn no longer follows the tail nodes' kick at the edge of a step. `signoff sim signoff/burvane.toml settle --corner ss_cold` gives a settle_rise of 53.7 ns with the new C1 and 52.2 ns with C1 set back to 1.8 pF in the working copy. The function bench at ss_cold gives 57.0 ns, against 54.8 ns for the design before the power-down (the extracted ss_cold column of the results table as committed in bd5a27e). Both rows stay within the specification's 60 ns. The wake-up is slower as well, because vbn now sets it. Two intermediate sizes were tried at tt on the 0.2 V wake-up alone, with a scratch copy of the bench under build/ (not committed) run through a configuration that includes signoff/burvane.toml. At W=50 the output still fell 61 mV below the input. At W=60 vbpc still reached 90% of its swing after vbn at tt, though the output fell only 11 mV below the input. W=70 keeps the order with margin, and ss_cold_rc_low, where the low capacitor corner shrinks C1 more than the gate capacitance on vbp, still wakes in 0.91 us.

The output still moves against its direction by 50 mV to 70 mV in the first tens of nanoseconds with the input at 0.2 V. This is gate_n rising from its parked vss to about 0.6 V, which couples into the line through the Miller capacitor CCN and its series resistance (1.29 pF against the 5 pF load). It is inherent in parking gate_n at vss and is printed as excursion_low_mv.

## 4 Figures after the fix

The table below gives the wake bench's figures of the fixed design, each from `signoff sim signoff/burvane.toml wake --corner CORNER` on the committed netlists.

| figure | tt | ss_cold | ff_hot | ss_cold_rc_low |
|---|---|---|---|---|
| settle_us | 0.825 us | 1.311 us | 0.491 us | 0.913 us |
| out_min_low_v | 0.179 V | 0.168 V | 0.202 V | 0.155 V |
| out_max_low_v | 0.954 V | 0.880 V | 1.113 V | 0.877 V |
| out_min_high_v | 0.897 V | 0.806 V | 1.043 V | 0.805 V |
| out_max_high_v | 1.601 V | 1.420 V | 1.782 V | 1.420 V |
| isupply_peak_ma | 0.95 mA | 0.61 mA | 1.42 mA | 0.82 mA |

With the input at VDD - 0.2 V the output no longer dips below its rest by more than a few millivolts at any corner.

## 5 Later change

The vbn diode now runs at 40 uA from four copies of MP1, so that vbn recovers from the kick of the NMOS tails within a step (failure note Kick of the NMOS tails on vbn). vbn then charges four times faster at wake-up and arrives before vbp, and C1 no longer sets the order. The wake-up rows hold, and with the input at VDD - 0.2 V the line falls to 100.3 mV and then overshoots to 1.749 V at tt before it settles (`signoff sim signoff/burvane.toml wake --corner tt` on the working copy of fcf62b1). The order of section 3 had already stopped holding the line before that change, which fell to 1.7 mV in the same case on 2b4469d.
