==========================
Burvane plan review record
==========================

1 Scope
=======

The plan of the buffer (blocks, ports, operating point and budgets) was reviewed before design work by reading it against the specification and working concrete cases by hand at the worst corner. A second reading added the case R8. Each finding below gives the failing case, its severity, the fix taken into the design and the bench or run that covers it in this first cut. The bench names are those of ``signoff/burvane.toml``.

2 Findings
==========

The table below lists every finding with its present state.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, and state
   * - R1
     - ss_cold: regular-device mirror inputs leave the floating current source -0.22 V, so I_F, the class-AB current and I_Q are undefined.
     - serious
     - LVT mirror supply devices in moderate inversion. The floating source has its own two stacks, copying a mirror device and a floating device.
     - Bench ``summing_op`` prints I_F, both left-branch nodes and the class-AB current at every corner. At ss_cold the left branch keeps 0.24 V, but I_F falls to 75 uA because the PMOS stack's sink runs out of headroom (pending item floating_source_ss_cold).
   * - R2
     - ss_cold, both binding steps: with I_F below 2 I_T a right-branch cascode cuts off while slewing and the rise step takes about 72 ns.
     - serious
     - I_F = 2.2 I_T, so the slew current is 2 I_T in every region with margin for the tail-node charge. The budget scales bias and capacitors together and uses the 55 degree floor.
     - Bench ``settle`` prints the least right-branch cascode current of each step. During slewing it stays above 15 uA at every corner. A cut-off of about 5 ns at the edge of the falling step remains (pending item settle_cascode_cutoff).
   * - R3
     - ff_hot, capacitors low, 0.2 V and VDD - 0.2 V: gate capacitance and fold poles bring the phase margin to about 50 degrees.
     - serious
     - I_Q from the full output-pole expression, fold poles through the cascode current, nulling resistors placing the zero in the left half plane, output devices near weak inversion.
     - Bench ``loop`` rows pm_cm_* (met at all three corners, least 57.3 degrees at tt) and bench ``output_ac``, which prints the output pole at the three common modes.
   * - R4
     - ss_cold, common mode 0.6 V to 0.9 V: a control tail larger than I_T dips the gm by 17% to 20%.
     - serious
     - Each control tail is 1.05 of the tail it steals, within the 1.1 limit.
     - Bench ``gm`` with 5 mV common-mode steps through both transitions, at every corner. The spread is 10.4% at tt but misses the limit at ss_cold and ff_hot (pending row gm_spread). Skewed corners are not run yet.
   * - R5
     - ff_hot: a start-up injector that never releases, or a start-up that relies on the ramp, passes a single fast-ramp test.
     - minor now, serious with power-down
     - Start-up time is the worse of a 10 us and a 1 ms ramp, counted once the injector is released.
     - Bench ``bias`` at every corner with both ramps and a copy started at full supply with its core off. Wake-up from power-down is not built yet (pending item power_down).
   * - R6
     - ff_hot, 0.2 V and VDD - 0.2 V: the short output L gives 10 dB to 25 dB in the second stage, so the 70 dB rows rest on the first stage.
     - minor
     - Gain budgeted per common mode with the chosen output L (0.5 um).
     - Bench ``loop`` rows gain_cm_*: met at tt and ss_cold. At ff_hot the first stage itself collapses, because the right-branch PMOS cascode enters triode (pending rows gain_cm_low, gain_cm_mid, gain_cm_high).
   * - R7
     - The CI run count was understated, and a fault aimed at the mismatch row would rerun its 50 samples.
     - minor
     - Faults are aimed at short benches only.
     - CI wall time is recorded in the README with the run that made it. No fault is planted yet (pending items fault_*).
   * - R8
     - ff_hot: a 1 V step from 0.83 V to 1.83 V, or from 1.15 V to 0.15 V, ends with the output device near triode, and no defined step went above 1.4 V.
     - serious
     - The function bench steps through both binding steps, then 0.15 V to 1.15 V and back, and VDD - 1.15 V to VDD - 0.15 V and back, and reports the worst.
     - Bench ``function`` at every corner (row function).
