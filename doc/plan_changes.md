# Changes to the macro plan

The first device runs showed that three parts of the plan can't work on the kit's models at 0.45 V, and a second review of the plan added five cases. This note gives the plan as we build it. Everything not named here is as in "Architecture of the 16x16 near-threshold SRAM macro".

Currents are per um of width, from `make device-currents` (doc/device_currents.md).

| Device, L | On, sf_cold, 0.45 V | Off, ff_hot, 0.55 V |
|---|---|---|
| pfet_01v8, 0.5 um | 0.2 pA | 0.1 pA |
| pfet_01v8_hvt, 0.15 um (kit cells) | 3.1 pA | 2.1 pA |
| pfet_01v8_lvt, 1 um | 4.6 nA | 2.0 nA |
| pfet_01v8_lvt, 0.35 um, gate at 1.8 V | | 0.02 pA |

## Input levels and the system supply

The kit's standard cells can't run at 0.45 V. Their pull-ups are pfet_01v8_hvt, and a sky130_fd_sc_hd__inv_4 on 0.45 V takes 2.5 us to rise into 20 fF at tt and never rises at sf_cold. The controller that drives the macro therefore runs on a logic supply VIO of 1.6 to 1.95 V (1.8 V nominal), where the kit's Liberty files apply. The benches model it with kit cells on VIO.

Every input of the macro ends on transistor gates, so a 1.8 V swing is safe:
- CLK, WE, SE, A[3:0] and D[15:0] enter through lvt inverters or clocked inverters on VVDD.
- SLEEP goes straight to the header gate and to an inverter on VDD.

Q swings between VSS and VVDD and is held at 0 in sleep.

## Header

The header is a wide pfet_01v8_lvt whose gate is SLEEP at the VIO swing. In sleep its gate sits about 1.25 V above its source, so its channel is cut off far below the sleep budget (super cut-off), while at wake-up it has the full 0.45 V of drive at sf_cold.

A pfet_01v8 or pfet_01v8_hvt header can't be made to work. Its on-current at sf_cold is a few pA per um, so charging 0.2 pF in 400 ns would take some 100 mm of width. An lvt header with its gate swinging only to VDD gives an on/off ratio of 1 to 3 between sf_cold and ff_hot at any width, against the 40 that wake-up and sleep need together.

## Write driver supply

The write driver gets a VDD port. The cross-coupled PMOS pair that restores the high bitline, its enable device and their n-well are on VDD, and the enable gate is driven by a small inverter on VDD. No VVDD diffusion or well touches a bitline, so the precharged bitlines can't feed VVDD in sleep.

## Precharge driven by CLK

The precharge devices take CLK itself as their gate signal (PRE_N is the CLK pin). CLK arrives at the VIO swing, so during the access phase the precharge PMOS sit about 1.35 V beyond cut-off and leak nothing into a read, and they can be small lvt devices that still restore a bitline within the precharge phase at sf_cold. An lvt precharge gated at VDD would leak about as much at fs_cold as the cell reads, because the lvt PMOS off-current at fs_cold and its on-current at sf_cold differ by a ratio of only 25 to 40.

Sleep is entered and held with CLK low, so the precharge stays on and the bitlines stay at VDD through sleep and wake-up, as before. The NOR of PRE and SLEEP in the header and the PRE output of the control block are dropped. Precharge now turns on at CLK fall, while the wordline is still falling. So that the precharge and a write driver never fight, the write driver gets a CLK port, and its pull-down stack ends in a footer NMOS gated by the CLK pin, which releases the bitline at the same edge.

SAE follows SE through two inverters. The system raises SE on reads only and drops it just before CLK falls (see the cycle below). The equaliser collapses the split at CLK fall, so the sense latch must still decide within the access phase.

The input latches open as soon as WLEN has fallen after CLK fall, rather than after a fixed delay. With WLEN low no wordline can rise, and the CLK footer has already released the write drivers.

## VVDD charge during an access

A wordline of 60 to 250 fF draws its charge from VVDD. We place a kit MIM capacitor (sky130_fd_pr__cap_mim_m3_1) on VVDD so that one wordline and the sense amplifiers draw VVDD down by less than 10%, and size the header to restore it within a cycle at sf_cold as well as to wake the macro within its budget. Two project rows follow: the VVDD droop during an access and the CLK-to-wordline time.

