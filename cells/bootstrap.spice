* Sharloop: bootstrapped top-plate sampling switch, one side.
* CLKS high = track (switch on), CLKS low = hold; the sample is taken on CLKS falling.
*
* Operation. In hold the boost capacitor CB is charged to VDD (top ct to VDD through MCP, bottom cb to VSS
* through MCN) and the switch gate vg is held at VSS by the cascoded pull-down MD1/MD2. In track cb is
* connected to VIN (MI) and ct to the gate (MT), so the gate sits at about VIN + VDD * CB/(CB + C_gate) and the
* switch's gate-source voltage does not follow the input. Order of events, so that no two paths fight:
*   track start: clkb falls (pull-down off) -> clk2 rises (MXN2: X to cb, MT on, vg rises to about VDD while
*                MCN still holds cb, so VTOP starts towards VIN with the gate not yet boosted) -> clkbd falls
*                0.26 ns (fast) to 0.45 ns (cold) after CLKS (MCN lets cb go; MI takes cb, ct, vg up by VIN);
*   hold start:  clkb rises (pull-down on: vg falls, MS opens; MXU takes X to VDD) -> clkbd rises (cb to VSS,
*                after MI is off, so VIN is never shorted to VSS at the sampling instant).
*
* Body effect. The lv nmos bulk is the p-substrate (VSS), so VSB of the main switch equals VIN and its
* threshold rises at VIN = 1.0 V. It is dealt with by sizing: the boosted gate keeps VGS near VDD at every
* input, CB is about 11 times the gate-side load so the boost loses little to charge sharing, and MS is sized
* for the on-resistance budget at VIN = 1.0 V at the cold corner, where the threshold is highest. Ron
* therefore falls towards VIN = 0; the spread is what the bench reports.
*
* Stress (the block bench prints it by device; design review L5; figures in the bootstrap design notes).
* Between any two of gate, drain, source and bulk of every device, the largest voltage stays under 1.65 V at
* every corner, with the bulk pairs of an nmos left out only while its channel is inverted (its oxide then
* sees VGS, not the voltage to the substrate). The three transients that come closest:
*   - track start of a full-scale rising step: MS gate to VTOP. clkbd releases cb only once vg is up at about
*     VDD and VTOP is on its way, so the boost (vg from VDD to VIN + VDD) comes after VTOP has moved;
*   - hold start: MD1 drain-source (vg still high while n1 falls). MD1 sits in an isolated p-well (the kit's
*     isolbox) tied to n1: in track its drain junction sees vg - n1 (at most about VIN), not VIN + VDD to the
*     substrate, and at hold start it has no body effect, which speeds the pull-down;
*   - hold start at VIN = 1.0 V: MS gate to substrate at the instant its channel vanishes (VIN + Vth),
*     inherent to an nmos switch at that input.
* What stays over VDD: the gate to substrate of MS, MI and MXN1 through the track (up to VIN + VDD, channel
* inverted); MD1 drain-source at hold start; MS gate-drain at a full-scale track start; X and cb kicked past
* the rails at hold start; the n-well of MT and MCP, tied to ct, is up to VIN + VDD over the p-substrate (a
* reverse-biased well junction, not a device pair).
*
* Power-down: CLKS low is the hold state, so CB is held charged for as long as CLKS stays low.

.subckt sharloop_bootstrap VIN VTOP CLKS VDD VSS

* Main switch. VTOP on the drain: with even ng the drain diffusions are the shared inner ones (smallest
* junction at the top plate). W from Ron < 400 ohm at VIN = 1.0 V at cold; minimum L for Ron per gate cap.
MS VTOP vg VIN VSS sg13_lv_nmos w=8u l=0.13u ng=4         ; Ron ~ 180 ohm at VIN = 1.0 V, cold: room for R8

* Boost capacitor: about 11 x the load on ct/vg (MS gate ~ 25 fF plus MI, MT, MCP, MD1 and wiring). Larger than
* the first cut's 0.39 pF: a stronger boost lowers Ron's bend over the input, which the near-Nyquist sample
* needs now that the gate turns off faster (bootstrap_sine at slow).
XCB ct cb cap_cmim w=21u l=21u                            ; ~ 0.66 pF, top plate on ct

* Bottom plate to VIN in track. Moves cb (and with it ct and vg) to the input.
MI cb vg VIN VSS sg13_lv_nmos w=4u l=0.13u ng=2           ; cb follows VIN within ~ 20 ps: VGS of MS
*                                                           does not move with the input's slope

