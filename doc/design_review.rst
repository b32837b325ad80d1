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
     - The NMOS control tail is 1.05 of the tail it steals, within the 1.1 limit. The PMOS control tail equals the tail it steals since R26.
     - Bench ``gm`` with 5 mV common-mode steps through both transitions, at every corner. The spread is 10.4% at tt but misses the limit at ss_cold and ff_hot (pending row gm_spread). Skewed corners are not run yet.
   * - R5
     - ff_hot: a start-up injector that never releases, or a start-up that relies on the ramp, passes a single fast-ramp test.
     - minor now, serious with power-down
     - Start-up time is the worse of a 10 us and a 1 ms ramp, counted once the injector is released.
     - Bench ``bias`` at every corner with both ramps and a copy started at full supply with its core off. Bench ``wake`` restarts the core from power-down at every corner, once after a long power-down, once within 1 us of the first wake-up, and once with pd held high through a supply ramp (rows wake_up, wake_up_second, wake_up_ramp).
   * - R6
     - ff_hot, 0.2 V and VDD - 0.2 V: the short output L gives 10 dB to 25 dB in the second stage, so the 70 dB rows rest on the first stage.
     - minor
     - Gain budgeted per common mode with the chosen output L (0.5 um).
     - Bench ``loop`` rows gain_cm_*: met at tt and ss_cold. At ff_hot the first stage itself collapses, because the right-branch PMOS cascode enters triode (pending rows gain_cm_low, gain_cm_mid, gain_cm_high).
   * - R7
     - The CI run count was understated, and a fault aimed at the mismatch row would rerun its 50 samples.
     - minor
     - Faults are aimed at short benches only.
     - CI wall time is recorded in the README with the run that made it. The circuit faults are aimed at the bias bench and the model bench, the layout fault at LVS.
   * - R8
     - ff_hot: a 1 V step from 0.83 V to 1.83 V, or from 1.15 V to 0.15 V, ends with the output device near triode, and no defined step went above 1.4 V.
     - serious
     - The function bench steps through both binding steps, then 0.15 V to 1.15 V and back, and VDD - 1.15 V to VDD - 0.15 V and back, and reports the worst.
     - Bench ``function`` at every corner (row function).

3 Corners, crossings and the drawn stage
========================================

