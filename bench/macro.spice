* INTEGRATION
* Gear's method, not the trapezoidal rule. Under the trapezoidal rule the address latches' nodes
* rang by 30 mV from step to step at ss_cold, and one 2.9 ns step over a CLK rise flipped the A0
* latch, so the pattern read row 3 in place of row 2 (design notes, Pattern at ss_cold after the
* decoder moved to VIO).
.options method=gear

* SYSTEM LOGIC DRIVERS
* The controller runs on VIO, so each macro input is driven by a kit buffer on VIO.
.subckt system_drivers sleep_src clk_src we_src se_src a0_src a1_src a2_src a3_src d0_src d1_src d2_src d3_src d4_src d5_src d6_src d7_src d8_src d9_src d10_src d11_src d12_src d13_src d14_src d15_src sleep clk we se a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 VIO VSS
xbuf_sleep sleep_src VSS VSS VIO VIO sleep sky130_fd_sc_hd__buf_2
xbuf_clk clk_src VSS VSS VIO VIO clk sky130_fd_sc_hd__buf_2
xbuf_we we_src VSS VSS VIO VIO we sky130_fd_sc_hd__buf_2
xbuf_se se_src VSS VSS VIO VIO se sky130_fd_sc_hd__buf_2
xbuf_a0 a0_src VSS VSS VIO VIO a0 sky130_fd_sc_hd__buf_2
xbuf_a1 a1_src VSS VSS VIO VIO a1 sky130_fd_sc_hd__buf_2
xbuf_a2 a2_src VSS VSS VIO VIO a2 sky130_fd_sc_hd__buf_2
xbuf_a3 a3_src VSS VSS VIO VIO a3 sky130_fd_sc_hd__buf_2
xbuf_d0 d0_src VSS VSS VIO VIO d0 sky130_fd_sc_hd__buf_2
xbuf_d1 d1_src VSS VSS VIO VIO d1 sky130_fd_sc_hd__buf_2
xbuf_d2 d2_src VSS VSS VIO VIO d2 sky130_fd_sc_hd__buf_2
xbuf_d3 d3_src VSS VSS VIO VIO d3 sky130_fd_sc_hd__buf_2
xbuf_d4 d4_src VSS VSS VIO VIO d4 sky130_fd_sc_hd__buf_2
xbuf_d5 d5_src VSS VSS VIO VIO d5 sky130_fd_sc_hd__buf_2
xbuf_d6 d6_src VSS VSS VIO VIO d6 sky130_fd_sc_hd__buf_2
xbuf_d7 d7_src VSS VSS VIO VIO d7 sky130_fd_sc_hd__buf_2
xbuf_d8 d8_src VSS VSS VIO VIO d8 sky130_fd_sc_hd__buf_2
xbuf_d9 d9_src VSS VSS VIO VIO d9 sky130_fd_sc_hd__buf_2
xbuf_d10 d10_src VSS VSS VIO VIO d10 sky130_fd_sc_hd__buf_2
xbuf_d11 d11_src VSS VSS VIO VIO d11 sky130_fd_sc_hd__buf_2
xbuf_d12 d12_src VSS VSS VIO VIO d12 sky130_fd_sc_hd__buf_2
xbuf_d13 d13_src VSS VSS VIO VIO d13 sky130_fd_sc_hd__buf_2
xbuf_d14 d14_src VSS VSS VIO VIO d14 sky130_fd_sc_hd__buf_2
xbuf_d15 d15_src VSS VSS VIO VIO d15 sky130_fd_sc_hd__buf_2
.ends system_drivers

* OUTPUT LOADS
* Q is at the VIO level, so the system's own logic on VIO loads it.
.subckt output_loads Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VIO VSS
xload0 Q0 VSS VSS VIO VIO load0 sky130_fd_sc_hd__inv_1
xload1 Q1 VSS VSS VIO VIO load1 sky130_fd_sc_hd__inv_1
xload2 Q2 VSS VSS VIO VIO load2 sky130_fd_sc_hd__inv_1
xload3 Q3 VSS VSS VIO VIO load3 sky130_fd_sc_hd__inv_1
xload4 Q4 VSS VSS VIO VIO load4 sky130_fd_sc_hd__inv_1
xload5 Q5 VSS VSS VIO VIO load5 sky130_fd_sc_hd__inv_1
xload6 Q6 VSS VSS VIO VIO load6 sky130_fd_sc_hd__inv_1
xload7 Q7 VSS VSS VIO VIO load7 sky130_fd_sc_hd__inv_1
xload8 Q8 VSS VSS VIO VIO load8 sky130_fd_sc_hd__inv_1
xload9 Q9 VSS VSS VIO VIO load9 sky130_fd_sc_hd__inv_1
xload10 Q10 VSS VSS VIO VIO load10 sky130_fd_sc_hd__inv_1
xload11 Q11 VSS VSS VIO VIO load11 sky130_fd_sc_hd__inv_1
xload12 Q12 VSS VSS VIO VIO load12 sky130_fd_sc_hd__inv_1
xload13 Q13 VSS VSS VIO VIO load13 sky130_fd_sc_hd__inv_1
xload14 Q14 VSS VSS VIO VIO load14 sky130_fd_sc_hd__inv_1
xload15 Q15 VSS VSS VIO VIO load15 sky130_fd_sc_hd__inv_1
.ends output_loads

* MACRO IN ITS SYSTEM
* A deck drives the *_src nets at the VIO swing and supplies vdd and vio. The macro's own VIO
* current flows through vmacro_vio, apart from the system's drivers and loads.
vmacro_vio vio_macro vio 0
xdrivers sleep_src clk_src we_src se_src a0_src a1_src a2_src a3_src d0_src d1_src d2_src d3_src d4_src d5_src d6_src d7_src d8_src d9_src d10_src d11_src d12_src d13_src d14_src d15_src sleep_pin clk_pin we_pin se_pin a0_pin a1_pin a2_pin a3_pin d0_pin d1_pin d2_pin d3_pin d4_pin d5_pin d6_pin d7_pin d8_pin d9_pin d10_pin d11_pin d12_pin d13_pin d14_pin d15_pin vio 0 system_drivers
xdut vdd 0 vio_macro sleep_pin clk_pin we_pin se_pin a0_pin a1_pin a2_pin a3_pin d0_pin d1_pin d2_pin d3_pin d4_pin d5_pin d6_pin d7_pin d8_pin d9_pin d10_pin d11_pin d12_pin d13_pin d14_pin d15_pin q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 sram16x16
xloads q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vio 0 output_loads
