timbre-duo receiver slice
=========================

timbre-duo is one receiver lane for 16 Gb/s precoded duobinary signalling on ASAP7 at 0.7 V. The
transmitter sends NRZ precoded as w[n] = w[n-1] XOR x[n], the channel and one CTLE stage shape the
received signal towards 1 + z^-1, and the slice decides the resulting three levels at quarter rate.
A middle-level decision is a one, so each symbol decodes on its own. There is no decision feedback.

The analog part is a termination, one CTLE stage with a 3-bit capacitor code, a bias block, two
64-step phase interpolators (I and Q), two quarter-rate clock buffers, twelve StrongARM slicers with
sign plus 7-bit threshold DACs (upper, lower and error slicer for each of four phases) and a 1:4
deserialiser that hands three 16-bit words to the logic at 1 GHz. The logic (synthesisable
SystemVerilog, one clock domain) turns the words into 32-bit words at 500 MHz, recovers the clock
with a baud-rate Mueller-Muller detector that locks where the first post-cursor equals the main
cursor, adapts every threshold by sign-sign steps in its slicer's own frame, trains the CTLE code,
checks PRBS7 and PRBS31, and enters and leaves idle. The synthesised logic does not yet meet the
2 ns period of ``clk_500`` (worst path 10.91 ns at the slow corner, static timing before placement,
README section Synthesis), and the flow's slack rows stay open. A real-number SystemVerilog model of
the analog part wraps the real logic for training and long runs.

Every figure below says whether it comes from the schematic or the model and names the run that
made it. Nothing is drawn, so no figure comes from an extracted layout. A short transistor run
proves no low error rate, and ngspice's devices add no noise in a transient, so each bit count is
given. Error rates from the model are estimates at the noise and jitter that the model assumes.

Pins
----

The slice (``spice/rx_slice.sp``) and the logic (``logic/rx_logic.sv``) meet at the code, word and
enable pins below.

==================================  =====  ===========================================================
pin                                 dir    function
==================================  =====  ===========================================================
``padp``, ``padn``                  in     line input, 100 ohm differential termination to ``vcm``
``ckip``, ``ckin``, ``ckqp``,       in     4 GHz CML clocks, Q 62.5 ps behind I
``ckqn``
``iref``                            in     20 uA bias reference
``ctle_code[2:0]``                  in     CTLE peaking code, binary, from the logic
``quad_i[1:0]``, ``therm_i[15:0]``  in     I interpolator code, Gray quadrant and thermometer
``quad_q[1:0]``, ``therm_q[15:0]``  in     Q interpolator code, the same form
``thr_hiP``, ``thr_loP``,           in     threshold codes of phase P, bit 7 the sign, bits 6:0 the
``thr_errP`` ``[7:0]``                     magnitude in DAC steps
``en``                              in     CTLE and interpolator enable
``awake``                           in     slicer and slicer clock enable, low in idle
``hi_w``, ``lo_w``, ``err_w``       out    16-bit words, bit 4k + p from phase p in the k-th 4 GHz
``[15:0]``                                 cycle, changing on the falling edge of ``clk_1g``
``clk_1g``                          out    word clock, ``ck_aon`` divided by 4
``vdd_slice``, ``vss``              --     supply and ground
``reg_addr[5:0]``, ``reg_wdata``,   in     logic register port, synchronous to ``clk_500``
``reg_we``
``reg_rdata[15:0]``                 out    registered read data
``rx_data[31:0]``, ``rx_valid``     out    decoded data at 500 MHz
``trained``, ``failed``             out    training state
==================================  =====  ===========================================================

The levels between the blocks are in Block interfaces, and the training sequence and the logic's
timing in Receiver logic.

Registers
---------

The logic's registers sit on a 6-bit address and 16-bit data port synchronous to ``clk_500``. The
table lists those that a user writes or reads in normal operation. Every field, the time-outs of the
training sequence and the status codes are in Registers.

