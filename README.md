# birefdq

birefdq is the controller side of a DDR-style DQ byte at 1.2 Gb/s per pin on IHP SG13G2 (sg13_lv, 1.2 V). It drives writes through a pseudo-open-drain driver of six 240 ohm slices, terminates reads with 60 ohm, and samples them with two StrongARM slicers on a delayed read strobe. ZQ codes and both slicer thresholds are trained by sign-sign LMS on one shared up/down counter, and the trained codes are held through idle so that wake-up needs no retraining.

```
 ph0..ph270 (bench, 300 MHz)
 d0..d3 ──► txser ──► predrv ──► 6 x drv_slice ──┐
                                  (4 pull-ups = ODT)├─ DQ pad ─ channel ─ bench DRAM
            vref_ladder ──► slicer_r ◄─────────────┤   (40 ohm driver, 60 ohm ODT)
 q[3:0] ◄── deser24 ◄────── slicer_f ◄─────────────┘
              ▲  div2          ▲ clk_r / clk_f
              └──── clkbuf ◄── dqs_delay (coarse + fine) ◄── dqs_rx ◄─ DQS_t/DQS_c ─ channel
 zq_cmp ◄─ ZQ pin ─ bench 240 ohm to VDDQ
```

One DQ bit and its read strobe are built at transistor level. The logic (serialiser stages, FIFO, sequencer, PRBS checker, registers and the shared counter) is not built yet; its training algorithm runs as a Python reference on the link model (`birefdq/training.py`), and the lane uses the codes it finds.

## Results

All figures below are from the schematic (transistor netlists, no layout is drawn yet), run by `signoff sim signoff/birefdq.toml BENCH` at each corner. The lane carries 158.8 bit times of PRBS7 each way, and the bits compared are counted after a settling window. A short run proves no low error rate. Codes come from the Python training reference run on the model that the same bench builds from its block simulations.

| Figure | typical | slow | fast | Limit | Bench |
|---|---|---|---|---|---|
| Bit errors, write plus read | 0 | 0 | 0 | 0 | lane |
| Bits compared, less-counted direction | 136 | 136 | 136 | at least 127 | lane |
| Read eye height at the slicer input (mV) | 410 | 393 | 429 | at least 250 at slow | lane |
| Read eye width (UI) | 0.94 | 0.94 | 0.94 | at least 0.55 at slow | lane |
| Model eye height against the lane (%) | 0.79 | 0.20 | 1.07 | at most 20 | lane |
| Read energy (pJ/bit) | 7.90 | 7.13 | 8.72 | at most 18 at typical | lane |
| Rise slicer's sampling instant less eye centre, lane / model (ps) | +27 / +29 | +132 / +125 | +5 / +19 | | lane |
| Fall slicer's sampling instant less eye centre, lane / model (ps) | -11 / +7 | +122 / +126 | -23 / +6 | | lane |
| Pull-up / pull-down / termination after ZQ (ohm) | 39.6 / 39.3 / 59.4 | 39.8 / 39.6 / 59.8 | 39.6 / 39.5 / 59.5 | 36 to 44, 54 to 66 | zq |
| Largest DQS delay step (ps) | 21.8 | 25.8 | 16.4 | at most 30 at slow | dqs_delay |
| DQS fine range (ps) | 552 | 732 | 424 | at least 330 at fast | dqs_delay |
| DQS reversals | 0 | 0 | 0 | 0 | dqs_delay |
| Strobe path at the shortest setting (ps) | 793 | 1135 | 586 | | dqs_delay |
| Training on the model, reset to last step (word clocks) | 2317 | 2063 | 2385 | | model, lane |

At slow the coarse pass of the strobe sweep found no window and raised the dqs flag, so the slow lane ran at setting 124, which samples 132 ps after the eye centre. The lane was still error-free there, and the fault is on the pending list (design review finding 16). The training figures are from the Python reference, not from the logic, so the cold_training and idle_exit rows stay open.

The typical lane run cost 11.6 CPU seconds per simulated bit (read and write copies together, 158.8 bit times each, `cpu_s_per_bit` of the `lane` bench at typical), against about 1 s in the plan. The read copy holds about 1500 PSP devices, and the 64:1 tap switches of the two slicers are more than half of them. One whole `.ci/run` on a clean clone with an empty HOME took 63 minutes on 8 cores and ended in SIGNOFF OPEN, with every open item on `signoff/pending`.

![read eye](doc/plots/read_eye.png)

![channel loss](doc/plots/channel_loss.png)

The read eye is from the typical `lane` run (schematic), folded on the rise slicer's sampling instant. The channel loss is from an .ac run of `bench/channel.spice` between 50 ohm ports.

## Commands

On a fresh machine, from the repository's root:

| Command | What it does |
|---|---|
| `make lane` | Installs what is needed, then runs the transistor lane at typical under `signoff sim` (block benches, model, training, lane) and prints errors, bits compared, eye and energy, and writes `doc/plots/read_eye.png`. It takes about 55 minutes on one core. |
| `make test` | Installs what is needed, then runs the pytest suite. |

Both go through `tools/install`, which `.ci/run` also uses. It installs the Debian packages the project needs (make, patch, rsync) when they are missing, checks that ngspice, signoff and the IHP SG13G2 PDK are on the machine, and installs numpy, scipy, scikit-rf, matplotlib, pytest and cocotb into `.venv`.

`signoff` is the project's sign-off tool and must be on the PATH. `signoff run signoff/birefdq.toml` judges every row of the specification's limits at the typical, slow and fast corners. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item is on the pending list `signoff/pending`, which CI prints.

## Repository

| Folder | Contents |
|---|---|
| cells/ | leaf subcircuits, one a file, and the parents that wire them (dq_pad, dq_tx, dq_read, dqs_path, dqs_odt) |
| bench/ | ngspice decks and templates, the channel and the lane |
| rtl/, tb/ | the logic and its benches, not built yet |
| birefdq/ | the block measurements, link model, training reference, waveform measurements and the bench script |
| flow/, layout/ | the OpenROAD flow script and the slicer layout script, not built yet |
| signoff/ | birefdq.toml, the copied limits and the pending list |
| tests/ | pytest, with cases/, fixtures/ and faults/ |
| doc/ | design review, design failures and plots |
