# Design failures

Each entry gives what failed, its cause and the fix. Figures are from the
schematic unless stated otherwise.

## Sense amplifier offset sigma above 8 mV

The first cut (input pair 3.2/0.5, latch NMOS 2/0.15, tail 1/0.15) gave an
offset sigma of 12.2 mV at tt, 11.4 mV at ss and 13.3 mV at ff on sa_offset
with 30 samples. A 10 mV offset placed on one latch NMOS gate moved the input
offset by 7.4 mV, so the latch devices reached the input almost undivided. The
short tail pulled the common source to ground and the input pair ran at about
1 V of overdrive, so the internal nodes collapsed at once and the latch NMOS set
the current. The attempts, at tt, with the 100 mV resolve time at ss:

| attempt | change | sigma, tt | resolve, ss |
|---|---|---|---|
| 1 | first cut | 12.2 mV | under 0.4 ns |
| 2 | latch NMOS at L = 0.3, weaker tail | 9.2 mV | 850 ps |
| 3 | latch PMOS 3/0.3 | 13.5 mV | about 370 ps |
| 4 to 6 | input pair at four times the W/L for the same area, long-channel tail, wider latch NMOS | 6.0 to 6.2 mV | 480 to 573 ps |
| 7 | input pair 6.4/0.25, tail 1.5/0.5, latch NMOS 6/0.15 | 5.78 mV | 571 ps |

Attempt 7 is the design. It gives 5.7 to 5.9 mV at every corner.

## Last decision leaking into the next read

After the latch NMOS was widened, a two-read scratch bench at ss showed the
offset of the second read moved by 56 mV after a 0.5 ns sense precharge. The
latch precharge PMOS were sized for the first cut. Doubling the output precharge
PMOS (1.68 um) and the internal-node precharge PMOS (0.84 um) brought the shift
to 2.2 mV after 0.5 ns and 0.1 mV after 1 ns.

## Hold latch loading one side of the sense latch

The first offset bench read the wrong decision at +60 mV. A NAND hold latch hung
on the latch outputs, and the side holding the last decision carried about
1 fF more. The outputs now drive two equal inverters and a NOR hold latch sits
behind them.

## Write data changing under an open wordline

The first macro_rw at tt read 0000 on every word (256 bit errors), and
macro_power read 0000 after each write. The write-data latches were open
whenever the clock was low, and the bench moves din half a period before the
next edge, which is at the falling edge. wen and wl_en fall about 0.7 ns after
the clock, so the next word reached the write drivers while the cell was still
selected and overwrote it. The latches now open only when both the clock and
clk_d2 are low, after wen has fallen. The sequencer bench now moves din just
after every falling edge and fails any change of din_q while wen is high; the
old sequencer fails it.

## Precharge latch cleared by reset during a write

The timed sequencer bench saw pre_n fall 10 ps before wen when reset arrived in
the high phase of a write, because reset cleared the precharge-enable latch
directly while wen fell through its flop and gates. Reset now reaches that latch
through its D input (awake and the synchronized reset), so it takes effect when
the clock is low, after wen has fallen.

## Precharge off with the clock stopped high in sleep

With the clock stopped high after ready fell, pre_n stayed high (precharge off)
while the header was off, because the precharge-enable latch only follows
asleep in the low phase. Asleep now also enters the precharge gate directly, so
the precharge is on in sleep at either clock level.

## Bitline split far above the plan

The split at sense enable is 670 to 997 mV on macro_read with the extracted
column across the five corners (the `signoff run` of CI), against the plan's
150 to 400 mV. The cell's read current is 64 to 174 uA over the corners and
crossings (cell_snm, 30 samples) where the plan assumed 15 uA at ss, and the
extracted bitline carries 12 fF of wire where the plan assumed 35 fF of load.
se fires 0.15 to 0.3 ns after the wordline, and the low bitline keeps falling
for about 0.5 ns after the cut, to about 0.15 V at sf. The split is far above
the 100 mV row, so the chain was left as it is. The swing that follows is the
subject of "Read that is not partial-swing", below.

## Retention level spread wider than its band

A first operating point of the header on the array gave a settled vdda of
1.19 V at tt, 0.94 V at ss, 0.90 V at sf, 1.10 V at fs and 1.41 V at ff, so a
single diode clamp spans about 0.5 V against the 0.9 to 1.35 V band of the
plan's budget (the band is not a row of the specification). A normal-threshold
switch gave 1.74 V at ff through its leakage, so the switch uses high-threshold
devices. The level of each run is printed by macro_retention.

## Macro runs dominated by initial conditions and clock cycles

An earlier version of this list put the cost of a macro run on the expansion
of the kit's models, from a test deck that was never checked against a macro
run. Measured with `rusage everything` on a macro_read at tt alone on the
machine, the run took 227 s of CPU: 12 s to expand the models and 4 s to parse
(2.9 GB), 85 s in the initial solution and 129 s in the transient of 110 ns.
ngspice handles every `.ic` or `.nodeset` node in each Newton iteration of
the initial solution, and the bench set 520 of them (6 s with 8). A 100 ps
maximum step forces about 200 of the 240 time points of a 20 ns cycle. The
benches now run the pattern benches at a 10 ns clock and let the sleep take
1 us steps. A cell needs both its nodes set: with only q set, the initial
solution of the macro with the extracted column fell to gmin stepping and took
about 350 iterations. A cell left unset can start at its metastable point, so
the read and function benches still set every cell.

With the extracted column, macro_read at tt took 356 s of CPU: 17 s to expand
the models, 188 s for the initial solution (45 iterations with 529 nodes set)
and 150 s for the 55 ns transient (703 time points). Neither method=gear
(205 s of transient) nor a 250 ps maximum step (138 s) changed the transient
much, because the truncation error sets the step through every clock edge. In
macro_retention the two 10 us power-downs take 43 time points each, and each
power-down costs its initial solution with 528 nodes hinted (about 190 s) and
its wake and sixteen reads (about 1,900 time points). The run-cost aims
(macro_read 2 min, macro_rw 8 min, macro_retention 4 min a sample,
macro_power 4 min) are missed, and CI with the mismatch rows at all five
corners takes longer than before. The times are in the README.

## Wordline too slow for the drawn load

On the drawn column the split at se fell to 50 mV at sf in column_read, once
the other fifteen columns loaded the wordline with the 1.59 fF of wire that
one drawn column extracts (25 fF a wordline, against the 8.6 fF estimated for
the schematic) and their access gates. The wordline took 236 ps from 10 % to
half swing, and se arrived 4 ps after it. The driver pair of 3 um PMOS acted
as 1.5 um. The driver and its series cut device are now 6 um each and the
NAND3 stack 2 um, and the split at se on the drawn column is 545 to 927 mV
across the five corners (column_read, extracted column, nominal).