=======  ===========  ===============================================================================
address  name         use
=======  ===========  ===============================================================================
0x00     CTRL         start training, enter and leave idle, PRBS7 or PRBS31, clear the error count
0x01     STATUS       sequencer state, lock, trained, failed with its cause, idle, checker synchronised
0x02     KP           proportional gain of the loop, 2^e plus an optional second term (default 144/1024)
0x03     KI           integral gain of the loop (default 2^13 in 2^-20 code a cycle)
0x04     ERRCNT_L     checker error count, bits 15:0 (0x05 holds bits 31:16)
0x06     CTLE         CTLE code in use, and an override
0x07     PHASE        I interpolator code and the accumulator's fraction
0x08     SKEW         signed trim of the Q code against I
0x09     MEAN         mean I code over the last block of 1000 cycles
0x0F     WAKE         cycles from slicer enable to the loop after wake (default 8)
0x10     THR_HI0      trained threshold codes, 0x10 to 0x1B: hi, lo and err of phases 0 to 3
0x1C     RESULT       the CTLE code that the sweep chose, and the codes it closed
0x21     PHASE_OVR    interpolator override, walked one step a cycle
0x24     OPEN_MIN     least sub-eye opening that counts a CTLE code as open, and the sweep's margin
0x26     WAKE_CLK     cycles from clock enable to slicer enable after wake (default 4)
0x2C     THR_SPLIT    data threshold placement in sixteenths of the way from the middle median to the
                      outer one (default 10/16, 8 halfway)
=======  ===========  ===============================================================================

Operating conditions
--------------------

======  =======  =======  ============  ======  ======
corner  process  vdd      temperature   rscale  cscale
======  =======  =======  ============  ======  ======
tt      tt       0.700 V  25 C          1.0     1.0
ss      ss       0.665 V  125 C         1.2     1.1
ff      ff       0.735 V  -40 C         0.8     0.9
======  =======  =======  ============  ======  ======

rscale and cscale spread every ideal resistor and capacitor with process. Four crossed corners
(ss_cold, ff_hot_low, ss_rc_low, ff_rc_high) are run outside CI (README, section Results).
The channel is the project's own RLGC model of 20 cm of differential stripline and two package
traces, with 16.00 dB of insertion loss at 8 GHz, 16.68 dB with the 200 fF of pad and ESD
capacitance a pin (channel model, ``python3 -m benchlib.channel``).

Results
-------

The table holds the specification's rows at each corner, on the schematic with junction areas on
every device and with THR_SPLIT at 10/16, from the sign-off run of a clean-clone ``.ci/run`` on
commit 43eb828 (``signoff run signoff/rx.toml``). The lane figures come from its bench lane
(``python3 -m benches.lane run --corner X``): 294 precoded PRBS7 symbols through the channel and
the whole transistor lane on the codes that the real logic found on the model of that corner's
block runs. The same command on commit 3dc1fe2 gave the same lane figures and codes. The model
figures come from its bench model (``python3 -m model run --corner X``, section Jitter tolerance
gives the assumptions), the interpolator's from ``python3 -m benches.pi`` and the trimmed offset
from ``python3 -m benches.slicer_mc`` (30 fixed seeds of Vth mismatch).

=================================================  =======  =======  =======  ==========================
figure                                             tt       ss       ff       from
=================================================  =======  =======  =======  ==========================
bit errors in the bits compared                    0        0        0        schematic
bits compared (PRBS7)                              267      263      263      schematic
smaller sub-eye height, mV                         102.4    129.9    97.6     schematic
sub-eye open span, any level, UI                   0.727    0.724    0.721    schematic
receiver energy, pJ/bit                            0.255    0.204    0.328    schematic
model against transistors, sub-eye height, %       1.1      0.2      1.4      schematic and model
model against transistors, margin in time, %       2.8      6.4      3.1      schematic and model
interpolator monotonic over 64 codes               1        1        1        schematic
interpolator largest step, ps                      4.500    4.530    4.424    schematic
interpolator INL, ps                               1.247    1.637    1.562    schematic
worst slicer offset after trim, 30 seeds, mV       2.50     1.50     3.50     schematic
jitter tolerance at 2 MHz, UIpp (estimate)         1.482    1.573    1.601    model
jitter tolerance at 50 MHz, UIpp (estimate)        0.213    0.215    0.167    model
frequency offset held, ppm                         500      500      500      model
wake to error-free data, ns                        12       12       12       model
phase error within one code, %                     99.97    99.99    99.92    model
=================================================  =======  =======  =======  ==========================

