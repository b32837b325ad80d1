* ---------------------------------------------------------------------------
* burvane.spice    Unity-gain threshold buffer
* ---------------------------------------------------------------------------

.subckt burvane vdd vss in out

xamp  vdd vss in out out  burvane_amp

.ends burvane
