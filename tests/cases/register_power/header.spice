* stand-in header
.temp 27
.param vdd=3.3
