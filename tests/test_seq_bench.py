# Sequencer bench and reset test in Icarus

import importlib.util
import re
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT

SCRIPT = ROOT / "scripts" / "seq_bench.py"
CASES = ROOT / "tests" / "cases"
FAULTS = ROOT / "tests" / "faults"
SOURCES = ["rtl/harlev_seq.sv", "benches/seq_tb.sv", "benches/seq_model.sv",
           "benches/seq_reset_tb.sv"]

spec = importlib.util.spec_from_file_location("seq_bench", SCRIPT)
seq_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(seq_bench)

# RTL slips that the bench must count, and those the reset test must count
BENCH_SLIPS = [
    CASES / "seq_ready_late.patch",
    CASES / "seq_rst_swapped.patch",
    CASES / "seq_one_sync_flop.patch",
    CASES / "seq_pulse_ungated.patch",
    CASES / "seq_ready_sync_clear.patch",
    CASES / "seq_count_sync_reset.patch",
    FAULTS / "seq_ready_early.patch",
]
RESET_SLIPS = [
    CASES / "seq_phase_no_reset.patch",
    CASES / "seq_count_no_reset.patch",
    CASES / "seq_meta_no_reset.patch",
    CASES / "seq_sync_sync_reset.patch",
    CASES / "seq_ready_sync_clear.patch",
]


@pytest.fixture
def copy(tmp_path):
    """A copy of the RTL and the benches to patch."""
    for source in SOURCES:
        (tmp_path / source).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / source, tmp_path / source)
    return tmp_path


def run(root):
    result = subprocess.run(
        [sys.executable, str(SCRIPT), "--root", str(root), "--out", str(root / "out")],
        capture_output=True, text=True, timeout=300,
    )
    return result.returncode, result.stdout


def figures(stdout):
    return (seq_bench.figure(stdout, "failures"), seq_bench.figure(stdout, "unknown_outputs"))


def apply(patch, root):
    assert "deliberate test bug" in patch.read_text().splitlines()[0].lower()
    subprocess.run(["patch", "-s", "-p1", "-d", str(root), "-i", str(patch)], check=True)


def edit(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1, old
    path.write_text(text.replace(old, new))


def test_rtl_passes_both(copy):
    code, out = run(copy)
    assert code == 0, out
    assert figures(out) == (0, 0)
    edge = re.search(r"on a rising edge counted that edge (\d+) times and missed it (\d+) times", out)
    assert int(edge[1]) + int(edge[2]) == 5


def test_release_on_edge_either_way(copy):
    # Let CLK win the race with PD, so that every release on a rising edge
    # misses that edge: the other copy of the model must take it.
    edit(copy / "benches/seq_tb.sv", "    pd = value;\n", "    #0 pd = value;\n")
    code, out = run(copy)
    assert code == 0, out
    assert figures(out) == (0, 0)
    assert "counted that edge 0 times and missed it 5 times" in out


@pytest.mark.parametrize("patch", BENCH_SLIPS, ids=lambda p: p.stem)
def test_bench_counts_slip(copy, patch):
    apply(patch, copy)
    code, out = run(copy)
    assert code == 0, out
    assert figures(out)[0] > 0


@pytest.mark.parametrize("patch", RESET_SLIPS, ids=lambda p: p.stem)
def test_reset_test_counts_slip(copy, patch):
    apply(patch, copy)
    code, out = run(copy)
    assert code == 0, out
    assert figures(out)[1] > 0


def test_table_times_catch_a_slip_the_model_shares(copy):
    # READY late in the RTL and in the model alike: only the table's times see it
    apply(CASES / "seq_ready_late.patch", copy)
    edit(copy / "benches/seq_model.sv", "ReadyEdges = 11;", "ReadyEdges = 12;")
    edit(copy / "benches/seq_tb.sv", "ready_rises < 400", "ready_rises < 300")
    code, out = run(copy)
    assert code == 0, out
    assert "seq_tb: 0 comparisons missed" in out
    assert "READY late" in out
    assert figures(out)[0] > 0


def test_compile_error_fails(copy):
    edit(copy / "rtl/harlev_seq.sv", "endmodule", "endmodul")
    code, out = run(copy)
    assert code != 0
    assert "FAILED" in out
    assert "failures =" not in out


def test_compile_warning_fails(copy):
    # a select past the vector's end, which Icarus replaces with x and only warns of
    edit(copy / "rtl/harlev_seq.sv", "refresh1_en <= (phase == 2'd1);", "refresh1_en <= phase[2];")
    code, out = run(copy)
    assert code != 0
    assert "iverilog warned on the bench" in out
    assert "failures =" not in out


def test_missing_rtl_fails(copy):
    (copy / "rtl/harlev_seq.sv").unlink()
    code, out = run(copy)
    assert code != 0
    assert "is missing" in out


def test_missing_figure_fails(copy):
    edit(copy / "benches/seq_reset_tb.sv", '$display("unknown_outputs = %0d", unknown);', "")
    code, out = run(copy)
    assert code != 0
    assert "unknown_outputs: printed 0 times" in out
    assert "unknown_outputs =" not in out


def test_short_coverage_stops(copy):
    edit(copy / "benches/seq_tb.sv", "checks < 40_000", "checks < 40_000_000")
    code, out = run(copy)
    assert code != 0
    assert "covered too little" in out


@pytest.mark.parametrize("log, value", [
    ("seq_tb: done\nfailures = 0\n", 0),
    ("failures = 17\nunknown_outputs = 3\n", 17),
])
def test_figure_reads_count(log, value):
    assert seq_bench.figure(log, "failures") == value


@pytest.mark.parametrize("log", [
    "",
    "seq_tb: done\n",
    "failures = x\n",
    "failures = -1\n",
    "failures = 2.5\n",
    "failures = 0\nfailures = 0\n",
    "unknown_outputs = 0\n",
])
def test_figure_missing_or_garbled_fails(log):
    with pytest.raises(seq_bench.BenchError):
        seq_bench.figure(log, "failures")
