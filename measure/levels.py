"""The `levels`, `carry` and `speed60` benches: their stimulus (written as benches/levels.sp, benches/carry.sp
and benches/speed60.sp) and their figures.

Architecture, "Benches" (levels, speed60) and "Timing budget"; design review R2, R3, R5, R6, L6, V1; issue case
"The 32 levels miss every major carry".

Each deck runs the whole channel at its clock (CLK high for the track phase). Each input is applied at the
rising CLK that starts its track phase and held for one period. The endpoint line, in every bench that has
the fine sweeps, runs through the converter's own transitions next to the first and last of the 32 levels
(`transition_line`): a line through the quantized end codes can lean by half an LSB at each end, so a perfect
quantizer could read 1 LSB off it.

levels (40 MS/s, period 25 ns, track 6 ns; every corner and the five mismatch samples), one transient of 44
periods: two settling conversions, the 32 DC levels over 95% of full scale at code centres, in an order that
makes each track settle a large step (ends first, alternating sides), then five inputs a quarter LSB apart
about the first and about the last level, which locate the end transitions.

carry (40 MS/s as levels; the four corners, no samples; design review L6, V1: the range points and carry inputs
prove nothing the mismatch samples are judged on, so they left the levels deck), two transients:
  pass 1 (18 periods): two settling conversions, the first and last of the 32 levels, the range points at
          -0.99, +0.99, -0.97, +0.97 of full scale (R2), then the fine sweeps about the two levels as in levels,
          so its endpoint line is the same transition line;
  pass 2 (23 periods): two settling conversions, then carry inputs at -3, -0.5 and +0.5 LSB from the
          converter's real thresholds into the mid-scale, quarter-scale and eighth-scale codes (512; 256, 768;
          128, 384, 640, 896). The thresholds are taken, inside the deck, from the line through the codes of
          the first and last level of pass 1, so top-plate loading, offset and mismatch are included.

speed60 (60 MS/s, period 16.667 ns, track 4 ns, the stretch row): as carry, with eight of the 32 levels (0, 31,
4, 27, 8, 23, 12, 19) in pass 1 and no range points or fine sweeps (its line is through its end codes).

Figures (printed by `post`, from the waveforms the deck writes), and the benches that print them:
  error_lsb        (levels, speed60) worst |code - endpoint line| over the bench's levels (rows dc_levels,
                   dc_levels_typical, dc_levels_mismatch on levels)
  spare_ns         (all) least time from DONE (tenth decision) to the next rising CLK, over every conversion
                   of the bench's passes (rows decisions_done on levels, carry_decisions_done on carry,
                   speed_60msps on speed60). A conversion whose tenth decision does not come before the next
                   rising CLK gets a negative spare, extrapolated from its decisions so far at their mean period
                   (its log line says so)
  decisions_min    (all) fewest decisions (RDY rises) of a conversion before the next rising CLK
  carry_error_lsb  (carry, speed60) worst |code - endpoint line| over the carry inputs (rows carry_levels,
                   carry_levels_typical on carry)
  code_slope       (all) raw code slope of the endpoint line, codes per ideal LSB of input (1.0 for an unloaded
                   array); levels and carry print the same transition line's slope (R2)
  range_fs         (carry, speed60) largest |input| of the range points, as a fraction of full scale, whose
                   code is not saturated (0 or 1023) and lies within 2 LSB of the endpoint line extended
                   (speed60 has no range points and prints 0)
  settle_margin_ns (all) least time, over steps 2 to 10 of every conversion (R5), from the array driver input
                   edge of the step just switched (DP or DN at VDD/2) to the next CLKC rise, less that step's
                   settling time to 0.25 LSB from the driver input edge in the array's block bench at the
                   run's corner (SETTLE_NS)
  first_rdy_ns     (all) worst time from CLK falling to the first RDY, over every conversion (R6)
  start_margin_ns  (all) least time from the later of (RST released at the last register slice, both sampling
                   switch gates below threshold) to the first CLKC rise, over every conversion (R3)
The timing figures of levels and carry together cover every conversion the single levels deck once held.
Codes are read from the raw bits B, 50 ps before the rising CLK that ends each conversion: that is the edge
at which the retiming block captures them. The decks simulate the converter core (cells/channel.spice,
sharloop_core); the retiming block's capture (D against B, R3) is judged by the power bench on the whole
channel.
"""
import math
import os
import sys

