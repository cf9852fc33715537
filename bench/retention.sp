Retention bench of the 16x16 macro: every word through a real sleep, and every word woken from a decayed sleep
.include $ROOT/spice/sram_array.spice
.include $ROOT/spice/sram16x16.spice
.include $ROOT/bench/system.spice

* SENSE TIMING
* SE fires this long after CLK rise: the slowest CLK-to-wordline time plus the slowest
* development of 20 mV, with margin.
.param se_045 = 600n
.param se_040 = 800n
.param se_delay = {vdd < 0.425 ? se_040 : se_045}
.param period = 2u
.param start = 2u
.param vio = 1.8

* SUPPLIES
vdd vdd 0 {vdd}
vload vload 0 {vdd}
vio vio 0 {vio}

* SYSTEM LOGIC ON VIO
asequence [sleep clk we read a3 a2 a1 a0 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 chk e15 e14 e13 e12 e11 e10 e9 e8 e7 e6 e5 e4 e3 e2 e1 e0] sequence
.model sequence d_source(input_file = "$ROOT/tests/cases/retention.vec")
abridge [sleep clk we read a3 a2 a1 a0 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] [sleep_src clk_src we_src read_src a3_src a2_src a1_src a0_src d15_src d14_src d13_src d12_src d11_src d10_src d9_src d8_src d7_src d6_src d5_src d4_src d3_src d2_src d1_src d0_src] to_vio
acheck [chk e15 e14 e13 e12 e11 e10 e9 e8 e7 e6 e5 e4 e3 e2 e1 e0] [check expect15 expect14 expect13 expect12 expect11 expect10 expect9 expect8 expect7 expect6 expect5 expect4 expect3 expect2 expect1 expect0] to_flag
vsense sense 0 pulse(0 {vio} {start + se_delay} 2n 2n {0.95*period - se_delay} {period})
xse sense read_src 0 0 vio vio se_src sky130_fd_sc_hd__and2_1
xdrivers sleep_src clk_src we_src se_src a0_src a1_src a2_src a3_src d0_src d1_src d2_src d3_src d4_src d5_src d6_src d7_src d8_src d9_src d10_src d11_src d12_src d13_src d14_src d15_src sleep_pin clk_pin we_pin se_pin a0_pin a1_pin a2_pin a3_pin d0_pin d1_pin d2_pin d3_pin d4_pin d5_pin d6_pin d7_pin d8_pin d9_pin d10_pin d11_pin d12_pin d13_pin d14_pin d15_pin vio 0 system_drivers

* MACRO
xdut vdd 0 sleep_pin clk_pin we_pin se_pin a0_pin a1_pin a2_pin a3_pin d0_pin d1_pin d2_pin d3_pin d4_pin d5_pin d6_pin d7_pin d8_pin d9_pin d10_pin d11_pin d12_pin d13_pin d14_pin d15_pin q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 sram16x16
xloads q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vload 0 output_loads

* SYSTEM LOGIC ON VIO
asequencer [rsleep rclk rwe rread ra3 ra2 ra1 ra0 rd15 rd14 rd13 rd12 rd11 rd10 rd9 rd8 rd7 rd6 rd5 rd4 rd3 rd2 rd1 rd0 rchk re15 re14 re13 re12 re11 re10 re9 re8 re7 re6 re5 re4 re3 re2 re1 re0] rsequence
.model rsequence d_source(input_file = "$ROOT/tests/cases/wakeup.vec")
abridger [rsleep rclk rwe rread ra3 ra2 ra1 ra0 rd15 rd14 rd13 rd12 rd11 rd10 rd9 rd8 rd7 rd6 rd5 rd4 rd3 rd2 rd1 rd0] [rsleep_src rclk_src rwe_src rread_src ra3_src ra2_src ra1_src ra0_src rd15_src rd14_src rd13_src rd12_src rd11_src rd10_src rd9_src rd8_src rd7_src rd6_src rd5_src rd4_src rd3_src rd2_src rd1_src rd0_src] to_vio
acheckr [rchk re15 re14 re13 re12 re11 re10 re9 re8 re7 re6 re5 re4 re3 re2 re1 re0] [rcheck rexpect15 rexpect14 rexpect13 rexpect12 rexpect11 rexpect10 rexpect9 rexpect8 rexpect7 rexpect6 rexpect5 rexpect4 rexpect3 rexpect2 rexpect1 rexpect0] to_flag
vrsense rsense 0 pulse(0 {vio} {start + se_delay} 2n 2n {0.95*period - se_delay} {period})
xrse rsense rread_src 0 0 vio vio rse_src sky130_fd_sc_hd__and2_1
xrdrivers rsleep_src rclk_src rwe_src rse_src ra0_src ra1_src ra2_src ra3_src rd0_src rd1_src rd2_src rd3_src rd4_src rd5_src rd6_src rd7_src rd8_src rd9_src rd10_src rd11_src rd12_src rd13_src rd14_src rd15_src rsleep_pin rclk_pin rwe_pin rse_pin ra0_pin ra1_pin ra2_pin ra3_pin rd0_pin rd1_pin rd2_pin rd3_pin rd4_pin rd5_pin rd6_pin rd7_pin rd8_pin rd9_pin rd10_pin rd11_pin rd12_pin rd13_pin rd14_pin rd15_pin vio 0 system_drivers

