"""Known answers for the supply-ripple row's three paths (model/run.py ripple_jitter and
outbuf_ripple_pp): the oscillator's supply (pushing), UP's level, and the output buffer."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "model")]
import run as model  # noqa: E402
import tuning  # noqa: E402


def test_outbuf_share_of_vdd():
    r = model.outbuf_ripple_pp({"outbuf_dpv": 227.6e-12})
    assert r["outbuf_pp_ps"] == pytest.approx(227.6 * 0.040)            # 40 mV pp on VDD
    assert r["outbuf_figure"]
    # twice the delay per volt: twice the share
    assert model.outbuf_ripple_pp({"outbuf_dpv": 455.2e-12})["outbuf_pp_ps"] == pytest.approx(2 * r["outbuf_pp_ps"])
    # a delay that falls with the supply counts as much as one that rises
    assert model.outbuf_ripple_pp({"outbuf_dpv": -227.6e-12})["outbuf_pp_ps"] == pytest.approx(r["outbuf_pp_ps"])


def test_outbuf_share_missing_figure_is_said():
    r = model.outbuf_ripple_pp({})
    assert not r["outbuf_figure"] and r["outbuf_pp_ps"] == 0.0
    r = model.outbuf_ripple_pp({"outbuf_dpv": float("nan")})
    assert not r["outbuf_figure"] and r["outbuf_pp_ps"] == 0.0


def test_ripple_paths_not_swapped(monkeypatch):
    """Stand-in model runs: the output phase moves by a sine whose size is set by which path
    carries the ripple (pushing 3 units, UP's level 1 unit, both 3.5 units): each share must come
    from its own run, and the total is the run with both plus the buffer."""
    fcw = 0.58
    f_out, _ = tuning.target(fcw)
    t = np.linspace(0, 300 * tuning.T_REF, 30001)
    tref = np.arange(301) * tuning.T_REF
    unit = 1e-12 * f_out                               # 1 ps of output time, in cycles

    def fake(params, fcw_, band, workdir, corner, cycles, extra=None, **kw):
        x = extra or {}
        size = 0.0
        if x.get("rip_v", 0.0) > 0:
            size = {(1.0, 1.0): 3.5, (1.0, 0.0): 3.0, (0.0, 1.0): 1.0}[(x["rip_osc"], x["rip_up"])]
        ph = size * unit * np.sin(2 * math.pi * 5e6 * t)
        return {"time": t, "ph": ph}, tref, 0.0

    monkeypatch.setattr(model, "preset_run", fake)
    params = {"rip_gain": 0.1, "outbuf_dpv": 40e-12}
    r = model.ripple_jitter(params, fcw, 8, "unused", cycles=300, skip=120)
    assert r["push_pp_ps"] == pytest.approx(6.0, rel=1e-3)
    assert r["level_pp_ps"] == pytest.approx(2.0, rel=1e-3)
    assert r["osc_pp_ps"] == pytest.approx(7.0, rel=1e-3)
    buf = 40 * 0.040
    assert r["outbuf_pp_ps"] == pytest.approx(buf)
    assert r["pp_ps"] == pytest.approx(7.0 + buf, rel=1e-3)
    assert r["vreg_ripple_mvpp"] == pytest.approx(4.0)


def test_loop_draw_sums_the_blocks_in_their_units():
    import blocks as BL
    import spice
    b = {"osc": {"itank_ma": 2.0}, "cml_div2": {"i_ma": 0.9}, "mmd": {"idd_ua": 500.0},
         "pfd": {"pfd_i_ua": 170.0}}
    assert BL.loop_draw_ma(b) == pytest.approx(3.57)
    b["mmd"]["idd_ua"] = 1000.0                                         # twice the divider path
    assert BL.loop_draw_ma(b) == pytest.approx(4.07)
    del b["pfd"]
    with pytest.raises(spice.BenchError, match="pfd_i_ua"):
        BL.loop_draw_ma(b)
    with pytest.raises(spice.BenchError, match="not a current"):
        BL.loop_draw_ma({"osc": {"itank_ma": 0.0}, "cml_div2": {"i_ma": 0.9}, "mmd": {"idd_ua": 500.0},
                         "pfd": {"pfd_i_ua": 170.0}})
