cdac block bench: one side's array with its drivers, step settling, reset, array capacitance, energy, leakage
* TOP is sampled to {vcm} through an ideal switch that opens before each conversion; D8..D0 are ideal
* 10 ps edges from VDD-level sources. Timeline (ns), 57 ns in all:
*   0 .. 27    nine cycles of 3 ns, one bit each (D8 first): the step taken with no other bit switched,
*              then reset with TOP floating. The D8 cycle is also the P side of mid-scale code 512.
*   27 .. 41.2 mid-scale code 512, N side: D7..D0 in turn, 1.6 ns apart (D8 not switched), reset.
*   41.2 .. 57 all nine bits in turn, 1.6 ns apart (each step with every higher bit switched), reset.
* Each cycle starts with 0.3 ns of sampling (switch closed, all D low, bottom plates at VREF).
* Figures:
*   settle_ns_8 .. settle_ns_0  D edge (50%) to TOP within 0.25 LSB (0.49 mV) of its final value (taken
*                               1.55 ns after the edge), worst over the cases above
*   settle_worst_margin_ns      least of allowance(k) - settle_ns_k, allowance 0.35 + 0.55 k/8 ns
*   reset_ns                    D fall (50%) to every bottom plate within 10 mV (1%) of VREF, worst reset
*   reset_fine_ns               the same to 0.49 mV (0.25 LSB), and TOP within 0.49 mV of its final value
*   carray_pf                   the 512 units seen from TOP (ac, 1 MHz, current returned through VREF)
*   ctop_pf                     all capacitance on TOP (array plus the cell's TOP wire load)
*   energy_pj                   VREF plus VDD energy of one side and one conversion of code 512, mean of the
*                               P and N sides, sampling to the end of the reset
*   energy_vref_pj, energy_vdd_pj  its two parts
*   bench_checks_failed         count of the bench's own checks that failed (a step with no settling crossing,
*                               a final value still moving, a reset not settled in its window); must be 0
*   cin_max_ff                  largest D input charge at a rising edge, over VDD
*   leak_ua, leak_vdd_ua, leak_vref_ua  power-down current (all D low) from VDD plus VREF, and its parts

.include ../cells/cdac.spice

vsdd vdd 0 {vdd}
vsref vref 0 {vref}
vsamp vin 0 dc {vcm} ac 1

