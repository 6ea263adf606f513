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

On the corrected pulses of Model and transistor agreement, attempt 4, the fast corner trained on
interpolator code 52 with CTLE code 7 on the earlier logic and code 6 on the present one, and both
whole decks stopped at 93 ps at the 2.0 ps step, with "timestep too small" naming iref (``python3 -m
lane run --corner ff``). Holding the four slicer clocks low for the operating point did not change
that. The same deck with a 1.8 ps step ran past the first 0.6 ns. Where the whole deck stops so, the
lane now runs it once more at 0.9 of its largest step, and the step is recorded with the figures.
The failed try ends within the first clock cycles, after the deck's operating point. Both retries at
1.8 ps ran to the end with no bit error, and the whole deck took 26.1 CPU minutes with both tries on
the present logic and 32.1 on the earlier one, against 26.9 minutes in the last CI run at 2.0 ps.
The retry is a workaround in the testbench, not a fix in the circuit. The node that stops the step
carries no junction capacitance, because the device symbols give no junction area (open item
junction_areas), and the mend belongs there.

The device symbols now give every transistor its junction areas and perimeters (Block interfaces,
section Junction areas), and the fast corner's whole deck runs through at a 2.5 ps largest step.
The trials below ran the deck action on the codes of the last CI run (CTLE 6, interpolator 52 at
ff, CTLE 5, interpolator 29 at tt) with block runs of the same corner with junction areas
(``python3 -m benches.lane deck --corner X --codes lane.json --step S``), on the schematic.

======  ======  ====================================  ===========  ===========  ======  =======  ========  ============
corner  step    outcome                               ngspice CPU  time points  errors  height   width     energy
======  ======  ====================================  ===========  ===========  ======  =======  ========  ============
ff      2.5 ps  ran through                           22.1 min     10,794       2/263   53.0 mV  0.721 UI  0.328 pJ/bit
ff      3.5 ps  stopped at 11.96 ns, retry 11.09 ns   24.0 min     5,316
ff      5 ps    stopped at 0.198 ns, retry 0.346 ns   1.5 min      64
tt      3.5 ps  ran through                           20.8 min     8,840        0/266   80.5 mV  0.730 UI  0.253 pJ/bit
tt      5 ps    ran through                           19.4 min     7,206        0/266   81.8 mV  0.727 UI  0.253 pJ/bit
======  ======  ====================================  ===========  ===========  ======  =======  ========  ============

The CPU time of a stopped deck includes its retry at 0.9 of the step, and its time points are
those of the first try.

Every stop named iref and came 10 to 33 ps after the slicers of phase 0 or 2 began to evaluate,
while their tails fell from 0.47 to 0.03 V, so the first Newton try of the next step still throws
those slicers off as before. The singular-matrix warnings just before each stop named a different
internal node each time. A single added capacitor does not locate the fault, because 0.5 fF more on
the tails of any one slicer, even an error slicer of phase 3 that is idle at that instant, moved the
stop past 0.25 ns. Over the first 2 ns of the 5 ps deck, 0.5 fF more on both tails of all twelve
slicers gave no stop, while the same on their integration nodes (x1, x2) stopped at 0.59 ns and the
deck as it is at 0.198 ns. The tails remain the node that limits the step. The junction areas put
0.22 fF on each tail at zero bias (the source of a 4-fin input device and the drain of an 8-fin tail
switch) beside its 0.15 fF of wire, which is enough for 2.5 ps at the fast corner but not for 3.5 ps.

The step of the typical deck can grow to 5 ps, but that only wins back what the junction areas cost,
and it costs accuracy. On the same machine the typical deck without junction areas, on the last CI
run's codes and block runs, gave that run's figures to the digit in 20.8 CPU minutes (the deck
action on the netlists from before the change). With junction areas a time point costs about a
quarter more, 0.148 against 0.116 CPU s at 2.5 ps, so the whole typical lane on its own training
(``python3 -m benches.lane run --corner tt --step S``) took 26.7 CPU minutes in its deck at 2.5 ps and 20.2
at 5 ps. At 5 ps the sub-eye height came out 3.3 mV and the sampling margin 3.1 mV below those at
2.5 ps.

The last CI run's codes no longer suit the circuit, which is why the fast deck above made two errors
and both sub-eye heights fell. Junction areas delay the four slicer clocks by 6 to 8 ps, move the
aperture 3 ps later and bring threshold codes 32 to 96 down by 3 to 9 % (``python3 -m benches.lane blocks
--corner X``). In the slicer testbench at tt (``python3 -m benches.slicer --corner tt``) the clock
to output grew from 49.4 to 62.7 ps at 22 mV and from 58.6 to 74.2 ps at 1 mV, and the power from
32.7 to 40.0 uW. The whole lane on its own training is compared with the last CI run below, all on
the schematic.

=================================================  ====================  ====================  ====================
lane figure, lane run at tt                        last CI run, 2.5 ps   areas, 2.5 ps         areas, 5 ps
=================================================  ====================  ====================  ====================
bit errors, bits compared                          0, 266                0, 267                0, 267
smaller sub-eye height, locked phase               110.1 mV              105.7 mV              102.4 mV
sub-eye width                                      0.733 UI              0.732 UI              0.727 UI
receiver supply energy                             0.244 pJ/bit          0.254 pJ/bit          0.254 pJ/bit
codes: CTLE, interpolator                          5, 29                 5, 43                 5, 43
hi, lo and err thresholds, phases 0 to 3           34 35 33 34,          37 37 36 35,          37 37 36 35,
                                                   162 162 164 163,      164 165 165 166,      164 165 165 166,
                                                   2 0 130 1             0 2 129 131           0 2 129 131
sub-eye height at phase 0, model and transistors   108.2, 110.1 mV       103.5, 105.7 mV       103.5, 102.4 mV
sampling margin, model and transistors             48.0, 50.5 mV         41.4, 45.0 mV         41.4, 41.9 mV
height and margin agreement                        1.7, 4.8 %            2.0, 8.0 %            1.1, 1.2 %
slicer input against superposed pulses, rms        16.9, 4.4 mV          16.9, 4.4 mV          17.2, 4.7 mV
ngspice CPU time: block runs, whole deck           8.1, 23.9 min         7.3, 26.7 min         7.2, 20.2 min
time points of the whole deck                      10,796                10,796                7,377
=================================================  ====================  ====================  ====================

At the fast corner the whole lane with junction areas (``python3 -m benches.lane run --corner ff --step
2.5``) ran through on its first try, and it trained on CTLE code 5 where the last CI run took 6. Its margin agreement of 16.7 % lies within
the 20 % row but well above the 2.3 % of that run. On the same machine the fast deck without
junction areas, on that run's codes and block runs, again stopped at 93 ps at 2.0 ps, ran through
at 1.8 ps with that run's figures and took 32.3 CPU minutes for both tries, against 21.9 with the
areas at 2.5 ps.

=================================================  ============================  ====================
lane figure, lane run at ff                        last CI run, 2.0 and 1.8 ps   areas, 2.5 ps
=================================================  ============================  ====================
bit errors, bits compared                          0, 263                        0, 263
smaller sub-eye height, locked phase               87.4 mV                       86.5 mV
sub-eye width                                      0.722 UI                      0.759 UI
receiver supply energy                             0.317 pJ/bit                  0.326 pJ/bit
codes: CTLE, interpolator                          6, 52                         5, 50
hi, lo and err thresholds, phases 0 to 3           30 29 29 31,                  31 31 31 31,
                                                   158 159 159 158,              159 159 159 160,
                                                   1 130 0 2                     0 0 129 1
sub-eye height at phase 0, model and transistors   89.0, 87.4 mV                 93.9, 86.5 mV
sampling margin, model and transistors             39.7, 38.8 mV                 45.2, 38.8 mV
height and margin agreement                        1.8, 2.3 %                    8.5, 16.7 %
slicer input against superposed pulses, rms        14.1, 3.8 mV                  12.4, 3.6 mV
ngspice CPU time: block runs, whole deck           8.8, 33.7 min                 8.3, 21.9 min
time points of the whole deck                      13,999                        10,794
=================================================  ============================  ====================

Stale flags at a sequencer state change
---------------------------------------

The sequencer read the lock flag and the replica's synchronised flag in the first cycle of a new
state, before that state's clear pulse had reached the lock detector and the replica. From the
second CTLE code on, training therefore left the lock state and the synchronisation state at once
on the flags of the previous code. The sequencer now ignores these flags, and the full-scale flag
of the thresholds, for the first two cycles of a state. It was found in a Verilator run of the
logic against a throw-away behavioural three-level channel, which is not part of the project.

Model noise generator held still
--------------------------------

The model's Gaussian generator took its state as an ``inout`` argument naming a module variable,
and Verilator did not write the state back. Every call returned the same value, so the noise
became a 13 mV offset and the random jitter a 5.4 ps shift, and the logic's thresholds and lock
point followed them. The generator now passes the state by value and returns it. The fault showed
as every trained threshold 12 to 13 mV high (``python3 -m model logic``).

Model figures moved with power-up values
----------------------------------------

The model bench held ``rst_n`` low from time 0, so the asynchronous resets of the ``clk_500``
flip-flops saw no edge and kept Verilator's power-up values until ``clk_500`` ran, and the noise and
jitter generators advanced once per draw, so samples taken during reset shifted every later draw.
With random power-up values two Verilator seeds gave different trainings and one counted a code
step of 22 at reset release. The bench now lowers ``rst_n`` after time 0, each draw is a hash of the
seed and its own index, and the power-up values are pinned to zero. Runs of ``model_bench`` with
``+verilator+rand+reset+2`` under seeds 1 and 3 now match the pinned run line for line, and two runs
of ``python3 -m model logic`` give identical logs.

Loop dithered over two codes at the fast corner
-----------------------------------------------

With Kp 256 the fast corner kept the phase error within one code in 41.7 % of cycles at 0 ppm. The
detector's slope there is 1.27 normalised vote per code and the lock code's steps are 5.5 ps (1.4
codes), so the loop gain was about 0.45 a cycle, against 0.285 for an accumulator behind the loop's
five cycles of delay, and the loop ran in a limit cycle. The vote register was removed and the I code
became the accumulator's integer part, which leaves three cycles of delay (limit 0.445). The same
gains then gave 98.0 % at 0 ppm (``python3 -m model run --corner ff``, model).

Loop figures against their rows
-------------------------------

Two rows stay open on the model: the phase error within one code in 99.9 % of cycles at 0 and
+-200 ppm at every corner, and model.jtol_2mhz_uipp of 1 at every corner. Each attempt below is ``python3 -m model run --corner X`` at tt, ss and ff, after the
loop delay was cut to three cycles.

=====================================  ===================  ===================  ==================
attempt                                within one code, %   jtol 2 MHz, UIpp     jtol 50 MHz, UIpp
=====================================  ===================  ===================  ==================
Kp 256, Ki 1024                        98.29, 99.35, 95.12  0.958, 0.828, 0.894  0.169, 0.151, 0.123
Kp 192, Ki 8192                        97.45, 99.36, 94.54  1.292, 1.469, 1.156  0.150, 0.219, 0.141
Kp 160, Ki 8192, acquisition 256/1024  96.59, 97.97, 94.45  0.773, 0.828, 0.894  0.207, 0.223, 0.132
=====================================  ===================  ===================  ==================

The second attempt failed training at -200 ppm at ff for some neighbouring gains (Kp 192 with Ki
4096, Kp 224 and 256 with Ki 4096 or 8192), where the integral word ran to a frequency that the
proportional path could not slew back, so the third added acquisition gains. Lower Kp (96 to 160)
with Ki 2048 to 8192 and no acquisition gains failed training at -200 ppm at two corners or more.

The phase error row is limited by the interpolator. Its steps span 1.8 to 5.9 ps against the
3.906 ps window, and the detector settles within 0.02 code of the h(1) = h(0) instant, so the
figure measures wander, not bias. Where the lock point lies on a code whose neighbours are 5.5 ps
away (ff), any step off it leaves the window. Within the lock code's step the vote has no restoring
force, so the accumulator's fraction wanders to an edge and each excursion lasts the loop's four
cycles. Holding excursions under one in 4000 cycles needs a proportional step near 1/32 code with no
integral noise, which neither pulls in 200 ppm nor follows 2 MHz. The 2 MHz row is limited by PRBS31
at tt and ss (PRBS7 gives 1.30 and 1.34 UIpp with the third attempt), and at ff it stayed at 0.894
UIpp for every gain tried, which points to the fast corner's eye rather than the loop. This was
not analysed further.

Jitter tolerance at 2 MHz moved with the bench's path
-----------------------------------------------------

The 2 MHz figure changed by up to half a UI with the training path, and a per-cycle trace of the
model (phase error, vote count, integral word and error probability) showed three causes in the
bench, not in the loop. Each trial switched the sinusoid on at full amplitude, which steps the phase
by up to half the peak-to-peak amplitude. At 0.78 UIpp at tt with PRBS31 that step was 0.26 UI, the
data slicers then misclassified the middle level, the votes took the wrong sign and the loop slipped,
although the same amplitude ramped in runs with no slip. A failed trial left the integral word near
600 ppm, and the training that followed coasted on it and closed every code (cause 1 at ff), so every
later trial failed. And two periods of measurement held one or two events that carried the whole
mean: at 1.0 UIpp at tt one cycle with the phase error 1.8 codes behind the sinusoid's peak gave 99 %
of it, and windows of 16 periods differ by 40 times with PRBS7 and by 10^5 with PRBS31.

Each trial now starts from a fresh training, ramps the amplitude in over two periods, settles for two
more with slips and bit errors counted, and averages the probability over 64 periods at 2 MHz (200 at
50 MHz). A training clears the integral word. In steady state the probability concentrates at the
sinusoid's peaks, where the phase error reaches 2 to 2.3 codes with 9 to 20 votes a cycle, so PRBS31's
runs without votes are not the limit. The figure still moves by about 0.2 UIpp with where rare
PRBS31 patterns meet those peaks. Attempt 4 is this bench with the loop unchanged, and attempt 5 only
raised KI, which lowered the phase error row at ff to 87.1 % and was not kept.

====================================  ===================  ===================  ==================
attempt (model)                       within one code, %   jtol 2 MHz, UIpp     jtol 50 MHz, UIpp
====================================  ===================  ===================  ==================
4: fresh training, ramp, 64 periods   96.59, 97.97, 94.45  1.034, 0.864, 1.071  0.186, 0.193, 0.118
5: as 4 with KI 16384                 96.45, 95.31, 87.08  0.674, 1.547, 0.887  0.178, 0.181, 0.105
====================================  ===================  ===================  ==================

Figures are ``python3 -m model run --corner X`` at tt, ss and ff. The 50 MHz figures fell from 0.207,
0.223 and 0.132 because the measurement is four times longer, and they stay above the row. The
2 MHz row stays open at ss.

Jitter tolerance at 2 MHz, loop attempts 6 to 8
-----------------------------------------------

A per-cycle trace of the slow corner with PRBS31 at 0.9 and 1.2 UIpp shows where the probability
comes from. At a peak of the sinusoid the integral word has to reverse at the sinusoid's
acceleration, so the mean normalised vote there is the acceleration divided by KI at full vote.
Near the peak codes the slow corner has about 19 codes a UI, which gives a mean vote of 0.69 at
0.9 UIpp and a phase error of about 0.8 code. The codes there are 4.9 to 5.9 ps apart, so the loop
dithers between a code 0.5 code off and one 1.85 codes off, and the probability of a cycle rises
from 1e-45 at 1.85 codes to 1e-13 at 2.05 codes and 4e-5 at 2.2. One excursion past about 2 codes
in 64 periods therefore fails a trial, at 0.9 UIpp as well as at 1.2, and the bisection's result
depends on whether its few trials meet one.

Attempts 6 and 7 were measured with ``python3 -m model run --corner X`` (model). Before them,
candidates were compared on model_bench scripts of 12 PRBS31 trials at 0.9 to 1.2 UIpp per corner,
each from a fresh training (the same ``jtol`` trial with a fixed amplitude), and the phase error
within one code at 0 and +-200 ppm. The reset defaults failed 4, 6 and 5 of the 12 trials at tt,
ss and ff. The gear was a new register with a run length, a threshold on the normalised vote and
shifts of the proportional and integral steps, applied after that many cycles of saturated votes of
one sign outside acquisition.

=========================================  ===================  ===================  ==================
attempt (model)                            within one code, %   jtol 2 MHz, UIpp     jtol 50 MHz, UIpp
=========================================  ===================  ===================  ==================
reset defaults (attempt 4)                 96.59, 97.97, 94.45  1.034, 0.864, 1.071  0.186, 0.193, 0.118
6: integral step doubled after 3 cycles    96.63, 97.97, 93.98  0.828, 0.669, 1.270  0.195, 0.196, 0.105
at a vote of 3/4 or more
7: integral fed by the vote sum (64 a      98.00, 99.02, 90.19  1.071, 0.630, 1.080  0.183, 0.198, 0.099
vote) in tracking
=========================================  ===================  ===================  ==================

Attempt 6 had failed 4, 4 and 1 of the 12 screening trials, and attempt 7 4, 5 and 6, but neither
held the slow corner's figure in the bench's own bisection, and attempt 7 put the fast corner's
50 MHz figure under its row. Attempt 8 was the screen alone. KP 192 with KI 12288 failed 9, 1 and
0 trials but failed training at -200 ppm at ff. KP 256 alone, and KP 256 with KI 16384, left the
worst phase error of a trial at 2.0 to 2.7 codes. A doubled proportional step after 3 saturated
cycles raised it to 2.2 to 3.0 codes, against 1.6 to 2.5 at the defaults, because the extra step is still applied for the
loop's three cycles of delay after the error has turned. Doubling the integral step at a vote of
1/2 failed 8, 3 and 1 trials, and a fourfold integral step at 3/4 slipped at every corner. None was
kept, and the logic is unchanged. The 2 MHz row stays open at the slow corner after these attempts,
since what limits it is the step size of the interpolator near the peak codes against a phase error
of about 0.8 code, not the loop's slew.

Threshold DAC unit current from a replica
-----------------------------------------

