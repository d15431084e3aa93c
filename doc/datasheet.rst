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
     - 50 ohm of gate ballast a cell (43.8 ohm of res_high_po and 6.2 ohm of drawn gate wiring) and 5.5 ohm of res_generic_po source degeneration as drawn (1.7 ohm of body, 2.4 ohm of heads and 1.3 ohm of source contacts). A FET gate draws no DC current, so the gate ballast only spreads the RF drive and damps the gate bus, and the source degeneration alone evens out the cell currents.
   * - Bias tracking
     - A bias transistor matched to the unit cell follows its Vbe over temperature
     - A replica of the unit cell (5 fingers against 400, 1:80) tracks the threshold voltage instead of Vbe. It sits in a resistor-ratio feedback mirror: an error amplifier holds the replica drain 0.6 V below the supply (one string unit at 0.6 mA), close enough to the array drain that channel-length modulation does not break the ratio. Iq is then set by the reference current and a ratio of like resistors.
   * - Feedback pair
     - Rf 2,200 ohm and Cf 10 pF, collector to base
     - Rf 475 ohm (res_high_po) and Cf 12 pF (cap_mim_m3_1), drain to gate. The FET cells' higher input capacitance needs more feedback current for a low-Q, real input at the gate bus, and their larger gate-drain capacitance needs a more resistive feedback pair for the die to be stable on its own. MIM is the kit's linear capacitor.
   * - Stability
     - Board loss and the feedback pair
     - A 6.93 ohm input resistor of res_high_po stripes on the die and the feedback pair hold the die's own K above 1 from 100 MHz to 6 GHz between 50 ohm ports, with no board part. Below 100 MHz the die relies on its drain being fed through an inductor (section 6.2).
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
board is one shunt inductor at RFIN behind a DC block, which tunes out the
gate bus seen through Cin. When EN is low, the level shifter turns off the supply
switches of the bias block and clamps the error amplifier's output, VBIAS
and the IREF pin to VSS, so the array is off.

3. Ports
--------

The top cell is ``pipadrive`` in netlist/pipadrive.spice, drawn as a hard
macro of 651.2 x 289.0 um (section 11.1). Its LEF abstract is
lef/pipadrive.lef and its Verilog blackbox netlist/pipadrive.v. The table
gives each pin's edge, metal, width and the centre of its shape in um from
the macro's lower-left corner.

.. list-table::
   :header-rows: 1
   :widths: 10 12 24 54

   * - Port
     - Type
     - Pin
     - Description
   * - VDD
     - supply
     - top, met5, 6 um, x 434.0
     - 3.0 to 3.6 V for the bias and enable blocks. The array is fed through the board choke from the same supply.
   * - VSS
     - ground
     - bottom, met4, 22 um, x 11.0 and 609.0
     - substrate and source returns. Both pins must be connected to the board ground with negligible inductance, which the figures assume. Inductance in that return lowers S21.
   * - RFIN
     - RF input
     - top, met4, 20 um, x 310.0
     - through Rin (6.93 ohm) and Cin (25 pF) to the gate bus, DC-free
   * - DRAIN
     - RF output
     - bottom, met5, 24 um, x 310.0
     - open drain of the array
   * - IREF
     - analog input
     - top, met3, 2 um, x 393.6
     - 50 uA temperature-flat sink from the SoC. The pin sits at 0.70 to 0.80 V while enabled and at VSS while disabled.
   * - EN
     - logic input
     - top, met3, 1.6 um, x 529.8
     - high enables; 1.8 V logic (VIH 1.2 V), tolerant up to VDD

.. figure:: pipadrive_floorplan.png

   Floorplan and pin map of the macro, drawn from its GDS (`make picture`).

4. Absolute ratings
-------------------

The thick-oxide cells are the devices under the largest stress, because the
drain swings above the supply while the gate swings the other way. The
kit's models hold the g5v0d10v5 devices to 5.5 V across the gate oxide
(gate to source and gate to drain) and 10.5 V drain to source, the
rating that the g5v0d10v5 device's name carries, and the
ratings below keep every device inside them. The drive and vswr benches
print the cells' peak gate-drain voltage at each level, read between the
drain and the gate bus, and the level at which it crosses 5.5 V.

The table gives the ratings. The 50 ohm figures come from the drive bench of
the whole sign-off of revision bf1855f, and the mismatch figures from the
vswr bench (`make vswr`, doc/vswr.md, revision 62d1146 with the vswr bench
added and the circuits unchanged), both on the extracted leaves (C-only).
The voltage limits are the kit's and were not simulated here.

.. list-table::
   :header-rows: 1
   :widths: 40 15 45

   * - Rating
     - Value
     - Source
   * - Available RF input power, 50 ohm source and load
     - 5.4 dBm
     - drive bench, ff_cold: the cells' gate-drain voltage reaches 5.5 V at 5.47 dBm. At tt the limit is 7.29 dBm and at ff_hot 6.53 dBm, and the slow corners stay under 5.5 V up to 8 dBm. The rating was 5.5 dBm before the leaves were drawn (5.59 dBm at ff_cold, revision f1148fe).
   * - Available RF input power, load VSWR 3:1 at any phase
     - 2.9 dBm
     - vswr bench, ff_cold: 5.5 V is reached at 2.91 dBm with the reflection at +45 degrees; 4.33 dBm at tt
   * - Available RF input power, load VSWR 6:1 at any phase
     - 2.1 dBm
     - vswr bench, ff_cold: 5.5 V is reached at 2.14 dBm with the reflection at +45 degrees; 3.62 dBm at tt
   * - Peak drain voltage
     - 10.5 V
     - the device's own drain-to-source rating; 6.93 V at 8 dBm at ff_cold (drive bench), 7.63 V at 6 dBm into 6:1 at ff_cold (vswr bench)
   * - VDD
     - 3.6 V
     - the highest supply that was simulated; the kit rates its thick-oxide devices to 5.5 V
   * - EN
     - VDD
     - level-shifter gate, thick oxide

