Hold bench of the 16x16 macro: unselected wordlines and predecode lines through two writes, the spacing and two reads
.include $ROOT/spice/sram_array.spice
.include $ROOT/spice/sram16x16.spice
.include $ROOT/bench/macro.spice

* SENSE TIMING
.param se_delay = 600n
.param period = 2u
.param high = 1.4u
.param start = 2u
.param vio = 1.8

* SUPPLIES
vdd vdd 0 {vdd}
vio vio 0 {vio}

* SYSTEM LOGIC ON VIO
* The access bench's sequence, written by bench/vectors.py.
.include $ROOT/tests/cases/access_sources.spice

* SE ON READS ONLY
vsense sense 0 pulse(0 {vio} {start + se_delay} 10n 10n {high - se_delay - 20n} {period})
xse sense read_src 0 0 vio vio se_src sky130_fd_sc_hd__and2_1

.control
set num_threads=1
option klu
save vdd vio clk_pin xdut.wl0 xdut.wl1 xdut.wl2 xdut.wl3 xdut.wl4 xdut.wl5 xdut.wl6 xdut.wl7 xdut.wl8 xdut.wl9 xdut.wl10 xdut.wl11 xdut.wl12 xdut.wl13 xdut.wl14 xdut.wl15 xdut.xdecoder.low0 xdut.xdecoder.low1 xdut.xdecoder.low2 xdut.xdecoder.low3 xdut.xdecoder.high0 xdut.xdecoder.high1 xdut.xdecoder.high2 xdut.xdecoder.high3
tran 5n 106u 0 50n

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
let awake = time ge 2u
let wl_unselected_mv = vecmax(second*awake)*1000

* UNSELECTED PREDECODE LINES
* One line of each group of four is selected, so again the second highest is the worst. Only the
* access phase counts, since the lines pass through each other while the address changes with CLK low.
let access = v(clk_pin) gt 0.5*v(vio)[0]
let predecode_pct = 0
foreach group low high
  let first = 0*v(xdut.wl0)
  let second = 0*v(xdut.wl0)
  foreach index 0 1 2 3
    let line = v(xdut.xdecoder.$group$index)
    let lower = (first + line - abs(first - line))/2
    let second = (second + lower + abs(second - lower))/2
    let first = (first + line + abs(first - line))/2
  end
  let highest = vecmax(second*access)/v(vio)[0]*100
  if highest gt predecode_pct
    let predecode_pct = highest
  end
end
echo "wl_unselected_mv = $&wl_unselected_mv"
echo "predecode_pct = $&predecode_pct"
.endc
.end
