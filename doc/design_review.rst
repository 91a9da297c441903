Design review
=============

The plan was reviewed against the specification before any circuit was drawn, by reading it and working concrete cases through it. Findings 1 to 9 came from that review and are fixed in the plan. Findings 10 and 11 came from a second reading of the plan, also without simulation. Findings 12 to 15 came from runs of an earlier Python statement of the training on a synthetic typical data set (``tests/cases/model_typical.json``), not on block simulations; that statement has since been replaced by the logic. Finding 16 came from the ``lane`` bench at the slow corner. Findings 17 to 19 came from a reading of the changed plan, and findings 20 to 22 from a review of the first lane (its netlists, benches, model, tests and a clean-clone CI run). Findings 23 to 35 came from a second review of that lane, which ran single blocks at typical and tried 36 mutations of the model and measurement code; the runs that closed them are named in each row. Findings 37 to 40 came from a review of the corner work, which ran the closed-loop logic bench on cases it had not seen (other flip seeds, a ZQ resistor that opens part-way through a step, the strobe path shifted at the fast corner), read the RTL and timed an unplaced synthesis of the logic against the kit's slow Liberty. Findings 41 to 50 came from a second review of the corner work, which read every cell and deck, ran the slicer and the kit's devices at slow devices, -40 C and 1.14 V, read the lane waveforms of a CI run at all three corners and ran 38 mutations of the model and measurement code against the whole test suite; finding 51 came from the model runs that followed the secondary clamp. Each row names the test or run that covers it, or says plainly that the test is not built yet.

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
     - The logic bench judges each slicer's trained threshold against the model's eye centre; ``make seeds`` runs threshold training over 200 model seeds (``doc/threshold_seeds.rst``); the slicer mismatch bench (row slicer_threshold, 20 samples) trains on each sample's own read path and offsets and measures the threshold on transistors.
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
     - Fixed window after the first reversal, saturating counter. The window is now 128 updates with a vote of two (finding 39).
     - Logic-bench case with 25 % of decisions flipped; ``make zq-flips`` over flip seeds 1 to 100 (ZQ training with flipped decisions), none more than one code from the model's answer.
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
     - The logic skips 16 updates after the first reversal, then averages 128 updates in which the code moves only after two more decisions of one sign than of the other (finding 39).
     - ``make zq-flips`` over 100 flip seeds at the typical tables. A many-seed case with the target far from reset is not in a make target; a one-off run with the decision turning at code 5 or 28 over 40 seeds each put 79 of 80 within one code of the clean result.
   * - 13
     - The same early reversal biases the threshold tracks when decisions are flipped: the lower level came out 2.6 codes low on average from a preset of 0.
     - medium
     - Each threshold track skips 48 updates after its preset before averaging.
     - The logic bench's flipped case judges both thresholds against the eye centre, not only the training time.
   * - 14
     - The averaging share of the threshold budget is 3 mV, but the midpoint spread over 200 seeds was 1.55 mV (4.6 mV at 3 sigma) with 128-update windows.
     - medium
     - Windows of 384 updates, and in them a tap moves only after four more decisions of one sign than the other, because a tap that moved on every decision followed the conditioned levels through the loop delay and left the upper track about 0.9 code low. Over 200 model seeds the 3-sigma spread was 2.3 mV (slicer_r) and 1.8 mV (slicer_f), against 4.1 and 4.2 mV before the vote, and with the registered search of finding 40 (one more clock of loop delay) it is 2.1 and 1.7 mV.
     - ``make seeds`` (``doc/threshold_seeds.rst``) and the slicer mismatch bench, which splits each sample's error into rounding, estimate, pattern, offset bow and transistor parts. It found the upper track settling about 0.9 code below its median, which the vote removed.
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
   * - 23
     - The slicer's offset was not linear in common mode: +6.3, +10.3 and +10.1 mV at 0.60, 0.85 and 1.10 V, 2.1 mV off the straight line, and a 10 mV threshold shift on the 2u x 0.13u latch pair moved it by 2.0, 5.0 and 13.0 mV (about 2.7 mV sigma that the threshold midpoint cannot cancel, against a 4 mV share). The cancelling capacitor ``xc_cancel`` kicked the reference during the decision it served.
     - high
     - A current-source tail (mirror 16:1, biased from VDD and switched off with the ladder), input pair 12u x 0.13u, latch pair 3u x 0.3u (NMOS) and 3u x 0.2u (PMOS), ``xc_cancel`` removed. That pair does not resolve at 0.52 V on slow devices at -40 C (pending); a pair at 0.3 um, which does, was tried and withdrawn (see the design failures). Nominal bow 0.15, 0.30 and 0.73 mV at typical, slow and fast; bow sigma from the latch pair 1.1, 0.5 and 1.1 mV (from the sensitivity to a 10 mV shift and the kit's mismatch figures). Without the capacitor the reference sits 1.6 to 6.2 mV above its tap before the edge, of which 0.7 mV peak to peak depends on the data; the steady part is trained out.
     - ``receiver.offset_walk`` (both slicers, one bisection a common mode) in development runs at the three corners; the model bench measures both slicers at three common modes in every build, and the slicer mismatch bench measures the residue on transistors (its transistor part stays within 0.27 mV).
   * - 24
     - A tap reached the reference through three transmission gates in series, 36.5 ns to 0.5 mV at typical from idle.
     - medium
     - Two gates (tap, then bank). The slowest code at slow is 15 (0.58 V), with a 4.31 ns time constant and 34.2 ns to 0.5 mV.
     - An ac sweep of all 64 codes at slow and ``receiver.ladder_settling`` at code 15 (development runs); the Vref and termination bench from idle in every model build.
   * - 25
     - The strobe path was 816 ps long at typical at setting 0 (1135 ps at slow) against about 345 ps in the plan, so typical sampled two bits after its strobe edge and slow four.
     - high
     - The fine line now comes ahead of the coarse chain with four loaded nodes and a NAND tap mux, and dqs_rx and clkbuf were resized. The path from the pads is 666, 934 and 488 ps at typical, slow and fast, and slow samples two bits after its edge. The plan's 345 ps is not reached, because the MOS-gate loads switch with an on/off ratio of about 4, so 490 ps of range carries 160 to 190 ps of fixed delay. Open, on the pending list.
     - ``dqs_delay`` prints ``path_pad_min_ps`` and the path's supply sensitivity ``path_vdd_ps_per_pct`` (-11.4, -16.7 and -8.0 ps per % in development runs).
   * - 26
     - The strobe benches used stand-ins: the delay-line deck drove the line from a kit buffer with 20 fF on clkbuf, and the path deck drove the pads with ideal ramps.
     - high
     - The path deck runs from the bench DRAM's launch through chan1, the pad capacitance and dqs_odt into both slicers, deser24 and div2. The line deck is driven by dqs_rx and loaded by div2; coarse steps close the strobe gate on a running strobe and reset div2 as the logic does, and edges are counted in and out. The table deck still leaves the slicers and deser24 off clkbuf (pending).
     - ``dqs_delay`` prints ``line_load_shift_ps``, what the missing loads move the line by (0.4, -3.7 and 0.5 ps).
   * - 27
     - Every ladder unit (rppd 3u x 0.45u) broke the kit's minimum rppd length of 0.50 um.
     - medium
     - Units of 3.2u x 0.5u, the same 62 ohm, so taps, current (198, 179 and 218 uA) and settling are unchanged.
     - ``tests/test_ladder.py`` (every rppd in the cells at least 0.50 um long, one string of 97 equal units, taps and current at typical in ngspice).
   * - 28
     - ZQ had too little trim range: slow trained the pull-up to code 3 of 31. The ZQ decks drove the replica's codes at VDDQ while the logic and the lane drive them at VDD, so with VDD at 1.14 V and VDDQ at 1.26 V the driver came out at 42.7 ohm.
     - high
     - Pull-up legs 20 % wider and both bases resized; every ZQ and driver deck drives codes at VDD. At least five codes to spare at the three locked and six crossed corners.
     - ``zq`` prints ``pd_spare`` and ``pu_spare``; ``tests/test_driver.py`` holds the code supply; ``make crossed`` (``doc/corners.rst``).
   * - 29
     - The agreement row could not fail: the model's height came from an ideal-resistor read deck with no pad loading and no aggressors, taken at the eye's own centre. Moving the model's strobe path by 300 ps, its offsets to 60 mV or its crosstalk ten times left it at 330.496 mV.
     - high
     - The model's pulses come from the IP's own read end (I-V and capacitance of the pad at the trained codes with both slicers as load, ``bench/read_end.sp``). The figure is the slicer input's raw eye, worse slicer, at each slicer's trained sampling instants on the lane's own victim and neighbour streams. On the model it is its input level at its clock plus the aperture bench's delay; on the lane it is din at each clock crossing plus the decision delay bisected on the path deck. Neither side takes the other's block values, the offsets or the aperture window (finding 46).
     - ``tests/test_bench.py``: a 100 ps strobe error, a 100 ps sampling-delay error and a halved model height each move the figure past its row; flipped offsets do not move it (a listed miss, finding 46).
   * - 30
     - The model was narrower than the specification: two aggressors, no byte, and noise (2 mV) and jitter (8 ps) written in. The statistical eye was 0.78125 UI wide at every corner.
     - medium
     - A byte-wide statistical eye (DQ0 to DQ3, DQS_t, DQS_c, DQ4 to DQ7, each DQ with its own neighbours, DQS crosstalk as sampling jitter), slicer noise from a ``.noise`` run of the slicer's pair and strobe jitter from a supply-noise run of the strobe path (10 mV rms on VDD), each printed beside the figures.
     - ``tests/test_stateye.py``; the model bench prints ``noise_rms_mv``, ``jitter_rms_ps`` and ``strobe_crosstalk_jitter_rms_ps`` at every corner.
   * - 31
     - The offset was measured on slicer_r only, at 0.7 VDDQ only, and given to both slicers; flipping its sign passed every test.
     - medium
     - Both slicers at three common modes in one walk, each applied at the common mode the slicer sees.
     - ``tests/test_model.py``, and ``tests/test_bench.py`` (each slicer's printed model eye against its own tap, taps 20 and 50). The agreement rows compare raw eyes and do not see the offsets, which the slicer bench judges on transistors.
   * - 32
     - The aperture was one measured delay used three ways, so an error in it could not show between lane and model.
     - medium
     - The sampling delay and the averaging window are separate model inputs, and the lane reports each slicer's clock crossing less the eye centre without any block value. The aperture bench measures the window apart from the delay, from the quartiles of the slicer's weighting found with asymmetric din steps (77 ps wide at typical, 85 at slow, 68 at fast, in development runs), and the model and the statistical eye average over it. The lane's instants use each slicer's decision delay, bisected with din steps on the path deck behind the real clkbuf, so an error in the aperture bench's delay shows in ``sample_error_ps`` (finding 46).
     - Project row sampling_agreement holds ``lane.sample_error_ps``, each slicer's sampling instant less the eye centre, lane against model, at most 30 ps at every corner.
   * - 33
     - The model used the rising strobe arrival for the falling slicer too.
     - medium
     - The path deck measures each slicer's instant from its own launch edge through chan1, and the model follows the path's reference.
     - ``tests/test_strobe.py``, ``tests/test_model.py``; sampling_agreement at every corner.
   * - 34
     - ``read_figures``, ``write_figures`` and the bench functions had no test, nor did re-centring, the no-window path or crosstalk that flips a decision.
     - medium
     - Tests on waveforms built in the test with known errors, eye height and width, a crosstalk case that flips a decision and the no-window path.
     - ``tests/test_bench.py``, ``tests/test_measure.py``, ``tests/test_model.py``.
   * - 35
     - dqs_rx had no strobe gate, so parked DQS pads could toggle div2 between reads.
     - medium
     - dqs_rx has a gate pin, driven by ``rx_clk_en``. The logic opens it four word clocks after the termination turns on and closes it six after it turns off, 4 to 12 UI inside the bench DRAM's two-word preamble and postamble, and a write closes it before the driver takes the pad. The lane decks still hold the gate open through their one burst (pending).
     - The logic bench's DRAM drives its strobe only in bursts, and every case fails if the gate is open over a parked word or not open 1 UI before a burst's first edge; case ``strobe_gate`` runs a write and an idle exit (3 bursts, no misses, least lead 4 UI). The reset test prints the gate's delays (4 and 6 word clocks) and the gate shut at rest.
   * - 36
     - With a slicer about 40 ps faster (the withdrawn 0.3 um input pair), the fast corner's strobe sweep took a window of settings 29 to 31 and centred on setting 30, 312 ps from the eye centre, because the window's upper end was the last setting of coarse value 0, where the stream comparison stops; the lane still had no errors, but model_agreement (42 %) and sampling_agreement (34 ps) failed.
     - high
     - A failing setting or a step bounds a window only between two settings of the same coarse value (finding 38).
     - Logic-bench cases ``fast_strobe_40ps_early`` and ``fast_strobe_150ps_early``; ``make sweep-scan``.
   * - 37
     - ``trained`` rose on a wrong ZQ code. With the ZQ resistor open and every step enabled, the pull-down step timed out at pd_code 0 (52.8 ohm) with its flags, and the sequencer ran on to the check and raised ``trained`` at word clock 3604. With the resistor opening after 28 pull-down decisions, inside the averaging window, the counter walked to 0, the window's mean 4 was stored (47.8 ohm), nothing was flagged and ``trained`` rose at 3169. The zq_open case enabled the pull-down step alone, and the committed model parameters held pull-up tables only near the trained pd_code.
     - high
     - The sequencer keeps its own record of every flag since the last start, and ``trained`` rises only while it is clear and no flag is on its way to the registers, after a training, an idle exit or a return from a write. A code that reaches either end of its trim inside the averaging window sets the step's trim-end flag. ``make model-params`` keeps a pull-up table at every pd_code, at typical and at fast.
     - Logic-bench cases ``zq_open_every_step`` (time-out and trim-end flags, ``trained`` never high, cold time 0xFFFF) and ``zq_open_in_window`` (trim-end flag); tb/unit cases ``zq_open_every_step``, ``zq_open_in_window`` and ``zq_open_flags_cleared`` (flags cleared by software during the training, ``trained`` stays low).
   * - 38
     - The strobe sweep took a window bounded by a coarse change, at either end. At the fast parameters with the strobe path 40 ps earlier, setting 32 samples 68 ps earlier than setting 31 and fell into the crossing, and the coarse pass closed the window 30 to 31 on it, with the slicers 299 and 355 ps before the eye centre and no flag. At 150 ps earlier the left end did the same (window 32 to 33). Over path shifts of -420 to +420 ps the old rule took such a window at 14 of 85 shifts at typical and 24 at fast.
     - high
     - A failing setting or a one-bit step bounds a window only when it has the same coarse value as the passing setting beside it, at either end. At fast the line spans 1.7 UI, so at the largest shifts (-420 to -380 and +350 to +420 ps) one crossing lies in range and the sweep raises its no-window flag, which keeps ``trained`` low.
     - Logic-bench cases ``fast_strobe_40ps_early`` (window 34 to 101, setting 68) and ``fast_strobe_150ps_early`` on the committed fast parameters; tb/unit case ``coarse_end_window``; ``make sweep-scan`` (Strobe sweep over strobe-path shifts): no window bounded by a coarse change at either corner, 13 of 85 shifts flagged at fast.
   * - 39
     - ZQ averaging was too short for 25 % flipped decisions. Over flip seeds 1 to 100, 13 of the 99 seeds that could be judged ended with pd_code or pu_code more than one code from the model's answer, none flagged, and one ended on a pd_code with no pull-up table.
     - medium
     - A window of 128 updates in which the code moves only after two more decisions of one sign than of the other. Each ZQ step takes 592 to 616 word clocks and its time-out is 1424; cold training is about 4000 of 8192 word clocks.
     - ``make zq-flips`` (ZQ training with flipped decisions): 0 of 100 seeds more than one code off; the logic bench's flipped case.
   * - 40
     - The word-clock path missed timing at slow. An unplaced OpenSTA run at the kit's slow Liberty with a 5 % derate gave -3.54 ns on wclk at 378 endpoints, from the read FIFO's pointer through the conditioned-bit search, the slicer choice and the counter's increment into the level sums.
     - high
     - The conditioned-bit search is registered together with its track and each slicer's found bit, the served slicer is chosen from that copy, and the level sums add the counter's registered value one clock later. The midpoint divides by 256 and then by 3 instead of one wide multiply. The tracks have one more clock of loop delay, and the four-decision vote holds the midpoint within 2.1 and 1.7 mV at 3 sigma over 200 seeds.
     - ``make sta`` (synthesis with the slang frontend, OpenSTA at the kit's slow and fast Liberty with a 5 % derate, the flow's own SDC in flow/): no negative setup or hold slack on the three clocks. The reset net's recovery check is printed but not yet met before placement (on the pending list with the flow). tb/unit case ``offsets_10mv``; ``make seeds``.
   * - 41
     - The slicer made no decision at the lower inner level on slow silicon at -40 C. The 12u x 0.13u input pair had a threshold of 0.48 V and 17 uA a device with the tap at 0.52 V, and with din 20 mV either side neither output crossed VDD/2 within the 833 ps clock-high phase. The 0.3 um pair tried before stopped two of 20 mismatch samples on an anchor check, because at tap 55 the trips of those samples lay 19 and 23 mV below the ideal tap, within 2 mV of the walk's anchor or below it.
     - high
     - A 12u x 0.4u input pair with the clock switch above the tail mirror (8u x 0.3u resolved 1 mV in 797 ps at 0.49 V, too close to the clock's fall), NMOS tap and bank switches at 0.3 um. A walk that misses over its whole span runs again over twice the span, with the anchor check unchanged. The walks, the trip bisection and the aperture search measure each clock's crossing in their own transient and centre din on the crossing plus the sampling delay (finding 53). The aperture and offset decks still clock the slicers from a stock buffer (pending).
     - Project row slicer_resolve holds both slicers to no unresolved decision 1 mV either side of each trip at the taps next to 0.5 V and VDDQ less 0.1 V, at every corner at -40 and 105 C; it fails with the old pair at slow and -40 C. The slicer bench runs 20 of 20 samples. ``make crossed`` at slow_cold trains cleanly with the code-15 tap at 4.65 ns, then stops in the strobe-jitter deck's operating point (pending, ``doc/corners.rst``).
   * - 42
     - No ESD anywhere in the IP. The thin-oxide gates of both slicers and of dqs_rx reached the pads through 2 ohm, and an ideal 200 fF stood for pad and ESD at the IP's end. The diodes' leakage at 105 C was in no idle current.
     - high
     - The kit's diodevdd_2kv and diodevss_2kv in dq_pad and dqs_odt (about 52 fF a pad), rx_clamp (164 ohm rppd with antenna diodes) ahead of the slicers and of each dqs_rx input, and the channel's lumped capacitance at the IP's end reduced to 114 fF (DQ, read), 148 fF (DQ, write) and 131 fF (DQS) so that each end still holds 200 fF. The pads' currents are part of the idle current. No HBM or CDM pulse is simulated (pending).
     - ``tests/test_channel.py`` (each near end within 1.5 fF of 200 fF, the clamp's delay on a read edge), ``tests/test_idle.py`` (pad ammeters); the lane at every corner in CI; ``doc/pads.rst``.
   * - 43
     - The reference did not follow VDDQ. The reference capacitor returned to VSS only, so above about 40 MHz the threshold missed most of any VDDQ ripple while the POD levels follow it, and no deck put noise on VDDQ.
     - medium
     - The reference capacitor split 70 % to VDDQ and 30 % to VSS (15u x 10.5u and 15u x 4.5u), on a new vddq pin of the slicer. The references follow about 0.4 of the scaled VDDQ ripple as each decision starts, less than the split would give (pending).
     - ``make supply-noise`` (Supply noise, strobe jitter and the reference): the lane with seeded board noise on VDD and VDDQ through 1 nH at typical and the split-supply corners, before and after the split, no bit error in 129 bits each way.
   * - 44
     - The strobe's duty cycle was off: clk_r to clk_f was 796, 791 and 814 ps at typical, slow and fast against 833 ps at the pads, so one setting could not centre both slicers. dqs_rx lost 11 to 15 ps, the tap mux's NAND sampled the loaded fine node's unequal edges (-24 ps at code 0 to +30 ps at code 31), and clkbuf's NAND4 and the unequal clock loads lost 8 to 36 ps.
     - medium
     - A pass gate a tap onto one mux node, an NMOS and a PMOS gate in every load of the line, a dummy of deser24's and div2's clock inputs on clk_f, and dqs_rx's first inverter skewed to take up the rest. The path deck's bench DRAM starts near its running level, so setting 0 is measured on settled pads.
     - ``dqs_delay`` prints ``clock_spacing_error_ps`` and each block's share at settings 0, 31 and 127 at every corner (-3.7 / -1.2, +0.8 / +5.7 and -2.9 / -1.5 ps at settings 0 / 127 at typical, slow and fast in the CI run of 07ccc8b); ``tests/test_strobe.py``. At the split-supply crossed corners it misses by up to 33 ps (pending).
   * - 45
     - The trained strobe path was 1.4 to 2.5 UI of unregulated CMOS, every trained setting in coarse value 1, and its sensitivity to VDD was printed only at setting 0, where it is about half of that at the trained setting.
     - medium
     - The model bench prints the path's VDD sensitivity at the trained setting (``path_vdd_trained_ps_per_pct``). The path is not shortened: coarse value 0 cannot hold the trained setting at every corner under the sweep's rule (pending strobe_path_length).
     - Model bench at every corner in CI.
   * - 46
     - The agreement rows could not see an error in the slicer's sampling delay or offsets. The lane's heights were taken at the clock crossing plus the aperture bench's delay and referred through the offset bench's tables, and ``sample_error_ps`` compared clock crossings only, so moving the delay by 100 ps or flipping the offsets on both sides left both rows passing.
     - high
     - The lane takes no block value. Each slicer's decision delay is bisected with din steps on the path deck's pulses after its last anchor, behind the real clkbuf, and the lane samples its own clock crossings plus that delay. ``sample_error_ps`` compares sampling instants (clock plus delay) and ``model_eye_error_pct`` raw input eyes, so neither side holds the offsets any more (pending agreement_offsets).
     - ``tests/test_bench.py``: the model's delay moved by 100 ps moves ``sample_error_ps`` by 100 ps; the flipped-offset case is a listed miss. ``read_figures`` refuses a lane without the path deck's delays.
   * - 47
     - Mutations that move reported figures survived every test: heights at the clock crossing, the read eye counting the settling bits, slicer_f referred to slicer_r's tap, the statistical eye read at 1e-9, the sampler's noise doubled, the rise anchor timed on clk_f, and the worse slicer's sampling error taken from slicer_r alone.
     - medium
     - Tests with signals of known answer: an eye that opens as a triangle, settling bits at half amplitude, taps 20 and 50, unequal clock errors (5, 40) and (40, 5) ps, a noise-only byte eye whose height is the swing less 2 x 7.03 sigma.
     - ``tests/test_bench.py``, ``tests/test_strobe.py``, ``tests/test_stateye.py``; each mutation was applied to a copy of the tree and was caught.
   * - 48
     - The strobe jitter was 9 edges of one noise seed on VDD alone, reused at every corner; other seeds gave 11.5 to 16.7 ps against the printed 12.8 ps at typical. The records did not say that it is one seed, that it is taken as Gaussian to 7 sigma, or that the statistical eye is read at its own best phase.
     - medium
     - One supply-noise run at the trained setting counted in noisy edges of both slicer clocks, each against the quiet phase of its own clock and parity, with seeded noise on VDD and VDDQ, printed with its edge count and 90 % chi-square interval: 31 edges in CI and 121 in ``make jitter``. The statistical eye is read at the trained setting and taps as well as at its best phase.
     - ``tests/test_stateye.py``; the model bench's jitter print at every corner; ``make jitter`` (Supply noise, strobe jitter and the reference).
   * - 49
     - A lane record on a coarse time grid was accepted: resampled at 200 ps, the test lane's clk_r offset moved from -30.0 to -55.7 ps with no error.
     - low
     - ``read_figures`` refuses a record whose largest time step exceeds the read deck's maximum step.
     - ``tests/test_bench.py`` at twice the maximum step.
   * - 50
     - The strobe's duty-cycle budget was not shared out: a 5 ps match in dqs_rx alone could not let one setting serve both slicers, because dqs_delay's rise and fall part more at long settings.
     - low
     - clk_r to clk_f at 833 ps within 10 ps at settings 0 and 127 at every corner, shared by dqs_rx, dqs_delay and clkbuf (finding 44).
     - ``dqs_delay`` prints the spacing and each block's share at the anchors.
   * - 51
     - With the secondary clamp and the 0.4 um pair, the model missed the slicers' kick at din: the model read its pulses at the pad, while each clock edge pulls din about 41 mV down on a one through 164 ohm where the slicers sample. The typical agreement was 16.4 % and 21.9 ps.
     - medium
     - The model reads its DQ pulses at din behind the wire, rx_clamp and the slicers' input, and adds the kick, measured on a clocked read end at a one and a zero, at its own sampling delay. The statistical eye moves every level by the same kick, and the kick deck runs on the lane's own strobe path, ladder, channel and loads (finding 52).
     - Typical lanes before and after: 16.43 % and 21.86 ps, then 2.44 % and 16.13 ps; ``tests/test_channel.py`` and ``tests/test_model.py`` (the kick in both orders, a pulse delayed by the clamp's RC).
   * - 52
     - The kick deck that gives the model the slicers' kick at din was a stand-in: an ideal 50 ps strobe into clkbuf, neither deser24 nor div2 as loads, 50 ohm at the pad and the taps on an ideal source.
     - medium
     - Two read ends, one held at a one and one at a zero, each on chan3 with its own DQS pads, dqs_odt, strobe path at setting 35, reference ladder and deser24, as in the lane. The kick runs at typical's trained setting at every corner, because it is needed before training.
     - At typical the kick at the sampling delay went from -41.4 / +8.2 mV to -37.2 / +10.7 mV (one / zero), and a typical lane from 2.44 % and 16.13 ps to 2.66 % and 16.09 ps (model bench and lane, schematic, doc/pads.rst); ``tests/test_channel.py``.
   * - 53
     - The slicer benches placed din from the clock source at fixed fractions of the period, so their test levels sat 125 to 177 ps ahead of the sampling instants and the aperture span carried the clock buffer's delay.
     - medium
     - The walks, the trip bisection and the aperture search stop their transient to measure each clock's crossing, then centre every level on its own slicer's crossing plus the sampling delay, a quarter period each side. The model bench runs the aperture bench before its walks and passes its delay on; the slicer bench takes the delay of the committed typical parameters. The anchor check is unchanged.
     - ``tests/test_receiver.py`` (a delay moved by 100 ps moves din by 100 ps, unequal delays in both orders, late and early clocks); slicer bench 20 of 20 samples at typical (worst threshold error 9.70 mV before and after; 7.93 mV in the CI run of ffbf2a8, on the regenerated model parameters); model bench at slow (doc/accuracy.rst, Din placement in the slicer benches).
   * - 54
     - After idle at ff, 1.14 V and 105 C the deselected bank nodes of the tap mux float up from 0 V through their off NMOS switches and draw a 1/t current from the ladder, which pulls every tap down by about 50 mV ns / t. The idle bench judged settling against its own last sample, so it read the tail as a 45 ns exponential and stopped as still moving.
     - low
     - The held-tap run is 200 ns, and settling is judged against the operating point with the ladder on. The cell is unchanged, because parking the banks on tap0 slows the code-15 tap at slow_cold from 31 to 41 ns.
     - ``signoff sim bench/crossed.toml tap_tail`` at the crossed corners (doc/corners.rst, Held taps at fast_hot_low); ``tests/test_tap_tail.py``, ``tests/test_idle.py``.
   * - 55
     - tx_clk on ph0 launched tx_nibble inside txser's window 0: 15 errors in 129 bits at slow.
     - high
     - tx_clk is ph270, which opens window 3; the SDC holds tx_nibble to that quarter period.
     - ``write_launch``, every corner at -40 and 105 C.
