* sharloop_channel: the whole Sharloop channel, top level (not a listed cell; the benches include it).
*
* Architecture, "Block diagram" and "Conversion": bootstrapped top-plate sampling on each side, monotonic
* switching of a binary array of 512 units a side, a three-stage dynamic comparator, dual-loop asynchronous
* control, a dynamic-latch SAR register, and the retiming block on sg13g2_stdcell (a gate netlist that Yosys
* makes of rtl/retime.sv; the kit's cell library is loaded by the sign-off configuration).
*
* Polarity: OUTP is high when TOPP > TOPN, which sets B(j) and DP(j-1), and DP(j-1) high drops the P side's
* capacitors of 2^(j-1) units from VREF to VSS: the higher side falls (monotonic switching). Codes are offset
* binary, D = 1023 for the most positive differential input.
*
* Ports: VINP VINN VREF CLK EN D9..D0 VALID, and for benches the raw bits B9..B0 and DONE.
*
* Two subcircuits: sharloop_core is the converter (every transistor block but the retiming), with the raw
* bits B9..B0 and DONE as outputs; sharloop_channel is the core plus the retiming block. The benches of the
* converter's static and timing rows (levels, speed60) simulate the core and read B just before each rising
* CLK, the edge at which the retiming captures it; the benches that judge the retiming's output (wake, power,
* sleep) simulate the whole channel. The retiming is 12 flip-flops of about 30 devices each, more devices than
* the rest of the converter, and it does not act on the conversion.

.include bootstrap.spice
.include cdac.spice
.include comparator.spice
.include loop.spice
.include sarreg.spice
.include retime_gates.spice

.subckt sharloop_core VINP VINN VREF CLK EN B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 DONE VDD VSS
* sampling switches (CLKS high = track)
XSP VINP topp clks VDD VSS sharloop_bootstrap
XSN VINN topn clks VDD VSS sharloop_bootstrap
* capacitor arrays with their bottom-plate drivers (input high = bottom plate at VSS)
XAP topp dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 VREF VDD VSS sharloop_cdac
XAN topn dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 VREF VDD VSS sharloop_cdac
* comparator (CLKC high = compare)
XCMP topp topn clkc outp outn VDD VSS sharloop_comparator
* dual-loop control
XLOOP CLK EN outp outn ack DONE step clkc clks rdy rst VDD VSS sharloop_loop
* SAR register
XREG outp outn rdy rst dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 ack DONE step VDD VSS sharloop_sarreg
* wire loads between the blocks until the core is drawn
XCW1 topp VSS cparasitic c=3f                        ; switch, array and comparator input, about 30 um
XCW2 topn VSS cparasitic c=3f                        ; as XCW1
XCW3 clkc VSS cparasitic c=3f                        ; loop to comparator
XCW4 clks VSS cparasitic c=6f                        ; loop to the two switches
.ends sharloop_core

.subckt sharloop_channel VINP VINN VREF CLK EN D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 VALID
+ B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 DONE VDD VSS
XCORE VINP VINN VREF CLK EN B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 DONE VDD VSS sharloop_core
* retiming into the CLK domain
XRT CLK EN B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 DONE D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 VALID VDD VSS sharloop_retime
.ends sharloop_channel
