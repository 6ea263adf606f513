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
checks PRBS7 and PRBS31, and enters and leaves idle. A real-number SystemVerilog model of the analog
part wraps the real logic for training and long runs.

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

The table holds the specification's rows at each corner from the clean-clone run of ``.ci/run`` on
commit 7b9bcc7 (SIGNOFF OPEN, README section CI time). The lane figures come from ``python3 -m benches.lane run --corner X`` on the schematic: 294
precoded PRBS7 symbols through the channel and the whole transistor lane on the codes that the real
logic found on the model of that corner's block runs. The interpolator figures come from
``python3 -m benches.pi --corner X``, the trimmed offset from ``python3 -m benches.slicer_mc
--corner X`` (30 fixed seeds of Vth mismatch), and the model figures from ``python3 -m model run
--corner X``, whose jitter tolerance is an estimate at 1e-12 with 0.01 UI rms random jitter and
1.5 mV rms noise at the slicer input.

================================================  =======  =======  =======  ===================
figure                                            tt       ss       ff       from
================================================  =======  =======  =======  ===================
bit errors in the bits compared                   0        0        0        schematic
bits compared (PRBS7)                             266      263      263      schematic
smaller sub-eye height, mV                        110.1    119.3    87.4     schematic
sub-eye width, UI                                 0.733    0.734    0.722    schematic
receiver energy, pJ/bit                           0.244    0.196    0.317    schematic
model against transistors, sub-eye height, %      1.7      2.4      1.8      schematic and model
model against transistors, sampling margin, %     4.8      0.3      2.3      schematic and model
interpolator monotonic over 64 codes              1        1        1        schematic
interpolator largest step, ps                     4.491    4.501    4.406    schematic
interpolator INL, ps                              1.264    1.415    1.867    schematic
worst slicer offset after trim, 30 seeds, mV      6.50     4.50     3.50     schematic
jitter tolerance at 2 MHz, UIpp (estimate)        0.828    1.420    0.000    model
jitter tolerance at 50 MHz, UIpp (estimate)       0.126    0.164    0.101    model
frequency offset held, ppm                        300      300      300      model
wake to error-free data, ns                       12       12       12       model
phase error within one code, %                    99.94    100.00   99.97    model
================================================  =======  =======  =======  ===================

The energy is the receiver supply's, clock buffers included, at 16 Gb/s. It excludes the bench
reference, the transmitter, the termination current from the line and the logic, which has not been
placed and routed yet. The logic bench (``python3 -m model logic``, model with the real logic)
passes 14 of 17 cases, and the reset test leaves no output unknown. Figures that miss
their rows are listed in ``signoff/pending`` with their runs: jitter tolerance at 2 MHz at tt and ff
(the eye at ff bounds it, not the loop), the -200 ppm logic case and two logic cases on the DAC
table.

Idle and wake
-------------

Idle gates the twelve slicers and their clocks and keeps the interpolators, the clock buffers'
always-on path, the CTLE, the bias, the codes and ``clk_1g`` running, so the logic holds every code
and the loop's integral word. On the typical corner the slice draws 3.566 mW in idle against
3.878 mW awake, on the codes that the logic trained in the lane bench of the clean-clone CI run
before this one (CTLE 5, interpolator 29) with precoded PRBS7 on the line (schematic, ``python3 -m
benches.lane idle --corner tt --codes FILE``, two runs of 40 symbols, power over two whole words).
Idle saves only 8 %, because the interpolators, the clock buffers' always-on path, the CTLE and the
deserialiser keep running.

.. figure:: model_wake.png

   Wake after 1 ms of idle with 0.1 UI of phase drift, typical corner: interpolator code, CTLE code,
   phase detector vote and bit errors against time from the wake write. Model, committed typical
   parameters (``python3 -m model plots --par tests/cases/model_tt.par``).

The wake sequence enables the slicer clocks, then after WAKE_CLK cycles the slicers, then after WAKE
cycles the loop and the adaptation. In the model the first 7 cycles of ``clk_1g`` carry no slicer
decisions and the last bit error comes 12 ns after the wake write, against the row of 1 us. The
loop then pulls the 0.1 UI of drift back within about 100 ns with no further error.

Training
--------

.. figure:: model_training.png

   Training from reset at the typical corner: sequencer state, CTLE code, interpolator code and the
   threshold codes against time. Model, committed typical parameters (``python3 -m model plots``).

Training takes 41.1 us in this run: coarse thresholds, then for each CTLE code lock, replica
synchronisation, centring and measuring, then the best code and a final retrain.

Eyes and margins
----------------

