Access bench of the 16x16 macro: time to the sense split, then a read with SE at that split
.include $ROOT/spice/sram_array.spice
.include $ROOT/spice/sram16x16.spice
.include $ROOT/bench/macro.spice

* SENSE TIMING
* The first pass fires SE late, so that the split can be timed before any sense. The second
* pass fires it where the split reaches the sense split (split_level) at this corner.
.param se_delay = 1100n
.param period = 2u
.param high = 1.4u
.param start = 2u
.param vio = 1.8

* SUPPLIES
vdd vdd 0 {vdd}
vio vio 0 {vio}

* SYSTEM LOGIC ON VIO
* The sequence is written by bench/vectors.py.
.include $ROOT/tests/cases/access_sources.spice

* SE ON READS ONLY
vsense sense 0 pulse(0 {vio} {start + se_delay} 10n 10n {high - se_delay - 20n} {period})
xse sense read_src 0 0 vio vio se_src sky130_fd_sc_hd__and2_1

* STEP CONTROL
* A corner every 20 ns through the two writes and the two reads holds the time step there, while
* the 1 us step limit carries the 92 us of precharge between them, where only the written cells move.
vpace_write pace_write 0 pulse(0 1 0 19n 19n 1n 40n 175)
vpace_read pace_read 0 pulse(0 1 {start + 50*period - 500n} 19n 19n 1n 40n 115)
rpace_write pace_write 0 1meg
rpace_read pace_read 0 1meg

* WRITTEN CELLS
* Cycle 0 writes ones into word 5 and cycle 1 zeros into word 10, so both cells start opposite.
.ic v(xdut.xarray.xrow5.xcell0.q)=0 v(xdut.xarray.xrow5.xcell0.qb)={vdd} v(xdut.xarray.xrow5.xcell15.q)=0 v(xdut.xarray.xrow5.xcell15.qb)={vdd}
.ic v(xdut.xarray.xrow10.xcell0.q)={vdd} v(xdut.xarray.xrow10.xcell0.qb)=0 v(xdut.xarray.xrow10.xcell15.q)={vdd} v(xdut.xarray.xrow10.xcell15.qb)=0

* OUTPUTS
* Q starts at 0, so the read of ones in the third cycle raises it whatever state the operating
* point leaves in the sense latches.
.ic v(xdut.sensed0)=0 v(xdut.sensed15)=0 v(xdut.xshift0.state)=0 v(xdut.xshift15.state)=0 v(q0)=0 v(q15)=0

.control
set num_threads=1
option klu
save vdd vio q0 q15 xdut.wl5 xdut.wl10 xdut.bl0 xdut.blb0 xdut.bl15 xdut.blb15 se_pin clk_pin xdut.xarray.xrow5.xcell0.q xdut.xarray.xrow5.xcell0.qb xdut.xarray.xrow5.xcell15.q xdut.xarray.xrow5.xcell15.qb xdut.xarray.xrow10.xcell0.q xdut.xarray.xrow10.xcell0.qb xdut.xarray.xrow10.xcell15.q xdut.xarray.xrow10.xcell15.qb
* Values carried into the second run live in the const plot, declared before the first analysis.
let timing = 0
let start2 = 0
let start3 = 0
let clock_to_line = 0
let line_to_split = 0
let split_level = 20m
* A figure that the first pass never computes stays at -1, which fails its row.
let wl_fall_ns = -1
let wl_level_pct = -1
let write_ns = -1
let written_high_pct = -1
let written_low_pct = -1
let spacing_us = -1
tran 2n 106u 0 1u
let half = 0.5*v(vdd)[0]
let pin = 0.5*v(vio)[0]
let tenth = 0.1*v(vdd)[0]

