* idac_core

.subckt idac_core EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 EN8 EN9 EN10 EN11 EN12 EN13 EN14 EN15 EN16 EN17 EN18 EN19 EN20 EN21 EN22 EN23 EN24 EN25 EN26 EN27 EN28 EN29 EN30 EN31 EN32 EN33 EN34 EN35 
+ CLK IREF IOUTP IOUTN VDD VSS AVDD AVSS

* Clock path to the latches
* The tree returns to AVSS, not to VLO. Its 5 pC a cycle would otherwise land
* on the rail that holds every ON switch gate, half a period after each update.
* A 0 to AVDD clock still turns the latch's VLOL-sourced NMOS fully off.
xclkbuf CLKB CLK VDD VSS sg13g2_buf_4
xclkshift CLKB VDD VSS CLKH CLKHB AVDD AVSS clock_shifter
xclktree CLKH CLKHB CLKA CLKAB T TB AVDD AVSS AVSS clock_tree

* Clock and toggle lines along the 36 slices, wire estimate
xwclka CLKA AVSS cparasitic C=360f
xwclkab CLKAB AVSS cparasitic C=360f
xwt T AVSS cparasitic C=360f
xwtb TB AVSS cparasitic C=360f

* Front ends, unary 0 to 30 then binary 0 to 4
* The latches sit on VLOL and the drivers on VLO, both from VLOB.
xslice0 EN0 CLKA CLKAB D0 DB0 VDD VSS AVDD VLOL AVSS idac_slice
xslice1 EN1 CLKA CLKAB D1 DB1 VDD VSS AVDD VLOL AVSS idac_slice
xslice2 EN2 CLKA CLKAB D2 DB2 VDD VSS AVDD VLOL AVSS idac_slice
xslice3 EN3 CLKA CLKAB D3 DB3 VDD VSS AVDD VLOL AVSS idac_slice
xslice4 EN4 CLKA CLKAB D4 DB4 VDD VSS AVDD VLOL AVSS idac_slice
xslice5 EN5 CLKA CLKAB D5 DB5 VDD VSS AVDD VLOL AVSS idac_slice
xslice6 EN6 CLKA CLKAB D6 DB6 VDD VSS AVDD VLOL AVSS idac_slice
xslice7 EN7 CLKA CLKAB D7 DB7 VDD VSS AVDD VLOL AVSS idac_slice
xslice8 EN8 CLKA CLKAB D8 DB8 VDD VSS AVDD VLOL AVSS idac_slice
xslice9 EN9 CLKA CLKAB D9 DB9 VDD VSS AVDD VLOL AVSS idac_slice
xslice10 EN10 CLKA CLKAB D10 DB10 VDD VSS AVDD VLOL AVSS idac_slice
xslice11 EN11 CLKA CLKAB D11 DB11 VDD VSS AVDD VLOL AVSS idac_slice
xslice12 EN12 CLKA CLKAB D12 DB12 VDD VSS AVDD VLOL AVSS idac_slice
xslice13 EN13 CLKA CLKAB D13 DB13 VDD VSS AVDD VLOL AVSS idac_slice
xslice14 EN14 CLKA CLKAB D14 DB14 VDD VSS AVDD VLOL AVSS idac_slice
xslice15 EN15 CLKA CLKAB D15 DB15 VDD VSS AVDD VLOL AVSS idac_slice
xslice16 EN16 CLKA CLKAB D16 DB16 VDD VSS AVDD VLOL AVSS idac_slice
xslice17 EN17 CLKA CLKAB D17 DB17 VDD VSS AVDD VLOL AVSS idac_slice
xslice18 EN18 CLKA CLKAB D18 DB18 VDD VSS AVDD VLOL AVSS idac_slice
xslice19 EN19 CLKA CLKAB D19 DB19 VDD VSS AVDD VLOL AVSS idac_slice
xslice20 EN20 CLKA CLKAB D20 DB20 VDD VSS AVDD VLOL AVSS idac_slice
xslice21 EN21 CLKA CLKAB D21 DB21 VDD VSS AVDD VLOL AVSS idac_slice
xslice22 EN22 CLKA CLKAB D22 DB22 VDD VSS AVDD VLOL AVSS idac_slice
xslice23 EN23 CLKA CLKAB D23 DB23 VDD VSS AVDD VLOL AVSS idac_slice
xslice24 EN24 CLKA CLKAB D24 DB24 VDD VSS AVDD VLOL AVSS idac_slice
xslice25 EN25 CLKA CLKAB D25 DB25 VDD VSS AVDD VLOL AVSS idac_slice
xslice26 EN26 CLKA CLKAB D26 DB26 VDD VSS AVDD VLOL AVSS idac_slice
xslice27 EN27 CLKA CLKAB D27 DB27 VDD VSS AVDD VLOL AVSS idac_slice
xslice28 EN28 CLKA CLKAB D28 DB28 VDD VSS AVDD VLOL AVSS idac_slice
xslice29 EN29 CLKA CLKAB D29 DB29 VDD VSS AVDD VLOL AVSS idac_slice
xslice30 EN30 CLKA CLKAB D30 DB30 VDD VSS AVDD VLOL AVSS idac_slice
xslice31 EN31 CLKA CLKAB D31 DB31 VDD VSS AVDD VLOL AVSS idac_slice
xslice32 EN32 CLKA CLKAB D32 DB32 VDD VSS AVDD VLOL AVSS idac_slice
xslice33 EN33 CLKA CLKAB D33 DB33 VDD VSS AVDD VLOL AVSS idac_slice
xslice34 EN34 CLKA CLKAB D34 DB34 VDD VSS AVDD VLOL AVSS idac_slice
xslice35 EN35 CLKA CLKAB D35 DB35 VDD VSS AVDD VLOL AVSS idac_slice

xanalog D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 D16 D17 D18 D19 D20 D21 D22 D23 D24 D25 D26 D27 D28 D29 D30 D31 D32 D33 D34 D35 
+ DB0 DB1 DB2 DB3 DB4 DB5 DB6 DB7 DB8 DB9 DB10 DB11 DB12 DB13 DB14 DB15 DB16 DB17 DB18 DB19 DB20 DB21 DB22 DB23 DB24 DB25 DB26 DB27 DB28 DB29 DB30 DB31 DB32 DB33 DB34 DB35 
+ T TB IREF IOUTP IOUTN VLO VLOL AVDD AVSS idac_analog

.ends idac_core
