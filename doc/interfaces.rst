Block interfaces
================

The slice runs from one supply, vdd, at 0.7 V nominal (0.665 V and 0.735 V at the slow and fast
corners). Every leaf is an xschem schematic in ``xschem/`` and is netlisted by
``tools/netlist.py``, which also puts 0.15 fF times ``wire_scale`` on every net inside the leaf.
``rx_slice`` (``spice/rx_slice.sp``) places the leaves and the wires between them. Its supply net
is ``vdd_slice``, because ngspice's parameter pass rewrites a node named ``vdd`` on long instance
lines.

Conventions
-----------

* Transistors use ``xschem/sym/nfet.sym`` and ``pfet.sym`` (BSIM-CMG, ``l=20n``, ``nfin``, ``nf``),
  models ``nmos_lvt``, ``pmos_lvt``, ``nmos_slvt``, ``pmos_slvt``, ``nmos_rvt`` or ``pmos_rvt``.
  Instance names start with N.
* Resistors and capacitors use ``res.sym`` and ``cap.sym``, which write ``{value * rscale}`` and
  ``{value * cscale}``. The corner sets ``rscale`` and ``cscale``; every deck sets
  ``.param wire_scale=1`` (2 in the wire-load study).
* Each device has a short text beside it that gives the reason for its size.
* A leaf may hold sub-schematics of its own (``rx_deser_dff`` and ``rx_deser_dffn`` in ``rx_deser``).
  Each needs a vss port for its wire load.
* Bias currents flow from ``rx_bias`` (PMOS mirrors from vdd) into each block's ``ibias`` pin, which
  ends in a diode-connected NMOS inside the block.

Junction areas
--------------

Every transistor gives BSIM-CMG the area and perimeter of its source and drain diffusions (``asej``,
``adej``, ``psej``, ``pdej``). The symbols' format computes them from ``nfin`` and ``nf`` with the
geometry of the ASAP7 design rule manual:

===========================  =======  ==========================================
quantity                     value    rule
===========================  =======  ==========================================
diffusion height per fin     27 nm    FIN.S.1 and ACTIVE.W.2 (fin pitch)
gate pitch                   54 nm    GATE.S.1
gate length                  20 nm    GATE.W.1
diffusion between two gates  34 nm    gate pitch less gate length
diffusion at either end      25 nm    GATE.ACTIVE.EX.2 (active past the gate)
===========================  =======  ==========================================