## Retention current measured on the wrong supply

The first sign-off run measured 4.22 uA of sleep current at ff (1.98 V, 85 C)
against the 2 uA stretch row, on the macro's one supply pin, so the leakage of
the sequencer and the periphery was in it. The header's source and well are
now the macro pin vdd_array, and macro_retention prints its current (iret_ua,
the current through the header into vdda) beside the whole sleep current
(isleep_ua). At ff the array draws 9.5 nA and the other 4.2 uA flow from vdd. The clamp keeps its size, because a
weaker clamp lowers the retention level at sf (0.90 V today) for a saving of
under 1 nA at ff.

## Column rows judged on undrawn blocks

The first column_read and column_offset drove the column through the macro's
row decoder and sense-enable chain. Those two blocks are not drawn, so the
column's own sign-off could not judge bitline_split and column_offset on
extracted netlists alone, and failed both rows. Both benches now drive the
column through kit cells, whose layouts the sign-off extracts: a NAND3 and a
NOR2 (8 um series PMOS) drive each selected wordline and are cut by se, kit
buffers hold the other wordlines low, and se comes from rd_go through two kit
delay cells and a 12 um driver, loaded with the gates of the other rows' cut
devices and of the other fifteen columns. At tt se follows the wordline by
0.19 ns against 0.22 ns for the macro's chain. Kit cells do not track the
cell's read current, so the split on column_read now spreads from 300 mV (fs,
where se comes 0.13 ns sooner than the macro's chain) to 851 mV (ff), against
545 to 927 mV with the macro's chain; macro_read judges that chain on the
extracted column.

## Retention bench set a net of the schematic column

macro_retention set the sense amplifier's hold net by its schematic name,
xsa.hold. On the extracted column that net is xsa_hold, and ngspice refuses an
expression-valued `.ic` on a net that does not exist, so every retention run
on the extracted column stopped before its operating point. The bench now
names the extracted net. A run on the schematic column stops with the same
error rather than starting from an unset dout, and the measurement refuses a
first read after wake whose dout bits make no edge.

## Reset during a write moved the predecoded lines under wl_en

The predecode flops took reset_n as an asynchronous set or reset at the same
moment as the access flops. seq_sim, with rst_n asserted 0.35 of the period
after the edge of a write at 10 and 20 ns clocks, saw pd_a and pd_b reach
0001 0001 about 0.31 ns before wl_en and wen fell through their and2_1 and
buf_12, so word 0 was selected while wen was still high and could take din_q.
The predecode flops now take a copy of reset_n delayed by the cells of the
late chain (two dlygate4sd3_1, a clkdlybuf4s25_1 and a buf_4). At tt wl_en
and wen fall first and the lines move about 1.17 ns later, when the decoder's
NAND3 is already held off. Reset still needs no clock edge.

## Reset during a read released the sense-amplifier precharge with se high

sa_pre_n was gated by read_active, which reset clears at once, so sa_pre_n
fell together with rd_go while se, which follows rd_go through se_delay, was
still high. The sense gate now takes its own flop (sense_active), loaded like
read_active but cleared by the delayed reset. At tt in seq_sim sa_pre_n falls
0.28 ns after se, against 0.24 ns in a normal read, where clk_d2 orders the
same two edges.

## Flop lookup on a wrapped netlist line

gen_benches sets each sequencer flop's slave latch by its instance line.
The sequencer's SPICE writer wraps lines at 100 characters, so a longer reset
net name wrapped the predecode flops' lines and stopped the bench generation.
The lookup now joins continuation lines and follows the kit buffers that the
flow adds behind a flop (ready).

## Clock tree built against the delay chain

The flow's clock tree synthesis took the input of the hand-placed delay chain
for a clock sink and put 30 delay buffers (2.2 ns) ahead of every flop, so the
predecode lines would have settled after clk_d. The clock tree hook now skips
the nets of the hand-placed cells, and the clkbuf_16 drives every clock pin as
the RTL intends. The flow's dont_touch also kept global_connect from the
supply pins of those cells, so the floorplan hook connects them first.

## Hold repair and the latch arcs in the flow

Hold repair stopped (RSZ-3009) where the only load of a driver was a kept
cell, so the latches are left free and seq_flow checks that no hand-placed
cell was changed. Through clock_any_gate's B pin (clk_d2) the latches' hold
check closed them 4 ns late, and a generated clock on that gate mixed the slow
and fast latencies in the flow's two-corner timing run. The SDC disables the B
to X arc, which only opens the latches. precharge_latch then holds by 0.11 ns
at the fast corner, because clock_any_gate is an or2_1 driving 17 latch gates
with a 0.33 ns slew. The row holds, and the thin margin is listed in the
design review.

## Model's resolve time from a lumped bench

The first sense-amplifier resolve deck of the model bench used the schematic
amplifier with lumped bitline capacitors and gave 0.46 ns from se to dout at
tt, where the macro on the extracted column takes about 0.72 ns, because the
drawn amplifier carries wiring capacitance on its latch nodes. The deck now
splits the bitlines of the extracted column itself, with se from se_delay and
the load of the other columns (0.74 ns at a 400 mV split).

## Planted se_short fault that failed nothing

The se_short fault was first written as the second slow stage of se_delay and
its restoring inverter removed. The model's split stayed at 555 to 894 mV at
the five corners, far above the 100 mV row, because the remaining slow stage
still tracks the cell. The fault now removes both slow stages, which leaves
the chain two stages short with no tracking. The row-path deck then could not
time the wordline at tt and sf, because se cut it before half swing, and the
model bench stopped with an error instead of a figure. The deck now times the
clock-to-wordline delay on a write, which se never cuts, and at 90 % of VDD.
Under the fault se comes before that point, so the model's wordline never
rises, its split is 0 mV and its reads are unknown (model_blocks at tt and
fs).

## Model's split against the transistors'

The model's split is linear in time (cell current over bitline capacitance
from the wordline to se). Timed from the wordline's half-swing point it read
1429 mV at tt where macro_read measures 898 mV, because the access devices
carry their full current only once the wordline is nearly up. A fault that
left 70 mV on the transistors could then have passed the model's 100 mV row.
The model now times the wordline at 90 % of VDD, which gave 795 mV against
898 mV at tt and 752 mV against 829 mV at ss, and 380 mV against 679 mV at
sf, so the model's split is now the smaller one.

## Reflowed sequencer moved the wordline against se

