* Sharloop comparator: three-stage dynamic comparator (first cut, schematic).
* Ports: INP INN CLKC OUTP OUTN VDD VSS.  CLKC high = compare, CLKC low = reset.
* Reset: both outputs low, no static current (leakage only).
* Compare: OUTP goes to VDD if INP > INN, else OUTN; it stays there until CLKC falls.
*
* Stage 1  PMOS-input dynamic (integrating) preamplifier.  The tail switch is on while CLKC is
*          high; the drains ap/an are held at VSS in reset and integrate upward in compare.  The
*          side whose input is lower carries more current: INN < INP makes ap rise first.
* Stage 2  dynamic NMOS gain stage: xp/xn precharged to VDD in reset, discharged by an NMOS pair
*          whose gates are ap/an, so the first of ap/an past threshold pulls its x node down first.
* Stage 3  latch: cross-coupled inverters lp/ln with a PMOS supply switch, held at VSS by release
*          devices while xp/xn are high (double-tail latch); the side whose x node falls first is
*          released first and rises.
* Outputs  OUTP = lp AND CLKC (NAND + inverter), so the outputs fall two gate delays after CLKC
*          falls, whatever the internal reset is doing.  Each drives about 20 fF.
* Decision chain for INP > INN: ap rises first -> xp falls first -> lp rises -> OUTP high.

.subckt sharloop_comparator INP INN CLKC OUTP OUTN VDD VSS

* ---- clock: clkb = not CLKC drives the tail switches and the stage-1 reset ----------------------
* One inverter keeps CLKC-to-tail short; it pulls about 20 fF (tail gates, resets) in ~25 ps at slow.
MCKN clkb CLKC VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2      ; clkb fall = tail turn-on (critical)
MCKP clkb CLKC VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2      ; clkb rise = preamplifier reset
Xwclkb clkb VSS cparasitic c=3f                             ; clkb runs to every stage

