# pipadrive

pipadrive is a 900 MHz transmit driver amplifier, hard IP for a sub-GHz ISM
radio SoC on SKY130. Sixteen ballasted nfet_g5v0d10v5 unit cells drive a
lumped choke and output match on the board. Their bias comes from a replica of
the unit cell in a resistor-ratio feedback mirror, so the quiescent current is
set by IREF and a resistor ratio rather than by the threshold voltage. A
drain-gate Rf-Cf pair gives shunt feedback that sets the gain and a real
input. With a small series resistor at RFIN, the pair keeps the die stable
on its own between 50 ohm ports from 100 MHz to 6 GHz, and below 100 MHz
with its drain fed through the board choke. An enable block shuts
everything off from a 1.8 V logic input.

The architecture is a CMOS port of the active-biased HBT driver in "Highly
Linear 1 W Power Amplifier MMIC for the 900 MHz Band Using InGaP/GaAs HBT"
(Section II), with the voltage-shunt feedback of "The Design of a 50 MHz to
3 GHz Wide-band Amplifier IC Using SiGe HBT" (Section II).

## 1. Block diagram

```
 VDD ──┬────────────┬──────────────────────── choke (board, Q 20) ──┬── output match ── 50 ohm
       │ Rref 12 u  │ RD 1 u                                        │ DRAIN
       │  REF       ├── RDRAIN ── replica (5 fingers, 1/80)         │
 IREF ─┤ native common gate under REF                               │
       │  error amplifier (two stages, cascode compensation)        │
       │  A ── native follower ── VBIAS (Cdec) ── Rfeed ──┐         │
 EN ───┤  pa_enable: level shifter, clamps, switches      ▼         │
       │                                     GATE ── pa_core: 16 x [Rg ── M ── Rs]
 RFIN ─┴── input match (board) ── Rin ── Cin ──┘  ▲                 │
                                   pa_feedback: Rf ── Cf ───────────┘
```

The macro is drawn as one hard block of 651.2 x 289.0 um. The core lies
along the bottom with its gate bus on top. pa_feedback stands on the gate
bus's centre, and pa_input stands above it and feeds the bus through two
runners, one either side of pa_feedback, so both meet the bus
symmetrically about its centre. pa_bias, mirrored, stands over the bus's
right half with pa_enable above it, and VBIAS and RDRAIN run from the
replica to the loop in a channel under the leaves. The drain leaves both
ends of the core, runs down each side on met5 and meets at the DRAIN pin
at the centre of the bottom edge. RFIN, IREF, VDD and EN are on the top
edge and VSS at both lower corners.

![pipadrive floorplan and pin map](doc/pipadrive_floorplan.png)

## 2. Ports

The top cell is `pipadrive` in netlist/pipadrive.spice. Its LEF abstract is
lef/pipadrive.lef and its Verilog blackbox netlist/pipadrive.v. Pin
positions are the centres of the pin shapes, in um from the macro's
lower-left corner.

| Port  | Type      | Pin                            | Description                                                                                   |
|-------|-----------|--------------------------------|-----------------------------------------------------------------------------------------------|
| VDD   | supply    | top, met5, 6 um at x 434.0     | 3.0 to 3.6 V, bias and enable blocks; the array is fed through the board choke                |
| VSS   | ground    | bottom, met4, 22 um at x 11.0 and 609.0 | substrate and source returns; connect both to the board ground with negligible inductance, as the figures assume; inductance in that return lowers S21 |
| RFIN  | RF input  | top, met4, 20 um at x 310.0    | through Rin and Cin to the gate bus, DC-free                                                  |
| DRAIN | RF output | bottom, met5, 24 um at x 310.0 | open drain of the array                                                                       |
| IREF  | analog in | top, met3, 2 um at x 393.6     | 50 uA temperature-flat sink from the SoC, which sets Iq at 960 x IREF; the pin sits at 0.70 to 0.80 V while enabled, at VSS while disabled |
| EN    | logic in  | top, met3, 1.6 um at x 529.8   | high enables, 1.8 V logic (VIH 1.2 V) up to VDD                                               |

Note that the IREF pin no longer sits 0.3 V below VDD. It hangs from a native
common-gate device under the reference string, so the SoC's sink must work
down to 0.70 V, and the pin's capacitance no longer lags the reference on a
supply edge.

## 3. Blocks

