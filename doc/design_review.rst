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
R4   One time-out in the CTLE sweep ends          serious   A time-out scores the code as       Logic bench cases (closed codes 0 and 7;     done
     training                                               closed and the sweep goes on        every code closed)
R5   Binary interpolator code glitches ck_aon     serious   Gray quadrant and up/down           Interpolator bench across every quadrant     done  
     at quadrant steps and the wrap                         thermometer, one step a cycle       boundary and the wrap with 20 ps skew
R6   Error slicer moved to measure the eye        serious   Phases 0 and 2 measure in turn      Logic bench training at +-200 ppm            open
     opens the CDR loop                                     while three keep voting
R7   Loop slew counted twice the votes            serious   Normalise the vote sum by the       model.jtol_2mhz_uipp; logic phase-ramp case  done
                                                            vote count
R8   50 MHz budget used the zero-height width     serious   Budget on the eye contour           model.jtol_50mhz_uipp; budget test           done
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
C2   Thresholds centred during training read      serious   A free-running PRBS and precoder    Logic bench case at 200 ppm with centring    done
     middle symbols as +D, so w[n] is wrong and             replica, polarity from the outer
     the CDR's mean vote goes to zero                       levels, gives class and w[n]       
P1   The plan's rx_slicer port list has no DAC    moderate  rx_slicer takes ibias from          rx_slice netlist; slicer testbench           done
     reference, though rx_bias makes dac_ib                 dac_ib[k]
P2   Kit flip-flops in rx_deser (extracted        serious   Own flip-flops in rx_deser, word    Deserialiser testbench, CPU time for each    done
     cells) make the lane take hours in ngspice             register clocked by clk_1g          simulated nanosecond
===  ===========================================  ========  ==================================  ===========================================  ======

The first transistor lane and a second review round of the plan, after it, led to six repairs
(L1 to L6) and four more findings (R11 to R14).

===  ===========================================  ========  ==================================  ===========================================  ======
key  failing case                                 severity  fix                                 test or run                                  status
===  ===========================================  ========  ==================================  ===========================================  ======
L1   No operating point for the whole deck or     serious   Power-up state by .ic without uic   The lane at three corners; the boundary      done
     the boundary run at the slow corner                    on every stored node and ck_aon;    run at three corners
                                                            10 Gohm shunt in the boundary run
L2   The fast-corner lane stops with "timestep    serious   2.0 ps largest step at the fast     The lane at the fast corner                  done
     too small" naming iref                                 process; loaded ck_aon dummy
L3   The DAC unit current is a plain mirror, so   serious   Unit current from a replica of the  Slicer bench at three corners: step, range   open
     the step follows gm (R3, R12)                          input pair                          and INL from every eighth code
L4   The slow corner's best CTLE code is 7, the   moderate  Re-centre the capacitor code        Opening against code at seven corners        open
     end of the range
L5   The clock buffer run used gate stand-ins     moderate  Run it with the slicers and the     rx_clkbuf bench with rx_slice's loads at     done
     for its loads (R10)                                    deserialiser as loads               three corners
L6   rx_deser's en port does nothing              minor     Port removed                        rx_slice netlist and every bench deck        done
R11  Kp of half a code makes the CDR oscillate    serious   Smaller Kp by default, shorter      Model at 0 and +-200 ppm with 99.9 % of      done
     over two codes, and the lane's code may                loop; the lane gets the rounded     cycles within one code; logic case on the
     sit two codes off                                      mean code of the last 1000 cycles   handed mean code
R12  Halfway in DAC codes is not halfway in       serious   DAC nonlinearity within one step;   Slicer bench INL; logic case with the        open
     millivolts                                             the model maps codes through the    measured table and +-45 mV offsets;
                                                            measured table                      lane.margin_agreement_pct
R13  A full-scale threshold on one sweep code     moderate  Score that code as closed; cause    Logic case with the top code out of range;   done
     ends all training                                      code kept for the final retrain     slicer bench range at the slow corner
