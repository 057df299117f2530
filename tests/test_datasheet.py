# Datasheet generator

import importlib.util
import json
import shutil

import pytest

from conftest import ROOT

CASE = ROOT / "tests" / "cases" / "datasheet"
CORNERS = ("typ", "slow", "slow_cold", "fast")

_spec = importlib.util.spec_from_file_location("harlev_datasheet", ROOT / "scripts" / "datasheet.py")
datasheet = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(datasheet)

# each level's worst period in dB, as the envelope bench's post script prints it
LEVELS = (40, 63, 100, 160, 250, 400, 630)
ENVELOPE = {
    "typ": (-0.08, 0.05, 0.11, 0.18, 0.22, 0.27, 0.31),
    "slow": (-1.13, 0.02, 0.15, 0.25, 0.33, 0.41, 0.49),
    "slow_cold": (-0.9, -0.2, 0.04, 0.1, 0.17, 0.24, 0.3),
    "fast": (-0.95, -0.3, -0.12, 0.0, 0.05, 0.09, 0.12),
}

# each stage's lowest gain in dB and its rise over the VCTRL sweep
STAGE = {"typ": (-9.5, -5.6), "slow": (-9.0, -5.5), "slow_cold": (-9.8, -6.0), "fast": (-10.1, -6.3)}


def write_run_folders(run):
    """Write the envelope bench's post.log and the stage bench's stage_law.txt at each corner."""
    for corner in CORNERS:
        folder = run / "spec" / "envelope" / corner
        folder.mkdir(parents=True)
        lines = []
        for level, error in zip(LEVELS, ENVELOPE[corner]):
            lines += [f"err_db = {error:g}", f"out_{level}mvpp_mvpp = {400 * 10 ** (error / 20):.6g}",
                      f"err_{level}mvpp_db = {error:g}"]
        (folder / "post.log").write_text("\n".join(lines) + "\n")

        folder = run / "spec" / "stage" / corner
        folder.mkdir(parents=True)
        low1, low2 = STAGE[corner]
        rows = []
        for step in range(12):
            vctrl = 0.1 * step
            rows.append(f"{vctrl:g} {low1 + 2.1 * step:g} {vctrl:g} {low2 + 1.8 * step:g} "
                        f"{vctrl:g} 0.0286 {vctrl:g} 0.0015")
        (folder / "stage_law.txt").write_text("\n".join(rows) + "\n")


@pytest.fixture
def case(tmp_path):
    shutil.copytree(CASE, tmp_path / "case")
    write_run_folders(tmp_path / "case" / "run")
    return tmp_path / "case"


def run(case, *extra, out=None):
    out = out or case / "out"
    argv = ["--config", str(case / "config.toml"), "--run", str(case / "run"),
            "--summary", str(case / "summary.json"), "--pending", str(case / "pending"), "--out", str(out)]
    return datasheet.main(argv + list(extra)), out


