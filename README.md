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
                                sense_amp x16 (SAE) ─────┴─► Q[15:0] (VDD level, 0 in sleep)
```

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 0.45 to 0.55 V | array, precharge, header, always-on gates, clamps |
| VSS | ground | | |
| SLEEP | input | VIO | 1 cuts the header off and turns the clamps on |
| CLK | input | VIO | high is the access phase (70% of the cycle), low is precharge |
| WE | input | VIO | 1 writes D in the access phase |
| SE | input | VIO | sense enable, held from the sense time to the end of the cycle |
| A[3:0] | input | VIO | word address, latched at CLK rise |
| D[15:0] | input | VIO | write data, latched at CLK rise |
| Q[15:0] | output | VDD | read data, held from one sense to the next, 0 in sleep |

VIO is the 1.6 to 1.95 V logic supply of the system that drives the macro, where the PDK's standard cells work. Every input ends on transistor gates. Q swings only to VVDD, so logic on VIO needs a level shifter to read it. A, D and WE may change at CLK fall. Sleep is entered and left with CLK low, and SE must be low from before SLEEP rises until the first read after wake-up.

## Results

RESULTS_TABLE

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
