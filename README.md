# birefdq

birefdq is the controller side of a DDR-style DQ byte at 1.2 Gb/s per pin on IHP SG13G2 (sg13_lv, 1.2 V). It drives writes through a pseudo-open-drain driver of six 240 ohm slices, terminates reads with 60 ohm, and samples them with two StrongARM slicers on a delayed read strobe. ZQ codes and both slicer thresholds are trained by sign-sign LMS on one shared up/down counter, and the trained codes are held through idle, so that a wake-up near the temperature and supply of the training needs no retraining. Nothing re-centres the strobe setting at an idle exit: a lane trained at -40 C with 1.26 V and woken with held codes at 105 C with 1.14 V reads with errors, so after a change of that size the strobe sweep must run again.

```
 wclk 150 MHz   8b      4b @300M   ph0..ph270 (bench, 300 MHz)
 dq_logic ──► ser84 ──► txser ──► predrv ──► 6 x drv_slice ──┐
   ▲                                  (4 pull-ups = ODT) ├─ DQ pad ─ channel ─ bench DRAM
   │                   vref_ladder ──► slicer_r ◄────────┤   (40 ohm driver, 60 ohm ODT)
   │   des48 ◄── deser24 ◄──────────── slicer_f ◄────────┘
   │   rdfifo       ▲  div2      ▲ clk_r / clk_f
   │                └── clkbuf ◄── dqs_delay (coarse + fine) ◄── dqs_rx ◄─ DQS_t/DQS_c ─ channel
 seq, sslms, prbs_gen/chk, regs        zq_cmp ◄─ ZQ pin ─ bench 240 ohm to VDDQ
```

One DQ bit and its read strobe are built at transistor level in ngspice (cells/). The logic is synthesisable SystemVerilog (rtl/, top module `dq_logic`). Every code the lane uses comes from the logic: at each corner the bench script measures the blocks on transistors, builds the link model from them, and runs `dq_logic` in Icarus under cocotb with its loops closed on the model's bit-by-bit sampler. The transistor lane then runs with the codes the logic found. The training, the logic's registers and the Vref and termination bench from idle are described in rtl/README.md and below.

## Cells

| Cell | Ports | Contents |
|---|---|---|
| txser | d0 d1 d2 d3 ph0 ph90 ph180 ph270 dout vdd vss | 4:1 CMOS serialiser on four 300 MHz bench phases |
| predrv | din oe odt pu_code[4:0] pd_code[4:0] pu_en[5:0] pd_en[5:0] vdd vss | gates the six driver slices for write and termination |
| drv_slice | pu_en pd_en pu_code[4:0] pd_code[4:0] pad vddq vss | 240 ohm slice, PMOS up and NMOS down behind rppd with a 5-bit trim |
| dq_pad | din oe odt pu_code[4:0] pd_code[4:0] pad vdd vddq vss | predrv, six drv_slice and the kit's ESD pair (diodevdd_2kv, diodevss_2kv) |
| rx_clamp | pad gate vdd vss | secondary protection ahead of a receiver's thin-oxide gates: 164 ohm of rppd with an antenna diode to each rail |
| zq_cmp | zq pd_code[4:0] pu_code[4:0] sel_pu strobe en cmp vdd vddq vss | ZQ comparator with its pull-down and pull-up replicas and a VDDQ/2 reference |
| vref_ladder | en tap[63:0] vddq vss | rppd string from 35 to 100 % of VDDQ |
| slicer | din tap[63:0] tap_on[63:0] tap_off[63:0] bank_on[7:0] bank_off[7:0] clk q qb vdd vddq vss | StrongARM with a 12u x 0.4u input pair, its own 64:1 tap switch and a reference capacitor split 70 % to VDDQ and 30 % to VSS |
| dqs_odt | odt_en odt_enb pu_code[4:0] pad vddq vss | strobe pad: four drv_slice pull-ups for 60 ohm and the kit's ESD pair; odt_enb is the slices' active-low pull-down enable and is held high, so only the four pull-ups terminate |
| dqs_rx | dqs_t dqs_c en gate out vdd vss | differential strobe receiver with its enable and strobe gate |
| dqs_delay | din coarse[1:0] code[4:0] dout vdd vss | coarse stage of 0 to 3 fixed delays and a 5-bit fine line of switched NMOS and PMOS gate loads, one pass-gate tap mux |
| clkbuf | din clk_r clk_f vdd vss | clock buffer for both slicers and deser24, with a dummy load on clk_f |
| div2 | clk rst_n q qb vdd vss | 300 MHz divider for deser24 |
| deser24 | d_r d_f clk div q[3:0] clkout vdd vss | flops that hand four bits per 3.33 ns to the logic |

