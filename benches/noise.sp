Sharloop comparator noise: .noise of stage 1 and stage 2 at their integrating operating points
* Method (architecture, "Benches", bench noise; design review L4), at each input common mode 0 ... 0.55 V:
* 1. Transient of instance xdut with 1 mV differential input (CLKC rising at 0.5 ns) at this corner.
*    Stage 1 (the preamplifier) integrates until the earlier of: the first stage-2 node xp/xn falling
*    to VDD/2 (stage 2 has decided) and the peak of |ap-an| (the pair leaving saturation; later
*    integration adds no signal).  vtrip is the mean preamplifier output (ap+an)/2 at that end, A1 the
*    preamplifier gain |ap-an|/1 mV there.  T1 is the 10 % to 100 % rise time of the mean output to
*    vtrip divided by 0.9 (the line through those points, so the tail start-up is not counted).
*    Stage 2 integrates from the mean of xp/xn falling 5 % below its start until the latch has
*    decided (|lp-ln| reaches 0.1 V, at tlat): T2 is that time; A1' = |ap-an|/1 mV at its middle
*    (the preamplifier gain that stage 2 integrates against); its operating point (the mean of ap/an,
*    of xp/xn, and the nodes fs, g, nw, which the clocks kick) is taken at its middle.
*    Ax, the gain from the input to the x nodes as the latch takes them, is found by perturbation, not
*    read from |xp-xn|: once the latch regenerates, the rising side (lp) couples back into its x node
*    through the release device's gate-drain capacitance, so |xp-xn| at tlat holds the latch's own
*    kickback and can pass through zero (0.5 at 0 V common mode, slow, where |xp-xn| had peaked at
*    8.7 mV per mV 60 ps before).  Two more transients at the same common mode: B with -1 mV, and C
*    with 0 V input and a differential charge put on xp/xn (iqx) after their precharge has opened,
*    as the x nodes' reset noise is.  At tlat, the latch's signal response is (dl_A - dl_B)/2 per
*    1 mV and its response to the x charge is dl_C - (dl_A + dl_B)/2 per dx0, the x difference that
*    charge made (C less the mean of A and B, 60 ps after the charge); Ax is their ratio (dl = lp-ln).
*    The mean of A and B removes the input-independent parts (clock kicks) from both.
* 2. .noise of xs1, a copy at the stage-1 mid-integration point: CLKC high, ap/an held at vtrip/2,
*    xp/xn at VDD, fs/g/nw at their values at the middle of the stage-1 window, each through 1 mH to a
*    DC source (noiseless; open at the analysis frequency, above about 100 MHz; shorted to 1 fH during
*    the transient, in which the copies take no part).  The outputs integrate
*    on their own capacitance, so the density referred to INP is white: S1 = inoise^2 at 1/(4 T1).
*    C1 (capacitance on ap) from an AC current into ap at the same point.
* 3. .noise of xs2, a copy at the stage-2 mid-integration point, with ap/an driven from ideal sources
*    through 1 nF (the stage-1 pair's own noise is shunted there and counted in step 2): output
*    v(xp,xn), input the source on ap, so S2 = inoise^2 is stage 2 referred to ap/an, at 1/(4 T2).
*    Cx (capacitance on xp) from an AC current into xp.
* 4. Referred to the input:  v_n^2 = S1/(2 T1) + 2kT/(C1 A1^2)
*                                  + S2/(2 T2)/A1'^2 + 2kT/(Cx Ax^2)
*    (white current noise integrated over each window against the integrated signal; the kT/C noise
*    frozen on ap/an and on xp/xn when their resets open, referred through the gain that follows).
*    noise_lsb = v_n / 1.953 mV, worst over common mode.  The latch is not counted.  (A1 for the
*    kT/C of ap/an stays |ap-an|/1 mV at the end of stage 1's window: the same perturbation on ap/an
*    gave 3.9 at 0 V, slow, against A1 = 3.0, so the bench keeps the larger term.)
* Prints: noise_lsb (worst), noise_cm_v (its common mode), tint_ns (T1 there), noise_stage2_lsb (the
* stage-2 part at that common mode), and per common mode the parts as lines for the designer.
* A meas that finds no event is an ngspice error (the run is void); the figure is not printed (an
* undefined vector is referenced) unless every common mode gave a sane T1, T2, vtrip and gains.
.include ../cells/comparator.spice

.param cmv=0.3 dvin=0 iqx=0
.param h1ap=0.2 h1fs=0 h1g=0.6 h1nw=1.0
.param h2ap=0.3 h2an=0.3 h2x=0.8 h2fs=0 h2g=0.6 h2nw=1.0
vdd vdd 0 {vdd}
* temperature as a node voltage (kelvin), for kT
btk tk 0 v=temper+273.15

* ---- transient copy ----------------------------------------------------------------------------
vclk clkc 0 pwl(0 0 0.5n 0 0.54n {vdd})
vtp tinp 0 {cmv+dvin/2}
vtn tinn 0 {cmv-dvin/2}
xdut tinp tinn clkc toutp toutn vdd 0 sharloop_comparator
xlp toutp 0 cparasitic c=20f
xln toutn 0 cparasitic c=20f
* differential charge onto the x nodes (run C): 0.4 uA for 15 ps from 0.56 ns, after CLKC has
* opened the precharge devices and before stage 2 draws current: about 1 mV on 11 fF
iqx xdut.xn xdut.xp pulse(0 {iqx} 0.56n 5p 5p 10p)

* ---- stage-1 noise copy at its mid-integration operating point --------------------------------
vn1p s1inp 0 dc {cmv} ac 1
vn1n s1inn 0 dc {cmv}
xs1 s1inp s1inn vdd s1outp s1outn vdd 0 sharloop_comparator
xs1lp s1outp 0 cparasitic c=20f
xs1ln s1outn 0 cparasitic c=20f
l1ap xs1.ap h1a 1m
l1an xs1.an h1a 1m
v1a h1a 0 {h1ap}
l1xp xs1.xp h1x 1m
l1xn xs1.xn h1x 1m
v1x h1x 0 {vdd}
l1fs xs1.fs h1f 1m
v1f h1f 0 {h1fs}
l1g xs1.g h1gg 1m
v1g h1gg 0 {h1g}
l1nw xs1.nw h1n 1m
v1n h1n 0 {h1nw}
* AC test current into ap for C1 (0 in .noise: a current source adds no noise)
iac1 0 xs1.ap dc 0 ac 0

* ---- stage-2 noise copy at its mid-integration operating point --------------------------------
vn2p s2inp 0 dc {cmv}
vn2n s2inn 0 dc {cmv}
xs2 s2inp s2inn vdd s2outp s2outn vdd 0 sharloop_comparator
xs2lp s2outp 0 cparasitic c=20f
xs2ln s2outn 0 cparasitic c=20f
l2ap xs2.ap h2a 1m
v2a h2a 0 {h2ap}
l2an xs2.an h2b 1m
v2b h2b 0 {h2an}
* the stage-2 input: ideal sources on ap/an through 1 F (AC drive; DC through the inductors)
va2p a2p 0 dc 0 ac 1
c2p a2p xs2.ap 1n
va2n a2n 0 dc 0
c2n a2n xs2.an 1n
l2xp xs2.xp h2x 1m
l2xn xs2.xn h2x 1m
v2x h2x 0 {h2x}
l2fs xs2.fs h2f 1m
v2f h2f 0 {h2fs}
l2g xs2.g h2gg 1m
v2g h2gg 0 {h2g}
l2nw xs2.nw h2n 1m
v2n h2n 0 {h2nw}
iac2 0 xs2.xp dc 0 ac 0

.control
set num_threads=1
save v(tk) v(clkc) v(xdut.ap) v(xdut.an) v(xdut.xp) v(xdut.xn) v(xdut.lp) v(xdut.ln) v(xdut.fs) v(xdut.g) v(xdut.nw)
let cms = vector(7)
let cms[0] = 0
let cms[1] = 0.1
let cms[2] = 0.2
let cms[3] = 0.3
let cms[4] = 0.4
let cms[5] = 0.5
let cms[6] = 0.55
let worst = 0
let worst_cm = -1
let worst_t = 0
let worst_s2 = 0
let nok = 0
let kb_keep = 0
let k_t1 = 0
let k_a1 = 0
let k_vtrip = 0
let k_f1 = 0
let k_g1 = 0
let k_w1 = 0
let k_t2 = 0
let k_a12 = 0
let k_ax = 0
let k_ap2 = 0
let k_x2 = 0
let k_f2 = 0
let k_g2 = 0
let k_w2 = 0
let k_c1 = 0
let k_cx = 0
let k_s1 = 0
let k_s2 = 0
let k_s1d = 0
let k_s2d = 0
let h = 0
let q_tl = 0
let q_la = 0
let q_lb = 0
let q_lc = 0
let q_xa = 0
let q_xb = 0
let q_xc = 0
let i = 0
while i < 7
  let cmnow = cms[i]
  alterparam cmv = $&cmnow
  * --- 1. windows, operating points and gains from one transient with 1 mV ---
  alterparam dvin = 1e-3
  reset
  * the noise copies' holds are shorts during the transient (they take no part in it)
  alter l1ap = 1e-15
  alter l1an = 1e-15
  alter l1xp = 1e-15
  alter l1xn = 1e-15
  alter l1fs = 1e-15
  alter l1g = 1e-15
  alter l1nw = 1e-15
  alter l2ap = 1e-15
  alter l2an = 1e-15
  alter l2xp = 1e-15
  alter l2xn = 1e-15
  alter l2fs = 1e-15
  alter l2g = 1e-15
  alter l2nw = 1e-15
  tran 1p 2n
  let vh = v(clkc)[length(v(clkc))-1]/2
  let kb_keep = 1.380649e-23*v(tk)[0]
  let vmean = (v(xdut.ap)+v(xdut.an))/2
  let vdiff = abs(v(xdut.ap)-v(xdut.an))
  let xmean = (v(xdut.xp)+v(xdut.xn))/2
  let xdiff = abs(v(xdut.xp)-v(xdut.xn))
  * the first x node at VDD/2: stage 2 has decided
  meas tran txp when v(xdut.xp)=vh fall=1
  meas tran txn when v(xdut.xn)=vh fall=1
  let tdec = txp
  if txn < txp
    let tdec = txn
  end
  * stage 1: the window ends at the peak of |ap-an| if that comes before the decision
  meas tran dpk max vdiff from=0.5n to=$&tdec
  let dlev = 0.999*dpk
  meas tran tpk when vdiff=dlev rise=1
  let tend = tdec
  if tpk < tdec
    let tend = tpk
  end
  meas tran vtrip find vmean at=$&tend
  meas tran dvg find vdiff at=$&tend
  let v10 = 0.1*vtrip
  meas tran t10 when vmean=v10 rise=1
  let t1 = (tend - t10)/0.9
  let a1 = dvg/1e-3
  let t1m = (tend + t10)/2
  meas tran f1 find v(xdut.fs) at=$&t1m
  meas tran g1 find v(xdut.g) at=$&t1m
  meas tran w1 find v(xdut.nw) at=$&t1m
  * stage 2: from the x mean 5 % below its start to the latch's decision (|lp-ln| at 0.1 V)
  let ldiff = abs(v(xdut.lp)-v(xdut.ln))
  meas tran tlat when ldiff=0.1 rise=1
  meas tran xmx max xmean from=0.5n to=$&tlat
  let x95 = 0.95*xmx
  meas tran t2s when xmean=x95 fall=1
  let t2 = tlat - t2s
  let t2m = (tlat + t2s)/2
  meas tran a2p find v(xdut.ap) at=$&t2m
  meas tran a2n find v(xdut.an) at=$&t2m
  meas tran x2m find xmean at=$&t2m
  meas tran f2 find v(xdut.fs) at=$&t2m
  meas tran g2 find v(xdut.g) at=$&t2m
  meas tran w2 find v(xdut.nw) at=$&t2m
  meas tran da2 find vdiff at=$&t2m
  let a12 = da2/1e-3
  * the latch difference at tlat and the x difference 60 ps after the charge time, run A
  let ldsg = v(xdut.lp)-v(xdut.ln)
  let xdsg = v(xdut.xp)-v(xdut.xn)
  meas tran la find ldsg at=$&tlat
  meas tran xa find xdsg at=0.62n
  let q_tl = tlat
  let q_la = la
  let q_xa = xa
  let k_t1 = t1
  let k_a1 = a1
  let k_vtrip = vtrip
  let k_f1 = f1
  let k_g1 = g1
  let k_w1 = w1
  let k_t2 = t2
  let k_a12 = a12
  let k_ap2 = (a2p + a2n)/2
  let k_x2 = x2m
  let k_f2 = f2
  let k_g2 = g2
  let k_w2 = w2
  destroy all
  * --- runs B (-1 mV) and C (0 V, charge on the x nodes): Ax by perturbation ---
  * B and C only need to reach tlat
  let tstop_bc = q_tl + 20e-12
  let r = 1
  while r < 3
    if r = 1
      alterparam dvin = -1e-3
      alterparam iqx = 0
    else
      alterparam dvin = 0
      alterparam iqx = 0.4u
    end
    reset
    alter l1ap = 1e-15
    alter l1an = 1e-15
    alter l1xp = 1e-15
    alter l1xn = 1e-15
    alter l1fs = 1e-15
    alter l1g = 1e-15
    alter l1nw = 1e-15
    alter l2ap = 1e-15
    alter l2an = 1e-15
    alter l2xp = 1e-15
    alter l2xn = 1e-15
    alter l2fs = 1e-15
    alter l2g = 1e-15
    alter l2nw = 1e-15
    tran 1p $&tstop_bc
    let ldsg = v(xdut.lp)-v(xdut.ln)
    let xdsg = v(xdut.xp)-v(xdut.xn)
    meas tran lr find ldsg at=$&q_tl
    meas tran xr find xdsg at=0.62n
    if r = 1
      let q_lb = lr
      let q_xb = xr
    else
      let q_lc = lr
      let q_xc = xr
    end
    destroy all
    let r = r + 1
  end
  alterparam iqx = 0
  let dx0 = q_xc - (q_xa + q_xb)/2
  let lsig = (q_la - q_lb)/2/1e-3
  let lx = (q_lc - (q_la + q_lb)/2)/dx0
  * a higher xp (dx0 > 0) lets ln win: lx < 0 where lsig > 0, so a sane Ax is positive
  let k_ax = -lsig/lx
  alterparam dvin = 0
  let h = k_vtrip/2
  alterparam h1ap = $&h
  alterparam h1fs = $&k_f1
  alterparam h1g = $&k_g1
  alterparam h1nw = $&k_w1
  alterparam h2ap = $&k_ap2
  alterparam h2an = $&k_ap2
  alterparam h2x = $&k_x2
  alterparam h2fs = $&k_f2
  alterparam h2g = $&k_g2
  alterparam h2nw = $&k_w2
  reset
  alter l1ap = 1e-3
  alter l1an = 1e-3
  alter l1xp = 1e-3
  alter l1xn = 1e-3
  alter l1fs = 1e-3
  alter l1g = 1e-3
  alter l1nw = 1e-3
  alter l2ap = 1e-3
  alter l2an = 1e-3
  alter l2xp = 1e-3
  alter l2xn = 1e-3
  alter l2fs = 1e-3
  alter l2g = 1e-3
  alter l2nw = 1e-3
  * --- C1 and Cx from AC currents ---
  alter iac1 ac = 1
  alter vn1p ac = 0
  alter va2p ac = 0
  ac lin 1 1g 1g
  let k_c1 = abs(imag(1/v(xs1.ap))/(2*pi*1e9))
  destroy all
  alter iac1 ac = 0
  alter iac2 ac = 1
  ac lin 1 1g 1g
  let k_cx = abs(imag(1/v(xs2.xp))/(2*pi*1e9))
  destroy all
  alter iac2 ac = 0
  alter vn1p ac = 1
  alter va2p ac = 1
  * --- 2. stage 1: .noise referred to INP ---
  let fev1 = 1/(4*k_t1)
  noise v(xs1.ap,xs1.an) vn1p lin 1 $&fev1 $&fev1
  let k_s1 = inoise_spectrum^2
  let k_s1d = inoise_spectrum*1e9
  destroy all
  * --- 3. stage 2: .noise referred to ap/an ---
  let fev2 = 1/(4*k_t2)
  noise v(xs2.xp,xs2.xn) va2p lin 1 $&fev2 $&fev2
  let k_s2 = inoise_spectrum^2
  let k_s2d = inoise_spectrum*1e9
  destroy all
  * --- 4. referred to the input ---
  let vn2_1 = k_s1/(2*k_t1)
  let vn2_r1 = 2*kb_keep/k_c1/k_a1^2
  let vn2_2 = k_s2/(2*k_t2)/k_a12^2
  let vn2_r2 = 2*kb_keep/k_cx/k_ax^2
  let vn = sqrt(vn2_1 + vn2_r1 + vn2_2 + vn2_r2)
  let lsb = vn/1.953e-3
  let l1 = sqrt(vn2_1)/1.953e-3
  let lr1 = sqrt(vn2_r1)/1.953e-3
  let l2 = sqrt(vn2_2)/1.953e-3
  let lr2 = sqrt(vn2_r2)/1.953e-3
  let l2all = sqrt(vn2_2 + vn2_r2)/1.953e-3
  let t1p = k_t1*1e12
  let t2p = k_t2*1e12
  let c1f = k_c1*1e15
  let cxf = k_cx*1e15
  echo "cm $&cmnow V: stage 1 T1 $&t1p ps, vtrip $&k_vtrip V, A1 $&k_a1, C1 $&c1f fF, S1^0.5 $&k_s1d nV/rtHz: integration $&l1 LSB, reset $&lr1 LSB; stage 2 T2 $&t2p ps, A1 at its middle $&k_a12, gain to x $&k_ax, Cx $&cxf fF, S2^0.5 $&k_s2d nV/rtHz at ap: integration $&l2 LSB, reset $&lr2 LSB (input-referred); total $&lsb LSB"
  if k_t1 > 0 and k_t2 > 0 and k_vtrip > 0.05 and k_a1 > 1 and k_a12 > 1 and k_ax > 1
    let nok = nok + 1
  end
  if lsb > worst
    let worst = lsb
    let worst_cm = cmnow
    let worst_t = k_t1
    let worst_s2 = l2all
  end
  let i = i + 1
end
if nok < 7
  echo "noise bench: a step failed ($&nok of 7 common modes good); no figure printed"
  let noise_out = not_defined_on_purpose
else
  let noise_out = worst
  let tint_out = worst_t*1e9
  echo "noise_lsb = $&noise_out"
  echo "noise_cm_v = $&worst_cm"
  echo "tint_ns = $&tint_out"
  echo "noise_stage2_lsb = $&worst_s2"
end
.endc
.end