R14  Reset cannot both obey the one-step rule     moderate  Asynchronous reset loads code 0,    Icarus reset test; interpolator jump from    done
     and clear unknown values                               held 16 cycles, released            code 32 to 0 counting clk_1g edges
                                                            synchronously
===  ===========================================  ========  ==================================  ===========================================  ======

Among the findings of a third review round, after the corners, an isolated pulse cannot stand for
the CTLE in the model (R15), and the first form of its correction had three faults (R18 to R20).
A review of the crossed-corner runs found one more fault (R16), and the CI run's cost another (R17).

===  ===========================================  ========  ==================================  ===========================================  ======
key  failing case                                 severity  fix                                 test or run                                  status
===  ===========================================  ========  ==================================  ===========================================  ======
R15  An isolated pulse per CTLE code misses the   serious   Correct each isolated pulse by a    lane.height_agreement_pct and                done
     CTLE's large-signal response, so the model             least-squares fit to a burst at     lane.margin_agreement_pct at three corners
     stood 24.6 % above the transistors' sub-eye            the lane's swing, in the same       on corrected pulses; rms residual against
     at the fast corner                                     pulse run                           the lane's own PRBS7 record
R16  The CTLE pulse runs find no operating point  serious   Power-up state by .ic without uic   Pulse runs at ss_cold, tt, ss and ff; the    done
     at the slow cold corner; the clock-chain               on the idle row's floating DAC      lane at ss_cold and ff_hot_low, once,
     runs and the whole deck then fail there too            nodes; the chain runs and the       outside CI
                                                            whole deck start the slicer clocks
                                                            low
R17  CI has no room for the flow and the four     moderate  Benches at about 95 CPU minutes,    .ci/run on a clean clone under               open
     faults: 136.5 CPU minutes before either                flow about 30, faults about 25      ``/usr/bin/time``
     exists, against 150
R18  A burst short enough for the block runs      serious   Five cursors around the lock and    Fit test on a known linear front end; too    done
     cannot fix 49 cursors a phase                          one gain on the rest of the         few symbols and garbled bursts must fail
                                                            isolated pulse, six unknowns a
                                                            phase; reject by equations per
                                                            unknown
R19  Model and lane taking the lock instant from  serious   The corrected pulse is the only     Test on a record whose isolated and          done
     different pulses move the sub-eye about 7              pulse of the block record, and      corrected locks differ: the lane samples
     mV a picosecond                                        every reader takes its lock from    within 0.1 ps of the model
                                                            it
R20  A fit to PRBS7 makes the agreement rows      serious   Fit on precoded PRBS9; the lane     Residual of both pulses against the lane's   done
     nearly circular, since precoded PRBS7                  reports the residual against its    PRBS7 record at three corners
     repeats every 127 UI                                   own PRBS7 record
===  ===========================================  ========  ==================================  ===========================================  ======

A review of the plan's cell budget for the logic, with short re-enactments of the adaptation
trackers on the typical pulses, found five faults in its first form, which updated each slicer only
in its own turn and aimed at 6,000 cells.

===  ===========================================  ========  ==================================  ===========================================  ======
key  failing case                                 severity  fix                                 test or run                                  status
===  ===========================================  ========  ==================================  ===========================================  ======
R21  6,000 cells cannot be reached by cutting     serious   A cell budget for every module      ``make synth``: each module's cells and the  open
     rx_adapt and rx_cdr alone                              that sums to about 8,000            flat design; one flow run timed (owed)
R22  With updates in turn, the 256-cycle coarse   serious   Every slicer keeps counting its     Logic case offset_118mv_one_slicer           done
     step no longer trims large offsets                     own symbols while it waits
R23  With updates in turn, the 256-cycle          moderate  As R22                              Logic bench: CTLE code of the nominal case   done
     measuring steps inflate the openings
R24  A centring time-out sized for nominal        moderate  The centring time-out covers a      Logic case d_beyond_dac_fails ends with      done
     centring fires before the full-scale flag              threshold's travel to full scale    its own cause