* Top plate to the gate in track (X low); n-well on ct, the highest node of the boosted domain.
MT vg X ct ct sg13_lv_pmos w=4u l=0.13u ng=2              ; charges the gate (~ 60 fF) in ~ 0.1 ns
* X stays within VSS..VDD: held at VDD in hold (MXU), at cb in track (MXN1), so MT sees VSG = ct - cb = VDD.
MXU X CLKS VDD VDD sg13_lv_pmos w=0.5u l=0.13u            ; hold: X = VDD, MT off once ct is back near VDD
MXN1 X vg cb VSS sg13_lv_nmos w=1u l=0.13u                ; track: X = cb (follows cb as it rises)
XCX X cb cap_cmim w=2u l=2u                               ; ~ 6 fF: X follows cb, clock edges kick X less
* Track start: X to cb (held at VSS then) once clk2 is high, i.e. after the pull-down has let go.
MXN2 X clk2 cb VSS sg13_lv_nmos w=1u l=0.13u              ; one device: no floating mid node

* Recharge of CB in hold. ct is dragged below VDD at a hold start with VIN high (MT stays on until X is up
* and ct is near VDD), and MCP brings it back over the hold.
MCP VDD vg ct ct sg13_lv_pmos w=1u l=0.13u                ; 1u (first cut 0.5u): the larger CB's recharge
*                                                           tail is over by mid-hold at cold
* cb to VSS from clkbd: released late at track start (after vg is up at about VDD, so that the boost comes
* after VTOP has started to move; MI and MCN overlap for that time and draw ~ 0.1 pC from VIN), engaged late
* at hold start (after the gate is down and MI is off: no path from VIN to VSS at the sampling instant).
MCN cb clkbd VSS VSS sg13_lv_nmos w=2u l=0.13u            ; 2u: holds cb near VSS against MI at track start

* Gate pull-down (sets the sampling instant). MD1, gate at VDD, takes the part of vg above VDD; MDP holds n1
* at VDD in track so that MD1 then sees only VIN across drain and source. MD1 in an isolated p-well tied to n1
* (XISO): no junction of an off nmos at vg, and no body effect. MD1 and MD2 are wider than in the first cut,
* so the gate turn-off at cold stays as fast as it was with the larger CB: the loop's turn-off replica copies
* the first cut's pull-down, which is now the slower of the two.
MD1 vg VDD n1 n1 sg13_lv_nmos w=10u l=0.13u ng=4          ; cascode; wide, so vg follows n1 down
MD2 n1 clkb VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2        ; switched by clkb (one inverter after CLKS)
MDP n1 clkb VDD VDD sg13_lv_pmos w=0.5u l=0.13u           ; n1 at VDD in track
XISO n1 VDD VSS isolbox l=6u w=6u                         ; p-well n1 in n-well/buried n at VDD; encloses
*                                                           MD1 (4 x 2.5 um fingers) and its p-well tap
* The kit's isolbox diodes send ngspice's operating point to a false solution (isolated p-well at -0.4 V
* with MD2 on); the hint below makes it start from the hold value (Design failures, Bootstrapped switch).
.nodeset v(n1)=0

* Clock: clkb turns the pull-down on/off; clk2 then starts the track; clkbd releases and engages cb.
MI1P clkb CLKS VDD VDD sg13_lv_pmos w=3.5u l=0.13u        ; drives MD2 and MDP (~ 12 fF) fast
MI1N clkb CLKS VSS VSS sg13_lv_nmos w=1.5u l=0.13u        ; half the PMOS: clkb rising (hold start) is timed
MI2P clk2 clkb VDD VDD sg13_lv_pmos w=1u l=0.13u          ; small: clk2 only drives MXN2 and MI3
MI2N clk2 clkb VSS VSS sg13_lv_nmos w=0.5u l=0.13u        ; half the PMOS
* clkbd = clk2 inverted and delayed: a slow falling edge of d1 (weak MI3N into MC1) sets the release delay,
* then two plain inverters square it up. One long-L inverter driving MCN (first cut) was kicked 0.25 V past
* the rails by clk2 and cb; here the slow node d1 carries 12 fF of its own and drives only MI4.
MI3P d1 clk2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u          ; d1 rises in ~ 0.1 ns at hold start
MI3N d1 clk2 VSS VSS sg13_lv_nmos w=0.3u l=0.4u           ; weak: d1 falls slowly at track start
MC1 VSS d1 VSS VSS sg13_lv_nmos w=1u l=1u                 ; ~ 12 fF gate capacitance on d1 (delay, and
*                                                           a stiff d1 against kicks)
MI4P d2 d1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u            ; squares up d1
MI4N d2 d1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u            ; half the PMOS
MI5P clkbd d2 VDD VDD sg13_lv_pmos w=1u l=0.13u           ; drives MCN's gate (~ 3 fF)
MI5N clkbd d2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u         ; half the PMOS

* Wire loads until the block is drawn.
XPVG vg VSS cparasitic c=4f                               ; gate wiring until drawn
XPCT ct VSS cparasitic c=3f                               ; ct wiring until drawn
XPCB cb VSS cparasitic c=8f                               ; includes the MIM bottom plate to substrate

.ends sharloop_bootstrap
