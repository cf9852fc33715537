Restore of one bitcell after a write from the opposite state
.param vio = 1.8
.param clock_rise = 200n
.param clock_fall = 1.6u
.param line_rise = 30n

* SUPPLIES
vdd vdd 0 {vdd}
vio vio 0 {vio}

* PINS
* CLK is high for the 1.4 us access phase and stays low afterwards, so the precharge
* holds both bitlines at VDD for the whole restore.
vclk clk 0 pwl(0 0 {clock_rise} 0 {clock_rise + 10n} {vio} {clock_fall} {vio} {clock_fall + 10n} 0)
vwe we 0 {vio}
vd d 0 {vio}
vlatch latch 0 pwl(0 {vdd} {clock_rise} {vdd} {clock_rise + 10n} 0 {clock_fall} 0 {clock_fall + 10n} {vdd})

* WORDLINE
* The wordline starts 10 ns after CLK and falls with it, as the decoder does.
vwl wl 0 pwl(0 0 {clock_rise + 10n} 0 {clock_rise + 10n + line_rise} {vdd} {clock_fall} {vdd} {clock_fall + 10n} 0)

* COLUMN
* The header is taken as on, so VVDD is VDD.
xwrite bl blb d latch clk we vdd vdd 0 write_driver
xprecharge bl blb clk vdd precharge
xcell bl blb wl vdd 0 bitcell
* Bitline load of the whole column
cbl bl 0 116f
cblb blb 0 116f

* STEP CONTROL
* A pulse train with a corner every few ns until past the wordline fall holds the time step fine
* through the write, while the 200 ns step limit serves the slow restore.
vpace pace 0 pulse(0 1 0 4n 4n 1n 10n 190)
rpace pace 0 1meg

* OPPOSITE STATE
* D = 1 pulls BLB low, so Q is the node that the pull-up must restore.
.ic v(xcell.q)=0 v(xcell.qb)={vdd} v(bl)={vdd} v(blb)={vdd}

.control
set num_threads=1
save vdd wl xcell.q xcell.qb
tran 1n 2m 0 200n
let half = 0.5*v(vdd)[0]
let high_level = 0.98*v(vdd)[0]
let low_level = 0.02*v(vdd)[0]
let last = length(time) - 1

* MEASURES
meas tran line_up when v(wl)=$&half rise=1
meas tran line_down when v(wl)=$&half fall=1
meas tran flip when v(xcell.q)=v(xcell.qb) cross=1
meas tran high_at_fall find v(xcell.q) at=$&line_down
meas tran high_done when v(xcell.q)=$&high_level rise=last
meas tran low_done when v(xcell.qb)=$&low_level fall=last

* FIGURES
* A last crossing counts only if the node is still past its level at the end of the run.
* Otherwise nothing is printed and the row fails as unmeasured.
let flip_ns = (flip - line_up)*1e9
let high_fall_pct = 100*high_at_fall/v(vdd)[0]
let high_end_pct = 100*v(xcell.q)[last]/v(vdd)[0]
let low_end_pct = 100*v(xcell.qb)[last]/v(vdd)[0]
print flip_ns high_fall_pct high_end_pct low_end_pct
if v(xcell.q)[last] ge high_level
  if v(xcell.qb)[last] le low_level
    let restore_end = high_done
    if low_done gt high_done
      let restore_end = low_done
    end
    let restore_us = (restore_end - line_up)*1e6
    print restore_us
  end
end
.endc
.end
