.subckt sense_amp BL BLB SAE CLAMP Q VVDD VSS
* INPUT STAGE
xtail source SAE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ stronger than the pair so that the pair sets the current
xin_bl fall_bl BL source VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.75 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 6 um2 gives 4.7 mV offset sigma at tt
xin_blb fall_blb BLB source VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.75 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to xin_bl
xreset_bl fall_bl SAE VVDD VVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ W 1 leaks less at fs_cold than a narrower finger
xreset_blb fall_blb SAE VVDD VVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xreset_bl

* ARBITER
* Both nodes fall while SAE is high, so the NOR pair keeps whichever fell first and locks out the other.
xarb_bl_pa arb_bl fall_bl VVDD VVDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, wide for sf_cold
xarb_bl_pb win_bl win_blb arb_bl VVDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, wide for sf_cold
xarb_bl_na win_bl fall_bl VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ beats the PMOS leakage at fs_cold
xarb_bl_nb win_bl win_blb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ beats the PMOS leakage at fs_cold
xarb_blb_pa arb_blb fall_blb VVDD VVDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of the BL side
xarb_blb_pb win_blb win_bl arb_blb VVDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of the BL side
xarb_blb_na win_blb fall_blb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ mirror of the BL side
xarb_blb_nb win_blb win_bl VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ mirror of the BL side
* win_blb also drives the output, so win_bl gets the same gate load to keep the arbiter balanced.
xdummy_p VVDD win_bl VVDD VVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xout_pa
xdummy_n VSS win_bl VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches xout_na

* SET-RESET LATCH
* CLAMP resets the latch to 0, so Q wakes up low without a fight at the output.
xset_pa set_mid win_bl VVDD VVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small load on the arbiter
xset_pb hold_n hold set_mid VVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xset_pa
xset_na hold_n win_bl VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the PMOS leakage at fs_cold
xset_nb hold_n hold VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the PMOS leakage at fs_cold
xrst_pc rst_top CLAMP VVDD VVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off in sleep and wake-up
xrst_pa rst_mid win_blb rst_top VVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xset_pa
xrst_pb hold hold_n rst_mid VVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xset_pb
xrst_na hold win_blb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xset_na
xrst_nb hold hold_n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xset_nb
xrst_nc hold CLAMP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resets the latch while VVDD ramps at fs_cold

* OUTPUT AND CLAMP
* win_blb also drives Q, so a 0 reaches Q one stage before the latch has turned.
xout_pa out_mid win_blb VVDD VVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, wide for sf_cold
xout_pb Q hold_n out_mid VVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, wide for sf_cold
xout_na Q win_blb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the kit inverter at fs_cold
xout_nb Q hold_n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the kit inverter at fs_cold
xclamp Q CLAMP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds Q below 50 mV while VVDD ramps at fs_cold
.ends sense_amp
