power: the channel at 40 MS/s with a near-Nyquist sine at -1 dBFS, supply plus reference power
* Architecture, "Power budget"; specification row 6 (power, typical corner). fin = 31/64 x 40 MHz =
* 19.375 MHz, 0.891 V peak differential (-1 dBFS of the 2.0 Vpp full scale), common mode vcm. Power from VDD
* and VREF is averaged over eight whole periods after two to settle.
* Design review R3: the same run checks the retiming's capture. The post script, python3 -m measure.capture
* post, compares D after each rising CLK with B 1 ns before it and requires VALID (retime_errors).
.include ../cells/channel.spice
VDD vdd 0 {vdd}
VREF vref 0 {vref}
VEN en 0 PWL(0 0 3n 0 3.05n {vdd})
VCLK clk 0 PULSE(0 {vdd} 9.985n 30p 30p 5.97n 25n)
VINP vinp 0 SIN({vcm} 0.4456 19.375meg 0 0 0)
VINN vinn 0 SIN({vcm} -0.4456 19.375meg 0 0 0)
XCH vinp vinn vref clk en d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 valid b9 b8 b7 b6 b5 b4 b3 b2 b1 b0
+ done vdd 0 sharloop_channel
* 10 Gohm from each top plate to ground: it defines the operating point of the held plates (a floating
* 1.09 pF node with only leakage), and moves a held sample by under 1 uV over a conversion
RHP xch.xcore.topp 0 1e10
RHN xch.xcore.topn 0 1e10
* and the operating point starts them at the common mode (at the fast corner it failed without)
.ic v(xch.xcore.topp)={vcm} v(xch.xcore.topn)={vcm}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(VDD) i(VREF) v(done) v(vdd) v(vref) v(clk) v(valid) v(b9) v(b8) v(b7) v(b6) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
tran 100p 263n
wrdata power_capture.txt v(vdd) v(clk) v(valid) v(b9) v(b8) v(b7) v(b6) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
meas tran t_idd AVG i(VDD) FROM=60n TO=260n
meas tran t_iref AVG i(VREF) FROM=60n TO=260n
let p_vdd = -t_idd*v(vdd)[0]*1e3
let p_ref = -t_iref*v(vref)[0]*1e3
let total = p_vdd + p_ref
echo "total_mw = $&total"
echo "vdd_mw = $&p_vdd"
echo "vref_mw = $&p_ref"
.endc
.end
