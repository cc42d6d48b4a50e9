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
*  RDY  = OUTP or OUTN (ready detection).
*  CLKC is the node ck, buffered. It is held low (comparator reset) while RST, CLK or not EN. Off-path: ACK
*         from the register pulls ck low directly (R1: never raw RDY). On-path: ck is pulled high through a
*         PMOS stack when RDY and DONE are low and either
*         - ACK delayed by the on-path delay of this step is high (ACK is a pulse from capture to the
*           comparator's reset; its delayed copy opens a window that begins one delay after the capture), or
*         - this is the first decision (flag F, set by RST, cleared by the first RDY), CLK is low, RST is
*           released (sensed on the RST net that reaches the register's slices) and the replica of the
*           sampling switch's gate has fallen below threshold (R3).
*         So CLKC rises at the later of (ACK + delay(step)) and the comparator's reset (RDY low), and never
*         after DONE.
*  The on-path delay tapers with the step (R5): STEP from the register selects a tap of one delay line: after
*  bits 9..6 (256..32 units) the long tap, after bits 5..1 (16..1) the short one. Delay stages are inverters with l = 0.4u: their delay moves far less over corners
*  (74 ps fast, 82 ps tt, 123 ps slow a stage) than a minimum inverter's (19, 26, 41 ps).
*
* No supply gating: the loop stays powered in power-down and holds CLKS low, CLKC low and RST high itself
* (issue case "The loop's supply may be gated, yet it must hold CLKS low and RST high in power-down").
* Sizes: l = 0.13u unless said; minimum logic is n 0.3u / p 0.6u.

.subckt sharloop_loop_dly A Y VDD VSS
* one delay stage: about 123 ps at slow, 82 ps at tt, 74 ps at fast (fan-out of one like stage)
MN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.4u            ; long channel: delay set by l, weak corner spread
MP Y A VDD VDD sg13_lv_pmos w=0.6u l=0.4u            ; twice the NMOS: balanced edges
.ends sharloop_loop_dly

.subckt sharloop_loop_dlyl A Y VDD VSS
* one long delay stage: about 0.52 ns at slow, 0.35 ns at tt and fast
MN Y A VSS VSS sg13_lv_nmos w=0.3u l=1u              ; l = 1u: about four short stages in two devices
MP Y A VDD VDD sg13_lv_pmos w=0.6u l=1u              ; twice the NMOS: balanced edges
.ends sharloop_loop_dlyl

.subckt sharloop_loop CLK EN OUTP OUTN ACK DONE STEP CLKC CLKS RDY RST VDD VSS

* ---- input buffers --------------------------------------------------------------------------------------
* CLK is gated by EN at the input: clkb = NOT(CLK and EN). In power-down nothing behind this gate toggles
* (the delay line and the RST and CLKS gates drew about 2.9 uA at the fast corner with CLK running; sleep
* bench, Design failures). clki is the gated clock.
MI1 clkb CLK ci1 VSS sg13_lv_nmos w=1u l=0.13u       ; CLK input: light load on the bench's clock
MI1E ci1 eni VSS VSS sg13_lv_nmos w=1u l=0.13u       ; series pair: CLK rising is not the timed edge
MI2 clkb CLK VDD VDD sg13_lv_pmos w=2u l=0.13u       ; CLK falling (the sampling instant) lifts clkb here
MI2E clkb eni VDD VDD sg13_lv_pmos w=0.6u l=0.13u    ; EN side of the NAND: static in operation
MI3 clki clkb VSS VSS sg13_lv_nmos w=2u l=0.13u      ; drives the RST and CLKS gates and the delay line
MI4 clki clkb VDD VDD sg13_lv_pmos w=4u l=0.13u      ; (about 25 fF): CLKS fell 0.43 ns after CLK at slow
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
MR4 rstn clki r2 VDD sg13_lv_pmos w=2.4u l=0.13u     ; rstn rising = RST falling: the fast edge
MR5 rstn clkdel r2 VDD sg13_lv_pmos w=2.4u l=0.13u   ; as MR4
MR6 r2 enbd VDD VDD sg13_lv_pmos w=2.4u l=0.13u      ; as MR4: in series on the fast edge
* RST driver: ten slices' reset inverters (0.9u gates) and the first slice's arming inverter, about 20 fF
* with the wire
MR7 RST rstn VSS VSS sg13_lv_nmos w=2u l=0.13u       ; RST driver: ten slices, about 20 fF
MR8 RST rstn VDD VDD sg13_lv_pmos w=4u l=0.13u       ; twice the NMOS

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
MS9 CLKS clksb VSS VSS sg13_lv_nmos w=3u l=0.13u     ; falls in about 30 ps into 60 fF at slow
MS10 CLKS clksb VDD VDD sg13_lv_pmos w=6u l=0.13u    ; twice the NMOS: CLKS rises in time for the track

* ---- sampling-switch turn-off replica (R3) --------------------------------------------------------------
* A quarter-scale copy of the bootstrap cell's gate pull-down, driven from CLKS as that cell is: an inverter
* like its clkb inverter (MI1P/MI1N), a cascode like MD1 and a switch like MD2, into a quarter of the switch
* gate's load (about 50 fF). grep starts at VDD (the real gate starts at VIN + VDD and must fall by about the
* same swing, to VIN plus a threshold); goff rises when grep is below about 0.4 V (a skewed detector), so
* the first CLKC never comes before the real gate is off. The first placeholder (two
* 1u devices into 40 fF, from clksb) held the first CLKC 0.9 ns after the real gates were off at the slow
* corner (Design failures).
MG0P grb CLKS VDD VDD sg13_lv_pmos w=0.75u l=0.13u   ; as MI1P/4
MG0N grb CLKS VSS VSS sg13_lv_nmos w=0.4u l=0.13u    ; as MI1N/4
MG1 grep grb VDD VDD sg13_lv_pmos w=0.6u l=0.13u     ; recharge during track (grb low)
MG2 grep VDD g1 VSS sg13_lv_nmos w=2u l=0.13u        ; as MD1/4 (cascode, gate at VDD)
MG3 g1 grb VSS VSS sg13_lv_nmos w=0.75u l=0.13u      ; as MD2/4
XCG grep VSS cparasitic c=12f                        ; a quarter of the switch gate's load
MG4 goff grep VSS VSS sg13_lv_nmos w=1u l=0.13u      ; skewed detector: strong nmos, weak pmos, so goff
MG5 goff grep VDD VDD sg13_lv_pmos w=0.6u l=0.13u    ; rises only once grep is near 0.4 V, below threshold;
*                                                      it drives only the two goff gates of fsb (1.5u)

* ---- ready detection: RDY = OUTP or OUTN --------------------------------------------------------------------
MY1 rdyb OUTP VSS VSS sg13_lv_nmos w=1.5u l=0.13u    ; NOR2: either output rising pulls rdyb low fast
MY2 rdyb OUTN VSS VSS sg13_lv_nmos w=1.5u l=0.13u    ; as MY1
MY3 rdyb OUTP y1 VDD sg13_lv_pmos w=3u l=0.13u       ; series pull-up: RDY falling starts the next step
MY4 y1 OUTN VDD VDD sg13_lv_pmos w=3u l=0.13u        ; in the last steps, so it is sized up too
MY5 RDY rdyb VSS VSS sg13_lv_nmos w=2u l=0.13u       ; RDY drives the register (about 12 fF), F, ck
MY6 RDY rdyb VDD VDD sg13_lv_pmos w=4u l=0.13u       ; twice the NMOS

* ---- first-decision flag F: NOR latch, set while RST is high, cleared by the first RDY --------------------
MK1 rstsb RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u    ; RST as the slices see it, inverted
MK2 rstsb RST VDD VDD sg13_lv_pmos w=0.6u l=0.13u    ; twice the NMOS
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
* fsb = NAND4(F, rstsb, goff, clkb): low when the first decision may start
MF9 fsb fl f3 VSS sg13_lv_nmos w=1u l=0.13u          ; series of four: 1u each
MF10 f3 rstsb f4 VSS sg13_lv_nmos w=1u l=0.13u       ; as MF9
MF11 f4 clkb f5 VSS sg13_lv_nmos w=1u l=0.13u        ; as MF9
MF12 f5 goff VSS VSS sg13_lv_nmos w=1u l=0.13u       ; goff comes last, at the bottom: one node to discharge
MF13 fsb fl VDD VDD sg13_lv_pmos w=0.5u l=0.13u      ; parallel PMOS: small, fsb rising is not timed
MF14 fsb rstsb VDD VDD sg13_lv_pmos w=0.5u l=0.13u   ; as MF13
MF15 fsb clkb VDD VDD sg13_lv_pmos w=0.5u l=0.13u    ; as MF13
MF16 fsb goff VDD VDD sg13_lv_pmos w=0.5u l=0.13u    ; as MF13

* ---- on-path delay line from ACK, two taps ------------------------------------------------------------------
* Array bench (driver input edge to 0.25 LSB, at slow): steps D8..D5 0.50, 0.55, 0.52, 0.47 ns; D4..D0 0.25 ns
* and less. The long tap serves the decisions of bits 9..6 (D8..D5), the short one bits 5..1, whose steps
* settle within the comparator's own reset. Taps after 4 and 2 stages: about 0.49 and 0.25 ns at slow, to
* which the selection, the set stack and the CLKC buffer add about 0.15 ns.
XL1 ACK a1 VDD VSS sharloop_loop_dly                 ; one short stage (~0.12 ns at slow)
XL2 a1 taps VDD VSS sharloop_loop_dly                ; two stages: short tap
XL3 taps a3 VDD VSS sharloop_loop_dly                ; third stage
XL4 a3 tapl VDD VSS sharloop_loop_dly                ; four stages: long tap
* tap selection: long while STEP is low
MT1 sell STEP VSS VSS sg13_lv_nmos w=0.3u l=0.13u    ; sell = NOT STEP
MT2 sell STEP VDD VDD sg13_lv_pmos w=0.6u l=0.13u    ; twice the NMOS
* ackdb = NOT((tapl and sell) or (taps and STEP)): AOI22
MT3 ackdb tapl t2 VSS sg13_lv_nmos w=1u l=0.13u      ; tap on top: the tap edge is the late input
MT4 t2 sell VSS VSS sg13_lv_nmos w=1u l=0.13u        ; as MT3
MT5 ackdb taps t3 VSS sg13_lv_nmos w=1u l=0.13u      ; as MT3
MT6 t3 STEP VSS VSS sg13_lv_nmos w=1u l=0.13u        ; as MT3
MT7 ackdb tapl t4 VDD sg13_lv_pmos w=1u l=0.13u      ; pull-up: two series groups of parallel pairs
MT8 ackdb sell t4 VDD sg13_lv_pmos w=1u l=0.13u      ; as MT7
MT9 t4 taps VDD VDD sg13_lv_pmos w=1u l=0.13u        ; as MT7
MT10 t4 STEP VDD VDD sg13_lv_pmos w=1u l=0.13u       ; as MT7

* ---- reset of CLKC: rsta = RST or CLK or not EN = NAND3(rstsb, clkb, eni) ----------------------------------
MC1 rsta rstsb c1 VSS sg13_lv_nmos w=0.6u l=0.13u    ; series of three: not timing-critical
MC2 c1 clkb c2 VSS sg13_lv_nmos w=0.6u l=0.13u       ; as MC1
MC3 c2 eni VSS VSS sg13_lv_nmos w=0.6u l=0.13u       ; as MC1
MC4 rsta rstsb VDD VDD sg13_lv_pmos w=0.6u l=0.13u   ; rsta rising (a reset) is the edge that matters
MC5 rsta clkb VDD VDD sg13_lv_pmos w=0.6u l=0.13u    ; as MC4
MC6 rsta eni VDD VDD sg13_lv_pmos w=0.6u l=0.13u     ; as MC4

* ---- the CLKC node ck ---------------------------------------------------------------------------------------
* Off-path: ACK pulls ck low while RDY is still high. Once the comparator has been reset (RDY low) the
* pull-down lets go, and the on-path stack may pull ck high at once: the last steps start again as soon as
* RDY falls, without waiting for ACK's own fall. Pull-down and pull-up never conduct together: one needs
* RDY high, the other RDY low.
MC7 ck ACK c3 VSS sg13_lv_nmos w=3u l=0.13u          ; off-path: two stages from the capture
MC8 c3 RDY VSS VSS sg13_lv_nmos w=3u l=0.13u         ; as MC7: series with RDY, never on with the pull-up
MC9 ck rsta VSS VSS sg13_lv_nmos w=1u l=0.13u        ; held in reset by RST, CLK, not EN
MC10 ck RDY p1 VDD sg13_lv_pmos w=6u l=0.13u         ; on-path stack: RDY low, DONE low,
MC11 p1 DONE p2 VDD sg13_lv_pmos w=6u l=0.13u        ; and (delayed ACK or first decision)
MC12 p2 ackdb VDD VDD sg13_lv_pmos w=6u l=0.13u      ; 6u: the on-path stack's third device
MC13 p2 fsb VDD VDD sg13_lv_pmos w=6u l=0.13u        ; as MC12: first-decision leg
* keeper on ck, and the CLKC driver (the comparator's CLKC input, about 25 fF with the wire)
MC14 ckb ck VSS VSS sg13_lv_nmos w=2u l=0.13u        ; fan-out of about 4 into the CLKC driver
MC15 ckb ck VDD VDD sg13_lv_pmos w=4u l=0.13u        ; twice the NMOS
MC16 ck ckb VSS VSS sg13_lv_nmos w=0.15u l=0.5u      ; weak: loses to any pull-up or pull-down above
MC17 ck ckb VDD VDD sg13_lv_pmos w=0.15u l=0.5u      ; as MC16
MC18 CLKC ckb VSS VSS sg13_lv_nmos w=5u l=0.13u       ; CLKC falling (reset) is on the off-path
MC19 CLKC ckb VDD VDD sg13_lv_pmos w=8u l=0.13u      ; 8u: 1.6 times the NMOS, CLKC rise into ~35 fF

* wire loads until the loop is drawn
XCW1 ACK VSS cparasitic c=3f                         ; wire loads until the loop is drawn
XCW2 ck VSS cparasitic c=1f                          ; as XCW1
XCW3 CLKC VSS cparasitic c=4f                        ; as XCW1
XCW4 CLKS VSS cparasitic c=8f                        ; to both switches
XCW5 RDY VSS cparasitic c=3f                         ; as XCW1
.ends sharloop_loop
