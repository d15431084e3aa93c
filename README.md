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

## 2. Ports

The top cell is `pipadrive` in netlist/pipadrive.spice.

| Port  | Type      | Description                                                                                   |
|-------|-----------|-----------------------------------------------------------------------------------------------|
| VDD   | supply    | 3.0 to 3.6 V, bias and enable blocks; the array is fed through the board choke                |
| VSS   | ground    | substrate and source returns                                                                  |
| RFIN  | RF input  | through Rin and Cin to the gate bus, DC-free                                                  |
| DRAIN | RF output | open drain of the array                                                                       |
| IREF  | analog in | 50 uA temperature-flat sink from the SoC, which sets Iq at 960 x IREF; the pin sits at 0.70 to 0.80 V while enabled, at VSS while disabled |
| EN    | logic in  | high enables, 1.8 V logic (VIH 1.2 V) up to VDD                                               |

Note that the IREF pin no longer sits 0.3 V below VDD. It hangs from a native
common-gate device under the reference string, so the SoC's sink must work
down to 0.70 V, and the pin's capacitance no longer lags the reference on a
supply edge.

## 3. Blocks

Each leaf block is one hand-written SPICE subcircuit in netlist/, with the
reason for each size beside the device.

| Cell        | Contents                                                                                                                                                                                                  |
|-------------|-----------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------|
| pa_core     | 16 unit cells of 25 fingers (5 um, L 0.5 um) with 43.8 ohm res_high_po gate ballast (50 ohm with the drawn gate wiring) and 8 ohm res_generic_po degeneration, the replica (5 fingers, ballast and degeneration 5 times a cell's), edge dummies |
| pa_bias     | res_high_po ratio string of 5.73 by 16.3 um units (Rref 12 units, RD 1 unit, 0.6 V on RD) with a native common-gate device between the string and the IREF pin, two-stage error amplifier with cascode (indirect) Miller compensation of 1.06 pF, native source follower with a 0.5 mA sink, Cdec, Rfeed |
| pa_feedback | Rf 475 ohm (res_high_po) in series with Cf 12 pF (cap_mim_m3_1), DRAIN to GATE                                                                                                                           |
| pa_enable   | EN level shifter, 3.3 V inverters, clamps of A, VBIAS and IREF to VSS, supply switches                                                                                                                    |

The top level adds Rin (7.75 ohm, res_generic_po) and Cin (25 pF,
cap_mim_m3_1) in series between RFIN and the gate bus. Rin is the die's own
in-band loss, and with Rf it keeps the die stable on its own from 100 MHz to
6 GHz between 50 ohm ports. The board networks (a shunt inductor at RFIN
behind a DC block, the choke and output DC block, Q 20 inductors and Q 50
capacitors) are in benches/board.spice, with the inductor Q as a
parameter. The board values were set once on the extracted core with
sizing/match.py, which embeds the die's two-port at each corner in the board,
and are held at every corner. The gm/ID tables behind the sizes are printed by
`make sizing`.

pa_core is drawn by layout/pa_core.py (gdstk) and built into
build/gds/pa_core.gds by `make layout`. The sixteen cells sit in one row of
two mirrored halves, with the replica at the centroid and a two-finger dummy
at each end. Each cell has its five Rg stripes above it and its five Rs
stripes below it. Every gate finger is contacted at both ends, and each
end's contact bar is tapped between the strips by met1 pads that rise to a
met2 strap. The drain end has one contact row, narrow pads and a 0.5 um
strap, because the drain strips cross it. Each Rs head carries four rows of
contacts. The sources return through Rs onto a 30 um VSS strap of met3,
met4 and met5 (103 mohm a half), which leaves the end cell 1.32 mV above
the centre, and the gate bus is met2 strapped on met3 and met4. Each cell's
source node carries a label with its schematic name, so benches can probe it
on the extracted core. The core measures 531 by 71.2 um.
doc/pa_core_layout.png is written by `make picture`.

CI extracts capacitance only, which cannot see poly, li, contact or bus
resistance, so the script prints its own count of them, given in the table
below. A res_generic_po head is a ladder of contact rows on 48.2 ohm poly
and cannot fall below about 39 ohm um over the stripe's width, so the body
is sized for a drawn degeneration of 8 ohm with the heads counted in.
`make rc` runs the S-parameter benches with pa_core extracted both ways.

| Path, a unit cell | Parts (ohm)                                                                   | Total      |
|-------------------|-------------------------------------------------------------------------------|------------|
| Gate              | Rg 43.8, finger ends 2.53, finger poly 1.61, straps 0.54, lane 1.51           | 50.0 ohm   |
| Source            | body 3.37, heads 3.35, diffusion contacts 1.02, strips and vias 0.31          | 8.04 ohm   |
| Gate bus          | met2, met3 and met4, 1.26 ohm end to end                                      | 0.21 ohm fed at the centre |

![pa_core layout](doc/pa_core_layout.png)

The link-budget model in model/ is the `model` bench, a command that
simulates its own runs at each corner through the same extracted core. It
splits the small-signal S21 into the input mismatch, the input network's
loss, the die's power gain and the output network's loss, and fits a
complex polynomial core (AM-AM and AM-PM) to single-level transients at 3,
5 and 7 dBm available. From the core it predicts the output P1dB, OIP3 with
two tones 1 MHz apart and the gain at the 1 dBm drive level, and a
transistor run at that level, which the fit never used, gives the gain
error. DC sweeps of pa_core alone give the array's gm/ID and knee, an .op of
the amplifier gives the bias loop's device gm, and with the kit's mismatch
coefficients they sum to an Iq error term. Output noise and the noise figure
come from .noise, beside a check that the poly resistors make their thermal
noise. doc/datasheet.rst holds the figures.

## 4. Results

Every figure in this table comes from the whole sign-off (`.ci/run`, which
runs `signoff run` of both configurations) on a clean clone of revision
f1148fe, over the five corners of the locked limits and 30 fixed-seed
mismatch samples. pa_core is simulated from its C-only extraction (Magic),
and pa_bias, pa_feedback and pa_enable from their schematics, which is why
signoff words each status as "met on the schematic". Every row is met, and
both stretch rows are met. doc/datasheet.rst gives the figures in full,
with the model's link budget and the plots.

| Figure                                   | Limit           | tt     | Worst  | At                  |
|------------------------------------------|-----------------|--------|--------|---------------------|
| sparam.s21_db                            | at least 12 dB  | 13.16 | 12.36 | ss_hot |
| sparam.s11_worst_db                      | at most -10 dB  | -15.48 | -12.48 | ff_cold |
| sparam.k_min                             | above 1         | 1.180 | 1.124 | ff_cold |
| sparam.delta_max                         | below 1         | 0.899 | 0.900 | ss_cold |
| die.k_min (own row)                      | above 1         | 1.060 | 1.038 | ss_cold |
| die.delta_max (own row)                  | below 1         | 0.403 | 0.457 | ff_cold |
| loop.pm_deg                              | at least 50 deg | 85.5 | 80.9 | ff_hot |
| burst.gain_db                            | at least 12 dB  | 13.14 | 12.34 | ss_hot |
| burst.startup_ns                         | at most 1000 ns | 162 | 183 | ss_hot |
| burst.ioff_ua                            | at most 10 uA   | 0.04 | 0.31 | ff_hot |
| step.settle_ns                           | at most 50 ns   | 15.8 | 21.4 | ss_cold |
| drive.pout_dbm                           | at least 13 dBm | 13.91 | | tt only |
| drive.compression_db                     | at most 1 dB    | 0.23 | | tt only |
| idle.idd_ma                              | at most 55 mA   | 52.29 | | tt only |
| iq_temp.drift_pct                        | at most 6 %     | 0.14 | | tt only |
| iq_mc.iq_ma, sigma/mean                  | at most 0.03    | 0.0151 | | tt, 30 samples |
| iq_mc.cell_dev_pct                       | at most 10 %    | | 5.87 | tt, sample 16 |
| drive.p1db_out_dbm (own row)             | at least 13 dBm | 17.63 | 16.92 | ss_hot |
| sparam_q100.k_min (own row)              | above 1         | 1.092 | 1.064 | ff_cold |
| sparam_q100.delta_max (own row)          | below 1         | 0.978 | 0.978 | ss_hot |
| sparam.s21_db at 3.0 V (own row)         | at least 12 dB  |  | 12.29 | ff_hot, 3.0 V |
| loop.pm_deg at 3.0 V (own row)           | at least 50 deg |  | 78.4 | ff_hot, 3.0 V |
| sparam.k_min at 25 uA (own row)          | above 1         | 1.191 | 1.123 | ff_cold |
| sparam.delta_max at 25 uA (own row)      | below 1         | 0.898 | 0.899 | ss_cold |
| loop.pm_deg at 25 uA (own row)           | at least 50 deg | 79.1 | 76.0 | ff_hot |
| model.p1db_dbm                           | at least 13 dBm | 17.75 | 17.00 | ss_hot |
| model.gain_error_db                      | at most 0.5 dB  | 0.03 | | tt only |
| model.oip3_dbm (stretch)                 | at least 24 dBm | 29.3 | 29.0 | ss_hot |
| drive.pae_pct (stretch)                  | at least 25 %   | 27.4 | | tt only |

The drive level is 1 dBm available from a 50 ohm source, and the
small-signal level -20 dBm. The die rows hold K and abs(delta) of the die
alone between 50 ohm ports from 100 MHz to 6 GHz, with no board part. The
Q-100 rows hold them with the board's inductors at Q 100. The 25 uA rows
hold the low-power mode, which lies outside the specified conditions. The
same run printed these figures without a limit at tt: loop.ugf_mhz 29.3
(19.4 at ss_hot, 44.8 at ff_cold), drive.peak_drain_v 6.31 V (6.90 V at
ff_cold), drive.rated_drive_dbm 7.39 (5.59 at ff_cold, where the cells'
gate-drain voltage reaches 5.5 V), model.noise_figure_db 4.18 and
idle.ratio_error_pct 5.97%. The planted fault of the reference string with
3 units in place of 12 fails model_p1db, and the Miller capacitor drawn at
a tenth of its width fails the phase-margin row.

The core's own configuration (signoff/pipadrive_core.toml) ended in SIGNOFF
PASS in the same run: zero DRC errors in Magic and KLayout, an LVS match in
netgen, core_s21 met at every corner (worst 12.36 dB at ss_hot), the layout
fault caught, and an area of 37816 um2. The whole-amplifier configuration
also ended in SIGNOFF PASS. CI took 1961 s on 8 cores.

### 4.1 With resistance

C-only extraction cannot see the resistance of poly, li, contacts and
buses. `make rc` at revision f1148fe (doc/rc.md) ran sparam and die at the
five corners with pa_core extracted both ways. The table gives the worst
figures.

| Figure              | C-only           | With resistance  |
|---------------------|------------------|------------------|
| S21, ss_hot         | 12.36 dB         | 11.79 dB         |
| S21, ff_hot         | 12.39 dB         | 11.77 dB         |
| S21, ff_hot at 3.0 V| 12.29 dB         | 11.68 dB         |
| S11, worst          | -12.48 dB ff_cold| -14.46 dB ff_cold|
| K, Q-20 board       | 1.124 ff_cold    | 1.156 ff_cold    |
| Die K               | 1.038 ss_cold    | 1.049 ss_cold    |

With resistance S21 misses 12 dB by up to 0.32 dB at the hot corners. The
0.6 dB between the two extractions is the degeneration's heads and the
source contacts, which only the RC netlist sees, and the miss is listed in
signoff/pending. Magic's RC extraction gathers each head's contacts into
one node, which reads high on long heads (Design failures, section 40), so
the heads were cut to four contact rows, where the lumped and the ladder
counts agree.

### 4.2 Mismatch and power modes

Iq sigma over mean is 0.0166 over 100 samples at tt (`make iq_mc_100`) and
0.0140 to 0.0192 over 30 samples at the other corners
(`make iq_mc_corners`), both at revision 9367a9c, whose circuits differ
from f1148fe only in the degeneration heads. The model's Iq term is 0.0145
at tt. doc/iq_contributors.md lists each device group's share, led by the
error amplifier's load pair and the replica. IREF sets Iq at 960 x IREF,
and doc/datasheet.rst (section 6.3) tabulates the figures at 25, 35 and
50 uA.

`make crossings` (doc/crossings.md) ran the shortest benches at six
crossings of the specification's ranges, and doc/crossings.md names its
revision and netlists.

## 5. Set-up and use

The project needs ngspice, Magic, netgen, KLayout, Python 3 with pip, and
`signoff`, the sign-off command of this design flow. `signoff` is a required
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

`make signoff` builds the layout and runs the whole sign-off: first
signoff/pipadrive_core.toml (DRC, LVS and extraction of pa_core, the locked
core_s21 row and the layout fault), then signoff/pipadrive.toml (every bench
at every corner on the extracted core, the mismatch samples and the circuit
fault). `make pending` prints what is still open, and `make BENCH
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
| `rc`         | sparam and die at the five corners with pa_core extracted for capacitance only and with resistance, into doc/rc.md |
| `sizing`     | the gm/ID tables at tt                                                         |
| `picture`    | doc/pa_core_layout.png from the built GDS                                      |
| `plots`      | the datasheet's plots from a whole sign-off run, `make plots RUN=build/signoff/pipadrive LABEL="..."` |
| `shutdown_drive` | supply current and isolation with EN low and 8 dBm available, one corner (`CORNER=`) |
| `supply`     | VDD-to-VBIAS gain and the 5 ns and 100 ns supply steps, one corner            |

## 6. Layout of the repository

The folders hold the following.

| Folder     | Contents                                                              |
|------------|-----------------------------------------------------------------------|
| netlist/   | the four leaf blocks and the top level                                |
| layout/    | the gdstk script that draws pa_core and the script of its picture     |
| benches/   | board networks, one ngspice deck per bench, and the crossings script  |
| pipadrive/ | raw-file reader and measurement code, run as each bench's post script |
| model/     | the link-budget model, its command bench and its decks                |
| sizing/    | gm/ID sweep deck and its script, and the board match script           |
| tests/     | pytest cases with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/   | sign-off configurations, the locked limits and the pending list       |
| doc/       | datasheet and its plots script, design review table, design failures, crossing results, layout picture |
