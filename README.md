# timbre-duo

timbre-duo is a 16 Gb/s precoded duobinary receiver slice for ASAP7 at 0.7 V. It takes the host's
precoded NRZ from a lossy board channel and delivers decisions as 16-bit words at 1 GHz, which its
logic turns into 32-bit words at 500 MHz. The channel
and one CTLE stage shape the pulse towards 1 + z^-1, so the slicers see three levels and a middle
level decodes as a one. No DFE is used. Four quarter-rate phases from two 64-step interpolators
sample where the first post-cursor equals the main cursor, h(1) = h(0), with three StrongARM slicers
for each phase.

```
 pad p/n - rx_term - rx_ctle -+- 4 phases x (hi, lo, err) rx_slicer - rx_deser - 48 b @ 1 GHz - logic
                              |                 ^ clk 0/90/180/270           ^ ck_aon, clk_1g
 bench I/Q 4 GHz - rx_pi (I), rx_pi (Q) - rx_clkbuf (I), rx_clkbuf (Q) ------+
 bench iref - rx_bias - tail and DAC currents
```

The leaf blocks are xschem schematics in `xschem/`, and `spice/rx_slice.sp` places them with the
wire loads between them. The logic (`logic/`, SystemVerilog) holds the gearbox, the baud-rate
Mueller-Muller CDR, the sign-sign threshold adaptation, the PRBS checker, the training sequencer
with idle and wake, and the registers. The real-number model (`model/`) wraps the same logic in
Verilator around the block figures that each bench measures at its corner. The testbenches are
plain ngspice decks in `benches/` with the Python that writes their stimuli and reads their results
beside them, and `benchlib/` holds what they share: the runner and corner header, the measurements,
the PRBS and the channel fit. The datasheet (`doc/datasheet.rst`) describes the slice with its
figures at each corner, its idle power, its wake sequence and how each margin moves when the wire
loads double. Block ports, levels and code maps are in Block interfaces, and what failed on the way
is in Design failures (both under `doc/`).

## Results

The lane bench of `signoff/rx.toml` runs the whole transistor lane at the three corners. At each
corner its block runs measure the CTLE's pulse response at every code, the threshold DAC, the
interpolator's delay table and each phase's sampling instant. The real logic then trains on the
model built from those figures, and the codes that it finds (the CTLE code, the rounded mean
interpolator code of the last 1000 cycles and the twelve thresholds) go to the whole deck. There
294 precoded PRBS7 symbols go from the bench transmitter through the channel and pads, and the
decoded bits are compared with those sent. The figures below are from `python3 -m benches.lane run
--corner X` (the same command as `make lane CORNER=X` and as the sign-off bench) on commit 3dc1fe2,
on the schematic with junction areas on every device, run with `LANE_JOBS=2` and the three corners
side by side. About 265 bits are too few to say anything of a low error rate, and ngspice's devices
add no noise in a transient.

| lane figure, schematic | tt | ss | ff |
|---|---|---|---|
| bit errors | 0 | 0 | 0 |
| bits compared after an 8-bit preamble and one settle word | 267 | 263 | 263 |
| smaller sub-eye height at the slicer input, locked phase | 102.4 mV | 129.9 mV | 97.6 mV |
| sub-eye open span, any level | 0.727 UI | 0.724 UI | 0.721 UI |
| receiver supply energy, clock buffers included | 0.255 pJ/bit | 0.204 pJ/bit | 0.328 pJ/bit |
| codes found by the logic: CTLE, interpolator | 5, 43 | 5, 36 | 6, 50 |
| hi and lo thresholds, phases 0 to 3 (sign-magnitude) | 45 46 46 45, 175 173 175 175 | 43 43 43 43, 172 172 171 171 | 41 41 41 41, 170 169 170 169 |
| err thresholds, phases 0 to 3 (sign-magnitude) | 129 2 0 130 | 0 0 129 1 | 0 0 130 2 |
| sub-eye height at phase 0, model and transistors | 103.5, 102.4 mV | 129.6, 129.9 mV | 98.9, 97.6 mV |
| height agreement (row: 20 %) | 1.1 % | 0.2 % | 1.4 % |
| sampling margin in time, model and transistors | 11.44, 11.13 ps | 13.93, 13.09 ps | 13.35, 12.94 ps |
| nearest crossing, model and transistors alike | early, phase 3 lo | early, phase 2 lo | early, phase 2 lo |
| margin agreement in time (row: 20 %) | 2.8 % | 6.4 % | 3.1 % |
| early and late margin, model | 11.44, 16.00 ps | 13.93, 15.84 ps | 13.35, 13.72 ps |
| early and late margin, transistors | 11.13, 15.86 ps | 13.09, 15.78 ps | 12.94, 13.16 ps |
| voltage margin (reported), model and transistors | 37.7, 35.8 mV | 47.2, 47.2 mV | 29.4, 28.4 mV |
| slicer input against the superposed pulses of its code, rms: isolated, corrected | 17.2, 4.7 mV | 18.6, 5.2 mV | 14.1, 3.8 mV |
| lock instant moved by the burst fit | -0.79 to +0.95 ps | -0.95 to +0.72 ps | -0.59 to +1.04 ps |
| whole deck: largest time step, time points | 5 ps, 7,374 | 5 ps, 7,200 | 2.5 ps, 10,794 |
| ngspice CPU time: block runs, whole deck | 3.8, 9.8 min | 3.5, 8.3 min | 4.1, 13.9 min |
| CPU time of the bench, its own process and every run | 850 s | 743 s | 1,112 s |

The open span is the zero-height width of the smaller sub-eye about the lock instant, each instant
at its own level. The width at the data thresholds, where the slicers decide, is the early plus late
margin on the transistors, 27.0, 28.9 and 26.1 ps (0.43, 0.46 and 0.42 UI), above the
specification's 0.35 UI. Halfway up the sub-eye, with each phase's thresholds at the middle of its
two sub-eyes, it is 0.347, 0.357 and 0.285 UI, below 0.35 UI at tt and ff. Both widths are on the
schematic, from `python3 -m benches.lane.agreement --folder F` on the lane folders of the
clean-clone CI run on commit fc97aa5, whose lane figures equal those above.

The error slicers sit within two codes of zero. Junction areas let the whole deck run with a 5 ps
largest time step at tt and ss and 2.5 ps at ff (Design failures, section Junction areas in a
clean-clone CI run). The deck at the typical corner once ended a fraction of a picosecond short of
its stop time, which the energy window did not allow, so the lane takes the record's end.

