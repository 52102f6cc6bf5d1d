* typical supply without the kit's models
.param vdd=1.8
