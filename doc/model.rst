Real-number model
=================

The model is real-number SystemVerilog around the real ``rx_logic``, built with Verilator
(``--binary --timing``). It runs cycle by cycle on ``clk_1g`` and computes the sixteen decisions of
each cycle from the block figures of one corner, so a whole training takes about a second.

Blocks
------

==================  =================================================================================
module              function
==================  =================================================================================
``model_clock``     decodes the Gray quadrant and thermometer of both interpolators, places each phase
                    at its measured instant for the code (instant at the chain code plus the
                    interpolator delay difference, Q phases at the Q code), adds random jitter, and
                    counts one-step and thermometer violations
``model_channel``   precoded PRBS7 or PRBS31 transmitter with frequency offset, sinusoidal jitter and
                    phase drift; slicer input y(t) = sum of w[k] p_c(t - t_k) with linear interpolation
                    of the CTLE code's pulse on a 1 ps grid, plus Gaussian noise
``model_slicer``    one slicer: threshold from the measured DAC table (linear between measured codes
                    and along the end segments beyond them) plus its offset
``model_deser``     words of 16 decisions, bit 4j + p from phase p in the j-th clock cycle, changing
                    on the falling edge of ``clk_1g``
``model_bench``     the top: reset, register master, script commands, statistics and assertions
``model_support``   parameter file reader, Gaussian generator and the Q function
==================  =================================================================================

Samples of one ``clk_1g`` cycle are taken at the codes of that cycle, and their word reaches the
logic on the third rising edge after it. Every sample is matched to the symbol whose lock instant
(h(1) = h(0) on the pulse) lies nearest, which gives the expected bit, the level and the phase
error. The phase error of a cycle is the mean over its sixteen samples, in codes of 3.906 ps.

Runs are deterministic. Every Gaussian draw (noise and random jitter) is a hash of the seed and the
draw's own index, so it does not depend on how many draws came before. The bench lowers ``rst_n``
after time 0, because a reset held from time 0 gives the asynchronous resets no edge and leaves the
``clk_500`` flip-flops at their power-up values, and Verilator's power-up values are pinned to zero
(``+verilator+rand+reset+0``). Runs with random power-up values under two Verilator seeds give the
same figures as the pinned run.

The assertions count and print a lost lock (phase error over eight codes while trained), a trained
threshold at full scale, a code step of more than one outside reset, a broken thermometer, and a
wake out of order (``slicer_en`` before ``clk_en``, or an interpolator step within six cycles of the
slicers waking).

Parameter file
--------------

Each CTLE code's pulse comes from one block run at the corner in two parts. The bench transmitter
first sends one isolated bit, from -A to +A and back, through the whole channel into the CTLE,
which is loaded by the idle slicer row and the row's wire, and half the response is taken as the
response to one +1 symbol about zero. Each edge of that pulse swings the transmitter by 2A, as every
transition of the lane does. The isolated record runs three line delays plus 0.45 ns from launch,
past the reflection that crosses the ideal line twice more, and the model sums every cursor that the
record holds (about 40 UI after the lock point). The tail beyond that, under 0.2 mV a cursor, is
left out. The twelve idle slicers are placed as one slicer whose every device is twelve in parallel,
on the DAC's twelve outputs joined. That loads the CTLE exactly as the row does (the records agree
within 0.7 uV) at a fifth to a tenth of the CPU time (Design failures, Pulse run cost).

A lone bit from a settled level misses the CTLE's large-signal response, in which each transition
of the lane rides on the others. The same run therefore goes on with a burst of 40 precoded PRBS9
symbols at the lane's swing, launched one line delay before the isolated record ends so that it
reaches the receiver after it. On each side the burst swings a quarter of the swing either side of
the pulse's low level, which the board's coupling capacitors hold, so it arrives centred as the
lane's data does. At each of 50 phases a UI a least-squares fit to the burst record takes the
cursors from one UI before to three UI after the lock instant h(1) = h(0), and one gain on the rest
of the isolated pulse, six unknowns from 40 equations. The corrected pulse holds the fitted cursors
in the five UI around the lock instant and the isolated pulse times its phase's gain elsewhere, so
the tail and the reflection stay those of the isolated run. The fit is anchored at the lock
instant, not at the launch, and its result moves the lock instant, so the fit is repeated at the new
lock until it moves less than 0.01 ps. A burst is rejected by its count of equations per unknown
(six at least) or by the condition number of its equations with every column scaled to unit length
(20 at most), never by its residual.

