Sharloop bootstrap switches: P and N with their array loads sampling a near-Nyquist sine (slow corner)
.include ../cells/bootstrap.spice

* 66 periods of 25 ns (40 MS/s); the first two are dropped, 64 samples are kept.
* Input: coherent, 31 cycles in 64 samples: f = 31/64 * 40 MHz = 19.375 MHz; -1 dBFS = 0.891 V peak
* differential, 0.4455 V a side about vcm = 0.5 V.
* CLKS: rises 1.8 ns after the clock rises (slow corner, after the bottom plates are back at VREF), falls with
* the clock at 6.0 ns (50 % points): 4.2 ns of track. The sampling instants are t_k = 6.0 ns + k * 25 ns.
vdd vdd 0 {vdd}
vclk clks 0 pulse(0 {vdd} 1.78n 40p 40p 4.16n 25n)
vinp inp 0 sin({vcm} 0.4455 19.375meg 0 0 0)
vinn inn 0 sin({vcm} -0.4455 19.375meg 0 0 0)
xp inp topp clks vdd 0 sharloop_bootstrap
xn inn topn clks vdd 0 sharloop_bootstrap
cap topp 0 1.09p
cpp topp 0 30f
can topn 0 1.09p
cpn topn 0 30f

.control
set num_threads=1
save topp topn
tran 5p 1651n
* the held values, read by benches/bootstrap_sine.py at t_k + 1 ns (the switch is open, VTOP holds)
let vdiff = v(topp) - v(topn)
linearize vdiff
wrdata sine.txt vdiff
meas tran vdmax max vdiff
.endc
.end
