* idac_slice

.subckt idac_slice EN CLKA CLKAB Q QB VDD VSS AVDD VLOL AVSS

* Enable from the logic, kit buffer in transistors
xbuf ENB EN VDD VSS sg13g2_buf_1
* Route from the logic to the array edge, wire estimate
xwire ENB VSS cparasitic C=30f

* Shift to the analog swing and hold for the update
xshift ENB VDD VSS SP SN AVDD AVSS level_shifter
xlatch SP SN CLKA CLKAB Q QB AVDD VLOL cell_latch

.ends idac_slice
