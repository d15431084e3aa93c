* ------------------------------------------------------------------
* pa_feedback.spice  Drain-to-gate shunt feedback pair
* ------------------------------------------------------------------

.subckt pa_feedback DRAIN GATE VSS

* Rf, two 950 ohm stripes in parallel
* Rf sets the gain (about Rf / 50 - 1). Against the cells' gate-drain
* capacitance it also sets how resistive the drain-gate feedback is, and so
* the die's own K between 500 and 900 MHz. Lowering Rf costs about 0.07 dB
* of S21 for each 0.01 of the die's K, against 0.11 dB for the input
* resistor or for a larger Rg, so Rf carries the die's stability margin.
xrf1   DRAIN  mid  VSS  sky130_fd_pr__res_high_po  w=5.73 l=15.5   $ Rf 475 ohm, carries up to 7 mA peak
xrf2   DRAIN  mid  VSS  sky130_fd_pr__res_high_po  w=5.73 l=15.5

* Cf, DC block
* Cf keeps the pair resistive down to about 300 MHz. At 6 pF, with Rf at
* 550 ohm, its reactance pulled the die's K at ff_cold to 0.95, and at
* 16 pF the drive-step recovery through Cf and Rf took step settling at
* ss_cold from 25 to 32 ns.
xcf1   mid    GATE      sky130_fd_pr__cap_mim_m3_1  w=54.8 l=54.8   $ Cf 12 pF
xcf2   mid    GATE      sky130_fd_pr__cap_mim_m3_1  w=54.8 l=54.8

.ends pa_feedback
