# sram16x16 datasheet

sram16x16 is a 16-word by 16-bit single-port SRAM hard macro for SKY130, for
supplies of 1.62 to 1.98 V and junction temperatures of 0 to 85 C. You clock
it with one clock. A rising edge with cs high starts a read or a write of the
word at addr, and a read drives dout within 5 ns of the clock pin. dout holds
the last word read through writes, idle cycles and sleep. In sleep the array
keeps its data on a reduced supply set by a diode-connected PMOS clamp, and
the macro reads correctly within 200 ns of wake.

The bitlines swing only partly on a read. An isolated-input latch sense
amplifier fires when a sense-enable chain, whose slow stages pull down through
copies of the cell's read stack, has let the split clear its offset, and the
same sense enable cuts the selected wordline. The analog blocks are
hand-written transistor netlists, the sequencer is SystemVerilog on
sky130_fd_sc_hd taken through the kit's OpenROAD flow, and one column of
sixteen cells with its precharge, write driver and sense amplifier is drawn.

## Pins

| pin | direction | function |
|---|---|---|
| clk | in | a rising edge starts the access that cs and we request; it drives a clock buffer and the gate that closes the write-data latches |
| rst_n | in | reset, asserted asynchronously and released through a two-flop synchronizer; hold it low from power-up until the clock runs |
| cs | in | access request, sampled at the rising edge, ignored while ready is low |
| we | in | 1 writes din, 0 reads |
| addr[3:0] | in | word address |
| din[15:0] | in | write data, held by latches that close at the rising edge |
| dout[15:0] | out | read data, held from one read to the next |
| sleep | in | 1 requests retention, sampled at the rising edge, taken at an edge that requests no access |
| ready | out | 1 when an access at the next edge will be served |
| vdd | supply | core supply |
| vdd_array | supply | array supply, fed to the cells through the sleep switch and the clamp; tie it to vdd |
| vss | supply | ground |

## Read and write

```
            edge n                      edge n+1
clk     ____/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\__________/‾‾‾‾‾‾
cs, we  ==X=== valid ==========X=========
addr    ==X=== valid ==========X=========
din     ==X=== valid (write) ==X=========
dout    ===== last word ====X=== word read at edge n ========
                |<-- tacc -->|
ready   ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
```

Present cs, we, sleep, addr and din at least 2.5 ns before the rising edge.
The hold time is 0 ns, so you may change them at the rising edge itself, as
a flop of your own clocked by the same edge does. A delay cell on each input
inside the macro outlasts the clock path to its flops and latches. A read
drives dout tacc after the clock pin and keeps it until the next read. A write stores din
while the clock is high, and dout keeps the last word read.

Inside the macro the rising edge ends the bitline precharge (pre_n high) and
releases the sense latch (sa_pre_n high). A delayed copy of the clock raises
wl_en once the one-hot predecode lines and pre_n have settled. On a read,
rd_go starts the sense-enable chain, se fires the latch and pulls the selected
wordline down, so the bitlines swing only by the split. The falling edge drops
wl_en, wen and rd_go first, and a later copy of the clock then restores the
precharge and resets the sense latch.

```
clk      ___/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\______________
pre_n    ‾‾‾‾‾‾ ___/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\____    (low: precharge on)
wl_en    _____________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\________
wl       ______________/‾‾‾\_______________________    (cut by se on a read)
se       _________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_______
dout     ====================X======================
```

## Sleep and wake

```
                                                       wake      ready     first read
clk      _/‾\_/‾\_/‾\______ stopped low _______________/‾‾‾\_____/‾‾‾\_____/‾‾‾\_____/‾‾‾\___
sleep    ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_________________________________________
vdda     ‾‾‾‾‾‾‾‾‾‾\______ clamp level _________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
vdda_ok  __________________________________________________/‾‾‾‾‾‾\__________________________
ready    ‾‾‾‾‾‾‾‾‾\______________________________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
cs       _____________________________________________________________/‾‾‾‾‾‾‾‾\_____________
dout     =====================================================================X==============
```

Hold sleep high at a rising edge that requests no access. The macro lowers
ready, turns the header switch off and keeps the precharge on, and the array
supply falls to the clamp level, about one PMOS threshold below vdd. You may
stop the clock once ready has fallen, and stop it low. When sleep is sampled
low (the wake edge) the switch turns on at once and the wake detector
compares vdda with vdd. It raises vdda_ok once the array supply is back near
vdd, and ready rises at the first rising edge that finds vdda_ok high. The
first access is served at the next edge. A reset during sleep also wakes the
macro, and ready rises at the third rising edge after rst_n is released (two
in the synchronizer and one that finds vdda_ok high).

