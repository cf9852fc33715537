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

The plan's pull-down stack puts the WDEN and data devices in series, each with 0.45 V of gate drive. At fs_cold that stack took 558 ns to pull a bitline below 10% of VDD. Each side now has one wide lvt pull-down above the CLK footer, whose gate is a NOR of the data and WDEN's complement on VVDD. The NOR sits off the bitline, so the bitline sees one drain a side, and a read still sees no path from BL to BLB.

## Sense amplifier output

The set-reset latch behind the arbiter took over 100 ns to turn at fs_cold. The arbiter's two outputs now drive Q directly through a set and a reset driver. A keeper holds Q between senses and is cut while SAE is high, so it never fights a decision. CLAMP still forces Q low.

## Level shifter

Each Q is lifted from VVDD to VIO by a current-mirror shifter. IN and its complement sink current from a pfet_01v8 Wilson mirror on VIO, so no PMOS on VIO fights a pull-down of 0.45 V gate drive, and the mirror carries current only while the output moves. An output stage with a skewed threshold drives Q, and CLAMP holds Q low through a pull-up that it also limits.

## WE in the write driver's footer

The write driver gets the WE pin as a port, on an NMOS in series with its CLK footer. WDEN carries about 1.6 pF of write-driver gates, and its fall after a write outlasts the 600 ns precharge phase at the cold corners and even at tt with the first cut's control, so the pull-down gates can still be high when the next CLK rises. With WE in the footer, a read cycle can't pull a bitline whatever WDEN is doing. WE changes only at CLK fall, when the CLK device is already turning off, and both footer gates swing to VIO.
