.subckt write_driver BL BLB D LATCH WDEN CLK VDD VVDD VSS
* LATCH PHASE
xlatch_p latch_n LATCH VVDD VVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ W 1 leaks less at fs_cold than a narrower finger
xlatch_n latch_n LATCH VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ four times the PMOS leakage at fs_cold

* INPUT STAGE
* D swings to the 1.8 V supply of the kit buffer, so it lands on gates only.
xin_p1 in_p D VVDD VVDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cut off hard when D is at 1.8 V, so only its on-current matters
xin_p2 data_n latch_n in_p VVDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide so that the latch settles within a precharge phase at sf_cold
xin_n2 data_n LATCH in_n VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ in series with a device driven at 1.8 V
xin_n1 in_n D VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ driven at 1.8 V, so small

* STORAGE
xfwd_p data data_n VVDD VVDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xin_p2
xfwd_n data data_n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ six times the PMOS leakage at fs_cold
xkeep_p1 keep_p data VVDD VVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L 0.5 so that its leakage never flips a held 0 at fs_cold
xkeep_p2 data_n LATCH keep_p VVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xkeep_p1
xkeep_n2 data_n latch_n keep_n VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds a 0 against the input stage leakage at fs_cold
xkeep_n1 keep_n data VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xkeep_n2

* SELECT DRIVERS
xdrive_bl_p select_bl data VVDD VVDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ charges the select gate well within a precharge phase at sf_cold
xdrive_bl_n select_bl data VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ five times the PMOS leakage, so the select gate drops within a precharge phase at fs_cold
xdrive_blb_p select_blb data_n VVDD VVDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xdrive_bl_p
xdrive_blb_n select_blb data_n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as xdrive_bl_n

* PULL-DOWNS
* The WDEN devices sit next to the bitlines, so a read sees neither the data nor a path from BL to BLB.
xenable_bl BL WDEN pull_bl VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ L 0.5 keeps the WDEN load down
xsel_bl pull_bl select_bl foot VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ small gate, since it switches with every change of D; the CLK footer cuts the sleep leakage
xenable_blb BLB WDEN pull_blb VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xenable_bl
xsel_blb pull_blb select_blb foot VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as xsel_bl
* The precharge turns on at CLK fall, so the CLK pin itself ends the pull-down at that edge.
xfoot foot CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gate at 1.8 V, far stronger than the stack above

* RESTORING PAIR
* All of it sits on VDD, so no VVDD diffusion or well touches a bitline.
xrestore_n enable_n WDEN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the PMOS leakage with WDEN drooped 10% at fs_cold, 16 pA in sleep
xrestore_p enable_n WDEN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns the pair off within a precharge phase at sf_cold
xhead common enable_n VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L 1 keeps its leakage off the read at fs_cold, W 1 for a light gate
xcross_bl BL BLB common VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L 1 for the same reason
xcross_blb BLB BL common VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xcross_bl
.ends write_driver
