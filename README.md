# timbre-duo

timbre-duo is a 16 Gb/s precoded duobinary receiver slice for ASAP7 at 0.7 V. It takes the host's
precoded NRZ from a lossy board channel and delivers decisions as 16-bit words at 1 GHz. The channel
and one CTLE stage shape the pulse towards 1 + z^-1, so the slicers see three levels and a middle
level decodes as a one. No DFE is used. Four quarter-rate phases from two 64-step interpolators
sample where the first post-cursor equals the main cursor, h(1) = h(0), with three StrongARM slicers
for each phase.

```
 pad p/n - rx_term - rx_ctle -+- 4 phases x (hi, lo, err) rx_slicer - rx_deser - 48 b @ 1 GHz - logic
                              |                 ^ clk 0/90/180/270           ^ ck_aon, clk_1g
 bench I/Q 4 GHz - rx_pi (I), rx_pi (Q) - rx_clkbuf (I), rx_clkbuf (Q) ------+
 bench iref - rx_bias - tail and DAC currents
```

The leaf blocks are xschem schematics in `xschem/`, and `spice/rx_slice.sp` places them with the
wire loads between them. Block ports, levels and code maps are in Block interfaces, and what failed on the way is in
Design failures (both under `doc/`).

## Results

The lane bench of `signoff/rx.toml` runs the whole transistor lane at the three corners. At each
corner its block runs choose the codes, and then 310 precoded PRBS7 symbols go from the bench
transmitter through the channel and pads into the whole deck, and the decoded bits are compared
with those sent. The figures below are from `python3 -m lane run --corner X` (the same command as
`make lane CORNER=X` and as the sign-off bench), on the schematic. About 270 bits are too few to
say anything of a low error rate, and ngspice's devices add no noise in a transient.

| lane figure, schematic | tt | ss | ff |
|---|---|---|---|
| bit errors | 0 | 0 | 0 |
| bits compared after an 8-bit preamble and two settle words | 272 | 272 | 272 |
| smaller sub-eye height at the slicer input, locked phase | 108.6 mV | 118.2 mV | 97.0 mV |
| sub-eye width | 0.733 UI | 0.640 UI | 0.721 UI |
| receiver supply energy, clock buffers included | 0.237 pJ/bit | 0.194 pJ/bit | 0.310 pJ/bit |
| codes: CTLE, interpolator, hi and lo thresholds | 5, 0, 42, 170 | 7, 9, 33, 161 | 6, 5, 54, 185 |
| ngspice CPU time: block runs, whole deck | 6.2, 25.9 min | 5.0, 26.0 min | 8.4, 33.0 min |

The codes come from block runs, which stand in for training until the logic and the model exist.
The error slicers sit at code 0. The fast corner's decks run with a 2.0 ps largest time step and
the others with 2.5 ps (Design failures, section Fast-corner time step). At the slow corner the
best CTLE code is 7, the end of the range, which is still open. The interpolator meets a lock point
once a quadrant, and the lowest of those codes is taken.

The sampling instants come from a vernier in which the slicer input toggles once a UI. It catches
the zero crossing 0.3 to 1.8 ps earlier than the isolated steps of the bisection used before, and
at the typical corner that moves phase 0's instant 1.1 ps earlier and the sub-eye height from
116.1 to 108.6 mV, because the smaller sub-eye falls by about 6.5 mV a picosecond there. The CPU
times above were taken while other simulations loaded the machine (load about 12 on 8 cores),
when the bisection-based lane took 14.9 and 29.3 CPU minutes at the typical corner.

![Slicer input eye, schematic lane at the typical corner](doc/lane_eye_tt.png)

The block testbenches give these figures, all on the schematic with the 0.15 fF local wire loads.

