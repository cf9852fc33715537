* One column of sixteen bitcells, read current against bitline leakage
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.include ../spice/bitcell.spice
.param vdd=0.55

* SUPPLY AND BITLINES
* Both bitlines are held at VDD, so each source carries the current of its bitline.
vdd vdd 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}

* WORDLINES, ROW 0 SELECTED
vwl0 wl0 0 {vdd}
vwl1 wl1 0 0
vwl2 wl2 0 0
vwl3 wl3 0 0
vwl4 wl4 0 0
vwl5 wl5 0 0
vwl6 wl6 0 0
vwl7 wl7 0 0
vwl8 wl8 0 0
vwl9 wl9 0 0
vwl10 wl10 0 0
vwl11 wl11 0 0
vwl12 wl12 0 0
vwl13 wl13 0 0
vwl14 wl14 0 0
vwl15 wl15 0 0

* COLUMN
xcell0 bl blb wl0 vdd 0 bitcell
xcell1 bl blb wl1 vdd 0 bitcell
xcell2 bl blb wl2 vdd 0 bitcell
xcell3 bl blb wl3 vdd 0 bitcell
xcell4 bl blb wl4 vdd 0 bitcell
xcell5 bl blb wl5 vdd 0 bitcell
xcell6 bl blb wl6 vdd 0 bitcell
xcell7 bl blb wl7 vdd 0 bitcell
xcell8 bl blb wl8 vdd 0 bitcell
xcell9 bl blb wl9 vdd 0 bitcell
xcell10 bl blb wl10 vdd 0 bitcell
xcell11 bl blb wl11 vdd 0 bitcell
xcell12 bl blb wl12 vdd 0 bitcell
xcell13 bl blb wl13 vdd 0 bitcell
xcell14 bl blb wl14 vdd 0 bitcell
xcell15 bl blb wl15 vdd 0 bitcell

* STATES
* Row 0 holds 0 and discharges BL. The fifteen other rows hold 1, so their 0 nodes sit on BLB
* and leak from it, working against the read.
.ic v(xcell0.q)=0 v(xcell0.qb)={vdd}
.ic v(xcell1.q)={vdd} v(xcell1.qb)=0
.ic v(xcell2.q)={vdd} v(xcell2.qb)=0
.ic v(xcell3.q)={vdd} v(xcell3.qb)=0
.ic v(xcell4.q)={vdd} v(xcell4.qb)=0
.ic v(xcell5.q)={vdd} v(xcell5.qb)=0
.ic v(xcell6.q)={vdd} v(xcell6.qb)=0
.ic v(xcell7.q)={vdd} v(xcell7.qb)=0
.ic v(xcell8.q)={vdd} v(xcell8.qb)=0
.ic v(xcell9.q)={vdd} v(xcell9.qb)=0
.ic v(xcell10.q)={vdd} v(xcell10.qb)=0
.ic v(xcell11.q)={vdd} v(xcell11.qb)=0
.ic v(xcell12.q)={vdd} v(xcell12.qb)=0
.ic v(xcell13.q)={vdd} v(xcell13.qb)=0
.ic v(xcell14.q)={vdd} v(xcell14.qb)=0
.ic v(xcell15.q)={vdd} v(xcell15.qb)=0

.control
set num_threads=1
save i(vbl) i(vblb)
tran 10n 2u
meas tran ibl avg i(vbl) from=1u to=2u
meas tran iblb avg i(vblb) from=1u to=2u
let iread_na = -ibl*1e9
let ileak_na = -iblb*1e9
let read_to_leak = ibl/iblb
print iread_na ileak_na read_to_leak
.endc
.end