* ---- stage 1: PMOS-input integrating preamplifier ------------------------------------------------
* Tail switch: a compromise.  Wide enough that at cold and 0.55 V common mode (Vsg ~0.5 V, pair
* near threshold, about 15 uA) it drops only ~15 mV; narrow enough to limit the current at low
* common mode (saturates near 0.3 mA), which keeps the pair out of deep strong inversion there
* and the preamplifier gain (gm/Id times the output swing) at 2.5..4 instead of ~2.
MPT tail clkb VDD VDD sg13_lv_pmos w=4u l=0.13u ng=4 ; tail switch: limits the current at 0 V common mode
* Input pair: l=0.2u gives the most current per gate area near threshold at cold (above the
* reverse-short-channel dip at l=0.13u) and is above minimum for matching.  W=20u from the noise
* at 0 V common mode, slow corner (12u gave 0.46 LSB rms: its drains are most of the integrating
* capacitance, and with the tail limiting the current a wider pair has a higher gm/Id) and from
* the cold decision at 0.55 V; it costs input capacitance (about 17 fF a side in reset, over the
* 10..12 fF aim).  Even ng: drains inner (ad from the kit's formula).
MP1 an INP tail VDD sg13_lv_pmos w=20u l=0.2u ng=10  ; pair: noise at slow, decision at cold (see above)
MP2 ap INN tail VDD sg13_lv_pmos w=20u l=0.2u ng=10         ; matched to MP1 (common-centroid quad)
* Reset of the integrating nodes to VSS.  Small: its gate-drain coupling kicks ap/an below VSS
* when clkb falls, which delays the start of integration; 0.6u still resets ~12 fF in ~60 ps.
MR1 an clkb VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ; small: less clkb kick below VSS
MR2 ap clkb VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ; as MR1
Xwan an VSS cparasitic c=1f                          ; wire load until drawn
Xwap ap VSS cparasitic c=1f                          ; wire load until drawn
Xwtail tail VSS cparasitic c=1f                      ; wire load until drawn

* ---- stage 2: dynamic NMOS gain stage -----------------------------------------------------------
* A pair with a shared foot switch (gate CLKC): the foot cuts the stage in reset, so xp/xn
* precharge at once even while ap/an are still high.  Small input devices keep ap/an light.
MN3 xp ap fs VSS sg13_lv_nmos w=1.5u l=0.13u ng=2    ; small: keeps ap light (stage-1 gain)
MN4 xn an fs VSS sg13_lv_nmos w=1.5u l=0.13u ng=2    ; matched to MN3
MNF fs CLKC VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ; foot: cuts stage 2 in reset
* Precharge to VDD while CLKC is low (gate driven by CLKC directly, no inverter delay on reset).
MP3 xp CLKC VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1   ; precharges xp (~3 fF) within the reset
MP4 xn CLKC VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1   ; as MP3
Xwxp xp VSS cparasitic c=0.5f                        ; wire load until drawn
Xwxn xn VSS cparasitic c=0.5f                        ; wire load until drawn
Xwfs fs VSS cparasitic c=0.5f                        ; wire load until drawn

* ---- stage 3: latch (held at VSS while xp/xn are high, released as they fall) ------------------
* Latch supply switch: on in compare.  The cross-coupled PMOS start with their gates near VSS
* (full Vsg), so regeneration starts on strong devices, before lp/ln reach mid-rail where both
* device types are near threshold at 1.08 V.
MPL lt clkb VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2   ; latch supply: regeneration current
MP7 lp ln lt VDD sg13_lv_pmos w=3u l=0.13u ng=2      ; cross-coupled PMOS: twice the NMOS (weaker type)
MP8 ln lp lt VDD sg13_lv_pmos w=3u l=0.13u ng=2      ; matched to MP7
MN7 lp ln VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1   ; cross-coupled NMOS: holds the loser low
MN8 ln lp VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1   ; matched to MN7
* Release devices: hold lp (ln) near VSS until xp (xn) falls below threshold; the side whose x
* node falls first is released first and wins.  They also reset the latch once xp/xn are back
* high.  0.7u: holds lp below ~0.1 V against MP7 while stage 1 integrates (the hold current,
* ~0.3 mA, flows only in that window).
MH7 lp xp VSS VSS sg13_lv_nmos w=0.7u l=0.13u ng=1   ; release: holds lp against MP7 (see above)
MH8 ln xn VSS VSS sg13_lv_nmos w=0.7u l=0.13u ng=1   ; matched to MH7
Xwlp lp VSS cparasitic c=0.5f                        ; wire load until drawn
Xwln ln VSS cparasitic c=0.5f                        ; wire load until drawn
Xwlt lt VSS cparasitic c=0.3f                        ; wire load until drawn

* ---- outputs: OUTP = lp and CLKC, so the outputs fall two gates after CLKC whatever the latch does --
* NAND: strong series NMOS and a weak lp PMOS (low switching point: it flips early as lp rises,
* and loads lp little); the CLKC PMOS is strong for a fast reset.
MA1N outpb lp na1 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ; NAND series: pulls outpb down fast
MA2N na1 CLKC VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ; NAND series, gate CLKC
MA1P outpb lp VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ; weak: low switching point, light on lp
MA2P outpb CLKC VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ; strong: output reset in under 0.2 ns
* na1 is emptied in every reset: the last winner's na1 is left near VDD - Vt (charged from outpb while lp
* is still high), and its fall when CLKC next rises kicked lp down by about 13 mV through MA1N's source
* overlap, a bias of more than 0.6 mV at the input against the last decision (Design failures, Comparator)
MA5N na1 clkb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; small: empties only na1 (~1 fF)
MO1N OUTP outpb VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1       ; 20 fF to VSS in ~30 ps at slow
MO1P OUTP outpb VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2       ; 20 fF to VDD in ~40 ps at slow
MA3N outnb ln na3 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ; as MA1N
MA4N na3 CLKC VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ; as MA2N
MA3P outnb ln VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ; as MA1P
MA4P outnb CLKC VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ; as MA2P
MA6N na3 clkb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1       ; as MA5N
MO2N OUTN outnb VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ; as MO1N
MO2P OUTN outnb VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 ; as MO1P

.ends sharloop_comparator
