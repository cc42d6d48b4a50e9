# Bootstrapped sampling switch (`cells/bootstrap.spice`, `sharloop_bootstrap`)

Ports `VIN VTOP CLKS VDD VSS`; CLKS high = track, the sample is taken on CLKS falling. Classic boost capacitor
(0.66 pF MIM) charged to VDD in hold and put between VIN and the gate in track; main switch 8u/0.13u nmos with
VTOP on the shared inner drains. This is the second cut, made for design review L5 (device stress); the first
cut's figures stand beside it below.

## What changed from the first cut, and why

| change | why |
|---|---|
| cb released by MCN 0.26 ns (fast) to 0.45 ns (cold) after CLKS rises, through a three-stage chain (MI3 with a weak pull-down into MC1, then MI4, MI5), instead of one long-L inverter | the boost now comes after the gate is up at about VDD and VTOP is on its way: MS gate to VTOP at a full-scale track start at fast 1.74 V -> 1.55 V. The first cut's long-L inverter was kicked 0.25 V past the rails (clkbd 1.57 V at fast); d1 carries 12 fF of its own |
| MD1 in an isolated p-well (kit `isolbox`) tied to n1, and a `.nodeset` on n1 | an off nmos on the boosted gate had its drain junction at VIN + VDD (2.18 V at fast) through the whole track; tied to n1 it sees vg - n1, at most about VIN. MD1 also loses its body effect at hold start. The nodeset works round a false operating point of the isolbox model (Design failures, Bootstrapped switch, item 10) |
| boost capacitor 0.39 -> 0.66 pF (21 x 21 um) | the faster and more even turn-off of this cut cancels less of the tracking lag's third harmonic than the first cut did; a stronger boost bends Ron less over the input: sample SNDR 81.6 -> 83.6 dB at slow |
| MD1 8u -> 10u, MD2 3u -> 6u, MI1P 3u -> 3.5u | the larger capacitor and the isolated well's capacitance on n1 slowed the turn-off at cold; with these it is faster than the first cut's at every corner |
| MCP 0.5u -> 1u | the larger capacitor's recharge tail in hold (idd_hold 132 nA at cold with 0.5u) |

**For the loop (R3):** the gate pull-down is stronger than the one the loop's turn-off replica copies (MD1
8u cascode with its bulk at VSS, MD2 3u, MI1P 3u): now MD1 10u in an isolated p-well tied to n1, MD2 6u, MI1P
3.5u, n1 loaded by the isolbox (about 15 fF). The real turn-off is faster than the first cut's at every corner
(table below), so a replica sized from the first cut stays at least as slow as the real switch at cold; the
loop may shorten it to gain start time, by at most what the sample_delay rows show.

