pipadrive datasheet
===================

900 MHz transmit driver amplifier, hard IP for SKY130.

1. Port note
------------

pipadrive ports the active-biased InGaP/GaAs HBT driver of "Highly Linear
1 W Power Amplifier MMIC for the 900 MHz Band Using InGaP/GaAs HBT"
(Sections II-1 and II-2) to the SKY130 CMOS process. The architecture is
kept: a power cell of parallel ballasted unit cells, a bias that tracks the
power cell over temperature, and a drain-gate (there collector-base) Rf-Cf
feedback pair, with the input and output match off the chip. The table
lists what changed and why.

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - Item
     - Cited HBT design
     - pipadrive, and the reason
   * - Power cell
     - 44 HBT unit cells of 80 um2 emitter
     - 16 nfet_g5v0d10v5 unit cells of 25 fingers (5 um, L 0.5 um). The thick-oxide device is the one that takes a 3.6 V drain with a swing above 6 V, and 16 cells carry 48 mA for 13 dBm rather than 1 W.
   * - Ballast
     - 400 ohm and 30 ohm in the base, 3 ohm in the emitter
     - 50 ohm res_high_po gate ballast and 8 ohm res_generic_po source degeneration a cell. A FET gate draws no DC current, so the gate ballast only spreads the RF drive and damps the gate bus, and the source degeneration alone evens out the cell currents.
   * - Bias tracking
     - A bias transistor matched to the unit cell follows its Vbe over temperature
     - A replica of the unit cell (5 fingers against 400, 1:80) tracks the threshold voltage instead of Vbe. It sits in a resistor-ratio feedback mirror: an error amplifier holds the replica drain 0.3 V below the supply, as close to the array drain as the ratio string allows, so channel-length modulation does not break the ratio. Iq is then set by the reference current and a ratio of like resistors.
   * - Feedback pair
     - Rf 2,200 ohm and Cf 10 pF, collector to base
     - Rf 550 ohm (res_high_po) and Cf 8 pF (cap_mim_m3_1), drain to gate. The FET cells' higher input capacitance needs more feedback current for a low-Q, real input at the gate bus, and MIM is the kit's linear capacitor.
   * - Stability
     - Board loss and the feedback pair
     - A 7.75 ohm res_generic_po input resistor on the die, so that K stays above 1 with Q-100 board inductors and the die does not rely on board loss.
   * - Supply and band
     - 5 V, 900 MHz band, 1 W
     - 3.0 to 3.6 V, -40 to 85 C, 900 MHz (860 to 960 MHz for S11), at least 13 dBm at the drive level.
   * - Enable
     - None
     - EN from 1.8 V logic shuts the bias off and clamps the gate bus, for burst operation.

2. Description
--------------

Sixteen unit cells share one gate bus and one drain. The drain is an open
drain, fed through a board choke that is also the shunt element of the
output match. The replica sets the bias: a temperature-flat 50 uA reference
current through a string of 12 res_high_po units gives the reference
voltage. The error amplifier drives VBIAS through a native follower, and
VBIAS feeds the replica's gate directly and the array's gate bus through a
270 ohm feed resistor. The loop settles when the replica drain sits the
same drop below the supply across one unit (RD). The replica then
carries 12 times the reference current, and the array 80 times that. The
follower's output is decoupled by 7.3 pF, so the gate bus carries RF while
the bias stays quiet.

The feedback pair sets the gain and a real input. The input match on the
board is a shunt capacitor and a series inductor, which resonate out Cin and
the gate bus. When EN is low, the level shifter turns off the supply
switches of the bias block and clamps the error amplifier's output, VBIAS
and the IREF pin to VSS, so the array is off.

3. Ports
--------

The top cell is ``pipadrive`` in netlist/pipadrive.spice.

.. list-table::
   :header-rows: 1
   :widths: 12 14 74

   * - Port
     - Type
     - Description
   * - VDD
     - supply
     - 3.0 to 3.6 V for the bias and enable blocks. The array is fed through the board choke from the same supply.
   * - VSS
     - ground
     - substrate and source returns
   * - RFIN
     - RF input
     - through Rin (7.75 ohm) and Cin (12.9 pF) to the gate bus, DC-free
   * - DRAIN
     - RF output
     - open drain of the array
   * - IREF
     - analog input
     - 50 uA temperature-flat sink from the SoC. The pin sits at 0.70 to 0.80 V while enabled and at VSS while disabled.
   * - EN
     - logic input
     - high enables; 1.8 V logic (VIH 1.2 V), tolerant up to VDD

