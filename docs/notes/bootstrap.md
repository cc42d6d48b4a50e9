# Bootstrapped sampling switch (`cells/bootstrap.spice`, `sharloop_bootstrap`): first cut

Ports `VIN VTOP CLKS VDD VSS`; CLKS high = track. Classic boost capacitor (0.39 pF MIM) charged to VDD in hold,
put between VIN and the gate in track; main switch 8u/0.13u nmos with VTOP on the shared inner drains.

## Benches
- `benches/bootstrap.sp` (`bootstrap`): one transient, 82 ns. Four instances: the loaded switch through a
  1.0 V step up and down (two cycles each, CLKS high 4.2 ns), with the input moved to the other rail during
  each hold; two switches in one long track with +/-20 uA into their top plates while VIN ramps 0 to 1.0 V
  (Ron from the difference, the ramp lag cancels); one switch in hold with VTOP ramped (capacitance at VTOP).
  The figures it prints are listed at the top of the deck. About 35 s a corner.
- `benches/bootstrap_sine.sp` + `benches/bootstrap_sine.py` (`bootstrap_sine`): P and N switches with their
  array loads, 66 periods at 40 MS/s (first two dropped), 19.375 MHz (31/64 of fs), -1 dBFS, CLKS from
  1.8 ns to 6.0 ns of each period. The post script takes the held differential value 1 ns after each CLKS
  fall, fits gain, delay and offset against the ideal input at CLKS falling, and prints `sample_sndr_db`
  and `sample_error_lsb` (worst residual). About 2 min at slow.

## Figures (schematic, dev configuration `signoff/dev/bootstrap.toml`)

| figure | tt | slow | cold | fast | budget |
|---|---|---|---|---|---|
| track_error_lsb (1.0 V step, 4.2 ns, differential) | 0.005 | 0.006 | 0.006 | 0.002 | 0.5 at slow and cold |
| ron_max_ohm / ron_min_ohm (VIN 0 to 1.0 V) | 127 / 92 | 192 / 130 | 187 / 114 | 110 / 90 | < 400 at cold |
| hold_droop_lsb (19 ns, one side) | 3.94 | 3.48 | 3.52 | 4.47 | report (fast) |
| of which injection at VIN 1.0 / 0 | -3.93 / -2.54 | -3.48 / -2.13 | -3.52 / -2.17 | -4.38 / -2.93 | |
| hold_inject_spread_lsb | 1.39 | 1.34 | 1.36 | 1.45 | |
| hold_leak_lsb (VTOP and VIN 1 V apart) | 0.002 | 0.002 | 0.00002 | 0.115 | |
| power_uw (one switch, 40 MS/s) | 8.3 | 6.5 | 6.3 | 10.7 | 40 (80 for two at tt) |
| idd_hold_na (one switch, hold = power-down) | 3 | 44 | 20 | 50 | part of 5 uA |
| cvtop_ff (switch at VTOP, hold) | 4.9 | 5.0 | 4.9 | 4.9 | < 8 |
| cclks_ff (charge per rising edge / vdd) | 9.7 | 9.2 | 9.2 | 10.2 | < 30 |
| stress_v (every pair) | 2.08 | 1.98 | 1.99 | 2.18 | vdd (own check): not met |
| stress_gds_v (no substrate-bulk pairs) | 1.61 | 1.55 | 1.62 | 1.74 | vdd (own check): not met |
| bootstrap_sine: sample_sndr_db / sample_error_lsb | | 81.6 / 0.038 | | | report |

`idd_hold_na` is taken 14 to 20 ns into a hold and still holds the tail of the boost-capacitor recharge at
cold and slow; it is an upper bound. `power_uw` is VDD only: the input source (which lifts the boost
capacitor's bottom plate) and the CLKS driver are not in it.

## Stress: where it is over VDD
- Gate to substrate bulk of the nmos on the boosted gate (MS, MI, MXN1) and drain to bulk of MD1: up to
  VIN + VDD * 0.9 (2.0 V cold, 2.2 V fast). Inherent with the lv nmos bulk in the p-substrate; for MS, MI and
  MXN1 it occurs with the channel inverted, so the oxide sees VGS (within VDD).
- MS gate-drain at the start of a 1.0 V step (VTOP still at the old sample while the gate is at VIN + VDD):
  1.46 V cold, 1.74 V fast. Inherent to tracking a full step with the gate boosted over VIN.
- MD1 drain-source at hold start: 1.54 to 1.61 V. The cascode's gate is at VDD, so while vg is still near
  VIN + VDD and n1 falls, it carries about VIN + Vth. Removing it needs a cascode gate boosted at hold start.
- Clock-node kicks: clkbd (long-L inverter) is kicked above VDD and below VSS through MCN by cb (MI3N/MI3P
  1.42 to 1.57 V); X is kicked below VSS with cb at track start at cold (MXU 1.4 to 1.5 V).

## Failures met on the way

In the project's failure notes (Design failures, section Bootstrapped switch).

## Open (for the next cut)
- MD1 transient stress: boost the cascode gate at hold start (a third stacked device or a gate driven from the
  boosted domain).
- clkbd kicks: stronger delay stage or a second delay chain for MCN, instead of one long-L inverter.
- cb still dips about 0.2 V below VSS at track start at cold (MCN lets go before the gate is fully up).
- MS is sized well under the Ron budget (187 ohm at cold); a smaller MS lowers injection (3.5 LSB one side,
  1.4 LSB spread over the input range) and VTOP capacitance, if the unit does not grow (R8).
- For VIN near 1.0 V, MI may conduct from VIN to VSS for a few tens of ps at track start before MCN lets cb
  go; not measured (the bench's ideal source hides it).
