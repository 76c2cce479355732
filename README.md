# sram16x16

sram16x16 is a 16-word by 16-bit single-port SRAM hard macro for SKY130 at
1.62 to 1.98 V and 0 to 85 C. A read starts at the rising clock edge and drives
data out within 5 ns. The bitlines swing only partly: an isolated-input latch
sense amplifier fires when a sense-enable chain, whose slow stages pull down
through copies of the cell's read stack, has let the split clear its offset,
and the same sense enable cuts the selected wordline. In sleep the array is fed
at a reduced level through a diode-connected PMOS clamp beside the sleep switch,
and the first read after wake is correct within 200 ns.

Every analog block is a hand-written transistor netlist, and the sequencer is
SystemVerilog synthesised to sky130_fd_sc_hd. The core is drawn: one column of
sixteen bitcells with its precharge, write driver and sense amplifier, which
the macro repeats sixteen times. Every macro bench simulates that column as
Magic extracts it. The row decoder, the sense-enable chain, the header and the
sequencer are not drawn yet and are simulated on their netlists with estimated
wire loads.

```
  clk rst_n cs we sleep addr[3:0]                             din[15:0]
     |                                                             |
  +--v--------------------------+  pd_a[3:0] pd_b[3:0]  +----------v---------------------------+
  | sram_sequencer              |--------------------->| row_decoder -> wl[15:0], cut by se   |
  |  clock buffer, input and    |  wl_en               |   16 x 16 bitcells on vdda           |
  |  one-hot predecode regs,    |--------------------->| precharge (pre_n)                    |
  |  phase control, reset sync, |  pre_n, sa_pre_n     | write_driver with keepers (wen)      |
  |  wake counter               |--------------------->| sense_amp, isolated-input latch,     |--> dout[15:0]
  |                             |  wen, din_q[15:0]    |   hold latch and driver              |
  |                             |--------------------->|        ^ se                          |
  |                             |  rd_go               |        |                             |
  |                             |-------> se_delay ----+--------+                             |
  |                             |  sleep_q             +--------------------------------------+
  |                             |-------> header: vdd_array -> vdda (switch and diode clamp)
  +-----------------------------+--> ready
```

## Results

The sign-off figures are from the `signoff run` of CI on this release
(`.ci/run` on a clean clone, which ended SIGNOFF OPEN for sram16x16 and
SIGNOFF PASS for the column). Each row is judged at the corners that the specification's
limits name, all five for the transistor rows, and a row with samples is judged
on each of its fixed-seed mismatch samples at each of those corners. The
limits are the specification's, and rows marked pending stand in
`signoff/pending`. "Extracted column" means that the run simulated the drawn
column as Magic extracts it, sixteen times, with the rest of the macro on its
netlists. The sign-off tool reports such a row as "met on the schematic",
because the undrawn blocks are simulated from their netlists. The block rows
run on the blocks' schematics.

