.subckt ctrl CLK LATCH WLOFF VIO VVDD VSS
* LATCH ENABLE
xlatch_p LATCH CLK VVDD VVDD sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ raises about 40 um2 of latch gates to 90% within 120 ns at sf_cold; CLK at VIO cuts it off hard
xlatch_n LATCH CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate at VIO drops LATCH within 1 ns at every corner

* WORDLINE RELEASE
xwloff_p WLOFF CLK VIO VIO sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L 0.5 holds its leakage near 1 pA at ff_hot, where L 0.15 leaks 30 nA
xwloff_n WLOFF CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 32 small NMOS gates in the decoder, about 16 fF, low within 1.5 ns at every corner
.ends ctrl