Each leaf block is one hand-written SPICE subcircuit in netlist/, with the
reason for each size beside the device, and each is drawn by its own short
gdstk script in layout/. The scripts share one module, layout/devices.py,
which holds the kit's layer table and the few device drawings they have in
common: the thick-oxide fet with shared strips and gates contacted and
strapped at both ends, the res_high_po and res_generic_po stripes with their
head counts, and the MIM with a via3 array over its top plate. `make layout`
builds every leaf into build/gds/.

The table lists the leaves as drawn.

| Cell        | Contents                                                                                                                        | Size (um)     | Matching as drawn |
|-------------|---------------------------------------------------------------------------------------------------------------------------------|---------------|-------------------|
| pa_core     | 16 unit cells of 25 fingers (5 um, L 0.5 um), 43.8 ohm res_high_po gate ballast (50 ohm with the gate wiring), res_generic_po degeneration of 5.5 ohm drawn, the replica (5 fingers, ballast and degeneration 5 times a cell's), edge dummies | 532.5 x 70.8 | one row of two mirrored halves, replica at the centroid, dummies at both ends, mirrored source returns |
| pa_input    | Rin of nineteen res_high_po stripes (6.93 ohm) and Cin of two 12.5 pF cap_mim_m3_1 halves, RFIN to GATE                          | 163.2 x 96.8  | two mirrored halves about the centre line, which meets the gate bus's centre feed |
| pa_feedback | Rf 475 ohm (two res_high_po stripes) in series with Cf 12 pF (two cap_mim_m3_1), DRAIN to GATE                                   | 114.4 x 86.9  | two mirrored halves about the centre line; DRAIN on met5 alone |
| pa_bias     | res_high_po ratio string (Rref 12 units, RD 1 unit, 0.6 V on RD), native common gate under the string, two-stage error amplifier with cascode Miller compensation of 1.06 pF, native follower with a 0.5 mA sink, Cdec, Rfeed | 255.2 x 91.0 | string in one row with RD in the middle and a dummy at each end; input pair and its degeneration as ABBA quads with dummies; load pair, compensation natives and sinks interleaved |
| pa_enable   | EN level shifter, 3.3 V inverters, clamps of A, VBIAS and IREF to VSS, supply switches                                           | 67.4 x 26.6   | RD switch as 12 units of the REF switch's device, REF at their centre |

Rin is the die's own in-band loss, and with Rf it keeps the die stable on
its own from 100 MHz to 6 GHz between 50 ohm ports. Rin is drawn in
res_high_po, whose kit model holds its heads, so the C-only netlist that CI
signs off and the silicon hold the same input loss. The board networks (a
shunt inductor at RFIN behind a DC block, the choke and output DC block,
Q 20 inductors and Q 50 capacitors) are in benches/board.spice, with the
inductor Q as a parameter. The input shunt inductor was set once for the
best S11 at tt with every leaf extracted (`python3 sizing/match.py
--extracted build/extracted`), and is held at every corner. The gm/ID tables
behind the sizes are printed by `make sizing`.

Every leaf has its own configuration (signoff/pipadrive_core.toml and
signoff/pa_input.toml, pa_feedback.toml, pa_bias.toml and pa_enable.toml)
of kind analog, which holds that leaf's layout to zero DRC errors in Magic
and KLayout and an LVS match in netgen, simulates its C-only extraction
loaded by the rest of the amplifier at schematic level, and brings one
planted layout fault. The whole amplifier (signoff/pipadrive.toml) runs
every leaf from its C-only extraction. The macro's own configuration
(signoff/pipadrive_macro.toml) lists the top cell alone, so Magic extracts
it flat with the wiring between the leaves, checks its LEF abstract
against the layout, and checks that the committed lef/pipadrive.lef equals
the one built from the layout. The table gives each configuration's own
row and fault.

| Configuration | Own row                                   | Planted fault, caught by           |
|---------------|-------------------------------------------|------------------------------------|
| pipadrive_core| core_s21, S21 of at least 12 dB           | replica drawn with 25 fingers, LVS |
| pa_input      | input_s21, S21 of at least 12 dB          | Cin plate side typed 72.9 for 79.2 um, LVS |
| pa_feedback   | feedback_die_k, the die's own K above 1   | Cf drawn at half its area, LVS     |
| pa_bias       | bias_pm, phase margin of at least 50 deg  | Cc drawn at a tenth of its width, LVS |
| pa_enable     | enable_ioff, at most 10 uA with EN low    | RD switch drawn with 11 units, LVS |
| pipadrive_macro | macro_s21, S21 of at least 12 dB with the macro extracted flat | replica's RDRAIN riser drawn 1 um short of the channel's run, LVS |

CI extracts capacitance only, which cannot see poly, li, contact or bus
resistance, so each script prints its own count of them at Magic's low,
nominal and high contact values, and the current density of its wide nets
and via arrays against half the kit's tech LEF figure, and fails on an
overload. The core's drain leaves at both ends of its bus, which then
carries 2.67 mA/um a half at the 64 mA of the rated drive at ff_cold (78% of
half the figure). A res_generic_po head is a ladder of contact rows on
48.2 ohm poly and cannot fall below about 39 ohm um over the stripe's
width, so the degeneration body is sized with the heads counted in. The
table gives the core's counts, from `make layout` at the final revision.

| Path, a unit cell | Parts at nominal values (ohm)                                             | Low, nominal, high |
|-------------------|---------------------------------------------------------------------------|--------------------|
| Gate              | Rg 43.8, finger ends 2.53, finger poly 1.61, straps 0.54, lane 1.51       | 47.9, 50.0, 52.3 ohm |
| Source            | body 1.72, heads 2.42, diffusion contacts 1.02, strips and vias 0.31      | 3.8, 5.5, 7.3 ohm  |
| Gate bus          | met2, met3 and met4, 1.26 ohm end to end                                  | 0.21 ohm fed at the centre |

The macro's script (layout/pipadrive.py) places the leaves and draws only
the wiring between them, with no router. It prints the same counts and
density for its own wiring. Each half of the drain path from the core's end
to the DRAIN pin is 0.68 ohm (0.48 to 0.85), mostly the met5 strap along
the bottom edge. The wiring in series with RD, from the RD switch in
pa_enable to the replica's drain, is 4.94 ohm (3.41 to 6.86), 0.51% of RD,
which lowers Iq by as much. Its drain and VSS paths are checked at
96.4 mA, the highest steady supply current seen at any drive into any load,
where the DRAIN pin reaches 79% of half the figure. The resistor bodies'
taps in pa_input and pa_feedback reach VSS through the substrate alone.

![pipadrive layout](doc/pipadrive_layout.png)

![pa_core layout](doc/pa_core_layout.png)

![pa_input, pa_feedback, pa_bias and pa_enable, left to right, at one scale](doc/leaves_layout.png)

The three pictures and the floorplan are written by `make picture`.

The link-budget model in model/ is the `model` bench, a command that
simulates its own runs at each corner through the same extracted leaves. It
splits the small-signal S21 into the input mismatch, the input network's
loss, the die's power gain and the output network's loss, and fits a
complex polynomial core (AM-AM and AM-PM) to single-level transients, its
third-order term from the gain difference at -16 and -10 dBm available
and its higher terms from 3, 5 and 7 dBm. From the core it predicts the output P1dB, OIP3 with
two tones 1 MHz apart and the gain at the 1 dBm drive level, and a
transistor run at that level, which the fit never used, gives the gain
error. DC sweeps of pa_core alone give the array's gm/ID and knee, an .op of
the amplifier gives the bias loop's node voltages, single copies of the
error amplifier's key devices held at those voltages give their gm (the
extracted bias block has one device a finger under new names), and with the
kit's mismatch coefficients they sum to an Iq error term. Output noise and the noise figure
come from .noise, beside a check that the poly resistors make their thermal
noise. doc/datasheet.rst holds the figures.