The parents dq_tx, dq_read and dqs_path wire these together; dqs_path places an rx_clamp ahead of each dqs_rx input, and the lane decks place one between the DQ pad and dq_read's din.

## Results

Figures marked schematic come from transistor netlists (no block is drawn yet), figures marked model from the link model with the logic in Icarus. Each was printed by `signoff run signoff/birefdq.toml` in the CI run on a clean clone of commit 7575faf (eight cores; CI time has the runs). Slow and fast use the kit's ss and ff corners at 105 and -40 C. The lane carries 151.8 bit times of PRBS7 each way, and the bits compared are counted after a settling window. A short run proves no low error rate.

| Figure | typical | slow | fast | Limit | Bench, source |
|---|---|---|---|---|---|
| Bit errors, write plus read | 0 | 0 | 0 | 0 | lane, schematic |
| Bits compared, less-counted direction | 129 | 129 | 129 | at least 127 | lane, schematic |
| Write bit errors with tx_nibble from flops on tx_clk, -40 / 105 C | 0 / 0 | 0 / 0 | 0 / 0 | 0 (project row) | write_launch, schematic |
| Bits compared in that run, -40 / 105 C | 129 / 129 | 129 / 129 | 129 / 129 | at least 127 (project row) | write_launch, schematic |
| Write eye at the DRAM pad in that run, -40 / 105 C (mV, UI) | 390, 0.849 / 385, 0.844 | 377, 0.661 / 374, 0.706 | 407, 0.829 / 402, 0.752 | | write_launch, schematic |
| Nibble change at txser before ph0 rises / after ph90 falls, worse of -40 and 105 C (ps) | 492 / 312 | 365 / 435 | 575 / 235 | | write_launch, schematic |
| Read eye height at the slicer input (mV) | 390 | 364 | 374 | at least 250 at slow | lane, schematic |
| Read eye width (UI) | 0.932 | 0.894 | 0.927 | at least 0.55 at slow | lane, schematic |
| Worse slicer's raw input eye at its sampling instants, lane / model (mV) | 351 / 361 | 369 / 384 | 366 / 374 | | lane, schematic / model |
| Model eye height against the lane (%) | 2.65 | 4.22 | 2.05 | at most 20 | lane, model against schematic |
| Sampling instant less eye centre, lane against model, larger of two slicers (ps) | 15.8 | 21.6 | 12.8 | at most 30 (project row) | lane, schematic against model |
| Rise / fall slicer's clock crossing less eye centre, lane (ps) | -81 / -83 | -35 / -29 | -45 / -47 | | lane, schematic |
| Decision delay after the clock crossing, rise / fall slicer (ps) | 41.8 / 41.0 | 57.8 / 57.2 | 31.1 / 30.5 | | lane (path deck), schematic |
| Read energy (pJ/bit) | 8.20 | 7.37 | 9.09 | at most 18 at typical | lane, schematic |
| Pull-up / pull-down / termination after ZQ (ohm) | 39.8 / 39.5 / 59.7 | 40.2 / 39.9 / 60.3 | 39.8 / 39.2 / 59.7 | 36 to 44, 54 to 66 | zq, schematic |
| ZQ codes pd / pu, codes to spare | 13 / 18, 13 | 25 / 7, 6 | 7 / 25, 6 | | zq, schematic |
| Largest DQS delay step (ps) | 16.5 | 21.5 | 12.9 | at most 30 at slow | dqs_delay, schematic |
| DQS fine range (ps) | 484 | 638 | 376 | at least 330 at fast | dqs_delay, schematic |
| DQS reversals | 0 | 0 | 0 | 0 | dqs_delay, schematic |
| clk_r to clk_f spacing less 833 ps at settings 0 / 31 / 127 (ps) | -3.7 / 2.1 / -1.2 | 0.8 / 6.6 / 5.7 | -2.9 / -1.2 / -1.5 | within 10 (plan) | dqs_delay, schematic |
| Strobe path from the pads at the shortest setting (ps) | 711 | 996 | 520 | | dqs_delay, schematic |
| Strobe path delay against VDD at setting 0 / at the trained setting (ps per %) | -12.1 / -20.2 | -17.6 / -35.7 | -8.4 / -20.0 | | dqs_delay / model, schematic |
| Cold training, reset to first error-free word (word clocks) | 3979 | 4235 | 4491 | at most 8192 | model, model |
| Idle exit with held codes (word clocks) | 26 | 28 | 21 | at most 128 | model, model |
| Settling wait from the Vref and termination bench (word clocks) | 4 | 7 | 4 | | model, schematic |
| Slowest tap's time constant after idle, code 15 (ns) | 3.38 | 4.55 | 2.88 | under 5 at slow (plan) | model, schematic |
| Idle current, read and strobe paths with the pads' leakage (uA) | 0.053 | 0.193 | 0.075 | | model, schematic |
| Training flags | 0 | 0 | 0 | 0 | model, model |
| Codes pd / pu / tap_r / tap_f / setting | 13 / 18 / 35 / 35 / 35 | 25 / 7 / 35 / 35 / 55 | 7 / 25 / 35 / 35 / 70 | | model, model |
| Byte statistical eye, worst DQ, at its best phase, height (mV) / width (UI) | 307 / 0.708 | 285 / 0.594 | 316 / 0.729 | | model, estimate |
| The same at each slicer's trained instant and threshold (mV / UI) | 296 / 0.708 | 309 / 0.594 | 316 / 0.724 | | model, estimate |
| Slicer noise (mV rms) | 0.31 | 0.36 | 0.25 | | model bench, schematic |
| Strobe jitter, 31 noisy edges, 90 % interval (ps rms) | 13.4 (11.1 to 17.0) | 21.1 (17.6 to 26.8) | 12.0 (10.0 to 15.3) | | model bench, schematic |
| Slicer decisions 1 mV from the trip not resolved before the clock falls, at -40 and 105 C | 0 | 0 | 0 | 0 (project row) | slicer_resolve, schematic |
| Smallest margin from a slicer's decision to its clock's fall, -40 / 105 C (ps) | 412 / 372 | 199 / 228 | 518 / 452 | | slicer_resolve, schematic |
| Slicer threshold after training, worst / mean of 20 mismatch samples (mV) | 7.9 / 4.3 | | | at most 15 | slicer, schematic and model |
| Slicer raw offset, worst of 20 samples (mV) | 12.3 | | | | slicer, schematic |
| Logic bench: failures, cases passed | 0, 23 | | | 0, at least 4 | logic, model (typical parameters, fast for two sweep cases) |
| Cold training with 25 % of decisions flipped (word clocks) | 3967 | | | at most 8192 | logic, model |
| Reset test: unknown output bits of 351 | 0 | | | 0 | reset, Icarus |
| Transistor lane, CPU s per simulated bit (read and write decks) | 2.60 | 2.37 | 2.69 | | lane, schematic |
| Worst setup slack, wclk / tx_clk / rx_clk (ns), 5 % derate | | 0.68 / 0.37 / 0.94 | 3.27 / 0.61 / 2.20 | at least 0 | `make sta` at 11bea69, unplaced synthesis on the kit's 1.08 V 125 C and 1.32 V -40 C Liberty |

