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
* The same search is then repeated with each step preceded by a decision at +10 mV and 0.46 ns of
* reset, in which the plates are sampled again onto the searched value (as in the channel, where every
* decision follows a decision or the track phase):
*   offset_seq_cm0_mv, offset_seq_cm025_mv, offset_seq_cm05_mv, offset_drift_seq_mv (as above)
* The row reads offset_drift_mv; offset_drift_seq_mv shows the comparator started from the state a
* preceding decision leaves (design notes: the two differ when a node keeps memory across the reset).
.include ../cells/comparator.spice

.param cmv=0.3 vdif=0 seq=0
.param tr=40p tstart=0.5n thigh=1.5n
.csparam vddp={vdd}
.csparam tseqp={seq*1.5n}

vdd vdd 0 {vdd}
* seq = 0: one decision from 0.5 ns; seq = 1: a decision from 0.5 ns (1.0 ns high), 0.46 ns of reset,
* then the measured decision, so the read time moves by 1.5 ns (tseq)
.param tseq={seq*1.5n}
vclk clkc 0 pwl(0 0 {tstart} 0 {tstart+tr} {vdd} {tstart+tr+seq*1n+(1-seq)*thigh} {vdd}
+ {tstart+2*tr+seq*1n+(1-seq)*thigh} 0 {tstart+2*tr+seq*1.46n+(1-seq)*(thigh+1n)} 0
+ {tstart+3*tr+seq*1.46n+(1-seq)*(thigh+1n)} {seq*vdd} {tstart+3*tr+seq*1.46n+thigh+(1-seq)*(thigh+1n)} {seq*vdd}
+ {tstart+4*tr+seq*1.46n+thigh+(1-seq)*(thigh+1n)} 0)

* Top-plate stand-ins: 1.09 pF a side to ground, sampled from ideal sources, switches open at 0.3 ns.
vsp srcp 0 pwl(0 {cmv + seq*10m + (1-seq)*vdif/2} 1.7n {cmv + seq*10m + (1-seq)*vdif/2} 1.71n {cmv + vdif/2})
vsn srcn 0 pwl(0 {cmv - seq*10m - (1-seq)*vdif/2} 1.7n {cmv - seq*10m - (1-seq)*vdif/2} 1.71n {cmv - vdif/2})
* switches open at 0.3 ns; with seq = 1 they close again from 1.75 to 1.85 ns, in the reset
vsmp smp 0 pwl(0 1 0.3n 1 0.31n 0 1.75n 0 1.76n {seq} 1.85n {seq} 1.86n 0)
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
let offs = vector(6)
let nund = 0
let vh = vddp/2
let sq = 0
while sq < 2
  alterparam seq = $&sq
  let tend = 1.95e-9 + sq*1.5e-9
  let tread = 1.94e-9 + sq*1.5e-9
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
      tran 4p $&tend
      let op = 0
      let on = 0
      meas tran op find v(outp) at=$&tread
      meas tran on find v(outn) at=$&tread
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
    let offs[3*sq+i] = (lo + hi)/2*1e3
    let i = i + 1
  end
  let sq = sq + 1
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
let q0 = offs[3]
let q1 = offs[4]
let q2 = offs[5]
let qmax = q0
let qmin = q0
if q1 > qmax
  let qmax = q1
end
if q2 > qmax
  let qmax = q2
end
if q1 < qmin
  let qmin = q1
end
if q2 < qmin
  let qmin = q2
end
let qdr = qmax - qmin
echo "offset_cm0_mv = $&o0"
echo "offset_cm025_mv = $&o1"
echo "offset_cm05_mv = $&o2"
echo "offset_drift_mv = $&odr"
echo "offset_undecided = $&nund"
echo "offset_seq_cm0_mv = $&q0"
echo "offset_seq_cm025_mv = $&q1"
echo "offset_seq_cm05_mv = $&q2"
echo "offset_drift_seq_mv = $&qdr"
.endc
.end