import numpy as np

from .codes import bits_to_code, codes_at
from .fit import endpoint_errors, endpoint_line, threshold_input
from .deck import CONTROL_START, run_post, vectors, write_lines
from .waves import crossings, read_wrdata, value_at

T_FIRST = 10e-9      # first rising CLK
EN_RISE = 3e-9       # the bench wakes the channel before the first track phase
FS = 1.0             # full scale: +/-1.0 V differential (2.0 Vpp)
LSB = 2 * FS / 1024  # input LSB, 1.953 mV
SETTLE = 2           # settling conversions at the start of each pass
CARRY_CODES = [128, 256, 384, 512, 640, 768, 896]
CARRY_OFFSETS = [-3.0, -0.5, 0.5]  # LSB from the threshold into the code
RANGE_POINTS = [-0.99, 0.99, -0.97, 0.97]
FINE_STEPS = [-0.5, -0.25, 0.0, 0.25, 0.5]  # LSB about the first and last level: locate the end transitions
# settling of each step (D8 .. D0) to 0.25 LSB from its driver input edge, array block bench, at each corner
# (the array's design notes, table "Figures (bench cdac)"); the worst of the three phases of that bench
SETTLE_SLOW_NS = {8: 0.497, 7: 0.553, 6: 0.522, 5: 0.466, 4: 0.231, 3: 0.251, 2: 0.196, 1: 0.113, 0: 0.036}
SETTLE_NS = {
    "slow": SETTLE_SLOW_NS,
    "cold": {8: 0.438, 7: 0.527, 6: 0.502, 5: 0.461, 4: 0.223, 3: 0.245, 2: 0.194, 1: 0.111, 0: 0.038},
    "tt": {8: 0.289, 7: 0.358, 6: 0.335, 5: 0.304, 4: 0.164, 3: 0.130, 2: 0.097, 1: 0.055, 0: 0.060},
    "fast": {8: 0.258, 7: 0.259, 6: 0.235, 5: 0.200, 4: 0.079, 3: 0.084, 2: 0.058, 1: 0.030, 0: 0.040},
}


def settle_ns():
    """The array's settling figures at the corner of the run that signoff has just made."""
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if corner not in SETTLE_NS:
        raise ValueError(f"no array settling figures for corner '{corner}'")
    return SETTLE_NS[corner]
READ_BEFORE = 50e-12  # codes are read from B this long before the capture edge
SWITCH_VTH = 0.3     # gate-to-source voltage below which a sampling switch counts as off (R3)


class Bench:
    """Clock, inputs and figures of one bench written by this module (see the module's docstring).

    level_idx: the levels of pass 1, in the order applied; range_points: the range points after them (fractions
    of full scale); fine: the fine sweeps about levels 0 and 31 after those; carry: a second pass with the carry
    inputs, placed from the codes of levels 0 and 31 of pass 1; level_error: error_lsb printed over the levels.
    """

    def __init__(self, name, period, track, level_idx, range_points, fine, carry, level_error, title):
        self.name = name
        self.period = period
        self.track = track
        self.level_idx = level_idx
        self.range_points = range_points
        self.fine = fine
        self.carry = carry
        self.level_error = level_error
        self.title = title


def _all_levels_order():
    order = []
    for i in range(16):
        order += [i, 31 - i]
    return order


BENCHES = {
    "levels": Bench("levels", 25e-9, 6e-9, _all_levels_order(), [], True, False, True,
                    ["levels: the channel at 40 MS/s, the 32 DC levels and the fine sweeps about the end levels "
                     "(generated by measure/levels.py, make benches; do not edit)",
                     "* Architecture, Benches (levels); design review R3, R5, R6, L6. The figures are printed "
                     "by the"]),
    "carry": Bench("carry", 25e-9, 6e-9, [0, 31], RANGE_POINTS, True, True, False,
                   ["carry: the channel at 40 MS/s, the end levels, range points and carry inputs (generated by "
                    "measure/levels.py, make benches; do not edit)",
                    "* Architecture, Benches (levels); design review R2, R3, R5, R6, L6, V1. The figures are "
                    "printed by the"]),
    "speed60": Bench("speed60", 50e-9 / 3, 4e-9, [0, 31, 4, 27, 8, 23, 12, 19], [], False, True, True,
                     ["speed60: the channel at 60 MS/s with a 4 ns track phase, eight levels and the carry inputs "
                      "(generated by measure/levels.py, make benches; do not edit)",
                      "* Architecture, Benches (speed60); the stretch row speed_60msps. The figures are "
                      "printed by the"]),
}
B = BENCHES["levels"]


