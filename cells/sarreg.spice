* sharloop_sarreg: compact dynamic-latch SAR register, one slice a bit, with a token chain.
*
* Architecture, "Blocks and budgets" (sarreg) and design review R1.
* Each bit slice holds a set-only data latch pair (qpb, qnb), precharged high by RST. The armed slice (token in
* TI high) sets DP when OUTP rises or DN when OUTN rises; each side's pull-down runs through the other side's
* node, so the first side to fall cuts the other off and exactly one of DP/DN is set, even when OUTP and OUTN
* both rise part-way in a near-metastable decision. V = DP | DN marks the capture. The slice then passes its
* token (TO) to the next slice only once both comparator outputs are low again (rdyb, the register's own
* NOR of OUTP and OUTN), so the next slice cannot take the same decision. Every storage node has a weak
* keeper, so it holds through a whole period at the fast corner and through power-down, when RST stays high
* (design review R9: the register stays powered, and its reset holds every bottom plate at VREF).
*
* ACK (to the loop) is active low: a domino node with one leg a slice, each leg one NMOS gated by
* act = "captured and token not yet passed" (one stage from the latch nodes). It is precharged while RDY is
* low and evaluated through a footer while RDY is high, so it falls when the active slice has captured, and
* rises again once the comparator has been reset. The loop starts both its off-path (comparator reset) and
* its on-path delay from ACK, never from raw RDY (R1), and uses the node as it is: no gate between the domino
* and the loop's CLKC node.
*
* Bit j (9..1) drives DP(j-1)/DN(j-1), the capacitors of 2^(j-1) units; slice 0 (B0) switches nothing and its
* capture is DONE. STEP = V5 tells the loop which steps are done, to taper its on-path delay: it is low after
* the decisions of bits 9..6 (256 to 32 units) and high after bits 5..1 (16 to 1 unit). It changes with the
* capture that starts the delay it selects, well before the shortest tap's edge.
*
* Sizes: l = 0.13u unless said; keepers w=0.15u l=0.5u (about a twentieth of the pull-downs' strength at
* every corner, so they hold against leakage and never win a set or a reset).