4.1 Load mismatch
~~~~~~~~~~~~~~~~~

The vswr bench loads the output port with a lossless 50 ohm line ending in
150 or 300 ohm and turns the reflection through eight phases 45 degrees
apart. Where the reflection lies near the real axis on the high-impedance
side (0 and +45 degrees), the drain swings further above the supply for a
given drive, and the gate-drain voltage reaches 5.5 V first. Where it lies on
the low-impedance side, the swing is small but the cells draw more current.
The table gives the worst phase at each corner that was run.

.. list-table::
   :header-rows: 1
   :widths: 14 10 16 20 20 20

   * - Corner
     - VSWR
     - Rated drive
     - Supply current at the rated drive, highest phase
     - Gate-drain voltage at 1 dBm, highest phase
     - Highest spur, -6 to 6 dBm
   * - tt
     - 3:1
     - 4.33 dBm
     - 71.4 mA
     - 4.51 V
     - -64 dBc
   * - tt
     - 6:1
     - 3.62 dBm
     - 73.6 mA
     - 4.76 V
     - -64 dBc
   * - ff_cold
     - 3:1
     - 2.91 dBm
     - 70.3 mA
     - 4.92 V
     - -63 dBc
   * - ff_cold
     - 6:1
     - 2.14 dBm
     - 73.5 mA
     - 5.14 V
     - -62 dBc

At the specified drive level of 1 dBm every device stays inside its ratings
into 3:1 and 6:1 at every phase. The 3:1 rating lies under the amplifier's
own 1 dB input point (5.27 dBm at tt and ss_hot, sweep bench), so an
amplifier whose load can reach
3:1 must be held out of compression. This is a limit of use, recorded in
Design failures, section 56. No spur lies within 62 dB of the carrier, and
no run oscillated. pa_core's current-density check holds the drain and
source paths at 74 mA, the highest steady supply current at a rated drive
into either load, and prints the 96.4 mA drawn at 6 dBm into 6:1 at ff_cold,
which is beyond the rating and exceeds half the tech LEF figure on the
drain bus.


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

The figures hold with both VSS pins returned to the board ground with
negligible inductance. That return is common to the cells' sources, so
inductance in it degenerates the whole array and lowers S21.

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
whole sign-off of revision bf1855f (`.ci/run` on a clean clone), with
every leaf (pa_core, pa_input, pa_feedback, pa_bias and pa_enable)
simulated from its C-only extraction (Magic). The final sign-off, on a
clean clone of revision 19b0025, gave the same worst figure for every row.
The table gives each row of the specification and of the project's own
configuration at tt and at its worst corner. The drive level is 1 dBm available from 50 ohm, and the
small-signal level -20 dBm. The rows at IREF 25 uA belong to the low-power
mode of section 6.3, which lies outside the specified conditions.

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
     - 13.34
     - 12.63
     - ss_hot
     - sparam
   * - S11, worst from 860 to 960 MHz
     - at most -10 dB
     - -19.59
     - -15.57
     - ff_cold
     - sparam
   * - Rollett K, least from 10 MHz to 6 GHz
     - above 1
     - 1.182
     - 1.136
     - ff_cold
     - sparam
   * - abs(delta), greatest from 10 MHz to 6 GHz
     - below 1
     - 0.906
     - 0.907
     - ss_cold
     - sparam
   * - Rollett K with Q-100 board inductors
     - above 1
     - 1.087
     - 1.069
     - ff_cold
     - sparam_q100
   * - abs(delta) with Q-100 board inductors
     - below 1
     - 0.979
     - 0.979
     - ss_hot
     - sparam_q100
   * - Rollett K of the die alone, 100 MHz to 6 GHz
     - above 1
     - 1.052
     - 1.037
     - ss_cold
     - die
   * - abs(delta) of the die alone, 100 MHz to 6 GHz
     - below 1
     - 0.414
     - 0.464
     - ff_cold
     - die
   * - Bias loop phase margin
     - at least 50 deg
     - 83.9
     - 79.2
     - ff_hot
     - loop
   * - Gain after enable, -10 dBm available
     - at least 12 dB
     - 13.31
     - 12.61
     - ss_hot
     - burst
   * - Enable start-up, to within 0.5 dB
     - at most 1000 ns
     - 184
     - 210
     - ss_hot
     - burst
   * - Shutdown current, EN low, -10 dBm available
     - at most 10 uA
     - 0.06
     - 0.44
     - ff_hot
     - burst
   * - Settling after a drive step
     - at most 50 ns
     - 17.9
     - 23.8
     - ss_cold
     - step
   * - Output power at the drive level
     - at least 13 dBm
     - 14.07
     - 
     - tt only
     - drive
   * - Gain compression at the drive level
     - at most 1 dB
     - 0.26
     - 
     - tt only
     - drive
   * - Output P1dB of the transistors
     - at least 13 dBm
     - 17.58
     - 16.87
     - ss_hot
     - drive
   * - Idle supply current
     - at most 55 mA
     - 52.36
     - 
     - tt only
     - idle
   * - Iq drift from 25 C, -40 to 85 C
     - at most 6 %
     - 0.16
     - 
     - tt only
     - iq_temp
   * - S21 at 900 MHz, ff_hot at 3.0 V
     - at least 12 dB
     - 
     - 12.53
     - ff_hot, 3.0 V
     - sparam
   * - Bias loop phase margin, ff_hot at 3.0 V
     - at least 50 deg
     - 
     - 76.8
     - ff_hot, 3.0 V
     - loop
   * - Model output P1dB
     - at least 13 dBm
     - 17.62
     - 16.90
     - ss_hot
     - model, revision 6160628
   * - Model gain against transistors at the drive level
     - at most 0.5 dB
     - 0.01
     - 
     - tt only
     - model, revision 6160628
   * - OIP3 from the model, tones 1 MHz apart (stretch)
     - at least 24 dBm
     - 29.9
     - 29.0
     - ff_hot
     - model, revision 6160628; transistors 29.91 dBm at tt (section 7.1)
   * - PAE at the transistors' P1dB (stretch)
     - at least 25 %
     - 27.2
     - 
     - tt only
     - drive
   * - Rollett K at IREF 25 uA (low-power mode)
     - above 1
     - 1.191
     - 1.134
     - ff_cold
     - sparam
   * - abs(delta) at IREF 25 uA (low-power mode)
     - below 1
     - 0.905
     - 0.907
     - ss_cold
     - sparam
   * - Bias loop phase margin at IREF 25 uA (low-power mode)
     - at least 50 deg
     - 77.9
     - 74.7
     - ff_hot
     - loop

