* A model library in the layout of the kit's combined file, for the section reader's tests.
* Its device models are plain resistors' parameters, so no deck loads it.

.lib tt
.param corner_factor=1
.param long_value=1
+ 2
* Files of the corner
.include corners/tt.spice
.inc "shared/common.spice"
.lib 'shared/extra.spice' typical
.endl tt

.lib ss
.param corner_factor=2
.include corners/ss.spice
.endl ss

.lib broken
.param corner_factor=3
.option scale=1.0u
.endl broken

.lib unclosed
.param corner_factor=4
