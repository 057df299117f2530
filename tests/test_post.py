# Bench post-processing

import re

import numpy as np
import pytest

import tones
from harlev import post

US = 1e-6


def figures(text):
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        if match:
            found.setdefault(match.group(1), []).append(float(match.group(2)))
    return found


def run(monkeypatch, capsys, folder, bench, vddd="1.2"):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDDD", vddd)
    code = post.main([bench])
    out, err = capsys.readouterr()
    return code, figures(out), err


def clean_log(folder):
    """The simulator's log of a co-simulated run that connected."""
    (folder / "run.log").write_text("Note: Simulation executed from .control section\n")


def pulse(time, starts, width, high=1.2):
    """Logic pulses of ``width`` starting at each of ``starts``, with 1 ns edges."""
    level = np.zeros_like(time)
    for start in starts:
        level += np.clip((time - start) / 1e-9, 0, 1) - np.clip((time - start - width) / 1e-9, 0, 1)
    return high * level


# ---- edges

def test_rising_edge_of_a_ramp():
    time = np.linspace(0, 10e-9, 11)
    edges = post.rising_edges(time, time * 1e8, 0.55)
    assert edges == pytest.approx([5.5e-9])


def test_edges_keep_their_direction():
    time = np.linspace(0, 1 * US, 10001)
    signal = pulse(time, [0.2 * US], 0.3 * US)
    assert post.rising_edges(time, signal, 0.6) == pytest.approx([0.2005 * US], abs=1e-10)
    assert post.falling_edges(time, signal, 0.6) == pytest.approx([0.5005 * US], abs=1e-10)


# ---- agc

def write_agc(folder, vpp):
    time = tones.sim_time(4.5 * US)
    tones.write_wrdata(folder / "agc.txt", {
        "time": time, "vd": tones.stepped_tone(time, [vpp]), "v(ready)": 0 * time})


def test_agc_reads_the_last_period(tmp_path, monkeypatch, capsys):
    write_agc(tmp_path, 0.4)
    code, found, _ = run(monkeypatch, capsys, tmp_path, "agc")
    assert code == 0
    assert found["out_mvpp"] == pytest.approx([400], abs=0.5)


def test_agc_tells_half_the_swing(tmp_path, monkeypatch, capsys):
    write_agc(tmp_path, 0.2)
    _, found, _ = run(monkeypatch, capsys, tmp_path, "agc")
    assert found["out_mvpp"] == pytest.approx([200], abs=0.5)


def test_agc_without_its_file_fails(tmp_path, monkeypatch, capsys):
    code, found, err = run(monkeypatch, capsys, tmp_path, "agc")
    assert code == 1 and not found
    assert "agc.txt" in err


def test_agc_with_a_garbled_file_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "agc.txt").write_text(" time vd v(ready)\n 0.0 0.1 nope\n")
    code, found, _ = run(monkeypatch, capsys, tmp_path, "agc")
    assert code == 1 and not found


