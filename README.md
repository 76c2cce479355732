# sram16x16

sram16x16 is a 16-word by 16-bit single-port SRAM hard macro for SKY130 at
1.62 to 1.98 V and 0 to 85 C. A read starts at the rising clock edge and drives
data out within 5 ns. An isolated-input latch sense amplifier fires when a
sense-enable chain, whose slow stages pull down through copies of the cell's
read stack, has let the split clear its offset, and the same sense enable
cuts the selected wordline. se fires on a split of 0.25 to 0.71 V, and the
low bitline falls 0.5 to 0.8 V further while the wordline is cut and the
amplifier fires, so it drops by 51 to 75 % of vdd and the read is not yet
partial-swing (read_swing, in the pending list; the CI run on 9db818f). In
sleep the array is fed at a reduced level through a diode-connected PMOS
clamp beside the sleep switch, and the first read after wake is correct
within 200 ns.

Every analog block is a hand-written transistor netlist. The sequencer is
SystemVerilog on sky130_fd_sc_hd, placed and routed by the kit's OpenROAD flow,
and every macro bench simulates its routed netlist with the extracted
capacitance of its wires and its kit cells as Magic extracts them from the
kit's layouts, junctions and cell wiring included. The core is drawn: one column of sixteen bitcells
with its precharge, write driver and sense amplifier, which the macro repeats
sixteen times, and every macro bench simulates that column as Magic extracts
it. The row decoder, the sense-enable chain and the header are not drawn and
are simulated on their netlists with estimated wire loads.

A real-number SystemVerilog model of the macro (`model/sram16x16.sv`) takes
its delays, the cell's read current, the bitline capacitance and the sense
amplifier's resolve time from block runs at each corner. The datasheet
(`doc/datasheet.md`) is the user guide, with the timing diagrams, the
electrical table and the plots.

```
  clk rst_n cs we sleep addr[3:0]                             din[15:0]
     |                                                             |
  +--v--------------------------+  pd_a[3:0] pd_b[3:0]  +----------v---------------------------+
  | sram_sequencer              |--------------------->| row_decoder -> wl[15:0], cut by se   |
  |  clock buffer, input and    |  wl_en               |   16 x 16 bitcells on vdda           |
  |  one-hot predecode regs,    |--------------------->| precharge (pre_n)                    |
  |  phase control, reset sync, |  pre_n, sa_pre_n     | write_driver with keepers (wen)      |
  |  ready on vdda_ok           |--------------------->| sense_amp, isolated-input latch,     |--> dout[15:0]
  |                             |  wen, din_q[15:0]    |   hold latch and driver              |
  |                             |--------------------->|        ^ se                          |
  |                             |  rd_go               |        |                             |
  |                             |-------> se_delay ----+--------+                             |
  |                             |  sleep_q             +--------------------------------------+
  |                             |-------> header: vdd_array -> vdda (switch and diode clamp)
  |                             |  vdda_sense, vdda_ok
  |                             |<------> wake_detector: vdda back near vdd
  +-----------------------------+--> ready
```

## Results

The sign-off figures are from the `signoff run` of CI on this release
(`.ci/run` on a clean clone of 9db818f, which ended SIGNOFF OPEN for
sram16x16, with read_swing open in the pending list, and SIGNOFF PASS for the
column). Each row is
judged at the corners that the specification's limits name, all five for the
transistor rows, and a row with samples is judged on each of its fixed-seed
mismatch samples at each of those corners. The limits are the
specification's, and rows marked "own" are the project's. "Extracted column"
means that the run simulated the drawn column as Magic extracts it, sixteen
times, with the routed sequencer's kit cells as Magic extracts them from the
kit's layouts and the flow's wire capacitance, the benches' kit drivers and
loads extracted the same way, and the undrawn blocks on their netlists.
The sign-off tool reports such a row as "met on the schematic", because the
undrawn blocks are simulated from their netlists. The block rows run on the
blocks' schematics, and "model" marks a figure of the real-number model. The
access figures hold for one kit flop's D input (sky130_fd_sc_hd__dfxtp_1) on
each dout.