* MACRO
xrdut vdd 0 rsleep_pin rclk_pin rwe_pin rse_pin ra0_pin ra1_pin ra2_pin ra3_pin rd0_pin rd1_pin rd2_pin rd3_pin rd4_pin rd5_pin rd6_pin rd7_pin rd8_pin rd9_pin rd10_pin rd11_pin rd12_pin rd13_pin rd14_pin rd15_pin rq0 rq1 rq2 rq3 rq4 rq5 rq6 rq7 rq8 rq9 rq10 rq11 rq12 rq13 rq14 rq15 sram16x16
xrloads rq0 rq1 rq2 rq3 rq4 rq5 rq6 rq7 rq8 rq9 rq10 rq11 rq12 rq13 rq14 rq15 vload 0 output_loads
.model to_vio dac_bridge(out_low = 0 out_high = 1.8 out_undef = 0.9 t_rise = 2n t_fall = 2n)
.model to_flag dac_bridge(out_low = 0 out_high = 1 out_undef = 0.5 t_rise = 1n t_fall = 1n)

* DECAYED SLEEP STATE
* Every node behind the header at 0 V, the cells holding their words, the rest settled by the operating point.
.ic v(xrdut.vvdd)=0
.ic v(xrdut.xarray.xrow0.xcell0.q)={0} v(xrdut.xarray.xrow0.xcell0.qb)={vdd} v(xrdut.xarray.xrow0.xcell1.q)={0} v(xrdut.xarray.xrow0.xcell1.qb)={vdd} v(xrdut.xarray.xrow0.xcell2.q)={vdd} v(xrdut.xarray.xrow0.xcell2.qb)={0} v(xrdut.xarray.xrow0.xcell3.q)={vdd} v(xrdut.xarray.xrow0.xcell3.qb)={0} v(xrdut.xarray.xrow0.xcell4.q)={vdd} v(xrdut.xarray.xrow0.xcell4.qb)={0} v(xrdut.xarray.xrow0.xcell5.q)={0} v(xrdut.xarray.xrow0.xcell5.qb)={vdd} v(xrdut.xarray.xrow0.xcell6.q)={vdd} v(xrdut.xarray.xrow0.xcell6.qb)={0} v(xrdut.xarray.xrow0.xcell7.q)={0} v(xrdut.xarray.xrow0.xcell7.qb)={vdd}
.ic v(xrdut.xarray.xrow0.xcell8.q)={0} v(xrdut.xarray.xrow0.xcell8.qb)={vdd} v(xrdut.xarray.xrow0.xcell9.q)={vdd} v(xrdut.xarray.xrow0.xcell9.qb)={0} v(xrdut.xarray.xrow0.xcell10.q)={0} v(xrdut.xarray.xrow0.xcell10.qb)={vdd} v(xrdut.xarray.xrow0.xcell11.q)={vdd} v(xrdut.xarray.xrow0.xcell11.qb)={0} v(xrdut.xarray.xrow0.xcell12.q)={vdd} v(xrdut.xarray.xrow0.xcell12.qb)={0} v(xrdut.xarray.xrow0.xcell13.q)={0} v(xrdut.xarray.xrow0.xcell13.qb)={vdd} v(xrdut.xarray.xrow0.xcell14.q)={0} v(xrdut.xarray.xrow0.xcell14.qb)={vdd} v(xrdut.xarray.xrow0.xcell15.q)={vdd} v(xrdut.xarray.xrow0.xcell15.qb)={0}
.ic v(xrdut.xarray.xrow1.xcell0.q)={vdd} v(xrdut.xarray.xrow1.xcell0.qb)={0} v(xrdut.xarray.xrow1.xcell1.q)={0} v(xrdut.xarray.xrow1.xcell1.qb)={vdd} v(xrdut.xarray.xrow1.xcell2.q)={0} v(xrdut.xarray.xrow1.xcell2.qb)={vdd} v(xrdut.xarray.xrow1.xcell3.q)={vdd} v(xrdut.xarray.xrow1.xcell3.qb)={0} v(xrdut.xarray.xrow1.xcell4.q)={vdd} v(xrdut.xarray.xrow1.xcell4.qb)={0} v(xrdut.xarray.xrow1.xcell5.q)={vdd} v(xrdut.xarray.xrow1.xcell5.qb)={0} v(xrdut.xarray.xrow1.xcell6.q)={vdd} v(xrdut.xarray.xrow1.xcell6.qb)={0} v(xrdut.xarray.xrow1.xcell7.q)={vdd} v(xrdut.xarray.xrow1.xcell7.qb)={0}
.ic v(xrdut.xarray.xrow1.xcell8.q)={vdd} v(xrdut.xarray.xrow1.xcell8.qb)={0} v(xrdut.xarray.xrow1.xcell9.q)={0} v(xrdut.xarray.xrow1.xcell9.qb)={vdd} v(xrdut.xarray.xrow1.xcell10.q)={vdd} v(xrdut.xarray.xrow1.xcell10.qb)={0} v(xrdut.xarray.xrow1.xcell11.q)={0} v(xrdut.xarray.xrow1.xcell11.qb)={vdd} v(xrdut.xarray.xrow1.xcell12.q)={0} v(xrdut.xarray.xrow1.xcell12.qb)={vdd} v(xrdut.xarray.xrow1.xcell13.q)={vdd} v(xrdut.xarray.xrow1.xcell13.qb)={0} v(xrdut.xarray.xrow1.xcell14.q)={vdd} v(xrdut.xarray.xrow1.xcell14.qb)={0} v(xrdut.xarray.xrow1.xcell15.q)={0} v(xrdut.xarray.xrow1.xcell15.qb)={vdd}
.ic v(xrdut.xarray.xrow2.xcell0.q)={0} v(xrdut.xarray.xrow2.xcell0.qb)={vdd} v(xrdut.xarray.xrow2.xcell1.q)={vdd} v(xrdut.xarray.xrow2.xcell1.qb)={0} v(xrdut.xarray.xrow2.xcell2.q)={vdd} v(xrdut.xarray.xrow2.xcell2.qb)={0} v(xrdut.xarray.xrow2.xcell3.q)={0} v(xrdut.xarray.xrow2.xcell3.qb)={vdd} v(xrdut.xarray.xrow2.xcell4.q)={vdd} v(xrdut.xarray.xrow2.xcell4.qb)={0} v(xrdut.xarray.xrow2.xcell5.q)={0} v(xrdut.xarray.xrow2.xcell5.qb)={vdd} v(xrdut.xarray.xrow2.xcell6.q)={0} v(xrdut.xarray.xrow2.xcell6.qb)={vdd} v(xrdut.xarray.xrow2.xcell7.q)={vdd} v(xrdut.xarray.xrow2.xcell7.qb)={0}
.ic v(xrdut.xarray.xrow2.xcell8.q)={vdd} v(xrdut.xarray.xrow2.xcell8.qb)={0} v(xrdut.xarray.xrow2.xcell9.q)={0} v(xrdut.xarray.xrow2.xcell9.qb)={vdd} v(xrdut.xarray.xrow2.xcell10.q)={0} v(xrdut.xarray.xrow2.xcell10.qb)={vdd} v(xrdut.xarray.xrow2.xcell11.q)={0} v(xrdut.xarray.xrow2.xcell11.qb)={vdd} v(xrdut.xarray.xrow2.xcell12.q)={vdd} v(xrdut.xarray.xrow2.xcell12.qb)={0} v(xrdut.xarray.xrow2.xcell13.q)={vdd} v(xrdut.xarray.xrow2.xcell13.qb)={0} v(xrdut.xarray.xrow2.xcell14.q)={0} v(xrdut.xarray.xrow2.xcell14.qb)={vdd} v(xrdut.xarray.xrow2.xcell15.q)={0} v(xrdut.xarray.xrow2.xcell15.qb)={vdd}
.ic v(xrdut.xarray.xrow3.xcell0.q)={vdd} v(xrdut.xarray.xrow3.xcell0.qb)={0} v(xrdut.xarray.xrow3.xcell1.q)={vdd} v(xrdut.xarray.xrow3.xcell1.qb)={0} v(xrdut.xarray.xrow3.xcell2.q)={0} v(xrdut.xarray.xrow3.xcell2.qb)={vdd} v(xrdut.xarray.xrow3.xcell3.q)={0} v(xrdut.xarray.xrow3.xcell3.qb)={vdd} v(xrdut.xarray.xrow3.xcell4.q)={vdd} v(xrdut.xarray.xrow3.xcell4.qb)={0} v(xrdut.xarray.xrow3.xcell5.q)={vdd} v(xrdut.xarray.xrow3.xcell5.qb)={0} v(xrdut.xarray.xrow3.xcell6.q)={0} v(xrdut.xarray.xrow3.xcell6.qb)={vdd} v(xrdut.xarray.xrow3.xcell7.q)={0} v(xrdut.xarray.xrow3.xcell7.qb)={vdd}
.ic v(xrdut.xarray.xrow3.xcell8.q)={vdd} v(xrdut.xarray.xrow3.xcell8.qb)={0} v(xrdut.xarray.xrow3.xcell9.q)={0} v(xrdut.xarray.xrow3.xcell9.qb)={vdd} v(xrdut.xarray.xrow3.xcell10.q)={vdd} v(xrdut.xarray.xrow3.xcell10.qb)={0} v(xrdut.xarray.xrow3.xcell11.q)={vdd} v(xrdut.xarray.xrow3.xcell11.qb)={0} v(xrdut.xarray.xrow3.xcell12.q)={vdd} v(xrdut.xarray.xrow3.xcell12.qb)={0} v(xrdut.xarray.xrow3.xcell13.q)={vdd} v(xrdut.xarray.xrow3.xcell13.qb)={0} v(xrdut.xarray.xrow3.xcell14.q)={vdd} v(xrdut.xarray.xrow3.xcell14.qb)={0} v(xrdut.xarray.xrow3.xcell15.q)={vdd} v(xrdut.xarray.xrow3.xcell15.qb)={0}
.ic v(xrdut.xarray.xrow4.xcell0.q)={0} v(xrdut.xarray.xrow4.xcell0.qb)={vdd} v(xrdut.xarray.xrow4.xcell1.q)={0} v(xrdut.xarray.xrow4.xcell1.qb)={vdd} v(xrdut.xarray.xrow4.xcell2.q)={0} v(xrdut.xarray.xrow4.xcell2.qb)={vdd} v(xrdut.xarray.xrow4.xcell3.q)={0} v(xrdut.xarray.xrow4.xcell3.qb)={vdd} v(xrdut.xarray.xrow4.xcell4.q)={vdd} v(xrdut.xarray.xrow4.xcell4.qb)={0} v(xrdut.xarray.xrow4.xcell5.q)={0} v(xrdut.xarray.xrow4.xcell5.qb)={vdd} v(xrdut.xarray.xrow4.xcell6.q)={vdd} v(xrdut.xarray.xrow4.xcell6.qb)={0} v(xrdut.xarray.xrow4.xcell7.q)={vdd} v(xrdut.xarray.xrow4.xcell7.qb)={0}
.ic v(xrdut.xarray.xrow4.xcell8.q)={0} v(xrdut.xarray.xrow4.xcell8.qb)={vdd} v(xrdut.xarray.xrow4.xcell9.q)={0} v(xrdut.xarray.xrow4.xcell9.qb)={vdd} v(xrdut.xarray.xrow4.xcell10.q)={0} v(xrdut.xarray.xrow4.xcell10.qb)={vdd} v(xrdut.xarray.xrow4.xcell11.q)={vdd} v(xrdut.xarray.xrow4.xcell11.qb)={0} v(xrdut.xarray.xrow4.xcell12.q)={0} v(xrdut.xarray.xrow4.xcell12.qb)={vdd} v(xrdut.xarray.xrow4.xcell13.q)={0} v(xrdut.xarray.xrow4.xcell13.qb)={vdd} v(xrdut.xarray.xrow4.xcell14.q)={vdd} v(xrdut.xarray.xrow4.xcell14.qb)={0} v(xrdut.xarray.xrow4.xcell15.q)={vdd} v(xrdut.xarray.xrow4.xcell15.qb)={0}
.ic v(xrdut.xarray.xrow5.xcell0.q)={vdd} v(xrdut.xarray.xrow5.xcell0.qb)={0} v(xrdut.xarray.xrow5.xcell1.q)={0} v(xrdut.xarray.xrow5.xcell1.qb)={vdd} v(xrdut.xarray.xrow5.xcell2.q)={vdd} v(xrdut.xarray.xrow5.xcell2.qb)={0} v(xrdut.xarray.xrow5.xcell3.q)={vdd} v(xrdut.xarray.xrow5.xcell3.qb)={0} v(xrdut.xarray.xrow5.xcell4.q)={0} v(xrdut.xarray.xrow5.xcell4.qb)={vdd} v(xrdut.xarray.xrow5.xcell5.q)={vdd} v(xrdut.xarray.xrow5.xcell5.qb)={0} v(xrdut.xarray.xrow5.xcell6.q)={vdd} v(xrdut.xarray.xrow5.xcell6.qb)={0} v(xrdut.xarray.xrow5.xcell7.q)={0} v(xrdut.xarray.xrow5.xcell7.qb)={vdd}
.ic v(xrdut.xarray.xrow5.xcell8.q)={0} v(xrdut.xarray.xrow5.xcell8.qb)={vdd} v(xrdut.xarray.xrow5.xcell9.q)={0} v(xrdut.xarray.xrow5.xcell9.qb)={vdd} v(xrdut.xarray.xrow5.xcell10.q)={vdd} v(xrdut.xarray.xrow5.xcell10.qb)={0} v(xrdut.xarray.xrow5.xcell11.q)={0} v(xrdut.xarray.xrow5.xcell11.qb)={vdd} v(xrdut.xarray.xrow5.xcell12.q)={vdd} v(xrdut.xarray.xrow5.xcell12.qb)={0} v(xrdut.xarray.xrow5.xcell13.q)={0} v(xrdut.xarray.xrow5.xcell13.qb)={vdd} v(xrdut.xarray.xrow5.xcell14.q)={0} v(xrdut.xarray.xrow5.xcell14.qb)={vdd} v(xrdut.xarray.xrow5.xcell15.q)={vdd} v(xrdut.xarray.xrow5.xcell15.qb)={0}
.ic v(xrdut.xarray.xrow6.xcell0.q)={0} v(xrdut.xarray.xrow6.xcell0.qb)={vdd} v(xrdut.xarray.xrow6.xcell1.q)={vdd} v(xrdut.xarray.xrow6.xcell1.qb)={0} v(xrdut.xarray.xrow6.xcell2.q)={0} v(xrdut.xarray.xrow6.xcell2.qb)={vdd} v(xrdut.xarray.xrow6.xcell3.q)={vdd} v(xrdut.xarray.xrow6.xcell3.qb)={0} v(xrdut.xarray.xrow6.xcell4.q)={0} v(xrdut.xarray.xrow6.xcell4.qb)={vdd} v(xrdut.xarray.xrow6.xcell5.q)={0} v(xrdut.xarray.xrow6.xcell5.qb)={vdd} v(xrdut.xarray.xrow6.xcell6.q)={0} v(xrdut.xarray.xrow6.xcell6.qb)={vdd} v(xrdut.xarray.xrow6.xcell7.q)={0} v(xrdut.xarray.xrow6.xcell7.qb)={vdd}
.ic v(xrdut.xarray.xrow6.xcell8.q)={0} v(xrdut.xarray.xrow6.xcell8.qb)={vdd} v(xrdut.xarray.xrow6.xcell9.q)={0} v(xrdut.xarray.xrow6.xcell9.qb)={vdd} v(xrdut.xarray.xrow6.xcell10.q)={0} v(xrdut.xarray.xrow6.xcell10.qb)={vdd} v(xrdut.xarray.xrow6.xcell11.q)={0} v(xrdut.xarray.xrow6.xcell11.qb)={vdd} v(xrdut.xarray.xrow6.xcell12.q)={0} v(xrdut.xarray.xrow6.xcell12.qb)={vdd} v(xrdut.xarray.xrow6.xcell13.q)={vdd} v(xrdut.xarray.xrow6.xcell13.qb)={0} v(xrdut.xarray.xrow6.xcell14.q)={vdd} v(xrdut.xarray.xrow6.xcell14.qb)={0} v(xrdut.xarray.xrow6.xcell15.q)={0} v(xrdut.xarray.xrow6.xcell15.qb)={vdd}
.ic v(xrdut.xarray.xrow7.xcell0.q)={vdd} v(xrdut.xarray.xrow7.xcell0.qb)={0} v(xrdut.xarray.xrow7.xcell1.q)={vdd} v(xrdut.xarray.xrow7.xcell1.qb)={0} v(xrdut.xarray.xrow7.xcell2.q)={vdd} v(xrdut.xarray.xrow7.xcell2.qb)={0} v(xrdut.xarray.xrow7.xcell3.q)={0} v(xrdut.xarray.xrow7.xcell3.qb)={vdd} v(xrdut.xarray.xrow7.xcell4.q)={0} v(xrdut.xarray.xrow7.xcell4.qb)={vdd} v(xrdut.xarray.xrow7.xcell5.q)={vdd} v(xrdut.xarray.xrow7.xcell5.qb)={0} v(xrdut.xarray.xrow7.xcell6.q)={0} v(xrdut.xarray.xrow7.xcell6.qb)={vdd} v(xrdut.xarray.xrow7.xcell7.q)={vdd} v(xrdut.xarray.xrow7.xcell7.qb)={0}
.ic v(xrdut.xarray.xrow7.xcell8.q)={vdd} v(xrdut.xarray.xrow7.xcell8.qb)={0} v(xrdut.xarray.xrow7.xcell9.q)={vdd} v(xrdut.xarray.xrow7.xcell9.qb)={0} v(xrdut.xarray.xrow7.xcell10.q)={0} v(xrdut.xarray.xrow7.xcell10.qb)={vdd} v(xrdut.xarray.xrow7.xcell11.q)={vdd} v(xrdut.xarray.xrow7.xcell11.qb)={0} v(xrdut.xarray.xrow7.xcell12.q)={0} v(xrdut.xarray.xrow7.xcell12.qb)={vdd} v(xrdut.xarray.xrow7.xcell13.q)={vdd} v(xrdut.xarray.xrow7.xcell13.qb)={0} v(xrdut.xarray.xrow7.xcell14.q)={0} v(xrdut.xarray.xrow7.xcell14.qb)={vdd} v(xrdut.xarray.xrow7.xcell15.q)={0} v(xrdut.xarray.xrow7.xcell15.qb)={vdd}
.ic v(xrdut.xarray.xrow8.xcell0.q)={0} v(xrdut.xarray.xrow8.xcell0.qb)={vdd} v(xrdut.xarray.xrow8.xcell1.q)={0} v(xrdut.xarray.xrow8.xcell1.qb)={vdd} v(xrdut.xarray.xrow8.xcell2.q)={vdd} v(xrdut.xarray.xrow8.xcell2.qb)={0} v(xrdut.xarray.xrow8.xcell3.q)={0} v(xrdut.xarray.xrow8.xcell3.qb)={vdd} v(xrdut.xarray.xrow8.xcell4.q)={0} v(xrdut.xarray.xrow8.xcell4.qb)={vdd} v(xrdut.xarray.xrow8.xcell5.q)={0} v(xrdut.xarray.xrow8.xcell5.qb)={vdd} v(xrdut.xarray.xrow8.xcell6.q)={vdd} v(xrdut.xarray.xrow8.xcell6.qb)={0} v(xrdut.xarray.xrow8.xcell7.q)={0} v(xrdut.xarray.xrow8.xcell7.qb)={vdd}
.ic v(xrdut.xarray.xrow8.xcell8.q)={vdd} v(xrdut.xarray.xrow8.xcell8.qb)={0} v(xrdut.xarray.xrow8.xcell9.q)={vdd} v(xrdut.xarray.xrow8.xcell9.qb)={0} v(xrdut.xarray.xrow8.xcell10.q)={vdd} v(xrdut.xarray.xrow8.xcell10.qb)={0} v(xrdut.xarray.xrow8.xcell11.q)={0} v(xrdut.xarray.xrow8.xcell11.qb)={vdd} v(xrdut.xarray.xrow8.xcell12.q)={vdd} v(xrdut.xarray.xrow8.xcell12.qb)={0} v(xrdut.xarray.xrow8.xcell13.q)={vdd} v(xrdut.xarray.xrow8.xcell13.qb)={0} v(xrdut.xarray.xrow8.xcell14.q)={vdd} v(xrdut.xarray.xrow8.xcell14.qb)={0} v(xrdut.xarray.xrow8.xcell15.q)={vdd} v(xrdut.xarray.xrow8.xcell15.qb)={0}
.ic v(xrdut.xarray.xrow9.xcell0.q)={vdd} v(xrdut.xarray.xrow9.xcell0.qb)={0} v(xrdut.xarray.xrow9.xcell1.q)={0} v(xrdut.xarray.xrow9.xcell1.qb)={vdd} v(xrdut.xarray.xrow9.xcell2.q)={0} v(xrdut.xarray.xrow9.xcell2.qb)={vdd} v(xrdut.xarray.xrow9.xcell3.q)={0} v(xrdut.xarray.xrow9.xcell3.qb)={vdd} v(xrdut.xarray.xrow9.xcell4.q)={0} v(xrdut.xarray.xrow9.xcell4.qb)={vdd} v(xrdut.xarray.xrow9.xcell5.q)={vdd} v(xrdut.xarray.xrow9.xcell5.qb)={0} v(xrdut.xarray.xrow9.xcell6.q)={vdd} v(xrdut.xarray.xrow9.xcell6.qb)={0} v(xrdut.xarray.xrow9.xcell7.q)={vdd} v(xrdut.xarray.xrow9.xcell7.qb)={0}
.ic v(xrdut.xarray.xrow9.xcell8.q)={0} v(xrdut.xarray.xrow9.xcell8.qb)={vdd} v(xrdut.xarray.xrow9.xcell9.q)={vdd} v(xrdut.xarray.xrow9.xcell9.qb)={0} v(xrdut.xarray.xrow9.xcell10.q)={0} v(xrdut.xarray.xrow9.xcell10.qb)={vdd} v(xrdut.xarray.xrow9.xcell11.q)={0} v(xrdut.xarray.xrow9.xcell11.qb)={vdd} v(xrdut.xarray.xrow9.xcell12.q)={0} v(xrdut.xarray.xrow9.xcell12.qb)={vdd} v(xrdut.xarray.xrow9.xcell13.q)={0} v(xrdut.xarray.xrow9.xcell13.qb)={vdd} v(xrdut.xarray.xrow9.xcell14.q)={vdd} v(xrdut.xarray.xrow9.xcell14.qb)={0} v(xrdut.xarray.xrow9.xcell15.q)={vdd} v(xrdut.xarray.xrow9.xcell15.qb)={0}
.ic v(xrdut.xarray.xrow10.xcell0.q)={0} v(xrdut.xarray.xrow10.xcell0.qb)={vdd} v(xrdut.xarray.xrow10.xcell1.q)={vdd} v(xrdut.xarray.xrow10.xcell1.qb)={0} v(xrdut.xarray.xrow10.xcell2.q)={vdd} v(xrdut.xarray.xrow10.xcell2.qb)={0} v(xrdut.xarray.xrow10.xcell3.q)={vdd} v(xrdut.xarray.xrow10.xcell3.qb)={0} v(xrdut.xarray.xrow10.xcell4.q)={vdd} v(xrdut.xarray.xrow10.xcell4.qb)={0} v(xrdut.xarray.xrow10.xcell5.q)={vdd} v(xrdut.xarray.xrow10.xcell5.qb)={0} v(xrdut.xarray.xrow10.xcell6.q)={vdd} v(xrdut.xarray.xrow10.xcell6.qb)={0} v(xrdut.xarray.xrow10.xcell7.q)={0} v(xrdut.xarray.xrow10.xcell7.qb)={vdd}
.ic v(xrdut.xarray.xrow10.xcell8.q)={0} v(xrdut.xarray.xrow10.xcell8.qb)={vdd} v(xrdut.xarray.xrow10.xcell9.q)={vdd} v(xrdut.xarray.xrow10.xcell9.qb)={0} v(xrdut.xarray.xrow10.xcell10.q)={vdd} v(xrdut.xarray.xrow10.xcell10.qb)={0} v(xrdut.xarray.xrow10.xcell11.q)={vdd} v(xrdut.xarray.xrow10.xcell11.qb)={0} v(xrdut.xarray.xrow10.xcell12.q)={0} v(xrdut.xarray.xrow10.xcell12.qb)={vdd} v(xrdut.xarray.xrow10.xcell13.q)={0} v(xrdut.xarray.xrow10.xcell13.qb)={vdd} v(xrdut.xarray.xrow10.xcell14.q)={0} v(xrdut.xarray.xrow10.xcell14.qb)={vdd} v(xrdut.xarray.xrow10.xcell15.q)={vdd} v(xrdut.xarray.xrow10.xcell15.qb)={0}
.ic v(xrdut.xarray.xrow11.xcell0.q)={vdd} v(xrdut.xarray.xrow11.xcell0.qb)={0} v(xrdut.xarray.xrow11.xcell1.q)={vdd} v(xrdut.xarray.xrow11.xcell1.qb)={0} v(xrdut.xarray.xrow11.xcell2.q)={0} v(xrdut.xarray.xrow11.xcell2.qb)={vdd} v(xrdut.xarray.xrow11.xcell3.q)={vdd} v(xrdut.xarray.xrow11.xcell3.qb)={0} v(xrdut.xarray.xrow11.xcell4.q)={vdd} v(xrdut.xarray.xrow11.xcell4.qb)={0} v(xrdut.xarray.xrow11.xcell5.q)={0} v(xrdut.xarray.xrow11.xcell5.qb)={vdd} v(xrdut.xarray.xrow11.xcell6.q)={0} v(xrdut.xarray.xrow11.xcell6.qb)={vdd} v(xrdut.xarray.xrow11.xcell7.q)={0} v(xrdut.xarray.xrow11.xcell7.qb)={vdd}
.ic v(xrdut.xarray.xrow11.xcell8.q)={0} v(xrdut.xarray.xrow11.xcell8.qb)={vdd} v(xrdut.xarray.xrow11.xcell9.q)={vdd} v(xrdut.xarray.xrow11.xcell9.qb)={0} v(xrdut.xarray.xrow11.xcell10.q)={0} v(xrdut.xarray.xrow11.xcell10.qb)={vdd} v(xrdut.xarray.xrow11.xcell11.q)={vdd} v(xrdut.xarray.xrow11.xcell11.qb)={0} v(xrdut.xarray.xrow11.xcell12.q)={vdd} v(xrdut.xarray.xrow11.xcell12.qb)={0} v(xrdut.xarray.xrow11.xcell13.q)={0} v(xrdut.xarray.xrow11.xcell13.qb)={vdd} v(xrdut.xarray.xrow11.xcell14.q)={vdd} v(xrdut.xarray.xrow11.xcell14.qb)={0} v(xrdut.xarray.xrow11.xcell15.q)={0} v(xrdut.xarray.xrow11.xcell15.qb)={vdd}
.ic v(xrdut.xarray.xrow12.xcell0.q)={0} v(xrdut.xarray.xrow12.xcell0.qb)={vdd} v(xrdut.xarray.xrow12.xcell1.q)={0} v(xrdut.xarray.xrow12.xcell1.qb)={vdd} v(xrdut.xarray.xrow12.xcell2.q)={0} v(xrdut.xarray.xrow12.xcell2.qb)={vdd} v(xrdut.xarray.xrow12.xcell3.q)={vdd} v(xrdut.xarray.xrow12.xcell3.qb)={0} v(xrdut.xarray.xrow12.xcell4.q)={vdd} v(xrdut.xarray.xrow12.xcell4.qb)={0} v(xrdut.xarray.xrow12.xcell5.q)={vdd} v(xrdut.xarray.xrow12.xcell5.qb)={0} v(xrdut.xarray.xrow12.xcell6.q)={0} v(xrdut.xarray.xrow12.xcell6.qb)={vdd} v(xrdut.xarray.xrow12.xcell7.q)={vdd} v(xrdut.xarray.xrow12.xcell7.qb)={0}
.ic v(xrdut.xarray.xrow12.xcell8.q)={vdd} v(xrdut.xarray.xrow12.xcell8.qb)={0} v(xrdut.xarray.xrow12.xcell9.q)={0} v(xrdut.xarray.xrow12.xcell9.qb)={vdd} v(xrdut.xarray.xrow12.xcell10.q)={vdd} v(xrdut.xarray.xrow12.xcell10.qb)={0} v(xrdut.xarray.xrow12.xcell11.q)={0} v(xrdut.xarray.xrow12.xcell11.qb)={vdd} v(xrdut.xarray.xrow12.xcell12.q)={0} v(xrdut.xarray.xrow12.xcell12.qb)={vdd} v(xrdut.xarray.xrow12.xcell13.q)={vdd} v(xrdut.xarray.xrow12.xcell13.qb)={0} v(xrdut.xarray.xrow12.xcell14.q)={0} v(xrdut.xarray.xrow12.xcell14.qb)={vdd} v(xrdut.xarray.xrow12.xcell15.q)={0} v(xrdut.xarray.xrow12.xcell15.qb)={vdd}
.ic v(xrdut.xarray.xrow13.xcell0.q)={vdd} v(xrdut.xarray.xrow13.xcell0.qb)={0} v(xrdut.xarray.xrow13.xcell1.q)={0} v(xrdut.xarray.xrow13.xcell1.qb)={vdd} v(xrdut.xarray.xrow13.xcell2.q)={vdd} v(xrdut.xarray.xrow13.xcell2.qb)={0} v(xrdut.xarray.xrow13.xcell3.q)={0} v(xrdut.xarray.xrow13.xcell3.qb)={vdd} v(xrdut.xarray.xrow13.xcell4.q)={vdd} v(xrdut.xarray.xrow13.xcell4.qb)={0} v(xrdut.xarray.xrow13.xcell5.q)={0} v(xrdut.xarray.xrow13.xcell5.qb)={vdd} v(xrdut.xarray.xrow13.xcell6.q)={vdd} v(xrdut.xarray.xrow13.xcell6.qb)={0} v(xrdut.xarray.xrow13.xcell7.q)={0} v(xrdut.xarray.xrow13.xcell7.qb)={vdd}
.ic v(xrdut.xarray.xrow13.xcell8.q)={vdd} v(xrdut.xarray.xrow13.xcell8.qb)={0} v(xrdut.xarray.xrow13.xcell9.q)={0} v(xrdut.xarray.xrow13.xcell9.qb)={vdd} v(xrdut.xarray.xrow13.xcell10.q)={0} v(xrdut.xarray.xrow13.xcell10.qb)={vdd} v(xrdut.xarray.xrow13.xcell11.q)={0} v(xrdut.xarray.xrow13.xcell11.qb)={vdd} v(xrdut.xarray.xrow13.xcell12.q)={vdd} v(xrdut.xarray.xrow13.xcell12.qb)={0} v(xrdut.xarray.xrow13.xcell13.q)={vdd} v(xrdut.xarray.xrow13.xcell13.qb)={0} v(xrdut.xarray.xrow13.xcell14.q)={vdd} v(xrdut.xarray.xrow13.xcell14.qb)={0} v(xrdut.xarray.xrow13.xcell15.q)={vdd} v(xrdut.xarray.xrow13.xcell15.qb)={0}
.ic v(xrdut.xarray.xrow14.xcell0.q)={0} v(xrdut.xarray.xrow14.xcell0.qb)={vdd} v(xrdut.xarray.xrow14.xcell1.q)={vdd} v(xrdut.xarray.xrow14.xcell1.qb)={0} v(xrdut.xarray.xrow14.xcell2.q)={0} v(xrdut.xarray.xrow14.xcell2.qb)={vdd} v(xrdut.xarray.xrow14.xcell3.q)={0} v(xrdut.xarray.xrow14.xcell3.qb)={vdd} v(xrdut.xarray.xrow14.xcell4.q)={vdd} v(xrdut.xarray.xrow14.xcell4.qb)={0} v(xrdut.xarray.xrow14.xcell5.q)={vdd} v(xrdut.xarray.xrow14.xcell5.qb)={0} v(xrdut.xarray.xrow14.xcell6.q)={vdd} v(xrdut.xarray.xrow14.xcell6.qb)={0} v(xrdut.xarray.xrow14.xcell7.q)={vdd} v(xrdut.xarray.xrow14.xcell7.qb)={0}
.ic v(xrdut.xarray.xrow14.xcell8.q)={0} v(xrdut.xarray.xrow14.xcell8.qb)={vdd} v(xrdut.xarray.xrow14.xcell9.q)={0} v(xrdut.xarray.xrow14.xcell9.qb)={vdd} v(xrdut.xarray.xrow14.xcell10.q)={vdd} v(xrdut.xarray.xrow14.xcell10.qb)={0} v(xrdut.xarray.xrow14.xcell11.q)={vdd} v(xrdut.xarray.xrow14.xcell11.qb)={0} v(xrdut.xarray.xrow14.xcell12.q)={vdd} v(xrdut.xarray.xrow14.xcell12.qb)={0} v(xrdut.xarray.xrow14.xcell13.q)={vdd} v(xrdut.xarray.xrow14.xcell13.qb)={0} v(xrdut.xarray.xrow14.xcell14.q)={0} v(xrdut.xarray.xrow14.xcell14.qb)={vdd} v(xrdut.xarray.xrow14.xcell15.q)={vdd} v(xrdut.xarray.xrow14.xcell15.qb)={0}
.ic v(xrdut.xarray.xrow15.xcell0.q)={vdd} v(xrdut.xarray.xrow15.xcell0.qb)={0} v(xrdut.xarray.xrow15.xcell1.q)={vdd} v(xrdut.xarray.xrow15.xcell1.qb)={0} v(xrdut.xarray.xrow15.xcell2.q)={vdd} v(xrdut.xarray.xrow15.xcell2.qb)={0} v(xrdut.xarray.xrow15.xcell3.q)={vdd} v(xrdut.xarray.xrow15.xcell3.qb)={0} v(xrdut.xarray.xrow15.xcell4.q)={0} v(xrdut.xarray.xrow15.xcell4.qb)={vdd} v(xrdut.xarray.xrow15.xcell5.q)={0} v(xrdut.xarray.xrow15.xcell5.qb)={vdd} v(xrdut.xarray.xrow15.xcell6.q)={0} v(xrdut.xarray.xrow15.xcell6.qb)={vdd} v(xrdut.xarray.xrow15.xcell7.q)={vdd} v(xrdut.xarray.xrow15.xcell7.qb)={0}
.ic v(xrdut.xarray.xrow15.xcell8.q)={0} v(xrdut.xarray.xrow15.xcell8.qb)={vdd} v(xrdut.xarray.xrow15.xcell9.q)={0} v(xrdut.xarray.xrow15.xcell9.qb)={vdd} v(xrdut.xarray.xrow15.xcell10.q)={0} v(xrdut.xarray.xrow15.xcell10.qb)={vdd} v(xrdut.xarray.xrow15.xcell11.q)={vdd} v(xrdut.xarray.xrow15.xcell11.qb)={0} v(xrdut.xarray.xrow15.xcell12.q)={0} v(xrdut.xarray.xrow15.xcell12.qb)={vdd} v(xrdut.xarray.xrow15.xcell13.q)={0} v(xrdut.xarray.xrow15.xcell13.qb)={vdd} v(xrdut.xarray.xrow15.xcell14.q)={0} v(xrdut.xarray.xrow15.xcell14.qb)={vdd} v(xrdut.xarray.xrow15.xcell15.q)={vdd} v(xrdut.xarray.xrow15.xcell15.qb)={0}

