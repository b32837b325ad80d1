booster: loop gain of each cascode booster in the buffer at three common modes
* ---------------------------------------------------------------------------
* booster.sp    Booster loops by double injection at the booster inputs
* ---------------------------------------------------------------------------

.include ip/burvane_amp.spice

* region 0, 1, 2: common mode 0.2 V, 0.9 V, VDD - 0.2 V
.param region = 0
.param vcm = {region == 0 ? 0.2 : region == 1 ? 0.9 : vdd - 0.2}

Vdd   vdd   0     {vdd}
Vsrc  src   0     {vcm}
Rs    src   in    50

* The blocks are wired as in burvane_amp, with the output on inn, except that
* each booster's sense input is cut from its fold node by a voltage and a
* current injector. The sense input is a gate, so the fold node keeps its
* own load.
xbias    vdd 0 pd vbn vbp vbnc vbpc pdb                                                    bias
xinput   vdd 0 in out vbn vbp sink_l sink_r source_l source_r                              input_stage
xsumming vdd 0 pd pdb vbn vbp vbpc vbnc sink_l sink_r source_l source_r sense_sink sense_source gate_p gate_n summing_stage
xoutput  vdd 0 pd pdb vbn vbp gate_p gate_n out                                            output_stage

Vinjp sense_sink   sink_r    dc 0 ac 0
Iinjp 0            sink_r    dc 0 ac 0
Vinjn sense_source source_r  dc 0 ac 0
Iinjn 0            source_r  dc 0 ac 0

Vpd   pdsrc  0    0
Rpd   pdsrc  pd   50

* estimated wire load, as in burvane_amp
CWBN  vbn   0     20f
CWBP  vbp   0     20f
CWNC  vbnc  0     20f
CWPC  vbpc  0     20f
CWIN  out   0     20f
CWPB  pdb   0     20f

Cl    out   0     5p
Rl    out   mid   10k
Vmid  mid   0     {vdd/2}

.control
set wr_singlescale
set wr_vecnames
set names = ( low mid high )
let region = 0

* T = (Tv Ti - 1)/(Tv + Ti + 2) for each booster, as in the loop bench
foreach name $names
  alterparam region = $&region
  reset

  * booster of the PMOS cascode
  alter vinjp acmag = 1
  alter iinjp acmag = 0
  ac dec 20 1 10g
  let tv = -v(sink_r)/v(sense_sink)
  set voltage_plot = $curplot
  alter vinjp acmag = 0
  alter iinjp acmag = 1
  ac dec 20 1 10g
  let ti = (1 + i(vinjp))/(-i(vinjp))
  let tv = {$voltage_plot}.tv
  let t = (tv*ti - 1)/(tv + ti + 2)
  wrdata booster_p_{$name}.txt t
  alter iinjp acmag = 0

  * booster of the NMOS cascode
  alter vinjn acmag = 1
  alter iinjn acmag = 0
  ac dec 20 1 10g
  let tv = -v(source_r)/v(sense_source)
  set voltage_plot = $curplot
  alter vinjn acmag = 0
  alter iinjn acmag = 1
  ac dec 20 1 10g
  let ti = (1 + i(vinjn))/(-i(vinjn))
  let tv = {$voltage_plot}.tv
  let t = (tv*ti - 1)/(tv + ti + 2)
  wrdata booster_n_{$name}.txt t
  alter iinjn acmag = 0

  let region = region + 1
end
.endc
.end
