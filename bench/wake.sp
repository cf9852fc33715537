Wake-up bench of the 16x16 macro: header on from the decayed state of a long sleep, one read of word 6, moved earlier by bisection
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
.param t_wake = 100n
.param t_read = 3.1u

* SYSTEM LOGIC ON VIO
vsleep sleep_src 0 pwl(0 {vio} {t_wake} {vio} {t_wake + 2n} 0)
vclk clk_src 0 pwl(0 0 {t_read} 0 {t_read + 2n} {vio} {t_read + 1.2u} {vio} {t_read + 1.202u} 0)
vse se_src 0 pwl(0 0 {t_read + se_delay} 0 {t_read + se_delay + 2n} {vio} {t_read + 1.9u} {vio} {t_read + 1.902u} 0)
vlow low 0 0
vhigh high 0 {vio}
xdrivers sleep_src clk_src low se_src low high high low low low low low low low low low low low low low low low low low sleep_pin clk_pin we_pin se_pin a0_pin a1_pin a2_pin a3_pin d0_pin d1_pin d2_pin d3_pin d4_pin d5_pin d6_pin d7_pin d8_pin d9_pin d10_pin d11_pin d12_pin d13_pin d14_pin d15_pin vio 0 system_drivers

* MACRO
xdut vdd 0 sleep_pin clk_pin we_pin se_pin a0_pin a1_pin a2_pin a3_pin d0_pin d1_pin d2_pin d3_pin d4_pin d5_pin d6_pin d7_pin d8_pin d9_pin d10_pin d11_pin d12_pin d13_pin d14_pin d15_pin q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 sram16x16
xloads q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vload 0 output_loads

* HEADER ALONE, ON
xprobe vdd probe_vvdd 0 probe_clamp 0 header
vprobe probe_vvdd 0 0