## 4. Results

Every figure in this table comes from the whole sign-off (`.ci/run`, which
runs `signoff run` of every configuration) on a clean clone of revision
bf1855f, over the five corners of the locked limits and 30 fixed-seed
mismatch samples. Every leaf (pa_core, pa_input, pa_feedback, pa_bias and
pa_enable) is simulated from its C-only extraction (Magic), and signoff
ran the mismatch rows on the same extracted netlists, where the
specification names the schematic. Every row is met, and both stretch rows
are met. Later revisions change the second circuit fault's patch, add the
macro and change the documents. The final run, on a clean clone of
revision 19b0025, gave the same worst figure for every row (spec 27 of 27,
faults 2 of 2). doc/datasheet.rst gives the figures in full, with the
model's link budget and the plots.

| Figure                                   | Limit           | tt     | Worst  | At                  |
|------------------------------------------|-----------------|--------|--------|---------------------|
| sparam.s21_db                            | at least 12 dB  | 13.34 | 12.63 | ss_hot |
| sparam.s11_worst_db                      | at most -10 dB  | -19.59 | -15.57 | ff_cold |
| sparam.k_min                             | above 1         | 1.182 | 1.136 | ff_cold |
| sparam.delta_max                         | below 1         | 0.906 | 0.907 | ss_cold |
| die.k_min (own row)                      | above 1         | 1.052 | 1.037 | ss_cold |
| die.delta_max (own row)                  | below 1         | 0.414 | 0.464 | ff_cold |
| loop.pm_deg                              | at least 50 deg | 83.9 | 79.2 | ff_hot |
| burst.gain_db                            | at least 12 dB  | 13.31 | 12.61 | ss_hot |
| burst.startup_ns                         | at most 1000 ns | 184 | 210 | ss_hot |
| burst.ioff_ua                            | at most 10 uA   | 0.06 | 0.44 | ff_hot |
| step.settle_ns                           | at most 50 ns   | 17.9 | 23.8 | ss_cold |
| drive.pout_dbm                           | at least 13 dBm | 14.07 | | tt only |
| drive.compression_db                     | at most 1 dB    | 0.26 | | tt only |
| idle.idd_ma                              | at most 55 mA   | 52.36 | | tt only |
| iq_temp.drift_pct                        | at most 6 %     | 0.16 | | tt only |
| iq_mc.iq_ma, sigma/mean                  | at most 0.03    | 0.0151 | | tt, 30 samples |
| iq_mc.cell_dev_pct                       | at most 10 %    | | 6.01 | tt, sample 9 |
| drive.p1db_out_dbm (own row)             | at least 13 dBm | 17.58 | 16.87 | ss_hot |
| sparam_q100.k_min (own row)              | above 1         | 1.087 | 1.069 | ff_cold |
| sparam_q100.delta_max (own row)          | below 1         | 0.979 | 0.979 | ss_hot |
| sparam.s21_db at 3.0 V (own row)         | at least 12 dB  |  | 12.53 | ff_hot, 3.0 V |
| loop.pm_deg at 3.0 V (own row)           | at least 50 deg |  | 76.8 | ff_hot, 3.0 V |
| sparam.k_min at 25 uA (own row)          | above 1         | 1.191 | 1.134 | ff_cold |
| sparam.delta_max at 25 uA (own row)      | below 1         | 0.905 | 0.907 | ss_cold |
| loop.pm_deg at 25 uA (own row)           | at least 50 deg | 77.9 | 74.7 | ff_hot |
| model.p1db_dbm                           | at least 13 dBm | 17.62 | 16.90 | ss_hot |
| model.gain_error_db                      | at most 0.5 dB  | 0.01 | | tt only |
| model.oip3_dbm (stretch)                 | at least 24 dBm | 29.9 | 29.0 | ff_hot |
| drive.pae_pct (stretch)                  | at least 25 %   | 27.2 | | tt only |

