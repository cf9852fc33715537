* ROW_DECODER GATES
.subckt row_decoder_inv A Y VVDD VSS wn=1 wp=1
xn Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.5 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp Y A VVDD VVDD sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.5 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends row_decoder_inv

.subckt row_decoder_nand2 A B Y VVDD VSS wn=2 wp=1
xna Y A mid VSS sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.5 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb mid B VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.5 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xpa Y A VVDD VVDD sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.5 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb Y B VVDD VVDD sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.5 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends row_decoder_nand2

.subckt row_decoder_nand3 A B C Y VVDD VSS wn=3 wp=1
xna Y A m1 VSS sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.5 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb m1 B m2 VSS sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.5 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnc m2 C VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.5 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xpa Y A VVDD VVDD sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.5 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb Y B VVDD VVDD sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.5 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpc Y C VVDD VVDD sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.5 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends row_decoder_nand3

* Transparent while G is high. D sees gates only, so it may swing to 1.8 V.
.subckt row_decoder_latch D G GB Q QN VVDD VSS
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
.ends row_decoder_latch

.subckt row_decoder A0 A1 A2 A3 LATCH WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VVDD VSS
* ADDRESS LATCHES
xlatch_n LATCH latch_n VVDD VSS row_decoder_inv wn=0.42 wp=0.42
xa0 A0 LATCH latch_n address0 address0_n VVDD VSS row_decoder_latch
xa1 A1 LATCH latch_n address1 address1_n VVDD VSS row_decoder_latch
xa2 A2 LATCH latch_n address2 address2_n VVDD VSS row_decoder_latch
xa3 A3 LATCH latch_n address3 address3_n VVDD VSS row_decoder_latch

* PREDECODE
xlow0g address1_n address0_n low0_n VVDD VSS row_decoder_nand2
xlow0 low0_n low0 VVDD VSS row_decoder_inv wn=2 wp=2
xlow1g address1_n address0 low1_n VVDD VSS row_decoder_nand2
xlow1 low1_n low1 VVDD VSS row_decoder_inv wn=2 wp=2
xlow2g address1 address0_n low2_n VVDD VSS row_decoder_nand2
xlow2 low2_n low2 VVDD VSS row_decoder_inv wn=2 wp=2
xlow3g address1 address0 low3_n VVDD VSS row_decoder_nand2
xlow3 low3_n low3 VVDD VSS row_decoder_inv wn=2 wp=2
xhigh0g address3_n address2_n high0_n VVDD VSS row_decoder_nand2
xhigh0 high0_n high0 VVDD VSS row_decoder_inv wn=2 wp=2
xhigh1g address3_n address2 high1_n VVDD VSS row_decoder_nand2
xhigh1 high1_n high1 VVDD VSS row_decoder_inv wn=2 wp=2
xhigh2g address3 address2_n high2_n VVDD VSS row_decoder_nand2
xhigh2 high2_n high2 VVDD VSS row_decoder_inv wn=2 wp=2
xhigh3g address3 address2 high3_n VVDD VSS row_decoder_nand2
xhigh3 high3_n high3 VVDD VSS row_decoder_inv wn=2 wp=2

