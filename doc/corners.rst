Crossed corners
===============

The locked corners move process, supply and temperature together: slow is ss at 1.14 V and 105 C, fast is ff at 1.26 V and -40 C. A block can also fail where they part, for example slow devices at -40 C, fast devices at 105 C on a low supply, or VDD and VDDQ at opposite ends of their 5 % band, where the core drives gates of devices that sit on VDDQ. We run the short block benches once at such crossings before the corners are taken as closed. The runs are outside CI, and each one that misses becomes a row of the project's own configuration or an item on the pending list.

Corners
-------

The crossed corners are in ``bench/crossed.toml``, a configuration of kind models with the same benches, cells and commands as ``signoff/birefdq.toml`` (``zq``, ``dqs_delay`` and ``model``), and one bench of its own (``tap_tail``, see Held taps at fast_hot_low) that ``make crossed`` does not run. It includes no limits file, so it holds no row and ``signoff run`` never sees it. Every corner lies inside the specification's range (VDD and VDDQ 1.2 V +-5 %, -40 to 105 C).

.. list-table::
   :header-rows: 1
   :widths: 22 12 16 10 10 10

   * - Corner
     - MOS
     - res, cap, hbt
     - VDD (V)
     - VDDQ (V)
     - Temperature (C)
   * - slow_cold
     - ss
     - wcs
     - 1.14
     - 1.14
     - -40
   * - fast_hot_low
     - ff
     - bcs
     - 1.14
     - 1.14
     - 105
   * - vdd_low_vddq_high
     - tt
     - typical
     - 1.14
     - 1.26
     - 27
   * - vdd_high_vddq_low
     - tt
     - typical
     - 1.26
     - 1.14
     - 27
   * - ss_res_bcs
     - ss
     - bcs
     - 1.14
     - 1.14
     - 105
   * - ff_res_wcs
     - ff
     - wcs
     - 1.26
     - 1.26
     - -40

Running them
------------

``make crossed`` runs ``signoff sim bench/crossed.toml BENCH --corner CORNER --out build/signoff/crossed_BENCH_CORNER`` for each bench and corner, one at a time and with ``BIREFDQ_WORKERS=1``, so only one ngspice process runs at once. A failed run does not stop the ones after it. Each folder keeps what signoff sim printed (``sim.log``), its exit status (``status``) and the user and system seconds of the whole run (``cpu``), beside the bench's own ``spec/BENCH/CORNER/command.log``. ``CROSSED_BENCHES`` and ``CROSSED_CORNERS`` narrow a run, for example ``make crossed CROSSED_BENCHES=zq``.

The target ends with ``python -m birefdq.corners``, which prints the table below and exits non-zero if any run failed or any figure missed. It judges every binding row of the locked limits on these three benches at every crossed corner, including the rows that the specification sets at one locked corner only (the delay step at slow and the range at fast). Stretch rows are printed by the benches but not judged. The ZQ codes must also keep three codes to spare at each end of the 5-bit trim, the margin that the driver's trim range was reviewed with. A figure that was not printed, was printed twice or is not a number fails the run.

.. list-table::
   :header-rows: 1
   :widths: 20 40 20

   * - Bench
     - Figure
     - Limit
   * - zq
     - pullup_ohm, pulldown_ohm
     - 36 to 44
   * - zq
     - termination_ohm
     - 54 to 66
   * - zq
     - pd_code, pu_code
     - 3 to 28
   * - dqs_delay
     - step_max_ps
     - at most 30
   * - dqs_delay
     - range_ps
     - at least 330
   * - dqs_delay
     - reversals
     - 0
   * - model
     - cold_training_wclk
     - at most 8192
   * - model
     - training_flags
     - 0
   * - model
     - idle_exit_wclk
     - at most 128

The whole target takes about 2 hours on one core. In the baseline a zq run took 85 to 112 s of wall time, a dqs_delay run 333 to 371 CPU s and a model run 639 to 753 CPU s, user plus system time of the whole run.

Baseline
--------