## Benches
- `benches/bootstrap.sp` (bench `bootstrap`): one transient, 82 ns, four instances: the loaded switch xm
  through a 1.0 V step up and down (two cycles each, CLKS high 4.2 ns), the input moved to the other rail
  during each hold; two switches in one long track with +/-20 uA into their top plates while VIN ramps 0 to
  1.0 V (Ron from the difference); one switch in hold with VTOP ramped (capacitance at VTOP). About 35 s a
  corner. It prints, besides the first cut's figures:
  - `sample_delay_vin1_ps`, `sample_delay_vin0_ps`: CLKS falling (50 %) to the gate off, taken as the
    instant V(vg) - min(VIN, VTOP) falls below MS's own threshold (the kit's PSP model's vth at that bias),
    the later of the two holds at each input.
  - `stress_<device>_v` for every device of xm, with the time of its worst; `stress_gds_v`, the worst device
    (row `bootstrap_stress`, max 1.65 V at every corner); `stress_v`, every pair including the bulk pairs of
    inverted nmos (the block's own check compares it, and stress_gds_v, with VDD).
  - Per device and time point the figure takes gate-drain, gate-source, drain-source, and gate, drain and
    source to the bulk. The bulk pairs of an nmos are left out only while its channel is inverted, decided as
    V(g) - min(V(d), V(s)) > vth with vth the model's threshold of that device at that instant: with an
    inversion layer the oxide sees VGS, not the gate-to-substrate voltage. The bulk pairs of an off nmos
    count. pmos bulks are their n-wells; the two MIMs and the isolbox (p-well to n-well, n-well to
    substrate) count as two-terminal devices; the wire loads do not (wiring over field oxide). The figure is
    taken on xm, which goes through every event (track and hold starts of full-scale steps both ways, holds
    with VIN and VTOP 1.0 V apart); the other instances sit in a long track or a long hold.
- `benches/bootstrap_sine.sp` + `benches/bootstrap_sine.py` (bench `bootstrap_sine`): P and N switches with
  their array loads, 66 periods at 40 MS/s (first two dropped), 19.375 MHz (31/64 of fs), -1 dBFS, CLKS from
  1.8 ns to 6.0 ns of each period; held differential value 1 ns after each CLKS fall, fitted for gain, delay and
  offset; prints `sample_sndr_db` and `sample_error_lsb`. About 3 min at slow.

## Figures (schematic, one sample, no mismatch)

Second cut: `signoff sim signoff/sharloop.toml bootstrap --corner C -j 1 --out build/sim/boot_C` for C in tt,
slow, cold, fast, at commit 67cca2d (cell and bench of this cut). First cut: the same cell and bench at
commit fdb5ee8, run in the block's development configuration (same corners and options); its sample delay
and its stress by this cut's definition come from a copy of this cut's stress and delay sections fitted to the
first cut's device list (development configuration, same corners).

| figure | tt | slow | cold | fast | budget |
|---|---|---|---|---|---|
| stress_gds_v (row bootstrap_stress) | **1.533** | **1.524** | **1.574** | **1.557** | 1.65 at every corner |
| first cut, same definition | 2.084 | 1.985 | 1.986 | 2.178 | |
| first cut, its own figure (all nmos bulk pairs out) | 1.614 | 1.554 | 1.616 | 1.744 | |
| stress_v (every pair) | 2.105 | 2.004 | 2.007 | 2.201 | VDD (own check): not met |
| VDD | 1.20 | 1.08 | 1.08 | 1.32 | |
| track_error_lsb (1.0 V step, 4.2 ns, differential) | 0.006 | 0.008 | 0.008 | 0.002 | 0.5 at slow and cold |
| first cut | 0.005 | 0.006 | 0.006 | 0.002 | |
| ron_max_ohm / ron_min_ohm (VIN 0 to 1.0 V) | 122 / 91 | 184 / 129 | 177 / 112 | 107 / 90 | < 400 at cold |
| first cut | 127 / 92 | 193 / 130 | 187 / 114 | 110 / 90 | |
| sample_delay_vin1_ps / sample_delay_vin0_ps | 66.9 / 74.1 | 97.4 / 107.7 | 95.6 / 104.4 | 51.6 / 61.4 | no slower than the first cut at cold |
| first cut | 71.3 / 87.0 | 100.5 / 123.1 | 97.7 / 117.4 | 58.3 / 80.5 | |
| hold_droop_lsb (19 ns, one side) | 4.01 | 3.54 | 3.58 | 4.57 | report |
| first cut | 3.94 | 3.48 | 3.52 | 4.47 | |
| hold_inject_spread_lsb (VIN 1.0 against 0) | 1.39 | 1.35 | 1.37 | 1.43 | |
| hold_leak_lsb (VTOP and VIN 1 V apart) | 0.002 | 0.002 | 0.00001 | 0.115 | |
| power_uw (one switch, VDD, 40 MS/s) | 9.36 | 7.40 | 7.22 | 12.02 | 40 (80 for two at tt) |
| first cut | 8.34 | 6.52 | 6.28 | 10.73 | |
| idd_hold_na (one switch, hold = power-down) | 3.5 | 43.5 | 19.5 | 49.1 | part of 5 uA at fast |
| first cut | 3.2 | 44.1 | 20.1 | 49.7 | |
| cvtop_ff (switch at VTOP, hold) | 4.9 | 5.0 | 4.9 | 4.9 | < 8 |
| cclks_ff (charge per rising edge / vdd) | 10.6 | 10.1 | 10.1 | 11.2 | about as the first cut |
| first cut | 9.7 | 9.2 | 9.2 | 10.2 | |

bootstrap_sine at slow (`signoff sim signoff/sharloop.toml bootstrap_sine --corner slow -j 1 --out
build/sim/sine_slow`, commit 67cca2d): sample_sndr_db 83.6, sample_error_lsb 0.030; first cut 81.6 and 0.038
(development configuration, commit fdb5ee8's cell). The error is almost all third harmonic, from the tracking
lag at the gate-off instant (Ron's bend over the input times the slope), partly cancelled by the input-dependent
turn-off delay (item 11 of the failures).

`idd_hold_na` is taken 14 to 20 ns into a hold and still holds the tail of the boost-capacitor recharge at slow
and cold; it is an upper bound. `power_uw` is VDD only: the input source (which lifts the boost capacitor's
bottom plate) and the CLKS driver are not in it. The power is 11 to 15 % over the first cut's: the larger
capacitor's recharge, the isolated well on n1 and the wider clkb driver and MD2. At a full-scale rising track
start at fast the input source delivers 1.26 pC against the first cut's 1.16 pC (the top plate takes 1.12 pC):
MI and MCN overlap for the release delay (scratch run of this bench with i(vin1) saved, fast).

## Stress by device and transient (second cut, runs above)

Event times in the bench: track starts at 2, 27, 52 and 77 ns (rising full-scale step at 2 and 52 ns, falling
at 27 and 77 ns); hold starts at 6.2 and 56.2 ns with VIN = 1.0 V, at 31.2 and 81.2 ns with VIN = 0.

| device | worst (corner) | transient | what it is |
|---|---|---|---|
| MD1 | 1.574 (cold), 1.480 (fast) | hold start, VIN = 1.0 V | drain-source: vg still near VIN + VDD while n1 falls; the isolated p-well makes it drain-bulk too |
| MS | 1.567 (cold) | hold start, VIN = 1.0 V | gate to substrate at the instant the channel vanishes (VIN + Vth); inherent to an nmos switch at VIN = 1.0 V |
| MS | 1.547 (fast) | track start, rising full-scale step | gate to VTOP: the boost ends while VTOP is still on its way up (1.74 V in the first cut) |
| MXU | 1.557 (fast) | hold start, VIN = 0 | VDD - X: X pulled about 0.24 V below VSS with cb (MT on while ct is dragged down, XCX couples X to cb) before MXU takes it up |
| MCN, MXN2 | 1.471, 1.453 (fast) | track start, falling step | cb and X pushed below VSS when MT dumps ct's charge into the gate, against clkbd and clk2 near VDD |
| MXN1, MT, MI3P, MI4P, MI4N, MI5 | 1.41 to 1.42 (fast) | first track start; hold start | clock and X nodes kicked 0.05 to 0.1 V past the rails by fast edges |
| every other device | within VDD + 0.08 V | clock edges | inverter outputs kicked past the rails |

What is still over VDD, and why (the block's own check is not met):
- stress_v, 2.0 to 2.2 V: the gate to substrate of MS, MI and MXN1 through the whole track (VIN + VDD with the
  channel inverted, so the oxide sees VGS, within VDD). Inherent to a bootstrapped nmos on the p-substrate.
- stress_gds_v, 1.52 to 1.57 V: MD1 drain-source at hold start and MS at track start of a full-scale step and at
  hold start at VIN = 1.0 V, as in the table. A further cut would stack the pull-down under a boosted cascode
  gate, which needs a second isolated well and a node that falls with vg.
- 0.05 to 0.1 V past VDD on most clock devices at fast: edge kicks.
- Not in any figure: the n-well of MT and MCP is tied to ct, up to VIN + VDD (2.2 V at fast) over the
  p-substrate. That is a reverse-biased well junction, not a pair of a device's terminals; the kit's isolbox
  gives its n-well-to-substrate diode a breakdown over 13 V.

## Failures met on the way

In the project's failure notes (Design failures, section Bootstrapped switch).

## Open (for the next cut)
- Margin under 1.65 V is 76 mV at cold (MD1 at hold start, MS gate-to-substrate at VIN = 1.0 V) and 93 mV
  at fast (MXU at hold start, MS at track start).
- The isolbox needs its layout (nBuLay ring round MD1); the 6 um box assumed here holds MD1 and a p-well tap
  and sets n1's capacitance. If the drawn box is larger, the turn-off slows (5 ps at cold from 5 to 6 um).
- The release delay is one inverter chain: it tracks the gate rise over corners (0.26 ns at fast against a
  gate up in 0.15 ns; 0.45 ns at cold against 0.30 ns), but mismatch on MI3N moves it; not checked with
  mismatch samples.
- MS is sized well under the Ron budget (177 ohm at cold); a smaller MS lowers injection (3.6 LSB one side,
  1.4 LSB spread over the input range) and VTOP capacitance, if the unit does not grow (R8).
- The input source delivers about 0.1 pC more per full-scale track start (MI and MCN overlap): harmless with
  the bench's ideal source; the channel's input driver sees it.