| row | limit | sign-off figure (worst corner) | other corners | netlist | status |
|---|---|---|---|---|---|
| function_tt, bit errors of the whole macro's pattern | 0 | 0 (tt) | | extracted column | met |
| function, the same at every corner | 0 | 0 (all five corners) | | extracted column | met |
| read_access, clock pin to dout | at most 5 ns | 2.90 ns (ss) | tt 2.11, ff 1.57, sf 2.77, fs 2.66 | extracted column | met |
| bitline_split at sense enable | at least 100 mV | 670 mV (sf) | tt 898, ss 770, ff 997, fs 735 | extracted column | met |
| sa_offset_sigma, 30 samples at each corner | at most 8 mV | 5.91 mV (ff) | tt 5.78, ss 5.83, sf 5.76, fs 5.69 | schematic | met |
| read_snm at 1.62 V, worst of 30 samples at each corner | at least 100 mV | 259 mV (sf) | tt 320, ss 341, ff 281, fs 360 | schematic | met |
| retention, bits lost, 2 samples at each corner | 0 | 0 (all five corners) | | extracted column | met |
| wake_read, wake to the first correct read, 2 samples at each corner | at most 200 ns | 133.0 ns (ss) | tt 132.1, ff 131.6, sf 132.9, fs 132.7 | extracted column | met |
| retention_current, array supply at ff (stretch) | at most 2 uA | 0.0094 uA (ff) | | extracted column | met |
| active_power at tt | at most 400 uW | 339 uW (tt) | | extracted column | met |
| write_margin (the project's own row), worst of 30 samples at each corner | at least 100 mV | 307 mV (fs) | tt 553, ss 399, ff 696, sf 598 | schematic | met |
| model_agreement | at most 15 % | no model yet | | | pending |
| logic_bench, logic_reset | 0 | no bench around the model yet | | | pending |
| logic_setup_slack, logic_hold_slack, logic_routed | | no flow yet | | | pending |

The retention runs start each 10 us power-down from the settled sleep state of
the same mismatch draw. The settled array supply is 1.17 to 1.20 V at tt, 0.92 to 0.95 V at ss, 1.38 to
1.41 V at ff, 0.88 to 0.91 V at sf and 1.08 to 1.11 V at fs, and it
does not move during the power-down. iret_ua is the current that flows into
vdd_array in sleep, the header's own current, and isleep_ua beside it is the
whole macro's sleep current (5.8 uA at ff, most of it the leakage of the
periphery and the sequencer on vdd).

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
CI. `make crossings` runs each block's shortest bench there, and
`doc/crossings.md` holds the figures. Every block works and meets its rows at
every crossing.

## Waveforms

![read at sf](doc/read_sf.png)

A read of word 0 after word 15 in macro_read at sf, the corner of the least
split, extracted column (the `signoff run` of CI). se fires about 1.7 ns after
the clock pin and cuts the wordline, and dout follows about 1 ns later. The low
bitline keeps falling for about 0.5 ns after the cut, so the split is far
larger than the sense amplifier needs (see the failures list), and the high
bitline dips by about 0.3 V as the amplifier's tail pulls the input pair's
sources down, then recovers through the keeper.

![wake at tt](doc/wake_tt.png)

The array supply through both wakes of macro_retention at tt, extracted
column, nominal devices (`signoff sim signoff/sram16x16.toml macro_retention
--corner tt --samples 0`). It sits at 1.19 V through the power-down and
returns to VDD within a few nanoseconds of the switch turning on. The wake by
reset turns the switch on when rst_n is asserted, 20 ns before its release.
The small dips after 145 ns are the sixteen reads. The plots are written by
`doc/plots.py` from a run folder.

## Pins

| pin | direction | function |
|---|---|---|
| clk | in | a rising edge starts the access that cs and we request |
| rst_n | in | reset, asserted asynchronously and released through a two-flop synchronizer; ready stays low for the wake count after release |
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
Sampling sleep low at a rising edge turns the switch on at once, and ready
rises four edges later. A reset during sleep also wakes the macro, and ready
rises six edges after rst_n is released.

## Sign-off

The project needs the `signoff` command, which judges every row of the
specification from the benches and figures of `signoff/sram16x16.toml` and
the drawn column from `signoff/column.toml`. Its last line is the verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed stands in `signoff/pending`, which CI prints.

The tools are ngspice, Magic, Netgen, Yosys with its built-in read_slang,
Icarus Verilog and OpenSTA (`sta`), with Python 3 and the packages in
`requirements.txt` (klayout among them). The PDK is found through
`$PDK_ROOT`.

Run the whole macro's write and read pattern at the typical corner:

    make all && signoff sim signoff/sram16x16.toml macro_rw --corner tt

Run the tests (measurement scripts and the gate-level sequencer bench):

    make test