The three model rows come from the model bench at the five corners at
revision 6160628, after its third-order term was taken from single tones
at -16 and -10 dBm, with the same circuits. The drive level is 1 dBm
available from a 50 ohm source, and the small-signal level -20 dBm. The die rows hold K and abs(delta) of the die
alone between 50 ohm ports from 100 MHz to 6 GHz, with no board part. The
Q-100 rows hold them with the board's inductors at Q 100. The 25 uA rows
hold the low-power mode, which lies outside the specified conditions. The
same run printed these figures without a limit at tt: loop.ugf_mhz 27.8
(18.4 at ss_hot, 42.7 at ff_cold), drive.peak_drain_v 6.34 V (6.93 V at
ff_cold), drive.rated_drive_dbm 7.29 (5.47 at ff_cold, where the cells'
gate-drain voltage reaches 5.5 V), model.noise_figure_db 4.42 and
idle.ratio_error_pct 6.12%. The Miller capacitor drawn at a tenth of its
width fails the phase-margin row in that run. Its second circuit fault, a
replica of 20 fingers, left the model without a settled figure at ff_cold,
so it was not counted as caught. It was replaced by a replica of 15 fingers
in both layout and schematic, which fails model_p1db at every corner
(11.6 to 12.6 dBm, runs at revision bf1855f with the patch applied).