The same run printed these figures without a limit. The bias loop crosses
at 27.8 MHz at tt (18.4 MHz at ss_hot, 42.7 MHz at ff_cold). The drain
peaks at 6.34 V at 8 dBm available at tt (6.93 V at ff_cold). The replica
ratio departs from its nominal 80 by 6.12% at tt (idle bench,
ratio_error_pct), because the replica drain sits 0.6 V under the array
drain.

Each rising edge of EN draws a brief supply current peak above the idle
current while VBIAS overshoots, and the supply and its bypass must deliver
it.

Every figure above is on the C-only extraction, which cannot see the
resistance of poly, li, contacts and buses. `make rc` at revision 4bd2f4f
(doc/rc.md), whose leaves are those of bf1855f, ran the S-parameter
benches with every leaf extracted with resistance as well. The table gives
both.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - S21, C-only
     - S21, RC
     - S11, C-only
     - S11, RC
     - Die K, C-only
     - Die K, RC
   * - tt
     - 13.34 dB
     - 12.18 dB
     - -19.59 dB
     - -16.64 dB
     - 1.052
     - 1.131
   * - ss_hot
     - 12.63 dB
     - 11.52 dB
     - -15.80 dB
     - -13.88 dB
     - 1.064
     - 1.137
   * - ss_cold
     - 13.99 dB
     - 12.83 dB
     - -18.06 dB
     - -18.52 dB
     - 1.037
     - 1.110
   * - ff_cold
     - 13.85 dB
     - 12.65 dB
     - -15.57 dB
     - -21.38 dB
     - 1.045
     - 1.124
   * - ff_hot
     - 12.64 dB
     - 11.49 dB
     - -16.07 dB
     - -14.90 dB
     - 1.071
     - 1.146

With resistance, S21 misses 12 dB at every corner but tt and ss_cold
(11.39 dB at ff_hot with 3.0 V), 1.15 dB under the C-only figure. The miss
is listed in signoff/pending, and section 12 gives its causes and the
levers tried. K, abs(delta), the die's own K and S11 hold with resistance
at every corner.

The shutdown row is held with -10 dBm at the input. Under a stronger drive
with EN low, the RF swing that reaches the clamped gate bus through Cin
lifts it towards the cells' threshold on its peaks (0.1 V at -10 dBm and
0.73 to 0.78 V at 8 dBm), and the cells conduct in weak inversion. The
input reaches the load through the Rf-Cf pair, which stays in place when
the cells are off. The table gives the off state under drive from the
shutdown_drive bench at eight levels from -10 to 8 dBm (`make off_state`,
doc/off_state.md, revision 62d1146 with the bench's level made a
parameter and the circuits unchanged, extracted leaves, C-only).

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 20 22

   * - Corner
     - Supply current at 0 dBm
     - at 4 dBm
     - at 8 dBm
     - Isolation, -10 to 8 dBm
     - Largest drive for under 10 uA
   * - tt
     - 0.10 uA
     - 1.8 uA
     - 178 uA
     - 14.6 to 15.0 dB
     - 5.6 dBm
   * - ss_hot
     - 0.52 uA
     - 5.9 uA
     - 254 uA
     - 14.8 to 15.2 dB
     - 4.6 dBm
   * - ss_cold
     - 0.002 uA
     - 0.021 uA
     - 9.2 uA
     - 14.9 to 15.4 dB
     - above 8 dBm
   * - ff_cold
     - 0.006 uA
     - 0.20 uA
     - 74 uA
     - 14.3 to 14.8 dB
     - 6.8 dBm
   * - ff_hot
     - 3.2 uA
     - 32 uA
     - 916 uA
     - 14.2 to 14.6 dB
     - 2.2 dBm

