# Behavioural model and its bench's readers

import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from harlev.model import (Model, ParameterError, in_reset, level_run, load_params, select,
                          since_release, worst_period)
from harlev.modelbench import (BenchError, environment, noise_group, read_columns, read_figures,
                               read_noise)

CASES = Path(__file__).resolve().parent / "cases"
ROOT = CASES.parents[1]


def model(name):
    return Model(load_params(CASES / name))


# ---- regulation

def test_ideal_blocks_give_400_mvpp():
    ideal = model("model_ideal.json")
    for vpp in (0.04, 0.2, 0.63):
        assert ideal.regulated_vpp(vpp)[0] == pytest.approx(0.4, abs=1e-6)


def test_ideal_loop_in_time_settles_at_400_mvpp():
    result = level_run(model("model_ideal.json"), 0.04)
    vout, error = worst_period(result, result["time"][-1])
    assert vout == pytest.approx(0.4, abs=2e-4)
    assert abs(error) < 0.005


def test_detector_1_mv_high_at_40_mvpp():
    # 21 mV stored for a 20 mV peak: 20*log10(20/21)
    expected = 20 * math.log10(20 / 21)
    high = model("model_detector_high.json")
    assert 20 * math.log10(high.regulated_vpp(0.04)[0] / 0.4) == pytest.approx(expected, abs=0.01)
    result = level_run(high, 0.04)
    assert worst_period(result, result["time"][-1])[1] == pytest.approx(expected, abs=0.01)


def test_detector_1_mv_high_at_630_mvpp():
    expected = 20 * math.log10(315 / 316)
    high = model("model_detector_high.json")
    assert 20 * math.log10(high.regulated_vpp(0.63)[0] / 0.4) == pytest.approx(expected, abs=0.002)


def growth_model(rate):
    params = load_params(CASES / "model_ideal.json")
    params["detector"]["growth_mv_per_us"] = [rate] * 3
    return Model(params)


def test_growth_in_hold_lowers_the_output_and_droop_raises_it():
    for rate, sign in ((4.0, -1), (-4.0, 1)):
        result = level_run(growth_model(rate), 0.04)
        _, error = worst_period(result, result["time"][-1])
        assert sign * error > 0.1


# ---- detector selection and timing

def test_comparator_takes_the_larger_past_the_hysteresis():
    assert select(0, [0.10, 0.12], 0.003, False) == 1
    assert select(1, [0.12, 0.10], 0.003, False) == 0
    assert select(0, [0.100, 0.102], 0.003, False) == 0
    assert select(1, [0.102, 0.100], 0.003, False) == 1


def test_detector_in_reset_is_never_selected():
    assert select(0, [0.2, 0.1], 0.003, True) == 1
    assert select(1, [0.1, 0.2], 0.003, True) == 0


def test_reset_times():
    assert in_reset(0, -0.1e-6) and in_reset(1, -0.1e-6)
    assert not in_reset(0, 0.3e-6) and not in_reset(1, 0.3e-6)
    assert in_reset(1, 0.55e-6) and not in_reset(0, 0.55e-6)
    assert in_reset(0, 1.05e-6) and not in_reset(1, 1.05e-6)
    assert in_reset(1, 1.55e-6) and not in_reset(1, 1.7e-6)


def test_time_since_release():
    assert since_release(0, 0.3e-6) == pytest.approx(0.3e-6)
    assert since_release(1, 0.3e-6) == pytest.approx(0.3e-6)
    assert since_release(1, 0.7e-6) == pytest.approx(0.075e-6)
    assert since_release(0, 0.7e-6) == pytest.approx(0.7e-6)
    assert since_release(0, 2.2e-6) == pytest.approx(0.075e-6)
    assert since_release(1, 2.2e-6) == pytest.approx(0.575e-6)


def test_worst_period_in_both_orders():
    time = np.arange(0, 1e-6 + 0.5e-9, 1e-9)
    for first, second in ((0.42, 0.36), (0.36, 0.42)):
        amplitude = np.where(time < 0.5e-6, first, second) / 2
        result = {"time": time, "output": amplitude * np.sin(2 * np.pi * 2e6 * time)}
        vout, error = worst_period(result, 1e-6)
        assert vout == pytest.approx(0.36, abs=1e-4)
        assert error == pytest.approx(20 * math.log10(0.36 / 0.4), abs=0.01)


# ---- noise

def test_noise_adds_by_power():
    budget = model("model_ideal.json").noise_budget(0.6)
    assert budget["total"] == pytest.approx(5.0)


