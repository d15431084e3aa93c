pipadrive large-signal drive at 900 MHz
* ------------------------------------------------------------------
* drive.sp  Output power, compression and PAE
* ------------------------------------------------------------------
.include netlist/pipadrive.spice
.include benches/board.spice

* source level
* v_source is the open-circuit peak behind 50 ohm, so the available power is
* v_source^2 / 400 ohm. The control block steps it.
.param v_source = 0.01

* supplies and bias
vsup    vdd     0       {vdd}
vchoke  vddb    0       {vdd}
ven     ensrc   0       {vlogic}
ren     ensrc   en      50
.param  iref    = 50u
iiref   iref    0       {iref}
riref   iref    0       20meg
ciref   iref    0       1p

* source behind 50 ohm
vrf     src     0       dc 0 sin(0 {v_source} 900meg)
rsrc    src     p1      50
rload   p2      0       50

* amplifier and board
xin     p1      rfin                            board_input
xdut    vdd     0       rfin    drain   iref en pipadrive
xout    vddb    drain   p2                      board_output

.control
* small signal, then 1 dB steps from the 1 dBm drive level through compression
* Levels below the drive level are left out because the extracted core makes
* each run several times longer, and the 1 dB point lies between 3 and 5 dBm.
save v(src) v(p1) v(p2) v(drain) v(xdut.gate) i(vsup) i(vchoke)
let index = 0
foreach p_avail -20 1 2 3 4 5 6 7 8
  let v_peak = sqrt(8 * 50 * 1e-3 * 10 ^ ($p_avail / 10))
  alterparam v_source = $&v_peak
  reset
  tran 25p 150n 0 25p
  write drive_{$&index}.raw v(src) v(p1) v(p2) v(drain) v(xdut.gate) i(vsup) i(vchoke)
  let index = index + 1
end
.endc
.end
