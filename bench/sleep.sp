Sleep bench of the 16x16 macro: supply current once VVDD has decayed, with the header's off-current beside it
.include $ROOT/spice/sram_array.spice
.include $ROOT/spice/sram16x16.spice
.include $ROOT/bench/macro.spice
.param vio = 1.8

* SUPPLIES
vdd vdd 0 {vdd}
vio vio 0 {vio}

* SYSTEM LOGIC ON VIO
* SLEEP rises at 1 us with CLK, SE, WE, A and D low.
vsleep sleep_src 0 pwl(0 0 1u 0 1.002u {vio})
vclk clk_src 0 0
vwe we_src 0 0
vse se_src 0 0
va0 a0_src 0 0
va1 a1_src 0 0
va2 a2_src 0 0
va3 a3_src 0 0
vd0 d0_src 0 0
vd1 d1_src 0 0
vd2 d2_src 0 0
vd3 d3_src 0 0
vd4 d4_src 0 0
vd5 d5_src 0 0
vd6 d6_src 0 0
vd7 d7_src 0 0
vd8 d8_src 0 0
vd9 d9_src 0 0
vd10 d10_src 0 0
vd11 d11_src 0 0
vd12 d12_src 0 0
vd13 d13_src 0 0
vd14 d14_src 0 0
vd15 d15_src 0 0

* HEADER ALONE, OFF
xprobe probe_vdd probe_vvdd sleep_pin probe_clamp 0 header
vprobe_vdd probe_vdd 0 {vdd}
vprobe probe_vvdd 0 0

* STORED WORDS
.include $ROOT/tests/cases/stored_words.ic
.control
set num_threads=1
option klu
save vdd i(vdd) i(vmacro_vio) i(vprobe) xdut.vvdd
tran 10n 80u 0 50n
meas tran supply avg i(vdd) from=60u to=80u
meas tran outputs avg i(vmacro_vio) from=60u to=80u
meas tran header avg i(vprobe) from=60u to=80u
meas tran vvdd_early find v(xdut.vvdd) at=60u
meas tran vvdd_late find v(xdut.vvdd) at=80u
let ileak_na = -(supply + outputs)*1e9
let vio_na = -outputs*1e9
let header_off_na = header*1e9
let vvdd_mv = vvdd_late*1000
let vvdd_drift_mv = (vvdd_early - vvdd_late)*1000
echo "ileak_na = $&ileak_na"
echo "vio_na = $&vio_na"
echo "header_off_na = $&header_off_na"
echo "vvdd_mv = $&vvdd_mv"
echo "vvdd_drift_mv = $&vvdd_drift_mv"
rusage totcputime
.endc
.end
