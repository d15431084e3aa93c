* ------------------------------------------------------------------
* pa_enable.spice  Enable level shifter, bias clamps and switches
* ------------------------------------------------------------------
* Thick-oxide source/drain: 0.29 um diffusion beyond the gate a side,
* so ad = as = 0.29 W and pd = ps = 2 (W + 0.29) for one finger.

.subckt pa_enable VDD VSS EN IREF A VBIAS VREF VRD VAMP VFOL

* level shifter
* A weak grounded-gate pfet load against a strong thick nfet, so 1.2 V on EN
* wins at ss_cold (Vth about 0.96 V) and the shifter takes no bias from IREF.
xshift_n  off  EN   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2    nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58   $ 50 uA at EN 1.2 V, tt
xshift_p  off  VSS  VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 l=6   w=0.42 nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42   $ about 5 uA load while enabled

* 3.3 V inverters
xinv1_n   on   off  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1    nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
xinv1_p   on   off  VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2    nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58
xinv2_n   dis  on   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=4    nf=2  ad=1.16  as=1.16  pd=9.16  ps=9.16   $ drives 300 um of switch gate
xinv2_p   dis  on   VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=8    nf=2  ad=2.32  as=2.32  pd=16.6  ps=16.6

* clamps to VSS while disabled
xclamp_a  A     dis  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2    nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58
xclamp_b  VBIAS dis  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=10   nf=2  ad=2.9   as=2.9   pd=21.2  ps=21.2   $ discharges Cdec and the gate bus
xclamp_i  IREF  dis  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=10   nf=2  ad=2.9   as=2.9   pd=21.2  ps=21.2   $ carries the 50 uA sink, pin a few mV below VSS

* supply switches
* VRD switch is exactly 12 VREF switches, so both drop the same voltage and
* the 12:1 string ratio holds.
xsw_ref   VREF  dis  VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=20   nf=2  ad=5.8   as=5.8   pd=40.6  ps=40.6   $ 50 uA, about 10 mV
xsw_rd    VRD   dis  VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=240  nf=24 ad=69.6  as=69.6  pd=487   ps=487    $ 0.6 mA, same drop
xsw_amp   VAMP  dis  VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=10   nf=1  ad=2.9   as=2.9   pd=20.6  ps=20.6   $ bias resistor feed
xsw_fol   VFOL  dis  VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=80   nf=8  ad=23.2  as=23.2  pd=162   ps=162    $ 0.5 mA follower, under 50 mV

* estimated wire loads
cw_dis    dis   VSS  20f
cw_on     on    VSS  5f
cw_off    off   VSS  5f

.ends pa_enable