The off-state supply current therefore stays under 10 uA at every corner
up to 2.2 dBm available, which is above the 1 dBm drive level. A source
that keeps driving RFIN while EN is low must stay under that level where
the shutdown current matters.

6.1 Mismatch
~~~~~~~~~~~~

The sampled figures come from fixed-seed samples of the kit's mismatch
models, at the corner that each names. Each cell's current is read as the
drop across its own degeneration, so the cell spread carries that
resistor's mismatch as well. The 100-sample and corner runs were made at
revision 9367a9c, before the other leaves were drawn, and were not rerun.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Value
     - Run
   * - Iq sigma over mean, 30 samples (limit 0.03)
     - 0.0151
     - whole sign-off of bf1855f, tt
   * - Largest cell departure from the array mean, 30 samples (limit 10 %)
     - 6.01 %
     - whole sign-off of bf1855f, tt, sample 9
   * - Iq sigma over mean, 100 samples
     - 0.0166
     - `make iq_mc_100`, tt
   * - Iq sigma over mean, 30 samples at ss_hot, ss_cold, ff_cold, ff_hot
     - 0.0140, 0.0167, 0.0192, 0.0160
     - `make iq_mc_corners`
   * - Model Iq error term, tt
     - 0.0145
     - model bench, whole sign-off of bf1855f
   * - Model Iq error term at ss_hot, ss_cold, ff_cold, ff_hot
     - 0.0122, 0.0151, 0.0180, 0.0145
     - model bench, whole sign-off of bf1855f

The error amplifier's offset acts against the drop across RD, so that
drop is 0.6 V. Runs with one group of devices mismatched at a time
(`make iq_groups`, doc/iq_contributors.md, 30 samples at tt) give the
contributors below, before and after the drop was doubled from 0.3 V, with
the model's term for each. The model counts every group above 0.001 and
reads 13% under the 100-sample figure at tt.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Group, sigma over mean
     - 0.3 V drop
     - 0.6 V drop
     - Model, 0.6 V
   * - Error amplifier load pair
     - 0.0201
     - 0.0104
     - 0.0093
   * - Replica transistor
     - 0.0092
     - 0.0090
     - 0.0090
   * - Compensation sinks
     - 0.0075
     - 0.0039
     - 0.0040
   * - Ratio string (RD and Rref)
     - 0.0050
     - 0.0031
     - 0.0027
   * - Input pair
     - 0.0041
     - not run
     - 0.0022
   * - Replica Rs and Rg
     - 0.0037
     - not run
     - 0.0027
   * - Input pair degeneration
     - 0.0025
     - not run
     - 0.0014
   * - Unit cells, transistors and resistors
     - 0.0009
     - not run
     - 0.0011
   * - All devices
     - 0.0259
     - 0.0166 (100 samples)
     - 0.0144

6.2 Stability of the die alone
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The die bench puts 50 ohm ports on RFIN and DRAIN, feeds the drain through
an ideal choke and couples it through an ideal DC block, so no board part
adds loss. The table gives its figures on the C-only core (whole sign-off
of revision f1148fe). The die's own K rows hold from 100 MHz to 6 GHz, and
`make rc` gives K of at least 1.049 with resistance (doc/rc.md).

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 16 18 18

   * - Corner
     - K, least
     - At MHz
     - abs(delta), greatest
     - S21 at 900 MHz
     - K at 10 MHz
   * - tt
     - 1.060
     - 676
     - 0.403
     - 10.88 dB
     - 0.64
   * - ss_hot
     - 1.090
     - 575
     - 0.377
     - 10.37 dB
     - 0.69
   * - ss_cold
     - 1.038
     - 631
     - 0.417
     - 11.59 dB
     - 0.65
   * - ff_cold
     - 1.044
     - 813
     - 0.457
     - 11.20 dB
     - 0.63
   * - ff_hot
     - 1.095
     - 741
     - 0.390
     - 10.13 dB
     - 0.66

Below 100 MHz, Cin and Cf open up and the gate bus is held only by the
270 ohm bias feed, so the die keeps 7 to 9 dB of gain at 10 MHz while
RFIN reflects almost all that reaches it, and K falls under 1. The die is then stable
for any passive source at RFIN when its drain sees less than 17.8 ohm,
the least over the five corners (ff_cold, at 30 MHz). The application's
8 nH choke from a bypassed supply presents at most 5.5 ohm up to 100 MHz.
A drain left at 50 ohm through a DC block, with no choke, is outside this
condition. The table gives K and mu (the distance from the centre of the
load plane to the nearest unstable load) of the die alone at ff_cold, the
worst corner below 100 MHz (sizing/match.py on the C-only core at revision
5195a6c, whose circuits differ from f1148fe only in the degeneration heads).

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12

   * - Figure at ff_cold
     - 10 MHz
     - 20 MHz
     - 30 MHz
     - 50 MHz
     - 100 MHz
   * - Rollett K
     - 0.628
     - 0.708
     - 0.833
     - 0.986
     - 1.100
   * - mu
     - 0.673
     - 0.703
     - 0.815
     - 0.983
     - 1.133

6.3 Power modes
~~~~~~~~~~~~~~~

