* a file reached only through corners/tt.spice
.param rvia=2
