"""Known-answer tests of the levels, carry and speed60 benches: their inputs and decks, and the figures `post`
prints from the waveforms of an ideal synthetic channel.

The synthetic channel quantizes u = (x + FS)/LSB as floor(u + 0.1): its transition into code k lies at
u = k - 0.1. Each fine sweep (quarter-LSB steps about a level at a code centre) then steps between its fourth
and fifth input, so the transition line passes k - 0.5 at u = k - 0.125 at both ends: slope 1 code per LSB
(code_slope 1.0), and every level (at u = k + 0.5, code k) reads -0.125 LSB from it. Its timing is fixed:
first CLKC 0.3 ns after CLK falls, RST released 0.1 ns and the sampling gates off 0.05 ns after it, ten
decisions at period P (RDY 0.4 ns after each CLKC, the step's driver edge 0.5 ns after it, DONE 0.5 ns after
the tenth CLKC), so spare = (period - track) - 0.8 ns - 9 P, first_rdy 0.7 ns, start_margin 0.2 ns and
settle_margin = P - 0.5 ns - the slowest step's settling at tt (0.358 ns, step 7).
"""
import math
import os

import numpy as np
import pytest

import measure.levels as lv

VDD = 1.2
VCM = 0.5
EDGE = 20e-12


def quantize(x):
    return int(np.clip(math.floor((x + lv.FS) / lv.LSB + 0.1), 0, 1023))


def expected_error(x, line_offset=0.375):
    """Error of the ideal channel's code at input x from its transition line q = u - 0.375."""
    u = (x + lv.FS) / lv.LSB
    return quantize(x) - (u - line_offset)


class Wave:
    """A piecewise-linear node: a start value and steps (instant, new value), each 20 ps long, centred."""

    def __init__(self, v0):
        self.pts = [(0.0, v0)]

    def step(self, t, v):
        last = self.pts[-1][1]
        self.pts += [(t - EDGE / 2, last), (t + EDGE / 2, v)]


def write_pass(path, inputs, t_end, slow=None):
    """wrdata file of one pass of the ideal channel; slow maps a slot to its decision period (default 1 ns)."""
    slow = slow or {}
    n = {k: Wave(0.0) for k in ["clk", "done", "xch.clkc", "xch.rdy", "xch.xreg.x0.rstb"]}
    n.update({f"b{j}": Wave(0.0) for j in range(10)})
    n.update({f"xch.d{s}{b}": Wave(0.0) for s in "pn" for b in range(9)})
    n.update({f"xch.xs{s}.vg": Wave(VDD + VCM) for s in "pn"})
    n.update({k: Wave(VCM + sg * inputs[0] / 2) for k, sg in (("vinp", 1), ("vinn", -1),
                                                               ("xch.topp", 1), ("xch.topn", -1))})
    for i, x in enumerate(inputs):
        t_trk = lv.slot_start(i)
        t_smp = t_trk + lv.B.track
        per = slow.get(i, 1e-9)
        for k, sg in (("vinp", 1), ("vinn", -1), ("xch.topp", 1), ("xch.topn", -1)):
            if i:
                n[k].step(t_trk, VCM + sg * x / 2)
        n["clk"].step(t_trk, VDD)
        n["clk"].step(t_smp, 0.0)
        n["xch.xreg.x0.rstb"].step(t_trk + 0.2e-9, 0.0)
        n["xch.xreg.x0.rstb"].step(t_smp + 0.1e-9, VDD)
        for s in "pn":
            n[f"xch.xs{s}.vg"].step(t_trk + 0.1e-9, VDD + VCM)
            n[f"xch.xs{s}.vg"].step(t_smp + 0.05e-9, 0.0)
            for b in range(9):
                n[f"xch.d{s}{b}"].step(t_trk + 0.1e-9, 0.0)
        code = quantize(x)
        for k in range(10):
            t_c = t_smp + 0.3e-9 + k * per
            n["xch.clkc"].step(t_c, VDD)
            n["xch.clkc"].step(t_c + per / 2, 0.0)
            n["xch.rdy"].step(t_c + 0.4e-9, VDD)
            n["xch.rdy"].step(t_c + per - 0.1e-9, 0.0)
            if k < 9:
                bit = 8 - k
                side = "p" if (code >> (9 - k)) & 1 else "n"
                n[f"xch.d{side}{bit}"].step(t_c + 0.5e-9, VDD)
        t_done = t_smp + 0.3e-9 + 9 * per + 0.5e-9
        n["done"].step(t_done, VDD)
        n["done"].step(lv.slot_start(i + 1) + 0.1e-9, 0.0)
        for j in range(10):
            n[f"b{j}"].step(t_done, VDD if (code >> j) & 1 else 0.0)
    grid = np.unique(np.concatenate([[t for t, v in w.pts] for w in n.values()] + [[t_end]]))
    grid = grid[grid <= t_end]
    cols = {"time": grid, "v(vdd)": np.full(len(grid), VDD)}
    for k, w in n.items():
        tp, vp = zip(*w.pts)
        cols[f"v({k})"] = np.interp(grid, tp, vp)
    with open(path, "w") as f:
        f.write(" ".join(cols) + "\n")
        np.savetxt(f, np.column_stack(list(cols.values())))


