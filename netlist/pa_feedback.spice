* ------------------------------------------------------------------
* pa_feedback.spice  Drain-to-gate shunt feedback pair
* ------------------------------------------------------------------

.subckt pa_feedback DRAIN GATE VSS

* Rf, two 595 ohm stripes in parallel
* Rollett K at ss_cold sets the ceiling on Rf. Each 10 ohm more gives about
* 0.18 dB of S21 at ff_hot and costs about 0.012 of K.
xrf1   DRAIN  mid  VSS  sky130_fd_pr__res_high_po  w=5.73 l=9.2    $ Rf 297 ohm, carries up to 10 mA peak
xrf2   DRAIN  mid  VSS  sky130_fd_pr__res_high_po  w=5.73 l=9.2

* Cf, DC block
* Cf is well above a DC-block value so that the pair stays resistive near
* 1 GHz, where K is least. It stops at 14.5 pF because the gate bus recovers
* from a drive step through Cf, Rf and Rfeed (30 ns at ss_cold).
xcf1   mid    GATE      sky130_fd_pr__cap_mim_m3_1  w=60 l=60       $ Cf 14.5 pF, 12 ohm at 900 MHz
xcf2   mid    GATE      sky130_fd_pr__cap_mim_m3_1  w=60 l=60

* estimated wire loads
cwmid  mid    VSS  30f

.ends pa_feedback
