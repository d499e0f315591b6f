# wurgate

wurgate is a self-protected stimulation switch macro for an implantable
neurostimulator on SKY130. It connects a pulse generator (IN) to an electrode
(OUT) at 0.1 to 9 V and up to 30 mA, runs from a 2.0 to 4.2 V battery (VCC)
over -20 to 85 C, draws about 16 nA while idle at 85 C with both terminals
near GND and is fully on within 0.9 us of CTRL.

The switch is two `pfet_g5v0d10v5` devices of 4.4 mm and L 0.6 um in series,
with their sources and n-wells joined at S, so no body diode conducts while it
is open. When CTRL and EN are high, a clocked inverting charge pump makes
VNEG = -VCC and a current-limited, cascoded pull-down drags the gate G toward
VNEG. A stack of three diode-connected PMOS from S to G starts to conduct as
VSG nears 3.5 V; its current is copied through the GND and VCC domains into a
mirror that starves the pull-down, so VSG settles a fixed, untrimmed clamp
voltage below S at any stimulus level. The strong pull-down is on only for a
slew window of about 1 us, which starts once VNEG is a threshold below GND and
the ON shifter has switched, so a power-up with CTRL high is served too. A
hold mirror of 8 to 20 uA then keeps G down, and wherever S is too low for the
copy path the stack absorbs that small current, so little of the stimulus
leaves the IN to OUT path. When
CTRL falls, the shifters release the pull-down, and once the tie's lock has
let go a one-shot fires two pull-ups that lift G to S, and a resistor then holds VGS
at 0 with no static current. The first is capacitively coupled: its kick
takes the coupling capacitor's lower plate into VNEG and is repeated once
after a short gap, so it turns on at any S down to 0.1 V. The second has its
gate pulled three diodes below S by a sink to GND for the whole pulse, so it
stays on while a generator returning around CTRL's fall takes S down, for as
long as the fall lasts and down to about 2 V. Around both edges, while the slew window or the
turn-off runs, an NMOS from VCC holds S near GND, so the charge that the gate
and its compensation capacitor draw from S before the channel forms comes
through a channel and not through the switch's junctions.

The clamp loop, the driver and the level shifter are drawn in Magic from the
kit's generated devices, DRC and LVS clean, and every figure of the macro is
simulated with those three blocks extracted from their layout. A Python model
of the macro takes its parameters from block simulations at each corner and
agrees with the transistors within 4.99 % on on-resistance over VIN at 2.0 V.

The datasheet, [doc/datasheet.md](doc/datasheet.md), gives the block
diagram, the pins, the electrical characteristics over corners, the main
curves, the model, the pacing-train estimates, the use of two switches as a
biphasic H-bridge and the drawn core.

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
        |  hold resistor, 2 pulsed pull-ups  diode stack S to G, |
        |  one-shot, two kicks into VNEG,    copy via GND, VCC   |
        |  ON-gated lock, S floor from VCC   and VNEG mirrors    |
        +------------^------------+                              |
                     |            |          +---------+---------+
   CTRL o--+        ON            G                    | PD
           |--[AND]--+            |                    |
     EN o--+         |     +------+--------------------+-----+
                     |     |  wurgate_driver                 |
                     |     |  GND-gated cascode, slew        |
                     |     |  pull-down, hold mirror         |
                     |     +------^---------------^----------+
                     |            | DRV           | BST (VNEG..GND)
                     +---> wurgate_shifter        |
                     |            | DRV           |
                     +---> wurgate_window --> wurgate_shifter
                     |     (slew window)  WIN --> wurgate_tie (S floor)
    CLK o------------+---> wurgate_pump ----> VNEG = -VCC while ON
