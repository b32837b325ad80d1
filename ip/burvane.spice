* ---------------------------------------------------------------------------
* burvane.spice    Unity-gain threshold buffer
* ---------------------------------------------------------------------------

.subckt burvane vdd vss in out pd

xamp  vdd vss in out out pd  burvane_amp

.ends burvane