4. Absolute ratings
-------------------

The thick-oxide cells are the devices under the largest stress, because the
drain swings above the supply while the gate swings the other way. The
kit's models hold the g5v0d10v5 devices to 5.5 V across the gate oxide
(gate to source and gate to drain) and 11 V drain to source, and the
ratings below keep every device inside them. The drive bench prints the
cells' peak gate-drain voltage at each level, read between the drain and
the gate bus, and the level at which it crosses 5.5 V.

The table gives the ratings. The drive figures come from the drive bench of
the whole sign-off of revision ab9c105, on the extracted core; the voltage
limits are the kit's and were not simulated here.

.. list-table::
   :header-rows: 1
   :widths: 40 15 45

   * - Rating
     - Value
     - Source
   * - Available RF input power, 50 ohm source
     - 5.5 dBm
     - drive bench, ff_cold: the cells' gate-drain voltage reaches 5.5 V at 5.54 dBm (6.31 V at 8 dBm). At tt the limit is 7.33 dBm and at ff_hot 6.68 dBm, and the slow corners stay under 5.5 V up to 8 dBm.
   * - Peak drain voltage
     - 11 V
     - kit limit for drain to source; 6.97 V at 8 dBm at ff_cold (drive bench)
   * - VDD
     - 3.6 V
     - the highest supply that was simulated; the kit rates its thick-oxide devices to 5.5 V
   * - EN
     - VDD
     - level-shifter gate, thick oxide


5. Operating conditions
-----------------------

