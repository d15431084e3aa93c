pipadrive die alone, S-parameters at 50 ohm, 10 MHz to 6 GHz
* ------------------------------------------------------------------
* die.sp  Die two-port with ideal drain feed and DC block
* ------------------------------------------------------------------
* No board part is in the path, so the figures are the die's own. RFIN
* is DC-free through Cin on the die, so port 1 connects to it directly.
.include netlist/pipadrive.spice

* supplies and bias
vsup    vdd     0       {vdd}
vfeed   vddb    0       {vdd}
ven     ensrc   0       {vlogic}
ren     ensrc   en      50
iiref   iref    0       50u
riref   iref    0       20meg
ciref   iref    0       1p

* ideal drain feed and output DC block
lfeed   vddb    drain   1
cblock  drain   p2      1

* ports
vport1  rfin    0       dc 0 ac 1 portnum 1 z0 50
vport2  p2      0       dc 0 ac 1 portnum 2 z0 50

xdut    vdd     0       rfin    drain   iref en pipadrive

.control
* the last point of 100 a decade from 10 MHz lies just past 6 GHz
sp dec 100 10meg 6.1g
write die_wide.raw s_1_1 s_1_2 s_2_1 s_2_2
sp lin 11 850meg 950meg
write die_band.raw s_1_1 s_1_2 s_2_1 s_2_2
.endc
.end
