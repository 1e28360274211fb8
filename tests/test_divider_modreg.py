"""Known answers for the modulus hand-off bench (benches/modreg.sp, as `deslo.py bench modreg`
runs it) on stand-in cells: the modulator is the real one, the divider path is ideal."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))
import blocks  # noqa: E402
from test_divider_benches import near, stand_in, use  # noqa: E402

T_REF_PS = 1e12 / 150e6
# the CK delays that put the stand-in path's earliest judged DIV edge at 7 % and its latest at
# 93 % of T (the deck's rule on its printed phases; the stand-in gate passes CK from its first
# edge, the real one one to two CK periods later)
STAND_IN_TDCK = {"tdck7": "15.0987e-9", "tdck93": "19.9226e-9"}
HANDOFF = ("wrong_moduli_7", "wrong_moduli_93", "handoff_wrong_moduli", "placement_error_pct", "rank1_tcq_ps")


def cells(retime=None, mod_reg=None):
    return {"ckgate": stand_in("div_ckgate_delay.spice"),
            "tspc_div23": stand_in("div_tspc_ideal.spice"),
            "retime": stand_in("div_retime_ideal.spice", **(retime or {})),
            "lshift": stand_in("div_lshift_load.spice"),
            "mod_reg": stand_in("div_modreg_ideal.spice", **(mod_reg or {}))}


def handoff(tmp_path, monkeypatch, swaps):
    use(tmp_path, monkeypatch, swaps)
    return blocks.run_block("modreg", "tt", tmp_path, vreg=1.0, params=STAND_IN_TDCK)


def test_modreg_ideal_path_hands_every_code_over(tmp_path, monkeypatch):
    figs = handoff(tmp_path, monkeypatch, cells())
    for name in HANDOFF:
        assert name in figs, f"no {name} printed"
    assert figs["handoff_wrong_moduli"] == 0
    assert figs["placement_error_pct"] <= 0.1
    assert figs["judged_periods_7"] >= 6 and figs["judged_periods_93"] >= 6
    assert (figs["lag_7"], figs["lag_93"]) == (1, 1)
    near(figs, "rank1_tcq_ps", 60)


def test_modreg_placement_moves_with_the_path_delay(tmp_path, monkeypatch):
    # retime's flops 66.7 ps slower: every DIV edge 1.000 % of T later (DIV is retimed on CKB, so
    # the gate's and the cells' delays do not move it); off by more than 0.1 % with no wrong
    # modulus, the bench prints the placement and withholds the hand-off figures
    delta_ps = T_REF_PS / 100
    figs = handoff(tmp_path, monkeypatch, cells(retime={"ta": f"{30 + delta_ps:.4f}p"}))
    near(figs, "div_phase_min_pct_7", 8.0, 0.1)
    near(figs, "div_phase_max_pct_93", 94.0, 0.1)
    near(figs, "placement_error_pct", 1.0, 0.1)
    assert "handoff_wrong_moduli" not in figs


def test_modreg_rank2_late_in_the_period_gives_wrong_moduli(tmp_path, monkeypatch):
    # P 3.16 ns (5.5 CK) after DIVCK: cell 2 reads P2 before it moves for moduli up to 12,
    # so the old code's P2 sets those periods
    figs = handoff(tmp_path, monkeypatch, cells(mod_reg={"t2": "3.16n"}))
    assert "handoff_wrong_moduli" in figs, "no hand-off figure printed"
    assert figs["handoff_wrong_moduli"] >= 1


def test_modreg_rank2_a_whole_period_late_is_a_lag_not_a_wrong_modulus(tmp_path, monkeypatch):
    # one more DIVCK flop before rank 2: every code one DIV period later, each used once and in
    # order; the bench's constant-lag search (0-4 REF periods) reads it as lag 2 (the ideal
    # path's 1), with no wrong modulus. The later sequence moves the edges by -5.0 % of T;
    # the CK delays below put them back at 7 % and 93 %
    use(tmp_path, monkeypatch, cells(mod_reg={"late": "1"}))
    figs = blocks.run_block("modreg", "tt", tmp_path, vreg=1.0,
                            params={"tdck7": "15.4327e-9", "tdck93": "20.2561e-9"})
    assert figs["placement_error_pct"] <= 0.1
    assert figs["handoff_wrong_moduli"] == 0
    assert (figs["lag_7"], figs["lag_93"]) == (2, 2)
