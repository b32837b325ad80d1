follower: static error of the buffer across its input range
* ---------------------------------------------------------------------------
* follower.sp    Follower error for inputs 0.15 V to VDD - 0.15 V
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
Rl    out  mid  10k
Vmid  mid  0    {vdd/2}

.control
op
let supply = v(vdd)
let top = supply - 0.15
let iref = @m.xbuf.xamp.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
if iref < 2u
  echo "error: operating point without bias current"
  quit 1
end
dc vsrc 0.15 $&top 5m
let error = abs(v(out) - v(in))*1e3
let error_mv = vecmax(error)
let low_mv = (v(out)[0] - v(in)[0])*1e3
let high_mv = (v(out)[length(error) - 1] - v(in)[length(error) - 1])*1e3
echo "error_mv = $&error_mv"
echo "error_low_mv = $&low_mv"
echo "error_high_mv = $&high_mv"
.endc
.end