| row | limit | worst figure | range over corners and samples | netlist | status |
|---|---|---|---|---|---|
| function_tt, bit errors of the whole macro's pattern | at most 0 | 0 at tt |  | extracted column | met |
| function, the same at every corner | at most 0 | 0 at tt | 0 to 0 (5 values) | extracted column | met |
| read_access, clock pin to dout, one kit flop's D input on each dout | at most 5 ns | 3.7665 ns at ss | 1.9745 to 3.7665 (5 values) | extracted column | met |
| bitline_split at sense enable | at least 100 mV | 248.33 mV at sf | 248.33 to 712.63 (5 values) | extracted column | met |
| sa_offset_sigma, 30 samples at each corner | at most 8 mV | 5.91584 mV at ff, sigma of 30 samples | 5.70766 to 5.91584 (5 values) | schematic | met |
| read_snm at 1.62 V, worst of 30 samples at each corner | at least 100 mV | 258.92 mV at sf vdd=1.62 sample 20 | 258.92 to 419.53 (150 values) | schematic | met |
| retention, bits lost, pattern woken by sleep, 2 samples at each corner | at most 0 | 0 at tt sample 1 | 0 to 0 (10 values) | extracted column | met |
| wake_read, wake edge to the first correct read, 10 ns clock, 2 samples | at most 200 ns | 33.83 ns at ss sample 2 | 21.98 to 33.83 (10 values) | extracted column | met |
| retention_current, array supply at ff (stretch) | at most 2 uA | 0.00944377 uA at ff |  | extracted column | met |
| active_power at tt, 50 MHz, reads of the word written | at most 400 uW | 372.615 uW at tt |  | extracted column | met |
| model_agreement, model against transistors on read access | at most 15 % | 2.095 % at sf | 0.528 to 2.095 (5 values) | model and extracted column | met |
| logic_bench, seq_sim failures | at most 0 | 0 (Icarus, tt delays) |  | routed sequencer and model | met |
| logic_reset, outputs unknown after reset | at most 0 | 0 (Icarus, tt delays) |  | routed sequencer and model | met |
| logic_setup_slack, slow and fast, 5 % derate | at least 0 ns | 0 ns, slow and fast corners |  | routed sequencer | met |
| logic_hold_slack, slow and fast, 5 % derate | at least 0 ns | 0.0977 ns, slow and fast corners |  | routed sequencer | met |
| logic_routed, routing violations | at most 0 | 0, slow and fast corners |  | routed sequencer | met |
| write_margin (own), worst of 30 samples at each corner | at least 100 mV | 306.95 mV at fs sample 1 | 306.95 to 858.62 (150 values) | schematic | met |
| hold_margin at the retention level (own), worst of 30 samples | at least 100 mV | 234.38 mV at sf sample 18 | 234.38 to 576.91 (150 values) | schematic | met |
| retention_complement (own), complement woken by reset, 2 samples | at most 0 | 0 at tt sample 1 | 0 to 0 (10 values) | extracted column | met |
| wake_read_reset (own), rst_n release to the first correct read, 2 samples | at most 200 ns | 38.836 ns at ss sample 2 | 36.994 to 38.836 (10 values) | extracted column | met |
| wake_recovery (own), wake edge to vdda_ok, 2 samples | at most 100 ns | 16.303 ns at ss sample 2 | 2.335 to 16.303 (10 values) | extracted column | met |
| wake_edges (own), edges after vdda_ok to the first served read, 10 ns clock | at most 2 | 2 at tt sample 1 | 2 to 2 (10 values) | extracted column | met |
| wake_recovery_reset (own), rst_n falling in sleep to vdda_ok | at most 100 ns | 16.202 ns at ss sample 2 | 2.243 to 16.202 (10 values) | extracted column | met |
| wake_slow (own), errors of a wake at a 1 us clock | at most 0 | 0 at ss |  | extracted column | met |
| wake_slow_edges (own), edges after the wake edge to the first served read, 1 us clock | at most 2 | 2 at ss |  | extracted column | met |
| wake_slow_recovery (own), wake edge to vdda_ok, 1 us clock | at most 100 ns | 13.105 ns at ss |  | extracted column | met |
| wake_trip_snm (own), read noise margin at the detector's trip level, 30 samples | at least 100 mV | 182.25 mV at sf sample 11 | 182.25 to 370.91 (150 values) | schematic | met |
| wake_trip_gap (own), trip level below vdd, 30 samples | at least 20 mV | 57.457 mV at ss sample 30 | 57.457 to 248.318 (150 values) | schematic | met |
| wake_detector_sleep (own), detector current in sleep | at most 1 nA | 0.15639 nA at ff |  | schematic | met |
| active_power_words at tt (own), 50 MHz, reads of other words | at most 400 uW | 386.55 uW at tt |  | extracted column | met |
| read_swing (own), falling bitline's swing in percent of vdd | at most 50 % | 74.64 % at ff | 50.62 to 74.64 (5 values) | extracted column | missed, pending |
| model_split (own), the model's split at se | at least 100 mV | 260.08 mV at sf | 260.08 to 742.9 (5 values) | model | met |
| model_split_agreement (own), model against transistors on the split | at most 15 % | 6.121 % at ss | 2.629 to 6.121 (5 values) | model and extracted column | met |
| wl_margin (own), access step 2 | at least 0 ns | 0.4686 ns at ff | 0.4686 to 0.8361 (5 values) | extracted column | met |
| pre_margin (own), access step 5 | at least 0 ns | 0.6192 ns at ff | 0.6192 to 1.4783 (5 values) | extracted column | met |
| latch_window (own), the precharge latch's gate open in each low phase of the clock pin | at least 1 ns | 2.1365 ns at sf | 2.1365 to 3.5734 (5 values) | extracted column | met |
| data_window (own), the data latches' gate open in each low phase ahead of a write | at least 1 ns | 1.6636 ns at sf | 1.6636 to 2.2175 (5 values) | extracted column | met |

