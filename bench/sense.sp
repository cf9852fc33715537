Sense amplifier and level shifter on one column at a set bitline split
.param vdd = 0.45
.param vio = 1.8
.param split = 0.02
.param period = 1.2u
.options klu

* SPLIT
* A positive split leaves BL above BLB, which reads as Q = 1. The first cycle reads the
* split as given and the second its inverse, so Q must rise and then fall.
.param drop_bl = {0.5*(abs(split) - split)}
.param drop_blb = {0.5*(abs(split) + split)}

* SUPPLIES
vdd vdd 0 {vdd}
vvdd vvdd 0 {vdd}
vio vio 0 {vio}
vio_sys vio_sys 0 {vio}
vio_clamp vio_clamp 0 {vio}
vss vss 0 0

* COLUMN
* Sixteen cells with every wordline low, so the split set at the precharge stays put.
vwl wl 0 0
xcell0 bl blb wl vdd vss bitcell
xcell1 bl blb wl vdd vss bitcell
xcell2 bl blb wl vdd vss bitcell
xcell3 bl blb wl vdd vss bitcell
xcell4 bl blb wl vdd vss bitcell
xcell5 bl blb wl vdd vss bitcell
xcell6 bl blb wl vdd vss bitcell
xcell7 bl blb wl vdd vss bitcell
xcell8 bl blb wl vdd vss bitcell
xcell9 bl blb wl vdd vss bitcell
xcell10 bl blb wl vdd vss bitcell
xcell11 bl blb wl vdd vss bitcell
xcell12 bl blb wl vdd vss bitcell
xcell13 bl blb wl vdd vss bitcell
xcell14 bl blb wl vdd vss bitcell
xcell15 bl blb wl vdd vss bitcell
cwire_bl bl vss 10f $ 60 um of metal 1, as in sram_array
cwire_blb blb vss 10f
cperiph_bl bl vss 6f $ precharge and write driver drains
cperiph_blb blb vss 6f

* SPLIT SOURCES
* Each bitline is precharged through a PMOS from its own reference, at the VIO swing of the CLK pin.
vref_bl ref_bl 0 pwl(0 {vdd - drop_bl} {period + 20n} {vdd - drop_bl} {period + 21n} {vdd - drop_blb})
vref_blb ref_blb 0 pwl(0 {vdd - drop_blb} {period + 20n} {vdd - drop_blb} {period + 21n} {vdd - drop_bl})
vpre pre_src 0 pwl(0 0 150n 0 152n {vio} {period} {vio} {period + 2n} 0 {period + 150n} 0 {period + 152n} {vio})
xbuf_pre pre_src vss vss vio_sys vio_sys pre_n sky130_fd_sc_hd__buf_2
xpre_bl bl pre_n ref_bl vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpre_blb blb pre_n ref_blb vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SENSE ENABLE
* SAE is the SE pin itself, from a kit buffer on VIO. The other 15 columns' amplifiers load it
* with their SAE pins, 19.5 to 21.4 fF each (sae_cin_ff at the cold corners and ff_hot), which a
* capacitor stands for, since 15 amplifiers tripled the time of every run.
vse se_src 0 pwl(0 0 170n 0 172n {vio} 770n {vio} 772n 0 {period + 170n} 0 {period + 172n} {vio} {period + 770n} {vio} {period + 772n} 0)
xbuf_se se_src vss vss vio_sys vio_sys sae sky130_fd_sc_hd__buf_2
csae_others sae vss 320f

* CLAMP
* CLAMP starts high, as the header holds it through wake-up, which resets the latch to Q = 0.
vclamp clamp_in 0 pwl(0 0 20n 0 22n {vdd})
xclamp_n clamp clamp_in vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ the header's two W 16 NMOS in series
xclamp_p clamp clamp_in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* UNDER TEST
xsense bl blb sae clamp q_sense vio vvdd vss sense_amp
xshift q_sense clamp q vio vdd vss level_shifter
xload q vss vss vio_sys vio_sys q_load sky130_fd_sc_hd__inv_1

