.subckt bitcell BL BLB WL VDD VSS
* PULL-DOWN
xnd0 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wider than the pass, so read current nears that of the pass alone
xnd1 QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ L = 0.5 keeps its gate load on the other node down for writes
* PASS
xna0 BL WL Q VSS sky130_fd_pr__nfet_01v8 w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ L near the peak of nfet current per um at 0.45 V
xna1 BLB WL QB VSS sky130_fd_pr__nfet_01v8 w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ W for 7 nA of read current at fs_cold
* PULL-UP
* Two 1 um fingers per side carry more than one 2 um device, whose threshold is higher in the kit's model.
xpu0a Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.19 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L = 0.19 gives read SNM at sf_cold
xpu0b Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.19 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ and keeps off-current at ff_hot within the array budget
xpu1a QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.19 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu1b QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.19 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bitcell
