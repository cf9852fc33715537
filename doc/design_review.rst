Design review
=============

This table keeps every fault found in the plan of the macro, with its failing case, severity, fix and the test or run that covers it. The first part holds the findings R1 to R11 of "Design review of the architecture". The second part holds the five cases of the second review of the plan. The third and fourth parts hold the reviews of our own changes to the plan (doc/plan_changes.md), each made before the change was built by a reviewer who had no part in it and read only the specification and the plan. A fault marked open is also on the pending list (signoff/pending).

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
