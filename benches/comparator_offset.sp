Sharloop comparator offset bench: input-referred offset at top-plate common mode 0, 0.25 and 0.5 V
* At each common mode a binary search over the differential input (15 steps over +-150 mV, last step
* 9 uV) finds the trip point: the differential input (INP - INN) above which OUTP wins.  Each step is
* one decision from reset, as in the block bench: the inputs are sampled onto 1.09 pF top-plate loads by
* ideal switches that open at 0.3 ns, CLKC rises at 0.5 ns (40 ps edges) and stays high 1.5 ns; the
* decision is read 1.4 ns after CLKC rises.  A mismatch sample keeps its draw across alterparam/reset.
* Prints:
*   offset_cm0_mv, offset_cm025_mv, offset_cm05_mv  trip point at each common mode, mV
*   offset_drift_mv  largest minus smallest of the three
*   (an offset beyond +-150 mV reads as about +-150 mV)
*   offset_undecided count of steps where neither output was above VDD/2 when read (0 expected)
.include ../cells/comparator.spice

.param cmv=0.3 vdif=0
.param tr=40p tstart=0.5n thigh=1.5n
.csparam vddp={vdd}

vdd vdd 0 {vdd}
vclk clkc 0 pwl(0 0 {tstart} 0 {tstart+tr} {vdd} {tstart+tr+thigh} {vdd} {tstart+2*tr+thigh} 0)

* Top-plate stand-ins: 1.09 pF a side to ground, sampled from ideal sources, switches open at 0.3 ns.
vsp srcp 0 {cmv + vdif/2}
vsn srcn 0 {cmv - vdif/2}
vsmp smp 0 pwl(0 1 0.3n 1 0.31n 0)
ssp srcp inp smp 0 swi
ssn srcn inn smp 0 swi
.model swi sw vt=0.5 vh=0.1 ron=10 roff=1e15
ctp inp 0 1.09p
ctn inn 0 1.09p

xdut inp inn clkc outp outn vdd 0 sharloop_comparator
xlp outp 0 cparasitic c=20f
xln outn 0 cparasitic c=20f

.control
set num_threads=1
save v(outp) v(outn)
let cms = vector(3)
let cms[0] = 0
let cms[1] = 0.25
let cms[2] = 0.5
let offs = vector(3)
let nund = 0
let vh = vddp/2
let i = 0
while i < 3
  let cmnow = cms[i]
  alterparam cmv = $&cmnow
  let lo = -0.15
  let hi = 0.15
  let k = 0
  while k < 15
    let mid = (lo + hi)/2
    alterparam vdif = $&mid
    reset
    tran 4p 1.95n
    let op = 0
    let on = 0
    meas tran op find v(outp) at=1.94n
    meas tran on find v(outn) at=1.94n
    if op < vh and on < vh
      let nund = nund + 1
    end
    if op > on
      let hi = mid
    else
      let lo = mid
    end
    destroy all
    let k = k + 1
  end
  let offs[i] = (lo + hi)/2*1e3
  let i = i + 1
end
let o0 = offs[0]
let o1 = offs[1]
let o2 = offs[2]
let omax = o0
let omin = o0
if o1 > omax
  let omax = o1
end
if o2 > omax
  let omax = o2
end
if o1 < omin
  let omin = o1
end
if o2 < omin
  let omin = o2
end
let odr = omax - omin
echo "offset_cm0_mv = $&o0"
echo "offset_cm025_mv = $&o1"
echo "offset_cm05_mv = $&o2"
echo "offset_drift_mv = $&odr"
echo "offset_undecided = $&nund"
.endc
.end