The model's eye and sampling instants are predictions. Its pulse responses come from the channel ended in the IP's own read end (the pad's I-V and capacitance at the trained codes, with both slicers behind the clamp as load) and are read at din, behind the wire, rx_clamp and the slicers' input. The slicers' kick at din, measured on a clocked read end at a one and at a zero on the lane's own strobe path, ladder, channel and loads, is added to the model's levels at its sampling instant, in the sampler that the logic trains on as well. Each slicer carries its own offsets at three common modes and samples at its own strobe edge as the path deck measures it from the bench DRAM's launch, with the sampling delay and aperture window of the aperture bench. The lane takes no block value. Its sampling instants are its own clock crossings plus each slicer's decision delay, bisected with din steps on the path deck's pulses behind the real clkbuf, and its eye at those instants is the raw slicer input. The agreement rows compare that eye with the model's raw input level at its own instants, and the lane's instants with the model's, so they see the strobe path, the sampling delay and the pulses, but not the offsets, which the slicer bench judges on transistors. The statistical eye spans the byte (DQ0 to DQ3, DQS_t, DQS_c, DQ4 to DQ7), with each DQ's own neighbours, DQS crosstalk as sampling jitter, slicer noise from a `.noise` run, and strobe jitter from one supply-noise run of the strobe path at the trained setting with 10 mV rms of seeded noise on VDD (seed 20261220) and VDDQ (seed 20261221). The jitter is the rms of 31 noisy edges of both slicer clocks, each against the quiet phase of its own clock and parity, printed with its 90 % chi-square interval, and taken as Gaussian out to 7 sigma. Neighbouring edges correlate by about 0.45 to 0.7, so the interval is narrower than the true one. `make jitter` runs 121 edges (doc/supply_noise.rst). The statistical eye is an estimate at 1e-12 with that noise and jitter; it is read at its own best phase and also at each slicer's trained instant and threshold, and every level in it carries the slicers' kick at din, as in the sampler.

Each sample of the slicer bench simulates the read end and channel under its own mismatch and walks both slicers at the lowest and highest of three common modes. It trains the thresholds through the logic on a model made of those offsets and of the committed typical parameters (strobe path, ZQ tables, driver), then walks the middle common mode with each slicer at its own trained tap, because a slicer's trip moves by up to 1 mV with the other slicer's tap. It trains again on all three offsets and takes each slicer's threshold on transistors at its trained tap, from the middle walk or, where the second training moved a tap, from a walk at the stored taps. Every walk stops its transient to measure each clock's crossing and centres each slicer's test level on that crossing plus the sampling delay (in the slicer bench 49.6 ps from the committed typical parameters, in the model bench the aperture bench's delay at its corner). A walk that misses over its whole span runs again over twice the span. The worst sample is 7.9 mV against 15, the mean 4.3 mV, and all 20 samples ran. The bench splits each error into rounding, level estimate, pattern, offset bow and transistor parts.

