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

RESULTS_TABLE

## Commands

On a fresh machine, from the repository's root:

| Command | What it does |
|---|---|
| `make lane` | Installs what is needed, then runs the transistor lane at typical under `signoff sim` (block benches, model, training, lane) and prints errors, bits compared, eye and energy, and writes `doc/plots/read_eye.png`. |
| `make test` | Installs what is needed, then runs the pytest suite. |

Both go through `tools/install`, which `.ci/run` also uses. It installs the Debian packages the project needs (make, patch, rsync) when they are missing, checks that ngspice, signoff and the IHP SG13G2 PDK are on the machine, and installs numpy, scipy, scikit-rf, matplotlib, pytest and cocotb into `.venv`.

`signoff` is the project's sign-off tool and must be on the PATH. `signoff run signoff/birefdq.toml` judges every row of the specification's limits at the typical, slow and fast corners. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item is on the pending list `signoff/pending`, which CI prints.

## Repository

| Folder | Contents |
|---|---|
| cells/ | leaf subcircuits, one a file, and the parents that wire them (dq_pad, dq_tx, dq_read, dqs_path, dqs_odt) |
| bench/ | ngspice decks and templates, the channel and the lane |
| birefdq/ | the block measurements, link model, training reference, waveform measurements and the bench script |
| signoff/ | birefdq.toml, the copied limits and the pending list |
| tests/ | pytest, with cases/, fixtures/ and faults/ |
| doc/ | design review, design failures and plots |
