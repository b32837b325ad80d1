# Floating current source at ss_cold

## 1 Failure

The summing_op bench gave I_F = 133 uA at tt but 75 uA at ss_cold in the first cut, where the PMOS half (XFP) carried only 21 uA of its planned share. I_F was 1.8 I_T there, against the 2 I_T that settling needs.

## 2 Cause

The PMOS floating-source stack stands two LVT PMOS diodes (a copy of the top mirror device and one of XFP) from VDD, and its current sink is an nfet_01v8 from vbn. The sink's gate voltage is that of the vbn diode, so no width gives it a lower saturation voltage. The stack voltage is fixed by the translinear loop at the top mirror's plus XFP's source-gate voltage, and XFP, with its bulk on VDD, carried 0.15 V of body effect at ss_cold. The sink was left 0.08 V and left saturation.

## 3 Fix

XFP and its stack copy XSP2 now sit in n-wells of their own tied to their sources, which removes the body effect. A second failure showed at sf with 1.62 V and -40 C, where the sink was still 5.5 mV short (headroom bench, scratch configuration). XFP and XSP2 were then made twice as wide at the same ratio, which lowers XFP's source-gate voltage by about 20 mV at the same current. The class-AB PMOS device XABP and its stack copy got their own wells in the same way.

## 4 Result

The table below gives I_F over the NMOS tail current from the summing_op bench, which now prints the ratio (signoff sim, commit f074591 and later, tt, ss_cold and ff_hot from signoff/burvane.toml, the others from a scratch configuration with the crossing corners).

| corner | I_F | I_F / I_T |
|---|---|---|
| tt | 156 uA | 2.71 |
| ss_cold | 91 uA | 2.22 |
| ff_hot | 241 uA | 3.01 |
| sf, 1.62 V, -40 C | 95 uA | 2.14 |
| ss, 1.62 V, -40 C, passives low | 124 uA | 2.19 |
| fs, 1.98 V, 100 C | 218 uA | 3.06 |

I_F is at least 2.14 I_T at every corner and crossing run, and the stack sinks keep 10 mV or more of saturation margin. The ratio rises to about 3 at the hot corners, which costs top-mirror headroom there.
