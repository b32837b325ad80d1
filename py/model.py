# ---------------------------------------------------------------------------
# model.py    Model fit and agreement bench of the buffer
# ---------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from burvane.config import command_bench, environment              # noqa: E402
from burvane.errors import MeasurementError                        # noqa: E402
from burvane.loop import loop_figures                              # noqa: E402
from burvane.model import (STEERED, TABLE_POINTS, crossover_fit,    # noqa: E402
                           distortion, gate_levels, gm_table,
                           input_capacitance, model_card, output_rails,
                           output_stage, settle_error, slew_currents,
                           small_signal, spectrum)
from burvane.settling import (find_steps, level_at, read_levels,   # noqa: E402
                              settling_time)
from burvane.wrdata import read_table, read_values                 # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "burvane.osdi"

# ---------------------------------------------------------------------------
# Instances of the buffer and its blocks
# ---------------------------------------------------------------------------

BUFFER    = "xbuf  vdd  0  in out pd  burvane"

# The DC levels of the steps come from operating points, which can settle on
# the bias core's zero-current state, as in the settle bench.
BIAS_NODESET = ".nodeset v(xbuf.xamp.xbias.ng)=0.7 v(xbuf.xamp.xbias.pg)={vdd-1.1}"
AMPLIFIER = "xamp  vdd  0  in inn out pd  burvane_amp"
BLOCKS = """\
xbias    vdd 0 pd vbn vbp vbnc vbpc pdb                                         bias
xinput   vdd 0 inp inn vbn vbp sink_l_i sink_r_i source_l_i source_r_i          input_stage
xsumming vdd 0 pd pdb vbn vbp vbpc vbnc sink_l sink_r source_l source_r sink_r source_r gate_p gate_n  summing_stage
xoutput  vdd 0 pd pdb vbn vbp gate_p gate_n out                                 output_stage
"""
MODEL = "nbuf  vdd  0  in out pd  burvane_fit"

# Wire loads of burvane_amp, which the block runs leave out
WIRES = """\
CWBN  vbn   0     20f
CWBP  vbp   0     20f
CWNC  vbnc  0     20f
CWPC  vbpc  0     20f
CWIN  inn   0     20f
CWPB  pdb   0     20f
"""

# Fold currents pass through zero-volt sources, so that they can be read.
FOLD = """\
Vsl   sink_l      sink_l_i    0
Vsr   sink_r      sink_r_i    0
Vol   source_l_i  source_l    0
Vor   source_r_i  source_r    0
"""

# ---------------------------------------------------------------------------
# Bench settings
# ---------------------------------------------------------------------------

STEPS = [("rise", 0.2, 1.2), ("fall", 1.4, 0.4)]
COMMON_MODES = ["low", "mid", "high"]
LEVEL_MARGIN    = 0.2      # V, lowest and highest common mode from the rails
LEVEL_MID       = 0.9      # V
GM_HZ           = 1e6
# The Miller branch is split from the gate load at 30 MHz. At ff_hot the gate
# capacitance read at 1 MHz is half of what the loop sees near its crossover.
LOW_HZ, HIGH_HZ = 10.0, 30e6
LAG_HZ          = 60e6     # near the unity-gain frequency
SMALL_SIGNAL = ["r1", "c1", "cc", "rz", "gmout", "rout", "delay", "cin"]
LOOP_KEYS    = ["c1", "cc", "rz", "delay", "cin"]
GRID_KEYS    = ["r1", "gmout", "rout", "gate"]
GRID_SIDE       = 4        # grid steps between the common modes on each side
GRID_END        = 0.15     # V, outermost grid level from the rails
GRID_POINTS     = 2 * GRID_SIDE + 3
GRID_MID        = GRID_SIDE + 1      # index of the mid common mode
SINE_HZ         = 1e6
SINE_MARGIN     = 0.15     # V, from each rail
SINE_SKIP       = 2e-6     # s, start-up left out of the spectrum
SINE_SAMPLES    = 1024     # eight periods of 128 samples

