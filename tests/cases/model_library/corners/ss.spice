* ss parameters, with an include of a file that does not exist
.param rsheet=120
.include missing.spice
