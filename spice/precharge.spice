.subckt precharge BL BLB PRE_N VDD
* PULL-UPS
* PRE_N is the CLK pin at the VIO swing, so these are cut off hard during an access
* and need no long channel to keep their leakage out of a read at fs_cold.
xpull_bl BL PRE_N VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ restores a written bitline of 100 fF within the 600 ns precharge at sf_cold
xpull_blb BLB PRE_N VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58

* EQUALISER
xequal BL PRE_N BLB VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends precharge