```

The ports of each block are given below.

| Block | Ports | Contents |
|---|---|---|
| `wurgate` | IN OUT CTRL EN CLK VCC GND | top level; also holds the ON gate (CTRL and EN) that four blocks share, and the two shifters |
| `wurgate_switch` | IN OUT G S | MA and MB, 4400/0.6 um each in 40 fingers, metal 4 wiring estimates |
| `wurgate_clamp` | S G PD VCC GND VNEG | stack, cascoded 1:10 copy, GND diode, VCC and VNEG mirrors, 29 pF compensation (drawn) |
| `wurgate_driver` | G PD DRV BST VNEG GND VCC | W 100 cascode in its own p-well, GND-gated PMOS keeper, W 5 slew pull-down with 200 kohm PD bias and two-diode limit, hold mirror with a clamped feed (drawn) |
| `wurgate_shifter` | A Y YB VCC GND VNEG | current injected from VCC into a VNEG-domain mirror, resistor load, buffers; one for ON (DRV), one for the slew window (BST) (drawn) |
| `wurgate_window` | ON DRV WIN VCC GND VNEG | armed by ON once DRV stands a threshold above VNEG (NMOS into VNEG from a 2 Mohm load, ratioed reader), 880 kohm and 2.2 pF delay on arming, reset on ON falling, WIN = armed and not delayed |
| `wurgate_tie` | S G ON WIN VCC GND VNEG | 1.5 Mohm hold, W 60 pull-up, 1.15 pF coupling, three-diode gate clamp, ON-gated lock with a Widlar sink, second W 60 pull-up whose gate a Widlar sink to GND (14 to 48 uA) holds three diodes below S for the whole pulse, locked by the same gate, one-shot that fires after the lock's release (0.2 to 0.34 us), kicks again after a 70 to 105 ns gap at 0.36 to 0.58 us and lasts to 0.8 to 1.3 us, kick pulled into VNEG by a latched mirror and set by three VCC diodes and a GND-gated clamp, 10 pF S reservoir, S floor (W 100 NMOS from VCC) during the slew window and the turn-off |
| `wurgate_pump` | CLK ON VCC GND VNEG | run delay of 0.2 to 0.35 us after ON falls, clock gate, two-phase drive, 200 pF flying capacitor, 120 pF reservoir, park resistors |

## 2. Results

The table below gives the worst figure of each row of the specification over
the corners tt (3.0 V, 27 C), ss_cold (2.0 V, -20 C), ss_hot (2.0 V, 85 C) and
ff_hot (4.2 V, 85 C), with supply-dependent rows at 2.0 V and 4.2 V at every
corner, made by `signoff run signoff/wurgate.toml` in the clean-clone CI run
of section 4. "Extracted core" means
the transistor-level macro with the clamp, the driver and both shifters
extracted from their layout (capacitance only) and the switch, tie, pump and
window block from their schematics. The last column gives the command that
makes that row's figure alone.

| Row | Limit | Worst | Where | Status | Source | Command |
|---|---|---|---|---|---|---|
| Pulse error into 1 kohm, 0.1 and 9 V, tt | 2 % | 0.48 % | tt | met | extracted core | `signoff sim signoff/wurgate.toml pulse --corner tt` |
| Pulse error into 1 kohm, 0.1 and 9 V | 2 % | 0.88 % | ss_hot, 2.0 V | met | extracted core | `signoff sim signoff/wurgate.toml pulse --corner ss_hot` |
| On-resistance at 30 mA, VCC 2.0 V | 10 ohm | 8.66 ohm | ss_hot | met | extracted core | `signoff sim signoff/wurgate.toml ron --corner ss_hot` |
| VGS, every 5 V device | 5.0 V | 4.78 V | ss_cold, 4.2 V | met | extracted core | `signoff sim signoff/wurgate.toml stress --corner ss_cold` |
| VGD, every 5 V device | 10.5 V | 9.27 V | ss_cold, 4.2 V | met | extracted core | `signoff sim signoff/wurgate.toml stress --corner ss_cold` |
| VDS, every 5 V device | 10.5 V | 9.32 V | ss_cold, 4.2 V | met | extracted core | `signoff sim signoff/wurgate.toml stress --corner ss_cold` |
| VGS, VGD, VDS with mismatch (20 samples each) | 5.0, 10.5, 10.5 V | 4.78, 8.89, 9.26 V | ss_cold, 4.2 V | met | extracted core | `signoff sim signoff/wurgate.toml clamp --corner ss_cold --samples 20` |
| Wake-up at VIN 0.1 V | 2 us | 0.90 us | ss_hot, 2.0 V | met | extracted core | `signoff sim signoff/wurgate.toml pulse --corner ss_hot` |
| Turn-off to 10 uA | 1 us | 0.46 us | ss_hot, 2.0 V | met | extracted core | `signoff sim signoff/wurgate.toml pulse --corner ss_hot` |
| Open-switch leakage, 9 V across | 2 uA | 2.66 uA | ff_hot | missed, out of reach | extracted core | `signoff sim signoff/wurgate.toml leak --corner ff_hot` |
| Idle VCC current, IN at 0.1 V, OUT to GND through 1 kohm | 100 nA | 16.2 nA | ff_hot, 4.2 V | met | extracted core | `signoff sim signoff/wurgate.toml idle --corner ff_hot` |
| Active VCC current, 3.0 V | 0.6 mA | 0.17 mA | tt | met | extracted core | `signoff sim signoff/wurgate.toml pulse --corner tt` |
| Clamp settling after power-up, VIN 9 V | 2 us | 1.34 us | ss_hot, 2.0 V | met | extracted core | `signoff sim signoff/wurgate.toml clamp --corner ss_hot` |
| Clamp loop phase margin | 45 deg | 64.9 deg | ss_cold, 4.2 V | met | extracted core | `signoff sim signoff/wurgate.toml loop --corner ss_cold` |
| Model against transistors, on-resistance over VIN | 10 % | 4.99 % | ff_hot, 2.0 V | met | model against extracted core | `signoff sim signoff/wurgate.toml model --corner ff_hot` |
| On-resistance, tt, 2.0 V (stretch) | 5 ohm | 7.08 ohm | tt | missed | extracted core | `signoff sim signoff/wurgate.toml ron --corner tt` |
| Wake-up (stretch) | 0.5 us | 0.90 us | ss_hot, 2.0 V | missed | extracted core | `signoff sim signoff/wurgate.toml pulse --corner ss_hot` |

The project adds the rows below for the wells, the junctions, the two cases
of the second plan review, the stimulus current diverted while closed, the
turn-off over mismatch at its worst corner, the turn-off with the generator
returning to its baseline around CTRL's fall and the clamp budget of the plan,
held on the model's clamp voltage. They come from
the same run.

| Row | Limit | Worst | Where | Status | Source | Command |
|---|---|---|---|---|---|---|
| Lowest n-well voltage, `stress` | -0.3 V | -0.020 V | ss_cold, 2.0 V | met | extracted core | `signoff sim signoff/wurgate.toml stress --corner ss_cold` |
| Lowest n-well voltage at closes from VIN 0.1 V, from rest and after 0.3 and 0.8 us pulses, 10 ohm and 1 Mohm generators, and at power-up with CTRL high | -0.3 V | -0.072 V | ss_cold, 2.0 V | met | extracted core | `signoff sim signoff/wurgate.toml close --corner ss_cold` |
| n+ forward bias in the tie, at the same closes and opens | 0.3 V | 0.24 V | ff_hot, 4.2 V | met | extracted core | `signoff sim signoff/wurgate.toml close --corner ff_hot --at vdd=4.2` |
| n+ forward bias to its p-well, outside the pump | 0.3 V | 0.85 V | ss_cold, 2.0 V | missed, out of reach | extracted core | `signoff sim signoff/wurgate.toml stress --corner ss_cold` |
| n+ forward bias in the pump, closes after 1 and 0.3 us, 100 and 200 ns CTRL pulses | 0.3 V | 0.35 V | ss_hot, 2.0 V | missed, out of reach | extracted core | `signoff sim signoff/wurgate.toml pump --corner ss_hot` |
| Reverse bias of any junction | 10.5 V | 9.32 V | ss_cold, 4.2 V | met | extracted core | `signoff sim signoff/wurgate.toml stress --corner ss_cold` |
| Switch error against VIN + 0.5 V through a 100 ns 0.1 to 9 V step, closed | 2 % | 0.93 % | ss_hot, 2.0 V | met | extracted core | `signoff sim signoff/wurgate.toml pulse --corner ss_hot` |
| VGS at start-up and closed VIN 0.5 to 2 V | 5.0 V | 4.78 V | ss_cold, 4.2 V | met | extracted core | `signoff sim signoff/wurgate.toml clamp --corner ss_cold` |
| Stimulus current leaving the IN to OUT path while closed | 50 uA | 41.3 uA | ff_hot, 4.2 V | met | extracted core | `signoff sim signoff/wurgate.toml pulse --corner ff_hot` |
| Turn-off to 10 uA after a close at VIN 9 V, 20 mismatch samples | 1 us | 0.226 us | ff_hot, 4.2 V | met | extracted core | `signoff sim signoff/wurgate.toml turnoff --samples 20` |
| Turn-off to 10 uA, generator falling 9 to 0.1 V in 100 ns, starting 0.8, 0.4 and 0 us before and 0.2 and 0.3 us after CTRL falls | 1 us | 0.85 us | ss_cold, 2.0 V, 0.3 us after | met | extracted core | `signoff sim signoff/wurgate.toml release --corner ss_cold --at vdd=2.0 --at edge=0.3u` |
| Turn-off to 10 uA, generator falling 9 to 4.5 V in 100 ns, 0.2 us after CTRL falls | 1 us | 0.39 us | ss_cold, 2.0 V | met | extracted core | `signoff sim signoff/wurgate.toml release --corner ss_cold --at vdd=2.0 --at edge=0.2u --at vlow=4.5` |
| Turn-off to 10 uA, generator falling 9 to 0.1 V in 3 us from CTRL's fall | 1 us | 0.38 us | ss_cold, 2.0 V | met | extracted core | `signoff sim signoff/wurgate.toml release --corner ss_cold --at vdd=2.0 --at fall=3u --at tstop=5u` |
| Turn-off to 10 uA, generator falling 9 to 0.1 V in 0.7, 1 and 2 us from CTRL's fall | 1 us | 0.47 us | ff_hot, 4.2 V, 0.7 us | met | extracted core | `signoff sim signoff/wurgate.toml release --corner ff_hot --at vdd=4.2 --at fall=0.7u` |
| Turn-off to 10 uA, generator falling 9 to 0.1 V in 1 us, starting 0.3 us before and 0.2 us after CTRL falls | 1 us | 0.39 us | ss_cold, 2.0 V, 0.3 us before | met | extracted core | `signoff sim signoff/wurgate.toml release --corner ss_cold --at vdd=2.0 --at fall=1u --at edge=-0.3u` |
| Turn-off to 10 uA, generator falling 5 to 0.1 V in 1 us from CTRL's fall | 1 us | 0.39 us | ss_cold, 2.0 V | met | extracted core | `signoff sim signoff/wurgate.toml release --corner ss_cold --at vdd=2.0 --at fall=1u --at vin=5` |
| Clamp voltage at VCC 2.0 V, at least | 2.5 V | 2.61 V | ff_hot | met | model | `signoff sim signoff/wurgate.toml model_clamp --corner ff_hot` |
| Clamp voltage at VCC 4.2 V, at most | 4.4 V | 3.87 V | ss_cold | met | model | `signoff sim signoff/wurgate.toml model_clamp --corner ss_cold` |

The drawn core is also judged block by block in `signoff/wurgate_core.toml`,
each block alone on its own bench and extracted netlist. DRC, LVS,
extraction and the rows of the three drawn blocks pass; the configuration
ends in `SIGNOFF OPEN` on the rows of the switch and the pump, which are not
drawn yet (section 4; its rows are in section 9 of the datasheet).

The two figures that set the switch size, on-resistance at ss_hot and
leakage at ff_hot, are 8.66 ohm and 2.66 uA with W 4.4 mm and L 0.6 um per
device. The leakage is gate-induced drain leakage (GIDL) of the blocking
device. `make budget` reads it from that device's operating point at ff,
85 C and 8.6 V from drain to gate: 2.48 uA of GIDL, 3 nA of impact
ionization, 2 nA of subthreshold current and 17 pA of junction leakage. GIDL
in the kit's model is 0.56 nA per um of width at L 0.6, twice that at L 0.5,
and the leakage changes little with process and temperature, from 1.97 uA at
ss and -20 C to 2.66 uA at ff and 85 C (`make leak-temp`), so the leakage row
is out of reach with this device (design failures, section 10). The same
budget gives 10.0 ohm of on-resistance at ss, 85 C and the plan's 1.95 V VSG
floor: 7.7 ohm of channel, 0.55 ohm of drain extension,
0.8 ohm of wiring and 1.0 ohm from 27 C to 85 C. The macro reads less,
because VSG there is about 2.1 V.

The clamp reads 3.29 to 3.40 V at tt, 3.83 to 3.91 V at ss_cold and 2.65 to
2.79 V at ff_hot with VIN at 9 V (`signoff sim signoff/wurgate.toml clamp
--corner CORNER`, figure `vclamp`), and the model 1.1 to 3.9 % less. The
worst gate-source voltage of the macro, 4.78 V, is on the pump's
bottom-plate switch on its first transfers at 4.2 V, not on the switch. The
datasheet gives every figure over the corners, the charge diverted in the
slew window and the charge injected at a close and an open.

The open rows, with their reasons, are listed in `signoff/pending`. The macro
is not signed off while any of them stands.

## 3. Corner crossings

Each block's shortest bench was run once, outside CI, at the crossings that
the specification's ranges allow (`make crossings`, configuration
`crossings/crossings.toml`). The results, with no miss, are in
`doc/crossings.md`.

## 4. CI

CI (`bash .ci/run` in a fresh clone with an empty HOME) runs the tests, draws
the core and runs `signoff run` on both configurations in `signoff/`, the
drawn core's beside the macro's, and prints its time.

The table below gives the time of each run of the macro's benches in one
clean-clone `CI=true bash .ci/run` at commit cf5ae0a, with nothing else
running on the machine, in seconds, read from each run folder's file times.
The sign-off runs eight at once, and each ngspice run is one thread. The
corner columns give the longest run at that corner over both supplies.

| Bench | Runs | tt | ss_cold | ss_hot | ff_hot | Mismatch samples | Total |
|---|---|---|---|---|---|---|---|
| `release` | 104 | 32 | 31 | 30 | 30 | | 2330 |
| `clamp` | 48 | 28 | 28 | 26 | 25 | tt 20 x 32 at most, ss_cold 20 x 35 at most | 1416 |
| `pulse` (1 ns step, trtol 15) | 10 | 154 | 153 | 168 | 151 | | 1362 |
| `stress` | 8 | 91 | 95 | 84 | 82 | | 682 |
| `close` (with the power-up) | 8 | 79 | 89 | 103 | 86 | | 674 |
| `pump` | 8 | 57 | 63 | 60 | 57 | | 452 |
| `turnoff` | 20 | | | | | ff_hot 20 x 25 at most | 419 |
| `model` | 4 | 70 | 76 | 75 | 80 | | 301 |
| `ron` | 4 | 48 | 44 | 47 | 51 | | 190 |
| `model_clamp`, `loop`, `leak`, `idle` | 14 | | | | | | 28 |

That run took 1017 s on 8 cores, over the 15-minute aim. The macro's rows
took 996 s, and the drawn core's configuration, which ran beside the
macro's, 89 s. The runs above add up to 7,854 s. The `release` bench is 104
runs of about 22 s, 48 of them for the returns of 0.7 to 2 us and from 5 V,
about 1,100 s. The rest of the time grew too: on the same machine on the
same day, with the two commits' runs side by side (four at once), `signoff
sim signoff/wurgate.toml pulse --corner ss_hot` took 175 s at commit
a824344, before the second pull-up, and 182 s at cf5ae0a, against a longest `pulse` run of 126 s recorded for commit 9c7c0a7;
so most of the rise in the other benches is the machine's, and how much
cannot be told from these runs. The longest run, 168 s of `pulse`, is under
a third of the 30 minutes that a bench may take, and the longest `stress`
run, 95 s, under a third of its 10. `pulse` runs twice at tt and 3.0 V, once
for the typical function row and once for the active-current row.

With six mismatch samples at the worst corners, outside CI, the stress
figures hold (`signoff sim signoff/wurgate.toml stress --corner ss_cold --at vdd=4.2
--samples 6`: largest gate-source voltage 4.776 to 4.782 V, gate-drain
9.268 to 9.272 V, drain-source 9.320 to 9.323 V), and so do the wake-up and
the turn-off (`signoff sim signoff/wurgate.toml pulse --corner
ss_cold,ss_hot --at vdd=2.0 --samples 6`: wake-up 0.701 to 0.710 us at
ss_cold and 0.892 to 0.908 us at ss_hot, turn-off 0.451 to 0.464 us and
0.455 to 0.466 us). `close` at ss_cold and 2.0 V with six samples gives
`nwell_min` of -0.070 to -0.073 V and the tie's forward bias 0.148 to
0.151 V, on the second pull-up's sink XMVS. `make release` runs the slowest 100 ns return of the generator
over ten samples at ss_cold and ss_hot, 2.0 V (0.406 to 0.870 us), and the
slowest 0.7 to 2 us return, 0.7 us at ff_hot and 4.2 V (0.226 to 0.472 us).

What holds the time is the pump: each clock edge takes about 100 time points
through its gate chain, and every bench runs it while the switch is closed.
`stress` and `clamp` need Gear's method at the default truncation error
there, because a looser one reads the start-up gate spike on the pump's
bottom-plate switch 8 to 35 mV low.

`signoff run signoff/wurgate.toml` ends in `SIGNOFF OPEN` when every run
gives its figures, with the three rows of section 2 that are out of reach, and
`signoff run signoff/wurgate_core.toml` ends in `SIGNOFF OPEN` with the two
rows of the switch and the pump, which are not drawn yet.

## 5. Use

Two commands set up a fresh machine and run the work. The first simulates the
whole macro at typical (the main job); the second runs the tests, draws the
core and runs the whole sign-off, and is what `.ci/run` calls.

```
make sim
make test
```

`make bench BENCH=ron CORNER=ss_hot` runs one bench at one corner,
`make layout` draws the core, `make crossings` runs the corner crossings,
`make budget` prints the on-resistance budget and `make plots` redraws the
figures in `doc/` from the last whole sign-off run. Nine targets run
outside CI: `make pacing` runs the model bench at tt and the model over the pacing
trains of the datasheet, `make pacing-check` simulates one pacing phase in
transistors (about 13 minutes) and compares the model with it,
`make injection` compares the charge of a close after a high pulse,
`make leak-temp` runs the leakage bench at -20, 27 and 85 C for the
datasheet's figure 5, and `make holdup` stops the clock of the closed switch
at every corner and both supplies and reports how long the on-resistance
stays under 10 ohm (configuration `sweeps/holdup.toml`), and
`make pwell-charge` measures the junction charge at the driver's NC node on a
fast falling generator edge at every corner and both supplies
(configuration `sweeps/pwell_charge.toml`). `make turnoff` runs the turn-off
bench with four mismatch samples at every corner, both supplies and VIN 0.1,
4.5 and 9 V (configuration `sweeps/turnoff.toml`, about 20 minutes on eight
cores), `make release` steps the start of the generator's return from 9 V
to 0.1 V in 100 ns every 50 to 200 ns from 0.8 us before to 0.5 us after
CTRL falls, and the return's length from 0.2 to 2 us against its start from
1 us before to 0.4 us after, at every corner and both supplies, runs a 1 us
return at 2.5 and 3.0 V, and runs the slowest case of each kind over ten
mismatch samples (configuration `sweeps/release.toml`, 446 runs, 20 minutes
with `JOBS=8`), and `make edge`
steps IN by 9 V in 10, 30 and 100 ns on the open switch at ss_cold and
ff_hot (configuration `sweeps/edge.toml`).

The project needs `signoff`, the sign-off tool installed on the machine
(`signoff help`), together with ngspice, Magic, netgen, KLayout and the SKY130
kit under `$PDK_ROOT`. `signoff run signoff/wurgate.toml` judges every bench
of the macro at every corner against the specification, and
`signoff run signoff/wurgate_core.toml` judges the drawn core (DRC, LVS,
extraction and the block benches). Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is listed in `signoff/pending`, which CI prints; the design is then not
signed off.

## 6. Files

| Path | Contents |
|---|---|
| `spice/` | one subcircuit per block |
| `layout/` | one Magic Tcl script per drawn block |
| `benches/` | ngspice testbenches: pulse, ron, turnoff, release, stress, clamp, close, pump, loop, leak, idle, edge, core_clamp, core_driver, core_shifter for the drawn blocks, pacing_pulse, injection and holdup; `benches/model/` holds the model's block decks and its transistor sweep |
| `wurgate/` | model and pacing trains, on-resistance budget, raw-file reader, stress measurement, plots, layout pictures |
| `tests/` | tests of the Python code; `tests/cases/` holds their inputs, `tests/faults/` the planted faults |
| `signoff/` | sign-off configurations, the locked limits and the open items |
| `crossings/`, `sweeps/`, `pacing/` | configurations of the corner crossings, the leakage over temperature, the hold-up after clock loss, the turn-off over mismatch, the turn-off with the generator returning, the edges on the open switch, the junction charge per fast fall (with its deck) and the pacing phase, outside CI |
| `doc/` | datasheet, design review table, design failures, corner crossings, figures; `doc/attempts/` holds the records of the rows that are out of reach |
