************************************************************************
* Library Name: malift
* Cell Name:    ma_dfrls_1
* View Name:    schematic
************************************************************************

.SUBCKT ma_dfrls_1 Q D CLK RESET_B VDD VDDH VSS
*.PININFO CLK:I D:I RESET_B:I Q:O VDD:B VDDH:B VSS:B
* clock buffer
MNC1 clkb CLK VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
MPC1 clkb CLK VDD VDD sg13_lv_pmos w=640.00n l=130.00n ng=1
MNC2 clki clkb VSS VSS sg13_lv_nmos w=1.00u l=130.00n ng=1
MPC2 clki clkb VDD VDD sg13_lv_pmos w=1.50u l=130.00n ng=1
* reset inverter
MNR rst RESET_B VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
MPR rst RESET_B VDD VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
* master opening gate: en = !(CLK | clki), so the master opens only once clki has fallen
MPE1 e1 CLK VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1
MPE2 en clki e1 VDD sg13_lv_pmos w=840.00n l=130.00n ng=1
MNE1 en CLK VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
MNE2 en clki VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
MNE3 enb en VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
MPE3 enb en VDD VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
* master latch: ma = D while en, mb = !(ma & RESET_B), m = !mb, ma = m while enb
MNT1 ma en D VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
MPT1 ma enb D VDD sg13_lv_pmos w=640.00n l=130.00n ng=1
MPA1 mb ma VDD VDD sg13_lv_pmos w=640.00n l=130.00n ng=1
MPA2 mb RESET_B VDD VDD sg13_lv_pmos w=640.00n l=130.00n ng=1
MNA1 mb ma a1 VSS sg13_lv_nmos w=840.00n l=130.00n ng=1
MNA2 a1 RESET_B VSS VSS sg13_lv_nmos w=840.00n l=130.00n ng=1
MNB m mb VSS VSS sg13_lv_nmos w=640.00n l=130.00n ng=1
MPB m mb VDD VDD sg13_lv_pmos w=960.00n l=130.00n ng=1
MNT2 ma enb m VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
MPT2 ma en m VDD sg13_lv_pmos w=640.00n l=130.00n ng=1
* slave write stacks, clki at the slave node
MW1C sb clki w1 VSS sg13_hv_nmos w=3.00u l=450.00n ng=1
MW1D w1 m VSS VSS sg13_hv_nmos w=3.00u l=450.00n ng=1
MW0C s clki w0 VSS sg13_hv_nmos w=3.00u l=450.00n ng=1
MW0D w0 mb VSS VSS sg13_hv_nmos w=3.00u l=450.00n ng=1
* stack keepers, en: w1 and w0 held at VSS while the master is open
MK1 w1 en VSS VSS sg13_hv_nmos w=300.00n l=450.00n ng=1
MK0 w0 en VSS VSS sg13_hv_nmos w=300.00n l=450.00n ng=1
* slave reset
MRS s rst VSS VSS sg13_hv_nmos w=2.00u l=450.00n ng=1
* slave latch
MPS s sb VDDH VDDH sg13_hv_pmos w=300.00n l=1.50u ng=1
MNS s sb VSS VSS sg13_hv_nmos w=420.00n l=450.00n ng=1
MPSB sb s VDDH VDDH sg13_hv_pmos w=300.00n l=1.00u ng=1
MNSB sb s VSS VSS sg13_hv_nmos w=840.00n l=450.00n ng=1
* output
MNQ Q sb VSS VSS sg13_hv_nmos w=1.26u l=450.00n ng=1
MPQ Q sb VDDH VDDH sg13_hv_pmos w=1.40u l=400.00n ng=1
.ENDS
