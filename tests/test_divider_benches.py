"""Known answers for the divider path's benches mmd, rank1 and lshift: each real deck run
on stand-in cells from tests/cases/div_*.spice whose delays and moduli are known by construction."""
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import spice  # noqa: E402

CASES = ROOT / "tests" / "cases"
TOL_PS = 4.0        # stand-in flops switch within ~2 ps of their clock's mid-rail crossing
TCK_PS = 500.0      # mmd bench: CK at 2 GHz


def stand_in(name, **params):
    """A stand-in's text with some of its subckt parameters' defaults changed."""
    text = (CASES / name).read_text()
    for key, value in params.items():
        text, n = re.subn(rf"(?im)(^\.subckt\s.*\sparams:.*\s){key}=\S+", rf"\g<1>{key}={value}", text)
        assert n == 1, f"{name}: no parameter {key}"
    return text


def netlist_with(tmp_path, swaps):
    """Every listed cell from blocks/, with those in `swaps` (cell: text) replaced."""
    text = []
    for cell in spice.cells():
        text.append(swaps[cell] if cell in swaps else (ROOT / "blocks" / f"{cell}.spice").read_text())
    path = tmp_path / "cells.spice"
    path.write_text("\n".join(text) + "\n")
    return path


def use(tmp_path, monkeypatch, swaps):
    tmp_path.mkdir(parents=True, exist_ok=True)
    header = spice.own_header("tt", tmp_path / "header.spice")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist_with(tmp_path, swaps)))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")


def run_deck(tmp_path, monkeypatch, deck, swaps, params=None, want=()):
    use(tmp_path, monkeypatch, swaps)
    return spice.run(ROOT / "benches" / f"{deck}.sp", "tt", tmp_path / "run", params, want=want)


def printed(log):
    """The figures a run printed, read back from its log (for a run that failed)."""
    figs = {}
    for line in log.read_text(errors="replace").splitlines():
        m = spice.FIGURE.match(line)
        if m:
            figs[m[1]] = float(m[2])
    return figs


def near(figs, name, value, tol=TOL_PS):
    assert name in figs, f"no {name} printed"
    assert abs(figs[name] - value) <= tol, f"{name} = {figs[name]:.2f}, built {value:.2f}"


# mmd: ckgate tg, each cell tcq, retime's clock lines tb and flops ta
def mmd_cells(ckgate=None, tspc=None, retime=None):
    return {"ckgate": stand_in("div_ckgate_delay.spice", **(ckgate or {})),
            "tspc_div23": stand_in("div_tspc_ideal.spice", **(tspc or {})),
            "retime": stand_in("div_retime_ideal.spice", **(retime or {})),
            "lshift": stand_in("div_lshift_load.spice")}


def mmd_delays(tg, tcq, tb, ta, swap=False):
    """The figures the stand-ins are built to give: OUT tg + tcq after CK; DIV ta after
    retime's sampling clock (CKB, or CK a half period later when swapped) plus tb."""
    out = tg + tcq
    sample = (TCK_PS if swap else TCK_PS / 2) + tb
    return {"tpd_ck_to_out_ps": out, "tpd_ck_to_div_ps": sample + ta,
            "tpd_ckb_to_div_ps": sample + ta - TCK_PS / 2,
            "retime_setup_ps": sample - out, "retime_hold_ps": TCK_PS + out - sample}


MMD_FIGS = ("wrong_moduli", "periods_checked", "tpd_ck_to_out_ps", "tpd_ck_to_div_ps", "tpd_ckb_to_div_ps",
            "retime_setup_ps", "retime_hold_ps")


def test_mmd_correct_stand_ins_give_no_wrong_modulus_and_their_delays(tmp_path, monkeypatch):
    figs = run_deck(tmp_path, monkeypatch, "mmd", mmd_cells(), want=MMD_FIGS)
    assert figs["wrong_moduli"] == 0
    assert figs["periods_checked"] == 10
    for name, value in mmd_delays(30, 40, 20, 30).items():
        near(figs, name, value)


def test_mmd_twice_the_delays_read_twice(tmp_path, monkeypatch):
    figs = run_deck(tmp_path, monkeypatch, "mmd",
                    mmd_cells({"tg": "60p"}, {"tcq": "80p"}, {"tb": "40p", "ta": "60p"}), want=MMD_FIGS)
    assert figs["wrong_moduli"] == 0
    for name, value in mmd_delays(60, 80, 40, 60).items():
        near(figs, name, value)


def test_mmd_one_dropped_ck_pulse_is_one_wrong_modulus(tmp_path, monkeypatch):
    # CK pulse 100 (high 50.25-50.5 ns) held low: period 8 (sent 11, CK edges 94-105) counts 12
    figs = run_deck(tmp_path, monkeypatch, "mmd", mmd_cells({"tdrop1": "50.1e-9", "tdrop2": "50.6e-9"}),
                    want=MMD_FIGS)
    assert figs["wrong_moduli"] == 1
    assert figs["periods_checked"] == 10


