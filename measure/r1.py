"""The `r1` bench (design review R1): comparator, loop and register swept through two transitions.

The real comparator, loop and register, with an ideal array: each top plate is the sampled input less the
switched units, VREF/512 a unit, from a behavioural source (through 200 ohm into 20 fF), so the transitions
sit at the ideal thresholds plus the comparator's own lean. At 40 MS/s, after two settling conversions, the
differential input is swept in 0.02 LSB steps over +/-0.08 LSB about the mid-scale threshold (code 511 to
512, near 0 V), where decision 1 is the near-metastable one, and about the lower quarter-scale threshold (code
255 to 256, near -0.5 V), where decision 2 is, right after a full-scale decision 1. Neither threshold sits
where the ideal array puts it: the comparator's own offset moves the mid-scale one (on the drawn comparator
by more than 0.45 LSB at fast on its second cut), and its decision after a large one leans by a fraction of an
LSB that depends on how long the loop resets it (more than 0.3 LSB at tt on the drawn comparator's first cut).
So both are located first: pass 1 holds a coarse sweep in 0.15 LSB steps about each, from -1.35 to +0.45 LSB
about 0 V and from -0.45 to +1.35 LSB about -0.5 V; pass 2 sweeps each in 0.02 LSB steps over +/-0.08 LSB about
the midpoint of the coarse step where its code first rises to the code above the threshold (the deck finds both
from pass 1's bits). A coarse sweep that does not rise within its range voids the run. 48 conversions. The
inputs sit so close to a threshold that one decision of each conversion is near-metastable.

Written as the deck benches/r1.sp by `python3 -m measure.r1 deck benches/r1.sp` (make benches). Figures, over
both passes:
  pair_errors      bits (over the ten slices of every conversion) whose latch has neither or both sides set
                   before the next rising CLK
  captures_min     fewest captures (ACK pulses) of a conversion
  monotonic_errors steps of each sweep (mid-scale, quarter-scale coarse and fine) where the code falls as the
                   input rises
  hold_margin_ps   least time from a slice's latch node being set (below 20% of VDD) to the comparator's
                   winning output falling below VDD/2 in the following reset (30 ps needed)
  clkc_after_done  CLKC rises after DONE within a conversion (no CLKC after DONE)

Timing of the loop (architecture, "Timing budget"; design review L2), over every conversion of both passes,
the settling ones included; each edge at VDD/2, worst case (largest time, smallest margin):
  comp_ns          CLKC rising to RDY rising (the comparator and the ready detection)
  rdy_ack_ns       RDY rising to ACK's active edge (capture and the ACK domino; ACK is active low)
  ack_clkcf_ns     ACK's active edge to CLKC falling (the off-path)
  clkcf_rdyf_ns    CLKC falling to RDY falling (the comparator's output reset, the ready detection)
  rdyf_clkcr_long_ns, rdyf_clkcr_short_ns
                   RDY falling to the next CLKC rising, after the decisions of bits 9..6 (long tap) and of
                   bits 5..1 (short tap); negative where CLKC rises first (the CLKC node sees the ready
                   detection's first stage, one stage before RDY)
  cmp_out_ns, out_ack_ns, clkcf_outf_ns, outf_clkcr_long_ns, outf_clkcr_short_ns
                   the same split taken at the comparator's outputs (the first of OUTP, OUTN through VDD/2)
                   in place of RDY
  decision_ns      RDY rising to the next RDY rising (decisions 2 to 10)
  start_ns         CLK falling to the first CLKC rising
  first_rdy_ns     CLK falling to the first RDY rising
  spare_ns         DONE rising to the next rising CLK (the ideal array's top plates settle at once, so this is
                   the loop, register and comparator alone)
  settle_margin_ns least time, over steps 2 to 10, from the array driver input edge of the step just switched
                   (DP or DN rising through VDD/2) to the next CLKC rise, less that step's settling time to
                   0.25 LSB at the slow corner (SETTLE_SLOW_NS of measure/levels.py);
                   settle_margin_corner_ns uses the array's own figure at the run's corner instead
                   (SETTLE_NS of measure/levels.py, as the levels bench does)
The per-decision split is also logged, decision by decision, as its worst over the conversions.
"""
import os
import sys