The corrected pulse is the only pulse of the block record, so the model's lock points, the lane's
deck timing, the CTLE code choice and the agreement rows all take h(1) = h(0) from it. The isolated
pulses and the figures of each fit are kept beside it (``isolated_pulses.json`` in the run folder).
PRBS7 is never fitted, because precoded PRBS7 repeats every 127 UI and a fit to it would hold the
lane's own windows. The lane's PRBS7 record is therefore a test of the model, and the lane reports
the rms difference between its slicer input and the superposed isolated and corrected pulses of its
CTLE code, with no time shift. The clocked slicers' kickback is in neither pulse, and Model and
transistor agreement in Design failures gives its size.

``python3 -m benches.lane.agreement --folder FOLDER`` computes both agreements again from a lane run folder
(deck.json, blocks.json and the whole deck's waveforms), with ``--blocks FILE`` to build the model
from other block figures at the same codes.

``python3 -m model.params --lane FOLDER -o FILE`` writes the file from a lane run folder, and
``model.params.write`` from a dict of block figures (corner, pulses, pulse_at_s, dac_table_mv,
pi_delays_ps, instants_ps, chain_code, tx_start_s). Each line after the first holds a key, a count
and the values. The pulses are stored from launch, the instants are unwrapped so that phase 3
samples the UI after phase 2, and the lock instant of each code is computed once here.
``tests/cases/model_tt.par`` is the typical corner's file, which the logic bench uses.

Estimates
---------

Jitter tolerance is estimated, not counted. For every data sample the noiseless level and the
local slope give the error probability Q(margin / sigma) with sigma the noise (1.5 mV rms) and the
random jitter (0.01 UI rms) through the slope, added in power. The bench bisects the sinusoidal
amplitude and keeps the largest amplitude whose mean probability stays under 1e-12 with no bit error
or slip. A trial runs three times, at seed offsets 0, 1 and 2, and pools the samples of all three
into one mean. A single seed's mean spread over several decades at one amplitude, because a few
rare samples set it (Design failures, section Adaptation rework with junction areas). Each of the
three starts from its own training and 2000 cycles of tracking, so no run inherits the state of the
one before. The amplitude then ramps in over two periods, because a sinusoid switched on at full
amplitude steps the phase by up to half its peak-to-peak value and can slip a loop that tracks it in
steady state. After two more periods the probability is averaged over 64 periods at 2 MHz and 200 at
50 MHz. Slips and bit errors count from the start of the ramp. The trial fails on an error, a slip
or a failed training in any seed, and stops early once the seeds left cannot bring the pooled mean
under 1e-12. Its ``trial`` record gives the pooled mean and each seed's own.
The knob ``trace`` prints one line per ``clk_1g`` cycle with the sinusoid, the phase error, the
code, the integral word, the vote count and sum, and the cycle's error probability.
``model/margins.py`` holds the sub-eye height, the voltage margin (the smallest distance from a
data threshold to the nearer edge of its sub-eye at the sampling instant, worst over phases) and
the sampling margin in time, which the lane uses as well.

``model/budget.py`` holds the Q-scale arithmetic and the window of two slopes. At the lock instant
it measures, on the noiseless precoded PRBS7 eye of a parameter file, the medians and inner edges of
both sub-eyes, the rms slope of the middle level and the slope of the outer level's inner edge. A
level is usable while its margin exceeds 7.03 times the noise and the jitter through its slope,
added in power, plus one step of the measured DAC table. The middle margin closes at its slope on
both sides of the lock, and the outer one opens on one side and closes on the other, so the window
is the range of shifts in which both levels of both sub-eyes stay usable, cut at half a UI. It
leaves out the adaptation's and the loop's dither, which the model adds. ``python3 -m model.budget
--par FILE --ctle N --fractions 0.5 0.625 ...`` prints the levels and slopes and the window at each
threshold fraction, without and with the DAC step, and the sinusoid that the window leaves after
one code of dither, 0.03 UI of phase spacing and a peaking of 1.3.

The sampling margin in time (``timing_margin``) is the one the lane's agreement row compares. Every
phase's sampling instant is moved together, early and late, while each sample keeps its symbol, and
the margin is the smaller shift at which any decision at any phase goes wrong (a level-2 sample
below its hi threshold, a middle sample beyond either threshold, a level -2 sample above lo). Each
side is scanned in 0.25 ps steps to half a UI (31.25 ps) and the first wrong step is bisected to
0.01 ps. A decision that is already wrong at the trained instant gives 0 ps. A side with no crossing
within half a UI holds 31.25 ps and is flagged, and where neither side crosses the figure is only a
bound, so the lane's agreement fails on it. The margin in mV is still given, but since the middle
level is steep at the lock and the outer ones flat, it no longer says how close a slicer is to
error. On the model the trajectories cover every PRBS7 pattern of the pulse's length, and on the
lane only the patterns of its record, interpolated linearly between time points.

Benches
-------

``python3 -m model logic`` runs the cases below on the typical parameter file and prints
``failures`` and ``cases``. Cases marked wide use the first cut's full-range DAC table at the
typical corner (61.2, 120.6, 200.2 and 272.6 mV at codes 32, 64, 96 and 127, mirrored below zero).
Every case trains at the default THR_SPLIT of 10/16 unless its script writes another. The two
cases with +-45 mV offsets and split_8_halfway write 8/16, where a data threshold's centre lies
halfway between its medians.

=========================  ===========================================================================
case                       passes when
=========================  ===========================================================================
nominal                    training ends trained and tracking has no bit error, slip, word error or
                           assertion, with the phase error within one code in 99.9 % of cycles
ppm_plus_200, minus_200    as nominal at +-200 ppm, the same CTLE code as nominal, and within one code
                           in 99.9 % of the cycles of both measuring states
idle_1ms_wake              last bit error within 1 us of wake after 1 ms of idle with 0.1 UI of drift
no_signal_fails            with the transmitter off, training fails with cause 1 (no code opens)
codes_0_7_closed           with 80 mV rms noise on codes 0 and 7, training picks another code
every_code_closed          with every code closed, training fails with cause 1
phase_ramp_6m3             a 6.3e6 UI/s ramp (393.75 ppm) after training, with no bit error
offset_40mv_d_1p2 (wide)   D at 1.2 times and 40 mV slicer offsets train and track
d_beyond_dac_fails (wide)  D at 3 times fails with cause 7 (or 5 in the final retrain)
wraps_plus_200             more than ten wraps at +200 ppm with words aligned and no error
centring_off_centre        +200 ppm with data thresholds starting at 8 codes, trained and tracking
mean_code                  MEAN equals the rounded mean of the last 1000 cycles at 0 and 10 ppm
dac_table_offsets_45mv     each data threshold within one DAC step of its sub-eye centre in mV
(wide)
measured_dac_offsets_45mv  as dac_table_offsets_45mv on the measured table of the parameter file
top_code_beyond_dac        code 7's outer level beyond the DAC range, training picks another code
(wide)
offset_118mv_one_slicer    -118 mV of offset on the upper slicer of phase 0 trains and tracks
split_8_halfway            at 8/16, each data threshold within one DAC step of the point 8/16 of the way
                           from the middle level's median to its outer level's, in mV
split_11_of_16             the same at 11/16
=========================  ===========================================================================

``python3 -m model run --corner X`` writes the corner's parameter file from its block figures,
trains, and prints ``jtol_2mhz_uipp`` (worse of PRBS7 and PRBS31), ``jtol_50mhz_uipp`` (PRBS7),
``lock_offset_ppm`` (largest of 200, 300, 500, 1000 and 2000 ppm held at both signs with no bit
error or slip after a step from 0 ppm), ``wake_settle_ns``, ``phase_within_code_pct`` (worst of 0
and +-200 ppm, where a run whose training failed counts as 0 %), the phase detector's zero crossing and slope, and the noiseless ``subeye_height_mv`` at phase 0's instant,
``sampling_margin_mv`` and ``sampling_margin_ps`` at the trained codes. Its notes give each
pattern's figure with the pooled and per-seed estimates at the final amplitude, and the CPU time of
the model's build and runs. For the detector the I code is held at the mean code
and the transmitter is shifted from -6 to +6 ps in 0.5 ps steps. The zero crossing of the mean vote
is the loop's own lock point, given in codes from the pulse's h(1) = h(0) instant, and the slope is
fitted within half a code of it.

The script command ``timeline N`` prints a ``timeline`` record every N cycles of ``clk_1g`` (0
stops it) with the time of the samples, the sequencer state, the CTLE, interpolator and threshold
codes, the votes of the interval and the bit, error and no-sample counts since the command. A vote
counts +1 for each middle sample whose error slicer agrees with the rising symbol, as the model's
``vote`` figure does. While the timeline runs, ``mark`` records give the time of each ``train``,
``idle`` and ``wake`` command and of each state change. The timeline keeps its own counts, so a
script gives the same other records with it as without it.

``python3 -m model plots --out doc`` (``--par FILE``, by default ``tests/cases/model_tt.par``)
trains the real logic from reset with a timeline every 8 cycles, runs the logic bench's wake case up
to 1.2 us after the wake write with a timeline every cycle from 200 ns before it, and draws the training trace
(``model_training.png``), the wake trace (``model_wake.png``) and a bathtub at the trained codes
(``model_bathtub.png``). The bathtub moves every phase's sampling instant together while each sample
keeps its symbol, takes each sample's error probability as the jitter tolerance estimate does (1.5
mV rms noise and 0.01 UI rms random jitter through the sample's slope, both thresholds for the
middle level) and averages it over the samples of all four phases. It is an estimate, not a count.
Dashed lines in its lower panel mark the margin in time on either side, where the noiseless margin
in mV turns negative. On the committed typical parameters the command took 44 CPU seconds with the
build, and its notes give 0.29 UI under 1e-12 and a margin of 11.44 ps early and 16.00 ps late.