def level_inputs():
    """The 32 DC levels: evenly over +/-0.95 of full scale, each moved to the nearest code centre."""
    out = []
    for i in range(32):
        x = -0.95 * FS + i * 1.9 * FS / 31
        k = round((x + FS) / LSB - 0.5)
        out.append((k + 0.5) * LSB - FS)
    return out


def level_order():
    """Indices of the bench's levels in the order applied (levels: 0, 31, 1, 30, ..., so each track settles a
    large step; carry: 0, 31)."""
    return list(B.level_idx)


def fine_inputs():
    """Inputs about the first and last level, a quarter LSB apart, that locate the converter's transitions
    there (the endpoints of the fit); empty for a bench without them."""
    if not B.fine:
        return []
    levels = level_inputs()
    return [levels[end] + d * LSB for end in (0, 31) for d in FINE_STEPS]


def pass1_inputs():
    """Inputs of pass 1 in the order applied: the settling conversions, the levels, range points, fine sweeps."""
    levels = level_inputs()
    return [0.0, 0.5] + [levels[i] for i in level_order()] + [r * FS for r in B.range_points] + fine_inputs()


def carry_plan():
    """(code, offset) of each carry input, in the order applied: far thresholds alternate, so steps are large.
    Empty for a bench without the carry inputs (no pass 2)."""
    if not B.carry:
        return []
    thresholds = []
    lo, hi = 0, len(CARRY_CODES) - 1
    while lo <= hi:
        thresholds.append(CARRY_CODES[lo])
        if hi != lo:
            thresholds.append(CARRY_CODES[hi])
        lo, hi = lo + 1, hi - 1
    return [(c, off) for off in CARRY_OFFSETS for c in thresholds]


def slot_start(i):
    """Rising CLK that starts the track phase of conversion slot i."""
    return T_FIRST + i * B.period


# ---------------------------------------------------------------------------------------------------------
# The deck


def write_deck(path):
    p1 = pass1_inputs()
    plan = carry_plan()
    n1 = len(p1)
    n2 = SETTLE + len(plan) if plan else 0
    nslots = max(n1, n2)
    levels = level_inputs()
    order = level_order()
    # each pass ends just after the rising CLK that captures its last conversion (the code is read 50 ps
    # before it, the timing figures look 0.3 ns past it)
    t_end1 = slot_start(n1) + 0.5e-9
    t_end2 = slot_start(n2) + 0.5e-9
    L = list(B.title)
    L.append(f"* bench's post script, python3 -m measure.levels post {B.name}, from the waveforms written here.")
    L.append(".include ../cells/channel.spice")
    L.append("VDD vdd 0 {vdd}")
    L.append("VREF vref 0 {vref}")
    L.append(f"VEN en 0 PWL(0 0 {EN_RISE:.4g} 0 {EN_RISE + 50e-12:.4g} {{vdd}})")
    L.append(f"VCLK clk 0 PULSE(0 {{vdd}} {T_FIRST - 15e-12:.6g} 30p 30p {B.track - 30e-12:.6g} {B.period:.6g})")
    if plan:
        L.append("* input slot values (differential volts); pass 2 alters them to the carry inputs")
    else:
        L.append("* input slot values (differential volts)")
    for i in range(nslots):
        v = p1[i] if i < n1 else 0.0
        L.append(f".param pv{i} = {v:.9f}")
    pts = []
    for i in range(nslots):
        t0 = slot_start(i) + 20e-12
        t1 = slot_start(i + 1) - 20e-12 if i + 1 < nslots else slot_start(i + 1) + 10e-9
        pts.append((t0, f"pv{i}"))
        pts.append((t1, f"pv{i}"))
    for side, sign in (("vinp", "+"), ("vinn", "-")):
        body = " ".join(f"{t:.6g} {{vcm{sign}{p}/2}}" for t, p in pts)
        L.append(f"V{side.upper()} {side} 0 PWL(0 {{vcm{sign}pv0/2}} {body})")
    L.append("XCH vinp vinn vref clk en b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 done vdd 0 sharloop_core")
    L.append("* 10 Gohm from each top plate to ground: it defines the operating point of the held plates (a floating")
    L.append("* 1.09 pF node with only leakage), and moves a held sample by under 1 uV over a conversion")
    L.append("RHP xch.topp 0 1e10")
    L.append("RHN xch.topn 0 1e10")
    L.append("* and the operating point starts them at the common mode (at the fast corner it failed without)")
    L.append(".ic v(xch.topp)={vcm} v(xch.topn)={vcm}")
    L += CONTROL_START
    # only the nodes the figures read (design review L6)
    saves = ["vdd", "clk", "vinp", "vinn", "done"] + [f"b{j}" for j in range(9, -1, -1)] + \
            ["xch.topp", "xch.topn", "xch.clkc", "xch.rdy",
             "xch.xreg.x0.rstb", "xch.xsp.vg", "xch.xsn.vg"] + \
            [f"xch.d{side}{b}" for side in ("p", "n") for b in range(8, -1, -1)]
    L.append("save " + vectors(saves))
    # the largest internal step stays ngspice's default, the 100 ps print step: with 1 ns the transient stopped
    # on the drawn core with "timestep too small" 2.35 ns after EN rose (Design failures, CI time, item 2)
    L.append(f"tran 100p {t_end1:.6g}")
    L.append("wrdata levels_pass1.txt " + vectors(saves))
    if plan:
        _carry_pass(L, plan, levels, order, n2, nslots, t_end2, saves)
    L.append(".endc")
    L.append(".end")
    write_lines(path, L)


