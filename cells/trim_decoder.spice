* trim_decoder.spice -- interim netlist, yosys write_spice plus supplies
.subckt trim_decoder trim.5 trim.4 trim.3 trim.2 trim.1 trim.0 coarse_n.7 coarse_n.6 coarse_n.5 coarse_n.4 coarse_n.3 coarse_n.2 coarse_n.1 coarse_n.0 fine_n.7 fine_n.6 fine_n.5 fine_n.4 fine_n.3 fine_n.2 fine_n.1 fine_n.0 VDD VSS
X0 1 trim.5 trim.4 VDD VSS sg13g2_nor2b_1
X1 coarse_n.6 trim.3 1 VDD VSS sg13g2_nand2b_1
X2 2 trim.5 trim.4 VDD VSS sg13g2_nor2_1
X3 coarse_n.5 trim.3 2 VDD VSS sg13g2_nand2_1
X4 coarse_n.4 trim.3 2 VDD VSS sg13g2_nand2b_1
X5 coarse_n.3 trim.3 trim.5 trim.4 VDD VSS sg13g2_nand3_1
X6 coarse_n.2 trim.3 trim.5 trim.4 VDD VSS sg13g2_nand3b_1
X7 3 trim.4 trim.5 VDD VSS sg13g2_nor2b_1
X8 coarse_n.1 trim.3 3 VDD VSS sg13g2_nand2_1
X9 coarse_n.0 trim.3 3 VDD VSS sg13g2_nand2b_1
X10 fine_n.6 trim.0 trim.1 trim.2 VDD VSS sg13g2_nand3b_1
X11 4 trim.1 trim.2 VDD VSS sg13g2_nor2b_1
X12 fine_n.5 trim.0 4 VDD VSS sg13g2_nand2_1
X13 fine_n.4 trim.0 4 VDD VSS sg13g2_nand2b_1
X14 5 trim.2 trim.1 VDD VSS sg13g2_nor2b_1
X15 fine_n.3 trim.0 5 VDD VSS sg13g2_nand2_1
X16 fine_n.2 trim.0 5 VDD VSS sg13g2_nand2b_1
X17 6 trim.1 trim.2 VDD VSS sg13g2_nor2_1
X18 fine_n.1 trim.0 6 VDD VSS sg13g2_nand2_1
X19 fine_n.0 trim.0 6 VDD VSS sg13g2_nand2b_1
X20 coarse_n.7 trim.3 1 VDD VSS sg13g2_nand2_1
X21 fine_n.7 trim.0 trim.1 trim.2 VDD VSS sg13g2_nand3_1
.ends trim_decoder
