Design review
=============

The plan was reviewed before design work began, by reading the requirements and the plan and
working concrete cases through them by hand. Nothing was simulated in the review. Each fault
below has a fix in the plan and a test or run that covers it. A run marked owed belongs to a
part that is not built yet and stands in ``signoff/pending`` under the fault's key.

===  ===========================================  ========  ==================================  ===========================================  ======
key  failing case                                 severity  fix                                 test or run                                  status
===  ===========================================  ========  ==================================  ===========================================  ======
R1   Model samples at the interpolator delay      serious   Time each phase from the bench      The lane's code choice times each phase      done
     alone, so codes land half a UI late                    clock through rx_pi, the loaded     through rx_pi, rx_clkbuf, wire and slicer
                                                            buffer, wire and slicer aperture    aperture (data step swept past a slicer)
R2   Phase 270 retimed onto phase 0 within one    serious   Retime every phase two UI or more   rx_slicer plus rx_deser bench at the slow    done
     UI leaves too little time at 0.665 V                   after its sampling edge             corner, 22 mV and 1 mV overdrive
R3   Sign plus 6-bit DAC cannot reach the outer   serious   Sign plus 7 bits, tail-replica      Slicer bench reports step and range          open
     level plus offset                                      unit current, range +-260 mV
R4   One time-out in the CTLE sweep ends          serious   A time-out scores the code as       Logic bench cases (closed codes 0 and 7;     owed
     training                                               closed and the sweep goes on        every code closed)
R5   Binary interpolator code glitches ck_aon     serious   Gray quadrant and up/down           Interpolator bench across every quadrant     done  
     at quadrant steps and the wrap                         thermometer, one step a cycle       boundary and the wrap with 20 ps skew
R6   Error slicer moved to measure the eye        serious   Two phases measure while two        Logic bench training at +-200 ppm            owed
     opens the CDR loop                                     keep voting
R7   Loop slew counted twice the votes            serious   Normalise the vote sum by the       model.jtol_2mhz_uipp; logic phase-ramp case  owed
                                                            vote count
R8   50 MHz budget used the zero-height width     serious   Budget on the eye contour           model.jtol_50mhz_uipp; budget test           owed
R9   CTLE output common mode below 0.40 V at      moderate  Constant-IR replica bias for the    rx_ctle operating point at three corners     done
     the slow corner                                        CTLE tail
R10  Deserialiser clock load skews the phases     moderate  ck_aon on its own driver, equal     rx_clkbuf bench with slicers and             done  
                                                            slicer clock loads                  deserialiser at the slow and fast corners
===  ===========================================  ========  ==================================  ===========================================  ======

A second reading of the plan found two more cases, and building the lane found two faults in
the plan itself.

===  ===========================================  ========  ==================================  ===========================================  ======
key  failing case                                 severity  fix                                 test or run                                  status
===  ===========================================  ========  ==================================  ===========================================  ======
C1   Words and clk_1g both leave ck_aon, so a     serious   Words change on clk_1g's falling    Deserialiser testbench reports the word      done
     word changing on clk_1g's rising edge races            edge and the logic captures on its  delay from clk_1g's falling edge; the
     the logic's delayed clock (hold)                       rising edge                         flow's input delays are owed with the flow
C2   Thresholds centred during training read      serious   A free-running PRBS and precoder    Logic bench case at 200 ppm with centring    owed
     middle symbols as +D, so w[n] is wrong and             replica, polarity from the outer
     the CDR's mean vote goes to zero                       levels, gives class and w[n]       
P1   The plan's rx_slicer port list has no DAC    moderate  rx_slicer takes ibias from          rx_slice netlist; slicer testbench           done
     reference, though rx_bias makes dac_ib                 dac_ib[k]
P2   Kit flip-flops in rx_deser (extracted        serious   Own flip-flops in rx_deser, word    Deserialiser testbench, CPU time for each    done
     cells) make the lane take hours in ngspice             register clocked by clk_1g          simulated nanosecond
===  ===========================================  ========  ==================================  ===========================================  ======

Runs behind the table, all on the schematic:

