* tt parameters, with a file of its own that it includes by a path relative to this folder
.param rsheet=100
.include "../shared/nested.spice"
