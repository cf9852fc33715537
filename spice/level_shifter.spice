.subckt level_shifter IN CLAMP Q VIO VDD VSS
* INPUT INVERTER
xinv_p in_n IN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast rise at sf_cold
xinv_n in_n IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fall at fs_cold lets xset take over

* PULL-DOWNS
xset out IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ larger than xreset, so Q rises before in_n has fallen
xreset mirror in_n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ pulls the mirror node down at fs_cold
xclamp mirror CLAMP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ keeps the mirror low against xset at fs_cold

* WILSON MIRROR
* No PMOS fights a pull-down: the mirror carries only what xset or xreset sinks, and shuts
* itself off once out has moved.
xdiode diode diode VIO VIO sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice xcopy, so the clamps only fight half of xset
xcopy mirror diode VIO VIO sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ std PMOS, since an lvt copy leaks 40 nA at ff_hot
xpass out mirror diode VIO sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ std PMOS for leakage at ff_hot

* OUTPUT
* With CLAMP high the limited pull-up loses to xout_clamp, so Q stays low even with IN high.
xout_limit_a limit_a CLAMP VIO VIO sky130_fd_pr__pfet_01v8_hvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak when CLAMP is high; two of L 4 because L 8 has no ss model
xout_limit_b limit CLAMP limit_a VIO sky130_fd_pr__pfet_01v8_hvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xout_limit_a
xout_p Q out limit VIO sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ skewed high threshold, reads a clamped out near 0.8 V as 1
xout_n Q out VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ skewed high threshold
xout_clamp Q CLAMP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ beats the limited pull-up at fs_cold
.ends level_shifter
