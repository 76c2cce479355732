# Column floorplan

The drawn core of sram16x16 is one layout cell, `column`, repeated sixteen
times side by side in the macro. It holds the sixteen bitcells on one bitline
pair and, at its foot, the precharge, the write driver and the sense
amplifier. `layout/column.py` draws it with klayout.db into
`build/layout/column.gds`, and the schematic it must match is
`macro/column.sp` with the leaf cells in `cells/`.

## Outline

```
   y ^     wl15 ... wl0 run across the whole width (met1 strap over poly)
     |  +-----------------------+
     |  | bitcell row 15        |  rows mirrored in pairs
     |  | ...                   |
     |  | bitcell row 0         |
     |  +-----------------------+
     |  | precharge, equalizer  |  pre_n across the width
     |  | write driver, keepers |  wen across the width, din from below
     |  | sense amplifier       |  se, sa_pre_n across the width
     |  +-----------------------+  dout and din at the bottom edge (met2)
     +------------------------------> x
   met2, left to right: vss strap | bl | vdda strap | blb | vss strap
```

| item | plan |
|---|---|
| column pitch | the bitcell's width, about 4.4 um; every periphery block is drawn inside the same width |
| bitcell | thin 6T cell about 4.4 um wide and 2.2 um tall, NMOS at the two outer sides, the two hvt pull-ups in a central n-well |
| bitlines | bl and blb on met2, vertical, at least 1 um apart inside the column, each with a vss strap between it and the column edge |
| vertical straps | vss on met2 along both column edges (each half shared with the neighbour column) and vdda on met2 over the central n-well; every horizontal rail meets them in metal, so no supply is joined only through a well |
| wordlines | gate poly of both access devices, strapped by a met1 line across the cell; poly and strap reach both cell edges so that abutted columns join |
| array supplies | vss on met1 along the row edge shared by mirrored rows; vdda reaches each cell from the met2 strap, never by a full-width met1 rail that would cross the bitline landings |
| periphery supplies | vdd and vss on met1 rails across the width between the periphery blocks, tied to the vss straps and to a vdd strap in metal |
| control lines | pre_n, wen, se and sa_pre_n on met1 (or met3 where met1 is taken) across the full width |
| per-column pins | din and dout on met2 at the bottom edge, on the centre line |
| wells | one n-well stripe through all sixteen cells on vdda, at most 3.13 um wide, with one hvtp stripe along it and an n-tap in every cell; p-taps on both NMOS sides of the array in every cell; every periphery n-well spans the full width (or stays 0.635 um from each edge), is on vdd, has its own n-tap and lies at least 1.27 um from the array well; p-tap rows in the periphery keep every NMOS within 15 um of a tap |
| column edges | nsdm, psdm, npc and the wordline poly either run to the edge or keep half the spacing rule from it; the write-driver pull-down stacks are stacked vertically |
| bitline length | about 16 x 2.2 um of array and 15 um of periphery to the amplifier gates, about 50 um of met2 |

## Sense amplifier

The amplifier is stacked upward in the column width: output driver and hold
latch at the bottom, then the input pair with its tail, then the latch NMOS,
the latch PMOS and their precharge devices under the write driver. The set
and reset buffers sit beside the latch, and out, out_b and din run on the
centre line, so that no signal passes one bitline alone.

| pair | arrangement |
|---|---|
| input pair xin_bl, xin_blb (6.4/0.25 each) | two fingers of 3.2/0.25 each, on two diffusion islands AB and BA, each with comm shared in its middle, so every drain is an end strip of equal area and both centroids coincide |
| latch NMOS xlatch_n, xlatch_n_b (6/0.15 each) | one finger of 6/0.15 split in two of 3/0.15, on four single-finger islands A B B A, because the two devices share no terminal |
| latch PMOS xlatch_p, xlatch_p_b (2/0.15 each) | two fingers of 1/0.15 each, on two islands AB and BA with the vdd sources shared in the middle |
| dummies | field poly at least 0.075 um from the diffusion at both ends of every row, or islands tied wholly to vss, never a gate on a drain strip |
| precharge pairs | side by side, mirrored about the column centre line |

int and int_b, and out and out_b, run as verticals of equal length. An ABBA
row on one shared diffusion is avoided because its outer drain strips give
one side about 1 fF more junction than the other, worth 7 to 12 mV of
systematic offset at 8 to 12 mV per fF on int.

## Extracted bitline load

| part | estimate |
|---|---|
| met2 wire, about 50 um, coupled to the vss strap beside it | 5 fF |
| 16 access-device drains, shared contacts between mirrored rows | 3 fF |
| precharge, equalizer and keeper drains | 3 fF |
| write-driver drain | 1 fF |
| amplifier input gate before se (its full inverted value is about 15 fF) | 5 fF |
| total before se | about 17 fF, inside the architecture's 35 fF |

At the slowest corner for the cell (sf, 73 uA of read current on cell_snm) the
bitline splits 100 mV in about 25 ps, and se arrives 150 to 300 ps after the
wordline, so the split stays far above the 100 mV row. The lower load makes
the kickback of se on the high bitline larger, so column_read prints the dip
and its differential part.

## As drawn

| block | size (um) |
|---|---|
| bitcell | 4.6 x 1.65 |
| precharge | 4.6 x 2.9, the top 1.32 um kept clear so its well stays 1.27 um from the array well |
| write driver | 4.6 x 4.99, its two pull-down stacks side by side with the gate contacts between them |
| sense amplifier | 4.6 x 21.505 |
| column | 4.6 x 56.215 (258.6 um2) |

The bitcell's height is set by its pull-up strip (q drain, qb gate, vdda, q
gate, qb drain) between the wordline poly and the mirrored row. Row 0 is
mirrored so that its vss edge faces the precharge. The periphery vdd rails
are joined by abutment and by two met2 straps at x = 0.65 and 3.95 um in the
write driver, because the centre track carries vdda in the array and din and
dout in the periphery.

The extraction (`signoff extract signoff/column.toml column`, capacitance only)
gives 12.1 fF of wiring on bl and 12.0 fF on blb, of which about 2.4 fF couples
to the amplifier's int, set, comm and out nodes, and 1.59 fF on each
wordline. int and int_b extract to 4.51 fF each and out and out_b to 5.62 and
5.53 fF in the amplifier alone. Three abutted columns pass both DRC decks.