The retention runs start each 10 us power-down from the settled sleep state of
the same mismatch draw. The settled array supply is 1.187 to 1.194 V at tt,
0.938 to 0.944 V at ss, 1.397 to 1.403 V at ff, 0.896 to 0.902 V at sf and
1.095 to 1.103 V at fs, and it does not move during the power-down. iret_ua is the
current that flows into vdd_array in sleep, the header's own current, and
isleep_ua beside it is the whole macro's sleep current (5.82 uA at ff,
most of it the leakage of the periphery and the sequencer on vdd).

The planted faults are each caught by the sign-off run: `access_wide` (the
cell's access device wider than its pull-down) fails read_snm, `se_short`
(the sense-enable chain two stages short) fails model_split, `pre_after_wl`
(pre_n released after wl_en) fails logic_bench, and `missing_via` (a via
missing in the drawn column) fails the column's LVS.

## Drawn column

![column layout](doc/column_layout.png)

`layout/column.py` draws the column with klayout.db into
`build/layout/column.gds` (`make layout`). It is 4.6 um wide and 56.2 um tall:
the sense amplifier at the foot, then the write driver, the precharge and
sixteen bitcells of 4.6 x 1.65 um on the met2 bitlines. The wordlines and the
control lines run across the full width, so that columns abut. The floorplan,
the sense amplifier's common-centroid arrangement and the extracted loads are
in `doc/column_floorplan.md`.

![sense amplifier layout](doc/sense_amp_layout.png)

`signoff/column.toml` signs the column off on its own: zero errors in the
kit's KLayout deck and in Magic, an LVS match against `macro/column.sp` and
its leaf cells (157 devices on each side in netgen), and two rows on the
extracted column at the five corners.

| row | limit | figure, extracted (worst corner) | range over the five corners | status |
|---|---|---|---|---|
| bitline_split at se on column_read | at least 100 mV | 300 mV (fs) | 300 to 851 mV | met |
| column_offset, the project's own row, without mismatch | -2 to 2 mV | 0.80 mV (tt) | 0.69 to 0.80 mV | met |

column_read drives the column through kit cells, because the row decoder and
the sense-enable chain are not drawn. A kit NAND3 and NOR2 drive each selected
wordline and are cut by se, and se comes from two kit delay cells and a 12 um
driver. At tt se follows the wordline by 0.19 ns (0.22 ns with the macro's
chain), but the kit cells do not track the cell's read current, so se comes
sooner than the macro's at fs and later at ss and sf. The macro's own chain is
judged on the same extracted column by bitline_split on macro_read.

The crossings of the specification's ranges (ss at 85 C, ff at 0 C and 1.98 V,
ff at 85 C and 1.62 V, and the passives against the transistors) are outside
CI. `make crossings` runs each block's shortest bench and the macro's read,
function and both retention benches there, and `doc/crossings.md` holds the
figures of its run on 1bfd9bd. Every block and the whole macro worked and met
their rows at every crossing, and the slowest read of that run was at ss and
85 C, 3.11 ns on the extracted column. That run took the kit cells from the
kit's netlists, without their junctions and wiring, and was not repeated with
the extracted cells or the present sequencer and decoder. With them the read
at ss alone takes 3.77 ns (the CI run on 9db818f), so the crossings' figures
understate the read.

