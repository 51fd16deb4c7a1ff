* run at tt, 1.2 V, 27 C
.option seed=20001 method=gear reltol=1e-4 klu
.temp 27
.param vdd=1.2
.param pvdd=3.3
.end