.subckt sharloop_sarreg_slice OUTP OUTN RDYB RST TI TO DP DN B V ACKB FOOT VDD VSS
* local reset inverter: the slice's precharge devices switch off as soon as RST falls here
MRN rstb RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u     ; drives the slice's four small precharge gates
MRP rstb RST VDD VDD sg13_lv_pmos w=0.6u l=0.13u     ; twice the nmos for a balanced edge
* data latch, P side: qpb falls when armed (TI) and OUTP rises, unless qnb has fallen first
MPP qpb rstb VDD VDD sg13_lv_pmos w=0.5u l=0.13u     ; precharge: restores qpb (about 7 fF) well within 5 ns
MNP1 qpb OUTP xp VSS sg13_lv_nmos w=1.5u l=0.13u     ; OUTP at the top (it comes last); 1.5u: the capture
*                                                      is on the loop path, and OUTP drives ten of these
MNP2 xp qnb f VSS sg13_lv_nmos w=1.5u l=0.13u        ; mutual exclusion with the N side
MNF f TI VSS VSS sg13_lv_nmos w=2.5u l=0.13u         ; arming footer, shared by both sides: wide, it is in
*                                                      series with every capture
MPF f rstb VDD VDD sg13_lv_pmos w=0.3u l=0.13u       ; precharges f (and xp, xn through MNP2/MNN2) in reset:
*                                                      a floating f left at VSS drooped the unset nodes of
*                                                      later slices to 0.88 V at fast (Design failures)
MIP1 DP qpb VSS VSS sg13_lv_nmos w=0.7u l=0.13u      ; output inverter: drives the array driver input
MIP2 DP qpb VDD VDD sg13_lv_pmos w=1.4u l=0.13u      ; (under 10 fF): small, qpb is the capture node
MKP1 qpb DP VSS VSS sg13_lv_nmos w=0.15u l=0.5u      ; keeper: holds qpb low once set, and completes a
MKP2 qpb DP VDD VDD sg13_lv_pmos w=0.15u l=0.5u      ; slow set; holds qpb high against leakage
MBP1 B qpb VSS VSS sg13_lv_nmos w=0.3u l=0.13u       ; B: a separate small copy of DP for the retiming
MBP2 B qpb VDD VDD sg13_lv_pmos w=0.6u l=0.13u       ; flop, so its wire stays off the array driver input
* data latch, N side: mirror of the P side
MPN qnb rstb VDD VDD sg13_lv_pmos w=0.5u l=0.13u     ; as MPP
MNN1 qnb OUTN xn VSS sg13_lv_nmos w=1.5u l=0.13u     ; as MNP1
MNN2 xn qpb f VSS sg13_lv_nmos w=1.5u l=0.13u        ; as MNP2
MIN1 DN qnb VSS VSS sg13_lv_nmos w=0.7u l=0.13u      ; as MIP1
MIN2 DN qnb VDD VDD sg13_lv_pmos w=1.4u l=0.13u      ; as MIP2
MKN1 qnb DN VSS VSS sg13_lv_nmos w=0.15u l=0.5u      ; as MKP1
MKN2 qnb DN VDD VDD sg13_lv_pmos w=0.15u l=0.5u      ; as MKP2
* capture flag V = NAND(qpb, qnb) = DP | DN: for the token latch (and DONE, STEP) only, so it is small
MV1 V qpb vx VSS sg13_lv_nmos w=0.5u l=0.13u         ; small: keeps qpb and qnb light
MV2 vx qnb VSS VSS sg13_lv_nmos w=0.5u l=0.13u       ; as MV1
MV3 V qpb VDD VDD sg13_lv_pmos w=0.5u l=0.13u        ; either falling node raises V (one 1u gate to drive)
MV4 V qnb VDD VDD sg13_lv_pmos w=0.5u l=0.13u        ; as MV3
* token latch: tb falls once this slice has captured and both comparator outputs are low again (RDYB)
MPT tb rstb VDD VDD sg13_lv_pmos w=0.5u l=0.13u      ; precharge
MNT1 tb RDYB yt VSS sg13_lv_nmos w=1u l=0.13u        ; the outputs' reset comes last
MNT2 yt V VSS VSS sg13_lv_nmos w=1u l=0.13u          ; as MNT1
MIT1 TO tb VSS VSS sg13_lv_nmos w=1u l=0.13u         ; token out: drives the next slice's 1.5u footer
MIT2 TO tb VDD VDD sg13_lv_pmos w=2u l=0.13u         ; twice the NMOS: balanced edges
MKT1 tb TO VSS VSS sg13_lv_nmos w=0.15u l=0.5u       ; keeper, as MKP1/MKP2
MKT2 tb TO VDD VDD sg13_lv_pmos w=0.15u l=0.5u       ; as MKT1
* act = NOT((qpb and qnb) or TO) = captured and token still here: one stage from the latch, and one device
* a leg on the ACK node (a two-device leg left its middle node on ACK and slowed it by about 0.2 ns)
MX1 act qpb xa VSS sg13_lv_nmos w=1u l=0.13u         ; act falls at RST (both nodes high): not timed
MX2 xa qnb VSS VSS sg13_lv_nmos w=1u l=0.13u         ; as MX1
MX3 act TO VSS VSS sg13_lv_nmos w=0.5u l=0.13u       ; token passed: the leg lets go of ACK
MX4 act qpb xb VDD sg13_lv_pmos w=2u l=0.13u         ; act rising is the capture edge: qpb and qnb nearest
MX5 act qnb xb VDD sg13_lv_pmos w=2u l=0.13u         ; the output, TO (low, on) at VDD
MX6 xb TO VDD VDD sg13_lv_pmos w=4u l=0.13u          ; on through every capture (TO low): wide
* ACK leg: pulls the shared domino node ACKB low while this slice has captured and still holds the token
MA1 ACKB act FOOT VSS sg13_lv_nmos w=2.5u l=0.13u ng=2 ; one device, two fingers: a shared inner drain is all
*                                                      that a leg adds to ACK (about 1.5 fF)
.ends sharloop_sarreg_slice