The read front end is built for slow silicon at -40 C. The slicer's input pair is 12u x 0.4u with the clock switch above the tail mirror, because the kit's NMOS threshold at minimum length left the earlier 0.13 um pair no overdrive at the lowest common mode there, and the project row slicer_resolve holds both slicers to a decision 1 mV either side of each trip at the taps next to 0.5 V and VDDQ less 0.1 V before their clock falls, at every corner at -40 and at 105 C. Each pad carries the kit's ESD pair, and an rx_clamp (164 ohm) sits ahead of the slicers' and dqs_rx's thin-oxide gates; the channel's lumped capacitance at the IP's end is what remains of 200 fF once the pad's devices are counted (doc/pads.rst). Each clock edge of the slicers kicks din through the clamp, about -37 mV on a one and +11 mV on a zero at the sampling instant at typical, which the model and its statistical eye carry. The slicer's reference capacitor is split 70 % to VDDQ and 30 % to VSS, and in the lane with seeded board noise through a package model (`make supply-noise`, no bit error in 129 bits each way at typical and the split-supply corners) each reference followed about 0.4 of the VDDQ ripple scaled to its tap, against 0.02 to 0.09 before the split (doc/supply_noise.rst). The strobe's clk_r to clk_f spacing is within 7 ps of 833 ps at settings 0, 31 and 127 at the three locked corners (31 to 33 ps short at the crossed corner with VDD low and VDDQ high, pending), after the tap mux became a pass gate a tap, the line's loads NMOS and PMOS gates alike, and clk_f got a dummy of clk_r's loads (doc/strobe_duty.rst). `make crossed` passed all 18 runs on this front end (commit 99707c8). The strobe-jitter deck needed a 1 Tohm shunt on every node to find its operating point at slow_cold, and at fast_hot_low the held taps carry a 1/t tail after idle, from the tap mux's deselected bank nodes charging through their off switches, so the idle bench judges settling against the operating point with the ladder on (idle exit 32 word clocks there, doc/corners.rst). The trained strobe path is still 1.4 to 2.5 UI long, in coarse value 1 at every corner, and its VDD sensitivity at the trained setting is printed beside the one at setting 0 (pending strobe_path_length). The aperture and offset benches still clock the slicers from a stock buffer and drive din without the clamp; a trial on their real stages showed the kick bending the offset (4.9 mV of bow at typical) and breaking the walks at slow, so they stay on the pending list with the kick.

