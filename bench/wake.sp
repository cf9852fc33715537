Wake-up bench of the 16x16 macro: header on from the decayed state of a long sleep, then one read of word 6 at a fixed delay
.include $ROOT/spice/sram_array.spice
.include $ROOT/spice/sram16x16.spice
.include $ROOT/bench/macro.spice

* SENSE TIMING
.param se_delay = 600n
.param high = 1.4u
.param vio = 1.8
.param t_wake = 100n
* FIRST READ
* The system raises CLK a fixed read_delay after SLEEP falls, the same at every corner. In a run
* at tt the header brought VVDD within 1% of VDD 74 ns after header on and CLAMP, which holds the
* wordlines low, under 10% of VDD at 96 ns, so the first read comes at 100 ns.
.param read_delay = 100n
.param t_read = {t_wake + read_delay}
.param t_stop = {t_read + 1.5u}
.csparam t_wake = {t_wake}
.csparam t_read = {t_read}
.csparam t_stop = {t_stop}

* SUPPLIES
vdd vdd 0 {vdd}
vio vio 0 {vio}

* SYSTEM LOGIC ON VIO
* Word 6 is addressed throughout (A1 and A2 high), and WE and D stay low.
vsleep sleep_src 0 pwl(0 {vio} {t_wake} {vio} {t_wake + 2n} 0)
vclk clk_src 0 pwl(0 0 {t_read} 0 {t_read + 2n} {vio} {t_read + high} {vio} {t_read + high + 2n} 0)
vse se_src 0 pwl(0 0 {t_read + se_delay} 0 {t_read + se_delay + 2n} {vio} {t_read + high - 20n} {vio} {t_read + high - 18n} 0)
vwe we_src 0 0
va0 a0_src 0 0
va1 a1_src 0 {vio}
va2 a2_src 0 {vio}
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

* HEADER ALONE, ON
xprobe vdd probe_vvdd 0 probe_clamp 0 header
vprobe probe_vvdd 0 0

* DECAYED SLEEP STATE
* Every node behind the header starts at 0 V, and the cells hold the stored words
* (tests/cases/stored_words.ic, written by bench/vectors.py). The operating point settles the rest.
.ic v(xdut.vvdd)=0
.include $ROOT/tests/cases/stored_words.ic

.control
set num_threads=1
option klu
save vdd vio i(vprobe) q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 xdut.wl0 xdut.wl1 xdut.wl2 xdut.wl3 xdut.wl4 xdut.wl5 xdut.wl6 xdut.wl7 xdut.wl8 xdut.wl9 xdut.wl10 xdut.wl11 xdut.wl12 xdut.wl13 xdut.wl14 xdut.wl15 xdut.vvdd xdut.clamp
compose expected values 0 0 1 1 1 0 1 0 0 1 0 1 1 0 0 1
tran 1n $&t_stop 0 2n
let wake = t_wake
let read = t_read
let half = 0.5*v(vio)[0]
* Q is valid after the last time point, at or after the read, at which any bit is wrong.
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
let peak = 0
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let wl_high = vecmax(v(xdut.wl$row)*(time lt read))
  if wl_high gt peak
    let peak = wl_high
  end
end

* HEADER RECOVERY AT THE READ (printed as text, not judged)
let vdd0 = v(vdd)[0]
let before = time lt read
let at_read = floor(mean(before)*length(time) + 0.5) - 1
let vvdd_ns = (vecmax(time*(v(xdut.vvdd) lt 0.99*vdd0)*before) - wake)*1e9
let clamp_ns = (vecmax(time*(v(xdut.clamp) gt 0.1*vdd0)*before) - wake)*1e9
let vvdd_read_mv = v(xdut.vvdd)[at_read]*1000
let clamp_read_mv = v(xdut.clamp)[at_read]*1000
echo "recovery: at the read VVDD is $&vvdd_read_mv mV and CLAMP $&clamp_read_mv mV"
if v(xdut.vvdd)[at_read] ge 0.99*vdd0
  echo "recovery: VVDD within 1% of VDD from $&vvdd_ns ns after header on"
else
  echo "recovery: VVDD not within 1% of VDD by the read"
end
if v(xdut.clamp)[at_read] le 0.1*vdd0
  echo "recovery: CLAMP under 10% of VDD from $&clamp_ns ns after header on"
else
  echo "recovery: CLAMP not under 10% of VDD by the read"
end

let header_on_ua = i(vprobe)[length(time) - 1]*1e6
let wl_peak_mv = peak*1000
echo "header_on_ua = $&header_on_ua"
echo "wl_peak_mv = $&wl_peak_mv"
echo "wrong_bits = $&wrong"
if wrong gt 0
  echo "no twake_ns: $&wrong Q bits wrong at the end of the run"
else
  if settled lt read
    echo "no twake_ns: Q held the word before the read"
  else
    let twake_ns = (settled - wake)*1e9
    echo "twake_ns = $&twake_ns"
  end
end
rusage totcputime
.endc
.end
