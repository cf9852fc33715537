# sram16x16: a 16-word by 16-bit near-threshold SRAM macro on SKY130

The macro stores 16 words of 16 bits in 6T cells and reads and writes them at 0.45 V. Its cells are nfet_01v8 and pfet_01v8 devices drawn longer than minimum, which steepens their subthreshold slope and keeps the read noise margin wide at every corner. The array sits on the always-on supply VDD. The periphery sits on a virtual supply VVDD behind a PMOS header that is cut off in sleep. NMOS clamps hold every wordline and Q low in sleep once CLAMP has risen, which is slow at sf_cold and ss_cold. Until then the decoder's drivers, with VIO on their gates, hold the wordlines, and Q keeps its last value. Every block is a hand-written SPICE subcircuit on the open SKY130 PDK (sky130A under $PDK_ROOT), simulated in ngspice at transistor level.

This is the fourth cut. The row decoder runs on VIO, so the drivers of unselected wordlines are held off by gates at 1.6 V or more, and the sense amplifier's decision sits on two precharged nodes on VIO that hold the Q driver off beyond its rail. Together they make the macro read right at fs and sf, 0.45 V, 70 C, which the five corners miss. A word must not be read sooner than t_WR = 100 us after the CLK rise of its write, because the cell's pull-up finishes the write slowly at the cold corners. The benches of the whole macro integrate with Gear's method and KLU. Even so, a closed address latch can flip in one step of a long-step run, with no device able to move it. A flip of a latch whose input and output are both steady is the simulator's, and a smaller step limit removes it. The access, wake and power rows are still open, and every unmet row and open fault is listed in signoff/pending.

## Block diagram

```
  VDD (always-on) ─────────────┬──────────────────────────┬──────────────┐
  SLEEP (VIO swing) ─► header ─┴─ VVDD                     │              │
                        └─ CLAMP = NAND(not SLEEP, VVDD)   │              │
  CLK (VIO swing) ─► ctrl ─► LATCH (VVDD) for the write drivers           │
  A[3:0], CLK ─► row_decoder (latches, predecode, NAND3 on VIO; drivers on VVDD) ─► WL[15:0] ─► sram_array (16 x 16 bitcell)
                  wl_clamp (CLAMP) ──────────┘            │ BL/BLB[15:0]
  CLK ─► precharge x16 on VDD ───────────────────────────┤
  D[15:0], WE, CLK ─► write_driver x16 (D latch, CLK and WE footer) ┤
                    SE ─► sense_amp x16 (decision on VIO)┴─► level_shifter x16 ─► Q[15:0] (VIO level)
```

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 0.45 to 0.55 V | array, precharge, header, always-on gates, clamps |
| VSS | ground | | |
| VIO | supply | 1.6 to 1.95 V | the row decoder's latches, predecode and row gates, the sense amplifiers' decision nodes and the output level shifters |
| SLEEP | input | VIO | 1 cuts the header off and turns the clamps on |
| CLK | input | VIO | high is the access phase, 1.4 us of a 2 us cycle at 0.45 V; low is precharge |
| WE | input | VIO | 1 writes D in the access phase |
| SE | input | VIO | sense enable, raised on reads only, 600 ns after CLK rise at 0.45 V (800 ns at 0.40 V), until 20 ns before CLK falls |
| A[3:0] | input | VIO | word address, latched at CLK rise |
| D[15:0] | input | VIO | write data, latched at CLK rise |
| Q[15:0] | output | VIO | read data, held from one sense to the next; cleared in sleep once CLAMP has risen and then 0 during wake-up, but at sf_cold and ss_cold Q keeps its last value through a short sleep and until the first read after wake-up, so the system must not rely on Q in sleep or wake-up |

A shorter cycle, such as 1 MHz, is not covered at 0.45 V.

VIO is the 1.6 to 1.95 V logic supply of the system that drives the macro, where the PDK's standard cells work. Every input ends on transistor gates, and each Q is lifted from VVDD to VIO by a level shifter with no static current. A and D may change at CLK fall, and WE only once CLK has fallen below VIO/2, because WE is not latched. Sleep is entered and left with CLK low, and SE and WE must be low from before SLEEP rises until the first access after wake-up. VIO must stay up through sleep, because the header is held off by SLEEP at the VIO level. Sensing must complete before CLK falls, since the precharge turns on at that edge. A word must not be read sooner than t_WR = 100 us after the CLK rise of its write, at any corner, and reads of other words may come in between.

## Results

All figures are schematic, since the array is not drawn yet. The table below comes from the whole `signoff run` that `.ci/run` made on a clean clone of commit 66d1f09 with an empty HOME, on this 8-core machine, which ended SIGNOFF OPEN, and is the third cut's. The fourth cut's whole run is not recorded here yet. Its single-bench runs (design notes, Sense decision on VIO) read the pattern with no bit wrong at tt, ss_cold, sf_cold and fs_cold and at fs and sf, 0.45 V, 70 C, and the retention bench with none wrong at the five corners, and its known misses are in signoff/pending. The worst corner of each row is named.

