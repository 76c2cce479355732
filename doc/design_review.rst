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
     - seq_sim, the Icarus bench of the timed sequencer around the model,
       fails any overlap of wen with precharge and any strobe rising with
       pre_n low. The planted fault ``pre_after_wl`` must fail it.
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
       large steps, explicit maximum steps, a short macro_read, and the KLU
       solver for every run of the macro's configuration.
     - Each bench's CPU time is in the README. The CI run on 0a65086 took
       31.4 min on 8 cores and the one on 33f0a7b 35.3 min, against the aim
       of 30 min; with the default
       solver it had taken 88 min (see the failures list, "CI wall time").
       CI was not run on 2 cores; the sampled CPU time of that run (about
       143 min) puts it above 70 min there.
   * - R4
     - medium
     - At tt, ss and sf vdda never reached the clamp level in 10 us, so
       retention was never tested at the reduced supply.
     - The retention benches start each power-down from an operating point of
       the sleeping macro with each cell's low node held at ground and its
       high node hinted, so vdda starts at its settled level for the same
       mismatch draw.
     - macro_retention and macro_retention_complement print vdda at the
       start and end of the power-down (``vdda_start1_mv`` to
       ``vdda_end2_mv``) at every corner.
   * - R5
     - medium
     - The butterfly needed a copy of the cell, so a fault in the cell would
       not move the figure.
     - The bitcell brings out q and qb, and cell_snm forces and sweeps them on
       the same instance.
     - cell_snm. The planted fault ``access_wide`` swaps the pull-down and
       access widths and must fail read_snm.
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
     - Two power-downs for each mismatch draw, the pattern (macro_retention)
       and its complement (macro_retention_complement), with dout set to the
       complement of the first word read after wake, and every cell's nodes
       checked after wake. wake_ns is timed at the dout edges and a missing
       edge gives no value.
     - macro_retention with the locked rows, macro_retention_complement with
       the project's own rows ``retention_complement`` and
       ``wake_read_reset``; ``tests/test_retention.py``.
   * - R8
     - medium
     - A reset during sleep raised ready at once, so the first read ran on a
       cell near the retention level.
     - Reset clears ready, which rises only at an edge that finds vdda_ok
       high, as after a sampled wake.
     - macro_retention_complement ends its power-down by reset; seq_sim
       checks the edge at which ready rises after a reset during sleep.
   * - R9
     - medium
     - rst_n released near a clock edge could free the flops on different
       edges.
     - Reset is asserted asynchronously and released through a two-flop
       synchronizer.
     - seq_sim releases rst_n at twelve offsets from the clock edge at a
       20 ns clock and eight at 10 ns, and checks when ready rises.
   * - R10
     - medium
     - The first read stage was about 1.7 ns at ss, not 0.8 ns.
     - Registered one-hot lines and one clock buffer.
     - macro_read at every corner prints the step 2 margin (``wl_margin``,
       the project's own row, above zero) on the routed sequencer. The
       timing table is in the datasheet.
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
     - The macro benches take the sequencer's netlist from the routed layout
       of the kit's OpenROAD flow, with each net's extracted capacitance.
     - macro_read prints the step 2 and step 5 margins (``wl_margin`` and
       ``pre_margin``, the project's own rows, above zero) at every corner.
   * - 2
     - No bench writes a cell that has mismatch, so a cell whose access device
       is 3 sigma weak could be unwritable while every row passes.
     - A write-margin row of the project's own (``write_margin``, at least
       100 mV over 30 samples at every corner), and macro_rw starts every cell
       at the complement of the bit written to it.
     - cell_write; macro_rw. macro_retention, which draws the mismatch of
       every cell, writes word 1 over its complement after each wake and
       checks every cell's nodes, at every corner with two samples. macro_rw
       itself draws no mismatch.
   * - 3
     - Two stored values cannot tell a 16-word memory from one with 2 or 4
       words.
     - macro_rw stores eight words and their complements and reads each
       word straight after writing it. After the last read it checks the
       nodes of every cell, so a write that reached another row shows.
     - macro_rw.
   * - 4
     - The extracted-column rows are measured on the schematic column.
     - The column is drawn, has its own configuration of kind analog, and has
       its layout key in the macro's configuration, so every macro bench
       simulates it extracted.
     - ``signoff run`` on both configurations: DRC, LVS and column_read on the
       column, read_access and bitline_split on macro_read.
   * - 5
     - A write at a slow clock can change dout, because the sense amplifier
       is left floating while se stays low.
     - sa_pre_n stays low through a write and rises only for a read.
     - seq_sim checks sa_pre_n in the high phase of every write.
   * - 6
     - Stopping the clock after a write that arrives with sleep can leave the
       macro awake.
     - The clock may stop only after ready has fallen in response to sleep,
       as the sequencer source and the README state. Asleep also forces the
       precharge on with the clock stopped at either level.
     - seq_sim asserts sleep and cs at the same edge, stops the clock after
       ready falls, and checks sleep_q, in both clock levels.

Cases of the third review
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - Case
     - Failing case
     - Fix
     - Test or run
   * - 1
     - The cost of a macro run was put on the model expansion. A macro_read
       at tt spent 13 s expanding the models, 146 s in the initial solution
       with 520 nodes set by ``.ic`` (about 5.7 ms a node in every Newton
       iteration) and 85 s in the transient.
     - The pattern benches run at a 10 ns clock and the 10 us sleep takes
       1 us steps. The benches still set both nodes of every cell, because an
       unset cell can start at its metastable point and a cell with one node
       set sent the initial solution into gmin stepping, and the measurement
       scripts refuse a run whose initial solution leaves a cell or a logic
       net undecided. The run-cost aims are missed (see the failures list).
     - The CPU time of each bench is in the README, measured with
       ``/usr/bin/time`` and ``rusage``; ``tests/test_macro_waves.py`` and
       ``tests/test_retention.py`` hold undecided start states that must fail.
   * - 2
     - The mismatch rows ran at the typical corner alone.
     - sa_offset_sigma, read_snm, retention and wake_read name all five
       corners in the specification's limits, and write_margin names them in
       the project's own row.
     - ``signoff run`` of CI judges each of these rows at every corner with
       its samples.
   * - 3
     - retention_current measured the whole macro's sleep current (4.22 uA
       at ff), not the array supply's.
     - The header's source and well are the macro pin vdd_array, and
       macro_retention prints its current as ``iret_ua`` beside the whole sleep
       current ``isleep_ua``. The array draws about 10 nA at ff, so the clamp
       keeps its size and the level at sf stays where it is.
     - retention_current on macro_retention at ff in ``signoff run``;
       retention and wake_read at every corner with two samples.
   * - 4
     - se kicks the high bitline down by 350 to 390 mV through the input
       pair's gate capacitance, and the keeper restores it about 2 ns later.
     - None needed while the split at se stays far above the offset. The
       differential part is measured on equal bitlines, where se fires with
       no row selected.
     - column_read prints ``kick_mv``, ``kick_diff_mv`` and
       ``kick_late_mv``. On the extracted column at tt with 30 mismatch
       samples (``signoff sim signoff/column.toml column_read --corner tt
       --samples 30``) the high bitline dips 549 to 597 mV, the differential
       part up to the latch decision is 0.8 to 9.5 mV (the decision comes 363
       to 503 ps after se on equal bitlines) and 29.9 to 34.6 mV within 1 ns,
       against a split at se of at least 436 mV in the same samples. The later
       part is coupled back from the resolved latch through the set and reset
       tracks, after the decision.

