.subckt level_shifter IN CLAMP Q VIO VDD VSS
* SET MIRROR
* IN pulls set_mirror down and the copies raise state. The branch is cut as soon as state_n
* falls, so no current flows while IN stays high.
xset_in set_mirror IN set_foot VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.75 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ rise at fs_cold; its leakage, copied threefold, holds W down at ff_hot
xset_cut set_foot state_n set_ground VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, a switch at every corner; below set_in so re-arming takes no charge from set_mirror
xset_enable set_ground clamped_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, a switch at every corner
xset_diode set_mirror set_mirror VIO VIO sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 0.35 trims the swing of set_mirror at sf_cold; 0.4 pA per um off at 1.95 V, ff_hot
xset_copy0 state set_mirror VIO VIO sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two copies raise state within the rise at sf_cold
xset_copy1 state set_mirror VIO VIO sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xset_copy0

* RESET MIRROR
* reset_in has VDD on its gate and IN on its source, so it conducts only once IN has fallen and
* draws its current from IN's driver, never from VDD. While IN is high its source sits at VDD,
* which reverse-biases the armed branch and keeps its leakage low at ff_hot.
xreset_diode reset_mirror reset_mirror VIO VIO sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 0.5 against the L 0.35 copies gives them gain for the fall at fs_cold
xreset_in reset_mirror VDD reset_tail VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.75 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fall at fs_cold, where IN's driver rather than W limits the current
xreset_cut reset_tail state IN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, a switch at every corner; below reset_in so re-arming takes no charge from reset_mirror
xreset_switch reset_source state_n VIO VIO sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cuts the copies' leakage once state is low, ff_hot
xreset_copy0 pull_gate reset_mirror reset_source VIO sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two copies raise pull_gate within the fall at fs_cold
xreset_copy1 pull_gate reset_mirror reset_source VIO sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xreset_copy0

* PULL-DOWN
xsink pull_gate VDD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt at L 1 takes the re-armed copies' leakage after a quick reversal at fs_cold
xrelease pull_gate state_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, a switch at every corner
xpull state pull_gate VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt trips early on pull_gate at fs_cold
xhold state VDD IN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt, so it holds state at IN against the set copies after a reversal at fs_cold

* KEEPER
* keep is fed through keep_diode, so it holds state high against leakage but passes no more
* than the diode does, and pull overrides it at every corner.
xkeep_diode keep_source keep_source VIO VIO sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ outlasts the leakage of state at ff_hot
xkeep state state_n keep_source VIO sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xkeep_diode

* OUTPUT
xclamp_pull state clamped VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum; its VIO gate beats the set copies at every corner
xsense_p state_n state VIO VIO sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, weak against xsense_n
xsense_n state_n state VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ low trip point, so the rise at sf_cold ends early
xout_p Q state_n VIO VIO sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the inv_1 load at sf_cold
xout_n Q state_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, fast at fs_cold

* CLAMP AT VIO
* CLAMP swings only to VDD and cannot turn off a PMOS on VIO. A smaller copy of the shifter
* therefore lifts it to clamped, which holds state low and cuts the set branch, so Q stays low
* with IN high, low or floating.
xclamp_in clamp_mirror CLAMP clamp_foot VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ Q low within 70 ns of CLAMP at fs_cold; L 1 for its armed leakage at ff_hot
xclamp_cut clamp_foot clamped_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, a switch at every corner
xclamp_diode clamp_mirror clamp_mirror VIO VIO sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 0.5 for the copies' leakage at ff_hot
xclamp_copy0 clamped clamp_mirror VIO VIO sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xclamp_diode
xclamp_copy1 clamped clamp_mirror VIO VIO sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xclamp_diode
xclamp_keep_diode clamp_keep_source clamp_keep_source VIO VIO sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, so xclamp_hold wins at ss_cold with VIO at 1.95 V
xclamp_keep clamped clamped_n clamp_keep_source VIO sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xclamp_keep_diode
xclamp_hold clamped VDD CLAMP VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.75 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ lowers clamped at wake-up against the keeper, ss_cold with VIO at 1.95 V
xclamp_sense_p clamped_n clamped VIO VIO sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xclamp_sense_n clamped_n clamped VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
.ends level_shifter
