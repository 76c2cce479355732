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

The split at sense enable is 440 to 985 mV on a one-column scratch bench across
the corners, against the plan's 150 to 400 mV. The cell's read current is 73 to
163 uA (cell_snm, 30 samples) where the plan assumed 15 uA at ss, and se fires
0.15 to 0.3 ns after the wordline. The split is far above the 100 mV row, so
the chain was left as it is. A larger split costs some read energy, which
macro_power measures.

## Retention level spread wider than its band

A first operating point of the header on the array gave a settled vdda of
1.19 V at tt, 0.94 V at ss, 0.90 V at sf, 1.10 V at fs and 1.41 V at ff, so a
single diode clamp spans about 0.5 V against the 0.9 to 1.35 V band of the
plan's budget (the band is not a row of the specification). A normal-threshold
switch gave 1.74 V at ff through its leakage, so the switch uses high-threshold
devices. The level of each run is printed by macro_retention.

## Macro runs dominated by loading the device models

Every kit transistor instance carries its own copy of its model card, and
ngspice spends 3 to 10 minutes expanding them for the macro's 4,200 or so
transistors (about 2.9 GB of memory a run), while a 110 ns read transient itself
takes about a minute. The expansion time grows faster than linearly with the
count (2 s for 500 transistors, 13 s for 1,000 and 70 s for 2,000 in a test
deck), so the benches keep the transistor count down: the write data are held
in latches rather than flip-flops, and macro_read and macro_power start ready by
initial condition rather than through the reset sequence. The whole sign-off
run still takes 58 min on 8 cores against the 30 min aim, and six jobs run at
once so that their memory fits the machine. This stays open.

## Retention current above its stretch row at ff

The sign-off run measured 4.22 uA of supply current in sleep at ff (1.98 V,
85 C) against the 2 uA stretch row. The figure is the whole macro's supply,
so the sequencer's and the periphery's leakage are in it. Separating the array's
share, and then the header's sizing, are still to do.
