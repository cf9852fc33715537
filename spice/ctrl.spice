.subckt ctrl CLK LATCH VVDD VSS
* LATCH ENABLE
xlatch_p LATCH CLK VVDD VVDD sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ raises the write drivers' latch gates to 90% within 120 ns at sf_cold; CLK at VIO cuts it off hard
xlatch_n LATCH CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate at VIO drops LATCH within 1 ns at every corner
.ends ctrl
