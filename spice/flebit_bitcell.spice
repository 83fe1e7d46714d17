* ==============================================================================
* flebit_bitcell.spice  6T bitcell from two half cells
* ==============================================================================

.subckt flebit_bitcell BL BLB WL VDD VSS
Xleft  QB Q  BL  WL VDD VSS flebit_halfcell
Xright Q  QB BLB WL VDD VSS flebit_halfcell
.ends flebit_bitcell
