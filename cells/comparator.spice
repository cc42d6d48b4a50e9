* Sharloop comparator: three-stage dynamic comparator (second cut, schematic; third cut of the stage-2,
* latch and output sizes for the offset drift, issue 6 part 1).
* The dynamic bias (the kick MIMs and the clock inverters) and the resets are sized for the drawn cell's
* extracted loads (layout/core.py); the schematic, which has no wire, is overdriven by them: it is not a
* stand-in for the drawn cell (comparator design notes, "Drawn cell").
* Ports: INP INN CLKC OUTP OUTN VDD VSS.  CLKC high = compare, CLKC low = reset.
* Reset: both outputs low, no static current (leakage only).
* Compare: OUTP goes to VDD if INP > INN, else OUTN; it stays there until CLKC falls.
*
* Design review L1, L3, L4 (the comparator's design notes hold the reasons, the runs and the attempts):
* the offset of the first cut moved with the input common mode because its preamplifier tail was a
* switch (strong inversion and early loss of saturation at 0 V, gain under 4 at the latch).  This cut
* keeps the specification's three stages and changes what sets the preamplifier's gain:
*
* Stage 1  PMOS-input integrating preamplifier with a current-defined tail.  MPT is a current source
*          mirrored from a replica (MPD, MNB) that conducts only while CLKC is high, so the pair
*          current, and with it gm/Id and the gain, does not follow the input common mode.  A clock
*          kick through CK puts the mirror gate at its working value at once.  The pair's n-well is
*          at VDD in reset and kicked about 0.4 V below VDD in compare (CNW): forward body bias where
*          the tail sits near VDD (0.55 V common mode, cold), reverse bias as before at 0 V.  CKT
*          cancels the kick that the well's junction couples into the tail.  Every kicked node is
*          returned to its rail in each reset, so each decision starts from the same state whether
*          it follows a decision or a long reset.  ap/an are released two gates after the tail
*          starts (clkd2); the kicks' start-up charge goes to VSS through MR1/MR2.
* Stage 2  NMOS pair (gates ap/an) discharging xp/xn, its common source fs kicked about 0.2 V below
*          VSS by CKF when ap/an are released: stage 2 takes its input at ap/an near 0.2 to 0.35 V,
*          while the preamplifier pair is still saturated at 0 V common mode.
* Stage 3  double-tail latch: supply switch MPL, cross-coupled lp/ln, held at VSS by MH7/MH8 until
*          the x nodes fall; the side whose x node falls first is released first.
* Outputs  OUTP = lp AND CLKC (NAND + inverter), two gates after CLKC falls whatever the latch does.
* Decision chain for INP > INN: ap rises first -> xp falls first -> lp rises -> OUTP high.

.subckt sharloop_comparator INP INN CLKC OUTP OUTN VDD VSS

* ---- clocks: clkb = not CLKC; clkd = not clkb (tail kick); clkd2 = not clkd (release of ap/an) --
* Sized for the drawn cell's loads (comparator design notes, "Drawn cell"): the extraction adds 60 fF
* of wire on clkb, 33 on clkd and 36 on clkd2, besides the kick MIMs each drives.
MCKN clkb CLKC VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4     ; clkb fall starts the tail (critical edge): XCK + XCNW (210 fF) + 60 fF wire
MCKP clkb CLKC VDD VDD sg13_lv_pmos w=12u l=0.13u ng=4    ; clkb rise: reset of stage 2 foot and latch, same load
MCDN clkd clkb VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2     ; drives CKT (51 fF), clkd2's gates and 33 fF of wire
MCDP clkd clkb VDD VDD sg13_lv_pmos w=12u l=0.13u ng=4    ; twice the NMOS: the rising edge does the work
MCEN clkd2 clkd VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2    ; clkd2 fall releases ap/an and kicks fs: CKF (59 fF) + 36 fF wire
MCEP clkd2 clkd VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2    ; clkd2 rise: ap/an reset (not critical)

* ---- stage 1 tail: current source MPT, mirrored from a replica that conducts only in compare --------
* g is held at VDD in reset (MPG), so the tail is off and no current flows while CLKC is low.
MPG g CLKC VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1          ; g to VDD in reset: tail off, no static current
* Replica: MPD (diode) and MNB set g to VDD - Vsg(I_ref), I_ref about 20 uA at tt (I_T = 4 I_ref);
* MNB's gate is CLKC, and the replica is cut by MNBS/MNBS2 once either x node has fallen (decision
* under way), so it draws current only in the first part of each compare phase.
MNB g CLKC nb VSS sg13_lv_nmos w=0.2u l=1u ng=1            ; reference current: long, narrow, Vgs = VDD
MNBS nb xp nb2 VSS sg13_lv_nmos w=1u l=0.13u ng=1          ; cuts the replica when xp falls
MNBS2 nb2 xn VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1        ; cuts the replica when xn falls
MPD g g VDD VDD sg13_lv_pmos w=4u l=0.3u ng=2              ; replica diode, 1/4 of MPT, same length
* MPT: l = 0.3u for output resistance, 16u for a low saturation voltage: at tt it stays close to a
* current source up to a tail of about 1.0 V (0.5 V common mode): 42 uA a side at 0 V, 36 at 0.5 V
* (tt, DC), 24 at slow.  The current is held low on purpose: the decision must be taken while the pair
* is still saturated at 0 V common mode (ap/an below about 0.45 V at tt); 35 to 60 uA a side bought
* speed and lost the drift row.
MPT tail g VDD VDD sg13_lv_pmos w=16u l=0.3u ng=4          ; tail current source (see above)
* CK: clkb's fall takes g to its operating value at once (the replica alone, against some 45 fF on
* g, took 1 to 2 ns and left the second decision of a pair undecided at cold).  Sized against the
* drawn cell: g carries 27 fF of extracted wire (4 fF of it to CLKC, which kicks the other way) beside
* MPT's and MPD's gates; 35 fF left g of the first drawn cell at 0.86 V 0.1 ns into compare at slow
* (0.53 V on the schematic), 88 fF brings it to about 0.5 V.  Bottom plate (MINUS) on the driven clock.
XCK g clkb cap_cmim w=7.6u l=7.6u                          ; ~88 fF, g kick at compare start
* CKT: clkd's rise returns to the tail the charge that the well kick (CNW) pulls out of it through the
* pair's source junctions; in reset both edges reverse, so the tail keeps no memory of them.
XCKT tail clkd cap_cmim w=5.8u l=5.8u                      ; ~51 fF, cancels the (larger) well kick on the tail

