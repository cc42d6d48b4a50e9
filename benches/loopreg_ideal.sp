loop and register with an ideal comparator and an ideal array (development bench)
.include ../cells/loop.spice
.include ../cells/sarreg.spice
.param vin_d = 0.3
.param tclk = 25n
VDD vdd 0 {vdd}
VCLK clk 0 PULSE(0 {vdd} 1n 30p 30p 6n {tclk})
VEN en 0 {vdd}
* ideal array: differential top plate from the sampled input and the switched bits
Bdiff vdiff 0 V = {vin_d} - 1.0/512*( 256*(v(dp8)-v(dn8)) + 128*(v(dp7)-v(dn7)) + 64*(v(dp6)-v(dn6))
+ + 32*(v(dp5)-v(dn5)) + 16*(v(dp4)-v(dn4)) + 8*(v(dp3)-v(dn3)) + 4*(v(dp2)-v(dn2)) + 2*(v(dp1)-v(dn1))
+ + (v(dp0)-v(dn0)) )/{vdd}
* ideal comparator: the decision is held from CLKC rising (track-and-hold of vdiff); 150 ps to decide,
* 60 ps to reset
Sth vdiff dec 0 clkc swth
.model swth SW(VT={-vdd/2} VH=0.01 RON=100 ROFF=1e12)
Cdec dec 0 10f
Bcp xp 0 V = {vdd} * (v(clkc) > {vdd/2}) * (v(dec) > 0)
Bcn xn 0 V = {vdd} * (v(clkc) > {vdd/2}) * (v(dec) <= 0)
Rxp xp xpf 1k
Cxp xpf 0 100f
Rxn xn xnf 1k
Cxn xnf 0 100f
Bop op 0 V = {vdd} * (v(xpf) > {vdd*0.8})
Bon on 0 V = {vdd} * (v(xnf) > {vdd*0.8})
Rop op outp 1k
Cop outp 0 20f
Ron on outn 1k
Con outn 0 20f
XL clk en outp outn ack done step clkc clks rdy rst vdd 0 sharloop_loop
XR outp outn rdy rst dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 ack done step vdd 0 sharloop_sarreg
.control
set num_threads=1
tran 50p 52n
let half = v(vdd)[0]/2
meas tran t_done WHEN v(done)=$&half RISE=2
meas tran t_clkf WHEN v(clk)=$&half FALL=2
let spare = (2*25n + 1n - t_done)*1e9
let conv = (t_done - t_clkf)*1e9
echo "conv_ns = $&conv"
echo "spare_ns = $&spare"
meas tran c9 FIND v(b9) AT=50.9n
meas tran c8 FIND v(b8) AT=50.9n
meas tran c7 FIND v(b7) AT=50.9n
meas tran c6 FIND v(b6) AT=50.9n
meas tran c5 FIND v(b5) AT=50.9n
meas tran c4 FIND v(b4) AT=50.9n
meas tran c3 FIND v(b3) AT=50.9n
meas tran c2 FIND v(b2) AT=50.9n
meas tran c1 FIND v(b1) AT=50.9n
meas tran c0 FIND v(b0) AT=50.9n
let code = 512*(c9 gt half)+256*(c8 gt half)+128*(c7 gt half)+64*(c6 gt half)+32*(c5 gt half)+16*(c4 gt half)+8*(c3 gt half)+4*(c2 gt half)+2*(c1 gt half)+(c0 gt half)
echo "code = $&code"
rusage
wrdata loopreg.txt v(clk) v(clkc) v(rdy) v(ack) v(rst) v(clks) v(done) v(outp) v(outn) v(step) v(xl.ckb) v(xl.fs) v(xl.ackd)
.endc
.end