The first ``make crossed`` ran on 2026-12-20 on the circuits of commit c5a0826, before any repair for the crossed corners. The tree was being changed by other work during the afternoon, so the dqs_delay and model runs were made in an exported copy of that commit with ``bench/crossed.toml``, ``birefdq/corners.py`` and the Makefile's ``crossed`` target added, and the zq runs in the working tree at a time when its ZQ cells, the driver cells, ``bench/zq_decisions.sp`` and ``birefdq/driver.py`` were still those of c5a0826 (the netlists kept in each run folder were compared with the commit's). The zq runs came from a first version of the target that did not time whole runs, and their ngspice processes took 80 to 106 CPU s a corner. Each run had one ngspice process, with other simulations sharing the machine.

The zq and dqs_delay figures are schematic (transistor netlists, no layout). The model bench's training and idle-exit figures are model figures, from the logic on the link model built from schematic block benches at the same corner.

From ``make crossed`` as described above, all 18 runs:

.. list-table::
   :header-rows: 1
   :widths: 20 12 52 16

   * - Corner
     - Bench
     - Figures
     - Verdict
   * - slow_cold
     - zq
     - pull-up 39.9, pull-down 39.9, termination 59.8 ohm, codes pd 23, pu 8
     - pass
   * - fast_hot_low
     - zq
     - pull-up 40.2, pull-down 40.2, termination 60.3 ohm, codes pd 12, pu 23
     - pass
   * - vdd_low_vddq_high
     - zq
     - pull-up 40.9, pull-down 42.7, termination 61.4 ohm, codes pd 12, pu 20
     - pass
   * - vdd_high_vddq_low
     - zq
     - pull-up 41.3, pull-down 38.2, termination 62.0 ohm, codes pd 15, pu 18
     - pass
   * - ss_res_bcs
     - zq
     - pull-up 39.5, pull-down 39.9, termination 59.3 ohm, codes pd 19, pu 13
     - pass
   * - ff_res_wcs
     - zq
     - pull-up 41.1, pull-down 40.4, termination 61.6 ohm, codes pd 12, pu 21
     - pass
   * - slow_cold
     - dqs_delay
     - step 22.5 ps, range 667 ps, reversals 0, shortest path 1100 ps
     - pass
   * - fast_hot_low
     - dqs_delay
     - step 22.8 ps, range 537 ps, reversals 0, shortest path 726 ps
     - pass
   * - vdd_low_vddq_high
     - dqs_delay
     - step 20.2 ps, range 603 ps, reversals 0, shortest path 884 ps
     - pass
   * - vdd_high_vddq_low
     - dqs_delay
     - step 18.1 ps, range 511 ps, reversals 0, shortest path 728 ps
     - pass
   * - ss_res_bcs
     - dqs_delay
     - step 26.4 ps, range 731 ps, reversals 0, shortest path 1134 ps
     - pass
   * - ff_res_wcs
     - dqs_delay
     - step 16.6 ps, range 424 ps, reversals 0, shortest path 586 ps
     - pass
   * - slow_cold
     - model
     - cold training 3400, idle exit 24 word clocks, flags 0, settling wait 8, codes pd/pu/tap_r/tap_f/setting 23/8/34/34/45
     - pass
   * - fast_hot_low
     - model
     - cold training 3224, idle exit 26 word clocks, flags 0, settling wait 5, codes pd/pu/tap_r/tap_f/setting 12/23/34/34/28
     - pass
   * - vdd_low_vddq_high
     - model
     - cold training 3367, idle exit 20 word clocks, flags 0, settling wait 4, codes pd/pu/tap_r/tap_f/setting 12/20/34/34/66
     - pass
   * - vdd_high_vddq_low
     - model
     - cold training 3192, idle exit 25 word clocks, flags 0, settling wait 4, codes pd/pu/tap_r/tap_f/setting 15/18/33/34/29
     - pass
   * - ss_res_bcs
     - model
     - cold training 3278, idle exit 25 word clocks, flags 0, settling wait 4, codes pd/pu/tap_r/tap_f/setting 19/13/34/34/39
     - pass
   * - ff_res_wcs
     - model
     - cold training 3489, idle exit 20 word clocks, flags 0, settling wait 4, codes pd/pu/tap_r/tap_f/setting 12/21/33/33/50
     - pass

Every run finished and every figure holds its row, so no crossed corner needs a row in the project's configuration yet. Some figures moved further than at the locked corners, and we keep them in view for the runs after the repairs.

