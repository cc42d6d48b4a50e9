# Design failures

Each design failure met on the way: symptom, cause, fix, and the run that showed it. Runs named
`signoff sim CONFIG BENCH --corner C` used either the project's configuration (signoff/sharloop.toml) or a
block's development configuration with the same corners and options, kept outside the repository; a run named
by a bench alone is that bench in the project's configuration.

## Channel, loop and register

1. **RST of the wrong polarity.**
   - Symptom: with an ideal comparator, the register never left reset and no CLKC pulse came after CLK fell.
   - Cause: the AOI21 that makes RST was followed by no inverter: its output is NOT((CLK and CLK delayed) or
     not EN), which is low exactly when the register is to be reset.
   - Fix: a driver inverter after the AOI21 (MR7/MR8 in the loop cell).
   - Run: the loop and register with an ideal comparator (benches/loopreg_ideal.sp) at tt.
2. **The switch turn-off detector fired at once.**
   - Symptom: the first CLKC came right after CLK fell, before the sampling switch's gate had fallen.
   - Cause: the skewed detector on the replica node was skewed the wrong way (weak NMOS, strong PMOS), so it
     switched while the replica was still near VDD.
   - Fix: strong NMOS, weak PMOS (MG4/MG5), so goff rises only when the replica is near 0.4 V.
   - Run: benches/loopreg_ideal.sp at tt.
3. **The ideal comparator of the loop bench did not hold its decision.**
   - Symptom: codes with bits that flipped after capture; ACK pulses that ended early.
   - Cause: the bench's behavioural comparator followed its inputs while CLKC was high, so its outputs moved
     when the array stepped, unlike the latch it stands for.
   - Fix: the ideal comparator latches its decision at the CLKC rise and resets while CLKC is low.
   - Run: benches/loopreg_ideal.sp at tt.
4. **Operating point of the channel failed; transient op gave NaN.**
   - Symptom: "Transient op failed" or NaN node voltages at the start of channel transients (levels, then
     power).
   - Cause: each top plate, held behind an off switch, is a floating node of 1.09 pF with 512 capacitors to
     the bottom plates and only leakage to define its DC voltage. Found by removing blocks in turn from a
     copy: the run passed with the arrays removed.
   - Fix: first `rshunt=1e12` in the sign-off options, which was not enough for the power bench; then
     `rshunt=1e10`, which item 8 replaced: each channel deck now gives the two top plates a 10 Gohm path to
     ground of their own (under 1 uV on a held sample over a conversion).
   - Run: levels at tt, then power at tt (op failed with rshunt=1e12; passed with the top-plate paths).
5. **Trapezoidal integration gave a wrong code.**
   - Symptom: a different code from the same channel transient with gear integration.
   - Cause: trapezoidal ringing on the stiff top-plate and latch nodes.
   - Fix: `method=gear` stays in the sign-off options.
   - Run: a three-conversion channel transient at tt, with method=trap and method=gear.