The DAC unit current now comes from a replica in ``rx_bias``: one input device and one tail
switch, each a quarter of the slicer's, with their gates 110 mV above and below the slicer input
common mode. Their current difference, the pair's gm times 220 mV, is mirrored into every
``dac_ib`` line. ``rx_bias`` has no port on the slicer input, so a resistor string sets the gates
at 0.797 and 0.483 of vdd, centred on 0.64 vdd, where the CTLE's constant-IR bias holds its output
common mode (0.447, 0.429 and 0.465 V). The step now tracks the corner within about 11 % instead of
45 %. At the typical corner the table reaches -269.8 and +274.7 mV, and at the slow corner -295.6
and +300.3 mV (schematic, ``python3 -m benches.slicer --corner X``, thresholds of every eighth
code).

Threshold DAC table bends
-------------------------

The replica does not straighten the table. At the typical corner the steps of eight codes run from
1.0 to 3.4 mV a code, the integral nonlinearity is 8.8 steps, and codes 120 and 127 lie only 3.1 mV
apart. At the slow corner the table is flat from code 120 to 127 and not monotonic on the negative
side. Doubling the integration-node precharge devices (6 to 12 fins), so that the DAC current drops
less across them, lowered every threshold by 15 % and left the bend in place, so it was not kept.
The first decision after a 176 mV move of the input is also off by 2.4 mV, so the threshold search
reads only its last stage. This is still open (first attempt).

Slicer capacitance run at the fast corner
-----------------------------------------

The capacitance run at the fast corner stopped with "Transient op failed, timestep too small",
naming ``ibias``. The deck had no ``rshunt``, unlike the transient decks. At -40 C, nodes between
two transistors that are both off, in the flip-flop load and in the DAC branches at code 0, carry
only leakage, so the operating point is nearly singular. Shunting the tails alone, the DAC nodes
alone or every slicer node did not help. The 10 Gohm path on every node (``.option rshunt=1e10``)
converged by dynamic gmin stepping, with 0.088 fF during precharge. The split tails' time-step
trouble in the lane decks is a separate, transient effect.

Cause of the DAC table bend
---------------------------

Two effects bend the table, and neither lies in the precharge devices. The first is the StrongARM
itself. With the DAC at code 0 and an ideal current sink from x2 to ground in its place (a
diagnostic deck, not kept), 3, 6, 12, 24 and 36 uA gave thresholds of 18.0, 36.7, 76.8, 170.5 and
291.9 mV at the typical corner, 6.0 rising to 8.1 mV a microampere, and 48 uA lay beyond 400 mV. A
fixed current on one integration node moves the threshold further the larger the threshold already
is. The second is the DAC cells. Probed at codes 8, 64, 120 and 127 with the input held at each
threshold, the static DAC current of 3.0 to 50.5 uA falls as x2 drops in evaluation, and once x2
falls below a cell's internal nodes they discharge into it. The cells of bits 0 to 2, each below
2 uA through 1-fin switches, reverse within 14 ps of the clock edge. Bits 0 to 3 also carry 4 to
20 % more static current a unit than bits 4 to 6, because their switches run at lower current
density and leave their mirrors at a higher drain voltage.

A least-squares fit of the typical table to seven bit weights and a cubic term leaves at most
1.7 mV. Bits 3 to 6 act as 1.76, 2.04, 1.89 and 1.77 mV a unit, bits 0 to 2 together as -7.6 mV at
code 127, and the cubic term adds 59 mV at full scale. The cubic term alone would give about 11
steps of nonlinearity, which the weak top bits partly offset, and the bit weights give the dips at
codes 64 and 120 to 127.

Threshold DAC attempts 2 and 3
------------------------------

Attempt 2 compressed the DAC against the StrongARM's expansion. The sources of the seven bit mirrors
went to a common node with 133 ohm to vss, which takes about a fifth off the full-scale current,
and the reference diode went from 32 to 26 fins to keep the range. On the nine lane codes
(schematic, threshold search at a 1 ps step) the nonlinearity fell from 6.5 to 2.8 steps at the
typical corner and from 6.0 to 2.3 steps at the slow corner. The range at the fast corner fell to
238 mV, however, and the slow corner's largest step rose from 2.75 to 2.87 mV. The compression
works through the subthreshold mirrors' kT/q, so it is strongest at -40 C and weakest at 125 C,
and full scale spread 32 % between the fast and slow corners against 10 % before. A 23-fin diode
brought the fast corner back to 276 mV and gave 3.44 mV steps and 376 mV at the slow corner.

Attempt 3 built bits 5 and 6 of attempt 2 from two and four copies of the 16-unit bit 4 cell, so
that the top bits share its weight. At the typical corner the nonlinearity rose to 3.8 steps, and
attempt 2's spread over the corners remained.

Neither attempt was kept, and the slicer stays at the replica DAC of the first attempt, which holds
the range at every corner. Step and nonlinearity remain open after three attempts. Any DAC that
draws current from the integration nodes inherits the StrongARM's expansion. A second input pair on
the integration nodes, its gates driven by a resistor DAC about the input common mode, would cancel
it, because the slicer then balances where the input equals the reference voltage.

Threshold DAC under mismatch
----------------------------

With the mismatch bench's Vth shift on every device, the replica DAC trimmed ten seeds at the
typical corner to a worst of 44.0 mV (``python3 -m benches.slicer_mc --corner tt --seeds 10``).
Seed 7 stopped at code -15 with 44.0 mV left, seed 4 at code 7 with -17.0 mV and seed 6 at code 1
with -11.0 mV, so the gaps sit at the carries into bits 4 and 3 and even at bit 0. A DC deck of the
DAC alone showed why (x1 and x2 held at 0.55 V, 10.7 uA into the reference, the bench's own draws
for 30 seeds; a diagnostic deck, not kept). Every mirror fin carries about 0.34 uA in weak
inversion, where a 32 mV shift moves its current by about 95 %, so each bit is off by a unit or
more. Within +-48 codes the largest step between neighbouring codes reached 15.9 units (median
5.4), and some codes lay 16.6 units below the one before.

Threshold DAC attempt 4
-----------------------

The first try kept the plain DAC and changed only its mirrors: four fins a unit, and a source
resistor on each mirror and on the reference with about 0.18 V across it (540 kohm on bit 0, a
128-fin reference). In the DC deck the largest step over all codes fell to 2.4 to 3.0 units at the
three corners, with x1 and x2 at 0.45 or 0.7 V. In the slicer, however, the mismatch-free step fell
from 2.06 to 1.31 mV and ten seeds still left 30.0 mV at the typical corner
(``python3 -m benches.slicer_mc --corner tt --seeds 10``), and full scale fell to 179 mV
(``python3 -m benches.slicer --corner tt``). The larger mirror drains hang on the integration nodes
through the switches, and their charge flows back as the nodes fall in evaluation (inferred from
the lost gain, not probed).

The DAC that was kept puts an slvt cascode between each integration node and the DAC, so the
switches and mirror drains sit on the cascode sources (xp, xn) instead of on x1 and x2. A keeper of
one unit on each cascode source keeps both cascodes conducting at code 0. Each mirror has four fins
a unit and its own source resistor (240 kohm on bit 0, scaled by the bit weight, about 0.1 V at the
unit current), and the switches' fins follow the bit current from bit 3 up. The reference is 100
fins over 9.6 kohm, so the unit is a 25th of dac_ib. The bit resistors meet at a node that an rvt
device in triode ties to vss. Its gate sits at the cascode bias, so it is about 1 kohm at tt, more
at ss and less at ff, and it compresses the top codes about as far as the StrongARM expands them
at each corner. The slicer has 76 transistors (71 before), 12 resistors and two capacitors. Resistor
mismatch is not in the mismatch bench, which shifts only the transistors' Vth.

Three parts of it needed a second value. Each row below searched the nine lane codes on the
schematic (``python3 -m benches.slicer --corner X``, threshold search at a 1.25 ps step). A search
fails when a decision of 1 lies below a decision of 0 by more than 0.5 mV.

===============================================  ==================================================
change                                           result
===============================================  ==================================================
200 fF on ibias, cascode gate at 0.65 vdd,       code -127 at tt decided 1 at -262.76 mV and 0 at
1 kohm resistor on the shared source node        -261.67 mV
1 pF on ibias                                    tt passes, code -127 at ff decided 1 at -246.84 mV
                                                 and 0 at -246.21 mV
2 pF and 8 % more unit current (100-fin          ss and ff pass, nonlinearity 3.5 and 2.6 steps,
reference)                                       range 324 and 268 mV; code -127 at tt decided 1
                                                 at -280.83 mV and 0 at -279.75 mV
cascode gate at 0.72 vdd (kept)                  every code passes at tt
rvt device in place of the 1 kohm (kept)         nonlinearity 3.4, 1.2 and 1.0 steps at ss, tt and
                                                 ff, range 300, 279 and 284 mV
back to 200 fF on ibias                          code 127 at ff decided 1 at 298.03 mV and 0 at
                                                 299.13 mV
1 pF on ibias                                    ss and ff pass, ff's full scale 0.8 mV wider at
                                                 each end than with 2 pF
===============================================  ==================================================

At code -127 with 2 pF and the 0.65 vdd cascode gate, ibias held within 0.03 mV over the search, but
bit 6's mirror had only 65 mV from drain to source, where its current still depends on the drain
voltage. The 0.72 vdd gate gives it 105 mV. The 2 pF stays, because 200 fF still fails with the
higher gate and 1 pF moves full scale at ff by 0.8 mV at each end. Before the last two changes,
thirty seeds trimmed to 6.5, 4.5 and 4.5 mV at tt, ss and ff
(``python3 -m benches.slicer_mc --corner X``).

The kept DAC gives these figures on the schematic.

==================================  ===================  ===================  ===================
figure                              tt                   ss                   ff
==================================  ===================  ===================  ===================
worst trimmed offset, 30 seeds      6.5 mV               4.5 mV               3.5 mV
offset at code 0, sigma over seeds  40.9 mV              44.7 mV              44.1 mV
offset at code 0, worst seed        -117.8 mV            -130.2 mV            -130.2 mV
mismatch bench CPU time             185 s                161 s                203 s
reach                               -278.9 to +284.4 mV  -301.4 to +309.2 mV  -286.7 to +290.9 mV
largest step over eight codes       2.72 mV              3.55 mV              2.60 mV
integral nonlinearity               2.3 steps            4.6 steps            1.3 steps
clock to output at 22 and 1 mV      49.4, 58.6 ps        64.7, 77.4 ps        38.9, 45.7 ps
power at 4 GHz with the DAC         32.7 uW              25.5 uW              44.0 uW
==================================  ===================  ===================  ===================

The rows down to the CPU time come from ``python3 -m benches.slicer_mc --corner X``, the others from
``python3 -m benches.slicer --table --corner X``. Against the replica DAC the worst trimmed offset
fell from 44.0, 44.0 and 52.0 mV, the largest step from 3.55, 3.80 and 3.32 mV and the nonlinearity
from 8.7, 8.8 and 8.4 steps. Clock to output grew by 2 to 4 ps and power by 3.7 to 5.9 uW. Step and
nonlinearity still miss at every corner, and two shapes remain in the table. The first eight codes
either side of zero take 2.6 to 2.9 mV a code against about 2.2 mV beyond. Keepers of eight units
(32 fins over 30 kohm) made the first codes as wide as the rest at tt, which points at the active
cascode source, whose voltage moves most as its current rises from the keeper's one unit. With those
keepers and a 106-fin reference to hold the range, code 120 at ss decided 1 at 279.87 mV and 0 at
280.96 mV. With the 100-fin reference and the cascode gate at 0.76 vdd, ss passed, but its top seven
codes took 4.2 mV a code. With the rvt device cut to 8 fins as well, they took 3.6 mV a code, and
the range at tt fell to -264.3 mV. Neither keeper change was kept. The second shape is the knee at
the top of the slow corner (3.55 mV a code from code 120 to 127 on the kept DAC), where the
StrongARM's expansion outruns the compression.

Threshold search time step
--------------------------

With nine codes in one transient, a 2 ps largest time step moved thresholds by up to 4.7 mV
against 1 ps at the typical corner. ngspice's own step control did not tighten during evaluation
(``.option trtol=1`` changed no threshold). A 4 ps step with time points forced every 1 ps through
each evaluation stopped with "timestep too small", and with a 2 ps step the forced points cost more
CPU time than a plain 1 ps step. The search runs at 1.25 ps, which stays within 0.94 mV of the 1 ps
table. One cycle fewer, with the search step shrinking by 0.52 instead of 0.55 a cycle, failed at
the slow corner: the second decision after the operating point came out wrong 8 mV from the
threshold, and the steps left were too short to make it good. The search keeps eleven cycles.

Full DAC table at the typical corner
------------------------------------

``python3 -m benches.slicer --table --corner tt`` stops with "search: decided 1 at 245.03 mV and 0
at 246.99 mV" on the present schematic. Three of its 33 codes fail in the same way (-72, 72 and
112). Their fourth decision, taken after a 60 mV move of the input, comes out wrong by 1.5 to 2.5 mV,
and since it is still among the last eight decisions that the threshold is read from, the bracket
closes inverted by more than the 0.5 mV allowed. The other 30 codes close, and the nine-code search
of the lane and of the bench without ``--table`` passes. The item is open, and no fix was tried.

CTLE code at the end of its range
---------------------------------

The CTLE code switches binary-weighted capacitors of 80 to 560 fF a side from the sources to
ground, beside a fixed 720 ohm degeneration, and the lane's code choice takes code 7, the end of
the range, at the slow corner. The item is open after three attempts. Each attempt replaced the
code by one switched capacitor a side and judged it by the lane's own measure, the worst-case
sub-eye on the pulse response through the channel into the slicer row.

Wider capacitor range. Transient pulse runs with 240 fF to 3 pF a side on the fixed 720 ohm showed
the opening still growing at 880 fF at every corner but the fast one, and at the typical corner up
to 1.6 pF, with D at 250 mV. A larger capacitor raises the mid-band gain, and with it D, faster
than the residual ISI grows.

Series resistor. 50 or 100 ohm in series with each capacitor bounded the gain and gave a peak at
the typical corner, but at 124 mV against 146 mV without it (transient pulse runs).

Larger fixed resistor. With a degeneration R well above 2/gm, the DC gain falls to about 2 RL / R,
and the stage lifts the band between the zero, 1/(pi R C), and the pole, near gm/(2 pi C). The
resistor-code runs of the previous revision put the best zero at 0.7 to 1.5 GHz over the seven
corners. With R = 1500 ohm a zero at 1.2 GHz needs 177 fF, and the pole then sits near 11 GHz, so
the stage lifts 8 GHz by almost gm R / 2, about 19 dB against the channel's 16.7 dB, and
over-equalises as the capacitor grows. Small-signal pulse responses of the stage (AC analysis of
the same deck and an FFT) show the peak, but too low and not at every corner:

=========  ============================================================================================
R          result
=========  ============================================================================================
900 ohm    tt peaks at 250 fF with 129 mV. ss stays at 139 to 141 mV from 250 to 400 fF and then rises
           again to 179 mV at 800 fF, and ss_rc_low still rises at 800 fF
1200 ohm   tt peaks at 200 fF with 109 mV and D 114 mV
1500 ohm   tt peaks at 150 to 200 fF with 92 mV and D 95 to 108 mV. ff_rc_high peaks at 150 fF, ff
           at 200 to 300 fF and ss_rc_low at 400 to 600 fF, while ss peaks at 150 fF (109 mV) and
           rises again to 122 mV at 600 fF
3000 ohm   with 360 ohm loads at half the tail current, tt peaks at 75 fF with 92 mV, and ss rises
           from 77 mV at 200 fF to 187 mV at 600 fF
=========  ============================================================================================

The small-signal responses lie within 3 mV of the transient at 720 ohm and 400 fF but overstate D
at large capacitors. Transient pulse runs at 1500 ohm make the case stronger: ss gives 103.9 mV at
150 fF and 134.0 mV at 600 fF, and tt 86.5 mV at 150 fF and 90.8 mV at 600 fF, so the opening
rises again at the large capacitors there as well.

Two things defeat a fixed resistor. The best capacitance spreads by three to four times over the
seven corners, because the zero follows R times C (a spread of 1.83 between the two crossed passive
corners) and the slow devices with low passives need the most lift. And from about twice
its best capacitance the slow corner's opening rises again, because the pole falls below
Nyquist, the stage then gives its full gm RL over the band, and the slow tail of the low zero lies
beyond h(3), which the measure does not count. The slow corner with low passives needs its best
capacitance where the slow corner is already rising again, so no range holds both with a code to
spare. A resistor large enough to over-equalise also leaves a peak opening of 90 to 110 mV at the
typical corner, against 146 mV with 720 ohm.

The previous revision's code set the degeneration resistance (340 to 4184 ohm beside fixed
400 fF), which bracketed all seven corners with a code to spare, at best openings of 155.1, 161.3
and 125.3 mV at tt, ss and ff. It is not kept, because the specification makes the code a
capacitor code, and the first cut stands again. Its code sweep (``python3 -m benches.ctle --codes
--corner X``) gives:

========== ========= ================================== =========== ============
corner     best code openings, codes 0 to 7 (mV)         D at best   spare codes
========== ========= ================================== =========== ============
tt         5         32 49 79 112 136 146 144 145       157.8 mV    2
ss         7         36 62 97 130 139 145 149 152       191.8 mV    0
ff         6         28 36 54 77 101 124 130 127        138.4 mV    1
ss_cold    7         43 77 126 165 172 170 172 176      236.1 mV    0
ff_hot_low 7         27 34 48 64 82 98 109 114          126.4 mV    0
ss_rc_low  7         32 39 51 64 78 92 104 113          130.7 mV    0
ff_rc_high 4         30 58 109 152 155 152 152 154      181.0 mV    3
========== ========= ================================== =========== ============

Four of the seven corners take code 7, and at tt and ff_rc_high the openings above the best code
stay within 3 mV of it, so the sweep finds no clear peak there either.

Fast-corner threshold search at the lane's step
-----------------------------------------------

The lane's threshold search runs the slicer bench's deck at the lane's largest step instead of
1 ps. At the fast corner the second stage stopped at 1.91 ns with "timestep too small" on the
enable node at 2.0 ps, while the first stage had run. A stage that stops this way now runs again
at the bench's own 1 ps step (``python3 -m benches.lane run --corner ff``).

