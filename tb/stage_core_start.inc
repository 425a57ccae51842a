* Start guesses inside the schematic high-side core
* With the cascodes under the replica sinks, Newton found no operating point in 6 of the 10
* stage runs at ff_cold from the guesses of the stage body alone. The rep_high chain starts near
* its levels. core_edges.sp sets the same nets under the extraction's names.
.nodeset v(xdut.xcore.xseg.rep_high)={vin - 2.2} v(xdut.xcore.xseg.tgh)={vin - 0.9}
+ v(xdut.xcore.xseg.rbias)={vin - 1.3}
