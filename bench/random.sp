Random mix of the 16x16 macro: fixed-seed reads and writes, each read at least the write-to-read spacing after its write
.include $ROOT/spice/sram_array.spice
.include $ROOT/spice/sram16x16.spice
.include $ROOT/bench/macro.spice

* SENSE TIMING
* The SE delay is the pattern bench's, one value for every corner at a supply.
.param se_045 = 600n
.param se_040 = 800n
.param se_delay = {vdd < 0.425 ? se_040 : se_045}
.param period = 2u
.param high = 1.4u
.param start = 2u
.param vio = 1.8

* SUPPLIES
vdd vdd 0 {vdd}
vio vio 0 {vio}

* SYSTEM LOGIC ON VIO
* The sequence is written by bench/vectors.py (random), 110 cycles.
.include $ROOT/tests/cases/random_sources.spice

* SE ON READS ONLY
* The window ends 20 ns before CLK falls, where the read flag of the next cycle changes, so no
* write cycle ever sees a sliver of SE.
vsense sense 0 pulse(0 {vio} {start + se_delay} 10n 10n {high - se_delay - 20n} {period})
xse sense read_src 0 0 vio vio se_src sky130_fd_sc_hd__and2_1

.control
set num_threads=1
option klu
save q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 check expect0 expect1 expect2 expect3 expect4 expect5 expect6 expect7 expect8 expect9 expect10 expect11 expect12 expect13 expect14 expect15 xdut.bl0 xdut.blb0 xdut.bl1 xdut.blb1 xdut.bl2 xdut.blb2 xdut.bl3 xdut.blb3 xdut.bl4 xdut.blb4 xdut.bl5 xdut.blb5 xdut.bl6 xdut.blb6 xdut.bl7 xdut.blb7 xdut.bl8 xdut.blb8 xdut.bl9 xdut.blb9 xdut.bl10 xdut.blb10 xdut.bl11 xdut.blb11 xdut.bl12 xdut.blb12 xdut.bl13 xdut.blb13 xdut.bl14 xdut.blb14 xdut.bl15 xdut.blb15 se_pin vio
tran 10n 222u 0 50n

* ERRORS AND SPLIT AT SENSE
* Q is on VIO, and each read is judged late in its precharge phase, where Q holds.
let half = 0.5*v(vio)[0]
let errors = 0
let reads = 0
let smallest = 1
let cycle = 0
while cycle lt 110
  let sample = 2u + cycle*2u + 0.95*2u
  meas tran judged find v(check) at=$&sample
  if judged gt 0.5
    let reads = reads + 1
    let fire = reads
    meas tran sensed when v(se_pin)=$&half rise=$&fire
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

let split_mv = smallest*1000
echo "errors = $&errors"
echo "reads = $&reads"
echo "split_mv = $&split_mv"
rusage totcputime
.endc
.end
