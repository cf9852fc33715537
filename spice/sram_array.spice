* ONE WORD
.subckt sram_array_row BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 WL VDD VSS
xcell0 BL0 BLB0 WL VDD VSS bitcell
xcell1 BL1 BLB1 WL VDD VSS bitcell
xcell2 BL2 BLB2 WL VDD VSS bitcell
xcell3 BL3 BLB3 WL VDD VSS bitcell
xcell4 BL4 BLB4 WL VDD VSS bitcell
xcell5 BL5 BLB5 WL VDD VSS bitcell
xcell6 BL6 BLB6 WL VDD VSS bitcell
xcell7 BL7 BLB7 WL VDD VSS bitcell
xcell8 BL8 BLB8 WL VDD VSS bitcell
xcell9 BL9 BLB9 WL VDD VSS bitcell
xcell10 BL10 BLB10 WL VDD VSS bitcell
xcell11 BL11 BLB11 WL VDD VSS bitcell
xcell12 BL12 BLB12 WL VDD VSS bitcell
xcell13 BL13 BLB13 WL VDD VSS bitcell
xcell14 BL14 BLB14 WL VDD VSS bitcell
xcell15 BL15 BLB15 WL VDD VSS bitcell
.ends sram_array_row

.subckt sram_array BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS
* ROWS
xrow0 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 WL0 VDD VSS sram_array_row
xrow1 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 WL1 VDD VSS sram_array_row
xrow2 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 WL2 VDD VSS sram_array_row
xrow3 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 WL3 VDD VSS sram_array_row
xrow4 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 WL4 VDD VSS sram_array_row
xrow5 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 WL5 VDD VSS sram_array_row
xrow6 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 WL6 VDD VSS sram_array_row
xrow7 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 WL7 VDD VSS sram_array_row
xrow8 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 WL8 VDD VSS sram_array_row
xrow9 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 WL9 VDD VSS sram_array_row
xrow10 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 WL10 VDD VSS sram_array_row
xrow11 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 WL11 VDD VSS sram_array_row
xrow12 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 WL12 VDD VSS sram_array_row
xrow13 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 WL13 VDD VSS sram_array_row
xrow14 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 WL14 VDD VSS sram_array_row
xrow15 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 WL15 VDD VSS sram_array_row

* ESTIMATED WIRING
* Until the array is drawn: 60 um of metal 1 on each bitline and 90 um of poly and
* metal 1 on each wordline, at about 0.17 fF/um.
cbl0 BL0 VSS 10f
cblb0 BLB0 VSS 10f
cbl1 BL1 VSS 10f
cblb1 BLB1 VSS 10f
cbl2 BL2 VSS 10f
cblb2 BLB2 VSS 10f
cbl3 BL3 VSS 10f
cblb3 BLB3 VSS 10f
cbl4 BL4 VSS 10f
cblb4 BLB4 VSS 10f
cbl5 BL5 VSS 10f
cblb5 BLB5 VSS 10f
cbl6 BL6 VSS 10f
cblb6 BLB6 VSS 10f
cbl7 BL7 VSS 10f
cblb7 BLB7 VSS 10f
cbl8 BL8 VSS 10f
cblb8 BLB8 VSS 10f
cbl9 BL9 VSS 10f
cblb9 BLB9 VSS 10f
cbl10 BL10 VSS 10f
cblb10 BLB10 VSS 10f
cbl11 BL11 VSS 10f
cblb11 BLB11 VSS 10f
cbl12 BL12 VSS 10f
cblb12 BLB12 VSS 10f
cbl13 BL13 VSS 10f
cblb13 BLB13 VSS 10f
cbl14 BL14 VSS 10f
cblb14 BLB14 VSS 10f
cbl15 BL15 VSS 10f
cblb15 BLB15 VSS 10f
cwl0 WL0 VSS 15f
cwl1 WL1 VSS 15f
cwl2 WL2 VSS 15f
cwl3 WL3 VSS 15f
cwl4 WL4 VSS 15f
cwl5 WL5 VSS 15f
cwl6 WL6 VSS 15f
cwl7 WL7 VSS 15f
cwl8 WL8 VSS 15f
cwl9 WL9 VSS 15f
cwl10 WL10 VSS 15f
cwl11 WL11 VSS 15f
cwl12 WL12 VSS 15f
cwl13 WL13 VSS 15f
cwl14 WL14 VSS 15f
cwl15 WL15 VSS 15f
.ends sram_array