# The transistor sine takes about a minute, so it runs only when this
# variable is 1 (make sine), outside CI.
TRANSISTOR_SINE = "BURVANE_TRANSISTOR_SINE"

LOAD_C, LOAD_R  = 5e-12, 10e3
LOAD = f"""\
Cl    out  0    {LOAD_C!r}
Rl    out  mid  {LOAD_R!r}
Vmid  mid  0    {{vdd/2}}
"""

SOURCE = """\
Vdd   vdd  0    {vdd}
Vpd   pdsrc 0   0
Rpd   pdsrc pd  50
"""


def _levels(vdd):
    return dict(zip(COMMON_MODES, (LEVEL_MARGIN, LEVEL_MID, vdd - LEVEL_MARGIN)))


def _grid(vdd):
    """Output levels of the fine grid, the three common modes among them and
    the sine's extremes at each end."""
    low, mid, high = _levels(vdd).values()
    inner = [low + (mid - low) * k / GRID_SIDE for k in range(GRID_SIDE)]
    inner += [mid + (high - mid) * k / GRID_SIDE for k in range(GRID_SIDE + 1)]
    return [GRID_END, *inner, vdd - GRID_END]


def _includes(header, netlist):
    return [f".include {header}", f".include {netlist}",
            f".include {ROOT / 'ip' / 'burvane_amp.spice'}",
            f".include {ROOT / 'ip' / 'burvane.spice'}"]


def _model_head(title, vdd, temp, card):
    return [title, f".param vdd={vdd!r}", f".temp {temp}",
            ".option reltol=1e-5 vntol=1e-8", card]


def _run(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            capture_output=True, text=True)
    log = folder / f"{name}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasurementError(f"ngspice exited with {result.returncode} on "
                               f"{deck.name}, see {log}")
    for line in (result.stdout + result.stderr).splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE) and "quit" not in line:
            raise MeasurementError(f"{deck.name}: {line.strip()}")
    return result.stdout


def _analysis_time(output):
    times = re.findall(r"Total analysis time \(seconds\) = (\S+)", output)
    if len(times) != len(STEPS):
        raise MeasurementError(f"{len(times)} analysis times in the ngspice "
                               f"output, {len(STEPS)} expected")
    return sum(float(value) for value in times)


def _need(values, name):
    if name not in values:
        raise MeasurementError(f"value '{name}' missing from the run")
    return values[name]


# ---------------------------------------------------------------------------
# Block runs on the transistors
# ---------------------------------------------------------------------------

def _echo_phasor(name, expression):
    return [f"let {name}_re = real({expression})",
            f"let {name}_im = imag({expression})",
            f"echo \"value {name}_re = $&{name}_re\"",
            f"echo \"value {name}_im = $&{name}_im\""]


PHASORS = [("i1",   "i(vsr) - i(vsl) + i(vol) - i(vor)"),
           ("vgp",  "v(gate_p)"),
           ("vgn",  "v(gate_n)"),
           ("vcp",  "v(xoutput.comp_p)"),
           ("vcn",  "v(xoutput.comp_n)"),
           ("iout", "i(vhold)")]


