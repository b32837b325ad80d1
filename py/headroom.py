# ---------------------------------------------------------------------------
# headroom.py    Headroom bench of the buffer over common mode
# ---------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from burvane.config import command_bench                          # noqa: E402
from burvane.errors import MeasurementError                       # noqa: E402
from burvane.headroom import (drain_current, gate_net,           # noqa: E402
                              largest_currents, least_margin, least_of,
                              loop_split, node_difference, output_devices,
                              read_nodes, read_points, read_subcircuits,
                              read_tails, split, transistors)

ROOT = Path(__file__).resolve().parent.parent

BLOCKS = ["xinput", "xsumming", "xoutput"]

# Fold-node mirror devices, judged with the pairs at the rails
MIRRORS = ["xsumming.xmpl", "xsumming.xmpr", "xsumming.xmnl", "xsumming.xmnr"]

# Right-branch mirror devices whose gates are top_l and bot_l
TOP_MIRROR    = "xsumming.xmpr"
BOTTOM_MIRROR = "xsumming.xmnr"

# Floating current source of the left branch
FLOATING = {"p": "xsumming.xfp", "n": "xsumming.xfn"}

# Input common modes in volts, as expressions of vdd
POINTS = [
    ("zero", "0",         "edge"),
    ("low",  "0.2",       "signal"),
    ("mid",  "0.9",       "signal"),
    ("high", "vdd - 0.2", "signal"),
    ("rail", "vdd",       "edge"),
]

TESTBENCH = """\
Vdd   vdd  0    {{vdd}}
Vsrc  src  0    0
Rs    src  in   50
xbuf  vdd  0    in out pd  burvane
Vpd   pdsrc  0    0
Rpd   pdsrc  pd   50
Cl    out  0    5p
Rl    out  mid  10k
Vmid  mid  0    {{vdd/2}}

* Tail replica on vbn, because the drawn stage's devices lose their names
* in extraction
Etail   gtail  0  xbuf.xamp.vbn 0  1
Vtail   dtail  0  0.3
XMTAIL  dtail gtail 0 0  sky130_fd_pr__nfet_01v8  W=30 L=1 nf=6 ad=8.7 as=8.7 pd=63.48 ps=63.48
"""


def _instance_nets(cells, parent, instance, prefix):
    """Nets of the amplifier that one block instance's ports reach."""
    ports, instances = cells[parent]
    for name, nodes, _ in instances:
        if name == instance:
            return [prefix + node if node not in ports else node
                    for node in nodes]
    raise MeasurementError(f"no instance {instance} in {parent}")


