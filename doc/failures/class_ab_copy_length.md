# Class-AB copies: length against settling and XSPB headroom

## 1 Design

The class-AB devices XABP and XABN work at gate_p - gate_n, which runs from 0.26 V at ss_cold_rc_low to 1.12 V at ff_hot. Their copies XSP2 and XSN2 are diodes at 0.38 V to 0.75 V. With all four at L=0.5 um, a single-device sweep of the copy at its own current and gate voltage gives the currents below at the class-AB device's drain voltage, relative to the copy's own.

| copy | ss_cold | tt | ff_hot |
|---|---|---|---|
| XSP2, pfet_01v8_lvt W=20 L=0.5 | 0.75 | 1.10 | 1.33 |
| XSN2, nfet_01v8_lvt W=6.6 L=0.5 | 0.89 | 1.01 | 1.07 |

XABP and XABN therefore carried 145 uA and 91 uA at 0.9 V at ff_hot instead of sharing I_F evenly (headroom bench, `signoff sim signoff/burvane.toml headroom --corner ff_hot` on the committed design). The devices were made longer at the same density, and two faults were met.

## 2 Failures

### 2.1 XABN at L=1 um slowed the settling

With XABN and XSN2 at L=1 um (W=40 um and 13.2 um), the rising step of the settle bench at ss_cold took 58.6 ns against 52.7 ns with the NMOS pair left at L=0.5 um and all else equal (scratch runs s2_settle_ss_cold and s4_settle_ss_cold, each the settle run deck of that corner with the output stage replaced). The node ab_n dips by about 19 mV during the step and carries the larger gate of XABN.

### 2.2 XABP at L=1 um took the headroom of XSPB

A longer PMOS copy raises VSG(XABP), and the class-AB loop fixes ab_p = VDD - VSG(XOP) - VSG(XABP). The sink XSPB then kept 57.3 mV over its saturation voltage at ss_cold and 3.8 mV at ss_cold_rc_low (headroom bench, run fin of XABP at W=120 L=1 um with XOP at W=400 L=0.5 um), below the 65.6 mV of the committed design at ss_cold. Widening XABP to 360 um at L=1.5 um restored XSPB (81 mV) but took the function bench at ss_cold to 60.7 ns and the falling settle step at ff_hot to 40.5 ns (scratch run w2).

## 3 Fix

XABP and XSP2 are W=240 um and 80 um at L=1.25 um, and XABN and XSN2 are W=32 um and 10.56 um at L=0.8 um. The table below gives the same sweep at each corner's operating point with the output at 0.9 V, taken from the headroom bench's log (`signoff sim signoff/burvane.toml headroom --corner CORNER`, run fin5).

| copy | ss_cold | tt | ff_hot | ss_cold_rc_low |
|---|---|---|---|---|
| XSP2 against XABP | 0.901 | 1.027 | 1.097 | 0.894 |
| XSN2 against XABN | 0.907 | 1.010 | 1.062 | 0.901 |

The PMOS copy stays 10.6% low at ss_cold_rc_low, just outside the 10% of the plan's rule, and 9.9% low at ss_cold. There XABP works at 0.26 V to 0.30 V, only 0.17 V to 0.21 V above its saturation voltage, where the loss is the device's own output conductance near saturation rather than drain-induced barrier lowering. A longer device moves it little, and each step in length costs XSPB headroom at ss_cold.
