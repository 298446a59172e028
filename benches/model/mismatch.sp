* Alfrec diode mismatch, for the model's rail spread
.include @HEADER@

* diode-connected sg13_hv_pmos with its n-well on the drain, as in the multiplier, each fed a
* fixed current and drawing its own mismatch
@DIODES@

.control
set num_threads=1
op
@PRINTS@
.endc
.end
