.subckt sense_amp BL BLB SAE CLAMP Q VVDD VSS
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

* SET AND RESET
xset_n set_n win_bl VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.75 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ pulls set_n down against xset_p leakage at fs_cold
xset_p set_n win_bl VVDD VVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores set_n within the precharge phase at sf_cold
xdummy_p VVDD win_blb VVDD VVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gives win_blb the load of xset_p
xdrive_p Q set_n VVDD VVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ raises Q into the level shifter at sf_cold
xdrive_n Q win_blb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.75 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same gate load as xset_n, beats xdrive_p leakage at fs_cold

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
xkeep_n Q q_n keep_ne VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds Q low against xdrive_p leakage at fs_cold
xkeep_ne keep_ne sae_n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xkeep_n

* CLAMP
xclamp Q CLAMP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds Q low while VVDD ramps
.ends sense_amp
