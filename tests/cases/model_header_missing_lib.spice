* corner header that names a model library that is not there
.lib /nonexistent/cornerMOSlv.lib mos_tt
.temp 27
.param vdd=1.2