The CLAMP NAND must not see a drooping VVDD as a low input. Its VVDD input drives a strong NMOS and a weak PMOS, so that its threshold on VVDD lies well below the droop limit.

## Cycle, pattern and retention

The benches at 0.45 V and 0.40 V use one cycle of 2 us, with CLK high for 1.4 us (70%) and low for 0.6 us. The power bench keeps the specification's 1 MHz at tt and 0.5 V, with CLK high for 0.7 us. SE rises a fixed delay after CLK rise on reads only and falls 20 ns before CLK falls, where the next cycle's inputs change, so no write cycle sees a sliver of SE.

No read follows the write or read of its own data:
1. Write the checkerboard into all 16 words, then read all 16. Do the same with the inverse (64 accesses).
2. Clear every word (16 writes of 0x0000), then walk a lone 1 down column 0. In each step we write 0x0001 into word r, read word r + 1 (which holds 0), read word r and write 0x0000 back (64 accesses).

The retention bench is one macro. It starts from the decayed state of a long sleep by .ic, with every node behind the header at 0 V and the cells holding the stored words, keeps SLEEP high for 5.4 us, wakes and reads every word back in an order that alternates even and odd words, so every bitline flips from one read to the next. The words and the inputs of every bench come from bench/vectors.py as PWL sources, which keeps ngspice's default step control (an XSPICE source would force trtol to 1).

## Controller

The controller sram_ctrl (not built yet) runs on VIO with the kit's cells. Its outputs enter the macro through the input stages above. The wake bench will include that boundary once the controller exists.

## Bitcell pull-up

The pull-up pfet_01v8 is drawn shorter than the NMOS devices, though still longer than minimum. This device's threshold rises steeply with L, and its on-current at sf_cold falls from 11 pA per um at L = 0.25 um to 0.04 pA per um at L = 1 um. A partly written node must be pulled up within a precharge phase, so the pull-up L comes from the sweep of cell L with write and read-after-write in view.

## Write driver pull-down

The plan's pull-down stack puts the WDEN and data devices in series, each with 0.45 V of gate drive. At fs_cold that stack took 558 ns to pull a bitline below 10% of VDD. Each side now has one wide lvt pull-down above the footer, whose gate is a NOR on VVDD of the data and WE's complement (last section). The NOR sits off the bitline, so the bitline sees one drain a side, and a read still sees no path from BL to BLB.

## Sense amplifier output

The set-reset latch behind the arbiter took over 100 ns to turn at fs_cold. The arbiter's two outputs now drive Q directly through a set and a reset driver. A keeper holds Q between senses and is cut while SAE is high, so it never fights a decision. CLAMP still forces Q low.

## Level shifter

Each Q is lifted from VVDD to VIO by a shifter whose input devices only steer current. IN (0 to VDD) can't turn off any PMOS on VIO, so a rising IN pulls a pfet_01v8 diode mirror on VIO that raises a state node, and a falling IN is sensed by an lvt NMOS with VDD on its gate and IN on its source, whose mirror drives a VIO-level pull-down of the state node. A device gated by the state node cuts each branch once the state has moved, so neither static state draws current, and a keeper fed through a diode holds the state without ever fighting a pull-down. CLAMP is lifted to the VIO level by a smaller copy of the same core, which holds the state low while CLAMP is high.

## WE in the write driver's footer

The write driver gets the WE pin as a port, on an NMOS in series with its CLK footer. WDEN carries about 1.6 pF of write-driver gates, and its fall after a write outlasts the 600 ns precharge phase at the cold corners and even at tt with the first cut's control, so the pull-down gates can still be high when the next CLK rises. With WE in the footer, a read cycle can't pull a bitline whatever WDEN is doing. WE changes only at CLK fall, when the CLK device is already turning off, and both footer gates swing to VIO.

## Clock pin in the row gates, and no WDEN or SAE buffers