6. **Late bottom-plate return lifted a tracking top plate (issue case "Late bottom-plate return lifts the top
   plate well above VDD").**
   - Symptom (by analysis of the first loop, where CLKS was CLK and EN): the switch closes on a top plate near
     0 V, RST follows at least 0.5 ns later and lifts up to 511 units by VREF; with EN falling in that gap the
     top plate floats near 1.6 V in power-down.
   - Cause: CLKS rose before RST had returned the bottom plates.
   - Fix: CLKS = CLK and EN and (RST delayed by the array's reset time): the switch closes only after the plates
     are back at VREF. The wake bench drops EN just after CLK rises and prints the top-plate headroom
     (row top_plate_stress).
   - Run: wake at every corner.
7. **Whole-channel transients too slow for CI (design review R7).**
   - Symptom: 185 s of CPU for a three-conversion channel transient at tt (about 53 s a 25 ns period), so one
     levels run (61 periods) near 54 minutes.
   - Cause: reltol 1e-4, and the retiming block's 12 flip-flops, whose devices outnumber the converter's.
   - Fix: reltol 1e-3 with gear (same codes, DONE within 80 ps, 91 s), and the levels and speed60 benches
     simulate the converter core (sharloop_core) and read B just before each capture edge; the benches that
     judge D and VALID (wake, power, sleep) keep the whole channel. Core alone: 46 s for the same transient.
   - Run: a three-conversion channel transient at tt with each option set, one at a time.

8. **rshunt slowed the comparator.**
   - Symptom: the comparator bench read decision 1 at cold, 0.55 V common mode, as 1.049 ns (over the
     architecture's 1.0 ns) where the block's design runs had read 0.988 ns; the comparator as it was
     before the fix of item 11 of its section read the same, so that fix was not the cause.
   - Cause: ngspice's rshunt puts its resistor on every node, the PSP models' internal nodes included;
     10 Gohm there moved the near-threshold decision.
   - Fix: no rshunt; the top-plate paths of item 4. The comparator bench reads 0.989 ns again.
   - Run: comparator at cold with rshunt=1e10, with reltol 1e-3 and 1e-4, and without rshunt.
9. **Decisions too slow at the slow corner (row decisions_done).**
   - Symptom: at the slow corner the tenth decision did not come before the next track phase: nine
     decisions in 19 ns, 1.9 to 2.0 ns a decision, first RDY 2.3 ns after CLK fell (levels at slow). The
     budget is 1.2 ns a decision and 0.9 ns to the first RDY.
   - Cause, per decision at slow (levels at slow, slot 5): comparator 0.50 to 0.68 ns; RDY to CLKC falling
     0.53 ns (capture, ACK domino, ACK, CLKC node, two buffer stages); CLKC falling to RDY falling 0.35 ns;
     RDY falling to CLKC rising 0.36 ns (0.60 ns on the long tap). At the start: CLKS fell 0.43 ns after CLK,
     and the first CLKC came 0.9 ns after the switch gates were off, held by the placeholder replica.
   - Attempt 1: a quarter-scale replica of the switch's gate pull-down, and a stronger CLKC buffer (ckb
     2u/4u, driver 5u/8u): spare -0.89 ns became -0.66 ns, first RDY 2.27 ns became 2.36 ns (levels at
     slow, with rshunt=1e10).
   - Attempt 2: the detector's two restoring inverters removed (goff straight from the skewed detector),
     the CLK input gate and clki inverter doubled, the CLKC node's pull-up stack 4u to 6u: spare -0.26 ns
     at slow and -0.35 ns at cold, first RDY 2.07 ns at slow (sign-off run, without rshunt); the array's
     steps still settle with at least 0.82 ns to spare at slow, so the loop's own stages, about fourteen a
     decision at 100 to 130 ps each, are what is slow, not the on-path delay.
   - Still open after attempt 2: the row stays on the pending list with its best figure. The next step is
     a shorter off-path (the ACK domino nodes setting the CLKC buffer's input directly, two stages fewer a
     decision) and a faster comparator at the slow corner.
   - Attempt 3 (issue 6 part 2; the loop's design notes): ACK became the register's single domino node,
     active low, with one-device legs gated by a per-slice "captured, token held" gate, and sets the CLKC
     driver's input (ckb) directly; the on-path is pulled from the first stage of the ready detection
     (rdyb), not RDY; the start detector and start gate became one NOR; the loop-path devices got two
     fingers. Five loop stages from the comparator's output to CLKC falling and three from its reset to
     CLKC rising, where there were about fourteen. With the old comparator, on the converter core over five
     conversions (scratch deck of the development configuration): spare 4.23 ns at slow and 3.81 ns at
     cold, first CLKC 0.89 ns after CLK falls. The sign-off figure (levels) is the lead's to run.

10. **The R1 sweep read non-monotonic codes at the sign-off tolerance.**
   - Symptom: swept in 0.02 LSB steps (39 uV) through mid-scale, the codes alternated 511, 512, 511, ...
     from -0.2 to -0.04 LSB (r1 at tt, reltol 1e-3): monotonic_errors 5.
   - Cause: numerical. reltol 1e-3 lets node voltages near 0.5 V carry errors of the order of the step; with
     reltol 1e-4 the same sweep steps once, from 511 to 512 at 0.0 LSB.
   - Fix: the r1 deck sets reltol 1e-4 for itself (1e-5 ran over 20 CPU-minutes and was stopped), and sweeps
     -0.1 to +0.1 LSB (22 conversions). The channel benches keep 1e-3: near a threshold their decisions can
     be off by this order (about 0.2 LSB at most in this sweep), well inside the 1 LSB rows.
   - Run: r1 at tt, reltol 1e-3 and 1e-4.

11. **The wake bench read a top plate above VDD at the slow corner.**
   - Symptom: top_headroom_v -0.158 V at slow (highest top plate 1.238 V, VDD 1.08 V), from the start of
     the run until the first track phase.
   - Cause: the operating point leaves a held plate where the solver puts a node defined only by leakage
     (1.234 V at slow, 1.137 V at fast, 0.5 V at tt and cold as the .ic asks); no node of the channel is above
     VDD in power-down, so this is a solver artefact, and the first track replaces it.
   - Fix: the figure is taken from one period after the first wake; EN falling after a rising CLK (235.3 ns)
     is still inside it. Slow then reads 0.118 V.
   - Run: wake at slow and fast (sign-off run), post script rerun on the same waveforms.

12. **The operating point failed at the slow corner (r1-like deck).**
   - Symptom: "Transient op failed, timestep too small", every node NaN, after the register's ACK domino was
     given an OUTP/OUTN footer; other small size changes made it come and go (a five-conversion copy of the
     r1 deck, development configuration, slow).
   - Cause: two nodes defined only by leakage at the operating point: the register's shared footer node
     (footer and every leg off in power-down) and, in the bench, the ideal hold capacitor behind a 1e14 ohm
     open switch. On the first failing version a 1 Gohm resistor on the footer node made the operating point
     converge; on a later one (3.5u legs) the footer was held and 1e10 ohm for the open switch did.
   - Fix: the footer node is held at VSS by a small NMOS while RST is high (MAF3); the r1 bench's hold switch
     is 1e10 ohm open (the input changes only at the start of a track phase, so the held sample does not
     move).
   - Run: the same copy at slow, then ngspice on its run folder with op in place of tran.

13. **Two-device ACK legs loaded ACK with their middle nodes.**
   - Symptom: ACK falling to CLKC falling grew from 0.26 to 0.32 ns over the ten decisions of a conversion
     (V on top of each leg), or was 0.41 ns at decision 1 (token on top), at slow.
   - Cause: the middle node of a leg stays on ACK whenever its top device is on: V is on in every slice
     that has captured, the token device in every slice that has not. Each adds about 2 fF.
   - Fix: one device a leg, gated by act = NOT((qpb and qnb) or TO), a single stage from the latch nodes.
   - Run: five-conversion copy of the r1 deck, slow and cold.

14. **ACK precharged from the comparator's outputs stayed half high.**
   - Symptom: with the footer and the precharge on OUTP and OUTN (so that the domino does not wait for
     RDY), ACK reached only 0.59 V between decisions at slow; with an OUTP/OUTN footer and the RDY
     precharge, ACK falling to CLKC falling was 40 ps slower.
   - Cause: the active leg stays on until its token passes, so the precharge has to charge the shared
     footer node through it; with the RDY precharge, precharge and footer overlap at the start of each
     evaluation.
   - Fix: footer and precharge both on RDY (6u footer, 2u precharge), and the RDY inverter skewed for its
     rising edge.
   - Run: five-conversion copy of the r1 deck, slow.

15. **The token passed while the comparator's output was still high.**
   - Symptom: DONE rose after nine decisions; the N latch node of the slice after the active one fell to
     0.72 V while OUTN was still high (five-conversion copy of the r1 deck, slow, 1.5u latch stacks).
   - Cause: the token latch fires on V and RDYB, with RDYB = NOT RDY three stages after the output; V is two
     stages after it, so a faster capture half-discharged the active slice's token node before RDYB fell, and
     the next slice was armed while the output still stood.
   - Fix: the register's own RDYB is NOR(OUTP, OUTN), one stage after the output.
   - Run: the same copy at slow, before and after.

16. **The quarter-scale transition left the R1 sweep.**
   - Symptom: r1 at tt and fast read code 256 at every step of the sweep about -0.5 V (no transition in
     -0.1 to +0.1 LSB); a scratch sweep at tt put it between -0.2 and -0.3 LSB (the first cut: -0.08 to
     -0.06 LSB). The mid-scale sweep still stepped at 0.0 LSB. Fixed sweep bounds then test nothing
     near-metastable at that carry, and the rows still pass.
   - Cause: first taken for the comparator leaning against its full-scale decision 1 in the shorter reset
     the new loop gives it (CLKC low about 0.29 ns at tt, 0.5 to 0.7 ns in the first cut); it was the two
     effects of item 17. With those fixed the transition is within 0.01 LSB of -0.5 V at tt (r1 at tt).
   - Fix: item 17; and the r1 bench locates the transition first (a coarse sweep of 0.1 LSB steps in pass 1)
     and sweeps in 0.02 LSB steps about it in pass 2, so that an offset or lean of the comparator cannot
     move it out of the fine sweep unnoticed; a coarse sweep that does not find it voids the run.
   - Run: r1 at tt and fast; five-conversion copy of the r1 deck at tt with inputs 0.1 to 0.3 LSB below
     -0.5 V.

17. **A decision after a full-scale one read 2.5 LSB wrong at fast (r1 bench).**
   - Symptom: pass 1 of the new r1 at fast found code 256 from -0.7 to +0.3 LSB about -0.5 V; a scratch
     sweep read 256 down to 2.5 LSB below the threshold (the first cut: within 0.5 LSB).
   - Cause: two. (1) In the slices not yet armed, the stack's inner nodes (f, xp, xn) float at VSS after
     the reset and take charge from the latch node at the first output edge: with the 1.5u stacks an unset
     node drooped to 0.88 V at fast (VDD 1.32 V), and its DP/DN inverter lifted a low output by 24 mV.
     (2) The bench's ideal array was linear in the driver input voltage, so 24 mV on a low DN7 (128
     units) moved the top plate by about 4.5 mV; a real driver is an inverter and ignores it.
   - Fix: f precharged to VDD in reset (MPF, 0.3u; xp and xn follow through the mutual-exclusion devices):
     unset nodes now stay above 1.07 V at fast and low outputs below 9 mV. The bench switches a unit when
     its driver input passes VDD/2 (a smooth step 20 mV wide). The transition at fast is then between
     0.0 and +0.2 LSB (the first cut on the same bench: -0.2 to 0.0); r1 at fast puts it between -0.01 and
     +0.01 LSB.
   - Run: r1 at fast; five-conversion copy of the r1 deck at fast, inputs -0.6 to +0.4 LSB about -0.5 V.

## Comparator

| # | symptom | cause | fix | run that showed it |
|---|---|---|---|---|
| 1 | ngspice "Misplaced operator" on the input sources | parameter named `sgn`, which is an ngspice function | renamed to `pol` | comparator, tt, first run |
| 2 | "no such vector as v(inp)-v(inn)" in meas; kickback read 0 | `meas find` takes a vector, not an expression | `let vtop = v(inp)-v(inn)`, then meas on vtop | comparator, tt/slow |
| 3 | first latch (each side supplied through a PMOS gated by its own x node, reset to VSS): 0.47 ns at tt and 0.84 ns at slow, reset 0.26 to 0.4 ns | preamplifier (16u tail) too fast at low common mode (gain about 2), so the latch is metastable at mid-rail; in reset the stage-2 NMOS (gates still high) fight the x precharge | stage-2 foot switch; outputs gated by CLKC (NAND); double-tail latch | comparator tt/slow/cold, cell v1 |
| 4 | shared latch supply from two PMOS gated by xp/xn: no decision or the wrong one at cold | the release devices turn off before the supply turns on (Vtn close to VDD - \|Vtp\| at 1.08 V), and the x-node fall couples through Cgd with the wrong sign | supply switched by clkb (double-tail latch) | scratch transient, cold, 0.55 V |
| 5 | cross-coupled PMOS on xp/xn: energy 0.59 pJ at tt | static fight between the losing x node's PMOS and its NMOS for all of the compare phase | removed | comparator tt |
| 6 | noise bench v1: vtrip 0.9 V, A 0.4, reset term about 1 LSB at 0 V | the end of integration was taken at x = VDD/2, after the pair had left saturation (its gain collapses) | integration ends at the earlier of x = VDD/2 and the peak of \|ap-an\| | noise, slow |
| 7 | C1 printed as about 1.8 uF | AC formula inverted, and the AC response was driven by the noise input source (ac 1) | C = Im(1/v)/omega, and `alter vnp ac = 0` during the AC step | noise, slow |
| 8 | noise 0.46 LSB at slow, 0 V (over the 0.4 limit) with a 12u pair | A x C1 too small at 0 V: the pair is in strong inversion, A = 3.2, C1 = 11 fF | pair 20u: 0.353 LSB; cold decision 0.99 ns; input capacitance 17 fF. A 16u pair plus a 3 fF MIM gave 0.364 LSB but 1.11 ns at cold | noise slow, comparator cold |
| 9 | reset 0.25 ns at slow | the CLKC PMOS of the output NAND (0.7u) was too weak to charge the output inverter's gates | 2u: 0.168 ns at slow | comparator slow |
| 10 | start of integration late by about 20 to 80 ps | the clkb edge couples through the reset devices' Cgd and kicks ap/an below VSS (-85 mV with 1u) | reset devices cut to 0.6u; clkb inverter 4u/6u | scratch transients, slow/cold |

11. **The comparator's decision leaned against its last one (found in the channel).**
   - Symptom: levels at tt gave error_lsb 1.76 (the row allows 1.0): wrong decisions at residues up to
     1.1 mV, always against the previous decision. On the block alone with 1.09 pF top plates, after a
     +20 mV decision the next decision went low for every input up to +0.66 mV, and after a -20 mV one high
     down to -0.66 mV; with stiff inputs (10 ohm sources) it was right.
   - Cause: the output NAND's series node (na1, between the lp and CLKC devices) of the last winner was
     left near VDD - Vt, charged from outpb while lp was still high in reset. When CLKC next rose, that node
     fell and kicked lp down by about 13 mV through MA1N's source overlap (lp and ln 13 mV apart at the
     start of the next decision).
   - Fix: MA5N/MA6N, 0.3u, empty na1 and na3 in every reset (gate clkb). The same block test then decides
     right for +/-0.24 mV after either sign, and levels at tt gave error_lsb 0.76.
   - Run: levels at tt (before and after); a two-decision block deck of the development configuration.


Second cut (issue 6, part 1: design review L1, L3, L4). Runs are `signoff sim` of the block benches, or
scratch decks under build/dev (not committed) named as in the comparator's design notes.

| # | symptom | cause | fix | run that showed it |
|---|---|---|---|---|
| 12 | with the tail made a current source (CLKC-gated replica), the first decision took 0.6 to 1.0 ns at slow; stage 1 started 170 to 300 ps after CLKC | the tail node carries about 100 fF (the pair's gate-source capacitance) and the current source charges it with about 100 uA; the mirror gate took 0.7 ns to settle from its replica alone | mirror gate kicked by clkb through CK (35 fF) | scratch wave, tt/slow |
| 13 | stage-2 offset referred to the input 1.7 mV per 5 mV at 0 V against 0.7 at 0.5 V, even with the current-source tail | stage 2 (l = 0.13u NMOS) needed ap/an near 0.5 V, where the pair at 0 V has left saturation | stage-2 length 0.3 to 0.5u (reverse short-channel effect: 10x the current at 0.35 V), foot fs kicked below VSS, lower tail current | scratch 5 mV gate-offset injections, comparator_offset tt |
| 14 | 5 mV on one latch PMOS gave 4.6 mV at the input | release devices of 0.7u could not hold lp/ln: the latch escaped while the x nodes were still close | release devices 2u | scratch injections, tt |
| 15 | n-well tied to the tail: 20 to 40 % less preamplifier gain, worse at 0 V | the well's capacitance on the tail slows its start; the reverse body bias that raised the drain headroom at 0 V is lost | n-well kept off the tail (at VDD in reset, kicked in compare) | scratch stage-1 deck and injections, slow/tt |
| 16 | a tail kick from clkd made decision 1 fast (0.72 ns at cold) and met the drift row (0.385 mV), but a decision that follows a decision took 1.3 ns or none at cold, and its offset drifted by 2.1 mV | clkd's fall kicks the tail down in every reset and nothing returns it; the block benches start every decision from the operating point, where the kick works | kick kept only to cancel the well kick (both edges reverse in reset); comparator_offset also searches after a decision (offset_drift_seq_mv); still 1.9 mV: open | scratch seq and two-decision offset decks, tt/cold; comparator_offset tt |
| 17 | with CK at 15 fF the second decision of comparator_history stayed undecided at slow and cold (8 to 10 wrong) | the mirror gate landed too high and the 7 uA replica could not pull it down within the decision | CK 35 fF | comparator_history slow/cold |
| 18 | one wrong decision at 0.5 V after a negative decision, slow and cold | ap/an, pulled up to about 0.9 V by the tail at the end of a decision, were not back at VSS after 0.46 ns with their reset on clkd2 only | MR3/MR4 on clkb | comparator_history slow/cold |
| 19 | holding ap/an for two to four gates while the tail starts raised the static offset sigma from 2 to 4 mV and the worst drift to 1.1 mV | the pair's current through the two reset devices during the hold: their on-resistance mismatch leaves a differential voltage at release | hold kept to two gates, tail current lowered | comparator_offset tt |
| 20 | noise bench (stage 2 added): the x-node kT/C term reached 0.96 LSB at some common modes | the stage-2 window ended at the first x node at VDD/2, where both x nodes are still together (0.5 mV per mV) | window ends at the latch's decision, abs(lp-ln) = 0.1 V | noise tt/slow |
| 21 | noise bench hung at tt, 0.4 V | the held copies' 1 H and 1 F loops took part in the transient (timestep too small at xs2.tail) | 1 mH / 1 nF holds, shorted to 1 fH during the transient | noise tt |
| 22 | the drift row moved from 0.430 to 0.522 mV (same sigma 0.15) when the latch pairs went from one finger to two | the row's worst sample sits near the limit: sigma 0.15 mV over 10 samples leaves no margin | stage-2 length 0.5u: 0.467 mV; margin still thin (open) | comparator_offset tt |

## Bootstrapped switch

1. Every `meas` failed. `{vdd}` is not known inside `.control`. Fix: `.csparam vdd={vdd}`. Run: first
   `bootstrap` at cold.
2. Ron instances started at 5.2 V / -0.47 V. The +/-20 uA sources drove the top plates of switches that were
   off at the operating point. Fix: the test currents ramp in after CLKS has risen. Run: first `bootstrap`
   at cold.
3. Second rising step tracked to 0.11 V only (track_error 455 LSB), power 38 uW. First topology held MT's gate
   X with a cross-coupled pmos (MXP, gate vg); at hold start MT stayed on while the pull-down drained the
   gate, cb floated below VSS, X followed it to -0.34 V and the circuit latched with ct at 0.4 V, so the boost
   was lost and MCP fought MT for the whole hold. Fix: X held at VDD in hold by MXU (X stays within VSS..VDD).
   Run: `bootstrap` at cold, second version.
4. cb dipped to -0.41 V at track start (MXN2 gate-source 1.5 V). MT was turned on directly from CLKS while the
   pull-down was still on (for one inverter delay): ct was drained and the floating cb followed. Fix: MXN2 on
   clk2 (after clkb has turned the pull-down off), MCN released late on clkbd. Run: `bootstrap` at cold.
5. A latch in the boosted domain, flipped by a capacitive kick on X from clkb, did not open the switch at
   VIN = 1.0 V at cold for 0.2 ns (gate stayed at 2.0 V, then the VSS pull-down took it with 1.6 V across
   MD1). The kick gave X only 0.75 V over cb, and the nmos that was to take the gate to cb has its bulk at
   VSS (VSB = 1.0 V). A 60 fF kick capacitor on X also made X lag cb in track. Abandoned. Run: `bootstrap`
   at cold, latch versions.
6. A pmos pull-up of X driven by a node Z kicked from CLKS: with Z's keeper weak the switch fell back into
   hold in the middle of a track (the keeper could not drag Z up with ct; track error 230 to 510 LSB); with
   it strong the kick was undone before X rose (gate fell only 0.25 ns after CLKS). The device that pulls X
   to cb also saw VIN + VDD from drain to gate. Abandoned. Run: `bootstrap` at cold, Z versions.
7. The mid node of a series pair (X to cb on CLKS and clk2) floated to -0.22 V after hold start (1.30 V
   across one device). Fix: one device, MXN2 on clk2. Run: `bootstrap` at cold.
8. X was kicked to 1.375 V at track start by CLKS through the gate overlaps of MXU and MXN2 (MT gate-drain
   1.41 V). Fix: 6 fF MIM from X to cb (X also follows cb better), MXU 0.5u. Run: `bootstrap` at cold.
9. The stress figure, with only the bulk pairs of an inverted nmos left out, read 2.08 / 1.98 / 1.99 / 2.18 V
   (tt / slow / cold / fast) for the first cut, not 1.61 to 1.74 V. Cause: MD1 is off through the whole track
   with its drain on the boosted gate, so its drain junction to the p-substrate sees VIN + VDD; the first
   figure had left out every nmos bulk pair. Fix: MD1 in an isolated p-well (the kit's isolbox) tied to n1.
   Run: `bootstrap` at the four corners, first cut, with the per-device stress section of this issue.
10. With the isolbox, the operating point put the isolated p-well n1 at -0.43 V with MD2 on (tt), and the
   transient at cold stopped at its first step ("timestep too small"). Alone, the isolbox with its p-well
   tied to ground through 1 kohm sat at -1.6 V (-8.5 V through 1 Mohm), while a dc sweep of the same device
   reads a few pA at those voltages: ngspice's first operating-point iteration lands on a false solution with
   the isolbox diodes (it is right with `noopiter` or a nodeset). Fix: `.nodeset v(n1)=0` in the cell; the
   operating point is then right in hold and in track (n1 at VDD with CLKS high). Run: `bootstrap` at tt and
   cold, first isolbox version; two-line decks of the isolbox alone.
11. A slow boost by a weak MI (1u) met 1.65 V at every corner (1.47 to 1.59 V) but bootstrap_sine at slow fell
   from 81.6 to 77.0 dB, all third harmonic. Cause, from a copy of the sine deck that also saved VIN, VTOP and
   the gate of both sides: the tracking lag at the gate-off instant grew (cb lagging VIN makes MS's VGS follow
   the input's slope), and the first cut's larger input-dependent turn-off delay (101 to 120 ps at slow) had
   cancelled part of that lag, which a faster, more even turn-off (99 to 111 ps) no longer did. Fix: MI back to
   4u with the boost delayed by a later release of cb instead; boost capacitor 0.39 to 0.66 pF (Ron bends less
   over the input): 83.6 dB. Run: bootstrap_sine at slow, the variants one at a time.
12. The first three-stage clkbd chain (MI3N 0.3u/1u) put its slow node d1 0.5 V below VSS at hold start (MI3P and
   MI4 1.85 V at fast): clk2 falling coupled through MI3N's channel capacitance into a node with almost none of
   its own. Fix: 12 fF of gate capacitance on d1 (MC1) and a shorter MI3N. Run: `bootstrap` at fast.
13. A 2u MXU, to take X up fast at hold start, raised the CLKS load by a quarter and, with MCN released while the
   gate was still rising, let cb and X fall 0.27 V below VSS at track start (MXU 1.60 V at fast). Fix: MXU
   back to 0.5u; cb released after the gate is up. Run: `bootstrap` at fast.
14. The larger boost capacitor left ct's recharge tail in the hold-current window (idd_hold 132 nA at cold and
   217 nA at slow, from 20 and 44). Fix: MCP 0.5u to 1u (19.5 and 43.5 nA). Run: `bootstrap` at cold and slow.
15. A 6 um isolbox (room for MD1 and its p-well tap) instead of 5 um slowed the turn-off at cold from 97.0 to
   102.0 ps at VIN = 1.0 V, past the first cut's 97.7 ps: n1 carries the isolated well's junction. Fix: MD2 5u
   to 6u and MI1P 3u to 3.5u (95.6 ps). Run: `bootstrap` at cold.

## Capacitor array

1. **The ac analysis read the switch as open.**
   - Symptom: ctop_pf = 2.3e-16 and carray_pf = 9.8e-13 (factor 1e-12 low) on the first runs at tt.
   - Cause: ngspice's `sw` element is open in .ac whatever its control voltage (checked on a two-element
     deck, with and without `on` and hysteresis).
   - Fix: the ideal switch is a behavioural conductance, linear in its control (10 ohm closed, 1e13 ohm open).
   - Run: `signoff sim signoff/dev/cdac.toml cdac --corner tt`, bench cdac, first version.
2. **First-cut drivers missed D7 and D6 at slow.**
   - Symptom: sizes were half of today's (D8 6/16 um, second buffer 1.5/4 um, D5 unbuffered).
     - slow: settle_ns_7 0.837 (allowance 0.831), settle_ns_6 0.805 (allowance 0.763),
       settle_worst_margin_ns -0.042, reset_ns 0.779.
     - cold: margin -0.002.
   - Cause: the final stage slewed. At slow, g8 reached 50% 141 ps after the D edge and b8 165 ps after that:
     1.3 mA into 325 fF. The PMOS holding the plates of unswitched bits added its resistance in series, which
     is why "none switched" was the slow case.
   - Fix: final stages about doubled (D8 12/36), second buffer inverters widened, D5 buffered.
   - Run: `signoff sim signoff/dev/cdac.toml cdac --corner slow` and `--corner cold`.
3. **Reset of D5 was over 0.5 ns at slow.**
   - Symptom: after D5 got its buffer, reset_ns was 0.52 to 0.56 ns (on the D5-alone reset).
   - Cause: the second buffer NMOS was 0.5 um, slow to turn the final PMOS on, and the PMOS was only 5 um.
   - Fix: buffer NMOS 0.8 um, final PMOS 6.5 um. reset_ns is now 0.482 ns (D8 alone).
   - Run: `signoff sim signoff/dev/cdac.toml cdac --corner slow`.
4. **Bench-language slips.** Each showed as a voided run: "ngspice: Error" in the signoff summary at tt.
   - Vectors from the op and ac plots are not visible after `tran`, so those figures are now printed right
     after their own analysis.
   - `v(vref)` is not saved, so the supply values come from `@vsref[dc]` and `@vsdd[dc]`.
   - A `meas` that finds no event prints "Error", which voids the run. The settling meas is now only run when
     the step leaves the band, and the reset time comes from vector arithmetic, not meas.

## CI time and the benches' numerics

1. **No cheaper levels run that gives the same figures (design review L6).**
   - Symptom: every cut of the levels deck tried for CPU time moved codes. Baseline: levels at tt on the cells
     of commit fdb5ee8, 13.2 CPU-minutes, error_lsb 0.605, spare_ns 6.73, level 31 at code 1011.
     - trtol 14 (default 7): 27% less CPU on a three-conversion deck; the full run: error_lsb 1.46, codes of
       several levels moved by one, the fine sweep about level 0 not monotonic.
     - chgtol 1e-13: a third of the timepoints on the short deck; the full run stopped with "timestep too
       small" at 168 ns.
     - one settling conversion a pass in place of two, and level 31's own slot as the middle point of its
       fine sweep (67 periods in place of 71): level 31 read 1010 and the sweep about it went 1010, 1011,
       1010, 1011, 1011; error_lsb 0.66, every carry moved with the new endpoint line.
     - the KLU solver, nothing else changed: 8% less CPU on the short deck; the full run gave codes 335, 688
       and 1010 for levels 10, 21 and 31 (334, 689, 1011 before) and error_lsb 0.88.
     - bypass, maxord 3, itl4 5: the same iterations and CPU on the short deck (no effect on these models).
   - Cause: the codes of the levels bench carry numerical noise. At reltol 1e-3 a held top plate near 0.5 V
     is solved to about 0.5 mV (0.25 LSB), so a level that sits within about 0.3 LSB of a threshold (level 31
     sits 0.1 to 0.4 LSB above the transition into 1011) reads either code under any change of time grid or
     solver. The CPU goes into the device models: about 600 PSP transistors take 90% of it (matrix load
     34.9 s of 38.8 s on the short deck; plain capacitors in place of the 1024 cap_cmim units changed nothing).
   - Fix: none of these kept. Kept, as they cannot change the solution: only the nodes the figures read are
     saved, and each pass ends 0.5 ns after its last capture edge (was 4 ns). The levels figures are read
     with this floor: a level's code can move by one LSB from run to run setup alone, and error_lsb by about
     0.3 LSB (review table, R7 and L6).
   - Runs: `signoff sim signoff/sharloop.toml levels --corner tt` and the same run.sp with one option
     changed, run by hand in a scratch folder (build/prof, not kept).

2. **The cheaper step control stopped the drawn core's transient (design review L6, V1).**
   - Symptom: `.ci/run` on a clean clone of commit 9dbb5c3 used 249.8 CPU-minutes against 200; the ledger by bench
     (`python3 -m measure.ledger build/signoff/sharloop`, from that run's folders) puts 164.7 of them in the nine
     levels runs (17.0 to 19.1 minutes each), 35.0 in the three r1 runs, 20.3 in the four wake runs, 9.4 in power
     and 8.1 in speed60. A levels run is 71 periods of the whole core (48 in pass 1, 23 in pass 2), and each
     accepted timepoint costs about 30 ms: 3364 circuit equations, 4.5 Newton iterations a timepoint, 29% of
     the timepoints rejected, 88% of the time in the device load (the PSP transistors: `rusage all` on the
     first four periods of the tt deck, 74.8 s).
   - Attempt: the transients' largest internal step raised from ngspice's default (the 100 ps print step) to
     1 ns, so the quiet track phases and the time after DONE take long steps. On the schematic it held: the
     levels deck at tt, by hand on the cells of that CI, 1203 s of CPU against 1290 s (-7%), timepoints 37501
     against 44537; error_lsb 0.527 against 0.594, spare_ns 8.24 against 8.09, carry_error_lsb 0.628 both,
     settle_margin_ns 0.173 against 0.172 (level 3, 0.41 LSB from a threshold, read 110 against 109; two carry
     inputs 0.5 LSB before their threshold read the code above; the first RDY of the first settling
     conversion, 0 V in, a metastable first decision, 0.16 ns earlier). On the first four periods, with the
     print step at 20 ps, 100 ps and a 1 ns largest step, every first CLKC and first RDY of periods 2 to 4
     agree within 4 ps, and the 0 V period's first RDY reads 1.30, 1.60 and 1.44 ns. speed60 at tt: the same
     codes, spare_ns 1.90 against 1.76 (the same 0 V conversion). On the drawn core (the comparator's and
     the loop's extractions in the levels deck at tt), both passes stopped at 5.35 ns, 2.35 ns after EN rose,
     with "timestep too small" at the N switch's isolation diode; the same deck with the 100 ps default ran.
   - Cause: a 1 ns step that ends on a sharp edge is cut to 1e-21 s at the diode's junction instead of
     shrinking step by step into it.
   - Fix: reverted; the decks keep ngspice's default step. The CPU budget stays on the pending list
     (ci_cpu_budget) with the ledger; what is left is fewer periods or fewer runs.
   - Runs: the levels run.sp of that CI at tt by hand, with and without the 1 ns step; speed60 at tt
     (`signoff sim signoff/sharloop.toml speed60 --corner tt`); the levels deck on the drawn core at tt, with a
     scratch configuration giving the two cells their layout keys, and its first 30 ns by hand with each
     step (build/cpu and a scratch worktree, not kept).

3. **The carry inputs and range points leave the levels deck for a bench of their own, carry (design review L6,
   V1).**
   - Symptom: as item 2; 27 of a levels run's 71 periods (the four range points, and pass 2's two settling
     conversions and 21 carry inputs) prove nothing the five mismatch samples are judged on (dc_levels_mismatch
     reads error_lsb only), yet each sample simulated them.
   - Cause: one deck held every figure, so every run of it (four corners, five samples) paid for all of them.
   - Fix: levels keeps pass 1's two settling conversions, the 32 levels and the two fine sweeps (44 periods, one
     transient; its transition line is built as before). The new bench carry (benches/carry.sp, written by
     measure/levels.py; four corners, no samples) holds the range points (range_fs, code_slope, R2) and the
     carry inputs: pass 1 of 18 periods (two settling conversions, levels 0 and 31, the range points, the two
     fine sweeps) and pass 2 as before (23 periods), the carries placed from the codes of levels 0 and 31 as
     before and judged against the same transition line. Both print spare_ns, decisions_min, settle_margin_ns,
     first_rdy_ns and start_margin_ns over their own conversions; the new row carry_decisions_done holds carry's
     spare to decisions_done's 2.0 ns. It is needed: in CI of commit 9dbb5c3 the least spare at slow (2.42 ns)
     and at cold (2.40 ns) was in a conversion that is now carry's (at slow, the carry -3 LSB below mid-scale);
     the levels' own conversions read 2.52 and 2.45 ns there (the old run's waveforms, split by slot).
   - Result at tt, against the old deck rerun on the same cells (the run of commit 4e4d1c9, scratch copy):
     every level code, both fine sweeps, every carry code and range point code identical; error_lsb 0.572456,
     spare_ns 8.33436, carry_error_lsb 0.6281, range_fs 0.97, code_slope 1.02364, decisions_min 10 and
     first_rdy_ns 1.44834 identical. Only two timing figures moved, by under 1 ps, inside the floor of item 1
     (the time grid changed, no code did): settle_margin_ns 0.175493 (old, at a fine-sweep input about level 31)
     against 0.175848 (levels) and 0.175815 (carry); start_margin_ns 0.249773 against 0.250447 (levels) and
     0.24975 (carry).
   - CPU (`python3 -m measure.ledger`, one thread a run, the machine shared): old deck 19.2 minutes, levels 11.5,
     carry 11.8. A CI saves 5 samples x 27 periods = 135 periods and the carry bench adds 4 x (41 - 27) = 56
     periods at the corners (its own settling conversions, end levels and fine sweeps): 79 periods, about 20
     CPU-minutes at CI's 0.258 minutes a period (164.7 minutes over nine 71-period runs, item 2); by the tt runs
     above, 9 x (19.2 - 11.5) - 4 x 11.8 = 22. CI stays over 200 (about 230 of item 2's 249.8): ci_cpu_budget
     stays pending.
   - At slow (no old-deck baseline on these cells): carry spare_ns 2.59181 (carry_decisions_done met),
     carry_error_lsb 1.11649, range_fs 0.97, code_slope 1.02261, 12.6 CPU-minutes. At fast: item 4.
   - Runs: `signoff sim signoff/sharloop.toml levels --corner tt --samples 0 -j 1` (build/sim/new_levels_tt) and
     `... carry --corner tt --samples 0 -j 1` (build/sim/new_carry_tt), carry at slow the same way
     (build/sim/new_carry_slow), on commit df6f2fb; the old deck the same way from a scratch copy of commit
     4e4d1c9 (build/sim/old_levels_tt); not kept.

4. **At fast, the carry inputs' transient stops with "timestep too small" on the current cells, old deck or
   new.**
   - Symptom: carry at fast: pass 2 stopped at 566.939 ns ("timestep too small", timestep 1.25e-22 s, node
     xch.topp), 0.94 ns into the conversion of the last carry input (512 +0.5 LSB, +0.953 mV), so no figure and
     rows carry_levels and carry_decisions_done not measured. The old deck (commit 4e4d1c9, scratch copy) at
     fast stops at the same instant on the same node, which voids its whole run: decisions_done and dc_levels
     at fast are then not measured either. CI of commit 9dbb5c3 (the comparator's second cut) ran it.
   - Cause: not found. Pass 2 is the same in both decks (endpoint codes 13 and 1010, the same 21 inputs); a
     carry deck whose last input ramps to 0 V at 585 ns as in the old deck stops at the same instant, so the
     split did not bring it. The cells changed since that CI (the comparator's third cut, commit cbdc311) are
     the candidates; the kit note's reltol 1e-4 was not tried here (it would change every code, item 1).
   - Fix: none yet (the channel's owner); with the split, levels at fast no longer depends on it: levels at
     fast ran (error_lsb 0.615819, spare_ns 11.2172, 13.3 CPU-minutes; build/sim/new_levels_fast, commit
     40b268e).
   - Runs: `signoff sim signoff/sharloop.toml carry --corner fast --samples 0 -j 1` (build/sim/new_carry_fast),
     the old deck the same way from the scratch copy (build/sim/old_levels_fast), and the padded carry deck from
     a scratch configuration (build/sim/var_carry_fast); not kept.

5. **On the drawn core at cold, Sparse 1.3 found no operating point for the wake and r1 decks.**
   - Symptom: CI of commit fa002df: the wake deck at cold and the r1 deck at cold stopped before their transient
     ("Transient op failed": dynamic gmin, true gmin and source stepping all fail; every node NaN; the wake
     deck's trouble at the N switch's isolation diode, r1's at CLKS), so wake_valid_cleared, top_plate_stress and
     the r1 rows had no figure at cold. The levels deck at cold converged after dynamic gmin stepping.
   - Cause: the linear solver. The wake deck's first 20 ns by hand at cold (the run.sp of that CI): Sparse 1.3
     fails with gmin and source stepping at 100 steps each, with gmin 1e-13, and with abstol 1e-11 and vntol
     1e-5; the KLU solver, nothing else changed, converges after dynamic gmin stepping. The r1 deck's first
     20 ns at cold the same: KLU converges. (KLU gave no CPU saving on the drawn core: the levels deck's first
     110 ns at tt took 84 s with KLU and 78 s with Sparse.)
   - Fix: the wake and r1 decks set `.options klu` beside the sign-off options (KLU breaks .noise, so not in the
     sign-off options). Wake at cold then ran: wake_valid_cleared 0 (met), top_plate_stress 0.118 V of headroom
     (met); VALID never rose and no first code was printed (no conversion completed: the comparator's speed,
     Drawn core), so the bench printed its 99.9 ns window as wake_valid, a lower bound.
   - Runs: the CI's run.sp of wake and r1 at cold by hand (build/x, not kept); `signoff sim
     signoff/sharloop.toml wake --corner cold --samples 0 -j 1` on main with the option (build/sim/wake_cold_klu,
     7.1 CPU-minutes).

6. **The r1 sweeps missed both transitions on the drawn comparator.**
   - Symptom: CI of commit fa002df, r1 at tt: code 512 over the whole mid-scale sweep (-0.08 to +0.08 LSB) and
     255 over the whole quarter-scale search (-0.6 to +0.3 LSB), so the post found no transition and the run gave
     no figure; at fast the mid-scale sweep held no transition either (512 throughout).
   - Cause: the bench placed its mid-scale sweep where the ideal array puts the threshold, and its quarter-scale
     search for a lean of up to 0.3 LSB; the drawn comparator's own offset and its lean after a full-scale
     decision move them further.
   - Fix: pass 1 now locates both transitions with a coarse sweep in 0.15 LSB steps (-0.45 to +0.45 LSB about
     0 V, -0.45 to +1.35 LSB about -0.5 V), and pass 2 sweeps each in 0.02 LSB steps over +/-0.08 LSB about the
     coarse step where its code rises (42 conversions, 29 before). r1 at tt on main with the drawn core: pass 1
     found the mid-scale transition between -0.3 and -0.15 LSB and the quarter-scale one between +0.6 and +0.75
     LSB; both fine sweeps hold their step (511 to 512 at -0.185 LSB, 255 to 256 at +0.695 LSB); 0 pair errors,
     10 captures, 0 monotonic errors, hold margin 431 ps (rows r1_* met at tt); 25.4 CPU-minutes with the
     machine shared (about 13.5 a corner before, 29 conversions). In CI of commit 9ce5525 (the comparator's
     second drawn cut) tt and cold located both transitions, but at fast the mid-scale coarse sweep read 512 from
     -0.45 LSB on, so the run gave no figure: that cut's mid-scale threshold at fast lies below -0.45 LSB. The
     mid-scale coarse sweep now runs from -1.35 to +0.45 LSB (48 conversions); r1 at fast then found it at
     -0.675 LSB and read 0 pair errors, 10 captures, 0 monotonic errors, hold margin 268 ps (`signoff sim
     signoff/sharloop.toml r1 --corner fast --samples 0 -j 1` on commit 594ddc4, build/sim/m2_r1_fast).
   - Runs: CI of commit fa002df; `signoff sim signoff/sharloop.toml r1 --corner tt --samples 0 -j 1`
     (build/sim/r1_tt_new).

7. **The drawn core's CPU: no tolerance buys it back (design review L6, V1).**
   - Symptom: CI of commit fa002df: 331.8 CPU-minutes (ci_cpu_budget); a levels period on the drawn core costs
     0.38 CPU-minutes against 0.26 on the schematic.
   - Attempts on the drawn core (the levels run.sp of that CI at tt, its first 110 ns, four conversions, by hand,
     one thread each, the machine shared): the sign-off options as they are, 78 to 86 s and 2798 timepoints
     (codes 512, 775, 9, 1014); KLU, 84 s; abstol 1e-10 with vntol 1e-5, 85 s and 2791 timepoints (no gain);
     trtol 14, 70 s and code 1012 for the fourth conversion; chgtol 1e-13, 47 s and 1395 timepoints, code 1013
     (item 1: on the full run chgtol 1e-13 stopped with "timestep too small"). None kept: the two that save time
     move a code by one or two LSB, inside item 1's floor but not "the same codes".
   - Cause: the device load. The channel core the levels deck simulates holds 761 PSP transistors: the register
     387 of them, the loop's extraction 155 (106 on the schematic), the comparator's 107 (49: the extraction
     gives each finger its own device), the array drivers 34 a side and the switches 22 a side. Each costs its model
     evaluation at every Newton iteration of every timepoint.
   - Fix: none in this issue. What is left is fewer devices (a register with fewer devices a slice, drawn
     devices with fewer fingers) or fewer periods; ci_cpu_budget stays on the pending list with the ledger.
   - Runs: by hand in build/x (not kept).

8. **On a slower CI host, r1 met signoff's 30-minute time-out.**
   - Symptom: CI of commit a9c12cb (`.ci/run` on a clean clone, empty HOME) ended SIGNOFF FAIL: r1 gave no value
     at tt, cold or fast ("ngspice had not finished after 30 minutes"), and r1_monotonic and r1_hold_margin have
     no pending row. The same sources' benches read in CI of commit 700b4b1: r1 27 minutes a run, levels 15.
   - Cause: the host. Every run took 1.4 to 1.7 times its earlier time (levels 23 to 26 minutes a run, the
     comparator 1.1 against 0.65; 570.5 CPU-minutes in all against 384.1): r1's first pass alone took 27.4
     minutes at tt, and its second pass was stopped at 30, signoff's default time-out for a run.
   - Fix: the four long benches (levels, carry, r1, speed60) may each run 90 minutes (signoff/sharloop.toml,
     `minutes`), so a row's figure does not hang on the host's speed. The CPU they cost stays ci_cpu_budget's,
     on the pending list. CI of commit 97e3f14 on the same host: r1 took 37.6 to 39.0 minutes a run and read as
     before (at cold 44 pair errors and 9 captures; 0 monotonic errors; hold margin 268 ps at fast); both
     verdicts SIGNOFF OPEN.
   - Runs: those two CIs (build/signoff/sharloop/spec/r1/tt/run.log of each; not kept).

## Drawn core

1. **The first drawn loop lost its spare to wiring.**
   - Symptom: the loop's block bench (ideal comparator of the budget's delays) read spare 4.43 ns at slow and
     4.47 ns at cold on the schematic without wire loads, and on the extraction of the first drawn loop:
     one tier 128 um long, the conversion did not finish (the on-path stalled after the first decision in an
     earlier cell, then about 2.5 ns a decision); two tiers 89 um long with tracks at 0.42 um pitch, -0.46 ns at
     cold, start 2.08 ns (0.85 on the schematic); tracks at 0.84 um pitch, 0.26 ns at slow and 0.46 ns at cold,
     start 1.78 ns, the long tap 1.30 ns (0.73), a decision 2.09 ns (1.48).
   - Cause: 12 to 24 fF of extracted capacitance on nets the cell had sized for 1 to 8 fF (eni, RST, rsta,
     clkb, clki, fs, ackd, rdyb, RDY), most of it coupling between neighbouring tracks and riser crossings
     along tracks up to 90 um; the replica's grep track ran the whole tier to its MIM (18 fF of wire beside the
     12 fF load), which slowed the start.
   - Fix: the wider track pitch (coupling down by a third) is kept; the loop's third drawn cut: gates planned
     by net (each gate's NMOS and PMOS facing, each beside the gates it drives), the replica's MIM in line
     beside the replica, ports pinned at their tracks' ends, two fingers on the tall devices, and the
     drivers of the start's branches, of RDY and of the long tap sized for their drawn loads, the long tap's
     two stages at l = 0.3u (items 7 to 9; the loop's design notes, "Drawn cell"). Spare 2.72 ns at slow
     and 2.68 ns at cold on the extraction (the same cell's schematic 4.82 and 4.62 ns; the loop's design
     notes).
   - Runs: `signoff extract` and the loop bench (`benches/loop.sp`) at slow and cold in a development
     configuration with the drawn loop (build/ltest, not kept); the first cut's figure again (spare 0.236
     ns, start 1.78 ns, long tap 1.31 ns) and the third cut's, `signoff sim signoff/core.toml loop --corner
     slow` and `cold` on commit 6647f34.

2. **The extracted comparator does not decide.**
   - Symptom: the comparator's block bench on the extraction of the drawn cell (mirror-symmetric plan, kick
     MIMs under the VSS rail, DRC and LVS clean) found no decision within the 2.5 ns compare phase at slow,
     1 mV at 0 V common mode, either sign (`delay` not measured, latch difference at most 12 mV), nor at tt or
     cold at any common mode (14 of 14 runs missing). The schematic without wire loads decides in 0.80 ns there.
   - Cause: the dynamic bias rests on clock kicks sized against the schematic's own capacitances, and the
     wiring adds about as much again. 0.1 ns into compare the mirror gate g is at 0.945 V (schematic 0.561 V)
     and the n-well nw at 0.893 V (0.460 V). 0.3 ns in, the tail is at 0.31 V (0.49 V): the tail source sees
     about 0.4 V of Vsg at slow and stays weak, and ap/an never get far from 0 V. Extracted wiring capacitance
     (capacitance-only extraction): g 35 fF against XCK's 35 fF (9.5 fF of it to CLKC, which kicks the other
     way), nw 37 fF against XCNW's 41 fF, tail 46 fF (7.7 fF to each of ap and an), clkb 49 fF, CLKC 51 fF.
     Once the kicks were resized (g and nw on the schematic's values), the cell still took 1.6 to 2.0 ns: the
     latch's nets (lp, ln, lt 27 fF each, lp-ln 8.7 fF, the latch's halves 60 um apart) cost 0.55 ns, the
     foot fs rose to 0.3 V under the x nodes' extracted charge and held the latch, clkd2 fell 0.25 ns late,
     and ap/an's 22 fF (inside the quad) halve stage 1's gain.
   - Fix (partial): kicks and clock drivers sized against the extracted totals; the latch and the output gates
     at the axis; tracks by terminal side; shields between and beside lp and ln; mirrored nets matched within
     0.6 fF (comparator design notes, "Drawn cell"). The extraction now decides at every corner and common
     mode: 0.83 / 1.41 / 1.55 ns worst at tt / slow / cold, 1.51 ns at cold and 0.55 V against the row's 1.0
     (unmet). The channel benches keep the comparator's schematic (no layout key in the channel's
     configuration).
   - Runs: `signoff sim signoff/core.toml comparator --corner slow` (extracted) and the same deck with
     the schematic netlist, each waveform read at 0.5 to 2.8 ns (scratch decks in build/dbg, not kept);
     after the fix, the same bench at tt, slow and cold on commit af89cb8 (fin_tt, fin_slow, fin_cold).
   - Second cut (comparator design notes, "Drawn cell, second cut"): the cell drawn in two tiers, the latch
     and the outputs in one place next to the axis (lp 22.6 -> 13.2 fF, lt 17.1 -> 6.6), the latch, MPL and
     MH7/MH8 twice as wide. Worst 0.547 / 0.905 / 0.987 ns at tt / slow / cold (row met at tt and cold, 13 ps
     to spare at cold); 1 mV at slow, cm 0 to 0.3 V, 0.864 to 0.880 ns against the 0.45 budget (unmet); 20 mV
     0.65 ns (main 0.86). Runs c6_tt, c6_slow, c6_cold, commit c631cde (`signoff sim signoff/core.toml
     comparator --corner C -j 1 --out build/sim/NAME`).

3. **The MIM row under the VSS rail shorted g and nw.**
   - Symptom: LVS failed after the kick MIMs were resized (XCKT, XCKF, XCPF back to smaller sizes): 26 nets
     in the layout against 27, MPG and MPNW in parallel, XCK and XCNW in parallel.
   - Cause: each terminal of a MIM took the side of the axis of the MIM's centre; XCK straddled the axis, so
     its top plate's terminal lay right of the axis while its Metal5 strip ran to a lane left of it, across
     the rise of XCNW's terminal.
   - Fix: each terminal takes the side of the axis it lies on (`plan_mims_below`); LVS clean for every order of
     the row tried.
   - Run: `signoff run signoff/core.toml --only drc,lvs` (local). Holds in the two-tier cell of c631cde (DRC
     and LVS clean).

4. **Kicks sized for the drawn cell overdrive the schematic.**
   - Symptom: with the kicks of commit cf9084c the schematic's history check fails (12, 3 and 7 of 24 wrong at
     tt, slow and cold; 0 before), its offset drift reads 2.34 mV worst of 10 at tt (offsets up to 12 mV;
     0.558 in CI before) and its noise figure at slow reads 0.80 LSB at 0 V (0.27 to 0.29 LSB at 0.1 to
     0.55 V before; no figure before, at 0 V).
   - Cause: the schematic has none of the 27 to 63 fF of wire that the kicks were sized against: at tt g falls
     to 0.43 V and nw to 0.25 V (0.63 and 0.49 V with the old kicks); ap/an rise within 0.1 ns, the x nodes
     fall to VSS in 50 ps, and stage 1's difference is taken while the pair leaves saturation.
   - Fix: none kept. Milder kicks (XCKT, XCKF, XCPF at their old sizes) restore the schematic's history (0 of
     24 at all three corners) but not its noise, and the extraction then needs 1.05 / 1.71 / 1.80 ns at tt /
     slow / cold at 0.55 V. A bias that does not rest on the kick's ratio is the fix that serves both.
   - Runs: `signoff sim signoff/sharloop.toml comparator_history --corner C` and `noise --corner slow` on the
     cell of cf9084c (a1s_hist_tt, a3s_hist_slow, a3s_hist_cold, a3s_noise_slow) and with the milder kicks
     (b_s_hist_tt, b_s_hist_slow, b_s_hist_cold, b_s_noise_slow); `comparator_offset --samples 10 -j 2` at tt
     on the cell of af89cb8 (fin_s_offset_tt); the extraction with the milder kicks (b_tt, b_slow, b_cold).
   - Second cut: the kicks were not resized (g 0.52 V and nw 0.50 V 0.1 ns into compare at slow on the new
     extraction), so this holds: the schematic of c631cde decides in 0.612 / 0.674 ns at slow / cold
     (c6s_slow, c6s_cold) and its history reads 8 wrong at tt and 4 at slow (c6s_hist_tt, c6s_hist_slow).
     The channel simulates the extraction (its configuration gives the layout key).

5. **The extracted comparator leans on its last decision.**
   - Symptom: comparator_history on the extraction (scratch configuration with the comparator's layout key):
     9 of 24 wrong at tt (af89cb8), 12 at slow and at cold (a38dde2): the second decision follows the first
     for +/-0.3 and +/-0.6 mV.
   - Cause: ap/an, the x nodes and fs are not back at their reset values after 0.46 ns: their resets (MR1 to
     MR4, MP3/MP4, MNF) are sized for the schematic's loads, and the wire adds 13 to 38 fF. At the start of the
     second decision xp-xn is 6 to 9 mV, ap-an 0.3 to 0.5 mV and fs 0.16 V.
   - Fix: MR1/MR2 2u, MR3/MR4 1.6u, MP3/MP4 2u (two fingers each) and MNF 3u, sized for the drawn loads.
     On the extraction (channel configuration with the comparator's layout key) comparator_history reads 0
     wrong of 24 at tt (12 before); at slow and cold it still reads 12: there the extracted comparator takes
     1.3 to 1.5 ns at 1 mV, and the second decision at 0.3 and 0.6 mV is not taken within the bench's 1.5 ns
     compare phase (the comparator's speed, item 2 and signoff/pending). Decision 1 at cold 1.470 ns against
     1.416 before (wider resets on ap/an).
   - Second cut: with MH7/MH8's gates twice as wide the x nodes were 6.5 mV apart at the second CLKC rise
     (scratch hprobe at slow, the same sign as the first decision; 9 wrong at slow, 7 at cold: t4_hist_slow,
     t4_hist_cold). MP3/MP4 4u: every inner difference under 30 uV at the second CLKC rise, history 0 wrong at
     tt, 4 at slow, 9 at cold (c6_hist_tt, t6_hist_slow, t6_hist_cold); what is left is an offset, not a
     memory (item 16).
   - Runs: fin_x_hist_tt, a3x_hist_slow, a3x_hist_cold; scratch history decks on the extracted netlist
     (build/x, not kept). With the fix: `signoff sim signoff/sharloop.toml comparator_history --corner C` at tt, slow and
     cold, and `... comparator --corner cold`, on the channel configuration with both layout keys.

6. **Offset drift and noise on the extraction.**
   - Symptom: comparator_offset_drift on the extraction of cf9084c 0.961 mV worst (sample 9; 3 of 10 over
     0.49), offsets up to 7.3 mV (about 2 mV on the schematic); the noise bench gives no figure at slow on the
     extraction (stage 2's gain to the x nodes 0.17 at 0.5 V, under its floor of 1). On af89cb8 (mirrored
     nets matched) the drift holds, 0.458 mV worst, offsets -4.0 to +0.6 mV; the noise has no figure still.
   - Cause: ap/an carry 22 fF of wire, most of it inside the quad (ap to tail 7.3 fF, to INN 5.0 fF), three
     times their device load early in integration; stage 1's gain at the latch's decision halves, so stage 2's
     and the latch's offset and noise refer to the input doubled.
   - Fix: not made; a quad drawn with shorter drain wiring is the lever.
   - Runs: `signoff sim <scratch copy of signoff/sharloop.toml> comparator_offset --corner tt --samples 10 -j 2`
     (a1x_offset_tt, commit cf9084c; fin_x_offset_tt, af89cb8) and `noise --corner slow` (a3x_noise_slow,
     a38dde2).
   - Second cut (c631cde): drift 0.348 mV worst of 10 (sample 1, sigma 0.13, offsets -4.5 to +1.6 mV; c6_off_tt).
     Noise still gives no figure at slow: 0.31 to 0.40 LSB as read over cm 0.55 to 0 V, with A1 at stage 2's
     middle 0.64 to 0.90 at cm 0 to 0.4 V, under the bench's floor of 1 (c6_noise_slow); ap/an carry 19 fF of
     wire (C1 36 fF), A1 at the end of stage 1's window 1.2 to 1.4, the gain to the x nodes about 6.

7. **Placement by net alone moved the late branch of the start, not the spare.**
   - Symptom: the loop's second drawn cut (gates planned by net, the replica's MIM in line, ports at their
     tracks' ends; 15 to 45% less wire on the fast nets) read spare 0.88 ns at slow and 1.11 ns at cold,
     start 1.60 ns (first cut 0.24 ns, 1.78 ns).
   - Cause: the start's RST branch. With the wiring of the drawn gates (rstsb 14 fF, earlyb 10 fF, fs 9 fF),
     rstsb rose 0.23 ns after RST fell (a 0.3/0.6u inverter), earlyb fell 0.32 ns later (a NAND3 of 0.6u)
     and fs rose 0.33 ns after that (two 1.2u PMOS in series), while the replica's grep, the late input on the
     schematic, had fallen 0.34 ns before earlyb.
   - Fix: rstsb's inverter beside RST and 0.8/2u, earlyb's NAND3 1u, fs's NOR 1.5 times with its ratio (and
     so its threshold on grep) kept.
   - Run: the slow run of that cut rerun with the loop's inner nodes saved (scratch copy of its deck, not
     kept), edges at VDD/2 from CLK falling.
8. **After the RST branch, run was the start's late input.**
   - Symptom: with rstsb, earlyb and fs sized (item 3), spare 1.61 ns at slow and 1.78 ns at cold; at cold
     run rose 1.05 ns after CLK fell, after fs (0.98 ns), and the first CLKC waited for it.
   - Cause: rsta fell 0.23 ns after rstsb (a NAND3 of 0.6u into 8 fF drawn) and run rose 0.23 ns after
     rsta (two 2u PMOS in series into 11 fF drawn and the CLKC node's 4.5u and 2u gates).
   - Fix: rsta's stack 1.2u, run's pull-ups 3u, and RST's pull-down 3u (RST carries 18 fF drawn besides the
     register).
   - Run: the cold run of that cut rerun with the inner nodes saved, as item 3.
9. **The long tap's l = 0.4u stages doubled their delay on the drawn loop.**
   - Symptom: ACK falling to the next CLKC rise on the long tap 1.27 ns at slow on the second drawn cut,
     0.73 ns on the schematic; four decisions a conversion take it.
   - Cause: each stage (0.3/0.6u, l = 0.4u) drives the next one's gate and 3 to 6 fF of its own drawn
     wiring, as much again: a3 rose 0.29 ns after tsb (schematic 0.17), tlb fell 0.25 ns after a3 (0.145);
     the minimum inverters before them and the tap gate after them doubled the same way (a1 0.108 ns after
     ACK against 0.057, ackd 0.20 ns after tlb against 0.105).
   - Fix: the two stages at l = 0.3u, XL1 and XL2 twice minimum, the tap gate's long-tap devices facing XL4.
     The long tap is an R5 delay: on the extraction it still leads the array's settling by more than the
     schematic did (r1 at cold: settle_margin_ns 0.379 extracted, 0.144 on the schematic, which had 0.217 in
     the loop's core deck at l = 0.4u); long tap 0.93 ns at slow on the extraction.
   - Runs: as item 3 (inner nodes of the slow run), then `signoff sim signoff/core.toml loop --corner slow`
     and `signoff sim signoff/sharloop.toml r1 --corner cold`, on the drawn loop's extraction and on the
     schematic.

10. **r1 at cold on the schematic: one step of the mid-scale sweep out of order.**
   - Symptom: with the loop's third drawn cut, r1 at cold on the schematic reads monotonic_errors 1: the
     mid-scale sweep (-0.08 to +0.08 LSB in 0.02 LSB steps) codes 511 up to +0.04 LSB, 512 at +0.06 and 511
     at +0.08. The same bench with the loop of commit 314fba3 codes 511 over the whole sweep (0 errors), and
     with this cut's extraction 511 up to +0.06 and 512 at +0.08 (0 errors). Pairs, captures and hold (492 ps)
     hold; tt and fast hold.
   - Cause: not established. Decision 1 of that sweep runs 1.76 ns at cold (1.17 ns with the old loop), a
     near-metastable decision at 0.5 V common mode on an input of tens of uV; this cut moved the threshold
     seen there from above +0.08 LSB into the sweep, where two neighbouring inputs, 39 uV apart, decide the
     other way round. Suspected: the CLKC edge (its driver now four fingers, ckb's pull-up two) or the start
     0.04 ns earlier move the comparator's clock feed-through offset by tens of uV, and what decides a step
     that close to the threshold is the comparator's state left from the previous conversion (its history,
     comparator design notes) or the integration itself (item 10 of "Channel, loop and register").
   - Fix: not made. Next: r1 at cold with the CLKC driver's fingers as before, and the sweep rerun at
     reltol 1e-5, to tell the two apart.
   - Runs: `signoff sim signoff/sharloop.toml r1 --corner cold` on commit 6647f34; the same with the loop
     of commit 314fba3 and with this cut's extraction (scratch copies of the configuration under build/).

11. **The channel on the drawn core: conversions unfinished at slow and cold, two decks without an operating
    point at cold.**
    - Symptom: CI of commit fa002df (the comparator's and the loop's extractions in every channel bench):
      decisions_done -5.32 ns at slow and -4.58 at cold, seven or eight decisions of ten before the next track
      phase (2.2 to 2.4 ns a decision at slow, from the levels post log); dc_levels 1.57 LSB at tt; the wake and
      r1 decks at cold stop before their transient ("Transient op failed": gmin and source stepping fail,
      r1's trouble at CLKS); r1 at tt reads 512 over its whole mid-scale window and 255 over its quarter-scale
      search, so its post finds no transition.
    - Cause: the drawn comparator decides in 1.3 to 1.5 ns at slow and cold against its 0.45 ns budget
      (items 2 to 6). The operating point at cold and r1's windows at tt are not understood yet (the levels
      deck at cold converges after dynamic gmin stepping; r1's windows assume a comparator offset within about
      0.1 LSB with its ideal array).
    - Fix: none in this issue; every row it leaves unmet is on signoff/pending with its figure.
    - Runs: CI, .ci/run on a clean clone of commit fa002df; the r1 operating point at cold by hand at reltol
      1e-4 and 1e-3 (build/pre, not kept).
    - Second cut of the drawn comparator (c631cde): 0.87 ns a decision at 1 mV and 0.65 ns at 20 mV at slow on
      its block bench, against 1.35 and 0.86 ns; the channel benches are not rerun here (the lead's runs). At
      about 0.5 ns less a decision, decisions_done stays short of +2 ns at slow and cold.

12. **The first two-tier comparator decided one sign only.**
    - Symptom: on the first extraction of the two-tier cell, +1 mV found no decision at any common mode at slow
      and cold while -1 mV decided in 0.69 ns; the x nodes were 47 mV apart at their fall with 1 mV in.
    - Cause: CLKC and clkb joined the tiers on one Metal5 lane each, right of the axis: xp-CLKC 1.34 fF against
      xn-CLKC 0.58, xp-clkb 0.91 against xn-clkb 1.78; the clock edges kicked the x nodes apart.
    - Fix: a lane a side for each symmetric net, mirror images (`cmp_lanes`): xp-CLKC 1.89 against 1.91 fF.
    - Runs: t2_slow, t2_cold (`signoff sim signoff/core.toml comparator --corner C`), a scratch probe; after the
      fix t3_slow.

13. **The two-tier comparator's first draw failed DRC and LVS.**
    - Symptom: V1.c1 at the MIM row's left end, M4.b twice near the axis; LVS: a floating bottom plate (XCPF)
      and clkb merged with a well net.
    - Cause: the MIM row (59.6 um) is wider than tier 0, so XCPF's VSS stack lay left of the VSS rail; the
      Metal5 lanes were placed clear of the PMOS risers but not of the MIM row's Metal4 lanes. Later, a lane's
      mirror image, rounded to the grid, came 0.50 um from a PMOS riser (the tier's check wants more).
    - Fix: the axis at least 30.5 um (`axis_min`), the MIM lanes' band kept out of the lanes (`keep_out`), and
      both lanes of a pair checked before they are taken.
    - Run: `signoff run signoff/core.toml --only drc,lvs` (local); `make layout`.

14. **Stage 2 at the same area and a shorter length moved the offsets.**
    - Symptom: stage 2 at 2 x 5u/0.3u a side (3 um^2, as 2 x 3u/0.5u) with the clkd/clkd2 drivers grown: 34 ps
      at slow, but offsets -5.2 to +5.8 mV (sigma 3.0) and drift 0.439 mV (sample 2) against 0.348.
    - Cause: not separated from item 15 (the drivers' new fingers deal new draws); at 0.3u the length's own
      variation (2 nm an instance) weighs more than at 0.5u.
    - Fix: stage 2 back at 3u/0.5u.
    - Run: c7_off_tt (`signoff sim signoff/sharloop.toml comparator_offset --corner tt --samples 10 -j 2`).

15. **The drift row on the extraction follows the draws, not only the sizes.**
    - Symptom: the cell of item 14 with stage 2 back at 3u/0.5u and only the drivers grown: drift 0.641 mV
      (sample 6, 2 of 10 over 0.49), offsets -7.5 to +7.6 mV (sigma 5.0), against 0.348 mV and sigma 2.0 for
      the same cell without the drivers' change.
    - Cause: the extraction makes one device of each finger, and a sample's draws follow the devices' order;
      the drivers' added fingers (MCEN, MCEP two -> four) deal all ten samples new draws. Ten samples of a
      drift of sigma 0.13 to 0.23 mV put the worst at 0.35 to 0.64.
    - Fix: the drivers back at their sizes (c631cde, whose extraction is that of the 0.348 run). The row has
      no sizing margin on the extraction; a lower drift sigma is the only margin.
    - Run: c9_off_tt, against c6_off_tt.

16. **The extracted comparator's offset fails the history check at slow and cold (open).**
    - Symptom: comparator_history 4 wrong at slow, 9 at cold (0 at tt): second decisions of +0.3 and +0.6 mV
      taken for N; no inner node keeps memory (item 5).
    - Cause: a systematic offset of about +0.2 to +0.45 mV at slow and +0.5 to +0.7 mV at cold, and 0.12 to
      0.13 mV of the first decision's sign left on the plates. ap carries 0.56 fF more than an, inside the quad
      (ap-INN 5.11 against an-INP 4.63 fF, ap-tail 7.67 against 7.52): stage 1's common-mode rise turns it into
      2 to 3 mV on ap - an; the x nodes' imbalance partly cancels it, differently at slow and cold.
    - Fix: not found. The quad's right half mirrored and its far sub-row turned by half a turn left ap/an at
      +0.59 fF; a capacitor on an passes both corners only between about 0.38 and 0.40 fF (scratch rerun),
      too narrow to draw. The cause of ap/an's 0.56 fF is the quad's exit lanes (A's tracks lie nearer the
      first sub-row, so A's lanes are longer, beside INN's): lanes that all start at the band's first track
      match ap/an within 0.04 fF, and the offset then turns negative (7 wrong at slow, 3 at cold), set by the
      latch's nested tracks (lp/ln -0.28 fF); not kept.
    - Runs: t6_hist_slow, t6_hist_cold, c6_hist_tt; t5_slow, c8_slow; q1_slow, q2_slow, q2_hist_slow,
      q2_hist_cold, q3_slow, q3_cold; scratch hprobe and rerun (build/x).

17. **The first drawn register loses the loop's spare (open; kept on branch reg, not merged).**
    - Symptom: signoff/core.toml held loop_spare_drawn open because the loop's block bench also simulates the
      register, which had no layout. The register drawn by layout/core.py (branch reg, commit b009f1b: five
      tiers of two mirrored slices and a tier of its own gates, 99.4 x 99.2 um, DRC and LVS clean, 950 fF of
      wire, 438 extracted devices) gives on the loop's bench, loop and register extracted: spare 4.816 / 0.084
      / -0.371 ns at tt / slow / cold (limit 2.5), against 3.253 ns at slow with the same register's schematic
      and 2.719 with main's; at fast the run stops with "timestep too small" at 77 ns (7.069 ns at reltol 1e-4).
    - Cause: drawn wire as large as each node's device load on the capture chain: output rising to ACK falling
      477 ps against 245 on the schematic (qpb and qnb 17 to 19 fF, act 9 to 11, ACK 32, foot 35, RST 70 fF).
      Six plans and sizings were tried, from -1.22 ns to 0.084 ns at slow (the branch's loop design notes,
      "Drawn register", and its failure items 12 to 15).
    - Fix: none merged. With the register's extraction in the channel a decision at slow would lose about
      0.25 ns more (about 2.5 ns of spare over a conversion) and the fast runs would risk the same abort, so
      the channel and signoff/core.toml keep the register's schematic until a drawn register meets the row on
      its own bench. The next levers: a compact slice row (neighbours sharing diffusion, local nets on Metal1
      and Metal2) or one ACK footer a tier.
    - Runs: `signoff sim signoff/core.toml loop --corner C -j 1` on branch reg at commit 3df3f60 (fin_ext_tt,
      fin_ext_slow, fin_ext_cold, fin_ext_fast; fin_ext_fast_rt4 on a copy at reltol 1e-4; base_slow on main).

## Comparator, second cut without its wire loads

1. **The noise bench gives no figure at slow.**
   - Symptom: comparator_noise not measured at slow. At 0 V common mode the bench reads stage 2's gain to
     the x nodes as 0.515, under its floor of 1, so it counts the step as failed. Taken as read, that step
     totals 0.99 LSB rms, 0.95 of it the x nodes' reset noise referred through that gain. 0.1 to 0.55 V
     read 0.26 to 0.27 LSB. The block's design runs with the schematic's wire loads read 0.341 LSB.
   - Cause: the bench, not stage 2. It read the gain to the x nodes at the latch's decision (|lp-ln| =
     0.1 V), when lp's rise, coupled through MH7's gate-drain capacitance, is pulling the winner's x node
     back up: at 0 V, slow, xp-xn went from -8.7 mV (1.0 ns) through zero (about 1.06 ns, read there) to
     +55 mV (1.2 ns). At the other common modes the crossing came later, so they read 3.6 to 4.8.
   - Fix: the bench finds that gain by perturbation (the latch's response to 1 mV of input against its
     response to 1 mV of charge on the x nodes, both at tlat, input-independent parts removed with a
     -1 mV run): 12.2 at 0 V on the same cell, noise 0.306 LSB at slow. With the third cut's sizes 0.266
     (comparator design notes, Third cut, 1).
   - Runs: build/sim/noise_slow_base (the old bench, no figure); scratch wave and pert decks at slow;
     build/sim/noise_slow_c3 (`signoff sim signoff/sharloop.toml noise --corner slow`, third cut).

2. **The drift row failed in one sample of ten.**
   - Symptom: comparator_offset_drift 0.558 mV in sample 7 (limit 0.49), tt.
   - Cause: a stage-2 draw of 2.9 sigma (side difference 11.2 mV), referred through stage 1's gain, which
     is lower at 0 V than at 0.5 V (0.259 against 0.219 mV per mV): 0.45 mV of drift from that pair alone.
   - Fix: stage 2 at 2 x 3u/0.5u a side; MH7/MH8 1.25u and a wider output NAND to keep the delays. Worst
     0.403 mV (sample 5), sigma 0.113.
   - Runs: build/sim/off_tt_base, build/sim/off_tt_c3 (`... comparator_offset --corner tt -j 2 --samples 10`).

3. **A weaker release let the latch decide on its own.**
   - Symptom: with MH7/MH8 at 1u (attempt f of the notes' third cut), sample 5 drifted 0.577 mV, while
     decision 1 at cold gained 45 ps.
   - Cause: the latch is released before the x difference is large: the latch PMOS's threshold reaches the
     input at 0.42 mV per mV (0.11 at 2u).
   - Fix: 1.25u.
   - Runs: scratch offq over the ten samples' headers, scratch sens at tt.

4. **A smaller x precharge made the decision lean on the last one.**
   - Symptom: comparator_history 9 wrong at slow and 11 at cold with MP3/MP4 at 0.6u (attempt g); every
     second decision repeated the first.
   - Cause: the x nodes, one near VSS after the decision, are not back at VDD within 0.46 ns of reset, so
     the next decision starts with the last one's x difference.
   - Fix: MP3/MP4 stay 1u.
   - Runs: scratch histq at slow and cold (the comparator_history deck on a scratch copy of the cell).

5. **After a decision, the offset still moves with common mode (open).**
   - Symptom: offset_drift_seq_mv up to 2.31 mV (third cut, sigma 0.65); the row, from reset, is met.
   - Cause: the ap/an hold devices MR1/MR2 release while current crosses them: after a decision at 0 V the
     tail is left at 0.46 V (0.14 V after a long reset) and its charge is dumped into ap/an at the start
     of the next decision; a threshold difference between MR1 and MR2 shifts their turn-off on clkd2's
     edge (1.09 of 1.14 mV of drift sigma, scratch sens after a decision).
   - Fix: not within this block's devices at the same speed: MR1/MR2 3u, 2u/0.26u, or released on clkb
     cost 75 to 85 ps at cold (notes, Third cut, 5). Needs a tail returned to one state in every reset or
     a sharper clkd2 (dynamic bias).
   - Runs: build/sim/off_tt_c3; scratch sens, seqw and cmpq at tt and cold.

## Documents

1. **Four statements of the README and the pending list read the slow and cold corners, and power, wrongly.**
   - Symptom: the README's opening put "within 1.0 mW" after the supply and temperature ranges, though the
     power row binds at tt alone; wake_valid read 99.9 ns at slow and cold where VALID never rises; dc_levels
     read met there without saying that its codes come from nine decisions and are not flagged VALID;
     decisions_done's -1.69 and -1.96 ns read as measured.
   - Cause: bench figures copied into the documents without what stands behind them: wake's window printed as
     a lower bound when VALID never rises, levels' spare extrapolated from nine decisions at their mean
     period (measure/levels.py, "spare_ns"), and the power row's corner.
   - Fix: the README's opening says "at the typical corner"; the results table and pending say that VALID
     never rises at slow and cold, mark dc_levels' slow and cold cells as nine-decision codes not flagged VALID,
     and mark decisions_done's and carry_decisions_done's slow and cold figures as extrapolated.
   - Runs: none new; read from CI of commit 9ce5525 as the documents already cite it, and from measure/levels.py
     and measure/wake.py.