R25  Counts that build up between turns need      moderate  A 12-bit weighted sum and a 16-bit  Logic bench on the shared datapath           done
     wider sums                                             step
===  ===========================================  ========  ==================================  ===========================================  ======

A fourth review round, after the model's pulses were corrected, traced the jitter rows' misses to
the place of the data thresholds (R26, R27, R29) and found the logic far beyond its clock period
(R28, R30, R31) and the CI budget beyond a 2-core machine (R32).

===  ===========================================  ========  ==================================  ===========================================  ======
key  failing case                                 severity  fix                                 test or run                                  status
===  ===========================================  ========  ==================================  ===========================================  ======
R26  Thresholds halfway between the medians       serious   THR_SPLIT places each data          Logic cases split_8_halfway and              done
     leave +-3 to +-4 ps under 1e-12, because               threshold a fraction of the way to  split_11_of_16; budget known answers;
     the middle level carries the whole edge                the outer median; budget on two     the jitter rows at three corners with
     slope at h(1) = h(0)                                   slopes; sampling margin in time     junction areas
R27  One jitter trial's estimate spread over      serious   Each trial pools three fixed        The model bench's jitter rows                done
     four decades with the seed                             seeds, each from its own training
R28  About 15 ripple adders in one cycle of the   serious   Pipeline within 4 cycles, under     ``make synth``'s static timing, then the     open
     loop: 10.7 ns against 2 ns                             12,000 cells                        flow's rows
R29  11/16 lies one register step from the        serious   Default chosen on the model with    The jitter rows at three corners; scan of    done
     collapse once placement errors are added               room for a step either way          THR_SPLIT 8 to 13 on the model
R30  Two stages cannot hold 14 ripple adders in   serious   Shallower chain: prefix adders,     ``make synth``'s static timing               open
     1.9 ns                                                 reciprocal table
R31  A fourth cycle of delay puts a quarter-code  moderate  Kp and acquisition gain at most     Logic bench and the model's tracking runs    open
     Kp above the stability limit at ff                     192/1024                            at ff
R32  The wall-time budget does not fit a 2-core   moderate  None now: a leaner deserialiser     .ci/run's CPU time in the README             open
     machine in 120 minutes                                 and faults aimed at short benches
                                                            stay goals
===  ===========================================  ========  ==================================  ===========================================  ======

Runs behind the tables, on the schematic unless they name the model:

=====  ==================================================================================================
key    result
=====  ==================================================================================================
R1     The lane times each phase from the bench clock through rx_pi, the loaded rx_clkbuf, 30 um of wire
       and the slicer by a data step swept past each error slicer (bisection to 1.5 ps). The aperture
       lies 17.4 to 18.8 ps (tt), 23.2 ps (ss) and 12.9 to 14.3 ps (ff) after the slicer clock's
       mid-rail crossing (the chain runs of ``python3 -m benches.lane run --corner X``), and the lane then
       decodes with no bit error at each corner.
R2     rx_slicer plus rx_deser at the slow corner, every phase driven with 22 mV and then 1 mV of
       overdrive: retiming slack 93, 150, 88 and 156 ps (22 mV) and 80, 135, 69 and 135 ps (1 mV) for
       phases 0 to 3, with no decision error (``python3 -m benches.deser --slicers --corner ss``).
       Phase 0 is retimed on the falling edge of ck_hi first, because on the rising edge it raced its
       own clock (Design failures, section Phase 0 retimed against its own clock edge).
