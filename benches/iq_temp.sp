pipadrive quiescent current over temperature
* ------------------------------------------------------------------
* iq_temp.sp  Array current from -40 to 85 C
* ------------------------------------------------------------------
.include netlist/pipadrive.spice
.include benches/board.spice

* supplies and bias
vsup    vdd     0       {vdd}
vchoke  vddb    0       {vdd}
ven     ensrc   0       {vlogic}
ren     ensrc   en      50
.param  iref    = 50u
iiref   iref    0       {iref}
riref   iref    0       20meg
ciref   iref    0       1p

* undriven input and loaded output
rsrc    p1      0       50
rload   p2      0       50

* amplifier and board
xin     p1      rfin                            board_input
xdut    vdd     0       rfin    drain   iref en pipadrive
xout    vddb    drain   p2                      board_output

.control
save i(vchoke)
foreach temperature -40 -15 0 25 50 85
  option temp=$temperature
  tran 1n 600n
  write iq_temp_{$temperature}.raw i(vchoke)
end
.endc
.end