The open span is the zero-height width of the smaller sub-eye, the span about the lock instant over
which it is open at some level, each instant at its own level. The width at the data thresholds,
where the slicers decide, is the early plus late sampling margin on the transistors (README, section
Results), 27.0, 28.9 and 26.1 ps or 0.43, 0.46 and 0.42 UI at tt, ss and ff, above the
specification's 0.35 UI. Halfway up the sub-eye, with each phase's thresholds at the middle of its
two sub-eyes, it is 0.347, 0.357 and 0.285 UI, below 0.35 UI at tt and ff. Both widths are on the
schematic, from ``python3 -m benches.lane.agreement --folder F`` on the lane folders of the
clean-clone CI run on commit fc97aa5.

The energy is the receiver supply's, clock buffers included, at 16 Gb/s. It excludes the bench
reference, the transmitter, the termination current from the line and the logic, which has not been
placed and routed yet. The sampling margin that the agreement row compares is measured in time, the
smaller shift of every sampling instant, early or late, at which any symbol's trajectory crosses a
data threshold, with the same function on the model and the lane (README, section Results). It is
11.13, 13.09 and 12.94 ps on the transistors at tt, ss and ff. The logic bench (``python3 -m model
logic``, model with the real logic) passes 14 of 19 cases, and the reset test leaves no output
unknown. The five failures are training at +200 ppm on CTLE code 6 instead of 5, the data
thresholds with +-45 mV offsets on both DAC tables, and the placement at 8/16 and 11/16, each off
its point by 1.5 to 1.6 DAC steps against one (README, section Logic bench). Rows not met stand in
``signoff/pending`` with their runs.

The clean-clone ``.ci/run`` on commit 43eb828 (``CI=true``, an empty HOME, measured with
``/usr/bin/time``, 8 cores) passed 736 tests and ended SIGNOFF OPEN with 19 of 26 rows met and every
miss on ``signoff/pending``. It took 77.7 CPU minutes (4,662 s) and 18.8 minutes of wall time,
while other runs shared the machine: lane 43.8, model 20.6, slicer_mc 6.5, pi 3.8 and logic 1.4
CPU minutes, the tests and set-up the rest. A second clean-clone run, on commit a4bd46b with nothing else
running, gave the same figures in 79.2 CPU minutes and 19.6 minutes of wall time.

Jitter tolerance
----------------

Jitter tolerance is estimated, not counted. For every data sample the model takes the noiseless
margin to its threshold and the local slope, and the error probability under 1.5 mV rms noise at
the slicer input and 0.01 UI rms random jitter through that slope. The tolerance is the largest
sinusoidal amplitude whose mean probability stays below 1e-12 with no bit error or slip. Each trial
pools its samples over three fixed seeds, each from its own training, and fails on an error, a slip
or a failed training in any of them. Real-number model, section Estimates, gives the trial's
training, ramp and averaging. The figures are from the runs of section Results (model, THR_SPLIT
10/16).

===========================================================  =========  =========  =========  ===========================
figure, model                                                tt         ss         ff         row
===========================================================  =========  =========  =========  ===========================
jitter tolerance at 2 MHz, PRBS7, UIpp                       1.560      1.642      1.656
jitter tolerance at 2 MHz, PRBS31, UIpp                      1.482      1.573      1.601      1 (worse of the two)
jitter tolerance at 50 MHz, PRBS7, UIpp                      0.213      0.215      0.167      0.1 (stretch 0.15)
CTLE code trained                                            5          5          6
noiseless sub-eye height at phase 0, mV                      103.5      129.6      98.9
noiseless sampling margin in time, ps                        11.44      13.93      13.35
noiseless voltage margin, mV                                 37.7       47.2       29.4
CPU time of the model's build and runs, block runs excluded  186 s      176 s      157 s
===========================================================  =========  =========  =========  ===========================

