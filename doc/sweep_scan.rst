Strobe sweep over strobe-path shifts
====================================

The strobe sweep looks for a run of passing settings with a boundary at each end, where a boundary is a failing setting or a one-bit step of the sampled bit. A boundary counts only between two settings of the same coarse value. The first setting of a coarse value samples earlier than the last setting of the value before (by 52 to 86 ps over both slicers and the three coarse steps in the typical and fast model parameters), so when a bit crossing lies near a coarse change, the first setting of the new value can fall into the crossing while the last one of the old value has already passed it. Read as a boundary, that failure gives a window of a few settings far from the eye centre. Where the crossings land against the coarse changes follows the delay of the whole strobe path, so we move every sampling instant of both slicers by one shift and run the sweep at each shift. Every figure on this page is a model figure.

What was run
------------

``make sweep-scan`` runs ``python -m birefdq.sweep_scan --jobs 2 --rtl rtl --folder runs/sweep_scan``. At each corner and each of 85 shifts from -420 to +420 ps in 10 ps steps, the logic (``dq_logic``) runs the strobe sweep alone in Icarus under the logic testbench, on the link model with the shift applied and no noise. A negative shift is an earlier strobe path. The ZQ codes are the model's nearest to a 40 ohm pull-down and a 60 ohm termination, because the read lane's levels do not depend on them. Two runs go at once, each on one thread, and the two corners took 330 s of wall time and about 11 CPU minutes.

The fast parameters are ``tb/logic/model_fast.json`` from ``make model-params`` at the fast corner, as in commit f79c5fb. The typical parameters are ``tb/logic/model_typical.json`` as committed at 8997577, and a second scan at typical on the file of commit f79c5fb, whose ZQ pull-up tables alone differ, gave the same figures under both rules. The rule as it stands ran on the logic of commit bbeae0b. The old rule, under which any failing setting was a boundary, ran with the same target and ``RTL_DIR`` pointing to a copy of ``rtl`` with ``seq.sv`` from commit 8997577, which differs from bbeae0b in that file only.

Each run is judged as the logic bench judges its sweep cases (see the case table of the logic testbench). A run that raises ``dqs:no_window`` is counted as such. Otherwise each end of the window register must be bounded inside the edge's own coarse value, and an end whose outer neighbour lies in another coarse value is counted as bounded by a coarse change. Any other miss is counted apart, and there were none.

Results
-------

.. list-table::
   :header-rows: 1
   :widths: 28 14 20 20 18

   * - Rule and corner
     - Shifts
     - Bounded inside a coarse value
     - Bounded by a coarse change
     - ``dqs:no_window``
   * - bbeae0b, typical
     - 85
     - 85
     - 0
     - 0
   * - bbeae0b, fast
     - 85
     - 72
     - 0
     - 13
   * - 8997577, typical
     - 85
     - 71
     - 14
     - 0
   * - 8997577, fast
     - 85
     - 57
     - 24
     - 4

Under the old rule, typical took windows bounded by a coarse change at shifts of -380 to -320 and +330 to +390 ps, and fast at -420 to -360, -190 to -130, -70 to -20, +350, +360, +410 and +420 ps. Those windows were 1 to 6 settings wide, and the worse slicer sampled 337 to 385 ps from the eye centre at the sweep's setting. At -40 ps on the fast parameters the old rule ended on window 30 to 31 with slicer_r at -299 ps and slicer_f at -355 ps, and the new rule ends on window 34 to 101, setting 68, at +25 and -17 ps.

Every window taken under the new rule is 45 to 53 settings wide at typical and 59 to 69 at fast, and the worse slicer samples at most 88 ps (typical) and 68 ps (fast) from the eye centre at the sweep's setting, before the re-centre step. The sweep step took 580 to 1047 word clocks at typical and 684 to 1177 at fast, within its time-out of 2628.

At fast the delay line spans 1396 ps from setting 0 to 127 (1.7 UI), against 1861 ps at typical. At shifts of -420 to -380 and +350 to +420 ps only one crossing lies inside that span and can bound a window, so the eye before it starts at setting 0 and the one after it runs past setting 127, and the new rule raises ``dqs:no_window``. Nine of these thirteen shifts ended on a window bounded by a coarse change under the old rule, and the other four raised the flag under both rules.
