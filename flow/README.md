# Logic timing

`make sta` maps `dq_logic` onto the kit's standard cells with Yosys (read_slang, because Yosys's own reader rejects prbs_chk.sv) and times the netlist in OpenSTA at the slow (sg13g2_stdcell_slow_1p08V_125C) and fast (sg13g2_stdcell_fast_1p32V_m40C) Liberty corners. The OpenROAD flow script will read the same SDC. Both corners are wider than the specification's slow and fast corners, so the figures are pessimistic.

| File | Contents |
|---|---|
| dq_logic.sdc | clocks, derate, port delays, false paths, drive and load |
| synth.tcl | Yosys script: read_slang, synth, flop and cell mapping, netlist |
| abc.script, abc.constr | ABC mapping with buffering and sizing, and the drive and load it assumes |
| sta.tcl | OpenSTA script: one report per corner, clock and check |

The netlist is mapped once, against the slow Liberty, and the same netlist is timed at both corners, as the flow will do. ABC maps for a 3.333 ns delay target (the transmit and strobe clocks) and buffers its own high-fanout nets. In a trial without the buffering, one decode in the tap selects drove 0.46 pF and missed the word clock by 2.8 ns.

## Constraints

| Clock | Period | Ports |
|---|---|---|
| wclk | 6.667 ns (150 MHz) | register bus, tx_word, rd_word, rd_valid, status, every lane control |
| tx_clk | 3.333 ns (300 MHz), ph270 | tx_nibble |
| rx_clk | 3.333 ns (300 MHz) | rx_nibble |

The three clocks are asynchronous groups, because every crossing is a two-flop synchroniser, a Gray-pointer FIFO or the slip handshake. The derate (0.95 early, 1.05 late) is in the SDC, because this ORFS has no derate variable and the SDC reaches every stage.

Each input and output but tx_nibble gets a fifth of its clock's period as external delay. Every such port meets a flop on the same clock close by: the host's bus on wclk, deser24 on rx_clk, and the lane's switches and enables, which are flop outputs. A fifth covers that flop's clock-to-output or setup and a short wire, and it is the share the stock ORFS designs use.

tx_clk is ph270, whose rise opens txser's window 3. tx_nibble must settle at txser before ph0 rises a quarter period later and opens window 0, so its output delay is the period less that quarter, with 0.1 ns of the quarter kept for txser's gate and the wire (2.600 ns, leaving 0.733 ns). Its minimum output delay is 0, because the launch edge is also where ph90 falls and closes window 2 and txser's d3 latch, so tx_nibble must not change before it. rst_n and zq_cmp are false paths, because each is synchronised by two flops in every domain it reaches. Inputs are driven by sg13g2_buf_2 and every output carries 10 fF.

## Results

`make sta` prints the worst slack in ns of each clock's setup and hold at each corner (`wclk_setup_slow`, `rx_clk_hold_fast` and so on) and of the reset's recovery and removal (`reset_recovery_slow` and so on). It fails when a report is missing or cannot be read, and when a setup slack is negative. The reports stay in build/sta.

| Figure | slow | fast |
|---|---|---|
| wclk setup | 0.678 | 3.274 |
| wclk hold | 0.277 | 0.118 |
| tx_clk setup | 0.368 | 0.612 |
| tx_clk hold | 0.253 | 0.108 |
| rx_clk setup | 0.935 | 2.197 |
| rx_clk hold | 0.277 | 0.118 |
| reset recovery | -21.231 | -5.952 |
| reset removal | 0.557 | 0.223 |

Slack in ns from `make sta` on the unplaced netlist (7057 cells, 1117 flops) of the rtl/ and flow/ of commit 11bea69. The worst wclk path runs from slicer_f's upper level sum in the sequencer into its tap value. tx_clk's worst setup path at slow runs from ser84's pointer synchroniser into the upper half of the nibble; the tx_nibble ports have 0.447 ns of setup slack at slow and 0.612 ns at fast, and set tx_clk's hold slack at both corners. The reset's recovery is shown but not gated. Each reset synchroniser drives every flop of its domain directly (5.9 pF on the word clock's reset), and before placement nothing buffers that net. The max slew and capacitance violations in build/sta/electrical.rpt all lie on the word clock's reset and the read path's reset. The flow's repair_design will build these reset trees, and its report is where recovery must be met.
