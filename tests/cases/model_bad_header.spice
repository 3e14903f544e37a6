* a header whose models are missing
.include /nonexistent/models.spice
.temp 27
.param vdd=1.8
