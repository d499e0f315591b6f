# Pump n+ forward bias, attempt 3: slower transfer late copy

RUN as in attempt 2, with two changes. The three narrow inverters of the
transfer phase's late copy (XN30 to XP32) are drawn at L 1 um instead of
0.5 um, so that XBOTN and XASTN are on before XTOPL pulls the top plate down.
At L 0.5 um the late copy was under 1 ns and the two windows opened together.
The pull-up of RUN's capacitor, XP47, is W 16 instead of W 2, because at
ss_hot and VCC 2.0 V RUN rose 45 ns after ON and the pump started one phase
late. Before the late copy, XASTN was widened from W 200 to W 300, which left
the first transfer at 0.356 V (ff_hot, 4.2 V) and 0.332 V (tt, 4.2 V), so it
was not kept. This is the pump as it stands.

| Corner | VCC | Before | Attempt 3 | Worst device, time |
|---|---|---|---|---|
| ss_cold | 2.0 V | 0.381 V | 0.184 V | XN32, 3.11 us |
| tt | 2.0 V | 0.356 V | 0.177 V | XN32, 1.11 us |
| ss_hot | 2.0 V | 0.308 V | 0.347 V | XNEGA, 0.208 us |
| ff_hot | 2.0 V | 0.283 V | 0.147 V | XBOTN, 0.168 us |
| ss_cold | 4.2 V | 0.563 V | 0.242 V | XBOTN, 0.156 us |
| tt | 4.2 V | 0.513 V | 0.250 V | XBOTN, 0.156 us |
| ss_hot | 4.2 V | 0.438 V | 0.296 V | XNEGA, 0.205 us |
| ff_hot | 4.2 V | 0.452 V | 0.258 V | XBOTN, 0.157 us |

Command: `signoff sim signoff/wurgate.toml pump --corner ss_cold,tt --at
vdd=2.0 --samples 0`, and the same for the other three pairs of corner
groups and supplies. The figures before are those of the same bench on the
pump of the previous release.

The row is met at seven of the eight points and missed at ss_hot and VCC
2.0 V, where `neg_gate` ends the first transfer from rest 0.35 V below VNEG
(0.30 V before). XBOTN at the first transfer reads 0.24 to 0.26 V where it
sets the figure.
The last transfer of a burst cut short by RUN does not set the figure at any
point of this bench. It did at ss_hot and ff_hot, 4.2 V, in attempt 2, and at
ss_cold, 4.2 V, with XP47 still at W 2 (0.465 V), and the case remains
(analysis, section 3).
