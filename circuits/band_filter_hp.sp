* band_filter_hp
* detector high-pass filter, band-limited below 6 GHz
.subckt band_filter_hp inp inn outp outn vdd vss

* band limit, 20 kohm and 2 fF: the impedance is high so that the CTLE output carries little load at 6 GHz
* The series resistor also keeps the CTLE output from seeing the capacitors behind it.
Rbp inp bandp {20k*rscale}
Rbn inn bandn {20k*rscale}
Cbp bandp vss {2f*cscale}
Cbn bandn vss {2f*cscale}

* high-pass, 2.5 fF into 96 kohm across the outputs: lower 3 dB edge near 0.5 GHz
* The output common mode is set by the rectifier's own bias resistors.
Chp bandp outp {2.5f*cscale}
Chn bandn outn {2.5f*cscale}
Rh outp outn {96k*rscale}

Cw_bandp bandp vss {0.15f*wire}
Cw_bandn bandn vss {0.15f*wire}
.ends
