Sleep bench of the 16x16 macro: supply current once VVDD has decayed, with the header's off-current beside it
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
vsleep sleep_src 0 pwl(0 0 1u 0 1.002u {vio})
vlow low 0 0
vhigh high 0 {vio}
xdrivers sleep_src low low low low low low low low low low low low low low low low low low low low low low low sleep_pin clk_pin we_pin se_pin a0_pin a1_pin a2_pin a3_pin d0_pin d1_pin d2_pin d3_pin d4_pin d5_pin d6_pin d7_pin d8_pin d9_pin d10_pin d11_pin d12_pin d13_pin d14_pin d15_pin vio 0 system_drivers

* MACRO
xdut vdd 0 sleep_pin clk_pin we_pin se_pin a0_pin a1_pin a2_pin a3_pin d0_pin d1_pin d2_pin d3_pin d4_pin d5_pin d6_pin d7_pin d8_pin d9_pin d10_pin d11_pin d12_pin d13_pin d14_pin d15_pin q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 sram16x16
xloads q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vload 0 output_loads

* HEADER ALONE, OFF
xprobe probe_vdd probe_vvdd sleep_pin probe_clamp 0 header
vprobe_vdd probe_vdd 0 {vdd}
vprobe probe_vvdd 0 0

.ic v(xdut.xarray.xrow0.xcell0.q)={0} v(xdut.xarray.xrow0.xcell1.q)={vdd} v(xdut.xarray.xrow0.xcell2.q)={0} v(xdut.xarray.xrow0.xcell3.q)={vdd} v(xdut.xarray.xrow0.xcell4.q)={0} v(xdut.xarray.xrow0.xcell5.q)={vdd} v(xdut.xarray.xrow0.xcell6.q)={0} v(xdut.xarray.xrow0.xcell7.q)={vdd} v(xdut.xarray.xrow0.xcell8.q)={0} v(xdut.xarray.xrow0.xcell9.q)={vdd} v(xdut.xarray.xrow0.xcell10.q)={0} v(xdut.xarray.xrow0.xcell11.q)={vdd} v(xdut.xarray.xrow0.xcell12.q)={0} v(xdut.xarray.xrow0.xcell13.q)={vdd} v(xdut.xarray.xrow0.xcell14.q)={0} v(xdut.xarray.xrow0.xcell15.q)={vdd}
.control
set num_threads=1
save vdd i(vdd) i(vprobe) xdut.vvdd
tran 10n 80u 0 50n
meas tran supply avg i(vdd) from=60u to=80u
meas tran header avg i(vprobe) from=60u to=80u
meas tran vvdd_early find v(xdut.vvdd) at=60u
meas tran vvdd_late find v(xdut.vvdd) at=80u
let ileak_na = -supply*1e9
let header_off_na = header*1e9
let vvdd_mv = vvdd_late*1000
let vvdd_drift_mv = (vvdd_early - vvdd_late)*1000
echo "ileak_na = $&ileak_na"
echo "header_off_na = $&header_off_na"
echo "vvdd_mv = $&vvdd_mv"
echo "vvdd_drift_mv = $&vvdd_drift_mv"
.endc
.end