A device has nf + 1 diffusions along its row of gates, source and drain in turn from the left. Where
nf is odd the source takes one end and the drain the other, and where nf is even the source takes
both ends and every drain diffusion lies between two gates and is shared by the fingers on either
side. A diffusion's area is nfin x 27 nm times its length. Its perimeter leaves out the gate edges,
because BSIM-CMG counts those apart (CJSWGS, which the kit's cards leave at zero), so an end
diffusion adds 50 nm plus nfin x 27 nm and one between gates 68 nm.

The kit's model cards set no junction parameters, so BSIM-CMG's defaults apply (0.5 fF/um2 of area
and 0.5 fF/um of perimeter at zero bias), and the perimeter carries most of the capacitance. A
one-finger drain of 4 fins adds 0.080 fF at zero bias to its own 0.045 fF (``tests/test_symbols.py``,
an ac run on the typical models).

Ports
-----

============  =====  ==============================================================================
block         count  ports, in netlist order
============  =====  ==============================================================================
rx_term       1      padp padn vcm vdd vss
rx_ctle       1      inp inn outp outn code[2] code[1] code[0] ibias en vdd vss
rx_pi         2      ckip ckin ckqp ckqn quad[1] quad[0] therm[15] .. therm[0] outp outn ibias en vdd vss
rx_clkbuf     2      inp inn ck ckb ck_aon en vdd vss
rx_slicer     12     inp inn clk thr[7] .. thr[0] ibias en q qb vdd vss
rx_deser      1      hi[3:0] lo[3:0] err[3:0] ck_aon hi_w[15:0] lo_w[15:0] err_w[15:0] clk_1g vdd vss
rx_bias       1      iref ctle_ib pi_ib[1:0] dac_ib[11:0] vdd vss
============  =====  ==============================================================================

Buses are written most significant bit first. ``rx_slicer`` has an ``ibias`` pin for its
threshold DAC reference, which ``rx_bias`` feeds from ``dac_ib``. ``rx_deser`` has no enable and
runs whenever ``ck_aon`` runs.

The ``dac_ib`` lines are not copies of the bench reference. ``rx_bias`` holds a quarter-size replica
of one slicer input device and its tail switch, twice, with the gates 110 mV above and below
0.64 vdd, where the CTLE holds its output common mode. It mirrors 4/7 of the difference of the two
currents, the input pair's gm times 220 mV, into every ``dac_ib`` line. Each slicer's reference
diode (100 fins over 9.6 kohm) and its bit mirrors (four fins over 240 kohm a unit) make the DAC
unit a 25th of the line, so the threshold step follows the input pair's gm over the corners.

Signals between blocks
----------------------

==========================  ==========================================================================
signal                      level and load
==========================  ==========================================================================
bench data                  1.6 V open-circuit differential behind 50 ohm per side, 15 ps edges,
                            AC coupled on the board, through the channel model and 200 fF per pin
termination tap ``vcm``     set by a decoupled divider in ``rx_term``, chosen for the CTLE input pair
CTLE output                 common mode 0.45 V typical, 0.40 to 0.50 V at the corners; outer level D
                            150 mV typical; loads are 12 slicer inputs and 48 um of wire
                            (0.2 fF/um times ``wire_scale``) on each side
CTLE code                   ``code[2:0]`` binary. Each bit switches 80, 160 or 320 fF a side from the
                            sources to ground, so a higher code lowers the zero and gives more peaking
bench clocks                4 GHz CML, 0.7 V high and 0.4 V low, 20 ps edges, 100 ohm per line;
                            Q lags I by 62.5 ps
interpolator output         CML, 0.25 to 0.35 V single-ended swing, common mode 0.50 to 0.60 V, into one
                            ``rx_clkbuf`` and 20 um of wire
slicer clocks               CMOS from ``rx_clkbuf`` ``ck`` and ``ckb``, each into three slicers and
                            30 um of wire; slicers evaluate while clk is high
``ck_aon``                  CMOS from the I buffer's own driver into every ``rx_deser`` flip-flop and
                            40 um of wire; never gated. The Q buffer's ``ck_aon`` drives an equal dummy
slicer output               ``q`` high when v(inp) - v(inn) exceeds the threshold at the rising clock
                            edge, held by the SR latch until the next decision
threshold code              ``thr[7]`` is the sign (0 positive), ``thr[6:0]`` the magnitude in DAC
                            steps, input referred, of up to 4.66 mV at ss (open item review_R3). The
                            DAC is not monotonic at its major carries, and magnitude 64 lies below 63
                            at every corner (schematic, README, section Block benches). Range at
                            least +-260 mV.
bench reference             20 uA into ``iref`` from a current source with 1 Mohm across it
==========================  ==========================================================================

Phases and words
----------------

The four sampling phases are 0 (I buffer ``ck``), 1 (Q buffer ``ck``), 2 (I buffer ``ckb``) and
3 (Q buffer ``ckb``), 62.5 ps apart. Slicer outputs enter ``rx_deser`` as ``hi[p]``, ``lo[p]`` and
``err[p]`` for phase p. In each 16-bit word, bit 4k + p is phase p's decision in the k-th 4 GHz
cycle of the word, so bit 0 is the oldest. ``clk_1g`` is ``ck_aon`` divided by 4, and the words
change on its falling edge so that the logic captures them on its rising edge.

Interpolator code
-----------------

A 6-bit phase code c = 16 q + f selects quadrant q and step f. The quadrant goes to ``quad[1:0]`` in
Gray code (q = 0, 1, 2, 3 is 00, 01, 11, 10); ``quad[0]`` set inverts the I axis and ``quad[1]``
set inverts the Q axis. Of the 16 thermometer lines, t steer their unit current to the Q axis and
16 - t to the I axis, with t = f in even quadrants and t = 16 - f in odd ones. The output phase
then rises by 90 degrees across each quadrant, a one-code step moves one thermometer line, and the
quadrant bit that changes at a boundary moves an axis that carries at most one unit. Inside
``rx_pi`` line k drives unit k in even quadrants and unit 15 - k in odd ones, so every quadrant
moves the units onto its new axis in the same order and the unit weights need not be symmetric.