* Ideal sampling switch: 10 ohm while swc = 1, 1e13 ohm at swc = 0 (a conductance linear in swc, so that
* the ac analysis sees it closed; ngspice's sw element is open in ac).
bsw vin top i = (v(vin) - v(top)) * (0.1 * v(swc) + 1e-13)

xdut top d8 d7 d6 d5 d4 d3 d2 d1 d0 vref vdd 0 sharloop_cdac

* D sources: 0/1 waveforms scaled to {vdd}.
vd8u d8u 0 pwl(0 0 0.395n 0 0.405n 1 1.995n 1 2.005n 0 41.595n 0 41.605n 1 55.995n 1 56.005n 0)
vd7u d7u 0 pwl(0 0 3.395n 0 3.405n 1 4.995n 1 5.005n 0 27.395n 0 27.405n 1 40.195n 1 40.205n 0 43.195n 0 43.205n 1 55.995n 1 56.005n 0)
vd6u d6u 0 pwl(0 0 6.395n 0 6.405n 1 7.995n 1 8.005n 0 28.995n 0 29.005n 1 40.195n 1 40.205n 0 44.795n 0 44.805n 1 55.995n 1 56.005n 0)
vd5u d5u 0 pwl(0 0 9.395n 0 9.405n 1 10.995n 1 11.005n 0 30.595n 0 30.605n 1 40.195n 1 40.205n 0 46.395n 0 46.405n 1 55.995n 1 56.005n 0)
vd4u d4u 0 pwl(0 0 12.395n 0 12.405n 1 13.995n 1 14.005n 0 32.195n 0 32.205n 1 40.195n 1 40.205n 0 47.995n 0 48.005n 1 55.995n 1 56.005n 0)
vd3u d3u 0 pwl(0 0 15.395n 0 15.405n 1 16.995n 1 17.005n 0 33.795n 0 33.805n 1 40.195n 1 40.205n 0 49.595n 0 49.605n 1 55.995n 1 56.005n 0)
vd2u d2u 0 pwl(0 0 18.395n 0 18.405n 1 19.995n 1 20.005n 0 35.395n 0 35.405n 1 40.195n 1 40.205n 0 51.195n 0 51.205n 1 55.995n 1 56.005n 0)
vd1u d1u 0 pwl(0 0 21.395n 0 21.405n 1 22.995n 1 23.005n 0 36.995n 0 37.005n 1 40.195n 1 40.205n 0 52.795n 0 52.805n 1 55.995n 1 56.005n 0)
vd0u d0u 0 pwl(0 0 24.395n 0 24.405n 1 25.995n 1 26.005n 0 38.595n 0 38.605n 1 40.195n 1 40.205n 0 54.395n 0 54.405n 1 55.995n 1 56.005n 0)
ed8 d8 0 d8u 0 {vdd}
ed7 d7 0 d7u 0 {vdd}
ed6 d6 0 d6u 0 {vdd}
ed5 d5 0 d5u 0 {vdd}
ed4 d4 0 d4u 0 {vdd}
ed3 d3 0 d3u 0 {vdd}
ed2 d2 0 d2u 0 {vdd}
ed1 d1 0 d1u 0 {vdd}
ed0 d0 0 d0u 0 {vdd}
vswc swc 0 pwl(0 1 0.295n 1 0.305n 0 2.995n 0 3.005n 1 3.295n 1 3.305n 0 5.995n 0 6.005n 1 6.295n 1 6.305n 0 8.995n 0 9.005n 1 9.295n 1 9.305n 0 11.995n 0 12.005n 1 12.295n 1 12.305n 0 14.995n 0 15.005n 1 15.295n 1 15.305n 0 17.995n 0 18.005n 1 18.295n 1 18.305n 0 20.995n 0 21.005n 1 21.295n 1 21.305n 0 23.995n 0 24.005n 1 24.295n 1 24.305n 0 26.995n 0 27.005n 1 27.295n 1 27.305n 0 41.195n 0 41.205n 1 41.495n 1 41.505n 0)

.control
set num_threads=1

* ---- power-down current: all D low, bottom plates at VREF (no latch in the cell: the op is the state) ----
op
let leak_vdd_m = -i(vsdd) * 1e6
let leak_vref_m = -i(vsref) * 1e6
let leak_m = leak_vdd_m + leak_vref_m
echo "leak_ua = $&leak_m"
echo "leak_vdd_ua = $&leak_vdd_m"
echo "leak_vref_ua = $&leak_vref_m"

* ---- array capacitance at 1 MHz from the same state ----
ac lin 1 1meg 1meg
let w1 = 2 * 3.141592653589793 * 1e6
let ctop_m = abs(imag(i(vsamp))) / w1 * 1e12
let carray_m = abs(imag(i(vsref))) / w1 * 1e12
echo "carray_pf = $&carray_m"
echo "ctop_pf = $&ctop_m"

* ---- transient ----
save v(top) v(xdut.b8) v(xdut.b7) v(xdut.b6) v(xdut.b5) v(xdut.b4) v(xdut.b3) v(xdut.b2) v(xdut.b1) v(xdut.b0)
+ i(vsdd) i(vsref) i(ed8) i(ed7) i(ed6) i(ed5) i(ed4) i(ed3) i(ed2) i(ed1) i(ed0)
tran 1p 57n 0 5p

* Steps: edge time, bit, case (0 none switched, 1 mid-scale N side, 2 all in turn).
compose tk values 0.4n 3.4n 6.4n 9.4n 12.4n 15.4n 18.4n 21.4n 24.4n 27.4n 29n 30.6n 32.2n 33.8n 35.4n 37n 38.6n 41.6n 43.2n 44.8n 46.4n 48n 49.6n 51.2n 52.8n 54.4n
compose bk values 8 7 6 5 4 3 2 1 0 7 6 5 4 3 2 1 0 8 7 6 5 4 3 2 1 0
compose ck values 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 2 2 2 2 2 2 2 2 2
let tol = 0.49e-3
let vr = @vsref[dc]
let vd = @vsdd[dc]
let sworst = vector(9) * 0
let bad = 0
let i = 0
while i < length(tk)
  let t1 = tk[i]
  let t2 = t1 + 1.55n
  let kb = bk[i]
  let ci = ck[i]
  meas tran vfin_m find v(top) at=$&t2
  meas tran vpre_m find v(top) at=$&t1
  let t3 = t2 - 0.1n
  meas tran vlate_m find v(top) at=$&t3
  if abs(vlate_m - vfin_m) > 0.1 * tol
    echo "check: step $&i (bit $&kb) still moving at its final-value time"
    let bad = bad + 1
  end
  let err = abs(v(top) - vfin_m) - tol
  let tl_m = -1
  if abs(vpre_m - vfin_m) > tol
    meas tran tl_m when err=0 cross=last from=$&t1 to=$&t2
  end
  if tl_m < t1
    echo "check: step $&i (bit $&kb) found no settling crossing"
    let bad = bad + 1
  end
  let s = (tl_m - t1) * 1e9
  echo "detail: bit $&kb case $&ci settle $&s ns, step $&vpre_m V to $&vfin_m V"
  if s > sworst[$&kb]
    let sworst[$&kb] = s
  end
  let i = i + 1
end

* Resets with TOP floating: every bottom plate within 10 mV (and 0.49 mV) of VREF, TOP within 0.49 mV.
compose tr values 2n 5n 8n 11n 14n 17n 20n 23n 26n 40.2n 56n
let rworst = 0
let rfine = 0
let j = 0
while j < length(tr)
  let t1 = tr[j]
  let t2 = t1 + 0.95n
  let inwin = (time ge t1) and (time le t2)
  let e1 = abs(v(xdut.b8) - vr) gt 10e-3
  let e1 = e1 or (abs(v(xdut.b7) - vr) gt 10e-3)
  let e1 = e1 or (abs(v(xdut.b6) - vr) gt 10e-3)
  let e1 = e1 or (abs(v(xdut.b5) - vr) gt 10e-3)
  let e1 = e1 or (abs(v(xdut.b4) - vr) gt 10e-3)
  let e1 = e1 or (abs(v(xdut.b3) - vr) gt 10e-3)
  let e1 = e1 or (abs(v(xdut.b2) - vr) gt 10e-3)
  let e1 = e1 or (abs(v(xdut.b1) - vr) gt 10e-3)
  let e1 = e1 or (abs(v(xdut.b0) - vr) gt 10e-3)
  let r1 = (vecmax(e1 * inwin * time) - t1) * 1e9
  meas tran vtop_m find v(top) at=$&t2
  let e2 = abs(v(top) - vtop_m) gt tol
  let e2 = e2 or (abs(v(xdut.b8) - vr) gt tol)
  let e2 = e2 or (abs(v(xdut.b7) - vr) gt tol)
  let e2 = e2 or (abs(v(xdut.b6) - vr) gt tol)
  let e2 = e2 or (abs(v(xdut.b5) - vr) gt tol)
  let e2 = e2 or (abs(v(xdut.b4) - vr) gt tol)
  let e2 = e2 or (abs(v(xdut.b3) - vr) gt tol)
  let e2 = e2 or (abs(v(xdut.b2) - vr) gt tol)
  let e2 = e2 or (abs(v(xdut.b1) - vr) gt tol)
  let e2 = e2 or (abs(v(xdut.b0) - vr) gt tol)
  let r2 = (vecmax(e2 * inwin * time) - t1) * 1e9
  if r1 < 0
    let r1 = 0
  end
  if r2 < 0
    let r2 = 0
  end
  if r2 > 0.9
    echo "check: reset $&j not settled to 0.49 mV within the 0.95 ns window"
    let bad = bad + 1
  end
  echo "detail: reset $&j at $&t1 s: 1% $&r1 ns, 0.25 LSB $&r2 ns"
  if r1 > rworst
    let rworst = r1
  end
  if r2 > rfine
    let rfine = r2
  end
  let j = j + 1
end

* Energy of code 512: P side = the D8 cycle (0..3 ns), N side = 27..41.2 ns.
meas tran qref_p integ i(vsref) from=0 to=3n
meas tran qdd_p integ i(vsdd) from=0 to=3n
meas tran qref_n integ i(vsref) from=27n to=41.2n
meas tran qdd_n integ i(vsdd) from=27n to=41.2n
let evref_m = -vr * (qref_p + qref_n) / 2 * 1e12
let evdd_m = -vd * (qdd_p + qdd_n) / 2 * 1e12
let energy_m = evref_m + evdd_m
let ep_m = -(vr * qref_p + vd * qdd_p) * 1e12
let en_m = -(vr * qref_n + vd * qdd_n) * 1e12
echo "detail: energy P side (D8) $&ep_m pJ, N side (D7..D0) $&en_m pJ"

* D input charge at each rising edge of the single-bit cycles, over VDD.
compose tin values 0.4n 3.4n 6.4n 9.4n 12.4n 15.4n 18.4n 21.4n 24.4n
meas tran q8 integ i(ed8) from=0.35n to=0.9n
meas tran q7 integ i(ed7) from=3.35n to=3.9n
meas tran q6 integ i(ed6) from=6.35n to=6.9n
meas tran q5 integ i(ed5) from=9.35n to=9.9n
meas tran q4 integ i(ed4) from=12.35n to=12.9n
meas tran q3 integ i(ed3) from=15.35n to=15.9n
meas tran q2 integ i(ed2) from=18.35n to=18.9n
meas tran q1 integ i(ed1) from=21.35n to=21.9n
meas tran q0 integ i(ed0) from=24.35n to=24.9n
let cin = abs(vector(9))
let cin[8] = abs(q8)
let cin[7] = abs(q7)
let cin[6] = abs(q6)
let cin[5] = abs(q5)
let cin[4] = abs(q4)
let cin[3] = abs(q3)
let cin[2] = abs(q2)
let cin[1] = abs(q1)
let cin[0] = abs(q0)
let cin = cin / vd * 1e15
echo "detail: D input charge over VDD, D0..D8: $&cin fF"
let cin_m = vecmax(cin)

* ---- figures ----
let s8 = sworst[8]
let s7 = sworst[7]
let s6 = sworst[6]
let s5 = sworst[5]
let s4 = sworst[4]
let s3 = sworst[3]
let s2 = sworst[2]
let s1 = sworst[1]
let s0 = sworst[0]
let margin = 1e9
let k = 0
while k < 9
  let allow = 0.35 + 0.55 * k / 8
  let mk = allow - sworst[k]
  if mk < margin
    let margin = mk
  end
  let k = k + 1
end
echo "settle_ns_8 = $&s8"
echo "settle_ns_7 = $&s7"
echo "settle_ns_6 = $&s6"
echo "settle_ns_5 = $&s5"
echo "settle_ns_4 = $&s4"
echo "settle_ns_3 = $&s3"
echo "settle_ns_2 = $&s2"
echo "settle_ns_1 = $&s1"
echo "settle_ns_0 = $&s0"
echo "settle_worst_margin_ns = $&margin"
echo "reset_ns = $&rworst"
echo "reset_fine_ns = $&rfine"
echo "energy_pj = $&energy_m"
echo "energy_vref_pj = $&evref_m"
echo "energy_vdd_pj = $&evdd_m"
echo "cin_max_ff = $&cin_m"
echo "bench_checks_failed = $&bad"
.endc
.end