def carry_inputs():
    """The carry inputs as the deck places them, from the codes of levels 0 and 31 of pass 1."""
    levels = lv.level_inputs()
    q_lo, q_hi = quantize(levels[0]), quantize(levels[31])
    slope = (q_hi - q_lo) / (levels[31] - levels[0])
    icept = q_lo - slope * levels[0]
    return [(code - 0.5 + off - icept) / slope for code, off in lv.carry_plan()]


def run_post(bench, tmp_path, monkeypatch, capsys, slow1=None, slow2=None):
    monkeypatch.setattr(lv, "B", lv.BENCHES[bench])
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    p1 = lv.pass1_inputs()
    write_pass(tmp_path / "levels_pass1.txt", p1, lv.slot_start(len(p1)) + 0.5e-9, slow1)
    if lv.B.carry:
        p2 = [0.0] * lv.SETTLE + carry_inputs()
        write_pass(tmp_path / "levels_pass2.txt", p2, lv.slot_start(len(p2)) + 0.5e-9, slow2)
    lv.post(str(tmp_path), VDD)
    out = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " in line and ":" not in line:
            k, v = line.split(" = ")
            out[k] = float(v)
    return out


# ---- inputs and decks


def test_levels_bench_holds_the_levels_and_fine_sweeps_only(monkeypatch):
    monkeypatch.setattr(lv, "B", lv.BENCHES["levels"])
    levels = lv.level_inputs()
    p1 = lv.pass1_inputs()
    assert len(p1) == 44
    assert p1[:2] == [0.0, 0.5]
    assert p1[2:34] == [levels[i] for i in lv._all_levels_order()]
    assert p1[34:] == pytest.approx([levels[e] + d * lv.LSB for e in (0, 31) for d in lv.FINE_STEPS])
    assert lv.carry_plan() == []


def test_carry_bench_holds_the_end_levels_range_points_fine_sweeps_and_carries(monkeypatch):
    monkeypatch.setattr(lv, "B", lv.BENCHES["carry"])
    levels = lv.level_inputs()
    p1 = lv.pass1_inputs()
    assert p1[:4] == [0.0, 0.5, levels[0], levels[31]]
    assert p1[4:8] == [-0.99, 0.99, -0.97, 0.97]
    assert p1[8:] == pytest.approx([levels[e] + d * lv.LSB for e in (0, 31) for d in lv.FINE_STEPS])
    plan = lv.carry_plan()
    assert len(plan) == 21
    assert sorted({c for c, o in plan}) == lv.CARRY_CODES
    assert plan[:2] == [(128, -3.0), (896, -3.0)]


def test_carry_deck_places_the_carries_from_levels_0_and_31(tmp_path, monkeypatch):
    monkeypatch.setattr(lv, "B", lv.BENCHES["carry"])
    path = tmp_path / "carry.sp"
    lv.write_deck(path)
    deck = path.read_text()
    # levels 0 and 31 are slots 2 and 3: read 50 ps before the capture edges at 85 and 110 ns
    assert "meas tran m_lo9 FIND v(b9) AT=8.495e-08" in deck
    assert "meas tran m_hi0 FIND v(b0) AT=1.0995e-07" in deck
    assert deck.count("\ntran 100p ") == 2
    assert "tran 100p 4.605e-07" in deck  # pass 1: 18 periods
    assert "tran 100p 5.855e-07" in deck  # pass 2: 23 periods