The model and the transistors agree within 1.4 % in sub-eye height and 6.4 % in sampling margin at
every corner. The sampling margin is measured in time. Every phase's sampling instant is moved
together, early and late, while each sample keeps its symbol, and the margin is the smaller shift
at which any symbol's trajectory crosses a data threshold the wrong way. The same function
(`model/margins.py`, `timing_margin`) reads the model's trajectories and the lane's record. The
voltage margin, from each data threshold to its nearer sub-eye edge at the locked instant, is
still reported. At the lock h(1) = h(0) the middle level carries the whole slope of the edge and
the outer levels almost none, so the voltage margin no longer says how close a slicer is to error.

The model's noiseless sub-eye superposes each CTLE code's corrected pulse (Real-number model,
section Parameter file). Each pulse run sends one isolated bit through the whole channel and
records past the channel's reflection 36 UI later, then sends 40 precoded PRBS9 symbols at the
lane's swing. At each of 50 phases a UI a least-squares fit to that burst corrects the five cursors
from one UI before to three UI after the lock instant h(1) = h(0) and scales the rest of the
isolated pulse. The model, the code choice and the lane's deck timing all take the lock instant from
the corrected pulse. The lane's own PRBS7 record is never fitted, and its slicer input stands 3.8
to 5.2 mV rms from the superposed corrected pulses of its code against 14.1 to 18.6 mV from the
isolated ones. Before junction areas the model on isolated pulses alone missed the transistors by
up to 24.6 % in height and 24.2 % in margin at ff, because a lone bit from a settled level misses
the CTLE's large-signal response. The clocked slicers' kickback is in neither pulse (Design
failures, section Model and transistor agreement).

The sampling instants come from a vernier in which the slicer input toggles once a UI. It catches
the zero crossing 0.3 to 1.8 ps earlier than the isolated steps of the bisection used before.

