Sharloop comparator block bench: delay, reset, energy, kickback and sign over input common mode
* One transient per (common mode, sign): 7 common modes 0 ... 0.55 V, +1 mV and -1 mV differential.
* Each run: the inputs are sampled onto 1.09 pF top-plate loads by ideal switches that open at
* 0.3 ns, CLKC rises at 0.5 ns (40 ps edges), stays high 2.5 ns, falls, and the run ends 0.7 ns later.
* Prints (worst over the runs unless named):
*   delay_ns        CLKC rise (50%) to the winning output crossing VDD/2, 1 mV, worst over common mode
*   delay_cm055_ns  the same at 0.55 V common mode (decision 1, design review R6)
*   reset_ns        CLKC fall (50%) to both outputs below VDD/10
*   energy_pj       VDD supply energy of one decision and its reset (CLKC driver not included)
*   clkc_energy_pj  energy drawn from the CLKC source over the same cycle (paid by the loop's driver)
*   kickback_lsb    differential top-plate change from before CLKC rise to 0.7 ns after CLKC fall
*   wrong_decisions count of runs where the expected output did not go high, or the other one did,
*                   or an output was not low in reset
.include ../cells/comparator.spice

.param cmv=0.3 pol=1
.param tr=40p tstart=0.5n thigh=2.5n
.param tfall={tstart+tr+thigh}

vdd vdd 0 {vdd}
* CLKC from an ideal source with 40 ps edges (the loop's driver gives 30 to 50 ps).
vclk clkc 0 pwl(0 0 {tstart} 0 {tstart+tr} {vdd} {tfall} {vdd} {tfall+tr} 0)

* Top-plate stand-ins: 1.09 pF a side to ground, sampled from ideal sources by switches that open
* before the comparison, as the bootstrapped switch does.
vsp srcp 0 {cmv + pol*0.5e-3}
vsn srcn 0 {cmv - pol*0.5e-3}
vsmp smp 0 pwl(0 1 0.3n 1 0.31n 0)
ssp srcp inp smp 0 swi
ssn srcn inn smp 0 swi
.model swi sw vt=0.5 vh=0.1 ron=10 roff=1e15
ctp inp 0 1.09p
ctn inn 0 1.09p

xdut inp inn clkc outp outn vdd 0 sharloop_comparator
* Register capture gates, ready detection and wiring: 20 fF a side.
xlp outp 0 cparasitic c=20f
xln outn 0 cparasitic c=20f

.control
set num_threads=1
save v(inp) v(inn) v(clkc) v(outp) v(outn) i(vdd) i(vclk)
let cms = vector(7)
let cms[0] = 0
let cms[1] = 0.1
let cms[2] = 0.2
let cms[3] = 0.3
let cms[4] = 0.4
let cms[5] = 0.5
let cms[6] = 0.55
let sg = vector(2)
let sg[0] = 1
let sg[1] = -1
let worst_d = 0
let d055 = 0
let worst_r = 0
let worst_e = 0
let worst_ec = 0
let worst_k = 0
let nwrong = 0
let nfail = 0
let vd = 1.2
let i = 0
while i < 7
  let j = 0
  while j < 2
    let cmnow = cms[i]
    let sgnow = sg[j]
    alterparam cmv = $&cmnow
    alterparam pol = $&sgnow
    reset
    tran 2p 3.74n
    let vdd_now = v(vdd)[0]
    let vh = vdd_now/2
    let vl = vdd_now/10
    let vd = vdd_now
    * CLKC edges at 50 %
    let t_cr = -1
    let t_cf = -1
    meas tran t_cr when v(clkc)=vh rise=1
    meas tran t_cf when v(clkc)=vh fall=1
    if sgnow > 0
      let vwin = v(outp)
      let vlose = v(outn)
    else
      let vwin = v(outn)
      let vlose = v(outp)
    end
    * decision: winner crosses VDD/2 after CLKC rise
    let t_dec = -1
    meas tran t_dec when vwin=vh rise=1
    * reset: winner falls below VDD/10 after CLKC fall
    let t_rst = -1
    meas tran t_rst when vwin=vl fall=1
    * loser never above VDD/2; both low before CLKC rises and at the end
    let lmax = 0
    meas tran lmax max vlose from=0 to=3.74n
    let w_pre = 0
    let w_end = 0
    let w_hi = 0
    meas tran w_pre find vwin at=0.45n
    meas tran w_end find vwin at=3.7n
    meas tran w_hi find vwin at=3.0n
    let l_end = 0
    meas tran l_end find vlose at=3.7n
    * kickback: top-plate differential before CLKC rise and 0.7 ns after its fall
    let kb0 = 0
    let kb1 = 0
    let vtop = v(inp)-v(inn)
    meas tran kb0 find vtop at=0.45n
    meas tran kb1 find vtop at=3.7n
    * energy of the cycle from VDD and from the CLKC source
    let e_vdd = 0
    let q_vdd = 0
    meas tran q_vdd integ i(vdd) from=0.45n to=3.7n
    let e_vdd = -q_vdd*vdd_now
    let pclk = -i(vclk)*v(clkc)
    let e_clk = 0
    meas tran e_clk integ pclk from=0.45n to=3.7n
    * bookkeeping; a missing event counts as a failure
    if t_cr < 0 or t_cf < 0 or t_dec < 0 or t_rst < 0
      let nfail = nfail + 1
      let nwrong = nwrong + 1
      echo "run cm=$&cmnow sign=$&sgnow: missing event (t_dec=$&t_dec t_rst=$&t_rst)"
    else
      let dly = t_dec - t_cr
      let rst = t_rst - t_cf
      if lmax > vh or w_pre > vl or w_end > vl or l_end > vl or w_hi < vh
        let nwrong = nwrong + 1
        echo "run cm=$&cmnow sign=$&sgnow: wrong (lose max $&lmax, win $&w_pre $&w_hi $&w_end)"
      end
      if dly > worst_d
        let worst_d = dly
      end
      if cmnow > 0.54 and dly > d055
        let d055 = dly
      end
      if rst > worst_r
        let worst_r = rst
      end
      let kb = abs(kb1 - kb0)
      if kb > worst_k
        let worst_k = kb
      end
      if e_vdd > worst_e
        let worst_e = e_vdd
      end
      if e_clk > worst_ec
        let worst_ec = e_clk
      end
      let dlyp = dly*1e12
      let rstp = rst*1e12
      let kbu = (kb1 - kb0)*1e6
      let efj = e_vdd*1e15
      echo "run cm=$&cmnow sign=$&sgnow: delay $&dlyp ps, reset $&rstp ps, kick $&kbu uV, energy $&efj fJ"
    end
    destroy all
    let j = j + 1
  end
  let i = i + 1
end
let delay_out = worst_d*1e9
let d055_out = d055*1e9
let reset_out = worst_r*1e9
let energy_out = worst_e*1e12
let eclk_out = worst_ec*1e12
let kick_out = worst_k/1.953m
echo "delay_ns = $&delay_out"
echo "delay_cm055_ns = $&d055_out"
echo "reset_ns = $&reset_out"
echo "energy_pj = $&energy_out"
echo "clkc_energy_pj = $&eclk_out"
echo "kickback_lsb = $&kick_out"
echo "wrong_decisions = $&nwrong"
.endc
.end
