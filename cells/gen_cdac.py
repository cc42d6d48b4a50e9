#!/usr/bin/env python3
"""Write cells/cdac.spice: one side of the Sharloop capacitor array with its bottom-plate drivers.

The array is 512 separate unit cap_cmim instances (no m: copies made with m share one mismatch draw):
256 units on the bottom net of D8, 128 on D7, ... 1 on D0, and one dummy unit whose bottom plate is tied
to VREF. Each bit has an inverter between VREF and VSS (input high = bottom plate at VSS); the large bits
(D8..D5) get a non-inverting buffer of two inverters on VDD ahead of it so that the D input stays under
10 fF. The final PMOS has its source and well at VREF; with its gate at VDD (>= VREF) it is off.

The sizes and the reason for each are kept in the tables below; the netlist carries the reason as a
comment beside each device. Run from anywhere: python3 cells/gen_cdac.py
"""

import os

HERE = os.path.dirname(os.path.abspath(__file__))
OUT = os.path.join(HERE, "cdac.spice")

UNIT_W = "1.14u"  # MIM.a minimum width; 1.5 fF/um^2 * 1.30 um^2 + 40 aF/um * 4.56 um = 2.13 fF
UNIT_L = "1.14u"
L_MIN = "0.13u"

# TOP wiring: the top-plate bus over the array, on the top metal, to the switch and comparator pins.
TOP_WIRE_F = 5.0
# Bottom-net wiring per unit on a bit's net (Metal5 bottom plate and its share of the bit's route in a
# spread, common-centroid placement), plus a fixed part for the run to the driver.
BOT_WIRE_PER_UNIT_F = 0.2
BOT_WIRE_FIXED_F = 1.0

# Final stage, one per bit: (wn, ng_n, wp, ng_p, NMOS reason, PMOS reason); widths in um.
# Sizing rule. The bottom node of bit k sees C_k in series with the rest of the array, C_k (1 - C_k/C_T),
# plus its wire. During a step of bit k the current also returns through the drivers that hold the other
# bottom plates, so the holding PMOS (bits not yet switched, at VREF) sit in series with the stepping NMOS:
# both are sized to the same load. At ss/1.08 V/85 C the triode resistance is 1.06 kohm*um (NMOS, Vgs =
# VDD) and 3.26 kohm*um (PMOS, Vsg = VREF, source and well at VREF), and the saturation currents are 220
# and 93 uA/um, so the PMOS is about 3x the NMOS. Time constants below are at slow, wire load included,
# junctions not. The kit's minimum width 0.15 um sets D1 and D0. Widths were raised from a first cut at half
# these sizes, which missed the D7 and D6 allowances at slow (slewing of the final stage and the held PMOS;
# the cdac design notes, failure 2).
FINAL = {
    8: (12.0, 6, 36.0, 12,
        "step: 256 units, 273 fF series + 52 fF wire; 88 ohm, tau ~29 ps; 2.6 mA slews 0.5 V in ~60 ps",
        "reset and hold at VREF: 91 ohm, tau ~30 ps; 3.3 mA saturated, bottom plate back to 1% in 0.48 ns"),
    7: (8.0, 4, 24.0, 8,
        "step: 128 units, 205 fF + 27 fF; 133 ohm, tau ~31 ps",
        "reset and hold: 136 ohm, tau ~31 ps; holds D7 while D8..D0 of the other cases step"),
    6: (4.0, 2, 12.0, 4,
        "step: 64 units, 119 fF + 14 fF; 265 ohm, tau ~35 ps",
        "reset and hold: 272 ohm, tau ~36 ps"),
    5: (2.0, 2, 6.5, 2,
        "step: 32 units, 64 fF + 7 fF; 530 ohm, tau ~38 ps",
        "reset and hold: 502 ohm, tau ~36 ps; 5 um gave 0.52 ns reset after the buffer, 6.5 um 0.46 ns"),
    4: (1.0, 1, 2.5, 1,
        "step: 16 units, 33 fF + 4 fF; 1.06 kohm, tau ~39 ps; no buffer, D input ~6.4 fF",
        "reset and hold: 1.3 kohm, tau ~49 ps"),
    3: (0.5, 1, 1.2, 1,
        "step: 8 units, 17 fF + 3 fF; 2.1 kohm, tau ~41 ps; a 15.6 mV step needs 3.5 tau",
        "reset and hold: 2.7 kohm, tau ~53 ps"),
    2: (0.3, 1, 0.6, 1,
        "step: 4 units, 8.5 fF + 1.8 fF; 3.5 kohm, tau ~36 ps; 2.8 tau needed",
        "reset and hold: 5.4 kohm, tau ~56 ps"),
    1: (0.15, 1, 0.3, 1,
        "step: 2 units, 4.3 fF + 1.4 fF; kit minimum width, 7.1 kohm, tau ~40 ps; 2.1 tau needed",
        "reset and hold: 10.9 kohm, tau ~62 ps"),
    0: (0.15, 1, 0.15, 1,
        "step: 1 unit, 2.1 fF + 1.2 fF; kit minimum width, tau ~23 ps; 1.4 tau needed",
        "reset and hold: kit minimum width, 21.7 kohm, tau ~72 ps"),
}

