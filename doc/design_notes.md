# Design notes

Each note gives what failed, its cause and the fix. The runs named are `signoff sim signoff/sram16x16.toml BENCH --corner CORNER` unless another command is given.

## Kit cells do not switch at 0.45 V

- Failed: a sky130_fd_sc_hd__inv_4 on 0.45 V took 2.5 us to rise into 20 fF at tt and never rose at sf_cold (scratch run of the kit cell alone).
- Cause: the kit's pull-ups are pfet_01v8_hvt, which carry a few pA per um at 0.45 V (doc/device_currents.md, from `make device-currents`).
- Fix: the system logic that drives the macro runs on VIO (1.8 V), and every macro input ends on a gate. The benches drive the macro through kit buffers on VIO.

## The header can't be a pfet_01v8 or pfet_01v8_hvt

- Failed: the wake and sleep budgets can't be met together by any width. A pfet_01v8 at L = 0.5 um carries 0.2 pA per um at sf_cold, and an lvt header whose gate swings to VDD has an on/off ratio of 1 to 3 between sf_cold and ff_hot at 0.55 V (`make device-currents`).
- Cause: in weak inversion the ratio between the corners is set by the threshold spread and the temperature, not the width.
- Fix: an lvt header whose gate is SLEEP at the VIO swing. In sleep its gate is 1.25 V beyond cut-off and it leaks 19 fA per um at ff_hot.

## Latched address nets shorted to the address pins

- Failed: the first power run at tt (0.5 V) drew 132 uA, and VVDD sat at 0.71 V, above VDD.
- Cause: the decoder named its latched address nets a0 to a3, which SPICE reads as the ports A0 to A3. Each latch output inverter fought the 1.8 V input buffer and pumped VVDD through its PMOS drain.
- Fix: the latched nets are address0 to address3 and their complements.

## SAE was swallowed at 0.40 V

- Failed: the pattern at tt and 0.40 V read 272 wrong bits of 768, and SAE never rose.
- Cause: SAE was the AND of SE and CLK, and the SE pulse ended at CLK fall. At 0.40 V the 50 ns pulse did not pass the three gates behind it.
- Fix: SAE follows SE through two inverters, and the system holds SE from the sense time to 95% of the cycle, well into the precharge phase. Late latches at the cold corners then complete too.

## Precharge leakage into a read, and power

- Failed: the precharge devices (pfet_01v8_lvt W = 16, L = 0.5) loaded PRE_N with 0.77 pF and leaked about 1.7 nA into a read at fs_cold, close to the cell's read current. Power at tt, 0.5 V was 1.25 uW.
- Cause: an lvt PMOS gated at VDD has an on-current at sf_cold only 25 to 40 times its off-current at fs_cold.
- Fix: the precharge PMOS are gated by the CLK pin at the VIO swing, which cuts them off hard during an access, so they can be W = 1, L = 0.35.

## Precharge fought the write driver

- Failed: with the precharge on CLK, power at tt, 0.5 V rose to 2.76 uW. VDD drew 12 uA on average in the precharge phase after a write.
- Cause: the precharge turned on at CLK fall, while WDEN was still high, and each column's precharge fought its write driver for about 100 ns.
- Fix: the write driver's pull-down stack ends in a footer NMOS gated by the CLK pin, so the pull-down stops at the same edge. Power fell to 2.0 uW.

## Select gates switched 4 pF per data change

- Failed: power at tt, 0.5 V was still 2.0 uW. A split of the supplies in a scratch copy of the power run gave 2.4 uA into VVDD and 1.4 uA into the precharge.
- Cause: the write driver's data select devices were W = 8, L = 2 (16 um2 of gate each), and every change of D switched 32 of them.
- Fix: the select devices are W = 6, L = 0.5.

## StrongARM sense latch failed at the cold corners

- Failed: in a scratch column bench the StrongARM latch read wrongly at ss_cold.
- Cause: at 0.45 V and 0 C its internal nodes move so slowly that the coupling from SAE and the cross-coupled pair corrupted the decision before the latch turned over.
- Fix: an integrating input stage whose two nodes fall at rates set by BL and BLB, a cross-coupled NOR pair that keeps whichever fell first, and a set-reset latch. Its offset sigma at tt is 4.7 mV (30 fixed-seed samples).

## No cell writes within the access phase at fs_cold

- Failed: in the sweep of cell L (`make sweep-l`) no row flips within 500 ns at fs_cold. The fastest flips after 1265 ns, and the chosen cell needs about 2 us.
- Cause: sf needs strong pull-ups for read SNM and fs weak ones for writing, and the pfet-to-nfet strength ratio swings by about 180 times between them. The node capacitance grows with the pass width, so widening does not help.
- Fix: none yet. The pattern and retention rows are open at fs_cold and ss_cold. The next step is a longer access phase at the cold corners or a write assist, which needs a review of its own.

## Sixteen cells load a bitline with 86 fF

- Failed: the bitline reaches a 20 mV split 234 ns after the wordline at fs_cold, before any sense delay, against the 200 ns access row.
- Cause: each cell adds about 5.4 fF of pass junction and overlap, and the read current and this load both grow with the pass width.
- Fix: none yet. The access row is open.

## The wordline rose 354 ns after CLK at tt

- Failed: the access bench at tt measured 354 ns from CLK rise to wordline rise.
- Cause: WLEN still waited behind a two-inverter delay meant for the old precharge, and each NAND3 drove the 22 um wordline driver directly through its three-high NMOS stack.
- Fix: WLEN comes straight from the clock input, and two inverters buffer each NAND3 before the driver. That was the first cut's decoder. The decoder rebuilt on the CLK pin has no WLEN and drives each wordline driver straight from its NAND3 (see "Every row edge at VVDD strength").

## Power over its limit: three attempts

The power row (at most 1 uW at tt, 0.5 V, 1 MHz) is not met. Each attempt is a power run at tt.

| Attempt | Change | Power |
|---|---|---|
| 1 | precharge gated by the CLK pin, write driver footer on CLK | 2.00 uW |
| 2 | data select devices of the write driver cut from 16 to 3 um2 of gate | 1.85 uW |
| 3 | SE raised on reads only, chosen cell, buffered wordline path | 1.87 uW |
| 4 | this cut: level shifters on VIO, new write driver and sense amplifier, WE in the footer (whole run of commit b66ecf8) | 2.46 uW, of which 2.0 uW from VDD (4.0 uA) and 0.46 uW from VIO (253 nA) |

A split of the supplies in a scratch copy of the run gave 1.3 uA into the precharge, 1.0 uA into the sense amplifiers, 0.6 uA into the control block, 0.4 uA into the write drivers' VVDD side, 0.3 uA into the decoder and 0.15 uA into the array. The precharge current is more than the written bitlines alone need, and its cause is not found yet.

### Where the power of the third cut goes

A split of the supplies in a scratch copy of the power run of commit 491f647 (tt, 0.5 V, 27 C) gave 2.15 uW, against 2.14 uW in that run, since the copy saves more nodes. The active average runs from 4 to 12 us. The idle one runs from 13 to 16 us, with CLK low.

| Branch | Active | Idle | Power |
|---|---|---|---|
| Precharge (VDD) | 1072 nA | 0.5 nA | 0.54 uW |
| Sense amplifiers (VVDD) | 838 nA | 102 nA | 0.42 uW |
| Write drivers (VVDD) | 825 nA | 97 nA | 0.41 uW |
| Decoder (VVDD) | 659 nA | 226 nA | 0.33 uW |
| Level shifters (VIO) | 172 nA | 8 nA | 0.31 uW |
| Array (VDD) | 109 nA | 110 nA | 0.05 uW |
| Control, WLOFF (VIO) and LATCH (VVDD) | 27 and 60 nA | 0 nA | 0.08 uW |
| Write drivers' restoring pair (VDD) | 28 nA | 0 nA | 0.01 uW |