def test_no_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["agc"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_unknown_bench_is_refused(capsys):
    assert post.main(["nokit"]) == 2


# ---- envelope

def write_envelope(folder, periods, signal=None):
    time = tones.sim_time(16.5 * US)
    vd = tones.stepped_tone(time, periods) if signal is None else signal(time)
    tones.write_wrdata(folder / "envelope.txt", {"time": time, "vd": vd})
    clean_log(folder)


def test_envelope_reports_each_level(tmp_path, monkeypatch, capsys):
    # 400 mVpp throughout, except 200 mVpp over the 100 mVpp level's last 1.5 us
    periods = [0.4] * 33
    for k in range(14, 17):
        periods[k] = 0.2
    write_envelope(tmp_path, periods)
    code, found, _ = run(monkeypatch, capsys, tmp_path, "envelope")
    assert code == 0
    assert found["err_100mvpp_db"] == pytest.approx([-6.02], abs=0.02)
    assert found["err_40mvpp_db"] == pytest.approx([0], abs=0.02)
    assert found["err_630mvpp_db"] == pytest.approx([0], abs=0.02)
    assert len(found["err_db"]) == 14


def envelope_with_pair(tmp_path, monkeypatch, capsys, first, pair):
    """Figures of a 400 mVpp envelope whose periods from ``first`` on take ``pair``."""
    periods = [0.4] * 33
    periods[first:first + 2] = pair
    write_envelope(tmp_path, periods)
    return run(monkeypatch, capsys, tmp_path, "envelope")[1]


@pytest.mark.parametrize("pair", [(0.45, 0.38), (0.38, 0.45)])
def test_envelope_takes_the_worse_of_the_last_two_periods(tmp_path, monkeypatch, capsys, pair):
    # the 40 mVpp level ends at 4.5 us: periods 7 and 8
    found = envelope_with_pair(tmp_path, monkeypatch, capsys, 7, pair)
    assert found["err_40mvpp_db"] == pytest.approx([1.023], abs=0.02)
    assert found["out_40mvpp_mvpp"] == pytest.approx([450], abs=1)
    assert sorted(found["err_db"][:2]) == pytest.approx([-0.446, 1.023], abs=0.02)


@pytest.mark.parametrize("pair", [(0.42, 0.30), (0.30, 0.42)])
def test_envelope_worst_period_keeps_its_sign(tmp_path, monkeypatch, capsys, pair):
    found = envelope_with_pair(tmp_path, monkeypatch, capsys, 31, pair)
    assert found["err_630mvpp_db"] == pytest.approx([-2.499], abs=0.02)


def test_envelope_reads_closed_loop_distortion(tmp_path, monkeypatch, capsys):
    write_envelope(tmp_path, None, lambda time: tones.distorted_tone(time, 0.2, {2: -45}))
    code, found, err = run(monkeypatch, capsys, tmp_path, "envelope")
    assert code == 0, err
    assert found["thd_40mvpp_dbc"] == pytest.approx([-45], abs=0.1)
    assert found["thd_630mvpp_dbc"] == pytest.approx([-45], abs=0.1)


def test_envelope_without_the_log_fails(tmp_path, monkeypatch, capsys):
    write_envelope(tmp_path, [0.4] * 33)
    (tmp_path / "run.log").unlink()
    code, found, err = run(monkeypatch, capsys, tmp_path, "envelope")
    assert code == 1 and not found
    assert "run.log" in err


# ---- hold40

def write_hold40(folder, periods):
    time = tones.sim_time(4.5 * US)
    tones.write_wrdata(folder / "hold40.txt", {"time": time, "vd": tones.stepped_tone(time, periods)})
    clean_log(folder)


@pytest.mark.parametrize("pair", [(0.32, 0.40), (0.40, 0.32)])
def test_hold40_prints_both_periods_of_the_last_microsecond(tmp_path, monkeypatch, capsys, pair):
    # periods 7 and 8 end at 4.5 us; period 6 at 200 mVpp lies before the window
    periods = [0.4] * 9
    periods[6] = 0.2
    periods[7:9] = pair
    write_hold40(tmp_path, periods)
    code, found, err = run(monkeypatch, capsys, tmp_path, "hold40")
    assert code == 0, err
    assert found["err_db"] == pytest.approx([20 * np.log10(vpp / 0.4) for vpp in pair], abs=0.02)


# ---- steps

def write_steps(folder, reset_lead, periods=(0.4,), up_lead=0.0, crests=()):
    """Steps down 5.4 and 11.4 us, each ``reset_lead`` after a detector-0 reset ends,
    and steps up at 8.5 and 14.5 us, each ``up_lead`` after a detector-1 reset starts.
    ``crests`` replaces the crests from 14.5 us on, one a half period."""
    time = tones.sim_time(16.0 * US)
    resets = [5.4 * US - reset_lead - 125e-9, 11.4 * US - reset_lead - 125e-9]
    starts = [8.5 * US - up_lead, 14.5 * US - up_lead]
    vd = tones.stepped_tone(time, list(periods))
    if crests:
        after = time >= 14.5 * US
        vd[after] = tones.stepped_tone(time, list(crests), start=14.5 * US, changes=2)[after]
    tones.write_wrdata(folder / "steps.txt", {
        "time": time, "vd": vd,
        "v(rst0)": pulse(time, resets, 125e-9), "v(rst1)": pulse(time, starts, 125e-9)})
    clean_log(folder)


def test_steps_after_a_reset_are_timed(tmp_path, monkeypatch, capsys):
    write_steps(tmp_path, 0.25 * US)
    code, found, err = run(monkeypatch, capsys, tmp_path, "steps")
    assert code == 0, err
    assert len(found["down_settle_us"]) == 2 and len(found["up_settle_ns"]) == 2
    assert len(found["up_crest_settle_ns"]) == 2
    assert max(found["down_settle_us"]) < 0.6


def test_an_unsettled_step_hides_no_other(tmp_path, monkeypatch, capsys):
    # out of band from the first step down (5.4 us, period 10) to the step up at 8.5 us;
    # after the step down at 11.4 us, tone periods 22 to 24 (11.0 to 12.5 us) are out,
    # which leaves two whole periods out from the step: settled at 1.0 us
    periods = [0.4] * 33
    periods[10:17] = [0.3] * 7
    periods[22:25] = [0.3] * 3
    write_steps(tmp_path, 0.25 * US, periods)
    code, found, err = run(monkeypatch, capsys, tmp_path, "steps")
    assert code == 0, err
    assert found["down_settle_us"] == pytest.approx([3.1, 1.0], abs=1e-6)
    assert found["up_settle_ns"] == pytest.approx([0, 0], abs=1e-3)
    assert "lower bound" in err


def test_a_step_up_is_timed_by_period_and_by_crest(tmp_path, monkeypatch, capsys):
    # crests 125 ns apart from 14.5 us: the 0.46 at 625 ns is the last out of band
    write_steps(tmp_path, 0.25 * US, crests=[1.2, 0.6, 0.46, 0.43, 0.4])
    code, found, err = run(monkeypatch, capsys, tmp_path, "steps")
    assert code == 0, err
    assert found["up_settle_ns"] == pytest.approx([0, 500], abs=1e-3)
    entry = 625 + 250 * (0.46 - 0.4488) / (0.46 - 0.43)
    assert found["up_crest_settle_ns"] == pytest.approx([0, entry], abs=2)


def test_steps_far_from_a_reset_fail(tmp_path, monkeypatch, capsys):
    write_steps(tmp_path, 0.5 * US)
    code, found, err = run(monkeypatch, capsys, tmp_path, "steps")
    assert code == 1 and not found
    assert "reset" in err


def test_steps_up_off_a_reset_start_fail(tmp_path, monkeypatch, capsys):
    write_steps(tmp_path, 0.25 * US, up_lead=0.1 * US)
    code, found, err = run(monkeypatch, capsys, tmp_path, "steps")
    assert code == 1 and not found
    assert "detector-1 reset" in err


# ---- thd630

def write_thd630(folder):
    # HD3 at -20 dBc until 3.5 us and -36 dBc in the last 1 us
    time = tones.sim_time(4.5 * US)
    early = tones.distorted_tone(time, 0.2, {3: -20})
    late = tones.distorted_tone(time, 0.2, {3: -36})
    tones.write_wrdata(folder / "thd630.txt", {"time": time, "vd": np.where(time < 3.5 * US, early, late)})
    clean_log(folder)


def test_thd630_reads_the_last_microsecond(tmp_path, monkeypatch, capsys):
    write_thd630(tmp_path)
    code, found, err = run(monkeypatch, capsys, tmp_path, "thd630")
    assert code == 0, err
    assert found["thd_dbc"] == pytest.approx([-36], abs=0.05)
    assert len(found["err_db"]) == 2


# ---- wake

def ready(time, release, count):
    """READY rising 2.75 us after ``release`` and staying high, or ``count`` short pulses 0.3 us apart."""
    starts = [float(release) + 2.75 * US + k * 0.3 * US for k in range(count)]
    return pulse(time, starts, 0.1 * US if count > 1 else 4.2 * US)


def write_wake(folder, ready_count):
    time = tones.sim_time(4.2 * US)
    for amplitude in (40, 630):
        for release in ("0.5e-6", "0.6e-6"):
            tones.write_wrdata(folder / f"wake_{amplitude}_{release}.txt", {
                "time": time, "vd": tones.stepped_tone(time, [0.4]), "ready": ready(time, release, ready_count)})
    clean_log(folder)


def test_wake_times_ready_from_each_release(tmp_path, monkeypatch, capsys):
    write_wake(tmp_path, 1)
    code, found, err = run(monkeypatch, capsys, tmp_path, "wake")
    assert code == 0, err
    assert found["ready_40mvpp_edge_us"] == pytest.approx([2.7505], abs=2e-3)
    assert found["ready_630mvpp_mid_us"] == pytest.approx([2.7505], abs=2e-3)
    assert len(found["ready_us"]) == 4


def test_wake_with_a_second_ready_edge_fails(tmp_path, monkeypatch, capsys):
    write_wake(tmp_path, 2)
    code, found, err = run(monkeypatch, capsys, tmp_path, "wake")
    assert code == 1
    assert "2 times" in err


def write_wake63(folder, ready_count=1, releases=("0.5e-6", "0.6e-6")):
    # 200 mVpp until 3.0 us, then 360 mVpp for the first release and 440 for the second
    time = tones.sim_time(4.2 * US)
    for release, vpp in zip(releases, (0.36, 0.44)):
        tones.write_wrdata(folder / f"wake_63_{release}.txt", {
            "time": time, "vd": tones.stepped_tone(time, [0.2] * 6 + [vpp]),
            "ready": ready(time, release, ready_count)})
    clean_log(folder)


def test_wake63_reads_the_envelope_from_ready_on(tmp_path, monkeypatch, capsys):
    write_wake63(tmp_path)
    code, found, err = run(monkeypatch, capsys, tmp_path, "wake63")
    assert code == 0, err
    assert found["ready_63mvpp_edge_us"] == pytest.approx([2.7505], abs=2e-3)
    assert found["ready_63mvpp_mid_us"] == pytest.approx([2.7505], abs=2e-3)
    assert found["err_63mvpp_edge_min_db"] == pytest.approx([20 * np.log10(0.36 / 0.4)], abs=0.02)
    assert found["err_63mvpp_mid_max_db"] == pytest.approx([20 * np.log10(0.44 / 0.4)], abs=0.02)
    assert len(found["err_db"]) == 4


def test_wake63_with_a_second_ready_edge_fails(tmp_path, monkeypatch, capsys):
    write_wake63(tmp_path, ready_count=2)
    code, found, err = run(monkeypatch, capsys, tmp_path, "wake63")
    assert code == 1
    assert "2 times" in err


def test_wake63_without_the_second_release_fails(tmp_path, monkeypatch, capsys):
    write_wake63(tmp_path, releases=("0.5e-6",))
    code, found, err = run(monkeypatch, capsys, tmp_path, "wake63")
    assert code == 1
    assert "wake_63_0.6e-6.txt" in err


@pytest.mark.parametrize("bench, write", [
    ("envelope", lambda folder: write_envelope(folder, [0.4] * 33)),
    ("hold40", lambda folder: write_hold40(folder, [0.4] * 9)),
    ("thd630", write_thd630),
    ("wake63", write_wake63)])
def test_rtl_benches_refuse_an_unconnected_sequencer(tmp_path, monkeypatch, capsys, bench, write):
    write(tmp_path)
    (tmp_path / "run.log").write_text(
        "Warning: mismatched XSPICE/co-simulator input counts: 5/0.\n")
    code, found, err = run(monkeypatch, capsys, tmp_path, bench)
    assert code == 1 and not found
    assert "co-simulation" in err


@pytest.mark.parametrize("bench, name", [
    ("hold40", "hold40.txt"), ("thd630", "thd630.txt"), ("wake63", "wake_63_0.5e-6.txt")])
def test_rtl_benches_without_their_file_fail(tmp_path, monkeypatch, capsys, bench, name):
    clean_log(tmp_path)
    code, found, err = run(monkeypatch, capsys, tmp_path, bench)
    assert code == 1 and not found
    assert name in err


def test_wake_without_a_supply_fails(tmp_path, monkeypatch, capsys):
    write_wake(tmp_path, 1)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDDD", raising=False)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert post.main(["wake"]) == 1
