pipadrive two-tone intermodulation at 900 MHz
* ------------------------------------------------------------------
* two_tone.sp  Third-order products of two tones 1 MHz apart
* ------------------------------------------------------------------
.include netlist/pipadrive.spice
.include benches/board.spice

* tone level
* v_tone is each tone's open-circuit peak behind the one 50 ohm source, so
* the available power a tone is v_tone^2 / 400 ohm. The control block steps it.
.param v_tone = 0.01

* supplies and bias
vsup    vdd     0       {vdd}
vchoke  vddb    0       {vdd}
ven     ensrc   0       {vlogic}
ren     ensrc   en      50
.param  iref    = 50u
iiref   iref    0       {iref}
riref   iref    0       20meg
ciref   iref    0       1p

* two tones in series behind one 50 ohm source
vtone1  src     mid     dc 0 sin(0 {v_tone} 899.5meg)
vtone2  mid     0       dc 0 sin(0 {v_tone} 900.5meg)
rsrc    src     p1      50
rload   p2      0       50

* amplifier and board
xin     p1      rfin                            board_input
xdut    vdd     0       rfin    drain   iref en pipadrive
xout    vddb    drain   p2                      board_output

.control
* two levels where the third order leads, each settling for 160 ns and then
* held for one 1 us period of the envelope, which the post script fits
* The step is half the drive bench's, because the products converge only
* linearly with it. At tt on 62d1146 the extracted circuit gave OIP3 of
* 30.09, 29.92 and 29.82 dBm at -16 dBm a tone with 25, 12.5 and 6.25 ps.
save v(src) v(p2)
let index = 0
foreach p_tone -16 -10
  let v_peak = sqrt(8 * 50 * 1e-3 * 10 ^ ($p_tone / 10))
  alterparam v_tone = $&v_peak
  reset
  tran 12.5p 1160n 150n 12.5p
  write two_tone_{$&index}.raw v(src) v(p2)
  let index = index + 1
end
.endc
.end