The precharge current is the restoring of bitlines and nothing else. Nothing fights it, and it leaks 0.5 nA. After a write it brings one bitline of each column back from 0 V (1.14 pC, about 140 fF a bitline with the write driver's foot). After a read it brings the low bitline back from 0 V (about 0.83 pC), because the wordline stays up for the whole 0.7 us of CLK high, and the high bitline from about 0.40 V (0.17 pC), since the sense pair's gates take charge from it when SAE rises. The 16 wordline driver PMOS leak 12.9 nA each at tt, 0.5 V (a one-device run), so 0.10 uW in all, not the 0.49 uW that the pending list had estimated. Nearly all of the sense amplifiers' idle current is the arbiter PMOS leaking into the idle pull-downs.

Attempt 5 tried two block changes in scratch copies of the power run and of the access runs at sf_cold and fs_cold. Neither was taken, because the offset, the pattern and the write at every corner were not rerun with them, and the write driver's change departs from the plan's NOR of the latched data and WE's complement.

| Change | Power | Access bench |
|---|---|---|
| Write pull-downs and their drive at half size | 1.95 uW | write at fs_cold 1284 ns (1205 ns before), and no split there; rejected |
| Write driver's gate pull-ups enabled by the WE pin and qualified by the D pin, since in a write after a read with new data the old side's gate rose and fell for nothing | 2.05 uW | write 1194 ns at fs_cold, 391 ns at sf_cold |
| The same, and the sense amplifier's arbiter supply switched by SAE, with its idle and keeper devices at 2 um | 1.97 uW | access 641 ns at sf_cold and 622 ns at fs_cold, write 1165 ns at fs_cold |

Changes to the plan that were estimated and not built: ending the wordline once the read is sensed (about 0.17 uW of precharge), Q at the VVDD swing with the level shifting in the system (up to 0.31 uW of the macro's VIO), and a separate supply or well bias for the 16 wordline driver PMOS (up to 0.10 uW). All three together leave about 1.4 uW. What remains is mostly the restoring of written bitlines (0.29 uW), the sense amplifiers' own switching and the wordlines, so 1 uW needs a smaller write swing or shorter bitlines. The row stays pending with these attempts.

### Writes that did not flip their word

- Failed: the power run wrote each word with the data it already held, so no cell flipped, and its error count could not catch a broken write.
- Cause: the sequence alternated two words of opposite data and wrote each back with its own data.
- Fix: one word is written with the complement of its data in every write, and reads of two steady words of opposite data alternate between the writes, so each read follows a write of other data and Q changes at every read. Power at tt, 0.5 V rose from 2.14 to 2.25 uW (`signoff sim signoff/sram16x16.toml power --corner tt` on the tree of commit 66d1f09).

## Spurious sense before each read

- Failed: the pattern's smallest split at SE reads 0.7 to 13 mV at corners with no read error.
- Cause: a bench fault. The system's SE is the AND of a pulse held to 95% of the cycle and the read flag, and the read flag of the next cycle rises at CLK fall while the pulse of a write cycle is still high. So SAE fires once in the precharge phase before a read, and the split is sampled one SAE edge early.
- Fix: SE is now the AND of the read flag and a window that ends 20 ns before CLK falls, where the read flag of the next cycle changes, so SAE fires on reads only.

## Late wordline at sf_cold and ss_cold

- Failed: the pattern at sf_cold and ss_cold reads 368 of 768 bits wrong, with no split at SE, and no read passes within 2 us of wake-up there. At fs_cold a second wordline reaches 447 mV, although no bit is read wrong.
- Cause: not pinned down yet. The access bench found no wordline edge at ss_cold within its window, which points at the decoder and latch path, whose every stage takes 50 to 300 ns at the cold corners.
- Fix: none yet. The pattern, wake, retention, access and wl_unselected rows are open.

## Retention reads fail at fs_cold

- Failed: the retention bench at fs_cold read 288 of 512 bits wrong, 146 after the real sleep and 142 from the decayed state, although the pattern at fs_cold reads no error.
- Cause: not found yet. Both runs read 16 words in a row after wake-up, where the pattern always reads the word it has just written, so a slow sense with a leftover split from the previous cycle is a suspect (the same hole as review finding P4).
- Fix: none yet. The retention row is open.

## Access budget at fs_cold

The access path at fs_cold (0.45 V, 0 C), built from block figures measured in scratch benches of the cell, the write driver and the sense path. The development figures use the read current of one cell into a bitline held at VDD.

| Quantity | First cut | This cut | Budget |
|---|---|---|---|
| Cell drains of 16 cells, shared bitline contacts | 86 fF (drawn whole) | 68.7 fF | |
| Wire estimate | 10 fF | 10 fF | |
| Write driver drains | | 22.1 fF | |
| Precharge and equaliser drains | | 1.1 fF at W = 1, about 3 fF at W = 3 | |
| Sense pair gate | | 12.5 fF | |
| Bitline in all | about 120 fF | about 116 fF | |
| Read current | 7.4 nA | 7.2 nA | |
| Development per mV of split | | 15.9 ns (14.1 without the sense pair) | 11 ns |
| Sense offset, 100 samples at tt | sigma 4.7 mV (30 samples) | mean -0.25 mV, sigma 4.85 mV | 3 mV |
| Sense split (mean plus 4 sigma) | 20 mV | 20 mV (19.7 mV needed) | 12 mV |
| Development to the sense split | over 300 ns | about 320 ns | 130 ns |
| CLK to wordline | 561 ns | decoder unchanged in this cut | 150 ns |
| SAE to Q on VIO | | 946 ns (SAE to the level shifter's output) | 30 ns |

The development term alone is 320 ns against the 200 ns access row, and the sense split is set by the offset. A 12 mV split needs a sigma near 3 mV, and the sense path's sigma did not fall with the pair's area (6 um2 a side), which points at the arbiter and reset devices. The sense delay at fs_cold is set by the NMOS edges behind the pair, at about 19 nA per um for nfet_01v8_lvt at L = 0.5 um, and by the level shifter's output stage on VIO.

## Write driver stack too slow at fs_cold

- Failed: the write driver took a bitline below 10% of VDD only 558 ns after WDEN rose at fs_cold, with the full bitline load (scratch column bench).
- Cause: the pull-down was two NMOS in series (WDEN, then data), each with 0.45 V of gate drive.
- Fix: a NOR of the data and WDEN's complement drives one pull-down a side (two fingers of 16/0.75 lvt) above the CLK footer. The bitline now falls below 10% in 94 ns at fs_cold, 327 ns at sf_cold and 45 ns at tt.

## Driver pull-down gate held up at fs_cold

- Failed: with a W = 2 NMOS on the WDEN inverter, the pull-down gate had not fallen below 10% of VDD 1.2 us after WDEN fell.
- Cause: the inverter's NMOS carries only about 19 nA per um at fs_cold into a 12 um2 gate.
- Fix: W = 12, L = 0.75 on the inverter's NMOS and 3/0.75 in the NOR, which bring the gate below 45 mV within the precharge phase.

## Write at fs_cold over its budget: attempts

The write at fs_cold must complete within 950 ns of wordline rise (the 1.4 us access phase, 150 ns of CLK to wordline and 30% margin). Each attempt is a scratch column bench with the real write driver, precharge and sense amplifier.

| Attempt | Change | Write at fs_cold | Read SNM, sf_cold |
|---|---|---|---|
| 1 | first cut, cell alone with BL forced to 0 | 1265 ns | 56.9 mV |
| 2 | pass 6.5/0.75, pull-down 6.5/0.6, shared bitline contacts, new write driver | 1154 ns | 55.5 mV |
| 3 | write driver without WDEN, its pull-down gates up before CLK rises, pull-downs of 2 x 8/0.75 a side | 1091 ns in the column bench, 1205 ns in the access bench of the whole macro | 55.5 mV |

The extended cell sweep (doc/cell_sweep.md) found no cell that writes within 950 ns while holding 55 mV of read SNM at sf_cold and 25 nA of array leakage at ff_hot. Any pull-up that gives the read SNM at sf_cold is strong at fs_cold, where it fights the slow pass device, and the flip is then the node capacitance over the net pass current. A single pull-up finger of 1/0.18 writes in 1051 ns with 55.5 mV but leaks 35 nA in 256 cells. The write still completes within the 1.4 us access phase, without the 30% margin.

## Pull-up at L = 0.17 leaked too much

- Failed: 256 cells with pull-ups of 1/0.17 drew 53 nA at ff_hot, 0.55 V.
- Cause: each pfet_01v8 at that length leaks 188 pA off at ff_hot.
- Fix: the pull-ups stay at two fingers of 1/0.19, and the array leaks 24.7 nA.

## Sense latch slow at fs_cold

- Failed: the first cut's Q rose over 100 ns after the arbiter had decided, at fs_cold.
- Cause: hold_n was pulled by a W = 2 NMOS into about 20 fF of latch and output gates.
- Fix: the arbiter drives Q through a set and a reset driver, with a keeper that SAE cuts.

## Q drifted before sensing at fs_cold

- Failed: Q rose before SAE at fs_cold.
- Cause: an off pfet_01v8_lvt at L = 0.35 um leaks about 20 nA per um there, as much as an on lvt NMOS carries.
- Fix: the keeper holds Q between senses with 4 um keeper NMOS.

## Systematic sense offset

- Failed: the offset was -3.4 mV at tt and -9 mV at ff_hot with no mismatch.
- Cause: the dummy load sat on the wrong arbiter output, so the two outputs carried unequal gates.
- Fix: the dummy PMOS sits on win_blb, and the offset without mismatch is below 0.6 mV.

## Level shifter at VIO 1.6 V, cold

- Failed: the level shifter's output took about 1 us to rise at fs_cold and ss_cold, and with CLAMP high its Q reached 1.03 V at fs_cold and 0.23 V at ss_cold with IN held high (sense bench).
- Cause: the Wilson mirror's diode and pass devices need two pfet_01v8 thresholds in series, which leaves nA in the output branch at 1.6 V and 0 C. An lvt mirror instead drew 40 nA at ff_hot.
- Fix: none yet. The sense_read rows at the cold corners and the level shifter's clamp are open.

## hvt PMOS at L = 8 has no ss model

- Failed: ngspice stopped with a fatal model check (Pclm below 0) for a pfet_01v8_hvt at L = 8 um in the ss section.
- Fix: two devices of L = 4 um in series.

## Precharge left a written bitline low at sf_cold

- Failed: after a write at sf_cold a bitline recovered only to 341 mV of 450 by the next CLK rise (scratch column bench).
- Cause: the W = 1 precharge PMOS carries about 120 nA at sf_cold, too little for about 100 fF in 600 ns.
- Fix: pull-ups of W = 3 and an equaliser of W = 2. Their gates sit at the VIO swing of the CLK pin, so the width adds no leakage to a read.

## Where the pattern's CPU time goes

Trials on the first cut's pattern deck over its first 10 cycles (22 us) at tt, 0.45 V, with KLU, on this 8-core machine:

| Inputs and setting | Time points | Newton iterations | CPU s |
|---|---|---|---|
| d_source and dac_bridge, 50 ns step cap | 2126 | 13127 | 178 |
| the same, 200 ns step cap | 2033 | 13427 | 182 |
| PWL sources, 50 ns step cap | 1180 | 7885 | 113 |
| PWL sources, device bypass on | 1215 | 9059 | 113 |
| PWL sources, gear integration | 1594 | 11326 | 162 |

About three quarters of the analysis time is device evaluation (matrix load). The XSPICE sources force trtol to 1, which nearly doubles the time points, and an explicit `option trtol=7` does not undo it. Of the 1180 points with PWL sources, 438 are steps under 1 ns that restart after each breakpoint at the VIO edges, and 472 are 20 ns or longer.

The change of sources moved figures on the first cut. Over the same 10 cycles (5 reads), d_source read no bit wrong, PWL sources with the default trtol read 24 wrong and with a 200 ns step cap 32 wrong, and PWL sources with trtol = 1 read none wrong, with split and droop figures within 0.1 mV and 0.01%. The first cut sensed these reads at a split of 1 to 2 mV, so its decisions hang on the step control. The comparison has to be repeated on a cut that senses at its 20 mV split before the default trtol can be trusted.

Two more trials ran on the pattern's first 20 cycles (42 us) at tt, on a copy of commit 4f32135, two or three runs side by side. The step cap did not matter: 50 ns, 200 ns and 1 us took 279, 281 and 287 s with the same figures. Source edges of 10 ns in place of 2 ns took 268 s against 330 s for the same deck beside it, with no bit wrong in either. Its split read 133 mV against 123 mV, since SE crosses VIO/2 a few ns later. The sequences that bench/vectors.py writes (pattern, access, power and retention) now use 10 ns source edges. The sense, sleep and wake decks write their few edges by hand and keep 2 ns. The kit buffers give every pin its own edges either way.

A third set of trials ran on the pattern deck of commit 491f647, over its first 20 cycles (42 us, 4 reads), copied from the whole run's build folder. These runs lacked signoff's ngspice start-up file (see below), which costs start-up time but not analysis time, and a rerun of the first row with that file gave the same figures and 202 s.

| Setting | Time points | Newton iterations | Analysis s | split_mv | droop_pct |
|---|---|---|---|---|---|
| as signed off | 2264 | 11298 | 170 | 205.3 | 15.77 |
| reltol = 0.002 | 1868 | 9636 | 144 | 196.8 | 14.24 |
| trtol = 10 | 2097 | 11866 | 178 | 195.1 | 13.54 |
| chgtol = 1e-13 | 1694 | 11253 | 165 | 195.9 | 14.42 |

Every run read its 64 bits right. No setting keeps the figures within their printed precision, because the droop figure is the lowest VVDD over the time points, and each step sequence samples the narrow dip at the wordline edge differently. The settings stay as they are. The run costs about 15 ms of CPU an iteration (4,100 kit devices, three quarters of it in device load) and about 5 iterations a time point, so the pattern's 113 time points a cycle cost about 8.5 s a cycle.

The comparison of step control was repeated on this cut at fs_cold, where the pattern's smallest split at SE is below 1 mV. The whole pattern deck of that whole run (144 accesses) with `option trtol=1` read all 64 words right, as the run at the default trtol had. Its figures were split_mv 0.77 against 0.52, wl_unselected_mv 30.37 against 30.36 and droop_pct 10.79 against 10.41, and it took 2494 s of analysis and 32353 time points. Over the first 20 cycles, where the smallest split is 34 mV, trtol = 1 gave 34.68 against 34.22 mV and took 311 s against 227 s. The decisions do not hang on the step control, so the default trtol stays. The sub-mV split at fs_cold is a fault of the read there (split row), which the amplifier covers by integrating while SE is high.

Start-up is not the cost inside `signoff run`. The kit's MOS subcircuits hold some 40 model bins each, and ngspice copies every bin for every instance unless `ngbehavior=hsa` is set before the deck is read. Without it the same deck spent 374 s and 3.6 GB in subcircuit expansion, growing about as the square of the device count (1.0, 2.1, 12.9 and 45.5 s for 250, 500, 1000 and 2000 lone nfet_01v8_lvt). signoff's own start-up file sets it, which brings the expansion to 12 s and 2.7 GB. Scratch copies of a signoff deck must be run with that file (SPICE_USERINIT_DIR pointing at build/signoff/sram16x16/spice), or their times mislead.

Two cuts were taken from this:
- The pattern clears column 0 by writing only the eight words that hold a 1 there, so it makes 136 accesses in place of 144 (about 6% of every pattern run). Every read still follows a read or write of other data.
- The wake bench reads first at 1 us after header on and tries 2 us only when that read fails. A corner that passes at 1 us runs five trials in place of six, with the same read times after the first trial.

A step cap of 20 ns in place of 2 ns in the wake bench did not shorten its run at tt and moved the wake figure from 717.3 to 709.1 ns, so it was not taken.

## First decoder redesign

A decoder and control sized at the cold corners was tried in scratch benches and not landed, so the decoder and control of this cut are the first cut's. Its wordline load is 395 to 438 fF over the corners (16 cells and the 15 fF wire estimate), far above the 60 fF that the plan assumed.

- Failed: with WLEN active low on the CLK pin, pass-gate row enables and group headers on the driver PMOS, CLK to wordline reached 20.7 ns at tt, 149 ns at fs_cold and 184 ns at sf_cold. At sf_cold and ss_cold the address and WE latches never took the new address within the 600 ns precharge phase, so every read after an address change selected the old row.
- Cause: every address path runs at fs_cold NMOS strength and sf_cold PMOS strength. At fs_cold an off pfet_01v8_lvt at L = 0.35 um leaks 19.8 nA per um, more than an on nfet_01v8_lvt at L = 0.35 um drives (12.6 nA per um), so static gates need NMOS several times wider than their PMOS, and those wide gates are slow to turn at sf_cold. Note that nfet_01v8_lvt carries more at L = 0.5 um (18.7 nA per um at fs_cold) than at 0.35 um or 0.15 um (2.4 nA per um).
- Fix: none in that attempt. The pass-gate row enable and the WLEN polarity were changes to the plan that needed their own review. The decoder and control were later rebuilt on the CLK pin (see "Every row edge at VVDD strength").

Failures met in those trials, for the next attempt:
- The address latch lost its state while closed at fs_cold, since its off input PMOS (8 nA) out-leaked the stacked keeper NMOS (about 4 nA). A wider keeper NMOS and a keeper PMOS at L = 0.5 um fixed it.
- Predecode outputs stuck near 0.36 V at fs_cold behind a 2-high stack of 1 um NMOS against two off lvt PMOS. Predecode NMOS of 12 um fixed it.
- A wordline was held at 75 mV at fs_cold with a 60 um driver PMOS against a 90 um pull-down, so the driver PMOS went back to 40 um.

## Reads wrote the previous write's data

- Failed: the first whole run of this cut read 48 of 1024 bits wrong in the pattern at tt and 64 in the power run, where the first cut had read none. In the access bench at tt the read of word 5 in cycle 2 wrote it to 0.
- Cause: WDEN carries about 1.6 pF of write-driver gates, and the first cut's control pulls it down through an NMOS of W = 2, so WDEN and the pull-down gates were still high when the next CLK rose. The CLK footer then let the driver pull BL0 low in a read cycle. The first cut's pattern had hidden this, because it read each word right after writing the same data into it.
- Fix: the WE pin sits in the write driver's footer, in series with the CLK device, so a read cycle can't pull a bitline. The power run at tt then read every bit right, and the access bench at tt measured 380 ns. WDEN's slow fall is still a fault of the control, with the rest of the decoder path.

## Access figures lost between passes

- Failed: the access bench printed no write time, wordline fall or wordline level.
- Cause: vectors made after the first analysis live in that analysis's plot, which the reset for the second pass leaves behind.
- Fix: they are declared before the first analysis at -1, so a figure that is never computed fails its row.

## Wordline level window empty at ff_hot

- Failed: the access bench printed a wordline level of 0 at ff_hot in the second whole run.
- Cause: the split is reached 25 ns after the wordline there, before the window that starts 100 ns after the wordline rises, so the window was empty.
- Fix: where the split comes within 200 ns, the window starts halfway to it. The access bench alone at ff_hot, and the whole run of commit 2e3a299, then gave 98.4%.

## Every row edge at VVDD strength

- Failed: the first cut's decoder and control missed every cold-corner edge (CLK to wordline 561 ns and a wordline fall of about 1 us at fs_cold, and address latches that never took a new address at sf_cold and ss_cold), and the redesign on the same plan missed too.
- Cause: at fs_cold an lvt NMOS with 0.45 V on its gate carries about what an off lvt PMOS leaks, so each NMOS edge driving a like gate takes some 100 ns, and the path had four of them.
- Fix: the CLK pin, at the VIO swing, now sits in every row NAND3 and every write driver footer, WLOFF (CLK's complement on VIO) pulls each wordline low, LATCH is CLK's complement, WDEN is gone and SAE is the SE pin (doc/plan_changes.md, last section, and its review C1 to C5). In the access bench at tt, CLK to wordline fell from 151 to 32 ns, the wordline fall from 522 to 3.7 ns, the access from 380 to 134 ns and the write from 434 to 201 ns (scratch runs of the access bench alone on the integrated macro).

## Decoder sizing on the clock pin

- Failed: in the first sizing of the new decoder (scratch decoder bench with the real wordline loads), three reads at sf_cold selected no row, the selected wordline reached only 74% of VDD at sf_cold and 94% at ss_cold, CLK to wordline was 57 ns at tt, and an unselected wordline rose to 31.5 mV at fs_cold.
- Cause: the latch's input PMOS of W 1 took QN to only 0.3 V in 500 ns at sf_cold, a W 10 driver PMOS lost its current as the wordline neared VDD, and the NAND3 stack was too narrow at tt.
- Fix: latch input PMOS of W 10, predecode as NOR2 gates, a driver PMOS of 36 um, a NAND3 stack of W 14, and an NMOS on WLOFF in place of a PMOS on CLK to lift the NAND3 output at CLK fall (1.2 ns of fight with the wordline pull-down against 5 ns). The predecoded lines still dip 70 to 90 mV at CLK rise, which delays the NAND3 output by about 25 ns at sf_cold.

## Level shifter trials

- Failed: a mirror with a cross-coupled latch took 413 and 555 ns at fs_cold, a CLAMP device gated at VDD could not hold Q low against the set branch (Q at 0.99 V at tt), and an NMOS mirror in the reset path drew 0.91 nA from VIO at ff_hot.
- Cause: the latch nodes loaded the input devices, no gate at VDD level can out-fight a mirror on VIO, and the mirror multiplied the sensor's leakage.
- Fix: the steering shifter described in doc/plan_changes.md, with its own CLAMP core and a pull_gate comparator in the reset path.

## Level shifter lost a held 1 at fs_cold

- Failed: after IN went 1, 0 and 1 again within 1 to 2 us and then stayed high, Q fell about 1.1 us later at fs_cold (scratch deck with quick reversals).
- Cause: after a reset the reset mirror recovers through its diode at sub-nA, and the re-armed copies then passed about 0.5 nA into pull_gate, more than the standard-Vt sink took, so pull_gate floated up and dragged the state node below its trip point.
- Fix: the sink is an lvt NMOS of 0.42/1 and the hold device an lvt NMOS of 0.42/0.5. The same deck then held the 1 and the 0 at all five corners and at ss with VIO 1.95 V, and the fall at fs_cold went from 97 to 101 ns.

## CLAMP held up by the level shifters

- Failed: in the sense bench at fs_cold the first read after CLAMP fell gave no Q until about 850 ns after SAE, so sense_read read one bit wrong.
- Cause: each shifter lifts CLAMP to a VIO-level node, which discharges into the CLAMP net itself when CLAMP falls. The W 2 pull-down that stood for the header's CLAMP NAND could not sink it.
- Fix: the header's two CLAMP NMOS are W 16 each, and the sense bench's CLAMP driver stands for them (W 8). With that driver CLAMP fell to 5 mV within 150 ns and Q rose about 50 ns after the sense amplifier's output at fs_cold (scratch copy of the sense bench).

## Sense amplifier reset kicked the bitlines

- Failed: with the pair's gates on the bitlines, the bitlines jumped 30 to 50 mV when SAE fell at fs_cold and sf_cold.
- Cause: the pair's drains and source reset while the bitlines floated, through the gate capacitance of a 15 um2 pair.
- Fix: a minimum NMOS switch gated by SAE connects each bitline to its pair gate, and a PMOS returns the gate to VVDD while SAE is low. A series poly resistor halved the switch's own kick at sf_cold (5.2 to 2.6 mV) but was taken out again, because res_xhigh_po loses its temperature coefficient in ngspice and can give a false operating point.

## Write driver latch kicked by its own inputs

- Failed: a D edge lifted a held 0 on data_n by 0.36 V at fs_cold.
- Cause: the D- and CLK-gated devices sat next to data_n, so their gate-to-drain charge landed on the storage node.
- Fix: the pin-driven devices sit on the rail side of each stack, behind the device that is off.

## No Q edge in the access bench at sf_cold

- Failed: the access bench at sf_cold printed no access time, because Q0 was already high before the read of ones.
- Cause: the second pass starts from a new operating point, which can leave a sense latch and its shifter holding 1.
- Fix: .ic lines start the sense outputs, the shifters' state and Q at 0.

## Weak cell after a write at fs_cold

- Failed: in the access bench at fs_cold neither bitline developed a 20 mV split in the read of word 5, two cycles after its write, and the access, split, wordline level and write rows had no value there.
- Cause: the write flips the cell 1.2 us after the wordline rises, near the end of the access phase, and the pfet_01v8 pull-up then restores the high node by only about 0.1 V a microsecond at fs_cold. Two cycles later the cell still held 0.33 V and 0.08 V, so the read current was about a tenth of a full cell's.
- Fix: none yet. It is the write at fs_cold that the cell sweep could not bring within 950 ns (attempts above).

## Pattern runs killed for memory

- Failed: in a whole signoff run of this cut the pattern runs at ss_cold, ff_hot, sf_cold and fs_cold ended a minute in with exit code -9, and the kernel log names the OOM killer.
- Cause: each macro run holds about 2.7 GB, and eight at once, with other runs of ours still on the machine, passed its 23 GB.
- Fix: `make test` runs `signoff run -j 6`, which keeps six macro runs within about 17 GB. The four pattern runs were rerun alone (`signoff sim ... pattern`, four at once).

## Crossings

`make crossings` runs each block's shortest bench once at the crossings that the five corners miss. The table comes from its three commands on the tree that became commit 66d1f09, before that commit's last edits to the sleep deck's D sources and the power sequence (schematic, 0.45 V except the sleep run at 0.55 V), beside the figure of the nearest sign-off corner from the whole run of commit 491f647.

| Crossing | Bench and figure | Crossing | Sign-off corner |
|---|---|---|---|
| ff_hot, VIO 1.6 V | sleep leakage | 26.2 nA | 26.5 nA (ff_hot) |
| ff_hot, VIO 1.6 V | Q in sleep, outputs high before sleep | 0.53 mV, 16 | 1.8 mV, 16 (ff_hot) |
| ff_hot, VIO 1.6 V | column read errors, offset | 0, -0.94 mV | 0, -0.94 mV (ff_hot) |
| ff_hot, VIO 1.6 V | access, CLK to wordline, write, wordline level | 53.9, 11.8, 87.3 ns, 96.1% | 53, 11, 88 ns, 95.8% (ff_hot) |
| ss_cold, VIO 1.95 V | column read errors, offset | 0, 0.31 mV | 0, 0.31 mV (ss_cold) |
| ss_cold, VIO 1.95 V | access, CLK to wordline, write, wordline level | 1093, 129, 706 ns, 99.2% | 1102, 136, 707 ns, 99.1% (ss_cold) |
| ss_cold, passives low | column read errors, offset | 0, 0.31 mV | 0, 0.31 mV (ss_cold) |
| ss_cold, passives low | access, CLK to wordline, write, wordline level | 1093, 136, 707 ns, 99.1% | as above |
| ss_cold, passives low | wake | 1729 ns | 1731 ns (ss_cold) |
| ff_hot, passives high | column read errors, offset | 0, -0.94 mV | 0, -0.94 mV (ff_hot) |
| ff_hot, passives high | access, CLK to wordline, write, wordline level | 53.8, 11.2, 88.0 ns, 95.8% | 53, 11, 88 ns, 95.8% (ff_hot) |
| ff_hot, passives high | wake, largest wordline before the read | 827 ns, 4.3 mV | 827 ns, 4.6 mV (ff_hot) |

No block stopped working at a crossing, and every figure lies within a few percent of its corner's. The rows that miss there (access, CLK to wordline and wordline level, and the wake at ss_cold) miss at their sign-off corner too and are pending for that reason. The input latches take their address at ss_cold with VIO at 1.95 V, and the header holds the macro within its sleep limit at ff_hot with SLEEP at only 1.6 V. Droop comes from the pattern only, which was not run at the crossings, so the wordline level of the access bench stands for it.

### Pattern at fs and sf, 0.45 V, 70 C

The pattern line of `make crossings`, run on commit a051ff7 (the circuits of the third cut) with VIO at 1.6 V, read 696 of 1024 bits wrong at fs, 70 C, with the largest unselected wordline at 412 mV, a split of 414 mV at SE and a droop of 14.1%. At sf, 70 C it read none wrong, with 4.6 mV of unselected wordline, 364 mV of split and 17.4% droop. These repeat the review's figures (R27) on the project's own bench. The fs, 70 C failure stays until the decoder on VIO is built (design notes, Unselected wordlines at fs, 70 C).

On the fourth cut's last commit (decoder on VIO, sense decision on VIO), `signoff sim bench/crossings.toml pattern --corner fs_hot_vio_low` read none of 1024 bits wrong at fs, 70 C, with 7.2 mV of unselected wordline, 184 mV of split at SE and 10.4% droop. At sf, 70 C (`--corner sf_hot_vio_low --at vdd=0.45`) it read none wrong, with 2.4 mV, 358 mV and 10.3%.

## A larger reservoir did not lift the wordline

- Failed: the selected wordline sits at 92.4% of VDD at sf_cold and 95.8% at ff_hot during development (access bench, whole run of commit 491f647), against 98%.
- Cause: not the reservoir. Six 2 pF MIM capacitors (12 pF) in place of one, in scratch copies of the access runs of that whole run, gave 93.7% at sf_cold and 95.6% at ff_hot, with tacc_ns 733 and 53.0 and clk_wl_ns 333 and 11.2 (745.6, 53.0, 354 and 11.8 with 2 pF). The wordline follows VVDD, and VVDD stays low for as long as the decoder draws current through the header, which at sf_cold is the slow settling of the address path (clk_wl_ns 354). At ff_hot the leakage of the wordline drivers is the likely load, an estimate that no run has split out yet.
- Fix: none yet. The reservoir stays at 2 pF.

## Unselected wordlines at fs, 70 C

- Failed: the design review of the third cut read 696 of 1024 bits wrong in the pattern at fs, 0.45 V, 70 C, with unselected wordlines at 0.38 to 0.40 V while CLK is high and the unselected predecode lines at 0.16 to 0.27 V (review finding R27). Our restore run below confirms it: at fs, 70 C the write of zeros into word 10 never took, and word 10 still held its ones at the next CLK rise.
- Cause: an off pfet_01v8_lvt of L 0.35 leaks 230 nA per um at fs, 70 C, and an nfet_01v8_lvt of L 0.5 with 0.45 V on its gate carries 93.5 nA per um (doc/device_currents.md, fs_hot). In a scratch deck of the driver devices alone at fs, 0.45 V, 70 C, with the wordline held at 50 mV, the 36 um driver PMOS leaks 3.02 uA and the 8 um driver NMOS sinks 0.80 uA. One off 10 um predecode PMOS leaks 0.92 uA against 0.70 uA in the 8 um NMOS that holds its line.
- Analysis: holding 50 mV by width alone takes about 30 um of driver NMOS at L 0.5 with no margin, on every wl_n, which the NAND3 stack can't then pull down within the access budget at fs_cold. A longer PMOS does not help, because its on-current at sf_cold and its off-current at fs, 70 C keep a ratio of 1.9 to 2.2 at every L from 0.35 to 1 um.
- Fix: the decoder now runs on VIO (plan changes, Row decoder on VIO). The address latches, the predecode NOR2 and the row NAND3 are nfet_01v8 and pfet_01v8 at L 0.25, so wl_n swings 0 to VIO and the driver PMOS of an unselected row sits more than 1.1 V past cut-off. The latches open behind a four-inverter copy of CLK, so a new address reaches the row gates only after their CLK devices are off, and WLOFF and its pull-downs are gone. The driver NMOS is an nfet_01v8 of 1 um with VIO on its gate.
- Measured: the hold bench of the new configuration for fs and sf at 70 C (`signoff sim signoff/sram16x16_hot.toml hold`) gives the largest unselected wordline as 7.5 mV at fs, 70 C and 2.2 mV at sf, 70 C, and the highest unselected predecode line in the access phase at 0.02% and 0.04% of VIO. Its first version judged the predecode lines over the whole run and read 12.7% at fs, 70 C, which was the lines passing through each other while the address changes with CLK low. In the access bench CLK to wordline fell to 2.7 ns at tt, 2.1 ns at fs_cold, 21 ns at ss_cold and 60 ns at sf_cold (32, 88, 136 and 354 ns before), since the address now settles within a few nanoseconds of CLK fall.

## Sense output floated up at fs, 70 C

- Failed: with the decoder on VIO the access bench at fs, 0.45 V, 70 C (`signoff sim bench/crossings.toml access --corner fs_hot_vio_low`) wrote and developed both splits, but Q never moved. An operating point of the same deck showed the sense amplifier's output node at 0.43 V with no read yet, and the level shifter's clamp latch set.
- Cause: the output stage of the third cut is lvt CMOS on VVDD. The driver PMOS of the sense output (4 um at L 0.35, gate at VVDD) leaks about 0.9 uA at fs, 70 C, while the keeper that holds the output low is two lvt NMOS of 4 um in series with 0.45 V on their gates, about 0.2 uA. No width ratio of the two helps much, because an lvt PMOS that is off at fs, 70 C leaks about twice what it carries when on at sf_cold.
- Fix, tried and taken out again: the dual-rail stage of the plan (architecture, the level_shifter row). The arbiter's two outputs now pull down two nodes on VIO that are precharged while SE is low, each through an lvt NMOS of 4/0.75 and a footer on SE, into a VIO latch that SLEEP clears. The sense amplifier loses its set and reset drivers, its Q keeper and its clamp (13 devices), and the shifter goes from 26 devices to 20. The sense bench gave SE to Q of 41 ns at tt and 79 ns at fs_cold, with the shifter drawing under 0.1 nA from VIO in either state at those corners. It failed at tt and ff_hot in the macro (Output stage loses reads at ff_hot). The fix that stands is the sense decision on VIO, below.

## Arbiter lock-out at fs, 70 C

- Failed: with the dual-rail stage in place, the same access run at fs, 70 C read the ones right and then lost them. Q rose at 6.09 us and fell again within 100 ns, and the later read of zeros found Q already low.
- Cause: both arbiter outputs rose. The losing output is held low by a lock-out NMOS of 2 um with the winner on its gate, against the off lock-out PMOS of 6 um in series with its input PMOS, which leaks about 1.4 uA at fs, 70 C. The winner rose first (0.43 V against 0.31 V at 6.09 us), so the dual-rail stage saw a set followed by a reset.
- Fix, in the dual-rail stage that was taken out again: the evaluation on VIO keeps the first decision. Each dynamic node's pull-down has an nfet_01v8 gated by the other dynamic node, so the node that falls first cuts the other's path with a gate at VIO. The access bench at fs, 70 C then read both words, with an access of 84.8 ns.

## Output stage loses reads at ff_hot

- Failed: the first run of `make random` on this cut read 5 of 832 bits wrong at ff_hot, one bit in each of five reads (cycles 58, 73, 78, 88 and 101), every one with the bitlines split by some 350 mV the right way at SE. The other six conditions read none wrong. The sense bench at ff_hot reads right, but draws 4.3 uA from VIO while SE is high.
- Cause: at ff_hot both arbiter outputs rise for a few nanoseconds after SE before the lock-out acts (0.27 V and 0.12 V 10 ns after SE in the sense bench). The losing dynamic node falls to about 0.93 V before the winner cuts its path, and then floats there through the SE window, near the threshold of the latch's NAND. That draws the crowbar current, and in the macro it sometimes clears the latch that the winner has set.
- First attempt, failed: a pfet_01v8 from each dynamic node to VIO, gated by the other node, so that the node that falls first pulls the other back. The sense bench read right at the five corners with 0.12 nA from VIO at ff_hot, but `make random` on it read 32 of 832 bits wrong at tt, in five reads that each kept Q's old value on every bit that should have changed. We take it that a dip of either node from the early rise turned on the other's restoring PMOS, which with VIO on its gate holds a node against an evaluating NMOS with 0.45 V on its gate at every corner.
- Second attempt, failed: the restoring PMOS driven through two inverters from the other node, the first with a weak PMOS (0.42/2) and a strong NMOS (2/0.25), whose switching point is 0.52 to 0.61 V at the five corners, so that only a node below about a third of VIO restores the other. The sense bench read right at the five corners with SE to Q of 7.9 ns at ff_hot, 56 ns at tt and 212 ns at sf_cold, but `make random` on it read 19 bits wrong at tt and 12 at ff_hot, and none at the other five conditions. Why the reads fail at tt with this restore is not yet understood, and no waveform of a failing read was examined.
- The stage of the first random run then failed the pattern in the whole run of `.ci/run` on a clean clone of commit f43d38f: 7 bits wrong at tt (and 7 at 0.40 V) and 26 at ff_hot, with none at ss_cold, sf_cold and fs_cold, before the run was stopped.
- State: the dual-rail stage was taken out. Its VIO latch is what failed, so the next cut kept the cross-gated VIO nodes and let set_n drive the Q driver PMOS on VVDD directly, whose threshold ignores a partial fall (Sense decision on VIO).

## Sense decision on VIO

- Built: the plan change of the same name. The arbiter's outputs pull down set_n and reset_n, two nodes on VIO that are precharged while SAE is low and cross-gated, and set_n drives the gate of the Q driver PMOS on VVDD. That PMOS now sits more than 1 V past cut-off in every idle phase and in every read of a 0, which ends the float of the sense output at fs, 70 C. The keeper, the clamp and the level shifter are the third cut's. After the review (finding S2) the Q pull-down has two nfet_01v8 in series, gated by set_n and by SAE, so a losing output that is still up when SAE falls can't pull a 1 down.
- Measured: the sense bench without mismatch samples (`signoff sim ... sense --samples 0 -j 1` at each condition, VIO 1.6 V at fs and sf, 70 C) on this cut and on the third cut's stage.

| Condition | SE to Q, this cut | SE to Q, third cut's stage | Offset found by bisection, this cut | Errors, this cut / third cut's stage |
|---|---|---|---|---|
| tt | 88.9 ns | 65.5 ns | 0.3 mV | 0 / 0 |
| ff_hot | 11.9 ns | | 0.3 mV | 0 / |
| fs_cold | 218.7 ns | 235.3 ns | 0.3 mV | 0 / 0 |
| sf_cold | 333.6 ns | 226.2 ns | 5.3 mV | 0 / 0 |
| ss_cold | 315.9 ns | 231.5 ns | 0.9 mV | 0 / 0 |
| fs, 70 C | 65.4 ns | 23.3 ns | 2.2 mV | 0 / 1 |
| sf, 70 C | 56.9 ns | | 0.3 mV | 0 / |

- The bisection judges Q 595 ns after SE, so its offset at sf_cold, where SE to Q is 334 ns at the full 20 mV, partly measures speed at the smaller splits. The third cut's stage reads wrong at fs, 70 C (offset -19.7 mV). The arbiter's outputs now carry 7 um of L 0.75 gate in place of 4 um of mixed gate, which is why SE to Q grew at tt, sf_cold and ss_cold. Each amplifier's SAE pin now loads SE with 19.5 to 21.4 fF (12.5 to 13.5 fF before), and the sense bench's stand-in for the other 15 amplifiers grew to 320 fF to match.
- In the macro: `signoff sim ... pattern --samples 0 -j 1` on this cut read none of 1024 bits wrong at tt, ss_cold, sf_cold, fs_cold, fs, 70 C and sf, 70 C (ff_hot was not run alone). The pattern runs inside the unfinished whole run of `.ci/run` on a clean clone of commit bcdf18c read none wrong at the five corners and at tt, 0.40 V, with unselected wordlines of 0.3 to 7.1 mV and splits at SE of 17.0 mV (ss_cold) to 325 mV (ff_hot), and `make random`'s deck read none of 832 wrong at tt, ff_hot and fs, 70 C (Random mix). The retention bench read none of 256 wrong at the five corners. Each pattern run took 38 to 51 minutes of wall time with two to nine runs at once, against 25 to 30 minutes for the whole run of commit d05a6c7, which is mostly Gear's method (Pattern at ss_cold after the decoder moved to VIO).
- In a scratch copy of the sense bench at fs, 70 C the losing output rises to 0.41 V within the window in a read of 1, while reset_n falls only to 1.31 V before set_n cuts it, and both outputs sit at 32.5 mV between reads.

## Restore after a write

- Failed: a write leaves its cell half-restored at the cold corners (review finding R28), so a read in the cycle after the write develops almost no split.
- Cause: the pass device lifts the written high node only to 0.09 to 0.16 V within the access phase at the cold corners, and the pfet_01v8 pull-up charges the rest. The low node is within 2% of VSS at the first CLK rise at every corner but fs_cold (0.049 V there), and at sf_cold and ss_cold it dips to -0.05 to -0.08 V as the wordline falls.
- Measured: a scratch run of the access sequence of this cut (commit 88e2858, writes of word 5 and word 10, then its two reads), run on to 60 us with `signoff sim` at every corner and at sf and fs, 0.45 V, 70 C. The high node reaches 98% of VDD 2.0 us after the CLK rise of its write at tt, 1.4 us at ff_hot, 1.5 us at sf, 70 C, 5.8 us at fs_cold, 22.2 us at ss_cold and 40.3 us at sf_cold. The two cells of each word gave the same times. The run's first crossing of the low node through 2% is not a restore time, because the later read of the same word lifts that node for a while, so only the high node's times are used.
- Fix: the write-to-read spacing (plan changes, Write-to-read spacing), chosen from the power budget because a boosted write wordline costs 0.5 to 2.3 uW against the 0.08 uW left for a write assist. A read of a word must come at least t_WR = 100 us after the CLK rise of its write.
- Spacing from mismatch: bench/restore.sp writes one cell from the opposite state on its column's own write driver and precharge with 116 fF a bitline, and times both nodes into 2% of their rails from the wordline rise. Without mismatch it gives 2.0 us at tt, 0.07 us at ff_hot, 3.2 us at fs_cold, 14.1 us at ss_cold, 31.2 us at sf_cold, and 1.5 and 1.4 us at sf and fs, 70 C. With fixed-seed mismatch samples (`signoff sim` of a scratch configuration with a samples row, seeds 1 to N) ln(restore_us) has a sigma of 0.200 at sf_cold (300 samples), 0.165 at ss_cold and 0.351 at fs_cold (100 each), and under 0.02 at 70 C. At sf_cold the mean plus 4 sigma is 69 us. The macro's nominal time there is 1.3 times the bench's (40.3 us), so the same spread gives 90 us, and 96 us with the upper end of sigma's 95% interval. We take 4 sigma because each cell restores through either of its two pull-ups, so a macro holds 512 draws, and set t_WR at 100 us. sf_cold sets it, and ss_cold gives 43 us on the same basis.
- In the macro: the access bench now writes words 5 and 10, leaves CLK low for 48 cycles, and reads each word exactly 100 us after the CLK rise of its write. Its spacing figure, the time from the CLK rise of a write until both nodes of its two cells stay within 2% of their rails, is 2.0 us at tt, 3.3 us at fs_cold, 14.2 us at ss_cold and 31.3 us at sf_cold (`signoff sim signoff/sram16x16.toml access` at each corner on this cut). The restore rows hold the one-cell figure to 100 us at every corner and at sf_cold under 30 mismatch samples.
- Not covered: the pattern's walk still reads a word 4 us after its write, sooner than the spacing allows, and sram_ctrl, which must stall such a read, is not written yet.

## Access bench step over the spacing

- Failed: with the spacing in the access bench, a run lasts 106 us, and with its 20 ns step limit an access run took 9.3 to 9.9 CPU minutes against 3 to 6 before. A first cure, a 1 us step limit with a train of zero-width pulses to hold the step near the writes and reads, gave a write time of 243.4 ns at tt against 221.5 ns.
- Cause: a pulse of zero width gives the simulator no corners to stop at, so the step grew through the write. Scratch runs of the first 4.1 us of the tt run gave 221.5 ns with a 20 ns limit, 221.7 ns with 5 ns and 222.2 ns with 2 ns, so the 20 ns limit had converged.
- Fix: the pulses have a width of 1 ns and a corner every 19 to 20 ns through the two writes and the two reads, under a 1 us step limit. The same scratch run gave 222.7 ns with these pulses and 222.2 ns with corners every 9 to 10 ns.

## Write lost at fs_cold under mismatch

- Failed: in the restore bench's 100 mismatch samples at fs_cold, seed 42 flipped 52 ns before the wordline fell and then returned to its old state.
- Cause: the flip at fs_cold takes 1181 ns on average with a sigma of 64 ns, so the wordline fall at 1.4 us lies only 3.1 sigma out. This is the write_time row at fs_cold (1204 ns against 950 ns), seen under mismatch.
- Fix: none yet. It stays with the write_time row in the pending list.

## Written levels: three attempts

The rows written_high (at least 98% of VDD) and written_low (at most 2%) judge each written word one period after the CLK rise of its write. The access bench on this cut gives a high node of 97.5% at tt, 54.4% at fs_cold, 24.6% at sf_cold and 21.1% at ss_cold. The pass NMOS lifts the node only partway in the access phase and the pfet_01v8 pull-ups need microseconds for the rest. Three attempts were made on the one-cell restore bench with an added figure for each node one period after the write, on scratch copies of the cell and driver, at the nominal corners without mismatch. The drawn cell gives 97.9%, 21.6%, 26.1% and 57.5% there (tt, ss_cold, sf_cold, fs_cold), a flip of 1168 ns at fs_cold and a read SNM of 55.5 mV at sf_cold.

| Attempt | Written high, tt / ss_cold / sf_cold / fs_cold | What it breaks |
|---|---|---|
| 1. pfet_01v8 pull-up of 23 fingers of 1/0.15 a side, the fewest that reach 98% at sf_cold | not written / 10.1% / 98.1% / not written | The cell no longer writes at tt, ss_cold or fs_cold, and at fs_cold not even with BL at 0 V in a DC test. 256 cells leak 7986 nA at ff_hot against the macro's 50 nA sleep limit. |
| 2. pfet_01v8_lvt pull-up of 0.42/0.42 a side, the weakest lvt size that reaches 98% at sf_cold | not written / 99.99% / 98.8% / not written | No write at tt or fs_cold, a flip of 1126 ns at ss_cold, read SNM of 28.4 mV at fs_cold and 0 C, and 6356 nA of leakage for 256 cells at ff_hot. |
| 3. the drawn cell with its wordline at VIO during writes, the high bitline refilled by a driver copy with its restoring pair at L 0.35 | 97.1% / 74.1% / 50.0% / 99.9% | The falling wordline couples 0.24 to 0.30 V out of the high node through the pass gate, so even an ideal bitline leaves 72.7% at sf_cold. It costs 4.5 pJ a write at 1.8 V, 2.3 uW at 1 MHz with alternating reads and writes, against 0.08 uW for a write assist and 1 uW for the whole power row. It does fix the fs_cold write (23.5 ns). |

A pull-up that restores the node within a period at sf_cold overpowers the pass device at fs_cold, because the slow NMOS and fast PMOS of fs move the write ratio the wrong way, and a boost loses the level again as the wordline falls. The rows stay unmet with these figures, and the spacing carries the restore.

## Pattern at ss_cold after the decoder moved to VIO

- Failed: the whole run of `.ci/run` on a clean clone of commit d05a6c7 (the decoder on VIO with the third cut's output stage) read the pattern with 32 of 1024 bits wrong at ss_cold and none at the other four corners. Both wrong reads are of word 2 (cycles 18 and 50, one in each checkerboard phase), with all 16 bits inverted and the bitlines split the wrong way at SE. The stretch row at tt and 0.40 V read 8 bits wrong in one read (cycle 125). The third cut read none wrong at either.
- Measured so far: a scratch run of the first 11 us of the same deck at ss_cold shows word 2's cell 0 holding its written 1 at 10 us, and row 2's wordline up only in its own write cycle.
- The same run read 16 of 256 bits wrong in the retention bench at ss_cold, and the largest unselected wordline over the pattern at fs_cold was 62.1 mV (30.4 mV in the third cut). It ended SIGNOFF FAIL on these three rows and on the pending row wl_fall, which is now met at every corner and was taken off the list. It took 19612 s of user time and 138 s of system time (329 CPU minutes) and 60 minutes on 8 cores with -j 6, both configurations included.
- Cause: the simulator, not the circuit. A scratch run of the same deck to 40 us, run as signoff runs it (with its start-up file, which sets `ngbehavior=hsa`), shows that at the CLK rise of cycle 18 the A0 latch flipped from 0 to 1 in one step of 2.9 ns, so row 3 was read in place of row 2. Word 2's cell held its 1 throughout. In that step OPEN fell from 1.60 to 0.39 V and OPEN_N rose to 1.49 V, and no device of the latch could pull its QN node low (D and Q were both low). Under the trapezoidal rule the latch's nodes rang by about 30 mV from step to step through the whole precharge phase, and that history carried the Newton step into the latch's other state. Our earlier scratch runs without the start-up file took other steps and read word 2 right, which is why the first look found nothing.
- Fix: the benches that run the macro integrate with Gear's method (bench/macro.spice). The same 38.3 us run with `method=gear` selects row 2, with no ringing on the latch (44 nV against 66 mV peak to peak), in 2608 time points against 1896, and took 6.1 minutes of wall time against 4.6 for the trapezoidal run beside it. A run with `trtol=1` also selected row 2, in 3695 points. A run with `xmu=0.4` raised no wordline at all in cycle 18, so that setting was dropped.
- Cost: Gear's method takes about a third more CPU time in these decks, which the CPU table of the whole run records.

## Row 15 rose at CLK fall at fs_cold

- Failed: in the same whole run the largest unselected wordline over the pattern at fs_cold was 62.1 mV (30.4 mV in the third cut).
- Cause: a scratch run of that deck with every wordline saved puts the peak at 49.41 us, the CLK fall that ends the read of word 7, with the next read of word 8. While WL7 fell, WL15 rose to 103 mV. On the way from address 7 (0111) to 8 (1000) the predecode passes through 15 (1111) if A3 changes before the other three bits, and row 7's low predecode line is also row 15's. The latches opened 3.6 ns after CLK crossed half of VIO at fs_cold (2.5 to 4.4 ns over the corners, for a 3 ns CLK edge), while the row gates' CLK NMOS (nfet_01v8, slow at fs) still conducted.
- Fix: the four inverters that delay OPEN are drawn at L 2 in place of L 1. The latches now open 6.3 ns (ff_hot) to 12.9 ns (ss_cold) after CLK falls, from the same deck, and the address still settles within the 600 ns precharge phase.

## Random mix

`make random` runs tests/cases/random_sources.spice, written by bench/vectors.py with seed 1616: 110 cycles of 2 us, every word written first, then 52 reads and 58 writes at random. Every read follows an access with other data, 9 reads come exactly t_WR (50 cycles) after their word's write, one follows the inverse word, and 19 writes flip every bit of their word. No read comes sooner than t_WR after its word's write. The deck judges Q late in each precharge phase, as the pattern does, and SE comes 600 ns after CLK at every corner.

| Condition, 0.45 V | Bits wrong (of 832), dual-rail stage | Smallest split at SE | Bits wrong, sense decision on VIO | Smallest split at SE |
|---|---|---|---|---|
| tt | 0 | 244 mV | 0 | 220 mV |
| ss_cold | 0 | 66.3 mV | 0 | 70.8 mV |
| ff_hot | 5 | 334 mV | 0 | 400 mV |
| sf_cold | 0 | 186 mV | not run | |
| fs_cold | 0 | 36.2 mV | not run | |
| fs, 70 C, VIO 1.6 V | 0 | 192 mV | 0 | 184 mV |
| sf, 70 C, VIO 1.6 V | 0 | 367 mV | not run | |

The last two columns come from `signoff sim bench/random.toml random --corner X --samples 0 -j 1` at four conditions (ss_cold run later, beside the whole run of `.ci/run`), on the netlist of commit bcdf18c (sense decision on VIO, latch enable at L 2, Gear's method), seven runs at once with four pattern runs, each about 45 minutes of wall time. The other three conditions were not run on it, since the machine's memory holds about seven macro runs at once. The first three columns are from the first `make random` (`signoff sim bench/random.toml random` at the seven conditions, -j 6) on the netlist with the dual-rail output stage, which is not the netlist of this cut's last commit, which took 8364 s of user time and 41 s of system time (140 CPU minutes) and 37 minutes. The misses at ff_hot are analysed in "Output stage loses reads at ff_hot". The two later runs, on the two restoring structures described there, read 32 and 19 bits wrong at tt, 0 and 12 at ff_hot, and none at the other five conditions.


## CPU time of each bench

From the first whole `signoff run` of this cut, made by `.ci/run` on a clean clone of commit 0a5b0cb with an empty HOME, 8 cores. The whole run took 14960 s of user time and 118 s of system time (251 CPU minutes, `/usr/bin/time -v`) and 37.7 minutes of wall time, with at most 2.5 GB in one process. The table gives the minutes from each run's deck to its log, one ngspice process a core, which is close to its CPU time.

| Bench | tt | ss_cold | ff_hot | sf_cold | fs_cold |
|---|---|---|---|---|---|
| pattern (290 us, 144 accesses), 0.45 V | 29.4 | 19.4 | 28.7 | 20.4 | 29.7 |
| pattern, 0.40 V | 23.3 | | | | |
| access (two runs of 10 us) | 3.8 | 3.5 | 3.3 | 2.9 | 2.7 |
| wake (bisection, up to 6 runs) | 15.8 | 3.0 | 10.4 | 2.4 | 10.6 |
| retention (40 us) | 5.2 | 3.4 | 5.2 | 3.5 | 4.3 |
| sense, one run | 0.4 | 0.4 | 0.4 | 0.4 | 0.4 |

Mismatch samples: the sense bench's 30 at tt took 10.4 minutes and its 10 at fs_cold 3.6, and the snm bench's 100 at tt took 3.4. The sleep run at ff_hot took 4.0 minutes and the power run 2.2, and the planted fault's sleep run 5.2 (314 s). The pattern runs take 151 of the 251 minutes. The wake runs at tt, ff_hot and fs_cold pass their reads early, so their bisection runs all six trials. The 200-minute budget is missed by about a quarter, and the pattern must come down to about 20 minutes a run to meet it.

The second whole run, of commit b66ecf8 (WE in the footer), took 15474 s of user time and 121 s of system time (260 CPU minutes) and 36.0 minutes of wall time. Its run times lie within 2.6 minutes of the table's (the pattern took 27.1 minutes at fs_cold and 25.4 at 0.40 V), and its planted-fault run took 194 s. `make` runs the pattern at tt once, which took 28.9 and 29.4 minutes inside the two whole runs. It was not timed alone.

The third whole run, of commit 2e3a299 (the landing), took 13531 s of user time and 114 s of system time (227 CPU minutes) and 30.9 minutes of wall time, and ended SIGNOFF OPEN.

The whole run of this cut (the tree of the commit that brings the clock pin into the row gates, on this 8-core machine) took 12995 s of user time and 145 s of system time (219 CPU minutes) and 33 minutes of wall time, with at most 2.7 GB in one process, but four of its pattern runs were killed for memory a minute in. Its run times in minutes, from each run's deck to its log:

| Bench | tt | ss_cold | ff_hot | sf_cold | fs_cold |
|---|---|---|---|---|---|
| pattern, 0.45 V | 24.2 | 23.5 | 23.9 | 25.1 | 24.8 |
| pattern, 0.40 V | 24.0 | | | | |
| access | 4.0 | 5.0 | 3.2 | 4.0 | 2.8 |
| wake | 11.5 | 10.6 | 10.2 | 2.4 | 9.6 |
| retention | 6.5 | 5.3 | 4.6 | 5.7 | 5.8 |
| sense, one run | 1.5 | 1.2 | 1.3 | 1.5 | 1.4 |

The pattern times at ss_cold, ff_hot, sf_cold and fs_cold come from their rerun, four at once. The sense bench's 40 mismatch samples took 56.9 minutes, since that bench loaded SE with 15 more amplifiers. A capacitor of 210 fF now stands for them, which brings a sense run back to about a third. The sleep run took 7.4 minutes, the power run 1.7 and the planted fault's run 4.3. The wake runs at tt, ff_hot, ss_cold and fs_cold pass their reads and so run all six trials.

The whole run that `.ci/run` made on a clean clone of commit 491f647 with an empty HOME, with `signoff run -j 6`, took 17198 s of user time and 115 s of system time (289 CPU minutes) and 52 minutes of wall time, with at most 2.7 GB in one process, and ended SIGNOFF OPEN. Its six pattern runs gave the same figures as the runs above. The 200-minute budget is missed by about 45%, and the six pattern runs of about 24 minutes each are most of it.

The whole run that `.ci/run` made on a clean clone of commit 66d1f09 (136 accesses in the pattern, the wake search from 1 us, the power sequence whose writes flip their word) with an empty HOME took 18582 s of user time and 129 s of system time (312 CPU minutes) and 56 minutes of wall time, with at most 2.7 GB in one process, and ended SIGNOFF OPEN. Its run times in minutes, from each run's deck to its log:

| Bench | tt | ss_cold | ff_hot | sf_cold | fs_cold |
|---|---|---|---|---|---|
| pattern, 0.45 V | 24.9 | 26.2 | 25.5 | 27.8 | 26.4 |
| pattern, 0.40 V | 24.5 | | | | |
| access | 4.2 | 6.0 | 3.5 | 4.9 | 2.7 |
| wake | 15.6 | 12.1 | 13.1 | 7.2 | 13.2 |
| retention | 7.7 | 6.5 | 7.1 | 7.0 | 7.0 |

The sense bench took 19.5 minutes in all (5 corners and 40 mismatch samples), the snm bench 4.3, the sleep run 7.6, the power run 2.5 and the planted fault's run 3.9. Every run took about a tenth longer than in the run of commit 491f647, the wake runs at tt, ff_hot and fs_cold too, although they made five trials in place of six, so the spread between two whole runs on this machine is as large as the cuts of this commit. Every printed figure of the access, wake, retention, sense and snm runs is the same as in that run, and the sleep run's agree within 0.01% (its D sources are now tied to one). The pattern's figures moved with its new order (the split at fs_cold 0.012 mV against 0.52 mV, the droop at sf_cold 22.2% against 23.2%), and the power with its new sequence (2.25 against 2.14 uW). The budget of 200 CPU minutes is missed by about half. Bringing it within reach needs fewer devices in the periphery, since each column carries about 100 devices of write driver, sense amplifier and level shifter beside its 96 cell devices, or fewer time points in the pattern's cycle.

The whole run that `.ci/run` made on a clean clone of commit 9b76c1d (the wake search ending on the width of its bracket, with the same reads) gave the same table of figures, caught the planted fault at 32.7 uA and ended SIGNOFF OPEN. It took 19860 s of user time and 136 s of system time (333 CPU minutes) and 60 minutes of wall time. Its pattern runs took 30 minutes each against 25 to 28 in the run before, with no change to the pattern, which again shows the spread of this machine.

The whole run that `.ci/run` made on a clean clone of commit 642a158 with an empty HOME (the fourth cut: the decoder on VIO, the sense decision on VIO, the latch-enable delay at L 2, Gear's method in every macro bench and the access bench's reads at t_WR) took 39168 s of user time and 177 s of system time (656 CPU minutes) and 2 hours 1 minute of wall time, with at most 2.9 GB in one process. It ended SIGNOFF OPEN for signoff/sram16x16.toml (17 of 33 items, 6610 s) and SIGNOFF PASS for signoff/sram16x16_hot.toml (331 s), and caught the planted fault at 14453 nA. Its run times in minutes, from each run's deck to its log, with six runs at once:

| Bench | tt | ss_cold | ff_hot | sf_cold | fs_cold |
|---|---|---|---|---|---|
| pattern, 0.45 V | 52.5 | 55.6 | 56.3 | 55.4 | 56.3 |
| pattern, 0.40 V | 53.7 | | | | |
| access | 25.7 | 25.5 | 27.1 | 25.9 | 25.2 |
| wake | 11.2 | 6.3 | 3.3 | 5.8 | 8.2 |
| retention | 15.8 | 18.0 | 11.8 | 16.6 | 21.6 |

The 45 sense runs took 25.2 minutes in all, the 110 snm runs 4.6, the 35 restore runs 2.2, the sleep run 22.6, the power run 5.7 and the planted fault's run 5.3. The pattern runs are twice those of commit 66d1f09 (Gear's method), the access runs four to nine times (the reads at t_WR run the bench over some 100 us), and the retention and sleep runs 1.7 to 3 times. The pattern is half of the whole, and the access a fifth. The budget of 200 CPU minutes is missed by a factor of 3.3. This is in the pending row ci_two_cores.