Results
-------

All figures are from the model with the real logic at its reset defaults (KP 144, KI 8192,
KP_ACQUIRE 256, KI_ACQUIRE 1024, THR_SPLIT 10/16), from the bench model of the clean-clone CI
run on commit 43eb828 (``python3 -m model run --corner X``), with junction areas on every device.

==========================  ========  ========  ========
figure, model               tt        ss        ff
==========================  ========  ========  ========
jtol_2mhz_uipp              1.482     1.573     1.601
jtol_50mhz_uipp             0.213     0.215     0.167
lock_offset_ppm             500       500       500
wake_settle_ns              12        12        12
phase_within_code_pct       99.97     99.99     99.92
subeye_height_mv            103.5     129.6     98.9
sampling_margin_mv          37.7      47.2      29.4
sampling_margin_ps          11.44     13.93     13.35
CTLE code trained           5         5         6
CPU time, block runs out    186 s     176 s     157 s
==========================  ========  ========  ========

PRBS31 sets the 2 MHz figure at every corner, and PRBS7 alone gives 1.560, 1.642 and 1.656 UIpp. At
the final amplitude at tt the pooled estimate is 6.7e-13 at 2 MHz (PRBS31, seeds 2.6e-14, 4.9e-20
and 2.0e-12) and 4.3e-13 at 50 MHz. The detector's zero crossing lies within 0.015 code of the
h(1) = h(0) instant at every corner, with a slope of 1.37 to 2.01 normalised vote per code, so the
phase error is the loop's wander around its own lock point, not a bias. The noiseless margin in
time lies 2.8 to 6.4 % above the transistor lane's (README, section Results). Design failures,
sections Loop figures against their rows, Jitter tolerance at 2 MHz moved with the bench's path,
Jitter tolerance at 2 MHz, loop attempts 6 to 8, Interpolator phase curve bowed within each
quadrant and Logic bench at +-200 ppm, attempts, hold the earlier attempts on the loop.

