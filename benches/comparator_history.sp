Sharloop comparator history bench: a decision right after a large decision of either sign
* Each run: the inputs are sampled onto 1.09 pF top-plate loads at +20 mV or -20 mV (ideal switches
* open at 0.3 ns); decision 1 (CLKC high 1.0 ns from 0.5 ns, 40 ps edges); 0.46 ns of reset (CLKC 50 %
* to 50 %), in the middle of which the P-side plate is stepped through 0.1 pF so that decision 2 sees
* +0.6, +0.3, -0.3 or -0.6 mV; decision 2 (CLKC high 1.5 ns), read at its end.  The N-side plate has
* the same 0.1 pF to a quiet node, so both sides load the comparator alike.  Common mode 0, 0.25, 0.5 V;
* 2 x 4 x 3 = 24 runs.
* Prints:
*   history_wrong     runs where decision 1 or decision 2 is wrong (expected output not above VDD/2
*                     at the read, or the other output above VDD/2 at any time in that decision)
*   history_min_uv    smallest |top-plate differential| seen by decision 2, uV (from the plates)
.include ../cells/comparator.spice

.param cmv=0.3 pol1=1 v2=0.3e-3
.param tr=40p tstart=0.5n th1=1.0n trst=0.46n th2=1.5n
.param tf1={tstart+tr+th1}
.param tr2={tf1+trst}
.param tstep={tf1+trst/2}
.param cc=0.1p ctop=1.09p cin=17f
.csparam vddp={vdd}
.csparam tr2p={tr2}
.csparam tf1p={tf1}
.csparam tendp={tr2+tr+th2}

vdd vdd 0 {vdd}
vclk clkc 0 pwl(0 0 {tstart} 0 {tstart+tr} {vdd} {tf1} {vdd} {tf1+tr} 0 {tr2} 0 {tr2+tr} {vdd} {tr2+tr+th2} {vdd})

vsp srcp 0 {cmv + pol1*10e-3}
vsn srcn 0 {cmv - pol1*10e-3}
vsmp smp 0 pwl(0 1 0.3n 1 0.31n 0)
ssp srcp inp smp 0 swi
ssn srcn inn smp 0 swi
.model swi sw vt=0.5 vh=0.1 ron=10 roff=1e15
ctp inp 0 {ctop}
ctn inn 0 {ctop}
* Step of the P-side plate from the 20 mV of decision 1 to v2 (attenuation cc / (cc + ctop + cin)).
vstp stp 0 pwl(0 0 {tstep} 0 {tstep+tr} {(v2 - pol1*20e-3)*(cc+ctop+cin)/cc})
ccp stp inp {cc}
ccn 0 inn {cc}

xdut inp inn clkc outp outn vdd 0 sharloop_comparator
xlp outp 0 cparasitic c=20f
xln outn 0 cparasitic c=20f

.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn)
let cms = vector(3)
let cms[0] = 0
let cms[1] = 0.25
let cms[2] = 0.5
let v2s = vector(4)
let v2s[0] = 0.6e-3
let v2s[1] = 0.3e-3
let v2s[2] = -0.3e-3
let v2s[3] = -0.6e-3
let vh = vddp/2
let t1r = tf1p - 20p
let t2a = tr2p + 20p
let t2r = tendp - 20p
let nwrong = 0
let minuv = 1
let i = 0
while i < 3
  let cmnow = cms[i]
  alterparam cmv = $&cmnow
  let p = 0
  while p < 2
    let pol = 1 - 2*p
    alterparam pol1 = $&pol
    let j = 0
    while j < 4
      let v2now = v2s[j]
      alterparam v2 = $&v2now
      reset
      tran 4p $&tendp
      let vd = v(inp) - v(inn)
      let d2 = 0
      meas tran d2 find vd at=$&tr2p
      let p1 = 0
      let n1 = 0
      let p2 = 0
      let n2 = 0
      let p2max = 0
      let n2max = 0
      meas tran p1 find v(outp) at=$&t1r
      meas tran n1 find v(outn) at=$&t1r
      meas tran p2 find v(outp) at=$&t2r
      meas tran n2 find v(outn) at=$&t2r
      meas tran p2max max v(outp) from=$&t2a to=$&t2r
      meas tran n2max max v(outn) from=$&t2a to=$&t2r
      let bad = 0
      if pol > 0
        if p1 < vh or n1 > vh
          let bad = 1
        end
      else
        if n1 < vh or p1 > vh
          let bad = 1
        end
      end
      if v2now > 0
        if p2 < vh or n2max > vh
          let bad = 1
        end
      else
        if n2 < vh or p2max > vh
          let bad = 1
        end
      end
      let d2uv = d2*1e6
      if abs(d2) < minuv
        let minuv = abs(d2)
      end
      if bad > 0
        let nwrong = nwrong + 1
        echo "run cm=$&cmnow first=$&pol second=$&v2now: wrong (plates $&d2uv uV; first $&p1 $&n1, second $&p2 $&n2)"
      else
        echo "run cm=$&cmnow first=$&pol second=$&v2now: right (plates $&d2uv uV)"
      end
      destroy all
      let j = j + 1
    end
    let p = p + 1
  end
  let i = i + 1
end
let minuv_out = minuv*1e6
echo "history_wrong = $&nwrong"
echo "history_min_uv = $&minuv_out"
.endc
.end
