* made-up header at tt
.temp 27
.param vdd=3.3
