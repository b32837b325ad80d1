# Floating current source copies at other drain voltages

## 1 Failure

The floating source's bias stacks copied XFN and XFP as diodes, so each copy sat at its own gate voltage while XFN and XFP see top_l - bot_l across them. I_F over I_T followed the difference over the corners, as the table below shows (summing_op bench at the input's mid-scale, `signoff sim signoff/burvane.toml summing_op --corner CORNER` on cc07e55).

| corner | I_F | I_F / I_T | XFN | XFP |
|---|---|---|---|---|
| tt | 156 uA | 2.72 | 74.1 uA | 81.6 uA |
| ss_cold | 91 uA | 2.17 | 50.8 uA | 39.8 uA |
| ff_hot | 240 uA | 3.06 | 104.1 uA | 135.7 uA |
| ss_cold_rc_low | 124 uA | 2.14 | 71.1 uA | 52.8 uA |

At 0.2 V and tt the headroom bench gave XFP 99.0 uA against XFN 59.8 uA, 24.7% from half of I_F where the loop itself gives 15.3%.

## 2 Cause

XFN and XFP see 0.25 V (ss_cold_rc_low) to 1.04 V (ff_hot). Their copies XSN2 and XSP2, at L = 0.5 um, are diodes at 0.27 V to 0.73 V. A single-device sweep at the copies' own density (a diode at the copy's current, and the same device at that gate voltage with XFP's drain voltage) gives the currents below for the PMOS LVT device. The sweep ran on scratch decks with the corners' model headers.

| corner | XSP2 (L = 0.5 um) | at XFP's drain voltage |
|---|---|---|
| ss_cold | 0.648 V | 0.70 of the copy's current at 0.285 V |
| ff_hot | 0.275 V | 1.48 of the copy's current at 1.01 V |

The NMOS copy at L = 0.5 um moved by -10% and +8%. The mirror copies XSN1 and XSP1 were diodes as well, at 0.55 V to 0.78 V, while XMNL and XMPL work at 0.15 V to 0.29 V, near their saturation voltage at the cold corners.

## 3 Fix

XSN1 and XSP1 now sit under copies of the left-branch cascodes (XSNC on vbnc, XSPC on vbpc), inside their diode loops, so they work at the drain voltage of the device they copy. Every copy of the mirror side is XMNL, XCNL, XMPL or XCPL scaled by 1/7.5. XFN and its copy went to L = 1 um, XFP and its copy to L = 1.1 um (the note Long floating devices slow the step gives the limit). XSN2 and XSP2 were trimmed for I_F at mid-scale between 2.1 I_T and 2.6 I_T at the four corners.

## 4 Result

The operating points of the headroom bench (`signoff sim signoff/burvane.toml headroom --corner CORNER` on this tree, mid-scale) put the mirror copies within 7 mV of the drain voltage of the device they copy.

| corner | XMPL, XSP1 | XMNL, XSN1 |
|---|---|---|
| tt | 0.260 V, 0.255 V | 0.158 V, 0.156 V |
| ss_cold | 0.252 V, 0.246 V | 0.147 V, 0.142 V |
| ff_hot | 0.294 V, 0.289 V | 0.179 V, 0.177 V |
| ss_cold_rc_low | 0.259 V, 0.253 V | 0.156 V, 0.149 V |

The single-device sweep at the new sizes, with each copy's current and each floating device's drain voltage from the same runs, gives how far the difference moves the current.

| corner | XSN2 to XFN | XSP2 to XFP |
|---|---|---|
| tt | +1.8% | +2.2% |
| ss_cold | -7.2% | -11.6% |
| ff_hot | +6.3% | +10.1% |
| ss_cold_rc_low | -7.7% | -12.3% |

The XFP copy stays 0.1% to 2.3% outside the 10% of the plan's rule at ss_cold, ff_hot and ss_cold_rc_low, because the length it needs costs the step at ff_hot and the stack sink's margin.

I_F over I_T from the summing_op bench (input at VDD/2) and from the headroom bench (0.2 V, 0.9 V and VDD - 0.2 V) is given below, with XFP and XFN from the headroom bench.

| corner | summing_op | 0.2 V | 0.9 V | VDD - 0.2 V | XFP / XFN at 0.2 V |
|---|---|---|---|---|---|
| tt | 2.476 | 2.520 | 2.476 | 2.476 | 89.5 / 54.8 uA |
| ss_cold | 2.188 | 2.225 | 2.187 | 2.208 | 57.1 / 35.8 uA |
| ff_hot | 2.599 | 2.647 | 2.598 | 2.599 | 127.0 / 80.5 uA |
| ss_cold_rc_low | 2.101 | 2.129 | 2.0995 | 2.128 | 72.5 / 50.9 uA |

The ratio spans 1.24 to 1 over the corners, the width of the 2.1 to 2.6 window itself, so it touches both ends. It passes 2.6 at 0.2 V at ff_hot (2.647), and reads 2.0995 at 0.9 V at ss_cold_rc_low. Much of the span comes from the stack sources, XSPB on vbn and XSNB on vbp, whose drain voltages run from 0.11 V and 0.33 V at ss_cold_rc_low to 1.18 V and 0.88 V at ff_hot. Against the tail replica their currents rise by 15% and 10.5% from ss_cold_rc_low to ff_hot (scratch operating points of the summing_op deck). The XFP and XFN split stays within the loop's own split plus 10% at every corner and level (largest: 27.5% against 29.0% at VDD - 0.2 V at ss_cold_rc_low).