* ---- stage 1 pair: two devices a side for the common-centroid quad, n-well nw ---------------------
* l = 0.2u: the most current per gate area near threshold at cold (0.6 uA/um at Vsg 0.5 V, above the
* reverse-short-channel dip of 0.13u); 2 x 8u a side: input capacitance about 15 fF a side in reset.
* The n-well is not tied to the tail: tied to it, the pair lost 20 to 40 % of its gain (well
* capacitance on the tail, lower drain headroom at 0 V) - design notes, attempts.
MP1A an INP tail nw sg13_lv_pmos w=8u l=0.2u ng=4           ; pair, INP side, first half of the quad
MP1B an INP tail nw sg13_lv_pmos w=8u l=0.2u ng=4           ; pair, INP side, second half
MP2A ap INN tail nw sg13_lv_pmos w=8u l=0.2u ng=4           ; pair, INN side, matched to MP1A
MP2B ap INN tail nw sg13_lv_pmos w=8u l=0.2u ng=4           ; pair, INN side, matched to MP1B
* n-well: to VDD in reset (MPNW, 2u: back within a 0.25 ns reset), kicked down by clkb's fall through
* CNW against about 20 fF of well junction, 20 fF of source/drain junctions and, drawn, 43 fF of
* wire (the quad's n-well island and its track): forward body bias of up to 0.5 V where the tail is
* near VDD, which sets decision 1 at cold (0.55 V common mode).  41 fF gave 0.81 V 0.1 ns into compare
* on the extraction at slow (0.43 V on the schematic).
MPNW nw CLKC VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1          ; n-well to VDD in reset
XCNW nw clkb cap_cmim w=9u l=9u                            ; ~123 fF, well kick at compare start
* Reset of the integrating nodes.  MR1/MR2 (clkd2) hold ap/an for two gates into the compare phase,
* while the well and tail kicks settle; MR3/MR4 (clkb) start the reset one gate after CLKC falls, so
* ap/an, pulled up to about 0.9 V by the tail at the end of a decision, are back at VSS within a
* 0.46 ns reset at cold (with MR1/MR2 alone the next decision leaned on the last one).
MR1 an clkd2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2         ; holds an until clkd2 falls; 2u for the drawn ap/an
MR2 ap clkd2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2         ; as MR1
MR3 an clkb VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=2        ; early reset of an: 1.6u empties the drawn an (22 fF of wire)
MR4 ap clkb VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=2        ; as MR3

* ---- stage 2: NMOS pair on a foot kicked below VSS ----------------------------------------------
* Two devices a side (drawn interdigitated).  l = 0.5u: above the steep part of the NMOS
* reverse-short-channel curve and more current per width at 0.3 to 0.45 V than 0.13u.  W by Pelgrom
* area: the pair's threshold difference reaches the input divided by stage 1's gain, which is lower at
* 0 V common mode than at 0.5 V (tt, from reset: 0.31 against 0.28 mV per mV of threshold), so this
* pair set most of the offset drift.  2 x 3u a side (3 um^2, 2.25 mV sigma a side at 3.9 mV um): drift sigma from this
* pair 0.09 mV (0.16 with 2 x 2u); the gate capacitance on ap/an costs stage 1 about 25 ps at cold,
* bought back by MH7/MH8 and the output NAND (design notes, third cut).
MN3A xp ap fs VSS sg13_lv_nmos w=3u l=0.5u ng=2             ; stage-2 pair, P side, first half
MN3B xp ap fs VSS sg13_lv_nmos w=3u l=0.5u ng=2             ; second half
MN4A xn an fs VSS sg13_lv_nmos w=3u l=0.5u ng=2             ; N side, matched to MN3A
MN4B xn an fs VSS sg13_lv_nmos w=3u l=0.5u ng=2             ; matched to MN3B
* fs: at VSS in reset (MNF), left floating in compare and kicked down by clkd2's fall through CKF
* (59 fF against about 240 fF on fs drawn, 38 fF of it wire: about -0.2 V); CPF holds the kick while
* the x nodes discharge: with 60 fF the x nodes' extracted charge lifted fs to 0.3 V, where stage 2
* stops and the latch stays held (0.1 V with 160 fF).
MNF fs clkb VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2          ; fs to VSS in reset: 3u against the drawn kick MIMs
XCKF fs clkd2 cap_cmim w=6.2u l=6.2u                        ; ~59 fF, foot kick
XCPF fs VSS cap_cmim w=10.3u l=10.3u                        ; ~161 fF, foot charge store
* Precharge of xp/xn to VDD in reset (gate CLKC directly: no inverter delay on reset).
MP3 xp CLKC VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2          ; precharges xp within the reset (4u: the drawn x node and MH7's 2.5u gate)
MP4 xn CLKC VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2          ; as MP3

* ---- stage 3: double-tail latch (held at VSS while xp/xn are high, released as they fall) -------
MPL lt clkb VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4          ; latch supply: 8u with the cross-coupled pair twice as wide (drawn cell, second cut)
MP7 lp ln lt VDD sg13_lv_pmos w=6u l=0.13u ng=4             ; cross-coupled PMOS (weaker type: 2x NMOS); 6u against lp's ~12 fF of drawn wire
MP8 ln lp lt VDD sg13_lv_pmos w=6u l=0.13u ng=4             ; matched to MP7
MN7 lp ln VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2            ; cross-coupled NMOS: holds the loser low (3u with MP7)
MN8 ln lp VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2            ; matched to MN7
* Release devices: hold lp near VSS against MP7 until xp falls well below VDD, so the latch is
* released by the x difference and not from a ratioed mid-rail state (design review L1).  Their ratio
* to MP7 is that of the third cut (1.25u to 3u: released 20 ps earlier at cold than 1.5u; at 1u the
* latch PMOS mismatch reached the input at 0.4 mV per mV and one sample of ten drifted 0.58 mV, design
* notes, third cut), kept as the latch doubled against its drawn wire (design notes, drawn cell, second cut).
MH7 lp xp VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=2          ; release: holds lp until xp falls (2.5u: same ratio to MP7 as 1.25u to 3u)
MH8 ln xn VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=2          ; matched to MH7

* ---- outputs: OUTP = lp and CLKC, so the outputs fall two gates after CLKC whatever the latch does --
* NAND: strong series NMOS and a weak lp PMOS (low switching point: it flips early as lp rises,
* and loads lp little); the CLKC PMOS is strong for a fast reset.
MA1N outpb lp na1 VSS sg13_lv_nmos w=3u l=0.13u ng=2        ; NAND series: pulls outpb down fast (15 ps at slow over 1.5u)
MA2N na1 CLKC VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2        ; NAND series, gate CLKC, as wide as MA1N
MA1P outpb lp VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1      ; weak: low switching point, light on lp
MA2P outpb CLKC VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1      ; strong: output reset in under 0.2 ns against the wider NMOS
* na1 is emptied in every reset, so no decision leans on the last one (Design failures, Comparator,
* item 11).
MA5N na1 clkb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1      ; small: empties only na1 (~1 fF)
MO1N OUTP outpb VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1      ; 20 fF to VSS in ~30 ps at slow
MO1P OUTP outpb VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2      ; 20 fF to VDD in ~40 ps at slow
MA3N outnb ln na3 VSS sg13_lv_nmos w=3u l=0.13u ng=2        ; as MA1N
MA4N na3 CLKC VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2        ; as MA2N
MA3P outnb ln VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1      ; as MA1P
MA4P outnb CLKC VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1      ; as MA2P
MA6N na3 clkb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1      ; as MA5N
MO2N OUTN outnb VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1      ; as MO1N
MO2P OUTN outnb VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2      ; as MO1P

.ends sharloop_comparator