* slice 0 (B0): the data latch and V alone; its capture is DONE, and it has no token to pass
.subckt sharloop_sarreg_last OUTP OUTN RST TI DP V ACKB FOOT VDD VSS
MRN rstb RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u     ; as in the slice
MRP rstb RST VDD VDD sg13_lv_pmos w=0.6u l=0.13u     ; as in the slice
MPP qpb rstb VDD VDD sg13_lv_pmos w=0.5u l=0.13u     ; as in the slice
MNP1 qpb OUTP xp VSS sg13_lv_nmos w=1.5u l=0.13u     ; as in the slice
MNP2 xp qnb f VSS sg13_lv_nmos w=1.5u l=0.13u        ; as in the slice
MNF f TI VSS VSS sg13_lv_nmos w=2.5u l=0.13u         ; as in the slice
MPF f rstb VDD VDD sg13_lv_pmos w=0.3u l=0.13u       ; as in the slice
MIP1 DP qpb VSS VSS sg13_lv_nmos w=0.7u l=0.13u      ; as in the slice
MIP2 DP qpb VDD VDD sg13_lv_pmos w=1.4u l=0.13u      ; as in the slice
MKP1 qpb DP VSS VSS sg13_lv_nmos w=0.15u l=0.5u      ; as in the slice
MKP2 qpb DP VDD VDD sg13_lv_pmos w=0.15u l=0.5u      ; as in the slice
MPN qnb rstb VDD VDD sg13_lv_pmos w=0.5u l=0.13u     ; as in the slice
MNN1 qnb OUTN xn VSS sg13_lv_nmos w=1.5u l=0.13u     ; as in the slice
MNN2 xn qpb f VSS sg13_lv_nmos w=1.5u l=0.13u        ; as in the slice
MIN1 dn qnb VSS VSS sg13_lv_nmos w=0.7u l=0.13u      ; DN of B0 only feeds its keeper; sized as DP so
*                                                      that qpb and qnb carry the same load
MIN2 dn qnb VDD VDD sg13_lv_pmos w=1.4u l=0.13u      ; as MIN1
MKN1 qnb dn VSS VSS sg13_lv_nmos w=0.15u l=0.5u      ; as in the slice
MKN2 qnb dn VDD VDD sg13_lv_pmos w=0.15u l=0.5u      ; as in the slice
MV1 V qpb vx VSS sg13_lv_nmos w=1u l=0.13u           ; V of B0 drives its ACK leg and DONE: 1u
MV2 vx qnb VSS VSS sg13_lv_nmos w=1u l=0.13u         ; as MV1
MV3 V qpb VDD VDD sg13_lv_pmos w=1u l=0.13u          ; as MV1
MV4 V qnb VDD VDD sg13_lv_pmos w=1u l=0.13u          ; as MV1
MA1 ACKB V FOOT VSS sg13_lv_nmos w=2u l=0.13u ng=2   ; the last ACK: no token to wait for
.ends sharloop_sarreg_last

