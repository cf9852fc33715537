# sram16x16: a 16-word by 16-bit near-threshold SRAM macro on SKY130

The macro stores 16 words of 16 bits in 6T cells and reads and writes them at 0.45 V. Its cells are nfet_01v8 and pfet_01v8 devices drawn longer than minimum, which steepens their subthreshold slope and keeps the read noise margin wide at every corner. The array sits on the always-on supply VDD. The periphery sits on a virtual supply VVDD behind a PMOS header that is cut off in sleep, while NMOS clamps hold every wordline and Q low. Every block is a hand-written SPICE subcircuit on the open SKY130 PDK (sky130A under $PDK_ROOT), simulated in ngspice at transistor level.

This is a first cut. It reads and writes at typical, and every transistor row of the specification has its bench, but several rows are still unmet at the slow corners. Those are listed in signoff/pending with their best figures.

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

VIO is the 1.6 to 1.95 V logic supply of the system that drives the macro, where the PDK's standard cells work. Every input ends on transistor gates, and each Q is lifted from VVDD to VIO by a level shifter with no static current. A, D and WE may change at CLK fall. Sleep is entered and left with CLK low, and SE must be low from before SLEEP rises until the first read after wake-up. VIO must stay up through sleep, because the header is held off by SLEEP at the VIO level. Sensing must complete before CLK falls, since the precharge turns on at that edge.

## Results

All figures are schematic: the array is not drawn yet, so nothing is extracted. They come from the `signoff run` that `.ci/run` made on a clean clone of commit 9b5e723, whose circuits and benches this landing carries unchanged. The worst corner of each row is named, and the pending list gives the reason for every unmet row.

| Row (specification limit) | Figure | Corner | Status |
|---|---|---|---|
| pattern_tt: 0 errors at tt, 0.45 V | 0 of 768 bits | tt | met |
| pattern: 0 errors at every corner, 0.45 V | 368 of 768 bits | sf_cold, ss_cold | open (0 at tt, ff_hot, fs_cold) |
| pattern_040 (stretch): 0 errors at tt, 0.40 V | 0 of 768 bits | tt | met |
| access: at most 200 ns | 221 ns at tt, no value at the cold corners | tt | open (73 ns at ff_hot) |
| read_snm: at least 45 mV | 56.9 mV | sf_cold, 0 C | met |
| read_snm_mismatch: mean minus 3 sigma at least 27 mV | 90.3 mV (sigma 2.3 mV, 100 samples) | tt | met |
| read_to_leak: at least 3 | 1136 | ff_hot, 0.45 V | met |
| wake: at most 1000 ns | 1051 ns at tt, no read within 2 us at sf_cold and ss_cold | sf_cold | open (730 ns at ff_hot) |
| retention: 0 errors | no valid run; the fs_cold run printed 288 of 512 bits wrong before a failed measure voided it | fs_cold | open (stopped at tt, ss_cold and ff_hot, see the pending list) |
| sleep_leakage: at most 50 nA | 25.7 nA | ff_hot, 0.55 V | met |
| power: at most 1 uW | 1.87 uW | tt, 0.5 V, 1 MHz | open |
| droop (project): at most 10% | 9.7% | sf_cold | met |
| wl_wake_peak (project): at most 50 mV | 15.9 mV | ff_hot | met |
| wl_unselected (project): at most 50 mV | 447 mV | fs_cold | open (12 mV at tt) |
| clk_wordline (project): at most 40 ns | 158 ns | tt | open (50 ns at ff_hot) |
| split (project): at least 20 mV | not valid yet, see the pending list | | open |

The model, logic and flow rows have no bench yet, because the model and the controller are not built.

## Commands

| Command | What it does |
|---|---|
| `make` | the pattern bench at typical (`signoff sim signoff/sram16x16.toml pattern --corner tt`) |
| `make test` | the measurement tests, then `signoff run signoff/sram16x16.toml` whole, then the pending list |
| `make sweep-l` | the sweep of cell L, which writes doc/cell_sweep.md and doc/snm_vs_l.png |
| `make device-currents` | the device table of doc/device_currents.md |
| `make vectors` | the d_source sequences of the benches in tests/cases |

The project needs `signoff`, the sign-off command installed on the machine, and ngspice. signoff judges every row of the specification over the corners and mismatch, and its last line decides: only SIGNOFF PASS is signed off. While rows are open it ends SIGNOFF OPEN.

## Files

| Folder | Contents |
|---|---|
| spice/ | one block a file: bitcell, sram_array, row_decoder, wl_clamp, precharge, write_driver, sense_amp, header, ctrl and the top level sram16x16 |
| bench/ | the ngspice decks and the sequence generator |
| measure/ | the SNM measurement and its tests, the cell L sweep, the device table |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/cases/ | inputs that the project writes itself |
| doc/ | design notes, the design review, the changes to the plan, the sweep table and plots |
