* CTRL GATES
.subckt ctrl_inv A Y VVDD VSS wn=1 wp=1
xn Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.5 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp Y A VVDD VVDD sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.5 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends ctrl_inv

.subckt ctrl_nand2 A B Y VVDD VSS wn=2 wp=1
xna Y A mid VSS sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.5 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb mid B VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.5 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xpa Y A VVDD VVDD sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.5 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb Y B VVDD VVDD sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.5 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends ctrl_nand2

.subckt ctrl_nor2 A B Y VVDD VSS wn=1 wp=2
xna Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.5 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb Y B VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.5 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xpa mid A VVDD VVDD sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.5 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb Y B mid VVDD sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.5 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends ctrl_nor2

* Transparent while G is high. D sees gates only, so it may swing to 1.8 V.
.subckt ctrl_latch D G GB Q QN VVDD VSS
xni QN D ni VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xng ni G VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpi QN D pi VVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpg pi GB VVDD VVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xno Q QN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpo Q QN VVDD VVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnf QN Q nf VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xngf nf GB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpf QN Q pf VVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpgf pf G VVDD VVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends ctrl_latch

.subckt ctrl CLK WE SE WLEN WDEN SAE LATCH VVDD VSS
* CLOCK INPUT
xclkin CLK ck_n VVDD VSS ctrl_inv wn=2 wp=1
xclk ck_n ck VVDD VSS ctrl_inv wn=2 wp=2

* PHASE DELAYS
xd1a ck d1a VVDD VSS ctrl_inv
xd1 d1a d1 VVDD VSS ctrl_inv

* WORDLINE ENABLE
* The precharge follows the CLK pin itself, so the wordline needs no delay behind it.
xwl ck_n WLEN VVDD VSS ctrl_inv wn=4 wp=4 $ 16 NAND3 inputs

* WRITE ENABLE
xlatch_n LATCH latch_n VVDD VSS ctrl_inv wn=0.42 wp=0.42
xwe WE LATCH latch_n we_l we_ln VVDD VSS ctrl_latch
xwdg we_l d1 wden_n VVDD VSS ctrl_nand2
xwd wden_n WDEN VVDD VSS ctrl_inv wn=2 wp=2 $ 16 write drivers

* LATCH OPEN
* Once WLEN is low no wordline can rise, and the CLK footer has already released the
* write drivers, so the input latches may open as soon as WLEN has fallen.
xlag ck WLEN latch_a VVDD VSS ctrl_nor2
xla1 latch_a latch_b VVDD VSS ctrl_inv
xla latch_b LATCH VVDD VSS ctrl_inv wn=4 wp=4 $ 21 input latches

* SENSE ENABLE
* The system holds SE from the sense time into the precharge phase, so a latch that
* resolves late still completes, and SAE follows SE alone.
xsein SE se_n VVDD VSS ctrl_inv wn=2 wp=1
xsa se_n SAE VVDD VSS ctrl_inv wn=4 wp=4 $ 16 sense amplifiers
.ends ctrl