![Slicer input eye at tt, schematic, lane run of python3 -m benches.lane run --corner tt on commit 3dc1fe2, drawn by python3 -m benches.lane.plots --corner tt from that run's folder](doc/lane_eye_tt.png)

The model bench (`python3 -m model run --corner X`, bench `model`) makes the same block runs, trains
with the real logic and then estimates the loop's figures. Jitter tolerance is an estimate at 1e-12
with 0.01 UI rms random jitter and 1.5 mV rms noise, from each sample's margin and slope, not a
count of errors. Each trial pools its samples over three fixed seeds, each from its own training,
and fails on a bit error or slip in any of them, because a single seed's estimate at one amplitude
spread over several decades from seed to seed (Design failures, section Adaptation rework with
junction areas). The figures below are from the bench model of the clean-clone CI run on commit
43eb828 (`python3 -m model run --corner X`, each corner on its own block runs).

| model figure | tt | ss | ff | row |
|---|---|---|---|---|
| jitter tolerance at 2 MHz, worse of PRBS7 and PRBS31 | 1.482 UIpp | 1.573 UIpp | 1.601 UIpp | 1 UIpp |
| PRBS7 and PRBS31 at 2 MHz | 1.560, 1.482 UIpp | 1.642, 1.573 UIpp | 1.656, 1.601 UIpp | |
| jitter tolerance at 50 MHz (PRBS7) | 0.213 UIpp | 0.215 UIpp | 0.167 UIpp | 0.1 UIpp (stretch 0.15) |
| largest frequency offset held, either sign | 500 ppm | 500 ppm | 500 ppm | 200 ppm |
| wake to last bit error after 1 ms idle and 0.1 UI drift | 12 ns | 12 ns | 12 ns | 1000 ns |
| phase error within one code, worst of 0 and +-200 ppm | 99.97 % | 99.99 % | 99.92 % | plan 99.9 % |
| CTLE code trained on the model | 5 | 5 | 6 | |
| noiseless sub-eye height at phase 0 | 103.5 mV | 129.6 mV | 98.9 mV | |
| noiseless sampling margin in time, voltage margin | 11.44 ps, 37.7 mV | 13.93 ps, 47.2 mV | 13.35 ps, 29.4 mV | |
| CPU time of the model's build and runs, block runs excluded | 186 s | 176 s | 157 s | |

Every row of the model is met at the three corners, and the 50 MHz figure reaches the stretch row
as well. PRBS31 sets the 2 MHz figure at every corner. At the final amplitude at tt the pooled
estimate is 6.7e-13 at 2 MHz (PRBS31, seeds 2.6e-14, 4.9e-20 and 2.0e-12) and 4.3e-13 at 50 MHz.
The model bench's runs on the block figures of an earlier run of the same design (commit 3dc1fe2)
gave 1.482, 1.614 and 1.587 UIpp at 2 MHz and 0.215, 0.211 and 0.167 UIpp at 50 MHz with the same
codes and noiseless figures. The two block runs' pulses differ only in their last digits, and the
estimates near 1e-12 follow such differences by up to 0.04 UIpp.
The loop gain is KP 144/1024 of a code, below the plan's quarter code, because at the fast corner
a quarter code put the loop, three cycles of delay long, into a limit cycle, and KP 160 left
99.85 % at -200 ppm there on isolated pulses with one update datapath for each slicer (Design
failures, section Logic bench at +-200 ppm, attempts). The model trains on the same codes that the
lane table above shows.

### Threshold placement

Each data threshold is placed THR_SPLIT sixteenths of the way from the middle level's median to
its outer level's median (register 0x2C, default 10/16, described in Receiver logic). At the lock a
middle-level sample is a transition caught halfway and carries the whole slope of the edge, while
the outer levels are nearly flat, so a threshold moved towards the outer level gains far more time
on the middle level than it loses on the outer one. The budget (`python3 -m model.budget --par FILE
--ctle 5 --fractions 0.5 0.625 0.6875 0.75`, model, on the parameter files of `python3 -m
benches.lane blocks --corner X` on commit 4a44689) gives the window about the lock instant in which
both levels of both sub-eyes stay usable at 1e-12 with one step of the measured DAC table:

| budget at CTLE code 5, model | tt | ss | ff |
|---|---|---|---|
| middle level slope, rms | 5.94 mV/ps | 5.73 mV/ps | 5.14 mV/ps |
| outer level slope, rms | 0.27 mV/ps | 0.46 mV/ps | 0.14 mV/ps |
| window at 0.5 (halfway) | +-4.8 ps | +-6.0 ps | +-3.9 ps |
| window at 0.625 (10/16) | +-8.0 ps | +-9.7 ps | +-7.0 ps |
| window at 0.6875 (11/16) | +-9.6 ps | +-11.5 ps | +-8.5 ps |
| window at 0.75 (12/16) | +-11.2 ps | +-13.4 ps | +-10.0 ps |

The window leaves out the adaptation's and the loop's dither, which the model adds, so the setting
was chosen on the model's jitter sweeps. The scan below ran the model bench's jitter scripts with a
THR_SPLIT write before each training, on the block figures of the lane runs above, each trial
pooled over three seeds (model, `python3 -m model scan --lane build/run/lane/X`, results in
`doc/thr_split_scan.txt`).

| THR_SPLIT, model, UIpp at 2 MHz (worse of PRBS7 and PRBS31) / 50 MHz (PRBS7) | tt | ss | ff |
|---|---|---|---|
| 8/16 (halfway) | 0.735 / 0.100 | 0.296 / 0.093 | 0.241 / 0.042 |
| 9/16 | 1.469 / 0.160 | 1.337 / 0.154 | 1.547 / 0.105 |
| 10/16 | 1.482 / 0.211 | 1.614 / 0.203 | 1.601 / 0.164 |
| 11/16 | 1.587 / 0.274 | 1.685 / 0.279 | 1.656 / 0.227 |
| 12/16 | 0.000 / 0.340 | 1.671 / 0.322 | 0.000 / 0.305 |
| 13/16 | 0.000 / 0.000 | 0.000 / 0.205 | 0.000 / 0.000 |

Only 9/16 to 11/16 meet both jitter rows at the three corners, and the default of 10/16 lies in the
middle of them, so a placement error of one sixteenth either way keeps both rows. Halfway misses
the 2 MHz row at every corner and the 50 MHz row at ss and ff, and 9/16 the stretch row at ff.
At 12/16 PRBS31 sets the misses at 2 MHz, because a threshold that near the outer level leaves too little room for PRBS31's longer
runs. The logic before the register, whose halfway placement 8/16 reproduces exactly, gave 0.000,
0.588 and 0.517 UIpp and 0.103, 0.091 and 0.045 UIpp in the same runs, its training a few cycles
apart. The scan's 10/16 gives 0.211 UIpp at 50 MHz at tt against 0.215 in the bench's runs on the same block figures, because the
register write before training shifts the run by a few cycles.

### Logic bench

The logic bench (`python3 -m model logic`, bench `logic`) runs 19 cases on the model at the typical
corner's committed parameters and the Icarus reset test. The parameters (`tests/cases/model_tt.par`)
come from the tt lane run of the table above (`python3 -m model.params --lane build/run/lane/tt -o
tests/cases/model_tt.par`, the generator named in the file). In its run on them (model, 82 CPU s) 14
cases pass and 5 fail, and no output is unknown after reset. The passing cases are nominal,
ppm_minus_200, idle_1ms_wake, no_signal_fails, codes_0_7_closed, every_code_closed, phase_ramp_6m3,
offset_40mv_d_1p2, d_beyond_dac_fails, wraps_plus_200, centring_off_centre, mean_code,
top_code_beyond_dac and offset_118mv_one_slicer (Real-number model, section Benches, gives what each
case judges). The failures stay in and are counted:

| failing case | result |
|---|---|
| ppm_plus_200 | trains on CTLE code 6 against code 5 at 0 ppm, where the openings of codes 4 to 7 lie within about 2 steps |
| dac_table_offsets_45mv | on the first cut's bent DAC table, which the case keeps, thresholds up to 14.2 mV from their centres (hi of phase 3 at 62.6 against 76.8 mV) |
| measured_dac_offsets_45mv | thresholds up to 4.3 mV from their centres against steps of about 2.05 mV |
| split_8_halfway | hi of phase 0 at 79.0 mV against 75.7 mV at 8/16, 1.6 steps of 2.05 mV |
| split_11_of_16 | lo of phase 0 at -103.0 mV against -106.0 mV at 11/16, 1.5 steps of 2.03 mV |

The two split cases miss for one cause. At the lock the middle level splits into two clusters, from
rising and from falling edges. A sign-sign median search stops at the first edge of the gap between
them that it reaches, from above for hi and from below for lo, so the middle median that a data
slicer holds lies a few millivolts outwards of the model's median, about 0.6 step on average at
8/16. At 11/16 only 5/16 of that bias remains. The bias predates THR_SPLIT, because the halfway
logic failed the same judgement at seeds 1 to 4. On the previous committed parameters, without
junction areas, the same logic passed 17 of 19 cases (split_8_halfway and dac_table_offsets_45mv
failed, and split_11_of_16 passed with its worst threshold 0.77 steps off).

Training from CTRL.train to trained takes 42.2 us on the committed parameters (model, `python3 -m
model plots`, training trace). In the nominal case on the previous parameters it took 20,727 cycles
of clk_500, against 20,572 before THR_SPLIT (model, `python3 -m model logic`). A median search
reverses its direction at most once a turn of 12 cycles, and each code is measured in two passes.
The logic itself is described in Receiver logic, its registers in Registers and the model in
Real-number model (all under `doc/`).

### Synthesis

`make synth` (`flow/synth.py`) synthesises rx_logic for asap7 as the kit's stock flow does: yosys
with read_slang, `synth -noabc`, the flow's adder, latch and flip-flop mapping, and abc on the
slow corner's RVT Liberty files with the flow's don't-use list. It counts the flat design, as the
flow sees it, and each module synthesised on its own. The flat count lies 5 to 15 % below the sum,
because flattening lets constants and unused outputs cross module boundaries. The budget keeps one
run of the flow near 30 CPU minutes, since the flow's trial on the first rx_logic (20,489 cells)
cost about 0.2 CPU seconds a cell. These are synthesis figures. Neither placement nor routing was
run. The synthesised logic does not yet meet the 2 ns period of `clk_500`. OpenSTA 3.1, run by hand
on the flat netlist of `make synth` on commit ae1a8df (the logic of cfe5e0a) with the RVT Liberty
files that it maps to, ideal clocks, no derate and no wires, gives a worst `clk_500` path of 10.91 ns
at the slow corner and 5.29 ns at the fast one. Hold is met at both corners with ideal clocks (61.3
and 22.7 ps), and the release of reset misses its recovery check at the slow corner by 2.38 ns,
through one inverter that drives 679 flip-flops before any buffering (open item logic_timing,
Design failures, section Logic paths beyond the clock period).

The counts come from `make synth` on five logics: the first rx_logic, the shared adaptation
datapath on the sequencer that measured phases 0 and 2 at once, the logic before the rework of its
loop, checker, registers and gearbox, the reworked logic, and the present logic, which adds the
threshold placement (THR_SPLIT) to the reworked one and takes every ripple sum from one function
of rx_pkg (`make synth` on commit cfe5e0a).

| module | first logic | shared datapath | before the rework | reworked logic | present logic | budget |
|---|---|---|---|---|---|---|
| rx_adapt | 13,085 | 7,043 | 7,077 | 6,827 | 6,831 | 1,900 |
| rx_cdr | 5,221 | 4,573 | 4,683 | 2,759 | 2,786 | 1,400 |
| rx_prbs | 1,942 | 1,938 | 2,026 | 1,441 | 1,497 | 1,300 |
| rx_regs | 1,638 | 1,638 | 1,707 | 1,255 | 1,255 | 1,200 |
| rx_seq | 1,666 | 1,718 | 2,220 | 2,239 | 2,189 | 1,600 |
| rx_gearbox | 647 | 453 | 453 | 192 | 192 | 450 |
| rx_logic, own cells | 187 | 187 | 202 | 170 | 170 | 150 |
| sum of the modules | 24,386 | 17,550 | 18,368 | 14,883 | 14,920 | 8,000 |
| flat design | 20,773 (2,507 um2) | 16,129 (2,062 um2) | 16,855 (2,135 um2) | 14,075 (1,802 um2) | 13,944 (1,791 um2) | about 8,000 |
| yosys CPU time, both syntheses | 264.5 s | 246.3 s | 229.5 s | 220.4 s | 85.7 s | |

rx_prbs did not change among the first three logics, so its spread shows how far an unchanged
module's count moves from one run to the next (up to 6 %), as abc's mapping follows the rest of the
netlist. rx_adapt and rx_seq are unchanged in the reworked logic, and rx_cdr in the present one
apart from its adders' shared function, where it moved by 27 cells. The threshold placement left
the flat count at 13,944 cells, 131 below the reworked logic's, within that spread. The logic before the rework missed
its budget by a factor of two. rx_adapt shares one update datapath among the twelve slicers, the
loop gains and steps are shifts and adds, and the gearbox and the adaptation's counts and stores
have no reset. That logic's sequencer, with its measuring in turn and its choice of the lowest code
within a margin, added about 500 cells to rx_seq, and the vote divisor while phases measure about
110 to rx_cdr. rx_cdr and rx_seq keep their structure apart from the multipliers, and rx_cdr with
its gains fixed as constant shifts still mapped to 3,244 cells on the shared datapath's logic, so
the budget needs more of rx_cdr than its multipliers (Design failures, section Logic above its cell
budget).

The reworked logic writes its adders as ripple chains, because the flow maps each `+` to a
Kogge-Stone adder of about twice the cells. It sizes the vote normalisation's product to the 6-bit
vote magnitude and the 11-bit reciprocal, holds each loop gain as a shift with an optional second
term (Registers), takes the 1000-cycle mean from the code's steps weighted by the cycles left,
captures the gearbox's words on both edges of clk_500, holds the time-outs as exponents of 2, and
drops the reset, which costs an inverter, from flip-flops that are loaded before they are read. Its
loop, checker, registers and gearbox behave as before: the logic bench's output is the same, record
for record, in all 17 cases that the bench then held, including 20,572 cycles of training in the
nominal case (model, `python3 -m model logic`). Every script of `python3 -m model run --corner tt`,
run again on the logic before the rework with the parameter file of that run, gives the same output
as on the reworked logic. Only the replica's polarity vote has changed, to half of each word. That
run of the model bench on the reworked logic gave 0.887 UIpp at 2 MHz (PRBS31, PRBS7 1.420), 0.126
UIpp at 50 MHz, 300 ppm, 12 ns and 99.94 %, on its own block runs. rx_cdr stays at about twice its
budget and rx_prbs, rx_regs and the top's own cells a little above theirs (Design failures, section
Logic above its cell budget).

