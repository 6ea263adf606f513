Design review
=============

The plan was reviewed before design work began, by reading the requirements and the plan and
working concrete cases through them by hand. Nothing was simulated in the review. Each fault
below has a fix in the plan and a test or run that covers it. A run marked owed belongs to a
part that is not built yet and stands in ``signoff/pending`` under the fault's key.

===  ===========================================  ========  ==================================  ===========================================  ======
key  failing case                                 severity  fix                                 test or run                                  status
===  ===========================================  ========  ==================================  ===========================================  ======
R1   Model samples at the interpolator delay      serious   Time each phase from the bench      The lane's code choice times each phase      RUN_R1
     alone, so codes land half a UI late                    clock through rx_pi, the loaded     through rx_pi, rx_clkbuf, wire and slicer
                                                            buffer, wire and slicer aperture    aperture (data step swept past a slicer)
R2   Phase 270 retimed onto phase 0 within one    serious   Retime every phase two UI or more   rx_slicer plus rx_deser bench at the slow    RUN_R2
     UI leaves too little time at 0.665 V                   after its sampling edge             corner, 22 mV and 1 mV overdrive
R3   Sign plus 6-bit DAC cannot reach the outer   serious   Sign plus 7 bits, tail-replica      Slicer bench reports step and range          RUN_R3
     level plus offset                                      unit current, range +-260 mV
R4   One time-out in the CTLE sweep ends          serious   A time-out scores the code as       Logic bench cases (closed codes 0 and 7;     owed
     training                                               closed and the sweep goes on        every code closed)
R5   Binary interpolator code glitches ck_aon     serious   Gray quadrant and up/down           Interpolator bench across every quadrant     RUN_R5
     at quadrant steps and the wrap                         thermometer, one step a cycle       boundary and the wrap with 20 ps skew
R6   Error slicer moved to measure the eye        serious   Two phases measure while two        Logic bench training at +-200 ppm            owed
     opens the CDR loop                                     keep voting
R7   Loop slew counted twice the votes            serious   Normalise the vote sum by the       model.jtol_2mhz_uipp; logic phase-ramp case  owed
                                                            vote count
R8   50 MHz budget used the zero-height width     serious   Budget on the eye contour           model.jtol_50mhz_uipp; budget test           owed
R9   CTLE output common mode below 0.40 V at      moderate  Constant-IR replica bias for the    rx_ctle operating point at three corners     RUN_R9
     the slow corner                                        CTLE tail
R10  Deserialiser clock load skews the phases     moderate  ck_aon on its own driver, equal     rx_clkbuf bench with slicers and             RUN_R10
                                                            slicer clock loads                  deserialiser at the slow and fast corners
===  ===========================================  ========  ==================================  ===========================================  ======
