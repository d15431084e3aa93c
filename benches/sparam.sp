pipadrive S-parameters with the board, 10 MHz to 6 GHz
* ------------------------------------------------------------------
* sparam.sp  Two-port S-parameters of amplifier and board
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

* ports
vport1  p1      0       dc 0 ac 1 portnum 1 z0 50
vport2  p2      0       dc 0 ac 1 portnum 2 z0 50

* amplifier and board
xin     p1      rfin                            board_input
xdut    vdd     0       rfin    drain   iref en pipadrive
xout    vddb    drain   p2                      board_output

.control
sp dec 100 10meg 6g
write sparam_wide.raw s_1_1 s_1_2 s_2_1 s_2_2
sp lin 101 860meg 960meg
write sparam_band.raw s_1_1 s_1_2 s_2_1 s_2_2
.endc
.end
