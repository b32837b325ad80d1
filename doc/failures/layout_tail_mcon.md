# Input stage layout: mcon outside li on the NMOS tails

## 1 Failure

The first DRC of the drawn stage (`signoff run signoff/input_stage.toml --only drc`) failed the KLayout rule ct.4 (mcon covered by li) 36 times, at the ends of the contact columns of the NMOS tail fingers (the three shown were at the top of the 5 um fingers of XMTNA and XMTNB).

## 2 Cause

The licon column (pitch 340 nm) and the mcon column (pitch 360 nm) are each centred in the finger. The li strip was drawn from the licon column, 80 nm beyond its outer contacts. On a 5 um finger the mcon column fits 14 contacts with less slack than the licon column, so its outer mcons stood 50 nm beyond the li.

## 3 Fix

The li strip of each column spans the finger from 20 nm outside the diffusion at each end, which covers every mcon and keeps the 80 nm li overlap of the outer licons. Magic and KLayout DRC then passed with no violation.
