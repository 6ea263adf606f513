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
wire loads between them. Block ports, levels and code maps are in `doc/interfaces.rst`.

## Results

RESULTS_TABLE

## Use

The project needs ngspice, xschem, the ASAP7 kit under `$PDK_ROOT` and the `signoff` command, which
judges every figure against the specification. Only a run whose last line reads `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

| command | what it does |
|---|---|
| `make lane CORNER=tt` | netlists the schematics, runs the lane at one corner and prints its table |
| `make test` | netlists the schematics and runs the unit tests |
| `signoff run signoff/rx.toml` | the whole sign-off, as CI runs it after the tests |

Until the logic and its model exist, the lane chooses its codes from block simulations in place of
training: the CTLE code with the widest worst-case sub-eye on the pulse response, the interpolator
code that puts phase 0 where h(1) = h(0), and slicer thresholds at +D/2, -D/2 and the middle level
from the measured DAC step.
