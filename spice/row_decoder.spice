* ADDRESS LATCH
* Transparent while LATCH is high and CLK low. D and CLK swing to VIO and land on gates only.
.subckt row_decoder_latch D LATCH CLK Q QN VVDD VSS
xin_p in_p D VVDD VVDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ series pair raises QN and the predecode inputs in time at sf_cold; D at VIO cuts it off hard
xin_clk_p QN CLK in_p VVDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as xin_p, and CLK at VIO keeps a closed latch free of its leakage
xin_latch_n QN LATCH in_n VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ pulls QN low early in the precharge phase at fs_cold; L 0.35 keeps the LATCH load down
xin_n in_n D VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate at VIO, far stronger than xin_latch_n at every corner

* OUTPUT
xout_p Q QN VVDD VVDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ Q rise into two predecode gates at sf_cold
xout_n Q QN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ Q fall at fs_cold, five times the leakage of xout_p there

* KEEPER
xkeep_p keep_p Q VVDD VVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds a closed QN high; L 0.5 keeps its leakage off an open latch at fs_cold
xkeep_latch_p QN LATCH keep_p VVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xkeep_p
xkeep_clk_n QN CLK keep_n VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate at VIO, so minimum size
xkeep_n keep_n Q VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds a closed QN low against xkeep_p leakage at fs_cold
.ends row_decoder_latch

* PREDECODE GATE
.subckt row_decoder_nor2 A B Y VVDD VSS
xp_a mid A VVDD VVDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ series pair raises a line of four row gates within 420 ns of CLK fall at sf_cold
xp_b Y B mid VVDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as xp_a; at W 10 the kit's model leaks a third as much per um at fs_cold as at W 3
xn_a Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ line fall within 370 ns of CLK fall at fs_cold
xn_b Y B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xn_a
.ends row_decoder_nor2

* ROW GATE AND WORDLINE DRIVER
.subckt row_decoder_row HIGH LOW CLK WLOFF WL VVDD VSS
xgate_high wl_n HIGH stack_high VSS sky130_fd_pr__nfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ CLK to wordline within 40 ns at tt; L 0.35 carries the most per um2 of gate at fs_cold
xgate_low stack_high LOW stack_low VSS sky130_fd_pr__nfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ as xgate_high
xgate_clk stack_low CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate at VIO, so W 1 passes the stack current with under 1 mV of drop at fs_cold
xpull_high wl_n HIGH VVDD VVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper only; L 1 keeps its leakage off the stack at fs_cold
xpull_low wl_n LOW VVDD VVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xpull_high
* The clock leg's pull-up is an NMOS on WLOFF rather than a PMOS on CLK. It lifts wl_n within 2 ns
* of CLK fall at every corner, so the driver PMOS turns off as xoff pulls the wordline down. A PMOS
* of W 4 on CLK took 5 ns at tt and fought xoff all that time.
xpull_off wl_n WLOFF VVDD VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate at VIO, so minimum size

xdrive_p WL wl_n VVDD VVDD sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ wordline from half to 98% of VDD within 100 ns at sf_cold; most of the 27 uA idle current at ff_hot
xdrive_n WL wl_n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ holds an unselected wordline under 30 mV against xdrive_p leakage at fs_cold
xoff WL WLOFF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate at VIO pulls the wordline low within 5 ns at every corner
.ends row_decoder_row

.subckt row_decoder A0 A1 A2 A3 LATCH CLK WLOFF WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VVDD VSS
* ADDRESS LATCHES
xlatch0 A0 LATCH CLK address0 address0_n VVDD VSS row_decoder_latch
xlatch1 A1 LATCH CLK address1 address1_n VVDD VSS row_decoder_latch
xlatch2 A2 LATCH CLK address2 address2_n VVDD VSS row_decoder_latch
xlatch3 A3 LATCH CLK address3 address3_n VVDD VSS row_decoder_latch

* PREDECODE
xlow0 address1 address0 low0 VVDD VSS row_decoder_nor2
xlow1 address1 address0_n low1 VVDD VSS row_decoder_nor2
xlow2 address1_n address0 low2 VVDD VSS row_decoder_nor2
xlow3 address1_n address0_n low3 VVDD VSS row_decoder_nor2
xhigh0 address3 address2 high0 VVDD VSS row_decoder_nor2
xhigh1 address3 address2_n high1 VVDD VSS row_decoder_nor2
xhigh2 address3_n address2 high2 VVDD VSS row_decoder_nor2
xhigh3 address3_n address2_n high3 VVDD VSS row_decoder_nor2

* ROWS
xrow0 high0 low0 CLK WLOFF WL0 VVDD VSS row_decoder_row
xrow1 high0 low1 CLK WLOFF WL1 VVDD VSS row_decoder_row
xrow2 high0 low2 CLK WLOFF WL2 VVDD VSS row_decoder_row
xrow3 high0 low3 CLK WLOFF WL3 VVDD VSS row_decoder_row
xrow4 high1 low0 CLK WLOFF WL4 VVDD VSS row_decoder_row
xrow5 high1 low1 CLK WLOFF WL5 VVDD VSS row_decoder_row
xrow6 high1 low2 CLK WLOFF WL6 VVDD VSS row_decoder_row
xrow7 high1 low3 CLK WLOFF WL7 VVDD VSS row_decoder_row
xrow8 high2 low0 CLK WLOFF WL8 VVDD VSS row_decoder_row
xrow9 high2 low1 CLK WLOFF WL9 VVDD VSS row_decoder_row
xrow10 high2 low2 CLK WLOFF WL10 VVDD VSS row_decoder_row
xrow11 high2 low3 CLK WLOFF WL11 VVDD VSS row_decoder_row
xrow12 high3 low0 CLK WLOFF WL12 VVDD VSS row_decoder_row
xrow13 high3 low1 CLK WLOFF WL13 VVDD VSS row_decoder_row
xrow14 high3 low2 CLK WLOFF WL14 VVDD VSS row_decoder_row
xrow15 high3 low3 CLK WLOFF WL15 VVDD VSS row_decoder_row
.ends row_decoder