At the cold corners every gate on VVDD is slow, because an lvt NMOS with 0.45 V on its gate carries 18.7 nA per um at fs_cold, about what an off lvt PMOS of L 0.35 um leaks there (19.8 nA per um). An NMOS edge that drives the gate of a like device then takes some 100 ns, and the first cut's path from CLK to the wordline has four of them. An lvt NMOS whose gate is at 1.6 V carries 156 uA per um at fs_cold, four orders more (doc/device_currents.md). Every input pin of the macro swings to VIO, so we put the pins themselves on the gates that set the cycle's edges and keep the VVDD logic off the critical paths. The pins' added gate load is the system's to drive, and the datasheet will give each pin's capacitance.

- WLEN is the CLK pin. Each row's NAND3 takes CLK as its third input, with that NMOS at the bottom of the stack, so the row gates are cut the moment CLK falls and open the moment it rises. The predecoded lines settle during the precharge phase and are off the CLK-to-wordline path, which has one NMOS edge (the NAND3 output falling into the driver PMOS gate) and one PMOS edge (the wordline).
- WLOFF is CLK's complement at the VIO swing, made by one inverter of pfet_01v8 and nfet_01v8 on VIO in ctrl, which gets a VIO port. It drives one small lvt NMOS on every wordline in the decoder's driver stage, so every wordline is pulled low within nanoseconds of CLK fall and held low through the precharge phase and sleep, at any corner. The driver's own NMOS then only holds the unselected wordlines against the driver PMOS leakage during an access. The CLAMP-driven wl_clamp stays as planned for wake-up.
- LATCH is CLK's complement on VVDD, and the CLK pin itself is the latches' complementary gate. The address and data latches are transparent for the whole precharge phase and close at the CLK rise through devices gated at the VIO swing. No wordline can rise and no driver can write while CLK is low, because the NAND3s and the write drivers' footers take the CLK pin directly, so the latches need no delay behind the wordline fall.
- WDEN is removed. The footer of CLK and WE pins alone enables a write. Each pull-down gate is a NOR of the latched data and WE's complement, which an inverter in each write driver makes from the WE pin, so the gates are low in every read cycle and move only in the precharge phase, after WE has changed at CLK fall. The restoring pair is enabled by a NAND of the CLK and WE pins on VDD in each write driver. This drops WDEN's 1.6 pF and its slow fall, and the kick and charge sharing of a pull-down gate held high into a read (review findings W1 and W2).
- SAE is the SE pin. The sense amplifiers' tail, reset and keeper gates swing to VIO, so the tail is a hard switch and the reset PMOS is cut far below its threshold while the amplifier senses.

The ctrl block shrinks to the two inverters (LATCH on VVDD and WLOFF on VIO). The write driver loses its WDEN port, the row decoder's WLEN port becomes CLK and it gains WLOFF, and ctrl loses WE, SE, WLEN, WDEN and SAE. WE is not latched. It must change only after CLK has fallen, which the controller's launch at CLK fall gives, and the datasheet states it as a hold time of WE after CLK fall (review finding C4). A latch on WE in each driver would put about 2 um2 more of gate on LATCH in every column. Devices gated at the VIO swing are drawn at minimum size, because such a gate carries about 150 uA per um and every fF of it is charged to 1.8 V by the system in each cycle (C3). CLK to wordline is budgeted at ss_cold as well as at sf_cold and fs_cold, since its path now has one NMOS and one PMOS edge (C2).

## Row decoder on VIO

At fs, 0.45 V, 70 C an off pfet_01v8_lvt of L 0.35 leaks 230 nA per um, while an nfet_01v8_lvt of L 0.5 with 0.45 V on its gate carries 93.5 nA per um (doc/device_currents.md, fs_hot). In a scratch deck of the driver devices alone at fs, 70 C the 36 um driver PMOS of an unselected row leaks 3.0 uA with its wordline at 50 mV, and the 8 um driver NMOS sinks 0.8 uA there. Holding 50 mV by width alone needs about 30 um of NMOS at L 0.5 on every wl_n, with no margin, whose gate the NAND3 stack then can't pull down within the access budget at fs_cold. The predecode NOR2 fails the same way (one off 10 um PMOS against 8 um of NMOS). No ratio of widths or lengths helps, because the lvt PMOS's on-current at sf_cold and its off-current at fs, 70 C differ by only 1.9 to 2.2 times at every L from 0.35 to 1 um.

