# Logic testbench

The testbench runs `dq_logic` in Icarus under cocotb 2.1 and closes every loop of the logic on the link model, one strobe edge at a time. `closed_loop.py` is the cocotb test, `birefdq/sampler.py` holds the read lane and the bench DRAM, and `birefdq/logic.py` builds and runs a simulation (`train`), judges the results against the model and runs the whole bench.

## Environment

All clocks come from one time base with a unit interval of 833 ps, so the word clock (6664 ps) and the 300 MHz clocks (3332 ps) are exact multiples. The DRAM launches bit n with strobe edge n at n x 833 ps, so an edge index is a time. Its data run on whatever the logic does, but its strobe toggles only in read bursts (below).

| Part | What the environment does |
|---|---|
| DQS bursts | The DRAM looks at odt when it launches a word, and word w carries a toggling strobe when odt was high at the launch of word w - 4. Up to two words ahead of a burst hold the preamble and up to two words after it the postamble (DQS_t low), and the pads are parked otherwise. |
| rx_clk | div2's output, rising every second strobe period. It stops while rx_clk_en or div_rst_n is low or the strobe does not toggle, and when it starts again it does so in one of the two div2 phases, which are two strobe edges apart. The case chooses the phase or a fixed-seed draw does. |
| strobe gate | rx_clk_en, which drives dqs_rx's gate, must be low over every parked word and high from one unit interval before the first strobe edge of every burst to that edge. Each miss fails the case. |
| rx_nibble | Driven on the falling edge of rx_clk with four consecutive decisions, rx_nibble[0] earliest and always from slicer_r. Slicer_r decides on even edges and slicer_f on odd ones, each at its own sampling instant for the current coarse and fine code, against the tap decoded from its one-hot selects and its own offset. The nibble trails the strobe by enough edges that every bit it depends on has left the DRAM. |
| selects | Checked every word clock: nothing selected, or exactly tap k with bank k / 8, with exact complements, and a new code only after a clock with nothing selected. A violation fails the case. |
| zq_cmp | Noise from each zq_strobe rising edge, then the model's decision for the pull-down step or the pull-up step at the current pd_code, valid two word clocks after the strobe. |
| bench DRAM | PRBS7 from seed 0x7F, the marker word 0x01 two words after it sees marker_req high, and PRBS7 from 0x7F again on the first word after marker_req falls. Its word boundary is set by the case. The two neighbours send PRBS7 from their own seeds. |
| settling | After the ladder, termination and strobe receiver come on, decisions are drawn from a fixed-seed generator until the case's settling time has passed, and also while the termination is off. |
| track sums | When the threshold step ends, the sequencer's four track sums are read from inside the logic and written into the trace as rows of their own (register sum_r_upper and so on). |
| flipped decisions | With a fixed seed, each comparator decision and each slicer decision during the threshold step is flipped with the given probability. |
| strobe path shift | The case can move every sampling instant of both slicers by one shift in ps, later when positive. It is added to the model's strobe-path table before the run. |
| sweep record | Each setting that the sweep measures is read from inside the logic as its measurement ends, with its pass and its step, and kept in `result.json` (`sweep_measured`). |

A read word counts as error-free only if it equals a word the DRAM sent at most 14 words earlier. A stream off by one to seven bits matches a sent word only 15 or more words away, because 8 x 16 = 1 (mod 127). The first error-free word of a training is the later of the start of the final run of correct words at one latency and the clock at which `trained` rose.

## Cases

`make logic` runs every case on the committed model parameters and prints `failures`, `passed`, `zq_open_flagged`, `flipped_cold_training_wclk`, `cold_training_wclk`, `idle_exit_wclk`, `strobe_bursts` (bursts in the strobe_gate case), `gate_misses` (over every run of every case) and `gate_lead_min_ui` (the shortest time from the gate opening to the first strobe edge of a burst over every run, in unit intervals). Each case runs in its own folder under `runs/logic` (or `$SIGNOFF_DIR/logic`), which keeps `result.json`, the trace, the words read and the words sent.

| Case | Run | Pass when |
|---|---|---|
| cold_training | every step from reset, 2 mV of noise | No flag and no environment failure. pd_code lies within one code of a 40 ohm pull-down, and pu_code within one code of a 40 ohm pull-up and 60 ohm termination. Each slicer's tap voltage plus its offset lies within 15 mV of the eye centre at its sampling instant, and both instants lie at least 0.2 UI inside the model's open eye. Every word read while trained equals the word sent, and the first error-free word comes within 8192 word clocks of reset. |
| idle_exit | idle entry and exit after cold_training, 8 word clocks of settling | first error-free word within 128 word clocks of the exit, and every word right afterwards |
| zq_open | ZQ pull-down step with the ZQ resistor open | pull-down time-out, pd_code at 0 with its end-of-trim flag |
| flipped_decisions | as cold_training with 25 % of training decisions flipped | as cold_training |
| slicer_offsets | receive training from the cold ZQ codes with slicer offsets of -30 mV (slicer_r) and +20 mV (slicer_f) | as cold_training, on the model with those offsets |
| dead_lane | every step, all decisions 0 | never trained, no error-free word counted, a flag raised |
| word_slip_0 to 7 | alignment and check from the cold codes, DRAM word boundary at edge 0 to 7 | as the words of cold_training; all eight slips reached |
| coarse_slip | sweep from the cold ZQ codes without noise, once as it is and once with div2 restarted in the other phase at the coarse step nearest the chosen setting | setting and window equal in both |
| fast_strobe_40ps_early, fast_strobe_150ps_early | sweep from the cold ZQ codes without noise on the fast parameters (`tb/logic/model_fast.json`, and the case fails without it), with the strobe path 40 or 150 ps earlier | no flag and both ends of the window bounded inside one coarse value, or dqs:no_window |
| div2_phase_0, div2_phase_1 | alignment from the cold codes, then an idle exit with div2 in the given phase | as idle_exit |
| strobe_gate | alignment and check from the cold codes, a write of 32 word clocks, the return to reads, then idle entry and exit | at least three bursts, none without the gate open ahead of it and no parked word with the gate open; after the return and after the exit, the first error-free word within 128 word clocks and every word right afterwards |

The fast_strobe cases take the window (left edge L, right edge R) from the window register and the settings from the sweep record, where only the last measurement of each setting counts. The left end is bounded inside one coarse value when L - 1 lies in L's coarse value and either L - 1 failed, or L passed with a step and was measured right after L - 1. The right end is bounded the same way by R + 1, which must lie in R's coarse value and either fail, or pass with a step right after R was measured. A window starting on fine code 0 or ending on fine code 31 is bounded by a coarse change, and the case fails. For example, window 30 to 31 with setting 32 failing fails at its right end, and window 34 to 101 with 33 and 102 failing passes.