If sleep arrives at an edge that also requests an access, the access is
served and sleep is taken at the next edge that requests no access. A reset
asserted during an access ends that access, and the word being written is then
undefined. Every other word keeps its data.

## Electrical characteristics

The figures below are from the `signoff run` of CI on 0a65086, at the five
corners of the specification: tt (1.8 V, 27 C), ss (1.62 V, 0 C, high
resistors and capacitors), ff (1.98 V, 85 C, low), sf (1.62 V, 0 C) and fs
(1.62 V, 85 C). "Extracted" means the transistor macro with its drawn column
as Magic extracts it and the routed sequencer with its wire capacitance, the
undrawn blocks on their netlists. "Schematic" means a block's own netlist,
"model" the real-number model, and "routed" the sequencer as the flow routed
it. Rows marked "own" are the project's own, the rest are the
specification's.

| row | limit | worst figure (corner) | range over the corners | from |
|---|---|---|---|---|
| function_tt, bit errors of the whole macro's pattern | 0 | 0 (tt) |  | extracted column |
| function, the same at every corner | 0 | 0 (all five corners) |  | extracted column |
| read_access, clock pin to dout | at most 5 ns | 3.09 ns (ss) | tt 2.23, ff 1.67, sf 2.92, fs 2.80 | extracted column |
| bitline_split at sense enable | at least 100 mV | 679 mV (sf) | tt 892, ss 752, ff 993, fs 810 | extracted column |
| sa_offset_sigma, 30 samples at each corner | at most 8 mV | 5.91 mV (ff) | tt 5.78, ss 5.83, sf 5.76, fs 5.69 | schematic |
| read_snm at 1.62 V, worst of 30 samples at each corner | at least 100 mV | 259 mV (sf) | tt 320, ss 341, ff 281, fs 360 | schematic |
| retention, bits lost, pattern woken by sleep, 2 samples at each corner | 0 | 0 (all five corners) |  | extracted column |
| wake_read, wake to the first correct read, 2 samples at each corner | at most 200 ns | 103.36 ns (ss) | tt 102.35, ff 101.72, sf 103.00, fs 102.89 | extracted column |
| retention_current, array supply at ff (stretch) | at most 2 uA | 0.0094 uA (ff) |  | extracted column |
| active_power at tt, 50 MHz | at most 400 uW | 349 uW (tt) |  | extracted column |
| model_agreement, model against transistors on read access | at most 15 % | 2.54 % (sf) | tt 0.42, ss 1.37, ff 1.07, fs 1.09 | model and extracted column |
| logic_bench, seq_sim failures | 0 | 0 (Icarus) |  | routed sequencer and model |
| logic_reset, outputs unknown after reset | 0 | 0 (Icarus) |  | routed sequencer and model |
| logic_setup_slack, slow and fast, 5 % derate | at least 0 ns | 0.337 ns (slow and fast) |  | routed sequencer |
| logic_hold_slack, slow and fast, 5 % derate | at least 0 ns | 0.093 ns (slow and fast) |  | routed sequencer |
| logic_routed, routing violations | 0 | 0 (slow and fast) |  | routed sequencer |
| retention_complement (own), bits lost, complement woken by reset, 2 samples at each corner | 0 | 0 (all five corners) |  | extracted column |
| wake_read_reset (own), rst_n release to the first correct read, 2 samples | at most 200 ns | 133.28 ns (ss) | tt 132.27, ff 131.65, sf 132.96, fs 132.80 | extracted column |
| write_margin (own), worst of 30 samples at each corner | at least 100 mV | 307 mV (fs) | tt 553, ss 399, ff 696, sf 598 | schematic |
| model_split (own), the model's split at se | at least 100 mV | 379 mV (sf) | tt 597, ss 603, ff 450, fs 792 | model |
| wl_margin (own), access step 2 | above 0 ns | 0.411 ns (ff) | tt 0.514, ss 0.460, sf 0.690, fs 0.646 | extracted column, routed sequencer |
| pre_margin (own), access step 5 | above 0 ns | 0.281 ns (ff) | tt 0.482, ss 0.336, sf 0.762, fs 0.595 | extracted column, routed sequencer |

## Timing

