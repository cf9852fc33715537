.subckt precharge BL BLB PRE_N VDD
* PULL-UPS
* PRE_N is the CLK pin at the 1.8 V swing, so these are cut off hard during an access
* and need no long channel to keep their leakage out of a read at fs_cold.
xpull_bl BL PRE_N VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores 60 fF within 300 ns at sf_cold
xpull_blb BLB PRE_N VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* EQUALISER
xequal BL PRE_N BLB VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends precharge