The lane's write copy drives txser from bench nibbles that change inside window 3. The write_launch bench runs the same deck with tx_nibble launched by four kit flops (sg13g2_dfrbp_1) on tx_clk, taken from ph270 through sg13g2_buf_2 and sg13g2_buf_4, at the ZQ codes the logic trains at its corner, at each corner at -40 and 105 C. It decides 129 bits at the DRAM pad at the eye's centre, and prints the worst time from a nibble change at txser's pins to the next rise of ph0 and from the fall of ph90 before it.

The logic never reports `trained` on a flagged training. With the ZQ resistor open and every step enabled, the pull-down step times out at code 0 with its time-out and trim-end flags and `trained` stays low, and a resistor that opens inside the averaging window now sets the trim-end flag as the counter reaches code 0 (logic bench cases zq_open_every_step and zq_open_in_window). ZQ averages 128 updates with a vote of two, and `make zq-flips` found none of flip seeds 1 to 100 more than one code from the model's answer, against 13 of 99 with the earlier 32-update window (doc/zq_flips.rst, model). The strobe sweep counts a failing setting or a one-bit step as a window's boundary only inside one coarse value. Over strobe-path shifts of -420 to +420 ps in 10 ps steps, `make sweep-scan` found no window bounded by a coarse change at typical or fast, where the earlier rule took one at 14 and 24 of 85 shifts, and at fast 13 shifts end with the no-window flag because the delay line spans only 1.7 UI there (doc/sweep_scan.rst, model). The threshold search is registered, which costs one clock of loop delay in the tracks, and over 200 model seeds the midpoint holds 2.1 mV (slicer_r) and 1.7 mV (slicer_f) at 3 sigma (doc/threshold_seeds.rst). `make sta` meets setup and hold on all three clocks at both Liberty corners, but the reset net's recovery check (-21.2 ns at 1.08 V 125 C, -6.0 ns at 1.32 V -40 C) fails before placement, because one synchroniser flop drives about a thousand reset pins unbuffered; the flow must buffer that net, and it is on the pending list with the flow rows.

The idle current at fast read 25.9 uA in earlier runs. It came from the idle deck, whose operating point left one of deser24's holding latches on its balance point, not from the circuit; the deck now starts every latch that holds through idle in a consistent state.

![read eye](doc/plots/read_eye.png)

![training trace](doc/plots/training_trace.png)

![channel loss](doc/plots/channel_loss.png)

The read eye is from the typical `lane` run (schematic) of the CI run of 07ccc8b, folded on the rise slicer's sampling instant. The training trace is the cold training of the logic bench in the same run (model, committed typical parameters): the shared counter's value against word clocks, coloured by the register it serves. The channel loss is from an .ac run of `bench/channel.spice` between 50 ohm ports.

Records sit beside these figures. doc/design_review.rst lists the review's findings and the run or test that covers each, doc/failures.rst the design failures met, doc/corners.rst the crossed corners (`make crossed`, outside CI), doc/accuracy.rst the simulator settings and the reference runs they were checked against, doc/threshold_seeds.rst threshold training over 200 model seeds, doc/zq_flips.rst ZQ training over 100 flip seeds, doc/sweep_scan.rst the strobe sweep over strobe-path shifts, doc/pads.rst the pads and ESD, doc/strobe_duty.rst the strobe's duty cycle and each block's share of it, and doc/supply_noise.rst the strobe jitter and the lane under supply noise.

## Logic

`dq_logic` runs on the 150 MHz word clock (wclk), with a 300 MHz transmit clock from ph270 (tx_clk) and the 300 MHz strobe clock from div2 (rx_clk). tx_nibble leaves on the rise of ph270, which opens txser's window 3, and must settle before ph0 rises a quarter period later and opens window 0 (flow/README.md gives the constraint). Its ports and registers follow. The steps, the crossings and the idle sequence are described in rtl/README.md.