### Block benches

The figures of this section were taken before junction areas were put on the devices, except those
of the two sign-off block benches. With the areas, in the clean-clone CI run on commit 43eb828, the
interpolators stay monotonic with a largest step of 4.500, 4.530 and 4.424 ps and an INL of 1.247,
1.637 and 1.562 ps at tt, ss and ff (bench pi, `python3 -m benches.pi --corner X`, schematic), and
the closing check passes at ss. The other block benches ran with the areas only in the wire-load
study (`doc/wireload.txt`).

The mismatch bench (`python3 -m benches.slicer_mc --corner X`, bench `slicer_mc`) gives each of 30
fixed seeds a Vth shift of 32 mV / sqrt(nfin x nf) sigma on every slicer device, trims the slicer by
sign-sign steps at zero input, as `rx_adapt` does, and measures the offset left at the trimmed code.
On the schematic with junction areas, in the bench slicer_mc of the CI run on 43eb828, the worst is
2.5, 1.5 and 3.5 mV at tt, ss and ff, against 10 mV (6.5, 4.5 and 3.5 mV before the areas, on
7b9bcc7). The offset at code 0 has a sigma of 40.9, 44.7 and 44.1 mV, and its
worst is -117.8, -130.2 and -130.2 mV, well inside the DAC's range (before the areas). A corner
took 122 to 141 CPU seconds in the CI run on 43eb828. The DAC's bit
mirrors have four fins a unit and a source resistor each, so neighbouring codes stay close to one
step apart under mismatch (Design failures, sections Threshold DAC under mismatch and Threshold DAC
attempt 4).

The block testbenches gave these figures, all on the schematic with the 0.15 fF local wire loads
and without junction areas.