def results(text):
    """The results table as {row: {column: cell}}."""
    lines = text.split("## Results", 1)[1].splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith("|"))
    table = []
    for line in lines[start:]:
        if not line.startswith("|"):
            break
        table.append(line)
    head = [cell.strip() for cell in table[0].strip("|").split("|")]
    rows = {}
    for line in table[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        rows[cells[0]] = dict(zip(head, cells))
    return rows


def set_status(case, name, status):
    path = case / "run" / "report.json"
    report = json.loads(path.read_text())
    for item in report["checks"]["spec"]["items"]:
        if item["name"] == name:
            item["status"] = status
    path.write_text(json.dumps(report))


def made(case, capsys):
    code, out = run(case)
    assert code == 0, capsys.readouterr().err
    return results((out / "datasheet.md").read_text()), out


def test_rows_land_in_their_corner_columns(case, capsys):
    rows, _ = made(case, capsys)
    assert list(rows["envelope"])[3:7] == list(CORNERS)
    assert rows["envelope"]["typ"] == "-0.08 to 0.31, met"
    assert rows["envelope"]["slow"] == "-1.13 to 0.49, missed"
    assert rows["envelope"]["slow_cold"] == "-0.90 to 0.30, met"
    assert rows["envelope"]["fast"] == "-0.95 to 0.12, met"
    assert rows["settle_up"]["slow"] == "550, met"
    assert rows["settle_up"]["fast"] == "400, met"
    assert rows["det_hold_hot"]["fast"] == "6.82 (temp=85), missed"
    assert rows["det_hold_hot"]["typ"] == "not asked"
    assert rows["stage_mismatch"]["typ"] == "14.03 to 14.26 (2 samples), met"
    assert rows["seq_bench"]["Netlist"] == "RTL (Icarus)"
    assert rows["det_hold_hot"]["Netlist"] == "schematic"
    assert rows["thd_high_gain"]["Netlist"] == "extracted stages"


def test_status_follows_the_run_and_the_pending_list(case, capsys):
    rows, _ = made(case, capsys)
    assert rows["settle_down"]["Status"].startswith("met, counted in whole 500 ns periods")
    assert rows["settle_up"]["Status"] == "met"
    assert rows["envelope"]["Status"] == "pending"
    assert rows["thd_low_gain"]["Status"] == "missed"
    assert rows["thd_low_gain"]["slow_cold"] == "-33.50, missed"
    assert rows["model_agreement"]["Status"] == "pending, not measured"
    assert rows["noise"]["Status"] == "missed (stretch)"


def test_narrowed_status_only_where_met(case, capsys):
    # a failed settle_down keeps its plain status, without the step phase
    set_status(case, "settle_down", "fail")
    rows, _ = made(case, capsys)
    assert rows["settle_down"]["Status"] == "missed"


def test_missed_figure_is_never_met(case, capsys):
    rows, _ = made(case, capsys)
    for name, row in rows.items():
        for corner in CORNERS:
            if row[corner].endswith("missed"):
                assert not row["Status"].startswith("met"), name


def test_pass_with_a_figure_outside_fails(case, capsys):
    # a report that passes thd_low_gain cannot stand beside a figure of -33.5 dBc
    set_status(case, "thd_low_gain", "pass")
    code, _ = run(case)
    assert code == 1
    assert "thd_low_gain" in capsys.readouterr().err


def test_failed_row_within_limit_is_not_met(case, capsys):
    # signoff failed settle_up for another reason: its corners are only within the limit
    set_status(case, "settle_up", "fail")
    rows, _ = made(case, capsys)
    assert rows["settle_up"]["Status"] == "missed"
    assert rows["settle_up"]["typ"] == "500, within limit"


def test_stretch_note_met_with_a_figure_outside_is_missed(case, capsys):
    path = case / "run" / "report.json"
    report = json.loads(path.read_text())
    report["checks"]["spec"]["notes"] = ["stretch row noise, met: 33.7 nV/rtHz"]
    path.write_text(json.dumps(report))
    rows, _ = made(case, capsys)
    assert rows["noise"]["Status"] == "missed (stretch)"


def test_header_and_captions_name_the_run(case, capsys):
    _, out = made(case, capsys)
    text = (out / "datasheet.md").read_text()
    commit = datasheet.git_commit()
    assert f"made by `make datasheet`" in text.split("## Design")[0]
    assert f"commit {commit}" in text.split("## Design")[0]
    assert "verdict FAIL" in text
    assert text.count(f"Made by `make datasheet`, run of ") == 5
    assert "| model | the Python model is not built yet |" in text


def test_plots_are_small_and_five(case, capsys):
    _, out = made(case, capsys)
    for name in datasheet.PLOTS.values():
        size = (out / name).stat().st_size
        assert 1000 < size < 150_000, name


def test_model_figures(case, capsys):
    _, out = made(case, capsys)
    text = (out / "datasheet.md").read_text()
    assert "| envelope error, 40 to 630 mVpp (4 levels) | -0.08 to 0.21 dB |" in text
    assert "| THD at the 630 mVpp gain | -43.10 dBc |" in text
    assert "| input-referred noise, total | 27.8 nV/rtHz |" in text


def test_envelope_levels_by_corner(case):
    levels = datasheet.envelope_levels([case / "run"], CORNERS)
    assert levels["slow"][0] == (40, -1.13)
    assert levels["fast"][-1] == (630, 0.12)


def test_worst_thd_in_both_orders():
    config = {"specs": [{"name": "thd_high_gain", "figure": "thd.hd_40mvpp_dbc"}]}
    for values in ([-50.0, -45.0], [-45.0, -50.0]):
        thd, _ = datasheet.thd_points(config, {"typ": {"thd_high_gain": values}}, ["typ"])
        assert thd == {"typ": [(40, -45.0)]}


def test_worst_settling_in_both_orders():
    for down, up in (([1.0, 2.0], [300.0, 500.0]), ([2.0, 1.0], [500.0, 300.0])):
        points = datasheet.settling_points({"typ": {"settle_down": down, "settle_up": up}}, ["typ"])
        assert points == {"typ": (2.0, 500.0)}


def test_where_reads_corner_sample_and_conditions():
    corners = list(CORNERS)
    assert datasheet.parse_where("typ", corners) == ("typ", None, "")
    assert datasheet.parse_where("typ sample 3", corners) == ("typ", 3, "")
    assert datasheet.parse_where("fast temp=85", corners) == ("fast", None, "temp=85")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.parse_where("nokit", corners)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.parse_where("typ sample", corners)


def test_where_reads_a_statistic_over_samples():
    corners = list(CORNERS)
    assert datasheet.parse_where("typ, sigma of 40 samples", corners) == ("typ", None, "sigma of 40 samples")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.parse_where("typ, median of 40 samples", corners)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.parse_where("typ,", corners)


def test_values_read_a_quoted_statistic_place(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(",".join(datasheet.VALUE_COLUMNS) + "\n"
                    'det_offset_40,"typ, sigma of 40 samples",2.46,mV,schematic\n'
                    "settle_up,fast,400,ns,schematic\n")
    values = datasheet.read_values(path)
    assert values["det_offset_40"] == [("typ, sigma of 40 samples", 2.46, "mV", "schematic")]
    assert values["settle_up"] == [("fast", 400.0, "ns", "schematic")]


# ---- Missing and garbled inputs

def fails(case, capsys, words):
    code, out = run(case)
    error = capsys.readouterr().err
    assert code == 1
    assert words in error
    assert not (out / "datasheet.md").exists()


def test_missing_values_fail(case, capsys):
    (case / "run" / "spec" / "values.csv").unlink()
    fails(case, capsys, "values.csv")


def test_missing_report_fails(case, capsys):
    (case / "run" / "report.json").unlink()
    fails(case, capsys, "report.json")


def test_missing_summary_names_make_model(case, capsys):
    (case / "summary.json").unlink()
    fails(case, capsys, "make model")


def test_command_bench_figures_marked_configured(case, capsys):
    path = case / "run" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("seq_bench,typ,0,,schematic", "seq_bench,typ,0,,configured"))
    assert "seq_bench,typ,0,,configured" in path.read_text()
    rows, _ = made(case, capsys)
    assert rows["seq_bench"]["Netlist"] == "RTL (Icarus)"
    assert rows["seq_bench"]["Status"] == "met"


def test_pending_row_whose_bench_ended_in_error(case, capsys):
    set_status(case, "model_agreement", "error")
    rows, _ = made(case, capsys)
    assert rows["model_agreement"]["Status"] == "pending, not measured"


def test_row_in_error_off_the_pending_list_fails(case, capsys):
    set_status(case, "model_agreement", "error")
    path = case / "pending"
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if not line.startswith("harlev:spec:model_agreement")))
    fails(case, capsys, "row model_agreement: no figure in values.csv (its bench ended in error)")


