* ------------------------------------------------------------------------------
* cornerCAP.lib    cap corner sections of a made-up kit
* ------------------------------------------------------------------------------

.LIB cap_typ
.param cap_carea = 1.5E-15
.param cap_cpara  = 1.0
.include capacitors_mod.lib
.ENDL cap_typ

.LIB cap_wcs
.param cap_carea = 1.1*1.5E-15
.param cap_cpara  = 1.1
.include capacitors_mod.lib
.ENDL cap_wcs

.LIB cap_bare
.param cap_cpara  = 1.0
.param cap_carea = 1.5E-15
.ENDL cap_bare