.. figure:: lane_eye_tt.png

   Slicer-input eye at tt, schematic, lane bench of the clean-clone CI run on 7b9bcc7 (``python3 -m
   benches.lane.plots --corner tt --folder`` on that run's lane folder), with the codes in the title.

.. figure:: lane_eye_ss.png

   Slicer-input eye at ss, schematic, the same run.

.. figure:: lane_eye_ff.png

   Slicer-input eye at ff, schematic, the same run.

.. figure:: model_bathtub.png

   Estimated error probability and noiseless sampling margin against a shift of every sampling
   instant from the trained one, at the trained codes of the typical corner, with 1.5 mV rms noise
   and 0.01 UI rms jitter. An estimate, not a count. Model, committed typical parameters
   (``python3 -m model plots``).

The bathtub stays below 1e-12 over 0.17 UI about the trained instant at the typical corner.

Doubled wire loads
------------------

Nothing analog is drawn, so every net carries an estimated wire load, a capacitor of
``{C*wire_scale}`` in the leaf blocks and in rx_slice. The wire-load study runs every bench with
``wire_scale`` = 2 at the three corners (``make wireload``, results in ``doc/wireload.txt``). The
table sets each margin at the estimated loads (x1) beside the doubled ones (x2). The study ran on
commit 86c6a7d. The x1 figures of the sign-off benches (lane, model, pi and slicer_mc) come from a
clean-clone CI run of a4bd372, whose benches are the study's, and the others from the study's own
runs at both scales. In both, the slicer bench clocked its first flop through its resistor, which
moved the lane's training to CTLE code 6 at tt and 5 at ff at the estimated loads, where the fast
lane's margin agreement missed its row (27.5 %). The design's sign-off run (Results) uses the bench
as it was before, and its training takes codes 5 and 6 (Design failures, section Slicer bench's
first flop without its clock resistor). Figures are schematic unless marked model.

=================================================  ============  ============  ============  ============  ============  ============
figure                                             tt x1         tt x2         ss x1         ss x2         ff x1         ff x2
=================================================  ============  ============  ============  ============  ============  ============
smaller sub-eye height, mV                         103.2         97.3          119.3         126.8         75.0          85.9
sub-eye width, UI                                  0.666         0.739         0.734         0.739         0.760         0.767
sampling margin at the trained codes, mV (model)   43.0          38.9          52.7          57.3          36.9          44.0
margin agreement, model against transistors, %     8.9           7.9           0.3           0.7           27.5          14.8
interpolator largest step, ps                      4.49          4.50          4.50          4.53          4.41          4.42
interpolator INL, ps                               1.26          1.32          1.42          1.58          1.87          1.54
four-phase spacing error, ps (clock buffer bench)  0.048         0.056         0.079         0.089         0.012         0.016
four sampling instants' spacing error, ps (lane)   0.14          0.86          0.60          0.84          0.64          0.64
aperture after the slicer clock edge, ps           18.0 to 18.4  22.0 to 22.6  23.5 to 24.0  29.2 to 30.1  13.9 to 14.6  16.8 to 17.4
DAC largest step, mV                               2.72          3.10          3.55          4.61          2.60          2.58
DAC INL, steps                                     2.33          3.40          4.64          7.64          1.33          1.86
worst trimmed slicer offset, mV                    6.50          4.50          4.50          3.50          3.50          4.50
receiver energy, pJ/bit                            0.244         0.257         0.196         0.205         0.316         0.328
jitter tolerance at 2 MHz, UIpp (model)            0.857         1.228         1.408         1.196         0.578         0.254
jitter tolerance at 50 MHz, UIpp (model)           0.129         0.096         0.158         0.069         0.103         0.064
bit errors, bits compared                          0, 264        0, 264        0, 263        0, 261        0, 263        0, 263
=================================================  ============  ============  ============  ============  ============  ============

The doubled loads keep every lane row, with no bit error in 263 to 264 bits at each corner, but
break the jitter tolerance at 50 MHz at every corner: 0.096, 0.069 and 0.064 UIpp against the row
of 0.1 UIpp. The loop does not follow a 50 MHz sinusoid, so the figure is set by the eye's width at
1e-12 less the dither to the interpolator code beyond the lock, and the slower slicers and later
aperture of the doubled loads take that room. It is not mended (Design failures, section Doubled
wire loads). The DAC's largest step and nonlinearity at ss grow to 4.61 mV and 7.6 steps, further
from the 2.5 mV and one step of the plan. The lane's four sampling instants come from its chain
runs, whose aperture brackets are 0.4 to 0.8 ps wide, so their spacing error holds the bracket's
resolution as well as the clocks' spacing, which the clock buffer bench gives by itself.

Not in this datasheet yet
-------------------------

The logic's power at 500 MHz waits for its placed and routed netlist, which the flow will give.
Junction areas are not in the device symbols (Design failures, section Junction areas in a
clean-clone CI run). Block figures beyond the rows (CTLE, clock buffer, slicer and deserialiser
benches) stand in the README with their runs.