Pull-down at split supplies
   With VDD and VDDQ apart the trained pull-down lands 2.7 ohm above its 40 ohm target (VDD 1.14 V, VDDQ 1.26 V) and 1.8 ohm below it (VDD 1.26 V, VDDQ 1.14 V), against 39.5 to 40.4 ohm at the other crossed corners. The ZQ bench of c5a0826 drives the replica's code inputs and the pull-up select at VDDQ, while the impedance bench and the lane drive the driver's codes at VDD, as the logic does. The replica's code switches then see more gate drive than the driver's when VDDQ is the higher supply, and less when it is the lower, which matches both signs. At vdd_low_vddq_high the comparator input crosses zero between codes 12 and 13 (+2.9 mV and -4.6 mV), so the replica is trained to within a code, yet the driver measures 42.7 ohm at code 12. This explanation was not checked by a run with the codes at VDD.

Idle settling at slow_cold
   The settling wait taken from the Vref and termination bench is 8 word clocks at slow_cold, against 4 to 5 at the other crossed corners. The idle exit still takes only 24 word clocks.

Idle current at fast_hot_low
   The idle current of the read and strobe paths is 1.89 uA at fast_hot_low, against 0.056 uA at the locked fast corner in the CI run of commit 2d85a17. It is recorded, not bounded.

Delay line and the passive corners
   The delay line's step and range follow the MOS corner and supply alone. ss_res_bcs gives the same 26.4 ps step as the locked slow corner and ff_res_wcs the same 424 ps range as the locked fast corner (CI run of commit 2d85a17), because the line is loaded by MOS gates, not by kit capacitors.

After the repairs
-----------------

