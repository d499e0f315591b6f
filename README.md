# wurgate

wurgate is a self-protected stimulation switch macro for an implantable
neurostimulator on SKY130. It connects a pulse generator (IN) to an electrode
(OUT) at 0.1 to 9 V and up to 30 mA, runs from a 2.0 to 4.2 V battery (VCC)
over -20 to 85 C, draws about 10 nA while idle at 85 C and is fully on within
0.9 us of CTRL.

The switch is two 4 mm `pfet_g5v0d10v5` devices in series with their sources
and n-wells joined at S, so no body diode conducts while it is open. When CTRL
and EN are high, a clocked inverting charge pump makes VNEG = -VCC and a
current-limited, cascoded pull-down drags the gate G toward VNEG. A stack of
three diode-connected PMOS from S to G starts to conduct as VSG nears 3.5 V;
its current is copied through the GND and VCC domains into a mirror that
starves the pull-down, so VSG settles a fixed, untrimmed clamp voltage below S
at any stimulus level. When CTRL falls, the shifter releases the pull-down, a
one-shot fires a capacitively coupled pull-up that lifts G to S, and a
resistor then holds VGS at 0 with no static current.

## 1. Block diagram

The macro is split into the blocks below, one SPICE subcircuit a file in
`spice/`.

```
            IN o----------+------------------------------+----------o OUT
                          |        wurgate_switch        |
                          |   MA ]|---- S ----|[ MB      |
                          |       |     |     |          |
                          +-------+--- G ----+----------+
                                  |     |
        +-------------------------+     +-----------------------+
        |  wurgate_tie                       wurgate_clamp       |
        |  hold resistor, pulsed pull-up     diode stack S to G, |
        |  one-shot, ON-gated lock           copy via GND, VCC   |
        +------------^------------+          and VNEG mirrors    |
                     |            |          +---------+---------+
   CTRL o--+        ON            G                    | PD
           |--[AND]--+            |                    |
     EN o--+         |     +------+--------------------+-----+
                     |     |  wurgate_driver                 |
                     |     |  GND-gated cascode, pull-down,  |
                     |     |  PD held two thresholds up      |
                     |     +-------------^-------------------+
                     |                   | DRV (VNEG..GND)
                     +-----> wurgate_shifter (0..VCC to VNEG..GND)
                     |                   |
    CLK o------------+-----> wurgate_pump ----> VNEG = -VCC while ON
```

The ports of each block are given below.

| Block | Ports | Contents |
|---|---|---|
| `wurgate` | IN OUT CTRL EN CLK VCC GND | top level; also holds the ON gate (CTRL and EN) that three blocks share |
| `wurgate_switch` | IN OUT G S | MA and MB, 4000/0.5 um each in 40 fingers, metal 4 wiring estimates |
| `wurgate_clamp` | S G PD VCC GND VNEG | stack, cascoded 1:10 copy, GND diode, VCC and VNEG mirrors, 29 pF compensation |
| `wurgate_driver` | G PD DRV VNEG GND VCC | W 100 cascode in its own p-well, W 5 pull-down, 200 kohm PD bias, two-diode limit |
| `wurgate_shifter` | A Y YB VCC GND VNEG | current injected from VCC into a VNEG-domain mirror, resistor load, buffers |
| `wurgate_tie` | S G ON VCC GND | 1.5 Mohm hold, W 60 pull-up, 1.15 pF coupling with the kick held near 2.7 V, three-diode gate clamp, ON-gated lock, one-shot, 10 pF S reservoir |
| `wurgate_pump` | CLK ON VCC GND VNEG | clock gate, two-phase drive, 200 pF flying capacitor, 120 pF reservoir, park resistors |

## 2. Results

The table below gives the worst figure of each row of the specification over
the corners tt (3.0 V, 27 C), ss_cold (2.0 V, -20 C), ss_hot (2.0 V, 85 C) and
ff_hot (4.2 V, 85 C), with supply-dependent rows at 2.0 V and 4.2 V at every
corner. Every figure is from the transistor schematic, made by
`signoff run signoff/wurgate.toml`; the last column gives the command that
makes that row's figure alone.

| Row | Limit | Worst | Where | Status | Command |
|---|---|---|---|---|---|
| Pulse error into 1 kohm, 0.1 and 9 V, tt | 2 % | 0.43 % | tt | met | `signoff sim signoff/wurgate.toml pulse --corner tt` |
| Pulse error into 1 kohm, 0.1 and 9 V | 2 % | 0.94 % | ff_hot, 4.2 V | met | `signoff sim signoff/wurgate.toml pulse --corner ff_hot` |
| On-resistance at 30 mA, VCC 2.0 V | 10 ohm | 7.30 ohm | ss_hot | met | `signoff sim signoff/wurgate.toml ron --corner ss_hot` |
| VGS, every 5 V device | 5.0 V | 4.78 V | ss_cold, 4.2 V | met | `signoff sim signoff/wurgate.toml stress --corner ss_cold` |
| VGD, every 5 V device | 10.5 V | 8.81 V | ss_cold, 2.0 V | met | `signoff sim signoff/wurgate.toml stress --corner ss_cold` |
| VDS, every 5 V device | 10.5 V | 9.18 V | ss_cold, 4.2 V | met | `signoff sim signoff/wurgate.toml stress --corner ss_cold` |
| VGS, VGD, VDS with mismatch (20 samples each) | 5.0, 10.5, 10.5 V | 4.78, 8.62, 9.10 V | ss_cold and tt, 4.2 V | met | `signoff sim signoff/wurgate.toml clamp --corner ss_cold --samples 20` |
| Wake-up at VIN 0.1 V | 2 us | 0.83 us | ss_hot, 2.0 V | met | `signoff sim signoff/wurgate.toml pulse --corner ss_hot` |
| Turn-off to 10 uA | 1 us | 0.34 us | ss_cold, 2.0 V | met | `signoff sim signoff/wurgate.toml pulse --corner ss_cold` |
| Open-switch leakage, 9 V across | 2 uA | 4.75 uA | ff_hot | missed, out of reach | `signoff sim signoff/wurgate.toml leak --corner ff_hot` |
| Idle VCC current | 100 nA | 9.8 nA | ff_hot | met | `signoff sim signoff/wurgate.toml idle --corner ff_hot` |
| Active VCC current, 3.0 V | 0.6 mA | 0.21 mA | tt | met | `signoff sim signoff/wurgate.toml pulse --corner tt` |
| Clamp settling after power-up, VIN 9 V | 2 us | 1.23 us | ss_hot, 2.0 V | met | `signoff sim signoff/wurgate.toml clamp --corner ss_hot` |
| Clamp loop phase margin | 45 deg | 52.7 deg | ss_cold, 4.2 V | met | `signoff sim signoff/wurgate.toml loop --corner ss_cold` |
| Model against transistors | 10 % | not built | | open | third release |
| On-resistance, tt, 2.0 V (stretch) | 5 ohm | 6.00 ohm | tt | missed | `signoff sim signoff/wurgate.toml ron --corner tt` |
| Wake-up (stretch) | 0.5 us | 0.83 us | ss_hot, 2.0 V | missed | `signoff sim signoff/wurgate.toml pulse --corner ss_hot` |

