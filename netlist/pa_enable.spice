* ------------------------------------------------------------------
* pa_enable.spice  Enable level shifter, bias clamps and switches
* ------------------------------------------------------------------
* Source and drain strips are 0.29 um wide and shared between fingers, with
* the sources on the outer strips, so ad, as, pd and ps are those of the
* drawn strips as Magic extracts them (perimeter includes the gate edge).

.subckt pa_enable VDD VSS EN IREF A VBIAS VREF VRD VAMP VFOL

* level shifter
* A weak grounded-gate pfet load against a strong thick nfet, so 1.2 V on EN
* wins at ss_cold (Vth about 0.96 V) and the shifter takes no bias from IREF.
xshift_n  off  EN   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2    nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58   $ 50 uA at EN 1.2 V, tt
xshift_p  off  VSS  VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 l=6   w=0.42 nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42   $ about 5 uA load while enabled

* 3.3 V inverters
xinv1_n   on   off  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1    nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
xinv1_p   on   off  VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2    nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58
xinv2_n   dis  on   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=4    nf=2  ad=0.58  as=1.16  pd=4.58  ps=9.16   $ drives 350 um of switch gate
xinv2_p   dis  on   VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=8    nf=2  ad=1.16  as=2.32  pd=8.58  ps=17.16

* clamps to VSS while disabled
xclamp_a  A     dis  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2    nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58
xclamp_b  VBIAS dis  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=10   nf=2  ad=1.45  as=2.9   pd=10.58 ps=21.16  $ discharges Cdec and the gate bus
xclamp_i  IREF  dis  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=10   nf=2  ad=1.45  as=2.9   pd=10.58 ps=21.16  $ carries the 50 uA sink, pin a few mV below VSS

* supply switches
* The RD switch is twelve units of the REF switch, drawn side by side with
* REF at their centre, so both drop the same voltage and the 12:1 string
* ratio holds.
xsw_ref   VREF  dis  VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=20   nf=2  ad=2.9   as=5.8   pd=20.58 ps=41.16  $ 50 uA, about 10 mV
xsw_rd1   VRD   dis  VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=20   nf=2  ad=2.9   as=5.8   pd=20.58 ps=41.16  $ 50 uA a unit
xsw_rd2   VRD   dis  VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=20   nf=2  ad=2.9   as=5.8   pd=20.58 ps=41.16
xsw_rd3   VRD   dis  VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=20   nf=2  ad=2.9   as=5.8   pd=20.58 ps=41.16
xsw_rd4   VRD   dis  VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=20   nf=2  ad=2.9   as=5.8   pd=20.58 ps=41.16
xsw_rd5   VRD   dis  VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=20   nf=2  ad=2.9   as=5.8   pd=20.58 ps=41.16
xsw_rd6   VRD   dis  VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=20   nf=2  ad=2.9   as=5.8   pd=20.58 ps=41.16
xsw_rd7   VRD   dis  VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=20   nf=2  ad=2.9   as=5.8   pd=20.58 ps=41.16
xsw_rd8   VRD   dis  VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=20   nf=2  ad=2.9   as=5.8   pd=20.58 ps=41.16
xsw_rd9   VRD   dis  VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=20   nf=2  ad=2.9   as=5.8   pd=20.58 ps=41.16
xsw_rd10  VRD   dis  VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=20   nf=2  ad=2.9   as=5.8   pd=20.58 ps=41.16
xsw_rd11  VRD   dis  VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=20   nf=2  ad=2.9   as=5.8   pd=20.58 ps=41.16
xsw_rd12  VRD   dis  VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=20   nf=2  ad=2.9   as=5.8   pd=20.58 ps=41.16
xsw_amp   VAMP  dis  VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=10   nf=1  ad=2.9   as=2.9   pd=20.58 ps=20.58  $ bias resistor feed
xsw_fol   VFOL  dis  VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=80   nf=8  ad=11.6  as=14.5  pd=82.32 ps=102.9  $ 0.5 mA follower, under 50 mV

.ends pa_enable
