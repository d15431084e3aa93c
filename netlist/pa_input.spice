* ------------------------------------------------------------------
* pa_input.spice  Input resistor and coupling capacitor
* ------------------------------------------------------------------

.subckt pa_input RFIN GATE VSS

* Rin, nineteen res_high_po stripes in parallel
* Rin is the die's own in-band loss, so that a low-loss board cannot make
* the amplifier oscillate. The kit's res_high_po model holds its heads,
* so the netlist that is signed off and the drawn resistor see the same
* loss. About 72 ohm of each 132 ohm stripe is head. Nineteen stripes
* rather than seventeen bring back 0.25 dB of S21 and leave the die's own
* K at ss_cold at 1.038, where it stood before the input was drawn.
xrin1   RFIN  rin  VSS  sky130_fd_pr__res_high_po  w=5.73 l=1.04   $ Rin 6.93 ohm, trades S21 against the die's own K
xrin2   RFIN  rin  VSS  sky130_fd_pr__res_high_po  w=5.73 l=1.04
xrin3   RFIN  rin  VSS  sky130_fd_pr__res_high_po  w=5.73 l=1.04
xrin4   RFIN  rin  VSS  sky130_fd_pr__res_high_po  w=5.73 l=1.04
xrin5   RFIN  rin  VSS  sky130_fd_pr__res_high_po  w=5.73 l=1.04
xrin6   RFIN  rin  VSS  sky130_fd_pr__res_high_po  w=5.73 l=1.04
xrin7   RFIN  rin  VSS  sky130_fd_pr__res_high_po  w=5.73 l=1.04
xrin8   RFIN  rin  VSS  sky130_fd_pr__res_high_po  w=5.73 l=1.04
xrin9   RFIN  rin  VSS  sky130_fd_pr__res_high_po  w=5.73 l=1.04
xrin10  RFIN  rin  VSS  sky130_fd_pr__res_high_po  w=5.73 l=1.04
xrin11  RFIN  rin  VSS  sky130_fd_pr__res_high_po  w=5.73 l=1.04
xrin12  RFIN  rin  VSS  sky130_fd_pr__res_high_po  w=5.73 l=1.04
xrin13  RFIN  rin  VSS  sky130_fd_pr__res_high_po  w=5.73 l=1.04
xrin14  RFIN  rin  VSS  sky130_fd_pr__res_high_po  w=5.73 l=1.04
xrin15  RFIN  rin  VSS  sky130_fd_pr__res_high_po  w=5.73 l=1.04
xrin16  RFIN  rin  VSS  sky130_fd_pr__res_high_po  w=5.73 l=1.04
xrin17  RFIN  rin  VSS  sky130_fd_pr__res_high_po  w=5.73 l=1.04
xrin18  RFIN  rin  VSS  sky130_fd_pr__res_high_po  w=5.73 l=1.04
xrin19  RFIN  rin  VSS  sky130_fd_pr__res_high_po  w=5.73 l=1.04

* Cin, two halves
* The halves meet the gate bus either side of its centre, so the bus adds
* a twelfth of its end-to-end resistance rather than a third.
xcin1   rin   GATE  sky130_fd_pr__cap_mim_m3_1  w=79.2 l=79.2   $ Cin 25 pF, brings RFIN near 50 ohm in parallel form
xcin2   rin   GATE  sky130_fd_pr__cap_mim_m3_1  w=79.2 l=79.2

.ends pa_input
