Design failures
===============

Each entry is a design that did not work on the way, with its cause and the fix.

Channel ladder impedance
------------------------

The whole 16 dB was first put into a short ladder (24 cells of 3 ps). The skin-effect cells added
inductance and the dielectric branches added capacitance that were large against the cell's own,
so the ladder sat at 36 to 40 ohm from 1 to 32 GHz and S21 rippled. Each cell's own L and C are now
trimmed so that the cell is 50 ohm at 8 GHz with its loss branches in place, which needs about
160 ps of delay in the ladder (32 cells of 5 ps). The ladder is now 49.7 to 52 ohm from 1 to 32 GHz.
The first trim subtracted the cell's own L and C together with the branches and left both
negative; the trim is now computed from the loss branches alone.

Coupling capacitor charged to the first bit
-------------------------------------------

A PWL source that started at the level of its first bit charged the 100 nF board coupling
capacitors to that level. With a 10 us time constant this left half the differential swing as an
offset on the received data for the whole run. Data sources now start at the midpoint, and the
pulse source starts at its settled low level.

Clock buffer operating point
----------------------------

Every stage of ``rx_clkbuf`` rests at its trip point, so ngspice needs gmin stepping to find the
operating point. Gmin stepping then failed on load stand-ins whose drain, source and bulk were
tied together, and on a gate-only dummy inside the block. Every stand-in and dummy is now a
working circuit, and the block bench starts from a 200 ps supply ramp.

Clock buffer duty settling
--------------------------

The first self-bias of 100 kohm with 50 fF had a 5 ns time constant, and the duty cycle was
still 52 % after 4 ns. 50 kohm with 20 fF settles in about 2 ns and keeps the input near 3 fF.

Relative run folder
-------------------

A relative run folder gave ngspice a relative start-up folder, but ngspice runs inside the run
folder, so the device model never loaded ("Unknown model type bsimcmg_va"). Run folders are now
made absolute before ngspice starts.

CTLE peaking capped by its code switches
----------------------------------------

The first cut's 16-fin capacitor switches had about 330 ohm on (an lvt fin is about 5.3 kohm at
0.7 V of gate drive), which capped the peaking at 3.7 dB. The switches were resized to about
100 ohm for each unit capacitor, so Ron C is near 8 ps.

CTLE tails shunting the degeneration
------------------------------------

The tails ran at 0.12 V drain-source, where their output resistance shunted the degeneration and
gave -3.9 dB of DC gain instead of about -7 dB. The termination tap was raised to 0.6 V and the
tails run at lower current density.

Coupling capacitors twice in the CTLE testbench
-----------------------------------------------

The CTLE testbench first added its own 10 nF coupling capacitors in series with the channel
model's 100 nF, which left a floating node and a NaN operating point. The channel model holds the
coupling and pin capacitors, so testbenches add none.

Noise analysis input
--------------------

``.noise`` aborts unless its input source has an AC value, and dividing by ``frequency`` in an AC
analysis makes a complex vector that breaks ``wrdata`` columns, so ``real(frequency)`` is used.

Long port lists lost by the netlister
-------------------------------------

xschem wraps a long ``.subckt`` line onto ``+`` continuation lines, and the netlister read ports
from the first line only, so it failed on ``rx_bias`` with "a leaf needs a vss port". The
netlister now joins continuation lines before it reads the ports.

Interpolator clock inputs off bias at start
-------------------------------------------

Bench clocks that started at static levels left the AC-coupled inputs of ``rx_clkbuf`` off bias,
which gave a 3.8 ps difference between codes 0 and 32 that lasted nanoseconds. Every clock line
now starts at its common mode and begins toggling after the operating point.

Interpolator phase curve with one pole
--------------------------------------

A single RC pole at the mixing node gave a strongly S-shaped phase curve, with 14 ps steps and
10 ps of INL. Unit weights can't correct it at mid-quadrant, because codes 8 and 24 share a
thermometer state. Two poles, near 70 ps and 25 ps, fixed it.

