gm/ID, fT and output-resistance sweeps at tt
* ------------------------------------------------------------------
* gmid.spice  Device sweeps for the core and bias sizing
* ------------------------------------------------------------------
* The kit bins thick-oxide devices on total width, so the 5 um finger
* is swept inside the unit cell's 25-finger device and the replica's
* 5-finger device, as drawn. gmid.py supplies models.spice.

.include models.spice
.temp 25
.param vdd=3.3

* unit cell and replica, per-finger figures taken in gmid.py
xfin   dfin  gfin  0  0  sky130_fd_pr__nfet_g5v0d10v5  l=0.5 w=125 nf=25
+      ad=36.25 as=36.25 pd=144.5 ps=144.5
xrep   drep  grep  0  0  sky130_fd_pr__nfet_g5v0d10v5  l=0.5 w=25 nf=5
+      ad=7.25 as=7.25 pd=32.9 ps=32.9

* native follower
xnat   dnat  gnat  0  0  sky130_fd_pr__nfet_05v0_nvt    l=0.9 w=10 nf=1
+      ad=2.9 as=2.9 pd=20.58 ps=20.58

* error amplifier pair, loads and mirrors
xna    dna   gna   0  0  sky130_fd_pr__nfet_g5v0d10v5  l=2 w=10 nf=1
+      ad=2.9 as=2.9 pd=20.58 ps=20.58
xpa    dpa   gpa   vp vp sky130_fd_pr__pfet_g5v0d10v5  l=2 w=10 nf=1
+      ad=2.9 as=2.9 pd=20.58 ps=20.58

* bias at the working drain voltages
vdfin  dfin  0   {vdd-0.15}
vdrep  drep  0   {vdd-0.3}
vdnat  dnat  0   2.0
vdna   dna   0   1.5
vdpa   dpa   vp  -1.5
vp     vp    0   {vdd}
vgfin  gfin  0   1.0  ac 0
vgrep  grep  0   1.0  ac 0
vgnat  gnat  0   0.5  ac 0
vgna   gna   0   1.0  ac 0
vgpa   gpa   vp  -1.0 ac 0

.control
set num_threads=1

* ID against VDS and VGS
dc vdfin 0 3.3 0.05 vgfin 0.4 2.2 0.02
wrdata fin_dc.txt i(vdfin) v(gfin)
dc vdrep 0 3.3 0.05 vgrep 0.4 2.2 0.02
wrdata rep_dc.txt i(vdrep) v(grep)
dc vdnat 0 3.3 0.05 vgnat -0.4 1.6 0.02
wrdata nat_dc.txt i(vdnat) v(gnat)
dc vdna 0 3.3 0.05 vgna 0.4 2.2 0.02
wrdata na_dc.txt i(vdna) v(gna)
dc vdpa -3.3 0 0.05 vgpa -2.2 -0.4 0.02
wrdata pa_dc.txt i(vdpa) v(gpa,vp)

* gate capacitance at 100 MHz
foreach v 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.6 1.8 2.0
  alter vgfin $v
  alter vgna $v
  alter vgpa -$v
  alter @vgfin[acmag] 1
  ac lin 1 1e8 1e8
  let cfin = -imag(i(vgfin)) / (2 * pi * 1e8)
  set cfin = "$&cfin"
  let cgdfin = imag(i(vdfin)) / (2 * pi * 1e8)
  set cgdfin = "$&cgdfin"
  alter @vgfin[acmag] 0
  alter @vgna[acmag] 1
  ac lin 1 1e8 1e8
  let cna = -imag(i(vgna)) / (2 * pi * 1e8)
  set cna = "$&cna"
  alter @vgna[acmag] 0
  alter @vgpa[acmag] 1
  ac lin 1 1e8 1e8
  let cpa = -imag(i(vgpa)) / (2 * pi * 1e8)
  alter @vgpa[acmag] 0
  echo CGG $v $cfin $cna $&cpa $cgdfin
end
foreach v -0.2 -0.1 0.0 0.1 0.2 0.3 0.4 0.5 0.6 0.8 1.0 1.2
  alter vgnat $v
  alter @vgnat[acmag] 1
  ac lin 1 1e8 1e8
  let cnat = -imag(i(vgnat)) / (2 * pi * 1e8)
  alter @vgnat[acmag] 0
  echo CGGNAT $v $&cnat
end
.endc
.end