import numpy as np

from .codes import codes_at
from .deck import CONTROL_START, main, vectors, write_lines
from .levels import SETTLE_NS, SETTLE_SLOW_NS
from .waves import crossings, read_wrdata, value_at

PERIOD = 25e-9
TRACK = 6e-9
T_FIRST = 10e-9
LSB = 2.0 / 1024
SETTLE = 2
SETTLE_IN = [0.3, -0.3]
# fine sweep, LSB about a transition: 0.02 LSB steps over +/-0.08 LSB, which holds the transition wherever the
# coarse step puts it (within half a coarse step, 0.075 LSB, of that step's midpoint); nine conversions a sweep
# where the first cut had eleven (design review L6: the bench's CPU time at three corners)
STEPS = [round(-0.08 + 0.02 * k, 2) for k in range(9)]
COARSE_STEP = 0.15
MID = 0.0        # mid-scale threshold (code 511 to 512) of the ideal array, differential volts
QUARTER = -0.5   # lower quarter-scale threshold (code 255 to 256) of the ideal array
# the two transitions: (name, ideal threshold in volts, code just above it, coarse sweep in LSB about it)
SWEEPS = [("mid-scale", MID, 512, [round(-1.35 + COARSE_STEP * k, 2) for k in range(13)]),
          ("quarter-scale", QUARTER, 256, [round(-0.45 + COARSE_STEP * k, 2) for k in range(13)])]
READ_BEFORE = 50e-12  # codes are read from B this long before the capture edge
ACK_EDGE = -1  # ACK is active low: its falling edge is the capture
def pass1_inputs():
    """Pass 1: settling conversions, then the coarse sweep about each transition (volts)."""
    return SETTLE_IN + [v0 + k * LSB for _, v0, _, coarse in SWEEPS for k in coarse]


def coarse_centre(coarse, codes, code_above):
    """Midpoint (LSB about the ideal threshold) of the coarse step where the code rises to code_above: the
    number of coarse codes below it sets the step (the same rule as the deck's own), or None if the sweep
    never reaches it or starts above it."""
    below = sum(1 for c in codes if c < code_above)
    if below == 0 or below == len(codes):
        return None
    return coarse[0] - COARSE_STEP / 2 + COARSE_STEP * below


def pass2_inputs(centres):
    """Pass 2: settling conversions and the fine sweep about each transition's centre (LSB)."""
    return SETTLE_IN + [v0 + (c + k) * LSB for (_, v0, _, _), c in zip(SWEEPS, centres) for k in STEPS]


def slot_start(i):
    return T_FIRST + i * PERIOD


SAVES = ["vdd", "clk", "outp", "outn", "ack", "done", "rdy", "clkc"] + \
        [f"b{j}" for j in range(9, -1, -1)] + [f"d{s}{k}" for k in range(8, -1, -1) for s in "pn"] + \
        [f"xreg.x{j}.{q}" for j in range(9, -1, -1) for q in ("qpb", "qnb")]


