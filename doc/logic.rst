Receiver logic
==============

``rx_logic`` runs in the recovered clock domain. ``clk_1g`` comes from the deserialiser, and
``clk_500`` is made from it by one flip-flop, so all logic keeps running in idle. The 16-bit words
``hi_w``, ``lo_w`` and ``err_w`` change after ``clk_1g`` falls, and ``rx_gearbox`` captures them on
both edges of ``clk_500``, each of which follows a rising edge of ``clk_1g``. The earlier word of a
pair is taken as ``clk_500`` rises and the later one as it falls, and the 32-bit words move on at
the next rising edge, which leaves half a ``clk_500`` cycle of setup and of hold on that transfer.
This gives the same words at the same edge as a pairing on ``clk_1g`` with an enable, in 48 fewer
flip-flops and without the enable's multiplexers. Bits 0 to 15 of a 32-bit word are the earlier
1 GHz word, and bit n is phase n mod 4. The decoded symbol is x = hi XOR lo, registered on ``rx_data``
with ``rx_valid``. Register and port details are in Registers.

==========  ==============================================================================
module      contents
==========  ==============================================================================
rx_gearbox  1 GHz capture and pairing into 32-bit words at 500 MHz
rx_cdr      phase detector, loop filter, phase accumulator, interpolator codes, lock detector, mean code
rx_adapt    the 12 threshold trackers and their shared update, stored medians and quantiles, opening
rx_prbs     training replica (generator and precoder), self-synchronising checker, error counters
rx_seq      training sequencer, time-outs, idle and wake
rx_regs     register port
rx_pkg      shared constants and functions (code decode, PRBS step, reciprocal table)
==========  ==============================================================================

Reset
-----

``rst_n`` is asserted asynchronously and must be held for at least 16 cycles of ``clk_500`` (32 of
``clk_1g``). It clears a two-stage release chain on ``clk_1g``, which holds ``clk_500`` low, and a
second chain on ``clk_500``, which resets the other flip-flops. A flip-flop with reset maps to a
cell with an inverted output and so costs an inverter more, and flip-flops that are always loaded
before they are read have none: the gearbox pipeline, ``rx_data``, the read data, the replica's and
the checker's predictions and polarity sum, the lock detector's sums, the mean's remainder and
quotient, and the adaptation's counts, reversal counts and stores. The gearbox is full of known
words before the ``clk_500`` domain leaves reset, the predictions are loaded from the data before
they are compared, the lock sums and the mean restart from zero in a window's or block's first
cycle, each count is cleared at its tracker's first turn, and the reversal counts and stores are
written before they are read. Both interpolator codes are loaded with code 0 at once. After
``rst_n`` rises, ``clk_500`` starts within two ``clk_1g`` cycles and the logic leaves reset two
``clk_500`` cycles later. Outside reset the codes move by one step a cycle at most. Note that
``clk_500`` does not run while ``rst_n`` is low, so a testbench times the reset with ``clk_1g``. In
an event simulator ``rst_n`` must fall after time 0, since a reset that starts low at time 0 gives
no edge to the asynchronous reset.

Clock and data recovery
-----------------------

The loop is baud-rate Mueller-Muller for h(1) = h(0). A middle-level sample is (h0 - h1) w[n], so
each middle-level symbol n of a voting phase votes sign(err[n]) w[n], and a positive vote means the
sample is late. w[n] is the sign of the last outer level, flipped at every middle level since. The
symbol class and w[n] come from the data slicers, or from the training replica while thresholds
move. The vote sum is divided by the vote count through a reciprocal table (round(1024/n)), which
gives a normalised vote v between -1 and 1 in steps of 1/1024. A cycle without votes gives v = 0.
While a phase measures, the sum is divided instead by four times the number of voting phases, their
mean count, and v is limited to +-1. Every vote then carries the same weight and the loop gain stays
that of four phases. Divided by its own count, a cycle with few votes weighed as much as a full one,
and with two phases voting that moved the lock point by 0.2 to 0.3 code on the weaker CTLE codes
(Design failures, section Logic bench at +-200 ppm, attempts).

Each cycle the integral word I (2^-20 code a cycle per unit) moves by -KI v / 1024, limited to half
a code a cycle, and the accumulator (6 code bits and 10 fraction bits, wrapping) moves by I - KP v /
1024 in 1/1024 code, each term rounded half up. Each gain register holds a shift e and an optional
second term 2^(e - d) (Registers), so a product is v added to v shifted by d, shifted once by e (KP
144 is 2^7 + 2^4, e = 7 and d = 3). The division by the vote count stays a table, and v is the
magnitude of the vote sum times the reciprocal, limited to 1024 and given the sum's sign. KP is at
most 256 and I at most half a code, so a step never exceeds 768/1024 code and needs no limiter. A
positive vote therefore lowers the code, which samples earlier. The I code is the accumulator's
integer part, so a step under one code keeps the one-step rule. With PHASE_OVR enabled the
accumulator walks one code a cycle the short way towards the override code instead. The Q code steps
towards the I code plus 16 plus SKEW in the same cycle. Both are decoded to a Gray quadrant and a
thermometer that counts up in even quadrants and down in odd ones (Block interfaces, section
Interpolator code) and registered with the accumulator.

