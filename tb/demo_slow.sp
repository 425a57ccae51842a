Slow-mode stage, one steady-state period at 4 MHz, with the gate current of each segment
.param fast=0
.include stage.inc
.include stage_core_start.inc
.include stage_demo.inc
.end