Findings of the model and sequencer review
------------------------------------------

The real-number model, its bench, the sequencer's reset change, seq_sim and
the flow were reviewed by reading, with Icarus runs of the model and of the
timed sequencer netlist where a finding needed one. The first two rows were
found by seq_sim itself. No whole-macro simulation was part of the review.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 28 28

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - Q1
     - high
     - rst_n asserted 0.35 of the period after the edge of a write: the
       predecode flops reset 0.31 ns before wl_en and wen fall, so word 0 is
       selected while wen is high.
     - The predecode flops take a copy of the reset delayed by the cells of
       the late chain, so the strobes fall first.
     - seq_sim, reset during a write at 10 and 20 ns clocks.
   * - Q2
     - medium
     - rst_n asserted during a read: sa_pre_n falls with rd_go while se is
       still high.
     - The sense gate takes its own flop, sense_active, cleared by the
       delayed reset.
     - seq_sim, reset during a read; ``sa_pre_to_se_ns`` printed.
   * - Q3
     - high
     - The model bench runs the sequencer with zero-delay gates, so rd_go
       pulsed for 1 ps at every edge after a read, the model's se fired on
       it and dout went unknown after a read followed by an idle or a write.
       macro_read's back-to-back reads never showed it.
     - The model's wordline and se delays are inertial, so pulses shorter
       than the delay are dropped, as in the real driver and chain.
     - ``tests/test_model.py`` drives a 1 ps strobe pulse into the array
       model, which must keep dout.
   * - Q4
     - medium
     - seq_sim ran the array model with delays counted from the clock pin,
       on strobes that the timed netlist already delays, so se fired 1.25 ns
       after rd_go instead of 0.47 ns. A delay cell planted ahead of the
       sa_pre_n driver passed with a printed margin of 0.55 ns, where the
       real se would fire 0.24 ns before the latch is released.
     - seq_sim gives the array only its own delays, wl_en to the wordline
       at 90 % (0.27 ns) and rd_go to se (0.47 ns), as macro_read and the
       model bench measure them at tt.
     - seq_sim prints ``sa_pre_to_se_ns`` (0.30 ns at tt after the fix). The
       planted case was not kept as a fault.
   * - Q5
     - medium
     - seq_sim simulated the project's own synthesis with estimated loads,
       while the macro benches and the flow's timing use the flow's own
       synthesis, whose logic cells differ, so reset during an access was
       never simulated on the netlist that ships.
     - seq_sim runs the routed netlist, with OpenSTA delays from the flow's
       extracted wires at tt, and the pre_after_wl fault rebuilds it through
       the flow.
     - seq_sim; the planted fault ``pre_after_wl`` (8827 failures on the
       patched, routed netlist).
   * - Q6
     - low
     - rst_n falling within about 1 ns of a read edge lets sa_pre_n rise for
       0.2 to 1.5 ns with rd_go and se low, and between 1.05 and 1.5 ns after
       the edge runt wl_en and wen pulses of 0.2 to 0.7 ns occur. The
       predecode lines never move under wl_en.
     - None. The word being written when reset is asserted is undefined,
       which the datasheet states. A released sense-amplifier precharge with
       se low changes neither a cell nor dout.
     - seq_sim asserts reset at 0.35 and 0.6 of the period only.
   * - Q7
     - medium
     - The model reads correct data from a split of 1.5 mV, because it
       returns an unknown only below the nominal offset (-0.04 mV). The
       transistor offset sigma is about 6 mV.
     - None in the model. The mismatch of the sense amplifier is judged on
       transistors by sa_offset_sigma and the split by bitline_split. The
       model's offset is the nominal one, which the datasheet states.
     - ``tests/test_model.py`` reads an unknown with a 2000 mV offset.
   * - Q8
     - medium
     - The model's split, taken from the wordline at half swing, was 1.5 to
       2.25 times the transistors', so a fault leaving 70 mV on transistors
       could pass the model's 100 mV row.
     - The model times the wordline at 90 % of VDD, where the access
       devices carry their full current: 795 mV against 898 mV at tt and
       752 mV against 829 mV at ss (model_blocks and macro_read).
     - model_split on model_blocks at every corner; the planted fault
       ``se_short`` gives a split of 0 mV at tt and fs.
   * - Q9
     - medium
     - The flow's constraints time only flops, latches and reset recovery,
       so static timing never checks the access order of the strobes.
     - None in the flow. The order is measured on transistors with the
       routed netlist at every corner.
     - ``wl_margin`` and ``pre_margin`` on macro_read at every corner;
       seq_sim's order assertions at tt.
   * - Q10
     - low
     - precharge_latch held by 0.11 ns at the fast corner, because an
       or2_1 of the clock buffer drove 17 latch gates.
     - latch_gate, a nor2_2 of the clk pin and clk_d2, drives the latches.
       OpenSTA gives the precharge latch 0.357 ns of hold at the fast corner.
     - logic_hold_slack on seq_flow.
   * - Q11
     - low
     - A reset during sleep with the clock stopped high releases the
       precharge for as long as the clock stays high. No wordline rises.
     - None. The datasheet asks for the clock to stop low in sleep.
     - seq_sim stops the clock high only without reset.
   * - Q12
     - low
     - The model's precharge-overlap flag is set at the end of every write
       and cleared at the next access, so it cannot fail there, and the
       model's wordline cut reopens if se falls first.
     - None. The order is judged by seq_sim's assertions on the strobes.
     - seq_sim.
   * - Q13
     - low
     - The model's dout delay comes from one edge direction of one bit, and
       error_pct compares only the worst access.
     - None. model_agreement holds the worst access at every corner.
     - model at every corner.
   * - Q14
     - low
     - Each routed net's capacitance is lumped to ground and its resistance
       dropped.
     - None. The sequencer's nets are short (the block is about 60 um
       across).
     - macro benches on the routed netlist.
   * - Q15
     - low
     - Without rst_n held low at power-up the flops can start an access in
       the first high phase.
     - The datasheet asks for rst_n low from power-up.
     - Datasheet, pins.

