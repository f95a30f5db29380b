************************************************************************
* Library Name: malift
* Cell Name:    ma_tapdh
* View Name:    schematic
* Double-height well tap and row end: substrate and 1.2 V NWell ties only
************************************************************************

.SUBCKT ma_tapdh VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
