Design review
=============

This table keeps every fault found in the plan of the macro, with its failing case, severity, fix and the test or run that covers it. The first part holds the findings R1 to R11 of "Design review of the architecture". The second part holds the five cases of the second review of the plan. The later parts hold the reviews of our own changes to the plan (doc/plan_changes.md), each made by a reviewer who had no part in the change and read only the specification and the plan, before the change was committed. A fault marked open is also on the pending list (signoff/pending).

Review of the architecture
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - sf and fs were swapped, so the cell would have been sized at the wrong corner for read SNM and write.
     - high
     - Read SNM judged at sf, writability at fs_cold.
     - The snm bench at every corner at 0 C and 70 C (read SNM and write trip), the pattern row at fs_cold, and the L sweep at tt, sf_cold and fs_cold.
   * - R2
     - Speed budgeted at ss_cold only, while the PMOS paths are slowest at sf_cold and the bitline at fs_cold.
     - high
     - Access and SE budgets at fs_cold, wake and wordline rise at sf_cold.
     - The access, wake and pattern benches run at every corner in CI.
   * - R3
     - No figure showed the split that the sense amplifier saw, or its offset.
     - medium
     - SE set from the slowest CLK-to-wordline time plus the slowest development to 20 mV. The pattern prints its smallest split at SE.
     - The project row split (at least 20 mV at every corner). The offset and the mismatch read of the sense path have no bench yet and are listed.
   * - R4
     - Narrow long cells give a read SNM sigma of 12 to 16 mV.
     - medium
     - Pull-down and pass near 1 um2 of gate area.
     - The read_snm_mismatch row (100 fixed-seed samples) and the L sweep's W x L and sigma columns.
   * - R5
     - A or D changing at CLK fall raised a second wordline.
     - high
     - Static latches on A, WE and D, transparent only in the precharge phase.
     - The pattern bench changes A and D exactly at CLK fall. The project row wl_unselected holds the largest unselected wordline below 50 mV.
   * - R6
     - A wake bench that sleeps for real starts almost charged at the cold corners.
     - medium
     - The wake bench starts from the decayed state by .ic.
     - The wake row at every corner, and the retention row, whose second run also starts from the decayed state.
   * - R7
     - Clamps driven by SLEEP alone released before VVDD was up.
     - low
     - CLAMP = NAND(not SLEEP, VVDD).
     - The project row wl_wake_peak (below 50 mV) and the retention row.
   * - R8
     - The read current was five to eight times too optimistic.
     - high
     - 20 mV sense margin, a sense pair of at least 3 um2 in lvt devices, the cell widened at its L.
     - The access row at every corner and the L sweep's development time at fs_cold.
   * - R9
     - The header had to recharge the bitlines too, needing an on/off ratio near 170.
     - high
     - Precharge on VDD, bitlines at VDD through sleep.
     - The wake row and the sleep_leakage row. The header itself was changed again, as the reviews of our changes record.
   * - R10
     - pfet_01v8 periphery carries pA per um at sf_cold.
     - high
     - lvt periphery.
     - The access and pattern rows at sf_cold, and the project row clk_wordline.
   * - R11
     - A wake bisection that writes and reads every word was the longest CI run.
     - medium
     - One read a bisection run, retention in its own bench.
     - The CPU time of each bench at each corner in the design notes.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The controller's kit cells can't switch on the 0.45 V supply. We confirmed it: a kit inv_4 takes 2.5 us to rise at tt and never rises at sf_cold.
     - high
     - The controller runs on VIO (1.8 V), and every macro input ends on gates. The benches drive the macro through kit buffers on VIO.
     - Every bench. The controller itself is not built yet and is listed.
   * - 2
     - A word read in the cycle after its write can fail, and the old pattern never tried it.
     - high
     - The pattern writes each word and reads it in the next cycle. The benches at 0.45 V use one cycle of 2 us (1.2 us access), and the power bench checks its reads at 1 MHz and tt.
     - The pattern rows. See C1 and C2 below for what this shows at the cold corners.
   * - 3
     - The header budget omitted the wordline charge.
     - medium
     - A 2 pF MIM reservoir on VVDD and a 40 um header.
     - The project rows droop (at most 10%) and clk_wordline.
   * - 4
     - The precharged bitlines fed VVDD through the write driver's PMOS pair.
     - high
     - The write driver has a VDD port, and its pair, enable and well sit on VDD.
     - The sleep row at ff_hot.
   * - 5
     - Retention passed at the cold corners without the periphery losing power.
     - medium
     - A second retention run from the decayed state with all 16 words loaded.
     - The retention row counts both runs.