Interpolator unit gate drive
----------------------------

A 1-fin lvt PMOS passing the 0.36 V mirror voltage to the unit gates settled too slowly, and a
code still drifted by 0.4 ps after two periods. A 2-fin slvt PMOS fixed it.

Interpolator weights fitted at one corner
-----------------------------------------

Unit weights fitted at the typical corner alone gave a 7.6 ps largest step at the fast corner,
where the passive spread shortens the poles by 28 %. Fitting the weights on all three corners
together brought it to 5.55 ps.

Deserialiser on the kit's flip-flops
------------------------------------

The first ``rx_deser`` used 98 of the kit's flip-flops. The kit's cell netlists are extracted
layouts, about 48,000 nodes for the block, and their operating point failed with ngspice's default
solver. Even with the kit's unextracted cells the block took 2.2 CPU minutes for each simulated
nanosecond, far beyond what a 22 ns lane can afford, and a 5 ps or 2 ps largest time step stopped
with "timestep too small". The block now uses its own flip-flops, and the word register is clocked
by ``clk_1g`` itself instead of through load-enable multiplexers.

Waveform memory
---------------

Without ``save``, ngspice kept every node of the deserialiser testbench and grew to 2.9 GB.
Testbenches save only the vectors they write out.

Threshold DAC switched during evaluation
----------------------------------------

A DAC current switched on only while the slicer evaluates failed two ways. Currents of 0.25 to
0.8 uA could not pull their internal nodes down within the roughly 10 ps of integration, and the
steering gates that replaced them coupled about 9 mV onto one integration node, which dummies did
not cancel. The DAC now runs a continuous current with static steering.

Slicer offset and hysteresis at code 0
--------------------------------------

A sign bus shared between the two integration nodes loaded the selected node even at code 0 and
gave more than 22 mV of offset. Magnitude switches on both nodes, ahead of the sign switches,
fixed it. A NAND SR latch straight on the StrongARM outputs gave 28 mV of hysteresis. Inverters in
front of a NOR latch brought it to about 1 mV. A shared tail with lvt cross-coupled NMOS compressed
the top codes to 3.6 mV a code against 1.9 mV at the bottom. Split tails and rvt cross-coupled NMOS
made the curve more even.

Threshold DAC at the slow corner
--------------------------------

The DAC unit current is a plain mirror of the 10 uA reference, not a replica of the slicer tail,
so it does not follow the input pair's gm. At the slow corner's 0.40 V common mode and 125 C the
thresholds at code 64 lie between 67 and 200 mV and beyond 600 mV at full scale, far from the
2.5 mV step. This is still open: the reference must be taken from a device that copies the input
pair at the input common mode.

Slicer settling after the operating point
-----------------------------------------

After the operating point, the DAC branches of the unused sign take a few cycles to settle, and
the first decisions moved by several millivolts. Slicer testbenches drop the first three cycles.

Vector lists in wrdata
----------------------

``wrdata out.txt -i(a) -i(b)`` is read as one arithmetic expression and writes a single column,
and a vector name with brackets, such as ``v(err[0])``, is refused as bad syntax. Testbenches
write plain vectors on nets without brackets.

Deserialiser flip-flops without keepers
---------------------------------------