Adding a clkbuf_1 to the early chain, for the step 2 margin at ss, changed
the flow's placement and routing. In the model bench's row-path deck at tt
the clock-to-wordline delay grew by 0.10 ns and the clock-to-rd_go delay by
0.05 ns, so the model's split fell from 795 mV to 597 mV at tt. Nothing was
changed for it, because the split stays far above the 100 mV row, but the
wordline-to-se gap depends on the sequencer's routing as well as on se_delay.

## Run cost of the retention and function benches

macro_retention read all sixteen words after each wake, which made about
half of its 18.5 min a run at tt, and macro_rw read all sixteen words a second
time in reverse. macro_retention now reads the first word after each wake,
writes word 1 over its complement and checks the nodes of every cell with a
measure at the end of the run, and macro_rw checks every cell after its sixteen
write and read pairs in place of the second read pass. A cell that loses its
bit, or that a write to another row reaches, shows in the node check. At tt a
nominal run of macro_retention took 559 s and one of macro_rw 1,063 s, against
1,113 s and 1,447 s before. Setting only one node of each cell, to shorten the
initial solution, made it take 202 iterations instead of 46 and saved nothing.

## Retention operating point at ss under mismatch

In an earlier CI run of this release both mismatch samples of macro_retention at ss
stopped with an undecided cell (row 0, bit 0 at 0.33 V on both nodes, vdda at
0.83 V instead of about 0.94 V). With the cells only hinted, direct Newton
iteration failed on those draws and the operating point went into dynamic
gmin stepping, whose large conductances to ground released the hints, so
many cells settled at their metastable point and pulled vdda down. The same
deck converged directly at ss with nominal devices (vdda 0.941 V). Allowing
500 iterations did not converge within 15 min of CPU. Holding each cell's low
node at ground by `.ic`, with the high node hinted, decided every cell even
through gmin stepping (vdda 0.941 V and 0.945 V for the two samples). A held
node must be the low node of the stored state, and that node differs between
the pattern and its complement, so the complement is now a bench of its own,
macro_retention_complement, with the project's own rows on its lost bits and
its wake time.

## CI wall time

Two CI runs of this release before the solver change took 87 min (5,221 s)
and 88 min (5,264 s), against the 50 min set for this release and the
specification's aim of 30 min. About 50 whole-macro runs of 5 to 25 min of
CPU each made most of it. Six go at once, because each holds 3 GB of the
machine's 23 GiB, and with six at once each runs about 1.5 to 1.7 times slower
than alone. The cuts made first (one read and a node check after each wake, a
node check in place of macro_rw's second read pass, the se_short fault aimed
at the model's block runs) were not enough.

Cause: `rusage everything` on macro_read at tt, alone, showed 356 s of CPU:
166 s in the initial solution (49 Newton iterations) and 178 s in the
transient (3,852 iterations at 827 time points), on a matrix of 23,984
equations. The kit's transistors carry internal drain, source and body nodes,
which is why the matrix is that large. In the initial solution nearly all the
time went into the matrix load, where the row of every node that `.ic` sets
(and of every `.nodeset` node in the first phase) is cleared by a search over
every node of the circuit in each iteration; in the transient 45 percent of
the time went into factoring and solving the matrix with the default sparse
solver.

Fix: the configuration's `[spice]` options select the KLU solver for every
run. Measured alone (user time of `/usr/bin/time`, with `rusage everything`
for the split between the initial solution and the transient):

| run | default solver | KLU | figures |
|---|---|---|---|
| macro_read, tt | 356 s | 141 s | access_ns 2.2314, split_mv 891.97, wl_margin_ns 0.5142, pre_margin_ns 0.4825 with both |
| macro_rw, tt | 1,156 s | 507 s | errors 0 with both |
| macro_power, tt | 550 s | 272 s | power_uw 349.32 with both |
| macro_retention, ss, nominal devices | 436 s | 250 s | vdda 0.94058 V against 0.94056 V, iret_ua 0.00072301 against 0.00072348, every cell kept |
| macro_retention_complement, ss, nominal devices | not run | 302 s | every cell kept |
| model_blocks, tt | not timed | not timed | split_mv 596.55, offset_mv -0.0386 with both |

With KLU the initial solution of macro_retention at ss went through dynamic
gmin stepping (193 iterations), where the default solver converged directly
(58 iterations); the held low node of each cell keeps the stored states
through it. Dropping the high nodes' hints made that initial solution
cheaper at ss (157 s against 237 s of analysis) but dearer at tt, where it then
needed gmin stepping too (147 s against 126 s), so the hints stay.
BSIM4 bypass (`bypass=1`) saved another 10 percent on macro_read but moved
split_mv by 0.2 mV and pre_margin_ns by 2 ps, so it is not used. The CI wall
time with KLU is in the README.

## Input hold of half a clock period

Failure: the constraints timed every input from the falling clock edge and
every bench changed the inputs there, so the datasheet asked the SoC for half
a period of setup and of hold. With the inputs changing at the rising edge
itself, OpenSTA on the routed sequencer found the data latches' hold violated
by 0.32 ns (ff_n40C_1v95), 0.45 ns (tt_025C_1v80) and 0.69 ns
(ss_100C_1v60), and the we and sleep flops' by about 0.05 ns. The latches
close through the clock buffer and an or2_1 that drives all seventeen
latches, 0.9 ns after the clk pin in simulation at ss.

Fix: every data input passes a hand-placed delay cell ahead of the
sequencer's logic, and the data latches close through one gate on the clk pin
(first two clkdlybuf4s50_1 on each din bit and one on each control input,
with the latches on an or2_4 of the clock buffer, until the active power of
those cells was found, below). The constraints give a minimum input delay of
zero and a maximum of the period less a 2.5 ns setup. Three dlymetal6s6s_1 on
each din bit worked too, but their 660 transistors made every macro run a
seventh larger. A 2.0 ns setup stopped the flow in clock
tree synthesis (ODB-0373), where setup repair tried to clone a gate onto a
kept predecode net, so the datasheet states 2.5 ns. rst_n is left out as
an asynchronous input. macro_rw drives each input only from the setup time
before its edge to the hold time after it.

Two things were tried first and not kept:
- With a zero minimum input delay the flow's hold repair stopped at the data
  latches. Their setup paths borrow time, which the repair takes as a setup
  violation, and it inserts no buffer on such a path. Where it could insert,
  it hit the kept reset net and stopped with RSZ-3009, and at a hold margin of
  0.15 ns the same happened in clock tree synthesis.
- Write-gated flops in place of the latches gave clean timing in OpenSTA,
  but macro_rw at ss wrote the complement of nearly every word (416 errors).
  A dlygate4sd3_1 that the slow Liberty rates at 1.0 ns simulates at 0.37 ns
  with the kit's models at ss, shorter than the 0.44 ns of the clock buffer
  and the clock gate, so the flops took the next value. The flops' output
  also reached the write drivers together with wen at ss, where the latches
  settle din_q before the edge.

The slow Liberty rates the delay cells up to two and a half times slower
than the kit's models simulate at ss, at 0 C and at 100 C alike (falling,
dlygate4sd3_1 1.05 against 0.41 ns, dlymetal6s6s_1 0.70 against 0.41 ns,
clkdlybuf4s50_1 0.66 against 0.50 ns), so OpenSTA's setup is the pessimistic
side and the transistor benches set the hold margin.

