* LATCH ENABLE
* The latches open only after a delayed copy of CLK has fallen too, so an address launched at CLK
* fall reaches the row gates after their CLK devices are off. They close at CLK rise.
.subckt row_decoder_enable CLK OPEN OPEN_N VIO VSS
xdelay1_p late1 CLK VIO VIO sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 2: OPEN rises 6 to 13 ns after CLK falls (ff_hot to ss_cold), against 2.5 to 4.4 ns at L 1, which let row 15 rise to 0.1 V at fs_cold
xdelay1_n late1 CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdelay2_p late2 late1 VIO VIO sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdelay2_n late2 late1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdelay3_p late3 late2 VIO VIO sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdelay3_n late3 late2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdelay4_p late4 late3 VIO VIO sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdelay4_n late4 late3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xopen_p_clk open_mid CLK VIO VIO sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair drives eight latch gates
xopen_p_late OPEN late4 open_mid VIO sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xopen_n_clk OPEN CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ closes the latches at CLK rise
xopen_n_late OPEN late4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xopen_n_p OPEN_N OPEN VIO VIO sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xopen_n_n OPEN_N OPEN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends row_decoder_enable

* ADDRESS LATCH
.subckt row_decoder_latch D OPEN OPEN_N Q QN VIO VSS
xin_p in_p D VIO VIO sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin_open_p QN OPEN_N in_p VIO sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin_open_n QN OPEN in_n VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58
xin_n in_n D VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58

xout_p Q QN VIO VIO sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ Q and QN each drive two predecode gates
xout_n Q QN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58

xkeep_p keep_p Q VIO VIO sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkeep_open_p QN OPEN keep_p VIO sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkeep_open_n QN OPEN_N keep_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkeep_n keep_n Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends row_decoder_latch

* PREDECODE GATE
.subckt row_decoder_nor2 A B Y VIO VSS
xp_a mid A VIO VIO sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair raises four row gates within 2 ns at ss_cold
xp_b Y B mid VIO sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_a Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_b Y B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends row_decoder_nor2

* ROW GATE AND WORDLINE DRIVER
* wl_n swings to VIO, so an unselected row's lvt driver PMOS sits more than 1.1 V past cut-off and
* its NMOS holds the wordline with VIO on its gate. That is what holds the unselected wordlines
* at fs, 70 C, where no width ratio of devices with 0.45 V of drive could.
.subckt row_decoder_row HIGH LOW CLK WL VIO VVDD VSS
xgate_high wl_n HIGH stack_high VSS sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drops the driver gate within 2 ns at ss_cold
xgate_low stack_high LOW stack_low VSS sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgate_clk stack_low CLK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpull_high wl_n HIGH VIO VIO sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpull_low wl_n LOW VIO VIO sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpull_clk wl_n CLK VIO VIO sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ends every access at CLK fall

xdrive_p WL wl_n VVDD VVDD sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ wordline rise at sf_cold, the only lvt device of the decoder
xdrive_n WL wl_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ VIO on its gate pulls the wordline down within a few ns
.ends row_decoder_row

.subckt row_decoder A0 A1 A2 A3 CLK WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VIO VVDD VSS
* ADDRESS LATCHES
xenable CLK open open_n VIO VSS row_decoder_enable
xlatch0 A0 open open_n address0 address0_n VIO VSS row_decoder_latch
xlatch1 A1 open open_n address1 address1_n VIO VSS row_decoder_latch
xlatch2 A2 open open_n address2 address2_n VIO VSS row_decoder_latch
xlatch3 A3 open open_n address3 address3_n VIO VSS row_decoder_latch

* PREDECODE
xlow0 address1 address0 low0 VIO VSS row_decoder_nor2
xlow1 address1 address0_n low1 VIO VSS row_decoder_nor2
xlow2 address1_n address0 low2 VIO VSS row_decoder_nor2
xlow3 address1_n address0_n low3 VIO VSS row_decoder_nor2
xhigh0 address3 address2 high0 VIO VSS row_decoder_nor2
xhigh1 address3 address2_n high1 VIO VSS row_decoder_nor2
xhigh2 address3_n address2 high2 VIO VSS row_decoder_nor2
xhigh3 address3_n address2_n high3 VIO VSS row_decoder_nor2

* ROWS
xrow0 high0 low0 CLK WL0 VIO VVDD VSS row_decoder_row
xrow1 high0 low1 CLK WL1 VIO VVDD VSS row_decoder_row
xrow2 high0 low2 CLK WL2 VIO VVDD VSS row_decoder_row
xrow3 high0 low3 CLK WL3 VIO VVDD VSS row_decoder_row
xrow4 high1 low0 CLK WL4 VIO VVDD VSS row_decoder_row
xrow5 high1 low1 CLK WL5 VIO VVDD VSS row_decoder_row
xrow6 high1 low2 CLK WL6 VIO VVDD VSS row_decoder_row
xrow7 high1 low3 CLK WL7 VIO VVDD VSS row_decoder_row
xrow8 high2 low0 CLK WL8 VIO VVDD VSS row_decoder_row
xrow9 high2 low1 CLK WL9 VIO VVDD VSS row_decoder_row
xrow10 high2 low2 CLK WL10 VIO VVDD VSS row_decoder_row
xrow11 high2 low3 CLK WL11 VIO VVDD VSS row_decoder_row
xrow12 high3 low0 CLK WL12 VIO VVDD VSS row_decoder_row
xrow13 high3 low1 CLK WL13 VIO VVDD VSS row_decoder_row
xrow14 high3 low2 CLK WL14 VIO VVDD VSS row_decoder_row
xrow15 high3 low3 CLK WL15 VIO VVDD VSS row_decoder_row
.ends row_decoder
