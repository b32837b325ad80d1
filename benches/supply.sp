supply: quiescent current of the buffer with its input at VDD/2
* ---------------------------------------------------------------------------
* supply.sp    Quiescent supply current from a powered-up transient
* ---------------------------------------------------------------------------

.include ip/burvane_amp.spice
.include ip/burvane.spice

* The buffer powers up from zero with the input and the line at half the
* ramping supply, and the current is averaged once it has settled.
Vdd   vdd  0    pwl(0 0 2u {vdd})
Vsrc  src  0    pwl(0 0 2u {vdd/2})
Rs    src  in   50
xbuf  vdd  0    in out pd  burvane
Vpd   pdsrc  0    0
Rpd   pdsrc  pd   50
Cl    out  0    5p
Rl    out  mid  10k
Vmid  mid  0    pwl(0 0 2u {vdd/2})

.control
save i(vdd) v(out) v(in)
tran 5n 12u 0 20n uic
meas tran idd avg i(vdd) from=10u to=12u
meas tran idd_early avg i(vdd) from=8u to=10u
let iq_ma = -idd*1e3
let drift_pct = abs(idd - idd_early)/abs(idd)*100
echo "iq_ma = $&iq_ma"
echo "iq_drift_pct = $&drift_pct"
.endc
.end
