Pattern bench of the 16x16 macro: checkerboard, inverse and a walking 1, each word read in the cycle after its write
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
.model sequence d_source(input_file = "$ROOT/tests/cases/pattern.vec")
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
save q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 check expect0 expect1 expect2 expect3 expect4 expect5 expect6 expect7 expect8 expect9 expect10 expect11 expect12 expect13 expect14 expect15 xdut.wl0 xdut.wl1 xdut.wl2 xdut.wl3 xdut.wl4 xdut.wl5 xdut.wl6 xdut.wl7 xdut.wl8 xdut.wl9 xdut.wl10 xdut.wl11 xdut.wl12 xdut.wl13 xdut.wl14 xdut.wl15 xdut.bl0 xdut.blb0 xdut.bl1 xdut.blb1 xdut.bl2 xdut.blb2 xdut.bl3 xdut.blb3 xdut.bl4 xdut.blb4 xdut.bl5 xdut.blb5 xdut.bl6 xdut.blb6 xdut.bl7 xdut.blb7 xdut.bl8 xdut.blb8 xdut.bl9 xdut.blb9 xdut.bl10 xdut.blb10 xdut.bl11 xdut.blb11 xdut.bl12 xdut.blb12 xdut.bl13 xdut.blb13 xdut.bl14 xdut.blb14 xdut.bl15 xdut.blb15 xdut.sae xdut.vvdd vdd
tran 10n 260u 0 50n

* ERRORS AND SPLIT AT SENSE
let half = 0.5*v(vdd)[0]
let errors = 0
let reads = 0
let smallest = 1
let cycle = 0
while cycle lt 128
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

* UNSELECTED WORDLINES
* At most one wordline is up at a time, so the second highest at each instant is the worst unselected one.
let first = 0*v(xdut.wl0)
let second = 0*v(xdut.wl0)
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let line = v(xdut.wl$row)
  let lower = (first + line - abs(first - line))/2
  let second = (second + lower + abs(second - lower))/2
  let first = (first + line + abs(first - line))/2
end

* VVDD DROOP
let awake = time ge 2u
let lowest = vecmin(v(xdut.vvdd)*awake + v(vdd)*(1 - awake))
let droop_pct = (v(vdd)[0] - lowest)/v(vdd)[0]*100

let split_mv = smallest*1000
let wl_unselected_mv = vecmax(second)*1000
echo "errors = $&errors"
echo "reads = $&reads"
echo "split_mv = $&split_mv"
echo "wl_unselected_mv = $&wl_unselected_mv"
echo "droop_pct = $&droop_pct"
.endc
.end
