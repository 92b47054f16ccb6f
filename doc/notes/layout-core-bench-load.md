# Pump core layout: load of the core bench

The first core bench loaded the output with cp_divider, listed in the core's configuration as a cell with no layout. signoff then judged the row on a partly schematic circuit and failed it ("cp_divider has no layout yet; met on the schematic") although the figure was met. A configuration of kind analog holds its rows on drawn cells only.

The divider is now one rhigh of the divider's total length (64 units of 58u x 0.8u, 0.8u wide and 3712u long) from VOUT to ground, which draws the divider's current at every corner. Its section capacitors are left out, since they are a few hundred fF against the 20 pF load.