The amplifier is specified over the conditions in the table, and the five
sign-off corners below span them.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 30

   * - Condition
     - Minimum
     - Maximum
     - Note
   * - VDD (and the choke's supply)
     - 3.0 V
     - 3.6 V
     - one supply for the die and the choke
   * - Temperature
     - -40 C
     - 85 C
     -
   * - IREF sink
     - 50 uA
     - 50 uA
     - temperature-flat, works down to 0.70 V at the pin
   * - EN high
     - 1.2 V
     - VDD
     - 1.8 V logic
   * - Source and load
     - 50 ohm
     - 50 ohm
     - through the board networks of section 9
   * - Frequency
     - 860 MHz
     - 960 MHz
     - gain and P1dB at 900 MHz

The five corners of the sign-off pair the process with supply, temperature
and the passives' spread.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 16 36

   * - Corner
     - Transistors
     - VDD
     - Temperature
     - Poly resistors and MIM
   * - tt
     - typical
     - 3.3 V
     - 25 C
     - typical
   * - ss_hot
     - slow
     - 3.0 V
     - 85 C
     - high
   * - ss_cold
     - slow
     - 3.0 V
     - -40 C
     - high
   * - ff_hot
     - fast
     - 3.6 V
     - 85 C
     - low
   * - ff_cold
     - fast
     - 3.6 V
     - -40 C
     - low

6. Electrical characteristics
-----------------------------

Unless another run is named, every figure in this section comes from the
whole sign-off of revision ab9c105 (`signoff run` of both configurations
on a clean clone), with pa_core simulated from its C-only extraction
(Magic) and pa_bias, pa_feedback and pa_enable from their schematics. The
table gives each row of the specification and of the project's own
configuration at tt and at its worst corner. The drive level is
1 dBm available from 50 ohm, and the small-signal level -20 dBm.

.. list-table::
   :header-rows: 1
   :widths: 36 16 12 12 12 12

   * - Parameter
     - Limit
     - tt
     - Worst
     - At
     - Bench
   * - S21 at 900 MHz
     - at least 12 dB
     - 13.10
     - 12.25
     - ss_hot
     - sparam
   * - S11, worst from 860 to 960 MHz
     - at most -10 dB
     - -13.43
     - -11.32
     - ss_cold
     - sparam
   * - Rollett K, least from 10 MHz to 6 GHz
     - above 1
     - 1.197
     - 1.167
     - ss_cold
     - sparam
   * - abs(delta), greatest from 10 MHz to 6 GHz
     - below 1
     - 0.936
     - 0.941
     - ff_cold
     - sparam
   * - Rollett K with Q-100 board inductors
     - above 1
     - 1.053
     - 1.030
     - ss_cold
     - sparam_q100
   * - abs(delta) with Q-100 board inductors
     - below 1
     - 0.973
     - 0.978
     - ff_cold
     - sparam_q100
   * - Bias loop phase margin
     - at least 50 deg
     - 67.0
     - 63.0
     - ff_cold
     - loop
   * - Gain after enable, -10 dBm available
     - at least 12 dB
     - 13.07
     - 12.23
     - ss_hot
     - burst
   * - Enable start-up, to within 0.5 dB
     - at most 1000 ns
     - 181
     - 216
     - ss_hot
     - burst
   * - Shutdown current, EN low, -10 dBm available
     - at most 10 uA
     - 0.006
     - 0.32
     - ff_hot
     - burst
   * - Settling after a drive step
     - at most 50 ns
     - 11.5
     - 16.4
     - ss_cold
     - step
   * - Output power at the drive level
     - at least 13 dBm
     - 13.78
     -
     - tt only
     - drive
   * - Gain compression at the drive level
     - at most 1 dB
     - 0.31
     -
     - tt only
     - drive
   * - Output P1dB of the transistors
     - at least 13 dBm
     - 16.75
     - 16.18
     - ss_hot
     - drive
   * - Idle supply current
     - at most 55 mA
     - 50.90
     -
     - tt only
     - idle
   * - Iq drift from 25 C, -40 to 85 C
     - at most 6 %
     - 0.20
     -
     - tt only
     - iq_temp
   * - S21 at 900 MHz, ff_hot at 3.0 V
     - at least 12 dB
     -
     - 12.25
     - ff_hot, 3.0 V
     - sparam
   * - Bias loop phase margin, ff_hot at 3.0 V
     - at least 50 deg
     -
     - 61.1
     - ff_hot, 3.0 V
     - loop
   * - Model output P1dB
     - at least 13 dBm
     - 16.86
     - 16.27
     - ss_hot
     - model
   * - Model gain against transistors at the drive level
     - at most 0.5 dB
     - 0.08
     -
     - tt only
     - model
   * - OIP3 from the model, tones 1 MHz apart (stretch)
     - at least 24 dBm
     - 27.2
     - 27.0
     - ss_cold
     - model
   * - PAE at the transistors' P1dB (stretch)
     - at least 25 %
     - 22.4
     -
     - tt only, missed
     - drive

The same run printed these figures without a limit. The bias loop crosses
at 27.2 MHz at tt (18.4 MHz at ss_hot, 41.3 MHz at ff_cold). The IREF pin
falls at most 14 mV below VSS while disabled. The drain peaks at 6.36 V at
8 dBm available at tt (6.97 V at ff_cold). The replica ratio departs from
its nominal 80 by 3.08% at tt (idle bench, ratio_error_pct). PAE at the
transistors' P1dB reads 22.4% at ss_hot, 25.3% at ss_cold, 19.8% at ff_hot
and 22.1% at ff_cold, outside the stretch row's corner.

The shutdown row is held with -10 dBm at the input. With 8 dBm available
and EN low, the RF swing on the clamped gate bus turns the cells on at its
peaks, and the supply draws 0.56 mA at tt, 1.59 mA at ff_hot and 0.08 mA at
ss_cold, with 15 dB of isolation from RFIN to the load (shutdown_drive
bench, `signoff sim` at revision c759fbb, whose circuits are those of
ab9c105).

6.1 Mismatch
~~~~~~~~~~~~

The sampled figures come from fixed-seed samples of the kit's mismatch
models, at the corner that each names. Each cell's current is read as the drop across its own
degeneration, so the cell spread carries that resistor's mismatch as well.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Value
     - Run
   * - Iq sigma over mean, 30 samples (limit 0.03)
     - 0.0278
     - whole sign-off of ab9c105, tt
   * - Largest cell departure from the array mean, 30 samples (limit 10 %)
     - 3.81 %
     - whole sign-off of ab9c105, tt, sample 19
   * - Iq sigma over mean, 100 samples
     - 0.0244
     - `make iq_mc_100` at revision 529cf8a, tt
   * - Largest cell departure, 100 samples
     - 4.16 %
     - `make iq_mc_100` at revision 529cf8a, tt
   * - Iq sigma over mean, 30 samples at ff_cold
     - 0.0340
     - `signoff sim` of iq_mc at ff_cold on a copy of revision 26c2014
   * - Model Iq error term, sigma over mean
     - 0.0207
     - model bench, whole sign-off of ab9c105, tt

The specification holds the mismatch at tt, where it is met. At ff_cold,
fast and cold at 3.6 V, 30 samples put Iq sigma over mean at 0.034, over
3 %. The circuits of revisions 529cf8a and 26c2014 are those of ab9c105.

The model's Iq error term sums four sources from the kit's mismatch
coefficients, each through its sensitivity at the operating point. It
reads lower than the samples, 0.0207 against 0.0278 and 0.0244 at tt,
because it leaves out the second stage and the bias mirrors of the error
amplifier and counts only the devices named below.

.. list-table::
   :header-rows: 1
   :widths: 44 14 14 14 14

   * - Source (one sigma, share of Iq)
     - tt
     - ss_hot
     - ff_hot
     - ff_cold
   * - Replica threshold, times the array's gm/ID
     - 0.89 %
     - 0.74 %
     - 0.81 %
     - 1.08 %
   * - Replica degeneration
     - 0.31 %
     - 0.32 %
     - 0.26 %
     - 0.31 %
   * - RD against the 12-unit string
     - 0.33 %
     - 0.33 %
     - 0.33 %
     - 0.33 %
   * - Error amplifier offset over the drop across RD
     - 1.81 %
     - 1.51 %
     - 1.93 %
     - 2.27 %
   * - Sum
     - 2.07 %
     - 1.75 %
     - 2.14 %
     - 2.55 %

7. Link budget
--------------

The link-budget model (the `model` bench) splits the small-signal gain into
the input mismatch, the input network's loss, the die's power gain from
RFIN to the drain, and the output network's loss, and fits a complex
polynomial core to single-level transients at 3, 5 and 7 dBm available.
Its figures below come from the whole sign-off of revision ab9c105 on the
extracted core.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - Input mismatch loss (dB)
     - 0.01
     - 0.01
     - 0.02
     - 0.04
     - 0.04
   * - Input network loss (dB)
     - 1.14
     - 1.00
     - 1.14
     - 1.13
     - 1.27
   * - Die power gain, RFIN to drain (dB)
     - 14.54
     - 13.56
     - 15.18
     - 13.80
     - 15.24
   * - Output network loss (dB)
     - 0.29
     - 0.29
     - 0.29
     - 0.29
     - 0.29
   * - Small-signal gain, S21 (dB)
     - 13.10
     - 12.25
     - 13.73
     - 12.34
     - 13.64
   * - Gain at the 1 dBm drive level (dB)
     - 12.70
     - 11.91
     - 13.27
     - 12.02
     - 13.23
   * - Input P1dB, available (dBm)
     - 4.77
     - 5.02
     - 4.05
     - 5.52
     - 4.76
   * - Output P1dB (dBm)
     - 16.86
     - 16.27
     - 16.79
     - 16.86
     - 17.41
   * - AM-PM at P1dB (deg)
     - 3.3
     - 2.2
     - 3.7
     - 2.8
     - 4.5
   * - OIP3, tones 1 MHz apart (dBm)
     - 27.2
     - 27.5
     - 27.0
     - 27.5
     - 27.0
   * - Class A ceiling of the swing (dBm)
     - 18.7
     - 17.6
     - 17.9
     - 19.4
     - 19.7
   * - Class A ceiling of the current (dBm)
     - 17.4
     - 17.4
     - 17.4
     - 17.4
     - 17.4
   * - Noise figure (dB)
     - 4.62
     - 4.94
     - 4.62
     - 4.65
     - 4.42
   * - Output noise density (dBm/Hz)
     - -156.1
     - -155.9
     - -156.6
     - -156.1
     - -156.9

The transistor run at the drive level, which the fit never used, gave
12.78 dB at tt against the model's 12.70 dB (gain error 0.08 dB), and the
fit's largest residual over its levels was 0.05 dB at any corner. The model
P1dB lies 0.1 dB above the drive bench's own 1 dB point at tt (16.75 dBm),
because the fit holds the AC small-signal gain while the drive bench takes
its reference from a -20 dBm transient. The swing ceiling is set by the
knee of the array's output curve at twice the idle current (0.52 to 0.64 V)
and the drain load in parallel form (46.8 ohm), the current ceiling by the
idle array current. The polynomial core is memoryless, so the tone spacing
only places the products. The noise figure includes the 50 ohm load's own
noise referred to the input. In the same runs a lone res_high_po and a lone
res_generic_po gave thermal noise of 1.00 times 4kTR, so the poly resistors
make their noise in .noise.

A model run costs about 3 minutes at tt (the three fit levels and the drive
level, each a 150 ns transient of the extracted core) and 2.3 minutes at
the other corners, against about 6 minutes for the drive bench's nine
levels.

8. Typical curves
-----------------

The plots are drawn by doc/plots.py (`make plots`) from the whole sign-off
of revision ab9c105, with pa_core extracted and the other blocks
schematic.

.. figure:: gain_pae.png

   Transducer gain and PAE against output power at tt (drive bench).

.. figure:: sparam.png

   S-parameters and Rollett K against frequency at tt, board inductors at
   Q 20 (sparam bench).

.. figure:: iq_temp.png

   Idle current against temperature at tt (iq_temp bench).

.. figure:: iq_mc.png

   Idle current over 30 fixed-seed mismatch samples at tt (iq_mc bench).

9. Application circuit
----------------------

The board parts are lumped, with each inductor at Q 20 and each capacitor
at Q 50 at 900 MHz (benches/board.spice). They were set once with
sizing/match.py on the extracted core, balancing S21 at ss_hot against S11
at ss_cold and K with Q-100 inductors, and are held at every corner.

::

   50 ohm ──┬── 10.25 nH ── RFIN   DRAIN ──┬── 470 pF ── 50 ohm
            │                                │
          5.25 pF                         6.5 nH
            │                                │
           VSS                              VDD

The table lists the values.

.. list-table::
   :header-rows: 1
   :widths: 30 15 55

   * - Part
     - Value
     - Role
   * - Shunt capacitor at the source
     - 5.25 pF
     - sets the 50 ohm real part of the input
   * - Series inductor to RFIN
     - 10.25 nH
     - cancels Cin and the gate bus and completes the transform
   * - Choke, VDD to DRAIN
     - 6.5 nH
     - feeds the array and is the shunt element of the output match, 91 mV DC drop at 49 mA
   * - Series capacitor to the load
     - 470 pF
     - DC block
   * - IREF
     - 50 uA
     - temperature-flat sink from the SoC

The feedback holds the drain's own output impedance near 40 ohm, so the
output is close to a conjugate match without a step-up. A larger choke
raises PAE (24.3% at 7 nH) at the cost of S11 margin at the fast,
high-passive crossing, and is not used.

10. Conditions of the figures
-----------------------------

Each bench is a plain ngspice deck in benches/ that drives the amplifier
through the board networks from a 50 ohm source into a 50 ohm load, with
the IREF sink as a 50 uA source behind 20 Mohm and 1 pF, and EN from the
corner's logic supply through 50 ohm. The table gives the conditions of
each figure.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Bench
     - Conditions
   * - sparam
     - AC S-parameters, 10 MHz to 6 GHz for K and abs(delta), 860 to 960 MHz for S11, S21 at 900 MHz; board inductors at Q 20
   * - sparam_q100
     - as sparam with the board inductors at Q 100
   * - loop
     - loop gain of the bias loop at VBIAS by voltage and current injection at one cut (Middlebrook's general method), phase margin at the crossing
   * - burst
     - EN low for 200 ns then a 0.5 ns edge, -10 dBm available throughout; shutdown current averaged just before the edge, start-up to within 0.5 dB of the final output amplitude, gain from the settled output
   * - step
     - 4 dBm available switched on at 100 ns and off at 400 ns with 5 ns edges; the worst of the gate bus and VBIAS period means settling to 1 mV and the output amplitude settling to 0.1 dB (on) or under 1 % (off)
   * - drive
     - -20 dBm, then 1 to 8 dBm in 1 dB steps, each 150 ns at 25 ps steps, measured over the last 20 ns and checked against the 20 ns before; P1dB from the -20 dBm gain, PAE with the power delivered at the input port
   * - idle
     - undriven supply current of both supplies from a transient
   * - iq_temp
     - array current at -40, -15, 0, 25, 50 and 85 C at tt
   * - iq_mc
     - 30 fixed-seed mismatch samples at tt, idle current and each cell's current from its degeneration drop
   * - shutdown_drive
     - EN low, 8 dBm available for 200 ns, supply current over the last 20 ns; no row, run with `make shutdown_drive CORNER=...`
   * - model
     - DC sweeps of pa_core alone, .op, AC and .noise of the amplifier at 900 MHz, single-level transients as in the drive bench at 3, 5 and 7 dBm (9, 11 and 13 dBm added where the 1 dB point is not yet inside), and one at 1 dBm at tt

11. Layout
----------

pa_core is drawn by layout/pa_core.py and measures 531 by 72.4 um
(38470 um2). The sixteen cells sit in one row of two mirrored halves, with
the replica at the centroid and dummies at the ends, and their sources
return onto a 30 um strap of met3 to met5. In the sign-off of revision
ab9c105 the core had zero DRC errors in Magic and KLayout, matched its
schematic in netgen, and held S21 at every corner on its own (worst 12.25
dB at ss_hot); a replica drawn with the cell's 25 fingers fails LVS as it
should. The other blocks are not drawn.

.. figure:: pa_core_layout.png

   pa_core as drawn (`make picture`).
