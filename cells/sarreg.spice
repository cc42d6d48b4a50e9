* sharloop_sarreg: compact dynamic-latch SAR register, one slice a bit, with a token chain.
*
* Architecture, "Blocks and budgets" (sarreg) and design review R1.
* Each bit slice holds a set-only data latch pair (qpb, qnb), precharged high by RST. The armed slice (token in
* TI high) sets DP when OUTP rises or DN when OUTN rises; each side's pull-down runs through the other side's
* node, so the first side to fall cuts the other off and exactly one of DP/DN is set, even when OUTP and OUTN
* both rise part-way in a near-metastable decision. V = DP | DN marks the capture. The slice then passes its
* token (TO) to the next slice only once the comparator has been reset (RDY low), so the next slice cannot take
* the same decision. Every storage node has a weak keeper, so it holds through a whole period at the fast
* corner and through power-down, when RST stays high (design review R9: the register stays powered, and its
* reset holds every bottom plate at VREF).
*
* ACK (to the loop) is a domino OR over the slices of "captured, token not yet passed": it rises when the
* active slice has captured, and falls when RDY falls. The loop starts both its off-path (comparator reset)
* and its on-path delay from ACK, never from raw RDY (R1).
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
MRN rstb RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u     ; drives three 0.5u precharge gates only
MRP rstb RST VDD VDD sg13_lv_pmos w=0.6u l=0.13u     ; twice the nmos for a balanced edge
* data latch, P side: qpb falls when armed (TI) and OUTP rises, unless qnb has fallen first
MPP qpb rstb VDD VDD sg13_lv_pmos w=0.5u l=0.13u     ; precharge: restores qpb (about 7 fF) well within 5 ns
MNP1 qpb OUTP xp VSS sg13_lv_nmos w=1u l=0.13u       ; comparator output at the top of the stack: it comes last
MNP2 xp qnb f VSS sg13_lv_nmos w=1u l=0.13u          ; mutual exclusion with the N side
MNF f TI VSS VSS sg13_lv_nmos w=1.5u l=0.13u         ; arming footer, shared by both sides
MIP1 DP qpb VSS VSS sg13_lv_nmos w=1u l=0.13u        ; output inverter: drives the array driver input
MIP2 DP qpb VDD VDD sg13_lv_pmos w=2u l=0.13u        ; (under 10 fF), the retiming flop and V
MKP1 qpb DP VSS VSS sg13_lv_nmos w=0.15u l=0.5u      ; keeper: holds qpb low once set, and completes a
MKP2 qpb DP VDD VDD sg13_lv_pmos w=0.15u l=0.5u      ; slow set; holds qpb high against leakage
MBP1 B qpb VSS VSS sg13_lv_nmos w=0.3u l=0.13u       ; B: a separate small copy of DP for the retiming
MBP2 B qpb VDD VDD sg13_lv_pmos w=0.6u l=0.13u       ; flop, so its wire stays off the array driver input
* data latch, N side: mirror of the P side
MPN qnb rstb VDD VDD sg13_lv_pmos w=0.5u l=0.13u     ; as MPP
MNN1 qnb OUTN xn VSS sg13_lv_nmos w=1u l=0.13u       ; as MNP1
MNN2 xn qpb f VSS sg13_lv_nmos w=1u l=0.13u          ; as MNP2
MIN1 DN qnb VSS VSS sg13_lv_nmos w=1u l=0.13u        ; as MIP1
MIN2 DN qnb VDD VDD sg13_lv_pmos w=2u l=0.13u        ; as MIP2
MKN1 qnb DN VSS VSS sg13_lv_nmos w=0.15u l=0.5u      ; as MKP1
MKN2 qnb DN VDD VDD sg13_lv_pmos w=0.15u l=0.5u      ; as MKP2
* capture flag V = NAND(qpb, qnb) = DP | DN
MV1 V qpb vx VSS sg13_lv_nmos w=1u l=0.13u           ; two in series: 1u each for a fast rise of V
MV2 vx qnb VSS VSS sg13_lv_nmos w=1u l=0.13u         ; as MV1
MV3 V qpb VDD VDD sg13_lv_pmos w=1u l=0.13u          ; either falling node raises V
MV4 V qnb VDD VDD sg13_lv_pmos w=1u l=0.13u          ; as MV3
* token latch: tb falls once this slice has captured and the comparator has been reset (RDY low)
MPT tb rstb VDD VDD sg13_lv_pmos w=0.5u l=0.13u      ; precharge
MNT1 tb RDYB yt VSS sg13_lv_nmos w=1u l=0.13u        ; RDY falling comes last
MNT2 yt V VSS VSS sg13_lv_nmos w=1u l=0.13u          ; as MNT1
MIT1 TO tb VSS VSS sg13_lv_nmos w=1u l=0.13u         ; token out: drives the next slice's 1.5u footer
MIT2 TO tb VDD VDD sg13_lv_pmos w=2u l=0.13u         ; twice the NMOS: balanced edges
MKT1 tb TO VSS VSS sg13_lv_nmos w=0.15u l=0.5u       ; keeper, as MKP1/MKP2
MKT2 tb TO VDD VDD sg13_lv_pmos w=0.15u l=0.5u       ; as MKT1
* ACK leg: pulls the shared domino node ACKB low while this slice has captured and still holds the token
MA1 ACKB V za VSS sg13_lv_nmos w=1.5u l=0.13u        ; 1.5u: ACKB (about 8 fF) falls within about 40 ps
MA2 za tb FOOT VSS sg13_lv_nmos w=1.5u l=0.13u       ; as MA1: token leg of the ACK domino
.ends sharloop_sarreg_slice

