* ------------------------------------------------------------------
* pa_feedback.spice  Drain-to-gate shunt feedback pair
* ------------------------------------------------------------------

.subckt pa_feedback DRAIN GATE VSS

* Rf, two 500 ohm stripes in parallel
* The lowest value allowed is used because the Miller feedback through
* Cgd would otherwise pull Rollett K under 1 near 900 MHz. It costs about
* 1 dB of output power, which the P1dB budget carries.
xrf1   DRAIN  mid  VSS  sky130_fd_pr__res_high_po  w=5.73 l=7.55   $ Rf 250 ohm, carries up to 10 mA peak
xrf2   DRAIN  mid  VSS  sky130_fd_pr__res_high_po  w=5.73 l=7.55

* Cf, DC block
xcf1   mid    GATE      sky130_fd_pr__cap_mim_m3_1  w=40 l=40       $ Cf 6.5 pF, 27 ohm at 900 MHz
xcf2   mid    GATE      sky130_fd_pr__cap_mim_m3_1  w=40 l=40

* estimated wire loads
cwmid  mid    VSS  30f

.ends pa_feedback