IREF sets Iq at 960 x IREF, so the SoC picks the power mode with it. The
specification's rows hold at 50 uA. Modes below 50 uA lie outside the
specified conditions, and only K, abs(delta) and the bias loop's phase
margin are held there, by the project's own rows at 25 uA at every corner.
The table gives the figures at tt from `make modes` at revision 8a35727,
whose circuits are those of f1148fe (C-only extracted core, 30 mismatch
samples). Iq sigma rises as IREF falls, because the drop across RD falls
with it (0.3 V at 25 uA).

.. list-table::
   :header-rows: 1
   :widths: 14 14 14 14 16 14 14

   * - IREF
     - Idle current
     - Iq sigma over mean
     - S21 at tt
     - S21, worst corner
     - P1dB
     - PAE at P1dB
   * - 25 uA
     - 26.28 mA
     - 0.028
     - 12.36 dB
     - 11.38 dB (ss_hot)
     - 13.05 dBm
     - 16.5 %
   * - 35 uA
     - 36.58 mA
     - 0.021
     - 12.82 dB
     - 11.93 dB (ss_hot)
     - 15.47 dBm
     - 21.8 %
   * - 50 uA
     - 52.29 mA
     - 0.0151
     - 13.16 dB
     - 12.36 dB (ss_hot)
     - 17.63 dBm
     - 27.4 %

7. Link budget
--------------

The link-budget model (the `model` bench) splits the small-signal gain into
the input mismatch, the input network's loss, the die's power gain from
RFIN to the drain, and the output network's loss. Its polynomial core
takes the third-order term from the complex gain difference of single
tones at -16 and -10 dBm available, where the third order leads, and fits
the higher terms to single tones at 3, 5 and 7 dBm with the small-signal
gain held. Its figures below come from the model bench at the five
corners at revision 6160628 (`signoff sim signoff/pipadrive.toml model`,
every leaf from its C-only extraction, circuits of bf1855f).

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
     - 0.03
     - 0.00
     - 0.04
     - 0.03
   * - Input network loss (dB)
     - 0.44
     - 0.46
     - 0.39
     - 0.49
     - 0.42
   * - Die power gain, RFIN to drain (dB)
     - 14.02
     - 13.36
     - 14.62
     - 13.40
     - 14.53
   * - Output network loss (dB)
     - 0.23
     - 0.23
     - 0.23
     - 0.23
     - 0.23
   * - Small-signal gain, S21 (dB)
     - 13.34
     - 12.63
     - 13.99
     - 12.64
     - 13.85
   * - Gain at the 1 dBm drive level (dB)
     - 13.05
     - 12.35
     - 13.68
     - 12.37
     - 13.60
   * - Input P1dB, available (dBm)
     - 5.28
     - 5.26
     - 4.59
     - 5.97
     - 5.37
   * - Output P1dB (dBm)
     - 17.62
     - 16.90
     - 17.57
     - 17.61
     - 18.22
   * - AM-PM at P1dB (deg)
     - 2.8
     - 2.0
     - 3.2
     - 2.5
     - 3.9
   * - OIP3, tones 1 MHz apart (dBm)
     - 29.9
     - 29.2
     - 31.1
     - 29.0
     - 32.0
   * - Class A ceiling of the swing (dBm)
     - 18.6
     - 17.5
     - 18.0
     - 19.4
     - 19.7
   * - Class A ceiling of the current (dBm)
     - 17.8
     - 17.8
     - 17.8
     - 17.7
     - 17.8
   * - Noise figure (dB)
     - 4.42
     - 4.73
     - 4.45
     - 4.39
     - 4.16
   * - Output noise density (dBm/Hz)
     - -156.1
     - -155.7
     - -156.5
     - -156.0
     - -156.9

The transistor run at the drive level, which the fit never used, gave
13.07 dB at tt against the model's 13.05 dB (gain error 0.01 dB). The swing
ceiling is set by the knee of the array's output curve at twice the idle
current (0.6 V at tt) and the drain load in parallel form (47.4 ohm at tt),
the current ceiling by the idle array current. The polynomial core is
memoryless, so the tone spacing only places the products. The noise
figure includes the 50 ohm load's own noise referred to the input. In the
same runs a lone res_high_po and a lone res_generic_po gave thermal noise
of 1.00 times 4kTR, so the poly resistors make their noise in .noise.

7.1 Linearity on the transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The two_tone bench drives the amplifier with two equal tones at 899.5 and
900.5 MHz and fits every product up to the seventh order on the raw time
points over one envelope period (1 us) after 160 ns of settling, with
steps of at most 12.5 ps. The table sets its intercept beside the model's
at each corner, both on the extracted leaves (C-only), at -16 dBm
available a tone, where the third order leads. The tt figures come from
`make two_tone` at revision 6160628 (doc/two_tone.md), and those of the
other corners from the two_tone bench at revision b123bdc, whose circuits
and bench are the same. The model's figures come from the model bench at
the five corners at 6160628, and before the change at 62d1146.

.. list-table::
   :header-rows: 1
   :widths: 16 18 18 18 18

   * - Corner
     - Transistors, OIP3
     - Model, OIP3
     - Model before the low-level fit
     - IM3 slope, -16 to -10 dBm
   * - tt
     - 29.91 dBm
     - 29.90 dBm
     - 28.95 dBm
     - 3.04
   * - ss_hot
     - 29.14 dBm
     - 29.21 dBm
     - 28.61 dBm
     - 3.06
   * - ss_cold
     - 31.16 dBm
     - 31.09 dBm
     - 28.93 dBm
     - 3.09
   * - ff_cold
     - 32.37 dBm
     - 31.99 dBm
     - 29.17 dBm
     - 3.03
   * - ff_hot
     - 28.97 dBm
     - 29.01 dBm
     - 28.80 dBm
     - 2.99