R3     The DAC unit current comes from a replica of the slicer input pair in rx_bias, 220 mV across
       its gates about the CTLE output common mode. The DAC sits behind cascodes on the integration
       nodes, with four-fin degenerated mirror units and an rvt device in triode on their shared
       source node that compresses the top codes. Slicer testbench, every eighth code at a 1 ps
       step: the table reaches -278.9 to +284.4 mV (tt), -301.4 to +309.2 mV (ss) and -286.7 to
       +290.9 mV (ff), but its largest step is 2.72, 3.55 and 2.60 mV and its nonlinearity 2.3, 4.6
       and 1.3 steps (``python3 -m benches.slicer --table --corner X``). The replica DAC before it
       gave 3.55, 3.80 and 3.32 mV and 8.7, 8.8 and 8.4 steps. The first eight codes either side of
       zero are a sixth to a quarter wider than the rest, and the slow corner's top codes widen to
       3.55 mV (Design failures, sections Cause of the DAC table bend, Threshold DAC attempts 2 and
       3 and Threshold DAC attempt 4). The range holds at every corner, but step and nonlinearity
       miss after four attempts, so the finding stays open. The lane and the model take the nine
       codes -127, -96 and so on by 32 to 127 from one transient in 72 to 81 CPU seconds a corner,
       within 2.71 mV of the full table (``python3 -m benches.slicer --corner X``).
R4     Model with the real logic at the typical corner's parameters: with 80 mV rms of noise on codes
       0 and 7 training picks another code and tracks error-free, and with every code closed it ends
       failed with cause 1 (cases codes_0_7_closed and every_code_closed of ``python3 -m model
       logic``).
R5     Interpolator, bias, clock buffer and the deserialiser on ck_aon at the typical corner, the code
       stepped twice across each quadrant boundary (15/16, 31/32, 47/48) and the wrap (63/0) with the
       quadrant lines 20 ps away from the thermometer line, in both orders: no extra or missing edge
       on ck_aon or clk_1g, spacing 246.4 to 252.7 ps on ck_aon and 996.7 to 1003.2 ps on clk_1g
       (``python3 -m benches.pi --boundaries --corner tt``, 19 CPU minutes), with the odd quadrants'
       line mux inside rx_pi. The run needed the same power-up state as the lane.
R6     Model, ``python3 -m model logic`` on the present logic, with the shared update datapath (R22 to
       R25): at +200 and -200 ppm the measuring states keep the phase error within one code in 99.98 %
       of cycles or more (worst 1.01 codes) and training picks CTLE code 5, as at 0 ppm. Phases 0 and
       2 measure in turn, so three phases keep voting, and while they measure the loop divides its vote
       sum by the voting phases' mean count. Copies of both cases with seeds 2 to 6 and 12 to 16 kept
       both measuring states at 99.95 % or more in all 20 runs, and 19 of them trained on code 5, the
       other (+200 ppm, seed 3) on code 6. Before these changes the same cases held 99.42 to 99.84 %
       with one datapath for each slicer and 98.77 to 99.77 % on the shared datapath, and +200 ppm
       trained on code 7 and code 6 (Design failures, sections Logic bench at +-200 ppm, attempts, and
       Measuring quantile lost between passes). Those runs used the committed parameters of the isolated
       pulses. On the parameters of the corrected pulses the -200 ppm case holds 99.82 % in its third
       measuring state (worst 1.58 codes), so R6 was open again, while +200 ppm held 99.97 % and both
       trained on code 5. A rework of the adaptation that carries commands out at each tracker's turn
       and lengthens each measuring step by one round of 12 cycles kept every measuring state at
       99.91 % or more (worst 1.55 codes) and trained both cases on code 5 (``python3 -m model
       logic``, model), but it moved the fast corner's lane to a CTLE code where model and
       transistors disagree, so it is not in the design (Design failures, section Adaptation rework
       at the fast corner), and R6 stays open.
       On the typical parameters of the lane run with junction areas and THR_SPLIT 10/16 the -200
       ppm case passes, and the +200 ppm case keeps its loop within one code but trains on CTLE code
       6 against 5 at 0 ppm, so R6 stays open (Design failures, section Logic bench on the
       parameters with junction areas).