The cure is the one that the header and the precharge already use, a gate beyond its rail:
- The address latches, the predecode NOR2 and the row NAND3 move from VVDD to VIO and are drawn in nfet_01v8 and pfet_01v8. Their inputs (A, CLK) are at the VIO swing already, so no level shifter is needed, and at 1.6 V these devices switch in nanoseconds at every corner.
- The wordline driver stays an inverter whose PMOS source is VVDD, so the wordline still swings to VDD. Its gate wl_n swings 0 to VIO. An unselected row's driver PMOS sits 1.15 V or more beyond cut-off, and its NMOS holds the wordline with the full VIO on its gate.
- The latches open after a short delay behind CLK fall, so a new address never reaches a NAND3 whose CLK device is still on. The NAND3's own CLK devices end every access at CLK fall, so WLOFF and its pull-downs go.
- In sleep VIO stays up with CLK low, so every wl_n sits at VIO and every driver NMOS holds its wordline, beside the CLAMP-driven wl_clamp.

The energy is the selected row's wl_n, about 0.1 pF charged to VIO once a cycle (about 0.3 pJ, 0.3 uW at 1 MHz). It replaces the leakage of fifteen 36 um driver PMOS at their gate's rail, about 0.66 uA at tt, 0.45 V (0.3 to 0.4 uW at 0.5 V). The decoder's VIO leakage counts in the sleep row. The decoder is up at wake-up before VVDD, so it drops out of the wake-up path.

## Write-to-read spacing

A flip is not a finished write. After the wordline falls, the written high node is charged by the cell's pfet_01v8 pull-up alone. Of the two ways that remain (architecture, Budgets), we take the spacing, from the power budget term by term:
- A wordline boosted to VIO in write cycles costs about C_wl x VIO^2 = 1.4 pF x 3.2 V^2, or 4.5 pJ a write, and a 0.4 V top-up from VIO about 1 pJ. At 1 MHz with alternating reads and writes that is 2.3 uW or 0.5 uW, against the 0.08 uW that the budget leaves for a write assist. A boost also needs the high bitline refilled during the write (about 30 nA at sf_cold).
- A spacing costs no energy. The read of a word must come at least t_WR after the CLK rise of its write. The controller (sram_ctrl) enforces it and the datasheet states it. A read of the word written in the cycle before is forbidden by it.

t_WR is the largest time over the corners, 0 C and 70 C, from the CLK rise of a write to both written nodes within 2% of their rails, with margin. A scratch run of the third cut's access sequence, run on to 60 us, gives the time to the high node at 98% of VDD in the table below (design notes, Restore after a write). The low node is within 2% at the first CLK rise at every corner but fs_cold (about 0.045 V there). The spacing is therefore set by the pull-up at sf_cold, about 40 us, and t_WR would be about 45 us. That is 22 cycles of 2 us, or 45 cycles at 1 MHz.

| Corner | High node at the first CLK rise | CLK rise of the write to the high node at 98% |
|---|---|---|
| tt | 0.440 V (98%) | 2.0 us |
| ff_hot | 0.550 V | 1.4 us |
| sf, 70 C | 0.450 V | 1.5 us |
| fs_cold | 0.156 V | 5.8 us |
| ss_cold | 0.092 V | 22.2 us |
| sf_cold | 0.112 V | 40.3 us |

At fs, 70 C the run gives no figure, because the unselected wordlines of the third cut disturb the written words there (first section). The access bench measures it at every corner (restore_ns) and reads each written word at t_WR, and the written levels at the first CLK rise after a write stay a row of their own. The pattern and `make random` honour t_WR.

### After the review