| figure | tt | ss | ff | source and run |
|---|---|---|---|---|
| channel insertion loss at 8 GHz, without and with pin capacitance | 16.00 / 16.68 dB | | | channel model, `python3 -m lane.channel` |
| channel pulse against the FFT of S21, largest difference | 0.77 % of peak | | | channel model, `python3 -m lane.channel` |
| CTLE code chosen by the lane, outer level D | 5, 157.8 mV | 7, 191.8 mV | 6, 138.4 mV | schematic, `python3 -m lane run --corner X` (block runs) |
| CTLE output common mode at code 4 | 0.447 V | 0.429 V | 0.465 V | schematic, `python3 -m benches.ctle --corner X` |
| CTLE and termination tap power | 2.06 mW | 1.52 mW | 2.88 mW | schematic, `python3 -m benches.ctle --corner X` |
| CTLE integrated output noise, code 4 | 1.00 mV rms | | | schematic, `python3 -m benches.ctle --corner tt` |
| interpolator monotonic over 64 codes | yes | yes | yes | schematic, bench `pi` of `signoff/rx.toml` |
| interpolator largest step | 5.94 ps | 5.55 ps | 5.55 ps | schematic, bench `pi` |
| interpolator INL, best-fit line | 3.60 ps | 3.14 ps | 5.39 ps | schematic, bench `pi` |
| interpolator power, one instance with bias | 0.50 mW | 0.45 mW | 0.55 mW | schematic, bench `pi` |
| clk_1g edges out of step after a jump from code 32 to 0 | 1, regular 0.81 ns after the jump | | | schematic, `python3 -m benches.pi --reset-jump --corner tt` |
| clock buffer four-phase spacing error (buffers only) | 0.003 ps | 0.012 ps | 0.007 ps | schematic, `python3 -m benches.clkbuf --corner X` |
| ck_aon behind ck | 1.17 ps | 1.37 ps | 1.02 ps | schematic, `python3 -m benches.clkbuf --corner X` |
| both clock buffers, power | 0.34 mW | 0.30 mW | 0.40 mW | schematic, `python3 -m benches.clkbuf --corner X` |
| aperture after the slicer clock edge, four phases | 17.0 to 17.5 ps | 22.6 to 22.9 ps | 13.5 to 13.7 ps | schematic, `python3 -m lane run --corner X` (chain runs) |
| slicer DAC largest step, range | 2.49 mV, +-267.7 mV | misses | range -179.0 to +185.4 mV, misses | schematic, `python3 -m benches.slicer --corner X` |
| slicer clock to output at 22 mV and 1 mV overdrive | 46.6 ps, 56.1 ps | | | schematic, `python3 -m benches.slicer --corner tt` |
| slicer power at 4 GHz with its DAC | 27.9 uW | | | schematic, `python3 -m benches.slicer --corner tt` |
| deserialiser word errors over 15 words | 0 | | | schematic, `python3 -m benches.deser --corner tt` |
| word change after clk_1g falls | 24.7 to 26.2 ps | | | schematic, `python3 -m benches.deser --corner tt` |
| retiming slack at 1 mV overdrive, phases 0 to 3 | | 206, 142, 71, 134 ps | | schematic, `python3 -m benches.deser --slicers --corner ss` |
| deserialiser power | 0.26 mW | | | schematic, `python3 -m benches.deser --corner tt` |

The block powers at the typical corner add up to 3.99 mW, or 0.25 pJ/bit at 16 Gb/s, close to the
lane's own 0.237 pJ/bit. That sum comes from separate testbenches and stands in for no row.

The threshold DAC does not yet track the input pair's gm. In the lane's own DAC runs codes 32 and
64 give 93.4 and 196.9 mV at the slow corner, about 3 mV a code. At the fast corner the slicer bench
measures -179.0 and +185.4 mV at full scale, short of +-260 mV, and then stops, because its
capacitance run finds no operating point there.

## Use

The project needs ngspice, xschem, the ASAP7 kit under `$PDK_ROOT` and the `signoff` command, which
judges every figure against the specification. Only a run whose last line reads `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

| command | what it does |
|---|---|
| `make lane CORNER=tt` | netlists the schematics, runs the lane at one corner and prints its table |
| `python3 -m lane blocks --corner tt` | the lane's block runs alone, kept in `build/run/lane/tt/blocks.json` |
| `python3 -m lane deck --corner tt --ctle 5 --pi 0 --hi 42 --lo 170 --err 0` | the whole deck on given codes, timed by that corner's last block runs |
| `make test` | netlists the schematics and runs the unit tests |
| `signoff run signoff/rx.toml` | the whole sign-off, as CI runs it after the tests |

Until the logic and its model exist, the lane chooses its codes from block simulations in place of
training: the CTLE code with the widest worst-case sub-eye on the pulse response, the interpolator
code that puts phase 0 where h(1) = h(0), and slicer thresholds at +D/2, -D/2 and the middle level
from the measured DAC table. The deck action reruns the whole deck on other codes, such as those
the logic finds. Each threshold takes one code for all four phases or four codes, and `--codes`
reads them from a JSON file with the keys of a run's `lane.json` (ctle_code, pi_code, thr_hi, thr_lo,
thr_err) instead. Without block runs of that corner in its folder, the deck action runs them first.

Sign-off runs the corners side by side. The lane bench takes 31 to 41 CPU minutes a corner (table
above), and the interpolator bench 8 CPU minutes for the three corners together. The lane's block
runs take 5.0 to 6.2 CPU minutes a corner at the typical and slow corners: eight CTLE pulse runs
of 0.65 ns on a channel whose ideal line is cut to 0.15 ns, two threshold search stages, one
interpolator run over codes 0 to 16, whose other codes follow by symmetry, and a coarse and a fine
aperture run. At the fast corner they take 8.4, because those decks run with a 2.0 ps step and one
threshold stage stalled there and ran again at 1 ps (Design failures, section Fast-corner threshold
search at the lane's step). The unit tests take seconds. The whole of `.ci/run` took 124 CPU
minutes and 38 minutes of wall time on a clean clone with 8 cores, measured with `/usr/bin/time`,
when the lane bench took 37 to 43 CPU minutes a corner, and it has not been measured since. Runs
outside CI: the interpolator boundary run
(`python3 -m benches.pi --boundaries --corner tt`) takes 22 CPU minutes, the jump from code 32 to 0
(`python3 -m benches.pi --reset-jump --corner tt`) 8.4, and the clock buffer bench
(`python3 -m benches.clkbuf --corner X`) under one.
