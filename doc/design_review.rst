Design review
=============

1. Scope
--------

The plan was read against the specification before any circuit was drawn, by
readers who had no part in it. Each finding below is a failing case worked by
hand from the kit's model cards. The fix is in the design, and the last column
names the bench or run that shows it. A later reading of the plan added D1 and
D2, and the first simulations of the whole amplifier added D3. The first cut
was then reviewed by runs on copies of it and by a reader of the revised
plan (V1 to V9), and the drawn core added D4. The drawn core and the model
were reviewed in turn by runs on copies of them and by a reader of the
revised plan (W1 to W12). The silicon-true core was reviewed by runs on
copies of it and by a reader of the revised plan (X1 to X12), and runs on
the macro added X13.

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
     - loop (pm_deg); the planted compensation fault (pm_deg -72 at tt)
   * - R11
     - An Iq error term from the unit cells alone is about 0.1%, where the replica, its Rs, the ratio and the offset give 1.5 to 3%.
     - moderate
     - Root sum of squares of every contributor, set beside the iq_mc sigma of the same run.
     - the model, not built yet
   * - R12
     - C-only extraction hides the VSS strap drop, which leaves the end cells about 35% low on a 5 um met1 strap.
     - moderate
     - Strap on met3 or above, about 0.5 ohm a half, end-cell offset under 2 mV, computed by the layout script.
     - make layout (1.32 mV at the end cell); see V7
   * - D1
     - The fingers' own poly resistance is in no netlist (the models have rgatemod = 0 and extraction is C-only). At 23 um fingers it adds about 94 ohm a cell, w Rg Ceff reaches 0.7 and ss_hot loses about 2 dB of S21.
     - serious
     - Fingers about 5 um wide, contacted at both ends, and their distributed resistance (1.6 ohm a cell) counted in the Rg budget. The drawn core's netlist leaves it out (V6).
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
   * - V1
     - K above 1 only through the board's loss. With lossless board parts mu falls to 0.67 at 977 MHz (ss_cold), and the die alone has K of 0.89 to 0.95 at 900 MHz.
     - serious
     - In-band loss on the die, a res_generic_po resistor in series at RFIN (now 7.75 ohm), with Rf raised from 297 to 550 ohm and Cf cut to 8 pF to recover the gain. The planned step-up output match returned no S21 (failure 22) and is not built.
     - own rows rollett_k_q100 and delta_q100 (sparam_q100 bench, Q-100 inductors) at every corner; the locked sparam rows with the Q-20 board
   * - V2
     - Range crossings not run. Fast transistors with high passives at 3.6 V and -40 C gave S11 of -9.63 dB, and slow transistors with low passives at 3.0 V and 85 C gave S21 of 12.30 dB.
     - serious
     - The crossings are run by make crossings and recorded in doc/crossings.md. Fast and hot at 3.0 V is held as two own rows. Passives against transistors cannot be a row, so the recorded run lists them.
     - own rows s21_fast_hot_low_supply and bias_loop_pm_fast_hot_low_supply; make crossings
   * - V3
     - A 0.6 V supply step in 5 ns at tt moves VBIAS by about 0.5 V and dips the output 10 dB for about 20 ns, through the Miller capacitor and the IREF pin's lag.
     - moderate
     - Cascode compensation to a VSS-referred common-gate node, and the IREF pin isolated from the string by a native common-gate device (failures 18 to 21).
     - supply bench, figures with no limit at every corner; loop (pm_deg) at every corner
   * - V4
     - Thirty mismatch samples read low against a hundred.
     - moderate
     - CI stays at 30 samples, and make iq_mc_100 runs 100. Both are quoted in the README with their runs.
     - iq_mc in CI; make iq_mc_100
   * - V5
     - The missed PAE stretch figure was not in the pending list.
     - moderate
     - Listed in signoff/pending with its best figure.
     - signoff/pending
   * - V6
     - The drawn core's schematic must hold kit devices only, so the finger-poly estimate and wire loads leave it, and device probes break on the extracted netlist.
     - moderate
     - The finger poly (1.6 ohm a cell) is left out, which reads 0.02 dB more S21 and 0.002 less K on the schematic at tt. Wire loads come from the extraction. Cell source nodes are labelled in the layout, and iq_mc reads the drop across each cell's degeneration, which adds that resistor's mismatch to cell_dev_pct.
     - sparam on the schematic with and without the estimate; iq_mc
   * - V7
     - A VSS strap of 0.5 ohm a half leaves the end cell 6.75 mV above the centre, and C-only extraction cannot show it.
     - moderate
     - A 30 um strap of met3, met4 and met5 (103 mohm a half). The layout script prints 1.32 mV at the end cell.
     - make layout; one RC extraction outside CI gave 1.245 mV and cell currents within 0.56%
   * - V8
     - The extracted core has one device a finger, so each transient costs several times more.
     - moderate
     - One extracted drive run was timed (6 min 20 s at tt with 14 levels), and the levels below the drive level were dropped (6 min 2 s at ss_hot with 9 levels). The supply bench is the longest at about 7 min a corner, and CI does not run it.
     - CI wall time (836 s on 8 cores), in the README
   * - V9
     - The reference string of 3 units may not fail the model's P1dB row, because the array may turn class AB and a fitted cubic may expand and find no 1 dB point.
     - serious
     - Tried on a copy with the model bench at tt, ss_hot, ss_cold, ff_hot and ff_cold. The array fell to about a third of its current, not a quarter (17.4 to 19.9 mA from 50.7 to 51.4 mA), because the loop's remaining error of about 30 mV is a large share of the smaller drop across RD. The gain fell 1 dB inside the fitted levels at every corner, and the model's P1dB read 10.47 to 11.53 dBm against 13. The gain error at tt was 0.33 dB, so the agreement row does not catch it. No other candidate was needed, and the slip is kept as the fault reference_string.
     - the faults check (reference_string fails model_p1db)
   * - D4
     - The extracted core loses 0.8 dB of S21 against the schematic, mostly through 117 fF of drain-to-gate wiring coupling, and missed S21 at ss_hot (11.96 dB) and S11 at ss_cold (-9.58 dB).
     - serious
     - The input resistor was cut to 7.75 ohm and the board match set once on the extracted core (failure 28).
     - sparam and sparam_q100 at every corner on the extracted core
   * - W1
     - Die alone (50 ohm at RFIN and DRAIN, ideal feed and block) at ss_cold: K 0.9975 at 631 MHz, below 1 from 560 to 724 MHz, and K of 0.63 to 0.68 below 50 MHz, where the die has gain through the bias feed. The stability sentences leaned on board loss.
     - serious
     - The cells' gate-drain capacitance carries more drain-gate feedback than Rf near 700 MHz (failure 41). Rf is cut to 475 ohm, the cheapest lever in S21 for each 0.01 of K, with Cf at 12 pF, and Rg to 43.8 ohm so that the drawn wiring holds 50 ohm. The die's K is at least 1.038 on the C-only core and 1.049 on the RC core. Below 100 MHz the datasheet states the condition under which the die is stable, a drain impedance under 17.8 ohm, which the board choke meets.
     - die (k_min, delta_max) at every corner, own rows; make rc
   * - W2
     - Iq sigma/mean over 30 samples on the extracted core of 0.024 to 0.034 over the corners against 0.03, and a model Iq term that counted four contributors.
     - serious
     - One-group mismatch runs put the error amplifier's load pair first (0.0201), then the replica (0.0092) and the compensation sinks (0.0075), all acting against the RD drop. The drop is doubled to 0.6 V with Cc at 1.06 pF. The schematic's 0.0168 was one low draw of 30 samples (0.0205 over 100). The model counts every group above 0.001 (failures 35 to 37).
     - make iq_mc_100, make iq_mc_corners, make iq_groups (doc/iq_contributors.md); the model's Iq term
   * - W3
     - At the rated 5.5 dBm, a 6:1 output VSWR took the cells' gate-drain voltage to 6.1 V at tt and 6.7 V at ff_cold, and the ratings assumed a 50 ohm load.
     - moderate
     - The vswr bench (a lossless line ending in 50 x VSWR ohm, eight phases) sets ratings under mismatch: 2.9 dBm into 3:1 and 2.1 dBm into 6:1 at ff_cold. The 3:1 rating lies above the 1 dBm drive level and under the 1 dB input point, which is stated as a limit of use (failure 56).
     - make vswr (doc/vswr.md); datasheet section 4.1
   * - W4
     - The model's OIP3 was never set beside a transistor two-tone, and its core was fitted near compression.
     - moderate
     - A two-tone bench fits every product on the raw points over one envelope period. The model takes its third order from single tones at -16 and -10 dBm and lies within 0.4 dB of the transistors at every corner (failure 57).
     - make two_tone (doc/two_tone.md); datasheet section 7.1
   * - W5
     - The gain and PAE curve had no point between -7 and 13.8 dBm output.
     - moderate
     - A level sweep of one level a run, from -20 to 9 dBm in 1 dB steps and 0.25 dB steps about the 1 dB point, at tt and ss_hot, draws gain, PAE, AM-PM and supply current against output power.
     - make sweep (doc/sweep.md, doc/sweep.png)
   * - W6
     - IREF sets Iq at 960 x IREF, so it is a power-mode control, and no bench ran below 50 uA.
     - moderate
     - IREF is the deck parameter iref of every bench that biases the amplifier (50 uA by default). Own rows hold K, abs(delta) and phase margin at 25 uA at every corner, and the datasheet tabulates the modes.
     - rows rollett_k_low_power, delta_low_power, bias_loop_pm_low_power; make modes
   * - W9
     - PAE at P1dB 22.4% against the 25% stretch row after one attempt.
     - moderate
     - Two more attempts at the choke's reactive current (failure 43): 8 nH gave 26.7% at tt and 10 nH 30.5% with 0.08 dB of S21 margin. The 8 nH choke is kept, with a shunt 6 nH inductor at RFIN behind Cin of 25 pF (failure 42).
     - drive (pae_pct) at tt; make crossings
   * - W10
     - The RC extraction of the core gave S21 of 9.61 dB worst against 12.25 dB C-only. Each cell's gate contacts hung on li bars fed from one end (about 205 ohm in series with Rg), and the source path was 12.5 ohm against 8.
     - serious
     - Every finger is contacted at both ends and its contact bars are tapped by met1 pads onto met2 straps (6.2 ohm of wiring a cell, and Rg cut to 43.8 ohm to hold 50 ohm). The Rs heads are counted as ladders of contact rows, and the body is sized so that the cell's drawn degeneration is 8 ohm. The layout script prints both counts. Heads under 5% of the body are out of reach (failure 44).
     - make rc (doc/rc.md); make layout
   * - W11
     - The gate bus was met2 alone, 8.5 ohm end to end.
     - moderate
     - Strapped on met3 and met4 (met3 broken where RDRAIN rises), 1.26 ohm end to end and 0.21 ohm in series fed at the centre, by the script's count.
     - make layout; make rc
   * - W12
     - At IREF 25 uA S21 is 11.3 dB at ss_hot and P1dB 11.2 dBm, so the specification's rows cannot hold, and the RD drop halves.
     - moderate
     - The mode is stated outside the specified conditions, with its own stability rows and figures. The RD drop is 0.3 V at 25 uA and 0.6 V at 50 uA.
     - as W6
   * - W7
     - pa_bias, pa_feedback, pa_enable, Rin and Cin were undrawn, so every row was met on the schematic while the specification holds its rows on extracted transistors.
     - serious
     - Every leaf is drawn by its own gdstk script (pa_input holds Rin and Cin), each with its own configuration, row and planted fault, and the whole amplifier runs every leaf from its C-only extraction. The macro (layout/pipadrive.py) places and wires the leaves, and its own configuration extracts it flat, checks its LEF and holds S21 on it.
     - signoff/pa_input.toml, pa_feedback.toml, pa_bias.toml, pa_enable.toml and pipadrive_macro.toml (drc, lvs, pex, lef, own row, faults); the whole sign-off
   * - W8
     - No layout figure showed current density; the drain exit carries 48 mA DC.
     - moderate
     - Every layout script prints the worst DC and rms density of its wide nets and via arrays against half the kit's tech LEF figure and exits non-zero over it.
     - make layout
   * - X1
     - With pa_core extracted with resistance, S21 was 11.79 dB at ss_hot and 11.68 dB at ff_hot with 3.0 V, and drawing the other leaves adds resistance of its own.
     - serious
     - Three attempts at causes from the gain budget: degeneration 8.0 to 5.5 ohm drawn, Rin of nineteen stripes with the die's own K held at 1.037, and the input match set once more on the fully extracted circuit (failure 51). With every leaf at resistance S21 is 11.39 dB worst, so the row stays pending with its best figure.
     - make rc (doc/rc.md); signoff/pending rc_s21
   * - X2
     - No document gave the cost of each gain lever in S21 and in K.
     - serious
     - Each lever was measured on the drawn circuit and tabulated in the datasheet's design notes (section 12): Rin about 0.07 dB for 0.01 of the die's K, Rf the same, Rg 50 to 40 ohm 0.11 to 0.16 dB for 0.022, the degeneration 0.2 dB for 3.4 ohm with no K, the extraction's wiring capacitance about 1 dB.
     - runs named in the datasheet's section 12; failure 51
   * - X3
     - At 5.5 dBm into 6:1 the gate-drain voltage reached 6.18 V at tt and 6.69 V at ff_cold, and the supply current 84 to 93 mA.
     - moderate
     - As W3. The supply current at a rated drive into 3:1 or 6:1 is at most 73.6 mA, and pa_core's density check now fails over half the tech LEF figure at 74 mA. The 96.4 mA drawn at 6 dBm into 6:1 at ff_cold is beyond the rating and printed only. No spur lies within 62 dB of the carrier.
     - make vswr; make layout
   * - X12
     - With EN low and 8 dBm available the isolation was 13.9 to 14.3 dB and the supply current 0.36 to 1.36 mA, and the datasheet gave the off state from an older revision.
     - moderate
     - The off state under drive is tabulated at the five corners from -10 to 8 dBm. The drive couples through Cin onto the clamped gate bus, whose peaks reach 0.73 to 0.78 V at 8 dBm, and the input reaches the load through Rf-Cf (14.2 to 15.4 dB). The supply current stays under 10 uA up to 2.2 dBm at ff_hot and 5.6 dBm at tt. No circuit change was made.
     - make off_state (doc/off_state.md); datasheet section 6
   * - X4
     - The transistor two-tone at tt gave OIP3 30.1 to 30.3 dBm against the model's 29.3 dBm.
     - minor
     - As W4. On the present circuits the transistors give 29.91 dBm at -16 dBm a tone (slope 3.04) and the model 29.90 dBm.
     - make two_tone
   * - X5
     - The kit's Magic generator stops a MIM at 30 um, while Cin, Cf and Cdec are larger.
     - minor
     - Every MIM is drawn whole, its top plate fed by a via3 array over its whole area (38,809 over each Cin half), and each schematic holds the plates as drawn.
     - lvs of pa_input, pa_feedback and pa_bias; the scripts' plate counts
   * - X6
     - The port note gave a 0.3 V replica drain drop where it is 0.6 V, the drain rating read 11 V for the 10.5 V drain variant, and doc/rc.md named another revision than the README.
     - minor
     - Port note and ratings mended; doc/rc.md, the README and the datasheet name the same revisions.
     - reading the datasheet
   * - X7
     - A res_generic_po Rin sized for its heads would leave CI's C-only netlist short of input loss and drop the die's own K in CI.
     - serious
     - Rin is parallel res_high_po stripes, whose kit model holds the heads, so the C-only netlist and the silicon hold the same body and heads; only 0.40 ohm of wiring is outside the model by the script's count.
     - make layout (pa_input counts); the whole sign-off
   * - X8
     - Magic extracts with its nominal contact values at every corner, while the slow corners pair high poly.
     - serious
     - Every script prints its counts at Magic's low, nominal and high values (the lrhc, default and hrhc variants of its extraction style). The core's source path is 3.8, 5.5 and 7.3 ohm and its gate wiring 4.1, 6.2 and 8.5 ohm.
     - make layout
   * - X9
     - The drain bus taken out at one end would carry 5.3 mA/um at the rated drive against 3.4 mA/um.
     - serious
     - The drain leaves the core at both ends of its bus (2.67 mA/um a half at 64 mA, 78% of half the LEF figure), and pa_core's check covers every via array down to mcon. The 6:1 case (93 mA) is printed beside it and exceeds half the figure on the bus (114%) and the source via1 (103%).
     - make layout
   * - X10
     - Rf-Cf at one end of the gate bus and Cin towards RFIN added 0.42 ohm in series against 0.1 ohm.
     - moderate
     - pa_input and pa_feedback are each drawn as two mirrored halves about their centre line. The macro stands pa_feedback on the gate bus's centre and pa_input above it, fed to the bus by two runners 62 um either side of the centre; the drain reaches pa_feedback on met5 alone, crossing the left runner.
     - make layout; signoff/pipadrive_macro.toml (macro_s21); make rc (flat macro)
   * - X11
     - The plan still asked for res_generic_po heads under 5% of the body.
     - moderate
     - Replaced by the count: every head goes into its resistor's drawn total by the script's printed count.
     - make layout; signoff/pending rs_heads_5pct
   * - X13
     - Documents took the highest supply current from steady drive alone and set no VSS return condition.
     - moderate
     - Now steady, with an EN edge's brief supply peak and a VSS return of negligible inductance stated.
     - Datasheet, sections 5, 6, 9