## Wake timed by a count of clock edges

ready rose at the fourth clock edge after sleep was sampled low, and six
edges after rst_n was released, so the first read after a wake came five
clock periods and the access after the wake edge: 103 ns at the 20 ns clock
of the retention benches, about 200 ns at 39 ns and 5 us at 1 MHz. vdda itself
was back at VDD within about 3 ns at ss, so nearly all of the wake was spent
waiting for edges, and a host that slows its clock in a low-power state would
miss the 200 ns row.

Fix: the wake detector (`cells/wake_detector.sp`) compares vdda with vdd
while the sequencer enables it, which is while the macro is awake and ready is
low, and ready rises at the first clock edge that finds its output vdda_ok
high. The first read is then served at the next edge, whatever the clock
period. A count of edges long enough for the slowest recovery would still have
scaled with the period. At the 10 ns clock the first read after a sleep wake
now comes 21.7 to 33.2 ns after the wake edge, and after a reset wake 36.6 to
38.2 ns after rst_n is released (macro_retention and
macro_retention_complement at the five corners, nominal devices and two
samples at tt and ss, extracted column). At a 1 us clock at ss it is served
at the second edge after the wake edge (macro_wake_slow).

## Wake detector too slow at ss

A first sizing of the detector (a reference and eight sense fingers of 2/1 and
sink diodes of 0.42/2, all of normal threshold) answered a 3 ns step of vdda
in 63 ns at ss in a block bench. The reference and the sink diode stacked from
a 1.62 V supply at 0 C left about 0.1 uA, and the bias node carried about
150 fF of finger gates. Six sense fingers of 1/0.5 and low-threshold sink
diodes of 0.42/2 brought the response to 20 ns at ss, and diodes of 0.42/1 to
12 ns (wake_detector at ss, nominal devices, 9.6 to 15.1 ns over 30 samples).
The trip then sits 57 to 248 mV below VDD over the five corners and 30
samples. With the detector disabled and vdda at vdd the fingers sit at zero
gate voltage, where normal-threshold devices leak tens of nA each at ff and
85 C, so they are high-threshold.

## Ready raised without a clock edge on trapezoidal integration

macro_wake_slow on trapezoidal integration raised ready 12 to 15 ns after the
wake edge at ss, in the high phase of the 1 us clock and with no edge, while
vdda_ok never rose. The same happened with a 5 ns maximum step, and ready then
rang between 1.56 and 1.67 V from one time point to the next. With Gear
integration the same deck gives vdda_ok 11.4 ns after the wake edge and ready
at the next edge, 1 us later. The deck integrates with Gear, and the retention
measurement refuses a rise of ready more than 2 ns after the last rising
clock edge, so that such a run gives no figure. The retention benches at the
10 ns clock keep trapezoidal integration and pass that check at every corner
that was run.

## No read after a write of opposite data

macro_rw wrote each word over its complement and read the same word straight
back, macro_power wrote and read word 0 with the same data, and macro_read
has no writes. A write leaves one bitline of every column near 0 V, and no
bench then read a word that needs the other bitline low, so the precharge and
the equalizer never had to restore a written bitline within the low phase of
the 10 ns clock. macro_rw now writes each complement pair (words 2k and
2k+1), then reads each word straight after a write of the other:

| cycle | 1 | 2 | 3 | 4 | 5 |
|---|---|---|---|---|---|
| access | write 2k | write 2k+1 | read 2k | write 2k | read 2k+1 |

That is 40 accesses for the sixteen words, each read after its own write,
with every cell still starting at the complement of its first written bit and
every cell's nodes checked at the end. It reads 0 errors at all five corners
on the extracted column. The run grows with its cycles: at tt, side by side with
the old pattern while six other simulations shared the eight cores, it took
975 s of CPU against 794 s (6,013 time points against 4,785, and the same 46
iterations of the initial solution). At ss it took 1,192 s, 415 s of it in the initial solution, where
KLU falls back to dynamic gmin stepping after 100 direct iterations. Nothing
was cut, because the transient grows in step with the accesses and the
initial solution is the one of the old pattern.

## No hold margin at the retention level

The retention rows draw the mismatch of every cell in two samples at each
corner, but no bench measured how close the weakest cell comes to losing its
state at the level that the header settles at in sleep (0.90 V at sf,
0.94 V at ss). cell_hold now measures it. Its first deck is the header
asleep with the 256 cells of the array on vdda, wordlines low and bitlines at
VDD as the precharge holds them in sleep, and an operating point of that deck
gives the level of the sample's draw (1.19 V at tt, 0.94 V at ss, 1.40 V at
ff, 0.90 V at sf and 1.10 V at fs with nominal devices, as macro_retention
settles). Its second deck holds vdda at that level and sweeps the cell's
butterfly, whose largest square `measure/snm.py` takes. The measurement
fails a run in which any cell of the array holds its state by less than half
the level, because a cell at its metastable point would pull vdda down.

The project's own row hold_margin asks for at least 100 mV, the read
margin's limit, on the worst of 30 samples at every corner (schematic cell
and header, `signoff sim signoff/sram16x16.toml cell_hold --corner
tt,ss,ff,sf,fs --samples 30`), and `make hold` runs 100 samples a corner:

| corner | array level, 30 samples | hold margin, worst of 30 | mean and sigma of 30 |
|---|---|---|---|
| tt | 1,168 to 1,203 mV | 449.8 mV | 480.4 and 15.7 mV |
| ss | 918 to 953 mV | 328.1 mV | 358.4 and 16.5 mV |
| ff | 1,376 to 1,410 mV | 533.9 mV | 557.8 and 11.1 mV |
| sf | 876 to 911 mV | 234.4 mV | 264.4 and 16.5 mV |
| fs | 1,073 to 1,110 mV | 412.1 mV | 441.5 and 12.3 mV |