def write_deck(path):
    vin = pass1_inputs()
    n1 = len(vin)
    n2 = len(pass2_inputs([0.0] * len(SWEEPS)))
    L = ["r1: comparator, loop and register with an ideal array, swept through the mid-scale and a quarter-scale "
         "transition (generated by measure/r1.py, make benches; do not edit)",
         "* Design review R1. The figures are printed by the bench's post script, python3 -m measure.r1 post.",
         ".include ../cells/comparator.spice",
         ".include ../cells/loop.spice",
         ".include ../cells/sarreg.spice",
         "* The sweep steps are 0.02 LSB, 39 uV: the sign-off options' reltol of 1e-3 allows errors of that",
         "* order on nodes near 0.5 V, so this deck tightens it to 1e-4 (1e-5 took over 20 CPU-minutes)",
         ".options reltol=1e-4",
         "* KLU, not Sparse 1.3: on the drawn core at cold Sparse found no operating point (trouble at CLKS after",
         "* gmin and source stepping); KLU finds it after dynamic gmin stepping (Design failures, CI time and the",
         "* benches' numerics, item 5)",
         ".options klu",
         "VDD vdd 0 {vdd}",
         "VEN en 0 PWL(0 0 3n 0 3.05n {vdd})",
         f"VCLK clk 0 PULSE(0 {{vdd}} {T_FIRST - 15e-12:.6g} 30p 30p {TRACK - 30e-12:.6g} {PERIOD:.6g})",
         "* input slot values (differential volts); pass 2 alters them to the fine sweeps"]
    for i, v in enumerate(vin):
        L.append(f".param pv{i} = {v:.9f}")
    pts = []
    for i in range(n1):
        t0 = slot_start(i) + 20e-12
        t1 = slot_start(i + 1) - 20e-12 if i + 1 < n1 else slot_start(i + 1) + 10e-9
        pts += [f"{t0:.6g} {{pv{i}}}", f"{t1:.6g} {{pv{i}}}"]
    L.append("VIND vind 0 PWL(0 {pv0} " + " ".join(pts) + ")")
    # a unit is switched once its driver input is past VDD/2 (a smooth step 20 mV wide): the array's drivers
    # are inverters, so a glitch of some mV on a driver input that stays low moves no bottom plate
    step = "(1+tanh((v({0})-{{vdd}}/2)/0.02))/2"
    units = " + ".join(f"{2 ** k}*" + step.format(f"dp{k}") for k in range(9))
    unitsn = " + ".join(f"{2 ** k}*" + step.format(f"dn{k}") for k in range(9))
    L.append("* ideal array: each top plate is the input, held while CLKS is low, less the units switched to VSS.")
    L.append("* A unit switches when its driver input passes VDD/2 (the drivers are inverters): linear in the")
    L.append("* driver input, a glitch of 24 mV on a low DN7 moved the top plate by 2 LSB (Design failures)")
    L.append("* The hold switch is off at 10 Gohm: with 1e14 the operating point failed at the slow corner; the")
    L.append("* input only changes at the start of a track phase, so the held sample does not move")
    L.append("Shp vind vhold clks 0 swhold")
    L.append("Chold vhold 0 1p")
    L.append(".model swhold SW(VT={vdd/2} VH=0.01 RON=10 ROFF=1e10)")
    L.append(f"BTP tps 0 V = {{vcm}} + v(vhold)/2 - {{vref}}/512*({units})")
    L.append(f"BTN tns 0 V = {{vcm}} - v(vhold)/2 - {{vref}}/512*({unitsn})")
    L.append("RTP tps topp 200")
    L.append("RTN tns topn 200")
    L.append("CTP topp 0 20f")
    L.append("CTN topn 0 20f")
    L.append("XCMP topp topn clkc outp outn vdd 0 sharloop_comparator")
    L.append("XLOOP clk en outp outn ack done step clkc clks rdy rst vdd 0 sharloop_loop")
    L.append("XREG outp outn rdy rst dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0")
    L.append("+ b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 ack done step vdd 0 sharloop_sarreg")
    L.append("* loads of the real channel: array driver inputs (about 6 fF), the switches' CLKS")
    for k in range(9):
        L.append(f"CLP{k} dp{k} 0 6f")
        L.append(f"CLN{k} dn{k} 0 6f")
    L.append("CLS clks 0 60f")
    L += CONTROL_START
    L.append("save " + vectors(SAVES))
    L.append(f"tran 100p {slot_start(n1) + 1e-9:.6g}")
    L.append("wrdata r1_pass1.txt " + vectors(SAVES))
    L.append("* each transition: coarse slots whose code is below the code above it, read from B before each capture")
    L.append("let half = v(vdd)[0]/2")
    slot = SETTLE
    for n, (name, v0, code_above, coarse) in enumerate(SWEEPS):
        L.append(f"let below{n} = 0")
        for k in range(len(coarse)):
            t_read = slot_start(slot + 1) - READ_BEFORE
            slot += 1
            for j in range(9, -1, -1):
                L.append(f"meas tran m{n}_{k}_{j} FIND v(b{j}) AT={t_read:.6g}")
            code = " + ".join(f"{2 ** j}*(m{n}_{k}_{j} gt half)" for j in range(9, -1, -1))
            L.append(f"let below{n} = below{n} + (({code}) lt {code_above})")
        L.append(f"let centre{n} = {coarse[0] - COARSE_STEP / 2} + {COARSE_STEP}*below{n}")
        L.append(f"echo \"r1 pass 1: {name} coarse codes below {code_above}: $&below{n}; "
                 f"fine sweep about $&centre{n} LSB\"")
    for i in range(SETTLE):
        L.append(f"alterparam pv{i} = {SETTLE_IN[i]}")
    slot = SETTLE
    for n, (name, v0, code_above, coarse) in enumerate(SWEEPS):
        for k, st in enumerate(STEPS):
            L.append(f"let q{n}_{k} = {v0} + (centre{n} + ({st}))*{LSB!r}")
            L.append(f"alterparam pv{slot} = $&q{n}_{k}")
            slot += 1
    for i in range(n2, n1):
        L.append(f"alterparam pv{i} = 0")
    L.append("reset")
    L.append(f"tran 100p {slot_start(n2) + 1e-9:.6g}")
    L.append("wrdata r1_pass2.txt " + vectors(SAVES))
    L.append(".endc")
    L.append(".end")
    write_lines(path, L)


