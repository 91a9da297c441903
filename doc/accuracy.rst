Simulator accuracy
==================

The transistor lane and the block simulations behind the model are the most expensive runs of a CI pass. This page records how their simulator settings and bench structure were chosen, and what each choice was checked against. Every figure here is from the schematic (transistor netlists, no layout), run at the typical corner under the development header that ``birefdq.spice`` writes outside signoff (tt, 1.2 V, 27 C) unless it names another corner. The lane decks were not compared at the fast corner.

Lane decks
----------

Both lane decks take their options from ``birefdq.lane.SETTINGS``. A setting is usable only if, on the same stimulus and codes as a converged reference run (gear, reltol 1e-4, 10 ps maximum step), it keeps every decision, places each slicer's sampling instant within 10 ps and the slicer input at those instants within 2 mV, and keeps the read eye's height within 2 mV and its width within 0.01 UI. The sampling instants are the rising crossings of clk_r and clk_f at half VDD, paired one by one between runs. The decisions are the deserialiser's bits read at every clkout edge of the read copy and the bench DRAM's bits of the write copy. The eye is measured as in the lane bench, folded on the data's own bit boundaries.

``make accuracy`` reruns the comparison (``python -m birefdq.accuracy``). It carries the lane's full stimulus, 150 bits of PRBS7 each way, with the codes that the Python training reference found on the model built from the typical block simulations: pd_code 15, pu_code 17, tap_r 35, tap_f 34 and setting 78. CPU seconds are per simulated bit of each copy, and the two copies run as processes of their own.

.. list-table::
   :header-rows: 1
   :widths: 26 9 9 9 11 10 9 9

   * - Setting
     - Read CPU s per bit
     - Write CPU s per bit
     - Decisions changed
     - Sampling instant (ps)
     - Slicer input (mV)
     - Eye height (mV)
     - Eye width (UI)
   * - reference: gear, reltol 1e-4, 10 ps, KLU
     - 14.45
     - 1.81
     - 
     - 
     - 
     - 409.1
     - 0.934
   * - gear, reltol 1e-3, 25 ps, sparse solver (before)
     - 7.27
     - 0.76
     - 0
     - 9.17
     - 2.31
     - 0.76
     - 0.0017
   * - gear, reltol 1e-3, 25 ps, KLU
     - 5.70
     - 0.95
     - 0
     - 8.95
     - 2.31
     - 0.76
     - 0.0017
   * - trapezoidal, reltol 1e-3, 25 ps, KLU (chosen)
     - 4.45
     - 0.55
     - 0
     - 7.35
     - 1.13
     - 0.38
     - 0.0004

The reference row gives its own eye, and the other rows give their difference from it. The simulated time is 158.8 bit times each way. All rows come from one run of ``python -m birefdq.accuracy`` at typical, in which four ngspice processes shared the machine with other work, so the CPU figures carry a few per cent of contention. The write copy's figure for gear with KLU (0.95) is above the sparse solver's (0.76) for that reason or for its own, and was not rerun.