| figure | tt | ss | ff | source and run |
|---|---|---|---|---|
| channel insertion loss at 8 GHz, without and with pin capacitance | 16.00 / 16.68 dB | | | channel model, `python3 -m benchlib.channel` |
| channel pulse against the FFT of S21, largest difference | 0.77 % of peak | | | channel model, `python3 -m benchlib.channel` |
| CTLE best code on the pulse response, outer level D at it | 5, 157.8 mV | 7, 191.8 mV | 6, 138.4 mV | schematic, `python3 -m benches.ctle --codes --corner X` |
| CTLE worst-case sub-eye opening at the best code | 145.6 mV | 152.3 mV | 129.9 mV | schematic, `python3 -m benches.ctle --codes --corner X` |
| CTLE output common mode, any code | 0.447 V | 0.429 V | 0.465 V | schematic, `python3 -m benches.ctle --codes --corner X` |
| CTLE and termination tap power | 2.06 mW | 1.52 mW | 2.88 mW | schematic, `python3 -m benches.ctle --codes --corner X` |
| CTLE DC gain, and peaking at 8 GHz for codes 0 to 7 | -6.3 dB, 0 to 11.1 dB | | | schematic, `python3 -m benches.ctle --corner tt --code 5 --skip-pulse` |
| CTLE integrated output noise at the best code, 5 | 1.00 mV rms | | | schematic, `python3 -m benches.ctle --corner tt --code 5 --skip-pulse` |
| interpolator monotonic over 64 codes | yes | yes | yes | schematic, bench `pi` of `signoff/rx.toml` |
| interpolator largest step, code 63 leading in | 4.49 ps | 4.50 ps | 4.41 ps | schematic, `python3 -m benches.pi --corner X` |
| interpolator INL, best-fit line | 1.26 ps | 1.42 ps | 1.87 ps | schematic, `python3 -m benches.pi --corner X` |
| interpolator power, one instance with bias | 0.50 mW | 0.44 mW | 0.55 mW | schematic, `python3 -m benches.pi --corner X` |
| interpolator single-ended swing, smallest and largest code | 150, 222 mV | 117, 157 mV | 175, 267 mV | schematic, `python3 -m benches.pi --corner X` |
| clk_1g edges out of step after a jump from code 32 to 0 | 1, regular 0.82 ns after the jump | | | schematic, `python3 -m benches.pi --reset-jump --corner tt` |
| clock buffer four-phase spacing error, slicer row and deserialiser as loads | 0.003 ps | 0.011 ps | 0.002 ps | schematic, `python3 -m benches.clkbuf --corner X` |
| ck_aon behind ck, same run | 3.31 ps | 4.88 ps | 2.34 ps | schematic, `python3 -m benches.clkbuf --corner X` |
| both clock buffers, power, same run | 0.24 mW | 0.22 mW | 0.29 mW | schematic, `python3 -m benches.clkbuf --corner X` |
| aperture after the slicer clock edge, four phases | 18.1 to 18.4 ps | 23.4 to 23.9 ps | 14.0 to 15.0 ps | schematic, `python3 -m benches.lane run --corner X` (chain runs) |
| slicer DAC largest step over eight codes, reach | 2.72 mV, -278.9 to +284.4 mV, misses the step | 3.55 mV, -301.4 to +309.2 mV, misses the step | 2.60 mV, -286.7 to +290.9 mV, misses the step | schematic, `python3 -m benches.slicer --table --corner X` |
| slicer DAC integral nonlinearity, every eighth code | 2.3 steps, misses | 4.6 steps, misses | 1.3 steps, misses | schematic, `python3 -m benches.slicer --table --corner X` |
| slicer clock to output at 22 mV and 1 mV overdrive | 49.4 ps, 58.6 ps | 64.7 ps, 77.4 ps | 38.9 ps, 45.7 ps | schematic, `python3 -m benches.slicer --corner X` |
| slicer power at 4 GHz with its DAC and dac_ib line | 32.7 uW | 25.5 uW | 44.0 uW | schematic, `python3 -m benches.slicer --corner X` |
| slicer thresholds of nine codes for the lane and the model, ngspice CPU time | 81 s | 72 s | 75 s | schematic, `python3 -m benches.slicer --corner X` |
| deserialiser word errors over the words checked (15, 18, 15) | 0 | 0 | 0 | schematic, `python3 -m benches.deser --corner X` |
| word change after clk_1g falls | 24.7 to 26.2 ps | 33.9 to 35.2 ps | 18.5 to 19.8 ps | schematic, `python3 -m benches.deser --corner X` |
| retiming slack at 1 mV overdrive, phases 0 to 3 | | 80, 135, 69, 135 ps | | schematic, `python3 -m benches.deser --slicers --corner ss` |
| deserialiser power | 0.27 mW | 0.24 mW | 0.32 mW | schematic, `python3 -m benches.deser --corner X` |

The CTLE code switches binary-weighted capacitors of 80 fF a step (0 to 560 fF a side) from the
sources to ground, beside a fixed 720 ohm degeneration, so a higher code lowers the zero and gives
more peaking and more mid-band gain. The code sweep runs the lane's own choice, the widest
worst-case sub-eye on the pulse response through the channel into the slicer row, over all eight
codes, at the locked corners and at four crossed ones. The crossed corners take the locked slow and
fast devices with the other passive spread, or with the other temperature (and 0.665 V for the hot
fast devices).

| corner | devices, vdd, temperature, rscale, cscale | best code | opening | D | output common mode | ngspice CPU |
|---|---|---|---|---|---|---|
| tt | tt, 0.7 V, 25 C, 1.0, 1.0 | 5 | 145.6 mV | 157.8 mV | 0.447 V | 4.0 min |
| ss | ss, 0.665 V, 125 C, 1.2, 1.1 | 7 | 152.3 mV | 191.8 mV | 0.429 V | 4.2 min |
| ff | ff, 0.735 V, -40 C, 0.8, 0.9 | 6 | 129.9 mV | 138.4 mV | 0.465 V | 4.7 min |
| ss_cold | ss, 0.665 V, -40 C, 1.2, 1.1 | 7 | 175.5 mV | 236.1 mV | 0.435 V | 3.8 min |
| ff_hot_low | ff, 0.665 V, 125 C, 0.8, 0.9 | 7 | 113.8 mV | 126.4 mV | 0.425 V | 5.0 min |
| ss_rc_low | ss, 0.665 V, 125 C, 0.8, 0.9 | 7 | 113.1 mV | 130.7 mV | 0.450 V | 3.5 min |
| ff_rc_high | ff, 0.735 V, -40 C, 1.2, 1.1 | 4 | 155.3 mV | 181.0 mV | 0.454 V | 4.4 min |

All figures are on the schematic, from `python3 -m benches.ctle --codes --corner X`. Four corners
take code 7, the end of the range, so the code does not yet bracket every corner with a code to
spare. A wider capacitor range, a resistor in series with the capacitors and a larger fixed
degeneration were tried, and none gave a capacitor code that does (Design failures, section CTLE
code at the end of its range). D reaches 236 mV at ss_cold, which the threshold DAC's range must
cover.

![Sub-eye opening against CTLE code, schematic, tt, ss and ff](doc/ctle_codes.png)

The block powers at the typical corner, from the schematic testbenches in the table above, add up
to about 4.05 mW with the present slicer DAC (3.99 mW before it), or 0.25 pJ/bit at 16 Gb/s, close
to the 0.244 pJ/bit of the lane bench in the CI run on 7b9bcc7, before junction areas. With them the
lane draws 0.255 pJ/bit (lane table above). That sum comes from separate testbenches and stands in
for no row.