With 100 samples at sf the worst is 221.9 mV (sample 99, at a level of
899.8 mV), the mean 260.2 mV and the sigma 15.4 mV. The weakest of the
512 cells that the two retention samples draw sits near 2.9 sigma, about
216 mV on those figures, and 4.5 sigma would still leave 191 mV.

ngspice gives each kit device its mismatch in the order of the deck, from
the sample's seed. In a first version the cell under test was the first
device of the second deck, so it took the draw of the header in the first,
and its margin followed the level's spread with a slope of about 1 mV/mV. The
header now comes first in both decks, so the cell takes the draw of the
array's first cell, which the `delvto` of its devices confirms, and the slope
fell to 0.5 to 0.7 mV/mV.

The same rule is why the weakest sample cannot be placed in the retention
benches. A draw belongs to a position in a deck and a seed, not to a cell:
the weakest sample of cell_hold (sf, sample 18, seed 18) is the draw of the
devices that follow the header's five. The retention rows run seeds 1 and 2,
a deck may not set a seed or a device's draw, and in macro_retention the
kit buffers that drive the macro's inputs come before the macro in the deck,
so no cell of the drawn array ever takes that draw. Typing the six
threshold shifts into a copy of the bitcell would put a cell in the bench that
is not the drawn array's and would hold only for the run it was read from.
The nearest honest check is the pair of rows that exists now: hold_margin on
the cell at the level of its own array, 30 samples at every corner in CI and
100 with `make hold`, and the retention rows on every cell of the drawn
array, 512 cells a corner in macro_retention and 512 more in
macro_retention_complement.

## Model's split and offset against the transistors'

The model's split was the cell's read current over the bitline capacitance
from the wordline's 90 % point to se. It gave 379 to 792 mV where macro_read
measures 679 to 993 mV on the extracted column, a ratio of 0.45 to 0.98, and
made ff its second-worst corner where the transistors make it the best,
because it dropped the current that flows while the wordline rises and the
wordline-to-se gap of each corner. The model bench's row-path deck now
carries the extracted column as column 0 on the wordline that the decoder
drives, with the other fifteen columns as their devices and extracted wire,
so the column's bitlines integrate the cell current under the simulated
wordline until the simulated se. The model takes that split at the row
path's se time as an equivalent discharge at the read current, which starts
T_WL_SPLIT_NS after the clock pin, so its split still follows se when the
chain moves it. On macro_read's sequence (the model bench at each corner):

| corner | model | transistors, extracted column | error |
|---|---|---|---|
| tt | 936.9 mV | 892.0 mV | 5.0 % |
| ss | 787.4 mV | 752.5 mV | 4.6 % |
| ff | 1,141.1 mV | 992.7 mV | 14.9 % |
| sf | 714.7 mV | 679.4 mV | 5.2 % |
| fs | 860.5 mV | 810.0 mV | 6.2 % |

The model is the larger at every corner, because the row-path deck's
wordline rises a few picoseconds earlier than the macro's. At ff the split
grows by about 9 mV for each picosecond of wordline-to-se gap, the deck's
wordline crosses half supply 12 ps earlier than the macro's on a read of
row 0 (4 ps in wl_en, 8 ps in the decoder), and the macro's own five reads of
macro_read spread from 993 to 1,120 mV. Part of that spread is the 100 ps
maximum step of every bench: the row-path deck at ff with a 20 ps step moved
the clock-to-wordline delay from 1.095 ns to 1.022 ns and its split from
1,138 mV to 1,081 mV. The 15 % row is met at ff with 0.06 % to spare.

The model's offset stays the nominal amplifier's from its block run, because
the sign-off tool draws mismatch only through a row's samples and the model
bench has none. A read whose split at se is below that offset plus 48 mV,
six times the specification's 8 mV sigma limit, now returns an unknown, and
sa_offset_sigma judges the sigma on transistors. With the sense-enable chain
two stages short (the planted fault se_short) the model's split is 2.8 mV at
tt, 0 mV at ss, 62.4 mV at ff, 1.1 mV at sf and 52.3 mV at fs, so model_split
fails at every corner.

## Active power of the input delay cells

The input hold fix above put 39 clkdlybuf4s50_1 on the inputs and an or2_4 on
the latch clock, merged with the wake detector without a run of macro_power.
Each delay cell switches about 53 fJ on a rising and a falling edge at tt, and
a din bit toggles two of them at each change. macro_power at tt, with each
block fed from a supply of its own (a copy of the deck, not kept), on the
commits between the release that gave 349 uW and the one that showed the
fault, in uW:

| commit | sequencer | columns | se chain | decoder | array | total |
|---|---|---|---|---|---|---|
| 9b4212d | 150.2 | 158.4 | 25.0 | 10.1 | 5.6 | 349.3 |
| 3d9e5bd, inputs a hold time after each edge | 160.8 | 158.2 | 25.0 | 10.2 | 5.4 | 359.6 |
| 06c2422, latches, delay cells and or2_4 | 178.8 | 158.2 | 25.0 | 10.2 | 5.1 | 377.3 |
| 9573eaf, wake detector branch | 147.7 | 158.9 | 25.0 | 10.2 | 5.5 | 347.3 |
| c455b26, merge of both | 176.9 | 158.6 | 24.9 | 10.2 | 4.7 | 375.3 |
| e2b3947 | 170.5 | 158.6 | 24.9 | 10.2 | 5.5 | 369.7 |

The sequencer's share rose by about 20 to 29 uW with the delay cells and the
or2_4. On this machine macro_power on e2b3947 gave 369.7 uW and its variant
with reads of other words (macro_power_words) 379.8 uW, both within the
400 uW row. A figure of 443 uW for the same deck, reported once, was not
reproduced here, and the flow wrote the same routed netlist at every run.