R7     Model, ``python3 -m model run --corner X`` (bench model of the last CI run): jitter tolerance
       at 2 MHz 1.573, 1.337 and 1.495 UIpp at tt, ss and ff (PRBS31 sets the figure at tt and ff),
       estimated at 1e-12 with 0.01 UI
       rms jitter and 1.5 mV rms noise. The first interpolator's steps of up to 5.9 ps had held the
       typical corner to 0.887 UIpp through eight loop attempts, and the interpolator with steps of
       at most 4.6 ps meets the row at every corner (Design failures, section Interpolator phase
       curve bowed within each quadrant). The 6.3e6 UI/s ramp case of ``python3 -m model logic``
       passes. On the corrected pulses the clean-clone CI run's model bench gave 0.828, 1.420 and
       0.000 UIpp at tt, ss and ff, bounded by the eye and not by the loop (Design failures, section
       Jitter tolerance on the corrected pulses). With junction areas, the data thresholds at
       THR_SPLIT 10/16 and every trial pooled over three seeds, the model bench's runs on the block
       runs of commit 4a44689 give 1.482, 1.614 and 1.587 UIpp (R26).
R8     Model: jitter tolerance at 50 MHz 0.215, 0.211 and 0.167 UIpp at tt, ss and ff with junction
       areas and THR_SPLIT 10/16 (the model bench's runs on the block runs of commit 4a44689). The
       budget's cosine sub-eye is replaced by the window of two slopes (R26), whose known answers
       are in ``tests/test_budget.py``.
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
       spacing error from the interpolators' INL at codes 0 and 16 (``python3 -m benches.lane run --corner
       tt``).
C1     Deserialiser testbench at the typical corner: the words change 24.7 to 26.2 ps after clk_1g's
       falling edge, which falls 157 ps after a rising ck_aon edge and 91 ps before the next, so the
       logic's rising edge comes 475 ps after the words settle (``python3 -m benches.deser --corner tt``).
       At the slow and fast corners the words change 33.9 to 35.2 ps and 18.5 to 19.8 ps after
       clk_1g falls (``python3 -m benches.deser --corner X``). The flow's input delays from these
       figures are owed with the flow.
C2     Model, ``python3 -m model logic``, case centring_off_centre: at +200 ppm with the data
       thresholds starting off centre, training centres them from the replica's classes and tracks
       error-free.
L1     The whole deck now finds its operating point at all three corners (``python3 -m benches.lane run
       --corner X``). The boundary run (R5) found it at the typical and slow corners with the power-up
       state alone. At the fast corner its operating point still failed ("timestep too small",
       naming iref) until the deck got the 10 Gohm shunt on every node that the lane decks carry
       (Design failures, section Interpolator boundary run at the fast corner). With it, no edge of
       ck_aon or clk_1g is extra or missing at any boundary, the spacing is 246.4 to 253.2 ps on
       ck_aon and 996.9 to 1003.1 ps on clk_1g (``python3 -m benches.pi --boundaries --corner ff``,
       20 CPU minutes). The slow corner gave 246.0 to 253.9 ps and 992.5 to 1007.3 ps, also with no
       extra or missing edge (32 CPU minutes). The typical and slow runs were made before the shunt
       was added and were not repeated.
L2     The fast-corner lane runs with a 2.0 ps largest step and decodes with no bit error
       (``python3 -m benches.lane run --corner ff``). The cause was the split slicer tails of 0.15 fF, which
       the first Newton try after a clock edge throws past the rails (Design failures, section
       Fast-corner time step).
L4     Opening against CTLE code at seven corners (``python3 -m benches.ctle --codes --corner X``): best
       code 5 (tt), 7 (ss), 6 (ff), 7 (ss_cold, ff_hot_low, ss_rc_low) and 4 (ff_rc_high). A wider
       capacitor range, a resistor in series with the capacitors and a larger fixed degeneration did
       not give a capacitor code that brackets every corner (Design failures, section CTLE code at
       the end of its range), so the repair stays open.
