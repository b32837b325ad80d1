leak: power-down switch leakage against the branches it loads
* ---------------------------------------------------------------------------
* leak.sp    Power-down switch leakage in normal operation
* ---------------------------------------------------------------------------

.include ip/burvane_amp.spice
.include ip/burvane.spice

Vdd   vdd    0    {vdd}
Vsrc  src    0    {vdd/2}
Rs    src    in   50
xbuf  vdd    0    in out pd  burvane
Vpd   pdsrc  0    0
Rpd   pdsrc  pd   50
Cl    out    0    5p
Rl    out    mid  10k
Vmid  mid    0    {vdd/2}

* ---------------------------------------------------------------------------
* Switches and their branches
* ---------------------------------------------------------------------------

* Each switch hangs on one node of a branch, so the branch current moves by at
* most the switch's drain-side current. That current is taken as the sum of
* the magnitudes of the channel, drain junction, GIDL and gate-drain currents,
* which bounds the terminal current whatever their signs.

.control
set bias = xbuf.xamp.xbias
set out = xbuf.xamp.xoutput
set sum = xbuf.xamp.xsumming
set nfet = msky130_fd_pr__nfet_01v8
set pfet = msky130_fd_pr__pfet_01v8
set plvt = msky130_fd_pr__pfet_01v8_lvt
set switches = ( {$bias}.xofpg.{$pfet} {$bias}.xofng.{$nfet} {$bias}.xofsu.{$nfet} {$bias}.xofbn.{$nfet} {$bias}.xofnc.{$nfet} {$bias}.xofbp.{$pfet} {$bias}.xofpc.{$pfet} {$out}.xofgp.{$pfet} {$out}.xofgn.{$nfet} {$out}.xofan.{$nfet} {$out}.xofap.{$pfet} {$sum}.xofbp.{$pfet} {$sum}.xofbn.{$nfet} {$out}.xofcp.{$pfet} {$out}.xofdp.{$nfet} {$sum}.xofbl.{$nfet} {$sum}.xoffp.{$pfet} {$sum}.xoffn.{$nfet} )
set branches = ( {$bias}.xmp2.{$pfet} {$bias}.xmn1.{$nfet} {$bias}.xms1.{$pfet} {$bias}.xmn3.{$nfet} {$bias}.xmn5.{$nfet} {$bias}.xmp4.{$pfet} {$bias}.xmp6.{$plvt} {$sum}.xcpr.{$plvt} {$sum}.xcnr.{$nfet} {$out}.xsnb.{$pfet} {$out}.xspb.{$nfet} {$sum}.xbpm2.{$nfet} {$sum}.xbnm2.{$pfet} {$out}.xsp2.{$plvt} {$out}.xsps.{$nfet} {$sum}.xcnl.{$nfet} {$sum}.xspb.{$nfet} {$sum}.xsnb.{$pfet} )
set names = ( pg ng su vbn vbnc vbp vbpc gate_p gate_n ab_n ab_p boost_p boost_n copy_p drain_p bot_l float_p float_n )

op
let iref = @m.xbuf.xamp.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
if iref < 2u
  echo "error: operating point without bias current"
  quit 1
end

* drain-side current of each switch
let count = 18
let leak = vector(count)
let branch = vector(count)
let k = 0
foreach switch $switches
  let leak[k] = abs(@m.{$switch}[id]) + abs(@m.{$switch}[ibd]) + abs(@m.{$switch}[igidl]) + abs(@m.{$switch}[igd])
  let k = k + 1
end
let k = 0
foreach device $branches
  let branch[k] = abs(@m.{$device}[id])
  let k = k + 1
end
if k <> count
  echo "error: $&k branches for $&count switches"
  quit 1
end

* worst ratio
let ratio = 100 * leak / branch
let k = 0
foreach name $names
  let leak_na = leak[k] * 1e9
  let branch_ua = branch[k] * 1e6
  let ratio_pct = ratio[k]
  echo "leak_{$name}_na = $&leak_na"
  echo "branch_{$name}_ua = $&branch_ua"
  echo "leak_{$name}_pct = $&ratio_pct"
  let k = k + 1
end
let leak_pct = vecmax(ratio)
echo "leak_pct = $&leak_pct"
.endc
.end
