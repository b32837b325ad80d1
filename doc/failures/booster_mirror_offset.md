# Booster mirrors: systematic offset and headroom

## 1 Failure

With the P booster's NMOS mirror at W=5, L=1 and the N booster's PMOS mirror at W=5, L=0.5, the boosters held sink_r 3.1 mV and 3.7 mV from sink_l after the steps at ff_hot, and source_r 2.5 mV to 3.6 mV from source_l at ss_cold (signoff sim signoff/burvane.toml settle, both corners, and an operating point of the headroom bench's netlist). A first remedy, the N booster's mirror as pfet_01v8 at W=2.5, L=1, took the headroom row at ss_cold to -29.6 mV (signoff sim signoff/burvane.toml headroom --corner ss_cold), because its diode then sat at 0.27 V and left the cascode XBNC1 53 mV.

## 2 Cause

Each booster's mirror diode and output sit at different voltages. The P booster's diode is at 0.81 V while boost_p runs from 0.58 V at ss_cold to 1.37 V at ff_hot, and the N booster's diode moves with the PMOS threshold while boost_n stays near 0.9 V. The mirror's output conductance turns that difference into an input offset of the booster, which holds the fold nodes apart by that much. A denser regular PMOS diode moves lower at ss_cold, where its source-gate voltage is 1.35 V.

## 3 Fix

The P booster's mirror is W=2.5, L=2, which brings sink_r - sink_l to 0.74, -0.67 and -1.65 mV at ss_cold, tt and ff_hot at 0.9 V. The N booster's mirror stays pfet_01v8 at W=5, L=0.5, because a longer or LVT mirror costs the buffer's phase margin or adds offset (failure note NMOS cascode booster with too little phase margin), and source_r - source_l is -3.2, -1.3 and 0.6 mV. The follower bench reads the effect on the buffer.