The votes, their normalisation and the accumulator update take one cycle, so a word in the
``clk_500`` domain sets the interpolator controls at the next rising edge, two cycles from the
earlier 1 GHz capture. With the deserialiser's word and the model's sampling the loop then has
three cycles of delay ahead of the accumulator, which is stable below a loop gain of 0.445 a cycle.

The phase detector's slope near lock is 0.6 to 1.3 normalised vote per code (3.906 ps) over the
corners, and one interpolator step spans 2.3 to 4.6 ps, so the loop gain of KP is up to about
1.5 KP / 1024 per step. While the sequencer is in coarse or lock the loop runs on KP_ACQUIRE and
KI_ACQUIRE (256 and 1024), which pull in 200 ppm on the proportional path before the integral word
moves far. A larger integral gain during acquisition can carry the integral word further from the
true frequency than the proportional path can slew, and the loop then slips without end. From
synchronisation on it runs on KP and KI (144 and 8192). KI of 8192 follows 393 ppm of instantaneous
frequency at 2 MHz with the vote saturated. Each training starts with the integral word cleared, because a word left
near the clamp by a slip lets the coarse step coast away and closes every code.

At a frequency offset the code passes through every interpolator step, while the integral word holds
the mean rate in codes. The measured steps span 2.3 to 4.6 ps, so the code must dwell up to twice
as long on one step as on another, and the proportional path corrects this only after an error has
built up. On the first interpolator, whose steps reached 5.9 ps, the phase error at 200 ppm left one
code once at each passage of the largest steps, and no pair of gains kept it within one code in
99.9 % of cycles (Design failures, section Phase error at +-200 ppm on the interpolator's large
steps). On the present one, with KP 144, the model bench holds 99.95 to 100 % at every corner
(model, ``python3 -m model run --corner X``). KP 160 left 99.85 % at -200 ppm at ff, with one update
datapath for each slicer (Design failures, section Logic bench at +-200 ppm, attempts).

The lock detector sums votes and vote counts over windows of 256 cycles. A window is good when the
magnitude of the sum is at most one eighth of the count and the count is at least 256. Two good
windows in a row set ``locked``, and a bad window clears it.

MEAN holds the rounded mean of the I code over blocks of 1000 cycles. The block unwraps the code
from its first value, which is exact because the code moves one step a cycle at most. The sum of
the unwrapped codes equals the sum of the code's steps, each weighted by the cycles left in the
block, and the block counter counts down those cycles. Each step adds or subtracts the counter to a
remainder of 0 to 999, which carries into a 6-bit quotient that starts at the block's first code,
so the quotient ends as the first code plus the rounded mean offset, modulo 64. Half a code rounds
up. This is the code handed to the transistor lane.

Thresholds
----------

Each of the 12 thresholds is a signed value with 6 fraction bits below the DAC step, limited to
+-127 steps and sent as a rounded sign-magnitude code. Every threshold is moved by its own
slicer's decisions, so it settles in that slicer's frame and its offset is trimmed with it. A
tracker takes the symbols of one class at its phase, counts those above and below the threshold,
and steps up by a weight times the count above and down by another weight times the count below.
It settles where the fraction above equals the down weight over the sum of the weights.

One update datapath serves all 12 trackers in turn, one a cycle, in the order hi 0 to 3, lo 0 to
3 and err 0 to 3, so each tracker's turn comes every 12 cycles. Between turns every tracker keeps
counting its own symbols in two 7-bit counts, so the adaptation per symbol is as fast as with one
datapath each, and only its timing moves by up to 11 cycles. At its turn the datapath weights the
counts since the tracker's last turn, this cycle's included, into a 12-bit sum (up to 96 symbols
times 15), multiplies it by the step as two shifts and an add into a 16-bit step, adds it to the
threshold and limits the result to full scale. The tracker's counts then restart. The counts also
restart at every state entry and every command, so they always belong to one mode, and they are
not kept in idle. A threshold's code follows its value in the same cycle, so a command that moves
thresholds reaches the slicers at once.