def conversions(w, vin, vdd, first):
    """Codes, latch pair errors, capture counts and hold margins of conversions first..len(vin)-1."""
    t = w["time"]
    v = lambda n: w[f"v({n})"]
    bbits = [v(f"b{j}") for j in range(9, -1, -1)]
    ack_up = crossings(t, v("ack"), vdd / 2, ACK_EDGE)
    out_dn = {s: crossings(t, v(s), vdd / 2, -1) for s in ("outp", "outn")}
    clkc_up = crossings(t, v("clkc"), vdd / 2, +1)
    done_up = crossings(t, v("done"), vdd / 2, +1)
    pair_errors, after_done = 0, 0
    captures, margins, codes = [], [], []
    for i in range(first, len(vin)):
        t_smp = slot_start(i) + TRACK
        t_next = slot_start(i + 1)
        captures.append(int(((ack_up > t_smp) & (ack_up < t_next)).sum()))
        dn = done_up[(done_up > t_smp) & (done_up < t_next)]
        if len(dn):
            after_done += int(((clkc_up > dn[0]) & (clkc_up < t_next)).sum())
        codes.append(int(codes_at(t, bbits, [t_next - READ_BEFORE], vdd)[0]))
        for j in range(9, -1, -1):
            qp, qn = v(f"xreg.x{j}.qpb"), v(f"xreg.x{j}.qnb")
            lo_p = value_at(t, qp, t_next - READ_BEFORE)[0] < vdd / 2
            lo_n = value_at(t, qn, t_next - READ_BEFORE)[0] < vdd / 2
            if lo_p == lo_n:
                pair_errors += 1
                print(f"r1: input {vin[i] / LSB:+.2f} LSB, slice {j}: qpb {'set' if lo_p else 'clear'}, "
                      f"qnb {'set' if lo_n else 'clear'}")
                continue
            q, side = (qp, "outp") if lo_p else (qn, "outn")
            ts = crossings(t, q, 0.2 * vdd, -1)
            ts = ts[(ts > t_smp) & (ts < t_next)]
            if len(ts) == 0:
                continue
            rel = out_dn[side][out_dn[side] > ts[0]]
            if len(rel):
                margins.append((rel[0] - ts[0]) * 1e12)
    return codes, pair_errors, captures, margins, after_done


def falls(seg):
    return sum(1 for a, b in zip(seg, seg[1:]) if b < a)


