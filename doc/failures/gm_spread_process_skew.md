# gm spread at fs with 1.62 V and -40 C

## 1 Failure

The gm bench at the crossing fs, 1.62 V, -40 C gave a spread of 15.04% against the specification's 15% (`make crossings`, input stage extracted, build/crossings/gm-fs_1v62_m40). The three locked corners meet the row at tt and ss_cold (8.5% and 13.2%, `make results`).

## 2 Cause

The minimum, 0.935 mS, is at 0 V, where only the PMOS pairs conduct, and the maximum, 1.075 mS, is at 1.5 V, where only the NMOS pairs conduct. The pairs of the two types are balanced at tt. At fs the fast NMOS and slow PMOS move that balance by about 15%, because both pair types work in moderate inversion, where gm still depends on mobility. The control pairs only hand the tail currents over and cannot see a process skew.

## 3 Open point

No fix has been tried. Deeper weak inversion of the pairs would make gm follow the tail current and not the mobility, but it means wider pairs and a new drawing of the input stage. The case is listed in signoff/pending (crossing_gm_spread).
