* sharloop_loop: dual-loop asynchronous control.
*
* Architecture, "Blocks and budgets" (loop), "Reset timing", "Wake and power-down"; design review R1, R3, R5;
* the master's thesis "A 10-bit 200-MS/s SAR ADC with Dual-loop Asynchronous Control in 90nm CMOS", Sec. 4.2
* (the comparator's on and off paths split into two loops).
*
* Outputs and their timing:
*  RST  = (CLK and CLK delayed) or not EN (with CLK gated by EN, and the release after a wake held until
*         CLK delayed has caught up). It rises one delay (at least 0.5 ns, at the fast corner) after CLK
*         rises, so B and DONE hold for the retiming capture (R3), and falls as soon as CLK falls.
*  CLKS = CLK and EN and RST delayed. The sampling switches turn on only after RST has returned every bottom
*         plate to VREF, so the returning plates never lift a top plate that the switch is already tracking
*         (issue case "Late bottom-plate return lifts the top plate well above VDD"); CLKS falls with CLK,
*         which is the sampling instant.
*  RDY  = OUTP or OUTN (ready detection), for the register's ACK domino and the first-decision flag. The CLKC
*         node sees the first stage of the ready detection, rdyb = NOR(OUTP, OUTN), one stage before RDY.
*  CLKC = NOT ckb. ckb is a set/reset node with a keeper:
*         - off-path (CLKC low, comparator reset): ACK from the register, active low, pulls ckb high while
*           rdyb is low. ACK is the register's domino node of "the active slice has captured" (R1: never raw
*           RDY), so the off-path is two stages from it (ckb, the CLKC driver).
*         - on-path (CLKC high): ckb is pulled low when rdyb is high (the comparator's outputs are reset),
*           run is high (no DONE, RST, CLK or not EN) and either ackd (ACK delayed by the on-path delay of
*           this step) is high or fs is: fs marks the first decision (flag F, set by RST, cleared by the first
*           RDY), CLK low, RST released (sensed on the RST net that reaches the register's slices) and the
*           replica of the sampling switch's gate below threshold (R3).
*         So CLKC rises at the later of (ACK + delay(step)) and the comparator's reset, and never after DONE,
*         in reset or in power-down. The off-path needs rdyb low and the on-path rdyb high: they never
*         conduct together.
*  The on-path delay tapers with the step (R5): STEP from the register selects a tap of one delay line: after
*  bits 9..6 (256..32 units) the long tap, after bits 5..1 (16..1) the short one, which adds nothing to the
*  loop's own path. The long tap's stages are inverters with l = 0.4u, whose delay moves less over corners
*  (74 ps fast, 82 ps tt, 123 ps slow a stage) than a minimum inverter's (19, 26, 41 ps).
*
* Loop path of a decision (design review L2; the loop's design notes give the split at each corner): the
* comparator's output rises; the slice's latch node falls, act rises, ACK falls, ckb rises, CLKC falls (five
* stages, two of them in the loop); the comparator's outputs fall; rdyb rises, ckb falls, CLKC rises (three
* stages). The first cut had fourteen.
*
* No supply gating: the loop stays powered in power-down and holds CLKS low, CLKC low and RST high itself
* (issue case "The loop's supply may be gated, yet it must hold CLKS low and RST high in power-down").
* Sizes: l = 0.13u unless said; minimum logic is n 0.3u / p 0.6u. Devices of 2u and more on the loop path
* have two fingers (ng=2): the shared inner drain halves the junction on the node they drive.

.subckt sharloop_loop_dly A Y VDD VSS
* one delay stage. l = 0.3u, not the first cut's 0.4u: the drawn loop's wiring (3 to 6 fF on a3 and tlb)
* made each 0.4u stage about 0.1 ns slower at slow than on the schematic (loop's design notes, "Drawn cell")
MN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.3u            ; long channel: delay set by l, weak corner spread
MP Y A VDD VDD sg13_lv_pmos w=0.6u l=0.3u            ; twice the NMOS: balanced edges
.ends sharloop_loop_dly

.subckt sharloop_loop_dlyl A Y VDD VSS
* one long delay stage: about 0.52 ns at slow, 0.35 ns at tt and fast
MN Y A VSS VSS sg13_lv_nmos w=0.3u l=1u              ; l = 1u: about four short stages in two devices
MP Y A VDD VDD sg13_lv_pmos w=0.6u l=1u              ; twice the NMOS: balanced edges
.ends sharloop_loop_dlyl

.subckt sharloop_loop_inv1 A Y VDD VSS
* a minimum inverter
MN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u           ; minimum logic
MP Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u           ; twice the NMOS
.ends sharloop_loop_inv1

.subckt sharloop_loop_inv2 A Y VDD VSS
* an inverter of twice the minimum
MN Y A VSS VSS sg13_lv_nmos w=0.6u l=0.13u           ; twice minimum logic
MP Y A VDD VDD sg13_lv_pmos w=1.2u l=0.13u           ; twice the NMOS
.ends sharloop_loop_inv2

.subckt sharloop_loop CLK EN OUTP OUTN ACK DONE STEP CLKC CLKS RDY RST VDD VSS

* ---- input buffers --------------------------------------------------------------------------------------
* CLK is gated by EN at the input: clkb = NOT(CLK and EN). In power-down nothing behind this gate toggles
* (the delay line and the RST and CLKS gates drew about 2.9 uA at the fast corner with CLK running; sleep
* bench, Design failures). clki is the gated clock.
MI1 clkb CLK ci1 VSS sg13_lv_nmos w=1u l=0.13u       ; CLK input: light load on the bench's clock
MI1E ci1 eni VSS VSS sg13_lv_nmos w=1u l=0.13u       ; series pair: CLK rising is not the timed edge
MI2 clkb CLK VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2  ; CLK falling (the sampling instant) lifts clkb here
MI2E clkb eni VDD VDD sg13_lv_pmos w=0.6u l=0.13u    ; EN side of the NAND: static in operation
MI3 clki clkb VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 ; drives the RST and CLKS gates and the delay line
MI4 clki clkb VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 ; (about 25 fF): CLKS fell 0.43 ns after CLK at slow
MI5 enb EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u       ; EN input
MI6 enb EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u       ; twice the NMOS
MI7 eni enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u      ; drives the EN gates of the loop
MI8 eni enb VDD VDD sg13_lv_pmos w=1u l=0.13u        ; twice the NMOS
* EN delayed by three long stages and an inverter (longer than clkdel): enbd = NOT(EN and EN delayed) holds
* RST high after a wake until clkdel has caught up with the gated clock, so a wake in the middle of a track
* phase leaves no gap in RST. enbd rises at once when EN falls.
XD4 eni ed1 VDD VSS sharloop_loop_dlyl               ; first of three long stages (about 1.5 ns at slow)
XD5 ed1 ed2 VDD VSS sharloop_loop_dlyl               ; second long stage
XD6 ed2 ed3 VDD VSS sharloop_loop_dlyl               ; third long stage
MI9 ed4 ed3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u      ; restores the slow edge
MI10 ed4 ed3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u     ; twice the NMOS
MI11 enbd eni ci2 VSS sg13_lv_nmos w=0.6u l=0.13u    ; NAND2(eni, ed4)
MI12 ci2 ed4 VSS VSS sg13_lv_nmos w=0.6u l=0.13u     ; as MI11
MI13 enbd eni VDD VDD sg13_lv_pmos w=0.6u l=0.13u    ; EN falling: RST rises at once
MI14 enbd ed4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u    ; as MI13

* ---- RST = (clki and clkdel) or not EN ------------------------------------------------------------------
* clkdel: CLK through two long stages, about 0.7 ns at fast (R3 asks at least 0.5 ns) and 1.0 ns at slow
XD1 clki cd1 VDD VSS sharloop_loop_dlyl              ; first long stage of clkdel
XD2 cd1 clkdel VDD VSS sharloop_loop_dlyl            ; second long stage: at least 0.5 ns at fast
* rstn = AOI21 = NOT((clki and clkdel) or enbd); RST = NOT rstn. CLK falling reaches RST in four stages.
MR1 rstn clki r1 VSS sg13_lv_nmos w=1.2u l=0.13u     ; clki on top: RST falls right after CLK falls
MR2 r1 clkdel VSS VSS sg13_lv_nmos w=1.2u l=0.13u    ; as MR1
MR3 rstn enbd VSS VSS sg13_lv_nmos w=0.6u l=0.13u    ; EN low: RST high (not timing-critical)
MR4 rstn clki r2 VDD sg13_lv_pmos w=2.4u l=0.13u ng=2 ; rstn rising = RST falling: the fast edge
MR5 rstn clkdel r2 VDD sg13_lv_pmos w=2.4u l=0.13u ng=2 ; as MR4
MR6 r2 enbd VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=2 ; as MR4: in series on the fast edge
* RST driver: ten slices' reset inverters (0.9u gates) and the first slice's arming inverter, about 20 fF
* with the wire
MR7 RST rstn VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2  ; RST driver: ten slices, about 20 fF, and 18 fF drawn;
*                                                      RST falling starts the start's RST branch
MR8 RST rstn VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2  ; twice the NMOS

* ---- CLKS = clki and eni and rstdel ----------------------------------------------------------------------
* rstdel: RST through one long stage and an inverter pair (about 0.5 ns at slow), the time the register's
* reset takes to return the bottom plates to VREF (array bench: under 0.5 ns at slow)
XD3 RST rd1 VDD VSS sharloop_loop_dlyl               ; RST delayed by the array's reset time
MS1 rstdel rd1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u   ; restores the slow edge of the long stage
MS2 rstdel rd1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u   ; twice the NMOS
* clksb = NAND3(clki, eni, rstdel); clki at the top of the stack: the sampling edge is the fast one
MS3 clksb clki s1 VSS sg13_lv_nmos w=1.5u l=0.13u    ; series of three: 1.5u each
MS4 s1 eni s2 VSS sg13_lv_nmos w=1.5u l=0.13u        ; as MS3
MS5 s2 rstdel VSS VSS sg13_lv_nmos w=1.5u l=0.13u    ; as MS3
MS6 clksb clki VDD VDD sg13_lv_pmos w=1u l=0.13u     ; clksb rising = CLKS falling = sampling instant
MS7 clksb eni VDD VDD sg13_lv_pmos w=1u l=0.13u      ; as MS6
MS8 clksb rstdel VDD VDD sg13_lv_pmos w=1u l=0.13u   ; as MS6
* CLKS driver: two sampling switches' CLKS inputs (about 30 fF each) and the replica below
MS9 CLKS clksb VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 ; falls in about 30 ps into 60 fF at slow
MS10 CLKS clksb VDD VDD sg13_lv_pmos w=6u l=0.13u ng=4 ; twice the NMOS: CLKS rises in time for the track

* ---- sampling-switch turn-off replica (R3) --------------------------------------------------------------
* A quarter-scale copy of the bootstrap cell's gate pull-down, driven from CLKS as that cell is: an inverter
* like its clkb inverter (MI1P/MI1N), a cascode like MD1 and a switch like MD2, into a quarter of the switch
* gate's load (about 50 fF). grep starts at VDD (the real gate starts at VIN + VDD and must fall by about the
* same swing, to VIN plus a threshold); the start detector fs (below) rises when grep is below about 0.4 V,
* so the first CLKC never comes before the real gate is off. The first placeholder (two
* 1u devices into 40 fF, from clksb) held the first CLKC 0.9 ns after the real gates were off at the slow
* corner (Design failures).
MG0P grb CLKS VDD VDD sg13_lv_pmos w=0.75u l=0.13u   ; as MI1P/4
MG0N grb CLKS VSS VSS sg13_lv_nmos w=0.4u l=0.13u    ; as MI1N/4
MG1 grep grb VDD VDD sg13_lv_pmos w=0.6u l=0.13u     ; recharge during track (grb low)
MG2 grep VDD g1 VSS sg13_lv_nmos w=2u l=0.13u        ; as MD1/4 (cascode, gate at VDD)
MG3 g1 grb VSS VSS sg13_lv_nmos w=0.75u l=0.13u      ; as MD2/4
XCG grep VSS cap_cmim w=2.8u l=2.8u                 ; a quarter of the switch gate's load: 12 fF, a MIM as drawn
* ---- ready detection: RDY = OUTP or OUTN --------------------------------------------------------------------
* rdyb, not RDY, is what the CLKC node sees: it rises one stage before RDY falls (the on-path) and it falls one
* stage before RDY rises (it cuts the on-path stack before the off-path pulls the other way)
MY1 rdyb OUTP VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2      ; NOR2: either output rising pulls rdyb low fast
MY2 rdyb OUTN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2      ; as MY1
* The pull-up is two series pairs in opposite order, so OUTP and OUTN see the same load and the same
* overlap coupling from the switching nodes of the NOR (one pair would put OUTP's gate on rdyb, OUTN's on y1)
MY3 rdyb OUTP y1 VDD sg13_lv_pmos w=2u l=0.13u ng=2  ; series pull-up: the comparator's reset starts the
MY4 y1 OUTN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2   ; next step through this edge, so it is sized up
MY7 rdyb OUTN y2 VDD sg13_lv_pmos w=2u l=0.13u ng=2  ; as MY3, inputs swapped: symmetric loads
MY8 y2 OUTP VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2   ; as MY4
MY5 RDY rdyb VSS VSS sg13_lv_nmos w=0.5u l=0.13u     ; RDY falling is not timed (the CLKC node sees rdyb)
MY6 RDY rdyb VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2  ; RDY rising frees the ACK domino (6u footer, 2u
*                                                      precharge, about 15 fF): skewed for that edge

* ---- first-decision flag F: NOR latch, set while RST is high, cleared by the first RDY --------------------
MK1 rstsb RST VSS VSS sg13_lv_nmos w=0.8u l=0.13u    ; RST as the slices see it, inverted; drives the start's
MK2 rstsb RST VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 ; gates 25 um away (about 12 fF drawn): sized up
* F = NOR(RDY, fq)
MF1 fl RDY VSS VSS sg13_lv_nmos w=0.5u l=0.13u       ; NOR latch: small
MF2 fl fq VSS VSS sg13_lv_nmos w=0.5u l=0.13u        ; as MF1
MF3 fl RDY f1 VDD sg13_lv_pmos w=1u l=0.13u          ; series PMOS: twice the NMOS
MF4 f1 fq VDD VDD sg13_lv_pmos w=1u l=0.13u          ; as MF3
* fq = NOR(RST, F)
MF5 fq RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u       ; NOR latch: minimum logic
MF6 fq fl VSS VSS sg13_lv_nmos w=0.3u l=0.13u        ; as MF5
MF7 fq RST f2 VDD sg13_lv_pmos w=0.6u l=0.13u        ; series PMOS: twice the NMOS
MF8 f2 fl VDD VDD sg13_lv_pmos w=0.6u l=0.13u        ; as MF7
* earlyb = NAND3(F, rstsb, clkb): low once RST is released (at the slices' RST net) while CLK is low and
* before the first decision; all three settle long before the replica has fallen
MF9 earlyb fl f3 VSS sg13_lv_nmos w=1u l=0.13u       ; series of three: the start's RST branch, drawn 10 fF
MF10 f3 rstsb f4 VSS sg13_lv_nmos w=1u l=0.13u       ; as MF9
MF11 f4 clkb VSS VSS sg13_lv_nmos w=1u l=0.13u       ; as MF9
MF13 earlyb fl VDD VDD sg13_lv_pmos w=0.8u l=0.13u   ; parallel PMOS: earlyb rises when RDY clears F
MF14 earlyb rstsb VDD VDD sg13_lv_pmos w=0.8u l=0.13u ; as MF13
MF15 earlyb clkb VDD VDD sg13_lv_pmos w=0.8u l=0.13u ; as MF13
* Switch-off detector and start: fs = NOR2(grep, earlyb). Its series PMOS make it a skewed detector: fs rises
* only when grep is near 0.4 V, below threshold (as the inverter it replaces: 1u NMOS, 0.6u PMOS), and the
* gate is also the start condition, so fs drives the first-decision leg of the CLKC node directly
MG4 fs grep VSS VSS sg13_lv_nmos w=1.5u l=0.13u      ; strong NMOS: holds fs low until grep is low
MG6 fs earlyb VSS VSS sg13_lv_nmos w=0.75u l=0.13u   ; earlyb high (no start): fs low
MG5 fs grep g5 VDD sg13_lv_pmos w=1.8u l=0.13u       ; grep nearest the output: it is the late input
MG7 g5 earlyb VDD VDD sg13_lv_pmos w=1.8u l=0.13u    ; in series; the NOR is 1.5 times the old detector
*                                                      (1u, two 1.2u): same threshold, drives fs's lane

* ---- on-path delay line from ACK (active low), two taps ---------------------------------------------------
* Array bench (driver input edge to 0.25 LSB, at slow): steps D8..D5 0.50, 0.55, 0.52, 0.47 ns; D4..D0 0.25 ns
* and less. The loop's own path from the driver edge to the next CLKC rise (act, ACK, CLKC falling, the
* comparator's output reset, rdyb, CLKC rising) covers D4..D0: the short tap adds nothing to it. The long tap
* serves the decisions of bits 9..6 (D8..D5) and adds about 0.09 ns at slow to that path: the driver edge
* then leads the next CLKC rise by the step's settling time plus at least 0.19 ns at slow and cold, and by
* the array's own settling time at fast plus 0.13 ns (r1; the loop's design notes).
XL1 ACK a1 VDD VSS sharloop_loop_inv2                ; ACK is the off-path's node, yet a1 carries 3 fF drawn
XL2 a1 tsb VDD VSS sharloop_loop_inv2                ; short tap (active low): ACK + 2 stages; drives the
*                                                      long stage, the tap gate and about 6 fF drawn
XL3 tsb a3 VDD VSS sharloop_loop_dly                 ; long stages (l = 0.3u)
XL4 a3 tlb VDD VSS sharloop_loop_dly                 ; long tap (active low): ACK + 4 stages
* tap selection: long while STEP is low
MT1 sell STEP VSS VSS sg13_lv_nmos w=0.3u l=0.13u    ; sell = NOT STEP
MT2 sell STEP VDD VDD sg13_lv_pmos w=0.6u l=0.13u    ; twice the NMOS
* ackd = NOT((tsb or sell) and (tlb or STEP)): OAI22, high from the selected tap's edge to its end
MT3 ackd tsb t2 VSS sg13_lv_nmos w=0.5u l=0.13u      ; pull-down: two parallel pairs in series
MT4 ackd sell t2 VSS sg13_lv_nmos w=0.5u l=0.13u     ; as MT3
MT5 t2 tlb VSS VSS sg13_lv_nmos w=0.5u l=0.13u       ; as MT3
MT6 t2 STEP VSS VSS sg13_lv_nmos w=0.5u l=0.13u      ; as MT3
MT7 ackd tsb t3 VDD sg13_lv_pmos w=2u l=0.13u ng=2   ; ackd rising is the timed edge: tap nearest the output
MT8 t3 sell VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2   ; as MT7
MT9 ackd tlb t4 VDD sg13_lv_pmos w=2u l=0.13u ng=2   ; as MT7
MT10 t4 STEP VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2  ; as MT7

* ---- run = NOR2(DONE, rsta): the CLKC node may be set; rsta = RST or CLK or not EN = NAND3(rstsb, clkb, eni) --
MC1 rsta rstsb c1 VSS sg13_lv_nmos w=1.2u l=0.13u    ; series of three: rsta falling raises run, which the
*                                                      first CLKC waits for (drawn: rsta 8 fF, run 10 fF)
MC2 c1 clkb c2 VSS sg13_lv_nmos w=1.2u l=0.13u       ; as MC1
MC3 c2 eni VSS VSS sg13_lv_nmos w=1.2u l=0.13u       ; as MC1
MC4 rsta rstsb VDD VDD sg13_lv_pmos w=0.6u l=0.13u   ; rsta rising (a reset) is the edge that matters
MC5 rsta clkb VDD VDD sg13_lv_pmos w=0.6u l=0.13u    ; as MC4
MC6 rsta eni VDD VDD sg13_lv_pmos w=0.6u l=0.13u     ; as MC4
MU1 run DONE VSS VSS sg13_lv_nmos w=1u l=0.13u       ; DONE: run falls within three stages of the tenth
MU2 run rsta VSS VSS sg13_lv_nmos w=0.5u l=0.13u     ; capture, before the comparator's reset can set ck
MU3 run DONE u1 VDD sg13_lv_pmos w=3u l=0.13u ng=2   ; series PMOS: run rises when RST falls, before the
*                                                      first CLKC: sized for run's drawn 10 fF
MU4 u1 rsta VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2   ; as MU3

* ---- the CLKC node ckb (CLKC = NOT ckb) ------------------------------------------------------------------
* Off-path: ACK low pulls ckb high (CLKC low) while rdyb is low (RDY high): two stages from the domino node.
* On-path: ckb is pulled low (CLKC high) when rdyb is high (comparator reset), run is high (no DONE, RST, CLK,
* EN low) and either the selected tap's window is open (ackd) or this is the first decision (fs). The
* off-path needs rdyb low and the on-path rdyb high: they never conduct together. run low holds ckb high.
MC7 ckb ACK c3 VDD sg13_lv_pmos w=4u l=0.13u ng=2    ; off-path: ACK nearest the output, it is the late input
MC8 c3 rdyb VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2   ; rdyb falls with the decision, before ACK
MC9 ckb run VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2   ; held in reset (RST, CLK, not EN) and after DONE
MC10 ckb rdyb c4 VSS sg13_lv_nmos w=4.5u l=0.13u ng=2       ; on-path: rdyb (the comparator's reset) is the late input
MC11 c4 ackd c5 VSS sg13_lv_nmos w=4.5u l=0.13u ng=2 ; the selected tap of the on-path delay
MC12 c4 fs c5 VSS sg13_lv_nmos w=4.5u l=0.13u ng=2   ; first decision: RST released and the switch is off
MC13 c5 run VSS VSS sg13_lv_nmos w=4.5u l=0.13u ng=2 ; run: no CLKC after DONE, in reset or in power-down
MC14 ckb CLKC VSS VSS sg13_lv_nmos w=0.15u l=0.5u    ; keeper: loses to any pull-up or pull-down above
MC15 ckb CLKC VDD VDD sg13_lv_pmos w=0.15u l=0.5u    ; as MC14
* CLKC driver: the comparator's CLKC input (about 25 fF) and the wire
MC18 CLKC ckb VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 ; CLKC falling (reset) is on the off-path
MC19 CLKC ckb VDD VDD sg13_lv_pmos w=6u l=0.13u ng=4 ; twice the NMOS: CLKC rise into about 35 fF

.ends sharloop_loop
