* ffiv_header.spice   kit-free simulation header for the ffiv tests
.temp 27
.param vdd=1.8