* WRITES
meas tran clock0 when v(clk_pin)=$&pin rise=1
meas tran clock1 when v(clk_pin)=$&pin rise=2
meas tran line0 when v(xdut.wl5)=$&half rise=1 from=$&clock0
meas tran line1 when v(xdut.wl10)=$&half rise=1 from=$&clock1
let flip5a = v(xdut.xarray.xrow5.xcell0.q) - v(xdut.xarray.xrow5.xcell0.qb)
let flip5b = v(xdut.xarray.xrow5.xcell15.q) - v(xdut.xarray.xrow5.xcell15.qb)
let flip10a = v(xdut.xarray.xrow10.xcell0.qb) - v(xdut.xarray.xrow10.xcell0.q)
let flip10b = v(xdut.xarray.xrow10.xcell15.qb) - v(xdut.xarray.xrow10.xcell15.q)
meas tran written5a when flip5a=0 rise=1 from=$&line0
meas tran written5b when flip5b=0 rise=1 from=$&line0
meas tran written10a when flip10a=0 rise=1 from=$&line1
meas tran written10b when flip10b=0 rise=1 from=$&line1
let write_time = written5a - line0
if written5b - line0 gt write_time
  let write_time = written5b - line0
end
if written10a - line1 gt write_time
  let write_time = written10a - line1
end
if written10b - line1 gt write_time
  let write_time = written10b - line1
end

* WRITTEN LEVELS
* Each written word is judged one period after the CLK rise of its write, where the next access of
* a back-to-back sequence would begin, by its high node's lowest and its low node's highest level
* over the two cells.
meas tran high5a find v(xdut.xarray.xrow5.xcell0.q) at=$&clock1
meas tran high5b find v(xdut.xarray.xrow5.xcell15.q) at=$&clock1
meas tran low5a find v(xdut.xarray.xrow5.xcell0.qb) at=$&clock1
meas tran low5b find v(xdut.xarray.xrow5.xcell15.qb) at=$&clock1
meas tran clock2 when v(clk_pin)=$&pin rise=3
let next1 = clock1 + 2u
meas tran high10a find v(xdut.xarray.xrow10.xcell0.qb) at=$&next1
meas tran high10b find v(xdut.xarray.xrow10.xcell15.qb) at=$&next1
meas tran low10a find v(xdut.xarray.xrow10.xcell0.q) at=$&next1
meas tran low10b find v(xdut.xarray.xrow10.xcell15.q) at=$&next1
let lowest_high = high5a
let highest_low = low5a
if high5b lt lowest_high
  let lowest_high = high5b
end
if high10a lt lowest_high
  let lowest_high = high10a
end
if high10b lt lowest_high
  let lowest_high = high10b
end
if low5b gt highest_low
  let highest_low = low5b
end
if low10a gt highest_low
  let highest_low = low10a
end
if low10b gt highest_low
  let highest_low = low10b
end
let written_high_pct = lowest_high/v(vdd)[0]*100
let written_low_pct = highest_low/v(vdd)[0]*100

* SPACING
* The time from the CLK rise of each write to the last moment before the reads when a node of
* its two cells lies outside 2% of its rail. A cell still outside at the first read leaves the
* figure at -1.
let top = 0.98*v(vdd)[0]
let bottom = 0.02*v(vdd)[0]
let before = time lt clock2 - 10n
let outside5 = (v(xdut.xarray.xrow5.xcell0.q) lt top) + (v(xdut.xarray.xrow5.xcell15.q) lt top) + (v(xdut.xarray.xrow5.xcell0.qb) gt bottom) + (v(xdut.xarray.xrow5.xcell15.qb) gt bottom)
let outside10 = (v(xdut.xarray.xrow10.xcell0.qb) lt top) + (v(xdut.xarray.xrow10.xcell15.qb) lt top) + (v(xdut.xarray.xrow10.xcell0.q) gt bottom) + (v(xdut.xarray.xrow10.xcell15.q) gt bottom)
let last5 = vecmax(time*(outside5 gt 0)*before)
let last10 = vecmax(time*(outside10 gt 0)*before)
let unfinished = vecmax((outside5 + outside10)*(time gt clock2 - 20n)*before)
if unfinished eq 0
  let spacing_us = (last5 - clock0)*1e6
  if last10 - clock1 gt last5 - clock0
    let spacing_us = (last10 - clock1)*1e6
  end
end

