"""doc/datasheet.py (make datasheet): known answers on small made-up inputs in
tests/cases/datasheet_* (a made-up repository, datasheet_repo, and a made-up run of it,
datasheet_run). Seconds; no simulation."""
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
REPO_CASE = CASES / "datasheet_repo"
RUN_CASE = CASES / "datasheet_run"
sys.path.insert(0, str(ROOT / "doc"))
import datasheet as DS  # noqa: E402


@pytest.fixture()
def cfg():
    return DS.load_config(REPO_CASE, "deslo")


def spec(cfg, name):
    return next(s for s in cfg["specs"] if s["name"] == name)


def run_main(tmp_path, signoff, out_text=None):
    out = tmp_path / "datasheet.md"
    if out_text is not None:
        out.write_text(out_text)
    rc = DS.main(["--repo", str(REPO_CASE), "--signoff", str(signoff), "--out", str(out)])
    return rc, out


# ---- the run's values

@pytest.mark.parametrize("case", ["datasheet_values_order_a.csv", "datasheet_values_order_b.csv"])
def test_worst_in_both_orders(cfg, case):
    vals = DS.parse_values(CASES / case, cfg["specs"], cfg["corners"])
    # fosc_high has a minimum: the worst is the smallest (ss); relock a maximum: the largest (ff)
    assert DS.worst_of(vals["fosc_high"], spec(cfg, "fosc_high")) == (3.6, "ss")
    assert DS.worst_of(vals["relock"], spec(cfg, "relock")) == (2.5, "ff")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_row_with_both_bounds_in_both_orders(order):
    """A row held between -3 and 3: the worst is the figure nearest either bound (-1.5 at ss,
    1.5 from -3, before 0.9 at ff, 2.1 from 3), in either order of the figures; its limit reads
    as the range."""
    row = {"name": "gate", "min": -3.0, "max": 3.0, "unit": "mV"}
    entries = [("tt", "tt", 0.7), ("ss", "ss", -1.5), ("ff", "ff", 0.9)][::order]
    assert DS.worst_of(entries, row) == (-1.5, "ss")
    assert DS.worst_of([("tt", "tt", 2.9), ("ss", "ss", -2.0)][::order], row) == (2.9, "tt")
    assert DS.limit_text(row) == "-3 to 3 mV"


def test_garbled_line_fails(cfg):
    with pytest.raises(DS.DatasheetError, match="line 3: 4 fields"):
        DS.parse_values(CASES / "datasheet_values_garbled.csv", cfg["specs"], cfg["corners"])


def test_value_not_a_number_fails(cfg):
    with pytest.raises(DS.DatasheetError, match="'three' is not a number"):
        DS.parse_values(CASES / "datasheet_values_badvalue.csv", cfg["specs"], cfg["corners"])


def test_unknown_corner_fails(cfg):
    with pytest.raises(DS.DatasheetError, match="corner 'nokit'"):
        DS.parse_values(CASES / "datasheet_values_nokit.csv", cfg["specs"], cfg["corners"])


def test_table_matches_rows_by_their_text(cfg):
    t = DS.parse_table(RUN_CASE / "deslo" / "spec" / "table.md", cfg["specs"])
    assert t["lock"]["status"] == "unmet"
    assert t["jitter"]["status"] == "not measured" and t["jitter"]["worst"] is None
    assert t["fosc_high"]["status"] == "met" and t["fosc_high"]["worst"] == 3.6


# ---- the source rule

def test_source_rule(cfg):
    # model bench: a block-bench figure is schematic unless a cell of its bench is drawn
    assert DS.source_of(spec(cfg, "fosc_high"), cfg, "schematic")[0] == "schematic"
    # the model's own figure
    assert DS.source_of(spec(cfg, "relock"), cfg, "schematic")[0] == "model"
    # the whole loop with the drawn pfd (its [[cell]] layout key) is extracted
    assert DS.source_of(spec(cfg, "lock"), cfg, "schematic")[0] == "extracted"
    # a bench with no_corners is RTL
    assert DS.source_of(spec(cfg, "logic_bench"), cfg, "configured")[0] == "RTL"
    # the drawn detector's own configuration
    cp = DS.load_config(REPO_CASE, "pfd")
    assert DS.source_of(cp["specs"][0], cp, "layout")[0] == "extracted"


