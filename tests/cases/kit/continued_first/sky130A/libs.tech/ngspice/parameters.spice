* the .param line before the continuation is missing
+ camimc = 2.0e-15
.param cpmimc = 0.0 tol_m3 = 0.0
