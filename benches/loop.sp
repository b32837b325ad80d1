loop: loop gain of the buffer in unity feedback at three common modes
* ---------------------------------------------------------------------------
* loop.sp    Loop gain by double injection at the feedback wire
* ---------------------------------------------------------------------------

.include ip/burvane_amp.spice

* region 0, 1, 2: common mode 0.2 V, 0.9 V, VDD - 0.2 V
.param region = 0
.param vcm = {region == 0 ? 0.2 : region == 1 ? 0.9 : vdd - 0.2}

Vdd   vdd   0     {vdd}
Vsrc  src   0     {vcm}
Rs    src   in    50

* The feedback wire is cut between out (driver) and inn (receiver) by a
* voltage and a current injector, so inn keeps its own load. The return
* ratio follows Middlebrook's double injection, T = (Tv Ti - 1)/(Tv + Ti + 2).
xamp  vdd   0     in inn out pd  burvane_amp
Vpd   pdsrc  0    0
Rpd   pdsrc  pd   50
Vinj  inn   out   dc 0 ac 1
Iinj  0     out   dc 0 ac 0

Cl    out   0     5p
Rl    out   mid   10k
Vmid  mid   0     {vdd/2}

.control
set wr_singlescale
set wr_vecnames
set names = ( low mid high )
let region = 0

* voltage injection, then current injection, at each common mode
foreach name $names
  alterparam region = $&region
  reset
  alter vinj acmag = 1
  alter iinj acmag = 0
  ac dec 20 1 10g
  let tv = -v(out)/v(inn)
  set voltage_plot = $curplot
  alter vinj acmag = 0
  alter iinj acmag = 1
  ac dec 20 1 10g
  let ti = (1 + i(vinj))/(-i(vinj))
  let tv = {$voltage_plot}.tv
  let t = (tv*ti - 1)/(tv + ti + 2)
  wrdata loop_{$name}.txt t
  let region = region + 1
end
.endc
.end
