# Lane logic

The logic of one DQ lane is synthesisable SystemVerilog under the top module `dq_logic`. It serialises write words for txser, deserialises and aligns read words from deser24, carries them into the word clock through a FIFO, and trains the lane: ZQ codes and both slicer thresholds by sign-sign LMS on one shared counter, and the strobe setting by a sweep checked against PRBS7. Trained codes are held through idle.

| Module | File | Function |
|---|---|---|
| dq_logic | dq_logic.sv | top, reset synchronisers, the ZQ comparator synchroniser |
| ser84 | ser84.sv | 8:4 on tx_clk through an eight-word Gray FIFO, bits 0 to 3 first |
| des48 | des48.sv | 4:8 on rx_clk with a 0 to 7 bit slip, and the slip handshake from wclk |
| rdfifo | rdfifo.sv | rx_clk to wclk, eight words, Gray pointers, a valid mark per word |
| sslms | sslms.sv | the shared saturating up/down counter |
| seq | seq.sv | training steps, idle entry and exit, time-outs and flags |
| prbs_gen | prbs_gen.sv | PRBS7 (x^7 + x^6 + 1) word generator |
| prbs_chk | prbs_chk.sv | self-seeding PRBS7 checker with preload and freewheel |
| regs | regs.sv | register map and code registers |
| tap_select | tap_select.sv | one slicer's one-hot tap and bank selects, break-before-make |
| sync_bit, reset_sync | sync_bit.sv, reset_sync.sv | two-flop synchroniser, reset with synchronous release |

## Clocks and crossings

wclk (150 MHz), tx_clk (300 MHz) and rx_clk (300 MHz from div2) are treated as unrelated. Each domain has its own reset, asserted asynchronously and released on the second edge of its own clock. rx_clk stops while `rx_clk_en` or `div_rst_n` is low, so its two resets are taken from wclk flops: the word clock's synchronised reset for the slip handshake, and the FIFO clear for the read path. Both follow `rst_n` at once, because the FIFO clear is set while the word clock's reset is low, and both are released two rx_clk edges after the clock comes back.

| Crossing | Method |
|---|---|
| zq_cmp, read path running, FIFO overflow into wclk | two-flop synchronisers |
| tx_word into tx_clk | eight-word FIFO with Gray pointers in ser84 |
| read words into wclk | eight-word FIFO with Gray pointers in rdfifo |
| FIFO clear into rx_clk | asynchronous assertion, release by a two-flop reset synchroniser |
| slip into rx_clk | toggle handshake (below) |

We chose a handshake for the slip. wclk copies the slip into a holding register and flips a request bit; rx_clk sees the request through two flops, loads the holding register and returns the request as its acknowledge, which wclk sees through two flops. The holding register never changes while a request is open, so the three bits are stable whenever rx_clk loads them. The rx_clk side of the handshake is reset only with the whole logic, so a slip survives the FIFO clears of a coarse change or an idle exit.

## Ports and registers

The top module's ports and the register map are tabled in the project's README.

## Steps

| Code | Step | What it does | Length (word clocks) | Time-out |
|---|---|---|---|---|
| 0 | none | not running | | |
| 1 | settle | ladder, termination and dqs_rx on, the read path restarted on the held coarse code | 64 | none |
| 2 | ZQ pull-down | LMS on pd_code against the ZQ resistor | 592 to 616 | 1424 |
| 3 | ZQ pull-up | LMS on pu_code against a pull-down replica | 592 to 612 | 1424 |
| 4 | strobe sweep | coarse pass, fine passes, middle of the window | 658 to 995 | 2628 |
| 5 | word alignment | marker request, slip, first PRBS word | 26 to 32 | 64 |
| 6 | threshold | slicer parity, upper and lower tracks of both slicers | 1795 to 1804 | 3608 |
| 7 | re-centre | nine fine settings, then word alignment again | 155 to 259 | 550 |
| 8 | check | first word equal to the word sent | 3 | 32 |
| 9 | idle | lane in idle, or entering it | | |
| 10 | idle exit | settle wait, read path restart, word alignment | 25 with a wait of 8 | wait + 64 |

The lengths come from the behavioural bench in tb/unit (`tb/unit/run.py`, every case that trains), not from the link model; cold training took 3950 to 4279 word clocks there. Each time-out is twice the step's longest length with a quarter of its decisions flipped, and the alignment and threshold time-outs rest on the lengths measured there. A time-out sets its flag and the sequencer goes on with the next enabled step, but `trained` will not rise after it (see Flags and trained).

### ZQ