## Waveforms

![read at ss](doc/read_ss.png)

A read of word 0 after word 15 in macro_read at ss, the corner of the longest
access, extracted column (the CI run on 9db818f). se fires 2.70 ns after the
clock pin and cuts the wordline, and dout follows 0.88 to 1.07 ns later. The
low bitline is at 1.34 V when se fires and keeps falling for about 1.5 ns, to
0.75 V, where it stays until the precharge, so the read is not partial-swing
(see the failures list). The high bitline dips by 0.45 V as the amplifier
fires and stays there until the precharge restores both bitlines, 5.3 ns
after se.

The datasheet (`doc/datasheet.md`) holds the other plots: access time against
corner for the transistors and the model, the read butterfly at 1.62 V, the
sense amplifier's offset samples and the array supply through both wakes.
`doc/plots.py` writes them all from the output folder of a sign-off run.

## Pins

| pin | direction | function |
|---|---|---|
| clk | in | a rising edge starts the access that cs and we request |
| rst_n | in | reset, asserted asynchronously and released through a two-flop synchronizer; ready rises at the third rising edge after release; hold it low from power-up |
| cs | in | access request, sampled at the rising edge, ignored while ready is low |
| we | in | 1 writes din, 0 reads |
| addr[3:0] | in | word address |
| din[15:0] | in | write data, held by latches that close at the rising edge |
| dout[15:0] | out | read data, held from one read to the next, through writes and sleep |
| sleep | in | 1 requests retention, sampled at the rising edge, taken when no access is requested at that edge |
| ready | out | 1 when an access at the next edge will be served |
| vdd, vss | supply | core supply and ground |
| vdd_array | supply | array supply, fed to the cells through the header's sleep switch and retention clamp; tie it to vdd |

## Operation

An access takes one clock cycle. The rising edge registers the request and
the one-hot predecoded address, ends the bitline precharge and, on a read,
releases the sense latch. A delayed copy of the clock raises wl_en once the
one-hot lines and pre_n have settled. On a read, rd_go starts the sense-enable
chain, se fires the latch and pulls the selected wordline down, and dout
changes within 5 ns of the clock pin. On a write, wen drives the bitlines while
the clock is high, and the sense latch stays precharged, so dout keeps the last
read word. The falling edge drops wl_en, wen and rd_go first, and a later copy
of the clock then restores the precharge and resets the sense latch.

Sleep is requested by holding sleep high at a rising edge that requests no
access. The macro then lowers ready, turns the header switch off and keeps the
precharge on, and the array supply falls to the clamp level. You may stop the
clock only after ready has fallen in response to sleep. Stopping it after the
edge that presents sleep, when that edge also presents an access, leaves the
macro awake, because sleep is taken at the next edge that requests no access.
Sampling sleep low at a rising edge turns the switch on at once and enables
the wake detector, which raises vdda_ok once the array supply is back near
vdd. ready rises at the first rising edge that finds vdda_ok high, and the
first access is served at the next edge. A reset during sleep also wakes the
macro, and ready rises at the third rising edge after rst_n is released (two
in the synchronizer and one that finds vdda_ok high). A reset asserted during an access
ends it: wl_en, wen and rd_go fall first, and the predecode lines and the
sense-amplifier release follow through a delayed copy of the reset. The word
being written at that moment is undefined, and every other word keeps its
data.

## Sign-off

The project needs the `signoff` command, which judges every row of the
specification from the benches and figures of `signoff/sram16x16.toml` and
the drawn column from `signoff/column.toml`. Its last line is the verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed stands in `signoff/pending`, which CI prints.

The tools are ngspice, Magic, Netgen, Yosys with its built-in read_slang,
OpenROAD with the OpenROAD flow scripts (found through `$FLOW_HOME`), KLayout,
Icarus Verilog and OpenSTA (`sta`), with Python 3 and the packages in
`requirements.txt` (klayout among them). The PDK is found through
`$PDK_ROOT`.

Run the whole macro's write and read pattern at the typical corner:

    make all && signoff sim signoff/sram16x16.toml macro_rw --corner tt

