# ---------------------------------------------------------------------------
# test_instantiation.py    The datasheet's include and instance lines
# ---------------------------------------------------------------------------

import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

DECK = """instantiation of the buffer
.lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt
.include {root}/ip/burvane_all.spice
xbuf vdd 0 in out pd burvane
Vdd   vdd  0    1.8
Vin   in   0    {vin}
Vpd   pd   0    {pd}
Cl    out  0    5p
Rl    out  mid  10k
Vmid  mid  0    0.9
.control
op
print v(out) i(vdd)
.endc
.end
"""


def operating_point(tmp_path, vin, pd):
    deck = tmp_path / "instance.sp"
    deck.write_text(DECK.format(pdk=os.environ["PDK_ROOT"], root=ROOT,
                                vin=vin, pd=pd))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    values = dict(re.findall(r"^(v\(out\)|i\(vdd\)) = (\S+)", result.stdout, re.M))
    assert set(values) == {"v(out)", "i(vdd)"}, result.stdout
    return float(values["v(out)"]), -float(values["i(vdd)"])


def test_buffer_follows_from_one_include(tmp_path):
    out, supply = operating_point(tmp_path, 0.4, 0)
    assert abs(out - 0.4) < 5e-3
    assert 0.5e-3 < supply < 1.5e-3


def test_power_down_parks_output_at_line_rest(tmp_path):
    out, supply = operating_point(tmp_path, 0.4, 1.8)
    assert abs(out - 0.9) < 5e-3
    assert supply < 1e-6
