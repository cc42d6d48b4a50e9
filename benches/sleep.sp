sleep: the channel in power-down with CLK running, average supply current
* Architecture, "Wake and power-down" and "Power budget"; specification row 5 (sleep_current, fast corner).
* EN is low from the start, so the operating point is the fully settled power-down state (issue case "The
* loop's supply may be gated ..."): every node has had all the time it needs. CLK then runs at 40 MS/s for
* five periods; the current from VDD and VREF together is averaged over the last four whole periods.
.include ../cells/channel.spice
VDD vdd 0 {vdd}
VREF vref 0 {vref}
VEN en 0 0
VCLK clk 0 PULSE(0 {vdd} 9.985n 30p 30p 5.97n 25n)
* inputs at the most negative and most positive levels, which maximise the off switches' leakage
VINP vinp 0 {vcm-0.475}
VINN vinn 0 {vcm+0.475}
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
save i(VDD) i(VREF) v(valid) v(xch.xcore.rst) v(xch.xcore.clks) v(xch.xcore.clkc)
tran 100p 135n
meas tran t_idd AVG i(VDD) FROM=35n TO=135n
meas tran t_iref AVG i(VREF) FROM=35n TO=135n
meas tran t_valid_max MAX v(valid) FROM=1n TO=135n
meas tran t_rst_min MIN v(xch.xcore.rst) FROM=1n TO=135n
meas tran t_clks_max MAX v(xch.xcore.clks) FROM=1n TO=135n
meas tran t_clkc_max MAX v(xch.xcore.clkc) FROM=1n TO=135n
let idd = -(t_idd + t_iref)*1e6
let iddv = -t_idd*1e6
let irefv = -t_iref*1e6
echo "idd_ua = $&idd"
echo "idd_vdd_ua = $&iddv"
echo "idd_vref_ua = $&irefv"
* power-down state held: VALID, CLKS and CLKC low, RST high throughout
echo "sleep_valid_max_v = $&t_valid_max"
echo "sleep_rst_min_v = $&t_rst_min"
echo "sleep_clks_max_v = $&t_clks_max"
echo "sleep_clkc_max_v = $&t_clkc_max"
.endc
.end