Run the tests (measurement scripts, the model, the flow's writers and the
sequencer bench on the routed netlist):

    make test

`make all` takes the sequencer through the kit's OpenROAD flow
(`flow/seq_flow.py build`, slow and fast corners, into `build/flow/orfs/`) and
writes its routed netlist with the wire capacitance of each net as SPICE
(`build/flow/sram_sequencer.spice`). That netlist carries the kit cells it
uses as Magic extracts them from the kit's layouts (`flow/kit_cells.py`,
`build/flow/kit_cells.spice`), because the kit's own netlists of its cells
hold no junction areas and none of the cells' wiring. It then regenerates the column and macro netlists
and the macro benches from their scripts (`macro/gen_netlists.py`,
`benches/gen_benches.py`) and draws the column into `build/layout/`. `.ci/run`
installs what it needs, builds everything, runs the tests and then
`signoff run` on every configuration. The CI run on 9db818f (a clean clone,
empty HOME) took 94.6 min (5,673 s) of wall time on 8 cores, 82.0 min of it for
the macro's rows and 8.1 min for its planted faults, against the specification's
aim of 30 min (in the pending list). Six runs go at once, because each macro
run holds about 3 GB. The whole run used 491 min of CPU (user and
system time), so on 2 cores it could not take less than about 246 min; it was
not run on 2 cores.

## Benches

The CPU times are user plus system time of each run in the CI run on 9db818f,
sampled from the process table every 2 s while six runs went at once, so each
is up to 2 s short and a run shorter than that may be missed. The macro's
configuration selects the KLU solver, and the column's keeps the default one.
The budgets are the architecture's CPU time a run.

