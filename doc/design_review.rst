Design review
=============

The plan of sram16x16 was reviewed by reading before any circuit existed, and a
second reading of the plan and the specification added six cases. Each finding
is listed here with the test or run of this project that covers it. Where the
part it needs is not built yet, the finding names the entry of the pending
list (``signoff/pending``) that holds it open.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 28 28

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R1
     - high
     - Nothing ended wen or the sense start at the falling edge, so the write
       driver fought the precharge and the next read latched the old split.
     - The falling edge drops wl_en, wen and rd_go first. pre_n and sa_pre_n
       fall through the later clock clk_d2, after the wordline and se are low.
     - The Icarus sequencer bench (``tests/test_sequencer.py``) fails any
       overlap of wen with precharge and any strobe rising with pre_n low.
       macro_rw reads every word straight after writing it over its
       complement.
   * - R2
     - high
     - sa_pre_n and the wordline cut had no driver, so read 2 returned the word
       of read 1.
     - The sequencer drives sa_pre_n. se pulls the selected wordline down in
       the row decoder and holds it until wl_en is low.
     - Sequencer bench; macro_rw and macro_read, where consecutive reads are
       complements.
   * - R3
     - high
     - The whole-macro benches needed more CPU time than CI has.
     - Patterns set by initial condition, sleep from its settled state with
       large steps, explicit maximum steps, a short macro_read.
     - Each bench's CPU time at tt is in the README. Loading the kit's models
       for about 4,000 transistors takes most of a macro run (see the
       failures list), so the CI wall time is given with each CI run.
   * - R4
     - medium
     - At tt, ss and sf vdda never reached the clamp level in 10 us, so
       retention was never tested at the reduced supply.
     - The retention bench starts each power-down from an operating point of
       the sleeping macro with the cell states hinted, so vdda starts at its
       settled level for the same mismatch draw.
     - macro_retention prints vdda at the start and end of each power-down
       (``vdda_start1_mv`` to ``vdda_end2_mv``) at every corner.
   * - R5
     - medium
     - The butterfly needed a copy of the cell, so a fault in the cell would
       not move the figure.
     - The bitcell brings out q and qb, and cell_snm forces and sweeps them on
       the same instance.
     - cell_snm. The planted wide-access fault is not built yet
       (``fault_access_wide``).
   * - R6
     - medium
     - A repeated bit makes no dout edge and a failed measure keeps its old
       value, so access_ns could be stale.
     - Each read is the complement of the one before, and a missing edge gives
       no figure.
     - macro_read and macro_rw; ``tests/test_macro_waves.py`` holds a case
       with a missing edge that must fail.
   * - R7
     - medium
     - One pattern tests each weak cell in its weak state only half the time,
       and a dout already equal to the word passes a read that never fired.
     - Two power-downs per run, pattern then complement, with dout set to the
       complement of the first word read after wake. wake_ns is timed at the
       dout edges and a missing edge gives no value.
     - macro_retention; ``tests/test_retention.py``.
   * - R8
     - medium
     - A reset during sleep raised ready at once, so the first read ran on a
       cell near the retention level.
     - Reset clears ready and starts the wake count, as a sampled wake does.
     - The second power-down of macro_retention ends by reset; the sequencer
       bench checks the wake count after a reset during sleep.
   * - R9
     - medium
     - rst_n released near a clock edge could free the flops on different
       edges.
     - Reset is asserted asynchronously and released through a two-flop
       synchronizer.
     - The sequencer bench releases rst_n at eleven offsets from the clock
       edge and checks when ready rises.
   * - R10
     - medium
     - The first read stage was about 1.7 ns at ss, not 0.8 ns.
     - Registered one-hot lines and one clock buffer.
     - macro_read at every corner. The timing table of the datasheet comes
       with the model.
   * - R11
     - medium
     - The sequencer and clock take about 2.5 pJ a cycle, not 1 pJ.
     - Active power re-budgeted at about 200 uW.
     - macro_power on the macro's own supply, with the bench's drivers on a
       supply of their own.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - Case
     - Failing case
     - Fix
     - Test or run
   * - 1
     - Routing delays of the shipped sequencer are never checked against the
       order of its outputs, so a late one-hot line can pulse the last row's
       wordline at the start of a write.
     - Not built yet. The macro benches will take the sequencer's netlist
       from the routed layout with its wire parasitics, and check the step 2
       and step 5 margins on it at every corner.
     - Pending as ``seq_flow`` and ``fault_routed_order``.
   * - 2
     - No bench writes a cell that has mismatch, so a cell whose access device
       is 3 sigma weak could be unwritable while every row passes.
     - A write-margin row of the project's own (``write_margin``, at least
       100 mV over 30 samples at every corner), and macro_rw starts every cell
       at the complement of the bit written to it.
     - cell_write; macro_rw. Drawing mismatch in macro_rw is pending as
       ``macro_rw_mismatch``.
   * - 3
     - Two stored values cannot tell a 16-word memory from one with 2 or 4
       words.
     - macro_rw stores eight words and their complements, reads each word
       after writing it, then reads all 16 in reverse, so every address is
       also read after its complement.
     - macro_rw.
   * - 4
     - The extracted-column rows are measured on the schematic column.
     - Not built yet. The drawn column gets its own configuration of kind
       analog, and macro_read will take its extracted netlist and fail if it
       is missing.
     - Pending as ``column_layout``.
   * - 5
     - A write at a slow clock can change dout, because the sense amplifier
       is left floating while se stays low.
     - sa_pre_n stays low through a write and rises only for a read.
     - The sequencer bench checks sa_pre_n in the high phase of every write.
   * - 6
     - Stopping the clock after a write that arrives with sleep can leave the
       macro awake.
     - The clock may stop only after ready has fallen in response to sleep,
       as the sequencer source and the README state. Asleep also forces the
       precharge on with the clock stopped at either level.
     - The sequencer bench asserts sleep and cs at the same edge, stops the
       clock after ready falls, and checks sleep_q, in both clock levels.