Each step loads its code into the counter and strobes the comparator every 4 word clocks. A decision passes two synchroniser flops and is used 5 clocks after its strobe, so one update is always in flight and the loop's limit cycle spans about four codes around the target. zq_cmp = 1 moves pd_code up and pu_code down. The code moves on every decision until the first reversal of direction and for the 16 updates after it. Then 128 updates are summed and the rounded mean is stored. In this window the code moves only once two more decisions of one sign than of the other have come in, which keeps the limit cycle and a quarter of flipped decisions from pulling the mean off by more than a code (the count over 100 seeds is in the page "ZQ training with flipped decisions"). The time-out allows a walk from the reset code to an end of the trim at half speed, then the skip and the window, twice: 2 x 4 x (32 + 16 + 128 + 2) = 1424 word clocks.

The step's trim-end fault is set when the counter reaches 0 or 31 inside the window, when the stored code is 0 or 31, or when the counter stands at 0 or 31 as the step times out. A code at an end of its trim inside the window means that the comparator asked for a code beyond the trim, as it does when the ZQ resistor opens during the step, and the mean of such a window is not a trained code.

### Strobe sweep

Both taps are set to 34. The coarse pass measures settings 0, 4, ..., 28, 31 of each coarse value in turn and stops at the first window. At each setting six words are let through, one word seeds the checker (the all-zero state is refused) and 16 more are counted. A setting passes if none of these words has an error. A second checker runs on from the previous setting's stream and compares each word with the stream as it was (shift 0) and one bit later (shift +1). Between two passing settings of the same coarse value, words that match only shift +1 mark a one-bit step of the sampled bit.

A boundary is a failing setting or a step, and it counts only between two settings of the same coarse value. A window is a run of passing settings with a boundary at each end, and it may span coarse changes. The first setting of a coarse value samples earlier than the last setting of the value before (52 to 86 ps in the typical and fast model parameters), so near a crossing it can fail while the last one has already passed. A failure on either side of a coarse change therefore ends a run without bounding it, and the coarse pass goes on to the next run. For example, with the fast model parameters and the strobe path 40 ps earlier, setting 28 fails, 31 passes and 32 fails, so the run at 31 is not a window. Setting 36 passes after the failure at 32 and starts a run, setting 104 fails and bounds it, and the fine passes refine the window to 34 to 101. If no window is bounded by setting 127, the sweep sets its no-window fault.

The fine passes then measure every setting between each edge and its outer neighbour, which lie in one coarse value, the right edge first, and the chosen setting is the middle of the refined window, rounded up. A coarse change gates the strobe clocks, changes the code, resets div2 and the FIFO and releases them (`rx_clk_en` low, then `coarse` with `div_rst_n` low and the FIFO clear, then `rx_clk_en` high, then the release), and the stream comparison is not made across it.

### Word alignment

`marker_req` rises, and after six words that may still come from an earlier setting (none on an idle exit), a one-hot word repeated by the next word is taken as the marker. PRBS7 never sends seven zeros in a row, so it cannot repeat a one-hot word, and a lone one-hot PRBS word ahead of the markers does not move the slip. The new slip is the old one plus the position of the one. The first 0x01 word within eight words after the change confirms it, since only the right slip cuts 0x01 out of a marker stream (a marker at position 0 leaves the slip as it is). Otherwise the search starts again. Then `marker_req` falls, the checker is preloaded with 0x7F, and the first word other than 0x01 must equal the first PRBS7 word from that seed (0x40). A wrong word sets the alignment fault and the search starts again.

### Threshold

The checker freewheels from the alignment. We first find which word bits slicer_r decides: its tap goes to 63 and slicer_f's to 0, and over 8 words the bit positions (counted with the slip) with fewer ones belong to slicer_r. Both taps are then preset to 63 for the upper track and to 0 for the lower track. On each word the newest conditioned bit of each slicer is found (an expected one after a zero for the upper track, a zero after a one for the lower, on that slicer's own positions). The result of this search is registered together with the track and each slicer's received bit, and on the next clock the sequencer serves one slicer from that copy. The counter alternates between the two taps every clock, but when the slicer whose turn it is has no bit waiting, the other slicer takes the clock. About a third of the words hold no conditioned bit for a given slicer, so strict alternation would stretch the step from about 1800 to about 2000 clocks. A received one moves the tap up. Each track skips 48 updates after its preset, stepping the tap on every decision, and then sums 384 counter values, each taken from the counter register one clock after its step. In that averaging window the tap moves only once four more decisions of one sign than of the other have come in. The new tap is (upper sum + lower sum + 384) / 768, formed as a divide by 256 and then by 3, which is exact over the whole range of the sums. A track whose mean is within two codes of 0 or 63 sets its fault.

The search register is there for timing. Unregistered, the path from the FIFO head through the search, the slicer choice and the counter into the level sums missed the word clock at the slow Liberty (by 1.9 ns in `make sta`). The register adds one clock to the loop delay, which is now about seven word clocks from a tap change to the first decision taken with it. The served slicer must be chosen from the registered copy, never from the live word, because a choice from the live word can step one slicer's tap with the other slicer's decision.

