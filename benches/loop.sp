loop: the dual-loop control on its own, with the register, an ideal comparator of the budget's delays and an ideal array
* Architecture, "Timing budget"; design review L2, V2, V3. The loop's block bench: every delay in a decision
* that is not the comparator's is the loop's or the register's, so the spare this bench prints is what the
* loop leaves with a comparator exactly on its budget. The figures are printed by the bench's post script,
* python3 -m measure.loop post, from the waveforms written here.
*
* Ideal comparator: CLKC rising samples the array's differential (a switch that holds while CLKC is high);
* the winning output rises 0.45 ns after CLKC rises (the comparator's decision budget at the slow corner) and
* falls 0.15 ns after CLKC falls (its reset, within the 0.2 ns budget), both through ideal delay lines, into
* 20 fF a side (the register's capture gates and the loop's ready detection). CLKC carries 28 fF, the
* comparator's CLKC input.
* Ideal array: each top plate is the sampled input less the switched units, VREF/512 a unit.
* Input: at 40 MS/s (period 25 ns, track 6 ns) after one settling conversion, +0.3 V, -0.3 V and +0.1 mV
* (mid-scale: all ten steps switch a side, the tenth at the smallest residue).
.include ../cells/loop.spice
.include ../cells/sarreg.spice
VDD vdd 0 {vdd}
VEN en 0 PWL(0 0 3n 0 3.05n {vdd})
VCLK clk 0 PULSE(0 {vdd} 9.985n 30p 30p 5.97n 25n)
VIND vind 0 PWL(0 0 10.02n 0 34.98n 0 35.02n 0.3 59.98n 0.3 60.02n -0.3 84.98n -0.3 85.02n 0.0001 120n 0.0001)
* the sampled input: held while CLKS is low
Shp vind vhold clks 0 swhold
Chold vhold 0 1p
.model swhold SW(VT={vdd/2} VH=0.01 RON=10 ROFF=1e14)
Bdiff vdiff 0 V = v(vhold) - {vref}/512*( 256*(v(dp8)-v(dn8)) + 128*(v(dp7)-v(dn7)) + 64*(v(dp6)-v(dn6))
+ + 32*(v(dp5)-v(dn5)) + 16*(v(dp4)-v(dn4)) + 8*(v(dp3)-v(dn3)) + 4*(v(dp2)-v(dn2)) + 2*(v(dp1)-v(dn1))
+ + (v(dp0)-v(dn0)) )/{vdd}
* ideal comparator: the decision is held from CLKC rising
Sth vdiff dec clkc 0 swth
.model swth SW(VT={vdd/2} VH=0.01 RON=1e12 ROFF=100)
Cdec dec 0 10f
Ccin clkc 0 28f
Ebuf cbuf 0 clkc 0 1
T45 cbuf 0 cd45 0 Z0=1k TD=0.45n
R45 cd45 0 1k
T15 cbuf 0 cd15 0 Z0=1k TD=0.15n
R15 cd15 0 1k
Bop op 0 V = {vdd} * (v(cd45) > {vdd/2}) * (v(cd15) > {vdd/2}) * (v(dec) > 0)
Bon on 0 V = {vdd} * (v(cd45) > {vdd/2}) * (v(cd15) > {vdd/2}) * (v(dec) <= 0)
Rop op outp 1k
Cop outp 0 20f
Ron on outn 1k
Con outn 0 20f
XL clk en outp outn ack done step clkc clks rdy rst vdd 0 sharloop_loop
XR outp outn rdy rst dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 ack done step vdd 0 sharloop_sarreg
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(clk) v(clkc) v(rdy) v(ack) v(done) v(outp) v(outn) v(step) v(b9) v(b8) v(b7) v(b6) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0)
tran 20p 110.5n
wrdata loop.txt v(vdd) v(clk) v(clkc) v(rdy) v(ack) v(done) v(outp) v(outn) v(step) v(b9) v(b8) v(b7) v(b6) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0)
.endc
.end