The lane now takes its thresholds from the slicer bench's own nine-code search at 1.25 ps, so this
stage no longer runs.

Interpolator boundary run at the fast corner
--------------------------------------------

With the power-up state, the boundary run (interpolator, bias, clock buffer and the deserialiser
on ck_aon) found its operating point at the typical and slow corners, but at the fast corner it
stopped with "Transient op failed, timestep too small", naming iref. A copy of the deck cut to
300 ps failed in the same way after 205 s of gmin and source stepping, while the same copy with
``.option rshunt=1e10`` converged and ran in 26 s. As in the fast-corner slicer row, nodes between
two devices that are both off, here in the deserialiser's flip-flops, carry only leakage at -40 C.
The boundary and reset decks now carry the shunt, as the lane decks do, and the whole boundary run
passes at the fast corner (``python3 -m benches.pi --boundaries --corner ff``). The jump from code
32 to 0 shares the deck's fixture, and its typical-corner figure was taken before the shunt and was
not repeated.

Lane record short of its stop time
----------------------------------

The typical corner's lane run on the trained codes stopped after its whole deck, because the
energy window ended at the stop time and the record ended 0.1 ps before it: the deck's tran line
carries the stop time to five digits. The lane now ends the window at the record's end, and fails
only where the record falls more than 1 ps short (``python3 -m benches.lane run --corner tt``; its figures
were computed again from the same waveforms).

Model and transistor agreement
------------------------------

In the clean-clone CI run the model's noiseless sub-eye height at phase 0 lay 24.5 to 37.3 % above
the transistor lane's at the same codes and instants, and its sampling margin 32.4 to 42.5 % above
(``python3 -m benches.lane run --corner X``). The stored waveforms of that run were then compared symbol by
symbol with the model's superposition for the same symbols and instants. At the typical corner the
level means agree within 6 mV, but the lane's middle level spreads over 65 mV against the model's
34 mV. A least-squares fit of the lane's samples to the symbols with 51 cursors gives an eye within
0.3 mV of the lane's, so the lane acts as a linear channel with another pulse response. The
sampling instant is not the cause: the lane's best height, 116.3 mV, lies 2 ps after the model's
instant and is still 17 % under the model. Two more runs of the typical corner at code 6 split the
gap (schematic):

=====================================================================  ============
samples at the model's instants, typical corner, code 6                height
=====================================================================  ============
model, pulse record ending 4 UI after the lock point (the CI run)       139.9 mV
model, the same pulse recorded to 3 ns after its arrival               119.4 mV
channel, CTLE and idle slicer row on the lane's 310 symbols            104.5 mV
whole lane                                                             101.9 mV
=====================================================================  ============

The pulse runs shortened the channel's ideal line and ended where the pulse still stood at
-4.4 mV. The tail and the reflection 36 UI behind the pulse close the eye by 20.5 mV, which the model
missed. The CTLE at the lane's full swing takes 15 mV more: in the lane each transition
rides on the others, and the fitted pulse's post-cursors are 20 to 40 % smaller than those of an
isolated symbol. The clocked slicer row takes 2.6 mV through its kickback and load (1.2 mV rms
between the last two rows at the sampling instants), which is small and is left as a circuit
effect.

Each attempt below took new pulse runs at all eight codes of every corner (schematic), kept the
CI run's other block figures and compared at the CI run's codes with its stored waveforms
(``python3 -m benches.lane.agreement --folder F --blocks B``). Each cell gives the model's height and
margin in mV and, in parentheses, both agreements in percent.

=======================  ========================  ========================  ========================
model                    tt                        ss                        ff
=======================  ========================  ========================  ========================
CI run                   139.9, 57.7 (37.3, 42.5)  147.9, 61.5 (24.5, 32.4)  128.9, 61.6 (33.8, 36.1)
1, one symbol            116.9, 39.8 (14.8, 1.8)   118.2, 30.1 (0.5, 35.2)   108.5, 51.0 (12.6, 12.7)
2, cubic compression     112.2, 39.4 (10.2, 2.7)   111.0, 29.5 (6.6, 36.5)   105.2, 51.0 (9.3, 12.7)
3, full swing, kept      120.4, 49.2 (18.1, 21.5)  113.3, 44.2 (4.6, 4.8)    107.8, 51.2 (12.0, 13.2)
=======================  ========================  ========================  ========================

The transistor figures are 101.9 and 40.5, 118.7 and 46.4, and 96.3 and 45.2 mV at tt, ss and ff.
Attempt 1 sends one +1 symbol from the transmitter's mid level through the whole channel and records
past the reflection, and the model sums every cursor of the record. This is the CTLE's small-signal
pulse. Its peak is 142.1 mV against 120.4 mV for the halved full-swing pulse at the typical corner,
its post-cursors are larger, and at the slow corner its middle level spreads a third wider than the
lane's, so the margin fell to 30.1 mV. Its outer levels lie 10 % above the lane's, and the logic
would set the data thresholds that far too high. Attempt 2 compresses the summed signal by x - k
x^3, with k taken from the peaks of attempt 1's pulse and the CI run's -A to +A pulse (2.2e-6 per mV
squared at tt). It was computed on the stored runs at the CI run's CTLE code only. It lowers the
outer levels but not the slow corner's middle level. Attempt 3 keeps the bench pulse from -A to +A,
halved, whose edges swing the transmitter by 2A as every lane transition does, with the same record
and sum as attempt 1. A largest step of 10 ps instead of 2.5 ps in the long pulse runs moved the eye
by 6 mV and was dropped.

With attempt 3, at the stored codes, both rows are met at ss and ff and the height row at tt, while
the margin at tt stays 1.5 points over its bar. The model computes each sample 2.1 times slower,
because it sums every cursor of the longer record.

The lane was then run again at every corner, with the pulse runs of Pulse run cost below, on the
codes that the logic finds on them (``python3 -m benches.lane run --corner X``, schematic, 294 symbols, no
bit errors in 260 to 266 compared bits). Figures are in mV and the agreements in percent:

==========================  =============  ============  ============  ============
run                         codes          height        margin        agreement
==========================  =============  ============  ============  ============
tt                          5, 0           122.9, 108.7  52.1, 46.7    13.1, 11.6
tt, attempt 3's codes       6, 32          121.9, 104.3  52.6, 44.6    16.8, 18.0
ss                          5, 56          120.1, 117.1  47.2, 41.4    2.6, 14.0
ff                          7, 53          108.8, 93.9   52.8, 45.5    15.8, 16.0
==========================  =============  ============  ============  ============

The codes are the CTLE code and the mean interpolator code, and each figure pair gives the model,
then the transistors. The second row is the typical corner's run on attempt 3's own pulse runs and
the codes trained on them. Both rows are now met at every corner. At tt the margin agrees within
11.6 % on the trained codes and 18.0 % on attempt 3's. What remains is the CTLE's large-signal
behaviour and the slicers' kickback, as above.

With the present interpolator, threshold DAC and deserialiser, the lane bench of the last CI run
agrees within 12.5 and 18.6 % at tt and 1.9 and 6.1 % at ss (height and margin), but the fast
corner now trains on CTLE code 7 and interpolator code 35 and misses by 24.6 and 24.2 % (100.7
against 80.8 mV of height and 47.7 against 38.4 mV of margin, ``python3 -m benches.lane run --corner ff``).
Why the fast corner's gap grew at code 7 was not examined, and both rows stay open with these
figures.

Attempt 4 keeps attempt 3's isolated pulse for the tail and the reflection and corrects it by a
least-squares fit to a burst of 40 precoded PRBS9 symbols at the lane's swing, sent in the same
pulse run after the isolated record ends (Real-number model, section Parameter file). At each of 50
phases a UI the fit takes the five cursors from one UI before to three UI after the lock instant and
one gain on the rest of the isolated pulse. The corrected pulse is the only pulse of the block
record, so the model, the code choice and the lane's deck timing share its lock instant. The lane
was run at every corner on the codes that the logic finds on the corrected pulses (``python3 -m benches.lane
run --corner X``, schematic, 294 symbols), on the present logic and, before it, on the logic with
one update datapath for each slicer and KP 160 (earlier logic). The block runs of both are the same.
Figures are in mV, each pair model then transistors, the agreements in percent, and the residual is
the rms difference between the lane's slicer input and the superposed isolated and corrected pulses
of its code:

==========================  ============  ============  ============  ============  ============
corner and logic            codes         height        margin        agreement     residual
==========================  ============  ============  ============  ============  ============
tt                          5, 29         108.2, 110.1  48.0, 50.5    1.7, 4.8      16.9, 4.4
ss                          5, 40         122.2, 119.3  52.7, 52.9    2.4, 0.3      18.4, 4.9
ff                          6, 52         89.0, 87.4    39.7, 38.8    1.8, 2.3      14.1, 3.8
tt, earlier logic           6, 61         102.1, 103.2  45.2, 49.4    1.1, 8.5      19.0, 4.6
ss, earlier logic           5, 55         124.9, 123.9  55.5, 52.8    0.8, 5.1      18.4, 4.9
ff, earlier logic           7, 52         91.2, 92.8    41.7, 44.6    1.7, 6.5      15.7, 4.0
==========================  ============  ============  ============  ============  ============

No bit error was found in any of the six runs. Both rows are met at every corner on either logic,
and the fast corner, which trains on CTLE code 6 now and on code 7 before, agrees as well as the
others. On the present logic the model's height lies 1.9 mV below, 2.8 mV above and 1.6 mV above the
transistors' at tt, ss and ff. The residual that is left, 3.8 to 4.9 mV rms, includes the clocked
slicers' kickback, which neither pulse carries, and whatever of the large-signal response a linear
pulse can't hold. It was not split further.

The corrected pulses are sharper than the isolated ones. At the typical corner and code 5 the peak
rises from 113.6 to 131.3 mV, the cursors one UI before and after the peak fall from 11.3 and 25.3
mV to 8.9 and 12.3 mV, and h(0) = h(1) falls from 78.9 to 76.7 mV. The isolated bit rises from the
settled low level to twice its peak, where the CTLE compresses it, while the lane's data swings
about the middle. The fit's own residual on the burst is 1.0 to 4.7 mV rms, and the condition number
of its equations with unit columns 1.45 to 1.58. The first fit moves the lock instant by -0.86 to
+1.04 ps, and a second fit at the new lock moves it by at most 0.011 ps, so the lock converges in
one step. The loop still refits until the lock moves by less than 0.01 ps, which took two fits a
code and three at the slow corner's code 0.

Pulse run cost
--------------

Attempt 3's pulse runs took 373 to 407 s of ngspice CPU time for the eight codes of a corner in CI,
against about 95 s for the shorter records before, and the model bench and the lane bench each make
them at every corner. One run at the typical corner and code 6 was taken apart (schematic, the deck
of ``benches.lane.run.ctle_pulse`` with parts removed, CPU time on a machine shared with other runs):

=============================================================  ========  ===========
pulse run, tt, code 6                                          CPU, s    time points
=============================================================  ========  ===========
attempt 3: whole channel, 3.92 ns, twelve idle slicers, KLU    20.5      1598
without the slicer row                                         2.1       1598
without the slicer row and the CTLE                            1.4       1598
largest step 10 ps instead of 2.5 ps                           11.0      767
ideal line of 0.15 ns and a 0.65 ns record, as before          5.7       290
slicer row as one slicer of twelve devices in parallel, KLU    5.9       1598
the same on the default solver                                 3.7       1598
=============================================================  ========  ===========

Each time point takes two Newton iterations, and device evaluation takes 17.0 of the transient's
19.0 s. The twelve idle slicers hold 852 of the deck's 898 transistors, so the row, and neither the
channel ladder, the ideal line nor the time step, sets the cost. The 10 ps step moved the cursors by
up to 3.2 mV and the lock instant by 1.05 ps, and was not taken.

The twelve slicers of the pulse deck share their inputs, clock, codes and state, and each draws
from one of twelve equal DAC mirrors. The deck now places one slicer whose every device is twelve in
parallel (``m=12``), fed by the twelve DAC outputs joined. ngspice passes an instance's ``m`` to
capacitors but not to the OSDI transistors, so the multiplier is written on each device line of a
copy of the slicer's netlist. The supply current at the operating point matches the row's within
0.05 uA. At tt KLU took 2.8 s for that deck's operating point against 0.36 s for the default
solver, which the pulse deck now uses, and the default solver's records agree with KLU's within
0.2 uV.

