wake: the channel waking from power-down at three enable phases, and EN dropped across capture edges
* Architecture, "Wake and power-down"; specification row 4 (wake_first_code, wake_valid); design review R4
* and R9; issue case "Late bottom-plate return lifts the top plate well above VDD". The figures are printed by
* the bench's post script, python3 -m measure.wake post, from the waveforms written here.
*
* EN is low at the operating point, so the transient starts from the fully settled power-down state. CLK runs
* at 40 MS/s throughout (rising edges at 10 + 25k ns, track 6 ns). A constant input of +0.9 V differential
* (near full scale, where the top plate of the P side makes its largest excursion) is converted.
*   wake 1, just before a track edge: EN rises at 34.97 ns, 30 ps before the edge at 35 ns (R9: the bottom
*   plates of both arrays are probed at the sampling instant that ends this track phase)
*   EN falls at 134.9 ns, 100 ps before the capture edge at 135 ns (R4)
*   wake 2, mid-track: EN rises at 163 ns (track phase 160 to 166 ns)
*   EN falls at 235.3 ns, just after CLK rises at 235 ns (the top-plate case)
*   wake 3, mid-conversion: EN rises at 270 ns (conversion 266 to 285 ns)
.include ../cells/channel.spice
* KLU, not Sparse 1.3: on the drawn core at cold Sparse found no operating point (every node NaN after gmin
* and source stepping); KLU finds it after dynamic gmin stepping (Design failures, CI time and the benches'
* numerics, item 5).
.options klu
VDD vdd 0 {vdd}
VREF vref 0 {vref}
VEN en 0 PWL(0 0 34.97n 0 35.0n {vdd} 134.9n {vdd} 134.93n 0 163n 0 163.03n {vdd} 235.3n {vdd}
+ 235.33n 0 270n 0 270.03n {vdd})
VCLK clk 0 PULSE(0 {vdd} 9.985n 30p 30p 5.97n 25n)
VINP vinp 0 {vcm+0.45}
VINN vinn 0 {vcm-0.45}
XCH vinp vinn vref clk en d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 valid b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 done vdd 0
+ sharloop_channel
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
save v(vdd) v(clk) v(en) v(valid) v(done) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(xch.xcore.topp) v(xch.xcore.topn) v(vref) v(xch.xcore.xap.b8) v(xch.xcore.xap.b7) v(xch.xcore.xap.b6) v(xch.xcore.xap.b5) v(xch.xcore.xap.b4) v(xch.xcore.xap.b3) v(xch.xcore.xap.b2) v(xch.xcore.xap.b1) v(xch.xcore.xap.b0) v(xch.xcore.xan.b8) v(xch.xcore.xan.b7) v(xch.xcore.xan.b6) v(xch.xcore.xan.b5) v(xch.xcore.xan.b4) v(xch.xcore.xan.b3) v(xch.xcore.xan.b2) v(xch.xcore.xan.b1) v(xch.xcore.xan.b0)
tran 100p 340n
wrdata wake.txt v(vdd) v(clk) v(en) v(valid) v(done) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(xch.xcore.topp) v(xch.xcore.topn) v(vref) v(xch.xcore.xap.b8) v(xch.xcore.xap.b7) v(xch.xcore.xap.b6) v(xch.xcore.xap.b5) v(xch.xcore.xap.b4) v(xch.xcore.xap.b3) v(xch.xcore.xap.b2) v(xch.xcore.xap.b1) v(xch.xcore.xap.b0) v(xch.xcore.xan.b8) v(xch.xcore.xan.b7) v(xch.xcore.xan.b6) v(xch.xcore.xan.b5) v(xch.xcore.xan.b4) v(xch.xcore.xan.b3) v(xch.xcore.xan.b2) v(xch.xcore.xan.b1) v(xch.xcore.xan.b0)
.endc
.end
