Sharloop comparator noise: .noise at the integrating operating point over 1/(2 T_int)
* Method (architecture, "Benches", bench noise), at each input common mode 0 ... 0.55 V:
* 1. Transient of instance xdut with 1 mV differential input (CLKC rising at 0.5 ns) at this
*    corner.  The integration ends at the earlier of: the first stage-2 node xp/xn falling to VDD/2
*    (the second stage has decided), and the peak of |ap-an| (the pair leaving saturation; later
*    integration adds no signal).  vtrip is the mean preamplifier output (ap+an)/2 at that end, A
*    the preamplifier gain |ap-an|/1 mV there.  T_int is the 10 % to 100 % rise time of the mean
*    output to vtrip divided by 0.9 (the line through those points, so the tail turn-on delay
*    after CLKC is not counted as integration).
* 2. .noise of instance xnz, a second copy at the mid-integration operating point: CLKC held high
*    (tail on), preamplifier outputs ap/an held at vtrip/2 and stage-2 nodes xp/xn held at VDD by
*    1 H inductors to DC sources (noiseless; open at the analysis frequencies, above about 5 MHz).
*    With the outputs integrating on their own capacitance, the input-referred density at INP is
*    white: S = inoise^2 (V^2/Hz), read at 1/(4 T_int), inside the white region and below the
*    bandwidth 1/(2 T_int).
* 3. v_n^2 = S / (2 T_int) (white current noise integrated over T_int against the integrated
*    signal current), plus the reset term below; noise_lsb = v_n / 1.953 mV.  Worst over common mode.
* Beyond .noise:
*  - included: the kT/C noise frozen on ap/an when the reset devices open, v^2 = 2 kT/C1 at the
*    outputs, referred to the input by A.  C1 is measured by an AC current into ap at the
*    mid-integration operating point.
*  - left out: the second stage and the latch.  Their noise is referred to the input through A
*    (2.5 to 4 here), and the stage-2 pair integrates for a shorter time than the preamplifier
*    but with a larger gain of its own; it is estimated in the note of the block, not judged here.
* Prints: noise_lsb (worst), noise_cm_v (its common mode), tint_ns (T_int at that common mode),
* and per common mode the parts as lines for the designer.
* A meas that finds no event is an ngspice error (the run is void); the figure is not printed
* (an undefined vector is referenced) unless every common mode gave a sane T_int and vtrip.
.include ../cells/comparator.spice

.param cmv=0.3 vmid=0.2 dvin=0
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

* ---- noise copy at the mid-integration operating point -----------------------------------------
vnp ninp 0 dc {cmv} ac 1
vnn ninn 0 dc {cmv}
xnz ninp ninn vdd noutp noutn vdd 0 sharloop_comparator
xnlp noutp 0 cparasitic c=20f
xnln noutn 0 cparasitic c=20f
lhap xnz.ap hap 1
lhan xnz.an han 1
vhap hap 0 {vmid}
vhan han 0 {vmid}
lhxp xnz.xp hx 1
lhxn xnz.xn hx 1
vhx hx 0 {vdd}
* AC test current into ap for its capacitance C1 (0 in .noise: a current source adds no noise)
iac 0 xnz.ap dc 0 ac 0

.control
set num_threads=1
save v(tk) v(clkc) v(xdut.ap) v(xdut.an) v(xdut.xp) v(xdut.xn)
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
let nok = 0
let tint_keep = 0
let vm_keep = 0
let vtrip_keep = 0
let again_keep = 0
let c1_keep = 0
let kb_keep = 0
let fev = 0
let i = 0
while i < 7
  let cmnow = cms[i]
  alterparam cmv = $&cmnow
  alterparam vmid = 0.2
  * --- 1. T_int, vtrip and the gain A, from one transient with 1 mV ---
  alterparam dvin = 1e-3
  reset
  tran 1p 2n
  let vh = v(clkc)[length(v(clkc))-1]/2
  let kb_keep = 1.380649e-23*v(tk)[0]
  let vmean = (v(xdut.ap)+v(xdut.an))/2
  let vdiff = abs(v(xdut.ap)-v(xdut.an))
  * the first x node at VDD/2: the second stage has decided
  meas tran txp when v(xdut.xp)=vh fall=1
  meas tran txn when v(xdut.xn)=vh fall=1
  let tdec = txp
  if txn < txp
    let tdec = txn
  end
  * the preamplifier gain peaks when the pair leaves saturation; integration after that
  * point adds no signal, so the window ends at the peak if it comes before the decision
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
  let tint_keep = (tend - t10)/0.9
  let vm_keep = vtrip/2
  let vtrip_keep = vtrip
  let again_keep = dvg/1e-3
  destroy all
  alterparam dvin = 0
  alterparam vmid = $&vm_keep
  reset
  * --- 2. C1 from an AC current into ap at the mid-integration point ---
  alter iac ac = 1
  alter vnp ac = 0
  ac lin 1 1g 1g
  let c1 = abs(imag(1/v(xnz.ap))/(2*pi*1e9))
  let c1_keep = c1
  alter iac ac = 0
  alter vnp ac = 1
  destroy all
  * --- .noise at the mid-integration operating point ---
  let fev = 1/(4*tint_keep)
  noise v(xnz.ap,xnz.an) vnp lin 1 $&fev $&fev
  let sdens = inoise_spectrum
  let s = sdens^2
  let vn2_int = s/(2*tint_keep)
  let vn2_rst = 2*kb_keep/c1_keep/again_keep^2
  let vn = sqrt(vn2_int + vn2_rst)
  let lsb = vn/1.953e-3
  let lsb_int = sqrt(vn2_int)/1.953e-3
  let lsb_rst = sqrt(vn2_rst)/1.953e-3
  let tp = tint_keep*1e12
  let c1f = c1_keep*1e15
  let sd = sdens*1e9
  echo "cm $&cmnow V: T_int $&tp ps, vtrip $&vtrip_keep V, S^0.5 $&sd nV/rtHz at $&fev Hz, A $&again_keep, C1 $&c1f fF: integration $&lsb_int LSB, reset $&lsb_rst LSB, total $&lsb LSB"
  if tint_keep > 0 and vtrip_keep > 0.05
    let nok = nok + 1
  end
  if lsb > worst
    let worst = lsb
    let worst_cm = cmnow
    let worst_t = tint_keep
  end
  destroy all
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
end
.endc
.end