The first cut met every row at tt but failed at the other corners and at the crossings. The cases below were found by reading the netlists and by running the committed benches at the three corners and at nine crossings (ss at 1.62 V and 100 C, ff at 1.62 V and 100 C, ff at 1.98 V and -40 C, sf and fs at 1.62 V with -40 C and at 1.98 V with 100 C, ss at 1.62 V and -40 C with resistors and capacitors low, ff at 1.98 V and 100 C with them high). R17 to R21 come from the review of the plan's sections on headroom, layout, power-down and the model. The table below gives each case with its fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, and state
   * - R9
     - ff, 1.98 V, -40 C: the start-up never releases. The injector MS3 carries 0.48 uA (4% of the reference) for good, su swings 105 mV at about 18 MHz and the output carries 0.6 mV peak to peak, so the function bench finds no settled step.
     - serious
     - The sense device MS2 is a full copy of MN1, and the pull-up is two W=0.42 L=20 devices in series. At the nine crossings of doc/crossings.md the least factor between sense and pull-up is 17.0 (ff, 1.98 V, -40 C), and the injector carries at most 4.9 pA.
     - Rows of the project startup_margin (at least 5, every corner), bias_startup_ff_cold and function_ff_cold (ff_hot at -40 C). Met.
   * - R10
     - fs, 1.98 V, 100 C, input at 0 V: the bottom fold nodes sit at 0.37 V and the PMOS pairs' tail at 0.40 V, so the pairs have 20 mV across them and the gm at 0 V falls to 0.18 mS (spread 564%). The cascode bias replica, a W=0.42 L=0.18 diode on a resistor, follows neither the cascode nor the pairs.
     - serious
     - Rule 7.1. Each cascode bias takes its drop from copies of the mirror device it protects, a diode copy driving a second copy in triode with a cascode copy above it. The bottom mirror works near weak inversion (W=200 L=1). The bottom fold nodes sit at 0.15 V to 0.19 V at every corner run.
     - Benches ``headroom`` and ``gm`` at every corner. With the input at 0 V the least margin of any judged device is 57.8 mV at tt and 84.5 mV at ss_cold, both in the summing stage's NMOS mirror and not in a pair, and -2.8 mV at ff_hot in the top mirror XMPR (R11) (``make results``, input stage extracted, build/results/extracted-CORNER-headroom). The spread at fs, 1.98 V, 100 C fell from 564% to 33.6% (doc/crossings.md).
   * - R11
     - ff_hot, fs at 1.98 V and 100 C, and ss and sf at 100 C: the first stage loses its gain (39 dB to 48 dB at ff_hot, 32 dB to 42 dB at fs, 1.98 V, 100 C) and the follower error follows it (8.7 mV at ff_hot). The right-branch PMOS cascode is in triode, because gate_p sits only 0.30 V below VDD.
     - serious
     - Rule 7.2 with rule 7.1. The cascode biases follow the mirror devices and the output PMOS runs at half its first-cut width, so its gate sits lower. Eight sizings of the output PMOS, the top mirror and the cascodes were simulated, and none holds the cascode in saturation at ff_hot while the output PMOS stays saturated at VDD - 0.2 V. Five more with a regular-Vt output PMOS close ff_hot or come near it, but each breaks the class-AB bias or the phase margin at ss_cold or ss_cold_rc_low (doc/failures/right_branch_headroom_ff_hot.md).
     - Benches ``loop``, ``follower`` and ``headroom`` at every corner. Met at tt and ss_cold. At ff_hot the gain is 44.8 dB, 48.5 dB and 40.1 dB, the follower error 7.1 mV and the least headroom -110 mV (XCPR at 0.2 V) (``make results``, input stage extracted), all listed in signoff/pending, as are the hot crossings of doc/crossings.md (least gain 32.9 dB at fs, 1.98 V, 100 C).
   * - R12
     - ss_cold: I_F is 75 uA (144 uA planned), because the PMOS floating-source stack leaves its sink 0.12 V.
     - serious
     - Rule 7.3. The PMOS floating device and its stack copy sit in wells of their own, and the floating PMOS runs at half its former density.
     - Bench ``summing_op`` prints if_over_it (I_F over I_T), 2.72 at tt, 2.18 at ss_cold and 3.07 at ff_hot (``signoff sim signoff/burvane.toml summing_op --corner CORNER``, input stage extracted), and at least 2.12 over the nine crossings, at sf, 1.62 V, -40 C (run folders of ``make crossings``). The headroom row judges the stack sinks.
   * - R13
     - ss, 1.62 V, -40 C, resistors low: the phase margin at VDD - 0.2 V is 50.0 deg, and 52.8 deg at ff, 1.98 V, -40 C.
     - serious
     - Rule 7.5. Each nulling resistor is an LVT device in triode gated from the class-AB bias node, with a 5.2 kohm poly resistor in parallel that holds the zero when the device turns off at a rail, so the zero follows 1/gm of the output devices.
     - Bench ``loop`` at the crossings: least phase margin 56.0 deg at ss, 1.62 V, -40 C with resistors low and 63.6 deg at ff, 1.98 V, -40 C (doc/crossings.md). Kept as rows by the corner ss_cold_rc_low of the project.
   * - R14
     - fs, 1.62 V, -40 C: the UGF is 32.8 MHz at VDD - 0.2 V and 38.2 MHz at 0.9 V, and 39.8 MHz at ff_hot with resistors high.
     - serious
     - The moving pole was not isolated. It left the band with the replica cascode biases and the bottom mirror near weak inversion (49 MHz at fs, 1.62 V, -40 C after that change alone), and the tracking zero of R13 lifts the resistors-high case.
     - Bench ``loop`` at the crossings: least UGF 54.3 MHz at fs, 1.62 V, -40 C and 42.7 MHz at ff, 1.98 V, 100 C with resistors high (doc/crossings.md).
   * - R15
     - Every corner: bias.startup_us reads 0 us, because both ramps end after the reference has settled.
     - minor
     - bias.startup_us is the worst of the 10 us ramp, the 1 ms ramp and a copy started at full supply with its core off.
     - Row bias_startup: 0.366 us at tt, 0.519 us at ss_cold, 0.280 us at ff_hot (``make results``, input stage extracted). Met.
   * - R16
     - sf, 1.62 V, -40 C: the rise step settles in 54.4 ns, 10% inside the limit.
     - minor
     - Kept in view while the compensation moved. The rise step there now takes 40.9 ns (doc/crossings.md), and ss_cold binds at 52.2 ns.
     - Benches ``settle`` and ``function`` at every corner and at the crossings.
   * - R17
     - An output device as long as the mirror device puts 5.9 pF on the output gates and the output pole near the UGF.
     - serious
     - Rule 7.2 asks for the quiescent gate voltage, not the length. The output length stays set by the output-pole budget.
     - Benches ``output_ac`` (output pole at three common modes) and ``loop`` at every corner.
   * - R18
     - Input at 0 V or VDD in closed loop: the output device sinks or sources the line current at almost no drain voltage, and the pair that is off has no margin, so a saturation row over every device fails by construction.
     - serious
     - The headroom bench judges every conducting device of the signal path at 0.2 V, 0.9 V and VDD - 0.2 V, and only the conducting input pairs, their tails and the fold-node mirror devices at 0 V and VDD. A device under 1% of its largest current is off. The control pairs, which steer a tail as switches and sit in triode whenever they conduct, are not judged, and an input-stage device below 90% of its largest current is in the hand-over that the gm row judges.
     - Row of the project headroom (at least 0 mV, every corner), judged with the input stage extracted.
   * - R19
     - LVS of the drawn stage sees the kit's well diodes and the ideal well and wire capacitors as devices that Magic never extracts.
     - serious
     - The diodes and capacitors left ip/input_stage.spice. Extraction now gives the well and wire capacitance. The dummies are fully tied to one supply.
     - signoff/input_stage.toml: DRC (Magic and KLayout), LVS and extraction pass at tt, ss_cold and ff_hot.
   * - R20
     - A model that holds the load, run in a bench that adds 5 pF and 10 kohm again, moves the output pole from 134 to 73 MHz and the settling error past 20%.
     - serious
     - The model never holds the load, and the bench applies it to both netlists.
     - Bench ``model`` at every corner (row model_agreement, at most 20%). The model holds no load, its parameters are fitted with the output held at AC ground or unloaded, and the bench applies 5 pF and 10 kohm to VDD/2 to the model and to the transistors alike. At tt (``signoff sim signoff/burvane.toml model --corner tt``) the model gives a unity-gain frequency of 70.6, 66.6 and 59.3 MHz and a phase margin of 75.7, 70.1 and 61.3 deg at 0.2 V, 0.9 V and VDD - 0.2 V, against 72.2, 65.0 and 58.6 MHz and 76.3, 67.8 and 60.4 deg from the transistors, and the settling error is 5.0%.
   * - R21
     - ss_cold wake-up: vbn arrives before vbp and vbpc, the class-AB PMOS dumps gate_p into gate_n and the output NMOS pulls the line towards vss, while the 2 us row still passes.
     - minor
     - Output gates parked until the bias lines are up, or lines sized to arrive in order. The wake bench prints the output's extremes and the peak supply current.
     - Bench ``wake`` at every corner. With C1 at 1.8 pF, vbn reached its operating point 250 ns to 300 ns before vbp and vbpc at ss_cold, and the output fell from its 0.81 V rest to 0.517 V with the input at VDD - 0.2 V and to 0.119 V with the input at 0.2 V (``signoff sim signoff/burvane.toml wake --corner ss_cold``). C1 is now about 10 pF, so vbn arrives after vbp and vbpc at every corner, and the class-AB nodes ab_n and ab_p are parked in power-down. With the fix the same run keeps the output between 0.168 V and 0.880 V with the input at 0.2 V, and within 5 mV below its rest with the input at VDD - 0.2 V. The wake-up takes 1.311 us there (row wake_up, at most 2 us).

