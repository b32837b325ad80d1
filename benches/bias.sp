Burvane bias block start-up from a supply ramp

* ---------------------------------------------------------------------------
* bias.sp    Start-up and outputs of the bias block
* ---------------------------------------------------------------------------

.param tramp=10u

Vsupply vdd 0 pwl(0 0 {tramp} {vdd})
Xbias   vdd 0 pd vbn vbp vbnc vbpc pdb bias
Vpd   pdsrc  0    0
Rpd   pdsrc  pd   50

* ---------------------------------------------------------------------------
* Next-stage loads
* ---------------------------------------------------------------------------

* Total tail and mirror sizes of the other blocks, each with a cascode at
* convention density. dn and dp are the drains of the cascoded devices.
.subckt bias_load vdd vss vbn vbp vbnc vbpc dn dp
XLN1  dn   vbn   vss  vss  sky130_fd_pr__nfet_01v8  W=180 L=1   nf=18  ad=52.2   as=52.2   pd=370.44   ps=370.44
XLN2  dnc  vbnc  dn   vss  sky130_fd_pr__nfet_01v8  W=90  L=0.5 nf=9   ad=26.1   as=26.1   pd=190.44   ps=190.44
RLN   vdd  dnc   2k
XLP1  dp   vbp   vdd  vdd  sky130_fd_pr__pfet_01v8  W=480 L=1   nf=24  ad=139.2  as=139.2  pd=987.84   ps=987.84
XLP2  dpc  vbpc  dp   vdd  sky130_fd_pr__pfet_01v8  W=960 L=0.5 nf=48  ad=278.4  as=278.4  pd=1975.68  ps=1975.68
RLP   dpc  vss   1k
.ends

Xload   vdd 0 vbn vbp vbnc vbpc dn dp bias_load

* ---------------------------------------------------------------------------
* Core held off at full supply
* ---------------------------------------------------------------------------

* A second copy starts at full supply with its core off and its start-up node
* low, which is the state a zero-current stable point would hold.
Vheld   vddh 0 {vdd}
Xheld   vddh 0 pd hvbn hvbp hvbnc hvbpc hpdb bias
Xhload  vddh 0 hvbn hvbp hvbnc hvbpc hdn hdp bias_load
.ic v(xheld.ng)=0 v(xheld.pg)={vdd} v(xheld.su)=0 v(hvbn)=0 v(hvbp)={vdd}
+   v(hvbnc)=0 v(hvbpc)={vdd} v(xheld.triode_p)={vdd} v(xheld.triode_n)=0
+   v(xheld.mirror_p)={vdd} v(xheld.mirror_n)=0 v(hpdb)={vdd}

* ---------------------------------------------------------------------------
* Start-up runs
* ---------------------------------------------------------------------------

* The reference current is read from the device probe of the core diode MN1,
* because a sense source cannot be placed inside the block. Start-up time is
* counted from the instant the supply reaches its final value (the end of a
* ramp, or t = 0 for the copy held off) to the last instant at which the
* reference is off its final value by more than 2% or the injector MS3
* carries more than 1% of it. startup_us is the worst of the three starts.

* The start-up margin is the current the sense device MS2 could sink at the
* settled core gate voltage over the current of the pull-up MS1. MS2 has the
* length and finger width of MN1, so its capability is the reference scaled
* by the two devices' W/L, read from the instances.

.control
set probes = ( @m.xbias.xmn1.msky130_fd_pr__nfet_01v8[id] @m.xbias.xms3.msky130_fd_pr__nfet_01v8[id] )
set pullup = ( @m.xbias.xms1.msky130_fd_pr__pfet_01v8[id] )
set held = ( @m.xheld.xmn1.msky130_fd_pr__nfet_01v8[id] @m.xheld.xms3.msky130_fd_pr__nfet_01v8[id] )
save v(vdd) v(vbn) v(vbp) v(vbnc) v(vbpc) v(dn) v(dp) v(xbias.su) $probes $pullup $held

* fast ramp
tran 10n 40u 0 10n uic
let iref = @m.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
let iinj = @m.xbias.xms3.msky130_fd_pr__nfet_01v8[id]
meas tran ifast avg iref from=35u to=40u
let bad = (abs(iref - ifast) gt 0.02 * ifast) + (abs(iinj) gt 0.01 * ifast)
let late = time * (bad gt 0)
meas tran tfast max late
let startup_fast_us = (tfast - 10u) * 1e6
if startup_fast_us < 0
  let startup_fast_us = 0