def _deck(header, netlist, devices, nets):
    lines = ["headroom: operating points of the buffer over common mode",
             f".include {header}", f".include {netlist}",
             f".include {ROOT / 'ip' / 'burvane_amp.spice'}",
             f".include {ROOT / 'ip' / 'burvane.spice'}",
             TESTBENCH.format(), ".control"]
    for point, level, _ in POINTS:
        lines += [f"let level = {level.replace('vdd', '$&vdd_value')}",
                  "alter vsrc dc = $&level",
                  "op",
                  "if length(v(out)) < 1",
                  f"  echo \"error: no operating point at {point}\"",
                  "  quit 1",
                  "end"]
        for device in devices:
            lines += [f"let id_value = @m.{device}[id]",
                      f"let vds_value = @m.{device}[vds]",
                      f"let vdsat_value = @m.{device}[vdsat]",
                      f"echo \"point {point} {device} $&id_value "
                      f"$&vds_value $&vdsat_value\""]
        for net in nets:
            lines += [f"let node_value = v({net})",
                      f"echo \"node {point} {net} $&node_value\""]
        lines += ["let tail_value = -i(vtail)",
                  f"echo \"tail {point} replica $&tail_value\""]
    lines += ["quit 0", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run():
    header, netlist, folder, vdd = command_bench()

    text = Path(netlist).read_text()
    for name in ("burvane_amp.spice", "burvane.spice"):
        text += (ROOT / "ip" / name).read_text()
    cells = read_subcircuits(text)
    found = transistors(cells, "burvane", "xbuf",
                        ["vdd", "0", "in", "out", "pd"])

    amplifier = "xbuf.xamp."
    blocks = {block: amplifier + block + "." for block in BLOCKS}
    # The power-down switches carry only leakage in normal operation.
    parking = {"pd", amplifier + "pdb"}
    devices = {path: nodes for path, _, nodes in found
               if path.startswith(tuple(blocks.values()))
               and nodes[1] not in parking}
    stage = [path for path in devices if path.startswith(blocks["xinput"])]
    mirrors = [path for path in devices
               if any(path.startswith(amplifier + name + ".")
                      for name in MIRRORS)]
    if len(mirrors) < len(MIRRORS):
        raise MeasurementError(f"fold-node mirror devices missing: found "
                               f"{len(mirrors)} for {MIRRORS}")

    # The control pairs are switches that steer a tail into the other type's
    # pair B, so they sit in triode whenever they conduct and are not judged.
    # They are the stage's devices driven from the inputs whose drain is no
    # port of the stage, which holds in the extracted netlist as well.
    ports = set(_instance_nets(cells, "burvane_amp", "xinput", amplifier))
    inputs = {"in", "out"}
    switches = [path for path in stage
                if devices[path][1] in inputs and devices[path][0] not in ports]
    if not switches:
        raise MeasurementError("no control-pair device found in the input stage")
    stage = [path for path in stage if path not in switches]
    signal = [path for path in devices if path not in switches]
    edge = stage + mirrors

    # Right-branch nets, named from the devices that carry them
    pair = output_devices(found, "out", "vdd", "0")
    top = [path for path in mirrors if path.startswith(amplifier + TOP_MIRROR + ".")]
    bottom = [path for path in mirrors
              if path.startswith(amplifier + BOTTOM_MIRROR + ".")]
    nets = {"gate_p": gate_net(found, pair["p"]), "gate_n": gate_net(found, pair["n"]),
            "top_l": gate_net(found, top), "bot_l": gate_net(found, bottom)}
    floating = {kind: [path for path in devices
                       if path.startswith(amplifier + name + ".")]
                for kind, name in FLOATING.items()}
    for kind, paths in floating.items():
        if len(paths) != 1:
            raise MeasurementError(f"{len(paths)} devices found for "
                                   f"{FLOATING[kind]}, expected one")

    deck = folder / "headroom.sp"
    deck.write_text(_deck(header, netlist, list(devices), sorted(set(nets.values())))
                    .replace("$&vdd_value", repr(vdd)))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder,
                            capture_output=True, text=True)
    (folder / "headroom.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasurementError(f"ngspice exited with {result.returncode}, "
                               f"see {folder / 'headroom.log'}")

    points = read_points(result.stdout.splitlines())
    voltages = read_nodes(result.stdout.splitlines())
    tails = read_tails(result.stdout.splitlines())
    largest = largest_currents(points)

    margins, branch = [], []
    for point, _, group in POINTS:
        if point not in points or point not in voltages:
            raise MeasurementError(f"no operating point at {point}")
        margin, device = least_margin(points[point],
                                      edge if group == "edge" else signal,
                                      largest, handover=set(stage))
        margins.append((point, margin * 1e3, device))
        branch += [
            (f"gate_p_over_top_l_mv_{point}",
             node_difference(voltages[point], nets["gate_p"], nets["top_l"]) * 1e3),
            (f"bot_l_over_gate_n_mv_{point}",
             node_difference(voltages[point], nets["bot_l"], nets["gate_n"]) * 1e3),
            (f"iq_ua_{point}", drain_current(points[point], pair["p"]) * 1e6),
            (f"xop_vsg_mv_{point}",
             (vdd - voltages[point][nets["gate_p"]]) * 1e3),
        ]
        if group != "signal":
            continue

        # floating source against one input-pair tail
        if point not in tails:
            raise MeasurementError(f"no tail replica current at {point}")
        upper = drain_current(points[point], floating["p"])
        lower = drain_current(points[point], floating["n"])
        ratio = (upper + lower) / tails[point]
        branch += [
            (f"if_over_it_{point}", ratio),
            (f"xfp_ua_{point}", upper * 1e6),
            (f"xfn_ua_{point}", lower * 1e6),
            (f"float_split_pct_{point}", split(upper, lower) * 100),
            (f"loop_split_pct_{point}", loop_split(ratio) * 100),
            (f"tail_ua_{point}", tails[point] * 1e6),
        ]
        if point == "low":
            branch += [
                ("xop_ua_low", drain_current(points[point], pair["p"]) * 1e6),
                ("xon_ua_low", drain_current(points[point], pair["n"]) * 1e6),
                ("xon_margin_mv_low", least_of(points[point], pair["n"]) * 1e3),
            ]
    return margins, branch


def main():
    try:
        margins, branch = run()
    except (MeasurementError, OSError, ValueError) as error:
        print(f"headroom: error: {error}", file=sys.stderr)
        return 1
    for point, margin, device in margins:
        print(f"least margin at {point}: {margin:.1f} mV in {device}")
    print(f"min_mv = {min(margin for _, margin, _ in margins):.6g}")
    for point, margin, _ in margins:
        print(f"{point}_mv = {margin:.6g}")
    for name, value in branch:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
