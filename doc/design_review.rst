Design review
=============

The plan was reviewed against the specification before any circuit was drawn, by reading it and working concrete cases through it. Findings 1 to 9 came from that review and are fixed in the plan. Findings 10 and 11 came from a second reading of the plan, also without simulation. Findings 12 to 15 came from runs of the Python training reference on a synthetic typical data set (``tests/cases/model_typical.json``), not on block simulations. Finding 16 came from the ``lane`` bench at the slow corner. Each row names the test or run that covers it, or says plainly that the test is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - 450 ps of DQS range at fast forces steps of 31 to 38 ps at slow, because the slow-to-fast delay ratio is about 2.1 (2.6 with MIM loads).
     - high
     - Fine line of switched MOS-gate loads, about 360 ps at fast and 25 ps a step at slow, upper two bits thermometer-coded.
     - ``dqs_delay`` bench prints step, range and reversals at every corner (rows dqs_step at slow, dqs_range at fast).
   * - 2
     - A strobe path of about 500 ps at slow cuts the sweep window short, so the corners pick different bits and typical centres late.
     - high
     - Coarse stage of 0 to 3 fixed delays ahead of the fine line, a sweep of at least 1.4 ns, the first pass run with a fail at each end, word slip from alignment.
     - ``model`` and ``lane`` benches print the chosen phase less the eye centre and the bit chosen at every corner (``sweep_offset_ps``, ``sweep_bit_r``, ``sweep_bit_f``); ``dqs_delay`` prints the shortest path and each coarse overlap; ``tests/test_training.py`` sweep cases.
   * - 3
     - Strobe timing taken from the delay line alone leaves out dqs_rx, clkbuf and the slicer, so model codes sample 150 to 250 ps late on transistors.
     - high
     - A ``dqs_path`` measurement gives each slicer's sampling instant from the pad for every setting, and the model samples there.
     - ``lane`` prints ``sample_r_offset_ps`` and ``sample_f_offset_ps`` from the transistor waveform and ``model_sample_r_offset_ps`` and ``model_sample_f_offset_ps`` from the model, for the same setting.
   * - 4
     - A sign-sign track on a flat level sits in a k/k+1 cycle, so quantisation alone puts the threshold up to 11.2 mV off.
     - high
     - Fixed windows averaged in fractional codes, only the midpoint rounded, budget split 6.2/3/4/1.5 mV, training on the lane's own waveform.
     - Directed model case with targets at 62.18 and 4.02 codes in ``tests/test_training.py``. The slicer mismatch bench is not built yet.
   * - 5
     - The read high level sits at the top tap, so a slicer with negative offset pins the upper track at code 63 with no flag.
     - high
     - Track the inner levels, 8 to 12 codes inside the rails, with a flag for a track that ends within two codes of a ladder end.
     - Model case with a -30 mV slicer offset in ``tests/test_training.py``. The logic-bench case is not built yet.
   * - 6
     - Threshold training needed about 1100 clocks with 25 % flipped decisions against a 550-clock time-out.
     - high
     - Presets at top and bottom, the counter alternating between taps every clock, windows of 128 updates, time-outs twice the flipped length.
     - Training reference prints each step's clocks against its time-out. The logic bench is not built yet.
   * - 7
     - With 25 % flipped decisions ZQ wanders about 1.2 codes, so reversal counting stops short and a wrapping counter jumps from 31 to 0.
     - medium
     - Fixed window of 32 updates after the first reversal, saturating counter.
     - Ten-seed flipped ZQ case in ``tests/test_training.py``.
   * - 8
     - A tap allowed a 38 ns time constant needs about 39 clocks to settle after idle, against 16 planned.
     - medium
     - Tap time constant under 5 ns at slow, and the Vref and termination bench starts from the idle state.
     - Not built yet. The ladder settling measurement exists, the idle bench and the idle_exit row do not.
   * - 9
     - A self-seeding checker fed all zeros locks and reads a dead lane as error-free.
     - medium
     - The checker refuses the all-zero state, rdfifo marks valid words, and the lane compares against the sent sequence.
     - ``test_stuck_output_counts_errors`` in ``tests/test_measure.py`` on the lane comparison, and the stuck-input case in ``tests/test_training.py``. The logic-bench case is not built yet.
   * - 10
     - PRBS7 read as 8-bit words gives no word boundary, because 8 x 16 = 1 (mod 127). A stream one bit off equals an aligned stream 16 words later, so a self-seeding checker passes a misaligned word.
     - high
     - Word alignment on a repeating marker word from the DRAM before PRBS resumes, and a word counts as error-free only if it equals the word sent, boundary included.
     - Marker alignment in the training reference. The des48 slip and its logic-bench case are not built yet.
   * - 11
     - Idle exit restarts div2 in an arbitrary phase, so the nibble boundary can move by 2 bits while the held word slip stays, and the self-seeding checker does not notice.
     - high
     - Repeat the marker-word alignment in every idle exit before words are marked valid, and count its clocks in idle_exit.
     - Not built yet (idle exit, des48 and the logic bench come with the logic).
   * - 12
     - With 25 % of decisions flipped, a flip makes an early false reversal, so the 32-update ZQ window still holds part of the walk. Over 200 seeds only 28 % land within one code of the clean result when the flip code is 5 (reset at 16), and 14 % at 28.
     - medium
     - Not fixed yet. Skipping 16 updates after the first reversal before averaging brought 88 % of seeds within one code at flip code 5 in a model run. The reference still follows the plan as written.
     - Ten-seed flipped case in ``tests/test_training.py`` (near the reset code only). A case with the flip code far from reset is not built yet.
   * - 13
     - The same early reversal biases the threshold tracks when decisions are flipped: the lower level came out 2.6 codes low on average from a preset of 0.
     - medium
     - Not fixed yet. The same skip removes the bias in a model run (0.17 code). The flipped case is judged only on its training time.
     - Not built yet.
   * - 14
     - The averaging share of the threshold budget is 3 mV, but the midpoint spread over 200 seeds was 1.55 mV (4.6 mV at 3 sigma) with 128-update windows.
     - medium
     - Not fixed yet. Longer windows or a smaller spread are needed, or the budget must be re-split.
     - Not built yet (the slicer mismatch bench will judge the whole budget).
   * - 15
     - The threshold step takes about 857 clocks, not 600, because in about a third of the words the scheduled slicer has no qualifying bit and the counter waits.
     - low
     - Accepted. Cold training stays near 2400 of 8192 clocks, and the time-out was set from the measured length.
     - Clock counts printed by the training reference and the ``model`` bench.
   * - 16
     - At slow the strobe step is about 25 ps, so the coarse pass (every fourth setting, about 100 ps) can step over a fail region that the model, with no added noise, shows only 25 to 50 ps wide. The ``lane`` bench at slow then found no window after the coarse pass and raised the dqs flag.
     - high
     - Not fixed yet. A sampled bit that changes between two passing settings marks a boundary as surely as a failing setting does, so the sweep should also compare the checker's PRBS phase between settings. A finer coarse stride is the other choice, at twice the clocks.
     - ``lane`` and ``model`` benches at slow print ``flags`` and ``dqs_wclk``. A directed training case is not built yet.
