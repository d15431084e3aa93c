pipadrive output load mismatch at 900 MHz
* ------------------------------------------------------------------
* vswr.sp  Device stress under a mismatched output load
* ------------------------------------------------------------------
.include netlist/pipadrive.spice
.include benches/board.spice

* load mismatch
* The 50 ohm port drives a lossless 50 ohm line ending in 50 x vswr ohm.
* The line is half a period long at phase 0, where it turns the load
* through one whole circle, and each phase step adds a sixteenth of a
* period, which turns the reflection at the port by -45 degrees.
.param  vswr     = 3
.param  phase    = 0
.param  r_end    = {vswr}
.param  steps    = {phase}

* source level
* v_source is the open-circuit peak behind 50 ohm, stepped by the control block
.param  v_source = 0.01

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

* mismatched load
tline   p2      0       pl      0       z0=50 td={(0.5 + steps / 16) / 900e6}
vload   pl      pr      0
rload   pr      0       {50 * r_end}

* amplifier and board
xin     p1      rfin                            board_input
xdut    vdd     0       rfin    drain   iref en pipadrive
xout    vddb    drain   p2                      board_output

.control
* levels about the rated drive of the 50 ohm load
save v(src) v(pl) v(drain) v(xdut.gate) i(vsup) i(vchoke) i(vload)
let index = 0
foreach p_avail -6 -2 1 3.5 6
  let v_peak = sqrt(8 * 50 * 1e-3 * 10 ^ ($p_avail / 10))
  alterparam v_source = $&v_peak
  reset
  tran 25p 150n 0 25p
  write vswr_{$&index}.raw v(src) v(pl) v(drain) v(xdut.gate) i(vsup) i(vchoke) i(vload)
  let index = index + 1
end
.endc
.end