Review of the first changes
---------------------------

These cover the input levels, the super cut-off header, the write driver supply, the VVDD reservoir, the cycle and pattern, and retention. The reviewer's cell was the plan's estimate (pass and pull-down 1/1 um), since no cell had been chosen.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A write does not finish in the access phase at fs_cold or ss_cold. With the wordline held, the cell flips after 1.6 us at fs_cold and 1.04 us at ss_cold, against 0.26 us at tt.
     - high
     - Partly. The benches at 0.45 V now hold CLK high for 1.2 us of a 2 us cycle, and the pattern at fs_cold reads no error. ss_cold and sf_cold still read wrongly, for causes not pinned down yet.
     - The pattern row, listed for sf_cold and ss_cold.
   * - C2
     - At sf_cold the node written to 1 reaches only 0.09 V, and the read in the next cycle sees a split of 15 mV.
     - high
     - Open. The lever is the pass device's drive, not the pull-up's L.
     - The pattern row and the project row split at sf_cold, listed.
   * - C3
     - A cell wide enough for 4 nA at fs_cold loads the bitline with over 40 fF of drains, so development to 20 mV takes about 320 ns.
     - high
     - Open. A smaller sense margin with a lower-offset sense amplifier, or the row recorded as unmet.
     - The access row at fs_cold, listed.
   * - C4
     - The pattern order reads each word straight after its own write, so it can't see stuck address bits or a missing input latch.
     - high
     - Partly. The retention bench writes 16 different words and reads them all back, which sees any address alias. The pattern itself is the specification's.
     - The retention row. A pattern step that reads another word is listed.
   * - C5
     - Q swings only to VVDD, so a kit gate on VIO reads a 1 as 0.
     - medium
     - Q is a VDD-level output, as the README states. The system needs a level shifter, which is not part of the macro.
     - None. Listed.
   * - C6
     - The VVDD budget still assumed 0.2 pF, and wide lvt fingers carry less current per um than one of 1 um.
     - low
     - The header was widened to 40 um and the reservoir to 2 pF, and the droop is measured in the pattern bench (9.7% at sf_cold, the worst corner).
     - The project row droop and the wake row.

Review of the precharge change
------------------------------

This covers the precharge gated by CLK and SAE following SE.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The write time at fs_cold and ss_cold (as C1).
     - high
     - Open, as C1.
     - As C1.
   * - P2
     - From CLK fall until WDEN falls, the precharge fights the write driver. At tt and 0.5 V this costs 8.4 nW per ns of overlap.
     - high
     - The write driver's pull-down ends in a footer gated by the CLK pin, so the driver lets go at the same edge. We had seen the same fault in the power bench (2.76 uW).
     - The power row.
   * - P3
     - With the precharge on, a driver can't hold its bitline while the wordline is still high. The just-written cell at tt lost a third of its margin.
     - medium
     - Open. The footer removes the fight but not the read-like stress on a freshly written cell while the wordline falls.
     - The pattern rows, listed.
   * - P4
     - The smallest precharge takes 423 ns at sf_cold to restore a bitline from 0 V.
     - low
     - The precharge devices are W = 1 um, and the precharge phase of the benches at 0.45 V is 0.8 us.
     - The pattern row at sf_cold.
   * - P5
     - At CLK fall the equaliser collapses the split within 2 ns at fs_cold, so holding SE into the precharge phase does not help a late sense.
     - low
     - Sensing must end before CLK fall, and the README says so. The access phase at 0.45 V is 1.2 us.
     - The access bench counts no time after CLK fall.
   * - P6
     - SAE is not qualified by the clock, so an SE left high through sleep fires the sense amplifiers during wake-up.
     - low
     - The README requires SE low before SLEEP and until the first read, and the benches keep it so.
     - None. Listed.

Review of the first cut
-----------------------

