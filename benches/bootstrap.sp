Sharloop bootstrap switch: block bench (Ron, tracking, stress, hold droop, power, loads)
.include ../cells/bootstrap.spice
* Prints: track_error_lsb (differential: |rise error| + |fall error| of a 1.0 V step, 4.2 ns of track, at
* CLKS falling; 1 LSB = 2.0 V/1024), track_rise_mv, track_fall_mv; hold_droop_lsb (VTOP 19 ns after CLKS falls
* against VTOP at CLKS falling, one side), hold_inject_lsb, hold_leak_lsb, hold_inject_vin1_lsb,
* hold_inject_vin0_lsb, hold_inject_spread_lsb; idd_hold_na (VDD current 14 to 20 ns into a hold, the
* power-down state, one switch); power_uw (VDD, one switch, two whole periods at 40 MS/s); cclks_ff (charge
* drawn from CLKS on a rising edge over vdd); cvtop_ff (switch capacitance at VTOP in hold); ron_max_ohm,
* ron_min_ohm, ron_vin0_ohm, ron_vin1_ohm (VIN 0 to 1.0 V); stress_v, stress_gds_v, stress_bulk_v.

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
+ xm.x xm.cb xm.clk2 xm.clkb xm.clkbd xm.ct xm.n1 xm.vg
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
* ---- stress: worst voltage across any two terminals of any device of xm over the transient
* stress_v      every pair, the strict figure (compare with vdd)
* stress_gds_v  gate-source, gate-drain, drain-source, pmos terminals to their n-well, capacitors
* stress_bulk_v nmos terminals to the p-substrate bulk (gate-bulk of an inverted device, junctions)
* (pair list written from the cell's device list; keep it in step with cells/bootstrap.spice)
let sgds = 0
let sbulk = 0
* gate-source, gate-drain, drain-source of every device; pmos terminals to their n-well; the capacitors
let sgds = max(sgds, vecmax(abs(v(clks1) - v(vdd1))))
let sgds = max(sgds, vecmax(abs(v(clks1))))
let sgds = max(sgds, vecmax(abs(v(clks1) - v(xm.x))))
let sgds = max(sgds, vecmax(abs(v(clks1) - v(xm.clkb))))
let sgds = max(sgds, vecmax(abs(v(vdd1) - v(xm.x))))
let sgds = max(sgds, vecmax(abs(v(vdd1) - v(xm.clk2))))
let sgds = max(sgds, vecmax(abs(v(vdd1) - v(xm.clkb))))
let sgds = max(sgds, vecmax(abs(v(vdd1) - v(xm.clkbd))))
let sgds = max(sgds, vecmax(abs(v(vdd1) - v(xm.ct))))
let sgds = max(sgds, vecmax(abs(v(vdd1) - v(xm.n1))))
let sgds = max(sgds, vecmax(abs(v(vdd1) - v(xm.vg))))
let sgds = max(sgds, vecmax(abs(v(vin1) - v(top1))))
let sgds = max(sgds, vecmax(abs(v(vin1) - v(xm.cb))))
let sgds = max(sgds, vecmax(abs(v(vin1) - v(xm.vg))))
let sgds = max(sgds, vecmax(abs(v(xm.cb))))
let sgds = max(sgds, vecmax(abs(v(xm.clk2))))
let sgds = max(sgds, vecmax(abs(v(xm.clkb))))
let sgds = max(sgds, vecmax(abs(v(xm.clkbd))))
let sgds = max(sgds, vecmax(abs(v(xm.n1))))
let sgds = max(sgds, vecmax(abs(v(top1) - v(xm.vg))))
let sgds = max(sgds, vecmax(abs(v(xm.x) - v(xm.cb))))
let sgds = max(sgds, vecmax(abs(v(xm.x) - v(xm.clk2))))
let sgds = max(sgds, vecmax(abs(v(xm.x) - v(xm.ct))))
let sgds = max(sgds, vecmax(abs(v(xm.x) - v(xm.vg))))
let sgds = max(sgds, vecmax(abs(v(xm.cb) - v(xm.clk2))))
let sgds = max(sgds, vecmax(abs(v(xm.cb) - v(xm.clkbd))))
let sgds = max(sgds, vecmax(abs(v(xm.cb) - v(xm.ct))))
let sgds = max(sgds, vecmax(abs(v(xm.cb) - v(xm.vg))))
let sgds = max(sgds, vecmax(abs(v(xm.clk2) - v(xm.clkb))))
let sgds = max(sgds, vecmax(abs(v(xm.clk2) - v(xm.clkbd))))
let sgds = max(sgds, vecmax(abs(v(xm.clkb) - v(xm.n1))))
let sgds = max(sgds, vecmax(abs(v(xm.ct) - v(xm.vg))))
let sgds = max(sgds, vecmax(abs(v(xm.n1) - v(xm.vg))))
* terminals of the nmos to their bulk, the p-substrate (VSS)
let sbulk = max(sbulk, vecmax(abs(v(vdd1))))
let sbulk = max(sbulk, vecmax(abs(v(vin1))))
let sbulk = max(sbulk, vecmax(abs(v(top1))))
let sbulk = max(sbulk, vecmax(abs(v(xm.x))))
let sbulk = max(sbulk, vecmax(abs(v(xm.vg))))
let strict = max(sgds, sbulk)
echo "stress_v = $&strict"
echo "stress_gds_v = $&sgds"
echo "stress_bulk_v = $&sbulk"
.endc
.end
