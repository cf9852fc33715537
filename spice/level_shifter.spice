.subckt level_shifter IN CLAMP Q VIO VDD VSS
* SET MIRROR
* IN pulls set_mirror down and the copies raise state. The branch is cut as soon as state_n
* falls, so no current flows while IN stays high.
xset_in set_mirror IN set_foot VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.75 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ rise at fs_cold, leakage x3 at ff_hot
xset_cut set_foot state_n set_ground VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch; below set_in to keep re-arming off set_mirror
xset_enable set_ground clamped_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
xset_diode set_mirror set_mirror VIO VIO sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ swing of set_mirror at sf_cold
xset_copy0 state set_mirror VIO VIO sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two copies raise state at sf_cold
xset_copy1 state set_mirror VIO VIO sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xset_copy0

* RESET MIRROR
* reset_in has VDD on its gate and IN on its source, so it conducts only once IN has fallen and
* draws its current from IN's driver, never from VDD. While IN is high its source sits at VDD,
* which reverse-biases the armed branch and keeps its leakage low at ff_hot.
xreset_diode reset_mirror reset_mirror VIO VIO sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gain over the L 0.35 copies, fs_cold
xreset_in reset_mirror VDD reset_tail VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.75 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fall at fs_cold, limited by IN's driver
xreset_cut reset_tail state IN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch; below reset_in to keep re-arming off reset_mirror
xreset_switch reset_source state_n VIO VIO sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copies' leakage with state low, ff_hot
xreset_copy0 pull_gate reset_mirror reset_source VIO sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two copies raise pull_gate at fs_cold
xreset_copy1 pull_gate reset_mirror reset_source VIO sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xreset_copy0

* PULL-DOWN
xsink pull_gate VDD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ re-armed copies' leakage at fs_cold
xrelease pull_gate state_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
xpull state pull_gate VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ trips early at fs_cold
xhold state VDD IN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds state at IN after a reversal, fs_cold

* KEEPER
* keep is fed through keep_diode, so it holds state high against leakage but passes no more
* than the diode does, and pull overrides it at every corner.
xkeep_diode keep_source keep_source VIO VIO sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ state's leakage at ff_hot
xkeep state state_n keep_source VIO sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xkeep_diode

* OUTPUT
xclamp_pull state clamped VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ VIO gate beats the set copies
xsense_p state_n state VIO VIO sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak against xsense_n
xsense_n state_n state VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ low trip point for sf_cold
xout_p Q state_n VIO VIO sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ inv_1 load at sf_cold
xout_n Q state_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fast at fs_cold

* CLAMP AT VIO
* CLAMP swings only to VDD and cannot turn off a PMOS on VIO. A smaller copy of the shifter
* therefore lifts it to clamped, which holds state low and cuts the set branch, so Q stays low
* with IN high, low or floating.
xclamp_in clamp_mirror CLAMP clamp_foot VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ Q low in 70 ns at fs_cold, leakage at ff_hot
xclamp_cut clamp_foot clamped_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
xclamp_diode clamp_mirror clamp_mirror VIO VIO sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copies' leakage at ff_hot
xclamp_copy0 clamped clamp_mirror VIO VIO sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xclamp_diode
xclamp_copy1 clamped clamp_mirror VIO VIO sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xclamp_diode
xclamp_keep_diode clamp_keep_source clamp_keep_source VIO VIO sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak against xclamp_hold, ss_cold at VIO 1.95 V
xclamp_keep clamped clamped_n clamp_keep_source VIO sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xclamp_keep_diode
xclamp_hold clamped VDD CLAMP VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.75 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ beats the keeper at wake-up, ss_cold at VIO 1.95 V
xclamp_sense_p clamped_n clamped VIO VIO sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xclamp_sense_n clamped_n clamped VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
.ends level_shifter