def post(run_dir, vdd):
    w1 = read_wrdata(os.path.join(run_dir, "r1_pass1.txt"))
    vin1 = pass1_inputs()
    codes1, pe1, cap1, mar1, ad1 = conversions(w1, vin1, vdd, SETTLE)
    segs, centres, at = [], [], 0
    for name, v0, code_above, coarse in SWEEPS:
        seg = codes1[at:at + len(coarse)]
        at += len(coarse)
        segs.append(seg)
        print(f"r1: {name} coarse sweep about {v0:+.2f} V (LSB {coarse[0]:+.2f} to {coarse[-1]:+.2f}): codes "
              + " ".join(map(str, seg)))
        c = coarse_centre(coarse, seg, code_above)
        if c is None:
            raise ValueError(f"the {name} coarse sweep about {v0} V did not locate the transition to code "
                             f"{code_above}")
        centres.append(c)
    w2 = read_wrdata(os.path.join(run_dir, "r1_pass2.txt"))
    vin2 = pass2_inputs(centres)
    codes2, pe2, cap2, mar2, ad2 = conversions(w2, vin2, vdd, SETTLE)
    for n, ((name, v0, _, _), c) in enumerate(zip(SWEEPS, centres)):
        seg = codes2[n * len(STEPS):(n + 1) * len(STEPS)]
        segs.append(seg)
        print(f"r1: {name} sweep about {v0:+.2f} V {c:+.3f} LSB (LSB {c + STEPS[0]:+.3f} to {c + STEPS[-1]:+.3f}): "
              "codes " + " ".join(map(str, seg)))
        if min(seg) == max(seg):
            print(f"r1: the {name} fine sweep holds no transition")
    margins = mar1 + mar2
    if not margins:
        raise ValueError("no slice set was seen")
    # the rows' figures first: a conversion left unfinished is counted by them (captures, pair errors)
    print(f"pair_errors = {pe1 + pe2}")
    print(f"captures_min = {min(cap1 + cap2)}")
    print(f"monotonic_errors = {sum(falls(seg) for seg in segs)}")
    print(f"hold_margin_ps = {min(margins):.6g}")
    print(f"clkc_after_done = {ad1 + ad2}")
    # the loop's timing split (no row reads it) needs every decision of every conversion; where one is
    # missing, the split is not printed and the log says why
    try:
        per1 = timing(w1, vdd, len(vin1))
        per2 = timing(w2, vdd, len(vin2))
    except ValueError as e:
        print(f"r1: timing split not printed: {e}")
        return
    print_timing([per1, per2])


TIMING = ["comp", "rdy_ack", "ack_clkcf", "clkcf_rdyf", "rdyf_clkcr", "decision",
          "cmp_out", "out_ack", "clkcf_outf", "outf_clkcr"]


