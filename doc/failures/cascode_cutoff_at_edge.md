# Right-branch cascode cut-off at the step edge

## 1 Failure

With I_F = 2 I_T the settle bench printed a least NMOS right-branch cascode current of 5 nA during the 1.4 V to 0.4 V step at tt, against the review's requirement (R2) that it stays above zero.

## 2 Cause

A waveform of the cascode current shows two parts. During slewing the current stays between 54 uA and 65 uA, so the slew current itself no longer cuts the branch off once I_F is 2.2 I_T. The cut-off lasts about 5 ns from the start of the 0.5 ns input edge. The PMOS pairs' tail nodes carry about 1 pF of source junction and gate capacitance, and when the input falls by 1 V the inp devices discharge that charge into source_r, which briefly takes more than the 2 I_T that I_F covers.

## 3 Fix and open point

The floating current source was raised from 2 I_T to 2.2 I_T (133 uA at tt, summing_op bench), which removed the cut-off during slewing. The cut-off at the edge remains at every corner and is listed in signoff/pending. Settling is met at tt and at both corners in spite of it, because the branch recovers within 5 ns.
