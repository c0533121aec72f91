.temp 25
.param vdd=1.2 vddh=2.4