* INPUT LOAD
* A second sense amplifier, idle, whose BL steps by 10 mV and then whose SAE rises to VIO, for the charge at each pin.
vprobe_vvdd probe_vvdd 0 {vdd}
vprobe_bl probe_bl 0 pwl(0 {vdd - 0.01} 100n {vdd - 0.01} 101n {vdd})
vprobe_sae probe_sae 0 pwl(0 0 200n 0 202n {vio})
xprobe probe_bl vdd probe_sae vss probe_q vio probe_vvdd vss sense_amp

* CLAMP TEST
* A second level shifter holds Q = 1, then CLAMP rises and IN sweeps its whole range.
vtest_in test_in 0 pwl(0 {vdd} 300n {vdd} 1000n 0 1700n {vdd})
vtest_clamp test_clamp 0 pwl(0 0 100n 0 102n {vdd})
xtest test_in test_clamp test_q vio_clamp vdd vss level_shifter
xtest_load test_q vss vss vio_sys vio_sys test_q_load sky130_fd_sc_hd__inv_1

* CELL STATES
.ic v(xcell0.q)=0 v(xcell0.qb)={vdd} v(xcell1.q)={vdd} v(xcell1.qb)=0
.ic v(xcell2.q)=0 v(xcell2.qb)={vdd} v(xcell3.q)={vdd} v(xcell3.qb)=0
.ic v(xcell4.q)=0 v(xcell4.qb)={vdd} v(xcell5.q)={vdd} v(xcell5.qb)=0
.ic v(xcell6.q)=0 v(xcell6.qb)={vdd} v(xcell7.q)={vdd} v(xcell7.qb)=0
.ic v(xcell8.q)=0 v(xcell8.qb)={vdd} v(xcell9.q)={vdd} v(xcell9.qb)=0
.ic v(xcell10.q)=0 v(xcell10.qb)={vdd} v(xcell11.q)={vdd} v(xcell11.qb)=0
.ic v(xcell12.q)=0 v(xcell12.qb)={vdd} v(xcell13.q)={vdd} v(xcell13.qb)=0
.ic v(xcell14.q)=0 v(xcell14.qb)={vdd} v(xcell15.q)={vdd} v(xcell15.qb)=0

.control
set num_threads=1
save bl blb sae q q_sense i(vio) i(vvdd) i(vprobe_bl) i(vprobe_sae) test_q
let sense_split = 0.02
let low = -0.02
let high = 0.02
let mid = 0
let offset_mv = 0

* OFFSET SEARCH
* First cycle only. Q = 1 at its end means the split beat the offset.
repeat 6
  let mid = 0.5*(low + high)
  alterparam split = $&mid
  reset
  tran 0.5n 770n
  meas tran decided find v(q_sense) at=765n
  if decided gt 0.5*v(vdd)[0]
    let high = mid
  else
    let low = mid
  end
end
let offset_mv = 500*(low + high)

* READ AT THE SENSE SPLIT
alterparam split = $&sense_split
reset
tran 0.5n 2.4u
let half = 0.5*v(vdd)[0]
let half_io = 0.5*v(vio_sys)[0]
meas tran sae_one when v(sae)=$&half_io rise=1
meas tran sae_zero when v(sae)=$&half_io rise=2
meas tran q_one when v(q)=$&half_io rise=1 from=$&sae_one
meas tran q_zero when v(q)=$&half_io fall=1 from=$&sae_zero
meas tran end_one find v(q) at=765n
meas tran end_zero find v(q) at=1965n
let errors = 0
if end_one lt half_io
  let errors = errors + 1
end
if end_zero gt half_io
  let errors = errors + 1
end
let sense_ns = 1e9*(q_one - sae_one)
if q_zero - sae_zero gt q_one - sae_one
  let sense_ns = 1e9*(q_zero - sae_zero)
end

