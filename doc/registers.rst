Registers
=========

The register port of ``rx_logic`` is synchronous to ``clk_500``. A write takes effect at the rising
edge of ``clk_500`` where ``reg_we`` is high. Read data is registered, so ``reg_rdata`` shows the
register that ``reg_addr`` selected at the previous rising edge. Unlisted addresses and unlisted
bits read 0, and writes to them are ignored. Registers marked read are not writable. Cycles are
cycles of ``clk_500`` (2 ns).

=======  ==========  =====  =====  =====================================================================
address  name        bits   reset  meaning
=======  ==========  =====  =====  =====================================================================
0x00     CTRL        0      0      train: writing 1 starts training from any state (reads 0)
0x00     CTRL        1      0      idle: 1 enters idle, 0 wakes
0x00     CTRL        2      0      prbs31: pattern of checker and replica, 0 PRBS7, 1 PRBS31
0x00     CTRL        3      0      err_clear: writing 1 clears ERRCNT and INVALID (reads 0)
0x01     STATUS      3:0    0      read: sequencer state (table below)
0x01     STATUS      4      0      read: lock detector, mean vote within 1/8 over two windows of 256 cycles
0x01     STATUS      5      0      read: trained, training done and tracking
0x01     STATUS      6      0      read: failed, training stopped with the cause in bits 11:8
0x01     STATUS      11:8   0      read: failure cause (table below)
0x01     STATUS      12     0      read: idle, set from idle entry until the wake sequence ends
0x01     STATUS      13     0      read: prbs_sync, the checker is synchronised
0x01     STATUS      14     0      read: final retrain started (stays set in tracking)
0x01     STATUS      15     0      read: training replica synchronised
0x02     KP          2:0    7      proportional gain: exponent e of 2^e in 1/1024 code per unit of normalised vote
0x02     KP          5:4    3      proportional gain: offset d of the second term 2^(e-d)
0x02     KP          14     1      proportional gain: second term on
0x02     KP          15     1      proportional gain on
0x03     KI          3:0    13     integral gain: exponent e of 2^e in 2^-20 code per cycle, per cycle and unit of normalised vote, 8 to 15
0x03     KI          5:4    0      integral gain: offset d of the second term 2^(e-d)
0x03     KI          14     0      integral gain: second term on
0x03     KI          15     1      integral gain on
0x04     ERRCNT_L    15:0   0      read: checker error count, bits 15:0
0x05     ERRCNT_H    15:0   0      read: checker error count, bits 31:16
0x06     CTLE        2:0    0      read: CTLE code driven on ``ctle_code``; write: override code
0x06     CTLE        6:4    0      read: override code
0x06     CTLE        15     0      override enable
0x07     PHASE       15:10  0      read: I interpolator code
0x07     PHASE       9:0    0      read: accumulator fraction in 1/1024 code
0x08     SKEW        5:0    0      signed trim of the Q code, -32 to 31
0x08     SKEW        15:6   0      read: copies of bit 5
0x09     MEAN        5:0    0      read: rounded mean I code of the last completed block of 1000 cycles
0x09     MEAN        15:8   0      read: number of completed blocks, modulo 256
0x0A     LOCK_TO     3:0    12     lock time-out, 2^n cycles
0x0B     SYNC_TO     3:0    8      replica synchronisation time-out, 2^n cycles
0x0C     CENTRE_TO   3:0    11     time-out of each of the two centring steps, 2^n cycles
0x0D     MEASURE     3:0    8      length of each measuring step, 2^n cycles, four steps a sweep code
0x0E     RETRAIN_TO  3:0    14     time-out of the whole final retrain, 2^n cycles
0x0F     WAKE        7:0    8      cycles from slicer enable to CDR and adaptation after wake
0x10     THR_HI0     7:0    0x24   read: upper data threshold code of phase 0
0x11     THR_HI1     7:0    0x24   read: upper data threshold code of phase 1
0x12     THR_HI2     7:0    0x24   read: upper data threshold code of phase 2
0x13     THR_HI3     7:0    0x24   read: upper data threshold code of phase 3
0x14     THR_LO0     7:0    0xA4   read: lower data threshold code of phase 0
0x15     THR_LO1     7:0    0xA4   read: lower data threshold code of phase 1
0x16     THR_LO2     7:0    0xA4   read: lower data threshold code of phase 2
0x17     THR_LO3     7:0    0xA4   read: lower data threshold code of phase 3
0x18     THR_ERR0    7:0    0      read: error threshold code of phase 0
0x19     THR_ERR1    7:0    0      read: error threshold code of phase 1
0x1A     THR_ERR2    7:0    0      read: error threshold code of phase 2
0x1B     THR_ERR3    7:0    0      read: error threshold code of phase 3
0x1C     RESULT      2:0    0      read: CTLE code chosen by the sweep
0x1C     RESULT      7      0      read: the sweep found an open code
0x1C     RESULT      15:8   0      read: codes closed by a time-out or a full-scale threshold, bit c for code c
0x1D     OPEN01      15:0   0      read: opening of code 0 in bits 7:0 and of code 1 in bits 15:8, in DAC steps
0x1E     OPEN23      15:0   0      read: openings of codes 2 and 3
0x1F     OPEN45      15:0   0      read: openings of codes 4 and 5
0x20     OPEN67      15:0   0      read: openings of codes 6 and 7
0x21     PHASE_OVR   5:0    0      interpolator override code
0x21     PHASE_OVR   15     0      override enable: the I code walks to the override code one step a cycle
0x22     THR_INIT    6:0    36     start magnitude of both data thresholds at each coarse step
0x23     STEP        5:0    8      training step of a threshold in 1/64 DAC step per symbol
0x23     STEP        13:8   1      tracking step of the error thresholds in 1/64 DAC step per symbol
0x24     OPEN_MIN    7:0    4      smallest opening in DAC steps that counts a sweep code as open
0x24     OPEN_MIN    11:8   2      margin in DAC steps: the sweep takes the lowest open code within it of the largest opening
0x25     COARSE      3:0    8      length of the coarse step, 2^n cycles
0x26     WAKE_CLK    7:0    4      cycles from clock enable to slicer enable after wake
0x27     INVALID     15:0   0      read: count of symbols with hi = 1 and lo = 0, saturating
0x28     QCODE       5:0    0      read: Q interpolator code
0x29     CLOSE_WHY   15:0   0      read: why code c closed, bits 2c+1:2c (table below)
0x2A     KP_ACQUIRE  2:0    7      exponent of the proportional gain in place of KP while the sequencer is in coarse or lock
0x2A     KP_ACQUIRE  5:4    0      offset of its second term
0x2A     KP_ACQUIRE  14     1      its second term on
0x2A     KP_ACQUIRE  15     1      the gain on
0x2B     KI_ACQUIRE  3:0    10     exponent of the integral gain in place of KI while the sequencer is in coarse or lock, 8 to 15
0x2B     KI_ACQUIRE  5:4    0      offset of its second term
0x2B     KI_ACQUIRE  14     0      its second term on
0x2B     KI_ACQUIRE  15     1      the gain on
0x2C     THR_SPLIT   3:0    10     data threshold placement in 1/16 of the way from the middle median to the outer median
=======  ==========  =====  =====  =====================================================================

