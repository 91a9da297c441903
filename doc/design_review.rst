Design review
=============

The plan was reviewed against the specification before any circuit was drawn, by reading it and working concrete cases through it. Findings 1 to 9 came from that review and are fixed in the plan. Findings 10 and 11 came from a second reading of the plan, also without simulation. Findings 12 to 15 came from runs of an earlier Python statement of the training on a synthetic typical data set (``tests/cases/model_typical.json``), not on block simulations; that statement has since been replaced by the logic. Finding 16 came from the ``lane`` bench at the slow corner. Findings 17 to 19 came from a reading of the changed plan, and findings 20 to 22 from a review of the first lane (its netlists, benches, model, tests and a clean-clone CI run). Each row names the test or run that covers it, or says plainly that the test is not built yet.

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
     - The logic bench judges each slicer's trained threshold against the model's eye centre; ``make seeds`` runs threshold training over 200 model seeds (``doc/threshold_seeds.rst``). The slicer mismatch bench is not built yet.
   * - 5
     - The read high level sits at the top tap, so a slicer with negative offset pins the upper track at code 63 with no flag.
     - high
     - Track the inner levels, 8 to 12 codes inside the rails, with a flag for a track that ends within two codes of a ladder end.
     - Logic-bench case with slicer offsets of -30 and +20 mV on the model.
   * - 6
     - Threshold training needed about 1100 clocks with 25 % flipped decisions against a 550-clock time-out.
     - high
     - Presets at top and bottom, the counter alternating between taps every clock, windows of 128 updates, time-outs twice the flipped length.
     - The ``model`` bench prints each step's word clocks at every corner; the logic bench prints the clean and the flipped cold training (rows cold_training and flipped_decisions).
   * - 7
     - With 25 % flipped decisions ZQ wanders about 1.2 codes, so reversal counting stops short and a wrapping counter jumps from 31 to 0.
     - medium
     - Fixed window of 32 updates after the first reversal, saturating counter.
     - Logic-bench case with 25 % of decisions flipped (one seed, codes within one code of the model's nearest). In the behavioural bench of ``tb/unit`` 3 of 20 seeds ended two codes from the clean result, so the ten-seed rule is not met yet (see finding 12).
   * - 8
     - A tap allowed a 38 ns time constant needs about 39 clocks to settle after idle, against 16 planned.
     - medium
     - Tap time constant under 5 ns at slow, and the Vref and termination bench starts from the idle state.
     - The Vref and termination bench from idle runs inside every ``model`` and ``lane`` build and prints each settling time; at slow the slowest tap takes 29 ns, a wait of 5 word clocks (row idle_exit).
   * - 9
     - A self-seeding checker fed all zeros locks and reads a dead lane as error-free.
     - medium
     - The checker refuses the all-zero state, rdfifo marks valid words, and the lane compares against the sent sequence.
     - ``test_stuck_output_counts_errors`` in ``tests/test_measure.py`` on the lane comparison, and the logic bench's dead-lane case.
   * - 10
     - PRBS7 read as 8-bit words gives no word boundary, because 8 x 16 = 1 (mod 127). A stream one bit off equals an aligned stream 16 words later, so a self-seeding checker passes a misaligned word.
     - high
     - Word alignment on a repeating marker word from the DRAM before PRBS resumes, and a word counts as error-free only if it equals the word sent, boundary included.
     - Logic-bench cases over all eight word slips, each word read equal to the word sent.
   * - 11
     - Idle exit restarts div2 in an arbitrary phase, so the nibble boundary can move by 2 bits while the held word slip stays, and the self-seeding checker does not notice.
     - high
     - Repeat the marker-word alignment in every idle exit before words are marked valid, and count its clocks in idle_exit.
     - Logic-bench case of idle exit with div2 restarted in either phase, and the ``model`` bench's idle exit at every corner.
   * - 12
     - With 25 % of decisions flipped, a flip makes an early false reversal, so the 32-update ZQ window still holds part of the walk. Over 200 seeds only 28 % land within one code of the clean result when the flip code is 5 (reset at 16), and 14 % at 28.
     - medium
     - The logic skips 16 updates after the first reversal before its 32-update window. A false reversal far from reset still leaves the code up to 4 codes short in the behavioural bench of ``tb/unit``, so the fix is partial.
     - Logic-bench flipped case at one seed. A many-seed case with the target far from reset is not built yet.
   * - 13
     - The same early reversal biases the threshold tracks when decisions are flipped: the lower level came out 2.6 codes low on average from a preset of 0.
     - medium
     - Each threshold track skips 48 updates after its preset before averaging.
     - The logic bench's flipped case judges both thresholds against the eye centre, not only the training time.
   * - 14
     - The averaging share of the threshold budget is 3 mV, but the midpoint spread over 200 seeds was 1.55 mV (4.6 mV at 3 sigma) with 128-update windows.
     - medium
     - Windows of 384 updates. Over 200 model seeds the midpoint still spreads more than 3 mV at 3 sigma, because each phase of the neighbours' PRBS gives its own conditioned levels; open, and on the pending list.
     - ``make seeds`` (``doc/threshold_seeds.rst``). The slicer mismatch bench is not built yet.
   * - 15
     - The threshold step takes about 857 clocks, not 600, because in about a third of the words the scheduled slicer has no qualifying bit and the counter waits.
     - low
     - Accepted. With 384-update windows the step takes about 1800 clocks and cold training about 3300 to 3650 of 8192; the time-out is twice the measured length.
     - Clock counts printed by the training reference and the ``model`` bench.
   * - 16
     - At slow the strobe step is about 25 ps, so the coarse pass (every fourth setting, about 100 ps) can step over a fail region that the model, with no added noise, shows only 25 to 50 ps wide. The ``lane`` bench at slow then found no window after the coarse pass and raised the dqs flag.
     - high
     - The sweep keeps a checker freewheeling across each setting change, and a one-bit step of the sampled bit between passing settings of one coarse value is a boundary.
     - ``model`` bench at slow: no flag, setting 39 (row training_clean at every corner).
   * - 17
     - A coarse code change can add or drop a strobe edge. At slow the step from coarse 0 to 1 lands near the eye centre, both settings pass with PRBS phases two bits apart, and a rule that reads any phase change as a boundary puts a boundary in the eye.
     - high
     - Only a one-bit step in the sweep's direction between passing settings of the same coarse value is a boundary. The coarse pass includes fine code 31 of each coarse value, the coarse code changes only with the slicer and div2 clocks gated, and div2 and the FIFO are reset after it.
     - Logic-bench case with a two-bit slip injected at a coarse step (window and setting unchanged). The delay-line deck counts edges in and out across every coarse step of a running strobe, but not yet with the clocks gated as the logic gates them.
   * - 18
     - A slip search that tries one slip at a time needs 3 to 5 clocks a try, so slip 7 takes 24 to 40 clocks and idle exit 45 to 60.
     - high
     - The slip comes from the position of the one in the first marker word and is confirmed on the next.
     - Logic-bench cases over all eight slips; alignment takes 20 to 31 clocks on the model, against a budget of 20 and a time-out of 64.
   * - 19
     - Nothing tells the DRAM when to send the marker, and idle is internal, so the DRAM cannot know to repeat it.
     - high
     - The logic raises a marker request (a pattern read); the bench DRAM sends 0x01 while it is high and restarts PRBS7 from a fixed seed when it falls.
     - Logic-bench cold training and idle exit with the DRAM driven only by the request.
   * - 20
     - The slow lane ran on a failed training. The sweep raised no window, the setting stayed where the coarse pass left it, and the lane bench went on, so the slow lane's errors, eye and training clocks all came from a flagged run.
     - high
     - A training that raises any flag stops the ``lane`` bench with a non-zero exit before the transistor run, so that corner's lane rows fail. Row training_clean holds the flags at zero at every corner.
     - ``model`` and ``lane`` benches print ``training_flags`` at every corner.
   * - 21
     - The bit comparison searched all 127 alignments of the periodic PRBS7. Every second or fourth bit of PRBS7 is PRBS7 again, so a decimated stream counted error-free.
     - high
     - The alignment is searched only over the latency the lane can have (at most 16 offsets).
     - Decimated, double-rate and shifted streams in ``tests/test_measure.py``.
   * - 22
     - One CI run took 49 minutes on 8 cores and 204 CPU minutes, about 105 minutes on 2 cores before the logic, the mismatch bench and layout were added. The read deck cost 8.7 CPU s a bit, its tap decoders 23 % of it, and the delay-line table ran nine times.
     - high
     - The tap decode moved into the logic, the lane decks use trapezoidal integration with KLU, the delay line is measured in one transient, and independent block simulations and the two lane decks run side by side.
     - ``doc/accuracy.rst`` (every decision, sampling instants within 7.4 ps, slicer input within 1.2 mV of a reference run at typical) and the CI time in the README. The per-bench CPU plan is not met yet (pending).
