.subckt bitcell BL BLB WL VDD VSS
* PULL-DOWN
xnd0 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=6.5 l=0.6 ad=1.885 as=1.885 pd=13.58 ps=13.58 $ as wide as the pass for read SNM at sf_cold
xnd1 QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=6.5 l=0.6 ad=1.885 as=1.885 pd=13.58 ps=13.58 $ L 0.6 for read SNM, shorter lightens the other node for the write at fs_cold

* PASS
* Mirrored cells share the bitline contact, so the bitline drain carries half its area and perimeter.
xna0 BL WL Q VSS sky130_fd_pr__nfet_01v8 w=6.5 l=0.75 ad=0.9425 as=1.885 pd=6.79 ps=13.58 $ L near the peak of nfet current per um at fs_cold
xna1 BLB WL QB VSS sky130_fd_pr__nfet_01v8 w=6.5 l=0.75 ad=0.9425 as=1.885 pd=6.79 ps=13.58 $ widest that keeps read SNM at sf_cold, for the write at fs_cold

* PULL-UP
* Two 1 um fingers per side carry more than one 2 um device, whose threshold is higher in the kit's model.
xpu0a Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.19 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ read SNM at sf_cold
xpu0b Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.19 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L 0.19 holds 256 cells within 25 nA at ff_hot
xpu1a QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.19 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xpu0a
xpu1b QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.19 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xpu0b
.ends bitcell