The first own flip-flop was a plain true single-phase-clock core, whose output floats while it
holds. The operating point of the whole block failed after 7.5 CPU minutes ("Transient op failed,
timestep too small"); a chain of 5 flip-flops converged and a chain of 20 did not. A weak keeper and
a static output inverter on every flip-flop fixed it, at four transistors a flip-flop.

clk_1g too close to the history's next edge
-------------------------------------------

With the divider on the buffered falling ck_aon edge and a two-stage buffer, clk_1g fell 105 ps
after ck_aon's fall and only 48 ps before the next rising edge, when the history changes. The
divider is now clocked one inverter earlier and clk_1g has a four-stage tapered buffer, so it falls
157 ps after one rising edge and 91 ps before the next.

Supply node named like the parameter vdd
----------------------------------------

The first lane deck fed rx_slice from a node named ``vdd``, the same name as the corner's supply
parameter. On the long rx_slice instance line ngspice's parameter pass rewrote the later ``vdd``
nodes as ``{vdd}``, so the slice inside was left unpowered and every internal node sat at 0 V,
with the simulation running on. The bench supply node is now ``supply``, and rx_slice's own supply
net is ``vdd_slice``. A run that reads no clock edge on clk_1g fails, so such a deck can't pass.

Whole-deck operating point
--------------------------

With the supply fixed, the whole lane deck still found no operating point at the typical corner
with either solver ("Transient op failed, timestep too small"), although the front end, the clock
chain and the deserialiser each converged alone. Without the deserialiser, or with its clock pin
held low, the deck converged. ``rx_clkbuf`` is AC coupled and self-biased, so at DC ``ck_aon``
rests at the buffer's trip point, 0.31 V, 40 mV below the deserialiser's clock threshold, and
there the deserialiser alone fails in the same way. With its clock at 0 V it converges in 11 s.
The lane deck now holds ``ck_aon`` at 0 V for the operating point only (``.ic`` without ``uic``),
and ngspice releases it at t = 0, 50 ps before the first clock edge. The operating point then
converges by gmin stepping in 31 to 45 s with KLU, at 6.4 mA, with ``vcm`` at 0.600 V and the CTLE
output at 0.447 V, and ``clk_1g`` toggles from 0.55 ns with a 1.00 ns period.

At the slow corner this was not enough. The rest of the lane converged only by gmin stepping and
the deserialiser only by source stepping, so the whole deck failed, with singular-matrix warnings
on the flip-flops' internal nodes. Every flip-flop's keeper node and every slicer's SR latch is
bistable at DC, so the lane deck now gives the whole slice a power-up state: ``.ic`` (without
``uic``) on each flip-flop's keeper node, on each slicer latch and on ``ck_aon``, released at
t = 0, with the first words dropped. The slow corner's operating point then converges by dynamic
gmin stepping in about 13 s, and the typical corner's figures did not move.

Fast-corner slicer row
----------------------

At the fast corner (-40 C) the twelve idle slicers on the CTLE output found no operating point
(NaN on every node). A 10 Gohm path from every node to ground (``.option rshunt=1e10``, 70 pA at
the supply) lets the operating point converge, and the decks that hold the slicer row carry it.

Fast-corner time step
---------------------

At the fast corner the lane's transient stopped at 86 ps with "timestep too small", naming iref,
which is only the first free node in ngspice's numbering. Halving the deck put the fault in the
slicers behind the clock path: one slicer behind the I interpolator and buffer stopped at the same
instant. There the first Newton try past a slicer clock edge sent the split tails from 0.32 V to
-0.7 V and then +3 V as the tail devices turned on, until BSIM-CMG returned NaN, and ngspice
restarted those devices from the NaN at every smaller step. The tails have only their 0.15 fF of
wire to ground, because the fin devices carry no junction area. Solver options (rshunt, gmin,
tolerances, iteration limits, KLU or not) changed nothing, and gear only moved the stop. Tail
capacitors of 0.5 fF cured it but raised the typical DAC step from 2.49 to 2.92 mV, so they were
not kept, and the lane decks run the fast process with a 2.0 ps largest step instead of 2.5 ps.
With a 2.4 ps step the unloaded dummy of the ck_aon driver in ``rx_clkbuf`` stopped the run the
same way at 1.11 ns. It now carries 8 fF, the ck_aon wire's own load.

Fast-corner threshold search at the lane's step
-----------------------------------------------

The lane's threshold search runs the slicer bench's deck at the lane's largest step instead of
1 ps. At the fast corner the second stage stopped at 1.91 ns with "timestep too small" on the
enable node at 2.0 ps, while the first stage had run. A stage that stops this way now runs again
at the bench's own 1 ps step (``python3 -m lane run --corner ff``).
