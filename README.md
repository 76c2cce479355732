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
SystemVerilog synthesised to sky130_fd_sc_hd. This release is the first cut of
the whole macro on its schematic: nothing is drawn yet.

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
  |                             |-------> header: vdd -> vdda (switch and diode clamp)
  +-----------------------------+--> ready
```

## Results

Every figure below is from the schematic (blocks as transistors, estimated
wire loads, the sequencer as synthesised kit cells). The "sign-off" column is
the `signoff run` of CI on this release, which ended SIGNOFF OPEN in 58 min
(wall time on 8 cores, six jobs at once). It runs each row at the corners the
specification's limits name, and the mismatch rows at tt with their samples.
The "other corners" column comes from `signoff sim signoff/sram16x16.toml
BENCH --corner CORNER` runs of the same blocks. The limits are the
specification's, and rows marked pending stand in `signoff/pending`.

| row | limit | sign-off figure (worst corner) | other corners | status |
|---|---|---|---|---|
| function_tt, bit errors of the whole macro's pattern | 0 | 0 (tt) | | met |
| function, the same at every corner | 0 | 0 (all five corners) | | met |
| read_access, clock pin to dout | at most 5 ns | 2.49 ns (ss) | tt 1.89, ff 1.41, sf 2.45, fs 2.37 (same run) | met on the schematic column |
| bitline_split at sense enable | at least 100 mV | 428 mV (sf) | tt 757, ss 574, ff 885, fs 658 (same run) | met on the schematic column |
| sa_offset_sigma, 30 samples | at most 8 mV | 5.78 mV (tt) | ss 5.83, ff 5.91, sf 5.76, fs 5.69 | met |
| read_snm at 1.62 V, worst of 30 samples | at least 100 mV | 320 mV (tt) | ss 341, ff 281, sf 259, fs 360 | met |
| retention, bits lost, 2 samples | 0 | 0 (tt) | 0 at ss and sf, 2 samples each | met |
| wake_read, wake to the first correct read, 2 samples | at most 200 ns | 131.8 ns (tt) | ss 132.6, sf 132.5 | met |
| retention_current at ff (stretch) | at most 2 uA | 4.22 uA (ff) | tt 0.022, ss 0.23, sf 0.0035 | missed, stretch, listed in pending |
| active_power at tt | at most 400 uW | 289 uW (tt) | | met |
| write_margin (the project's own row), worst of 30 samples | at least 100 mV | 553 mV (tt) | ss 399, ff 696, sf 598, fs 307 | met |
| model_agreement | at most 15 % | no model yet | | pending |
| logic_bench, logic_reset | 0 | no bench around the model yet | | pending |
| logic_setup_slack, logic_hold_slack, logic_routed | | no flow yet | | pending |

read_access and bitline_split are rows of the extracted column. The column is
not drawn yet, so both are held on the schematic column until it is, and the
drawn column stands in the pending list.

The retention runs start each 10 us power-down from the settled sleep state of
the same mismatch draw. The settled array supply is 1.19 V at tt, 0.92 to
0.95 V at ss and 0.88 to 0.91 V at sf (`vdda_start1_mv` and `vdda_end1_mv`),
and it does not move during the power-down. The retention current printed is
the whole macro's supply current in sleep, sequencer and periphery included,
so the array's own share of the 4.22 uA at ff is not separated yet.

## Waveforms

![read at ff](doc/read_ff.png)

A read of word 0 after word 15 in macro_read at ff (schematic). se fires about
1.3 ns after the clock pin and cuts the wordline, and dout follows within
0.2 ns. The low bitline keeps falling for a while after the cut, so the split
is far larger than the sense amplifier needs (see the failures list). The run
was made before the write-data latch fix, which does not touch the read path.

![wake at tt](doc/wake_tt.png)

The array supply through both wakes of macro_retention at tt (schematic,
nominal). It sits at 1.19 V through the power-down and returns to VDD within a
few nanoseconds of the switch turning on. The plots are written by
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
specification from the benches and figures of `signoff/sram16x16.toml`. Its
last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed stands in `signoff/pending`, which CI prints.

The tools are ngspice, Yosys with its built-in read_slang, Icarus Verilog and
OpenSTA (`sta`), with Python 3 and the packages in `requirements.txt`. The
PDK is found through `$PDK_ROOT`.

Run the whole macro's write and read pattern at the typical corner:

    make all && signoff sim signoff/sram16x16.toml macro_rw --corner tt

Run the tests (measurement scripts and the gate-level sequencer bench):

    make test

`make all` synthesises the sequencer and writes its SPICE netlist into
`build/rtl/`, and regenerates the column and macro netlists and the macro
benches from their scripts (`macro/gen_netlists.py`, `benches/gen_benches.py`).
`.ci/run` installs what it needs, builds everything, runs the tests and then
`signoff run` on every configuration.

## Benches

| bench | circuit | figures | CPU time of one run at tt |
|---|---|---|---|
| macro_rw | whole macro through reset, then 16 distinct words each written over its complement and read back, then all 16 read in reverse | errors | 34 min 25 s |
| macro_read | whole macro from the ready state, alternate reads of rows 0 and 15 holding complementary words | access_ns, split_mv | 5 min 9 s |
| macro_retention | whole macro asleep from time 0, two 10 us power-downs from the settled sleep state (pattern woken by sleep, complement woken by reset), then every word read | errors, wake_ns, iret_ua, vdda at the start and end of each power-down | 18 min 13 s |
| macro_power | whole macro from the ready state, alternating writes and reads of opposite data at 50 MHz | power_uw | 8 min 21 s |
| sa_offset | sense amplifier with its bitline load, bisection on the input split | offset_mv | 4.4 s |
| cell_snm | bitcell at 1.62 V, q then qb forced and swept, largest square | snm_mv, iread_ua | 0.3 s |
| cell_write | bitcell, each bitline ramped down until the cell flips | write_mv | 0.5 s |

The macro times were measured with five or six macro runs sharing the
machine. Most of a macro run is spent before the transient starts, while
ngspice expands the kit's per-instance device models for about 4,200
transistors, and each macro run holds about 3 GB of memory. The retention
bench expands them twice, once for each power-down, because the stored pattern
of the second power-down is chosen by a parameter.

## Files

| path | contents |
|---|---|
| cells/ | hand-written transistor netlists of the leaf blocks |
| macro/ | column and macro netlists with estimated wire loads, written by `gen_netlists.py` |
| rtl/ | sequencer source, synthesis script and the netlist writer |
| benches/ | ngspice testbenches; the macro benches are written by `gen_benches.py` |
| measure/ | measurement scripts run after the benches |
| tests/ | tests of the measurement scripts and the sequencer bench, with their cases |
| signoff/ | the sign-off configuration, the specification's limits and the pending list |
| doc/ | design review table and the list of design failures |
