# sram16x16: a 16-word by 16-bit near-threshold SRAM macro on SKY130

The macro stores 16 words of 16 bits in 6T cells and reads and writes them at 0.45 V. Its cells are nfet_01v8 and pfet_01v8 devices drawn longer than minimum, which steepens their subthreshold slope and keeps the read noise margin wide at every corner. The array sits on the always-on supply VDD. The periphery sits on a virtual supply VVDD behind a PMOS header that is cut off in sleep, while NMOS clamps hold every wordline and Q low. Every block is a hand-written SPICE subcircuit on the open SKY130 PDK (sky130A under $PDK_ROOT), simulated in ngspice at transistor level.

This is the second cut. It reads and writes at tt and ff_hot, with every read following other data, but the decoder and control are still the first cut's, and the pattern fails at fs_cold, sf_cold and ss_cold. Every unmet row is listed in signoff/pending with its figure.

## Block diagram

```
  VDD (always-on) ─────────────┬──────────────────────────┬──────────────┐
  SLEEP (VIO swing) ─► header ─┴─ VVDD                     │              │
                        └─ CLAMP = NAND(not SLEEP, VVDD)   │              │
  CLK, WE, SE (VIO swing) ─► ctrl ─► WLEN, WDEN, SAE, LATCH               │
  A[3:0] ─► row_decoder (input latches) ─► WL[15:0] ─► sram_array (16 x 16 bitcell)
                  wl_clamp (CLAMP) ──────────┘            │ BL/BLB[15:0]
  CLK ─► precharge x16 on VDD ───────────────────────────┤
  D[15:0] ─► write_driver x16 (D latch, WDEN, CLK footer) ┤
                                sense_amp x16 (SAE) ─────┴─► level_shifter x16 ─► Q[15:0] (VIO level, 0 in sleep)
```

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 0.45 to 0.55 V | array, precharge, header, always-on gates, clamps |
| VSS | ground | | |
| VIO | supply | 1.6 to 1.95 V | the output level shifters |
| SLEEP | input | VIO | 1 cuts the header off and turns the clamps on |
| CLK | input | VIO | high is the access phase (70% of the cycle), low is precharge |
| WE | input | VIO | 1 writes D in the access phase |
| SE | input | VIO | sense enable, raised on reads only from the sense time until just before CLK falls |
| A[3:0] | input | VIO | word address, latched at CLK rise |
| D[15:0] | input | VIO | write data, latched at CLK rise |
| Q[15:0] | output | VIO | read data, held from one sense to the next, 0 in sleep and during wake-up |

VIO is the 1.6 to 1.95 V logic supply of the system that drives the macro, where the PDK's standard cells work. Every input ends on transistor gates, and each Q is lifted from VVDD to VIO by a level shifter with no static current. A, D and WE may change at CLK fall. Sleep is entered and left with CLK low, and SE and WE must be low from before SLEEP rises until the first access after wake-up. VIO must stay up through sleep, because the header is held off by SLEEP at the VIO level. Sensing must complete before CLK falls, since the precharge turns on at that edge.

## Results

All figures are schematic, since the array is not drawn yet. They come from the whole `signoff run` that `.ci/run` made on a clean clone of commit b66ecf8 with an empty HOME. The only later change to a bench is the wordline-level window of the access bench (see wl_level), and that bench was rerun alone at ff_hot. The worst corner of each row is named.

