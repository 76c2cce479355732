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
carries, so no crossing was added to the sign-off configuration. These runs
were made on the release before the sequencer was routed and before
macro_retention and macro_rw gained their cell checks, and they were not made
again since.

## Column (extracted)

`signoff sim crossings/crossings_column.toml column_read column_offset`,
nominal devices, the same command as `make crossings`, run again by hand after
column_read and column_offset moved to kit cells for the wordline drivers and
the se chain (see the README).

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
`macro_retention --samples 0`, nominal devices, every column extracted. The
retention run at ff_passives_high was killed for memory the first time, while
CI ran beside it, and was run again for that crossing alone
(`--corner ff_passives_high`).

| figure | ss_hot | ff_cold | ff_hot_low | ss_passives_low | ff_passives_high | limit |
|---|---|---|---|---|---|---|
| read access (ns) | 2.94 | 1.47 | 2.23 | 2.90 | 1.57 | at most 5 |
| bitline split at se (mV) | 838 | 993 | 854 | 770 | 997 | at least 100 |
| macro_rw bit errors | 0 | 0 | 0 | 0 | 0 | 0 |
| retention, bits lost in both power-downs | 0 | 0 | 0 | 0 | 0 | 0 |
| wake to the first correct read (ns) | 133.1 | 131.4 | 132.1 | 133.0 | 131.5 | at most 200 |
| settled array supply in sleep (V) | 1.110 | 1.320 | 1.062 | 0.941 | 1.405 | |
| array supply current in sleep, iret_ua (nA) | 1.25 | 1.08 | 6.97 | 0.72 | 9.43 | |
| whole macro's sleep current, isleep_ua (uA) | 1.22 | 0.10 | 2.78 | 0.21 | 5.79 | |