At the slow corner (under the slow corner's signoff header, outside signoff) only the reference and the chosen setting were run, with the codes the Python training reference found there: pd_code 28, pu_code 4, tap_r 34, tap_f 34 and setting 124. That training raised its known dqs flag (no window found by the coarse pass), and setting 124 samples about 125 ps after the eye centre, where the lane was error-free before.

.. list-table::
   :header-rows: 1
   :widths: 26 9 9 9 11 10 9 9

   * - Setting, slow corner
     - Read CPU s per bit
     - Write CPU s per bit
     - Decisions changed
     - Sampling instant (ps)
     - Slicer input (mV)
     - Eye height (mV)
     - Eye width (UI)
   * - reference: gear, reltol 1e-4, 10 ps, KLU
     - 11.78
     - 1.61
     - 
     - 
     - 
     - 392.6
     - 0.935
   * - trapezoidal, reltol 1e-3, 25 ps, KLU (chosen)
     - 4.14
     - 0.51
     - 0
     - 5.22
     - 0.66
     - 0.08
     - 0.0002

The lane decks use trapezoidal integration with KLU, at reltol 1e-3 and a 25 ps maximum step. Gear at the same tolerances kept every decision and the sampling instants, but put the slicer input 2.3 mV off the reference, so it misses the 2 mV rule, with or without KLU. The chosen setting costs 39 % less than the present one on the read copy and 28 % less on the write copy.

Every setting keeps abstol 1e-12, vntol 1e-5 and chgtol 1e-15. Looser tolerances (reltol 2e-3, trtol 14, chgtol 1e-14) and ``.options interp`` were rejected before this run, because they moved the strobe clocks by 9 to 28 ps or corrupted the output. KLU is kept off every ``.noise`` run and every deck with an HBT operating point. The comparison was not run at the fast corner.

The comparison was run again on the closed lane (current cells, the stimulus of ``runs/reference/lane_typical`` with pd_code 14, pu_code 18, tap_r 34, tap_f 34 and setting 77), each copy as a process of its own on a machine under a load of 9 to 13. The reference is now gear at reltol 1e-4, a 10 ps maximum step, KLU and the default charge tolerance; it took 1721 CPU s for the read copy and 260 s for the write copy. The rules were tightened to the plan's: no decision changed, each slicer's mean sampling offset within 2 ps, the slicer input at every bit within 2 mV, and the eye's height within 2 mV and width within 2 ps. The single-instant limit of 10 ps stays. For the write copy the bench DRAM's sampling phase must lie within 2 ps and its received level within 2 mV.

.. list-table::
   :header-rows: 1
   :widths: 34 9 9 10 10 10 9 9

   * - Read copy, setting
     - CPU s
     - Newton iterations
     - Single instant (ps)
     - Mean offset (ps)
     - Slicer input (mV)
     - Height (mV)
     - Width (ps)
   * - trapezoidal, reltol 1e-3, 25 ps, chgtol 1e-15 (kept)
     - 805
     - 58660
     - 2.15
     - 1.07
     - 1.04
     - 0.05
     - 0.09
   * - reltol 2e-3
     - 548
     - 42014
     - 5.90
     - 3.66
     - 2.87
     - 0.32
     - 0.59
   * - reltol 1.5e-3
     - 659
     - 47376
     - 5.58
     - 2.65
     - 2.09
     - 0.19
     - 0.33
   * - reltol 1e-3, default chgtol
     - 655
     - 47910
     - 5.83
     - 3.42
     - 2.53
     - 0.22
     - 0.16
   * - reltol 1e-3, trtol 14
     - 617
     - 42986
     - 6.06
     - 3.72
     - 2.82
     - 0.32
     - 0.55
   * - reltol 2e-3, chgtol 1e-16
     - 740
     - 51752
     - 3.46
     - 1.98
     - 2.10
     - 0.02
     - 0.40
   * - reltol 1e-3, abstol 1e-10
     - 859
     - 56966
     - 2.29
     - 1.07
     - 1.05
     - 0.05
     - 0.10

No setting changed a decision, but every cheaper one moved the slicer input by more than 2 mV, so the read copy keeps its setting. The write copy moved to reltol 2e-3 (101 CPU s and 26730 iterations against 104 s and 33472, phase 0.82 ps and level 0.78 mV off the reference; at slow 94 against 115 s, 0.36 ps and 0.62 mV). A 50 ps maximum step missed on level (2.06 mV), and 100 ps too (2.75 mV). The fast corner was not run.

The lane bench now compares 143 bits each way instead of 150, which leaves 129 bits in the write copy's count against the 127 of one PRBS7 period.

Delay-line table in one transient
---------------------------------

The delay line's table (128 settings, both edges) is measured in one transient on a strobe that runs throughout, as the read strobe does in use. A control loop in the deck waits until the measured pulse of a setting has left dout, then steps the code pins 50 ps later, and measures the first pulse that begins at least 300 ps after the step. Pulses that are in flight during a step change delay, so they are never measured. A coarse step switches the tap mux, and a pulse still travelling in the coarse chain past the new tap would come out as a glitch, so at a coarse step to a later tap the strobe is held after the pulse in progress, the line is left to drain for 3 ns, and the strobe starts again with one pulse ahead of the measured one. The table runs its coarse values from the top down, because a pulse that has left through a tap has already passed every earlier one, so a step down needs no drain. The strobe is held at the end too, until every pulse has left, so the edges counted at din and dout must agree, which catches any glitch or lost pulse.

We compared the table with the one from one run per setting (each from its own operating point, first pulse thrown away, run to 7 ns), which was the method before. ``python -m birefdq.accuracy --line`` reruns it.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Table
     - Largest difference (ps)
     - Mean difference (ps)
     - CPU s
   * - one run per setting
     - 
     - 
     - 565
   * - one transient, rising edges
     - 0.36 (setting 97)
     - -0.03
     - 242
   * - one transient, falling edges
     - 0.29 (setting 32)
     - +0.05
     - (same run)

Two earlier versions show why the strobe must keep running. Two pulses a setting from a quiet line, measuring the second, left the rising delay of coarse value 3 short by 3.2 ps and the falling delay of coarse value 2 long by up to 10 ps, because pulses behind an edge pass the coarse taps while it is still in the line. A running strobe without the hold at a coarse step was within 0.2 ps everywhere except at the first setting of a coarse value (1.6 ps), where the pulse ahead of the measured one had travelled at the old code. The time step was not loosened: a 40 ps maximum step moved the delays by about 18 ps, and even 5 ps moves them by about 1 ps from the 10 ps table, so the table is only as exact as its 10 ps step.

The strobe decks were later made cheaper, on one netlist, against the code before the change (development runs at typical and slow, schematic). The line, path and supply decks now run at a 12 ps maximum step with reltol 1e-2, trtol 0.7 and abstol 1e-9, which leaves the time-step tolerance (reltol times trtol) where it was and loosens only Newton's. The path and supply runs end once clk_f has risen after the last pulse instead of after a fixed 1 ns tail, and the table run has no tail. The supply-noise jitter run keeps its 20 ps step with the same Newton tolerance and five quiet periods instead of more.

.. list-table::
   :header-rows: 1
   :widths: 22 20 20 38

   * - Deck (typical / slow)
     - CPU s before
     - CPU s after
     - Largest difference
   * - delay-line table
     - 146 / 172
     - 118 / 127
     - 0.53 / 0.33 ps (fast 0.84 ps)
   * - path anchors
     - 90 / 101
     - 56 / 75
     - 0.49 / 0.45 ps (fast 1.13 ps)
   * - supply-noise jitter
     - 68 / 83
     - 65 / 73
     - +0.11 / -0.14 % of the rms
   * - supply step (dqs_delay only)
     - 9.0 / 10.2
     - 6.1 / 7.1
     - 0.04 / 0.01 ps per %

The step alone was not enough. At 20 ps the table moved by 4.1 ps and the path anchors by 2.8 ps, and at 40 ps by 21 and 6.7 ps; the jitter run moved by 4 to 8 % at 25 to 40 ps. The error of the table grows with the square of the step, so against a converged run the 10 ps table was about 1.3 ps long at worst, and 12 ps adds about 0.7 ps in the same direction while the looser Newton tolerance takes off up to 0.4 ps. The per-setting reference deck of ``--line`` still runs at 10 ps.

The strobe path's two end-to-end anchors (settings 0 and 127, both slicers, deser24 and div2 as loads) run the same way in one transient. Against one run per anchor they differ by at most 0.47 ps (rise 799.7 and 2830.8 ps, fall 792.2 and 2819.8 ps), at about the same CPU time (65 against 67 s), because two anchors leave little to share.

Other block simulations
-----------------------

The slicer's aperture search now walks both bisections (rising and falling din steps) in one transient, the control loop choosing each step from the decisions so far, and the trip level for the offset is bisected the same way. Each test follows a cycle at a fixed starting level, so every decision starts from the same latch state, as in the runs it replaces. The ZQ comparator sweeps, the slicer benches and the strobe decks use KLU.

.. list-table::
   :header-rows: 1
   :widths: 26 28 28 18

   * - Block simulation
     - Before
     - Now
     - CPU s, before and now
   * - slicer aperture
     - 41.97 ps, 22 runs
     - 41.82 ps, one transient
     - 108, 57
   * - slicer offset at 0.84 V
     - 6.64 mV, two staircases and a DC run
     - 6.58 mV, one transient and a DC run
     - 72, 25
   * - ZQ pull-down sweep
     - decisions and inputs as now
     - same to 1 uV, with KLU
     - 48, 42

The "before" aperture and offset were run with the present slicer and the sparse solver, so the difference is the bench and KLU. The trip search resolves 0.375 mV, against 0.43 mV for the two staircases.

The ZQ decision deck later became one comparator that steps through codes 0 to 31 at the logic's own strobe rate (a strobe every four word clocks, 6.67 ns wide, the code moving 1 ns after the strobe falls) at reltol 1e-3 with a 4 ns maximum step, in place of 32 comparators side by side for one strobe. About 20 s of the old deck's 32 went to expanding and parsing the 32 copies. Under signoff at each corner all 192 decisions, both codes and the three impedances came out the same, at 7 to 9 CPU s a sweep against 40 to 52 s. The stepped code leaves the inputs short of their DC values far from the crossing (up to 1.65 mV at slow, where they settle with about 7 ns), but within 0.12 mV at the code nearest the crossing, whose input is at least 0.69 mV.

The aperture bench, which also finds the window's quartiles, runs 22 tests instead of 28: the rising search over 100 to 300 ps after the clock source's nominal edge in 7 rounds (the flips lie 145 to 242 ps after it at every corner run, because clkbuf's own delay is 72 to 132 ps), the falling search over 25 ps either side of the rising result in 5 rounds, and the quartile searches over 40 ps from the middle in 5 rounds. Every search lands on the old grid of step times. On one netlist it moved the delay by at most 0.12 ps and the window by at most 0.18 ps at typical, slow and fast, for 69, 62 and 76 CPU s against 96, 88 and 94. Every looser simulator setting tried moved the window by 4 to 16 ps or the delay by more than 1 ps, mostly at slow (reltol 3e-4 or 1e-3 at any trtol or step, trapezoidal integration, trtol 14), so the aperture keeps gear at reltol 1e-4 and its 20 ps step.

The model's offset walk now runs one transient a common mode, each from an operating point with its tap selected and the reference preset to its expected steady kickback, six start cycles, the first common mode searched over the whole span and the later two over 6 mV around the offset just found, as the mismatch bench's walks do. It replaced one transient that moved the tap between common modes with the clocks stopped for five tap time constants and then running for three. On one netlist every offset stayed within 0.4 mV (0.18 mV at typical, 0.40 mV at slow, 0.09 mV at fast), for 63, 60 and 67 CPU s against 82 to 86, 78 to 83 and 92. The largest difference, at slow, is one bisection step: single walks at 0.1 mV resolution put the old and new results 0.14 and 0.26 mV from the finer trip. No preset walk fell back to a full start. The mismatch bench's read path runs at a 25 ps maximum step instead of 10 ps, which moved the eye centres by at most 0.044 mV and the inner levels by 0.087 mV at three samples, for about 4 CPU s a sample instead of 8.

Din placement in the slicer benches
-----------------------------------

The offset walks, the trip bisection and the aperture search place din's edges from each slicer's own clock crossing, which the transient measures, and not from the clock source. The stock buffer ahead of each slicer adds about 95 ps at typical and 127 ps at slow, and the slicer decides 35 ps (fast), 50 ps (typical) or 70 ps (slow) after its clock crossing, so the old levels, centred 50 ps after the source's edge began, sat 125 to 177 ps ahead of the sampling instants. A walk runs into the anchor cycle of its first test, measures both clocks' crossings in the cycle before it with ``meas``, and from then on centres each test level on its slicer's sampling instant (the crossing plus the aperture bench's delay) with its outer edge a quarter period away, as before. The change from slicer_r's level to slicer_f's lies halfway between the two instants, so with unequal delays each level is held half the difference longer or shorter on that side. The trip bisection holds its level for a whole period around slicer_r's instant. The aperture search counts its step shifts from slicer_r's crossing at the first clock edge and searches -40 to 216 ps after it, in the same 7 rounds, so the buffer's delay no longer sits inside the span. The anchor check is unchanged.

The model bench runs the aperture bench first and its offset walks after it, in one job of the block build, so the ordering costs wall time but no CPU time. The aperture bench measures slicer_r alone, and slicer_f's levels are placed with the same delay. The slicer bench takes the delay from the committed parameters of its corner (49.6 ps in ``tb/logic/model_typical.json``, nominal devices) and prints it. An aperture run per sample would add about 43 CPU s, and a corner without a committed parameter file stops the bench.

A single walk at 0.84 V under the development header at typical gave slicer_r -3.069 mV and slicer_f -3.078 mV before and after the change, alike within 1 uV, for 13.7 and 13.6 CPU s. The slicer bench at typical (``signoff sim signoff/birefdq.toml slicer --corner typical``, schematic, 20 samples) ran every sample both times:

.. list-table::
   :header-rows: 1
   :widths: 46 27 27

   * - Slicer bench, 20 samples at typical
     - Base (2f90168)
     - Measured delay (3fce1ea)
   * - worst threshold_error_mv
     - 9.7025 (sample 13)
     - 9.7009 (sample 13)
   * - worst raw_offset_mv
     - 13.161 (sample 14)
     - 12.814 (sample 14)
   * - largest change of a sample's threshold_error_mv
     -
     - 0.41 mV (sample 3), 0.19 mV (sample 20), at most 0.015 mV elsewhere
   * - largest change of a sample's raw_offset_mv
     -
     - 0.41, 0.37 and 0.35 mV (samples 3, 20, 14), at most 0.022 mV elsewhere
   * - taps walked again after a missed walk, over all samples
     - 22
     - 17
   * - trained taps
     - 
     - the same at every sample

The samples that moved by 0.35 to 0.41 mV moved by about one bisection step (0.375 mV), where a test lay within a fraction of a millivolt of the trip. The benches' CPU totals (1363 and 1533 s) were taken while other work shared the machine and are not a measure of the change.

The model bench at slow sits closest to its edges, because its buffer and delay are the longest. It was run at the base commit and at c40990d (``signoff sim signoff/birefdq.toml model --corner slow``, schematic). Its walk at 1.05 V needed the wider search that c40990d adds (Design failures), and every other figure came out as before:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Model bench at slow
     - Base (2f90168)
     - Measured delay (c40990d)
   * - sampling delay and window (ps)
     - 70.09, 72.76
     - 70.55, 72.57
   * - slicer_r offsets at 0.52, 0.80 and 1.05 V (mV)
     - -1.337, 1.708, 1.296
     - -1.340, 1.699, 1.682
   * - slicer_f offsets at the same (mV)
     - -1.730, 1.187, 1.461
     - -1.447, 1.397, 1.588
   * - trained codes, training flags
     - pd 25, pu 7, taps 35 and 34, setting 55, no flag
     - the same
   * - model_sample_eye_r_mv, model_sample_eye_f_mv
     - 381.58, 405.99
     - 381.51, 406.13
   * - CPU s of the walks, of the aperture bench, of the bench
     - 52, 33, 525
     - 59, 31, 521

The offsets moved by at most 0.39 mV, about one bisection step. Under the development header at typical the aperture bench gave a delay of 49.64 ps and a window of 56.14 ps before the change and 49.30 and 53.68 ps after it. The window is twice the quartiles' spread, which moved by 1.2 ps, within the searches' 2 ps resolution.

At fast, where the delay is shortest, the aperture bench and one walk were run on the present code outside signoff, with the fast header of the committed parameters' run and the cells of this change. The aperture bench gave 35.00 and 43.61 ps against 35.04 and 43.60 ps in ``tb/logic/model_fast.json``, and a walk at 0.88 V gave -8.108 mV for slicer_r and -8.105 mV for slicer_f, as in that file.

Block build at typical
----------------------

``birefdq.blocks.block_measurements`` runs the independent block simulations side by side (three at a time unless ``BIREFDQ_WORKERS`` says otherwise), each in a run folder of its own. The ZQ pull-up sweep follows the pull-down training, so it runs after the others, and the offset walks follow the aperture bench in the same job, because they place din from its delay. The table gives each simulation's own CPU time in the lane bench's build at typical (``signoff sim signoff/birefdq.toml lane --corner typical``, on the circuits of this page, while up to four other simulations shared the machine); the "first lane" column is the first lane's build, with the slicer's own tap decoder and one run per setting, aperture step and staircase.

.. list-table::
   :header-rows: 1
   :widths: 46 27 27

   * - Block simulation
     - First lane (s)
     - Now (s)
   * - delay-line table and strobe-path anchors
     - 575
     - 118 + 77
   * - slicer aperture (delay and window)
     - 192
     - 70
   * - slicer offsets, both slicers at three common modes
     - 131
     - 26 + 18 + 17
   * - ZQ pull-down and pull-up sweeps
     - 88
     - 10 + 9
   * - read end and read pulses
     - 
     - 9 + 20
   * - slice impedance and ladder
     - 34 with the rest
     - 5 + 2
   * - total
     - about 1020
     - 381

The same run's transistor lane took 677 CPU s for the read copy and 65 s for the write copy, and the whole bench 1144 CPU s (19 CPU minutes) and 881 s of wall time. The model bench adds the Vref and termination bench from idle (about 66 CPU s), the slicer's noise run and the supply-noise strobe jitter run (about 70 s) to the same build.

In the lane bench alone, the path deck also bisects each slicer's decision delay with din steps after the last anchor's measured pulse: 12 cycles of two strobe periods each, which take the deck from about 1800 to 5800 time points. At typical the deck took 151 CPU s in the lane bench's build (``signoff sim signoff/birefdq.toml lane --corner typical``, schematic), and 107 CPU s in an earlier run of the same bench with 11 cycles (5 % fewer time points, so most of the difference is other work on the shared machine), against 53 CPU s for the deck without the search in the dqs_delay bench at typical (``signoff sim signoff/birefdq.toml dqs_delay --corner typical``), whose path figures (path_min_ps 998.07, path_pad_min_ps 660.89) match a development run of the deck before the change. The model and dqs_delay benches leave the search out, and their anchors are the same either way.

Tap time constant
-----------------

The slicer's tap reaches the reference through two transmission gates, its own (4 um NMOS, 10 um PMOS) and its bank's (8 um and 20 um). Its time constant is set by the reference's decoupling against the ladder's source resistance and the two gates, and wider gates help little, because the off gates of both slicers load all 64 ladder taps with their junctions. In unclocked development runs at slow, gates of 10 and 20 um gave 5.4 ns where 3 and 8 um gave 5.2 ns, while cutting the decoupling from 18 by 18 um to 12 by 12 um gave 3.4 ns. The decoupling is now 15 by 15 um, which keeps the kickback under 1 mV. The table comes from ``receiver.ladder_settling`` at code 13, the lower inner level, with both slicers clocked and the ladder enabled out of idle, and from ``receiver.slicer_kickback`` for PRBS data.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Time constant (ns)
     - Settling to 0.5 mV (ns)
     - Word clocks
     - Kickback at the next decision (mV)
   * - typical
     - 3.34
     - 24.2
     - 4
     - 0.78
   * - slow
     - 4.16
     - 30.9
     - 5
     - 0.55

The slow figures were run under the slow corner's signoff header outside signoff. The fast corner was not run.