* BITLINE DISTURBANCE
* From after the precharge has let go to the end of each access phase.
meas tran bl_ref1 find v(bl) at=165n
meas tran blb_ref1 find v(blb) at=165n
meas tran bl_max1 max v(bl) from=165n to=1195n
meas tran bl_min1 min v(bl) from=165n to=1195n
meas tran blb_max1 max v(blb) from=165n to=1195n
meas tran blb_min1 min v(blb) from=165n to=1195n
meas tran bl_ref2 find v(bl) at=1365n
meas tran blb_ref2 find v(blb) at=1365n
meas tran bl_max2 max v(bl) from=1365n to=2395n
meas tran bl_min2 min v(bl) from=1365n to=2395n
meas tran blb_max2 max v(blb) from=1365n to=2395n
meas tran blb_min2 min v(blb) from=1365n to=2395n
let kicks = vector(8)
let kicks[0] = bl_max1 - bl_ref1
let kicks[1] = bl_ref1 - bl_min1
let kicks[2] = blb_max1 - blb_ref1
let kicks[3] = blb_ref1 - blb_min1
let kicks[4] = bl_max2 - bl_ref2
let kicks[5] = bl_ref2 - bl_min2
let kicks[6] = blb_max2 - blb_ref2
let kicks[7] = blb_ref2 - blb_min2
let kick_mv = 1000*vecmax(kicks)
let diff = v(bl) - v(blb)
meas tran diff_ref1 find diff at=165n
meas tran diff_max1 max diff from=165n to=1195n
meas tran diff_min1 min diff from=165n to=1195n
meas tran diff_ref2 find diff at=1365n
meas tran diff_max2 max diff from=1365n to=2395n
meas tran diff_min2 min diff from=1365n to=2395n
let dkicks = vector(4)
let dkicks[0] = diff_max1 - diff_ref1
let dkicks[1] = diff_ref1 - diff_min1
let dkicks[2] = diff_max2 - diff_ref2
let dkicks[3] = diff_ref2 - diff_min2
let kick_diff_mv = 1000*vecmax(dkicks)

* STATIC CURRENTS
* The level shifter and the sense amplifier's decision nodes from VIO with Q = 1 and Q = 0, and the
* sense amplifier from VVDD with SAE low.
meas tran io_one avg i(vio) from=740n to=765n
meas tran io_zero avg i(vio) from=1940n to=1965n
let shifter_one_na = -1e9*io_one
let shifter_zero_na = -1e9*io_zero
meas tran vvdd_idle avg i(vvdd) from=1300n to=1340n
let sense_leak_na = -1e9*vvdd_idle

* PIN LOADS
meas tran bl_charge integ i(vprobe_bl) from=95n to=160n
meas tran sae_charge integ i(vprobe_sae) from=195n to=260n
meas tran bl_dc avg i(vprobe_bl) from=150n to=160n
meas tran sae_dc avg i(vprobe_sae) from=250n to=260n
let cin_ff = -1e15*(bl_charge - 65n*bl_dc)/0.01
let sae_cin_ff = -1e15*(sae_charge - 65n*sae_dc)/v(vio_sys)[0]

* CLAMP
meas tran clamp_before find v(test_q) at=95n
meas tran clamp_max max v(test_q) from=200n to=2395n
let clamp_q_mv = 1000*clamp_max
let clamp_set_v = clamp_before

echo "offset_mv = $&offset_mv"
echo "errors = $&errors"
echo "sense_ns = $&sense_ns"
echo "kick_mv = $&kick_mv"
echo "kick_diff_mv = $&kick_diff_mv"
echo "cin_ff = $&cin_ff"
echo "sae_cin_ff = $&sae_cin_ff"
echo "shifter_one_na = $&shifter_one_na"
echo "shifter_zero_na = $&shifter_zero_na"
echo "sense_leak_na = $&sense_leak_na"
echo "clamp_q_mv = $&clamp_q_mv"
echo "clamp_set_v = $&clamp_set_v"
.endc
.end