def test_stage2_noise_falls_with_stage1_gain():
    params = load_params(CASES / "model_ideal.json")
    params["noise"]["stage2_nv"] = 2.0
    budget = Model(params).noise_budget(0.9)
    # 40 dB/V: stage 1 gains 12 dB more at 0.9 V than at 0.6 V
    assert budget["stage2"] == pytest.approx(2.0 / 10 ** 0.6, rel=1e-3)


# ---- parameter files

@pytest.mark.parametrize("name, message", [
    ("model_missing.json", "no such parameter file"),
    ("model_garbled.json", "not a JSON parameter file"),
    ("model_no_detector.json", "no 'detector.vpp_mv'"),
    ("model_short_table.json", "'vga.aux' is (25, 10)"),
])
def test_bad_parameter_file_fails(name, message):
    with pytest.raises(ParameterError, match=message.replace("(", r"\(").replace(")", r"\)")):
        load_params(CASES / name)


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "harlev.model", *args], cwd=ROOT,
                          capture_output=True, text=True)


def test_cli_fails_on_a_bad_parameter_file(tmp_path):
    for name in ("model_missing.json", "model_garbled.json", "model_no_detector.json"):
        result = run_cli("report", "--params", str(CASES / name), "--out", str(tmp_path))
        assert result.returncode == 1
        assert "error" in result.stderr and name in result.stderr
        assert not (tmp_path / "summary.json").exists()


def test_cli_report_writes_the_summary(tmp_path):
    result = run_cli("report", "--params", str(CASES / "model_ideal.json"), "--out", str(tmp_path))
    assert result.returncode == 0, result.stderr
    summary = json.loads((tmp_path / "summary.json").read_text())
    assert set(summary) == {"source", "corner", "params", "sweep", "thd_dbc", "noise_nv_rthz", "steps"}
    assert summary["source"] == "model" and summary["corner"] == "typ"
    assert len(summary["sweep"]) >= 25
    assert summary["sweep"][0]["vin_mvpp"] == pytest.approx(40)
    assert summary["sweep"][-1]["vin_mvpp"] == pytest.approx(630)
    assert all(abs(row["error_db"]) < 0.01 for row in summary["sweep"])
    assert set(summary["thd_dbc"]) == {"40", "630"}
    assert summary["noise_nv_rthz"]["total"] == pytest.approx(5.0)


def test_bench_refuses_to_run_outside_signoff():
    result = run_cli("bench")
    assert result.returncode == 1
    assert "SIGNOFF_DIR" in result.stderr


# ---- bench readers

def test_columns_refuse_a_garbled_file(tmp_path):
    path = tmp_path / "vga_dc_0.txt"
    path.write_text(" v-sweep m1\n 0.1 0.2\n 0.2 x\n")
    with pytest.raises(BenchError, match="not a number"):
        read_columns(path, "v-sweep")
    path.write_text(" frequency m1\n 1 0.2\n 2 0.3\n")
    with pytest.raises(BenchError, match="v-sweep"):
        read_columns(path, "v-sweep")
    with pytest.raises(BenchError, match="cannot read"):
        read_columns(tmp_path / "none.txt", "v-sweep")


def raw_file(path, entries):
    names = [name for name, _ in entries]
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    lines.append(f" 0\t{entries[0][1]:.15e}")
    lines += [f"\t{value:.15e}" for _, value in entries[1:]]
    path.write_text("\n".join(lines) + "\n")


FIGURES = {"noise_gain": 10.0, "vctrl_40": 0.7, "noise_gain1": 2.0, "noise_gain_total": 10.0,
           "vn_total_nv": 5.0}


def test_noise_groups_count_each_device_once(tmp_path):
    raw_file(tmp_path / "vga_noise.raw", [
        ("frequency", 2e6), ("inoise_spectrum", 5e-9),
        ("onoise_n.xvga.x1.x0.nsg13_lv_nmos", 40e-9),
        ("onoise_n.xvga.x1.x0.nsg13_lv_nmos_idid", 40e-9),
        ("onoise_r.xvga.x2.rfloat0", 30e-9),
        ("onoise_r.xvga.x2.rfloat0_thermal", 30e-9),
        ("onoise_rsp", 0.0), ("onoise_spectrum", 50e-9),
    ])
    noise = read_noise(tmp_path, FIGURES)
    assert noise["stage1_nv"] == pytest.approx(4.0)
    assert noise["stage2_nv"] == pytest.approx(3.0)
    assert noise["source_nv"] == 0.0