* FIRST PASS: SPLIT TIME
* Cycle 2 reads ones (BLB falls), cycle 3 reads zeros (BL falls). SE fires on the reads only.
meas tran clock3 when v(clk_pin)=$&pin rise=4
meas tran fall2 when v(clk_pin)=$&pin fall=3
meas tran line2 when v(xdut.wl5)=$&half rise=1 from=$&clock2
meas tran line3 when v(xdut.wl10)=$&half rise=1 from=$&clock3
meas tran low2 when v(xdut.wl5)=$&tenth fall=1 from=$&fall2
let ones_a = v(xdut.bl0) - v(xdut.blb0)
let ones_b = v(xdut.bl15) - v(xdut.blb15)
let zeros_a = v(xdut.blb0) - v(xdut.bl0)
let zeros_b = v(xdut.blb15) - v(xdut.bl15)
meas tran split2a when ones_a=$&split_level rise=1 from=$&line2
meas tran split2b when ones_b=$&split_level rise=1 from=$&line2
meas tran split3a when zeros_a=$&split_level rise=1 from=$&line3
meas tran split3b when zeros_b=$&split_level rise=1 from=$&line3
let start2 = clock2
let start3 = clock3
let split2 = split2a
if split2b gt split2
  let split2 = split2b
end
let split3 = split3a
if split3b gt split3
  let split3 = split3b
end
let clock_to_split = split2 - clock2
if split3 - clock3 gt clock_to_split
  let clock_to_split = split3 - clock3
end
let clock_to_line = line2 - clock2
if line3 - clock3 gt clock_to_line
  let clock_to_line = line3 - clock3
end
let line_to_split = split2 - line2
if split3 - line3 gt line_to_split
  let line_to_split = split3 - line3
end

* WORDLINE LEVEL AND FALL
* The selected line's lowest level from 100 ns after its rise until the split is reached, or
* from halfway to the split where it is reached sooner.
let settle = line2 + 100n
if split2 - line2 lt 200n
  let settle = line2 + 0.5*(split2 - line2)
end
meas tran level2 min v(xdut.wl5) from=$&settle to=$&split2
let wl_level_pct = level2/v(vdd)[0]*100
let wl_fall_ns = (low2 - fall2)*1e9
let write_ns = write_time*1e9

* SECOND PASS: SENSE AT THE SPLIT
let timing = clock_to_split
alterparam se_delay = $&timing
reset
tran 2n 106u 0 1u
let half = 0.5*v(vdd)[0]
let ninety = 0.9*v(vio)[0]
let tenth = 0.1*v(vio)[0]
meas tran rise2 when v(xdut.wl5)=$&half rise=1 from=$&start2
meas tran rise3 when v(xdut.wl10)=$&half rise=1 from=$&start3
meas tran ones2 when v(q0)=$&ninety rise=1 from=$&rise2
meas tran ones2b when v(q15)=$&ninety rise=1 from=$&rise2
meas tran zeros3 when v(q0)=$&tenth fall=1 from=$&rise3
meas tran zeros3b when v(q15)=$&tenth fall=1 from=$&rise3
let access = ones2 - rise2
if ones2b - rise2 gt access
  let access = ones2b - rise2
end
if zeros3 - rise3 gt access
  let access = zeros3 - rise3
end
if zeros3b - rise3 gt access
  let access = zeros3b - rise3
end
let tacc_ns = access*1e9
let split_ns = line_to_split*1e9
let clk_wl_ns = clock_to_line*1e9
let se_ns = timing*1e9
echo "tacc_ns = $&tacc_ns"
echo "split_ns = $&split_ns"
echo "clk_wl_ns = $&clk_wl_ns"
echo "se_ns = $&se_ns"
echo "wl_fall_ns = $&wl_fall_ns"
echo "wl_level_pct = $&wl_level_pct"
echo "write_ns = $&write_ns"
echo "written_high_pct = $&written_high_pct"
echo "written_low_pct = $&written_low_pct"
echo "spacing_us = $&spacing_us"
rusage totcputime
.endc
.end