The project adds the rows below for the wells, the junctions and the two cases
of the second design review.

| Row | Limit | Worst | Where | Status | Command |
|---|---|---|---|---|---|
| Lowest n-well voltage | -0.3 V | -0.07 V | ss_cold, 4.2 V | met | `signoff sim signoff/wurgate.toml stress --corner ss_cold` |
| n+ forward bias to its p-well | 0.3 V | 0.92 V | ss_cold, 2.0 V | missed | `signoff sim signoff/wurgate.toml stress --corner ss_cold` |
| Reverse bias of any junction | 10.5 V | 9.18 V | ss_cold, 4.2 V | met | `signoff sim signoff/wurgate.toml stress --corner ss_cold` |
| Switch error against VIN + 0.5 V through a 100 ns 0.1 to 9 V step, closed | 2 % | 1.16 % | ss_cold, 2.0 V | met | `signoff sim signoff/wurgate.toml pulse --corner ss_cold` |
| VGS at start-up and closed VIN 0.5 to 2 V | 5.0 V | 4.77 V | ss_cold, 4.2 V | met | `signoff sim signoff/wurgate.toml clamp --corner ss_cold` |

The two figures that set the switch width, on-resistance at ss_hot and
leakage at ff_hot, are 7.30 ohm and 4.75 uA at 4 mm per device. The
on-resistance budget (`make budget`) gives 8.7 ohm at ss, 85 C and VSG 1.95 V:
6.5 ohm of channel, 0.6 ohm of drain extension, 0.8 ohm of wiring and 0.8 ohm
from 27 C to 85 C. It puts the leakage at 3.9 uA at 8.5 V, of which 3.65 uA is
drain junction leakage that grows with width alone, so no width meets both rows
with this device (`doc/failures.md`, section 10).

The clamp settles at 3.3 V at tt, 3.8 to 3.9 V at ss_cold and 2.7 to 3.0 V at
ff_hot with VIN at 9 V (`signoff sim signoff/wurgate.toml clamp --corner CORNER`,
figure `vclamp`). With the copy path out of headroom near VIN 1 V the stack alone
holds VSG at 4.39 V at ss_cold, 4.2 V.

Figure 1 shows the on-resistance over the terminal level at 2.0 V and figure 2
the pulses at tt. Both are drawn by `make plots` from the run above.

CI (`bash .ci/run` in a fresh clone with an empty HOME) took 738 s on 8 cores.
Single runs at ss_cold took 51 s of CPU for `pulse`, 46 s for `ron`, 46 s for
`clamp` at 4.2 V and 166 s for `stress` (`ngspice -b run.sp` in each run's
folder under `build/signoff/wurgate/spec`, one at a time).

![On-resistance at 2.0 V](doc/ron_vcc2.png)

![Pulses at tt](doc/pulse_tt.png)

The open rows, with their reasons, are listed in `signoff/pending`. The macro
is not signed off while any of them stands.

## 3. Use

Two commands set up a fresh machine and run the work. The first simulates the
whole macro at typical (the main job); the second runs the tests and the whole
sign-off, and is what `.ci/run` calls.

```
make sim
make test
```

`make bench BENCH=ron CORNER=ss_hot` runs one bench at one corner,
`make budget` prints the on-resistance budget and `make plots` redraws the
figures in `doc/` from the last whole sign-off run.

The project needs `signoff`, the sign-off tool installed on the machine
(`signoff help`), together with ngspice and the SKY130 kit under `$PDK_ROOT`.
`signoff run signoff/wurgate.toml` judges every bench at every corner against
the specification. Only a run whose last line is `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, which CI prints; the design is then not signed off.

## 4. Files

| Path | Contents |
|---|---|
| `spice/` | one subcircuit per block |
| `benches/` | ngspice testbenches: pulse, ron, stress, clamp, loop, leak, idle |
| `wurgate/` | on-resistance budget, raw-file reader, stress measurement, plots |
| `tests/` | tests of the Python code; `tests/cases/` holds their inputs, `tests/faults/` the planted faults |
| `signoff/` | sign-off configuration, the locked limits and the open items |
| `doc/` | design review table, design failures, figures |
