Simulator accuracy
==================

The transistor lane and the block simulations behind the model are the most expensive runs of a CI pass. This page records how their simulator settings and bench structure were chosen, and what each choice was checked against. Every figure here is from the schematic (transistor netlists, no layout), run at the typical corner under the development header that ``birefdq.spice`` writes outside signoff (tt, 1.2 V, 27 C) unless it says slow. Nothing on this page was run at the fast corner.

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

Delay-line table in one transient
---------------------------------

The delay line's table (128 settings, both edges) is measured in one transient on a strobe that runs throughout, as the read strobe does in use. A control loop in the deck waits until the measured pulse of a setting has left dout, then steps the code pins 50 ps later, and measures the first pulse that begins at least 300 ps after the step. Pulses that are in flight during a step change delay, so they are never measured. A coarse step switches the tap mux, and a pulse still travelling in the coarse chain past the new tap would come out as a glitch, so at a coarse step the strobe is held after the pulse in progress, the line is left to drain for 3 ns, and the strobe starts again with one pulse ahead of the measured one. The strobe is held at the end too, until every pulse has left, so the edges counted at din and dout must agree, which catches any glitch or lost pulse.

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

Block build at typical
----------------------

``birefdq.blocks.block_measurements`` runs the independent block simulations side by side (three at a time unless ``BIREFDQ_WORKERS`` says otherwise), each in a run folder of its own. The ZQ pull-up sweep follows the pull-down training, so it runs after the others. The table gives each simulation's own CPU time from one development build at each corner (the slow one under the slow corner's signoff header, outside signoff). The "before" column is the first lane's build at typical, with the slicer's own tap decoder and one run per setting, aperture step and staircase. The model build also runs the channel's pulse responses (46 s at typical), which are not counted here.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Block simulation
     - Before, typical (s)
     - Now, typical (s)
     - Now, slow (s)
   * - delay-line table and strobe-path anchors
     - 575
     - 242 + 67
     - 246 + 63
   * - slicer aperture
     - 192
     - 57
     - 43
   * - slicer offset
     - 131
     - 28
     - 25
   * - ZQ pull-down and pull-up sweeps
     - 88
     - 42 + 43
     - 40 + 37
   * - slice impedance and ladder
     - 34 with the rest
     - 5 + 2
     - 4 + 2
   * - total
     - about 1020
     - 485
     - 461

The build at typical took 249 s of wall time for the simulations that run side by side, with two at a time. It stays above the 4 CPU minutes aimed at. Half of it is the delay-line table, whose cost is set by its 10 ps step over about 300 ns of strobing, and which cannot take a longer step without leaving the per-setting table (see above).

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
