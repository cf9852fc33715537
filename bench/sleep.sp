Sleep bench of the 16x16 macro: a read of all ones, then the supply current once VVDD has decayed, with the header's off-current beside it
.include $ROOT/spice/sram_array.spice
.include $ROOT/spice/sram16x16.spice
.include $ROOT/bench/macro.spice
.param vio = 1.8

* SUPPLIES
vdd vdd 0 {vdd}
vio vio 0 {vio}

* SYSTEM LOGIC ON VIO
* Word 0 is written with ones, word 1 read, then word 0 read, so every Q is high when SLEEP
* rises at 7 us with CLK, SE, WE, A and D low.
vsleep sleep_src 0 pwl(0 0 7u 0 7.002u {vio})
vclk clk_src 0 pwl(0 0 1u 0 1.002u {vio} 2.4u {vio} 2.402u 0 3u 0 3.002u {vio} 4.4u {vio} 4.402u 0 5u 0 5.002u {vio} 6.4u {vio} 6.402u 0)
vwe we_src 0 pwl(0 {vio} 2.4u {vio} 2.402u 0)
vse se_src 0 pwl(0 0 3.6u 0 3.602u {vio} 4.38u {vio} 4.382u 0 5.6u 0 5.602u {vio} 6.38u {vio} 6.382u 0)
va0 a0_src 0 pwl(0 0 2.4u 0 2.402u {vio} 4.4u {vio} 4.402u 0)
va1 a1_src 0 0
va2 a2_src 0 0
va3 a3_src 0 0
vd0 d0_src 0 pwl(0 {vio} 2.4u {vio} 2.402u 0)
* Every D follows D0, each through its own kit buffer.
vd1 d1_src d0_src 0
vd2 d2_src d0_src 0
vd3 d3_src d0_src 0
vd4 d4_src d0_src 0
vd5 d5_src d0_src 0
vd6 d6_src d0_src 0
vd7 d7_src d0_src 0
vd8 d8_src d0_src 0
vd9 d9_src d0_src 0
vd10 d10_src d0_src 0
vd11 d11_src d0_src 0
vd12 d12_src d0_src 0
vd13 d13_src d0_src 0
vd14 d14_src d0_src 0
vd15 d15_src d0_src 0

* HEADER ALONE, OFF
xprobe probe_vdd probe_vvdd sleep_pin probe_clamp 0 header
vprobe_vdd probe_vdd 0 {vdd}
vprobe probe_vvdd 0 0

* STORED WORDS
.include $ROOT/tests/cases/stored_words.ic
.control
set num_threads=1
option klu
save vdd vio i(vdd) i(vmacro_vio) i(vprobe) xdut.vvdd q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
tran 10n 87u 0 50n
meas tran supply avg i(vdd) from=67u to=87u
meas tran outputs avg i(vmacro_vio) from=67u to=87u
meas tran header avg i(vprobe) from=67u to=87u
meas tran vvdd_early find v(xdut.vvdd) at=67u
meas tran vvdd_late find v(xdut.vvdd) at=87u

* OUTPUTS BEFORE AND DURING SLEEP
let half = 0.5*v(vio)[0]
let ones_before = 0
let q_sleep = 0
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran before find v(q$bit) at=6.9u
  if before gt half
    let ones_before = ones_before + 1
  end
  meas tran asleep max v(q$bit) from=67u to=87u
  if asleep gt q_sleep
    let q_sleep = asleep
  end
end

let ileak_na = -(supply + outputs)*1e9
let vio_na = -outputs*1e9
let header_off_na = header*1e9
let vvdd_mv = vvdd_late*1000
let vvdd_drift_mv = (vvdd_early - vvdd_late)*1000
let q_sleep_mv = q_sleep*1000
echo "ileak_na = $&ileak_na"
echo "vio_na = $&vio_na"
echo "header_off_na = $&header_off_na"
echo "vvdd_mv = $&vvdd_mv"
echo "vvdd_drift_mv = $&vvdd_drift_mv"
echo "ones_before = $&ones_before"
echo "q_sleep_mv = $&q_sleep_mv"
rusage totcputime
.endc
.end