Nothing is approximated, so the shorter line with the reflection moved to its true time, a tail
shared by the codes and the lane's own waveform were not needed. The new records agree with attempt
3's within 0.7 uV at every cursor of every code and corner. At the lane's codes the model's height
and margin agree with attempt 3's within 0.001 mV at every corner, and so do both agreements
(``python3 -m benches.lane.agreement --folder F --blocks B``, with B the lane's block figures holding
attempt 3's pulse records instead of the new ones). CPU time for the eight codes, on the same
machine with other runs beside it:

=========  ===================  =============
corner     attempt 3, s         now, s
=========  ===================  =============
tt         220.2                22.6
ss         198.5                30.2
ff         206.5                41.8
=========  ===================  =============

The fast corner's runs take the 2.0 ps step. The same run took 20.5 to 28.2 s at different times,
with the load of the machine. Scaled by the ratios above, the CI run's 373 to 407 s become about 40
to 85 s a corner, under the 95 s of the shorter records before.

The logic's training is not robust to such small changes. On the new records at tt, which differ
from attempt 3's by under 0.4 uV, it chose CTLE code 5 and interpolator code 0 instead of 6 and 32,
while at ss and ff it kept attempt 3's CTLE codes. The model's eye at tt is 122.9 mV high with a
52.1 mV margin at code 5 and 121.9 and 52.6 mV at code 6, so the two codes are a near tie for the
logic's search.

The burst adds 40 UI and its lock delay to each pulse run, about 70 % more simulated time. In the
lane runs of attempt 4 on the present logic, with the three corners side by side on a loaded
machine, the bursts took 38.9, 36.7 and 45.3 s of ngspice CPU time for the eight codes at tt, ss and
ff, on pulse runs of 94.1, 88.8 and 109.3 s. The burst's share is ngspice's analysis time times the
share of time points after the isolated record. On that machine the isolated parts took 52 to 64 s
against 23 to 42 s in CI, so in CI the bursts should add about 16 to 30 s a corner to block runs of
5.2 to 5.5 CPU minutes. The model bench makes the same block runs and pays the same again.

Phase error at +-200 ppm on the interpolator's large steps
----------------------------------------------------------

The logic bench's ppm_plus_200 and ppm_minus_200 cases keep the phase error within one code in 96.59
and 98.83 % of the 20,000 tracking cycles (``python3 -m model logic``, model). A copy of
``model_bench`` that adds the sequencer state, both interpolator codes and each phase's error to its
trace line (not kept) shows where the other cycles lie. At +200 ppm 99.1 % of them are at I codes 2
and 7 of each quadrant, the codes below its 5.9 and 5.3 ps steps, and at -200 ppm 93.6 % are at
codes 2, 3, 7 and 8 of each quadrant, on either side of the same steps. There are 250 and 195
excursions in 32 turns of the code, about one at every passage of a large step. They are spread
evenly over the run, and the vote count is 16.1 a cycle both inside and outside them, so neither
acquisition nor PRBS runs without middle levels cause them. MEAN is read by the lane only and does
not act on the loop. In the measurement states the loop votes on two phases (8.1 votes a cycle), and
64 to 74 % of the misses there are at the same codes.

At 200 ppm the ideal instant moves 0.4 ps a cycle, so the code must dwell 5 cycles on a 2.0 ps step
and 15 on a 5.9 ps step, while the integral word holds the mean rate of one code in 10 cycles. The
proportional path makes up the difference only after an error has built up. The mean error is
-0.47 code at code 7 and +0.36 code at codes 10 and 11 (2.5 and 2.0 ps steps), and the integral
word swings by 21 to 24 % rms about its mean at the table's period of 16 codes (about 3 MHz).

The bench takes each sample's error against the h(1) = h(0) instant through the measured table, in
codes of 3.906 ps. Measured instead as a distance in steps of the measured table, a cycle is inside
when both the I and the Q code are one of the two codes around the ideal instant. The two measures
differ in which cycles they count, but neither brings a +-200 ppm case to 99.9 %:

=============================================  ==========  ==========  ==========
trace run (model)                              0 ppm, %    +200, %     -200, %
=============================================  ==========  ==========  ==========
logic bench table, 3.906 ps                    100.00      96.59       98.83
logic bench table, steps of the table          95.51       97.63       97.04
tt, 3.906 ps                                   100.00      98.24       97.07
tt, steps of the table                         100.00      98.89       97.56
ss, 3.906 ps                                   99.99       98.78       99.69
ss, steps of the table                         99.99       95.47       99.67
ff, 3.906 ps                                   91.18       97.79       98.01
ff, steps of the table                         99.88       98.57       98.69
=============================================  ==========  ==========  ==========

Each run tracks for 20,000 cycles after training (the logic bench's nominal case for 50,000), and
the tt, ss and ff rows run on the parameter files of the last CI run. At ff and 0 ppm, 8.70 of the
8.82 % are the loop dithering between the two codes around the ideal instant, as a second-order loop
must to hold its mean phase there. The far code lies 4 to 5.5 ps from the ideal instant, which the
eye sees, and in steps of the table the nominal case would fail where its lock point lies among
short steps. The bench therefore keeps the definition in picoseconds.

A behavioural loop in Python (not kept), with each corner's measured detector curve, the measured
tables, 16 votes a cycle and three cycles of delay, gave 96.99 and 98.40 % on the logic bench's
table. With a uniform table the same loop gave 99.99 and 100 %, while a linear detector or a
thousand votes a cycle left it below 99.4 %. On that table with each corner's detector curve, no
pair of KP 96 to 384 and KI 4096 to 16384 reached 99.9 % at both signs (best 98.25 % with tt's
curve, 96.26 % with ss's and 98.89 % with ff's), and a vote term added to the code without passing
through the accumulator gained nothing. Two interpolator calibrations were tried in the same loop.
Code boundaries learnt from the votes on either side of each boundary did not converge, since the
accumulator absorbs the same votes (0.6 to 1.5 codes rms from the true boundaries for every learning
step, lead and smoothing tried), and boundaries from the time spent at each code were 0.25 to 0.5
code rms off. Even the true boundaries gave only 99.6 to 99.86 % at KP 160 and KI 8192.

The model bench was then run on the block figures of the last CI run, with the interpolator delays
moved towards a uniform table so that the INL scales by 0.5 and 0.25 (diagnostic runs of the model
bench's own scripts and figures, 50 to 65 CPU seconds each, no new block runs):

=========================  =====================  ===================  ==================
interpolator INL (model)   within one code, %     jtol 2 MHz, UIpp     jtol 50 MHz, UIpp
=========================  =====================  ===================  ==================
as measured                97.08, 98.78, 91.18    0.887, 1.207, 1.270  0.227, 0.181, 0.155
times 0.5                  99.64, 95.49, 98.36    1.495, 1.303, 1.587  0.231, 0.153, 0.231
times 0.25                 99.93, 100.00, 98.49   1.534, 1.217, 1.729  0.203, 0.209, 0.217
=========================  =====================  ===================  ==================

Figures are at tt, ss and ff, the phase error as the worst of 0 and +-200 ppm. The first row repeats
the CI run's figures exactly. With seed 2 instead of 1 the measured table gives 0.872 UIpp at tt
(PRBS7 0.872, PRBS31 1.534) and half the INL 1.534 UIpp, so the 2 MHz figure at tt is set by
whichever trial meets a rare excursion, while with half the INL both patterns hold 1.495 to 1.587
UIpp under both seeds. At half the INL, ss at 0 ppm drops to 95.49 % because it trains on code 57,
between steps of 4.3 and 3.7 ps, and its dither onto a neighbour reaches 1.05 codes.

Both rows are bounded by the interpolator's steps (INL of 5.5 to 9.3 ps peak to peak and steps of up
to 5.9 ps over the corners), not by the loop's gains. With the present loop, half the measured INL
meets the 2 MHz row at every corner, and a quarter holds the phase error row at tt and ss, while ff
stays near 98.5 %. The logic is unchanged and both rows stay open.

The logic bench's misses at +-200 ppm were later traced to the measuring states and the CTLE
choice (section Logic bench at +-200 ppm, attempts).

Logic bench at +-200 ppm, attempts
----------------------------------

Before the attempts below, the logic bench's ppm_plus_200 case kept the phase error within one code
in 99.48 and 99.42 % of the cycles of the two measuring states and trained on CTLE code 7 against 5
at 0 ppm, and ppm_minus_200 held 99.84 % in the second measuring state (``python3 -m model logic``,
model). The tracking runs of both cases held 99.99 %. A copy of ``model_bench`` (not kept) split the
bench's phase error by CTLE code and sequencer state and traced the vote count, the normalised vote
and both interpolator codes in every measuring cycle.

Every miss lay on CTLE codes 2 to 4, the codes with the most residual ISI. There, with phases 1 and 3
voting, the mean phase error was -0.23 to -0.34 code on code 2 and -0.13 on code 3, against -0.04 to
+0.01 code in the centring states before them, where all four phases vote. The four phases' own
errors lay within 0.04 code of each other, and swapping the measuring pair left the offset where it
was, so the cause is not a phase's own instant. The loop divided each cycle's vote sum by that
cycle's count, about 8 votes with two phases, which weighs a vote in a sparse cycle up to three times
as much as one in a full cycle. The patterns that make a sparse cycle carry their own ISI, so the
loop settled where the weighted mean of the votes is zero, not at h(1) = h(0). The excursions beyond
one code were then the loop's dither across the interpolator's large steps from that offset, with
the vote noise of 8 votes a cycle.

The CTLE choice followed the measurement's spread. The openings of codes 5, 6 and 7 were 58, 58 and
57 steps at 0 ppm, 58, 57 and 59 at +200 ppm and 58, 57 and 58 at -200 ppm, so one step decided,
and the opening at 0 ppm itself moved by a step or two with the seed. No bias with the sign of the
frequency offset was found.

The attempts, numbered on from the ones in the sections above:

1. Loop gain sweep. KP 96 to 384 with KI 4096 to 16384 in a behavioural loop on the measured
   tables and in the model bench (sections Loop figures against their rows and Phase error at
   +-200 ppm on the interpolator's large steps). No pair reached 99.9 % at both signs.
2. Interpolator calibrations in the behavioural loop, code boundaries learnt from the votes and
   from the time spent at each code (same section). Neither converged closer than 0.25 code rms.
3. The linearised interpolator, INL scaled by 0.5 and 0.25 in the model bench (same section). A
   quarter of the INL held the phase error row at tt and ss, not at ff.
4. Phases 1 and 3 measure, 0 and 2 vote.
5. The vote sum divided by the mean count of the voting phases (4 each) while phases measure, so
   each vote weighs the same and the loop gain stays that of four phases. Kept.
6. As 5 in every state, tracking included.
7. One phase (phase 0) measures and three vote, with the count division of before.
8. As 7 with the division of 5.
9. As 5, with phases 0 and 2 measuring in turn, three phases voting throughout, and the sweep taking
   the lowest open code within 2 steps of the largest opening (register OPEN_MIN, bits 11:8). Kept.
10. As 9, with every tracker on half of STEP while a phase measures, so the quantiles step by an
    eighth of STEP. Kept.

Attempts 4 to 10 were run with that copy of ``model_bench`` on the logic bench's script and
parameters (``tests/cases/model_tt.par``, seed 1), and give the phase error within one code in the
two measuring states of the whole sweep, and the CTLE code trained:

=======  ==============  ==============  ==============  ===============
attempt  0 ppm, %        +200 ppm, %     -200 ppm, %     CTLE code at
                                                         0, +200, -200
=======  ==============  ==============  ==============  ===============
before   99.09, 99.03    99.48, 99.42    99.90, 99.84    5, 7, 5
4        99.09, 99.09    99.90, 98.77    99.74, 99.35    7, 7, 6
5        99.74, 100.00   99.81, 99.94    99.94, 99.97    5, 5, 7
6        99.74, 100.00   99.94, 99.68    99.77, 99.97    5, 6, 5
7        99.48, 100.00   99.68, 99.84    100.00, 99.94   6, 6, 7
8        100.00, 100.00  99.94, 100.00   100.00, 100.00  6, 6, 7
9        99.74, 99.81    100.00, 99.97   100.00, 100.00  5, 5, 5
10       99.84, 99.55    100.00, 100.00  100.00, 100.00  5, 5, 5
=======  ==============  ==============  ==============  ===============

Attempt 5 took the offset away, -0.05 code on code 2. Attempt 6 gained nothing in the measuring
states, and dividing by the mean count in tracking would change the loop's slew on the cycles with few
votes that the jitter rows depend on, so tracking keeps the division by its own count. The 0 ppm
misses of attempts 9 and 10 are the loop dithering onto a code 1.13 codes from the ideal instant on
CTLE code 4, which the bench's nominal case does not check in the measuring states. With seeds 2 and
3, attempt 9 trained on codes 5, 5, 5 and 4, 5, 5, and attempt 10 on code 5 in all six runs. On the
openings of attempt 10 with those three seeds, taking the largest opening (the lower code on a tie)
chose 6, 6, 7 and 5, 7, 6, a margin of one step 6, 6, 6 and 6, 5, 7, and a margin of two steps
code 5 every time. Codes 5 to 7 open within about one step of each other at the typical corner, so
the margin gives up about one step of opening for a choice that does not follow the spread. The
measuring states of attempt 10 at +200 ppm held 99.98 and 99.89 % with seed 3, so the row passes
at the bench's seed with little to spare.

With attempts 5, 9 and 10 in the logic and KP still 160, ``python3 -m model logic`` (model, typical
parameters) passed ppm_plus_200 and ppm_minus_200. Both measuring states held the phase error within
one code in 100.00 % of cycles at either sign (worst 0.96 code), the tracking runs held 99.97 and
99.99 %, and training picked CTLE code 5 at 0 and +-200 ppm. The nominal case's measuring states
held 99.84 and 99.55 %, a miss that the bench does not check. On the model bench at the fast corner
(``python3 -m model run --corner ff``, model, on its own block runs) training picked CTLE code 6
instead of 7, and the tracking runs held 100.00, 99.93 and 99.85 % at 0, +200 and -200 ppm against
99.72 % at -200 ppm before, still short of the plan's 99.9 %. Jitter tolerance there was 1.508 UIpp
at 2 MHz (PRBS7 1.587) and 0.205 UIpp at 50 MHz.

The fast corner's tracking row was then attempted on the parameters that this model bench run wrote,
with the same copy of ``model_bench`` and the bench's own ``ppm+200`` and ``ppm-200`` scripts (train,
then 20,000 cycles of tracking, seed 1). Gains were written before training.

11. As 5 in tracking as well (the same change as 6): 99.88 and 99.84 % at +200 and -200 ppm against
    99.93 and 99.85 %. Not kept.
12. A screen of KP and KI. Lower KP shortened the dither across the large steps, and more KP or KI
    lengthened it:

    ===========  ==============  ==============
    KP, KI       ff +200 ppm, %  ff -200 ppm, %
    ===========  ==============  ==============
    128, 8192    100.00          100.00
    144, 8192    99.99           99.99
    160, 4096    99.98           99.89
    160, 12288   99.35           99.42
    192, 8192    97.95           97.79
    192, 12288   96.70           96.92
    224, 8192    96.01           96.01
    ===========  ==============  ==============

    On the typical parameters KP 128 trained on CTLE code 6 at -200 ppm against 5 at 0 ppm, and KP
    144 held 100.00 % at both signs on code 5. With the bench's jitter scripts KP 144 gave 1.534 and
    1.508 UIpp at 2 MHz (PRBS7, PRBS31) and 0.202 UIpp at 50 MHz at ff, and 1.656, 1.587 and 0.235
    UIpp at tt on the logic bench's typical parameters, where KP 160 gave 1.671 and 1.601 UIpp at
    2 MHz.
13. KP 144 (1/8 + 1/64 code) by default. Kept. The model bench then gives, at tt, ss and ff on its
    own block runs (``python3 -m model run --corner X``, model, 10.5 to 12.0 CPU minutes a corner):

    ============================================  ========  ========  ========
    figure, model                                 tt        ss        ff
    ============================================  ========  ========  ========
    phase error within one code, 0 ppm, %         100.00    100.00    100.00
    phase error within one code, +200 ppm, %      100.00    100.00    99.99
    phase error within one code, -200 ppm, %      100.00    100.00    99.99
    jitter tolerance at 2 MHz, PRBS7, UIpp        1.628     1.520     1.534
    jitter tolerance at 2 MHz, PRBS31, UIpp       1.601     1.482     1.508
    jitter tolerance at 50 MHz, UIpp              0.246     0.160     0.189
    CTLE code trained                             5         4         6
    ============================================  ========  ========  ========

    The 50 MHz figure at ss is lower than the last CI run's 0.253 UIpp. The bench's 50 MHz script on
    that run's ss parameters gave 0.191 UIpp with KP 160 and 0.157 UIpp with KP 144 (gains written
    before training), so part of the drop comes from the gain. Both lie above the row of 0.1 UIpp
    and the stretch of 0.15 UIpp.

With KP 144, ``python3 -m model logic`` keeps the phase error within one code in 100.00 and 100.00 %
of the measuring cycles at +200 ppm and 99.98 and 100.00 % at -200 ppm (worst 1.03 codes), the
tracking runs hold 100.00 % at both signs, and training picks CTLE code 5 at 0 and +-200 ppm. The
nominal case's measuring states hold 99.87 and 99.74 %, a miss that the bench does not check, where
the loop dithers on CTLE code 4 onto a code 1.13 codes from the ideal instant. The copy of
``model_bench`` with seeds 2 to 6 and 12 to 16 kept both measuring states at 99.95 % or more at
+200 and -200 ppm in all 20 runs, and every one of the 30 runs at 0 and +-200 ppm trained on CTLE
code 5.

Attempt 14, on the measured DAC table case, is described in section Data thresholds on the bent DAC
table. On that logic, with one update datapath for each slicer, the logic bench failed 2 of its 16
cases, both on data thresholds with +-45 mV offsets.

Interpolator phase curve bowed within each quadrant
---------------------------------------------------

The interpolator's phase against the fraction of unit current on the new axis was bowed. With half
the current on each axis the output lay 5.7, 4.3 and 8.0 ps (tt, ss, ff) past mid-quadrant, and the
second half of every quadrant was compressed. The two output poles delay the third harmonic of the
switched tail currents by a different fraction of its period than the fundamental, and the harmonic
then moves the zero crossing by an amount that changes sign across the quadrant. Unit weights could
not take the bow out, because odd quadrants used the units in reverse order. Their curve matches the
even quadrants' only for symmetric weights, and codes 8 and 24 shared one unit state. The symmetric
weights left steps of 2.0 to 5.9 ps and INL of 3.60, 3.14 and 5.39 ps (``python3 -m benches.pi
--corner X``, schematic).

A mux on every unit of ``rx_pi`` now passes line 15 - k to unit k in odd quadrants (``quad[1]`` xor
``quad[0]`` set). Each quadrant then moves the units onto its new axis in the same order, from unit
0 up, and code c + 16 is code c turned by a quarter period for any weights. The ports, the
thermometer code and the logic are unchanged, and a one-code step still moves one line.

With the output filter unchanged, weights refitted to the three corners' curves gave largest steps of
4.70, 4.67 and 4.84 ps and INL of 1.27, 1.79 and 3.39 ps at tt, ss and ff. The run was a copy of the
bench (not kept) that drove the odd quadrants' lines in the new order, with the full 64-code sweep.
The fast corner kept more than half its INL, because its bow is 3.7 ps larger than the slow
corner's and one set of weights can't follow both.

The bow's spread over the corners was then measured for several output filters. Each filter was
run at codes 0 to 16 on the old weights, in a copy of the bench that edits the netlist (not kept),
which gives each corner's phase against the current fraction from the rising and falling edges. The
best 128-fin weights for the three corners together were predicted from those curves, and the
prediction lay within 0.07 ps of the full sweeps above. Swing is the smallest single-ended swing over
codes 0 to 16, and the bow is the phase past mid-quadrant at half the current:

=====================================  ================  ================  ==========  ==================
output filter (RL, CM, CO)             swing (mV)        bow (ps)          step (ps)   INL (ps)
=====================================  ================  ================  ==========  ==================
1.2k, 54f, 20f (first cut)             173, 144, 193     5.7, 4.3, 8.0     5.52        2.02, 1.78, 3.04
first cut, 10 fF on each pair gate     165, 127, 189     2.8, 0.3, 6.6     6.38        2.62, 2.41, 4.15
1.2k, 54f, 30f                         145, 119, 166     4.4, 3.2, 6.6     4.80        1.18, 1.53, 2.36
1.2k, 54f, 40f                         125, 101, 144     3.5, 2.3, 5.5     4.53        1.37, 1.35, 1.90
1.4k, 45f, 30f, bleeders 34 fins       156, 129, 178     5.0, 3.8, 7.1     4.80        1.15, 1.55, 2.66
1.84k, 35f, 40f, bleeders 38 fins      148, 119, 171     4.7, 3.7, 6.4     4.58        1.53, 1.47, 2.06
1.6k, 40f, 40f, bleeders 36 fins       141, 113, 162     4.4, 3.3, 6.2     4.62        1.55, 1.40, 1.95
1.6k, 40f, 40f                         150, 117, 175     4.3, 3.0, 5.8     4.48        1.15, 1.36, 1.78
=====================================  ================  ================  ==========  ==================

Figures are at tt, ss and ff, the step as the largest of the three, and the last two columns are
predictions. CO of 60 fF, and 1.6k with 40 fF and 30 fF, left a falling edge outside its
measurement window at ss or ff, the fault of the table run that section Interpolator table taken
before the duty cycle settled describes, and were not run again. Slower edges at the pair gates made
the bow smaller at tt and ss but not at ff, which widened the spread. Units of 2.5 uA a fin (256
fins) moved the predicted figures of the kept filter by at most 0.12 ps, so the units stay at 5 uA a
fin.

The kept filter is RL 1.6k, CM 40 fF and CO 40 fF, which puts the second pole near 45 ps, with unit
weights of 8, 8, 7, 6, 6, 6, 7, 7, 8, 9, 9, 10, 10, 10, 10 and 7 fins from unit 0. On the schematic
(``python3 -m benches.pi --corner X``):

==========================================  ==================  ==================  ==================
figure                                      tt                  ss                  ff
==========================================  ==================  ==================  ==================
monotonic over 64 codes                     yes                 yes                 yes
largest step                                4.49 ps             4.59 ps             4.40 ps
smallest step                               2.46 ps             3.08 ps             2.30 ps
INL, best-fit line                          1.26 ps             1.44 ps             1.88 ps
power, one instance with bias               0.50 mW             0.44 mW             0.55 mW
single-ended swing, smallest and largest    150, 223 mV         117, 157 mV         175, 269 mV
output common mode                          0.50 V              0.44 to 0.46 V      0.55 V
==========================================  ==================  ==================  ==================

The first cut gave a swing of 173 to 250, 144 to 192 and 193 to 273 mV and a common mode of 0.53,
0.47 to 0.49 and 0.58 V. The larger second pole costs 9 to 19 % of the smallest swing and about
30 mV of common mode, and a larger load resistor won back only part of it (table above). Both
figures were already short of the output levels of Block interfaces at the slow corner, and stay
so.

The ports and the supply current are unchanged, and the quadrant boundary run with 20 ps of skew
gave no extra or missing edge on ``ck_aon`` or ``clk_1g`` (``python3 -m benches.pi --boundaries
--corner tt``). The model bench then ran on the new tables, each corner with its own block runs
(``python3 -m model run --corner X``, model):

==================================================  ============  ============  ============
model figure                                        tt            ss            ff
==================================================  ============  ============  ============
jitter tolerance at 2 MHz, PRBS7 and PRBS31 (UIpp)  1.642, 1.714  1.146, 1.260  1.614, 1.614
jitter tolerance at 50 MHz (UIpp)                   0.209         0.191         0.223
phase error within one code at 0 ppm                100.00 %      100.00 %      100.00 %
phase error within one code at +200 ppm             99.86 %       100.00 %      98.70 %
phase error within one code at -200 ppm             99.85 %       100.00 %      98.36 %
largest frequency offset held                       500 ppm       500 ppm       500 ppm
==================================================  ============  ============  ============

The 2 MHz row is met at every corner, against 0.887, 1.207 and 1.270 UIpp before, close to the
1.495, 1.303 and 1.587 UIpp that half the old INL gave in the model (section Phase error at +-200
ppm on the interpolator's large steps). The phase error row stays open at tt and ff. Runs on tables
that differed by up to 0.10 ps, before the falling-edge fix of section Interpolator table taken
before the duty cycle settled, gave 1.656 UIpp and 99.91 % at tt and 1.017 UIpp and 100.00 % at ss,
so at tt the row lies within the spread that a change of training brings.

Interpolator table taken before the duty cycle settled
------------------------------------------------------

With the new output filter the lane run at the typical corner stopped in its block runs with "code
16 rising edge lies 0.526 off a quarter period after code 0" (``python3 -m benches.lane run --corner tt``).
The table of codes 0 to 16 held each code for two periods and timed it in the second. A code step
shifts the output's duty cycle for a few periods, so the rising and falling edges of code 16 moved
apart. After the step to code 16 the high time was 121.5, 124.7, 124.9 and 125.0 ps in the first
four periods at tt. Code 16 then lay 0.55 and 0.49 ps from a quarter period after code 0 on its
rising and falling edges at tt, and 0.90 and 0.97 ps at ss, against the 0.5 ps that the table's
symmetry allows. The first-cut filter's faster edges had kept the same effect at 0.10 to 0.44 ps.
Held for six periods, code 16 lay within 0.06 ps at tt and ss (runs of a copy of the bench's table
run, not kept).

The table now holds each code for four periods and times the last. Code 16 passes the check at tt and
ss (``pi.code_delays``), and at tt the table's largest step and INL (4.48 and 1.24 ps) match the
full sweep's within 0.02 ps. The full sweep keeps its two-period hold, and its delays lie within
0.53 ps of the table's.

The model bench at the fast corner then stopped with "output: 0 rising crossings in the window, one
expected" (``python3 -m model run --corner ff``). One code's falling edge lay at the end of its
one-period window and, still moving by a fraction of a picosecond from period to period, fell
outside it in both periods. The falling edge is now timed in the window half a period earlier, where
it lies as far from the window's ends as the rising edge does in its own. Measured both ways on the
same waveforms, the tables at tt and ss moved by at most 0.06 and 0.10 ps.

Model parameters from a lane run
--------------------------------

``python3 -m model.params --lane build/run/lane/tt`` rebuilt the block figures from the lane log and
the pulse runs' waveforms, and two of its steps no longer matched the lane. It moved the log's
predicted instants back to the chain code by the trained interpolator code, but the log predicts
them at the lane's own block-run choice of code. The two codes had matched (code 0) until the new
interpolator, on which the logic trained on code 62 while the block runs chose code 13, and phase 0
landed at -78.8 ps instead of 112.6 ps. It also read the pulses without the line delay that the
block runs add, so every pulse sat 990 ps early. The logic bench on that file failed five cases.
The generator now reads the lane's ``blocks.json``, and its file equals the one that the model bench
writes from its own block runs at the same corner, line for line.

On the file regenerated from the lane run at tt (``python3 -m benches.lane run --corner tt``, then the
generator), the logic bench fails the same three cases as before (``python3 -m model logic``). At
+200 and -200 ppm tracking keeps the phase error within one code in 99.86 and 99.85 % of cycles
(96.59 and 98.83 % before), but in the measuring states it stays within one code in only 86 to 87 %
(worst 2.3 to 2.5 codes), and training at +-200 ppm picks CTLE code 5 against 6 at 0 ppm. With the
earlier file and only its interpolator table replaced by the new one (a diagnostic file, not kept)
the measuring states held 99.71 and 99.77 %, so the drop there follows the file's other figures
(the nine-point DAC table, the shorter pulses and the instants of the new chain runs), not the
interpolator table itself. The cause is not found yet.

Data thresholds on the bent DAC table
-------------------------------------

The logic bench's dac_table_offsets_45mv case trains on the first cut's DAC table at the typical
corner (61.2, 120.6, 200.2 and 272.6 mV at codes 32, 64, 96 and 127, mirrored below zero) with
+-45 mV of slicer offset, and checks each trained data threshold against the centre between the
clean outer and middle medians (``python3 -m model logic``, model):

=====  ======  ======  ================  =============  ==========
phase  slicer  code    threshold (mV)    centre (mV)    step (mV)
=====  ======  ======  ================  =============  ==========
0      hi      19      81.34             79.25          1.91
0      lo      -18     -79.42            -78.30         1.91
1      hi      61      70.03             79.16          1.86
1      lo      -60     -68.17            -78.40         1.86
2      hi      18      79.43             79.44          1.91
2      lo      -18     -79.42            -78.09         1.91
3      hi      60      68.17             78.67          1.86
3      lo      -60     -68.17            -78.00         1.86
=====  ======  ======  ================  =============  ==========

The logic centres each data threshold halfway between its two medians in code, and the model maps
the code through the table, linearly between measured codes, which gives the thresholds above
exactly. On phases 1 and 3 the offset puts the centre in the table's bend. For the upper slicer of
phase 1 the outer median lies at code 97.3 and the middle median at code 23.5 in the slicer's own
frame, so halfway in code is code 60.4 (a threshold of 69.0 mV), while the centre in millivolts
needs code 65.4. The steps grow from 1.86 to 2.49 mV a code across code 64, and the table lies 16.8
mV (7.8 steps) below the straight line from zero to full scale there. On phases 0 and 2 the centre
lies near code 18 on the straight part. The upper slicer of phase 0 still misses by 2.09 mV against
a 1.91 mV step. The clean medians put its halfway point at code 18.3 and its centre at code 17.9, so
the medians that the sign-sign search found lie a few tenths of a code from them, enough with the
rounding to a whole code to give code 19.

Neither the centring criterion nor the check is at fault. The criterion is exact when the DAC's
integral nonlinearity stays within one step, which is what the Receiver slice architecture asks of
the DAC, and the check is that requirement's own test. The fault is the table. The replica DAC
bent the same way (61.3, 121.4, 201.9 and 275.4 mV at the same codes at tt in the last CI run).
The present DAC cuts the nonlinearity to 1.3 to 4.6 steps (Threshold DAC attempt 4), still more
than one step. The case stays in as a listed miss until the DAC is straightened.

With the changes of section Logic bench at +-200 ppm, attempts, and one update datapath for each
slicer, the case trained on CTLE code 5, and the upper and lower thresholds of phases 1 and 3 lay 9.9
to 10.9 mV inside their centres (68.2 mV against 78.1 to 79.1 mV), and the upper threshold of phase
0 3.1 mV outside against a 1.91 mV step, as in the table above (``python3 -m model logic``, model).
On the present logic, with the shared datapath, the thresholds of phases 1 and 3 lie 8.8 to 10.1 mV
inside their centres and the lower threshold of phase 0 2.2 mV outside against a 1.91 mV step.

The case measured_dac_offsets_45mv runs the same offsets on the measured table of
``tests/cases/model_tt.par`` (71.6, 141.3, 212.3 and 284.4 mV at codes 32, 64, 96 and 127), whose
steps lie within 2.15 to 2.33 mV a code and whose bend stays under 1 mV. It trains on CTLE code 5.
On the logic with one update datapath for each slicer, seven of the eight data thresholds lay within
2.14 mV of their centres, but the upper threshold of phase 2 sat at code 16 (80.8 mV) against a
centre of 78.2 mV, 1.16 steps of 2.24 mV away, so the case failed. The centre lies at code 14.8 in that slicer's frame, so the logic's halfway point was
more than 0.66 code off. The table's bend accounts for about 0.3 code of it, and the rest is the
spread of the two medians that the sign-sign search holds when it counts as settled. The outcome
follows the seed. On copies of the case with seeds 1 to 10 the logic fails it in 3 runs, and with
KP 160 written before training in 2 of 4 runs, while seed 1 of the bench itself passed at KP 160
(worst 1.01 mV). Over those ten seeds the data thresholds of phases 0 and 2, whose offsets push them
outwards, sat 0.24 to 0.48 step outside their centres on average, as the table's bend predicts, and
every threshold spread by 0.3 to 0.5 step rms from seed to seed. Attempt 14 ran every tracker on
half of STEP during the centring as well, and failed 2 of the same 10 seeds, so it was not kept.
The median search and the halfway step are in ``rx_adapt``, where the fix belongs, and the case
stays in as a listed miss.

Deserialiser operating point at the slow cold corner
----------------------------------------------------

At ss_cold (slow devices at -40 C) the deserialiser testbench found no operating point, first in
its flip-flop setup deck and then, run alone, in the block's own operating point and in the main
deck ("Transient op failed, timestep too small" after gmin and source stepping had failed). The
singular-matrix warnings named flip-flop internal nodes, such as x1 of a rising-edge cell and a of
a falling-edge one. Halving the setup deck left one rising-edge and one falling-edge flip-flop on a
resting clock, and that pair still failed under KLU, while each alone converged. While the clock
rests, a true single-phase flip-flop leaves some dynamic nodes with no DC path (node b of the
falling-edge cell with its clock low, for example), so only leakage ties them, and slow devices at
-40 C leak least. The default solver instead of KLU, ``.ic`` on the clock and every keeper node,
and a 1 Tohm shunt each failed alone.

The testbench's three decks now carry ``.option rshunt=1e10``, the 10 Gohm path that the slicer
decks already use, and the power-up state of the lane decks, ``.ic`` without ``uic`` holding the
clock low and every keeper node high. The shunt alone let ss_cold converge, but the block's own
operating point at ff_hot_low then failed after 10 CPU minutes. With both, every crossed corner and
tt and ss converge, by dynamic gmin stepping except the operating-point deck at ff_hot_low, which
needs source stepping. With the 0.15 fF local wire the shunt's time constant is 1.5 us against the
250 ps clock. The circuit is not changed, because ``ck_aon`` is never gated and every dynamic node
is driven again within each clock period. ss_cold now passes, with its operating point in 9 CPU
seconds (schematic, ``python3 -m benches.deser --corner ss_cold``). The locked fast corner (-40 C)
had failed in the same way, in the block's operating-point deck, before this fix. With it and the
phase-0 retiming below, the testbench reads every word right at the locked slow and fast corners,
with the words changing 33.9 to 35.2 ps (ss) and 18.5 to 19.8 ps (ff) after clk_1g falls
(``python3 -m benches.deser --corner X``, schematic, 18 and 15 words).

Phase 0 retimed against its own clock edge
------------------------------------------

At ss_rc_low the deserialiser testbench read 12 of 15 words wrong, with -16.5 ps of retiming slack
and 0.26 ps of hold on phase 0. Phases 0 to 2 were retimed on the next rising edge of ``ck_hi``,
which is ``ck_aon`` through two inverters. Phase 0 is sampled on the same clock edge that starts
``ck_aon``, so that edge reaches the retiming flip-flop about when the new decision does. At
ss_rc_low ``ck_hi`` rises 43.8 to 46.3 ps after the bench clock's edge, and the testbench's
decisions change 45 ps after their sampling edge, so the flip-flop raced the change. The block
holds no resistor or capacitor that the corner scales, so the locked slow corner gives exactly the
same run, and ff_hot_low kept only 7.8 ps of hold. The margin was the slicer's clock to output less
the delay of the ``ck_hi`` buffer, two delays that do not track. At ss the slicer takes 65 ps at
22 mV of overdrive and less at larger ones.

Phase 0 is now retimed on the falling edge of ``ck_hi``, two UI after sampling, and then on the
next rising edge, so its decisions enter the history in the same cycle as before and the word
order is unchanged. Phases 1 and 2 stay on the rising edge and phase 3 on the falling edge. Each
of ``hi``, ``lo`` and ``err`` gains two flip-flops for the one it loses, 113 in all and 1485
transistors. The present testbench (``python3 -m benches.deser --corner ss``, schematic, 18 words)
gives on the previous and the present schematic:

================================================  ==========================  ==========================
figure                                            previous                    present
================================================  ==========================  ==========================
word errors                                       14                          0
retiming slack, phases 0 to 3 (ps)                -16.5, 168.6, 106.1, 174.0  112.0, 169.7, 107.0, 174.5
hold after phase 0's capture edge (ps)            0.10                        124.7
word change after clk_1g falls (ps)               33.9 to 35.1                34.0 to 35.2
clk_1g fall after and before a ck_hi rise (ps)    170.6, 77.1                 169.4, 78.0
flip-flop setup, rising and falling edge (ps)     16.7, 11.7                  16.7, 11.7
power (mW)                                        0.216                       0.239
================================================  ==========================  ==========================

The extra load on ``ck_hi`` moves the other figures by about 1 ps. The three flip-flops add
about 8 uW at ff_hot_low (0.283 to 0.291 mW), where the previous schematic also read every word right, and
the typical corner moves from 0.26 to 0.27 mW. The larger step at ss is measured against a history
that carried wrong words, and it was not separated further. Every crossed corner now passes, with 96
to 112 ps of slack and 124 to 140 ps of hold on phase 0 (``make crossed BLOCK=deser``). The lane at
ss, run on the interpolator and slicer DAC before the present ones, kept its figures with the new
retiming: no bit error in 263 bits, a 118.7 mV and 0.639 UI sub-eye, 0.194 pJ/bit, and the same
codes (``python3 -m benches.lane run --corner ss``). The lane has not been run on the present interpolator,
DAC and retiming together.

Threshold DAC range at the slow cold corner
-------------------------------------------

At ss_cold the slicer testbench's nine-code search reaches -234.6 and +239.3 mV, below the 260 mV
that the architecture asks of the DAC and, by 1.5 mV at the negative end, below the outer level D
of 236.1 mV that the CTLE's best code gives there, so the outer thresholds can't be placed at that
corner. The full scale rises with temperature, which the DAC's reference does not take out:

==========  =====================================  =================  ==========================
corner      devices, vdd, temperature, passives    full scale (mV)    run
==========  =====================================  =================  ==========================
ss          ss, 0.665 V, 125 C, 1.2 and 1.1        -301.4, +309.2     ``--table --corner ss``
ss_cold     ss, 0.665 V, -40 C, 1.2 and 1.1        -234.6, +239.3     ``--corner ss_cold``
ss_rc_low   ss, 0.665 V, 125 C, 0.8 and 0.9        -304.1, +313.0     ``--corner ss_rc_low``
ff          ff, 0.735 V, -40 C, 0.8 and 0.9        -286.7, +290.9     ``--table --corner ff``
ff_hot_low  ff, 0.665 V, 125 C, 0.8 and 0.9        -310.8, +318.3     ``--corner ff_hot_low``
ff_rc_high  ff, 0.735 V, -40 C, 1.2 and 1.1        -286.6, +290.2     ``--corner ff_rc_high``
==========  =====================================  =================  ==========================

All runs are ``python3 -m benches.slicer`` on the schematic with the present DAC. The two slow
corners, which differ only in temperature, lie 22 % apart, and the fast ones, which also differ in
supply, 9 %. In both pairs the hot corner has the larger full scale, while the passive spread
moves it by 1 % or less. The replica DAC before it showed the same trend more strongly (-217.4 and
+221.8 mV at ss_cold, a mean step of 2.57 mV at ff_hot_low), and the present DAC's triode device,
which compresses the top codes, brought ff_hot_low within the step. The mechanism at ss_cold is not
yet separated and no fix was tried here. The case stays in the crossed-corner results as a listed
miss.

Interpolator sweep not closed at ss_cold
----------------------------------------

On the present interpolator the code sweep at ss_cold stops with "one code measured 0.53 ps apart
at the start and the end" (schematic, ``python3 -m benches.pi --corner ss_cold``, 2.8 CPU minutes).
The sweep measures its first code again after the last, and the two readings must agree within
0.5 ps before any step or nonlinearity is reported, so the case gives no figure there and stays a
listed miss. The other three crossed corners pass with steps of 4.50 to 4.70 ps and 1.33 to
2.10 ps of nonlinearity. The sweep holds each code for two periods, and a code step shifts the
output's duty cycle for a few periods (section Interpolator table taken before the duty cycle
settled). The first reading came from rest after the start-up, the second after a step from code
63, so the check compared two conditions rather than the same code twice. The sweep now opens
with code 63, and ss_cold closes and passes with a largest step of 4.68 ps and 1.90 ps of
nonlinearity (``make crossed CORNER=ss_cold BLOCK=pi``, schematic). The other three crossed cases
of the interpolator in Crossed corners were run before that change.

Threshold codes behind their values after a command
---------------------------------------------------

The first shared update datapath also converted each threshold to its code at the tracker's turn
and registered it there. A command that moves every threshold at once, such as the halfway step at
the end of centring, then reached the slicers up to 12 cycles later. At the start of tracking the
lower data thresholds still sat at the middle median (codes 1, 130, 0 and 2 in the nominal case),
and ten cases of the logic bench failed with 15 to 42 bit errors in the first 6 ns of tracking
(model, ``python3 -m model logic``). Each code then followed its threshold in the same cycle, at
about 450 cells, and every case that passed before passed again. The reworked rx_adapt moves each
threshold at its turn again, and the sequencer now raises ``trained`` 15 cycles into tracking, after
the halving's round, with the replica's classes until then (Receiver logic, section Training).

Vote product as shifts and adds
-------------------------------

The product of the vote sum and its reciprocal from the table was written as shifts and adds on the
sum's magnitude. Synthesised alone for asap7, rx_cdr grew from 4,491 to 4,756 cells, because yosys
already narrows its own multiplier to the operands' widths. The multiplier was kept.

Shared PRBS step
----------------

One generator step on a selected word, in place of one for each branch of the replica and of the
checker, left rx_prbs at 1,845 cells against 1,826, because synthesis already merges the branches'
steps. The change was not kept.

Median searches settled on fewer reversals
------------------------------------------

With the shared update datapath a median search reverses at most once a turn, and training took
17,369 cycles in the nominal case against 13,028 with one datapath for each slicer, most of it in
the two centring states (model, ``python3 -m model logic``, both on the sequencer that measured
phases 0 and 2 at once). Settling on 4 reversals in place of 12
cut training to 14,466 cycles, but the nominal case then trained on CTLE code 6 instead of 5 and
the +200 ppm case on code 7, so the searches keep 12 reversals and the longer training.

Logic above its cell budget
---------------------------

The rework brought the flat count for asap7 from 20,773 to 16,129 cells, twice the budget of about
8,000 (``make synth``, README, section Results). Syntheses of single modules show where the cells
are. rx_cdr with its two gain products replaced by constant shifts still maps to 3,244 cells, and
with rx_seq (1,718), rx_prbs (1,938), rx_regs (1,638), rx_gearbox (453) and the top's own 187 the
modules other than rx_adapt come to about 9,200, above the whole budget. In rx_adapt, syntheses
of the module alone with one part left out each (7,837 cells then) gave about 830 cells for the
reversal counting, 630 for the per-slicer popcounts, 570 for the shared multiply and limit and 450
for the code conversion, besides about 600 flip-flops. The reversal counting then moved into the
shared datapath (about 250 cells saved), and the counts and stores lost their reset. On the
present module (6,980 cells alone) the halfway adders take 209 cells and the measuring-start adders
184. A single module's count moves by up to 6 % from run to run. A further cut needs rx_cdr, rx_seq
and rx_regs reworked beyond their multipliers and time-outs, and the adaptation's per-slicer
counting and conversion done in fewer cells. The finding stays open.

The figures above are from the logic whose sequencer measured phases 0 and 2 at once. The present
sequencer measures them in turn and picks the lowest code within a margin of the largest opening,
and its flat count is 16,855 cells, with rx_seq at 2,220, rx_cdr at 4,683 and rx_adapt at 7,077
(``make synth``).

A rework of rx_cdr, rx_prbs, rx_regs, rx_gearbox and the top brought their cells from 9,071 to
5,817 against 4,500, and the flat count to 14,075 (``make synth``). Three causes of the excess lay
in the flow's mapping. A plain ``+`` becomes a Kogge-Stone adder, 107 cells at 19 bits against 55
for a ripple chain, and rx_cdr maps to 3,296 cells with ``+`` against 2,761 with ripple chains. A
flip-flop with reset maps to a cell with an inverted output and an inverter. A register that holds
its value does so through a multiplexer on every bit. The adders are now ripple chains, flip-flops
loaded before they are read have no reset, and counts and codes that wait add zero instead of
holding. Besides, the vote normalisation multiplied 19 by 19 bits where 6 by 11 suffice, the gains'
top-bit search and shifts on 16-bit registers gave way to a shift and an optional second term, the
1000-cycle mean dropped its unwrapped sum for steps weighted by the cycles left, the gearbox
captures on both edges of clk_500 without enables, and the time-outs are exponents of 2. The logic
bench's output is the same, record for record, in all 17 cases (model, ``python3 -m model logic``).

rx_cdr still maps to 2,759 cells against 1,400. Syntheses of an intermediate version (about 3,000
cells) alone with one part left out each gave about 430 cells for the two gain products, 340 for
the two vote popcounts, 250 for the normalisation's product, 230 for the mean, 280 for the
interpolator controls, 200 for the lock detector and 170 for the class outputs' selection between
slicers and replica. The present module alone has about 630 inverters, most of them on the outputs
of full and half adders, and 150 buffers. A thermometer
decode that maps to 40 cells alone against the package's 98 gave 2,812 cells in rx_cdr against
2,761, since it sits behind the accumulator's ripple chain, and was left out. rx_prbs (1,441 against
1,300) keeps two popcounts of 32 bits and two of 16, two PRBS generators of about 135 cells each and
a 32-bit saturating error count, and rx_regs (1,255 against 1,200) a read multiplexer of about 510
cells over 44 addresses and 87 cells that decode the time-out exponents for rx_seq. The top's own 170 cells
against 150 are mostly the decoded word and the invalid symbols, whose exclusive-or the flow maps
to half adders and inverters. A further cut of rx_cdr needs a different loop structure, such as
fewer votes a cycle or a loop update every other cycle, which changes the loop's behaviour and has
not been tried. The finding stays open.

