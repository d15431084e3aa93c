* ------------------------------------------------------------------
* board.spice  Board input match, choke and output match
* ------------------------------------------------------------------
* Off-chip lumped parts, so ideal L and C are used. Each inductor has a
* series R for its Q at 900 MHz (R = 2 pi f L / Q, Q 20 unless the
* instance sets q) and each capacitor a series R for Q 50
* (R = 1 / (2 pi f C 50)). Values were set once on the extracted core with
* sizing/match.py --core and are held at every corner. They balance S21 at
* ss_hot against S11 at ss_cold and K with Q-100 inductors at ss_cold
* rather than matching tt exactly.

* ------------------------------------------------------------------
* input match
* ------------------------------------------------------------------
* Low-pass L section. RFIN looks like a low real part in series with about
* -j38 ohm, that is the 7.75 ohm input resistor and Cin in series with the
* gate bus. The die is stable without this inductor's
* loss. A high-pass section (series C, shunt L at RFIN) needed more input
* loss for K at 1.2 GHz and ended 0.3 dB lower in S21 at ff_hot.
.subckt board_input P RFIN q=20
.param f_q = 900meg

* shunt C, 50 ohm side
cin_shunt   P     n_cs   5.25p     $ sets the 50 ohm real part
rin_shunt   n_cs  0      0.674     $ Q 50

* series L to RFIN
lin_series  P     n_ls   10.25n    $ cancels Cin and the gate bus, plus the transform
rin_series  n_ls  RFIN   {6.2832 * f_q * 10.25n / q}

.ends board_input

* ------------------------------------------------------------------
* choke and output match
* ------------------------------------------------------------------
* The choke is the shunt element of the match and also sets the load line.
* The drain carries only about 1.5 pF of its own, so the choke does not
* resonate it at 900 MHz, and the cells' channels see an inductive
* 26+18j ohm at tt. A larger choke raises PAE but costs S11 at the fast,
* high-passive crossing (Design failures, section 33). The series C is only a DC block. The feedback
* holds the drain's own output impedance near 40 ohm, so the output is
* already close to a conjugate match, and a step-up to 62 ohm (series C
* of 6 to 20 pF) gained no S21 at any corner.
.subckt board_output VDD DRAIN P q=20
.param f_q = 900meg

* choke, VDD to DRAIN
lchoke      VDD    n_lc   6.50n    $ from match.py with the input match, 91 mV DC drop at 49 mA
rchoke      n_lc   DRAIN  {6.2832 * f_q * 6.50n / q}

* series C to the load
cout_series DRAIN  n_co   470p     $ DC block, 0.4 ohm at 900 MHz
rout_series n_co   P      0.0075   $ Q 50

.ends board_output