* slice 0 (B0): the data latch and V alone; its capture is DONE, and it has no token to pass
.subckt sharloop_sarreg_last OUTP OUTN RST TI DP V ACKB FOOT VDD VSS
MRN rstb RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u     ; as in the slice
MRP rstb RST VDD VDD sg13_lv_pmos w=0.6u l=0.13u     ; as in the slice
MPP qpb rstb VDD VDD sg13_lv_pmos w=0.5u l=0.13u     ; as in the slice
MNP1 qpb OUTP xp VSS sg13_lv_nmos w=1u l=0.13u       ; as in the slice
MNP2 xp qnb f VSS sg13_lv_nmos w=1u l=0.13u          ; as in the slice
MNF f TI VSS VSS sg13_lv_nmos w=1.5u l=0.13u         ; as in the slice
MIP1 DP qpb VSS VSS sg13_lv_nmos w=1u l=0.13u        ; as in the slice
MIP2 DP qpb VDD VDD sg13_lv_pmos w=2u l=0.13u        ; as in the slice
MKP1 qpb DP VSS VSS sg13_lv_nmos w=0.15u l=0.5u      ; as in the slice
MKP2 qpb DP VDD VDD sg13_lv_pmos w=0.15u l=0.5u      ; as in the slice
MPN qnb rstb VDD VDD sg13_lv_pmos w=0.5u l=0.13u     ; as in the slice
MNN1 qnb OUTN xn VSS sg13_lv_nmos w=1u l=0.13u       ; as in the slice
MNN2 xn qpb f VSS sg13_lv_nmos w=1u l=0.13u          ; as in the slice
MIN1 dn qnb VSS VSS sg13_lv_nmos w=0.5u l=0.13u      ; DN of B0 only feeds its keeper: half size
MIN2 dn qnb VDD VDD sg13_lv_pmos w=1u l=0.13u        ; as MIN1
MKN1 qnb dn VSS VSS sg13_lv_nmos w=0.15u l=0.5u      ; as in the slice
MKN2 qnb dn VDD VDD sg13_lv_pmos w=0.15u l=0.5u      ; as in the slice
MV1 V qpb vx VSS sg13_lv_nmos w=1u l=0.13u           ; as in the slice
MV2 vx qnb VSS VSS sg13_lv_nmos w=1u l=0.13u         ; as in the slice
MV3 V qpb VDD VDD sg13_lv_pmos w=1u l=0.13u          ; as in the slice
MV4 V qnb VDD VDD sg13_lv_pmos w=1u l=0.13u          ; as in the slice
MA1 ACKB V FOOT VSS sg13_lv_nmos w=1.5u l=0.13u      ; the last ACK: no token to wait for
.ends sharloop_sarreg_last