L6     ``rx_deser`` has no en port; ``make netlists`` and every deck that places it were rerun.
R11    Model, ``python3 -m model run --corner X`` on the present logic, each corner on its own block
       runs: with the loop cut from five cycles of delay to three and KP 144 (0.141 code) by default,
       the phase error is within one code in 99.94, 100.00 and 99.97 % of cycles (worst of 0 and
       +-200 ppm) at tt, ss and ff on the corrected pulses (bench model of the clean-clone CI run),
       and was 100.00, 100.00 and 99.95 % on the isolated pulses. With one update datapath for each slicer the same runs
       gave 100.00, 100.00 and 99.99 %, KP 160 left 99.85 % at ff, and the first interpolator 97.1,
       98.8 and 91.2 %. Kp is below the plan's quarter code because at the fast corner a
       detector slope of 1.28 votes a code on interpolator steps of 1.4 codes gave a loop gain of 0.45
       at a quarter code. The case mean_code of ``python3 -m model logic`` checks that MEAN is the
       rounded mean of 1000 cycles and passes.
R12    The model maps each code through the corner's measured table. With +-45 mV offsets, case
       measured_dac_offsets_45mv of ``python3 -m model logic`` (model) trains on the measured table of
       the typical parameters, and on the present logic every data threshold lies within 1.40 mV of
       its centre in millivolts against a 2.24 mV step. The outcome follows the seed, from the spread
       of the medians that the centring holds, and copies of the case with seeds 1 to 10 fail in 3
       runs, by up to 2.9 mV. The case with the first cut's table leaves thresholds 8.8 to 10.1 mV
       inside their centres, as the first cut's nonlinearity predicts. The present DAC's nonlinearity
       is 1.3 to 4.6 steps (R3), so the finding stays open.
R13    Case top_code_beyond_dac of ``python3 -m model logic`` trains on the best code while the top
       code's outer level lies beyond the DAC's range, and passes. The slicer bench reaches -301.4 to
       +309.2 mV at the slow corner (R3).
R14    The Icarus reset test leaves no output unknown (``make logic-reset``). Jumping the I code from 32
       to 0 at once gives one irregular clk_1g edge, and clk_1g is regular 0.82 ns after the jump,
       well inside the 16 cycles of the 500 MHz clock that reset is held (``python3 -m benches.pi
       --reset-jump --corner tt``, 6.3 CPU minutes).
R15    Lane at three corners on corrected pulses and the present logic (``python3 -m benches.lane run
       --corner X``, schematic): the model's sub-eye height at phase 0 agrees within 1.7, 2.4 and
       1.8 % and its sampling margin within 4.8, 0.3 and 2.3 % at tt, ss and ff, against 12.5, 1.9
       and 24.6 % and 18.6, 6.1 and 24.2 % on isolated pulses in the last CI run, with no bit error
       in 266, 263 and 263 compared bits. On the earlier logic the same block runs gave 1.1, 0.8 and
       1.7 % and 8.5, 5.1 and 6.5 % (Design failures, section Model and transistor agreement).
R16    Halving the pulse deck of code 1 put the cause in the idle slicer row, where code 0 leaves one
       node of each DAC bit between two off switches, and with the row's devices twelve in parallel the
       slow devices at -40 C found no operating point. The clock-chain runs and the whole deck then failed at ss_cold because the
       idle clock buffers rest with the slicer clocks high there (Design failures, sections Pulse runs
       at the slow cold corner and Slicer clocks high at rest at the slow cold corner). With those
       nodes and clocks held low for the operating point only, all eight pulse runs converge at
       ss_cold, tt, ss and ff, and the pulse at tt and code 5 is the same to 20 nV (the deck of
       ``benches.lane.run.ctle_pulse``). On corrected pulses and the present logic the lane runs through at
       ss_cold with no bit error in 264 bits and at ff_hot_low in 260 bits, and meets every lane row
       there, with agreements of 3.3 and 13.4 % and of 2.3 and 3.7 % (``make crossed BLOCK=lane``,
       25.9 and 29.3 CPU minutes, figures in the crossed-corner results). On isolated pulses the
       first runs had missed both agreement rows at ss_cold. At tt the lane keeps its codes and
       figures with the holds (``python3 -m benches.lane run --corner tt``).