Findings of the layout review
-----------------------------

The column floorplan (``doc/column_floorplan.md``) was reviewed by reading
before the column was drawn, and the floorplan was changed for each finding.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 28 28

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - L1
     - high
     - An ABBA input pair on one diffusion gives int both end strips and
       int_b the centre strip, about 1 fF more junction on int, worth 7 to
       12 mV of systematic offset.
     - Input pair on two islands AB and BA with comm in the middle of each;
       latch NMOS on four islands A B B A; latch PMOS on two islands.
     - column_offset on the extracted column, the project's own row of at
       most 2 mV either way at every corner: 0.69 to 0.80 mV at the five
       corners (``signoff run signoff/column.toml``), in steps of the
       bisection's 0.12 mV.
   * - L2
     - high
     - Supply rails joined only through wells, which LVS treats as open.
     - vss straps on met2 at both column edges, vdda on met2 over the array
       well, periphery rails joined in metal.
     - LVS of the column in ``signoff run signoff/column.toml``.
   * - L3
     - high
     - No taps in the periphery n-wells, and NMOS farther than 15 um from a
       p-tap.
     - n-taps in every n-well, p-taps on both NMOS sides of every bitcell and
       tap rows in the periphery.
     - Magic's full DRC in ``signoff run signoff/column.toml``.
   * - L4
     - medium
     - A full-width vdda rail on met1 shorts the bitline landings.
     - vdda reaches each cell from its met2 strap.
     - DRC and LVS of the column.
   * - L5
     - medium
     - blb of one column faces bl of the next, a coupling that the lone column
       never sees.
     - vss shields on met2 at both column edges.
     - DRC of three abutted columns while drawing; the shields are part of
       the extraction that every macro bench simulates.
   * - L6
     - medium
     - An ``.ic`` on an inner net of the sense amplifier names a node that the
       flat extraction calls otherwise.
     - The sign-off tool maps the nets named in the control section (saves
       and measures) onto the extracted names, where ``v(xcol.xsa.out)``
       becomes ``v(xcol.xsa_out)``, but not the nets of ``.ic`` lines. The
       finding was first closed on the mapping alone, and every
       macro_retention run on the extracted column then stopped at its
       ``.ic`` on ``xsa.hold``. The bench now names the extracted net
       ``xsa_hold`` (see the failures list).
     - macro_retention on the extracted column at every corner in
       ``signoff run``; the retention measurement fails a first read after
       wake whose dout bits make no edge, and the start-state checks fail a
       run whose cells or logic start undecided.
   * - L7
     - medium
     - A dummy gate on a drain strip loads one side alone, 20 to 42 mV of
       offset.
     - Dummies are field poly tied to vss, beside the int and int_b strips and
       at the row ends. The two gaps between out and out_b stay empty, since
       a floating dummy there made every macro operating point fall back to
       gmin stepping.
     - column_offset; LVS device count.
   * - L8
     - low
     - Implants, npc, poly and wells closer to the column edge than half their
       spacing would fail once columns abut.
     - Every block keeps the half spacings or runs the shape to the edge.
     - KLayout and Magic DRC of three abutted columns while drawing (two seam
       faults found and mended); the lone column in CI.
   * - L9
     - low
     - The column netlist still held plain capacitors for the drawn wire.
     - The bitline and dout estimates left ``macro/column.sp``; the macro keeps
       only the stubs to the array edge and the undrawn decoder wire.
     - LVS of the column.
   * - L10
     - low
     - out, out_b and din running past one bitline alone add 1 to 2 mV of
       offset.
     - Set and reset buffers beside the latch, int and out trunks mirrored,
       din on met3 on the centre line.
     - column_offset.
   * - L11
     - low
     - The load table counted the amplifier gate at its inverted value, and a
       lighter bitline makes the kickback larger.
     - Table corrected; column_read prints the dip and its differential part.
     - column_read (``kick_mv``, ``kick_diff_mv``, ``kick_late_mv``).