.subckt sharloop_sarreg OUTP OUTN RDY RST DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0
+ DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0 B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 ACK DONE STEP VDD VSS
* shared inverters
MR1 ti9 RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u      ; the first slice is armed when RST falls
MR2 ti9 RST VDD VDD sg13_lv_pmos w=1u l=0.13u        ; twice the NMOS: balanced edges
MY1 rdyb RDY VSS VSS sg13_lv_nmos w=1u l=0.13u       ; RDYB drives nine token-latch gates (about 9 fF)
MY2 rdyb RDY VDD VDD sg13_lv_pmos w=2u l=0.13u       ; twice the NMOS: balanced edges
* ACK: two domino nodes of five legs each, precharged while RDY is low, evaluated while RDY is high
MAP1 ackb1 RDY VDD VDD sg13_lv_pmos w=0.6u l=0.13u   ; precharge within the reset of the comparator
MAP2 ackb2 RDY VDD VDD sg13_lv_pmos w=0.6u l=0.13u   ; as MAP1
MAF1 foot RDY VSS VSS sg13_lv_nmos w=4u l=0.13u      ; footer shared by all legs: no fight with precharge
MAK1 ackb1 ACK1 VDD VDD sg13_lv_pmos w=0.15u l=0.5u  ; keepers for the precharged level
MAK2 ackb2 ACK2 VDD VDD sg13_lv_pmos w=0.15u l=0.5u  ; as MAK1
MAI1 ACK1 ackb1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  ; small inverters feed the keepers only
MAI2 ACK1 ackb1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u  ; twice the NMOS
MAI3 ACK2 ackb2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  ; as MAI1
MAI4 ACK2 ackb2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u  ; as MAI2
* ACK = NAND(ackb1, ackb2): drives the loop's off-path, on-path delay line and set stack (about 10 fF)
MAN1 ACK ackb1 an VSS sg13_lv_nmos w=2u l=0.13u      ; series pair, 2u each: ACK's falling edge
MAN2 an ackb2 VSS VSS sg13_lv_nmos w=2u l=0.13u      ; as MAN1
MAN3 ACK ackb1 VDD VDD sg13_lv_pmos w=2u l=0.13u     ; the rising edge (either node falling) is the fast one
MAN4 ACK ackb2 VDD VDD sg13_lv_pmos w=2u l=0.13u     ; as MAN3
* the ten slices: bit 9 first
X9 OUTP OUTN rdyb RST ti9 t8 DP8 DN8 B9 v9 ackb1 foot VDD VSS sharloop_sarreg_slice ; bit 9 (decision 1): sets DP8/DN8
X8 OUTP OUTN rdyb RST t8 t7 DP7 DN7 B8 v8 ackb1 foot VDD VSS sharloop_sarreg_slice ; one slice a bit, chained by the token
X7 OUTP OUTN rdyb RST t7 t6 DP6 DN6 B7 v7 ackb1 foot VDD VSS sharloop_sarreg_slice
X6 OUTP OUTN rdyb RST t6 t5 DP5 DN5 B6 v6 ackb1 foot VDD VSS sharloop_sarreg_slice
X5 OUTP OUTN rdyb RST t5 t4 DP4 DN4 B5 v5 ackb1 foot VDD VSS sharloop_sarreg_slice
X4 OUTP OUTN rdyb RST t4 t3 DP3 DN3 B4 v4 ackb2 foot VDD VSS sharloop_sarreg_slice
X3 OUTP OUTN rdyb RST t3 t2 DP2 DN2 B3 v3 ackb2 foot VDD VSS sharloop_sarreg_slice
X2 OUTP OUTN rdyb RST t2 t1 DP1 DN1 B2 v2 ackb2 foot VDD VSS sharloop_sarreg_slice
X1 OUTP OUTN rdyb RST t1 t0 DP0 DN0 B1 v1 ackb2 foot VDD VSS sharloop_sarreg_slice
X0 OUTP OUTN RST t0 B0 v0 ackb2 foot VDD VSS sharloop_sarreg_last ; bit 0: no array step, only V for DONE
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
XCW5 ackb1 VSS cparasitic c=2f                       ; ACK domino nodes
XCW6 ackb2 VSS cparasitic c=2f                       ; as XCW5
.ends sharloop_sarreg