At tt the pooled estimate at the final amplitude is 6.7e-13 at 2 MHz (PRBS31) and 4.3e-13 at
50 MHz. The data thresholds sit at 10/16 of the way from the middle median to the outer one,
because at the lock the middle level carries the whole slope of the edge and the outer levels
almost none. Halfway placement left a window of only +-3.9 to +-6.0 ps under 1e-12 (budget, model),
and of the settings 8/16 to 13/16 only 9/16 to 11/16 met both rows at the three corners on the
model (README, section Threshold placement).

Idle and wake
-------------

Idle gates the twelve slicers and their clocks and keeps the interpolators, the clock buffers'
always-on path, the CTLE, the bias, the codes and ``clk_1g`` running, so the logic holds every code
and the loop's integral word. On the typical corner the slice draws 3.566 mW in idle against
3.878 mW awake, on the design before junction areas and the codes that the logic trained in the
lane bench of the clean-clone CI run on 7b9bcc7 (CTLE 5, interpolator 29) with precoded PRBS7 on
the line (schematic, ``python3 -m benches.lane idle --corner tt --codes FILE``, two runs of 40
symbols, power over two whole words). Idle has not been run since junction areas went in. It saves
only 8 %, because the interpolators, the clock buffers' always-on path, the CTLE and the
deserialiser keep running.

.. figure:: model_wake.png

   Wake after 1 ms of idle with 0.1 UI of phase drift, typical corner: interpolator code, CTLE code,
   phase detector vote and bit errors against time from the wake write. Model, committed typical
   parameters (``python3 -m model plots --par tests/cases/model_tt.par``).

The wake sequence enables the slicer clocks, then after WAKE_CLK cycles the slicers, then after WAKE
cycles the loop and the adaptation. In the model the first 7 cycles of ``clk_1g`` carry no slicer
decisions and the last bit error comes 12 ns after the wake write, against the row of 1 us, with
none after it to 1.2 us.

Training
--------

.. figure:: model_training.png

   Training from reset at the typical corner: sequencer state, CTLE code, interpolator code and the
   threshold codes against time. Model, committed typical parameters (``python3 -m model plots``).

Training takes 42.2 us in this run: coarse thresholds, then for each CTLE code lock, replica
synchronisation, centring, placement at THR_SPLIT and measuring, then the best code and a final
retrain up to the placement, after which the slice tracks.

Eyes and margins
----------------

.. figure:: lane_eye_tt.png

   Slicer-input eye at tt, schematic, lane run of ``python3 -m benches.lane run --corner tt`` on
   commit 3dc1fe2, drawn by ``python3 -m benches.lane.plots --corner tt`` from that run's folder,
   with the codes in the title.

.. figure:: lane_eye_ss.png

   Slicer-input eye at ss, schematic, lane run of ``python3 -m benches.lane run --corner ss`` on
   commit 3dc1fe2, drawn in the same way.

.. figure:: lane_eye_ff.png

   Slicer-input eye at ff, schematic, lane run of ``python3 -m benches.lane run --corner ff`` on
   commit 3dc1fe2, drawn in the same way.

.. figure:: model_bathtub.png

   Estimated error probability and noiseless sampling margin against a shift of every sampling
   instant from the trained one, at the trained codes of the typical corner, with 1.5 mV rms noise
   and 0.01 UI rms jitter. An estimate, not a count. Model, committed typical parameters
   (``python3 -m model plots``).

The bathtub stays below 1e-12 over 0.29 UI about the trained instant at the typical corner, and
the noiseless margin in time is 11.4 ps early and 16.0 ps late.

