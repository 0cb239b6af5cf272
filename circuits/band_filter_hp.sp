* band_filter_hp
* detector high-pass filter, band-limited below 6 GHz
.subckt band_filter_hp inp inn outp outn vdd vss

* band limit, 10 kohm and 4 fF: upper 3 dB edge near 4.6 GHz behind the swap
* The series resistor also keeps the CTLE output from seeing the capacitors behind it.
Rbp inp bandp {10k*rscale}
Rbn inn bandn {10k*rscale}
Cbp bandp vss {4f*cscale}
Cbn bandn vss {4f*cscale}

* high-pass, 5 fF into 48 kohm across the outputs: lower 3 dB edge near 0.5 GHz
* The output common mode is set by the rectifier's own bias resistors.
Chp bandp outp {5f*cscale}
Chn bandn outn {5f*cscale}
Rh outp outn {48k*rscale}

Cw_bandp bandp vss {0.15f*wire}
Cw_bandn bandn vss {0.15f*wire}
.ends