R17    Two clean-clone CI runs on the corrected pulses, with the same figures, took 132.9 and 170.1
       CPU minutes, so the figure moves by about a quarter with the machine's load. ngspice's
       accounting puts 90 % of the whole deck into loading 3,027 BSIM-CMG instances at 3.7 Newton
       iterations a point. A longer step (tried with junction areas), gear integration and a looser
       tolerance saved nothing, and the cuts that keep every figure (the interpolator bench at 4 ps,
       the model built for size) saved a few minutes. The last clean-clone run took 145.5 CPU minutes
       (lane 94.2, model 27.7, slicer_mc 11.8, pi 7.2, logic 2.1; README, section CI time), above the
       95 planned for the benches, so the finding stays open. A cut of that order needs fewer device
       evaluations in the deserialiser or the interpolators (Design failures, section CI time of the
       benches). Junction areas with the whole deck at 5, 5 and 2.5 ps cut the whole deck from 67 to
       55 CPU minutes in a clean-clone run but broke the 50 MHz jitter row at ss and ff, so they were out
       again until THR_SPLIT (R26). The last clean-clone run, on the plain decks, took 144.6 CPU minutes.
       With junction areas and the whole deck at 5, 5 and 2.5 ps, the clean-clone CI run on commit
       43eb828 took 77.7 CPU minutes, the benches 76.0 against about 95 (lane 43.8, model 20.6),
       on a machine shared with other runs (18.8 minutes of wall time). R17 stays open until the
       flow and the four faults run inside the rest of the budget.
R18    ``tests/test_fit.py``: on a linear front end whose pulse differs from the isolated one around
       the lock and by a gain of 0.9 elsewhere, the fit on 40 PRBS9 symbols gives the true pulse
       within 0.1 mV and the gain within 0.002, and a burst one UI late moves the fitted cursors and
       the lock one UI within 0.1 ps. 35 symbols (under six equations an unknown), a constant or
       alternating burst and a record that is short, misordered or not finite all fail. The lane
       runs fit 40 symbols, 6.7 equations an unknown.
R19    ``tests/test_fit.py``: on a record whose corrected lock lies 1.56 ps after the isolated one, the
       lane's deck timing and the model's lock point agree within 0.01 ps and phase 0's offset from
       the lock within 0.1 ps at three interpolator codes. In the lane runs the fit moves the lock
       by -0.86 to +1.04 ps.
R20    The lane's PRBS7 slicer input stands 16.9, 18.4 and 14.1 mV rms from the superposed isolated
       pulses of its code and 4.4, 4.9 and 3.8 mV from the corrected ones at tt, ss and ff
       (``python3 -m benches.lane run --corner X``, schematic). The fit uses precoded PRBS9 only.
R21    Synthesis for asap7 as the stock flow does it (``make synth``, yosys with ``synth -noabc`` and
       the slow corner's Liberty files): 20,773 cells flat before the rework, 16,129 after it on the
       sequencer that measured phases 0 and 2 at once, and 16,855 on the present logic, against a
       budget of 8,000 (README, section Results). rx_adapt fell from 13,085 to 7,077 cells and rx_cdr
       from 5,221 to 4,683, but rx_cdr with its gains as constant shifts still maps to 3,244 cells, so
       the modules other than rx_adapt alone exceed the budget while rx_cdr and rx_seq keep their
       structure (Design failures, section Logic above its cell budget). The logic now adds with
       ripple carries, takes gains as shift fields and time-outs as exponents, and captures the
       gearbox's words on both edges of clk_500: 14,075 cells flat (rx_adapt 6,827, rx_cdr 2,759,
       rx_prbs 1,441, rx_regs 1,255, rx_seq 2,239, rx_gearbox 192, own 170), with the logic bench's
       records unchanged. A further rework of the adaptation reached 9,889 cells flat but moved the
       fast corner's lane to a CTLE code where model and transistors disagree, and is not in the
       design (Design failures, sections Logic above its cell budget after both reworks and
       Adaptation rework at the fast corner). The logic also misses the 2 ns clock by far (section
       Logic paths beyond the clock period). On the block runs of the design with junction areas
       the same rework kept every lane row at the three corners, but its trained thresholds lowered
       the 2 MHz jitter figure at tt and ss in the bench's own run, a figure that moves by up to 1
       UIpp with the seed (section Adaptation rework with junction areas), and the areas are out of
       the design again. The timed flow run is owed with the flow bench, and the finding stays open.