# Buffer of two VDD inverters ahead of the final stage of the bits whose final gate (1.8 fF/um of width,
# Miller included) would load D over 10 fF: D8..D5. bit: (wn1, wp1, wn2, wp2, reason1, reason2), in um.
# The second inverter's PMOS starts the step (its rise turns the final NMOS on), its NMOS the reset.
BUFFER = {
    8: (0.8, 2.0, 4.0, 8.0,
        "D8 input ~5.3 fF; fan-out ~4 into the second inverter",
        "drives the 48 um final gate (~85 fF), fan-out ~4"),
    7: (0.6, 1.4, 3.0, 5.0,
        "D7 input ~3.7 fF; fan-out ~4",
        "drives the 32 um final gate (~57 fF)"),
    6: (0.4, 0.8, 1.5, 2.5,
        "D6 input ~2.3 fF; fan-out ~3",
        "drives the 16 um final gate (~29 fF)"),
    5: (0.3, 0.6, 0.8, 1.4,
        "D5 input ~1.7 fF; fan-out ~2.5",
        "drives the 8.5 um final gate (~15 fF); NMOS widened from 0.5 um for the reset time"),
}


def mos(name, d, g, s, b, kind, w, ng, reason, l=L_MIN):
    return f"{name} {d} {g} {s} {b} sg13_lv_{kind} w={w:g}u l={l} ng={ng}   ; {reason}"


def main():
    lines = []
    add = lines.append
    add("* Generated by cells/gen_cdac.py (Python 3); do not edit by hand: change the script and rerun it.")
    add("* sharloop_cdac: one side of the Sharloop capacitor array with its bottom-plate drivers.")
    add("* 512 unit cap_cmim instances, 1.14 x 1.14 um (about 2.13 fF, 1.09 pF a side): 256 on D8's net,")
    add("* 128 on D7's, ... 1 on D0's, and a dummy whose bottom plate stays at VREF. Top plate (PLUS) on TOP.")
    add("* Drivers: inverters between VREF and VSS; D high = bottom plate at VSS, D low = at VREF.")
    add("* D8..D5 see a buffer of two VDD inverters first (keeps each D input under 10 fF).")
    add("* Wire loads (cparasitic) stand for the drawn array until it exists.")
    add(".subckt sharloop_cdac TOP D8 D7 D6 D5 D4 D3 D2 D1 D0 VREF VDD VSS")
    add("")
    add("* ---- bottom-plate drivers ----")
    for k in range(8, -1, -1):
        wn, ngn, wp, ngp, rn, rp = FINAL[k]
        units = 1 << k
        add(f"* bit {k}: {units} unit(s) on net b{k}")
        gate = f"D{k}"
        if k in BUFFER:
            n1, p1, n2, p2, r1, r2 = BUFFER[k]
            add(mos(f"MN{k}A", f"a{k}", f"D{k}", "VSS", "VSS", "nmos", n1, 1, "buffer 1: " + r1))
            add(mos(f"MP{k}A", f"a{k}", f"D{k}", "VDD", "VDD", "pmos", p1, 1,
                    "buffer 1 pull-up: 2 to 2.5x n for a trip point near VDD/2"))
            add(mos(f"MN{k}B", f"g{k}", f"a{k}", "VSS", "VSS", "nmos", n2, 1,
                    "buffer 2, its fall starts the reset: " + r2))
            add(mos(f"MP{k}B", f"g{k}", f"a{k}", "VDD", "VDD", "pmos", p2, 2 if p2 >= 4 else 1,
                    "buffer 2, its rise starts the step (on the settling path)"))
            gate = f"g{k}"
        add(mos(f"MN{k}", f"b{k}", gate, "VSS", "VSS", "nmos", wn, ngn, rn))
        add(mos(f"MP{k}", f"b{k}", gate, "VREF", "VREF", "pmos", wp, ngp, rp))
    add("")
    add("* ---- wire loads until the array is drawn ----")
    add(f"XWTOP TOP VSS cparasitic c={TOP_WIRE_F:g}f   ; top-plate bus to switch and comparator (C_p budget 30 fF)")
    for k in range(8, -1, -1):
        c = BOT_WIRE_FIXED_F + BOT_WIRE_PER_UNIT_F * (1 << k)
        add(f"XWB{k} b{k} VSS cparasitic c={c:g}f   ; bit {k} bottom net: {BOT_WIRE_PER_UNIT_F:g} fF a unit"
            f" + {BOT_WIRE_FIXED_F:g} fF to the driver")
    add("")
    add("* ---- array: separate unit instances, no m ----")
    for k in range(8, -1, -1):
        add(f"* bit {k}: {1 << k} unit(s)")
        for i in range(1 << k):
            add(f"XC{k}_{i:03d} TOP b{k} cap_cmim w={UNIT_W} l={UNIT_L}")
    add("* dummy unit: bottom plate stays at VREF (the 512th unit; sets the full scale to 511/512 VREF)")
    add(f"XCDUM TOP VREF cap_cmim w={UNIT_W} l={UNIT_L}")
    add(".ends sharloop_cdac")
    with open(OUT, "w") as f:
        f.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