* ROW GATES AND DRIVERS
xrow0 high0 low0 WLEN wl0_n VVDD VSS row_decoder_nand3 wn=4
xbuf0 wl0_n wl0_a VVDD VSS row_decoder_inv wn=1 wp=2 $ small, so the NAND3 stack sees a light load
xpre0 wl0_a wl0_b VVDD VSS row_decoder_inv wn=6 wp=3 $ wide NMOS for the edge that raises the wordline
xdrv0 wl0_b WL0 VVDD VSS row_decoder_inv wn=6 wp=16 $ 32 pass gates of 4.5 um2; the NMOS holds an idle line against the PMOS leakage at fs_cold
xrow1 high0 low1 WLEN wl1_n VVDD VSS row_decoder_nand3 wn=4
xbuf1 wl1_n wl1_a VVDD VSS row_decoder_inv wn=1 wp=2
xpre1 wl1_a wl1_b VVDD VSS row_decoder_inv wn=6 wp=3
xdrv1 wl1_b WL1 VVDD VSS row_decoder_inv wn=6 wp=16
xrow2 high0 low2 WLEN wl2_n VVDD VSS row_decoder_nand3 wn=4
xbuf2 wl2_n wl2_a VVDD VSS row_decoder_inv wn=1 wp=2
xpre2 wl2_a wl2_b VVDD VSS row_decoder_inv wn=6 wp=3
xdrv2 wl2_b WL2 VVDD VSS row_decoder_inv wn=6 wp=16
xrow3 high0 low3 WLEN wl3_n VVDD VSS row_decoder_nand3 wn=4
xbuf3 wl3_n wl3_a VVDD VSS row_decoder_inv wn=1 wp=2
xpre3 wl3_a wl3_b VVDD VSS row_decoder_inv wn=6 wp=3
xdrv3 wl3_b WL3 VVDD VSS row_decoder_inv wn=6 wp=16
xrow4 high1 low0 WLEN wl4_n VVDD VSS row_decoder_nand3 wn=4
xbuf4 wl4_n wl4_a VVDD VSS row_decoder_inv wn=1 wp=2
xpre4 wl4_a wl4_b VVDD VSS row_decoder_inv wn=6 wp=3
xdrv4 wl4_b WL4 VVDD VSS row_decoder_inv wn=6 wp=16
xrow5 high1 low1 WLEN wl5_n VVDD VSS row_decoder_nand3 wn=4
xbuf5 wl5_n wl5_a VVDD VSS row_decoder_inv wn=1 wp=2
xpre5 wl5_a wl5_b VVDD VSS row_decoder_inv wn=6 wp=3
xdrv5 wl5_b WL5 VVDD VSS row_decoder_inv wn=6 wp=16
xrow6 high1 low2 WLEN wl6_n VVDD VSS row_decoder_nand3 wn=4
xbuf6 wl6_n wl6_a VVDD VSS row_decoder_inv wn=1 wp=2
xpre6 wl6_a wl6_b VVDD VSS row_decoder_inv wn=6 wp=3
xdrv6 wl6_b WL6 VVDD VSS row_decoder_inv wn=6 wp=16
xrow7 high1 low3 WLEN wl7_n VVDD VSS row_decoder_nand3 wn=4
xbuf7 wl7_n wl7_a VVDD VSS row_decoder_inv wn=1 wp=2
xpre7 wl7_a wl7_b VVDD VSS row_decoder_inv wn=6 wp=3
xdrv7 wl7_b WL7 VVDD VSS row_decoder_inv wn=6 wp=16
xrow8 high2 low0 WLEN wl8_n VVDD VSS row_decoder_nand3 wn=4
xbuf8 wl8_n wl8_a VVDD VSS row_decoder_inv wn=1 wp=2
xpre8 wl8_a wl8_b VVDD VSS row_decoder_inv wn=6 wp=3
xdrv8 wl8_b WL8 VVDD VSS row_decoder_inv wn=6 wp=16
xrow9 high2 low1 WLEN wl9_n VVDD VSS row_decoder_nand3 wn=4
xbuf9 wl9_n wl9_a VVDD VSS row_decoder_inv wn=1 wp=2
xpre9 wl9_a wl9_b VVDD VSS row_decoder_inv wn=6 wp=3
xdrv9 wl9_b WL9 VVDD VSS row_decoder_inv wn=6 wp=16
xrow10 high2 low2 WLEN wl10_n VVDD VSS row_decoder_nand3 wn=4
xbuf10 wl10_n wl10_a VVDD VSS row_decoder_inv wn=1 wp=2
xpre10 wl10_a wl10_b VVDD VSS row_decoder_inv wn=6 wp=3
xdrv10 wl10_b WL10 VVDD VSS row_decoder_inv wn=6 wp=16
xrow11 high2 low3 WLEN wl11_n VVDD VSS row_decoder_nand3 wn=4
xbuf11 wl11_n wl11_a VVDD VSS row_decoder_inv wn=1 wp=2
xpre11 wl11_a wl11_b VVDD VSS row_decoder_inv wn=6 wp=3
xdrv11 wl11_b WL11 VVDD VSS row_decoder_inv wn=6 wp=16
xrow12 high3 low0 WLEN wl12_n VVDD VSS row_decoder_nand3 wn=4
xbuf12 wl12_n wl12_a VVDD VSS row_decoder_inv wn=1 wp=2
xpre12 wl12_a wl12_b VVDD VSS row_decoder_inv wn=6 wp=3
xdrv12 wl12_b WL12 VVDD VSS row_decoder_inv wn=6 wp=16
xrow13 high3 low1 WLEN wl13_n VVDD VSS row_decoder_nand3 wn=4
xbuf13 wl13_n wl13_a VVDD VSS row_decoder_inv wn=1 wp=2
xpre13 wl13_a wl13_b VVDD VSS row_decoder_inv wn=6 wp=3
xdrv13 wl13_b WL13 VVDD VSS row_decoder_inv wn=6 wp=16
xrow14 high3 low2 WLEN wl14_n VVDD VSS row_decoder_nand3 wn=4
xbuf14 wl14_n wl14_a VVDD VSS row_decoder_inv wn=1 wp=2
xpre14 wl14_a wl14_b VVDD VSS row_decoder_inv wn=6 wp=3
xdrv14 wl14_b WL14 VVDD VSS row_decoder_inv wn=6 wp=16
xrow15 high3 low3 WLEN wl15_n VVDD VSS row_decoder_nand3 wn=4
xbuf15 wl15_n wl15_a VVDD VSS row_decoder_inv wn=1 wp=2
xpre15 wl15_a wl15_b VVDD VSS row_decoder_inv wn=6 wp=3
xdrv15 wl15_b WL15 VVDD VSS row_decoder_inv wn=6 wp=16
.ends row_decoder