| Port | Dir | Width | Domain | Meaning |
|---|---|---|---|---|
| wclk | in | 1 | | word clock |
| rst_n | in | 1 | async | reset, active low, released synchronously in each domain |
| tx_clk | in | 1 | | transmit clock, ph270 |
| rx_clk | in | 1 | | strobe-side clock from div2; it stops while rx_clk_en or div_rst_n is low |
| reg_addr | in | 4 | wclk | register address |
| reg_wdata | in | 16 | wclk | register write data |
| reg_we | in | 1 | wclk | register write strobe |
| reg_rdata | out | 16 | wclk | read data of reg_addr, combinational |
| tx_word | in | 8 | wclk | write data word, bit 0 leaves first |
| rd_word | out | 8 | wclk | read data word, bit 0 is the earliest bit received |
| rd_valid | out | 1 | wclk | rd_word is a word that rdfifo marked valid |
| trained | out | 1 | wclk | the last training, idle exit or return from a write ended with an error-free word, no flag has been raised since the last start (even one that software has cleared since), and the lane is neither idle nor writing |
| busy | out | 1 | wclk | the sequencer is running a step, an idle entry or an idle exit |
| flag | out | 1 | wclk | some flag bit is set |
| step | out | 4 | wclk | the sequencer's current step |
| tx_nibble | out | 4 | tx_clk | to txser d0..d3, launched on the rise of tx_clk, tx_nibble[0] leaves first |
| oe | out | 1 | wclk | driver on (write), raised once the gate has closed after odt fell |
| odt | out | 1 | wclk | termination on (read); the DRAM drives its strobe only while it sees odt high |
| pu_code, pd_code | out | 5 each | wclk | driver, termination and ZQ replica codes |
| zq_en | out | 1 | wclk | comparator and its reference on |
| zq_sel_pu | out | 1 | wclk | 0 pull-down replica against the ZQ resistor, 1 pull-up against a pull-down replica |
| zq_strobe | out | 1 | wclk | one comparator decision per rising edge |
| zq_cmp | in | 1 | async | 1 when the replica under trim is above its target resistance |
| vref_en | out | 1 | wclk | Vref ladder on |
| tap_on_r, tap_off_r | out | 64 each | wclk | slicer_r tap select, one-hot, and its complement |
| bank_on_r, bank_off_r | out | 8 each | wclk | slicer_r bank select (bank j holds taps 8j to 8j+7), and its complement |
| tap_on_f, tap_off_f, bank_on_f, bank_off_f | out | 64, 64, 8, 8 | wclk | the same for slicer_f |
| dqs_en | out | 1 | wclk | dqs_rx on |
| coarse | out | 2 | wclk | strobe delay coarse code |
| fine | out | 5 | wclk | strobe delay fine code |
| rx_clk_en | out | 1 | wclk | strobe gate of dqs_rx and the slicer and div2 clocks, open from 4 word clocks after odt rises to 6 after it falls |
| div_rst_n | out | 1 | wclk | div2 reset, low holds rx_clk stopped |
| marker_req | out | 1 | wclk | pattern read: the DRAM sends 0x01 words while it is high and restarts PRBS7 from 0x7F at its next word when it falls |
| rx_nibble | in | 4 | rx_clk | deser24 q[3:0], rx_nibble[0] earliest |

Every output is a flop or a function of flops (reg_rdata also of reg_addr) and takes a known value in reset. In reset every tap and bank select is off; one clock after release the reset code's selects turn on.

Registers are 16 bits wide. Bits not listed read 0. Software writes to the code registers and to the idle-settle register are ignored while `busy` is high; the control register can always be written, but a start is taken only while the sequencer is not busy and the lane is not idle.

