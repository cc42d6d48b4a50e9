# Review table

Each finding of the plan's design review (R1 to R9, "Design review of the plan") and each case of the second
review (issue "Cases from a second review of the plan", cases 1 to 4), with the test or run that covers it, its
result and its state. The issue asked for the cases in a file doc/design_review.rst; the project keeps one
review table, this one, so they are entered here, each in our own words.

Runs: the figures are those of CI, `.ci/run` on a clean clone of commit 7a136b3 (the first built channel's table of
results) for the rows not updated since; rows R1 to R3, R6 to R8, L1 to L6 and V1 to V5 name their runs (CI of
commit 9ce5525 or fa002df: the drawn core in every channel bench), unless a run is named; a bench named with a corner is `signoff sim signoff/sharloop.toml BENCH --corner C
--samples 0` on the same sources. States: **met** (the test ran and holds), **open** (the test ran and misses;
listed in signoff/pending), **partial** (part of the test is built), **not built** (listed in signoff/pending).

| finding | test or run | result | state |
|---|---|---|---|
| R1: comparator reset before capture | bench r1 (comparator, loop and register, ideal array): pass 1 locates the mid-scale and lower quarter-scale transitions with coarse sweeps in 0.15 LSB steps, pass 2 sweeps each in 0.02 LSB steps (since commit e199151); rows r1_* at tt, fast and cold | drawn core (CI of commit 9ce5525): tt 0 pair errors, 10 captures, 0 monotonic errors, hold 398 ps; cold 38 pair errors and 9 captures (conversions end after nine decisions), 0 monotonic, hold 658 ps; fast no figure (the mid-scale threshold below the coarse sweep's -0.45 LSB); with the sweep from -1.35 LSB r1 at fast reads 0, 10, 0 and hold 268 ps (by hand on main at commit 594ddc4). Schematic (CI of commit 9dbb5c3): 0, 10, 0 and hold 303 / 202 / 496 ps at tt / fast / cold | open (signoff/pending, r1_pairs, r1_captures) |
| R2: range and top-plate parasitics | carry bench (since commit fa002df; before, the levels bench): range points at +/-0.97 and +/-0.99 of full scale, range_fs and code_slope, every corner | drawn core (CI of commit fa002df (.ci/run on a clean clone, the drawn core in every channel bench)): code slope 1.033 at tt, 1.035 at fast (C_p 3.3 and 3.5% of the array, 3% allowed); range_fs 0.97 at slow and cold, 0 at tt and fast (no range point within 2 LSB of the line: the line itself is off by the comparator's misses, dc_levels 1.5 LSB); schematic (CI of 9dbb5c3): slope 1.026, range 0.97 at every corner | open (no row; the code slope over 3% is new with the drawn core) |
| R3: capture, reset and start on one edge | power bench: D after each rising CLK against B, and VALID, at tt and fast (row retime_capture), and by hand at slow and cold; levels and carry: start_margin_ns, first CLKC after RST released at the last slice and both switch gates off | drawn core (CI of commit 9ce5525): 0 capture errors at tt and fast; start margin in the levels post logs. Power bench at slow and cold on main at commit 594ddc4 (`signoff sim signoff/sharloop.toml power --corner C --samples 0 -j 1`, build/sim/m3_power_slow and m3_power_cold): 9 of 9 capture edges wrong at slow and no figure at cold (bit 1 undecided at a capture edge): conversions end after nine decisions there (decisions_done) | met at tt and fast; open at slow and cold (pending: corners_of_review_runs)
| R4: VALID cleared in power-down | wake bench at every corner: VALID while EN is low, captures flagged before a wake's first complete conversion (row wake_valid_cleared), EN dropped 100 ps before a capture edge and just after a rising CLK; the SystemVerilog bench | drawn core (CI of commit 9ce5525): no stale VALID at any corner (wake_valid_cleared 0); the first flagged word right at tt and fast; at slow and cold VALID never rises, because no conversion completes (pending: wake_valid); the SV bench is not built | partial (SV bench not built) |
| R5: on-path delay spent twice | levels: settle_margin_ns, each step's driver input edge to the next CLKC rise less that step's settling time to 0.25 LSB from the array's block bench at slow | at least 0.34 ns (tt), 0.82 (slow), 0.68 (cold), 0.16 (fast) of margin; the slow corner's settling times are used at every corner | met |
| R6: cold corner in the timing budget | comparator bench at tt and cold over common mode 0 to 0.55 V at 1 mV (row comparator_decision1); levels: first_rdy_ns at every corner | drawn core (CI of commit 9ce5525): decision 1 at 0.55 V 0.547 ns (tt), 0.987 ns (cold, limit 1.0); 0.905 ns at slow and 0.395 at fast (comparator bench by hand on main at commit 594ddc4, build/sim/m3_comparator_slow and m3_comparator_fast); CLK falling to first RDY 1.56 / 2.55 / 2.66 / 1.02 ns at tt / slow / cold / fast (levels); schematic (CI of 9dbb5c3): 0.521 and 0.876 ns | met at every corner |
| R7: CI budget | the .ci/run prints its CPU time and the ledger by bench (python3 -m measure.ledger: each run's minutes from its deck's write to its log's last write, one thread a run) | CI of commit 97e3f14, on a host about 1.45 times slower than earlier CIs: 556.2 CPU-minutes and 90 min 39 s of wall time for both sign-offs. Ledger (minutes): levels 206.5 (nine runs, 22.3 to 24.6; sample 1 stopped at 14.3), r1 114.4 (three runs of 48 conversions, 37.6 to 39.0), carry 87.3, wake 35.3, loop 33.6 (drawn core), comparator_offset 27.2, power 18.3, speed60 17.6, noise 4.5, bootstrap 3.8, comparator 3.7 (both sign-offs), comparator_history 3.2, sleep 0.9. Earlier CIs: 384.1 (commit 700b4b1), 381.1 (9ce5525), 331.8 (fa002df, channel only), 249.8 (9dbb5c3, schematic). Why it stays over: Design failures, CI time, item 7 | open (ci_cpu_budget) |
| R8: offset drift and the DNL route | comparator_offset bench, 10 fixed-seed samples at tt (row comparator_offset_drift); levels over 5 mismatch samples (dc_levels_mismatch) | drawn core (CI of commit 9ce5525): drift 0 to 0.348 mV over the ten samples (met); mismatch levels: sample 1 no figure (its transient stopped, "timestep too small"), samples 2 to 5 0.495, 0.653, 0.371, 0.371 LSB. The drift row follows the draws of the extraction's devices, not only the sizes (Design failures, Drawn core, item 15) | open (dc_levels_mismatch, sample 1) |
| R9: register supply kept in power-down | design note: no block is supply-gated; the register, drivers and bootstraps stay powered, the loop's clock is gated by EN at its input instead; sleep at fast 2.78 uA; wake at cold with EN 30 ps before a track edge | first code 0 LSB from the settled one at cold; RST high through power-down (sleep bench), so the bottom plates sit at VREF; the bottom plates were not probed at the sampling instant | met by the wake result; the probe is not run |
| Case 1: the 32 levels miss every major carry | levels pass 2: carry inputs at -3, -0.5 and +0.5 LSB from the real thresholds into codes 128 to 896, taken from the converter's own end codes (loading and offset included); rows carry_levels (2 LSB, every corner) and carry_levels_typical (1 LSB at tt) | 0.69 LSB (tt), 0.50 (slow), 1.00 (cold), 0.50 (fast) | fixed |
| Case 2: late bottom-plate return lifts the top plate | CLKS = CLK and EN and RST delayed (the switch closes only after the plates are back at VREF); wake bench with a +0.9 V input and EN falling just after CLK rises, row top_plate_stress | highest top plate 0.97 V; headroom to VDD 0.235 V (tt), 0.118 (slow), 0.113 (cold), 0.355 (fast) | fixed |
| Case 3: SNDR leaves out the sampling switch | bootstrap_sine block bench (the switches with their array loads at a near-Nyquist sine, -1 dBFS) exists: sample SNDR 81.6 dB at slow (bootstrap design notes); the model that must carry it is not built | not run in the sign-off | not built (pending: model) |
| Case 4: the loop's supply may be gated | no supply gating: the loop stays powered and holds CLKS and CLKC low and RST high itself; the sleep and wake benches start from the operating point with EN low (the settled power-down state) | sleep 2.78 uA at fast with CLK running, RST high, CLKS and CLKC low throughout; wakes right at tt, cold, fast | already handled |
| L1: offset moves with common mode | comparator third cut (stage 2 sized by its Pelgrom area) and its drawn cell's second cut; comparator_offset bench, 10 fixed-seed samples at tt (row comparator_offset_drift) | drawn comparator, second cut (CI of commit 9ce5525): 0.348 mV worst of 10 (met); the gain ahead of the latch is about 6 to the x nodes at slow, not the 30 L1 names (comparator design notes, "Drawn cell, second cut"), so the drift holds by the pair areas rather than by gain | partial (drift met; gain open: pending comparator_budgets) |
| L2: the loop's stages set the decision time | loop block bench (ideal comparator of the budget's delays); the drawn loop's extraction on it (signoff/core.toml, row loop_spare_drawn); the levels bench on the drawn core | drawn loop: 2.72 / 2.68 ns at slow / cold (limit 2.5); in the channel on the drawn core about 2.0 ns a decision at slow, decisions_done -1.69 / -1.96 ns at slow / cold, extrapolated from nine decisions (CI of commit 9ce5525); a first drawn register leaves 0.084 ns on the loop's bench (Design failures, Drawn core, item 17) | open (decisions_done; loop_spare_drawn held open: the register is not in the drawn core) |
| L3: no room for extraction in decision 1 at cold | comparator bench at tt and cold (row comparator_decision1) on the drawn comparator; signoff/core.toml row comparator_decision1_drawn | drawn comparator, second cut: 0.547 ns at tt, 0.987 ns at cold (limit 1.0; CI of commit 9ce5525, both sign-offs); first drawn cut 1.470 ns (CI of commit fa002df) | met (13 ps to spare at cold) |
| L4: noise leaves out the second stage | noise bench: .noise of the whole comparator over the integration window, stage 2 referred through stage 1's gain inside the figure, stage 2's gain found by perturbation at the latch's decision | drawn comparator, second cut: no figure at slow (CI of commit 9ce5525): stage 1's gain at stage 2's mid-window is under 1 (0.64 to 0.90), under the bench's floor; 0.31 to 0.40 LSB as read (comparator design notes); first drawn cut 0.249 LSB (CI of commit fa002df) | open (comparator_noise) |
| L5: bootstrap overstress | bootstrap block bench at every corner, full-scale track start and hold start; row bootstrap_stress (1.65 V), bulk pairs of an inverted NMOS left out with their reason | 1.533 / 1.524 / 1.574 / 1.557 V at tt / slow / cold / fast (bootstrap design notes); within VDD stays its own check, missed (pending: bootstrap_within_vdd) | met (within VDD open) |
| L6: CI time | .ci/run prints its CPU time and the ledger by bench; the carry inputs and range points left the levels deck (Design failures, CI time, item 3); a 1 ns largest step tried and reverted (item 2); KLU and tolerances tried on the drawn core (item 7) | as R7; budget 200 CPU-minutes and 45 minutes of wall time | open (ci_cpu_budget) |
| V1: the CI budget did not add up | as L6 and R7 | not met (R7) | open |
| V2: no margin for extraction | the comparator drawn first, its extraction on its block bench; the loop drawn, its extraction on its block bench (row loop_spare_drawn, 2.5 ns) | drawn loop 2.72 / 2.68 ns at slow / cold (met on its figure); drawn comparator, second cut, 0.86 to 0.88 ns at 1 mV at slow against 0.45 (first cut 1.32 to 1.41): extraction ratio about 1.4 at slow (schematic 0.61 ns); the time was not found in this issue (Design failures, Drawn core, items 2 to 6 and 12 to 16) | open |
| V3: the cold start below its floor | loop bench: first CLKC after CLK falls; levels: first_rdy_ns | schematic 0.77 ns; drawn loop 1.15 ns at cold (loop design notes, "Drawn cell"); in the channel on the drawn core first RDY 2.66 ns at cold, 2.55 at slow (levels, CI of commit 9ce5525) | open |
| V4: L5 named the wrong transient | bootstrap bench at fast with the full-scale track start, and the hold start | as L5 | met |
| V5: a comparator bias with no enable | no static bias: the replica conducts only while CLKC is high, the mirror gate is held at VDD in reset | sleep at fast 3.12 uA on the drawn core (CI of commit fa002df, limit 5) | met |