Each loop gain register holds its gain as a shift and an add, so it reads what acts. The gain is
2^e, plus 2^(e - d) with the second term on, and 0 with the gain off. An offset of 0 doubles the
first term. The defaults are KP = 2^7 + 2^4 = 144 (0xC037), KI = 2^13 = 8192 (0x800D), KP_ACQUIRE =
2^7 + 2^7 = 256 (0xC007) and KI_ACQUIRE = 2^10 = 1024 (0x800A), and KP 160 is written as 0xC027.
KP's exponent is 0 to 7, so KP is at most 256, a quarter code per unit of normalised vote. KI's
exponent is 8 to 15, and bit 3 of KI and KI_ACQUIRE always reads 1. STEP is still a number whose
two highest set bits act, so a training step of 7 acts as 6.

The time-outs and the coarse and measuring lengths are powers of 2 from 1 to 2^15 cycles, and each
register holds the exponent. WAKE is 8 bits wide, since the pipeline refills in a few cycles. The
error count saturates at 2^32 - 1. The accumulator moves by at most 768/1024 code a cycle, and the
integral word is limited to half a code a cycle (about 1000 ppm). The loop is stable for KP up to
about 250 at the fast corner. A threshold code is sign and magnitude, bit 7 set for negative.

Sequencer states
----------------

=====  ==============  =============================================================================
state  name            action
=====  ==============  =============================================================================
0      off             after reset, loops held, waiting for CTRL.train
1      coarse          thresholds to fixed quantiles of all samples, accumulator coasts on its integral word
2      lock            CDR on decisions of the data slicers, until the lock detector is set
3      sync            replica loaded from the decoded data and checked over 7 words
4      centre outer    data thresholds to the medians of their outer levels
5      centre middle   data thresholds to the median of the middle level
6      measure outer   error threshold of phase 0, then of phase 2, to the 1/16 quantile of the +D level
7      measure middle  the same error threshold to the 15/16 quantile of the middle level
8      score           opening of the code recorded, next code or apply
9      apply           best code set and the final retrain started
10     track           trained, CDR on all phases, error thresholds track the middle level
11     failed          training stopped, loops held
12     place           data thresholds placed at THR_SPLIT between their medians, then measure or track
=====  ==============  =============================================================================

Failure causes
--------------

=====  ============================================================================================
cause  meaning
=====  ============================================================================================
1      no CTLE code reached OPEN_MIN in the sweep
2      lock time-out in the final retrain
3      replica synchronisation time-out in the final retrain
4      centring time-out in the final retrain
5      a threshold reached full scale in the final retrain
6      the final retrain took longer than RETRAIN_TO
7      no CTLE code opened, and at least one closed with a threshold at full scale
=====  ============================================================================================

A sweep code closes for one of three reasons, reported in CLOSE_WHY: 1 a lock or synchronisation
time-out, 2 a centring time-out, 3 a threshold at full scale. A code that was measured reads 0 there
and has its opening in OPEN01 to OPEN67.