4 Output drive, drawn pairs and power-down
==========================================

The whole buffer, with its drawn stage, power-down, model and datasheet, was reviewed by reading the netlists and the layout script, by a clean-clone CI run, by single-device sweeps of the kit's PMOS devices and by running the layout with each finger's drawn diffusion lengths. R35 to R39 come from a reading of the plan's new section on the output drive and its additions on the layout, before any work on them. The table below gives each case with its fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, and state
   * - R22
     - ff_hot: the gain is 44.8, 48.5 and 40.1 dB, XCPR is 110 mV and XOP 30 mV into triode (XOP with the output at VDD - 0.2 V), and at fs, 1.98 V, 100 C the gain is 32.9 dB. The LVT output PMOS gives the fold stack too little voltage at 100 C, and the earlier attempts varied only its size or tried the regular device without the class-AB stack and the compensation budgeted again.
     - serious
     - A budget of the device window first (``make window``), then one attempt along each route of the plan's rule 6: the regular output device at L=0.18 with the class-AB devices rebuilt and a servo on its copy, the LVT output with a fold stack at low density, and longer mirror supply devices. None closes the rows without breaking phase-margin or settling rows that the committed sizes meet, so the committed sizes stay.
     - ``make window``, and benches ``loop``, ``follower``, ``headroom`` and ``gm`` at ff_hot. The three records are the failure notes Right branch, attempt 1, 2 and 3, and the note Right-branch PMOS cascode in triode at ff_hot, section 6, gives the budget and the choice. The seven rows stay in signoff/pending with their best figures (gain 63.4, 70.4 and 67.9 dB in attempt 1), as do the hot crossings of doc/crossings.md.
   * - R23
     - Every corner: gate_p sits above top_l by 86 mV at tt, 65 mV at ss_cold and 109 mV at ff_hot, so XCPR has 0.26 V against XCPL's 0.35 V at tt, and at ff_hot the follower error is 6.8, 5.1 and 1.7 mV at 0.2 V, 0.99 V and 1.78 V.
     - serious
     - Rule 8 of the plan's section 11 needs a larger gate drive on the output PMOS, which is R22. No attempt was kept.
     - Bench ``headroom`` prints gate_p - top_l, bot_l - gate_n and I_Q at every common mode. With the committed sizes gate_p sits 99.5, 86.5 and 56.1 mV above top_l at 0.2 V, 0.9 V and VDD - 0.2 V at tt, 76.3, 60.4 and 41.4 mV at ss_cold and 120.1, 110.1 and 64.6 mV at ff_hot, and I_Q at 0.9 V is 182, 293 and 448 uA at ss_cold, tt and ff_hot (``make results`` on da0ce58, build/results/extracted-CORNER-headroom). Open with R22.
   * - R24
     - Attempt 3 of the third round: a regular output device's diode copy works at a drain-source voltage equal to its source-gate voltage while the output device sits at mid-scale, so I_Q becomes 135, 353 and 983 uA at ss_cold, tt and ff_hot.
     - serious once the device changes
     - Rule 7 of the plan's section 11: the copy's drain held at the output's mid-scale level by a servo that drives the copy's gate. It was built in attempt 1 (a five-device amplifier on a divider, 20 uA, its dominant pole on the copy's gate, parked in power-down). The first drawing of the servo oscillated after a step at ff_hot and was mended.
     - Bench ``headroom`` prints I_Q at every common mode. In attempt 1 the servo holds the copy's drain within 1 mV of the divider at tt, yet I_Q is 142, 337 and 759 uA, because the class-AB PMOS at L=0.35 has a drain-induced shift of its own against its diode copy (failure note Right branch, attempt 1). The committed LVT output keeps its diode copy and I_Q of 182, 292 and 446 uA.
   * - R25
     - Each main-pair row runs A1 A2 B2 B1 B1 B2 A2 A1, so A1 owns both diffusion ends, and the dummies sit on islands of their own. With each finger's drawn sa and sb, pair A's halves differ by 2.3 mV (NMOS) and 2.5 mV (PMOS) and pair B's by 0.15 mV, about 2.4 mV of systematic offset at mid common mode that no row sees, because Magic writes no sa or sb.
     - serious
     - Section 8 of the plan: each main-pair row is one diffusion of sixteen-finger groups whose second half mirrors the first with the sides swapped, so both halves of each pair see one set of sa and sb. The row ends on pair A's tail, with a dummy gate on that diffusion held off by its rail. The layout script writes each finger's sa and sb beside the GDS and stops when the halves of a pair differ.
     - Bench ``stress`` gives every finger its drawn sa and sb and prints the buffer's offset less that of the stage's schematic: 1.218, 2.474 and 1.669 mV at 0.2 V, 0.9 V and VDD - 0.2 V on the former layout (that of commit d1e4dc4, run on a commit that did not land), and -0.068, -0.071 and -0.006 mV after the redraw (``make results`` on da0ce58). Row stress_offset of the project's own (at most 0.3 mV at tt). The extraction writes no sa or sb, which stands in signoff/pending as a tool row with this bench as its check.
   * - R26
     - The control tails use 5.25 um and 21 um fingers against 5 um and 20 um, so their 1.05 is a ratio of widths.
     - minor
     - The PMOS control tail is twelve 10/1 fingers, equal to the NMOS tail it steals. The NMOS control tail keeps six fingers 1.05 times wider than the other NMOS tails', because twenty and twenty-one identical units of the other types cost 6 ns to 12 ns of settling at ss_cold and an equal NMOS control tail costs the model agreement at ff_hot (failure note Input stage layout: offset from diffusion stress, section 4).
     - LVS of ``signoff/input_stage.toml`` and the layout script's finger table. Open for the NMOS control tail, as review_tail_units in signoff/pending. stage_gm_spread is 9.3%, 8.0% and 21.0% at tt, ss_cold and ff_hot (the input-stage sign-off of the CI run given in the README, section 2.2), against 8.5%, 13.2% and 21.5% before.
   * - R33
     - fs, 1.98 V, 100 C: the parked output puts 16.6 uA into the line held at VDD/2 and the supply draws 19.6 uA in power-down, with gate_p held 23 mV below vdd by its minimum switch.
     - serious
     - The switch that parks gate_p is W=4 instead of W=0.42, and holds gate_p 3.1 mV below vdd there (rule 11 of the plan's section 11 asks for 5 mV).
     - Bench ``wake`` at the crossings and the rows pd_supply_current and pd_output_current. At fs, 1.98 V, 100 C the line current falls to 12.4 uA and the supply current to 16.6 uA (``signoff sim`` of the wake bench with that corner added), both still over the project's limits of 8 uA and 10 uA, because the LVT output PMOS leaks that much at zero gate drive there. They stay in signoff/pending. At ff_hot the figures are 4.57 uA and 6.27 uA (limits met), and switch_leakage stays at 0.053%.
   * - R34
     - The gm benches close their DC loop through the loaded output, so at 0 V and VDD the pairs sit unbalanced by whatever the loop leaves, and the spread at ff_hot measures the output stage as much as the input stage.
     - minor
     - The gm benches print the largest differential input over the sweep and its common mode beside the spread.
     - Benches ``gm`` and ``stage_gm``: 2.13 mV at 0 V at tt, 2.00 mV at VDD at ss_cold and 15.9 mV at 0 V at ff_hot, where the gm minimum of the 21.0% spread also sits (``make results`` on da0ce58, build/results/extracted-CORNER-gm).
   * - R35
     - pfet_01v8 at L=0.15, ff_hot: the output's drain-source voltage moves 0.8 V between mid-scale and the 0.2 V row while its copy's does not, so its current moves by a factor of 5 or more, I_Q reaches about 1.3 mA and XON leaves saturation at 0.2 V.
     - serious
     - The budget gives every candidate's shift over 0.8 V against n Ut (42 mV at 100 C), and L=0.15 is out (155 mV).
     - ``make window``, section 2. At L=0.18 the shift is 59 mV, and attempt 1 shows XOP at 1131 uA with the output at 0.2 V against 759 uA at mid-scale at ff_hot.
   * - R36
     - XCPR at L=1 at equal density puts about 3 pF on sink_r, the fold pole near 2.4 UGF, and the short output device loses 8 dB to 11 dB of second-stage gain, so the first stage needs about 15 dB more.
     - serious
     - Gain budgeted per stage with the output device's own output resistance, and the fold pole printed beside it.
     - ``make window``, section 3, gives both stages' gains and the fold pole of each route. Attempt 3 ran the other lever of rule 9, longer mirror supply devices, and they add no gain, because the replicas hold each mirror device within 16 mV to 43 mV of its saturation voltage (failure note Right branch, attempt 3).
   * - R37
     - A PMOS cascode under the diode copy holds its source-drain voltage below its source-gate voltage less a saturation voltage, further from the output's 0.9 V to 0.99 V than the plain diode.
     - serious
     - The servo of R24 instead of a cascode.
     - Attempt 1: the copy's drain sits at 0.901 V against a divider at 0.902 V at tt, with the copy at 0.769 V of source-gate voltage (operating point of the first servo drawing at tt, whose DC point the mended one keeps, failure note Right branch, attempt 1).
   * - R38
     - pfet_01v8 at L=0.18, ss at 1.62 V and -40 C, 0.3 uA/um: a source-gate voltage of 0.946 V against the 0.90 V that XON as committed allows; widening XON about six times costs 2 to 2.6 pF on gate_n.
     - serious
     - The plan states that no device fits the present right branch with margin and names the routes. The budget gives the bound for each candidate.
     - ``make window``, section 1 and 2: 4 mV over the bound with XON at W=320. In attempt 1 the class-AB loop is squeezed into 0.14 V between gate_p and gate_n at ss_cold, and I_Q falls to 142 uA there.
   * - R39
     - A dummy on the end finger's diffusion shares that finger's tail or drain, so its terminals are not all on one supply net and LVS counts it as an extra device, while tying its diffusion to a rail would short a tail.
     - serious
     - The rows end on pair A's tail, and each end dummy has its inner diffusion on that tail and its gate on the rail that holds it off. Its outer diffusion sits on the rail as well, because the extraction gives a dummy with both diffusions on the tail the whole tail node's junction area a second time (signoff/pending, tool_extraction_shorted_dummy). The four dummies (XMND1, XMND2, XMPD1, XMPD2) are listed in ip/input_stage.spice.
     - LVS of ``signoff/input_stage.toml`` matches every device, and the planted layout fault is still caught (the CI run given in the README, section 2.2). Bench ``stress`` gives the dummies their sa and sb as well.

5 Model, measurement code and documents
=======================================

The model, the measurement code and the documents were reviewed by reading py/model.py, model/burvane.va and py/burvane/, by a transistor run of the 1 MHz sine at tt, by steps that no bench of the project uses on both views, by adversarial inputs given to the measurement functions, and by running the README's first command on a fresh clone. The table below gives each case with its fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, and state
   * - R27
     - py/model.py ran the whole buffer (load removed) on the two steps that model_agreement compares and set the slew currents from that slope. Slewing is about 27 of the 37 ns at tt, so the agreement figure was mostly copied.
     - serious
     - The slew currents come from a block run (deck model_slew) with the output held at the common mode, gate_p and gate_n held by sources at their quiescent levels and the inputs swept to a differential input of 0.5 V each way, at 0.2 V, 0.9 V and VDD - 0.2 V. The model carries the mean of the three, which agree within 5.2%. No parameter comes from the compared steps.
     - Bench ``model`` prints slew_rise_ua and slew_fall_ua at each common mode beside two_tail_ua (2 I_T from the tail replica of summing_op). At tt 116.4 and 118.1 uA against 114.5 uA, at ss_cold 83.5 and 83.8 uA against 83.5 uA, at ff_hot 160.3 and 166.6 uA against 156.8 uA. model_agreement is 6.9%, 6.9%, 5.4% and 9.7% at tt, ss_cold, ff_hot and ss_cold_rc_low (limit 20%), and model_ugf_high 59.2, 49.1, 63.0 and 69.5 MHz (Burvane behavioural model, section 5, runs on 4182b85). tests/test_model.py covers the fit of the steered sweep.
   * - R28
     - tt, 1 MHz sine from 0.15 V to VDD - 0.15 V: the model gives HD2 -64.4 dBc, HD3 -74.4 dBc and SFDR 64.4 dB, the transistors HD2 -76.8 dBc, HD3 -71.4 dBc and SFDR 71.4 dB (one 68 s record). The model blended gmout, rout and r1 between three levels, and four constants set by hand (knee, gate_swing, gate_clamp, pd_width) were missing from its parameter table, which gave no equations.
     - serious
     - r1, gmout and rout are fitted on a grid of eleven output levels from 0.15 V to VDD - 0.15 V, and the output stage is driven through the gate level that holds the unloaded output at each level, so its output resistance is exact on the grid. ``make sine`` runs one transistor record of the sine at tt beside the model's. The model document writes out the equations and lists every constant set by hand with its reason.
     - ``make sine`` on 4182b85: transistors HD2 -70.6 dBc, HD3 -72.7 dBc, THD -63.9 dBc, SFDR 69.6 dB, model -71.8, -98.9, -68.9 dBc and 71.8 dB (Burvane behavioural model, section 6). HD2 and SFDR follow within 1.3 dB and 2.2 dB. HD3 and THD do not, because the transistors' record steps by up to 1.4 mV, differently with the direction of travel, where the control pairs steer the tails, which the static gm table cannot carry. Open as review_model_hd3 in signoff/pending. tests/test_model.py checks HD2 and HD3 on a sine of known harmonics.
   * - R29
     - The settling detector passes tails that do not settle. In the settle bench's window a 5 ns step with an added 2 mV tail of 500 ns time constant (within 1 mV only at 347 ns) reads 41.2 ns, a creep of 15 uV/ns that never settles reads 230.8 ns, an output clipped at 1.1 V on the 0.2 V to 1.2 V step reads 11.46 ns, and an output moving against the input reads 34.5 ns.
     - serious
     - The detector fits a line over the quiet end of the record and fails a tail whose slope, carried over one more window, would move the output by more than half the band. A tail whose slope decays within the fit is carried over its own time constant instead, because the linear rule refused the wake-up record at ff, 1.62 V, 100 C, whose last 42 uV close with about 95 ns over a 1.2 us window. The final value must lie within 25 mV of the input's end level, about twice the largest follower error seen anywhere (12.6 mV at fs, 1.98 V, 100 C) and a quarter of the clipped case's 100 mV, and the output must cover at least half the step in the input's direction.
     - tests/test_settling.py, one case for each of the four inputs, rising and mirrored as falling, each failing with its reason (no listed miss), and a decaying tail that the linear rule would refuse. On the committed records the settle, wake, function and loop figures read the same to the last printed digit at tt, ss_cold and ff_hot; the largest end-level error there is 5.5 mV and the largest drift 30 uV.
   * - R30
     - gm points beyond VDD are counted (400% from a sweep to 3.6 V with VDD 1.8 V), uneven point spacing hides a 50% dip, a vector shorter than its scale is cut silently, the phase margin read on a grid of one point a decade is 19 deg off, and NaN in a worst-case picker gives an answer that depends on the order.
     - minor
     - gm_figures refuses points outside 0 V to VDD, a falling sweep, a step longer than 1.6 times the median step and values that are not finite. loop_figures refuses a grid coarser than a tenth of a decade at the crossing and vectors of unequal length. The table reader refuses the subnormal numbers with which ngspice pads a short vector, and the pickers and the headroom reader refuse values that are not finite.
     - tests/test_gm.py, test_loop.py, test_worst.py (both orders), test_headroom.py and test_wake.py. A zero-padded dv vector still cannot be told from data (gm.sp and stage_gm.sp write gm first, whose length ngspice checks). The model's gm table refuses uneven samples and samples beyond VDD in the same way (tests/test_model.py).
   * - R31
     - ``make function``, the README's first command, fails on a fresh clone with "layout of input_stage: there is no file build/gds/input_stage.gds", because only .ci/run installed gdstk and drew the stage.
     - serious
     - Every bench target depends on ``make site`` (the packages into .ci/site, once a clone, again when the requirements change), ``make layout`` and ``make model``. .ci/run calls ``make function`` first, on its clean checkout, before anything else builds.
     - A fresh clone with an empty HOME (``env -i HOME=$(mktemp -d) PATH=$PATH PDK_ROOT=$PDK_ROOT PDK=$PDK make function``) passed in 36.6 s, a second call in 24.5 s without the packages, and ``make -j2 function`` on another clone in 37.3 s, all on commit ab3ce66. .ci/run calls ``make function`` first on its clean checkout, and so did the CI run given in the README, section 2.2.
   * - R32
     - settle.png spans +-20 mV and 80 ns, so the 1 mV band and a late tail are invisible and no 60 ns mark stands, gm.png starts at 0 mS and shows 8.5% to 21% as flat, loop.png marks no UGF or phase margin, gm.png was drawn on a tree with uncommitted edits, and doc/model.md gives a speed-up of 232 where the bench printed 191.
     - minor
     - settle.png shows the error within +-2 mV over 300 ns with the 1 mV band and the 60 ns limit, gm.png each corner's gm over its own least with the 15% band, loop.png the UGF and phase margin of each common mode with the 40 MHz and 55 deg limits. Every number on a curve is worked out again from the run's data file and must match what the run printed. scripts/datasheet.py, scripts/results.py and scripts/crossings.py refuse a tree with uncommitted changes, and each PNG names the commit of its drawing and of every run. doc/model.md takes its figures as the bench printed them.
     - tests/test_datasheet.py and ``make datasheet`` on commit da0ce58, which drew every curve of the datasheet's section 10 on the final design.

5 Boosted right branch, copies at their drain voltage and the settling detector
===============================================================================

The request to mark the seven ff_hot rows out of reach was reviewed by rebuilding attempt 1, running ideal boosters on its cascodes and on the committed output, listing the operating points at the three corners, and running synthetic records through the settling detector. R53 to R57 come from a reading of the plan's new section on the boosted right branch before any work on it. The table below gives each case with its fix and the run that covers it. Rows at tt, ss_cold and ff_hot are those of the extracted runs of ``make results`` on 2372a66, and ss_cold_rc_low figures come from ``signoff sim signoff/burvane.toml BENCH --corner ss_cold_rc_low`` on be8a88c, which differs by one power-down switch.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, and state
   * - R40
     - ff_hot: the recorded attempts never tried the booster that the plan names. Attempt 1 rebuilt gives 63.6, 70.7 and 68.1 dB, and ideal boosters of 10 dB on XCPR and XCNR give 74.7, 81.7 and 78.9 dB. On the committed LVT output, ideal boosters of 40 dB give 76.9, 81.9 and 75.8 dB.
     - serious
     - XCPR and XCNR are gain-boosted, each by a folded amplifier that compares its fold node with the left branch's. XCPL and XCPR are LVT devices at W=480. The budget of the output device (``make window``, section 4) keeps the LVT output.
     - Benches ``loop``, ``follower``, ``gm`` and ``headroom`` at every corner, stage_gm in the input stage's configuration, and the crossings. With the input stage extracted the gain is 79.6, 88.3 and 83.0 dB at ff_hot, the follower error 0.26 mV and the gm spread 12.8%, and stage_gm_spread is 12.8% there (``signoff sim signoff/input_stage.toml stage_gm --corner ff_hot`` on 2372a66). The headroom row stays open at ff_hot (-202 mV, XCPR in triode at 0.2 V), with four records (failure note Right branch, attempt 4).
   * - R41
     - ff_hot: the class-AB copy XSP2 is a diode at 0.37 V while XABP works at 0.9 V to 1.1 V, so XABP and XABN carry 174 uA and 64 uA at 0.2 V instead of half of I_F each.
     - serious
     - XABP and XSP2 at L=1.25, XABN and XSN2 at L=0.8, and the output PMOS's copy XSP1 held at mid-scale by a servo that drives its gate (failure notes Output PMOS copy servo and Class-AB copies).
     - Single-device sweeps at the operating points give each copy's current at the copied device's drain voltage over its own: XSP2 0.894 to 1.097, XSN2 0.901 to 1.062, XSP1 0.947 to 1.031, XSN1 1.070 to 1.081 over the four corners, so XSP2 misses the 10% by 0.6% at ss_cold_rc_low (pending item review_copy_drain). At 0.9 V XABP and XABN carry 117 uA and 118 uA at ff_hot. The servo's loop has 64.8 deg to 68.1 deg of phase margin.
   * - R42
     - ff_hot: the floating source's copy XSP2 sits at 0.27 V against XFP's 1.01 V, so I_F is 2.2, 2.7 and 3.0 I_T over ss_cold, tt and ff_hot and XFP and XFN carry 163 uA and 84 uA at 0.2 V.
     - serious
     - The mirror copies XSN1 and XSP1 sit under cascode copies and work within 7 mV of XMNL and XMPL, and XFN and its copy are 1 um long (copy within 8%). XFP at 1.1 um brought its copy within 12% and I_F within 2.1 I_T to 2.6 I_T, and took model_agreement at ff_hot to 26.4%, so XFP stays at L=0.5.
     - Benches ``summing_op`` and ``headroom`` print I_F over I_T and the XFP and XFN currents. I_F is 2.23, 2.72 and 3.00 I_T at ss_cold, tt and ff_hot, outside the plan's 2.1 to 2.6 at tt and ff_hot. Open as review_copy_drain in signoff/pending.
   * - R43
     - ss_cold: vbpc sits at 0.158 V, where its sink XMN6 keeps 93 mV over saturation and carries 10% less than its twin XMN9.
     - minor
     - The cascodes and their replica XMP6 are LVT, so vbpc sits at 0.58 V at ss_cold and 1.39 V at ff_hot.
     - Bench ``headroom`` at ss_cold, whose least margin is not a bias device (row headroom at ss_cold in the README's results table).
   * - R44
     - Size comments that the operating point contradicts: XMPL, XMNL, XMPA1, XMN7 and XMP8.
     - minor
     - Each comment of a changed device states what its operating point shows, and XMPA1's gives its gm/ID at VDD/2 (19.7 at tt, 16.7 at ff_hot, from an operating point of the supply bench's netlist, schematic view).
     - Read against the headroom bench's device listing. XMN7 and XMP8 in the bias block keep their word "triode" (pending item review_size_comments).
   * - R48
     - The settling detector reads a 1.5 mV tail decaying over about 1 us as settled at 36.8 ns, and a 3 mV, 2 MHz ring decaying over 400 ns as settled at 221 ns at some phases.
     - serious
     - The final value comes from the same netlist's DC operating point at the step's end level (each bench writes its levels beside its records), and a record whose last 5 ns sit more than 0.5 mV from it is refused. A nodeset on the bias core steers these operating points away from its zero-current state.
     - tests/test_settling.py: both records refused in a 300 ns window at twelve ring phases and timed to within 10 ps of their true settling in a 2 us record. The settle, function, wake and model benches read their DC levels, and the datasheet curves read the settle bench's.
   * - R49
     - test_mirrored_ringing_step asserts only that the rise exceeds 40 ns and that the fall equals it, so it passed with the band doubled.
     - minor
     - The case asserts its exact answer.
     - tests/test_settling.py asserts 50.533 ns within 2 ps.
   * - R53
     - ss_cold, 0.2 V to 1.2 V step: a booster of 5 MHz holds 60% of its 10 mV to 25 mV gate shift at 31 ns, and the output keeps 0.5 mV to 1 mV of error at 58 ns.
     - serious
     - Each booster's loop crosses above 30 MHz at ss_cold with at least 60 deg. The XCNR booster's crossing is set by a 0.13 pF capacitor (failure note NMOS cascode booster with too little phase margin).
     - Bench ``booster`` (row booster_pm of the project's own, at least 60 deg at every corner) gives 70.3, 72.3, 67.4 and 69.3 deg at tt, ss_cold, ff_hot and ss_cold_rc_low, with the XCPR booster's loop crossing at 47.5 MHz or more at ss_cold and at 5.2 MHz at ff_hot, 0.2 V, where XCPR works in triode. The settle bench prints sink_r - sink_l, source_r - source_l and both booster outputs at the end of slewing and 58 ns after the edge. The fold-node pole is not printed by a bench, so the bound at half of it is not shown (pending item booster_fold_pole).
   * - R54
     - The ss, 1.62 V, -40 C bound fixes XOP's current per width, so an I_Q spread of 2.5 to 1 caps I_Q at ff_hot near 355 uA.
     - serious
     - The spread is dropped. The output pole at 2.0 UGF sets I_Q instead.
     - Bench ``headroom`` prints I_Q and XOP's source-gate voltage at every common mode and corner. At 0.9 V I_Q is 314, 422 and 569 uA at ss_cold, tt and ff_hot, with XOP's source-gate voltage at 709, 516 and 328 mV.
   * - R55
     - An output pole of 1.8 UGF is too low, and the regular output device may not reach 2.0 UGF at ss_cold_rc_low.
     - serious
     - The budget of rule 15 compares both candidates. The regular device leaves pm_cm_mid and pm_cm_high at ss_cold_rc_low open and the LVT output the headroom row, so the LVT output is kept, with XOP at W=400 and Miller capacitors of 1.39 pF.
     - ``make window`` section 4, and bench ``output_ac``, which prints the output pole over the UGF. The ratio is 2.16 or more at tt and ss_cold, but 1.62 and 1.94 at 0.2 V and 0.9 V at ff_hot and 1.88 and 1.92 at ss_cold_rc_low, where the phase-margin rows still hold with 6.7 deg or more to spare (pending item output_pole_floor).
   * - R56
     - ff_hot: XOP's copy cannot follow its drain to the 0.2 V row, where eta gives a 58 mV shift and four times the current.
     - minor
     - The output copies are held at mid-scale, and the headroom row bounds XOP and XON at 0.2 V and VDD - 0.2 V.
     - Bench ``headroom`` prints XOP and XON currents and XON's margin at 0.2 V. At 0.2 V at ff_hot XOP carries 551 uA and XON 630 uA, with XON 74.6 mV over its saturation voltage.
   * - R57
     - A 20% limit on the floating source's split is tighter than its own translinear loop, about 19% at 2.1 I_T.
     - minor
     - The limit is the loop's own split plus 10%.
     - Bench ``headroom`` prints the XFP and XFN currents at 0.2 V and VDD - 0.2 V. At 0.2 V XFP and XFN carry 60 and 35 uA at ss_cold, 112 and 49 uA at tt and 176 and 67 uA at ff_hot, beyond the loop's own split plus 10%, because XFP's copy stays at L=0.5 (pending item review_copy_drain).
   * - R58
     - Input held on a rail: both output gates and a booster are driven to their rails, and 0 V to 1 V settles in 95.3 ns at tt.
     - serious
     - Gate clamps bound each gate.
     - Row rail_step, open at ss_cold and fast hot corners.
   * - R59
     - ff, 1.98 V, 100 C: the NMOS tails kick vbn, which recovers over 75 ns, so function takes 71.4 ns.
     - serious
     - vbn's diode at 40 uA, four copies of MP1.
     - Row function at ff_1v98_100, open with passives high.
   * - R60
     - ss, 1.98 V, 100 C: the PMOS pairs' gm stands 18% above the NMOS pairs' when hot, and the stage's gm spread is 19.8%.
     - serious
     - NMOS pairs at W=46 L=1.3, control pair at W=64.5.
     - Row stage_gm_spread at ss_1v98_100.
   * - R61
     - ff, 1.98 V, 100 C: the lag fit took only the phase at 60 MHz, so model_agreement was 26.8%.
     - serious
     - Miller capacitance and lag fitted on the gain at 60 MHz.
     - Row model_agreement, six corners.
   * - R62
     - ff, 1.62 V, 100 C: the transistors' falling step creeps back at the slow XCPR booster's rate; model_agreement 26.1% (CI run of 3b9ea7e).
     - serious
     - Three attempts recorded, none kept.
     - Row model_agreement_ff_1v62_100, open.