* DECAYED SLEEP STATE
* Every node behind the header at 0 V, the cells holding their words, the rest settled by the operating point.
.ic v(xdut.vvdd)=0
.ic v(xdut.xarray.xrow0.xcell0.q)={0} v(xdut.xarray.xrow0.xcell0.qb)={vdd} v(xdut.xarray.xrow0.xcell1.q)={0} v(xdut.xarray.xrow0.xcell1.qb)={vdd} v(xdut.xarray.xrow0.xcell2.q)={vdd} v(xdut.xarray.xrow0.xcell2.qb)={0} v(xdut.xarray.xrow0.xcell3.q)={vdd} v(xdut.xarray.xrow0.xcell3.qb)={0} v(xdut.xarray.xrow0.xcell4.q)={vdd} v(xdut.xarray.xrow0.xcell4.qb)={0} v(xdut.xarray.xrow0.xcell5.q)={0} v(xdut.xarray.xrow0.xcell5.qb)={vdd} v(xdut.xarray.xrow0.xcell6.q)={vdd} v(xdut.xarray.xrow0.xcell6.qb)={0} v(xdut.xarray.xrow0.xcell7.q)={0} v(xdut.xarray.xrow0.xcell7.qb)={vdd}
.ic v(xdut.xarray.xrow0.xcell8.q)={0} v(xdut.xarray.xrow0.xcell8.qb)={vdd} v(xdut.xarray.xrow0.xcell9.q)={vdd} v(xdut.xarray.xrow0.xcell9.qb)={0} v(xdut.xarray.xrow0.xcell10.q)={0} v(xdut.xarray.xrow0.xcell10.qb)={vdd} v(xdut.xarray.xrow0.xcell11.q)={vdd} v(xdut.xarray.xrow0.xcell11.qb)={0} v(xdut.xarray.xrow0.xcell12.q)={vdd} v(xdut.xarray.xrow0.xcell12.qb)={0} v(xdut.xarray.xrow0.xcell13.q)={0} v(xdut.xarray.xrow0.xcell13.qb)={vdd} v(xdut.xarray.xrow0.xcell14.q)={0} v(xdut.xarray.xrow0.xcell14.qb)={vdd} v(xdut.xarray.xrow0.xcell15.q)={vdd} v(xdut.xarray.xrow0.xcell15.qb)={0}
.ic v(xdut.xarray.xrow1.xcell0.q)={vdd} v(xdut.xarray.xrow1.xcell0.qb)={0} v(xdut.xarray.xrow1.xcell1.q)={0} v(xdut.xarray.xrow1.xcell1.qb)={vdd} v(xdut.xarray.xrow1.xcell2.q)={0} v(xdut.xarray.xrow1.xcell2.qb)={vdd} v(xdut.xarray.xrow1.xcell3.q)={vdd} v(xdut.xarray.xrow1.xcell3.qb)={0} v(xdut.xarray.xrow1.xcell4.q)={vdd} v(xdut.xarray.xrow1.xcell4.qb)={0} v(xdut.xarray.xrow1.xcell5.q)={vdd} v(xdut.xarray.xrow1.xcell5.qb)={0} v(xdut.xarray.xrow1.xcell6.q)={vdd} v(xdut.xarray.xrow1.xcell6.qb)={0} v(xdut.xarray.xrow1.xcell7.q)={vdd} v(xdut.xarray.xrow1.xcell7.qb)={0}
.ic v(xdut.xarray.xrow1.xcell8.q)={vdd} v(xdut.xarray.xrow1.xcell8.qb)={0} v(xdut.xarray.xrow1.xcell9.q)={0} v(xdut.xarray.xrow1.xcell9.qb)={vdd} v(xdut.xarray.xrow1.xcell10.q)={vdd} v(xdut.xarray.xrow1.xcell10.qb)={0} v(xdut.xarray.xrow1.xcell11.q)={0} v(xdut.xarray.xrow1.xcell11.qb)={vdd} v(xdut.xarray.xrow1.xcell12.q)={0} v(xdut.xarray.xrow1.xcell12.qb)={vdd} v(xdut.xarray.xrow1.xcell13.q)={vdd} v(xdut.xarray.xrow1.xcell13.qb)={0} v(xdut.xarray.xrow1.xcell14.q)={vdd} v(xdut.xarray.xrow1.xcell14.qb)={0} v(xdut.xarray.xrow1.xcell15.q)={0} v(xdut.xarray.xrow1.xcell15.qb)={vdd}
.ic v(xdut.xarray.xrow2.xcell0.q)={0} v(xdut.xarray.xrow2.xcell0.qb)={vdd} v(xdut.xarray.xrow2.xcell1.q)={vdd} v(xdut.xarray.xrow2.xcell1.qb)={0} v(xdut.xarray.xrow2.xcell2.q)={vdd} v(xdut.xarray.xrow2.xcell2.qb)={0} v(xdut.xarray.xrow2.xcell3.q)={0} v(xdut.xarray.xrow2.xcell3.qb)={vdd} v(xdut.xarray.xrow2.xcell4.q)={vdd} v(xdut.xarray.xrow2.xcell4.qb)={0} v(xdut.xarray.xrow2.xcell5.q)={0} v(xdut.xarray.xrow2.xcell5.qb)={vdd} v(xdut.xarray.xrow2.xcell6.q)={0} v(xdut.xarray.xrow2.xcell6.qb)={vdd} v(xdut.xarray.xrow2.xcell7.q)={vdd} v(xdut.xarray.xrow2.xcell7.qb)={0}
.ic v(xdut.xarray.xrow2.xcell8.q)={vdd} v(xdut.xarray.xrow2.xcell8.qb)={0} v(xdut.xarray.xrow2.xcell9.q)={0} v(xdut.xarray.xrow2.xcell9.qb)={vdd} v(xdut.xarray.xrow2.xcell10.q)={0} v(xdut.xarray.xrow2.xcell10.qb)={vdd} v(xdut.xarray.xrow2.xcell11.q)={0} v(xdut.xarray.xrow2.xcell11.qb)={vdd} v(xdut.xarray.xrow2.xcell12.q)={vdd} v(xdut.xarray.xrow2.xcell12.qb)={0} v(xdut.xarray.xrow2.xcell13.q)={vdd} v(xdut.xarray.xrow2.xcell13.qb)={0} v(xdut.xarray.xrow2.xcell14.q)={0} v(xdut.xarray.xrow2.xcell14.qb)={vdd} v(xdut.xarray.xrow2.xcell15.q)={0} v(xdut.xarray.xrow2.xcell15.qb)={vdd}
.ic v(xdut.xarray.xrow3.xcell0.q)={vdd} v(xdut.xarray.xrow3.xcell0.qb)={0} v(xdut.xarray.xrow3.xcell1.q)={vdd} v(xdut.xarray.xrow3.xcell1.qb)={0} v(xdut.xarray.xrow3.xcell2.q)={0} v(xdut.xarray.xrow3.xcell2.qb)={vdd} v(xdut.xarray.xrow3.xcell3.q)={0} v(xdut.xarray.xrow3.xcell3.qb)={vdd} v(xdut.xarray.xrow3.xcell4.q)={vdd} v(xdut.xarray.xrow3.xcell4.qb)={0} v(xdut.xarray.xrow3.xcell5.q)={vdd} v(xdut.xarray.xrow3.xcell5.qb)={0} v(xdut.xarray.xrow3.xcell6.q)={0} v(xdut.xarray.xrow3.xcell6.qb)={vdd} v(xdut.xarray.xrow3.xcell7.q)={0} v(xdut.xarray.xrow3.xcell7.qb)={vdd}
.ic v(xdut.xarray.xrow3.xcell8.q)={vdd} v(xdut.xarray.xrow3.xcell8.qb)={0} v(xdut.xarray.xrow3.xcell9.q)={0} v(xdut.xarray.xrow3.xcell9.qb)={vdd} v(xdut.xarray.xrow3.xcell10.q)={vdd} v(xdut.xarray.xrow3.xcell10.qb)={0} v(xdut.xarray.xrow3.xcell11.q)={vdd} v(xdut.xarray.xrow3.xcell11.qb)={0} v(xdut.xarray.xrow3.xcell12.q)={vdd} v(xdut.xarray.xrow3.xcell12.qb)={0} v(xdut.xarray.xrow3.xcell13.q)={vdd} v(xdut.xarray.xrow3.xcell13.qb)={0} v(xdut.xarray.xrow3.xcell14.q)={vdd} v(xdut.xarray.xrow3.xcell14.qb)={0} v(xdut.xarray.xrow3.xcell15.q)={vdd} v(xdut.xarray.xrow3.xcell15.qb)={0}
.ic v(xdut.xarray.xrow4.xcell0.q)={0} v(xdut.xarray.xrow4.xcell0.qb)={vdd} v(xdut.xarray.xrow4.xcell1.q)={0} v(xdut.xarray.xrow4.xcell1.qb)={vdd} v(xdut.xarray.xrow4.xcell2.q)={0} v(xdut.xarray.xrow4.xcell2.qb)={vdd} v(xdut.xarray.xrow4.xcell3.q)={0} v(xdut.xarray.xrow4.xcell3.qb)={vdd} v(xdut.xarray.xrow4.xcell4.q)={vdd} v(xdut.xarray.xrow4.xcell4.qb)={0} v(xdut.xarray.xrow4.xcell5.q)={0} v(xdut.xarray.xrow4.xcell5.qb)={vdd} v(xdut.xarray.xrow4.xcell6.q)={vdd} v(xdut.xarray.xrow4.xcell6.qb)={0} v(xdut.xarray.xrow4.xcell7.q)={vdd} v(xdut.xarray.xrow4.xcell7.qb)={0}
.ic v(xdut.xarray.xrow4.xcell8.q)={0} v(xdut.xarray.xrow4.xcell8.qb)={vdd} v(xdut.xarray.xrow4.xcell9.q)={0} v(xdut.xarray.xrow4.xcell9.qb)={vdd} v(xdut.xarray.xrow4.xcell10.q)={0} v(xdut.xarray.xrow4.xcell10.qb)={vdd} v(xdut.xarray.xrow4.xcell11.q)={vdd} v(xdut.xarray.xrow4.xcell11.qb)={0} v(xdut.xarray.xrow4.xcell12.q)={0} v(xdut.xarray.xrow4.xcell12.qb)={vdd} v(xdut.xarray.xrow4.xcell13.q)={0} v(xdut.xarray.xrow4.xcell13.qb)={vdd} v(xdut.xarray.xrow4.xcell14.q)={vdd} v(xdut.xarray.xrow4.xcell14.qb)={0} v(xdut.xarray.xrow4.xcell15.q)={vdd} v(xdut.xarray.xrow4.xcell15.qb)={0}
.ic v(xdut.xarray.xrow5.xcell0.q)={vdd} v(xdut.xarray.xrow5.xcell0.qb)={0} v(xdut.xarray.xrow5.xcell1.q)={0} v(xdut.xarray.xrow5.xcell1.qb)={vdd} v(xdut.xarray.xrow5.xcell2.q)={vdd} v(xdut.xarray.xrow5.xcell2.qb)={0} v(xdut.xarray.xrow5.xcell3.q)={vdd} v(xdut.xarray.xrow5.xcell3.qb)={0} v(xdut.xarray.xrow5.xcell4.q)={0} v(xdut.xarray.xrow5.xcell4.qb)={vdd} v(xdut.xarray.xrow5.xcell5.q)={vdd} v(xdut.xarray.xrow5.xcell5.qb)={0} v(xdut.xarray.xrow5.xcell6.q)={vdd} v(xdut.xarray.xrow5.xcell6.qb)={0} v(xdut.xarray.xrow5.xcell7.q)={0} v(xdut.xarray.xrow5.xcell7.qb)={vdd}
.ic v(xdut.xarray.xrow5.xcell8.q)={0} v(xdut.xarray.xrow5.xcell8.qb)={vdd} v(xdut.xarray.xrow5.xcell9.q)={0} v(xdut.xarray.xrow5.xcell9.qb)={vdd} v(xdut.xarray.xrow5.xcell10.q)={vdd} v(xdut.xarray.xrow5.xcell10.qb)={0} v(xdut.xarray.xrow5.xcell11.q)={0} v(xdut.xarray.xrow5.xcell11.qb)={vdd} v(xdut.xarray.xrow5.xcell12.q)={vdd} v(xdut.xarray.xrow5.xcell12.qb)={0} v(xdut.xarray.xrow5.xcell13.q)={0} v(xdut.xarray.xrow5.xcell13.qb)={vdd} v(xdut.xarray.xrow5.xcell14.q)={0} v(xdut.xarray.xrow5.xcell14.qb)={vdd} v(xdut.xarray.xrow5.xcell15.q)={vdd} v(xdut.xarray.xrow5.xcell15.qb)={0}
.ic v(xdut.xarray.xrow6.xcell0.q)={0} v(xdut.xarray.xrow6.xcell0.qb)={vdd} v(xdut.xarray.xrow6.xcell1.q)={vdd} v(xdut.xarray.xrow6.xcell1.qb)={0} v(xdut.xarray.xrow6.xcell2.q)={0} v(xdut.xarray.xrow6.xcell2.qb)={vdd} v(xdut.xarray.xrow6.xcell3.q)={vdd} v(xdut.xarray.xrow6.xcell3.qb)={0} v(xdut.xarray.xrow6.xcell4.q)={0} v(xdut.xarray.xrow6.xcell4.qb)={vdd} v(xdut.xarray.xrow6.xcell5.q)={0} v(xdut.xarray.xrow6.xcell5.qb)={vdd} v(xdut.xarray.xrow6.xcell6.q)={0} v(xdut.xarray.xrow6.xcell6.qb)={vdd} v(xdut.xarray.xrow6.xcell7.q)={0} v(xdut.xarray.xrow6.xcell7.qb)={vdd}
.ic v(xdut.xarray.xrow6.xcell8.q)={0} v(xdut.xarray.xrow6.xcell8.qb)={vdd} v(xdut.xarray.xrow6.xcell9.q)={0} v(xdut.xarray.xrow6.xcell9.qb)={vdd} v(xdut.xarray.xrow6.xcell10.q)={0} v(xdut.xarray.xrow6.xcell10.qb)={vdd} v(xdut.xarray.xrow6.xcell11.q)={0} v(xdut.xarray.xrow6.xcell11.qb)={vdd} v(xdut.xarray.xrow6.xcell12.q)={0} v(xdut.xarray.xrow6.xcell12.qb)={vdd} v(xdut.xarray.xrow6.xcell13.q)={vdd} v(xdut.xarray.xrow6.xcell13.qb)={0} v(xdut.xarray.xrow6.xcell14.q)={vdd} v(xdut.xarray.xrow6.xcell14.qb)={0} v(xdut.xarray.xrow6.xcell15.q)={0} v(xdut.xarray.xrow6.xcell15.qb)={vdd}
.ic v(xdut.xarray.xrow7.xcell0.q)={vdd} v(xdut.xarray.xrow7.xcell0.qb)={0} v(xdut.xarray.xrow7.xcell1.q)={vdd} v(xdut.xarray.xrow7.xcell1.qb)={0} v(xdut.xarray.xrow7.xcell2.q)={vdd} v(xdut.xarray.xrow7.xcell2.qb)={0} v(xdut.xarray.xrow7.xcell3.q)={0} v(xdut.xarray.xrow7.xcell3.qb)={vdd} v(xdut.xarray.xrow7.xcell4.q)={0} v(xdut.xarray.xrow7.xcell4.qb)={vdd} v(xdut.xarray.xrow7.xcell5.q)={vdd} v(xdut.xarray.xrow7.xcell5.qb)={0} v(xdut.xarray.xrow7.xcell6.q)={0} v(xdut.xarray.xrow7.xcell6.qb)={vdd} v(xdut.xarray.xrow7.xcell7.q)={vdd} v(xdut.xarray.xrow7.xcell7.qb)={0}
.ic v(xdut.xarray.xrow7.xcell8.q)={vdd} v(xdut.xarray.xrow7.xcell8.qb)={0} v(xdut.xarray.xrow7.xcell9.q)={vdd} v(xdut.xarray.xrow7.xcell9.qb)={0} v(xdut.xarray.xrow7.xcell10.q)={0} v(xdut.xarray.xrow7.xcell10.qb)={vdd} v(xdut.xarray.xrow7.xcell11.q)={vdd} v(xdut.xarray.xrow7.xcell11.qb)={0} v(xdut.xarray.xrow7.xcell12.q)={0} v(xdut.xarray.xrow7.xcell12.qb)={vdd} v(xdut.xarray.xrow7.xcell13.q)={vdd} v(xdut.xarray.xrow7.xcell13.qb)={0} v(xdut.xarray.xrow7.xcell14.q)={0} v(xdut.xarray.xrow7.xcell14.qb)={vdd} v(xdut.xarray.xrow7.xcell15.q)={0} v(xdut.xarray.xrow7.xcell15.qb)={vdd}
.ic v(xdut.xarray.xrow8.xcell0.q)={0} v(xdut.xarray.xrow8.xcell0.qb)={vdd} v(xdut.xarray.xrow8.xcell1.q)={0} v(xdut.xarray.xrow8.xcell1.qb)={vdd} v(xdut.xarray.xrow8.xcell2.q)={vdd} v(xdut.xarray.xrow8.xcell2.qb)={0} v(xdut.xarray.xrow8.xcell3.q)={0} v(xdut.xarray.xrow8.xcell3.qb)={vdd} v(xdut.xarray.xrow8.xcell4.q)={0} v(xdut.xarray.xrow8.xcell4.qb)={vdd} v(xdut.xarray.xrow8.xcell5.q)={0} v(xdut.xarray.xrow8.xcell5.qb)={vdd} v(xdut.xarray.xrow8.xcell6.q)={vdd} v(xdut.xarray.xrow8.xcell6.qb)={0} v(xdut.xarray.xrow8.xcell7.q)={0} v(xdut.xarray.xrow8.xcell7.qb)={vdd}
.ic v(xdut.xarray.xrow8.xcell8.q)={vdd} v(xdut.xarray.xrow8.xcell8.qb)={0} v(xdut.xarray.xrow8.xcell9.q)={vdd} v(xdut.xarray.xrow8.xcell9.qb)={0} v(xdut.xarray.xrow8.xcell10.q)={vdd} v(xdut.xarray.xrow8.xcell10.qb)={0} v(xdut.xarray.xrow8.xcell11.q)={0} v(xdut.xarray.xrow8.xcell11.qb)={vdd} v(xdut.xarray.xrow8.xcell12.q)={vdd} v(xdut.xarray.xrow8.xcell12.qb)={0} v(xdut.xarray.xrow8.xcell13.q)={vdd} v(xdut.xarray.xrow8.xcell13.qb)={0} v(xdut.xarray.xrow8.xcell14.q)={vdd} v(xdut.xarray.xrow8.xcell14.qb)={0} v(xdut.xarray.xrow8.xcell15.q)={vdd} v(xdut.xarray.xrow8.xcell15.qb)={0}
.ic v(xdut.xarray.xrow9.xcell0.q)={vdd} v(xdut.xarray.xrow9.xcell0.qb)={0} v(xdut.xarray.xrow9.xcell1.q)={0} v(xdut.xarray.xrow9.xcell1.qb)={vdd} v(xdut.xarray.xrow9.xcell2.q)={0} v(xdut.xarray.xrow9.xcell2.qb)={vdd} v(xdut.xarray.xrow9.xcell3.q)={0} v(xdut.xarray.xrow9.xcell3.qb)={vdd} v(xdut.xarray.xrow9.xcell4.q)={0} v(xdut.xarray.xrow9.xcell4.qb)={vdd} v(xdut.xarray.xrow9.xcell5.q)={vdd} v(xdut.xarray.xrow9.xcell5.qb)={0} v(xdut.xarray.xrow9.xcell6.q)={vdd} v(xdut.xarray.xrow9.xcell6.qb)={0} v(xdut.xarray.xrow9.xcell7.q)={vdd} v(xdut.xarray.xrow9.xcell7.qb)={0}
.ic v(xdut.xarray.xrow9.xcell8.q)={0} v(xdut.xarray.xrow9.xcell8.qb)={vdd} v(xdut.xarray.xrow9.xcell9.q)={vdd} v(xdut.xarray.xrow9.xcell9.qb)={0} v(xdut.xarray.xrow9.xcell10.q)={0} v(xdut.xarray.xrow9.xcell10.qb)={vdd} v(xdut.xarray.xrow9.xcell11.q)={0} v(xdut.xarray.xrow9.xcell11.qb)={vdd} v(xdut.xarray.xrow9.xcell12.q)={0} v(xdut.xarray.xrow9.xcell12.qb)={vdd} v(xdut.xarray.xrow9.xcell13.q)={0} v(xdut.xarray.xrow9.xcell13.qb)={vdd} v(xdut.xarray.xrow9.xcell14.q)={vdd} v(xdut.xarray.xrow9.xcell14.qb)={0} v(xdut.xarray.xrow9.xcell15.q)={vdd} v(xdut.xarray.xrow9.xcell15.qb)={0}
.ic v(xdut.xarray.xrow10.xcell0.q)={0} v(xdut.xarray.xrow10.xcell0.qb)={vdd} v(xdut.xarray.xrow10.xcell1.q)={vdd} v(xdut.xarray.xrow10.xcell1.qb)={0} v(xdut.xarray.xrow10.xcell2.q)={vdd} v(xdut.xarray.xrow10.xcell2.qb)={0} v(xdut.xarray.xrow10.xcell3.q)={vdd} v(xdut.xarray.xrow10.xcell3.qb)={0} v(xdut.xarray.xrow10.xcell4.q)={vdd} v(xdut.xarray.xrow10.xcell4.qb)={0} v(xdut.xarray.xrow10.xcell5.q)={vdd} v(xdut.xarray.xrow10.xcell5.qb)={0} v(xdut.xarray.xrow10.xcell6.q)={vdd} v(xdut.xarray.xrow10.xcell6.qb)={0} v(xdut.xarray.xrow10.xcell7.q)={0} v(xdut.xarray.xrow10.xcell7.qb)={vdd}
.ic v(xdut.xarray.xrow10.xcell8.q)={0} v(xdut.xarray.xrow10.xcell8.qb)={vdd} v(xdut.xarray.xrow10.xcell9.q)={vdd} v(xdut.xarray.xrow10.xcell9.qb)={0} v(xdut.xarray.xrow10.xcell10.q)={vdd} v(xdut.xarray.xrow10.xcell10.qb)={0} v(xdut.xarray.xrow10.xcell11.q)={vdd} v(xdut.xarray.xrow10.xcell11.qb)={0} v(xdut.xarray.xrow10.xcell12.q)={0} v(xdut.xarray.xrow10.xcell12.qb)={vdd} v(xdut.xarray.xrow10.xcell13.q)={0} v(xdut.xarray.xrow10.xcell13.qb)={vdd} v(xdut.xarray.xrow10.xcell14.q)={0} v(xdut.xarray.xrow10.xcell14.qb)={vdd} v(xdut.xarray.xrow10.xcell15.q)={vdd} v(xdut.xarray.xrow10.xcell15.qb)={0}
.ic v(xdut.xarray.xrow11.xcell0.q)={vdd} v(xdut.xarray.xrow11.xcell0.qb)={0} v(xdut.xarray.xrow11.xcell1.q)={vdd} v(xdut.xarray.xrow11.xcell1.qb)={0} v(xdut.xarray.xrow11.xcell2.q)={0} v(xdut.xarray.xrow11.xcell2.qb)={vdd} v(xdut.xarray.xrow11.xcell3.q)={vdd} v(xdut.xarray.xrow11.xcell3.qb)={0} v(xdut.xarray.xrow11.xcell4.q)={vdd} v(xdut.xarray.xrow11.xcell4.qb)={0} v(xdut.xarray.xrow11.xcell5.q)={0} v(xdut.xarray.xrow11.xcell5.qb)={vdd} v(xdut.xarray.xrow11.xcell6.q)={0} v(xdut.xarray.xrow11.xcell6.qb)={vdd} v(xdut.xarray.xrow11.xcell7.q)={0} v(xdut.xarray.xrow11.xcell7.qb)={vdd}
.ic v(xdut.xarray.xrow11.xcell8.q)={0} v(xdut.xarray.xrow11.xcell8.qb)={vdd} v(xdut.xarray.xrow11.xcell9.q)={vdd} v(xdut.xarray.xrow11.xcell9.qb)={0} v(xdut.xarray.xrow11.xcell10.q)={0} v(xdut.xarray.xrow11.xcell10.qb)={vdd} v(xdut.xarray.xrow11.xcell11.q)={vdd} v(xdut.xarray.xrow11.xcell11.qb)={0} v(xdut.xarray.xrow11.xcell12.q)={vdd} v(xdut.xarray.xrow11.xcell12.qb)={0} v(xdut.xarray.xrow11.xcell13.q)={0} v(xdut.xarray.xrow11.xcell13.qb)={vdd} v(xdut.xarray.xrow11.xcell14.q)={vdd} v(xdut.xarray.xrow11.xcell14.qb)={0} v(xdut.xarray.xrow11.xcell15.q)={0} v(xdut.xarray.xrow11.xcell15.qb)={vdd}
.ic v(xdut.xarray.xrow12.xcell0.q)={0} v(xdut.xarray.xrow12.xcell0.qb)={vdd} v(xdut.xarray.xrow12.xcell1.q)={0} v(xdut.xarray.xrow12.xcell1.qb)={vdd} v(xdut.xarray.xrow12.xcell2.q)={0} v(xdut.xarray.xrow12.xcell2.qb)={vdd} v(xdut.xarray.xrow12.xcell3.q)={vdd} v(xdut.xarray.xrow12.xcell3.qb)={0} v(xdut.xarray.xrow12.xcell4.q)={vdd} v(xdut.xarray.xrow12.xcell4.qb)={0} v(xdut.xarray.xrow12.xcell5.q)={vdd} v(xdut.xarray.xrow12.xcell5.qb)={0} v(xdut.xarray.xrow12.xcell6.q)={0} v(xdut.xarray.xrow12.xcell6.qb)={vdd} v(xdut.xarray.xrow12.xcell7.q)={vdd} v(xdut.xarray.xrow12.xcell7.qb)={0}
.ic v(xdut.xarray.xrow12.xcell8.q)={vdd} v(xdut.xarray.xrow12.xcell8.qb)={0} v(xdut.xarray.xrow12.xcell9.q)={0} v(xdut.xarray.xrow12.xcell9.qb)={vdd} v(xdut.xarray.xrow12.xcell10.q)={vdd} v(xdut.xarray.xrow12.xcell10.qb)={0} v(xdut.xarray.xrow12.xcell11.q)={0} v(xdut.xarray.xrow12.xcell11.qb)={vdd} v(xdut.xarray.xrow12.xcell12.q)={0} v(xdut.xarray.xrow12.xcell12.qb)={vdd} v(xdut.xarray.xrow12.xcell13.q)={vdd} v(xdut.xarray.xrow12.xcell13.qb)={0} v(xdut.xarray.xrow12.xcell14.q)={0} v(xdut.xarray.xrow12.xcell14.qb)={vdd} v(xdut.xarray.xrow12.xcell15.q)={0} v(xdut.xarray.xrow12.xcell15.qb)={vdd}
.ic v(xdut.xarray.xrow13.xcell0.q)={vdd} v(xdut.xarray.xrow13.xcell0.qb)={0} v(xdut.xarray.xrow13.xcell1.q)={0} v(xdut.xarray.xrow13.xcell1.qb)={vdd} v(xdut.xarray.xrow13.xcell2.q)={vdd} v(xdut.xarray.xrow13.xcell2.qb)={0} v(xdut.xarray.xrow13.xcell3.q)={0} v(xdut.xarray.xrow13.xcell3.qb)={vdd} v(xdut.xarray.xrow13.xcell4.q)={vdd} v(xdut.xarray.xrow13.xcell4.qb)={0} v(xdut.xarray.xrow13.xcell5.q)={0} v(xdut.xarray.xrow13.xcell5.qb)={vdd} v(xdut.xarray.xrow13.xcell6.q)={vdd} v(xdut.xarray.xrow13.xcell6.qb)={0} v(xdut.xarray.xrow13.xcell7.q)={0} v(xdut.xarray.xrow13.xcell7.qb)={vdd}
.ic v(xdut.xarray.xrow13.xcell8.q)={vdd} v(xdut.xarray.xrow13.xcell8.qb)={0} v(xdut.xarray.xrow13.xcell9.q)={0} v(xdut.xarray.xrow13.xcell9.qb)={vdd} v(xdut.xarray.xrow13.xcell10.q)={0} v(xdut.xarray.xrow13.xcell10.qb)={vdd} v(xdut.xarray.xrow13.xcell11.q)={0} v(xdut.xarray.xrow13.xcell11.qb)={vdd} v(xdut.xarray.xrow13.xcell12.q)={vdd} v(xdut.xarray.xrow13.xcell12.qb)={0} v(xdut.xarray.xrow13.xcell13.q)={vdd} v(xdut.xarray.xrow13.xcell13.qb)={0} v(xdut.xarray.xrow13.xcell14.q)={vdd} v(xdut.xarray.xrow13.xcell14.qb)={0} v(xdut.xarray.xrow13.xcell15.q)={vdd} v(xdut.xarray.xrow13.xcell15.qb)={0}
.ic v(xdut.xarray.xrow14.xcell0.q)={0} v(xdut.xarray.xrow14.xcell0.qb)={vdd} v(xdut.xarray.xrow14.xcell1.q)={vdd} v(xdut.xarray.xrow14.xcell1.qb)={0} v(xdut.xarray.xrow14.xcell2.q)={0} v(xdut.xarray.xrow14.xcell2.qb)={vdd} v(xdut.xarray.xrow14.xcell3.q)={0} v(xdut.xarray.xrow14.xcell3.qb)={vdd} v(xdut.xarray.xrow14.xcell4.q)={vdd} v(xdut.xarray.xrow14.xcell4.qb)={0} v(xdut.xarray.xrow14.xcell5.q)={vdd} v(xdut.xarray.xrow14.xcell5.qb)={0} v(xdut.xarray.xrow14.xcell6.q)={vdd} v(xdut.xarray.xrow14.xcell6.qb)={0} v(xdut.xarray.xrow14.xcell7.q)={vdd} v(xdut.xarray.xrow14.xcell7.qb)={0}
.ic v(xdut.xarray.xrow14.xcell8.q)={0} v(xdut.xarray.xrow14.xcell8.qb)={vdd} v(xdut.xarray.xrow14.xcell9.q)={0} v(xdut.xarray.xrow14.xcell9.qb)={vdd} v(xdut.xarray.xrow14.xcell10.q)={vdd} v(xdut.xarray.xrow14.xcell10.qb)={0} v(xdut.xarray.xrow14.xcell11.q)={vdd} v(xdut.xarray.xrow14.xcell11.qb)={0} v(xdut.xarray.xrow14.xcell12.q)={vdd} v(xdut.xarray.xrow14.xcell12.qb)={0} v(xdut.xarray.xrow14.xcell13.q)={vdd} v(xdut.xarray.xrow14.xcell13.qb)={0} v(xdut.xarray.xrow14.xcell14.q)={0} v(xdut.xarray.xrow14.xcell14.qb)={vdd} v(xdut.xarray.xrow14.xcell15.q)={vdd} v(xdut.xarray.xrow14.xcell15.qb)={0}
.ic v(xdut.xarray.xrow15.xcell0.q)={vdd} v(xdut.xarray.xrow15.xcell0.qb)={0} v(xdut.xarray.xrow15.xcell1.q)={vdd} v(xdut.xarray.xrow15.xcell1.qb)={0} v(xdut.xarray.xrow15.xcell2.q)={vdd} v(xdut.xarray.xrow15.xcell2.qb)={0} v(xdut.xarray.xrow15.xcell3.q)={vdd} v(xdut.xarray.xrow15.xcell3.qb)={0} v(xdut.xarray.xrow15.xcell4.q)={0} v(xdut.xarray.xrow15.xcell4.qb)={vdd} v(xdut.xarray.xrow15.xcell5.q)={0} v(xdut.xarray.xrow15.xcell5.qb)={vdd} v(xdut.xarray.xrow15.xcell6.q)={0} v(xdut.xarray.xrow15.xcell6.qb)={vdd} v(xdut.xarray.xrow15.xcell7.q)={vdd} v(xdut.xarray.xrow15.xcell7.qb)={0}
.ic v(xdut.xarray.xrow15.xcell8.q)={0} v(xdut.xarray.xrow15.xcell8.qb)={vdd} v(xdut.xarray.xrow15.xcell9.q)={0} v(xdut.xarray.xrow15.xcell9.qb)={vdd} v(xdut.xarray.xrow15.xcell10.q)={0} v(xdut.xarray.xrow15.xcell10.qb)={vdd} v(xdut.xarray.xrow15.xcell11.q)={vdd} v(xdut.xarray.xrow15.xcell11.qb)={0} v(xdut.xarray.xrow15.xcell12.q)={0} v(xdut.xarray.xrow15.xcell12.qb)={vdd} v(xdut.xarray.xrow15.xcell13.q)={0} v(xdut.xarray.xrow15.xcell13.qb)={vdd} v(xdut.xarray.xrow15.xcell14.q)={0} v(xdut.xarray.xrow15.xcell14.qb)={vdd} v(xdut.xarray.xrow15.xcell15.q)={vdd} v(xdut.xarray.xrow15.xcell15.qb)={0}