These are findings R12 to R26 of "Design review of the architecture", from the review of the first cut and of the revised plan. The fixes named here are in this cut, and the covering rows are run in every sign-off. Where a row is still unmet, it is on the pending list with its figure.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - The pattern read each word straight after its own write, so the write's leftover split answered a weak read.
     - high
     - The pattern writes all 16 words before reading any, and in the walking 1 the lone 1 is read after a read of a word that holds 0 in its column. The power bench alternates two words of opposite data, and retention reads even and odd words in turn.
     - The pattern row at every corner and the retention row.
   * - R13
     - A 20 mV split can't meet 200 ns at fs_cold.
     - high
     - Shared bitline contacts in the cell (68.7 fF for 16 cells), and a measured bitline sum of about 116 fF. The sense offset did not fall (sigma 4.85 mV), so the split stays at 20 mV, and development alone takes about 320 ns at fs_cold.
     - The access row, the sense_offset row and the access budget table of the design notes. Open.
   * - R14
     - The decoder and latch path was too slow at sf_cold and ss_cold.
     - high
     - Not in this cut. The decoder and control still have every device at L = 0.5 um.
     - The pattern, wake, access and clk_wordline rows at sf_cold. Open.
   * - R15
     - The input latches opened while a wordline was still up at fs_cold.
     - high
     - Not in this cut, as R14.
     - The wl_unselected row. Open.
   * - R16
     - CI could not land on a 2-core machine.
     - high
     - One pattern run at tt at 0.45 V, a one-macro retention deck started from the decayed state, PWL sources in place of XSPICE sources and KLU in every macro deck.
     - The CPU table of the design notes. Open.
   * - R17
     - The wordline sagged with VVDD.
     - medium
     - The header is 80 um and the droop row is held to 5%.
     - The droop and wl_level rows.
   * - R18
     - The split was sampled one SAE edge early.
     - medium
     - SE is the AND of the read flag and a window that ends 20 ns before CLK falls, so SAE fires on reads only, and the split is sampled at the SAE rise of each read.
     - The split row.
   * - R19
     - VIO was fixed at 1.8 V in every bench.
     - medium
     - vio is a corner parameter, and every deck drives its inputs and the level shifters from it.
     - Every bench at every corner.
   * - R20
     - The write at fs_cold had no margin.
     - high
     - New write driver (94 ns to pull a bitline below 10% at fs_cold) and a cell swept with its pull-up. The cell flips in 1154 ns at fs_cold against 950 ns.
     - The write_time row. Open.
   * - R21
     - The precharge drew more than the bitlines need.
     - medium
     - Not found in this cut. The power bench now prints the VDD current and the level shifters' VIO current apart.
     - The power row.
   * - R22
     - The NMOS edges of the decoder were not budgeted at fs_cold.
     - high
     - Not in this cut, as R14.
     - The clk_wordline row at every corner. Open.
   * - R23
     - A fixed periphery allowance could not hold the sense pair and the write driver.
     - high
     - The bitline budget is the measured sum of its parts (design notes).
     - The access budget table and the access row at fs_cold.
   * - R24
     - Q at the VVDD level could not drive the system logic.
     - high
     - A level shifter per bit from VVDD to VIO and a VIO pin on the macro. Every bench loads Q with a kit inverter on VIO, and the sleep and power rows count the shifters' VIO current.
     - The sense bench and every macro bench. Its clamp and its speed at the cold corners are open.
   * - R25
     - The wordline level and the droop budgets contradicted each other.
     - medium
     - The selected wordline must stay at 98% of VDD from 100 ns after its rise until the split is reached.
     - The wl_level row.
   * - R26
     - At fs_cold the wordline, SAE and write edges outlast the cycle.
     - high
     - The write driver's edges are sized at fs_cold. The wordline and SAE edges are not in this cut, as R14.
     - The wl_fall, wl_unselected and clk_wordline rows at fs_cold. Open.

Review of the block changes of this cut
---------------------------------------

