# Crossings

The sign-off corners put slow transistors at the low supply and 0 C, fast ones
at the high supply and 85 C, and the skewed corners at the low supply. The
specification's ranges (1.62 to 1.98 V, 0 to 85 C) also allow the crossings
below, and each block's shortest bench was run once at each of them with
`make crossings`. The corners are defined in `crossings/corners.toml`.

| crossing | process | supply | temperature | kit resistors and capacitors |
|---|---|---|---|---|
| ss_hot | ss | 1.62 V | 85 C | high |
| ff_cold | ff | 1.98 V | 0 C | low |
| ff_hot_low | ff | 1.62 V | 85 C | low |
| ss_passives_low | ss | 1.62 V | 0 C | low |
| ff_passives_high | ff | 1.98 V | 85 C | high |

The design uses no kit resistor or capacitor, and the extracted wiring does not
follow the kit's passive corners, so the two passive crossings give the same
figures as the sign-off corners ss and ff wherever the benches hold only
transistors and extracted wire.

Every block works at every crossing and meets every row that its bench
carries, so no crossing was added to the sign-off configuration. All the runs
below were made with `make crossings` on commit 1bfd9bd (the routed
sequencer, the retention benches with their write and cell checks, the KLU
solver); macro_retention_complement, which that commit's target did not yet
run, was run by hand with the command that the target now holds. That
commit simulated the sequencer's kit cells and the benches' kit drivers and
loads from the kit's netlists, which carry no junction areas, and held an
earlier sequencer and row decoder. The crossings were not run again once
those cells were extracted from the kit's layouts.

## Column (extracted)

`signoff sim crossings/crossings_column.toml column_read column_offset`,
nominal devices. The column's configuration keeps the default solver.

| figure | ss_hot | ff_cold | ff_hot_low | ss_passives_low | ff_passives_high | limit |
|---|---|---|---|---|---|---|
| bitline split at se (mV) | 459 | 1009 | 572 | 497 | 851 | at least 100 |
| wordline to se (ns) | 0.264 | 0.169 | 0.184 | 0.293 | 0.159 | |
| read errors | 0 | 0 | 0 | 0 | 0 | 0 |
| kickback, differential part to the decision (mV) | 1.40 | 1.04 | 3.43 | 0.56 | 9.26 | |
| offset on the column's bitlines (mV) | 0.80 | 0.80 | 0.80 | 0.69 | 0.80 | -2 to 2 |

The offset bisection resolves 0.12 mV, so equal offsets are the same step of
the search.

## Blocks (schematic)

`signoff sim crossings/crossings_sram16x16.toml cell_snm cell_write sa_offset`,
30 fixed-seed mismatch samples at each crossing. cell_snm runs at 1.62 V, as
its row requires.

| figure | ss_hot | ff_cold | ff_hot_low | ss_passives_low | ff_passives_high | limit |
|---|---|---|---|---|---|---|
| read SNM, worst sample (mV) | 326 | 305 | 281 | 341 | 281 | at least 100 |
| cell read current, least (uA) | 64.4 | 126 | 112 | 73.0 | 112 | |
| write margin, worst sample (mV) | 401 | 704 | 499 | 399 | 696 | at least 100 |
| sense-amplifier offset sigma (mV) | 5.91 | 5.65 | 5.68 | 5.83 | 5.91 | at most 8 |

## Whole macro (extracted column)

`signoff sim crossings/crossings_sram16x16.toml macro_read macro_rw`, and
`macro_retention --samples 0` and `macro_retention_complement --samples 0`,
nominal devices, every column extracted, the routed sequencer with its wire
capacitance.

| figure | ss_hot | ff_cold | ff_hot_low | ss_passives_low | ff_passives_high | limit |
|---|---|---|---|---|---|---|
| read access (ns) | 3.11 | 1.59 | 2.32 | 3.09 | 1.67 | at most 5 |
| bitline split at se (mV) | 820 | 1050 | 760 | 752 | 993 | at least 100 |
| access step 2 margin, wl_margin (ns) | 0.479 | 0.397 | 0.621 | 0.460 | 0.411 | above 0 |
| access step 5 margin, pre_margin (ns) | 0.400 | 0.305 | 0.513 | 0.336 | 0.281 | above 0 |
| macro_rw bit errors | 0 | 0 | 0 | 0 | 0 | 0 |
| retention, bits lost, pattern woken by sleep | 0 | 0 | 0 | 0 | 0 | 0 |
| wake by sleep to the first correct read (ns) | 103.2 | 101.6 | 102.3 | 103.2 | 101.7 | at most 200 |
| retention, bits lost, complement woken by reset | 0 | 0 | 0 | 0 | 0 | 0 |
| rst_n release to the first correct read (ns) | 133.1 | 131.5 | 132.3 | 133.1 | 131.6 | at most 200 |
| settled array supply in sleep (V) | 1.111 | 1.320 | 1.061 | 0.941 | 1.405 | |
| array supply current in sleep, iret_ua (nA) | 1.23 | 1.09 | 6.97 | 0.72 | 9.43 | |
| whole macro's sleep current, isleep_ua (uA) | 2.00 | 0.10 | 2.79 | 0.35 | 5.79 | |

The slowest read of the specification's range is at ss_hot, 3.11 ns against
3.09 ns at the sign-off corner ss; the smallest split is at ss_passives_low,
which gives the sign-off corner's figures because the design holds no kit
passive. The step 2 margin is smallest at ff_cold, 0.397 ns against 0.411 ns
at ff. The array supply's settled level, current and sleep current are those
of the pattern's run; the complement's agree within 1.1 mV and 0.03 nA.
