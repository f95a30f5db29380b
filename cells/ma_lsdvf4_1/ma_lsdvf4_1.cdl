************************************************************************
* Library Name: malift
* Cell Name:    ma_lsdvf4_1
* View Name:    schematic
************************************************************************

.SUBCKT ma_lsdvf4_1 X A VDD VDDH VSS
*.PININFO A:I X:O VDD:B VDDH:B VSS:B
MN0 an A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
MP0 an A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
M1 p VDD an VSS sg13_lv_nmos w=2.70u l=130.00n ng=1
M1C out VDD p VSS sg13_hv_nmos w=2.70u l=450.00n ng=1
M2 q an VSS VSS sg13_lv_nmos w=2.70u l=130.00n ng=1
M2C xi VDD q VSS sg13_hv_nmos w=2.70u l=450.00n ng=1
M3 out xi VDDH VDDH sg13_hv_pmos w=300.00n l=1.50u ng=1
M4 xi out VDDH VDDH sg13_hv_pmos w=300.00n l=400.00n ng=1
MCP p A VDD VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
MNQ VDD A q VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MN1 X out VSS VSS sg13_hv_nmos w=1.80u l=450.00n ng=1
MP1 X out VDDH VDDH sg13_hv_pmos w=2.80u l=400.00n ng=1
.ENDS
