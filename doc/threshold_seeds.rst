Threshold training over seeds
=============================

The threshold step trains each slicer's tap by sign-sign LMS on two tracks. Both taps are preset to code 63 for the upper track and to code 0 for the lower track. Each track skips 48 updates after its preset and then sums 384, and the stored tap is the midpoint of the two track means, rounded to a whole code. The threshold budget gives the averaged level estimates 3 mV at 3 sigma, and we check that share here over 200 seeds of the link model, with the logic (``dq_logic``) in Icarus under the cocotb testbench. Every figure on this page is a model figure.

What was run
------------

``make seeds`` runs ``python -m birefdq.seeds --runs 200 --jobs 4 MODEL_JSON`` on the logic bench's model parameters. For the figures below these were ``tests/cases/model_typical.json``, a synthetic typical set that was not built from block simulations. A cold training from reset at seed 1 gave the held codes (pd_code 17, pu_code 19, setting 61, slip 3). Each of the 200 runs loads these codes and runs the word alignment and the threshold step only, with seeds 2 to 201.

The seed drives everything the testbench draws: Gaussian noise of 2 mV rms on every slicer decision (the model's assumed noise), the phase in which div2 restarts, and the decisions of the lane before it settles. The DRAM's word boundary is the seed modulo 8. The neighbours' PRBS7 is not drawn, because both neighbours start at strobe edge 0. Its phase against the victim still changes from run to run, because it follows the word on which the DRAM restarts PRBS7 after the markers, and that word moves with the boundary and the div2 phase. Over the 200 runs it took 16 values, each shared by 9 to 16 runs. The runs went 4 at a time, each in its own folder under ``$SIGNOFF_DIR/seeds`` (``runs/seeds`` without it).

The logic keeps the track sums to itself, so the track means are rebuilt from the testbench's trace of the shared counter. The trace reads the counter on 30 of 32 word clocks, and an update on an unread clock is filled in from the one-code steps of the tap. We checked this in 9 development runs (seeds 2 to 10) of a copy of the testbench that read the counter on every clock and took the sums from the sequencer. The rebuilt midpoints were within 0.019 code of the sequencer's own (0.0074 code rms). In two of the 200 runs a midpoint within 0.04 code of a half code was rebuilt on the other side of it from the stored tap.

Results
-------

From ``make seeds`` on ``tests/cases/model_typical.json``, 200 runs. Standard deviations are taken over the runs, and millivolts are ladder voltages at the fractional code.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - slicer_r
     - slicer_f
   * - Midpoint, mean (code)
     - 34.739
     - 35.194
   * - Midpoint, standard deviation (code)
     - 0.101
     - 0.159
   * - Midpoint, mean (mV)
     - 850.5
     - 856.1
   * - Midpoint, standard deviation (mV)
     - 1.25
     - 1.97
   * - 3 sigma (mV), against a share of 3 mV
     - 3.76
     - 5.91
   * - 3 sigma with the neighbours' phase held, pooled over the 16 phases (mV)
     - 2.74
     - 3.00
   * - Worst run, midpoint less the mean (mV)
     - +3.58 (seed 198)
     - +4.82 (seed 188)
   * - Most common stored tap, and runs with another
     - 35, 3
     - 35, 6
   * - Upper and lower track means (code)
     - 49.54, 19.94
     - 50.20, 20.19
   * - Eye centre at the slicer's sampling instant (mV)
     - 857.96
     - 857.96
   * - Tap voltage plus offset less the eye centre at the stored tap, mean (mV)
     - -0.42
     - -6.86
   * - The same at the fractional midpoint, mean (mV)
     - -3.47
     - -4.83

The whole command took 2024 CPU seconds with the cold training, 9.2 CPU seconds per run on average, and 511 s of wall time.

Over all 200 runs the 3 mV share is missed at both slicers. Within each of the 16 neighbour phases the spread is 2.74 mV (slicer_r) and 3.00 mV (slicer_f) at 3 sigma, so the averaging of the noise meets the share, at slicer_f only just. The rest comes from the pattern. With the neighbours at one phase the conditioned levels form a fixed set, and the mean midpoint of slicer_f spans 0.51 code (6.3 mV) across the phases, which a longer window would not remove. Note also that the fractional midpoint sits 3.5 and 4.8 mV below the eye centre on average. The tracks converge to the medians of the conditioned levels, while the eye centre is the midpoint of their inner edges. Neither the phase spread nor this offset has a line in the threshold budget.