The logic bench (``python3 -m model logic``, model, 82 CPU s) gives 5 failures in 19 cases on the
committed typical parameters, which come from the tt lane run with junction areas:

=========================  ===========================================================================
failing case               result
=========================  ===========================================================================
ppm_plus_200               trains on CTLE code 6 against 5 at 0 ppm, where the openings of codes 4 to 7
                           lie within about 2 steps
dac_table_offsets_45mv     on the first cut's bent table, data thresholds up to 14.2 mV from their
                           centres (hi of phase 3 at 62.6 against 76.8 mV)
measured_dac_offsets_45mv  data thresholds up to 4.3 mV from their centres against steps of about
                           2.05 mV
split_8_halfway            hi of phase 0 at 79.0 mV against 75.7 mV at 8/16, step 2.05 mV (1.6 steps)
split_11_of_16             lo of phase 0 at -103.0 mV against -106.0 mV at 11/16, step 2.03 mV (1.5
                           steps)
=========================  ===========================================================================

The split cases miss because the middle level at the lock splits into two clusters, from rising and
from falling edges. A sign-sign median search stops at the first edge of the gap between them that
it reaches, from above for hi and from below for lo, so the middle median that a data slicer holds
lies a few millivolts outwards of the model's median, about 0.6 step on average at 8/16. At 11/16
only 5/16 of that bias remains. The bias predates THR_SPLIT, since the halfway logic failed the same
judgement at seeds 1 to 4. On the previous committed parameters, without junction areas, the same
logic failed only split_8_halfway and dac_table_offsets_45mv, and split_11_of_16 passed with its
worst threshold 0.77 steps from its point. The first cut's table bends (about 1.9 mV a code below
code 64 and 2.5 mV above it), so halfway in code is not halfway in millivolts. The reset test leaves
no output unknown.
