Sharloop bootstrap switch: block bench (Ron, tracking, stress, hold droop, power, loads)
.include ../cells/bootstrap.spice
* Prints: track_error_lsb (differential: |rise error| + |fall error| of a 1.0 V step, 4.2 ns of track, at
* CLKS falling; 1 LSB = 2.0 V/1024), track_rise_mv, track_fall_mv; hold_droop_lsb (VTOP 19 ns after CLKS falls
* against VTOP at CLKS falling, one side), hold_inject_lsb, hold_leak_lsb, hold_inject_vin1_lsb,
* hold_inject_vin0_lsb, hold_inject_spread_lsb; idd_hold_na (VDD current 14 to 20 ns into a hold, the
* power-down state, one switch); power_uw (VDD, one switch, two whole periods at 40 MS/s); cclks_ff (charge
* drawn from CLKS on a rising edge over vdd); cvtop_ff (switch capacitance at VTOP in hold); ron_max_ohm,
* ron_min_ohm, ron_vin0_ohm, ron_vin1_ohm (VIN 0 to 1.0 V); sample_delay_vin1_ps, sample_delay_vin0_ps
* (CLKS falling, 50 %, to the switch gate off: V(vg) - min(VIN, VTOP) below MS's own threshold, the later of
* the two holds at each input); stress_<device>_v for every device of xm, stress_gds_v (the worst of them, the
* figure of row bootstrap_stress) and stress_v (every pair, bulk pairs of inverted nmos included).

* ---------------------------------------------------------------------------------------------------------
* DUT 1 (xm): the switch with the array load, driven through a 1.0 V step in both directions.
* CLKS high for 4.2 ns of each 25 ns (the track left at slow and cold), edges 40 ps.
* Cycle k: CLKS rises at 2 + 25k ns, falls at 6.2 + 25k ns.
*   k=0: VTOP 0 -> VIN 1.0 (rise)   hold: VIN goes to 0 (droop with VTOP 1.0, VIN 0)
*   k=1: VTOP 1 -> VIN 0   (fall)   hold: VIN goes to 1.0 (droop with VTOP 0, VIN 1.0)
*   k=2: rise again, k=3: fall again (boost capacitor in its cycled state)
* ---------------------------------------------------------------------------------------------------------
vdd1 vdd1 0 {vdd}
vclk1 clks1 0 pulse(0 {vdd} 1.98n 40p 40p 4.16n 25n)
vin1 vin1 0 pwl(0 0 1n 0 1.1n 1.0 10n 1.0 10.1n 0 35n 0 35.1n 1.0 60n 1.0 60.1n 0 85n 0)
xm vin1 top1 clks1 vdd1 0 sharloop_bootstrap
carr1 top1 0 1.09p
cpar1 top1 0 30f

* ---------------------------------------------------------------------------------------------------------
* DUTs 2 and 3 (xrp, xrn): on-resistance. One long track phase; VIN ramps 0 -> 1.0 V over 60 ns; +20 uA
* into one top plate, -20 uA into the other. Ron = (V(topp) - V(topn)) / 40 uA; the ramp lag cancels.
* DUT 4 (xc): hold, VIN at 0.5 V, VTOP driven by a ramp: the switch's capacitance at VTOP from its current.
* ---------------------------------------------------------------------------------------------------------
vdd2 vdd2 0 {vdd}
vclk2 clks2 0 pwl(0 0 2n 0 2.04n {vdd})
vin2 vin2 0 pwl(0 0 10n 0 70n 1.0)
xrp vin2 rtp clks2 vdd2 0 sharloop_bootstrap
xrn vin2 rtn clks2 vdd2 0 sharloop_bootstrap
crp rtp 0 1.12p
crn rtn 0 1.12p
irp 0 rtp pwl(0 0 3n 0 4n 20u)
irn rtn 0 pwl(0 0 3n 0 4n 20u)
vinc vinc 0 0.5
vtc vtc 0 pwl(0 0.2 20n 0.2 30n 0.8)
xc vinc vtc 0 vdd2 0 sharloop_bootstrap

* the supply as a vector for the control block
.csparam vdd={vdd}