Each leaf's own configuration ended in SIGNOFF PASS in the same run, with
zero DRC errors in Magic and KLayout, an LVS match in netgen, its own row
met at every corner and its layout fault caught (section 3 and
doc/datasheet.rst, section 11). In the final run of 19b0025 the macro's
configuration ended in SIGNOFF PASS too: zero DRC errors in Magic and
KLayout, an LVS match of the flat layout, the LEF check and the committed
LEF passed, its RDRAIN fault was caught, and its S21 was 13.24 dB at tt
and 12.55 dB at ss_hot, the worst corner (doc/datasheet.rst, section
11.1). That run took 967 s on 8 cores.

### 4.1 With resistance

C-only extraction cannot see the resistance of poly, li, contacts and
buses. `make rc` at revision 4bd2f4f (doc/rc.md), whose leaves are those
of bf1855f, ran sparam and die at the five corners with every leaf
extracted both ways, and then sparam on the macro extracted flat both
ways. The table gives the worst figures of the leaves' run.

| Figure              | C-only           | With resistance  |
|---------------------|------------------|------------------|
| S21, ss_hot         | 12.63 dB         | 11.52 dB         |
| S21, ff_hot         | 12.64 dB         | 11.49 dB         |
| S21, ff_hot at 3.0 V| 12.53 dB         | 11.39 dB         |
| S11, worst          | -15.57 dB ff_cold| -13.88 dB ss_hot |
| K, Q-20 board       | 1.136 ff_cold    | 1.286 ff_cold    |
| Die K               | 1.037 ss_cold    | 1.110 ss_cold    |

With resistance S21 misses 12 dB by up to 0.61 dB, and the item stands in
signoff/pending with three recorded attempts (Design failures, section
51). The flat macro adds the wiring between the leaves and gives 11.44 dB
at ss_hot and 11.40 dB at ff_hot with resistance (12.55 and 12.56 dB
C-only), 0.08 to 0.09 dB below the leaves' run on both extractions. About 0.4 dB of the 1.15 dB between the two extractions is in
pa_input, where Magic's network joins both Cin plates at one point and
reads 8.9 ohm from RFIN to the plates against 7.65 ohm of stripes; the
rest is the core's source path and gate wiring. The gain levers and their
cost in the die's own K are tabulated in doc/datasheet.rst, section 12.

### 4.2 Mismatch and power modes

Iq sigma over mean is 0.0166 over 100 samples at tt (`make iq_mc_100`) and
0.0140 to 0.0192 over 30 samples at the other corners
(`make iq_mc_corners`), both at revision 9367a9c, whose circuits differ
from f1148fe only in the degeneration heads, and were not rerun on the
drawn leaves. The model's Iq term was 0.0145 at tt there. doc/iq_contributors.md lists each device group's share, led by the
error amplifier's load pair and the replica. IREF sets Iq at 960 x IREF,
and doc/datasheet.rst (section 6.3) tabulates the figures at 25, 35 and
50 uA.

`make crossings` (doc/crossings.md) ran the shortest benches at six
crossings of the specification's ranges, and doc/crossings.md names its
revision and netlists.

### 4.3 Ratings, curves and the off state

Runs outside CI set the figures of the datasheet's ratings, linearity and
curves, each on the extracted leaves (C-only) with the circuits of bf1855f:

- `make vswr` (doc/vswr.md) loads the output with 3:1 and 6:1 at eight
  phases at tt and ff_cold. The cells' gate-drain voltage reaches 5.5 V at
  2.91 dBm available into 3:1 and 2.14 dBm into 6:1 at ff_cold, so these
  are the ratings under mismatch. At the 1 dBm drive level every device
  stays inside its ratings into either load. The highest steady supply
  current at a rated drive is 73.6 mA, which pa_core's density check covers.
- `make sweep` (doc/sweep.md, doc/sweep.png) gives gain, PAE, AM-PM and
  supply current against output power at tt and ss_hot. The 1 dB point is
  17.60 dBm out at 5.27 dBm available at tt, with PAE 27.2% and AM-PM
  +3.3 degrees.
- `make two_tone` (doc/two_tone.md) sets a transistor two-tone at tt
  beside the model. At -16 dBm a tone OIP3 is 29.91 dBm on the transistors
  and 29.90 dBm in the model, with an IM3 slope of 3.04 to -10 dBm.