Measuring quantile lost between passes
--------------------------------------

The shared update datapath was first built on a sequencer that measured phases 0 and 2 at once. Its
error trackers therefore kept the 15/16 quantile of the middle level in the threshold itself until
the next code's coarse step, and the opening was read from the threshold. The present sequencer
measures phase 0 and then phase 2, and phase 0 votes again during phase 2's pass. With the two put
together as they were, phase 0's error threshold stayed at the quantile when its pass ended, so it
voted from there and then tracked the middle median through both windows of phase 2's pass. Phase
0's opening at the score was then the outer quantile less a threshold near the middle median, and a
code's opening was in effect that of phase 2 alone.

The logic bench did not show it. On that logic 15 of its 17 cases passed, the two +-45 mV cases
failing, and at +-200 ppm the measuring states held 99.98 % or more with CTLE code 5 (model,
``python3 -m model logic``). The unit testbench ``tb_adapt``, which takes ``rx_adapt`` through both
passes, read a phase 0 opening of 84 steps from quantiles 28 codes apart. At the store command each
measured error tracker then swapped the quantile into its middle store and returned to the middle
median, which cost a multiplexer and no flip-flop. With it ``tb_adapt`` passed and 16 of the 17
logic cases passed at the bench's seed (model, ``python3 -m model logic``). In the reworked rx_adapt
the tracker returns to its middle median at its turn and keeps the opening of the pass instead of
the quantile (Receiver logic, section Training).

