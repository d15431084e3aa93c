* ------------------------------------------------------------------
* board.spice  Board input match, choke and output match
* ------------------------------------------------------------------
* Off-chip lumped parts, so ideal L and C are used. Each inductor has a
* series R for Q 20 at 900 MHz (R = 2 pi f L / 20) and each capacitor a
* series R for Q 50 (R = 1 / (2 pi f C 50)). Values were set once at tt
* on the schematic core with Cin of 30.3 pF and are held at every corner.

* ------------------------------------------------------------------
* input match
* ------------------------------------------------------------------
* Low-pass L section. At 900 MHz RFIN looks like 8 - j24 ohm, that is
* Cin in series with the gate bus (49 ohm in parallel with 8 pF).
.subckt board_input P RFIN

* shunt C, 50 ohm side
cin_shunt   P     n_cs   6.44p     $ sets the 50 ohm real part
rin_shunt   n_cs  0      0.549     $ Q 50

* series L to RFIN
lin_series  P     n_ls   7.87n     $ cancels Cin and the gate bus, plus the transform
rin_series  n_ls  RFIN   2.225     $ Q 20

.ends board_input

* ------------------------------------------------------------------
* choke and output match
* ------------------------------------------------------------------
* The choke is the shunt element of the match. It tunes out about 4.8 pF
* at the drain, which then sees 47 ohm, the load line for 48 mA with the
* swing left at 3.0 V.
.subckt board_output VDD DRAIN P

* choke, VDD to DRAIN
lchoke      VDD    n_lc   6.02n    $ resonates the drain node, 84 mV DC drop at 49 mA
rchoke      n_lc   DRAIN  1.702    $ Q 20

* series C to the load
cout_series DRAIN  n_co   36.1p    $ DC block, -4.9 ohm trims the drain load
rout_series n_co   P      0.098    $ Q 50

.ends board_output