| Row (specification limit) | Figure | Corner | Status |
|---|---|---|---|
| pattern_tt: 0 errors at tt, 0.45 V | 0 of 1024 bits | tt | met |
| pattern: 0 errors at every corner, 0.45 V | 496 of 1024 bits | sf_cold, ss_cold | open (0 at tt and ff_hot, 272 at fs_cold) |
| pattern_040 (stretch): 0 errors at tt, 0.40 V | 272 of 1024 bits | tt | missed, gates nothing |
| access: at most 200 ns | 380 ns at tt, no value at the cold corners | tt | open (89 ns at ff_hot) |
| read_snm: at least 45 mV | 55.5 mV | sf_cold, 0 C | met |
| read_snm_mismatch: mean minus 3 sigma at least 27 mV | 88.5 mV (100 samples) | tt | met |
| read_to_leak: at least 3 | 1052 | ff_hot, 0.45 V | met |
| wake: at most 1000 ns | 1454 ns at fs_cold, no read within 2 us at sf_cold and ss_cold | sf_cold | open (986 ns at tt, 721 ns at ff_hot) |
| retention: 0 errors | 136 of 256 bits | sf_cold, ss_cold | open (0 at tt and ff_hot, 128 at fs_cold) |
| sleep_leakage: at most 50 nA | 28.3 nA (3.0 nA of it from VIO) | ff_hot, 0.55 V | met |
| power: at most 1 uW | 2.46 uW | tt, 0.5 V, 1 MHz | open |
| split (project): at least 20 mV | 1.05 mV | fs_cold | open (52 mV or more elsewhere) |
| wl_unselected (project): at most 50 mV | 24.4 mV | ff_hot | met |
| droop (project): at most 5% | 9.2% | sf_cold | open |
| clk_wordline (project): at most 40 ns | 151 ns at tt, no value at the cold corners | tt | open (45 ns at ff_hot) |
| wl_fall (project): at most 150 ns | 522 ns at tt | tt | open |
| wl_level (project): at least 98% | 99.7% at tt, no value at the cold corners | | open (98.4% at ff_hot in the access bench alone) |
| write_time (project): at most 950 ns | 434 ns at tt, no value at the cold corners | | open |
| wl_wake_peak (project): at most 50 mV | 16.4 mV | ff_hot | met |
| sense_offset (project): sigma at most 5 mV | 5.01 mV (30 samples) | tt | open |
| sense_read (project): 0 errors at the 20 mV split | one of two reads wrong | ss_cold, sf_cold, fs_cold | open |
| sense_read_mismatch (project): 0 errors, fs_cold | one of two reads wrong in every sample | fs_cold | open |

The planted fault (one header finger on SLEEP_N) was caught by sleep_leakage (16.9 uA). The model, logic and flow rows have no bench yet, because the model and the controller are not built. That run took 260 CPU minutes (user plus system) and 36 minutes on 8 cores, against a budget of 200 CPU minutes. The whole run of the landing commit 2e3a299 took 227 CPU minutes and 31 minutes, ended SIGNOFF OPEN, and gave wl_level 98.4% at ff_hot.

## Commands

| Command | What it does |
|---|---|
| `make` | the pattern bench at typical and 0.45 V (`signoff sim signoff/sram16x16.toml pattern --corner tt --at vdd=0.45`) |
| `make test` | the measurement tests, then `signoff run signoff/sram16x16.toml` whole under `/usr/bin/time -v`, then the pending list |
| `make sweep-l` | the sweep of cell L, which writes doc/cell_sweep.md and doc/snm_vs_l.png |
| `make device-currents` | the device table of doc/device_currents.md |
| `make vectors` | the PWL input sequences and the stored words of the benches in tests/cases |

The project needs `signoff`, the sign-off command installed on the machine, and ngspice. signoff judges every row of the specification over the corners and mismatch, and its last line decides: only SIGNOFF PASS is signed off. While rows are open it ends SIGNOFF OPEN.

## Files

| Folder | Contents |
|---|---|
| spice/ | one block a file: bitcell, sram_array, row_decoder, wl_clamp, precharge, write_driver, sense_amp, level_shifter, header, ctrl and the top level sram16x16 |
| bench/ | the ngspice decks, their shared include of the macro with its drivers and loads, and the sequence generator |
| measure/ | the SNM measurement and its tests, the cell L sweep, the device table |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/cases/ | inputs that the project writes itself |
| tests/faults/ | the planted faults, as patches |
| doc/ | design notes, the design review, the changes to the plan, the sweep table and plots |