def test_unknown_item_status_fails(case, capsys):
    set_status(case, "settle_up", "skipped")
    fails(case, capsys, "status 'skipped'")


def test_missing_pending_list_fails(case, capsys):
    (case / "pending").unlink()
    fails(case, capsys, "pending list")


def test_pending_row_without_reason_fails(case, capsys):
    with open(case / "pending", "a") as pending:
        pending.write("harlev:spec:settle_up\n")
    fails(case, capsys, "has no reason")


def test_missing_row_figure_fails(case, capsys):
    path = case / "run" / "spec" / "values.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if not line.startswith("thd_high_gain,")))
    fails(case, capsys, "row thd_high_gain: no figure")


def test_missing_corner_of_a_row_fails(case, capsys):
    path = case / "run" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("settle_up,fast,400,ns,schematic\n", ""))
    fails(case, capsys, "row settle_up: no figure at fast")


@pytest.mark.parametrize("line, words", [
    ("thd_high_gain,typ,abc,dBc,schematic\n", "'abc' is not a number"),
    ("thd_high_gain,typ,nan,dBc,schematic\n", "not finite"),
    ("thd_high_gain,nokit,-50,dBc,schematic\n", "names no corner"),
    ("thd_high_gain,typ,-50\n", "cannot read"),
    ("thd_high_gain,typ,-50,dB,schematic\n", "unit 'dB'"),
    ("unknown_row,typ,1,dB,schematic\n", "unknown_row"),
    ("thd_high_gain,typ,-50,dBc,drawn\n", "netlist 'drawn'"),
])
def test_garbled_values_fail(case, capsys, line, words):
    path = case / "run" / "spec" / "values.csv"
    path.write_text(path.read_text() + line)
    fails(case, capsys, words)