The margin that the sweep needs was then checked on seeds. Copies of the +-200 ppm cases with seeds 2
to 6 and 12 to 16 kept both measuring states at 99.95 % or more in all 20 runs, but the copy at +200
ppm with seed 3 trained on CTLE code 6 against code 5 at 0 ppm. With one datapath for each slicer
every such run had trained on code 5. Copies of measured_dac_offsets_45mv with seeds 1 to 10 fail in
3 runs (seeds 4, 5 and 9, by 2.5 to 2.9 mV against a 2.24 mV step), the same share as with one
datapath for each slicer. That case passes at the bench's seed by the seed alone, and the finding
behind it (Design review, R12) stays open.

Pulse runs at the slow cold corner
----------------------------------

At ss_cold the lane's block runs stopped in five of the eight CTLE pulse runs (codes 1, 3, 4, 5 and
6). Dynamic gmin stepping, true gmin stepping and source stepping failed, and the transient's own
operating point then ended in "timestep too small" naming iref, with NaN on every node, on KLU and
on the default solver. Codes 0, 2 and 7 converged, and every code converged at ff_hot_low. The
deck of code 1 was halved, taking the operating point alone on the default solver, as the pulse
runs use it:

=========================================================================  ==========================
pulse deck of code 1 at ss_cold                                            operating point
=========================================================================  ==========================
whole deck                                                                 fails
without the idle slicer row                                                converges
without channel and termination, pads at 0.57 V behind 50 ohm              fails
slicer row and rx_bias alone, CTLE output a 0.435 V source behind 180 ohm  fails
slicer row alone, its dac_ib line pulled low by the row's own disable      converges
rx_bias alone                                                              converges
row and rx_bias, the row without its threshold DAC                         converges
row and rx_bias, the row without its SR latch                              only by the transient op
row and rx_bias, twelve separate slicers on their own dac_ib lines         converges
row and rx_bias, 1 Gohm from each of nn0 to nn6 to ground                  converges
row and rx_bias, 1 Gohm from each of np0 to np6 to ground                  fails
whole deck, 1 Gohm from each of nn0 to nn6 to ground                       converges
whole deck, 1 Gohm from each of the CTLE's six switch nodes to ground      fails
=========================================================================  ==========================

The CTLE is not needed for the fault. The idle row's thresholds are tied to code 0, so in each of
the seven magnitude bits both switches on the xn side are off, the magnitude switch (thr[k]) and
the sign switch (thr[7]). The node between them (nn0 to nn6) is held only by the leakage of those
two devices and the 10 Gohm shunt, and slow devices at -40 C leak least. At codes 0 and 2 these
nodes sat at 13 to 18 mV. The pulse deck places the row as one slicer whose every device is twelve
in parallel, and twelve separate slicers converged, so the stand-in makes the fault worse, but how
it does so inside the Newton iteration was not traced. The CTLE code changes only the leakage on its
own switch nodes, which moves the stepping's path and so decides which codes happen to converge.

The pulse deck now holds those nodes at 0 V for the operating point only (``.ic`` without
``uic``), and ngspice releases them at t = 0. They are found from the slicer netlist at the row's
code: for each bit that is off, the node between the magnitude and the sign switch on the side
whose sign switch is also off. All eight codes then run at ss_cold in 5.7 to 7.8 CPU seconds
each, and at tt, ss and ff in 5.6 to 8.4 s (schematic, the deck of ``benches.lane.run.ctle_pulse``). At tt
and code 5 the pulse record is the same to 20 nV on the same 1594 time points, and the operating
point is the same outside the idle row. Inside it nn0 to nn6 move from 23 mV to 0 V, the DAC's
mirror nodes by up to 52 uV and xn by 1.6 mV. The slicer is not changed, because a floating node
of this kind is cut off from xn and from its mirror by two off switches.

Slicer clocks high at rest at the slow cold corner
--------------------------------------------------

With the pulse runs mended, a whole deck at ss_cold (CTLE code 7, interpolator code 55, thresholds
59, 187 and 0, a 30 ps transient) found no operating point with KLU after 5.0 CPU minutes, and the
default solver, which the lane tries next, had not found it after 9.9 CPU minutes when it was
stopped. Holding every slicer's floating DAC nodes at its code, as above, did not help. Halved on
KLU, the deck without the deserialiser still failed, and it converged in 5 to 6 s without the
deserialiser and either the clock path (interpolators and clock buffers) or the slicer row. In the
deck without the row the four slicer clocks rest at 0.653 V, high, while the whole deck's operating
point at ss (125 C) has them at 0.12 V and at tt at 0.072 V. The clock buffers are AC coupled and
self-biased, so at DC their outputs rest wherever the trip points of the inverter chain put them.
At ss_cold that is high, which leaves every StrongARM evaluating at DC with its cross-coupled pair
bistable.

The lane deck's power-up state now also holds ck_i, ckb_i, ck_q and ckb_q at 0 V, as it holds
ck_aon, and ngspice releases them at t = 0, 50 ps before the first bench clock edge. The ss_cold
deck then converges with KLU by dynamic gmin stepping in 31 CPU seconds. Holding each slicer's
gated clock (clkg) low instead also converged, in 69 s. Holding o1 and o2 of each slicer high did
not, and was stopped in source stepping.

The lane's first run at ss_cold with the pulse runs mended then stopped in its first clock-chain run
in the same way, on KLU and on the default solver, after 6.3 CPU minutes (``make crossed BLOCK=lane
CORNER=ss_cold``). That deck holds the interpolators, clock buffers, bias and slicers without the
CTLE and the deserialiser, and it now starts the four slicer clocks low as well. Its operating point
at ss_cold then converges in 11 CPU seconds with KLU and 20 s on the default solver. The chain runs
time the slicer input's crossings from 0.3 ns on.

The first 0.9 ns of the whole deck at the three locked corners were run with and without the clock
hold (codes 5, 61, 36 36 35 35, 164 and 0, the same time points in both). At tt and ss the slicer
clocks rest at 72 and 123 mV, so the first clock edges move by up to 0.52 ps at tt, and from 0.7 ns
on every saved node agrees within 0.6 uV and the supply current within 20 nA, long before the first
symbol reaches the slicers at about 2.6 ns. At ff the kickback spikes at the slicer input still differ by up to 0.25 mV and the
clock edges by 0.05 ps at 0.9 ns. The run that held the gated clocks instead, whose operating point
differs from the unheld one by under 0.03 mV, gave the same differences at ff and under 2 uV at tt,
so the fast corner's deck moves this much with any change of its starting point. At tt the chain
runs' four sampling instants with and without the hold agree within 0.0001 ps (``benches.lane.run.aperture``
at tt, 2.2 CPU minutes each). With the slicer clocks and the idle row's DAC nodes held, the lane at
tt trained on the same codes (CTLE 5, interpolator 61, thresholds 36 36 35 35 and 164) and gave the
same bit count, sub-eye, energy and agreements as the last CI run, to the digits of the lane table
in timbre-duo, section Results (``python3 -m benches.lane run --corner tt``). The lane was not run again at
ss and ff.

Lane agreement at the slow cold corner
--------------------------------------

With both fixes the lane runs through at ss_cold (``make crossed BLOCK=lane CORNER=ss_cold``,
schematic). The run at ff_hot_low made its chain runs before they held the slicer clocks, which that
corner did not need, and its whole deck with the hold. Both decode with no bit error, but at ss_cold
the model's sub-eye height at phase 0 is 22.9 % above the transistors' and its sampling margin
32.0 %, against 20 % for each, while ff_hot_low agrees within 7.0 and 2.0 %. The logic trained
ss_cold on CTLE code 5, where the block runs' own choice is code 7. The model there sums the
isolated CTLE pulse runs, as at the locked corners. How much of the gap the CTLE's large-signal
behaviour explains at this corner was not examined in that run.

The same case run again on the corrected pulses and the present logic (``make crossed BLOCK=lane``,
schematic) trained ss_cold on CTLE code 6 and met every lane row: height within 3.3 % and margin
within 13.4 %, with no bit error in 264 bits, and ff_hot_low within 2.3 and 3.7 %. The correction of
the CTLE's large-signal response, which closed the gap at the locked corners, closes it here too.

Wake assertion at idle entry
----------------------------

With the typical parameters of the corrected pulses, the logic bench's idle_1ms_wake case counted
one wake violation, "interpolator code moved 0 cycles after the slicers woke", at the instant idle
began, not at wake (``python3 -m model logic``, model). The loop's last step before the freeze
leaves the logic on the same clk_500 edge that gates the slicers, and the interpolator model
registers the code once more, so the bench saw that step two cycles of clk_1g after the slicers
went off, where its counter of cycles since the slicers woke read zero. On the isolated pulses'
parameters the loop happened not to step on that edge. The assertion now tells the two cases
apart: a code move while the slicers are off counts once three cycles of clk_1g have passed, so the
hold through idle is checked as well, and a move within the pipeline's refill after the slicers
rise counts as before. The case then passes with no violation.

Logic bench on the corrected pulses
-----------------------------------

The committed typical parameters were generated again from the lane run at tt on corrected pulses.
On them the -200 ppm case's third measuring state keeps the phase error within one code in 99.82 %
of cycles (worst 1.58 codes) against 99.9 %, where the isolated pulses' parameters gave 99.98 % or
more, and the case on the measured DAC table with +-45 mV offsets fails at the bench's seed, with
the upper threshold of phase 2 2.8 mV from its centre against a 2.24 mV step
(``python3 -m model logic``, model, 102 CPU s). Both stay in as listed misses. The corrected pulse
puts the lock instant up to 1 ps later and changes the detector's slope near lock, and no loop
change was tried on these parameters yet.

Jitter tolerance on the corrected pulses
----------------------------------------

With each CTLE code's pulse corrected by the burst fit, the model bench of the clean-clone CI run
estimates the jitter tolerance at 2 MHz at 0.828, 1.420 and 0.000 UIpp at tt, ss and ff (worse of
PRBS7 and PRBS31; PRBS7 alone 1.432, 1.573 and 0.296), against 1 UIpp, and at 50 MHz at 0.126, 0.164
and 0.101 UIpp (``python3 -m model run --corner X`` as bench model, estimates at 1e-12 with 0.01 UI
rms jitter and 1.5 mV rms noise). The same design on isolated pulses gave 1.601, 1.482 and 1.508
UIpp at 2 MHz and 0.239, 0.169 and 0.200 UIpp at 50 MHz. Neither the circuits nor the logic changed
between the two. The model's sub-eye at phase 0 fell from about 100.7 to 89.0 mV at ff and its
sampling margin from 47.7 to 39.7 mV, and both now agree with the transistor lane within 5 %
(lane table of the README), so the earlier figures came from a model about 25 % too optimistic at
ff. At ff the first PRBS31 trial, 0.1 UIpp at 2 MHz, already estimates an error probability of
1.3e-12, so the usable window at 1e-12 is about used up by the static eye and one code of dither.

Trials on that CI run's ff parameters, each the bench's own PRBS31 jitter sweep (model, a few CPU
seconds each, outside the bench):

===============================================  ==================
change                                           jtol 2 MHz, UIpp
===============================================  ==================
none (KP 144, sweep margin 2 steps, code 6)      0.000
KP 160                                           0.172
KP 192                                           0.000
KP 256                                           0.000
sweep takes the largest opening (margin 0)       0.000
CTLE code 5 forced                               0.000
CTLE code 6 forced                               0.103
CTLE code 7 forced                               0.000
===============================================  ==================

No loop gain or CTLE code recovers the row, because it is bounded by the fast corner's eye, not by
the loop. The row stays open until the eye at ff grows (CTLE gain and peaking at ff, the slicers'
share of the noise budget) or the dither shrinks. The typical corner misses by less (0.828 UIpp,
PRBS31), and the slow corner meets it.

Junction areas in a clean-clone CI run
--------------------------------------

The device symbols took junction areas and perimeters from the kit's design rules (the trial of
Fast-corner time step above), and the whole deck ran at 5 ps at tt and ss and 2.5 ps at ff. A
clean-clone ``.ci/run`` on that design (commit 2728335, machine shared with other runs, so its CPU
time of 135.7 minutes is not comparable) gave, on the schematic:

======================================  =========  =========  =========
figure                                  tt         ss         ff
======================================  =========  =========  =========
bit errors, bits compared               0, 267     0, 260     0, 263
smaller sub-eye height, mV              102.4      129.9      86.5
sub-eye width, UI                       0.727      0.724      0.759
energy, pJ/bit                          0.254      0.203      0.326
height and margin agreement, %          1.1, 1.2   0.2, 1.7   8.5, 16.7
trained CTLE and interpolator codes     5, 43      5, 52      5, 50
whole deck, ngspice CPU minutes         16.8       14.9       23.1
jitter tolerance at 50 MHz, UIpp        0.104      0.091      0.046
jitter tolerance at 2 MHz, UIpp         1.071      1.026      0.179
======================================  =========  =========  =========

