* The .subckt lines of four of the kit's cells, in the kit's pin order
* (libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice); bodies left out.
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_nand2_1 Y A B VDD VSS
.ends
.subckt sg13g2_nand3b_1 Y A_N B C VDD VSS
.ends
.subckt sg13g2_nor2_1 Y A B VDD VSS
.ends