At tt the transistors give 29.73 dBm at -10 dBm a tone, with IM3 at -52.9
dBc. Before the third-order term was taken from low levels, the model read
up to 3.2 dB low at ff_cold (Design failures, section 57). The intercept
converges to first order in the time step: at tt it read 30.09, 29.92 and
29.82 dBm at 25, 12.5 and 6.25 ps, so the 12.5 ps figure may be about
0.1 dB high, and the model's own 25 ps levels carry the same bias.

A model run costs about 4 minutes at a corner (five levels and the drive
level at tt, each a 150 ns transient of the extracted leaves), against
about 6 minutes for the drive bench's nine levels.

8. Typical curves
-----------------

The plots are drawn by doc/plots.py (`make plots`) from the whole sign-off
of revision bf1855f, with every leaf extracted (C-only).

.. figure:: gain_pae.png

   Transducer gain and PAE against output power at tt (drive bench).

.. figure:: sweep.png

   Transducer gain, PAE, AM-PM and supply current against output power at
   tt and ss_hot, the corner of the lowest 1 dB point, from -20 to 9 dBm
   available in 1 dB steps and 0.25 dB steps within 3 dB of the 1 dB point
   (sweep bench, `make sweep` at revision ee13058, whose circuits are those
   of bf1855f, extracted leaves, C-only). doc/sweep.md lists every level.

The sweep gives these figures at the 1 dB point.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Figure at the 1 dB point
     - tt
     - ss_hot
   * - Available input power
     - 5.27 dBm
     - 5.27 dBm
   * - Output power
     - 17.60 dBm
     - 16.90 dBm
   * - Gain
     - 12.33 dB
     - 11.63 dB
   * - PAE
     - 27.2 %
     - 26.5 %
   * - AM-PM against -20 dBm
     - +3.26 deg
     - +2.42 deg
   * - Supply current (52.38 and 52.54 mA undriven)
     - 60.29 mA
     - 57.41 mA

The drive bench of the same revision gives 17.58 and 16.87 dBm for the
output 1 dB point at the two corners.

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
at Q 50 at 900 MHz (benches/board.spice). The shunt inductor at RFIN was
set once with sizing/match.py for the best S11 at tt with every leaf
extracted, where it gives -19.6 dB, and the choke for PAE with S21 held.
Both are held at every corner. The die is
stable on its own from 100 MHz up, so the board is not needed for K.

::

   50 ohm ── 470 pF ──┬── RFIN   DRAIN ──┬── 470 pF ── 50 ohm
                      │                  │
                    5.0 nH             8.0 nH
                      │                  │
                     VSS                VDD

The table lists the values.

.. list-table::
   :header-rows: 1
   :widths: 30 15 55

   * - Part
     - Value
     - Role
   * - Series capacitor at the source
     - 470 pF
     - DC block
   * - Shunt inductor at RFIN
     - 5.0 nH
     - tunes out the gate bus seen through Cin, which leaves RFIN near 50 ohm
   * - Choke, VDD to DRAIN
     - 8.0 nH
     - feeds the array, is the shunt element of the output match and sets the load line, 111 mV DC drop at 49 mA
   * - Series capacitor to the load
     - 470 pF
     - DC block
   * - IREF
     - 50 uA
     - temperature-flat sink from the SoC

The feedback holds the drain's own output impedance near 40 ohm, so the
output is close to a conjugate match without a step-up. The choke trades
PAE against S21: 7 nH gives 23.9% at the 1 dB point, 8 nH 26.7% and 10 nH
30.5%, with the worst S21 at 12.21, 12.18 and 12.08 dB, on the circuits of
revision 5195a6c (Design failures, section 43). The choke's supply end must be bypassed to VSS, since the die
relies on the choke below 100 MHz (section 6.2).

Both VSS pins return to the board ground with negligible inductance, as
every bench assumes. Inductance in that return, such as a bond wire, a
bump or a run of on-chip ground, lowers S21 (section 5).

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
   * - die
     - AC S-parameters of the die alone between 50 ohm ports at RFIN and DRAIN, 10 MHz to 6 GHz, drain fed through an ideal 1 H choke and coupled through an ideal 1 F capacitor; K and abs(delta) held from 100 MHz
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
     - EN low, 8 dBm available (the deck parameter p_avail) for 200 ns, supply current, isolation and gate bus peak over the last 20 ns; no row, run at eight levels and five corners by `make off_state`
   * - sweep
     - one level a run (the deck parameter p_avail), otherwise as one level of the drive bench; no row, run at tt and ss_hot by `make sweep`
   * - two_tone
     - two equal tones at 899.5 and 900.5 MHz from one 50 ohm source, -16 and -10 dBm available a tone, each 1.16 us at steps of at most 12.5 ps; every product up to the seventh order fitted over the last 1 us; no row, run at tt with the model by `make two_tone`
   * - vswr
     - 50 ohm source, output port loaded by a lossless 50 ohm line ending in 50 x VSWR ohm (deck parameters vswr and phase, eight phases 45 degrees apart), -6, -2, 1, 3.5 and 6 dBm available, each 150 ns as in the drive bench; stress and supply current over the last 20 ns, spurs over the last 100 ns; no row, run at 3:1 and 6:1 at tt and ff_cold by `make vswr`
   * - model
     - DC sweeps of pa_core alone, .op of the amplifier and of single copies of the error amplifier's key devices at its node voltages, AC and .noise of the amplifier at 900 MHz, single-level transients as in the drive bench at -16 and -10 dBm for the third order and at 3, 5 and 7 dBm for the higher terms (9, 11 and 13 dBm added where the 1 dB point is not yet inside), and one at 1 dBm at tt

