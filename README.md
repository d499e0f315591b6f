# wurgate

wurgate is a self-protected stimulation switch macro for an implantable
neurostimulator on SKY130. It connects a pulse generator (IN) to an electrode
(OUT) at 0.1 to 9 V and up to 30 mA, runs from a 2.0 to 4.2 V battery (VCC)
over -20 to 85 C, draws about a nanoampere while idle and is fully on within
about 0.6 us of CTRL.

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
| `wurgate_tie` | S G ON VCC GND | 1.5 Mohm hold, W 60 pull-up, 1.15 pF coupling, three-diode gate clamp, lock, one-shot |
| `wurgate_pump` | CLK ON VCC GND VNEG | clock gate, two-phase drive, 200 pF flying capacitor, 120 pF reservoir, park resistors |

## 2. Results

RESULTS_TABLE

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
