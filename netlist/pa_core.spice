* ------------------------------------------------------------------
* pa_core.spice  Ballasted array of sixteen unit cells and replica
* ------------------------------------------------------------------
* Fingers are 5 um wide. Source and drain strips are 0.29 um wide and
* shared between fingers, so ad, as, pd and ps are those of the drawn
* strips as Magic extracts them (perimeter includes the gate edge).

* ------------------------------------------------------------------
* unit cell
* ------------------------------------------------------------------
.subckt pa_core_unit DRAIN GATE VSS

* gate ballast, five stripes of 219 ohm in parallel
* The drawn gate wiring adds 6.2 ohm by the layout script's count, which
* brings the cell's gate resistance to 50 ohm.
xrg1   GATE  g   VSS  sky130_fd_pr__res_high_po  w=5.73 l=2.58   $ Rg 43.8 ohm, 50 ohm drawn, w Rg Ceff 0.27 at Av 11
xrg2   GATE  g   VSS  sky130_fd_pr__res_high_po  w=5.73 l=2.58
xrg3   GATE  g   VSS  sky130_fd_pr__res_high_po  w=5.73 l=2.58
xrg4   GATE  g   VSS  sky130_fd_pr__res_high_po  w=5.73 l=2.58
xrg5   GATE  g   VSS  sky130_fd_pr__res_high_po  w=5.73 l=2.58

* power device
xm     DRAIN g   s    VSS  sky130_fd_pr__nfet_g5v0d10v5  l=0.5 w=125 nf=25
+      ad=18.85 as=18.85 pd=137.54 ps=137.54                  $ 3 mA at 120 uA a finger, gm/ID 4.4

* source degeneration, five stripes of 8.6 ohm in parallel
* The kit's model holds the body alone. The drawn heads, a ladder of
* contact rows on poly, and the fingers' source contacts add 3.7 ohm by
* the layout script's count, which brings the cell's degeneration to
* 5.5 ohm. The stripes are as wide as the column allows, because the heads
* fall with width. A body shorter than 1 um has so little area that its
* mismatch leads the cell-spread figure, which reads each cell's current
* across its body.
xrs1   s     VSS  sky130_fd_pr__res_generic_po  w=5.6 l=1.0   $ body 1.7 ohm, 5.5 ohm drawn, gm Rs about 0.075
xrs2   s     VSS  sky130_fd_pr__res_generic_po  w=5.6 l=1.0
xrs3   s     VSS  sky130_fd_pr__res_generic_po  w=5.6 l=1.0
xrs4   s     VSS  sky130_fd_pr__res_generic_po  w=5.6 l=1.0
xrs5   s     VSS  sky130_fd_pr__res_generic_po  w=5.6 l=1.0

.ends pa_core_unit

* ------------------------------------------------------------------
* array, replica and dummies
* ------------------------------------------------------------------
.subckt pa_core DRAIN GATE VBIAS RDRAIN VSS

* sixteen unit cells
xcell1   DRAIN GATE VSS  pa_core_unit
xcell2   DRAIN GATE VSS  pa_core_unit
xcell3   DRAIN GATE VSS  pa_core_unit
xcell4   DRAIN GATE VSS  pa_core_unit
xcell5   DRAIN GATE VSS  pa_core_unit
xcell6   DRAIN GATE VSS  pa_core_unit
xcell7   DRAIN GATE VSS  pa_core_unit
xcell8   DRAIN GATE VSS  pa_core_unit
xcell9   DRAIN GATE VSS  pa_core_unit
xcell10  DRAIN GATE VSS  pa_core_unit
xcell11  DRAIN GATE VSS  pa_core_unit
xcell12  DRAIN GATE VSS  pa_core_unit
xcell13  DRAIN GATE VSS  pa_core_unit
xcell14  DRAIN GATE VSS  pa_core_unit
xcell15  DRAIN GATE VSS  pa_core_unit
xcell16  DRAIN GATE VSS  pa_core_unit

* replica, one fifth of a cell
* Five fingers against the array's 400 give the 1:80 ratio. One ballast
* and one degeneration stripe keep each resistor at five times the cell's
* value with the cell's current density.
xrgr   VBIAS   rg   VSS  sky130_fd_pr__res_high_po  w=5.73 l=2.58   $ 219 ohm, 5 x Rg
xmr    RDRAIN  rg   rs   VSS  sky130_fd_pr__nfet_g5v0d10v5  l=0.5 w=25 nf=5
+      ad=4.35 as=4.35 pd=31.74 ps=31.74                           $ 0.6 mA
xrsr   rs      VSS  sky130_fd_pr__res_generic_po  w=5.6 l=1.0     $ 8.6 ohm body, one of the cell's stripes

* edge dummies
xdum1  VSS VSS VSS VSS  sky130_fd_pr__nfet_g5v0d10v5  l=0.5 w=10 nf=2
+      ad=1.45 as=2.9 pd=10.58 ps=21.16
xdum2  VSS VSS VSS VSS  sky130_fd_pr__nfet_g5v0d10v5  l=0.5 w=10 nf=2
+      ad=1.45 as=2.9 pd=10.58 ps=21.16

.ends pa_core