The target ran again on the same day on the repaired circuits (the wider ZQ trims with codes at VDD, the rebuilt strobe path with its gate and synchronised div2 release, the current-source slicer, and the ladder at the kit's minimum length), with three streams of ``make crossed`` side by side, two corners each, one simulation process a stream. The figures are of the same kinds as in the baseline (zq and dqs_delay schematic, model figures from the logic on the model built from schematic block benches).

.. list-table::
   :header-rows: 1
   :widths: 20 12 52 16

   * - Corner
     - Bench
     - Figures
     - Verdict
   * - slow_cold
     - zq
     - pull-up 39.3, pull-down 39.8, termination 59.0 ohm, codes pd 21, pu 9
     - pass
   * - fast_hot_low
     - zq
     - pull-up 40.3, pull-down 40.4, termination 60.5 ohm, codes pd 10, pu 23
     - pass
   * - vdd_low_vddq_high
     - zq
     - pull-up 40.5, pull-down 40.2, termination 60.8 ohm, codes pd 14, pu 20
     - pass
   * - vdd_high_vddq_low
     - zq
     - pull-up 40.2, pull-down 40.2, termination 60.2 ohm, codes pd 11, pu 17
     - pass
   * - ss_res_bcs
     - zq
     - pull-up 41.2, pull-down 40.7, termination 61.9 ohm, codes pd 15, pu 17
     - pass
   * - ff_res_wcs
     - zq
     - pull-up 40.3, pull-down 40.1, termination 60.5 ohm, codes pd 11, pu 21
     - pass
   * - slow_cold
     - dqs_delay
     - step 21.3 ps, range 584 ps, reversals 0, path from the pads 883 ps
     - pass
   * - fast_hot_low
     - dqs_delay
     - step 18.0 ps, range 491 ps, reversals 0, path from the pads 616 ps
     - pass
   * - vdd_low_vddq_high
     - dqs_delay
     - step 19.6 ps, range 529 ps, reversals 0, path from the pads 724 ps
     - pass
   * - vdd_high_vddq_low
     - dqs_delay
     - step 16.7 ps, range 455 ps, reversals 0, path from the pads 610 ps
     - pass
   * - ss_res_bcs
     - dqs_delay
     - step 23.6 ps, range 640 ps, reversals 0, path from the pads 926 ps
     - pass
   * - ff_res_wcs
     - dqs_delay
     - step 14.1 ps, range 380 ps, reversals 0, path from the pads 485 ps
     - pass
   * - slow_cold
     - model
     - the bench stopped in its block measurements: the slicer offset walk raised at its lowest common mode
     - fail
   * - fast_hot_low
     - model
     - cold training 3315, idle exit 26 word clocks, flags 0, settling wait 5, codes 10/23/35/35/36, idle current 2.4 uA
     - pass
   * - vdd_low_vddq_high
     - model
     - cold training 3152, idle exit 25 word clocks, flags 0, settling wait 4, codes 14/20/35/35/25, idle current 1.3 uA
     - pass
   * - vdd_high_vddq_low
     - model
     - cold training 3287, idle exit 25 word clocks, flags 0, settling wait 4, codes 11/17/35/35/38, idle current 28.2 uA
     - pass
   * - ss_res_bcs
     - model
     - cold training 3345, idle exit 25 word clocks, flags 0, settling wait 4, codes 15/17/35/35/52, idle current 0.14 uA
     - pass
   * - ff_res_wcs
     - model
     - cold training 3546, idle exit 20 word clocks, flags 0, settling wait 4, codes 11/21/35/35/59, idle current 25.9 uA
     - pass

A slicer with its input pair at 0.3 um and its clock switch above the tail mirror was then tried. The model bench passed with it at slow_cold alone (``make crossed CROSSED_BENCHES=model CROSSED_CORNERS=slow_cold``, 522 CPU s): cold training 3433, idle exit 29 word clocks, settling wait 8, flags 0, codes 21/10/36/36/60, idle current 0.0044 uA. It was withdrawn after a clean-clone CI run of it failed at the locked corners (see Slicer at slow_cold below), and the 0.4 um pair of the last section took its place.

Codes are pd/pu/tap_r/tap_f/setting. The split-supply pull-down error of the baseline is gone, because every ZQ deck now drives the codes at VDD, and the ZQ trims keep at least five codes to spare everywhere.

Slicer at slow_cold
   The model bench fails at slow_cold. Its offset walk measures both slicers at 0.46, 0.70 and 0.92 of VDDQ, and at 0.46 VDDQ (0.52 V) slicer_r decided a 1 at +18 mV and then held it through every anchor at -27 mV. The tail node already sits at about 0 V there, so the tail has nothing left to give, and the limit is the input pair's threshold: the kit's NMOS threshold falls with length up to about 0.4 um, and at 0.5 V of gate drive on slow devices at -40 C a 3u x 0.3u device carries 19.9 uA against 2.5 uA at 0.13u (a DC sweep under the slow_cold header). The switch-tail slicer of the baseline had only passed because that bench measured the offset at 0.7 VDDQ alone. A pair of 8u x 0.3u with the clock switch above the tail mirror resolved at every crossed corner in development offset walks (bow at most 0.99 mV) and passed the model bench at slow_cold, but it made the slicer about 40 ps faster, and in the CI run of it the fast corner's strobe sweep took a three-setting window at the end of coarse value 0 and two mismatch samples stopped on an anchor check. It was withdrawn, and the anchor stops turned out to come from trips more than 19 mV below the tap at 1.1 V (Anchors above the trip at the top common mode, in the design failures).

Idle current
   The idle current taken from the Vref and termination bench rose to 26 to 28 uA at ff_res_wcs and vdd_high_vddq_low and at the locked fast corner. It was not a path in the circuit. The idle deck's operating point had left one of deser24's holding latches on its balance point (q3 at 0.60 V, whose inverter drew the 26 uA), and it held slicer_f's output latch against the 1 that slicer_f keeps deciding under its parked clock. With the 0.3 um slicer that was tried, slicer_f's StrongARM found another balance point at slow (29 uA). The deck now starts every latch that holds through idle in a consistent state, and reads 0.036, 0.138 and 0.095 uA at typical, slow and fast in the CI run of 5f6f373.


Slicer with the 0.4 um pair
---------------------------

The slicer's input pair is now 12u x 0.4u with the clock switch above the tail mirror, its tap and bank NMOS switches are 0.3 um long, and its reference capacitor is split 70/30 between VDDQ and VSS. On this cell the model bench passes at slow_cold (``BIREFDQ_WORKERS=2 signoff sim bench/crossed.toml model --corner slow_cold``, schematic block benches, model training): cold training 4203, idle exit 26 word clocks, settling wait 5, flags 0, codes 21/11/36/35/60, idle current 0.0044 uA. The slowest tap (code 15) settles with a 4.65 ns time constant there, against 8.8 ns with 0.13 um switches. The other crossed corners were not run again.

The case is now held in CI by the project row slicer_resolve, at every locked corner and at both ends of the temperature range, so ss at 1.14 V and -40 C is among its runs. Its bench puts both slicers on one ladder tap, next to 0.5 V or VDDQ less 0.1 V, clocked by clkbuf from a 600 MHz strobe and loaded by div2 and deser24. For each slicer in turn it bisects the trip in a single transient from the sign of the latch nodes just before the clock falls, then holds din 1 mV below and 1 mV above the bracket for a whole clock-high phase. Each of these tests follows an anchor 16 mV below the tap. A test counts as resolved when out_d and out_r are VDD/2 apart in the right direction before the slicer's clock falls and the output latch then holds the right bit. The row allows no unresolved test. The bench also prints the reference just ahead of the slicer's next decision after a 1 less after a 0 (kickback_mv), which is the part of the kickback that training cannot take out.

From ``signoff sim signoff/birefdq.toml slicer_resolve --corner CORNER`` (schematic, nominal devices):

.. list-table::
   :header-rows: 1
   :widths: 24 14 22 22 18

   * - Corner
     - Unresolved
     - Slowest resolve (ps after the clock rises)
     - Smallest margin to the clock's fall (ps)
     - Kickback (mV)
   * - typical, -40 C
     - 0
     - 419
     - 407
     - 0.25
   * - typical, 105 C
     - 0
     - 446
     - 381
     - 0.22
   * - slow, -40 C
     - 0
     - 619
     - 215
     - 0.29
   * - slow, 105 C
     - 0
     - 595
     - 237
     - 0.26
   * - fast, -40 C
     - 0
     - 317
     - 513
     - 0.12
   * - fast, 105 C
     - 0
     - 379
     - 450
     - 0.17

The slowest decision is always at the lower tap. On a copy of the tree with the 12u x 0.13u pair and the clock switch under the mirror put back, the same bench at slow and -40 C counts 4 unresolved tests, so the row fails: at the lower tap neither slicer's latch nodes came VDD/2 apart within the clock-high phase, and slicer_f's output latch held a 1 through both tests.

Read front end at the crossed corners
-------------------------------------

``make crossed`` ran again on the circuits of commit edbc902 (the 0.4 um slicer with its split reference capacitor, the pads' ESD and rx_clamp, the strobe's duty-cycle repair, the model at din with the slicers' kick), in three streams of two corners each at nice 19 beside two CI runs. Figures are as in the sections above (zq and dqs_delay schematic, model figures from the logic on the model built from schematic block benches). The verdict is the run's own exit status; a failed run prints what it measured before it stopped.

.. list-table::
   :header-rows: 1
   :widths: 20 12 52 16

   * - Corner
     - Bench
     - Figures
     - Verdict
   * - slow_cold
     - zq
     - pull-up 40.5, pull-down 39.8, termination 60.8 ohm, codes pd 21, pu 11, spare 10 / 11
     - pass
   * - slow_cold
     - dqs_delay
     - step 19.5, range 576, reversals 0, path from the pads 949 ps, spacing error 3.4 / 7.1 ps at settings 0 / 127
     - pass
   * - slow_cold
     - model
     - cold training 4177, idle exit 26 word clocks, flags 0, settling wait 5, codes 21/11/34/34/61, code-15 tap 4.65 ns, idle current 0.004 uA
     - run failed (1)
   * - fast_hot_low
     - zq
     - pull-up 40.3, pull-down 39.7, termination 60.5 ohm, codes pd 11, pu 23, spare 11 / 8
     - pass
   * - fast_hot_low
     - dqs_delay
     - step 16.7, range 478, reversals 0, path from the pads 657 ps, spacing error 1.6 / 1.1 ps at settings 0 / 127
     - pass
   * - fast_hot_low
     - model
     - cold training -, idle exit - word clocks, flags -, settling wait -, codes -/-/-/-/-, code-15 tap - ns, idle current - uA
     - run failed (1)
   * - vdd_low_vddq_high
     - zq
     - pull-up 39.7, pull-down 39.5, termination 59.6 ohm, codes pd 15, pu 19, spare 15 / 12
     - pass
   * - vdd_low_vddq_high
     - dqs_delay
     - step 17.7, range 524, reversals 0, path from the pads 778 ps, spacing error -33.3 / -30.9 ps at settings 0 / 127
     - pass
   * - vdd_low_vddq_high
     - model
     - cold training 3970, idle exit 26 word clocks, flags 0, settling wait 4, codes 15/19/34/34/27, code-15 tap 3.45 ns, idle current 0.077 uA
     - pass
   * - vdd_high_vddq_low
     - zq
     - pull-up 39.4, pull-down 39.4, termination 59.1 ohm, codes pd 12, pu 16, spare 12 / 15
     - pass
   * - vdd_high_vddq_low
     - dqs_delay
     - step 15.2, range 450, reversals 0, path from the pads 648 ps, spacing error 9.6 / 11.5 ps at settings 0 / 127
     - pass
   * - vdd_high_vddq_low
     - model
     - cold training 4196, idle exit 21 word clocks, flags 0, settling wait 4, codes 12/16/35/35/45, code-15 tap 3.27 ns, idle current 0.061 uA
     - pass
   * - ss_res_bcs
     - zq
     - pull-up 40.3, pull-down 40.0, termination 60.4 ohm, codes pd 16, pu 15, spare 15 / 15
     - pass
   * - ss_res_bcs
     - dqs_delay
     - step 21.6, range 638, reversals 0, path from the pads 995 ps, spacing error 1.8 / 6.8 ps at settings 0 / 127
     - pass
   * - ss_res_bcs
     - model
     - cold training 4171, idle exit 26 word clocks, flags 0, settling wait 4, codes 16/15/34/34/55, code-15 tap 3.61 ns, idle current 0.192 uA
     - pass
   * - ff_res_wcs
     - zq
     - pull-up 40.3, pull-down 39.2, termination 60.5 ohm, codes pd 12, pu 21, spare 12 / 10
     - pass
   * - ff_res_wcs
     - dqs_delay
     - step 12.9, range 376, reversals 0, path from the pads 521 ps, spacing error -2.2 / -1.0 ps at settings 0 / 127
     - pass
   * - ff_res_wcs
     - model
     - cold training 4455, idle exit 21 word clocks, flags 0, settling wait 4, codes 12/21/34/34/70, code-15 tap 3.49 ns, idle current 0.076 uA
     - pass

The model bench failed at slow_cold. Training, idle exit and the tap settling were done and printed (cold training 4177, idle exit 26, flags 0, the code-15 tap at 4.65 ns, under the plan's 5 ns), and the run then stopped in the strobe-jitter deck, whose operating point did not converge at ss and -40 C (gmin and source stepping failed, with a singular matrix inside deser24). That deck gained its VDDQ noise source, the slicers' vddq pin, the clamps and the pads' diodes in this change, and runs with loose tolerances (reltol 1e-2) for CPU time. The same deck with ``rshunt=1e12`` added converged and ran through at slow_cold in a trial outside the bench, and the deck now carries it (Repeat on the finished front end, below).

At vdd_low_vddq_high clk_r to clk_f comes out 33.3 and 30.9 ps short of 833 ps at settings 0 and 127, and at vdd_high_vddq_low 9.6 and 11.5 ps long, against at most 7 ps at the locked corners. dqs_rx runs on VDD while the strobe pads swing about VDDQ, so a split supply moves its input common mode against its switching threshold and skews rise against fall. The 10 ps budget of the plan holds at the locked corners only; the item is on the pending list.

The model bench also failed at fast_hot_low (ff, 1.14 V, 105 C), before training: the Vref and termination bench from idle found a held tap still moving by 0.138 mV in the last quarter of its run, and stops rather than report a settling time. Its cause is given in Held taps at fast_hot_low. The model bench passed at the other four crossed corners (``python -m birefdq.corners``: 16 of 18 runs pass).

Repeat on the finished front end
--------------------------------

``make crossed`` ran a third time on commit 99707c8, in three streams of two corners each beside the logic bench's parameter runs. Since edbc902 the strobe-jitter deck carries a 1 Tohm shunt on every node, the held-tap run of the Vref and termination bench is 200 ns long and judged against the operating point with the ladder on, the slicer walks centre din on each slicer's measured sampling instant, and the kick deck runs on the lane's own strobe path, ladder, channel and loads. All 18 runs passed (``python -m birefdq.corners``). Figures are as in the sections above (zq and dqs_delay schematic, model figures from the logic on the model built from schematic block benches).

.. list-table::
   :header-rows: 1
   :widths: 20 12 52 16

   * - Corner
     - Bench
     - Figures
     - Verdict
   * - slow_cold
     - zq
     - pull-up 40.5, pull-down 39.8, termination 60.8 ohm, codes pd 21, pu 11, spare 10 / 11
     - pass
   * - slow_cold
     - dqs_delay
     - step 19.5, range 576, reversals 0, path from the pads 949 ps, spacing error 3.4 / 7.1 ps at settings 0 / 127
     - pass
   * - slow_cold
     - model
     - cold training 4177, idle exit 26 word clocks, flags 0, settling wait 5, codes 21/11/35/35/61, code-15 tap 4.65 ns, idle current 0.004 uA
     - pass
   * - fast_hot_low
     - zq
     - pull-up 40.3, pull-down 39.7, termination 60.5 ohm, codes pd 11, pu 23, spare 11 / 8
     - pass
   * - fast_hot_low
     - dqs_delay
     - step 16.7, range 478, reversals 0, path from the pads 657 ps, spacing error 1.6 / 1.1 ps at settings 0 / 127
     - pass
   * - fast_hot_low
     - model
     - cold training 4172, idle exit 32 word clocks, flags 0, settling wait 16, codes 11/23/34/34/42, code-15 tap 9.75 ns, idle current 4.063 uA
     - pass
   * - vdd_low_vddq_high
     - zq
     - pull-up 39.7, pull-down 39.5, termination 59.6 ohm, codes pd 15, pu 19, spare 15 / 12
     - pass
   * - vdd_low_vddq_high
     - dqs_delay
     - step 17.7, range 524, reversals 0, path from the pads 778 ps, spacing error -33.3 / -30.9 ps at settings 0 / 127
     - pass
   * - vdd_low_vddq_high
     - model
     - cold training 3970, idle exit 26 word clocks, flags 0, settling wait 4, codes 15/19/34/34/27, code-15 tap 3.47 ns, idle current 0.077 uA
     - pass
   * - vdd_high_vddq_low
     - zq
     - pull-up 39.4, pull-down 39.4, termination 59.1 ohm, codes pd 12, pu 16, spare 12 / 15
     - pass
   * - vdd_high_vddq_low
     - dqs_delay
     - step 15.2, range 450, reversals 0, path from the pads 648 ps, spacing error 9.6 / 11.5 ps at settings 0 / 127
     - pass
   * - vdd_high_vddq_low
     - model
     - cold training 4196, idle exit 21 word clocks, flags 0, settling wait 4, codes 12/16/35/35/44, code-15 tap 3.28 ns, idle current 0.061 uA
     - pass
   * - ss_res_bcs
     - zq
     - pull-up 40.3, pull-down 40.0, termination 60.4 ohm, codes pd 16, pu 15, spare 15 / 15
     - pass
   * - ss_res_bcs
     - dqs_delay
     - step 21.6, range 638, reversals 0, path from the pads 995 ps, spacing error 1.8 / 6.8 ps at settings 0 / 127
     - pass
   * - ss_res_bcs
     - model
     - cold training 4171, idle exit 27 word clocks, flags 0, settling wait 6, codes 16/15/35/34/55, code-15 tap 3.75 ns, idle current 0.192 uA
     - pass
   * - ff_res_wcs
     - zq
     - pull-up 40.3, pull-down 39.2, termination 60.5 ohm, codes pd 12, pu 21, spare 12 / 10
     - pass
   * - ff_res_wcs
     - dqs_delay
     - step 12.9, range 376, reversals 0, path from the pads 521 ps, spacing error -2.2 / -1.0 ps at settings 0 / 127
     - pass
   * - ff_res_wcs
     - model
     - cold training 4455, idle exit 21 word clocks, flags 0, settling wait 4, codes 12/21/35/35/70, code-15 tap 3.49 ns, idle current 0.076 uA
     - pass

At slow_cold the model bench now runs through its jitter deck, with the same training as before (cold training 4177, flags 0, code-15 tap 4.65 ns). At fast_hot_low the held taps settle in 95 to 106 ns against the operating point, so the settling wait is 16 word clocks and the idle exit 32, against the 128 of the idle-exit row and the 64 of its stretch row. The time constant printed there (9.75 ns at code 15) is fitted to a 1/t tail and is no exponential's. The idle current at fast_hot_low is 4.06 uA, of which 1.52 uA is the pads' own leakage (ESD diodes, clamp and off slices). The strobe's clk_r to clk_f spacing at the split-supply corners is unchanged (pending strobe_duty_split).

Held taps at fast_hot_low
-------------------------

The tail that stopped the model bench at fast_hot_low comes from the slicers' tap mux, not from the ladder's enable, its decoupling or the reference capacitor. In idle the ladder is off, so every tap and every bank node of both slicers sits at 0 V. After the wake the bank that holds the code follows its tap, but the other seven bank nodes of each slicer float. They are charged only by the subthreshold current of their off NMOS switches (the eight tap switches and the bank switch), whose gates sit at 0 V with the bank node as their source. Every 35 mV that a bank node rises cuts that current by a factor of e, so the node climbs as the log of time and draws a current that falls as 1/t. The 14 floating nodes (about 90 fF each, from their current and slope) take it from the ladder, which pulls every tap down by about the same amount.

The tail is therefore not an exponential. Its error against the operating point with the ladder on, times the time since the wake, stays at 42 to 56 mV ns from 40 to 180 ns at fast_hot_low. Judged against its own 200 ns value it looks like a 45 ns exponential, and the bench's settling time comes out about 40 ns short. In a transient of 3 us at fast_hot_low (development header, codes 34 and 15) the reference was still 0.053 mV low at 1 us and 0.023 mV at 3 us, against 0.27 mV at 200 ns. At -40 C the off switches leak so little that the bank nodes hardly move, and at ss and 105 C the current is limited by the leakage for the first 100 ns or so, which keeps the tail smaller.

``signoff sim bench/crossed.toml tap_tail --corner CORNER`` measures it. The bench runs the held-tap deck of the Vref and termination bench (codes 34 and 15), the same deck with every deselected bank node preset to 0.6 V, and the operating point with the ladder on. The table gives the slower of the two references at each crossed corner (schematic, commit e28eb4a). Settling is to 0.5 mV.

.. list-table::
   :header-rows: 1
   :widths: 22 16 16 22 16

   * - Corner
     - Settling against the last sample (ns)
     - Settling against the operating point (ns)
     - Error times time at 40 / 180 ns (mV ns)
     - Preset banks, settling (ns)
   * - fast_hot_low
     - 59.8
     - 99.7
     - -45.7 / -55.9
     - 19.1
   * - ss_res_bcs
     - 24.3
     - 29.5
     - -17.1 / -33.3
     - 21.3
   * - vdd_low_vddq_high
     - 22.2
     - 22.8
     - -5.1 / -17.0
     - 22.0
   * - vdd_high_vddq_low
     - 20.9
     - 21.3
     - -4.0 / -13.1
     - 20.7
   * - ff_res_wcs
     - 22.2
     - 22.3
     - -0.3 / -1.2
     - 22.2
   * - slow_cold
     - 28.0
     - 28.0
     - -0.9 / 0.0
     - 28.0

With both slicers on code 15 at fast_hot_low the reference settles in 61.9 ns against its last sample and 106.4 ns against the operating point, which rounds up to 16 word clocks of settling wait. The model bench judged against the last sample when this was found, and took 10 clocks in its run at fast_hot_low on the circuits of commit 2f90168 (``signoff sim bench/crossed.toml model``, schematic), with cold training 4197, flags 0 and an idle exit of 26 word clocks. During the first reads after that shorter wait the taps would sit up to about 0.85 mV low, against the 1.5 mV that the threshold error budget gives ladder non-linearity and kickback. The bench now judges against the operating point and waits 16 clocks (idle exit 32, Repeat on the finished front end), well inside the 128 of the idle-exit row and the 64 of its stretch row. Threshold training starts microseconds after the ladder wakes, when the tail is below 0.05 mV, and a bank that training deselects is left at its tap voltage, where its off switches are at least 0.4 V below their source and draw only junction and gate current. The threshold in normal reads is therefore not affected.

We did not change the cell. Parking each deselected bank node on tap0 through an NMOS (0.5u x 0.13u, gate on bank_off) removes the tail, but the banks' charge then comes off the ladder at the wake and slows the code-15 tap at slow_cold (Design failures, Held taps still moving at fast_hot_low).