| bench | circuit and stimulus | figures | CPU time in CI | budget |
|---|---|---|---|---|
| macro_rw | whole macro from the ready state, 16 distinct words each written over its complement and read straight back, then every cell's nodes checked, 10 ns clock, each input valid only from its setup time before the edge to its hold time after it | errors, input_setup_ns, input_hold_ns | 19 min 39 s to 25 min 6 s a run, 5 runs | 8 min |
| macro_read | whole macro from the ready state, alternate reads of rows 0 and 15 holding complementary words, 10 ns clock, truncation-error tolerance 1 for the read's timing | access_ns, split_mv, swing_mv, swing_pct, wl_margin_ns, pre_margin_ns | 6 min 25 s to 10 min 54 s a run, 5 runs | 2 min |
| macro_retention | whole macro asleep from time 0 with every cell's mismatch drawn, one 10 us power-down of the pattern from its settled sleep state, wake by sleep at 10 ns edges, a read of word 0, a write of word 1 over its complement, every cell's nodes checked, truncation-error tolerance 1 for the read after wake | errors, wake_ns, wake_edges, recovery_ns, recovered_edges, iret_ua, isleep_ua, vdda at the start and end of the power-down | 5 min 35 s to 10 min 11 s a run, 11 runs | 3 min for both power-downs |
| macro_retention_complement | the same with the complement stored, woken by reset | the same | 5 min 43 s to 8 min 7 s a run, 10 runs | (in the line above) |
| macro_wake_slow | whole macro, a short sleep from the settled state and a wake by sleep at a 1 us clock, ss, truncation-error tolerance 1 | errors, wake_edges, recovery_ns | 6 min 56 s (ss) | |
| macro_power | whole macro from the ready state, alternating writes and reads of opposite data at 50 MHz (20 ns) | power_uw, errors | 7 min 56 s (tt) | 3 min |
| macro_power_words | the same with writes of word 0 between reads of words 1 and 2, the address changing at every edge | power_uw, errors | 8 min 35 s (tt) | |
| model | block decks (row path, cell read current, extracted bitline capacitance, sense-amplifier resolve and offset, wake detector), the model in Icarus on macro_read's sequence, and that sequence on transistors; the row path and the transistor run at truncation-error tolerance 1 | split_mv, access_ns, offset_mv, transistor_access_ns, transistor_split_mv, error_pct, split_error_pct | 7 min 57 s to 10 min 12 s a run, 5 runs | 4 min |
| model_blocks | the model bench's block decks and the model in Icarus, without the reads' timing and the transistor run | split_mv, offset_mv | 2 min 12 s to 2 min 25 s a run, 5 runs | |
| seq_sim | the routed sequencer with OpenSTA delays (tt library and the flow's wires) around the array model in Icarus, directed and seeded random accesses, sleep, wake and reset cases | failures, unknown_outputs, margins of the control edges | under the 2 s sampling step (Icarus) | 1 min |
| seq_flow | OpenSTA on the routed sequencer at the slow and fast corners with a 5 % derate, and the flow's routing report; the flow itself runs in `make all` | setup_slack_ns, hold_slack_ns, input_setup_ns, input_hold_ns, route_violations | under the 2 s sampling step (OpenSTA) | 10 min with the flow |
| sa_offset | sense amplifier with its bitline load, bisection on the input split | offset_mv | 19 min 18 s for the 149 sampled runs of 150, 5 s to 14 s each | 5 s a sample |
| cell_snm | bitcell at 1.62 V, q then qb forced and swept, largest square | snm_mv, iread_ua | under 1 s each for the 39 sampled runs of 150 | 2 s a sample |
| cell_write | bitcell, each bitline ramped down until the cell flips | write_mv | under 1 s each for the 53 sampled runs of 150 | |
| cell_hold | the array's settled retention level from the header and the array's leakage, then the bitcell's hold noise margin there, wordline low and bitlines at vdd | hold_mv | 17 min 53 s for 150 runs, 4 s to 11 s each | |
| wake_detector | wake detector asleep, a wake with the array supply back in 3 ns, then a slow ramp of the array supply that finds the trip, and a cell read at the trip level | trip_gap_mv, trip_snm_mv, sleep_na | 6 min 1 s for 151 runs, 1 s to 5 s each | |
| column_read | extracted column with kit wordline drivers and se chain, reads of rows 0 and 15, then se on equal bitlines | split_mv, wl_to_se_ns, errors, kick_mv, kick_diff_mv, kick_late_mv | 41 s to 49 s a run, 5 runs | |
| column_offset | extracted column, bisection on the starting split of its floating bitlines | offset_mv | 19 s to 28 s a run, 5 runs | |

Most of a macro run is its clock cycles and its initial solution, on a
matrix of about 24,000 equations (the kit's transistors carry internal drain,
source and body nodes). With the default sparse solver, macro_read at tt took
356 s alone on 0a65086: 166 s for the initial solution, most of it clearing
the rows of the 529 nodes that `.ic` or `.nodeset` sets in each iteration,
and 178 s for the transient (user time). KLU brought that run to 141 s with
the same figures (see the failures list, "CI wall time"). A cell left unset
can start at its metastable point, so the read and function benches set
every cell. macro_retention's 10 us power-down takes 43 time points, and its
cost is the operating point and the wake, the read, the write and the cell
check that follow. Against the
architecture's budgets in this run: macro_rw takes 19.7 to 25.1 min a run
against 8 min, macro_read 6.4 to 10.9 min against 2 min, each retention run
5.6 to 10.2 min against 3 min for both power-downs, macro_power 7.9 min
against 3 min and the model bench 8.0 to 10.2 min against 4 min, while seq_sim
and seq_flow stay within theirs. The planted fault se_short took 12 min 29 s.
On 0a65086 macro_rw took 8 min 33 s and
macro_read 2 min 28 s at tt run alone; the benches of this release were not
timed alone.

## Files

| path | contents |
|---|---|
| cells/ | hand-written transistor netlists of the leaf blocks |
| macro/ | column and macro netlists, written by `gen_netlists.py`, with estimated wire loads for what is not drawn |
| layout/ | klayout.db scripts of the bitcell, precharge, write driver, sense amplifier and the column |
| rtl/ | sequencer source, and the quick synthesis script that the tests use for patched copies |
| flow/ | the OpenROAD flow's configuration, constraints and hooks, the flow script with its timing bench, the routed netlist's SPICE writer and the kit-cell extraction |
| model/ | the real-number SystemVerilog model and the model bench's scripts |
| seq/ | seq_sim, the sequencer's self-checking Icarus testbench and its runner |
| benches/ | ngspice testbenches; the macro benches are written by `gen_benches.py` |
| measure/ | measurement scripts run after the benches |
| tests/ | tests of the measurement scripts, the model, the flow's writers and the sequencer bench, with their cases and the planted faults |
| signoff/ | the sign-off configurations, the specification's limits and the pending list |
| crossings/ | the crossing corners and the configurations that `make crossings` runs |
| doc/ | datasheet, column floorplan, crossings, design review table, the list of design failures and the plots with their script |
