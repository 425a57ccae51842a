Slow-mode stage with the sw_neg trip moved 100 mV up at the node
.param fast=0
.include stage.inc
.include stage_core_start.inc

* Forced comparator offset
* REF_NEG sits behind about 100 kohm, so 0.7 uA moves it by 70 mV and the trip at the node by
* 100 mV (near -0.215 V at tt), the budget of the comparator's offset.
iforce_neg 0 xdut.ref_neg 0.7u

.include stage_run.inc
.end
