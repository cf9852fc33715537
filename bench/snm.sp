* Butterfly curves and write trip of one bitcell
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bitcell.spice
.param vdd=0.45
.param gforce=1

* SUPPLY, BITLINES AND WORDLINE
* BL and WL are fractions of vdd set from .control, so that one sweep from 0 to 1 fits every corner.
vdd vdd 0 {vdd}
bbl bl 0 v=v(bitline)*{vdd}
vbitline bitline 0 dc 1
vblb blb 0 {vdd}
bwl wl 0 v=v(wordline)*{vdd}
vwordline wordline 0 dc 1

xcell bl blb wl vdd 0 bitcell

* LOOP BREAKING
* Each node is forced through 1 S, which holds it within a microvolt of the sweep. A zero enable
* switches the element off exactly, so the free node carries no current at all from it.
vsweep sweep 0 dc 0
vforceq forceq 0 dc 1
vforceqb forceqb 0 dc 0
bforceq 0 xcell.q i=v(forceq)*{gforce}*(v(sweep)*{vdd}-v(xcell.q))
bforceqb 0 xcell.qb i=v(forceqb)*{gforce}*(v(sweep)*{vdd}-v(xcell.qb))

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(bl) v(xcell.q) v(xcell.qb)

* READ, WORDLINE AND BOTH BITLINES AT VDD
dc vsweep 0 1 0.005
wrdata read_q.dat v(xcell.q) v(xcell.qb)
alter vforceq dc=0
alter vforceqb dc=1
dc vsweep 0 1 0.005
wrdata read_qb.dat v(xcell.q) v(xcell.qb)

* HOLD, WORDLINE LOW
alter vwordline dc=0
dc vsweep 0 1 0.005
wrdata hold_qb.dat v(xcell.q) v(xcell.qb)
alter vforceq dc=1
alter vforceqb dc=0
dc vsweep 0 1 0.005
wrdata hold_q.dat v(xcell.q) v(xcell.qb)

* WRITE, BOTH CURVES AT EACH BL LEVEL FROM VDD DOWN TO 0
alter vwordline dc=1
dc vsweep 0 1 0.01 vbitline 1 0 -0.02
wrdata write_q.dat v(bl) v(xcell.q) v(xcell.qb)
alter vforceq dc=0
alter vforceqb dc=1
dc vsweep 0 1 0.01 vbitline 1 0 -0.02
wrdata write_qb.dat v(bl) v(xcell.q) v(xcell.qb)
.endc
.end