| Row (specification limit) | Figure | Corner | Status |
|---|---|---|---|
| pattern_tt: 0 errors at tt, 0.45 V | 0 of 1024 bits | tt | met |
| pattern: 0 errors at every corner, 0.45 V | 0 of 1024 bits | every corner | met |
| pattern_040 (stretch): 0 errors at tt, 0.40 V | 0 of 1024 bits | tt | met |
| access: at most 200 ns | no value (weak cell after a write) | fs_cold | open (134 ns at tt, 53 ns at ff_hot, 746 ns at sf_cold, 1102 ns at ss_cold) |
| access_stretch: at most 60 ns | 53 ns at ff_hot | fs_cold | missed, gates nothing |
| read_snm: at least 45 mV | 55.5 mV | sf_cold, 0 C | met |
| read_snm_mismatch: mean minus 3 sigma at least 27 mV | 88.5 mV (100 samples) | tt | met |
| read_to_leak: at least 3 | 1052 | ff_hot, 0.45 V | met |
| wake: at most 1000 ns | no read within 2 us | sf_cold | open (717 ns at tt, 827 ns at ff_hot, 999 ns at fs_cold, 1731 ns at ss_cold) |
| retention: 0 errors | 0 of 256 bits | every corner | met |
| sleep_leakage: at most 50 nA | 26.5 nA (1.2 nA of it from VIO) | ff_hot, 0.55 V | met |
| power: at most 1 uW | 2.25 uW, and 3.38 uW more that the system's drivers draw from VIO through the pins | tt, 0.5 V, 1 MHz | open |
| split (project): at least 20 mV | 0.012 mV | fs_cold | open (14.2 mV at ss_cold, 15.9 mV at sf_cold, 197 mV at tt) |
| wl_unselected (project): at most 50 mV | 30.4 mV | fs_cold | met |
| droop (project): at most 5% | 22.2% | sf_cold | open (17.4% at tt) |
| clk_wordline (project): at most 40 ns | 354 ns | sf_cold | open (32 ns at tt, 11 ns at ff_hot, 88 ns at fs_cold, 136 ns at ss_cold) |
| wl_fall (project): at most 150 ns | 5.0 ns, no value at fs_cold | ss_cold | open |
| wl_level (project): at least 98% | 92.4% | sf_cold | open (99.3% at tt, 95.8% at ff_hot) |
| write_time (project): at most 950 ns | 1205 ns | fs_cold | open (201 ns at tt) |
| written_high (project): at least 98% | 20.3% (97.8% at tt), from the access bench of commit 4fa60ed | ss_cold | open (23.5% at sf_cold, 34.8% at fs_cold) |
| written_low (project): at most 2% | 10.8%, from the access bench of commit 4fa60ed | fs_cold | open (within 2% elsewhere) |
| wl_wake_peak (project): at most 50 mV | 4.6 mV | ff_hot | met |
| sense_offset (project): sigma at most 5 mV | 4.66 mV (30 samples) | tt | met |
| sense_read (project): 0 errors at the 20 mV split | 0 | every corner | met |
| sense_read_mismatch (project): 0 errors, fs_cold | 0 in 10 samples | fs_cold | met |
| sleep_entry_ones (project): every Q high before sleep | 16 bits | ff_hot | met |
| q_in_sleep (project): at most 100 mV | 1.8 mV | ff_hot | met at ff_hot, where the row runs; Q fails to clear at sf_cold and ss_cold, where it stays high through a short sleep |

The written_high and written_low rows come from `signoff sim signoff/sram16x16.toml access` at the five corners on commit 4fa60ed, which gave the same access, write and wordline figures as the whole run. At fs_cold that run has no value for any access row, so its written levels are read from its log.

The planted fault (one header finger on SLEEP_N) was caught by sleep_leakage (32.7 uA). The model, logic and flow rows have no bench yet, because the model and the controller are not built. The run took 18582 s of user time and 129 s of system time (312 CPU minutes) and 56 minutes with six runs at once, against a budget of 200 CPU minutes.

## Commands

| Command | What it does |
|---|---|
| `make` | the pattern bench at typical and 0.45 V (`signoff sim signoff/sram16x16.toml pattern --corner tt --at vdd=0.45`) |
| `make test` | the measurement tests, then `signoff run signoff/sram16x16.toml -j 6` and `signoff run signoff/sram16x16_hot.toml -j 6` under one `/usr/bin/time -v`, then the pending list |
| `make sweep-l` | the sweep of cell L, which writes doc/cell_sweep.md and doc/snm_vs_l.png |
| `make device-currents` | the device table of doc/device_currents.md, at the five corners and at sf and fs, 0.45 V, 70 C |
| `make vectors` | the PWL input sequences and the stored words of the benches in tests/cases |
| `make crossings` | outside CI: the sense and access benches at the four corner crossings of bench/crossings.toml, the sleep bench at ff_hot with VIO at 1.6 V, the wake bench with the passives against the transistor corner, and the pattern at fs and sf, 0.45 V, 70 C |
| `make random` | outside CI: a fixed-seed mix of 110 reads and writes (tests/cases/random_sources.spice), every read at least t_WR after its word's write, at the five corners and at fs and sf, 0.45 V, 70 C |

The project needs `signoff`, the sign-off command installed on the machine, and ngspice. signoff judges every row of the specification over the corners and mismatch, and its last line decides: only SIGNOFF PASS is signed off. While rows are open it ends SIGNOFF OPEN.

## Files

| Folder | Contents |
|---|---|
| spice/ | one block a file: bitcell, sram_array, row_decoder, wl_clamp, precharge, write_driver, sense_amp, level_shifter, header, ctrl and the top level sram16x16 |
| bench/ | the ngspice decks, their shared include of the macro with its drivers and loads, the sequence generator and the crossing corners |
| measure/ | the SNM measurement and its tests, the cell L sweep, the device table |
| signoff/ | the sign-off configuration, its companion for fs and sf at 70 C, the locked limits and the pending list |
| tests/cases/ | inputs that the project writes itself |
| tests/faults/ | the planted faults, as patches |
| doc/ | design notes, the design review, the changes to the plan, the sweep table and plots |