def _carry_pass(L, plan, levels, order, n2, nslots, t_end2, saves):
    """The deck's pass 2: the carry inputs placed from the codes of levels 0 and 31 of pass 1."""
    slot_lo = SETTLE + order.index(0)     # slot of the most negative level
    slot_hi = SETTLE + order.index(31)    # slot of the most positive level
    # endpoint line from the first and last levels, read from B just before their capture edges
    L.append("let half = {vdd}/2".replace("{vdd}", "v(vdd)[0]"))
    for tag, slot in (("lo", slot_lo), ("hi", slot_hi)):
        t_read = slot_start(slot + 1) - READ_BEFORE
        for j in range(9, -1, -1):
            L.append(f"meas tran m_{tag}{j} FIND v(b{j}) AT={t_read:.6g}")
        L.append(f"let q_{tag} = " + " + ".join(f"{2 ** j}*(m_{tag}{j} gt half)" for j in range(9, -1, -1)))
    x_lo, x_hi = levels[0], levels[31]
    L.append(f"let slope = (q_hi - q_lo)/({x_hi:.9f} - ({x_lo:.9f}))")
    L.append(f"let icept = q_lo - slope*({x_lo:.9f})")
    L.append("echo \"levels pass 1: endpoint codes $&q_lo $&q_hi\"")
    L.append("* carry inputs: offset (LSB, along the line) from the threshold into each code; settling slots at 0 V")
    for i in range(SETTLE):
        L.append(f"alterparam pv{i} = 0")
    for n, (code, off) in enumerate(plan):
        slot = SETTLE + n
        L.append(f"let c{slot} = ({code} - 0.5 + ({off}) - icept)/slope")
        L.append(f"alterparam pv{slot} = $&c{slot}")
    for i in range(n2, nslots):
        L.append(f"alterparam pv{i} = 0")
    for n in range(len(plan)):
        L.append(f"echo \"levels carry input {n}: $&c{SETTLE + n}\"")
    L.append("reset")
    L.append(f"tran 100p {t_end2:.6g}")
    L.append("wrdata levels_pass2.txt " + vectors(saves))


# ---------------------------------------------------------------------------------------------------------
# The figures


class Pass:
    """One transient's waveforms, read from the deck's wrdata file."""

    def __init__(self, path, vdd):
        w = read_wrdata(path)
        self.w = w
        self.t = w["time"]
        self.vdd = vdd

    def v(self, name):
        key = f"v({name})"
        if key not in self.w:
            raise KeyError(f"node {name} was not written by the deck")
        return self.w[key]

    def edges(self, name, direction, level=None):
        return crossings(self.t, self.v(name), self.vdd / 2 if level is None else level, direction)