def test_the_start_benchs_rows_are_transistor_figures(cfg):
    """The model bench's start rows come from its transistor start bench (bias, regulator and
    tank, none drawn): schematic, not the behavioural model."""
    for fig in ("model.osc_start_run_us", "model.osc_start_vsg_window_err_mv"):
        row = {"name": "start", "figure": fig, "max": 1.0}
        assert DS.source_of(row, cfg, "schematic") == ("schematic", DS.BLOCK_FIGURES[fig][0])


def test_source_rule_without_a_drawn_cell(cfg):
    cfg = dict(cfg, drawn={})
    assert DS.source_of(spec(cfg, "lock"), cfg, "schematic")[0] == "schematic"


def test_reference_spur_follows_the_drawn_detector(cfg):
    row = {"name": "reference_spur", "figure": "model.ref_spur_dbc", "max": -40, "about": "x"}
    assert DS.source_of(row, cfg, "schematic")[0] == "extracted"
    assert DS.source_of(row, dict(cfg, drawn={}), "schematic")[0] == "schematic"


# ---- rows and pending

def test_row_without_a_value_reads_not_measured(cfg):
    run = DS.load_run(RUN_CASE, "deslo", cfg)
    pending = DS.parse_pending(REPO_CASE / "signoff" / "pending")
    line = DS.row_line(spec(cfg, "jitter"), run, pending, cfg["corners"], "r")
    cells = [c.strip() for c in line.strip("|").split("|")]
    assert cells[2:5] == [DS.NOT_MEASURED] * 3
    assert "met" not in cells[-1].replace("measured", "")


def test_unmet_row_points_to_pending(cfg):
    run = DS.load_run(RUN_CASE, "deslo", cfg)
    pending = DS.parse_pending(REPO_CASE / "signoff" / "pending")
    line = DS.row_line(spec(cfg, "lock"), run, pending, cfg["corners"], "r")
    assert "unmet, see signoff/pending (unmet at ff): drift 6.00 degree against 5 |" in line
    # a row held at tt alone says so at ss and ff, never a blank
    line = DS.row_line(spec(cfg, "logic_bench"), run, pending, cfg["corners"], "r")
    assert "| 0 | (tt only) | (tt only) |" in line


def test_a_partly_judged_row_says_where_while_its_finding_is_open(cfg, monkeypatch):
    """A met row named in PARTLY_JUDGED carries its text while the finding's key stands on the
    pending list, and reads plain "met" once the key is gone."""
    run = DS.load_run(RUN_CASE, "deslo", cfg)
    pending = DS.parse_pending(REPO_CASE / "signoff" / "pending")
    monkeypatch.setattr(DS, "PARTLY_JUDGED", {"relock": ("bench.flow", "met at two words only")})
    line = DS.row_line(spec(cfg, "relock"), run, pending, cfg["corners"], "r")
    assert line.endswith("| met at two words only |")
    pending.pop("bench.flow")
    line = DS.row_line(spec(cfg, "relock"), run, pending, cfg["corners"], "r")
    assert line.endswith("| met |")
    # an unmet row is never relabelled
    monkeypatch.setattr(DS, "PARTLY_JUDGED", {"lock": ("deslo:spec:jitter", "met at two words only")})
    line = DS.row_line(spec(cfg, "lock"), run, DS.parse_pending(REPO_CASE / "signoff" / "pending"),
                       cfg["corners"], "r")
    assert "unmet, see signoff/pending" in line


def test_unmet_row_missing_from_pending_fails(cfg):
    run = DS.load_run(RUN_CASE, "deslo", cfg)
    with pytest.raises(DS.DatasheetError, match="signoff/pending has no deslo:spec:lock"):
        DS.row_line(spec(cfg, "lock"), run, {}, cfg["corners"], "r")


def test_first_clause():
    assert DS.first_clause("unmet at ff: drift 5.65 degree (loop bench, made up); more") == \
        ("unmet at ff", "drift 5.65 degree")
    assert DS.first_clause("not built yet: the noise budget (a, b; c) that prints x") == \
        ("not built yet", "the noise budget that prints x")