| Address | Name | Access | Bits | Reset |
|---|---|---|---|---|
| 0x0 | control | rw | 0 start (self-clearing, reads 0), 1 ZQ pull-down, 2 ZQ pull-up, 3 receive training (strobe sweep), 4 word alignment, 5 threshold, 6 re-centre, 7 check, 8 idle request (1 enters idle, 0 exits), 9 write (taken while the lane is powered and the sequencer is not busy: odt off, the gate closed six clocks later, then oe on; clearing it drops oe, turns odt on and aligns the word again) | 0x00FE |
| 0x1 | status | r | 0 busy, 1 trained, 2 idle, 7:4 step, 8 slicer_r parity found by the threshold step, 9 read path out of reset, 10 FIFO overflow since the last clear | |
| 0x2 | time-outs | r, write 1 to clear | 0 ZQ pull-down, 1 ZQ pull-up, 2 strobe sweep, 3 word alignment (also after a write), 4 threshold, 5 re-centre, 6 check, 7 idle exit | 0 |
| 0x3 | faults | r, write 1 to clear | 0 pd_code at an end of its trim, 1 pu_code at an end of its trim, 2 no strobe window, 3 alignment error (first PRBS word wrong), 4 slicer_r upper track near a ladder end, 5 slicer_r lower, 6 slicer_f upper, 7 slicer_f lower, 8 re-centre fail | 0 |
| 0x4 | ZQ codes | rw | 4:0 pd_code, 12:8 pu_code | 16, 16 |
| 0x5 | taps | rw | 5:0 tap_r, 13:8 tap_f | 34, 34 |
| 0x6 | strobe | rw | 6:0 setting (32 x coarse + fine), 10:8 slip | 0, 0 |
| 0x7 | idle settle | rw | 15:0 word clocks from idle exit to the release of div2 and the FIFO | 8 |
| 0x8 | cold time | r | 15:0 word clocks from the last start to the first error-free word, 0xFFFF if the training ended without one or with a flag set | 0 |
| 0x9 | exit time | r | 15:0 word clocks from the last idle exit to the first error-free word, 0xFFFF after an idle-exit time-out | 0 |
| 0xA | counter | r | 5:0 shared counter value, 10:8 register it serves (0 none, 1 pd_code, 2 pu_code, 3 tap_r, 4 tap_f) | 0 |
| 0xB | window | r | 6:0 first and 14:8 last setting of the strobe window found by the sweep | 0 |
| 0xC | step time | r | 15:0 word clocks of the last step that ended | 0 |

All flags clear at a start, and `trained` stays low after any flag raised since then. The settle step always runs; the other steps run when their enable bit is set, in the order of the step codes. A coarse code written while the lane is running takes effect at the next start or idle exit, when the strobe clocks are gated; the fine code takes effect at once.

## CI time

CI must finish within 100 minutes on two cores and 40 on eight. Runs of `.ci/run` on clean clones of commit 7575faf with an empty HOME measured it on this machine (`/usr/bin/time -v`), one after the other with no other simulation running. The two runs printed the same figures, apart from the lane's CPU time per bit.

| Run | Wall time | CPU time | Verdict |
|---|---|---|---|
| `bash .ci/run` (eight cores), commit 7575faf | 16 min 16 s | 104 CPU minutes (6176 s user, 61 s system) | exit 0, SIGNOFF OPEN |
| `taskset -c 0,1 bash .ci/run` (two cores), commit 7575faf | 57 min 41 s | 113 CPU minutes (6702 s user, 60 s system) | exit 0, SIGNOFF OPEN |
| `bash .ci/run` (eight cores), commit deca7e2, which gives the write copy only its ZQ code sources, with ../shared beside the clone (lock compared) | 17 min 48 s | 116 CPU minutes (6923 s user, 62 s system) | exit 0, SIGNOFF OPEN, the same figures |
| `bash .ci/run` (eight cores), commit ffbf2a8, before write_launch | 22 min 48 s | 147 CPU minutes (8732 s user, 76 s system) | exit 0, SIGNOFF OPEN |
| `taskset -c 0,1 bash .ci/run` (two cores), commit ffbf2a8, before write_launch | 72 min 11 s | 140 CPU minutes (8294 s user, 76 s system) | exit 0, SIGNOFF OPEN |

Both runs of 7575faf ended with 28 of 34 rows met (the six flow rows are not built), both planted faults caught and every open item on the pending list. Each of the 26 rows that the runs of ffbf2a8 met gave the figure that the results table had from them, and the runs took less CPU time although they add write_launch: the lane's decks took 2.4 to 2.7 CPU s a simulated bit against 3.7 to 4.3, so the machine ran faster on the day, and the two pairs of runs do not compare the project's cost. In the eight-core run of 7575faf the lane took about 12.5 CPU minutes at each corner, the model bench about 6.5, dqs_delay under 2, the 20 slicer-bench samples about 19 together, the six slicer_resolve runs about 10 minutes of wall time together and the six write_launch runs 6 CPU minutes, as the benches print them. The simulator settings behind these figures and their accuracy checks are in doc/accuracy.rst.

