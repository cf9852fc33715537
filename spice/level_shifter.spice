.subckt level_shifter SET RESET SE SLEEP Q VIO VSS
* DUAL-RAIL DYNAMIC STAGE
* SET and RESET are the arbiter's outputs on VVDD, both low until one rises in the SE window.
* Each pulls down a node on VIO that was precharged while SE was low, so no VIO gate is driven from VVDD.
* The node that falls first cuts the other's path with a gate at VIO. At fs, 70 C the arbiter's
* off lvt PMOS leak more than its lock-out NMOS sink, so the losing output rises later too.
xpre_set set_n SE VIO VIO sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ refills set_n within the precharge phase
xcross_set set_n reset_n eval_set VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xeval_set eval_set SET foot_set VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.75 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ L 0.75 carries the most per um at fs_cold; W 4 keeps the arbiter's load near its old one
xfoot_set foot_set SE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cuts the evaluation at SE fall, before the arbiter resets
xpre_reset reset_n SE VIO VIO sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcross_reset reset_n set_n eval_reset VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xeval_reset eval_reset RESET foot_reset VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.75 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfoot_reset foot_reset SE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT LATCH
* held = NOT((set_n AND hold_n) OR SLEEP), hold_n = NAND(reset_n, held), Q = NOT hold_n.
* A fall of set_n sets it, a fall of reset_n clears it, and SLEEP clears it.
xheld_p_set held_mid set_n VIO VIO sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xheld_p_hold held_mid hold_n VIO VIO sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xheld_p_sleep held SLEEP held_mid VIO sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xheld_n_set held set_n held_foot VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xheld_n_hold held_foot hold_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xheld_n_sleep held SLEEP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold_p_reset hold_n reset_n VIO VIO sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold_p_held hold_n held VIO VIO sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold_n_reset hold_n reset_n hold_foot VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold_n_held hold_foot held VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUT
xout_p Q hold_n VIO VIO sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ an inv_1 of the system logic within a few ns at ss_cold
xout_n Q hold_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends level_shifter