This covers the write driver pull-down, the sense amplifier output and the level shifter (doc/plan_changes.md, last three sections). The blocks were already drawn when the review ran, so this review came after the build and before the landing. The reviewer read only the specification, the plan and the changes, and showed each fault on its own decks with the kit's devices.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - CLAMP swings only to VDD, so a pfet_01v8 on VIO gated by it is never off (58 uA per um at fs_cold with CLAMP high). A shifter whose input complement is made on VVDD keeps Q at 1.59 V in sleep at fs_cold after reading a 1, and draws about 18 uA a bit from VIO at ff_hot.
     - high
     - The shifter was redrawn. CLAMP is lifted to a VIO-level node by a copy of the shifter's input core, and that node pulls the state low and cuts the set branch, so no PMOS on VIO is gated by CLAMP. In its block bench Q stayed below 0.1 mV with CLAMP high at every corner.
     - The sense bench's clamp figure, and the sleep bench, which now reads ones into every Q before SLEEP rises (rows sleep_entry_ones and q_in_sleep) and counts the VIO current.
   * - V2
     - A pfet_01v8 at L = 0.15 um with 1.95 V across it leaks 30 nA per um at ff_hot by punch-through.
     - medium
     - Every pfet_01v8 on VIO in the shifter is drawn at L = 0.35 um or longer. At L = 0.35 um it leaks 0.42 pA per um at 1.95 V and ff_hot (block bench of the redrawn shifter).
     - The sleep row at ff_hot, which counts the shifters' VIO current.
   * - V3
     - The 16 pull-down gates of the write drivers draw 167 to 338 fC from VVDD at every write, more than a wordline, so a reservoir sized for the wordline alone droops 12 to 20% during a write.
     - medium
     - The header is widened to 80 um. The droop row is taken over the whole pattern, writes included.
     - The droop row at every corner.
   * - V4
     - The plan gave two SE fall times (95% of the cycle, and 20 ns before CLK fall), and the keeper is cut while SAE is high.
     - low
     - The plan now gives one, just before CLK falls.
     - The pattern bench's SE, the same in every deck.

Review of the WE footer
-----------------------

This covers the WE pin in the write driver's footer (doc/plan_changes.md, last section). The change was built and tested in the access bench before the review ran, so this review also came after the build and before the landing.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - In a read after a write at fs_cold, a pull-down gate still high from the write falls after CLK rises, and its gate-to-drain charge kicks one bitline by 7 to 36 mV (pull-down of 10 to 60 um), with the precharge off. The footer stops the pull, not the kick.
     - high
     - WDEN is gone, and each pull-down gate is a NOR of the latched data and WE's complement, so both gates fall in the precharge phase before a read. In a scratch column bench the gate stood at 3.7 mV at the CLK rise of a read after a write at fs_cold, and the bitline moved by under 3 mV before the wordline rose.
     - The scratch column bench, and the pattern, whose walking step reads after a write of other data. No signoff row is on the gates themselves.
   * - W2
     - With the gate held high through the read, the pull-down charges its source node from the high bitline and takes 27% of a 12 mV split.
     - medium
     - As W1: the gate is low through every read.
     - As W1.
   * - W3
     - In sleep at ff_hot each bitline leaks 0.26 nA into its driver stack with WE low and 0.48 nA with WE high, and nothing set WE's level in sleep.
     - low
     - WE is held low from before SLEEP rises until the first access after wake-up, as SE is. The README says so and the sleep bench holds WE low.
     - The sleep row at ff_hot.

Review of the clock pin change
------------------------------