Fix: each input passes one dlygate4sd3_1 (about 38.5 fJ an edge pair at tt,
for the same 0.39 ns), and the data and precharge latches are dlxtp_1 opened
by latch_gate, a nor2_2 of the clk pin and clk_d2. The latches then close one
gate after the pin's edge instead of after the clock buffer and the or2_4.
One dlygate4sd3_1 (0.37 ns at ss on the kit's models) would not outlast the
0.44 ns of the clock buffer and a clock gate, as found for the flops above,
but it outlasts a single gate on the pin. macro_power is 356.2 uW and
macro_power_words 364.9 uW at tt. OpenSTA finds the precharge latch's hold at
0.357 ns at the fast corner, where the or2_1 of an earlier release left
0.11 ns.

The clk pin's net driving the nor2 first stopped the flow in clock tree
synthesis (ODB-0370), which tried to build a tree on it. The clock tree hook
now skips that net as it skips the hand-placed clock nets.

## Read that is not partial-swing

The falling bitline of a read drops by 84 to 97 % of vdd over the five
corners (read_swing on macro_read, extracted column, on e2b3947), against
the project's row of at most 50 %, which keeps the low bitline above half of
vdd. The cell reads 64 to 174 uA, se fires 0.15 to 0.3 ns after the
wordline, and the 1 um cut device with the 6 um series PMOS takes about
0.4 ns more to pull the selected wordline down, so the bitline keeps falling.
The swing is most of a read's energy in the columns. The row stays open in
the pending list with its figures.

Attempt 1, a replica row timing se: a copy of a selected row (a NAND3 copy
and a 1.5 um wordline driver) whose 16 cell copies discharge a replica
bitline with a 3 um PMOS restore, driving a 40/10 um se inverter, with a
12 um wordline driver, a 6 um series cut PMOS and an 8 um cut NMOS. On
macro_read with the sequencer change above (100 ps maximum step) the swing
was 45.3 % at tt, 43.8 % at ss, 46.5 % at ff, 46.1 % at sf and 42.9 % at fs,
with a split of 184 to 248 mV and 2.12 ns of access at tt. It was not kept:
- At the ff crossing at 0 C and 1.98 V the swing was 52.0 %.
- The se chain's share of macro_power at tt rose from 24.9 to 42.9 uW and the
  columns' fell by 6.4 uW, so the active power rose by about 13 uW.
- On the earlier sequencer the model's split differed from the transistors'
  by 79 % at tt and 70 % at ss (model_split_agreement, at most 15 %).
- With a 20 ps maximum step macro_read at tt gave a split of 301 mV and a
  swing of 47.3 %, against 235 mV and 45.3 % with the benches' 100 ps, so a
  wordline pulse of a few hundred picoseconds is not resolved by the
  benches' step.

Attempt 2, a faster cut and an earlier se within the chain as it is: an
8 um cut NMOS in each row driver, the read-stack copies of both slow stages
at 1.25 times the cell (0.52 um access, 1.04 um pull-down), gate loads of
0.42/0.3 and 0.42/0.15 um in place of 1/1, and the se driver at 24/12 um
after a 7/3.5 um stage. macro_read (100 ps maximum step, on e2b3947's
sequencer) gave:

| corner | swing | split at se | access |
|---|---|---|---|
| tt | 46.8 % | 210 mV | 2.130 ns |
| ss | 41.5 % | 121 mV | 2.998 ns |
| ff | 49.7 % | 321 mV | 1.615 ns |
| sf | 42.9 % | 189 mV | 2.880 ns |
| fs | 44.6 % | 204 mV | 2.617 ns |

It was not kept. With the sequencer change above, the model bench's own
transistor run gave a split of 164 mV at ff and 114 mV at ss against the
model's 362 and 223 mV, so model_split_agreement rose to 121 % and 95 %
(at most 15 %). The model takes the split as a linear discharge from the
wordline to se, which no longer holds when the cut ends the discharge a few
tens of picoseconds after se. macro_power at tt was 365.1 uW against
356.2 uW. The swing at ff leaves 0.3 % of vdd to the row, and the first
attempt's swing moved by 2 % of vdd with the bench's step.

Seven other sizings of the chain were run on macro_read at tt and some at ff
and ss on the way to attempt 2. Two that moved se earlier took the split at
ss to 85 and 82 mV, below the 100 mV row, and one that held 202 mV at ss
left the swing at ff at 53 %. The window between the two rows is a few tens
of picoseconds of se. Part of the swing is not the cell's: in attempt 2's
waves at tt the high bitline fell about 0.34 V after se, coupled through the
amplifier's input pair as its tail pulls their sources down.

Attempt 2 again at a truncation-error tolerance of 1 (see "Model's split at
ss after the latch gate moved"): macro_read on a35dacf with attempt 2's
decoder and se_delay, extracted column, gave a split of 76.6 mV at ss (row
at least 100 mV) and a swing of 50.31 % at ff; at tt 244.9 mV and 44.6 %.
The model bench was not run on attempt 2 at this tolerance; these two misses
leave it out on their own.

Where the rest of the swing goes: the amplifier's kickback. With attempt 2's
sizes, the row-path deck at ff (trtol 1) gives a split of 402 mV at se, and
after se the high bitline falls by 0.58 V and the low one by 0.67 V while
the wordline is already off. The tail and the latch pull the input pair's
sources (comm) and drains (int, int_b) towards ground as the latch decides
(from the circuit; those nodes were not saved in these runs), so the channel
of each 6.4/0.25 um input device forms under a gate held by a floating
bitline, and that charge comes off the bitline. The higher the bitlines stand when the
amplifier fires, the more charge the channels take: with both bitlines near
vdd, as a partial-swing read leaves them, it is 29 % of vdd at ff, where the
macro as it is, whose low bitline is near ground by then, shows a dip of
0.26 V on the high bitline. The 50 % row then leaves about 0.4 V for the
split and the wordline's fall at ff, against a split at ss that must stay
above 100 mV.

Attempt 3, a smaller input pair: each input device from 6.4 to 3.6 um
(two fingers of 1.8 um, 0.9 um2), with attempt 2's decoder and se_delay.
The row-path deck, its extracted column's input devices narrowed in a copy
of the netlist, gave a swing of 45.0 % and a split of 442 mV at ff and
26.4 % and 87.3 mV at ss; the kickback at ff fell from 0.58 to 0.44 V.
sa_offset on the schematic amplifier then gave a sigma of 8.21 mV at ff,
7.95 mV at tt and 7.83 mV at ss (30 samples each) against the
specification's 8 mV, where the amplifier as it is gives 5.69 to 5.91 mV.
It was not kept and was not drawn: the offset misses at ff, and the split
at ss is below 100 mV. The kickback charge grows with the input pair's gate
area and the offset's variance with its inverse, so in this amplifier the
pair's size trades one row against the other.

Not built: a second pair of devices of the input pair's size, gates on bl
and blb and source and drain on se, so that se rising gives back the charge
that the input pair takes. In a copy of the row-path deck (attempt 2's
timing, se driver 60 um, schematic devices added to the extracted column
and se loads on the other fifteen) the swing was 32.5 % at ff and 20.1 % at
ss with splits of 568 and 255 mV, but the high bitline rose to 2.41 V at ff,
0.43 V above vdd, and se's load grows by about 0.5 pF (estimate). Its
offset, its power and the bitlines above vdd were not run, and gates of
other devices on the bitlines depart from an amplifier whose bitlines drive
only the gates of its input pair (the specification's own words).

The kickback was then shown directly. In the row-path deck at ff with
attempt 2's decoder and se_delay (trtol 1, the circuit of 9e22e65 otherwise),
the high bitline falls to 480 mV below vdd after se. With the gates of the
four input devices of the extracted column moved from the bitlines to vdd in
a copy of the deck, it falls to 71 mV below vdd, so the input pair takes
about 0.41 V of it.

Attempt 4, enable devices above the input pair: an NMOS of 3.2/0.15 um, gate
on se, in series above each input finger, between it and the latch's int or
int_b, with the input sources on vss and no tail. The last read leaves the
pair's drains low, so the channels are formed while the bitlines split and
the latch takes no charge from them when it fires. In copies of the
row-path deck (attempt 2's decoder, extracted column with its amplifier's
devices rewired by a script, schematic amplifiers as se load on the other
fifteen columns) the kickback was gone:

| se_delay | corner | split at se | swing | high bitline dip |
|---|---|---|---|---|
| attempt 2's | ff | 397 mV | 25.0 % | 18 mV |
| attempt 2's | ss | 105 mV | 10.9 % | 31 mV |
| gate loads 1/0.5 and 0.42/0.5 um | ff | 528 mV | 32.4 % | 18 mV |
| gate loads 1/0.5 and 0.42/0.5 um | ss | 200 mV | 18.7 % | 32 mV |

sa_offset on the schematic amplifier at tt (30 samples) then failed: 23 of
30 samples decided the same way at +60 and -60 mV. With the tail kept under
the pair (gate on se) it was 21 of 30, with a 6/0.15 um tail 21 of 30, and
without the int precharge (tail kept) 24 of 30. In a run without mismatch
at tt, at +60 mV and with the tail kept, int and int_b fall from 2.02 to
0.90 V within 0.1 ns of se and are then 8 mV apart, while the outputs have fallen
by 0.2 V. int shares its charge with the pair's drains and comm, which sit
low, and comm rises to 0.57 V, which leaves the pair in triode with about
35 mV across it, so it adds almost no gain over the latch's own mismatch.
The column was drawn with the enable devices and the sources on vss (DRC
and LVS clean, systematic offset -1.30 mV at worst on the column bench),
but neither the drawing nor the timing was kept: the amplifier misses its
offset. An input pair that holds its channel needs its drains low, and one
that gains over the latch needs them high when the latch fires.

Attempt 5, a load capacitor on each bitline, so that the same channel charge
moves the bitlines less: a PMOS in the precharge, gate on vss and both
diffusions on its bitline, drawn in the column (DRC and LVS clean). With it
came attempt 2's tracked stacks at 1.25 times the cell and a faster cut. A
first sizing, 2.5/1.3 um capacitors with 8 um cuts and a 24/12 um se driver,
gave a swing of 28.9 to 36.2 % on macro_read but 404.5 uW on macro_power at
tt. With a current probe on each block's supply in a copy of that deck, the
columns drew 106.1 uA against 88.3 uA before and the se chain 22.6 uA
against 13.9 uA: the capacitors lose most of their charge in every write,
which costs more than the shallower reads save. The second sizing (2/1.3 um
capacitors, 4 um cuts, the se driver at 12/6 um, gate loads of 1/1 and
0.42/0.5 um) went through CI on 90e93a2. It met read_swing (29.1 to 39.2 %),
bitline_split (at least 164.8 mV), read_access (3.0546 ns at ss), both model
agreements (at most 4.5 %), active_power (388.8 uW) and active_power_words
(397.8 uW). But retention failed at sf, mismatch sample 2: the first read
after wake gave the word right (0xa5c3), and the second read of the same
word one cycle later gave 0xe41b (bits 3, 4, 6, 7, 8 and 14 wrong), with
vdda back at 1.62 V and every cell still holding its state at the end. The
bench saves no bitline, so the cause is not known. The split at se (on
macro_read without mismatch 183.7 mV at sf and 164.8 mV at ss, against
719.5 mV at sf before) and the restore of the larger bitlines between two
reads of the same word, which macro_read never does, are the places to
look. The planted se_short fault also no longer applied, because its patch
was generated for an earlier sizing of the chain. The
attempt was reverted. A later se was not tried; it would cost read energy,
and macro_power_words had only 2.2 uW left to its row. The row stays open
with its figures after five attempts.

## Model's split at ss after the latch gate moved

With the data and precharge latches on latch_gate, the model bench at ss gave
a split of 945 mV against the transistors' 801 mV, 18.0 % apart against the
15 % row, where a865d83 gave 885 against 796 mV (11.2 %). The other corners
stayed within 4.2 to 9.2 %. In the row-path deck the clock to the wordline at
90 % had moved from 1.866 to 1.905 ns and the clock to rd_go from 1.343 to
1.388 ns, and at ss the split grows by about 3.8 mV for each picosecond
between the wordline and se (89.96 uA over 23.6 fF).

Cause: the simulator's step, not the circuit. At the default truncation-error
tolerance (trtol 7) the 100 ps maximum step is taken through most edges, and
the row-path deck at ss, run by hand from the model bench's folder, gave:

| row-path deck at ss | clock to wordline (write) | clock to rd_go | se_delay | split at se |
|---|---|---|---|---|
| 100 ps, trtol 7 | 1.905 ns | 1.388 ns | 0.678 ns | 945 mV |
| 20 ps, trtol 7 | 1.790 ns | 1.300 ns | 0.657 ns | 776 mV |
| 10 ps, trtol 7 | 1.787 ns | 1.297 ns | 0.656 ns | 772 mV |
| 100 ps, trtol 1 | 1.794 ns | 1.306 ns | 0.654 ns | 778 mV |

The same change of tolerance moved the whole macro's split at ss from 801 to
748 mV and the row path's from 945 to 778 mV, so the 18 % was the two decks'
different step errors and not the circuit. The latch gate's 39 ps only moved
where the error fell.

Fix: macro_read and the model's row-path deck set trtol=1, which keeps the
100 ps maximum step in quiet stretches and shortens it through the edges. The
row path then takes 1.6 times its CPU. In the CI run on 48be9c7 macro_read
took 7.2 to 10.2 min of CPU a run, against 4.3 to 7.3 min on 6ca1e5a, and
the model bench 10.4 to 12.0 min against 4.3 to 6.9 min. The model bench
gave model_split_agreement of
5.1 % at tt, 4.0 % at ss, 3.3 % at ff, 4.8 % at sf and 3.7 % at fs, and
model_agreement within 0.8 % (the model bench on a35dacf, routed sequencer
and extracted column). The other whole-macro benches keep the default
tolerance. Their figures are not read to tens of picoseconds.

## No latch window at sf once the kit cells carry their junctions

The routed sequencer was simulated with the kit's netlists of its cells,
which carry no junction areas and none of the cells' wiring, and so were the
kit cells that drive and load the macro in the benches. Extracted by Magic
from the kit's layouts (flow/kit_cells.py for the sequencer, the layout key
for the bench cells), the delay chains run slower. At sf, 1.62 V and 0 C,
macro_rw then gave 252 bit errors (signoff sim, on a9099b6). In a
sequencer-only deck at sf, clk_d2 fell 4.09 ns after the clk pin, and
latch_open, which is high only while the pin and clk_d2 are both low, was a
0.27 ns runt to 0.95 V within the 5 ns low phase. The precharge latch then
kept precharge_enable low, and the data latches took no data.

Cause: clk_d fell only after the early chain (a dlygate4sd3_1, a
clkdlybuf4s25_1 and a clkbuf_1, 1.56 ns at sf) and clk_d2 after three more
delay gates (2.33 ns), so the latches waited for both chains after the
clock's fall. The nor2_2's rise into seventeen latch gates took another
0.76 ns.

Fix: clk_d is the and2 of clk_buf and the early chain, so it rises as before
and falls with clk_buf, and the access ends at the falling clock edge as the
architecture's step 5 states. clk_d2 is one dlygate4sd3_1 after the early
chain, whose own fall already lags clk_buf, so the same three delay gates
stand between the clock's fall and clk_d2's, and two cells are gone. The
precharge latch has a nor2_1 of its own. In the sequencer-only deck at sf
clk_d2 then falls 2.83 ns after the pin with the and2 alone, and latch_open
is 1.50 ns wide on macro_rw at sf (signoff sim, before the chains were
merged). macro_rw prints the width of latch_open (latch_window) and of the
data latches' gate (data_window), held to 1 ns at every corner.

## Active power over 400 uW once the kit cells carry their junctions

With the sequencer's kit cells extracted from their layouts, macro_power_words
at tt gave 436.9 uW against the 400 uW row (signoff sim, on a9099b6). A copy
of the deck with an ammeter on each sequencer cell's supply and on each block
(the design with the and2 above, 432.2 uW in all) put 235.5 uW in the
sequencer, 161.2 uW in the columns, 24.9 uW in the se chain and 10.6 uW in
the decoder. In the sequencer the sixteen data latches took 37.4 uW, the
predecode flops 26.1, pre_n's buf_16 23.4, the clkbuf_16 19.2, wl_en's buf_12
17.6, sa_pre_n's buf_16 16.4, the input delay cells 14.7 and the delay chains
20.3 uW. A flop clocked with no change of data took 2.1 uW.

Fix, in the sequencer alone:
- The data latches open only ahead of a write, and in reset so that din_q is
  known when reset ends. Their gate is a nor2_4 of the clk pin and an a21o of
  clk_d2, reset_n and the inverted we pin, so they still close one gate
  after the pin's edge. A read leaves din_q unused. The we pin is taken
  before its delay cell, because we may arrive as late as the 2.5 ns setup
  time: through we_in, macro_rw at sf gave a data window of 0.48 ns.
- The clock buffer is a clkbuf_4, the predecode flops are dfrtp_2 and
  dfstp_2, pre_n and sa_pre_n have buf_12 drivers and wl_en and wen buf_8.
  Smaller still (dfrtp_1 flops, buf_8 and buf_6 drivers) saved 4.1 uW more
  on macro_power but left wl_margin at 0.25 ns at ss, under the 0.35 ns that
  the architecture asks there, so it was not kept.
- The merged delay chains above take two cells fewer.

With the data latches on we_in, macro_power_words at tt gave 392.8 uW and
macro_power 381.0 uW (signoff sim), and with the we pin, a nor2_4 and the
reset term 395.3 uW on macro_power_words, which meets the row by 4.7 uW only.

Fix, in the row decoder: wl_en and se each reach all sixteen rows, so
wl_en's two devices in each NAND3 are halved (0.84 um PMOS, 1 um NMOS at the
top of the stack) and the series cut PMOS on se is 3 um instead of 6 um. The
wordline then rises more slowly, se cuts it on a smaller split and the
falling bitline drops less. On macro_read (signoff sim) the split at se went
from 661 to 332 mV at ss and from 1043 to 713 mV at ff, and read_swing from
74.4 to 56.7 % at ss and from 91.8 to 74.6 % at ff. macro_power_words fell
by 8.8 uW, to 386.6 uW (signoff sim). In the CI run on 6c46a3c read_swing was
50.3 to 74.6 % and the split at se 247 to 713 mV.

## First read after wake at sf

In the CI run on 6c46a3c, macro_retention sample 1 and
macro_retention_complement samples 1 and 2 at sf stopped because dout0 made
no edge on the first read after wake. In the complement's sample 1 only one
of the sixteen bits changed at that read. Run again with the data latches'
start state set (below), the complement's sample 2 and macro_retention's
sample 2 passed and the complement's sample 1 failed the same way (signoff
sim). With the row decoder at its earlier sizes the complement's sample 1
passed and sample 2 failed: its first read after the wake by reset gave
5c4a where word 0 holds 5a3c, and the next read of the same word gave 5a3c.