def conversion_figures(ps, nslots, log):
    """Per-slot timing and codes of one pass; returns a dict of arrays and lists."""
    vdd = ps.vdd
    settle = settle_ns()
    clk_up = ps.edges("clk", +1)
    clk_dn = ps.edges("clk", -1)
    done_up = ps.edges("done", +1)
    rdy_up = ps.edges("xch.rdy", +1)
    clkc_up = ps.edges("xch.clkc", +1)
    rst_rel = ps.edges("xch.xreg.x0.rstb", +1)
    dpn_up = {side: {b: ps.edges(f"xch.d{side}{b}", +1) for b in range(9)} for side in ("p", "n")}
    gate_off = {}
    for side in ("p", "n"):
        vg = ps.v(f"xch.xs{side}.vg")
        vs = np.minimum(ps.v(f"vin{side}"), ps.v(f"xch.top{side}"))
        gate_off[side] = crossings(ps.t, vg - vs, SWITCH_VTH, -1)
    out = {"spare": [], "first_rdy": [], "start_margin": [], "settle": [], "codes": [], "undone": [],
           "decisions": []}
    bbits = [ps.v(f"b{j}") for j in range(9, -1, -1)]
    for i in range(nslots):
        t_trk = slot_start(i)
        t_smp = t_trk + B.track
        t_next = slot_start(i + 1)
        in_win = lambda e: e[(e > t_smp - 0.5e-9) & (e <= t_next + 0.3e-9)]
        dn = in_win(done_up)
        ru_all = rdy_up[(rdy_up > t_smp - 0.5e-9) & (rdy_up < t_next)]
        out["decisions"].append(min(len(ru_all), 10))
        if len(dn) == 0:
            # unfinished: the tenth decision never came before the next track phase reset the register.
            # The spare is extrapolated (negative): the decisions still missing at the mean decision period.
            out["undone"].append(i)
            if len(ru_all) >= 2:
                period = (ru_all[-1] - ru_all[0]) / (len(ru_all) - 1)
                spare = (t_next - ru_all[-1]) - (10 - len(ru_all)) * period
                out["spare"].append(min(spare * 1e9, 0.0))
                log(f"slot {i}: only {len(ru_all)} decisions before the next track phase; spare extrapolated "
                    f"at {period * 1e9:.3f} ns a decision: {spare * 1e9:.2f} ns")
            else:
                out["spare"].append(-(t_next - t_smp) * 1e9)
                log(f"slot {i}: {len(ru_all)} decisions before the next track phase")
        else:
            out["spare"].append((t_next - dn[0]) * 1e9)
        cf = clk_dn[(clk_dn > t_trk) & (clk_dn < t_next)]
        ru = rdy_up[(rdy_up > t_smp - 0.5e-9) & (rdy_up < t_next + 0.3e-9)]
        cu = clkc_up[(clkc_up > t_smp - 0.5e-9) & (clkc_up < t_next + 0.3e-9)]
        if len(cf) and len(ru):
            out["first_rdy"].append((ru[0] - cf[0]) * 1e9)
        if len(cu):
            rr = rst_rel[(rst_rel > t_smp - 0.5e-9) & (rst_rel < cu[0] + 1e-9)]
            go = [g[(g > t_smp - 0.5e-9) & (g < t_next)] for g in gate_off.values()]
            if len(rr) and all(len(g) for g in go):
                ready = max(rr[0], *[g[0] for g in go])
                out["start_margin"].append((cu[0] - ready) * 1e9)
            else:
                out["start_margin"].append(-99.0)
                log(f"slot {i}: RST release or switch turn-off not seen before the first CLKC")
        # R5: each step's driver input edge to the next CLKC rise, less the step's settling time
        for k in range(1, min(len(cu), 10)):
            bit = 9 - k  # DP/DN index switched by decision k - 1
            edges = [e for side in ("p", "n") for e in dpn_up[side][bit] if cu[k - 1] < e < cu[k]]
            if not edges:
                log(f"slot {i}: no driver edge of step {bit} between CLKC rises {k} and {k + 1}")
                out["settle"].append(-99.0)
                continue
            out["settle"].append((cu[k] - min(edges)) * 1e9 - settle[bit])
        # the code, as the retiming captures it at the next rising CLK; a bit still moving at that instant
        # (a conversion that ends at the edge) is read both ways, and the worse reading counts
        if i >= SETTLE and t_next <= ps.t[-1]:
            try:
                q = int(codes_at(ps.t, bbits, [t_next - READ_BEFORE], vdd)[0])
                out["codes"].append((q, q))
            except ValueError as e:
                lv = [value_at(ps.t, b, t_next - READ_BEFORE)[0] for b in bbits]
                q_lo = bits_to_code([x > 0.7 * vdd for x in lv])
                q_hi = bits_to_code([x > 0.3 * vdd for x in lv])
                log(f"slot {i}: {e}; read as {q_lo} and {q_hi}")
                out["codes"].append((q_lo, q_hi))
        else:
            out["codes"].append(None)
    return out