.control
set num_threads=1
save vdd q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 check expect0 expect1 expect2 expect3 expect4 expect5 expect6 expect7 expect8 expect9 expect10 expect11 expect12 expect13 expect14 expect15 xdut.bl0 xdut.blb0 xdut.bl1 xdut.blb1 xdut.bl2 xdut.blb2 xdut.bl3 xdut.blb3 xdut.bl4 xdut.blb4 xdut.bl5 xdut.blb5 xdut.bl6 xdut.blb6 xdut.bl7 xdut.blb7 xdut.bl8 xdut.blb8 xdut.bl9 xdut.blb9 xdut.bl10 xdut.blb10 xdut.bl11 xdut.blb11 xdut.bl12 xdut.blb12 xdut.bl13 xdut.blb13 xdut.bl14 xdut.blb14 xdut.bl15 xdut.blb15 xdut.sae rq0 rq1 rq2 rq3 rq4 rq5 rq6 rq7 rq8 rq9 rq10 rq11 rq12 rq13 rq14 rq15 rcheck rexpect0 rexpect1 rexpect2 rexpect3 rexpect4 rexpect5 rexpect6 rexpect7 rexpect8 rexpect9 rexpect10 rexpect11 rexpect12 rexpect13 rexpect14 rexpect15 xrdut.bl0 xrdut.blb0 xrdut.bl1 xrdut.blb1 xrdut.bl2 xrdut.blb2 xrdut.bl3 xrdut.blb3 xrdut.bl4 xrdut.blb4 xrdut.bl5 xrdut.blb5 xrdut.bl6 xrdut.blb6 xrdut.bl7 xrdut.blb7 xrdut.bl8 xrdut.blb8 xrdut.bl9 xrdut.blb9 xrdut.bl10 xrdut.blb10 xrdut.bl11 xrdut.blb11 xrdut.bl12 xrdut.blb12 xrdut.bl13 xrdut.blb13 xrdut.bl14 xrdut.blb14 xrdut.bl15 xrdut.blb15 xrdut.sae
tran 10n 90u 0 50n
let errors = 0

