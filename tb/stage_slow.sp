Slow-mode stage, one steady-state period at 4 MHz
.param fast=0
.include stage.inc
.include stage_core_start.inc
.include stage_run.inc
.end