`make all` synthesises the sequencer and writes its SPICE netlist into
`build/rtl/`, regenerates the column and macro netlists and the macro benches
from their scripts (`macro/gen_netlists.py`, `benches/gen_benches.py`) and
draws the column into `build/layout/`. `.ci/run` installs what it needs,
builds everything, runs the tests and then `signoff run` on every
configuration. Two CI runs of this release on clean clones took 73 min
(4,384 s) and 97 min (5,794 s) of wall time on 8 cores, with the same
figures, against the specification's aim of 30 min and the 45 min set for
this release. Six runs go at once, because each macro run
holds about 3 GB.

## Benches

The CPU times are of one run at tt, nominal devices, measured with
`/usr/bin/time` around `signoff sim ... --corner tt -j 1` while the
crossings ran on the other cores (user plus system time, Magic's extraction
of the column included).

| bench | circuit and stimulus | figures | CPU time at tt |
|---|---|---|---|
| macro_rw | whole macro from the ready state, 16 distinct words each written over its complement and read back, then all 16 read in reverse, 10 ns clock | errors | 24 min 7 s |
| macro_read | whole macro from the ready state, alternate reads of rows 0 and 15 holding complementary words, 10 ns clock | access_ns, split_mv | 5 min 9 s |
| macro_retention | whole macro asleep from time 0, two 10 us power-downs from the settled sleep state (pattern woken by sleep, complement woken by reset), wake edges at 20 ns, then every word read at 10 ns | errors, wake_ns, iret_ua, isleep_ua, vdda at the start and end of each power-down | 18 min 33 s a sample |
| macro_power | whole macro from the ready state, alternating writes and reads of opposite data at 50 MHz (20 ns) | power_uw, errors | 11 min 20 s |
| sa_offset | sense amplifier with its bitline load, bisection on the input split | offset_mv | 2 min 3 s for 30 samples |
| cell_snm | bitcell at 1.62 V, q then qb forced and swept, largest square | snm_mv, iread_ua | 15 s for 30 samples |
| cell_write | bitcell, each bitline ramped down until the cell flips | write_mv | 16 s for 30 samples |
| column_read | extracted column with kit wordline drivers and se chain, reads of rows 0 and 15, then se on equal bitlines | split_mv, wl_to_se_ns, errors, kick_mv, kick_diff_mv, kick_late_mv | 19 s |
| column_offset | extracted column, bisection on the starting split of its floating bitlines | offset_mv | 14 s |

Most of a macro run is its clock cycles and its initial solution. On
macro_read at tt (`rusage everything`), the models expand in 17 s, the initial
solution takes 45 iterations and about 188 s with the 529 nodes that `.ic` sets
(every cell's two nodes and the sequencer's flops), and the 55 ns transient
takes 150 s at 703 time points. A cell left unset can start at its metastable
point, so the read and function benches set every cell. macro_retention's
10 us power-downs take 43 time points each, and its cost is the operating
point with 528 nodes hinted and the wake and the sixteen reads after each
power-down (about 1,900 time points, 513 s of transient for the first). The
aims for run cost were macro_read 2 min, macro_rw 8 min, macro_retention 4 min
a sample and macro_power 4 min, and all four are missed.

## Files

| path | contents |
|---|---|
| cells/ | hand-written transistor netlists of the leaf blocks |
| macro/ | column and macro netlists, written by `gen_netlists.py`, with estimated wire loads for what is not drawn |
| layout/ | klayout.db scripts of the bitcell, precharge, write driver, sense amplifier and the column |
| rtl/ | sequencer source, synthesis script and the netlist writer |
| benches/ | ngspice testbenches; the macro benches are written by `gen_benches.py` |
| measure/ | measurement scripts run after the benches |
| tests/ | tests of the measurement scripts and the sequencer bench, with their cases and the planted faults |
| signoff/ | the sign-off configurations, the specification's limits and the pending list |
| crossings/ | the crossing corners and the configurations that `make crossings` runs |
| doc/ | column floorplan, crossings, design review table, the list of design failures and the plots with their scripts |
