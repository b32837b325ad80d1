# ---------------------------------------------------------------------------
# test_failures.py    Missing, truncated and garbled waveforms
# ---------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")

FILES = {
    "settle":   ("first_order", ["settle_rise.txt", "settle_fall.txt"]),
    "function": ("function", ["function.txt"]),
    "rail":     ("rail", ["rail_low.txt", "rail_high.txt"]),
    "loop":     ("loop", ["loop_low.txt", "loop_mid.txt", "loop_high.txt"]),
    "gm":       ("gm", ["gm.txt"]),
    "wake":     ("wake", ["wake.txt", "wake_high.txt", "wake_cycle.txt", "wake_ramp.txt"]),
}

# DC level files, copied beside the records and never cut or garbled here
LEVELS = {
    "settle":   "settle_dc.txt",
    "function": "function_dc.txt",
    "rail":     "rail_dc.txt",
    "wake":     "wake_dc.txt",
}
FIGURE = re.compile(r"^\s*\S+\s*=\s*\S+", re.MULTILINE)


def copy_case(bench, folder):
    case, names = FILES[bench]
    levels = [LEVELS[bench]] if bench in LEVELS else []
    for name in names + levels:
        shutil.copy(os.path.join(CASES, case, name), folder)
    return names


def post(bench, folder, **extra):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD="1.8")
    environment.update(extra)
    for name, value in extra.items():
        if value is None:
            environment.pop(name)
    return subprocess.run([sys.executable, os.path.join(ROOT, "py", "post.py"), bench],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


def assert_fails(result, message=None):
    assert result.returncode != 0
    assert not FIGURE.search(result.stdout), result.stdout
    assert "error" in result.stderr
    if message:
        assert message in result.stderr, result.stderr


def edit(path, change):
    with open(path) as handle:
        lines = handle.read().splitlines(keepends=True)
    with open(path, "w") as handle:
        handle.write("".join(change(lines)))


# ---------------------------------------------------------------------------
# Good copies pass
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("bench", FILES)
def test_copy_passes(tmp_path, bench):
    copy_case(bench, tmp_path)
    result = post(bench, tmp_path)
    assert result.returncode == 0, result.stderr
    assert FIGURE.search(result.stdout)


# ---------------------------------------------------------------------------
# Missing input
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("bench", FILES)
def test_missing_file(tmp_path, bench):
    names = copy_case(bench, tmp_path)
    os.remove(tmp_path / names[-1])
    assert_fails(post(bench, tmp_path), "file missing")


@pytest.mark.parametrize("bench", FILES)
def test_empty_file(tmp_path, bench):
    names = copy_case(bench, tmp_path)
    open(tmp_path / names[0], "w").close()
    assert_fails(post(bench, tmp_path), "empty")


def test_missing_run_folder(tmp_path):
    assert_fails(post("settle", tmp_path / "absent"), "file missing")


def test_missing_supply_for_gm(tmp_path):
    copy_case("gm", tmp_path)
    assert_fails(post("gm", tmp_path, SIGNOFF_VDD=None), "SIGNOFF_VDD")


def test_unknown_bench(tmp_path):
    result = post("nosuchbench", tmp_path)
    assert result.returncode != 0 and not FIGURE.search(result.stdout)


# ---------------------------------------------------------------------------
# Truncated records
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("bench", FILES)
def test_cut_mid_line(tmp_path, bench):
    names = copy_case(bench, tmp_path)
    edit(tmp_path / names[0], lambda lines: lines[:len(lines) // 2] + [lines[len(lines) // 2][:20]])
    assert_fails(post(bench, tmp_path))


# Listed miss: a function record cut more than 100 ns into a hold reads as a
# complete record with fewer steps, because the data file does not say how
# many steps the deck applied.
CUT_ON_HOLD = pytest.mark.xfail(reason="cut on a hold is not detectable from "
                                       "function.txt alone", strict=False)


@pytest.mark.parametrize("bench, keep, message", [
    ("settle", 1000, "100 ns needed"),
    ("function", 3000, "100 ns needed"),
    pytest.param("function", 4000, "100 ns needed", marks=CUT_ON_HOLD),
    ("loop", 120, "never falls"),
    ("gm", 60, "does not cover"),
    ("wake", 500, "not settled"),
])
def test_record_stops_early(tmp_path, bench, keep, message):
    names = copy_case(bench, tmp_path)
    edit(tmp_path / names[0], lambda lines: lines[:keep])
    assert_fails(post(bench, tmp_path), message)


def test_header_only(tmp_path):
    copy_case("settle", tmp_path)
    edit(tmp_path / "settle_rise.txt", lambda lines: lines[:2])
    assert_fails(post("settle", tmp_path), "data rows")


# ---------------------------------------------------------------------------
# Garbled records
# ---------------------------------------------------------------------------

def replace_field(lines, row, column, text):
    fields = lines[row].split()
    fields[column] = text
    return lines[:row] + [" " + "  ".join(fields) + "\n"] + lines[row + 1:]


@pytest.mark.parametrize("text, message", [
    ("nan", "non-finite"),
    ("-inf", "non-finite"),
    ("1.2.3", "not a number"),
    ("1_000", "not a number"),
    ("abc", "not a number"),
    ("1e999", "overflows"),
])
@pytest.mark.parametrize("bench", FILES)
def test_bad_field(tmp_path, bench, text, message):
    names = copy_case(bench, tmp_path)
    edit(tmp_path / names[0], lambda lines: replace_field(lines, 40, 1, text))
    assert_fails(post(bench, tmp_path), message)


@pytest.mark.parametrize("bench", FILES)
def test_extra_column(tmp_path, bench):
    names = copy_case(bench, tmp_path)
    edit(tmp_path / names[0], lambda lines: lines[:30] + [lines[30].rstrip() + "  1.0\n"] + lines[31:])
    assert_fails(post(bench, tmp_path), "fields, header has")


@pytest.mark.parametrize("bench", FILES)
def test_repeated_scale(tmp_path, bench):
    names = copy_case(bench, tmp_path)
    edit(tmp_path / names[0], lambda lines: lines[:30] + [lines[29]] + lines[30:])
    assert_fails(post(bench, tmp_path), "does not increase")


@pytest.mark.parametrize("bench, old, new", [
    ("settle", "out", "v(out)"),
    ("function", "src", "v(src)"),
    ("loop", "t ", "x "),
    ("gm", "gm", "id"),
    ("wake", "pd", "v(pd)"),
])
def test_renamed_column(tmp_path, bench, old, new):
    names = copy_case(bench, tmp_path)
    edit(tmp_path / names[0], lambda lines: [lines[0], lines[1].replace(old, new, 1)] + lines[2:])
    assert_fails(post(bench, tmp_path))


def test_real_loop_column(tmp_path):
    copy_case("loop", tmp_path)
    edit(tmp_path / "loop_mid.txt",
         lambda lines: [lines[0], " frequency  t\n"] + [" ".join(line.split()[:2]) + "\n"
                                                        for line in lines[2:]])
    assert_fails(post("loop", tmp_path), "complex pair")


def test_missing_header(tmp_path):
    copy_case("gm", tmp_path)
    edit(tmp_path / "gm.txt", lambda lines: [lines[0]] + lines[2:])
    assert_fails(post("gm", tmp_path), "header")


def test_flat_source_has_no_step(tmp_path):
    copy_case("function", tmp_path)

    def flatten(lines):
        rows = [line.split() for line in lines[2:]]
        return lines[:2] + [f" {row[0]}  9.0e-01  {row[2]}\n" for row in rows]

    edit(tmp_path / "function.txt", flatten)
    assert_fails(post("function", tmp_path), "no step")