Cause: the simulator's step, not the circuit. The retention benches let the
sleep take 1 us steps, so through the accesses only the truncation error
sets the step, and at the default tolerance (trtol 7) it took 0.17 to
0.26 ns steps through the first read. The complement's sample 1, run again
by hand from its sign-off folder with more nodes saved, showed the race that
those steps decide: wl_en rose at 10047.64 ns, se crossed half supply
0.38 ns later and cut the wordline at 0.65 V, and both bitlines then sat at
1.15 V, so the amplifiers decided on their offsets and three of the sixteen
dout bits changed. The same deck without the kit's compatibility mode
(ngbehavior hsa) read the word correctly, with the wordline cut at 1.15 V.

Fix: the retention benches and macro_wake_slow set trtol=1, as macro_read
does. Run by hand from the sign-off folders at sf, the complement's sample 1
and macro_retention's sample 1 then read the word correctly (the complement's
run took 1,544 time points against 597 before, and macro_retention's 1,299;
8.6 and 8.0 min of CPU).

The misread that ended attempt 5 of the partial-swing read (above) came from
the same bench at the default tolerance. That attempt was not run again at
trtol 1, so whether its misread was the step's or the circuit's is not known.

In the same CI run macro_retention at tt sample 2 and ff sample 1 stopped on
a data latch output that started between the rails (din_q14 at 1.618 V).
The data latches are closed in the sleeping state that those benches start
from, so the operating point can leave them undecided. The macro benches now
set each data latch to hold a low din, as reset leaves it.
