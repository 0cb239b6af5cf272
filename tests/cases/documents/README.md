# Small lane

The lane takes its bias from `circuits/bias.sp`. Its results are in `doc/results.rst`.
