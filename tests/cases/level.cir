model level case
* ------------------------------------------------------------------
* level.cir  Linear stage of known gain at one drive level
* ------------------------------------------------------------------
* The port sees 50 ohm, so p1 is half the source, and the controlled
* source drives the 50 ohm load through 50 ohm: S21 = 2 v(p2) / v(src) = 2.
vrf     src     0       dc 0 sin(0 0.2 900meg)
rsrc    src     p1      50
rport   p1      0       50
egain   drive   0       p1      0       4
rout    drive   p2      50
rload   p2      0       50

.control
tran 25p 150n 0 25p
write level_case.raw v(src) v(p2)
.endc
.end