Every lane row held, and the whole deck took 55 against 67 CPU minutes over the three corners. The
50 MHz jitter tolerance, a row met before, fell below 0.1 UIpp at ss and ff (model, ``python3 -m
model run --corner X``), and the interpolator bench stopped at ss on its closing check (0.51 ps
against 0.5 ps). The interpolator sweep now opens with code 63, so that code 0 is reached by a
step at both ends of the sweep. The check then closed at ss_cold with areas (``make crossed
CORNER=ss_cold BLOCK=pi``, 4.71 ps largest step, 2.04 ps INL) and at ss without them (``python3 -m
benches.pi --corner ss``, 4.501 ps, 1.415 ps). The bench was not run again at ss with areas. The 50 MHz figure is
bounded by the eye at 1e-12 and the interpolator step near the lock code, not by the loop's gains
(next section), so it needs a wider eye at ss and ff or finer interpolator steps there. Until then
the symbols give no junction areas and the whole deck keeps its 2.5 and 2.0 ps steps.

Loop figures with junction areas
--------------------------------

With junction areas on every device, the model bench of a clean-clone CI run gave 0.104, 0.091 and
0.046 UIpp at 50 MHz at tt, ss and ff against the row of 0.1 UIpp, and at ff it kept the phase
error within one code in 90.50 % of cycles at 0 ppm and 12.48 % at -200 ppm. The CI run before it,
without the areas, gave 0.126, 0.164 and 0.101 UIpp and 99.94 % or more. The figures below come
from the model bench's own scripts (``model/corner_bench.py``) run outside the bench on the
parameter files that both runs wrote, at seed 1 unless stated (model, 2 to 55 CPU seconds a
script). Per-cycle traces came from a copy of ``model_bench`` that prints the sequencer state, the
codes, the integral word and the votes every cycle (not kept).

The -200 ppm figure was not a limit cycle. Training failed with cause 3, a replica synchronisation
time-out in the final retrain, so the loops were held and the tracking run measured the
transmitter drifting past a fixed code. The bench now counts such a run as 0 % and says so in its
note. The trace shows the cause in the final retrain's coarse step, where the accumulator coasts
for 256 cycles on the integral word. The word read 0.069 code a cycle on entry against a mean of
0.102, the phase drifted by 8 codes during the step, and the coarse data thresholds followed the
drifting samples up from 74 to 116 mV, against 66 to 70 mV after training at +200 ppm. The
decisions then erred about once in 100 bits, and the replica never saw 7 matching words in a row.
The integral word's spread in the measuring states, from which the coarse step takes it, is set by
KI, in thousandths of a code a cycle rms (KP 144 and 128 gave the same within 1):

====  ==========  ============
KI    at 0 ppm    at -200 ppm
====  ==========  ============
8192  10.6        13.4
6144  7.4         10.1
4096  5.0         7.0
====  ==========  ============

At KI 8192 this is a drift of 3.4 codes rms over the coarse step at -200 ppm, so the failure is
rare. At 0 and +-200 ppm on both ff files, seeds 2 to 7 failed one training in 36 with KP 144 and
with KP 96 and none with KP 128, and seeds 1 to 16, with two register writes ahead of training that
shift the run by a few cycles, failed none in 96 with KP 144 or KP 128. KI 6144 lowered the 2 MHz
figure at ss with areas from 1.026 to 0.800 UIpp, so KI stays at 8192.

The 0 ppm figure at ff with areas comes from the lock instant's place in the interpolator table.
Training picks CTLE code 5 at seed 1 and at 5 of seeds 2 to 7. The nearest code there lies 0.05 code
early, and the next one 1.016 codes late. The mean vote must be zero, so the loop steps to the far
code for 4 to 5 cycles, its delay, about once in 30 cycles, in the ratio of the mean votes at the
two codes (about 0.09 against 1). Each of those cycles lies 0.016 code (0.06 ps) outside the
window. KP 96 to 192 gave 90.3 to 90.6 %, and the seeds that trained on code 6 held 100.00 %.

The 50 MHz figures are bounded by the eye and the interpolator step, not by the loop gain. The
sinusoid's slope at 0.1 UIpp is 0.5 code a cycle against at most 0.14 on the proportional path, so
the loop does not follow it and its whole amplitude adds to the static phase. That phase is the
lock code in most cycles and the far code of the dither in the rest. With the I code held at the
mean code and the transmitter shifted in 2 ps steps, the estimate reaches 1e-12 at these phase
errors:

=========================  ==========  ==============  ==============
parameter file             CTLE code   early edge      late edge
=========================  ==========  ==============  ==============
tt, no areas               5           -1.40 codes     +1.50 codes
ss, no areas               5           -1.59 codes     beyond +1.7
ff, no areas               6           -1.39 codes     +1.24 codes
tt, areas                  5           -1.38 codes     +1.45 codes
ss, areas                  5           -1.31 codes     +1.77 codes
ff, areas                  5           -1.42 codes     +1.32 codes
=========================  ==========  ==============  ==============

With areas the dither's far code lies 0.78 code early at ss and 1.016 codes late at ff, which
leaves 0.53 and 0.30 code to the edges, or about 0.07 and 0.04 UIpp of sinusoid. At ss with 0.09
UIpp the worst phase error was 1.39 codes, in the cycles where the code stood on the far one at
the sinusoid's early peak. Every gain tried, down to a nearly open loop, gave the same figures
within the bisection's spread (jitter sweep of the bench at 50 MHz, UIpp):

===============================  ==========  ==========  ============  ==========
change                           ss, areas   ff, areas   ff, no areas  tt, areas
===============================  ==========  ==========  ============  ==========
none (KP 144, KI 8192)           0.091       0.046       0.101         0.104
KP 96                            0.100       0.042       0.097         0.107
KP 128                           0.091       0.040       0.103         0.107
KP 160                           0.100       0.056       0.098         0.106
KP 192                           0.094       0.039       0.102         0.107
KI 4096                          0.102       0.031       0.102         0.080
KI 2048                          0.094       0.052       0.104         0.104
KP 96, KI 4096                   0.089       0.048       0.104         0.099
KP 80                            0.097       0.050       0.095         0.109
KP 64                            0.083       0.056       0.099         0.106
KP 64, KI 2048                   0.094       0.040       0.098         0.089
KP 32, KI 1024                   0.090       0.047       0.099         0.102
KP 16, KI off                    0.091       0.057       0.100         0.107
sweep margin 1 step (OPEN_MIN)   0.084       0.058                     0.094
sweep margin 0                   0.070       0.056                     0.053
===============================  ==========  ==========  ============  ==========

A margin of one step trains ff on code 6, where the phase error stays within one code in 100.00 %
of cycles at 0 ppm, but the 50 MHz figure stays at 0.058 UIpp and tt falls to 0.094. KP 128 kept
every tracking run at 99.99 % or more on both sets of files, against 99.91 % at worst with KP 144
over seeds 2 to 7 at ff apart from its failed training, but the 2 MHz figure with PRBS31 over seeds 1 to 3 fell at tt with areas
(0.000, 0.292 and 0.894 against 1.071, 1.061 and 0.000 UIpp) and at ss with areas (1.043, 0.879
and 0.958 against 1.176, 0.958 and 1.061), so it was not kept. The 2 MHz figures with PRBS31 move
by up to 1 UIpp with the seed, because the first trial at 0.1 UIpp already lies near 1e-12 at tt
and ff.

The design is unchanged. With areas the 50 MHz row stays open at ss and ff and the phase error row
at ff at 0 ppm on CTLE code 5. A wider eye at 1e-12 at ss and ff, or shorter interpolator steps
around the lock codes, would move both. A vote that adds nothing below a threshold would shorten
the dwell on the far code, but the mean vote stays zero, so it cannot remove it, and it was not
tried. A coarse step of 128 cycles (COARSE 7), which halves the coast's drift, was screened on
trainings at +-300 and +-400 ppm, seeds 1 to 16, on the tt, ss and ff files with areas and the ff
file without. At +-300 ppm it failed none of 128 trainings against 2 at the default of 256 cycles,
but at +-400 ppm it failed 9 of 128 against 4, every one at ss at -400 ppm on CTLE code 7 (not
traced further), so COARSE stays at 8. The rare training failure at
-200 ppm needs a quieter integral word for the coarse step's coast, which was not tried.

Error trackers halved by the set-half command
---------------------------------------------

In the first form of the commands carried out at each tracker's turn, every tracker whose turn
carried the set-half command took the datapath's halving path, the error trackers included. The
error thresholds of phases 1 and 3 then moved halfway towards the store place that held the first
quantile of the phase before them, and the nominal case of the logic bench ended training with
them at code 34 instead of about 0 (model, ``python3 -m model logic``). Only the data trackers
halve now, and the error trackers of phases 0 and 2 store their middle median at that turn.

Synchronisation time-out after shorter measuring steps
------------------------------------------------------

With each measuring step counted from its own command, the measured threshold, which moves at its
turn up to 12 cycles after the command, tracked each quantile for 1 to 12 cycles less than
MEASURE. In the logic bench the case offset_40mv_d_1p2 then closed code 5 in the sweep by a
time-out, chose code 6 and failed with cause 3, a replica synchronisation time-out in the final
retrain, after a coarse step that left the upper data thresholds at code 41 (model, ``python3 -m
model logic``). The same case trained at seeds 2 to 4, and with the CTLE override at code 5 or 6
it trained at seeds 1 to 10, so the sweep's path set it up rather than the final retrain alone.
The coarse step differs from the logic before only in that each threshold starts it at its own
turn, and that logic also closed up to three codes of this case by time-outs at seeds 1 to 8.

A first attempt kept the data thresholds on their coarse step through the lock state. The case
then trained at seeds 1 to 8, but over seeds 1 to 6 at +-200 ppm the measuring states fell to
99.53 % within one code, several runs trained on code 6 and one on code 3, so it was dropped. Each
measuring step now lasts MEASURE + 12 cycles from its command, so the measured threshold tracks
every quantile for at least MEASURE cycles, as the logic before it did. The case then trains at
seed 1, and copies of all seventeen cases at seeds 2 to 4 passed 43 of 51 times against 41 of 51
on the logic before the rework (model, the bench's cases and judges with other seeds).

Adaptation above its cell budget
--------------------------------

The rework of rx_adapt and rx_seq brought the flat count from 16,855 to 12,949 cells, rx_adapt from
7,077 to 3,276 against 1,900 and rx_seq from 2,220 to 1,700 against 1,600 (``make synth``). In
rx_adapt the commands now take each tracker's turn, the fractions, stores and reversal counts ride
in rings, the arithmetic adds with ripple carries and each tracker keeps one 8-bit count. Syntheses
of rx_adapt alone with one part left out each (3,300 to 4,600 cells then) gave about 720 cells for
the twelve counts' carry-save trees (1,400 with the parallel-prefix adders of the first form),
about 270 for the class selection, of which decoding it once for each kind then saved 130, and 378
for the step's two shifts and add. The flow maps every full or half adder to a cell with inverted outputs and an
inverter on each, so an adder bit costs about three cells wherever the next stage is an adder too.
A one-hot turn read through a priority chain cost 240 cells more than the 4-bit turn and 80 fewer
once read through an AND-OR selection, and the step by AND-OR selected shifts cost 100 cells more
than the barrel shifts. The per-tracker counting stays, because every slicer must keep counting its
own symbols, so the budget needs fewer cells in the step, the stores or the counts' width. The
finding stays open.

Logic above its cell budget after both reworks
----------------------------------------------

The two reworks together gave a flat count of 10,114 cells (``make synth``). The sequencer then took
the time-out exponents from the registers as they are, instead of 16-bit limits decoded in rx_regs,
and its wake count shrank to 8 bits. rx_regs went from 1,255 to 1,100 cells and rx_seq from 1,793 to
1,584, and the flat count reads 9,889. The logic bench's output stayed the same, record for record,
in all 17 cases (model, ``python3 -m model logic``). The flat count was 9,780 after the first of the
two changes alone, so the second, which only removes logic, came out above it. Unchanged modules
moved by up to 10 % between these runs (rx_prbs 1,441 to 1,582), so a saving below about 150 cells
cannot be measured with one run.

A thermometer decode that compares the code's low bits, inverted in odd quadrants, with 2k gave
2,756 cells in rx_cdr against 2,736 and a flat count of 9,888, and was dropped. Carrying each
threshold's whole value in the adaptation's ring, so that the datapath reads no code register, kept
the logic bench's output but gave 3,366 cells in rx_adapt against 3,291, a flat count of 9,794 and
20 um2 more flat area, and was dropped too. The flow maps each full or half adder to a cell with
inverted outputs and puts an inverter on each output. A 16-bit ripple adder written with carries of
alternating polarity mapped to the same 16 full adders and 32 inverters, since the flow's adder
extraction chooses the polarity itself, and with its carries and operands kept as named nets it grew
from 64 to 98 cells with its register (yosys with the script of ``make synth`` on a test module).
rx_cdr (2,736 against 1,400) and rx_adapt (3,291 against 1,900) hold the largest gaps, in the parts
listed in sections Logic above its cell budget and Adaptation above its cell budget, and no further
cut within the architecture's rules was found. The finding stays open.

Logic paths beyond the clock period
-----------------------------------

A static timing run on the flat netlist of ``make synth`` (OpenSTA 3.1, ``sta`` on
``build/synth/rx_logic.v``, the slow corner's RVT Liberty files, ideal clocks, a 2 ns clock on
``clk_500``, no derate and no wires) gives a worst arrival of 10.8 ns. 338 of 1,259 endpoints of
``clk_500`` miss 2 ns: the interpolator controls and the accumulator (up to 10.8 ns), the threshold
codes (6.7 ns), the lock detector's sums (5.4 ns), the adaptation's counts (4.3 ns) and the error
count (2.5 ns). rx_cdr synthesised alone has a worst path of 7.5 ns and rx_adapt alone one of 3.3
ns. In one cycle the loop runs the vote popcounts, the normalisation's product, a gain product, the
integral word, the step, the accumulator and the Q code's step, about 15 ripple adders of up to 24
bits in series, and a full adder's carry with its inverter takes about 65 ps. Closing 2 ns needs the
loop's arithmetic pipelined within the latency rule and the integral path taken from the word's
value before the update, which changes the loop's timing and has not been tried. The finding stays
open.

Adaptation rework at the fast corner
------------------------------------

The rework of rx_adapt and rx_seq (sections Error trackers halved by the set-half command,
Synchronisation time-out after shorter measuring steps, Adaptation above its cell budget and Logic
above its cell budget after both reworks) passed 15 of 17 logic cases, +-200 ppm included, at 9,889
cells flat. In a clean-clone CI run with it, the lane bench at the fast corner trained on CTLE code
5 instead of 6, and there the model's sub-eye was 86.0 mV and margin 34.5 mV against the
transistors' 74.9 and 26.6 mV, a margin agreement of 29.9 % against the row's 20 % (``python3 -m
lane run --corner ff``, schematic; tt and ss met every lane row). The logic without that rework, on
the same block runs' parameters, trains on code 6 (model, the lane's training script), where the
earlier CI runs agreed within 2.3 %. The codes 5 and 6 lie close at ff, so a change in how the
openings are measured flips the choice, and the model overrates the eye at code 5. The rework is
therefore not in the design. The logic keeps the loop's, checker's, registers' and gearbox's rework
(14,075 cells flat), the -200 ppm case misses again (review item R6), and the model's accuracy at
the fast corner's lower codes is to be found before the adaptation's rework returns. The static
timing figures of section Logic paths beyond the clock period were taken on the logic with both
reworks; a rough run of the same kind on the logic in the design gave a worst path of 10.7 ns.

Adaptation rework with junction areas
-------------------------------------

With junction areas on every device, the logic without the rework also trains the fast corner's lane
on CTLE code 5. The reworked logic was trained on the model of the block runs of one clean-clone CI
run of that design, which ran the logic without the rework (``python3 -m benches.lane run`` and
``python3 -m model run`` at tt, ss and ff, whose block figures were the same in both benches). The
whole deck then ran on the reworked logic's codes with copies of those block runs (``python3 -m
benches.lane deck --corner X --codes FILE``, then ``python3 -m benches.lane.agreement``, schematic),
and the model bench's scripts ran on the same block figures (model). Both logics chose the same CTLE
code at every corner and the same mean interpolator code at tt and ff. At ss the reworked logic
locked on code 20 instead of 52, which lies two UI away and gives the same sampling instants. The
data thresholds differ by one or two DAC codes in some slicers.

======  ========  ====  ==  ==============  ==================  ======  ================  ================  ========================  ===========
corner  logic     CTLE  PI  thr_hi          thr_lo              errors  height agreement  margin agreement  jtol 2 MHz, PRBS7 and 31  jtol 50 MHz
======  ========  ====  ==  ==============  ==================  ======  ================  ================  ========================  ===========
tt      before    5     43  37, 37, 36, 35  164, 165, 165, 166  0/267   1.1 %             1.2 %             1.457, 1.071              0.104
tt      reworked  5     43  37, 35, 36, 37  164, 166, 166, 164  0/267   1.1 %             6.5 %             1.089, 0.202              0.101
ss      before    5     52  34, 35, 35, 34  162, 162, 162, 162  0/260   0.2 %             1.7 %             1.026, 1.176              0.091
ss      reworked  5     20  35, 35, 34, 34  163, 163, 163, 161  0/262   0.2 %             4.8 %             1.186, 0.614              0.091
ff      before    5     50  31, 31, 31, 31  159, 159, 159, 160  0/263   8.5 %             16.7 %            0.864, 0.179              0.046
ff      reworked  5     50  31, 31, 31, 30  159, 158, 159, 160  0/263   8.5 %             16.7 %            0.828, 0.304              0.051
======  ========  ====  ==  ==============  ==================  ======  ================  ================  ========================  ===========

The sub-eye height, width and energy of each whole deck were the same for both logics to the digit
shown (102.4, 129.9 and 86.5 mV). Both logics held 300 ppm and woke in 12 ns at every corner. The
lane rows therefore hold on the reworked logic, but the jitter tolerance at 2 MHz, set by PRBS31,
falls below its 1 UIpp row at tt and ss, where the logic without the rework met it in that CI run.
The 50 MHz row misses at ss and ff on both logics. At ff the phase error stayed within one code
in 90.5 % of the tracking cycles at 0 ppm on both logics, and at -200 ppm in 12.5 % on the logic
before and 100.0 % on the reworked one.

