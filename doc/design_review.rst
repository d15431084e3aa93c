Design review
=============

1. Scope
--------

The plan was read against the specification before any circuit was drawn, by
readers who had no part in it. Each finding below is a failing case worked by
hand from the kit's model cards. The fix is in the design, and the last column
names the bench or run that shows it. A later reading of the plan added D1 and
D2, and the first simulations of the whole amplifier added D3.

2. Findings
-----------

The table lists each finding with its severity, the fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Gate bus budgeted on Cgs alone. The Miller term loads the bus with 9 to 21 pF, so with Rf of 1 to 2 kohm the input Q is 4 to 15 and S11 misses -10 dB at the band edges. Rg at 800 ohm costs 4 to 7 dB of S21.
     - serious
     - Budget on Ceff = Cgs/(1 + gm Rs) + Cgd (1 + Av). Rf of 250 to 400 ohm for a real input of 20 to 35 ohm at Q under 2. Per-cell ballast with w Rg Ceff at most 0.3.
     - sparam (s11_worst_db, s21_db) at every corner with the tt match held
   * - R2
     - Replica drain 1.5 to 2 V below the array drain. DIBL and CLM put the array 14 to 45% above ratio, and idle current near the 55 mA limit at tt.
     - serious
     - Resistor-ratio feedback mirror (Rref 12 units, RD 1 unit) with an error amplifier holding the replica drain 0.3 V below VDD. Bench IREF source of 20 Mohm.
     - idle (idd_ma and ratio_error_pct at tt in CI; ratio_error_pct 2.4 to 3.1% at the five corners from `make idle CORNER=...`), iq_temp
   * - R3
     - A one-stage error amplifier with inputs near VDD cannot pull its output below about 2 V at ff_hot, where the native follower needs 1.0 V.
     - serious
     - Two-stage Miller-compensated amplifier, nfet input pair and pfet output stage.
     - loop (pm_deg) and idle at ff_hot
   * - R4
     - IREF sink left on while disabled. A closed branch draws 50 uA from VDD. An opened one lets the pin fall to about -50 V in simulation.
     - serious
     - nfet clamp from IREF to VSS while EN is low, Rref opened by a pfet, level shifter biased apart from IREF, bench sink left on.
     - burst (ioff_ua, iref_min_v, startup_ns) at every corner
   * - R5
     - A 53 nH choke of Q 20 drops 0.7 V at 48 mA, so P1dB at ss_hot falls to about 11.4 dBm.
     - serious
     - The choke is the output match's shunt inductor (about 10 nH, 3 ohm), its drop is in the headroom budget.
     - drive (pout_dbm at tt), sparam (k_min below 100 MHz), the model's P1dB row when built
   * - R6
     - After the off step the final amplitude is ring-down residue or zero, so a 0.1 dB band measures noise and a zero passes as -inf.
     - serious
     - Output judged within 0.1 dB after the on step and below 1% of the on amplitude after the off step, in linear units. A zero, non-finite or unsettled final value fails the measurement.
     - pytest cases of the settling code (8 ns and 20 ns tails, zero final, short window), step (settle_ns)
   * - R7
     - Settling budget held at tt only. At the ss corners poly and MIM rise about 12%, so an 8 ns RC settles in 52 ns.
     - moderate
     - Rfeed of 270 ohm. The gate bus also carries Cf (14.5 pF) and Cin (12.9 pF), so the measured settling time is what is held, not the RC alone. The loop crossover is 17.6 MHz at ss_hot, under the planned 20 MHz.
     - step (settle_ns, worst 30 ns at ss_cold) at every corner, loop (ugf_mhz)
   * - R8
     - Max-only dB rows are skipped when negative, so compression written as G_drive - G_small, or a model 2 dB low, passes.
     - moderate
     - compression_db = G_small - G_drive and gain_error_db = abs(G_model - G_circuit), both positive when bad.
     - drive (compression_db), pytest cubic with known compression
   * - R9
     - A planted 1:6 ratio halves Iq, but a square-law array can still reach 13 dBm, so the fault may go uncaught.
     - moderate
     - The planted reference string has 3 units instead of 12 (Iq / 4).
     - the planted fault, not built yet (listed in signoff/pending)
   * - R10
     - With compensation left out the crossover moves ten times higher, and a narrow sweep or wrapped phase voids or passes the run.
     - moderate
     - Loop sweep 100 kHz to 3 GHz, crossover on abs(T), unwrapped phase, no crossover is an error.
     - loop (pm_deg); the planted compensation fault, not built yet
   * - R11
     - An Iq error term from the unit cells alone is about 0.1%, where the replica, its Rs, the ratio and the offset give 1.5 to 3%.
     - moderate
     - Root sum of squares of every contributor, set beside the iq_mc sigma of the same run.
     - the model, not built yet
   * - R12
     - C-only extraction hides the VSS strap drop, which leaves the end cells about 35% low on a 5 um met1 strap.
     - moderate
     - Strap on met3 or above, about 0.5 ohm a half, end-cell offset under 2 mV, computed by the layout script.
     - the layout, not drawn yet
   * - D1
     - The fingers' own poly resistance is in no netlist (the models have rgatemod = 0 and extraction is C-only). At 23 um fingers it adds about 94 ohm a cell, w Rg Ceff reaches 0.7 and ss_hot loses about 2 dB of S21.
     - serious
     - Fingers about 5 um wide, contacted at both ends, and their distributed resistance added to each unit cell as an estimated parasitic counted in the Rg budget.
     - sparam (s21_db) at every corner; make sizing prints w (Rg + Rfinger) Ceff of 0.27 at Av 11
   * - D2
     - The output budget omits the power that Rf takes from the drain (7 to 11 mW), which uses up the 1 dB P1dB margin at ss_hot.
     - serious
     - Rf is in the load-line budget and the array runs 48 mA (array to replica ratio 80 instead of 64), inside the 55 mA idle limit.
     - the own row transistor_p1db (drive.p1db_out_dbm at least 13 dBm at every corner, worst 16.0 dBm at ss_hot)
   * - D3
     - The die with the choke alone has K of about 0.82 near 2 GHz at ss_cold. K stays above 1 only through the loss of the Q-20 input inductor, and a Q-40 inductor gives about 0.97.
     - moderate
     - None yet. The specification sets the board inductors at Q 20, and the match is set again on the extracted core.
     - sparam (k_min) at every corner with the Q-20 board