def transition_line(f1, nlev, fallback, log):
    """The endpoint line through the converter's own transitions next to the first and last level.

    Each fine sweep (five inputs a quarter LSB apart about an end level) holds a code step; the transition into
    the higher code k is taken midway between the two inputs that straddle it, and the line passes k - 0.5
    there (Measurement, fit: the continuous transfer crosses k - 0.5 at the threshold into k). A perfect
    quantizer then reads within 0.5 LSB of the line at every level, and a line through quantized end codes,
    which can lean by half an LSB at each end, is not used. A sweep with no step keeps the fallback line.
    """
    base = SETTLE + nlev + len(B.range_points)
    fine = fine_inputs()
    levels = level_inputs()
    pts = []
    for e, end in enumerate((0, 31)):
        xs = fine[e * len(FINE_STEPS):(e + 1) * len(FINE_STEPS)]
        qs = [f1["codes"][base + e * len(FINE_STEPS) + n] for n in range(len(FINE_STEPS))]
        if any(q is None or q[0] != q[1] for q in qs):
            log(f"fine sweep at level {end}: a code is missing or was read two ways; endpoint line of the codes kept")
            return fallback
        qv = [q[0] for q in qs]
        steps = [n for n in range(len(qv) - 1) if qv[n + 1] > qv[n]]
        if not steps:
            log(f"fine sweep at level {end}: codes {qv}, no transition; endpoint line of the codes kept")
            return fallback
        n = min(steps, key=lambda n: abs((xs[n] + xs[n + 1]) / 2 - levels[end]))
        t_in = (xs[n] + xs[n + 1]) / 2
        pts.append((t_in, qv[n + 1] - 0.5))
        log(f"fine sweep at level {end}: codes {qv}; transition into {qv[n + 1]} at {t_in:+.6f} V "
            f"(+/-{LSB / 8 * 1e3:.3f} mV)")
    (x0, k0), (x1, k1) = pts
    slope = (k1 - k0) / (x1 - x0)
    return slope, k0 - slope * x0


def level_figures(f1, log):
    """Codes of the bench's levels and the endpoint line: (x_levels, q_pairs, err, line), levels sorted by input.

    The line is the transition line where the bench has the fine sweeps, else the line through the end codes. A
    level read two ways (a bit moving at the capture edge) is fitted at its mean and judged at its worse reading.
    """
    levels = level_inputs()
    order = level_order()
    ranked = sorted(range(len(order)), key=lambda pos: order[pos])
    q_pairs = []
    for pos in ranked:
        q = f1["codes"][SETTLE + pos]
        if q is None:
            raise ValueError(f"level {order[pos]} has no code")
        q_pairs.append(q)
    q_lo = np.array([a for a, b in q_pairs], dtype=float)
    q_hi = np.array([b for a, b in q_pairs], dtype=float)
    x_levels = np.array([levels[order[pos]] for pos in ranked])
    line = endpoint_line(x_levels, (q_lo + q_hi) / 2)
    if B.fine:
        line = transition_line(f1, len(order), line, log)
    e_lo = endpoint_errors(x_levels, q_lo, line)
    e_hi = endpoint_errors(x_levels, q_hi, line)
    err = np.where(np.abs(e_lo) > np.abs(e_hi), e_lo, e_hi)
    return x_levels, q_pairs, err, line