This covers the CLK pin in the row gates, WLOFF, LATCH from CLK, the write driver without WDEN and SAE from the SE pin (doc/plan_changes.md, last section). The reviewer read only the specification, the plan and the changes, and showed each fault on its own decks with the kit's devices and its own sizes. The review ran while the blocks were being sized in scratch benches, and before any of them landed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - In the selected row at fs_cold, the NAND3's two address PMOS leak against two 0.45 V NMOS in series. With a 2 um stack and 1 um address PMOS at L 0.35 the NAND3 output stays at 0.294 V, and CLK to wordline is 476 ns.
     - medium
     - The stack is sized at fs_cold against the driver gate, and the address PMOS are narrow long devices, since the CLK PMOS restores the output in every precharge phase (8 um stack and 0.42/1 PMOS gave 115 ns at fs_cold in the reviewer's deck).
     - The clk_wordline row and the access bench at every corner.
   * - C2
     - With one NMOS and one PMOS edge on the path, ss_cold is the slowest corner for CLK to wordline (170 ns against 115 ns at fs_cold).
     - low
     - CLK to wordline is budgeted at ss_cold too, and the single SE delay is set with ss_cold included.
     - The clk_wordline row at ss_cold.
   * - C3
     - The CLK, SE and WE pins draw about 1.26 uW from the system's VIO at 1 MHz with the reviewer's sizes (131 fF of CLK load added by the change), while the power row counts the macro's supplies only.
     - medium
     - Devices gated at the VIO swing are drawn at minimum size, since such a gate gives about 150 uA per um. The power bench also prints the power that the system's drivers draw from VIO, and the datasheet gives it beside the row.
     - The power bench's system figure.
   * - C4
     - WE is not latched. At ff_hot a WE that rises 20 ns before CLK falls, after a read, lets the write driver's stale data pull a bitline of the row just read, which loses its data.
     - low
     - WE is not latched. The datasheet states a hold time of WE after CLK fall (WE may change only once CLK is below VIO/2), which the controller's launch at CLK fall meets. A latch on WE in each driver would add about 2 um2 of gate to LATCH in every column.
     - Not covered by a run: every bench changes WE at CLK fall, and a skewed WE edge is not run (listed).
   * - C5
     - The device table is taken at W = 1 um. At W = 10 um the off lvt PMOS at fs_cold leaks 4.2 nA per um (19.8 at 1 um), and the lvt NMOS carries 33.8 nA per um (18.7 at 1 um).
     - low
     - Wide devices are sized in block benches at their real widths, not from the table.
     - The block benches of the decoder and write driver.

Review of the third cut and of the fourth-cut plan
--------------------------------------------------

These are findings R27 to R37 of "Design review of the architecture". The fourth cut builds the fixes of R27, R28 and R37 and part of R29, R30 and R32. The pending key of each open part is named, and the runs are those of the design notes.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R27
     - At fs, 0.45 V, 70 C the unselected wordlines rise to 0.4 V and the pattern reads 696 of 1024 bits wrong.
     - high
     - Decoder on VIO, so wl_n swings beyond the driver PMOS's rail (plan change, reviewed as F1 to F3 below).
     - The wordlines hold: the rows wl_unselected_hot and predecode_hot of the configuration for fs and sf at 70 C (hold bench, in CI) give 7.5 mV and 2.2 mV of unselected wordline. With the sense decision on VIO the pattern reads no bit wrong at fs, 0.45 V, 70 C (7.2 mV of unselected wordline) and sf, 0.45 V, 70 C (design notes, Pattern at fs and sf, 0.45 V, 70 C). Those two runs are outside CI.
   * - R28
     - A write leaves the cell half-restored at the cold corners, and reads of a word just written fail.
     - high
     - Write-to-read spacing, chosen from the power budget (plan change, reviewed as F4 below).
     - Built: t_WR = 100 us from mismatch samples of the restore bench (rows restore and restore_mismatch), the access bench reads each word at t_WR (its spacing figure), and make random honours it (run on the dual-rail netlist only). Open: written_high and written_low (three attempts recorded), and write_read_spacing for the pattern's walk and sram_ctrl's stall.
   * - R29
     - The sense output stage and the level shifter set the cold access.
     - high
     - Dual-rail output stage on VIO.
     - In part. The dual-rail stage was built and taken out again, because both arbiter outputs rise early at tt and ff_hot and its VIO latch then read wrong (design notes, Output stage loses reads at ff_hot). The sense decision on VIO (plan change, reviewed as S1 to S4 below) keeps the decision on two cross-gated VIO nodes and cures fs, 70 C, but SE to Q at sf_cold grew from 226 to 334 ns in the sense bench, so the cold access stays open (access).
   * - R30
     - The access figure waits for the slower word's wordline.
     - medium
     - Each read timed from its own wordline, and the address settled within the precharge phase.
     - In part. With the decoder on VIO the address settles within a few nanoseconds, and clk_wordline is 2.7 ns at tt and 21 ns at ss_cold. It is still 60 ns at sf_cold, which is the driver's rise. The per-read timing is not built (access).
   * - R31
     - Power goes into full-swing reads and a 1.4 pF wordline.
     - medium
     - Read wordline ends once sensed, pass width weighed against power, pin capacitance in the datasheet.
     - Open (power). Not taken up in this cut.
   * - R32
     - The sign-off can't land on a 2-core machine.
     - high
     - Wake in one run a corner, a leaner column, 200 CPU minutes in all.
     - In part. The wake bench makes one run a corner (1.4 to 1.7 CPU minutes against 12 to 16), and the output stage is still the third cut's. The whole run's CPU time is in the design notes (ci_two_cores).
   * - R33
     - No restore option but the boost fits the fs_cold write, and the boost does not fit the power row.
     - high
     - The restore is chosen from the power budget on paper: the spacing.
     - Plan change (Write-to-read spacing). Open as for R28.
   * - R34
     - A boosted wordline still leaves the node near 75% at sf_cold.
     - high
     - With a boost, the high bitline is refilled at 30 nA or more.
     - Not needed with the spacing. Stands if the boost is weighed again (F4).
   * - R35
     - The restored level was to be measured a cycle late, and 90% was too loose.
     - high
     - Levels at the first CLK rise after the write, 98% and 2%.
     - Open (written_high, written_low). The access bench judges each written word one period after the CLK rise of its write.
   * - R36
     - Three 30 ns figures for the output disagreed.
     - medium
     - SE to Q a per-corner budget, arbiter to Q within 30 ns.
     - Open. Not taken up in this cut.
   * - R37
     - The dual-rail stage fights its own precharge at every SE fall.
     - medium
     - An NMOS footer on SE under each evaluating device.
     - Built: each evaluating path of the sense decision on VIO has a footer on SAE, and the Q pull-down is cut by SAE too (S2).

Review of the fourth-cut plan
-----------------------------

This covers the decoder on VIO and the write-to-read spacing (doc/plan_changes.md, last two sections). The reviewer had no part in the change, read only the specification, the plan and the change with the device table, and showed each fault on its own decks with the kit's devices and its own sizes of latch, decoder and cell. The review ran before any of the change was built. Its cell is not the project's (it does not write at fs_cold), so F4 gives the order of the restore time and its sensitivity to mismatch, not the project's own figure.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - In sleep at ff_hot (CLK low, VIO 1.95 V) a decoder on VIO with pfet_01v8 at L 0.15 draws 325 nA from VIO, 6.5 times the 50 nA limit before the rest of the macro. One off pfet_01v8 of W 1 and L 0.15 leaks 30 nA at 1.95 V and 1.4 nA at 0.55 V. The device table starts at L 0.25, so the plan could not show it.
     - high
     - Every pfet_01v8 on VIO is drawn at L 0.25 or longer (or as pfet_01v8_hvt). The same decoder then leaks 0.18 nA.
     - Open: the sleep row once the decoder is built (listed as row_decoder_vio).
   * - F2
     - At sf_cold, with VVDD an ideal 0.45 V, the 36 um driver PMOS raises the wordline to 50% 133 ns after CLK rise and to 98% only at 438 ns, so the budget's 98% is missed for the whole development window.
     - medium
     - With its gate at VIO the driver PMOS no longer leaks (30 pA for 36 um at fs, 70 C), so its width is set by the rise and the wl_n energy alone. At 144 um the 50% point comes at 36 ns and 98% at 115 ns. The width is chosen together with F3.
     - Open: clk_wordline and wl_level once the decoder is built.
   * - F3
     - At tt, 0.5 V, 1 MHz a decoder on VIO draws 0.35 uW from VIO with a fixed address and 0.69 uW with the address alternating between rows 5 and 10, and the wordline adds 0.37 uW on VVDD. The decoder term is then 0.72 to 1.06 uW against its 0.15 uW budget. The plan counted only the driver gate (0.3 uW) and left out the latches, predecode and NAND3 inputs.
     - high
     - The decoder term is budgeted from a supply split of the power bench's sequence, latch and predecode devices are drawn at minimum width, and the pass width and driver width are traded against the wordline and wl_n capacitance. The power budget is redone with this term in it.
     - Open: the power row (already unmet, listed).
   * - F4
     - The spacing is set by the cell's pfet_01v8 pull-up below threshold at sf_cold. In the reviewer's cell the high node reaches 98% of VDD 56 us after the write, 105 us with the pull-up's threshold 30 mV higher and 233 us with 60 mV. With a pull-up of L 0.5 the node is still at 0.345 V after 20 ms. The spacing therefore runs to hundreds of cycles at 1 MHz and doubles with every 30 mV of mismatch, so corner runs without mismatch understate it, and with a write every second cycle all 16 words can be waiting at once.
     - high
     - t_WR is derived from fixed-seed mismatch samples at sf_cold and at sf and fs, 70 C, with the tail set for 256 cells, and stated in microseconds. sram_ctrl keeps one pending bit a word and a counter, set from a clock-period parameter, that restarts at every write, and stalls a read of a pending word. The datasheet states the stall. If that t_WR is too long for the system, the boosted write wordline is weighed again despite its energy.
     - Open: listed as write_read_spacing.

The reviewer found sound: with the driver gate at VIO an unselected wordline at fs, 0.45 V, 70 C stays under 1 mV, and the selected one reaches 98% of VDD 10 ns after CLK rise at fs_cold. The driver PMOS with 1.95 V on its gate shows 19 fA per um of gate-induced drain leakage, and no gate in its decks sees more than VIO. The race at CLK fall did not break with the latch opened five VIO inverter delays after CLK fall and CLK fall times of 1 to 30 ns at ff_hot (the new row's wordline peaked below 0.2 mV), but that margin rests on the switching threshold of the first inverter of the latch-enable delay. The energy of a boosted wordline (4.5 pJ a write) and of a 0.4 V top-up (1 pJ) was confirmed.

Review of the sense decision on VIO
-----------------------------------

This covers the change "Sense decision on VIO" of doc/plan_changes.md. The reviewer had no part in it, read only the specification, the plan and the device table, and built the stage from the plan's description with its own sizes, an arbiter of its own and ideal PWL arbiter outputs (37 ngspice runs). The review ran after our first sense bench runs of the change and before it was committed. Its findings were taken into the built stage as below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A read of 1 needs set_n to fall the whole VIO swing through a 4 um lvt NMOS with VVDD on its gate. With ideal 5 ns arbiter edges, decision to Q is 116 ns at fs_cold, 137 ns at ss_cold, 61 ns at sf_cold and 52 ns at tt, against the 30 ns of R36. At fs_cold the access is then at least 246 ns.
     - high
     - Cut the node capacitance, or a small dynamic node into a VIO inverter that drives the driver gate. Reads of 1 and of 0 budgeted apart.
     - Open, with the access row and R36. In our sense bench SE to Q is 219 ns at fs_cold against 235 ns for the third cut's stage, and 334 ns at sf_cold against 226 ns.
   * - S2
     - At fs, 0.45 V, 70 C the losing output sits at VVDD through the SE window. When SAE falls, set_n is refilled within 2 ns and the driver PMOS turns off, but the loser keeps the Q pull-down on until the arbiter resets. In the reviewer's deck Q falls from 0.444 V to 0.003 V within 300 ns for arbiter resets of 10 to 200 ns, and each column draws 462 nA in the window.
     - high
     - Two nfet_01v8 in series with the Q pull-down, gated by set_n and by SAE.
     - Built. Our own stage held (Q dipped to 0.442 V at fs, 70 C in a scratch copy of the sense bench before the fix), and the sense bench reads both polarities at the five corners and at fs and sf, 70 C with the fix.
   * - S3
     - Each read takes 62 to 70 fJ a column from VIO at tt, 1.8 V, which is 0.50 to 0.56 uW at 1 MHz with alternating reads and writes, against 0.15 uW for the sense term.
     - high
     - Weigh the change in the power budget, and shrink the nodes.
     - Open, with the power row (already unmet).
   * - S4
     - A residue on an arbiter output at SAE rise discharges a dynamic node for good. With the reviewer's weak NOR pull-downs (1/0.35) an output was still at 0.26 V 350 ns after SAE fall at ss_cold, and the next read of 0 returned 1.
     - medium
     - A row for both outputs below 20 mV at SAE rise, or a reset on the complement of SAE.
     - Our arbiter resets its outputs through 6 um idle NMOS on sae_n. In a scratch copy of the sense bench at fs, 70 C both outputs sit at 32.5 mV between reads (the off arbiter PMOS leak against them), which leaves set_n and reset_n at VIO through the next window. No row is added, because at 32 mV the lvt pull-down carries well under a nanoampere.

The reviewer found sound: partial falls of set_n when both outputs rise together (at ff_hot set_n stays above 1.6 V for both outputs at 0.7 of VVDD for 10 ns), a read of 0 at fs, 70 C with the loser 5 ns behind, the hold of a high node over the 800 ns window (4 mV of droop at ff_hot), charge sharing in the stack (16 mV), the sleep current from VIO (0.35 nA for 16 columns at ff, 70 C, 1.95 V) and the gate stress, which is that of the header and precharge gates. Mismatch, 0.40 V, fs, 70 C at VIO 1.95 V and the whole macro were not run by the reviewer.
