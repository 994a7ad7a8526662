* cahrel access on the whole drawn macro: read word 10 from standby, wordline to data and split at se
.include ../build/include/state_macro_whole.spice

* the whole macro is one extracted cell, so its nodes are flat
.control
set vg = xmacro.xarray_xr10_vg
.endc

.include include/access_read.spice

.end
