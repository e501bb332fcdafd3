* stand-in header: the supply parameter that sign-off passes, and no models
.param vdd=3.3
