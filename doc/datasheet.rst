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

The register map, the training sequence and the logic's timing are in Registers and Receiver logic,
and the levels between the blocks in Block interfaces.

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
(ss_cold, ff_hot_low, ss_rc_low, ff_rc_high) are run outside CI (README, section Crossed corners).
The channel is the project's own RLGC model of 20 cm of differential stripline and two package
traces, with 16 dB of loss at 8 GHz and 200 fF of pad and ESD capacitance a pin.