Findings after release
----------------------

Each finding below came from a run of the release after the wake detector was
merged.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 28 28

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - A1
     - high
     - Input delay cells and an or2_4 latch clock added 20 to 29 uW; the
       model's split missed at ss by step error.
     - One dlygate4sd3_1 an input; latches on a nor2_2; read benches at
       trtol=1.
     - active_power, active_power_words, model_split_agreement.
   * - A2
     - medium
     - The falling bitline drops by 80 to 94 % of vdd, so the read is not
       partial-swing.
     - None kept after five attempts. Enable devices above the input pair
       lose the offset. Bitline load capacitors met the row but misread a
       second read after wake at sf and left 2.2 uW of power margin.
     - read_swing on macro_read at every corner, open in the pending list.
   * - A3
     - low
     - The documents gave a wake count that no longer exists and no clock for
       the 200 ns wake.
     - Wake by vdda_ok described; the datasheet gives the longest clock period
       for the 200 ns wake.
     - wake_edges, wake_slow_edges; seq_sim's ready-edge checks.
   * - A4
     - high
     - With the kit cells' junctions, latch_open shrank to a 0.27 ns runt at
       sf and every access failed.
     - clk_d falls with clk_buf, and clk_d2 is one delay gate after the early
       chain.
     - function on macro_rw; latch_window and data_window at every corner.
   * - A5
     - medium
     - With the kit cells' junctions, macro_power_words at tt rose to 436.9
       uW.
     - Data latches open only ahead of writes; smaller clock buffer, flops,
       drivers and decoder devices on wl_en and se; two delay cells fewer.
     - active_power, active_power_words.
   * - A6
     - low
     - The documents gave read timing and power from runs without the kit
       cells' junctions.
     - Figures taken from the CI run with extracted kit cells, which each
       table names.
     - None; documents only.
   * - A7
     - medium
     - The retention benches took 0.2 ns steps through the first read after
       wake, and at sf one mismatch sample misread.
     - The retention benches run at a truncation-error tolerance of 1.
     - retention, wake_read and their reset rows at sf.
