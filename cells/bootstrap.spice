* Sharloop: bootstrapped top-plate sampling switch, one side.
* CLKS high = track (switch on), CLKS low = hold; the sample is taken on CLKS falling.
*
* Operation. In hold the boost capacitor CB is charged to VDD (top ct to VDD through MCP, bottom cb to VSS
* through MCN) and the switch gate vg is held at VSS by the cascoded pull-down MD1/MD2. In track cb is
* connected to VIN (MI) and ct to the gate (MT), so the gate sits at about VIN + VDD * CB/(CB + C_gate) and the
* switch's gate-source voltage does not follow the input. Order of events, so that no two paths fight:
*   track start: clkb falls (pull-down off) -> clk2 rises (MXN2: X to cb, MT on, vg rises) -> clkbd falls
*                (MCN lets cb go; MI takes cb, ct and vg up by VIN);
*   hold start:  clkb rises (pull-down on: vg falls, MS opens; MXU takes X to VDD) -> clkbd rises (cb to VSS,
*                after MI is off, so VIN is never shorted to VSS at the sampling instant).
*
* Body effect. The lv nmos bulk is the p-substrate (VSS), so VSB of the main switch equals VIN and its
* threshold rises at VIN = 1.0 V. It is dealt with by sizing, not by a bulk trick: the boosted gate keeps VGS
* near VDD at every input, CB is about 7 times the gate-side load so the boost loses little to charge sharing,
* and MS is sized for the on-resistance budget at VIN = 1.0 V at the cold corner, where the threshold is
* highest. Ron therefore falls towards VIN = 0; the spread is what the bench reports (about 114 to 187 ohm
* at cold).
*
* Stress (the block bench prints it). In the settled states every gate-source, gate-drain and drain-source
* voltage is within VDD: MT and MCP sit in an n-well tied to ct, X stays within VSS..VDD, and MDP holds n1 at
* VDD in track so that the cascode MD1 sees only VIN. Two transients exceed VDD and are not removed in this
* cut: MD1 drain-source at hold start (vg still near VIN + VDD while n1 falls; about VIN + Vth), and MS
* gate-drain while VTOP is still far from VIN at the start of a large step. The nmos on vg (MS, MI, MXN1,
* MD1) also see up to VIN + VDD to their substrate bulk; for MS, MI and MXN1 that is while their channel is
* inverted, so the oxide sees VGS.
*
* Power-down: CLKS low is the hold state, so CB is held charged for as long as CLKS stays low.

.subckt sharloop_bootstrap VIN VTOP CLKS VDD VSS

* Main switch. VTOP on the drain: with even ng the drain diffusions are the shared inner ones (smallest
* junction at the top plate). W from Ron < 400 ohm at VIN = 1.0 V at cold; minimum L for Ron per gate cap.
MS VTOP vg VIN VSS sg13_lv_nmos w=8u l=0.13u ng=4         ; Ron ~ 190 ohm at VIN = 1.0 V, cold: room for R8

* Boost capacitor: about 7 x the load on ct/vg (MS gate ~ 25 fF plus MI, MT, MCP, MD1 and wiring).
XCB ct cb cap_cmim w=16u l=16u                            ; ~ 0.39 pF, top plate on ct

* Bottom plate to VIN in track. Moves cb (and with it ct and vg) to the input.
MI cb vg VIN VSS sg13_lv_nmos w=4u l=0.13u ng=2           ; settles cb within the gate rise

* Top plate to the gate in track (X low); n-well on ct, the highest node of the boosted domain.
MT vg X ct ct sg13_lv_pmos w=4u l=0.13u ng=2              ; charges the gate (~ 50 fF) in ~ 0.1 ns
* X stays within VSS..VDD: held at VDD in hold (MXU), at cb in track (MXN1), so MT sees VSG = ct - cb = VDD.
MXU X CLKS VDD VDD sg13_lv_pmos w=0.5u l=0.13u            ; hold: X = VDD, MT off once ct is back near VDD
MXN1 X vg cb VSS sg13_lv_nmos w=1u l=0.13u                ; track: X = cb (follows cb as it rises)
XCX X cb cap_cmim w=2u l=2u                               ; ~ 6 fF: X follows cb, clock edges kick X less
* Track start: X to cb (held at VSS then) once clk2 is high, i.e. after the pull-down has let go.
* Single device (no floating mid node); at hold start it overlaps MXU for two inverter delays only.
MXN2 X clk2 cb VSS sg13_lv_nmos w=1u l=0.13u         ; one device: no floating mid node

* Recharge of CB in hold. Small: only the charge given to the gate side is replaced, over 19 ns of hold.
MCP VDD vg ct ct sg13_lv_pmos w=0.5u l=0.13u             ; ct to VDD while vg is low
* cb to VSS from clkbd: released late at track start (cb held while MT starts charging the gate; cb still
* dips ~ 0.2 V below VSS at cold before MI takes it), engaged late at hold start (after the gate is down and
* MI is off: no path from VIN to VSS).
MCN cb clkbd VSS VSS sg13_lv_nmos w=2u l=0.13u       ; 2u: takes cb to VSS early in the hold

* Gate pull-down (sets the sampling instant). MD1, gate at VDD, takes the part of vg above VDD; MDP holds n1
* at VDD in track so that MD1 then sees only VIN across drain and source.
MD1 vg VDD n1 VSS sg13_lv_nmos w=8u l=0.13u ng=4          ; cascode; wide, so vg follows n1 down
MD2 n1 clkb VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2        ; switched by clkb (one inverter after CLKS)
MDP n1 clkb VDD VDD sg13_lv_pmos w=0.5u l=0.13u           ; n1 at VDD in track

* Clock: clkb turns the pull-down on/off; clk2 then starts the track; clkbd releases and engages cb.
MI1P clkb CLKS VDD VDD sg13_lv_pmos w=3u l=0.13u          ; drives MD2 and MDP (~ 8 fF) fast
MI1N clkb CLKS VSS VSS sg13_lv_nmos w=1.5u l=0.13u   ; half the PMOS: clkb rising (hold start) is the timed edge
MI2P clk2 clkb VDD VDD sg13_lv_pmos w=1u l=0.13u     ; small: clk2 only drives MXN2 and MI3
MI2N clk2 clkb VSS VSS sg13_lv_nmos w=0.5u l=0.13u   ; half the PMOS
MI3P clkbd clk2 VDD VDD sg13_lv_pmos w=2u l=0.5u          ; long L: clkbd well after clk2, so
MI3N clkbd clk2 VSS VSS sg13_lv_nmos w=1.2u l=0.5u        ; cb is let go only once vg is up

* Wire loads until the block is drawn.
XPVG vg VSS cparasitic c=4f                          ; gate wiring until drawn
XPCT ct VSS cparasitic c=3f                          ; ct wiring until drawn
XPCB cb VSS cparasitic c=8f                               ; includes the MIM bottom plate to substrate

.ends sharloop_bootstrap
