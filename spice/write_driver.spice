.subckt write_driver BL BLB D LATCH CLK WE VDD VVDD VSS
* DATA LATCH
* The pin-driven devices sit away from data_n, so a D or CLK edge lands on an inner node
* that the off device beside data_n isolates. Next to data_n it kicked the stored 0 up by 0.2 V
* at fs_cold.
xin_p1 in_p D VVDD VVDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ raises data_n at CLK fall, sf_cold
xin_p2 data_n CLK in_p VVDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xin_p1; cut off hard by CLK in the access
xin_n2 data_n LATCH in_n VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ the LATCH load limit, pulls data_n down at fs_cold
xin_n1 in_n D VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate at VIO, only needs to pass xin_n2's current
xfwd_p data data_n VVDD VVDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ raises data into one NOR and xbuf at sf_cold
xfwd_n data data_n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice xfwd_p leakage at fs_cold
xkeep_p1 keep_p data VVDD VVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds data_n high, strong enough at sf_cold
xkeep_p2 data_n LATCH keep_p VVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.75 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ L 0.75 leaks 0.2 nA at fs_cold against xin_n2 when open
xkeep_n2 data_n data keep_n VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds data_n low, xin_p2 leaks nothing
xkeep_n1 keep_n CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate at VIO, off the moment CLK falls
xbuf_p data_b data VVDD VVDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xfwd_p, keeps the BLB NOR off data_n
xbuf_n data_b data VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xfwd_n

* WRITE ENABLE
xwe_p we_n WE VVDD VVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ raises we_n early in the precharge phase at sf_cold
xwe_n we_n WE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate at VIO

* PULL-DOWN GATES
* In a write after a read whose D differs, we_n falls at CLK fall before the latch has turned,
* so the old side's gate rises for a while. The footer is off until CLK rises, so only charge is lost.
xgate_bl_pe gate_bl_mid we_n VVDD VVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ raises the gate within the precharge phase at sf_cold
xgate_bl_pd gate_bl data gate_bl_mid VVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xgate_bl_pe
xgate_bl_nd gate_bl data VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ drops the old gate in a write after a write at fs_cold
xgate_bl_ne gate_bl we_n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ gate below 4 mV at the next CLK rise after a write, fs_cold
xgate_blb_pe gate_blb_mid we_n VVDD VVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xgate_bl_pe
xgate_blb_pd gate_blb data_b gate_blb_mid VVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xgate_bl_pd
xgate_blb_nd gate_blb data_b VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as xgate_bl_nd
xgate_blb_ne gate_blb we_n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as xgate_bl_ne

* PULL-DOWNS
* Two fingers on one shared drain. The gate is up before CLK rises, so the bitline falls
* before the wordline, and half the old width still writes faster at fs_cold.
xpull_bl_a BL gate_bl foot VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.75 ad=1.16 as=2.32 pd=8.29 ps=16.58 $ BL below 10% in 94 ns from CLK rise at fs_cold
xpull_bl_b BL gate_bl foot VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.75 ad=1.16 as=2.32 pd=8.29 ps=16.58 $ L 0.75 gives the most lvt current per um at fs_cold
xpull_blb_a BLB gate_blb foot VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.75 ad=1.16 as=2.32 pd=8.29 ps=16.58 $ as xpull_bl_a
xpull_blb_b BLB gate_blb foot VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.75 ad=1.16 as=2.32 pd=8.29 ps=16.58 $ as xpull_bl_b

* FOOTER
* WE sits on top, so in a read the off WE device keeps the CLK edge off the pull-down sources.
xfoot_we foot WE foot_clk VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gate at VIO, far stronger than the pull-down above
xfoot_clk foot_clk CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xfoot_we

* RESTORING PAIR
* The NAND of the CLK and WE pins and the pair sit on VDD, so no VVDD diffusion touches a bitline.
xenable_na enable_n CLK enable_mid VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate at VIO
xenable_nb enable_mid WE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate at VIO
xenable_pa enable_n CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns the pair off within the precharge phase at sf_cold
xenable_pb enable_n WE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xenable_pa
xhead common enable_n VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L 1 keeps its leakage off the read at fs_cold
xcross_bl BL BLB common VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L 1 for the same reason
xcross_blb BLB BL common VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xcross_bl
.ends write_driver