11. Layout
----------

Every leaf is drawn by its own gdstk script in layout/, and the scripts
share the kit's layer table and device drawings in layout/devices.py. The
table gives each leaf's size, its matching and its own configuration's row
in the whole sign-off of revision bf1855f, with the rest of the amplifier at
schematic level. Every leaf had zero DRC errors in Magic and KLayout,
matched its schematic in netgen, and its planted layout fault was caught
by LVS.

.. list-table::
   :header-rows: 1
   :widths: 14 14 40 32

   * - Cell
     - Size (um)
     - Matching as drawn
     - Own row, worst (corner)
   * - pa_core
     - 532.5 x 70.8
     - one row of two mirrored halves, replica at the centroid, dummies at both ends, mirrored source returns onto a 30 um strap of met3 to met5
     - core_s21, 12.76 dB (ff_hot)
   * - pa_input
     - 163.2 x 96.8
     - two mirrored halves about the centre line, which meets the gate bus's centre feed; nineteen Rin stripes in one row
     - input_s21, 13.35 dB (ff_hot)
   * - pa_feedback
     - 114.4 x 86.9
     - two mirrored halves of one Rf stripe over one Cf plate; DRAIN on met5 alone
     - feedback_die_k, 1.041 (ss_cold)
   * - pa_bias
     - 255.2 x 91.0
     - ratio string in one row with RD in the middle and a dummy at each end; input pair and degeneration as ABBA quads with dummies; load pair, compensation natives and sinks interleaved
     - bias_pm, 79.2 deg (ff_hot)
   * - pa_enable
     - 67.4 x 26.6
     - RD switch as 12 units of the REF switch's device, REF at their centre
     - enable_ioff, 0.27 uA (ff_hot)

By the layout script's count each core cell has 50 ohm of gate resistance
(43.8 ohm of res_high_po and 6.2 ohm of wiring) and 5.5 ohm of source
degeneration (a 1.7 ohm res_generic_po body, 2.4 ohm of heads counted as
ladders of contact rows, and 1.3 ohm of source contacts and strips). At
Magic's low and high contact values the source path is 3.8 and 7.3 ohm and
the gate 47.9 and 52.3 ohm. The input's wiring outside the res_high_po
model is 0.37 ohm (0.29 to 0.51), the feedback pair's 2.62 ohm (1.98 to
3.79), and every MIM top plate is fed by a via3 array over its whole area.
Each script also prints the current density of its wide nets and via
arrays against half the kit's tech LEF figure, and fails over it. The
core's drain leaves at both ends of its bus, which carries 2.67 mA/um a
half at the 64 mA that the rated drive draws at ff_cold (78% of half the
figure). The check also holds at 74 mA, the highest steady supply current at
a rated drive into 3:1 or 6:1 (section 4.1), where the bus reaches 91% and
the source strips' via1 82%. The 96.4 mA drawn at 6 dBm into 6:1 at
ff_cold lies beyond the rating and is printed only (118% on the bus).

.. figure:: pa_core_layout.png

   pa_core as drawn (`make picture`).

.. figure:: leaves_layout.png

   pa_input, pa_feedback, pa_bias and pa_enable as drawn, left to right at
   one scale (`make picture`).

11.1 The macro
~~~~~~~~~~~~~~

layout/pipadrive.py places the five leaves and draws the wiring between
them by hand, with no router. The core lies along the bottom edge with its
gate bus on top. pa_feedback stands on the gate bus's centre and pa_input
above it, and pa_input's GATE strap reaches the bus through two runners of
met3 and met4, 6 um wide, one either side of pa_feedback, so the input and
the feedback pair both meet the bus symmetrically about its centre.
pa_bias, mirrored, stands over the bus's right half with its GATE stub
dropping into the bus, and pa_enable stands above it, turned half round.
VBIAS (met1) and RDRAIN (met1 and met2) run from the replica's pins at the
centre of the core's top edge to the loop in a channel between the core
and the leaves above it. The wires between pa_enable and pa_bias come down
on met5 onto pads stacked on the loop's own metal, except VAMP and VSS,
which run on met3. The drain leaves both
ends of the core's drain bus through a pad of met3 and met4, runs down
each side on met5, 14 um wide, and meets at the DRAIN pin at the centre of
the bottom edge, so each half of the bus carries half the current. The
core's VSS strap leaves both ends on met3 and met4 under the drain's met5
and runs down to the VSS pins at the lower corners. pa_feedback's DRAIN
joins the left side of the drain on met5, crossing the left input runner.
The resistor bodies' taps in pa_input and pa_feedback reach VSS through the
substrate alone.

