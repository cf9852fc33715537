Wake-up bench of the 16x16 macro: header on from the decayed state of a long sleep, one read of word 6, moved earlier by bisection
.include $ROOT/spice/sram_array.spice
.include $ROOT/spice/sram16x16.spice
.include $ROOT/bench/macro.spice

* SENSE TIMING
.param se_delay = 600n
.param high = 1.4u
.param vio = 1.8
.param t_wake = 100n
.param t_read = 3.1u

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
save vdd vio i(vprobe) q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 xdut.wl0 xdut.wl1 xdut.wl2 xdut.wl3 xdut.wl4 xdut.wl5 xdut.wl6 xdut.wl7 xdut.wl8 xdut.wl9 xdut.wl10 xdut.wl11 xdut.wl12 xdut.wl13 xdut.wl14 xdut.wl15
compose expected values 0 0 1 1 1 0 1 0 0 1 0 1 1 0 0 1
* Loop state lives in the const plot, declared before the first analysis, so it survives each new run.
let wake = 100n
let valid = 0
let read = 0
let stop = 0
let settled = 0
let wrong = 0
let earliest = 0
let latest = 2u
let when = 1u
let found = 0
let peak = 0
let trial = 0
* The first read comes 1 us after header on, and 2 us only if that one fails. The search ends
* once the earliest passing read is bracketed within 62.5 ns.
while trial lt 6
  let read = wake + when
  let stop = read + 1.5u
  alterparam t_read = $&read
  reset
  tran 1n $&stop 0 2n
  let half = 0.5*v(vio)[0]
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
  if latest - earliest lt 70n
    break
  end
  if found eq 0
    let when = latest
  else
    let when = (earliest + latest)/2
  end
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
rusage totcputime
.endc
.end