The threshold DAC's unit current comes from a replica of the slicer input pair in `rx_bias`, so its
step follows the corner within about 11 % (first cut 45 %). Cascodes keep the DAC's switches and
mirror drains off the integration nodes, each mirror has four fins a unit and its own source
resistor, and an rvt device in triode on the mirrors' shared source node compresses the top codes
against the StrongARM's expansion, more at the slow corner and less at the fast one (Design
failures, sections Cause of the DAC table bend and Threshold DAC attempt 4). The table still misses
the 2.5 mV step and the one-step nonlinearity, and with junction areas its largest step is 4.66 mV
at ss and 2.85 mV at ff (open item review_R3). The DAC is not monotonic at its major carries, where
magnitude 64 lies 3.7, 10.5 and 0.4 mV below 63 at tt, ss and ff, 96 lies 4.1, 8.7 and 0.8 mV below
95, and at ss 32 lies 3.9 mV below 31. These come from `search` of `benches/slicer.py` at magnitudes
31, 32, 63, 64, 95 and 96, one transient a corner at a 1.25 ps step on commit 3231cd2 (schematic
with junction areas), and at ff both codes were tried at 129.7 mV, where 64 decided high and 63 low.
A threshold written by override, or searched by bisection, must allow for these steps back, while
the sign-sign trim settles on either side of one (Design failures, section Threshold DAC steps back
at its major carries). Before junction areas the first eight codes either
side of zero were a sixth to a quarter wider than the rest, and the top codes at the slow corner
widened to 3.55 mV. The slicer
rows are at the CTLE output common mode of each corner. With `--table` the bench finds every eighth
code (33 codes) at a 1 ps time step in two transients side by side, 5.7 to 6.8 ngspice CPU
minutes, and then takes 16 to 25 s for timing, power and input capacitance. Without it, the bench
finds the nine codes that the lane and the model use (-127, -96, -64, -32, 0, 32, 64, 96 and 127) in
one transient at a 1.25 ps step, within 2.36 mV of the full table at the typical corner, 0.91 mV at
the slow corner and 2.71 mV at the fast one. That search takes 72 to 81 CPU seconds, and code 0 is
then searched again more finely in 6 to 8 s, because the 1 mV overdrive needs its threshold to a
small fraction of a millivolt. At the fast corner codes 40 and 48 give 90.7 to 109.2 mV either side
of zero, which covers the data slicers' +-D/2. Code 0 lies within 0.03 mV of zero at tt and ff and
at 0.41 mV at ss, and the last decisions of its search bracket it within 0.01 mV without hysteresis.

### Crossed corners

Each block's shortest testbench also runs at four crossed corners, which the specification's ranges
allow but the locked corners leave out: the slow devices at -40 C (ss_cold), the fast devices at 125
C and 0.665 V (ff_hot_low), and each device corner with the other passive spread (ss_rc_low with
rscale 0.8 and cscale 0.9, ff_rc_high with 1.2 and 1.1). `make crossed` runs all 20 cases and `make
crossed CORNER=X BLOCK=Y` one of them. Each case writes its figures and verdict into
`doc/crossed_corners.txt`, whose header names the command of every block, and those runs are not
part of CI. In the last run, before junction areas, 18 of 20 cases pass, all on the schematic. The
interpolator's sweep at ss_cold stops because its first code, measured again at the end, lies 0.53
ps from the first reading against 0.5 ps (Design failures, section Interpolator sweep not closed at
ss_cold). At ss_cold the threshold DAC also reaches only -234.6 and +239.3 mV, below both 260 mV and
the 236.1 mV outer level of that corner, because its full scale falls by about a fifth from 125 to
-40 C (Design failures, section Threshold DAC range at the slow cold corner). The CTLE takes code 7,
the end of its range, at ss_cold, ff_hot_low and ss_rc_low. The deserialiser passes at all four
corners after two fixes. Its testbench now gives the operating point a power-up state and a 10 Gohm
shunt, and phase 0 is retimed on the falling edge of `ck_hi` before the rising one (Design failures,
sections Deserialiser operating point at the slow cold corner and Phase 0 retimed against its own
clock edge).

The whole lane also runs at a crossed corner outside CI, with `make crossed BLOCK=lane CORNER=X`,
which runs `python3 -m benches.lane run --corner X` and keeps its figures in the same results file. At
ss_cold its block runs first stopped in five of the eight CTLE pulse runs (codes 1, 3, 4, 5 and 6),
which found no operating point. Halving the pulse deck put the cause in the idle slicer row's
threshold DAC, where code 0 leaves one node of every bit between two off switches with only leakage
to hold it. The pulse deck now starts those nodes at 0 V (`.ic` without `uic`, released at t = 0).
The clock-chain runs and the whole deck then failed at ss_cold as well, because there the idle
clock buffers rest with the four slicer clocks high and every StrongARM evaluating at DC, and both
decks now start those clocks low (Design failures, sections Pulse runs at the slow cold corner and
Slicer clocks high at rest at the slow cold corner). The last run at each corner, with `LANE_JOBS=1`
and the two corners side by side, gives these figures on the schematic:

| lane figure, schematic, `make crossed BLOCK=lane CORNER=X` | ss_cold | ff_hot_low |
|---|---|---|
| bit errors | 0 | 0 |
| bits compared after an 8-bit preamble and one settle word | 264 | 260 |
| smaller sub-eye height at the slicer input, locked phase | 132.4 mV | 81.9 mV |
| sub-eye open span, any level | 0.570 UI | 0.826 UI |
| receiver supply energy, clock buffers included | 0.189 pJ/bit | 0.264 pJ/bit |
| codes found by the logic: CTLE, interpolator | 6, 57 | 6, 2 |
| hi, lo and err thresholds, phases 0 to 3 (sign-magnitude) | 59 58 59 58, 186 187 187 188, 1 0 1 0 | 23 22 22 23, 151 151 152 151, 1 0 129 129 |
| sub-eye height at phase 0, model and transistors | 128.1, 132.4 mV (3.3 %) | 83.8, 81.9 mV (2.3 %) |
| sampling margin in mV, model and transistors | 55.1, 63.6 mV (13.4 %) | 37.0, 35.6 mV (3.7 %) |
| ngspice CPU time: block runs, whole deck | 5.4, 19.4 min | 5.7, 22.4 min |
| CPU time of the case, bench and ngspice | 25.9 min | 29.3 min |

These runs train on corrected CTLE pulses, as the lane does at the locked corners, but on the design
before junction areas and on the logic before THR_SPLIT, when the margin agreement compared margins
in mV. Every lane row was met at both corners. The earlier runs of the same cases
on isolated pulses and the logic before it measured in turn had met every row at ff_hot_low, but at
ss_cold the model's height and margin lay 22.9 and 32.0 % above the transistors' (Design failures,
section Lane agreement at the slow cold corner). The lane was not run at ss_rc_low or ff_rc_high,
nor at any crossed corner since junction areas and THR_SPLIT went in.

## Use

On a fresh machine, two commands set the project up and check it:

```
make test             # installs requirements.txt where missing, netlists the schematics, runs the unit tests
make lane CORNER=tt   # the same set-up, then the lane at one corner
```