The script prints its own counts. Each half of the drain path from the
core's end to the DRAIN pin is 0.68 ohm (0.48 to 0.85 ohm at Magic's low
and high values), mostly the met5 strap along the bottom edge. The wiring
in series with RD, from the RD switch to the replica's drain, is 4.94 ohm
(3.41 to 6.86 ohm), 0.51% of RD, which lowers Iq by as much. The drain and
VSS paths are checked at 96.4 mA, the highest steady supply current seen
at any drive into any load (6 dBm into 6:1 at ff_cold), where the DRAIN pin
reaches 79% of half the tech LEF figure, the drain risers 68% and each VSS
pin 64%. The bias wiring is checked at its ff_cold currents and each input
runner at 17 mA rms, the rated drive's input current.

The macro's own configuration (signoff/pipadrive_macro.toml) lists the top
cell alone with its layout, so Magic extracts it flat with the wiring
between the leaves. The table gives its results in the whole sign-off of
revision 19b0025 on a clean clone.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Check
     - Result
   * - DRC
     - zero errors in Magic and KLayout
   * - LVS
     - the flat layout matches netlist/pipadrive.spice in netgen
   * - LEF
     - size, pins on their own nets' metal, every metal under a PIN or OBS
   * - Committed LEF
     - lef/pipadrive.lef equals the one built from the layout
   * - macro_s21, S21 at 900 MHz (C-only)
     - 13.24 dB at tt, 12.55 dB at ss_hot (worst), 13.87 dB at ss_cold, 13.74 dB at ff_cold, 12.56 dB at ff_hot, against at least 12 dB
   * - Planted fault
     - the replica's RDRAIN riser drawn 1 um short of the channel's run, caught by LVS

The flat macro's S21 is 0.08 dB below the whole amplifier run from its
leaves alone at ss_hot (12.63 dB), which is the cost of the wiring between
the leaves on the C-only extraction.

.. figure:: pipadrive_layout.png

   The macro as drawn (`make picture`).

12. Design notes: the gain on silicon
-------------------------------------

CI signs off the C-only extraction, which cannot see the resistance of
poly, li, contacts and buses. `make rc` at revision 4bd2f4f (doc/rc.md)
ran sparam and die at the five corners with every leaf extracted both
ways, and sparam on the macro extracted flat both ways. The table gives
the worst figures of the leaves' run.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Figure
     - C-only
     - With resistance
   * - S21, ss_hot
     - 12.63 dB
     - 11.52 dB
   * - S21, ff_hot
     - 12.64 dB
     - 11.49 dB
   * - S21, ff_hot at 3.0 V
     - 12.53 dB
     - 11.39 dB
   * - S11, worst
     - -15.57 dB (ff_cold)
     - -13.88 dB (ss_hot)
   * - K, Q-20 board
     - 1.136 (ff_cold)
     - 1.286 (ff_cold)
   * - Die's own K
     - 1.037 (ss_cold)
     - 1.110 (ss_cold)

With resistance S21 misses 12 dB by up to 0.61 dB and the 12.2 dB that
the plan holds on silicon by up to 0.81 dB, so the item stands in
signoff/pending with this figure. About 0.4 dB of the 1.15 dB between the
two extractions is in pa_input, where Magic joins both Cin plates at one
point and routes every Rin stripe's current along its head bar and li,
reading 8.9 ohm from RFIN to the plates against 7.65 ohm of stripes (the
script counts 0.37 ohm of wiring). The rest is the core's source path and
gate wiring. The flat macro, with the wiring between the leaves, gives
11.44 dB at ss_hot and 11.40 dB at ff_hot with resistance against 12.55
and 12.56 dB C-only, 0.08 to 0.09 dB below the leaves' run on both
extractions.

Each lever of the gain budget was measured on the drawn circuit, in runs
on copies of the project outside CI. The table gives its cost in S21 and
in the die's own K, and the run that measured it.

.. list-table::
   :header-rows: 1
   :widths: 30 22 20 28

   * - Lever
     - S21
     - Die's own K
     - Run
   * - Rin 7.75 to 5.07 ohm
     - +0.89 dB ss_hot, +0.72 dB ff_hot at 3.0 V
     - -0.115 (ss_cold)
     - sparam and die, pa_core at "rc", revision 0eac9de
   * - Rf 475 to 496 ohm
     - +0.10 to +0.12 dB
     - -0.015
     - as above
   * - Rg 50 to 40 ohm a cell
     - +0.11 to +0.16 dB
     - -0.022
     - schematic with the drawn totals, revision 0eac9de
   * - 30 fingers a cell in place of 25, same current
     - 0.00 to +0.07 dB
     - -0.022
     - as above
   * - Degeneration 8.0 to 4.6 ohm drawn
     - +0.20 dB ss_hot, +0.18 dB ff_hot at 3.0 V
     - +0.006
     - sparam and die, pa_core at "rc", revision 0eac9de with the wider stripes
   * - The core's gate-to-drain wiring (175 fF) taken out
     - +0.55 dB ss_hot
     - not run
     - C-only netlist with those capacitors removed, revision 0eac9de
   * - The cells' gate-node wiring to VSS and sources (490 fF) taken out
     - +0.39 dB ss_hot
     - not run
     - as above
   * - The Cin bottom plates' substrate capacitance taken out
     - +0.18 dB tt
     - not run
     - C-only netlist, pa_input extracted, revision 3f7b7f9

Rin and Rf each give about 0.07 dB for 0.01 of the die's own K, so with
the die's K held at 1.037 neither can close the gap, and the wiring
capacitance lies mostly in the contacts and strips beside each finger,
which the device needs. Design failures, section 51, records the three
attempts.