Doubled wire loads
------------------

Nothing analog is drawn, so every net carries an estimated wire load, a capacitor of
``{C*wire_scale}`` in the leaf blocks and in rx_slice. The wire-load study runs every bench with
``wire_scale`` = 2 at the three corners (``make wireload``, results in ``doc/wireload.txt``). The
table sets each margin at the estimated loads (x1) beside the doubled ones (x2). Figures are
schematic unless marked model.

=====================================  ===============  ===============  ===============  =======
figure                                 tt, x1 / x2      ss, x1 / x2      ff, x1 / x2      from
=====================================  ===============  ===============  ===============  =======
bit errors                             0 / 0            0 / 0            0 / 0            lane
bits compared                          267 / 264        263 / 261        263 / 264        lane
smaller sub-eye height, mV             102.4 / 101.1    129.9 / 127.5    97.6 / 95.6      lane
sub-eye open span, any level, UI       0.727 / 0.665    0.724 / 0.672    0.721 / 0.730    lane
energy, pJ/bit                         0.255 / 0.267    0.204 / 0.213    0.328 / 0.340    lane
height agreement, %                    1.1 / 2.6        0.2 / 2.2        1.4 / 1.1        lane
margin agreement in time, %            2.8 / 5.9        6.4 / 10.0       3.1 / 3.0        lane
jitter tolerance at 2 MHz, UIpp        1.482 / 1.587    1.573 / 1.432    1.601 / 1.729    model
jitter tolerance at 50 MHz, UIpp       0.213 / 0.217    0.215 / 0.178    0.167 / 0.225    model
frequency offset held, ppm             500 / 500        500 / 300        500 / 500        model
wake to error-free data, ns            12 / 12          12 / 12          12 / 12          model
phase error within one code, %         99.97 / 99.98    99.99 / 82.76    99.92 / 99.98    model
worst trimmed offset, mV               2.5 / 2.5        1.5 / 8.5        3.5 / 3.5        mismatch
interpolator largest step, ps          4.500 / 4.517    4.530 / 4.601    4.424 / 4.432    pi
interpolator INL, ps                   1.247 / 1.376    1.637 / 1.824    1.562 / 1.384    pi
=====================================  ===============  ===============  ===============  =======

The x1 column is the clean-clone CI run on commit 43eb828 and the x2 column ``make wireload`` on
commit 3dc1fe2, with the lane and model at tt and ss at x2 run again on ae262cf after the chain
runs' edge match was widened (Design failures, section Chain runs at doubled wire loads with
junction areas). Every row of the specification holds at doubled loads, the 50 MHz jitter row
included. The slow corner's loop keeps the phase within one code in only 82.76 % of cycles at
doubled loads, a figure of the plan (99.9 %) and not a row, and holds 300 ppm of offset. The
slicer table bench did not close at tt x1 or at any corner x2, so its DAC step and nonlinearity
are missing there (Design failures, section Threshold search of the slicer table).

The previous study, on commit 86c6a7d before junction areas and THR_SPLIT, kept every lane row at
doubled loads, with no bit error in 261 to 264 bits at each corner, but broke the jitter tolerance
at 50 MHz at every corner (0.096, 0.069 and 0.064 UIpp at tt, ss and ff against 0.1 UIpp, model).
There the loop did not follow a 50 MHz sinusoid, so the figure was set by the eye's width at 1e-12
less the dither to the interpolator code beyond the lock, and the slower slicers and later aperture
of the doubled loads took that room. The DAC's largest step and nonlinearity at ss grew from 3.55 to
4.61 mV and from 4.6 to 7.6 steps (Design failures, section Doubled wire loads).

Not in this datasheet yet
-------------------------

The logic's power at 500 MHz waits for its placed and routed netlist, which the flow will give.
Block figures beyond the rows (CTLE, clock buffer, slicer and deserialiser benches) stand in the
README with their runs, taken before junction areas went in, and of the block benches only the
interpolator's at ss has run since.
