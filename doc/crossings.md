# wurgate corner crossings

## 1. Crossings

The sign-off corners pair slow transistors with cold and low supply, and fast
ones with hot and high supply. The crossings below pair them the other ways
that the specification's ranges allow, with the passives against the
transistors. The fifth is the slowest pump start against the shortest slew
window, a case of the review of the two-mode pull-down (finding F2).

| Crossing | Process | VCC | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_4v2 | ss | 4.2 V | -20 C | low |
| ff_hot_2v0 | ff | 2.0 V | 85 C | high |
| ff_cold_2v0 | ff | 2.0 V | -20 C | typical |
| ss_hot_2v0 | ss | 2.0 V | 85 C | low |
| ss_hot_4v2 | ss | 4.2 V | 85 C | low |

## 2. Results

Each block's shortest bench was run once at each crossing, at the crossing's
own supply: `pulse` for the switch, tie, pump, window block and shifters,
`release` for the tie's turn-off with the generator falling from 9 V to 0.1 V
in 100 ns, its edge 0.4 us before to 0.45 us after CTRL falls, and in 0.7, 1
and 2 us from CTRL's fall, `ron` for the
switch, `loop` for the clamp loop, and the three benches of the drawn core on
their extracted netlists. The table gives each row's figure, made by `make
crossings` (`signoff run crossings/crossings.toml --only spec`). No row was
missed and no block stopped working.

| Row | Limit | ss_cold_4v2 | ff_hot_2v0 | ff_cold_2v0 | ss_hot_2v0 | ss_hot_4v2 |
|---|---|---|---|---|---|---|
| Pulse error (`function`) | at most 2 % | 0.38 | 0.79 | 0.59 | 0.86 | 0.60 |
| Wake-up (`wake`) | at most 2 us | 0.42 | 0.82 | 0.56 | 0.74 | 0.54 |
| Turn-off (`turn_off`) | at most 1 us | 0.25 | 0.49 | 0.39 | 0.31 | 0.26 |
| Turn-off, generator returning, slowest of nine edge times (`turn_off_return`) | at most 1 us | 0.55 | 0.89 | 0.72 | 0.55 | 0.55 |
| Turn-off, generator returning over 0.7 to 2 us, slowest of three (`turn_off_return_ramp`) | at most 1 us | 0.41 | 0.40 | 0.31 | 0.23 | 0.43 |
| Diverted current (`divert`) | at most 50 uA | 43.0 | 18.2 | 18.6 | 24.5 | 44.5 |
| Step error (`edge_conduction`) | at most 2 % | 0.36 | 0.84 | 0.62 | 0.87 | 0.56 |
| On-resistance at 30 mA (`ron`) | at most 10 ohm | 3.46 | 7.79 | 5.86 | 8.40 | 5.55 |
| Phase margin (`stability`) | at least 45 deg | 65.1 | 94.2 | 88.5 | 96.6 | 77.2 |
| Drawn clamp VGS (`core_clamp_vgs`) | at most 5 V | 4.45 | 2.80 | 3.62 | 3.17 | 3.79 |
| Drawn driver VDS (`core_driver_vds`) | at most 10.5 V | 9.20 | 9.06 | 9.09 | 9.13 | 9.19 |
| Drawn shifter VDS (`core_shifter_vds`) | at most 10.5 V | 7.80 | 3.98 | 3.78 | 4.00 | 8.04 |

The diverted current comes closest to its limit at 4.2 V with low
resistors, where the hold mirror's feed and the lock sink's Widlar resistor
are smallest. The on-resistance row is written for VCC 2.0 V, so only its
2.0 V crossings bear on it.

The returning generator is slowest at ff_hot_2v0, 0.89 us with the edge
0.3 to 0.4 us after CTRL, where the high resistors lengthen the one-shot's
RC delays, so the second kick comes latest. Of the returns of 0.7 to 2 us,
the 0.7 us return is the slowest at every crossing.