Both install the Python packages of `requirements.txt` that the machine lacks (pip, then pip with
`--break-system-packages` where the system Python refuses). The project also needs ngspice,
xschem, Icarus Verilog, Verilator, the ASAP7 kit under `$PDK_ROOT` and the `signoff` command, which
judges every figure against the specification. `make synth` needs yosys with read_slang built in
and the stock flow's asap7 platform under `$FLOW_HOME` (default `/opt/orfs/flow`). Only a run whose last line reads `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

| command | what it does |
|---|---|
| `make lane CORNER=tt` | installs missing packages, netlists the schematics, runs the lane at one corner and prints its table |
| `python3 -m benches.lane blocks --corner tt` | the lane's block runs alone, kept in `build/run/lane/tt/blocks.json` |
| `python3 -m benches.lane deck --corner tt --ctle 5 --pi 0 --hi 42 --lo 170 --err 0` | the whole deck on given codes, timed by that corner's last block runs |
| `python3 -m benches.lane idle --corner tt --codes build/run/lane/tt/lane.json` | the slice's supply power with `awake` low and high on the same codes and data, kept in `build/run/lane/tt/idle/idle.json` |
| `make test` | installs missing packages, netlists the schematics and runs the unit tests |
| `make lint` | Verilator with `-Wall` over the logic, then over it with each testbench of `logic/tb` (the unit tests run it too) |
| `make synth` | synthesises rx_logic for asap7 and prints each module's cells and the CPU time |
| `make crossed` | each block's shortest testbench at the four crossed corners, two runs at a time, outside CI |
| `make crossed BLOCK=lane CORNER=ss_cold` | the whole lane at one crossed corner, outside CI, kept with the crossed cases |
| `make wireload` | every bench at the three corners with the wire loads doubled (the block benches also at the estimated loads), into `doc/wireload.txt`, outside CI |
| `python3 -m benches.wireload --collect build/run/wireload` | the same results file from the runs that an earlier study left, running nothing |
| `python3 -m model plots --out doc` | the model's wake trace, training trace and bathtub on `tests/cases/model_tt.par` |
| `python3 -m benches.lane.plots --corner X --folder F --run NAME` | the slicer-input eye of a finished lane run |
| `python3 -m model.budget --par FILE --ctle 5 --fractions 0.5 0.625` | the budget's window about the lock instant at each threshold fraction, from a parameter file |
| `python3 -m model scan --lane build/run/lane/tt` | the model's jitter sweeps at THR_SPLIT 8 to 13 on the block runs of a lane folder |
| `signoff run signoff/rx.toml` | the whole sign-off, as CI runs it after the tests |

The deck action reruns the whole deck on other codes, such as those that the lane bench prints
after training. Each threshold takes one code for all four phases or four codes, and `--codes`
reads them from a JSON file with the keys of a run's `lane.json` (ctle_code, pi_code, thr_hi, thr_lo,
thr_err) instead. Without block runs of that corner in its folder, the deck action runs them first.
The lane's own block-run choice of codes (the widest worst-case sub-eye on the pulse response, the
interpolator code nearest h(1) = h(0), thresholds at +-D/2 from the DAC table) is kept in
`lane.json` beside the trained codes for comparison.

The idle action runs the whole deck twice side by side, once with `awake` low from the operating
point on and once with it high, on the same codes and precoded PRBS7 data. Both runs stop 40 UI
after the first symbol reaches the slicers, and the supply power is averaged over two whole words (8
bench clock periods) from the first bench clock edge after both that arrival and the first two
words. Without `--codes` or code options it takes the codes of the corner's last `lane.json`. At the
typical corner on CTLE code 5, interpolator code 29 and thresholds hi 34 35 33 34, lo 162 162 164
163 and err 2 0 130 1, which the logic found in the lane run of the CI run on 7b9bcc7, before
junction areas, the slice draws 3.566 mW in idle and 3.878 mW awake, a ratio of 0.920 (schematic,
`python3 -m benches.lane idle --corner tt --codes FILE` with those codes on that corner's block
runs, 10.7 ngspice CPU minutes for both runs). Idle gates only the slicers and their clocks. The
interpolators, clock buffers, CTLE, bias and deserialiser, whose 1 GHz clock keeps running, draw the
rest.

Each testbench's decks are plain ngspice files in `benches/`. The bench's script writes a run's
includes (the corner with its wire-load scale, the cells and the run's own stimulus, codes, power-up
state or tran line) into its run folder and runs a copy of the deck there. `make netlists` writes
the includes of the typical corner into `build/bench/<deck>/`, and the start-up file that loads the
kit's BSIM-CMG model into `build/bench/spiceinit/`, so that a deck also runs by hand from the
project's root, for example `SPICE_USERINIT_DIR=build/bench/spiceinit ngspice benches/ctle_op.sp`.
A deck writes its waveform file into the directory that ngspice runs in.

| deck, run by hand after `make netlists` | what it runs |
|---|---|
| `ngspice benches/lane.sp` | the whole deck on the codes of the idle figure above |
| `ngspice benches/lane_pulse.sp` | the isolated pulse and burst of CTLE code 5 |
| `ngspice benches/lane_chain.sp` | the first coarse run of the clock-chain vernier |
| `ngspice benches/pi_sweep.sp` | the interpolator's 64 codes, led in by code 63 and closed by code 0 again, at a 4 ps step (`sweep.txt`) |
| `ngspice benches/pi_boundary.sp` | codes 63 and 0 in turn across the wrap, with skewed control lines and the deserialiser on ck_aon (`boundary.txt`) |
| `ngspice benches/pi_reset.sp` | the jump from code 32 to 0 on every control line at once (`reset.txt`) |
| `ngspice benches/pi_input.sp` | the input capacitance of each clock pin at code 0 |
| `ngspice benches/slicer_search.sp` | the threshold search of the lane's nine codes (`slicer0.txt` to `slicer8.txt`) |
| `ngspice benches/slicer_toggle.sp` | clock to q and power of three toggling slicers, about a table of 2 mV steps (`waves.txt`) |
| `ngspice benches/slicer_cap.sp` | the slicer's input capacitance while it precharges |
| `python3 -m benches.slicer_mc --seeds 1` | `benches/slicer_mc.sp` on the first mismatch seed and the reference slicer. Its input, code and halt sources are external sources that the bench sets through ngspice's shared library, so this deck runs only from the bench |
| `ngspice benches/ctle_op.sp` | CTLE, termination and bias operating point behind the channel at code 4, with the bias lines' currents |
| `ngspice benches/ctle_ac.sp` | CTLE gain from the pads to the slicer row and the pad input capacitance at code 4, into `ac.txt` |
| `ngspice benches/ctle_noise.sp` | CTLE output noise at the slicer row at code 4 |
| `ngspice benches/ctle_pulse.sp` | one-UI pulse through the channel and the CTLE at code 4, into `pulse.txt` |
| `ngspice benches/deser.sp` | deserialiser words from PRBS7 decisions on the four phases, into `deser.txt` |
| `ngspice benches/deser_op.sp` | deserialiser operating point with ck_aon and every input low |
| `ngspice benches/deser_setup.sp` | setup sweep of the deserialiser's flip-flops of both kinds, into `setup.txt` |
| `ngspice benches/deser_slicers.sp` | twelve slicers retimed by the deserialiser at 22 mV overdrive, into `slicers.txt` |
| `ngspice benches/clkbuf.sp` | both clock buffers loaded by the slicer row and the deserialiser, en falling at 7.25 ns, into `clkbuf.txt` |