=================  ===========================  =========  ========================
mode               symbols                      weights    settles at
=================  ===========================  =========  ========================
coarse             all                          3 : 1      upper data, 1/4 above
coarse             all                          1 : 3      lower data, 3/4 above
coarse             all                          1 : 1      error, median of all
outer              +D (upper), -D (lower)       1 : 1      median of the outer level
middle             middle                       1 : 1      median of the middle level
outer low          +D                           1 : 15     1/16 quantile of +D
middle high        middle                       15 : 1     15/16 quantile of the middle level
track              middle                       1 : 1      median of the middle level
=================  ===========================  =========  ========================

The coarse and quantile modes step by a quarter of STEP (at least 1/64 step), the medians by STEP,
and tracking by the tracking step, each by its two highest set bits. While a phase measures, every
tracker runs on half of STEP. The coarse step needs no symbol class and no lock, because a quarter
of all duobinary symbols lie at +D and a quarter at -D. A median search counts as settled after 12
reversals of its step direction, counted at its turns, so a search settles no sooner than 144 cycles
after it reaches the median.

Each data threshold finds the median of its outer level, then the median of the middle level, and
is then placed THR_SPLIT sixteenths of the way from the middle median to the outer one, in code and
in its own frame. At the lock instant a middle-level sample is an edge caught halfway and carries
its whole slope, while the outer levels are nearly flat, so a threshold moved towards the outer
level gains far more timing margin on the middle level than it loses on the outer one (Receiver
slice architecture, section Budgets). The default is 10/16, the middle of the settings from 9/16
to 11/16 that met both jitter rows at the three corners on the model, so that a placement error of
one sixteenth either way keeps both rows (Design failures, section Threshold placement for the
error rate). THR_SPLIT = 8 gives exactly the
halfway point, (outer + middle) / 2 rounded down, and 0 leaves the threshold at the middle median.

The placement uses the shared datapath at each data tracker's turn, so the eight data thresholds
are placed one a cycle within 12 cycles of the set-split command. The datapath takes the distance
from the threshold, which stands at the middle median, to its stored outer median, multiplies it
by THR_SPLIT as three shifted adds with ripple carries, drops the four lowest bits (rounding down)
and adds the result in place of the step. The error thresholds are not moved. The sequencer waits
in the place state until the last data threshold is placed, which takes at most 14 cycles, so the
measurement and the tracking after the final retrain always start with the thresholds in place.
Any later command, such as the initial setting of a new training, cancels the placements still
pending, and idle holds them.

Training
--------

Training starts on CTRL.train. For each CTLE code from 0 to 7 the sequencer sets the code, runs the
coarse step, waits for lock, synchronises the replica, centres the thresholds, places the data
thresholds and measures the opening of the upper sub-eye. The replica is loaded from a decoded word
and counts as synchronised after 7 words that match it. Its precoder polarity is then set by
comparing its w[n] with the upper data decisions on the outer symbols among the earlier 16 bits of
each word, about 56 symbols in the 7 words. A lock, synchronisation or centring time-out, or a
threshold at full scale, scores the code as closed and the sweep moves on. The best code is the
lowest code whose opening reaches OPEN_MIN and lies within the margin in OPEN_MIN (2 steps by
default) of the largest opening. At the typical corner codes 5 to 7 open within one step of each
other, and the margin keeps the choice from following the measurement's spread. The sequencer then
sets the code, repeats the steps up to the placement, and tracks. In the final retrain any time-out
or full-scale threshold fails training with its own cause, as does a retrain longer than RETRAIN_TO.
With the CTLE override enabled, training skips the sweep and retrains at the override code.

The default registers bound a training at about 94,000 cycles (190 us). A sweep code takes at most
the coarse step, the lock and synchronisation time-outs, two centring time-outs, the placement and
four measuring steps (256 + 4,096 + 256 + 2 x 2,048 + 14 + 4 x 256 = 9,742 cycles), and the final
retrain at most its time-out (16,384). Lock needs two windows of 256 cycles, so a code takes at
least about 1,100 cycles. A centring step must outlast a threshold's travel across the whole range,
so that a threshold driven to full scale closes a code with its own cause and not by time-out. An
outer median moves by STEP/64 of a DAC step for each outer symbol at its phase, about 2 a cycle, so
the travel from -127 to +127 takes 254 x 64 / (2 STEP) cycles, 1,016 at the default STEP of 8,
within the default centring time-out of 2,048 (CENTRE_TO = 11).

While the thresholds centre and during the measurement, the class and w[n] of every symbol come
from the replica, and the CDR keeps running. The measurement moves the error threshold of phase 0
and then that of phase 2. The error slicers of the other three phases keep voting and tracking the
middle level, so the loop stays closed and keeps tracking frequency.