The bisection's second trial, at 0.894 UIpp, decides the 2 MHz figure. With an estimate below 1e-12
there, the search ends near 1.1 UIpp, and above it, below 0.9 UIpp. The logic before the rework
estimated 9.6e-13 (tt) and 2.4e-14 (ss) in that trial, the reworked logic 1.2e-11 and 6.1e-11. The
whole PRBS31 search at seeds 1 to 6 on the same parameters shows how near its limit the figure lies
for both logics (model, the bench's script with the seed changed):

======  ========  ========================================  =========
corner  logic     PRBS31 at 2 MHz, seeds 1 to 6 (UIpp)      seeds met
======  ========  ========================================  =========
tt      before    1.071, 0.983, 0.950, 0.226, 1.026, 0.282  2 of 6
tt      reworked  0.202, 0.000, 0.887, 0.463, 0.277, 0.767  0 of 6
ss      before    1.176, 1.176, 0.692, 0.630, 1.156, 0.894  3 of 6
ss      reworked  0.614, 1.098, 1.026, 0.842, 1.035, 0.966  3 of 6
======  ========  ========================================  =========

At ss the two logics cannot be told apart. At tt the reworked logic lies lower at four of six seeds,
with a median of 0.37 against 0.97 UIpp, and the logic before meets the row at only two seeds.
Single trials at fixed amplitudes, each from a fresh training, show no difference between the
logics. With seeds 1 to 10 the estimate exceeded 1e-12 in 6 of 10 trials at 0.7 UIpp at both
corners, and at 0.9 UIpp in 5 of 10 at tt and 3 of 10 at ss, the same counts on both logics, and it
spread from 2.5e-15 to 6.3e-10 between seeds. The trained thresholds move by one or two codes from
seed to seed with either logic, and at seed 3 the logic before trained tt on CTLE code 6 and the
reworked logic ss on code 6. A static estimate on the bench's noise and jitter with the phase held
off the lock point (random symbols, the tt codes of seed 1) gives the same figure for both sets of
codes within a factor of 1.3 at 1 and 1.5 codes early, where it is several decades larger than late,
so the thresholds do not set the difference either. The loop is the same in both logics. The 2 MHz
row at tt and ss therefore rests on the draw of the bench's seed for either logic, and in the
bench's own run the draw went against the reworked logic. A figure that the row can judge needs an
estimate that does not spread over decades from seed to seed, such as the mean over several seeds or
a longer measuring window, which has not been tried. The finding stays open.

CI time of the benches
----------------------

Two clean-clone runs of ``.ci/run`` took 132.9 and 170.1 CPU minutes with the same figures, against
about 95 for the benches, and the last run with the cuts below took 145.5 (README, section CI time). ngspice's own accounting (``.option acct``) of the typical corner's whole deck from the
last CI run, on its codes and cut to the first 2 ns, shows where the time goes. The transient
accepted 1,061 time points, rejected none, and took 3,953 Newton iterations, 3.7 a point. Of its
122.0 s, 110.2 s went to loading the devices, 4.4 s to factoring, 1.3 s to solving and 3.7 s to
truncation, and the operating point took 26.6 s. An iteration costs 28 ms for 3,027 BSIM-CMG
instances, about 9 us each. The deserialiser holds 1,485 of them (49 %), the twelve slicers 912
(30 %) and the two interpolators 528 (17 %). The mean step was 1.9 ps against the 2.5 ps bound, so
the bound sets most points, and the cost is the device count times the Newton iterations that the
circuit's edges need.

Attempt 1, a longer step. With junction areas on every device (a trial of the open item
junction_areas, not in the design), the fast corner's whole deck ran to the end at 2.5 ps in 22.1
CPU minutes, where without them it needs 2.0 ps and a retry at 1.8 ps (32.3 CPU minutes on the same
shared machine). At 3.5 ps it stopped at 11.09 ns, naming iref, and at 5 ps at 0.35 ns, naming padp, each
10 to 33 ps after the phase-0 or phase-2 slicers begin to evaluate. A time point of the typical deck cost
0.148 CPU seconds with the areas, against 0.116 without them. At the typical corner 5 ps ran through
in 7,206 time points against 10,796 at 2.5 ps, but took 19.4 CPU minutes, no less than the deck
without areas at 2.5 ps, and its sub-eye was 3.3 mV lower than at 2.5 ps (``python3 -m benches.lane run
--corner X`` and ``python3 -m benches.lane deck --corner X``, schematic). A longer step does not make the
deck cheaper, and the areas move every block's figures, so they wait for the wire-load study.

Attempt 2, the integration method and tolerances. The same 2 ns of the typical deck took 1,069
points and 4,039 iterations with gear integration and 1,060 points and 3,882 iterations with a
relative tolerance of 2e-3, against 1,061 and 3,953, so neither saves time.

Attempt 3, cuts that keep the figures. The interpolator bench's 64-code sweep runs at a 4 ps
largest step, which gave the same figures as 2 ps within 0.03 ps at tt and ff and cut the bench from
131.7 to 86.5 CPU seconds at tt (``python3 -m benches.pi --corner X``, schematic). The same step on
the 17-code delay table of the block runs moved the model's delays by up to 0.03 ps, and in a
clean-clone CI run the fast corner's jitter tolerance at 50 MHz fell from 0.101 to 0.099 UIpp,
across its row of 0.1, with the logic ruled out by rerunning the old logic on the same parameters
(model). The table therefore keeps 2 ps. The model bench's executable, built once by each bench
that runs the model (eight in a sign-off run), is compiled for size on one job, 46 instead of 66
CPU seconds, with the same output to the bit. The bits compared cannot shrink, as 263 to 267 stand
against the row's 254. The whole decks and the two sets of block runs, which the lane and the model
bench make alike because benches share no results, stay the largest parts. A cut of the order the
budget asks needs fewer device evaluations: fewer devices in the deserialiser's 113 flip-flops or
the interpolators, which is a design change. The finding stays open with the CI run's figure
(README, section CI time).

Doubled wire loads
------------------

The wire-load study doubled every estimated wire load, in the leaf blocks and in rx_slice, and ran
every bench at the three corners (``make wireload``, results in ``doc/wireload.txt``, schematic and
model). Every lane row held at doubled loads: no bit error in 263 to 264 bits, sub-eye heights of
97.3, 126.8 and 85.9 mV, widths of 0.739 to 0.767 UI and agreements within 14.8 %. The row that
broke is the jitter tolerance at 50 MHz, which fell to 0.096, 0.069 and 0.064 UIpp at tt, ss and ff
against 0.1 (model on the doubled loads' block runs).

The cause is the one found with junction areas (section Loop figures with junction areas). The
loop does not follow a 50 MHz sinusoid of 0.1 UIpp, so its whole amplitude adds to the static phase,
and the figure is set by the eye's width at 1e-12 less the dither to the interpolator code beyond
the lock. The doubled loads slow the slicers (clock to output at 22 mV from 49.4 to 57.7 ps at tt,
``python3 -m benches.slicer --table``), move the aperture 4 to 6 ps later (22.0 to 22.6 ps at tt
from the lane's chain runs) and narrow the model's sampling margin at tt from 48.0 to 38.9 mV, while
the interpolator step near the lock stays as it was. At ff the training also moved from CTLE code 6
to 5, where the dither's far code lies further off.

The threshold DAC, which already missed the 2.5 mV step and the one-step nonlinearity (open items
review_R3 and review_R12), got worse at ss: a largest step of 4.61 against 3.55 mV and a
nonlinearity of 7.6 against 4.6 steps. The deserialiser's word delay grew from 26.2 to 31.3 ps at
tt and from 35.2 to 42.7 ps at ss, and its flip-flops' setup time by about 5 ps, with every word
still correct and 98 ps or more of retiming slack. The clock buffer's delay rose by a quarter and the
skew of ck_aon behind the slicer clocks doubled (3.3 to 6.6 ps at tt), while the four-phase spacing
error stayed below 0.1 ps.

None of this is mended. A wider eye at 1e-12 at every corner, or finer interpolator steps around the
lock codes, would give the 50 MHz row room for the wire loads, and the datasheet lists the miss.
In the deserialiser's run at doubled loads the ck_aon pin figure (8.29 fF at tt) still holds the
extra 8 fF of bench wire, because the bench subtracted the wire at its estimated value. It now
subtracts the wire at the run's scale, which leaves about 0.3 fF as at the estimated loads.

Slicer bench's first flop without its clock resistor
----------------------------------------------------

The slicer bench's row writer names each retiming flop's clock node ckb{k} and ties it to the bench
clock ckb0 through 100 ohm, so for the first slicer the resistor has both ends on ckb0 and flop 0 takes
its clock straight from the source. The mismatch bench had the same writer. With a node of its own for
each flop's clock, the mismatch bench gave the same trimmed offsets (6.50, 4.50 and 3.50 mV at tt, ss
and ff), but the slicer bench's threshold search, which the lane's block runs use for the DAC table,
moved enough that the logic trained on CTLE code 6 at tt and code 5 at ff, against 5 and 6 before.
At ff the lane then missed its margin agreement row, 27.5 % against 20 %, with the model's margin
above the transistors' as in section Adaptation rework at the fast corner (clean-clone CI run on
a4bd372, ``python3 -m benches.lane run --corner ff``, schematic and model; the other rows held, and
tt gave 103.2 mV and 0.666 UI with 8.9 % margin agreement). The mismatch bench keeps the resistor.
The slicer bench is back to the writer as it was, until the model's accuracy at ff on code 5 is
mended, because the training's choice between codes 5 and 6 at tt and ff is marginal enough that a
millivolt in the DAC table decides it.

Threshold placement for the error rate
--------------------------------------

With junction areas back on every device, the model of the block runs (``python3 -m benches.lane
blocks --corner X`` on commit 4a44689) missed both jitter rows with the data thresholds halfway
between the medians, even with each trial pooled over three seeds: 0.000, 0.588 and 0.517 UIpp at 2
MHz and 0.103, 0.091 and 0.045 UIpp at 50 MHz at tt, ss and ff. The cause is the place of the
thresholds, not the loop. At the lock instant h(1) = h(0) a middle-level sample is an edge caught
halfway and moves 5.1 to 5.9 mV/ps rms, while an outer-level sample moves 0.14 to 0.46 mV/ps, so
0.01 UI of random jitter loads the middle margin 12 to 40 times as hard as the outer one. The
two-slope budget of the same parameter files (``python3 -m model.budget --par FILE --ctle 5``)
gives windows under 1e-12 of +-4.8, +-6.0 and +-3.9 ps with the thresholds halfway and +-8.0, +-9.7
and +-7.0 ps at 10/16 of the way to the outer median, with one DAC step taken off.

rx_adapt now places each data threshold THR_SPLIT sixteenths of the way from its middle median to
its outer median. The model bench's jitter scripts, run with a THR_SPLIT write before each training
on the same block figures (``python3 -m model scan --lane build/run/lane/X``, results in
``doc/thr_split_scan.txt``), gave (model, worse of PRBS7 and PRBS31 at 2 MHz, then 50 MHz, UIpp,
every trial pooled over three seeds):

========  ===============  ===============  ===============
setting   tt               ss               ff
========  ===============  ===============  ===============
8/16      0.735, 0.100     0.296, 0.093     0.241, 0.042
9/16      1.469, 0.160     1.337, 0.154     1.547, 0.105
10/16     1.482, 0.211     1.614, 0.203     1.601, 0.164
11/16     1.587, 0.274     1.685, 0.279     1.656, 0.227
12/16     0.000, 0.340     1.671, 0.322     0.000, 0.305
13/16     0.000, 0.000     0.000, 0.205     0.000, 0.000
========  ===============  ===============  ===============

The logic before the register, whose halfway placement 8/16 reproduces exactly, gave 0.000, 0.588
and 0.517 UIpp and 0.103, 0.091 and 0.045 UIpp in the same runs, a few cycles of training apart.
At 12/16 PRBS31 fails the first trial at tt and ff, because its longer runs spread the outer level
further than PRBS7 does and the threshold has come too close to it. Every row is met from 9/16 to
11/16 (the stretch row of 0.15 UIpp misses at 9/16 at ff), so the default is 10/16, where a placement error of one sixteenth (about 8 to 10 mV, more
than the half DAC step, trimmed offset and DAC nonlinearity together) leaves both rows met either
way. 11/16 would have stood one register step from the collapse at 12/16.

Median search on a split middle level
-------------------------------------

The logic bench's cases split_8_halfway and split_11_of_16 judge the data thresholds against the
medians that the model measures from the clean levels, within one DAC step. On the typical
parameters of the lane run with junction areas they miss by 1.6 and 1.5 steps (hi of phase 0 at
79.0 against 75.7 mV, lo of phase 0 at -103.0 against -106.0 mV, ``python3 -m model logic``, model).
At the lock instant the middle level falls into clusters of rising and falling edges with a gap
between them, and a sign-sign median search counts as many symbols above as below anywhere inside
that gap, so it stops at the first edge of the gap it reaches. The upper data slicer arrives from
above and the lower one from below, so each holds a middle median a few millivolts outwards of the
model's, about 0.6 of a step on average at 8/16. The halfway logic before THR_SPLIT missed the same
judgement at seeds 1 to 4, and at 11/16 only 5/16 of the bias remains. The cases stay in and are
counted. Searching the middle median from the error slicer's value, which starts at zero inside the
gap, would remove the bias but lose the data slicer's own offset trim, and is not done.

Junction areas back in the design
---------------------------------

With THR_SPLIT at 10/16 the jitter rows have room for the areas, so every device symbol passes its
junction areas and perimeters again (section Junction areas in a clean-clone CI run), and the whole
deck runs at 5, 5 and 2.5 ps at tt, ss and ff. The lane at the three corners (``python3 -m
benches.lane run --corner X`` on commit 3dc1fe2, schematic) gave 0 errors in 267, 263 and 263
bits, sub-eyes of 102.4, 129.9 and 97.6 mV and 0.727, 0.724 and 0.721 UI, 0.255 pJ/bit at tt, and
margin agreement in time of 2.8, 6.4 and 3.1 %, with the whole deck at 9.8, 8.3 and 13.9 ngspice
CPU minutes. The interpolator bench closes at ss with the areas (``python3 -m benches.pi --corner
ss``, 4.530 ps largest step, 1.637 ps INL). The slicer bench's first flop now takes its clock
through its 100 ohm like the others (section Slicer bench's first flop without its clock
resistor), and the fast lane trains on CTLE code 6 with its margin agreement at 3.1 %.

Logic bench on the parameters with junction areas
-------------------------------------------------

The committed typical parameters now come from the lane run at tt above (``python3 -m model.params
--lane build/run/lane/tt -o tests/cases/model_tt.par``). On them the logic bench fails 5 of its 19
cases (``python3 -m model logic``, model). ppm_minus_200 passes, while ppm_plus_200 trains on CTLE
code 6 against 5 at 0 ppm, because the openings of codes 4 to 7 lie within about two steps of each
other and a shift of a few cycles decides between them. The two centring cases with +-45 mV
offsets miss their centres by up to 4.3 mV on the measured table and 14.2 mV on the first cut's
bent table, against steps of about 2 mV (open items review_R12 and review_R3), and the two split
cases miss as the previous section explains. On the parameters without areas the same logic passed
17 of 19.

Chain runs at doubled wire loads with junction areas
----------------------------------------------------

The wire-load study's lane and model benches stopped at tt and ss at doubled loads with "phase 0
has no clock edge near the crossing" (``make wireload`` on commit 3dc1fe2). The chain runs aim
their first toggles at the process's guessed chain delay (103 ps at tt), but with junction areas and
doubled loads phase 0's slicer clock rose 127.5 ps into the bench cycle at tt, and the earliest
coarse crossing lay 62.8 ps from that edge less the guessed aperture, beyond the quarter period
within which a crossing was matched to an edge. The edges of one phase lie a whole period apart, so
the match now allows 3/8 of a period and stays unique. No crossing of the runs at the estimated
loads lay beyond a quarter period, so their figures do not change. The lane and model benches at
tt and ss at doubled loads then ran again on commit ae262cf.

Threshold search of the slicer table
------------------------------------

``python3 -m benches.slicer --table`` stops at tt with junction areas (decided 1 at 245.03 mV and 0
at 246.99 mV, code 112) and at every corner at doubled loads. Each slicer's search makes about ten
decisions with a step that shrinks from 198 mV, and the threshold is taken from the last eight. At
codes 72 and 112 (and -72) that window still holds the decision made right after a move of 60 mV,
which comes out about 2 mV off, as the first decision after a large move did before (2.4 mV after
176 mV in the first table at the typical corner), and which the check against 0.5 mV of hysteresis
then rejects. Every other code of the table closed within the check (``python3 -m benches.slicer
--table --corner tt`` on commit ae262cf, schematic). The lane's DAC table comes from the same search
on nine codes, none of which stopped, and it is not changed here, because the DAC table feeds
every model and lane figure. A search that leaves out decisions after moves larger than a few
millivolts, or a second stage of steps, would mend it, and the table's step and nonlinearity at tt
(open item review_R3) wait for it.

Threshold DAC steps back at its major carries
---------------------------------------------

The slicer bench's threshold search at magnitudes 31, 32, 63, 64, 95 and 96 (``search`` of
``benches/slicer.py``, one transient a corner at a 1.25 ps step on commit 3231cd2, schematic with
junction areas) puts magnitude 64 below 63 by 3.7, 10.5 and 0.4 mV at tt, ss and ff, 96 below 95 by
4.1, 8.7 and 0.8 mV, and at ss 32 below 31 by 3.9 mV. At ff both codes were tried at 129.7 mV in the
same transient, the move before it 5.5 mV, and decided on opposite sides. Bit 6 alone thus gives
less threshold than bits 0 to 5 together. The table of every eighth code never holds both codes of
a carry, so it did not show this. The cause is not isolated. At 63 and 64 units the triode device
on the mirrors' shared source node carries about the same current, so its compression alone would
keep the order, and how the bit mirrors, their source resistors and their switches split that
current has not been probed. Nothing is mended yet. A sign-sign tracker settles on either side of a
backward step, so the trimmed offset and the lane's rows hold, but a threshold written by override
or searched by bisection across a carry must allow for it. Thermometer segments for the top bits
would make the DAC monotonic by construction and have not been tried (open item review_R3).