## CI time

Sign-off runs the corners side by side, and its benches at once. Every bench prints its own CPU
time, of its process and of every run that it started, and the whole run is timed by `/usr/bin/time`
in a clean clone (8 cores, empty HOME).

The clean-clone `.ci/run` on commit 43eb828 (`CI=true`, an empty HOME, 8 cores) passed 736 tests
and ended SIGNOFF OPEN, with 19 of 26 rows met and every miss on `signoff/pending`. It took 77.7
CPU minutes (4,662 s of user and system time) and 18.8 minutes of wall time, while other runs
(the wire-load study and a threshold scan) shared the machine, so the wall time is an upper bound. A
second clean-clone run, on commit a4bd46b with nothing else running, gave the same figures to the
digit in 79.2 CPU minutes (4,752 s) and 19.6 minutes of wall time. A third, on commit 6666b8a after the
logic's ripple sums were merged into one function, gave them again in 72.9 CPU minutes and 18.3
minutes of wall time. A fourth, on commit fc97aa5, which changed documents alone, gave them again in
92.7 CPU minutes (5,565 s) and 22.2 minutes of wall time, with nothing else running. Its benches
took 90.5 CPU minutes (lane 52.5, model 24.5, slicer_mc 7.4, pi 4.4 and logic 1.7) on the same
decks and time points, so the figure moves with the machine by up to a quarter. A fifth, on commit 17be7ee
after the agreement script learned the sub-eye widths, passed 742 tests with the same figures in
86.5 CPU minutes (5,191 s) and 21.3 minutes of wall time.

| bench, CPU minutes, run on 43eb828 | tt | ss | ff | sum |
|---|---|---|---|---|
| lane (block runs, training, whole deck) | 13.6 | 12.6 | 17.6 | 43.8 |
| model (block runs, training, model rows) | 7.1 | 6.8 | 6.8 | 20.6 |
| slicer_mc | 2.0 | 2.1 | 2.4 | 6.5 |
| pi | 1.3 | 1.3 | 1.2 | 3.8 |
| logic (no corners) | 1.4 | | | 1.4 |
| unit tests, netlists and set-up | | | | 1.7 |
| whole `.ci/run` (`/usr/bin/time`, user and system) | | | | 77.7 |

Junction areas let the whole deck run at 5, 5 and 2.5 ps, where it took 9.8, 8.3 and 13.9 ngspice
CPU minutes in the lane runs of the Results section, against 20.4, 18.5 and 27.0 before. The
benches now take 76.0 CPU minutes against the 95 planned for them, which leaves room for the flow
and the faults.

The table below is the previous clean-clone run of `.ci/run`, on commit 7b9bcc7, before junction
areas, when the whole deck ran at a 2.5 ps largest step at tt and ss and 2.0 ps at ff.

| bench, CPU minutes, previous run | tt | ss | ff | sum |
|---|---|---|---|---|
| lane (block runs, training, whole deck) | 29.2 | 27.2 | 36.5 | 93.0 |
| model (block runs, training, model rows) | 9.9 | 8.7 | 9.0 | 27.7 |
| slicer_mc | 4.0 | 3.7 | 4.1 | 11.8 |
| pi | 2.4 | 2.2 | 2.5 | 7.1 |
| logic (no corners) | 2.1 | | | 2.1 |
| unit tests, netlists and set-up | | | | 2.9 |
| whole `.ci/run` (`/usr/bin/time`, user and system) | | | | 144.6 |

That run took 37.5 minutes of wall time and 144.6 CPU minutes (8,676 s), within the 150 that a
machine with 2 cores allows but above the 95 planned for the benches, so the flow and the faults had
no room. Inside its lane the ngspice block runs took 7.7, 7.5 and 8.4 CPU minutes and the whole deck
20.4, 18.5 and 27.0 at tt, ss and ff, the fast corner's with one retry at 1.8 ps. Earlier
clean-clone runs took 132.9, 170.1, 156.0, 136.6 and 145.5 CPU minutes, so the figure moves with the
machine's load. With junction areas the whole deck runs at 5, 5 and 2.5 ps, and in the lane runs of
the Results section (commit 3dc1fe2, `LANE_JOBS=2`, not a CI run) the block runs took 3.8, 3.5 and
4.1 ngspice CPU minutes, the whole deck 9.8, 8.3 and 13.9, and the lane bench 850, 743 and 1,112
CPU seconds in all.

Before junction areas the whole deck cost about 4 CPU seconds a simulated symbol, and the lane runs
above take 1.7 to 2.8. ngspice's accounting of the typical corner's deck before junction areas
(`.option acct`, first 2 ns, 2.5 ps step) put 90 % of it into loading the devices: 3.7 Newton
iterations a time point, 28 ms an iteration for 3,027 BSIM-CMG instances, of which the
deserialiser holds 49 %, the slicers 30 % and the interpolators 17 %. There a longer largest step
took fewer points but more iterations a point and stopped at the fast corner, and neither gear
integration nor a looser tolerance saved time (Design failures, section CI time of the benches).
The bits compared cannot shrink below the row's 254. The interpolator bench's sweep runs at a 4 ps
step and the model's executable is built for size on one job, which keep the figures. The benches
stayed above the 95 CPU minutes planned for them in that run.

Runs outside CI, timed before junction areas: the interpolator boundary run
(`python3 -m benches.pi --boundaries --corner X`, no extra or missing edge of ck_aon or clk_1g at
any corner) takes 20 to 32 CPU minutes a corner, the jump from code 32 to 0
(`python3 -m benches.pi --reset-jump --corner tt`) 6.3, the clock buffer bench
(`python3 -m benches.clkbuf --corner X`) 17.4 to 18.3 CPU minutes a corner, the CTLE code sweep
(`python3 -m benches.ctle --codes --corner X`) about 5, the slicer's full DAC table
(`python3 -m benches.slicer --table --corner X`) 5.7 to 6.8, and the lane at a crossed corner
(`make crossed BLOCK=lane CORNER=X`) 26 to 29 on corrected pulses.
