# sram16x16 datasheet

sram16x16 is a 16-word by 16-bit single-port SRAM hard macro for SKY130, for
supplies of 1.62 to 1.98 V and junction temperatures of 0 to 85 C. You clock
it with one clock. A rising edge with cs high starts a read or a write of the
word at addr, and a read drives dout within 5 ns of the clock pin. dout holds
the last word read through writes, idle cycles and sleep. In sleep the array
keeps its data on a reduced supply set by a diode-connected PMOS clamp, and
the macro reads correctly within 200 ns of wake.

An isolated-input latch sense amplifier fires when a sense-enable chain, whose
slow stages pull down through copies of the cell's read stack, has let the
split clear its offset, and the same sense enable cuts the selected wordline.
se fires on a split of 0.25 to 0.71 V, and the falling bitline drops by 51
to 75 % of vdd in a read, so the read is not yet partial-swing (the CI run on
9db818f). The analog
blocks are hand-written transistor netlists, the sequencer is SystemVerilog on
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
wordline down. The falling edge drops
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

The first read after a wake is served at the second rising edge after the
edge that samples sleep low, once vdda_ok has risen within one clock period
(16.3 ns at most, at ss), and at a later edge otherwise. Its data is correct
one read access (3.77 ns at most) after that edge, so the first read after a
wake is correct within 200 ns for clock periods up to 98 ns. At the 10 ns
clock of the retention benches it is correct 22.0 to 33.8 ns after the wake
edge, where at ss and sf vdda_ok comes after the first edge and the read is
served at the third. At a 1 us clock it is correct 2.004 us after the wake edge
(macro_wake_slow at ss), so a host that slows its clock in a low-power state
must allow two clock periods for the wake.

If sleep arrives at an edge that also requests an access, the access is
served and sleep is taken at the next edge that requests no access. A reset
asserted during an access ends that access, and the word being written is then
undefined. Every other word keeps its data.

## Electrical characteristics

The figures below are from the `signoff run` of CI on 9db818f, at the five
corners of the specification: tt (1.8 V, 27 C), ss (1.62 V, 0 C, high
resistors and capacitors), ff (1.98 V, 85 C, low), sf (1.62 V, 0 C) and fs
(1.62 V, 85 C). "Extracted column" means the transistor macro with its drawn
column as Magic extracts it, the routed sequencer's kit cells as Magic
extracts them from the kit's layouts with the flow's wire capacitance, the
benches' kit drivers and loads extracted the same way, and the undrawn blocks
on their netlists. "Schematic" means a
block's own netlist, "model" the real-number model, and "routed" the
sequencer as the flow routed it. Rows marked "own" are the project's own,
the rest are the specification's. The access figures hold for one kit flop's
D input (sky130_fd_sc_hd__dfxtp_1) on each dout.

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

## Timing

| parameter | value | from |
|---|---|---|
| clock period | 10 ns and 20 ns on transistors (macro_rw, macro_read, the retention benches and the model at 10 ns, macro_power and macro_power_words at 20 ns) and 1 us in macro_wake_slow; 10, 20 and 400 ns in seq_sim | benches |
| clock high and low time | at least 5 ns each, as the benches run | benches |
| cs, we, sleep, addr, din setup to the rising edge | 2.5 ns | macro_rw drives each input from 2.49 to 2.54 ns before its edge with 0 errors at every corner; OpenSTA needs at most 1.89 ns (slow corner, 5 % derate, routed) |
| cs, we, sleep, addr, din hold after the rising edge | 0 ns | macro_rw changes each input 0.05 to 0.08 ns before the clk pin crosses half supply with 0 errors at every corner; OpenSTA needs at most -0.29 ns (routed) |
| read access, clk pin to dout, one kit flop's D input on each dout | 3.77 ns at most (ss); tt 2.65, ff 1.97, sf 3.62, fs 3.32 | extracted |
| wl_en after the predecode lines and pre_n (access step 2) | 0.47 ns at least (ff); tt 0.61, ss 0.49, sf 0.78, fs 0.84 | extracted |
| pre_n after the wordline and se (access step 5) | 0.62 ns at least (ff); tt 0.92, ss 0.71, sf 1.48, fs 1.14 | extracted |
| wake edge to vdda_ok | 16.3 ns at most (ss); tt 4.1, ff 2.3, sf 10.5, fs 4.8 | extracted (macro_retention, 10 ns clock) |
| sleep sampled low to ready | the first rising edge that finds vdda_ok high | seq_sim, macro_retention |
| rst_n release to ready | the third rising edge, with vdda_ok high | seq_sim, macro_retention_complement |
| wake edge to the first correct read, 10 ns clock | 33.8 ns at most (ss); tt 22.7, ff 22.0, sf 33.7, fs 23.4 | extracted (macro_retention) |
| rst_n release to the first correct read, 10 ns clock | 38.8 ns at most (ss); tt 37.7, ff 37.0, sf 38.7, fs 38.4 | extracted (macro_retention_complement) |
| wake edge to the first correct read, 1 us clock | 2.004 us | extracted (macro_wake_slow, ss) |
| longest clock period for the 200 ns wake | 98 ns | read access and wake edge to vdda_ok above |
| rst_n release relative to the clock edge | any: seq_sim releases it at 12 offsets from -5 to +9 ns at a 20 ns clock and 8 offsets at 10 ns | seq_sim (routed, tt delays) |
| rst_n low time | seq_sim holds it low for at least one clock period; shorter pulses are not characterised | seq_sim |

## Supply current

| condition | figure | from |
|---|---|---|
| active, alternating writes and reads of opposite data at 50 MHz, tt, 1.8 V, each read of the word just written | 372.6 uW, 207.0 uA | extracted (macro_power) |
| active, the same with reads of two other words that flip every dout bit and the address changing at every edge | 386.6 uW, 214.8 uA | extracted (macro_power_words) |
| sleep, whole macro (vdd and vdd_array), highest of the samples | tt 0.0246 uA, ss 1.96 uA, ff 5.82 uA, sf 0.00387 uA, fs 1.34 uA | extracted (both retention benches) |
| sleep, array supply vdd_array alone, highest of the samples | tt 0.000974 uA, ss 0.000731 uA, ff 0.0106 uA, sf 0.000722 uA, fs 0.00775 uA | extracted (both retention benches) |

The sleep currents are averaged from 1 us into the 10 us power-down to its
end, with the clock stopped. Most of the whole macro's sleep current is the
leakage of the periphery and the sequencer on vdd, which stay powered.

## Plots

Every plot is written by `doc/plots.py` from the output folder of the
`signoff run` of CI on 9db818f.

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
  and its slowest read, 3.11 ns, was at ss and 85 C. That run took the kit
  cells from the kit's netlists, without their junctions, and was not
  repeated with the extracted cells or the present sequencer and decoder.
  With them the read at ss alone takes 3.77 ns, so that figure understates
  the read.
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