* ERRORS AND SPLIT AT SENSE
let half = 0.5*v(vdd)[0]
let reads = 0
let smallest = 1
let cycle = 0
while cycle lt 43
  let sample = 2u + cycle*2u + 0.95*2u
  meas tran judged find v(check) at=$&sample
  if judged gt 0.5
    let reads = reads + 1
    let fire = reads
    meas tran sensed when v(xdut.sae)=$&half rise=$&fire
    foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      meas tran got find v(q$bit) at=$&sample
      meas tran wanted find v(expect$bit) at=$&sample
      let seen = got gt half
      let meant = wanted gt 0.5
      if seen ne meant
        let errors = errors + 1
      end
      meas tran low find v(xdut.bl$bit) at=$&sensed
      meas tran high find v(xdut.blb$bit) at=$&sensed
      let split = abs(high - low)
      if split lt smallest
        let smallest = split
      end
    end
  end
  let cycle = cycle + 1
end

let slept = errors
let errors = 0

* ERRORS AND SPLIT AT SENSE
let half = 0.5*v(vdd)[0]
let reads = 0
let smallest = 1
let cycle = 0
while cycle lt 20
  let sample = 2u + cycle*2u + 0.95*2u
  meas tran judged find v(rcheck) at=$&sample
  if judged gt 0.5
    let reads = reads + 1
    let fire = reads
    meas tran sensed when v(xrdut.sae)=$&half rise=$&fire
    foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      meas tran got find v(rq$bit) at=$&sample
      meas tran wanted find v(rexpect$bit) at=$&sample
      let seen = got gt half
      let meant = wanted gt 0.5
      if seen ne meant
        let errors = errors + 1
      end
      meas tran low find v(xrdut.bl$bit) at=$&sensed
      meas tran high find v(xrdut.blb$bit) at=$&sensed
      let split = abs(high - low)
      if split lt smallest
        let smallest = split
      end
    end
  end
  let cycle = cycle + 1
end

let woken = errors
let errors = slept + woken
echo "errors = $&errors"
echo "errors_slept = $&slept"
echo "errors_decayed = $&woken"
.endc
.end