The review of this change (doc/design_review.rst, F1 to F4) found the wordline hold and the latch race sound and changed four points before anything is built:
- Every pfet_01v8 on VIO is drawn at L 0.25 or longer, since at L 0.15 a decoder on VIO leaks 325 nA from VIO in sleep at ff_hot.
- The driver PMOS is no longer limited by its leakage, so its width is chosen for the wordline's rise at sf_cold (36 um reaches 98% only 438 ns after CLK rise) against the wl_n energy.
- The decoder's power term is taken from a supply split of the power bench's sequence, latches and predecode included, before the decoder is sized. The reviewer's decks put it at 0.72 to 1.06 uW, against 0.15 uW in the budget, so the power budget is redone with it.
- t_WR comes from fixed-seed mismatch samples at sf_cold and at sf and fs, 70 C, with the tail set for 256 cells, and is stated in microseconds. The restore time doubles with about every 30 mV of pull-up threshold, so the 40 us of the corner run is a floor. sram_ctrl keeps a pending bit a word with a counter that restarts at every write and stalls a read of a pending word, and the datasheet states the stall. If t_WR comes out too long for the system, the boosted write wordline is weighed again.

### As built

- The decoder is built as planned, with every VIO device at L 0.25 or longer. The driver PMOS stays at 36 um for now, since its width is weighed against the wl_n energy in the power and access work that follows. The decoder's power term has not been split out of the power bench yet.
- The latches open behind a four-inverter copy of CLK (L 1 devices), through a NOR of CLK and that copy, and close at CLK rise.
- The output stage of the sense amplifier failed at fs, 70 C once the wordlines held, so the dual-rail stage of the plan was built in the same cut (design notes, Sense output floated up at fs, 70 C). It was taken out again, because the arbiter's two outputs both rise early and the stage then read the pattern wrong at tt and ff_hot (design notes, Output stage loses reads at ff_hot). It comes back once the arbiter is fixed.
- t_WR is 100 us (design notes, Restore after a write). The access bench reads each of its two words exactly t_WR after its write, with CLK low in between.

## Sense decision on VIO

The third cut's sense output stage is lvt CMOS on VVDD. At fs, 0.45 V, 70 C its output node floats up with no read (an off 4 um lvt PMOS leaks about 0.9 uA against 0.2 uA in the keeper), and the arbiter's losing output rises too, since an off lvt PMOS of the lock-out leaks more than the lock-out NMOS sinks (design notes, Sense output floated up at fs, 70 C, and Arbiter lock-out at fs, 70 C). The dual-rail stage of the plan cured fs, 70 C but read wrong at tt and ff_hot, because its VIO output latch saw both dynamic nodes fall part of the way (design notes, Output stage loses reads at ff_hot).

The change keeps the gate-beyond-its-rail cure and drops the VIO latch:
- The arbiter's two outputs pull down two nodes on VIO, set_n and reset_n, precharged by a pfet_01v8 while SAE is low, each through an lvt NMOS gated by its output, an nfet_01v8 gated by the other node, and a footer on SAE. The node that falls first cuts the other's path with a gate at VIO.
- set_n is the gate of the Q driver PMOS on VVDD. With set_n at VIO (every idle phase, and every read of a 0) that PMOS sits more than 1 V past cut-off, and it turns on only once set_n has fallen below about VVDD less its threshold, so a partial fall of set_n from an early rise of the losing output does nothing.
- The Q pull-down stays an lvt NMOS gated by the BLB-side output, and the keeper, the clamp and the level shifter stay as in the third cut. If the losing output rises late at fs, 70 C after a read of a 1, that NMOS (3 um at L 0.75) loses to the on driver PMOS. After a read of a 0, reset_n has cut the set path, so a late rise of the BL-side output can't turn the driver PMOS on.
- A dummy NMOS gives the BL-side output the gate load of the Q pull-down, so the two outputs stay matched.

Cost: each read charges one node of about 20 fF a column to VIO (about 0.06 pJ a column at 1.8 V, 0.5 uW for 16 columns at 1 MHz of reads), and the arbiter's outputs carry 7 um of L 0.75 gate in place of 4 um of mixed gate, which slows SE to Q at sf_cold.

### After the review

The review of this change (doc/design_review.rst, S1 to S4) found the hold of both nodes, the partial falls and the sleep current sound. It showed that a losing output at VVDD pulls a 1 down once SAE falls and set_n is refilled, so the Q pull-down now has two nfet_01v8 in series, gated by set_n and by SAE. The slow fall of set_n for a read of 1 (S1) and the VIO energy per read (S3) are weighed with the access and power rows, which are unmet already.
