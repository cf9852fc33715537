.subckt sense_amp BL BLB SAE CLAMP Q VIO VVDD VSS
* INPUT SWITCHES
* The pair's gates reach the bitlines only while SAE is high. When SAE falls the switches open
* before the tail and reset devices move, so the pair's reset lands on gate_bl and gate_blb
* instead of the bitlines (30 to 50 mV of kick with the gates on the bitlines).
xpass_bl gate_bl SAE BL VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ smallest device, least charge into BL at sf_cold
xpass_blb gate_blb SAE BLB VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xpass_bl
xhold_bl gate_bl SAE VVDD VVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ returns gate_bl to VVDD within the precharge phase at sf_cold
xhold_blb gate_blb SAE VVDD VVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xhold_bl

* INPUT STAGE
xtail source SAE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate at VIO, a switch far stronger than the pair
xin_bl fall_bl gate_bl source VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.75 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 15 um2 for the offset at tt; L 0.75 for current per um at fs_cold
xin_blb fall_blb gate_blb source VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.75 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matched to xin_bl
xreset_bl fall_bl SAE VVDD VVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resets within the precharge phase at sf_cold
xreset_blb fall_blb SAE VVDD VVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xreset_bl

* ARBITER
* Both nodes fall while SAE is high, so the NOR pair keeps whichever fell first. The PMOS
* gated by the falling node adds a quarter of its threshold mismatch to the input offset at tt.
xarb_bl_pa arb_bl fall_bl VVDD VVDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2.8 um2 for the offset at tt; L 0.35 for sf_cold
xarb_bl_pb win_bl win_blb arb_bl VVDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ lock-out, an eighth of its mismatch reaches the input at tt
xarb_bl_na win_bl fall_bl VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak, so the NOR trips early in the fall
xarb_bl_nb win_bl win_blb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cross-coupled lock-out
xarb_blb_pa arb_blb fall_blb VVDD VVDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror of the BL side
xarb_blb_pb win_blb win_bl arb_blb VVDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ mirror of the BL side
xarb_blb_na win_blb fall_blb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of the BL side
xarb_blb_nb win_blb win_bl VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of the BL side
xidle_bl win_bl sae_n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ with xarb_bl_na, beats the off xarb_bl_pa leakage at fs_cold
xidle_blb win_blb sae_n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as xidle_bl

* DECISION ON VIO
* The arbiter's outputs pull down two nodes on VIO that were precharged while SAE was low. The
* node that falls first cuts the other's path with a gate at VIO, so a losing output that rises
* later (at fs, 70 C an off lvt PMOS leaks more than the lock-out NMOS sinks) or early for a few
* ns (ff_hot) can't take both. set_n sits at VIO unless the read is a 1, so xdrive_p is cut off
* with its gate more than 1 V past its source.
xpre_set set_n SAE VIO VIO sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ refills set_n within the precharge phase
xeval_set set_n win_bl cut_set VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.75 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ L 0.75 carries the most per um at fs_cold
xcross_set cut_set reset_n foot_set VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ VIO gate, a switch
xfoot_set foot_set SAE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cuts the path at SAE fall, before the arbiter resets
xpre_reset reset_n SAE VIO VIO sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror of the set side
xeval_reset reset_n win_blb cut_reset VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.75 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror of the set side
xcross_reset cut_reset set_n foot_reset VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of the set side
xfoot_reset foot_reset SAE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of the set side
xdummy_n VSS win_bl VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.75 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ gives win_bl the load of xdrive_n, no systematic offset

* OUTPUT DRIVERS
* At fs, 70 C the losing output also rises, late, and stays up until the arbiter resets after SAE
* falls. The pull-down of Q is therefore cut once set_n has fallen, and again once SAE is low, so
* a late loser can't pull a 1 down while set_n is refilled.
xdrive_p Q set_n VVDD VVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ raises Q into the level shifter at sf_cold
xdrive_n Q win_blb drive_set VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.75 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ W 3 as in the third cut, so a read of 0 is no slower
xdrive_set drive_set set_n drive_sae VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ VIO gate, a switch
xdrive_sae drive_sae SAE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ VIO gate, a switch

* KEEPER
* The keeper is cut while SAE is high, so neither driver of Q fights it at fs_cold, where an
* lvt PMOS that is off leaks about as much as an lvt NMOS that is on.
xsae_n sae_n SAE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate at VIO, releases the win nodes at once
xsae_p sae_n SAE VVDD VVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ raises sae_n within the precharge phase at sf_cold
xq_n q_n Q VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small load on Q
xq_p q_n Q VVDD VVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small load on Q
xkeep_pc keep_pc CLAMP VVDD VVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, never fights a drive
xkeep_pe keep_pe SAE keep_pc VVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, never fights a drive
xkeep_p Q q_n keep_pe VVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, never fights a drive
xkeep_n Q q_n keep_ne VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds Q low with SAE low; xdrive_p's gate at VIO leaks nothing
xkeep_ne keep_ne sae_n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xkeep_n

* CLAMP
xclamp Q CLAMP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds Q low while VVDD ramps
.ends sense_amp