R22    Model, ``python3 -m model logic``, case offset_118mv_one_slicer: with -118 mV of offset on the
       upper slicer of phase 0, training sets that slicer to code 88, which with the offset sits at
       76.6 mV, and tracks with no bit error, on the shared datapath where every slicer counts while
       it waits. With the counts cut to the turn's own cycle, as in the plan's first form, and on the
       sequencer that measured phases 0 and 2 at once, the same
       case ends failed with cause 1 and that slicer at -15.9 mV.
R23    Model, ``python3 -m model logic``: the nominal case trains on CTLE code 5, as with one datapath
       for each slicer, and the +-200 ppm cases pass (R6). With the counts cut to the turn's own cycle,
       on the sequencer that measured phases 0 and 2 at once, the nominal case trained on code 2 in
       28,071 cycles.
R24    The slowest centring travel, an outer median from -127 to +127 at STEP 8 with about 2 outer
       symbols a cycle, takes 1,016 cycles, within the default CENTRE_TO of 2,048, because the counts
       keep the adaptation per symbol as fast as before (Receiver logic, section Training). Case
       d_beyond_dac_fails of ``python3 -m model logic`` ends failed with cause 7.
R25    The shared datapath weights the counts into a 12-bit sum and multiplies it into a 16-bit step
       (``logic/rx_adapt.sv``), and every case of ``python3 -m model logic`` that passed with one
       datapath for each slicer passes.
R26    Model, on parameter files from ``python3 -m benches.lane blocks --corner X`` (commit 4a44689,
       junction areas): the two-slope budget (``python3 -m model.budget``) gives windows under 1e-12
       of +-4.8, +-6.0 and +-3.9 ps at tt, ss and ff with halfway thresholds and +-8.0, +-9.7 and
       +-7.0 ps at 10/16, one DAC step taken off. Jitter tolerance with every trial pooled over three
       seeds, at 2 MHz and 50 MHz: 0.735, 0.296, 0.241 and 0.100, 0.093, 0.042 UIpp at 8/16, and
       1.482, 1.614, 1.587 and 0.215, 0.211, 0.167 UIpp at 10/16. Logic case split_11_of_16 lands
       within 0.77 steps on the parameters without areas and misses by 1.5 steps on those with
       them, and split_8_halfway misses by 1.6 steps, both from the median search's bias on the split
       middle level (Design failures, section Median search on a split middle level); the unit
       testbench ``logic/tb/tb_split.sv`` checks the placement against integer arithmetic for every
       setting and 8/16 against the halfway formula. Lane at three corners (``python3 -m
       benches.lane run --corner X``, commit 3dc1fe2, schematic): margin agreement in time 2.8, 6.4
       and 3.1 %, height agreement 1.1, 0.2 and 1.4 %.
R27    Model: at 0.1 UIpp and 2 MHz with PRBS31 at tt the three pooled seeds gave 1.6e-13, 3.1e-17
       and 1.4e-13 at 1.482 UIpp. Before pooling, one trial's estimate had ranged from 2.5e-15 to
       6.3e-10 over seeds at one amplitude (Design failures, section Adaptation rework with junction
       areas). ``tests/test_model.py`` checks six trainings for three seeds and the
       pooled mean.
R29    Model: THR_SPLIT 8 to 13 at three corners (Design failures, section Threshold placement for
       the error rate). 9/16 to 11/16 meet both jitter rows everywhere and 12/16 fails PRBS31 at tt
       and ff, so the default is 10/16, one sixteenth (8 to 10 mV) from either side of the settings
       that fail.
=====  ==================================================================================================