A tap that moved on every decision followed the pattern of conditioned levels through the loop delay and settled up to a code below the upper level's median, so the vote has to be checked again whenever the loop delay changes. Over 200 model seeds at six clocks the vote brought the 3-sigma spread of the midpoint from 4.1 to 2.3 mV (slicer_r) and from 4.2 to 1.8 mV (slicer_f), and at seven clocks it gives 2.1 and 1.7 mV (`make seeds`, see Threshold training over seeds).

### Re-centre and check

The fine settings within 4 codes of the chosen one, inside its coarse value, are measured against the freewheeling stream, so a setting past a bit boundary fails. The chosen setting moves to the middle of the passing run around it, or stays (with the re-centre fault) if it fails itself, and the word alignment runs again. The check step then waits for a word equal to the word sent and raises `trained` if no flag is set.

## Flags and trained

`trained` rises at the end of the check step, of an idle exit or of a return from a write, and only when no flag has been raised since the last start. A step that times out or ends at an end of its trim lets the sequencer go on with the next steps, so that every code and flag can be read afterwards, but the lane never reports itself trained on those codes. For example, with the ZQ resistor open the pull-down step times out with pd_code at 0, the other steps run and the check finds an error-free word, yet `trained` stays low and the cold training register reads 0xFFFF.

The sequencer keeps its own record of the flags for this, because software can clear the flag registers at any time by writing ones. The record also takes a flag pulse that has not reached the registers yet, so a flag raised in the clock of the check still keeps `trained` low. Only a start clears the record. A flag raised during an idle exit or a return from a write therefore holds `trained` low until the next training.

## Read, write and the strobe gate

The termination marks the read direction: `odt` is high while the lane reads and the bench DRAM drives its strobe only then, four words after it sees `odt` rise, behind a two-word preamble with DQS_t low. It stops four words after `odt` falls, sends a two-word postamble and parks its pads. `rx_clk_en` is the strobe gate of dqs_rx as well as the clock enable of the slicers and div2. It opens four word clocks after `odt` rises and closes six after it falls, so each gate edge lies at least 4 UI inside the preamble or postamble at every word boundary, and parked pads never clock div2.

Setting the write bit while the lane is trained turns `odt` off, closes the gate six clocks later, holds div2 and the FIFO in reset and then raises `oe`. Clearing it drops `oe`, turns `odt` back on and runs the word alignment with `marker_req`, because div2 restarts in either phase. `trained` is low from the write until that alignment finds the marker; an alignment that times out sets its flag.

## Idle

An idle request, taken when the sequencer is not busy, turns the termination off, closes the gate six clocks later, then holds div2 and the FIFO in reset and turns off the ladder, dqs_rx and the comparator. Every code stays. Clearing the request turns them on at once, opens the gate four clocks later together with `marker_req`, waits the idle-settle register, releases div2 and the FIFO, and runs the word alignment, because div2 can restart in either phase. The first PRBS word that matches ends the exit and raises `trained`; the exit time register holds its word clocks.

## Checks

`make synth` runs Yosys with read_slang on rtl/ and `synth -top dq_logic`, and fails on an error, on a latch cell, or on a combinational loop (read_slang turns an incomplete `always_comb` into a loop rather than a latch cell); the design has about 5800 generic cells, and the target prints the count. `make reset` runs the Icarus reset test in tb/reset, which prints `unknown_outputs` and `outputs_checked` (351 output bits, every address of reg_rdata), and the gate's delays after the termination turns on and off (`gate_open_wclk` 4 and `gate_close_wclk` 6) with the gate shut at rest (`gate_open_at_rest` 0). tb/unit holds known-answer tests of the PRBS, checker, counter and selects (`modules_tb.sv`) and the behavioural closed-loop bench (`lane_tb.sv`, run by `tb/unit/run.py`). In the bench's `offsets_10mv` case the slicers trip 10 mV high (slicer_r) and 10 mV low (slicer_f), and each tap must end within one code of the inner levels' midpoint less its own offset (taps 32 to 33 and 33 to 34 at 12.4 mV a code). tests/test_rtl.py runs all of these and `make sta`, and shows that the reset test, the synthesis check and `make sta` each catch a planted bug, and the offsets case a search whose two slicers are swapped.

`make sta` maps the logic onto the kit's standard cells with Yosys (read_slang) and times it in OpenSTA at the slow and fast Liberty corners with a 5 % derate and the flow's SDC (flow/). It prints the worst setup and hold slack of each clock at each corner, and fails when a report is missing or unreadable or when a setup slack is negative. On the unplaced netlist the word clock has 0.68 ns of setup slack at slow, tx_clk 0.37 ns and rx_clk 0.94 ns. The constraints and the full table are in flow/README.md.