def test_mmd_a_divider_deaf_to_p_is_counted_wrong(tmp_path, monkeypatch):
    # P read as 7: every period 15 CK long; right only where 15 was sent, and the edges
    # run out after seven periods (the three unseen count as wrong)
    figs = run_deck(tmp_path, monkeypatch, "mmd", mmd_cells(tspc={"pforce": "1"}), want=("wrong_moduli",))
    assert figs["wrong_moduli"] == 9
    assert figs["periods_checked"] == 7


def test_mmd_swapped_ck_and_ckb_at_retime_move_div_half_a_period(tmp_path, monkeypatch):
    figs = run_deck(tmp_path, monkeypatch, "mmd", mmd_cells(retime={"swap": "1"}), want=MMD_FIGS)
    assert figs["wrong_moduli"] == 0     # OUT is what the modulus count reads
    for name, value in mmd_delays(30, 40, 20, 30, swap=True).items():
        near(figs, name, value)
    assert figs["tpd_ckb_to_div_ps"] > TCK_PS / 2


def test_mmd_without_out_edges_prints_no_delay_and_fails_the_run(tmp_path, monkeypatch):
    with pytest.raises(spice.BenchError, match="no number printed for tpd_ck_to_out_ps"):
        run_deck(tmp_path, monkeypatch, "mmd", mmd_cells(tspc={"dead": "1"}), want=MMD_FIGS)
    figs = printed(tmp_path / "run" / "mmd.log")
    assert figs["wrong_moduli"] == 10
    assert figs["periods_checked"] == 0


# lshift: an ideal line of tl at VDD
LSHIFT_FIGS = ("pulses_in", "pulses_out", "missed_pulses", "out_width_ps", "tpd_ps", "tpd_fall_ps")
IN_WIDTH_PS = 500.0     # the bench's pulses, 0.5 ns at mid-rail


@pytest.mark.parametrize("tl", [50, 100])
def test_lshift_ideal_line_passes_twelve_pulses_with_its_delay(tmp_path, monkeypatch, tl):
    figs = run_deck(tmp_path, monkeypatch, "lshift", {"lshift": stand_in("div_lshift_ideal.spice", tl=f"{tl}p")},
                    want=LSHIFT_FIGS)
    assert (figs["pulses_in"], figs["pulses_out"], figs["missed_pulses"]) == (12, 12, 0)
    near(figs, "tpd_ps", tl, 1.0)
    near(figs, "tpd_fall_ps", tl, 1.0)
    near(figs, "out_width_ps", figs["in_width_ps"], 1.0)


def test_lshift_inverted_output_reads_as_width_and_delay(tmp_path, monkeypatch):
    # Y = /A: still twelve rising edges (none missed), so only the edge figures show it:
    # Y rises on A falling (delay = width + tl) and its pulses read negative
    figs = run_deck(tmp_path, monkeypatch, "lshift", {"lshift": stand_in("div_lshift_ideal.spice", inv="1")},
                    want=LSHIFT_FIGS)
    assert (figs["pulses_out"], figs["missed_pulses"]) == (12, 0)
    near(figs, "tpd_ps", IN_WIDTH_PS + 50, 2.0)
    near(figs, "tpd_fall_ps", 50 - IN_WIDTH_PS, 2.0)
    assert figs["out_width_ps"] < 0


def test_lshift_without_output_misses_all_and_fails_the_run(tmp_path, monkeypatch):
    with pytest.raises(spice.BenchError, match="no number printed for out_width_ps"):
        run_deck(tmp_path, monkeypatch, "lshift", {"lshift": stand_in("div_lshift_ideal.spice", dead="1")},
                 want=LSHIFT_FIGS)
    figs = printed(tmp_path / "run" / "lshift.log")
    assert (figs["pulses_out"], figs["missed_pulses"]) == (0, 12)


# rank1: rank 1 t1 after REF, rank 2 t2 after DIVCK
RANK1_FIGS = ("rank1_edges", "rank2_edges", "rank1_tcq_max_ps", "rank2_tcq_max_ps")


@pytest.mark.parametrize("t1, t2", [(60, 40), (120, 80)])
def test_rank1_reads_the_built_clock_to_out(tmp_path, monkeypatch, t1, t2):
    # the bench's D moves bit 0 at REF edges 2-5, bit 1 at 3 and 5, bit 2 at 2 and 4: 8 edges a rank
    figs = run_deck(tmp_path, monkeypatch, "rank1",
                    {"mod_reg": stand_in("div_modreg_ideal.spice", t1=f"{t1}p", t2=f"{t2}p")}, want=RANK1_FIGS)
    assert (figs["rank1_edges"], figs["rank2_edges"]) == (8, 8)
    near(figs, "rank1_tcq_max_ps", t1)
    near(figs, "rank2_tcq_max_ps", t2)


def test_rank1_on_ref_falling_prints_no_clock_to_out_and_fails_the_run(tmp_path, monkeypatch):
    # rank 1 on the wrong edge moves half a REF period late, outside the bench's 1 ns windows
    with pytest.raises(spice.BenchError, match="no number printed for rank1_tcq_max_ps"):
        run_deck(tmp_path, monkeypatch, "rank1", {"mod_reg": stand_in("div_modreg_ideal.spice", r1fall="1")},
                 want=RANK1_FIGS)
    figs = printed(tmp_path / "run" / "rank1.log")
    assert figs["rank1_edges"] == 0