=====  ==================================================================================================
key    result
=====  ==================================================================================================
R1     The lane times each phase from the bench clock through rx_pi, the loaded rx_clkbuf, 30 um of wire
       and the slicer by a data step swept past each error slicer (bisection to 1.5 ps). The aperture
       lies 17.4 to 18.8 ps (tt), 23.2 ps (ss) and 12.9 to 14.3 ps (ff) after the slicer clock's
       mid-rail crossing (the chain runs of ``python3 -m lane run --corner X``), and the lane then
       decodes with no bit error at each corner.
R2     rx_slicer plus rx_deser at the slow corner, every phase driven with 22 mV and then 1 mV of
       overdrive: retiming slack 216, 154, 91 and 159 ps (22 mV) and 206, 142, 71 and 134 ps (1 mV) for
       phases 0 to 3, with no decision error (``python3 -m benches.deser --slicers --corner ss``).
R3     The DAC unit current comes from a replica of the slicer input pair in rx_bias, 220 mV across
       its gates about the CTLE output common mode. Slicer testbench, every eighth code at a 1 ps
       step: the table reaches -269.5 to +274.6 mV (tt), -296.0 to +300.7 mV (ss) and -266.4 to
       +272.2 mV (ff), but its largest step is 3.55, 3.80 and 3.32 mV and its nonlinearity 8.7, 8.8
       and 8.4 steps (``python3 -m benches.slicer --table --corner X``). A common source resistor on
       the DAC mirrors cut the nonlinearity to 2.3 to 4.5 steps on the nine lane codes but spread
       full scale by 32 to 38 % over the corners, which lost the range at the fast corner or the step at
       the slow one, and unary top bits on top of it did not help, so neither was kept (Design
       failures, sections Cause of the DAC table bend and Threshold DAC attempts 2 and 3). The range
       holds at every corner, but step and nonlinearity miss after three attempts, so the finding
       stays open. The lane and the model take the nine codes -127, -96 and so on by 32 to 127 from
       one transient in 98 to 111 CPU seconds a corner, within 1.6 mV of the full table
       (``python3 -m benches.slicer --corner X``).
R5     Interpolator, bias, clock buffer and the deserialiser on ck_aon at the typical corner, the code
       stepped twice across each quadrant boundary (15/16, 31/32, 47/48) and the wrap (63/0) with the
       quadrant lines 20 ps away from the thermometer line, in both orders: no extra or missing edge
       on ck_aon or clk_1g, spacing 246.1 to 253.6 ps on ck_aon and 995.9 to 1004.0 ps on clk_1g
       (``python3 -m benches.pi --boundaries --corner tt``, 22 CPU minutes). The run needed the same
       power-up state as the lane.
R9     CTLE operating point: output common mode 0.447 V (tt), 0.429 V (ss) and 0.465 V (ff), and
       0.425 to 0.454 V at the four crossed corners, the same at every code because no DC current
       flows in the degeneration (``python3 -m benches.ctle --codes --corner X``).
R10    Clock buffer testbench with both buffers driving the loads of ``rx_slice`` itself: the twelve
       slicers on the four phase nets and the deserialiser on ``ck_aon``, with the slice's wire
       capacitors, the Q buffer's ``ck_aon`` dummy and bench clocks in place of the interpolators.
       Four-phase spacing error 0.003 ps (tt), 0.011 ps (ss) and 0.002 ps (ff), and ``ck_aon``
       3.31 ps (tt), 4.88 ps (ss) and 2.34 ps (ff) behind ck (``python3 -m benches.clkbuf --corner
       X``, 17.4 to 18.3 CPU minutes a corner). The slicers are the current schematic, before the
       change of their DAC bias. The interpolators' own spacing error is not in this run. In the
       lane's chain runs, which have the interpolators and the real slicers, the four sampling
       instants sit 62.5, 62.4, 61.0 and 64.1 ps apart at the typical corner, which is 1.6 ps of
       spacing error from the interpolators' INL at codes 0 and 16 (``python3 -m lane run --corner
       tt``).
C1     Deserialiser testbench at the typical corner: the words change 24.7 to 26.2 ps after clk_1g's
       falling edge, which falls 157 ps after a rising ck_aon edge and 91 ps before the next, so the
       logic's rising edge comes 475 ps after the words settle (``python3 -m benches.deser --corner tt``).
       The slow and fast corners and the flow's input delays are owed.
=====  ==================================================================================================