## Commands

On a fresh machine, from the repository's root:

| Command | What it does |
|---|---|
| `make test` | Installs what is needed, then runs the pytest suite (about 2 minutes). |
| `make lane` | Runs the whole `lane` bench at typical under `signoff sim` (block benches, model, logic, transistor lane) and writes `doc/plots/read_eye.png`. It takes about 20 minutes. |
| `make logic` | Runs the logic bench (cocotb on Icarus, every case) on the committed typical model parameters. |
| `make reset`, `make synth` | The Icarus reset test of `dq_logic`, and a Yosys synthesis that fails on any latch. |
| `make sta` | Synthesises `dq_logic` against the kit's slow and fast Liberty and times it in OpenSTA with a 5 % derate and the flow's SDC (flow/), printing each clock's worst setup and hold slack and the reset net's recovery and removal; it fails on a missing report or a negative setup slack. |
| `make zq-flips` | The logic's ZQ steps over flip seeds 1 to 100 with 25 % of decisions flipped (doc/zq_flips.rst). |
| `make sweep-scan` | The strobe sweep over strobe-path shifts of -420 to +420 ps at typical and fast (doc/sweep_scan.rst). |
| `make model-params` | Regenerates `tb/logic/model_typical.json` and `tb/logic/model_fast.json` from the block benches at the typical and fast corners, under `signoff sim bench/params.toml params`, each with a pull-up ZQ table at every pd_code. |
| `make accuracy` | Reruns the lane decks against a tight reference run (doc/accuracy.rst); about an hour of four cores. |
| `make seeds` | Threshold training over 200 model seeds (doc/threshold_seeds.rst); about 10 minutes of four cores. |
| `make crossed` | Runs the zq, dqs_delay and model benches at six crossed corners outside CI (doc/corners.rst); about 2 hours of one core. |
| `make jitter` | Strobe jitter from 121 noisy edges at the trained setting at typical, slow and fast, with the byte eye it gives (doc/supply_noise.rst); about 25 minutes of one core. |
| `make supply-noise` | The transistor lane with seeded board noise on VDD and VDDQ through a package model at typical and the two split-supply corners, or without the noise (`SUPPLY_BENCH=supply_quiet`), outside CI (doc/supply_noise.rst); about 20 minutes of two cores a corner. |
| `make plots` | The channel loss and the training trace. |

Every target goes through `tools/install`, which `.ci/run` also uses. It installs the Debian packages the project needs when they are missing, checks that ngspice, Icarus, Yosys, signoff and the IHP SG13G2 PDK are on the machine, and installs numpy, scipy, scikit-rf, matplotlib, pytest and cocotb into `.venv`.

`signoff` is the project's sign-off tool and must be on the PATH. `signoff run signoff/birefdq.toml` judges every row of the specification's limits at the typical, slow and fast corners, runs the slicer mismatch bench over 20 fixed seeds at typical, slicer_resolve and write_launch at every corner at -40 and 105 C, runs the logic bench and the reset test once, and plants the logic fault and the ZQ reference fault. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item is on the pending list `signoff/pending`, which CI prints.

## Repository

| Folder | Contents |
|---|---|
| cells/ | leaf subcircuits, one a file, and the parents that wire them (dq_pad, dq_tx, dq_read, dqs_path, dqs_odt) |
| bench/ | ngspice decks and templates, the channel, the lane and the Vref and termination bench from idle |
| rtl/ | the logic, `dq_logic` and its modules |
| tb/ | the cocotb logic bench and its model parameters (tb/logic), the reset test (tb/reset) and the module tests (tb/unit) |
| birefdq/ | block measurements, link model and sampler, logic runner, waveform measurements and the bench script |
| flow/, layout/ | the SDC and the synthesis and timing scripts of `make sta`; the OpenROAD flow script and the slicer layout script are not built yet |
| signoff/ | birefdq.toml, the copied limits and the pending list |
| tests/ | pytest, with cases/, fixtures/ and faults/ |
| doc/ | design review, design failures, crossed corners, simulator accuracy, threshold seeds, ZQ flips, the strobe sweep scan, pads and ESD, the strobe's duty cycle, supply noise and jitter, and plots |