def test_noise_that_does_not_add_up_fails(tmp_path):
    raw_file(tmp_path / "vga_noise.raw", [
        ("frequency", 2e6), ("onoise_n.xvga.x1.x0.nsg13_lv_nmos", 40e-9), ("onoise_spectrum", 80e-9),
    ])
    with pytest.raises(BenchError, match="does not add up"):
        read_noise(tmp_path, FIGURES)


def test_noise_groups():
    assert noise_group("onoise_rsp") == "source"
    assert noise_group("onoise_n.xvga.x1.x12.nsg13_lv_pmos") == "stage1"
    assert noise_group("onoise_r.xvga.x2.rfloat3") == "stage2"
    assert noise_group("onoise_n.xbias.xmp1.nsg13_lv_pmos") == "bias"


def test_environment_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(BenchError, match="SIGNOFF_DIR"):
        environment()


ERRAMP_LOG = """ea_offset_mv = 0.05
ea_vctrl_v = 0.6
ea_gain_db = 83.6
ea_pole1_hz = 122.5
ea_unity_hz = 2.06E+06
ea_pole2_hz = 2.56e7
"""


def test_figures_of_a_clean_log(tmp_path):
    log = tmp_path / "erramp.log"
    log.write_text("Doing analysis at TEMP = 27\n" + ERRAMP_LOG)
    assert read_figures("erramp", log)["ea_unity_hz"] == pytest.approx(2.06e6)


@pytest.mark.parametrize("change, message", [
    (("ea_pole2_hz = 2.56e7\n", ""), "no ea_pole2_hz"),
    (("ea_pole2_hz = 2.56e7", "ea_pole2_hz = "), "no ea_pole2_hz"),
    (("ea_gain_db = 83.6", "ea_gain_db = nan dB"), "holds no number"),
    (("ea_vctrl_v = 0.6", " meas ac fp2 when ph=4.5e1 fall=1 failed!"), "failed!"),
    (("ea_vctrl_v = 0.6", "Error: measure  fp2  when(WHEN) : out of interval"), "Error"),
    (("ea_vctrl_v = 0.6", "Warning: mismatched XSPICE/co-simulator input counts: 2/0"), "co-simulator"),
])
def test_figures_of_a_failed_run_are_refused(tmp_path, change, message):
    log = tmp_path / "erramp.log"
    log.write_text(ERRAMP_LOG.replace(*change))
    with pytest.raises(BenchError, match=message):
        read_figures("erramp", log)


def test_vga_tables_keep_input_by_vctrl(tmp_path):
    # stage 1 gains 2, the main chain 10 * VCTRL, at each deck level; the main
    # response at 2 MHz is 1.05 times DC at every point
    from harlev.modelbench import deck_list, read_vga

    vctrl = np.linspace(0.1, 1.1, 51)
    for level in deck_list("vga", "vdl"):
        vd = float(level) / 1000
        rows = [" v-sweep m1 mo a1 ao"]
        rows += [f" {v:.6e} {2 * vd:.6e} {10 * v * vd:.6e} {2 * vd:.6e} {10 * v * vd:.6e}" for v in vctrl]
        (tmp_path / f"vga_dc_{level}.txt").write_text("\n".join(rows) + "\n")
    frequency = np.logspace(4, np.log10(5e8), 68)
    for point in deck_list("vga", "vc"):
        rows = [" frequency hm1 hmo ha1 hao"]
        rows += [f" {f:.6e} 1 {1.0 if f < 1e6 else 1.05:.6e} 1 1" for f in frequency]
        (tmp_path / f"vga_ac_{point}.txt").write_text("\n".join(rows) + "\n")

    vga = read_vga(tmp_path)
    vin = np.array(vga["vin_v"])
    assert np.all(np.diff(vin) > 0) and vin[0] == pytest.approx(-0.35)
    main = np.array(vga["main"])
    assert main.shape == (len(vin), 51)
    assert main[-1, -1] == pytest.approx(10 * 1.1 * 0.35, rel=1e-5)
    assert main[0, 0] == pytest.approx(10 * 0.1 * -0.35, rel=1e-5)
    assert np.array(vga["stage1"])[:, 7] == pytest.approx(2 * vin, rel=1e-5)
    assert vga["main_tone_ratio"] == pytest.approx([1.05] * len(vga["response_vctrl_v"]))


def test_make_model_needs_a_parameter_file():
    result = subprocess.run(["make", "-s", "model", "PARAMS=tests/cases/model_missing.json"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "run make test first" in result.stdout + result.stderr