def test_values_without_header_fail(case, capsys):
    path = case / "run" / "spec" / "values.csv"
    path.write_text("".join(path.read_text().splitlines(keepends=True)[1:]))
    fails(case, capsys, "first line")


@pytest.mark.parametrize("text, words", [
    ("{not json", "cannot read the run's report"),
    ('{"name": "harlev", "version": "1", "verdict": "FAIL", "checks": {}}', "no 'spec'"),
    ('{"name": "other", "version": "1", "verdict": "FAIL", "checks": {}}', "not of 'harlev'"),
])
def test_garbled_report_fails(case, capsys, text, words):
    (case / "run" / "report.json").write_text(text)
    fails(case, capsys, words)


def test_row_without_report_item_fails(case, capsys):
    path = case / "run" / "report.json"
    report = json.loads(path.read_text())
    report["checks"]["spec"]["items"] = [item for item in report["checks"]["spec"]["items"]
                                         if item["name"] != "settle_down"]
    path.write_text(json.dumps(report))
    fails(case, capsys, "row settle_down: report.json has no spec item")


@pytest.mark.parametrize("change, words", [
    (lambda summary: summary.pop("steps"), "keys"),
    (lambda summary: summary.update(source="transistors"), "not 'model'"),
    (lambda summary: summary["thd_dbc"].update({"630": None}), "thd_dbc 630"),
    (lambda summary: summary["sweep"][1].pop("error_db"), "sweep point 1"),
    (lambda summary: summary["noise_nv_rthz"].pop("total"), "total"),
    (lambda summary: summary.update(sweep=[]), "fewer than two"),
])
def test_garbled_summary_fails(case, capsys, change, words):
    path = case / "summary.json"
    summary = json.loads(path.read_text())
    change(summary)
    path.write_text(json.dumps(summary))
    fails(case, capsys, words)


def test_summary_not_json_fails(case, capsys):
    (case / "summary.json").write_text('{"source": "model", ')
    fails(case, capsys, "make model")


def test_missing_envelope_post_fails(case, capsys):
    (case / "run" / "spec" / "envelope" / "slow_cold" / "post.log").unlink()
    fails(case, capsys, "post.log")


def test_garbled_envelope_post_fails(case, capsys):
    path = case / "run" / "spec" / "envelope" / "typ" / "post.log"
    path.write_text(path.read_text().replace("err_100mvpp_db = 0.11", "err_100mvpp_db = 0.1.1"))
    fails(case, capsys, "cannot read 'err_100mvpp_db = 0.1.1'")


def test_garbled_stage_law_fails(case, capsys):
    path = case / "run" / "spec" / "stage" / "fast" / "stage_law.txt"
    path.write_text("0 1 0 2\n")
    fails(case, capsys, "stage_law.txt")


def test_no_steps_waveform_and_no_settling_fails(case, capsys):
    path = case / "run" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("settle_down,slow,1.5,us,schematic\n", ""))
    fails(case, capsys, "settle_down")


# ---- Preview from signoff sim folders

def test_preview_shows_no_row_as_met(case, capsys):
    sim = case / "sim"
    (sim / "spec").mkdir(parents=True)
    (sim / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        "thd_high_gain,typ,-72.3,dBc,schematic\n"
        "thd_low_gain,typ,-33.5,dBc,schematic\n")
    shutil.copytree(case / "run" / "spec" / "stage", sim / "spec" / "stage")
    code, out = run(case, "--sim", str(sim))
    assert code == 0, capsys.readouterr().err
    text = (out / "datasheet.md").read_text()
    rows = results(text)
    assert rows["thd_high_gain"]["Status"] == "within limit, not signed off"
    assert rows["thd_high_gain"]["typ"] == "-72.30, within limit"
    assert rows["thd_low_gain"]["Status"] == "missed"
    assert rows["settle_down"]["Status"] == "not in these runs"
    assert rows["thd_high_gain"]["slow"] == "not run"
    assert not any(row["Status"].startswith("met") for row in rows.values())
    assert "Envelope error against input level: not drawn" in text
    assert "Do not commit it." in text