end
let settle_fast_us = tfast * 1e6
echo "settle_fast_at_us = $&settle_fast_us"

let href = @m.xheld.xmn1.msky130_fd_pr__nfet_01v8[id]
let hinj = @m.xheld.xms3.msky130_fd_pr__nfet_01v8[id]
meas tran iheld avg href from=35u to=40u
let hbad = (abs(href - iheld) gt 0.02 * iheld) + (abs(hinj) gt 0.01 * iheld)
let hlate = time * (hbad gt 0)
meas tran theld max hlate
let startup_held_us = theld * 1e6
let iheld_ua = iheld * 1e6
echo "startup_held_us = $&startup_held_us"
echo "iref_held_ua = $&iheld_ua"

meas tran vbn_v   find v(vbn)  at=40u
meas tran vbp_v   find v(vbp)  at=40u
meas tran vbnc_v  find v(vbnc) at=40u
meas tran vbpc_v  find v(vbpc) at=40u
meas tran hn_v    find v(dn)   at=40u
meas tran dp_v    find v(dp)   at=40u
meas tran inj_end find iinj    at=40u
meas tran vdd_v   find v(vdd)  at=40u
let hp_v    = vdd_v - dp_v
let vdd_at_settle = vdd_v * tfast / 10u
if tfast > 10u
  let vdd_at_settle = vdd_v
end
echo "vdd_at_settle_fast = $&vdd_at_settle"
let iref_ua = ifast * 1e6
let inj_na  = inj_end * 1e9
let inj_pct = 100 * inj_end / ifast

* start-up margin
meas tran ipull find @m.xbias.xms1.msky130_fd_pr__pfet_01v8[id] at=40u
meas tran su_v  find v(xbias.su) at=40u
meas tran su_pp pp v(xbias.su) from=35u to=40u
meas tran vbn_pp pp v(vbn) from=35u to=40u
let ratio_sense = (@m.xbias.xms2.msky130_fd_pr__nfet_01v8[w] / @m.xbias.xms2.msky130_fd_pr__nfet_01v8[l])
let ratio_ref   = (@m.xbias.xmn1.msky130_fd_pr__nfet_01v8[w] / @m.xbias.xmn1.msky130_fd_pr__nfet_01v8[l])
let isense = ifast * ratio_sense / ratio_ref
let startup_margin = isense / abs(ipull)
let pullup_na = abs(ipull) * 1e9
let sense_na  = isense * 1e9
let su_mv     = su_v * 1e3
let su_swing_mv   = su_pp * 1e3
let vbn_ripple_uv = vbn_pp * 1e6
echo "pullup_na = $&pullup_na"
echo "sense_na = $&sense_na"
echo "su_mv = $&su_mv"
echo "su_swing_mv = $&su_swing_mv"
echo "vbn_ripple_uv = $&vbn_ripple_uv"
echo "startup_margin = $&startup_margin"
echo "injector_pct = $&inj_pct"
echo "startup_fast_us = $&startup_fast_us"
echo "iref_ua = $&iref_ua"
echo "injector_na = $&inj_na"
echo "vbn = $&vbn_v"
echo "vbp = $&vbp_v"
echo "vbnc = $&vbnc_v"
echo "vbpc = $&vbpc_v"
echo "headroom_n = $&hn_v"
echo "headroom_p = $&hp_v"
set fast_us = $&startup_fast_us
set held_us = $&startup_held_us

* slow ramp
alterparam tramp=1m
reset
save v(vdd) v(vbn) v(vbp) v(dn) $probes
tran 100n 1.03e-3 0 100n uic
let iref = @m.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
let iinj = @m.xbias.xms3.msky130_fd_pr__nfet_01v8[id]
meas tran islow avg iref from=1.02e-3 to=1.03e-3
let bad = (abs(iref - islow) gt 0.02 * islow) + (abs(iinj) gt 0.01 * islow)
let late = time * (bad gt 0)
meas tran tslow max late
let startup_slow_us = (tslow - 1e-3) * 1e6
if startup_slow_us < 0
  let startup_slow_us = 0
end

* worst start
let iref_slow_ua = islow * 1e6
let startup_us = $fast_us
if startup_slow_us > startup_us
  let startup_us = startup_slow_us
end
if $held_us > startup_us
  let startup_us = $held_us
end
let settle_slow_us = tslow * 1e6
echo "startup_slow_us = $&startup_slow_us"
echo "settle_slow_at_us = $&settle_slow_us"
echo "iref_slow_ua = $&iref_slow_ua"
echo "startup_us = $&startup_us"
.endc

.end