def _fit_deck(header, netlist, vdd):
    lines = ["model_fit: block runs of the buffer, output held, no load",
             *_includes(header, netlist), SOURCE,
             "Vcm   src  0    dc 0 ac 1",
             "Rs    src  inp  50",
             BLOCKS, FOLD,
             "* The loop is closed at DC through 1 GH and open at AC, with",
             "* inn and the output held by 1 F, so the load is out of the fit.",
             "Lfb   out   inn   1g",
             "Cac   inn   drive 1",
             "Vinn  drive 0     dc 0 ac 0",
             "Vhold out   hold  dc 0 ac 0",
             "Chold hold  0     1",
             WIRES,
             ".control"]

    # gm table
    for k in range(TABLE_POINTS):
        level = vdd * k / (TABLE_POINTS - 1)
        lines += [f"alter vcm dc = {level!r}",
                  "op",
                  "let iref = @m.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]",
                  f"echo \"value iref_{k} = $&iref\"",
                  f"ac lin 1 {GM_HZ!r} {GM_HZ!r}",
                  "let gm_value = real((i(vsr) - i(vsl) + i(vol) - i(vor))"
                  "/(v(inp) - v(inn)))",
                  f"echo \"value gm_{k} = $&gm_value\"",
                  "destroy all"]

    # small signal at each common mode
    for name, level in _levels(vdd).items():
        lines += [f"alter vcm dc = {level!r}", "op",
                  "let out_dc = v(out)",
                  "let gate_p_dc = v(gate_p)",
                  "let gate_n_dc = v(gate_n)",
                  f"echo \"value {name}_out_dc = $&out_dc\"",
                  f"echo \"value {name}_gate_p_dc = $&gate_p_dc\"",
                  f"echo \"value {name}_gate_n_dc = $&gate_n_dc\""]

        # non-inverting input driven
        for label, frequency in (("low", LOW_HZ), ("high", HIGH_HZ)):
            lines.append(f"ac lin 1 {frequency!r} {frequency!r}")
            for phasor, expression in PHASORS:
                lines += _echo_phasor(f"{name}_{label}_{phasor}", expression)

        # inverting input driven, near the unity-gain frequency
        lines += ["alter vcm acmag = 0", "alter vinn acmag = 1",
                  f"ac lin 1 {LAG_HZ!r} {LAG_HZ!r}"]
        for phasor, expression in (("iout", "i(vhold)"),
                                   ("vd", "v(inp) - v(inn)"),
                                   ("iin", "-i(vinn)"), ("vin", "v(inn)")):
            lines += _echo_phasor(f"{name}_lag_{phasor}", expression)

        # output driven
        lines += ["alter vinn acmag = 0", "alter vhold acmag = 1",
                  f"ac lin 1 {LAG_HZ!r} {LAG_HZ!r}",
                  *_echo_phasor(f"{name}_lag_driven", "i(vhold)")]
        for label, frequency in (("low", LOW_HZ), ("high", HIGH_HZ)):
            lines.append(f"ac lin 1 {frequency!r} {frequency!r}")
            for phasor, expression in PHASORS[1:3] + PHASORS[-1:]:
                lines += _echo_phasor(f"{name}_driven_{label}_{phasor}",
                                      expression)
        lines += ["alter vhold acmag = 0", "alter vcm acmag = 1", "destroy all"]
    # output stage on the fine grid
    for index, level in enumerate(_grid(vdd)):
        label = f"grid{index}"
        lines += [f"alter vcm dc = {level!r}", "op",
                  "let out_dc = v(out)",
                  f"echo \"value {label}_out_dc = $&out_dc\"",
                  f"ac lin 1 {LOW_HZ!r} {LOW_HZ!r}"]
        for phasor, expression in PHASORS:
            lines += _echo_phasor(f"{label}_low_{phasor}", expression)
        lines += ["alter vcm acmag = 0", "alter vhold acmag = 1",
                  f"ac lin 1 {LOW_HZ!r} {LOW_HZ!r}",
                  *_echo_phasor(f"{label}_driven_iout", "i(vhold)"),
                  "alter vhold acmag = 0", "alter vcm acmag = 1",
                  "destroy all"]
    lines += ["quit 0", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# A failed operating point falls back to a transient one at the sources'
# time-zero values, and a tight Newton tolerance fails at some levels at
# ss_cold_rc_low, so the transistors' levels are tried again with looser
# tolerances, as in the settle bench.
IREF = "@m.xbuf.xamp.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]"
RETRY = ["option reltol=1e-3 vntol=1e-6", "op", "option reltol=1e-4 vntol=1e-7"]


def _level_check(end):
    found = [f"let iref = {IREF}", f"let missed = abs(v(src) - {end!r})"]
    return [*found, "if iref < 2u | missed > 1u", *RETRY, *found, "end",
            "if iref < 2u | missed > 1u",
            f"echo \"error: no operating point at {end!r} V with bias current\"",
            "quit 1", "end"]


def _step_control(prefix, length, transistors=False):
    lines = ["set wr_singlescale", "set wr_vecnames"]
    for number, (name, start, end) in enumerate(STEPS):
        if number:
            lines += [f"alterparam v_start={start}", f"alterparam v_end={end}",
                      "reset"]
        lines += [f"tran 0.05n {length} 0 0.1n",
                  "let src = v(src)", "let out = v(out)",
                  f"wrdata {prefix}_{name}.txt src out", "rusage"]

    # DC levels at each step's end level, the detector's final values
    lines.append(f"echo \"# name, input in V, out less input in uV\" > "
                 f"{prefix}_dc.txt")
    for name, _, end in STEPS:
        lines += [f"alter vsrc dc = {end!r}", "op"]
        if transistors:
            lines += _level_check(end)
        lines += ["let level = v(src)",
                  "let offset = (v(out) - v(src)) * 1e6",
                  f"echo \"{name} $&level $&offset\" >> {prefix}_dc.txt"]
    return lines


def _step_source():
    start, end = STEPS[0][1], STEPS[0][2]
    return [f".param v_start={start} v_end={end}",
            "Vsrc  src  0    pwl(0 {v_start} 20n {v_start} 20.5n {v_end})",
            "Rs    src  in   50"]


def _slew_deck(header, netlist, vdd, gates):
    lines = ["model_slew: summing-stage current into the held gates",
             *_includes(header, netlist), SOURCE, BLOCKS, FOLD,
             "* input pairs steered about the common mode",
             "Vcm   centre 0    dc 0",
             "Vd    diff   0    dc 0",
             "Ep    inp  centre diff 0  0.5",
             "En    inn  centre diff 0  -0.5",
             "* output and gates held at their quiescent levels",
             "Vout  out     0   dc 0",
             "Vgp   gate_p  0   dc 0",
             "Vgn   gate_n  0   dc 0",
             "* tail replica on vbn, as in the summing_op bench",
             "Etail gtail  0  vbn 0  1",
             "Vtail dtail  0  0.3",
             "XMTAIL dtail gtail 0 0  sky130_fd_pr__nfet_01v8  W=30 L=1 nf=6 "
             "ad=8.7 as=8.7 pd=63.48 ps=63.48",
             WIRES,
             ".control", "set wr_singlescale", "set wr_vecnames"]
    for name, level in _levels(vdd).items():
        gate_p, gate_n = gates[name]
        lines += [f"alter vcm dc = {level!r}", f"alter vout dc = {level!r}",
                  f"alter vgp dc = {gate_p!r}", f"alter vgn dc = {gate_n!r}"]
        if name == "mid":
            lines += ["op", "let tail = -i(vtail)",
                      "echo \"value tail = $&tail\""]
        lines += [f"dc vd {-STEERED!r} {STEERED!r} 0.01",
                  "let vd = v(diff)",
                  "let delivered = i(vgp) + i(vgn)",
                  f"wrdata slew_{name}.txt vd delivered",
                  "destroy all"]
    lines += ["quit 0", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _rails_deck(header, netlist, vdd):
    lines = ["model_rails: follower output range, no load",
             *_includes(header, netlist), SOURCE,
             "Vsrc  src  0    0", "Rs    src  in   50",
             BUFFER, ".option reltol=1e-4 vntol=1e-7", ".control",
             "set wr_singlescale", "set wr_vecnames",
             f"dc vsrc 0 {vdd!r} 0.01",
             "let vin = v(in)", "let out = v(out)",
             "wrdata rails.txt vin out",
             "quit 0", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _transistor_step_deck(header, netlist):
    lines = ["model_transistor_step: binding steps on the transistors",
             *_includes(header, netlist), SOURCE, *_step_source(),
             BUFFER, BIAS_NODESET, LOAD, ".option reltol=1e-4 vntol=1e-7",
             ".control", *_step_control("transistor", "320n", transistors=True),
             "quit 0", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _loop_control(prefix, ratio):
    lines = ["set wr_singlescale", "set wr_vecnames"]
    for number, name in enumerate(COMMON_MODES):
        lines += [f"alterparam region = {number}", "reset", *ratio,
                  f"wrdata {prefix}_{name}.txt t"]
    return lines


def _transistor_loop_deck(header, netlist):
    ratio = ["alter vinj acmag = 1", "alter iinj acmag = 0",
             "ac dec 20 1 10g",
             "let tv = -v(out)/v(inn)",
             "set voltage_plot = $curplot",
             "alter vinj acmag = 0", "alter iinj acmag = 1",
             "ac dec 20 1 10g",
             "let ti = (1 + i(vinj))/(-i(vinj))",
             "let tv = {$voltage_plot}.tv",
             "let t = (tv*ti - 1)/(tv + ti + 2)"]
    lines = ["model_transistor_loop: loop gain by double injection",
             *_includes(header, netlist), SOURCE,
             ".param region = 0",
             ".param vcm = {region == 0 ? 0.2 : region == 1 ? 0.9 : vdd - 0.2}",
             "Vsrc  src  0    {vcm}",
             "Rs    src  in   50",
             AMPLIFIER,
             "Vinj  inn  out  dc 0 ac 1",
             "Iinj  0    out  dc 0 ac 0",
             LOAD, ".control", *_loop_control("transistor_loop", ratio),
             "quit 0", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Runs on the model
# ---------------------------------------------------------------------------

def _osdi_control():
    return [".control", f"pre_osdi {OSDI}"]


def _model_step_deck(vdd, temp, card):
    lines = [*_model_head("model_step: binding steps on the model", vdd, temp,
                          card),
             SOURCE, *_step_source(), MODEL, LOAD,
             *_osdi_control(), *_step_control("model", "320n"),
             "quit 0", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _model_loop_deck(vdd, temp, card):
    # The model's feedback is internal, so its loop gain follows from the
    # closed-loop gain H as T = H/(1 - H).
    ratio = ["ac dec 20 1 10g", "let t = v(out)/(v(in) - v(out))"]
    lines = [*_model_head("model_loop: loop gain of the model", vdd, temp,
                          card),
             SOURCE, ".param region = 0",
             ".param vcm = {region == 0 ? 0.2 : region == 1 ? 0.9 : vdd - 0.2}",
             "Vsrc  src  0    dc {vcm} ac 1",
             "Rs    src  in   50", MODEL, LOAD,
             *_osdi_control(), *_loop_control("model_loop", ratio),
             "quit 0", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _sine_lines(vdd, prefix, control):
    amplitude = (vdd - 2 * SINE_MARGIN) / 2
    stop = SINE_SKIP + SINE_SAMPLES / 128 / SINE_HZ
    return [f"Vsrc  src  0    sin({vdd / 2!r} {amplitude!r} {SINE_HZ!r})",
            "Rs    src  in   50", LOAD,
            *control, "set wr_singlescale", "set wr_vecnames",
            f"tran 1n {stop!r} 0 0.25n",
            "let out = v(out)", f"wrdata {prefix}_sine.txt out",
            "quit 0", ".endc", ".end"]


def _model_sine_deck(vdd, temp, card):
    lines = [*_model_head("model_sine: full-swing sine on the model", vdd,
                          temp, card),
             SOURCE, MODEL, *_sine_lines(vdd, "model", _osdi_control())]
    return "\n".join(lines) + "\n"


def _transistor_sine_deck(header, netlist, vdd):
    lines = ["model_transistor_sine: full-swing sine on the transistors",
             *_includes(header, netlist), SOURCE, BUFFER,
             ".option reltol=1e-4 vntol=1e-7",
             *_sine_lines(vdd, "transistor", [".control"])]
    return "\n".join(lines) + "\n"


PD_REST = 10e-6    # s, power-down held before the output is read


def _model_power_down_deck(vdd, temp, card):
    source = SOURCE.replace("Vpd   pdsrc 0   0",
                            "Vpd   pdsrc 0   pwl(0 0 100n 0 100.5n {vdd})")
    lines = [*_model_head("model_power_down: output of the model with pd high",
                          vdd, temp, card),
             source, "Vsrc  src  0    0.2", "Rs    src  in   50", MODEL, LOAD,
             *_osdi_control(), f"tran 10n {PD_REST + 100e-9!r} 0 10n",
             "let rest = (v(out)[length(v(out)) - 1] - v(mid)[0])*1e3",
             "echo \"value rest_mv = $&rest\"",
             "quit 0", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def _settling(folder, name, rising, levels):
    table = read_table(folder / name, "time")
    time, src, out = table.real("time"), table.real("src"), table.real("out")
    steps = find_steps(time, src)
    if len(steps) != 1 or steps[0].rising != rising:
        raise MeasurementError(f"{name}: expected one "
                               f"{'rising' if rising else 'falling'} step")
    final = level_at(levels, steps[0].end_level, name)
    return settling_time(time, out, steps[0], final)


def _settling_times(folder, prefix):
    levels = read_levels(folder / f"{prefix}_dc.txt")
    return {name: _settling(folder, f"{prefix}_{name}.txt", end > start, levels)
            for name, start, end in STEPS}


def _loops(folder, prefix):
    figures = {}
    for name in COMMON_MODES:
        path = folder / f"{prefix}_{name}.txt"
        table = read_table(path, "frequency")
        figures[name] = loop_figures(table.real("frequency"),
                                     table.complex("t"), label=path.name)
    return figures


def _sine_samples(folder, prefix):
    name = f"{prefix}_sine.txt"
    table = read_table(folder / name, "time")
    time, out = table.real("time"), table.real("out")
    step = 1.0 / (128 * SINE_HZ)
    samples, index = [], 1
    for n in range(SINE_SAMPLES):
        moment = SINE_SKIP + n * step
        while index < len(time) and time[index] < moment:
            index += 1
        if index >= len(time):
            raise MeasurementError(f"{name} ends before the last sample")
        fraction = (moment - time[index - 1]) / (time[index] - time[index - 1])
        samples.append(out[index - 1] + fraction * (out[index] - out[index - 1]))
    return samples, 1.0 / step


def _sine_figures(folder, prefix):
    samples, rate = _sine_samples(folder, prefix)
    frequency, magnitude = spectrum(samples, rate)
    with open(folder / f"{prefix}_spectrum.txt", "w") as handle:
        handle.write("frequency_hz magnitude_db\n")
        for hertz, decibel in zip(frequency, magnitude):
            handle.write(f"{hertz:.6e} {decibel:.4f}\n")
    lines = distortion(frequency, magnitude, SINE_HZ)
    return [(f"{prefix}_{key}_db", lines[key])
            for key in ("hd2", "hd3", "thd", "sfdr")]


def _table_gm(table, level, vdd):
    position = min(max(level / vdd * (len(table) - 1), 0.0), len(table) - 1.0)
    lower = min(int(position), len(table) - 2)
    fraction = position - lower
    return table[lower] + fraction * (table[lower + 1] - table[lower])


def fit(folder, header, netlist, vdd):
    values = read_values(_run(folder, "model_fit", _fit_deck(header, netlist, vdd)))

    # gm table, with the bias checked at every point
    for k in range(TABLE_POINTS):
        if _need(values, f"iref_{k}") < 2e-6:
            raise MeasurementError(f"no bias current at gm point {k}")
    levels = [vdd * k / (TABLE_POINTS - 1) for k in range(TABLE_POINTS)]
    table = gm_table(levels, [_need(values, f"gm_{k}")
                              for k in range(TABLE_POINTS)], vdd)
    parameters = {"span": vdd}
    parameters.update({f"gm{k}": value for k, value in enumerate(table)})

    # small signal at each common mode
    def phasors(label, names):
        return {name: complex(_need(values, f"{label}_{name}_re"),
                              _need(values, f"{label}_{name}_im"))
                for name in names}
    held = [name for name, _ in PHASORS]
    driven = ["vgp", "vgn", "iout"]
    for name, level in _levels(vdd).items():
        parameters[f"level_{name}"] = level
        if abs(_need(values, f"{name}_out_dc") - level) > 0.05:
            raise MeasurementError(f"the held-output run sits at "
                                   f"{values[f'{name}_out_dc']:.4g} V, not "
                                   f"{level:.4g} V")
        fitted = small_signal(
            phasors(f"{name}_low", held), phasors(f"{name}_high", held),
            phasors(f"{name}_driven_low", driven),
            phasors(f"{name}_driven_high", driven), LOW_HZ, HIGH_HZ)
        lag = phasors(f"{name}_lag", ["iout", "vd", "iin", "vin", "driven"])
        gm = _table_gm(table, level, vdd)
        fitted["cin"] = input_capacitance(lag["iin"], lag["vin"], LAG_HZ)
        omega = 2 * math.pi * LAG_HZ
        load = 1 / LOAD_R + 1j * omega * (LOAD_C + fitted["cin"])
        fitted["cc_held"] = fitted["cc"]
        fitted.update(crossover_fit(lag, fitted, gm, LAG_HZ, load))
        parameters.update({f"{key}_{name}": value
                           for key, value in fitted.items()})

    # output stage on the fine grid
    grid = _grid(vdd)
    stages = []
    for index, level in enumerate(grid):
        label = f"grid{index}"
        if abs(_need(values, f"{label}_out_dc") - level) > 0.05:
            raise MeasurementError(f"the held-output run sits at "
                                   f"{values[f'{label}_out_dc']:.4g} V, not "
                                   f"{level:.4g} V")
        stages.append(output_stage(
            phasors(f"{label}_low", held),
            {"iout": complex(_need(values, f"{label}_driven_iout_re"),
                             _need(values, f"{label}_driven_iout_im"))}))
    gates = gate_levels(grid, [stage["gmout"] for stage in stages],
                        [stage["rout"] for stage in stages], GRID_MID)
    for index, level in enumerate(grid):
        parameters[f"grid{index}"] = level
        parameters[f"gate_{index}"] = gates[index]
        for key in ("r1", "gmout", "rout"):
            parameters[f"{key}_{index}"] = stages[index][key]

    # slew currents, pairs steered and gates held
    held_gates = {name: (_need(values, f"{name}_gate_p_dc"),
                         _need(values, f"{name}_gate_n_dc"))
                  for name in COMMON_MODES}
    slew = read_values(_run(folder, "model_slew",
                            _slew_deck(header, netlist, vdd, held_gates)))
    for name in COMMON_MODES:
        sweep = read_table(folder / f"slew_{name}.txt", "v-sweep")
        rise, fall = slew_currents(sweep.real("vd"), sweep.real("delivered"))
        parameters[f"islew_rise_{name}"] = rise
        parameters[f"islew_fall_{name}"] = fall
    parameters["two_tail"] = 2 * _need(slew, "tail")
    for direction in ("rise", "fall"):
        parameters[f"islew_{direction}"] = sum(
            parameters[f"islew_{direction}_{name}"]
            for name in COMMON_MODES) / len(COMMON_MODES)

    # rails
    _run(folder, "model_rails", _rails_deck(header, netlist, vdd))
    sweep = read_table(folder / "rails.txt", "v-sweep")
    low, high = output_rails(sweep.real("vin"), sweep.real("out"), vdd)
    parameters["rail_low"], parameters["rail_high"] = low, high
    return parameters


CARD_KEYS = ["span", *[f"gm{k}" for k in range(TABLE_POINTS)], "islew_rise",
             "islew_fall", *[f"level_{name}" for name in COMMON_MODES],
             *[f"{key}_{name}" for key in LOOP_KEYS for name in COMMON_MODES],
             *[f"grid{k}" for k in range(GRID_POINTS)],
             *[f"{key}_{k}" for key in GRID_KEYS for k in range(GRID_POINTS)],
             "rail_low", "rail_high"]


def run():
    header, netlist, folder, vdd = command_bench()
    temp = float(environment("SIGNOFF_TEMP"))
    if not OSDI.is_file():
        raise MeasurementError(f"{OSDI} is missing, run make model")

    parameters = fit(folder, header, netlist, vdd)
    card = model_card("burvane_fit", "burvane_model",
                      {key: parameters[key] for key in CARD_KEYS})
    (folder / "burvane_fit.model").write_text(card + "\n")

    # binding steps on both
    transistor_output = _run(folder, "model_transistor_step",
                             _transistor_step_deck(header, netlist))
    model_output = _run(folder, "model_step", _model_step_deck(vdd, temp, card))
    transistor_times = _settling_times(folder, "transistor")
    model_times = _settling_times(folder, "model")
    error, _ = settle_error(model_times, transistor_times)
    speedup = _analysis_time(transistor_output) / _analysis_time(model_output)

    # loop figures on both
    _run(folder, "model_transistor_loop", _transistor_loop_deck(header, netlist))
    _run(folder, "model_loop", _model_loop_deck(vdd, temp, card))
    transistor_loops = _loops(folder, "transistor_loop")
    model_loops = _loops(folder, "model_loop")

    # full-swing sine on the model, and on the transistors when asked
    _run(folder, "model_sine", _model_sine_deck(vdd, temp, card))
    sine = _sine_figures(folder, "model")
    if os.environ.get(TRANSISTOR_SINE) == "1":
        _run(folder, "model_transistor_sine",
             _transistor_sine_deck(header, netlist, vdd))
        sine += _sine_figures(folder, "transistor")

    figures = [("settle_error_pct", error)]
    for name, _, _ in STEPS:
        step_error, _ = settle_error({name: model_times[name]},
                                     {name: transistor_times[name]})
        figures += [(f"settle_error_{name}_pct", step_error),
                    (f"model_{name}_ns", model_times[name] * 1e9),
                    (f"transistor_{name}_ns", transistor_times[name] * 1e9)]
    for name in COMMON_MODES:
        for owner, loops in (("model", model_loops),
                             ("transistor", transistor_loops)):
            _, ugf, margin = loops[name]
            figures += [(f"{owner}_ugf_mhz_{name}", ugf * 1e-6),
                        (f"{owner}_pm_deg_{name}", margin)]
    # output left to the line in power-down
    rest = read_values(_run(folder, "model_power_down",
                        _model_power_down_deck(vdd, temp, card)))

    figures += [*sine, ("model_speedup", speedup),
                ("model_pd_rest_mv", _need(rest, "rest_mv"))]
    return figures, parameters


# Fitted parameters as printed, with the scale to their unit
SCALES = {"r1": ("kohm", 1e-3), "c1": ("pf", 1e12), "cc": ("pf", 1e12),
          "cc_held": ("pf", 1e12), "rz": ("ohm", 1.0), "gmout": ("ms", 1e3),
          "rout": ("kohm", 1e-3), "delay": ("ns", 1e9), "cin": ("pf", 1e12)}
GRID_PRINTED = [("grid", "", "v", 1.0), ("r1", "_", "kohm", 1e-3),
                ("gmout", "_", "ms", 1e3), ("rout", "_", "kohm", 1e-3),
                ("gate", "_", "mv", 1e3)]
PRINTED = [("span", "fit_span_v", 1.0),
           *[(f"gm{k}", f"fit_gm{k}_us", 1e6) for k in range(TABLE_POINTS)],
           *[(f"{key}_{name}", f"fit_{key}_{unit}_{name}", scale)
             for key, (unit, scale) in SCALES.items() for name in COMMON_MODES],
           ("islew_rise", "fit_islew_rise_ua", 1e6),
           ("islew_fall", "fit_islew_fall_ua", 1e6),
           *[(f"islew_{direction}_{name}", f"slew_{direction}_ua_{name}", 1e6)
             for direction in ("rise", "fall") for name in COMMON_MODES],
           ("two_tail", "two_tail_ua", 1e6),
           *[(f"{key}{separator}{k}", f"fit_{key}_{unit}_grid{k}", scale)
             for key, separator, unit, scale in GRID_PRINTED
             for k in range(GRID_POINTS)],
           ("rail_low", "fit_rail_low_mv", 1e3),
           ("rail_high", "fit_rail_high_mv", 1e3)]


def main():
    try:
        figures, parameters = run()
    except (MeasurementError, OSError, ValueError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    for key, name, scale in PRINTED:
        print(f"{name} = {parameters[key] * scale:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
