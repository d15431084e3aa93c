pipadrive supply rejection of the bias path
* ------------------------------------------------------------------
* supply.sp  VDD to VBIAS gain and supply steps
* ------------------------------------------------------------------
.include netlist/pipadrive.spice
.include benches/board.spice

* supply steps
* Both supplies cross the whole 3.0 to 3.6 V range and come back. A corner
* at 3.6 V starts there and steps down first, and every other corner starts
* at 3.0 V. The edges are 5 ns in the first run and 100 ns in the second.
.param v_low   = 3.0
.param v_high  = 3.6
.param v_start = {vdd > 3.45 ? v_high : v_low}
.param v_other = {vdd > 3.45 ? v_low : v_high}
.param t_out   = 150n
.param t_back  = 450n
.param t_edge  = 5n

* drive level
* 1 dBm available is 0.710 V peak open circuit behind 50 ohm.
.param v_drive = {sqrt(8 * 50 * 1e-3 * 10 ^ 0.1)}

* supplies and bias
* The AC run takes its operating point at the corner's vdd, while each
* transient starts from the PWL value at time zero.
vsup    vdd     0       dc {vdd} ac 1 pwl(0 {v_start} {t_out} {v_start} {t_out + t_edge} {v_other} {t_back} {v_other} {t_back + t_edge} {v_start})
vchoke  vddb    0       dc {vdd} ac 1 pwl(0 {v_start} {t_out} {v_start} {t_out + t_edge} {v_other} {t_back} {v_other} {t_back + t_edge} {v_start})
ven     ensrc   0       {vlogic}
ren     ensrc   en      50
.param  iref    = 50u
iiref   iref    0       {iref}
riref   iref    0       20meg
ciref   iref    0       1p

* drive behind 50 ohm, 5 ns ramp from zero
venv    env     0       pwl(0 0 5n 1)
brf     src     0       v = {v_drive} * v(env) * sin(2 * pi * 900meg * time)
rsrc    src     p1      50
rload   p2      0       50

* amplifier and board
xin     p1      rfin                            board_input
xdut    vdd     0       rfin    drain   iref en pipadrive
xout    vddb    drain   p2                      board_output

.control
* VDD to VBIAS, both supplies together
save v(xdut.vbias)
ac dec 20 100k 1g
write supply_ac.raw v(xdut.vbias)

* fast and slow supply edges
save v(vdd) v(p2) v(xdut.vbias)
foreach edge 5n 100n
  alterparam t_edge = $edge
  reset
  tran 25p 800n 0 25p
  write supply_{$edge}.raw v(vdd) v(p2) v(xdut.vbias)
end
.endc
.end
