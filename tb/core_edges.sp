Slow-mode stage with the drawn high-side core, one steady-state period at 4 MHz
.param fast=0
.include stage.inc

* Start guesses of stage_core_start.inc under the extraction's net names
.nodeset v(xdut.xcore.xseg_rep_high)={vin - 2.2} v(xdut.xcore.xseg_tgh)={vin - 0.9}
+ v(xdut.xcore.xseg_rbias)={vin - 1.3}

.include stage_run.inc
.end
