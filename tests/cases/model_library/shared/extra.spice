* a library reached by a .lib line with a section
.lib typical
.param rextra=1
.endl typical
