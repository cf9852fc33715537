Access bench of the 16x16 macro: time to a 20 mV split, then a read with SE at that split
.include $ROOT/spice/sram_array.spice
.include $ROOT/spice/sram16x16.spice
.include $ROOT/bench/system.spice

* SENSE TIMING
* SE fires this long after CLK rise: the slowest CLK-to-wordline time plus the slowest
* development of 20 mV, with margin.
.param se_045 = 600n
.param se_040 = 800n
.param se_delay = 1100n
.param period = 2u
.param start = 2u
.param vio = 1.8

* SUPPLIES
vdd vdd 0 {vdd}
vload vload 0 {vdd}
vio vio 0 {vio}

* SYSTEM LOGIC ON VIO
asequence [sleep clk we read a3 a2 a1 a0 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 chk e15 e14 e13 e12 e11 e10 e9 e8 e7 e6 e5 e4 e3 e2 e1 e0] sequence
.model sequence d_source(input_file = "$ROOT/tests/cases/access.vec")
abridge [sleep clk we read a3 a2 a1 a0 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] [sleep_src clk_src we_src read_src a3_src a2_src a1_src a0_src d15_src d14_src d13_src d12_src d11_src d10_src d9_src d8_src d7_src d6_src d5_src d4_src d3_src d2_src d1_src d0_src] to_vio
acheck [chk e15 e14 e13 e12 e11 e10 e9 e8 e7 e6 e5 e4 e3 e2 e1 e0] [check expect15 expect14 expect13 expect12 expect11 expect10 expect9 expect8 expect7 expect6 expect5 expect4 expect3 expect2 expect1 expect0] to_flag
vsense sense 0 pulse(0 {vio} {start + se_delay} 2n 2n {0.95*period - se_delay} {period})
xse sense read_src 0 0 vio vio se_src sky130_fd_sc_hd__and2_1
xdrivers sleep_src clk_src we_src se_src a0_src a1_src a2_src a3_src d0_src d1_src d2_src d3_src d4_src d5_src d6_src d7_src d8_src d9_src d10_src d11_src d12_src d13_src d14_src d15_src sleep_pin clk_pin we_pin se_pin a0_pin a1_pin a2_pin a3_pin d0_pin d1_pin d2_pin d3_pin d4_pin d5_pin d6_pin d7_pin d8_pin d9_pin d10_pin d11_pin d12_pin d13_pin d14_pin d15_pin vio 0 system_drivers

* MACRO
xdut vdd 0 sleep_pin clk_pin we_pin se_pin a0_pin a1_pin a2_pin a3_pin d0_pin d1_pin d2_pin d3_pin d4_pin d5_pin d6_pin d7_pin d8_pin d9_pin d10_pin d11_pin d12_pin d13_pin d14_pin d15_pin q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 sram16x16
xloads q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vload 0 output_loads
.model to_vio dac_bridge(out_low = 0 out_high = 1.8 out_undef = 0.9 t_rise = 2n t_fall = 2n)
.model to_flag dac_bridge(out_low = 0 out_high = 1 out_undef = 0.5 t_rise = 1n t_fall = 1n)

.control
set num_threads=1
save vdd q0 q15 xdut.wl5 xdut.wl10 xdut.bl0 xdut.blb0 xdut.bl15 xdut.blb15 xdut.sae se_pin clk_pin
* Values carried into the second run live in the const plot, declared before the first analysis.
let timing = 0
let start3 = 0
let start4 = 0
let clock_to_line = 0
let line_to_split = 0
tran 1n 12.5u 0 2n
let half = 0.5*v(vdd)[0]

* FIRST PASS: SPLIT TIME
* Cycle 3 reads ones (BLB falls), cycle 4 reads zeros (BL falls). SE fires on the reads only.
meas tran clock3 when v(clk_pin)=0.9 rise=4
meas tran clock4 when v(clk_pin)=0.9 rise=5
meas tran line3 when v(xdut.wl5)=$&half rise=1 from=$&clock3
meas tran line4 when v(xdut.wl10)=$&half rise=3
let ones_a = v(xdut.bl0) - v(xdut.blb0)
let ones_b = v(xdut.bl15) - v(xdut.blb15)
let zeros_a = v(xdut.blb0) - v(xdut.bl0)
let zeros_b = v(xdut.blb15) - v(xdut.bl15)
meas tran split3a when ones_a=0.02 rise=1 from=$&line3
meas tran split3b when ones_b=0.02 rise=1 from=$&line3
meas tran split4a when zeros_a=0.02 rise=1 from=$&line4
meas tran split4b when zeros_b=0.02 rise=1 from=$&line4
meas tran enable4 when v(se_pin)=0.9 rise=3
meas tran sense4 when v(xdut.sae)=$&half rise=3
let start3 = clock3
let start4 = clock4
let split3 = split3a
if split3b gt split3
  let split3 = split3b
end
let split4 = split4a
if split4b gt split4
  let split4 = split4b
end
let lag = sense4 - enable4
let clock_to_split = split3 - clock3
if split4 - clock4 gt clock_to_split
  let clock_to_split = split4 - clock4
end
let clock_to_line = line3 - clock3
if line4 - clock4 gt clock_to_line
  let clock_to_line = line4 - clock4
end
let line_to_split = split3 - line3
if split4 - line4 gt line_to_split
  let line_to_split = split4 - line4
end

* SECOND PASS: SENSE AT THE SPLIT
let timing = clock_to_split - lag
alterparam se_delay = $&timing
reset
tran 1n 12.5u 0 2n
let half = 0.5*v(vdd)[0]
meas tran rise3 when v(xdut.wl5)=$&half rise=1 from=$&start3
meas tran rise4 when v(xdut.wl10)=$&half rise=3
let ninety = 0.9*v(vdd)[0]
let tenth = 0.1*v(vdd)[0]
meas tran ones3 when v(q0)=$&ninety rise=1 from=$&rise3
meas tran ones3b when v(q15)=$&ninety rise=1 from=$&rise3
meas tran zeros4 when v(q0)=$&tenth fall=1 from=$&rise4
meas tran zeros4b when v(q15)=$&tenth fall=1 from=$&rise4
let access = ones3 - rise3
if ones3b - rise3 gt access
  let access = ones3b - rise3
end
if zeros4 - rise4 gt access
  let access = zeros4 - rise4
end
if zeros4b - rise4 gt access
  let access = zeros4b - rise4
end
let tacc_ns = access*1e9
let split_ns = line_to_split*1e9
let clk_wl_ns = clock_to_line*1e9
let se_ns = timing*1e9
echo "tacc_ns = $&tacc_ns"
echo "split_ns = $&split_ns"
echo "clk_wl_ns = $&clk_wl_ns"
echo "se_ns = $&se_ns"
.endc
.end