| parameter | value | from |
|---|---|---|
| clock period | 10 ns and 20 ns on transistors (macro_rw, macro_read and the model at 10 ns, macro_power and the wake edges at 20 ns); 10, 20 and 400 ns in seq_sim | benches |
| clock high and low time | at least 5 ns each, as the benches run | benches |
| cs, we, addr, din, sleep setup and hold to the rising edge | half a clock period each: every bench changes them at the falling edge, and the flow's constraints time them from there | benches, 0.34 ns setup and 0.093 ns hold slack at 10 ns (routed, slow and fast, 5 % derate) |
| read access, clk pin to dout | 3.09 ns at most (ss); tt 2.23, ff 1.67, sf 2.92, fs 2.80; 3.11 ns at ss, 1.62 V and 85 C, a crossing outside CI | extracted |
| wl_en after the predecode lines and pre_n (access step 2) | 0.41 ns at least (ff); tt 0.51, ss 0.46, sf 0.69, fs 0.65 | extracted |
| pre_n after the wordline and se (access step 5) | 0.28 ns at least (ff); tt 0.48, ss 0.34, sf 0.76, fs 0.59 | extracted |
| sleep sampled low to ready | 4 rising edges | seq_sim, macro_retention |
| rst_n release to ready | 6 rising edges | seq_sim, macro_retention_complement |
| wake to the first correct read, 50 MHz | 103 ns at most by sleep (ss), 133 ns from the rst_n release (ss) | extracted |
| rst_n release relative to the clock edge | any: seq_sim releases it at 12 offsets from -5 to +9 ns at a 20 ns clock and 8 offsets at 10 ns | seq_sim (routed, tt delays) |
| rst_n low time | seq_sim holds it low for at least one clock period; shorter pulses are not characterised | seq_sim |

## Supply current

| condition | figure | from |
|---|---|---|
| active, alternating writes and reads of opposite data at 50 MHz, tt, 1.8 V | 349 uW, 194 uA | extracted (macro_power) |
| sleep, whole macro (vdd and vdd_array), highest of the samples | tt 0.0252 uA, ss 0.389 uA, ff 5.89 uA, sf 0.00401 uA, fs 1.37 uA | extracted (both retention benches) |
| sleep, array supply vdd_array alone, highest of the samples | tt 0.00096 uA, ss 0.00073 uA, ff 0.011 uA, sf 0.00072 uA, fs 0.0081 uA | extracted (both retention benches) |

The sleep currents are averaged from 1 us into the 10 us power-down to its
end, with the clock stopped. Most of the whole macro's sleep current is the
leakage of the periphery and the sequencer on vdd, which stay powered.

## Plots

Every plot is written by `doc/plots.py` from the output folder of the
`signoff run` of CI on 0a65086.

![read at ss](read_ss.png)

A read of word 0 after word 15 at ss, the corner of the longest access, on
the extracted column. se fires and cuts the wordline, and dout follows.

![access against corner](access.png)

Read access at each corner: macro_read on the transistors and the model's
access time from its block runs (the model bench), which model_agreement holds
to within 15 %.

![butterfly](butterfly.png)

The read butterfly of the worst of 30 mismatch samples at the corner of the
least margin, bitcell schematic at 1.62 V.

![offset](offset.png)

The sense amplifier's input offset, 30 fixed-seed samples at each corner,
schematic with its bitline load.

![wake](wake_ss.png)

The array supply through the wake by sleep (macro_retention) and by reset
(macro_retention_complement) at ss, sample 1, after 10 us at the clamp level.

## What is not characterised

- Clock periods other than 10 and 20 ns and the 1 us wake bench on the
  transistors, duty cycles other than 50 %, and input setup shorter than
  2.5 ns.
- Corners other than the five above and the five crossings of the ranges
  (ss at 85 C, ff at 0 C and 1.98 V, ff at 1.62 V and 85 C, the passives
  against the transistors), which `make crossings` ran outside CI on 1bfd9bd
  with nominal devices (the project's crossings table): every row held there,
  and the slowest read, 3.11 ns, is at ss and 85 C.
- Power-downs longer than 10 us. Each starts from the settled sleep state, so
  a longer one sees the same array supply, but only 10 us are simulated.
- Mismatch in the whole-macro read and write benches. Mismatch is drawn in
  every cell of the retention benches (two samples at each corner, each
  writing one word after wake) and in the cell, write-margin and
  sense-amplifier benches (30 samples at each corner).
- Noise. ngspice's devices are silent in a transient, and the offset budget
  (six sigma plus kickback, well inside the split) stands for it.
- The drawn periphery. The row decoder, the sense-enable chain and the header
  are simulated on their netlists with estimated wire loads, and the
  sequencer's routed wires as lumped capacitance without resistance.
- Supply drop and noise, aging, and any power-up other than with rst_n held
  low.
- The model's offset is the nominal one, so the model does not show a read
  lost to mismatch, and its split is a linear estimate of the wordline-to-se
  time. Use the model for timing and function at the pins, not for power.
