* cahrel access: read word 10 from standby, wordline to data and split at se
.include ../build/include/state_access.spice
.include ../cells/macro.spice

* the array is extracted inside the macro's hierarchy
.control
set vg = xmacro.xarray.xr10_vg
.endc

.include include/access_read.spice

.end