def carry_figures(ps2, f2, line, log):
    """Worst |code - line| over the carry inputs, each read at the differential input of pass 2 in the middle
    of its track phase (the input as applied)."""
    plan = carry_plan()
    carries = np.array([value_at(ps2.t, ps2.v("vinp") - ps2.v("vinn"), slot_start(SETTLE + n) + B.track / 2)[0]
                        for n in range(len(plan))])
    c_pairs = [f2["codes"][SETTLE + n] for n in range(len(plan))]
    if any(c is None for c in c_pairs):
        raise ValueError("a carry input has no code")
    ec_lo = endpoint_errors(carries, np.array([a for a, b in c_pairs], dtype=float), line)
    ec_hi = endpoint_errors(carries, np.array([b for a, b in c_pairs], dtype=float), line)
    err_carry = np.where(np.abs(ec_lo) > np.abs(ec_hi), ec_lo, ec_hi)
    for n, (code, off) in enumerate(plan):
        a, b = c_pairs[n]
        log(f"carry {code} {off:+.1f} LSB: input {carries[n]:+.6f} V, code {int((a + b) / 2)}, "
            f"{err_carry[n]:+.2f} LSB")
    return float(np.abs(err_carry).max())


def range_figure(f1, line, log):
    """Largest |range point| (fraction of full scale) whose code is unsaturated and within 2 LSB of the line
    extended (R2); 0 when none is, or the bench has none."""
    range_ok = []
    for n, r in enumerate(B.range_points):
        qa, qb = f1["codes"][SETTLE + len(level_order()) + n]
        x = r * FS
        ea, eb = (q - (line[0] * x + line[1]) for q in (qa, qb))
        if all(0 < q < 1023 for q in (qa, qb)) and max(abs(ea), abs(eb)) <= 2.0:
            range_ok.append(abs(r))
        log(f"range point {r:+.2f} FS: code {qa}" + (f"/{qb}" if qb != qa else "") + f", {ea:+.2f} LSB from the line")
    return max(range_ok) if range_ok else 0.0


def post(run_dir, vdd):
    lines = []
    log = lambda s: lines.append(f"{B.name}: " + s)
    passes = [(Pass(os.path.join(run_dir, "levels_pass1.txt"), vdd), len(pass1_inputs()))]
    if B.carry:
        passes.append((Pass(os.path.join(run_dir, "levels_pass2.txt"), vdd), SETTLE + len(carry_plan())))
    # the timing figures of every conversion of every pass
    fs = [conversion_figures(ps, n, log) for ps, n in passes]
    f1 = fs[0]
    joined = {k: sum((f[k] for f in fs), []) for k in ("spare", "decisions", "settle", "first_rdy", "start_margin")}

    x_levels, q_pairs, err, line = level_figures(f1, log)
    figures = {}
    if B.level_error:
        figures["error_lsb"] = float(np.abs(err).max())
    figures["spare_ns"] = float(min(joined["spare"]))
    figures["decisions_min"] = int(min(joined["decisions"]))
    if B.carry:
        figures["carry_error_lsb"] = carry_figures(passes[1][0], fs[1], line, log)
    figures["code_slope"] = float(line[0] * LSB)  # codes per ideal input LSB
    if B.carry:
        figures["range_fs"] = float(range_figure(f1, line, log))
    settle = np.array(joined["settle"])
    figures["settle_margin_ns"] = float(settle.min()) if len(settle) else float("nan")
    figures["first_rdy_ns"] = float(max(joined["first_rdy"]))
    figures["start_margin_ns"] = float(min(joined["start_margin"]))

    log("level codes, by input: " + " ".join(f"{a}" if a == b else f"{a}/{b}" for a, b in q_pairs))
    log("level errors, by input: " + " ".join(f"{e:+.2f}" for e in err))
    for s in lines:
        print(s)
    for k, v in figures.items():
        if isinstance(v, float) and not math.isfinite(v):
            raise ValueError(f"figure {k} could not be measured")
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")


def main(argv):
    global B
    if len(argv) >= 2 and argv[-1] in BENCHES and argv[0] in ("deck", "post"):
        B = BENCHES[argv.pop()]
    if len(argv) == 2 and argv[0] == "deck":
        write_deck(argv[1])
    elif len(argv) == 1 and argv[0] == "post":
        run_post("levels", post)
    else:
        sys.exit("usage: python3 -m measure.levels deck PATH [levels|carry|speed60] | post [levels|carry|speed60]")


if __name__ == "__main__":
    main(sys.argv[1:])
