* ------------------------------------------------------------------
* sizes.spice  Instances for the netlist size reader
* ------------------------------------------------------------------
.subckt sizes D G S B
xmone   D  G  S  B  sky130_fd_pr__nfet_g5v0d10v5  w=40 l=2 nf=8   $ w=99 in a comment
xmtwo   D  G  S  B  sky130_fd_pr__nfet_g5v0d10v5  l=0.5
+       w=25 nf=5 ad=4.35
xrone   D  S     sky130_fd_pr__res_generic_po w=4 l=3.3
xmnone  D  G  S  B  sky130_fd_pr__nfet_g5v0d10v5  nf=2
.ends sizes