def timing(w, vdd, n, v=None):
    """The loop's per-stage times (seconds) of conversions 0..n-1 of one transient: a dict of per-decision
    lists for each name of TIMING, and the lists start, first_rdy, spare, settle, settle_c. v maps a node name
    to its waveform (default: the wrdata file's own names)."""
    t = w["time"]
    if v is None:
        v = lambda name: w[f"v({name})"]
    half = vdd / 2
    edges = {
        "cr": crossings(t, v("clkc"), half, +1), "cf": crossings(t, v("clkc"), half, -1),
        "rr": crossings(t, v("rdy"), half, +1), "rf": crossings(t, v("rdy"), half, -1),
        "aa": crossings(t, v("ack"), half, ACK_EDGE), "dr": crossings(t, v("done"), half, +1),
        "or": np.sort(np.concatenate([crossings(t, v(o), half, +1) for o in ("outp", "outn")])),
        "of": np.sort(np.concatenate([crossings(t, v(o), half, -1) for o in ("outp", "outn")])),
    }
    drv = {k: np.sort(np.concatenate([crossings(t, v(f"dp{k}"), half, +1), crossings(t, v(f"dn{k}"), half, +1)]))
           for k in range(9)}
    corner = os.environ.get("SIGNOFF_CORNER", "")
    settle_here = SETTLE_NS.get(corner)
    if settle_here is None:
        raise ValueError(f"no array settling figures for corner '{corner}'")
    per = {nm: [[] for _ in range(10)] for nm in TIMING}
    start, first_rdy, spare, settle, settle_c = [], [], [], [], []

    def after(key, t0, t1):
        e = edges[key]
        e = e[(e > t0) & (e < t1)]
        return e[0] if len(e) else None

    for i in range(n):
        t_fall = slot_start(i) + TRACK
        t_next = slot_start(i + 1)
        cr = after("cr", t_fall, t_next)
        if cr is None:
            raise ValueError(f"conversion {i}: no CLKC rise after CLK fell")
        start.append(cr - t_fall)
        rr_prev = None
        for k in range(10):
            # the edges of decision k + 1 in their causal order; RDY falling may come after the next CLKC
            # rise, since the CLKC node sees the ready detection's first stage, not RDY
            orr = after("or", cr, t_next)
            rr = after("rr", cr, t_next)
            aa = after("aa", orr, t_next) if orr is not None else None
            cf = after("cf", aa, t_next) if aa is not None else None
            of = after("of", cf, t_next) if cf is not None else None
            rf = after("rf", cf, t_next) if cf is not None else None
            if None in (rr, of, rf):
                raise ValueError(f"conversion {i}: decision {k + 1} incomplete before the next rising CLK")
            if k == 0:
                first_rdy.append(rr - t_fall)
            else:
                per["decision"][k].append(rr - rr_prev)
            per["comp"][k].append(rr - cr)
            per["rdy_ack"][k].append(aa - rr)
            per["ack_clkcf"][k].append(cf - aa)
            per["clkcf_rdyf"][k].append(rf - cf)
            per["cmp_out"][k].append(orr - cr)
            per["out_ack"][k].append(aa - orr)
            per["clkcf_outf"][k].append(of - cf)
            rr_prev = rr
            if k == 9:
                break
            cr_next = after("cr", of, t_next)
            if cr_next is None:
                raise ValueError(f"conversion {i}: no CLKC rise after decision {k + 1}")
            per["rdyf_clkcr"][k].append(cr_next - rf)
            per["outf_clkcr"][k].append(cr_next - of)
            step = 8 - k  # the step switched by decision k + 1 (bit 9 - k) is D(8 - k)
            te = drv[step][(drv[step] > cr) & (drv[step] < cr_next)]
            if len(te) != 1:
                raise ValueError(f"conversion {i}: {len(te)} driver edges of D{step} after decision {k + 1}")
            settle.append(cr_next - te[0] - SETTLE_SLOW_NS[step] * 1e-9)
            settle_c.append(cr_next - te[0] - settle_here[step] * 1e-9)
            cr = cr_next
        done = after("dr", rr_prev - 0.2e-9, t_next)
        if done is None:
            raise ValueError(f"conversion {i}: DONE did not rise before the next rising CLK")
        spare.append(t_next - done)
    per.update(start=start, first_rdy=first_rdy, spare=spare, settle=settle, settle_c=settle_c)
    return per


def print_timing(pers):
    """Print the timing figures, worst over the transients whose timing() results are in pers."""
    per = {nm: [sum((p[nm][k] for p in pers), []) for k in range(10)] for nm in TIMING}
    flat = lambda nm: sum((p[nm] for p in pers), [])
    for k in range(10):
        parts = " ".join(f"{nm} {max(per[nm][k]) * 1e9:.3f}" for nm in TIMING if per[nm][k])
        print(f"r1: decision {k + 1} (bit {9 - k}), worst over conversions (ns): {parts}")
    worst = lambda nm, ks: max(max(per[nm][k]) for k in ks) * 1e9
    for nm in ("comp", "rdy_ack", "ack_clkcf", "clkcf_rdyf", "cmp_out", "out_ack", "clkcf_outf"):
        print(f"{nm}_ns = {worst(nm, range(10)):.4g}")
    print(f"rdyf_clkcr_long_ns = {worst('rdyf_clkcr', range(0, 4)):.4g}")
    print(f"rdyf_clkcr_short_ns = {worst('rdyf_clkcr', range(4, 9)):.4g}")
    print(f"outf_clkcr_long_ns = {worst('outf_clkcr', range(0, 4)):.4g}")
    print(f"outf_clkcr_short_ns = {worst('outf_clkcr', range(4, 9)):.4g}")
    print(f"decision_ns = {worst('decision', range(1, 10)):.4g}")
    print(f"start_ns = {max(flat('start')) * 1e9:.4g}")
    print(f"first_rdy_ns = {max(flat('first_rdy')) * 1e9:.4g}")
    print(f"spare_ns = {min(flat('spare')) * 1e9:.4g}")
    print(f"settle_margin_ns = {min(flat('settle')) * 1e9:.4g}")
    print(f"settle_margin_corner_ns = {min(flat('settle_c')) * 1e9:.4g}")


if __name__ == "__main__":
    main(sys.argv[1:], "r1", post, write_deck)
