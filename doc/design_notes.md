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
- Fix: WLEN comes straight from the clock input, and two inverters buffer each NAND3 before the driver.

## Power over its limit: three attempts

The power row (at most 1 uW at tt, 0.5 V, 1 MHz) is not met. Each attempt is a power run at tt.

| Attempt | Change | Power |
|---|---|---|
| 1 | precharge gated by the CLK pin, write driver footer on CLK | 2.00 uW |
| 2 | data select devices of the write driver cut from 16 to 3 um2 of gate | 1.85 uW |
| 3 | SE raised on reads only, chosen cell, buffered wordline path | 1.87 uW |

A split of the supplies in a scratch copy of the run gave 1.3 uA into the precharge, 1.0 uA into the sense amplifiers, 0.6 uA into the control block, 0.4 uA into the write drivers' VVDD side, 0.3 uA into the decoder and 0.15 uA into the array. The precharge current is more than the written bitlines alone need, and its cause is not found yet.

## Spurious sense before each read

- Failed: the pattern's smallest split at SE reads 0.7 to 13 mV at corners with no read error.
- Cause: a bench fault. The system's SE is the AND of a pulse held to 95% of the cycle and the read flag, and the read flag of the next cycle rises at CLK fall while the pulse of a write cycle is still high. So SAE fires once in the precharge phase before a read, and the split is sampled one SAE edge early.
- Fix: not made yet. The split row is open with this reason.

## Late wordline at sf_cold and ss_cold

- Failed: the pattern at sf_cold and ss_cold reads 368 of 768 bits wrong, with no split at SE, and no read passes within 2 us of wake-up there. At fs_cold a second wordline reaches 447 mV, although no bit is read wrong.
- Cause: not pinned down yet. The access bench found no wordline edge at ss_cold within its window, which points at the decoder and latch path, whose every stage takes 50 to 300 ns at the cold corners.
- Fix: none yet. The pattern, wake, retention, access and wl_unselected rows are open.

## CPU time of each bench

From the whole `signoff run` of `.ci/run` on a clean clone, 8 cores shared by every run at once, as the CPU minutes that each ngspice process had used (ps).

| Bench | tt | ss_cold | ff_hot | sf_cold | fs_cold |
|---|---|---|---|---|---|
| pattern (256 us, 128 accesses) | 54 | 40 | 50 | 40 | 50 |
| access (two runs of 12.5 us) | 10 | 8 | 9 | 9 | 9 |
| wake (bisection, up to 6 runs) | 10 | 4 | 9 | 4 | 9 |
| retention (90 us, two macros) | stopped | stopped | stopped | over 40 | over 40 |
| snm (one run) | 0.05 | 0.05 | 0.05 | 0.05 | 0.05 |

The pattern runs at tt twice (the rows pattern_tt and pattern) and once more at 0.40 V. Each retention run holds 4.6 GB, and with other runs beside it the kernel's OOM killer stopped it at tt, ss_cold and ff_hot (marked stopped); the others were still running after 40 CPU minutes. The configuration now caps it at 30 minutes so that CI stays within its limit. The sleep and power benches take about 3 CPU minutes each at their one corner, and the 100 mismatch samples of snm about 4 minutes in all. Most of each run's first 90 s go into expanding the kit's device subcircuits.

## Retention reads fail at fs_cold

- Failed: the retention bench at fs_cold read 288 of 512 bits wrong, 146 after the real sleep and 142 from the decayed state, although the pattern at fs_cold reads no error.
- Cause: not found yet. Both runs read 16 words in a row after wake-up, where the pattern always reads the word it has just written, so a slow sense with a leftover split from the previous cycle is a suspect (the same hole as review finding P4).
- Fix: none yet. The retention row is open.
