# Command line

import os
import re
import subprocess
import sys

import numpy as np
import pytest

import tones
from conftest import ROOT


def harlev(*args):
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run(
        [sys.executable, "-m", "harlev", *map(str, args)],
        capture_output=True, text=True, env=env, cwd=ROOT, timeout=60,
    )


def figures(stdout):
    found = {}
    for line in stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


@pytest.fixture
def tone_file(tmp_path):
    time = tones.sim_time(4e-6)
    signal = tones.stepped_tone(time, [0.4] * 4 + [0.2] * 4)
    return tones.write_wrdata(tmp_path / "tone.txt", tones.differential(time, signal))


def test_envelope_of_a_difference(tone_file):
    result = harlev("envelope", tone_file, "--signal", "v(outp)", "--minus", "v(outn)",
                    "--start", "2u", "--name", "out_mvpp", "--error-name", "err_db")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["out_mvpp"] == pytest.approx(200, abs=0.1)
    assert found["err_db"] == pytest.approx(-6.02, abs=0.01)


def test_envelope_window_and_units(tone_file):
    result = harlev("envelope", tone_file, "--signal", "v(outp)", "--minus", "v(outn)",
                    "--start", "0", "--stop", "2e-6", "--stat", "last", "--unit", "V", "--name", "vpp")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["vpp"] == pytest.approx(0.4, abs=1e-4)


def test_envelope_lists_each_period(tone_file):
    result = harlev("envelope", tone_file, "--signal", "v(outp)", "--minus", "v(outn)",
                    "--start", "1u", "--stop", "3e-6", "--each")
    assert result.returncode == 0, result.stderr
    listed = re.findall(r"# period ending (\S+) s: (\S+) mVpp", result.stdout)
    assert [float(end) for end, _ in listed] == pytest.approx([1.5e-6, 2e-6, 2.5e-6, 3e-6])
    assert [float(vpp) for _, vpp in listed] == pytest.approx([400, 400, 200, 200], abs=0.1)


def test_settling_prints_the_worst(tmp_path):
    time = tones.sim_time(10e-6)
    levels = [0.4] * 4 + [0.04] + [0.4] * 7 + [0.04] * 3 + [0.4]
    path = tones.write_wrdata(tmp_path / "steps.txt", {"time": time, "vd": tones.stepped_tone(time, levels)})
    result = harlev("settling", path, "--signal", "vd", "--step", "2u", "6u", "--name", "down_settle_us")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"down_settle_us": pytest.approx(1.5, abs=1e-6)}

    result = harlev("settling", path, "--signal", "vd", "--step", "2u", "--stop", "6u", "--unit", "ns", "--name", "t")
    assert figures(result.stdout)["t"] == pytest.approx(500, abs=1e-3)


def test_settling_that_never_leaves_the_band_says_so(tone_file):
    result = harlev("settling", tone_file, "--signal", "v(outp)", "--minus", "v(outn)", "--step", "0", "--stop", "2u")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"settle_us": 0.0}
    assert "never left the band" in result.stderr


def test_thd(tmp_path):
    time = tones.sim_time(5e-6)
    path = tones.write_wrdata(tmp_path / "thd.txt", {"time": time, "vd": tones.distorted_tone(time, 0.2, {2: -40, 3: -45})})
    result = harlev("thd", path, "--signal", "vd", "--start", "1u", "--name", "hd_dbc")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["hd_dbc"] == pytest.approx(-38.81, abs=0.02)


def one_line_error(result):
    assert result.returncode != 0
    assert result.stdout == ""
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1, result.stderr
    assert "error" in lines[0]
    return lines[0]


def test_missing_file_exits_non_zero(tmp_path):
    line = one_line_error(harlev("envelope", tmp_path / "absent.txt", "--signal", "vd", "--start", "0"))
    assert "no such file" in line


def test_garbled_file_exits_non_zero(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text(" time vd\n 0 0.1\n 1e-9 0.2\n 2e-9 #!?\n")
    assert "not a number" in one_line_error(harlev("thd", path, "--signal", "vd", "--start", "0"))


def test_truncated_file_exits_non_zero(tmp_path, tone_file):
    lines = tone_file.read_text().splitlines()
    cut = tmp_path / "cut.txt"
    cut.write_text("\n".join(lines[: len(lines) // 3]) + "\n")
    line = one_line_error(harlev("envelope", cut, "--signal", "v(outp)", "--start", "1u", "--stop", "3u"))
    assert "before the window end" in line

    # a row cut mid-way
    cut.write_text("\n".join(lines[:200]) + "\n" + lines[200][:20] + "\n")
    assert "fields" in one_line_error(harlev("envelope", cut, "--signal", "v(outp)", "--start", "0"))


def test_unknown_column_exits_non_zero(tone_file):
    assert "no column" in one_line_error(harlev("envelope", tone_file, "--signal", "v(out)", "--start", "0"))


def test_bad_option_exits_non_zero(tone_file):
    assert "not a number" in one_line_error(harlev("envelope", tone_file, "--signal", "vd", "--start", "soon"))


def test_spice_suffixes():
    from harlev.__main__ import number

    assert number("2.5u") == pytest.approx(2.5e-6)
    assert number("500n") == pytest.approx(500e-9)
    assert number("2meg") == pytest.approx(2e6)
    assert number("1e-6") == pytest.approx(1e-6)
    assert np.isclose(number("3m"), 3e-3)