- `make off_state` (doc/off_state.md) drives RFIN with EN low at the five
  corners. The supply current stays under 10 uA up to 2.2 dBm available at
  ff_hot, and the isolation is 14.2 to 15.4 dB.

## 5. Set-up and use

The project needs ngspice, Magic, netgen, KLayout, Yosys, Python 3 with
pip, and `signoff`, the sign-off command of this design flow. `signoff` is a required
tool: only a run whose last line is SIGNOFF PASS is signed off. While items
stand in signoff/pending the verdict is SIGNOFF OPEN. The Python packages
(NumPy, pytest, gdstk and matplotlib) are installed from requirements.txt by
the make targets.

On a fresh machine these two commands do all of the set-up and run the work.
The first builds the layout and runs every bench at the typical corner, and
the second runs the measurement tests.

```
make benches
make test
```

`make test` also has Yosys read the blackbox (`make blackbox`), failing on
any warning. `make signoff` builds the layout and the LEF and runs the
whole sign-off: first each leaf's and the macro's own configuration (DRC,
LVS and extraction, the LEF for the macro, its row and its layout fault),
then signoff/pipadrive.toml (every bench at every corner
on the extracted leaves, the mismatch samples and the circuit faults). `make pending` prints what is still open, and `make BENCH
CORNER=ss_hot` runs one bench at one corner. CI runs `.ci/run`, which calls
`make test`, then `make signoff`, then prints signoff/pending.

These targets run outside CI, and their results are recorded:

| Target       | What it runs                                                                   |
|--------------|--------------------------------------------------------------------------------|
| `crossings`  | sparam, sparam_q100, die, loop, step and idle at six crossings of the ranges, into doc/crossings.md |
| `iq_mc_100`  | the mismatch bench with 100 fixed seeds at tt                                  |
| `iq_mc_corners` | the mismatch bench with 30 fixed seeds at the four other corners            |
| `iq_groups`  | the mismatch bench with one device group mismatched at a time, into doc/iq_contributors.md |
| `modes`      | idle, iq_mc, sparam and drive at IREF 25, 35 and 50 uA at tt, and sparam at the other corners |
| `rc`         | sparam and die at the five corners with every leaf extracted for capacitance only and with resistance, then sparam with the macro extracted flat both ways, into doc/rc.md |
| `lef`        | lef/pipadrive.lef renewed from the built layout, after a layout change          |
| `sizing`     | the gm/ID tables at tt                                                         |
| `picture`    | doc/pipadrive_layout.png, doc/pa_core_layout.png, doc/leaves_layout.png and doc/pipadrive_floorplan.png from the built GDS |
| `plots`      | the datasheet's plots from a whole sign-off run, `make plots RUN=build/signoff/pipadrive LABEL="..."` |
| `shutdown_drive` | supply current and isolation with EN low and 8 dBm available, one corner (`CORNER=`) |
| `off_state`  | shutdown_drive at eight levels from -10 to 8 dBm at the five corners, into doc/off_state.md |
| `vswr`       | the load-mismatch bench at 3:1 and 6:1, eight phases, tt and ff_cold, into doc/vswr.md |
| `sweep`      | one level a run from -20 to 9 dBm at tt and ss_hot, into doc/sweep.md and doc/sweep.png |
| `two_tone`   | the transistor two-tone at -16 and -10 dBm a tone and the model at tt, into doc/two_tone.md |
| `supply`     | VDD-to-VBIAS gain and the 5 ns and 100 ns supply steps, one corner            |

## 6. Layout of the repository

The folders hold the following.

| Folder     | Contents                                                              |
|------------|-----------------------------------------------------------------------|
| netlist/   | the five leaf blocks, the top level and its Verilog blackbox          |
| layout/    | one gdstk script for each leaf and for the macro, their shared drawings, the LEF writer and the pictures |
| lef/       | the macro's LEF abstract, generated by layout/lef.py                  |
| benches/   | board networks, one ngspice deck per bench, and the scripts that run swept benches into doc/ |
| pipadrive/ | raw-file reader and measurement code, run as each bench's post script |
| model/     | the link-budget model, its command bench and its decks                |
| sizing/    | gm/ID sweep deck and its script, and the board match script           |
| tests/     | pytest cases with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/   | sign-off configurations, the locked limits and the pending list       |
| doc/       | datasheet and its plots and floorplan scripts, design review table, design failures, the recorded runs, layout pictures |