.control
set num_threads=1
save top1 vin1 clks1 i(vdd1) i(vclk1) rtp rtn vin2 i(vtc) vdd1
+ xm.vg xm.ct xm.cb xm.x xm.n1 xm.clkb xm.clk2 xm.d1 xm.d2 xm.clkbd
* the threshold of each nmos of xm at its bias, for the stress figure's inversion test
+ @n.xm.xms.nsg13_lv_nmos[vth] @n.xm.xmi.nsg13_lv_nmos[vth] @n.xm.xmxn1.nsg13_lv_nmos[vth]
+ @n.xm.xmxn2.nsg13_lv_nmos[vth] @n.xm.xmcn.nsg13_lv_nmos[vth] @n.xm.xmd1.nsg13_lv_nmos[vth]
+ @n.xm.xmd2.nsg13_lv_nmos[vth] @n.xm.xmi1n.nsg13_lv_nmos[vth] @n.xm.xmi2n.nsg13_lv_nmos[vth]
+ @n.xm.xmi3n.nsg13_lv_nmos[vth] @n.xm.xmc1.nsg13_lv_nmos[vth] @n.xm.xmi4n.nsg13_lv_nmos[vth]
+ @n.xm.xmi5n.nsg13_lv_nmos[vth]
tran 2p 82n
* ---- tracking: error at CLKS falling (50 %), both directions, two cycles each
let lsb = 2.0/1024
meas tran tf0 when v(clks1)={vdd/2} fall=1
meas tran tf1 when v(clks1)={vdd/2} fall=2
meas tran tf2 when v(clks1)={vdd/2} fall=3
meas tran tf3 when v(clks1)={vdd/2} fall=4
meas tran vt0 find v(top1) when v(clks1)={vdd/2} fall=1
meas tran vt1 find v(top1) when v(clks1)={vdd/2} fall=2
meas tran vt2 find v(top1) when v(clks1)={vdd/2} fall=3
meas tran vt3 find v(top1) when v(clks1)={vdd/2} fall=4
meas tran vi0 find v(vin1) when v(clks1)={vdd/2} fall=1
meas tran vi1 find v(vin1) when v(clks1)={vdd/2} fall=2
meas tran vi2 find v(vin1) when v(clks1)={vdd/2} fall=3
meas tran vi3 find v(vin1) when v(clks1)={vdd/2} fall=4
let erise = max(abs(vi0 - vt0), abs(vi2 - vt2))
let efall = max(abs(vi1 - vt1), abs(vi3 - vt3))
* a P/N pair steps in opposite directions: the differential error is the sum of the two
let trk = (erise + efall)/lsb
let erise_mv = erise*1e3
let efall_mv = efall*1e3
echo "track_rise_mv = $&erise_mv"
echo "track_fall_mv = $&efall_mv"
echo "track_error_lsb = $&trk"
* ---- hold: VTOP 19 ns after CLKS falling against VTOP at CLKS falling (injection, feedthrough, leakage)
meas tran vh0 find v(top1) at=25.2n
meas tran vh1 find v(top1) at=50.2n
meas tran vj0 find v(top1) at=7.2n
meas tran vj1 find v(top1) at=32.2n
let droop = max(abs(vh0 - vt0), abs(vh1 - vt1))/lsb
let inj = max(abs(vj0 - vt0), abs(vj1 - vt1))/lsb
let leak = max(abs(vh0 - vj0), abs(vh1 - vj1))/lsb
echo "hold_droop_lsb = $&droop"
echo "hold_inject_lsb = $&inj"
echo "hold_leak_lsb = $&leak"
* signed injection at VIN = 1.0 and 0: their difference is what a P/N pair does not cancel
let inj1 = (vj0 - vt0)/lsb
let inj0 = (vj1 - vt1)/lsb
let injd = abs(inj1 - inj0)
echo "hold_inject_vin1_lsb = $&inj1"
echo "hold_inject_vin0_lsb = $&inj0"
echo "hold_inject_spread_lsb = $&injd"
* ---- supply current in a settled hold (power-down is the same state: CLKS low), VIN 0, VTOP 1.0
meas tran ihold avg i(vdd1) from=20n to=26n
let ihna = -ihold*1e9
echo "idd_hold_na = $&ihna"
* ---- power: VDD of one switch over two whole periods from a CLKS rise (both step directions)
meas tran qdd integ i(vdd1) from=1.98n to=51.98n
let pw = -qdd/50n*vdd*1e6
echo "power_uw = $&pw"
* ---- CLKS input capacitance: charge drawn from the clock source on the first rising edge
meas tran qck integ i(vclk1) from=1.9n to=2.6n
let cck = -qck/vdd*1e15
echo "cclks_ff = $&cck"
* ---- capacitance at VTOP in hold (junction plus overlap), from the ramp current, VTOP 0.3 to 0.7 V
meas tran ict avg i(vtc) from=21.7n to=28.3n
let cvt = -ict/(0.6/10n)*1e15
echo "cvtop_ff = $&cvt"
* ---- on-resistance over VIN 0 to 1.0 V
let ron = (v(rtp) - v(rtn))/40u
meas tran ronmax max ron from=8n to=80n
meas tran ronmin min ron from=8n to=80n
meas tran ron0 find ron at=9n
meas tran ron1 find ron at=80n
echo "ron_max_ohm = $&ronmax"
echo "ron_min_ohm = $&ronmin"
echo "ron_vin0_ohm = $&ron0"
echo "ron_vin1_ohm = $&ron1"
* ---- sampling instant: CLKS falling (50 %) to the gate off, V(vg) - min(VIN, VTOP) below MS's threshold
define vmx(a,b) (0.5*((a)+(b)+abs((a)-(b))))
define vmn(a,b) (0.5*((a)+(b)-abs((a)-(b))))
let ov = v(xm.vg) - vmn(v(vin1),v(top1)) - @n.xm.xms.nsg13_lv_nmos[vth]
meas tran toff0 when ov=0 fall=1
meas tran toff1 when ov=0 fall=2
meas tran toff2 when ov=0 fall=3
meas tran toff3 when ov=0 fall=4
* holds 0 and 2 start with VIN = 1.0 V, holds 1 and 3 with VIN = 0
let sd1 = vmx(toff0 - tf0, toff2 - tf2)*1e12
let sd0 = vmx(toff1 - tf1, toff3 - tf3)*1e12
echo "sample_delay_vin1_ps = $&sd1"
echo "sample_delay_vin0_ps = $&sd0"
* ---- stress: the largest voltage across two terminals of each device of xm, over the whole transient
* (xm goes through every event: track starts and hold starts of full-scale steps in both directions, and two
* holds with VIN and VTOP 1.0 V apart; the other instances only sit in a long track or a long hold).
* Per device, at each time point: the gate-drain, gate-source and drain-source voltages, and the voltages of
* gate, drain and source to the bulk. The bulk pairs of an nmos are left out while its channel is inverted,
* decided as V(g) - min(V(d), V(s)) > vth, with vth the threshold the kit's PSP model gives for that device
* at that bias (saved above): with an inversion layer under the gate the oxide sees VGS, not the voltage to
* the substrate. Everything else counts, the bulk pairs of an off nmos included. pmos bulks are their n-wells;
* capacitors and the isolated p-well (XISO: p-well to n-well, n-well to substrate) count as two-terminal
* devices. Wire loads (cparasitic) stand for wiring over field oxide and are not devices.
* stress_<device>_v  that device's worst (measure also prints when)
* stress_gds_v       the worst device: the figure of row bootstrap_stress (max 1.65 V, design review L5)
* stress_v           every pair of every device, bulk pairs of inverted nmos included (the block's own
*                    check is this against VDD; it is not met, see the cell's notes)
* (device list from cells/bootstrap.spice; keep the two in step)
define gds3(d,g,s) vmx(vmx(abs((g)-(d)),abs((g)-(s))),abs((d)-(s)))
define blk3(d,g,s,b) vmx(vmx(abs((g)-(b)),abs((d)-(b))),abs((s)-(b)))
define inv(d,g,s,vt) (((g) - vmn(d,s)) gt (vt))
let vin = v(vin1)
let top = v(top1)
let clk = v(clks1)
let sup = v(vdd1)
let gnd = 0*v(vin1)
let vg = v(xm.vg)
let ct = v(xm.ct)
let cb = v(xm.cb)
let x = v(xm.x)
let n1 = v(xm.n1)
let clkb = v(xm.clkb)
let clk2 = v(xm.clk2)
let d1 = v(xm.d1)
let d2 = v(xm.d2)
let clkbd = v(xm.clkbd)
* nmos: s_ = d g s pairs, and the bulk pairs while not inverted; a_ = every pair
* MS    d VTOP  g vg    s VIN   b VSS
let t = @n.xm.xms.nsg13_lv_nmos[vth]
let s_ms = vmx(gds3(top,vg,vin), (1 - inv(top,vg,vin,t))*blk3(top,vg,vin,gnd))
let a_ms = vmx(gds3(top,vg,vin), blk3(top,vg,vin,gnd))
* MI    d cb    g vg    s VIN   b VSS
let t = @n.xm.xmi.nsg13_lv_nmos[vth]
let s_mi = vmx(gds3(cb,vg,vin), (1 - inv(cb,vg,vin,t))*blk3(cb,vg,vin,gnd))
let a_mi = vmx(gds3(cb,vg,vin), blk3(cb,vg,vin,gnd))
* MXN1  d X     g vg    s cb    b VSS
let t = @n.xm.xmxn1.nsg13_lv_nmos[vth]
let s_mxn1 = vmx(gds3(x,vg,cb), (1 - inv(x,vg,cb,t))*blk3(x,vg,cb,gnd))
let a_mxn1 = vmx(gds3(x,vg,cb), blk3(x,vg,cb,gnd))
* MXN2  d X     g clk2  s cb    b VSS
let t = @n.xm.xmxn2.nsg13_lv_nmos[vth]
let s_mxn2 = vmx(gds3(x,clk2,cb), (1 - inv(x,clk2,cb,t))*blk3(x,clk2,cb,gnd))
let a_mxn2 = vmx(gds3(x,clk2,cb), blk3(x,clk2,cb,gnd))
* MCN   d cb    g clkbd s VSS   b VSS
let t = @n.xm.xmcn.nsg13_lv_nmos[vth]
let s_mcn = vmx(gds3(cb,clkbd,gnd), (1 - inv(cb,clkbd,gnd,t))*blk3(cb,clkbd,gnd,gnd))
let a_mcn = vmx(gds3(cb,clkbd,gnd), blk3(cb,clkbd,gnd,gnd))
* MD1   d vg    g VDD   s n1    b n1 (isolated p-well)
let t = @n.xm.xmd1.nsg13_lv_nmos[vth]
let s_md1 = vmx(gds3(vg,sup,n1), (1 - inv(vg,sup,n1,t))*blk3(vg,sup,n1,n1))
let a_md1 = vmx(gds3(vg,sup,n1), blk3(vg,sup,n1,n1))
* MD2   d n1    g clkb  s VSS   b VSS
let t = @n.xm.xmd2.nsg13_lv_nmos[vth]
let s_md2 = vmx(gds3(n1,clkb,gnd), (1 - inv(n1,clkb,gnd,t))*blk3(n1,clkb,gnd,gnd))
let a_md2 = vmx(gds3(n1,clkb,gnd), blk3(n1,clkb,gnd,gnd))
* MI1N  d clkb  g CLKS  s VSS   b VSS
let t = @n.xm.xmi1n.nsg13_lv_nmos[vth]
let s_mi1n = vmx(gds3(clkb,clk,gnd), (1 - inv(clkb,clk,gnd,t))*blk3(clkb,clk,gnd,gnd))
let a_mi1n = vmx(gds3(clkb,clk,gnd), blk3(clkb,clk,gnd,gnd))
* MI2N  d clk2  g clkb  s VSS   b VSS
let t = @n.xm.xmi2n.nsg13_lv_nmos[vth]
let s_mi2n = vmx(gds3(clk2,clkb,gnd), (1 - inv(clk2,clkb,gnd,t))*blk3(clk2,clkb,gnd,gnd))
let a_mi2n = vmx(gds3(clk2,clkb,gnd), blk3(clk2,clkb,gnd,gnd))
* MI3N  d d1    g clk2  s VSS   b VSS
let t = @n.xm.xmi3n.nsg13_lv_nmos[vth]
let s_mi3n = vmx(gds3(d1,clk2,gnd), (1 - inv(d1,clk2,gnd,t))*blk3(d1,clk2,gnd,gnd))
let a_mi3n = vmx(gds3(d1,clk2,gnd), blk3(d1,clk2,gnd,gnd))
* MC1   d VSS   g d1    s VSS   b VSS
let t = @n.xm.xmc1.nsg13_lv_nmos[vth]
let s_mc1 = vmx(gds3(gnd,d1,gnd), (1 - inv(gnd,d1,gnd,t))*blk3(gnd,d1,gnd,gnd))
let a_mc1 = vmx(gds3(gnd,d1,gnd), blk3(gnd,d1,gnd,gnd))
* MI4N  d d2    g d1    s VSS   b VSS
let t = @n.xm.xmi4n.nsg13_lv_nmos[vth]
let s_mi4n = vmx(gds3(d2,d1,gnd), (1 - inv(d2,d1,gnd,t))*blk3(d2,d1,gnd,gnd))
let a_mi4n = vmx(gds3(d2,d1,gnd), blk3(d2,d1,gnd,gnd))
* MI5N  d clkbd g d2    s VSS   b VSS
let t = @n.xm.xmi5n.nsg13_lv_nmos[vth]
let s_mi5n = vmx(gds3(clkbd,d2,gnd), (1 - inv(clkbd,d2,gnd,t))*blk3(clkbd,d2,gnd,gnd))
let a_mi5n = vmx(gds3(clkbd,d2,gnd), blk3(clkbd,d2,gnd,gnd))
* pmos: every pair, the n-well included
* MT    d vg    g X     s ct    b ct
let s_mt = vmx(gds3(vg,x,ct), blk3(vg,x,ct,ct))
* MXU   d X     g CLKS  s VDD   b VDD
let s_mxu = vmx(gds3(x,clk,sup), blk3(x,clk,sup,sup))
* MCP   d VDD   g vg    s ct    b ct
let s_mcp = vmx(gds3(sup,vg,ct), blk3(sup,vg,ct,ct))
* MDP   d n1    g clkb  s VDD   b VDD
let s_mdp = vmx(gds3(n1,clkb,sup), blk3(n1,clkb,sup,sup))
* MI1P  d clkb  g CLKS  s VDD   b VDD
let s_mi1p = vmx(gds3(clkb,clk,sup), blk3(clkb,clk,sup,sup))
* MI2P  d clk2  g clkb  s VDD   b VDD
let s_mi2p = vmx(gds3(clk2,clkb,sup), blk3(clk2,clkb,sup,sup))
* MI3P  d d1    g clk2  s VDD   b VDD
let s_mi3p = vmx(gds3(d1,clk2,sup), blk3(d1,clk2,sup,sup))
* MI4P  d d2    g d1    s VDD   b VDD
let s_mi4p = vmx(gds3(d2,d1,sup), blk3(d2,d1,sup,sup))
* MI5P  d clkbd g d2    s VDD   b VDD
let s_mi5p = vmx(gds3(clkbd,d2,sup), blk3(clkbd,d2,sup,sup))
* two-terminal devices: XCB (ct, cb), XCX (X, cb), XISO (p-well n1 to n-well VDD, n-well VDD to substrate)
let s_xcb = abs(ct - cb)
let s_xcx = abs(x - cb)
let s_xiso = vmx(abs(sup - n1), abs(sup))
let sgds = 0
let sall = 0
foreach dev ms mi mxn1 mxn2 mcn md1 md2 mi1n mi2n mi3n mc1 mi4n mi5n
  meas tran stress_{$dev}_v max s_{$dev}
  let sgds = vmx(sgds, stress_{$dev}_v)
  let sall = vmx(sall, vecmax(a_{$dev}))
end
foreach dev mt mxu mcp mdp mi1p mi2p mi3p mi4p mi5p xcb xcx xiso
  meas tran stress_{$dev}_v max s_{$dev}
  let sgds = vmx(sgds, stress_{$dev}_v)
  let sall = vmx(sall, stress_{$dev}_v)
end
echo "stress_gds_v = $&sgds"
echo "stress_v = $&sall"
.endc
.end
