offset: input offset of the buffer at 0.9 V with device mismatch
* ---------------------------------------------------------------------------
* offset.sp    Follower offset at 0.9 V, one mismatch draw a run
* ---------------------------------------------------------------------------

.include ip/burvane_amp.spice
.include ip/burvane.spice

Vdd   vdd  0    {vdd}
Vsrc  src  0    0.9
Rs    src  in   50
xbuf  vdd  0    in out pd  burvane
Vpd   pdsrc  0    0
Rpd   pdsrc  pd   50
Cl    out  0    5p
Rl    out  vdd  20k
Rg    out  0    20k

.control
op
let iref = @m.xbuf.xamp.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
if iref < 2u
  echo "error: operating point without bias current"
  quit 1
end
let vos = (v(out) - v(in))*1e3
let iref_ua = iref*1e6
echo "vos_mv = $&vos"
echo "iref_ua = $&iref_ua"
.endc
.end