The opening is measured by quantile tracking on the error slicer. Each measuring error threshold
first starts at its own middle median plus the outer-to-middle spacing that its phase's upper data
slicer found, and tracks the 1/16 quantile of the +D symbols for one measuring step (2^MEASURE
cycles). It then restarts from its middle median and tracks the 15/16 quantile of the middle symbols
for another. The quantiles then step by an eighth of STEP, which narrows their spread at the end of
a window. The opening of a phase is the first quantile minus the second, in DAC steps of that
slicer's own frame, so its offset cancels. The opening of a code is the smaller of the two phases, 0
if negative. Only the error trackers of phases 0 and 2 hold stores for this. The first quantile goes
into the tracker's outer store. The second is swapped with the middle median in the tracker's middle
store, so the threshold returns to the middle median in the same cycle. The swap matters because
phase 0 votes again while phase 2 measures, and a threshold left at the quantile would both bias the
votes and drift away from the figure that the opening needs.

In tracking the CDR votes on all four phases with classes from the data slicers, the error
thresholds track the middle level with the tracking step, and the data thresholds hold.

Idle and wake
-------------

CTRL.idle = 1 drops ``slicer_en`` and ``clk_en`` on the next cycle and freezes the accumulator, the
integral word, every code, every threshold and the sequencer. The replica and the checker keep
stepping, so they stay aligned. On wake ``clk_en`` rises first, ``slicer_en`` rises WAKE_CLK + 1
cycles later, and the loops, the sequencer and ``rx_valid`` resume WAKE + 1 cycles after that. The
checker counts only while ``rx_valid`` is high.

PRBS checker
------------

The checker predicts each word from the previous one while it hunts, and locks after 4 matching
non-zero words. It then runs free and counts every bit that differs, so a single wrong bit counts
once. Four words in a row with 8 or more wrong bits, or a change of CTRL.prbs31, send it back to
hunting. PRBS7 is x^7 + x^6 + 1 and PRBS31 is x^31 + x^28 + 1, with x[n] = x[n-7] XOR x[n-6] and
x[n] = x[n-31] XOR x[n-28].

Cell count
----------

The flow maps every ``+`` to a Kogge-Stone adder of about twice the cells of a ripple-carry adder
(107 against 55 cells at 19 bits), so rx_cdr and rx_prbs write their adders as ripple chains, which
the flow maps to full adders. Counts, sums and codes that wait add zero, or follow a code that
holds, instead of keeping their value through a multiplexer. The cells of each module are in the
README.

Verification
------------

===================  ==================================================  =========================
check                command                                             result
===================  ==================================================  =========================
lint                 ``make lint`` (``verilator --lint-only -Wall``)     clean, no waivers
reset in Icarus      ``make logic-reset``                                logic.unknown_outputs = 0
unit testbenches     ``python3 -m pytest tests/test_logic.py``           20 passed
synthesis            ``make synth``                                      cells in README
===================  ==================================================  =========================

The reset testbench (``logic/tb/tb_reset.sv``) drives unknown values on every input, holds ``rst_n``
low for 20 cycles of ``clk_500``, releases it and then samples every output on every cycle while it
reads all 64 addresses, trains for 800 cycles on random words and passes through idle and wake. The
unit testbenches in ``logic/tb/`` compare the PRBS generator with the lane's PRBS7 and a PRBS31
reference over two PRBS7 periods, count injected errors in the checker, compare the interpolator
controls of all 64 codes with ``benchlib/picode.py`` through a table made by ``python3
tools/logic_tables.py``, check the one-step rule across the wrap in both directions and on jumps,
and compare MEAN with a reference over six blocks, one of them an exact half and two across the
wrap. ``tb_arith`` compares the shift-and-add gain product with a multiplication for every gain of
one or two set bits over the whole range of normalised votes, and checks that a gain's lower set
bits are left out. ``tb_gain`` runs ``rx_cdr`` on 32 votes a cycle from the replica with eight pairs
of KP and KI, second terms, offsets, a gain off and an integral word at its limit among them, and
compares the integral word and the accumulator with a reference loop in integers every cycle, then
checks that both hold while frozen. ``tb_adapt`` takes ``rx_adapt`` through a measuring pass of
phase 0 and then one of phase 2, with phase 0 voting in between, and checks that each error
threshold is back at its middle median after its pass and that each phase's opening, and the smaller
of the two, come from the stored quantiles. ``tb_split`` compares the placement's shifted adds with
integer arithmetic for every THR_SPLIT, on every distance near zero and on distances spread over the
range, and checks that 8/16 gives the halfway point. It then places the data thresholds of
``rx_adapt`` from known medians (10 and 60 steps, 44 steps at 11/16) and from unequal medians on
every tracker at 1, 8, 11 and 15 sixteenths, checks that no placement lands at once, that all are
done 13 cycles after the command, that the error thresholds stay, and that a later command cancels a
placement and idle holds it. ``tb_regs`` reads every address after reset and after writing ones, and
the test compares each field with the table in Registers.