def test_levels_deck_is_one_pass_of_44_periods(tmp_path, monkeypatch):
    monkeypatch.setattr(lv, "B", lv.BENCHES["levels"])
    path = tmp_path / "levels.sp"
    lv.write_deck(path)
    deck = path.read_text()
    assert deck.count("\ntran 100p ") == 1
    assert "tran 100p 1.1105e-06" in deck
    assert "alterparam" not in deck and "meas " not in deck


@pytest.mark.parametrize("bench", ["levels", "carry", "speed60"])
def test_committed_decks_are_the_generated_ones(bench, tmp_path, monkeypatch):
    monkeypatch.setattr(lv, "B", lv.BENCHES[bench])
    path = tmp_path / f"{bench}.sp"
    lv.write_deck(path)
    root = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
    with open(os.path.join(root, "benches", f"{bench}.sp")) as f:
        assert path.read_text() == f.read(), f"benches/{bench}.sp is stale: make benches"


# ---- figures of the ideal channel


def test_levels_figures_of_the_ideal_channel(tmp_path, monkeypatch, capsys):
    fig = run_post("levels", tmp_path, monkeypatch, capsys)
    assert set(fig) == {"error_lsb", "spare_ns", "decisions_min", "code_slope", "settle_margin_ns",
                        "first_rdy_ns", "start_margin_ns"}
    assert fig["error_lsb"] == pytest.approx(0.125, abs=1e-4)
    assert fig["code_slope"] == pytest.approx(1.0, abs=1e-5)
    assert fig["spare_ns"] == pytest.approx(25 - 6 - 0.8 - 9, abs=1e-3)
    assert fig["decisions_min"] == 10
    assert fig["first_rdy_ns"] == pytest.approx(0.7, abs=1e-3)
    assert fig["start_margin_ns"] == pytest.approx(0.2, abs=1e-3)
    assert fig["settle_margin_ns"] == pytest.approx(1.0 - 0.5 - 0.358, abs=1e-3)


def test_carry_figures_of_the_ideal_channel(tmp_path, monkeypatch, capsys):
    fig = run_post("carry", tmp_path, monkeypatch, capsys)
    assert set(fig) == {"spare_ns", "decisions_min", "carry_error_lsb", "code_slope", "range_fs",
                        "settle_margin_ns", "first_rdy_ns", "start_margin_ns"}
    assert fig["carry_error_lsb"] == pytest.approx(max(abs(expected_error(x)) for x in carry_inputs()), abs=1e-4)
    assert fig["code_slope"] == pytest.approx(1.0, abs=1e-5)
    assert fig["range_fs"] == 0.99
    assert fig["spare_ns"] == pytest.approx(25 - 6 - 0.8 - 9, abs=1e-3)
    assert fig["decisions_min"] == 10


@pytest.mark.parametrize("bench, slow1, slow2", [
    ("levels", {43: 1.5e-9}, None),   # the last fine-sweep input
    ("levels", {20: 1.5e-9}, None),   # a level
    ("carry", {5: 1.5e-9}, None),     # the range point at +0.99 of full scale
    ("carry", None, {12: 1.5e-9}),    # a carry input
])
def test_spare_covers_every_conversion(bench, slow1, slow2, tmp_path, monkeypatch, capsys):
    fig = run_post(bench, tmp_path, monkeypatch, capsys, slow1, slow2)
    assert fig["spare_ns"] == pytest.approx(25 - 6 - 0.8 - 9 * 1.5, abs=1e-3)


def test_speed60_prints_the_figures_it_printed(tmp_path, monkeypatch, capsys):
    fig = run_post("speed60", tmp_path, monkeypatch, capsys)
    assert list(fig) == ["error_lsb", "spare_ns", "decisions_min", "carry_error_lsb", "code_slope", "range_fs",
                         "settle_margin_ns", "first_rdy_ns", "start_margin_ns"]
    assert fig["range_fs"] == 0.0
    assert fig["spare_ns"] == pytest.approx(50 / 3 - 4 - 0.8 - 9, abs=1e-3)
