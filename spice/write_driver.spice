.subckt write_driver BL BLB D LATCH WDEN CLK WE VDD VVDD VSS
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

* PULL-DOWN GATES
* One NOR a side folds WDEN and the data into the gate of a single pull-down, so the bitline
* discharges through one device at the VVDD gate level and the footer, not through two.
xwden_p wden_n WDEN VVDD VVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, only releases the gates after a write
xwden_n wden_n WDEN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.75 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ its fall starts the write at fs_cold, so wide
xgate_bl_pd gate_bl_mid data VVDD VVDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ static gate, so wide for the rise at sf_cold
xgate_bl_pe gate_bl wden_n gate_bl_mid VVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pair, raises the pull-down gate at sf_cold
xgate_bl_nd gate_bl data VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ holds the idle side's gate below 10 mV against the PMOS leakage at fs_cold
xgate_bl_ne gate_bl wden_n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.75 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ gate below 45 mV within 500 ns of WDEN fall at fs_cold
xgate_blb_pd gate_blb_mid data_n VVDD VVDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ static gate, so wide for the rise at sf_cold
xgate_blb_pe gate_blb wden_n gate_blb_mid VVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xgate_bl_pe
xgate_blb_nd gate_blb data_n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as xgate_bl_nd
xgate_blb_ne gate_blb wden_n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.75 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as xgate_bl_ne

* PULL-DOWNS
* Each pull-down is two fingers on one shared drain, so its bitline drain carries half the
* area and perimeter of a single finger.
xpull_bl_a BL gate_bl foot VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.75 ad=2.32 as=4.64 pd=16.29 ps=32.58 $ BL below 10% of VDD within 100 ns of WDEN at fs_cold
xpull_bl_b BL gate_bl foot VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.75 ad=2.32 as=4.64 pd=16.29 ps=32.58 $ L 0.75 gives the most lvt current per um at fs_cold
xpull_blb_a BLB gate_blb foot VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.75 ad=2.32 as=4.64 pd=16.29 ps=32.58 $ as xpull_bl_a
xpull_blb_b BLB gate_blb foot VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.75 ad=2.32 as=4.64 pd=16.29 ps=32.58 $ as xpull_bl_b
* FOOTER
* The precharge turns on at CLK fall, so the CLK pin itself ends the pull-down at that edge.
* The WE pin in series keeps a read cycle from writing while WDEN and the pull-down gates are
* still falling from the write before it, which takes longer than the precharge phase at the
* cold corners.
xfoot foot CLK foot_we VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ gate at the VIO swing, far stronger than the pull-down above
xfoot_we foot_we WE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as xfoot

* RESTORING PAIR
* All of it sits on VDD, so no VVDD diffusion or well touches a bitline.
xrestore_n enable_n WDEN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the PMOS leakage with WDEN drooped 10% at fs_cold, 16 pA in sleep
xrestore_p enable_n WDEN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns the pair off within a precharge phase at sf_cold
xhead common enable_n VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L 1 keeps its leakage off the read at fs_cold, W 1 for a light gate
xcross_bl BL BLB common VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L 1 for the same reason
xcross_blb BLB BL common VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xcross_bl
.ends write_driver
