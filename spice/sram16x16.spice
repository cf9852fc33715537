.subckt sram16x16 VDD VSS VIO SLEEP CLK WE SE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
* SUPPLY AND ALWAYS-ON GATES
xheader VDD vvdd SLEEP clamp VSS header

* CONTROL
xctrl CLK latch vvdd VSS ctrl

* ROWS
xdecoder A0 A1 A2 A3 CLK wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 VIO vvdd VSS row_decoder
xclamp wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 clamp VSS wl_clamp
xarray bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 VDD VSS sram_array

* COLUMNS
xprecharge0 bl0 blb0 CLK VDD precharge
xprecharge1 bl1 blb1 CLK VDD precharge
xprecharge2 bl2 blb2 CLK VDD precharge
xprecharge3 bl3 blb3 CLK VDD precharge
xprecharge4 bl4 blb4 CLK VDD precharge
xprecharge5 bl5 blb5 CLK VDD precharge
xprecharge6 bl6 blb6 CLK VDD precharge
xprecharge7 bl7 blb7 CLK VDD precharge
xprecharge8 bl8 blb8 CLK VDD precharge
xprecharge9 bl9 blb9 CLK VDD precharge
xprecharge10 bl10 blb10 CLK VDD precharge
xprecharge11 bl11 blb11 CLK VDD precharge
xprecharge12 bl12 blb12 CLK VDD precharge
xprecharge13 bl13 blb13 CLK VDD precharge
xprecharge14 bl14 blb14 CLK VDD precharge
xprecharge15 bl15 blb15 CLK VDD precharge
xwrite0 bl0 blb0 D0 latch CLK WE VDD vvdd VSS write_driver
xwrite1 bl1 blb1 D1 latch CLK WE VDD vvdd VSS write_driver
xwrite2 bl2 blb2 D2 latch CLK WE VDD vvdd VSS write_driver
xwrite3 bl3 blb3 D3 latch CLK WE VDD vvdd VSS write_driver
xwrite4 bl4 blb4 D4 latch CLK WE VDD vvdd VSS write_driver
xwrite5 bl5 blb5 D5 latch CLK WE VDD vvdd VSS write_driver
xwrite6 bl6 blb6 D6 latch CLK WE VDD vvdd VSS write_driver
xwrite7 bl7 blb7 D7 latch CLK WE VDD vvdd VSS write_driver
xwrite8 bl8 blb8 D8 latch CLK WE VDD vvdd VSS write_driver
xwrite9 bl9 blb9 D9 latch CLK WE VDD vvdd VSS write_driver
xwrite10 bl10 blb10 D10 latch CLK WE VDD vvdd VSS write_driver
xwrite11 bl11 blb11 D11 latch CLK WE VDD vvdd VSS write_driver
xwrite12 bl12 blb12 D12 latch CLK WE VDD vvdd VSS write_driver
xwrite13 bl13 blb13 D13 latch CLK WE VDD vvdd VSS write_driver
xwrite14 bl14 blb14 D14 latch CLK WE VDD vvdd VSS write_driver
xwrite15 bl15 blb15 D15 latch CLK WE VDD vvdd VSS write_driver
xsense0 bl0 blb0 SE clamp sensed0 VIO vvdd VSS sense_amp
xsense1 bl1 blb1 SE clamp sensed1 VIO vvdd VSS sense_amp
xsense2 bl2 blb2 SE clamp sensed2 VIO vvdd VSS sense_amp
xsense3 bl3 blb3 SE clamp sensed3 VIO vvdd VSS sense_amp
xsense4 bl4 blb4 SE clamp sensed4 VIO vvdd VSS sense_amp
xsense5 bl5 blb5 SE clamp sensed5 VIO vvdd VSS sense_amp
xsense6 bl6 blb6 SE clamp sensed6 VIO vvdd VSS sense_amp
xsense7 bl7 blb7 SE clamp sensed7 VIO vvdd VSS sense_amp
xsense8 bl8 blb8 SE clamp sensed8 VIO vvdd VSS sense_amp
xsense9 bl9 blb9 SE clamp sensed9 VIO vvdd VSS sense_amp
xsense10 bl10 blb10 SE clamp sensed10 VIO vvdd VSS sense_amp
xsense11 bl11 blb11 SE clamp sensed11 VIO vvdd VSS sense_amp
xsense12 bl12 blb12 SE clamp sensed12 VIO vvdd VSS sense_amp
xsense13 bl13 blb13 SE clamp sensed13 VIO vvdd VSS sense_amp
xsense14 bl14 blb14 SE clamp sensed14 VIO vvdd VSS sense_amp
xsense15 bl15 blb15 SE clamp sensed15 VIO vvdd VSS sense_amp

* OUTPUTS ON VIO
xshift0 sensed0 clamp Q0 VIO VDD VSS level_shifter
xshift1 sensed1 clamp Q1 VIO VDD VSS level_shifter
xshift2 sensed2 clamp Q2 VIO VDD VSS level_shifter
xshift3 sensed3 clamp Q3 VIO VDD VSS level_shifter
xshift4 sensed4 clamp Q4 VIO VDD VSS level_shifter
xshift5 sensed5 clamp Q5 VIO VDD VSS level_shifter
xshift6 sensed6 clamp Q6 VIO VDD VSS level_shifter
xshift7 sensed7 clamp Q7 VIO VDD VSS level_shifter
xshift8 sensed8 clamp Q8 VIO VDD VSS level_shifter
xshift9 sensed9 clamp Q9 VIO VDD VSS level_shifter
xshift10 sensed10 clamp Q10 VIO VDD VSS level_shifter
xshift11 sensed11 clamp Q11 VIO VDD VSS level_shifter
xshift12 sensed12 clamp Q12 VIO VDD VSS level_shifter
xshift13 sensed13 clamp Q13 VIO VDD VSS level_shifter
xshift14 sensed14 clamp Q14 VIO VDD VSS level_shifter
xshift15 sensed15 clamp Q15 VIO VDD VSS level_shifter
.ends sram16x16