.subckt sharloop_sarreg OUTP OUTN RDY RST DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0
+ DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0 B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 ACK DONE STEP VDD VSS
* shared inverters
MR1 ti9 RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u      ; the first slice is armed when RST falls
MR2 ti9 RST VDD VDD sg13_lv_pmos w=1u l=0.13u        ; twice the NMOS: balanced edges
* rdyb = NOR(OUTP, OUTN), the register's own ready detection for the token latches: it falls one stage after
* an output rises, before the capture flag V (two stages), so no token passes while an output is still high.
* (RDYB as NOT RDY came three stages after the output, and a fast capture then passed the token early: the
* next slice took the same decision; Design failures.)
MY1 rdyb OUTP VSS VSS sg13_lv_nmos w=0.7u l=0.13u    ; either output rising pulls rdyb low: the race edge
MY2 rdyb OUTN VSS VSS sg13_lv_nmos w=0.7u l=0.13u    ; as MY1
MY3 rdyb OUTP y1 VDD sg13_lv_pmos w=1u l=0.13u       ; series pull-up: the token passes once both outputs
MY4 y1 OUTN VDD VDD sg13_lv_pmos w=1u l=0.13u        ; are low (nine 1u token-latch gates, about 15 fF)
MY5 rdyb OUTN y2 VDD sg13_lv_pmos w=1u l=0.13u       ; as MY3, inputs swapped: OUTP and OUTN see the same
MY6 y2 OUTP VDD VDD sg13_lv_pmos w=1u l=0.13u        ; load and coupling (as in the loop)
* ACK (active low): one domino node of ten legs, precharged while RDY is low, evaluated while RDY is high. It
* goes to the loop as it is, where it sets the CLKC driver's input directly (no NAND, no inverter between)
MAP1 ACK RDY VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2  ; precharge: ACK and the foot node (through the leg,
*                                                      until the token passes) within the comparator's reset
MAF1 foot RDY VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2 ; footer shared by all legs: no fight with precharge
MAF3 foot RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u    ; holds foot at VSS in reset: no floating node at the op
MAK1 ACK ackk VDD VDD sg13_lv_pmos w=0.15u l=0.5u    ; keeper for the precharged level
MAI1 ackk ACK VSS VSS sg13_lv_nmos w=0.3u l=0.13u    ; small inverter: feeds the keeper only
MAI2 ackk ACK VDD VDD sg13_lv_pmos w=0.6u l=0.13u    ; twice the NMOS
* the ten slices: bit 9 first
X9 OUTP OUTN rdyb RST ti9 t8 DP8 DN8 B9 v9 ACK foot VDD VSS sharloop_sarreg_slice ; bit 9 (decision 1): sets DP8/DN8
X8 OUTP OUTN rdyb RST t8 t7 DP7 DN7 B8 v8 ACK foot VDD VSS sharloop_sarreg_slice ; one slice a bit, chained by the token
X7 OUTP OUTN rdyb RST t7 t6 DP6 DN6 B7 v7 ACK foot VDD VSS sharloop_sarreg_slice
X6 OUTP OUTN rdyb RST t6 t5 DP5 DN5 B6 v6 ACK foot VDD VSS sharloop_sarreg_slice
X5 OUTP OUTN rdyb RST t5 t4 DP4 DN4 B5 v5 ACK foot VDD VSS sharloop_sarreg_slice
X4 OUTP OUTN rdyb RST t4 t3 DP3 DN3 B4 v4 ACK foot VDD VSS sharloop_sarreg_slice
X3 OUTP OUTN rdyb RST t3 t2 DP2 DN2 B3 v3 ACK foot VDD VSS sharloop_sarreg_slice
X2 OUTP OUTN rdyb RST t2 t1 DP1 DN1 B2 v2 ACK foot VDD VSS sharloop_sarreg_slice
X1 OUTP OUTN rdyb RST t1 t0 DP0 DN0 B1 v1 ACK foot VDD VSS sharloop_sarreg_slice
X0 OUTP OUTN RST t0 B0 v0 ACK foot VDD VSS sharloop_sarreg_last ; bit 0: no array step, only V for DONE
* DONE and the step flag, buffered so that their loads stay off the slices' V nodes
MD1 doneb v0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u     ; small: v0 stays light
MD2 doneb v0 VDD VDD sg13_lv_pmos w=1u l=0.13u       ; twice the NMOS
MD3 DONE doneb VSS VSS sg13_lv_nmos w=1u l=0.13u     ; DONE drives the loop and the retiming flop
MD4 DONE doneb VDD VDD sg13_lv_pmos w=2u l=0.13u     ; twice the NMOS
MS1 stepb v5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u     ; minimum logic: v5 stays light
MS2 stepb v5 VDD VDD sg13_lv_pmos w=0.6u l=0.13u     ; twice the NMOS
MS3 STEP stepb VSS VSS sg13_lv_nmos w=0.5u l=0.13u   ; drives the loop's tap select
MS4 STEP stepb VDD VDD sg13_lv_pmos w=1u l=0.13u     ; twice the NMOS
* wire loads until the register is drawn: the shared lines run along ten slices
XCW1 OUTP VSS cparasitic c=4f                        ; about 40 um of metal each
XCW2 OUTN VSS cparasitic c=4f                        ; as XCW1
XCW3 rdyb VSS cparasitic c=4f                        ; as XCW1
XCW4 RST VSS cparasitic c=4f                         ; as XCW1
XCW5 ACK VSS cparasitic c=4f                         ; the ACK domino node along ten slices
.ends sharloop_sarreg