# ---- RTL

def test_register_map_from_made_up_regs():
    regs = DS.parse_regs((REPO_CASE / "rtl" / "regs.sv").read_text())
    assert (regs["addr_bits"], regs["data_bits"]) == (2, 16)
    r0, r1 = regs["regs"]
    assert (r0["addr"], r0["name"]) == (0, "FCW")
    f = r0["fields"][0]
    assert (f["hi"], f["lo"], f["reset"], f["access"]) == (15, 0, 30000, "RW")
    assert "FCW_MIN = 1000" in r0["note"] and "FCW_MAX = 60000" in r0["note"]
    assert (r1["addr"], r1["name"]) == (1, "STATUS")
    by = {x["name"]: x for x in r1["fields"]}
    assert (by["lock"]["hi"], by["lock"]["access"], by["lock"]["reset"]) == (0, "RO", "live (lock)")
    assert (by["refused"]["hi"], by["refused"]["reset"], by["refused"]["text"]) == \
        (1, 0, "last word refused")
    assert (by["-"]["hi"], by["-"]["lo"]) == (15, 2)


def test_register_field_without_description_fails():
    with pytest.raises(DS.DatasheetError, match="spare"):
        DS.parse_regs((CASES / "datasheet_regs_undescribed.sv").read_text())


def test_sequencer_states_in_order():
    states, params = DS.parse_seq((REPO_CASE / "rtl" / "seq.sv").read_text())
    assert [s["name"] for s in states] == ["S_RESET", "S_BIAS", "S_TRACK"]
    assert states[1]["cycles"] == 300 and params["T_SETTLE"][0] == 75


# ---- the whole generator

def test_writes_datasheet_first_line_generated(tmp_path):
    rc, out = run_main(tmp_path, RUN_CASE)
    assert rc == 0
    text = out.read_text()
    first = text.splitlines()[0]
    assert "Generated by doc/datasheet.py" in first and "not to be edited by hand" in first
    assert "| fosc_high: highest output frequency | >= 3.54 GHz | 3.8 | 3.6 | 3.7 |" in text
    # the README's area, said so, when the report has none
    assert "600.0 um2 (30.00 x 20.00 um), the README's figure" in text
    # MOS footprints of the made-up pfd: 1.808 + 2.816 + 3.616 = 8.24 um2 -> 600 / 8.24
    assert "times 72.82" in text
    # lpf: MIM 100 um2, resistor 20 um2
    assert "| lpf | 1 | 0 | 100 | 20 | 120 (estimate) |" in text
    assert "doc/phase_noise_ss.png: phase noise by source at ss (the noise budget, make budget): " \
        "not yet drawn" in text


@pytest.mark.parametrize("gone", ["deslo/spec/table.md", "deslo/spec/values.csv",
                                  "deslo/report.json", "pfd/spec/values.csv"])
def test_missing_input_fails_and_leaves_output(tmp_path, gone, capsys):
    run = tmp_path / "run"
    shutil.copytree(RUN_CASE, run)
    (run / gone).unlink()
    rc, out = run_main(tmp_path, run, out_text="the previous datasheet\n")
    assert rc == 1
    assert out.read_text() == "the previous datasheet\n"
    assert Path(gone).name in capsys.readouterr().err


def test_garbled_values_fail_and_leave_output(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(RUN_CASE, run)
    shutil.copy(CASES / "datasheet_values_garbled.csv", run / "deslo" / "spec" / "values.csv")
    rc, out = run_main(tmp_path, run, out_text="kept\n")
    assert rc == 1 and out.read_text() == "kept\n"


def test_table_and_values_of_different_runs_fail(tmp_path, capsys):
    run = tmp_path / "run"
    shutil.copytree(RUN_CASE, run)
    v = run / "deslo" / "spec" / "values.csv"
    v.write_text(v.read_text().replace("lock,ff,6.0", "lock,ff,3.0"))
    rc, _ = run_main(tmp_path, run)
    assert rc == 1 and "same run" in capsys.readouterr().err