.control
set num_threads=1
save vdd i(vprobe) q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 xdut.wl0 xdut.wl1 xdut.wl2 xdut.wl3 xdut.wl4 xdut.wl5 xdut.wl6 xdut.wl7 xdut.wl8 xdut.wl9 xdut.wl10 xdut.wl11 xdut.wl12 xdut.wl13 xdut.wl14 xdut.wl15
compose expected values 0 1 0 1 0 0 0 0 0 0 0 0 0 1 1 0
* Loop state lives in the const plot, declared before the first analysis, so it survives each new run.
let wake = 100n
let valid = 0
let read = 0
let stop = 0
let settled = 0
let wrong = 0
let earliest = 0
let latest = 2u
let when = latest
let found = 0
let peak = 0
let trial = 0
while trial lt 6
  let read = wake + when
  let stop = read + 2u
  alterparam t_read = $&read
  reset
  tran 1n $&stop 0 2n
  let half = 0.5*v(vdd)[0]
  let settled = 0
  let wrong = 0
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let want = expected[$bit]
    let right = (v(q$bit) gt half) eq want
    let last = vecmax(time*(1 - right)*(time ge read))
    if last gt settled
      let settled = last
    end
    let final = right[length(right) - 1]
    if final lt 0.5
      let wrong = wrong + 1
    end
  end
  foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let high = vecmax(v(xdut.wl$row)*(time lt read))
    if high gt peak
      let peak = high
    end
  end
  if wrong eq 0
    let found = 1
    let valid = settled
    let latest = when
  else
    let earliest = when
  end
  if found eq 0
    break
  end
  let when = (earliest + latest)/2
  let trial = trial + 1
end

let header_on_ua = i(vprobe)[length(time) - 1]*1e6
let wl_peak_mv = peak*1000
echo "header_on_ua = $&header_on_ua"
echo "wl_peak_mv = $&wl_peak_mv"
if found eq 1
  let twake_ns = (valid - wake)*1e9
  echo "twake_ns = $&twake_ns"
else
  echo "no read passed within 2 us of header on"
end
.endc
.end
