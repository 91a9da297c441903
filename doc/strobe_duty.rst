Strobe duty cycle
=================

One strobe setting serves both slicers. clk_r rises on the strobe's rising edge and clk_f on its falling edge, so the two clocks sit half a strobe period (833 ps) apart only if the path from the pads to clkbuf delays both edges alike. The plan budgets that spacing at 10 ps at settings 0 and 127 at every corner, shared by dqs_rx, dqs_delay and clkbuf (birefdq architecture, Blocks). Every figure on this page is from the schematic.

How the path keeps both edges alike
-----------------------------------

Each load of the delay line is an NMOS gate on its control net with a PMOS gate of the same size on the net's complement. An NMOS gate holds most of its capacitance above its threshold, so with NMOS loads alone every loaded node fell more slowly than it rose, and the stage after the fine line saw edges whose shapes differed more as the code rose. With both halves the load is close to symmetric about VDD/2. The coarse chain's fixed loads are split in the same way, and the complement nets have their own wide drivers, so a code still settles within a strobe period.

The tap mux passes the selected tap through a pass gate onto one node, with two inverters after it. Every tap sees the same stages, so its edges do not depend on its place in the mux. The NAND4 it replaces charged its stack nodes when a lower input made dout rise, which slowed the rising edge at the higher coarse values.

clkbuf drives deser24 and div2 from clk_r, so clk_f carries a dummy inverter with the same input size, and both drivers see the same load.

What remains is trimmed in dqs_rx. The amp node rises through the mirror more slowly than it falls, and the first inverter after it is skewed to a low threshold (2.4u NMOS, 1.2u PMOS). That skew sets the duty cycle of the whole path, and it is the place to retune if another block of the path changes. Going from 2u/1.5u to 2.4u/1.2u moved clk_f 22, 29 and 17 ps later against clk_r at typical, slow and fast, so it is a sensitive setting.

Measurement
-----------

The ``dqs_delay`` bench runs the path deck from the bench DRAM through the channel and pads into both slicers, deser24 and div2, at settings 0 and 127, and prints for each setting:

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Figure
     - Meaning
   * - ``clock_spacing_error_ps_S``
     - clk_r to clk_f spacing less the launch's own (833 ps), at setting S. A negative value brings clk_f in early.
   * - ``clock_spacing_dqs_rx_ps_S``
     - dqs_rx's share, from the pads to its output
   * - ``clock_spacing_dqs_delay_ps_S``
     - dqs_delay's share, its input to its output
   * - ``clock_spacing_clkbuf_ps_S``
     - clkbuf's share, to the clock pins of the slicers

The shares add up to the error from the pads, which differs from the printed error by the channel's share (under 1 ps). The bench DRAM starts both lines near the running strobe's mean level, because from the rails the channel's slow skin branches cut the second pulse at the pads by 41 ps, and setting 0 is measured on that pulse.

Results
-------

The first three columns are from ``signoff sim signoff/birefdq.toml dqs_delay --corner C`` on this design. The last column is the same deck on the cells of commit 59f57c1 with the settled start (development runs of the path deck).

.. list-table::
   :header-rows: 1
   :widths: 22 12 14 14 14 24

   * - Corner, setting
     - dqs_rx (ps)
     - dqs_delay (ps)
     - clkbuf (ps)
     - Error (ps)
     - Error before (ps)
   * - typical, 0
     - 7.0
     - -9.8
     - -1.4
     - -3.4
     - -46.7
   * - typical, 127
     - 6.5
     - -5.7
     - -1.6
     - -0.8
     - -40.0
   * - slow, 0
     - 17.6
     - -15.1
     - -2.2
     - 1.2
     - -55.2
   * - slow, 127
     - 17.0
     - -8.8
     - -2.2
     - 6.0
     - -62.4
   * - fast, 0
     - 2.2
     - -4.5
     - -1.3
     - -2.7
     - -33.9
   * - fast, 127
     - 2.1
     - -2.7
     - -0.6
     - -1.2
     - -25.6

Before the change dqs_rx took 11 to 15 ps at every setting. The line's share grew from -24 to +30 ps over the codes of coarse value 0 at slow, and clkbuf's grew by 9 to 16 ps from coarse value 0 to 3.

Within a coarse value the error still moves a little with the code. In development runs of the path deck with the balanced loads but before the dqs_rx trim, which moves every setting alike, the error rose by 6, 3 and 1 ps from code 0 to code 31 of coarse value 0 at typical, slow and fast, and by 3, 1 and 1 ps over coarse value 3. The model benches at typical, slow and fast trained settings 34, 54 and 67, where development runs of the path deck give -3.4, +4.7 and -2.1 ps. Transistor lanes (``signoff sim signoff/birefdq.toml lane --corner C``) trained the same settings, and clk_f came 2.2 ps early, 7.6 ps late and 1.9 ps early against clk_r at typical, slow and fast (clock crossings less eye centre of -86.6 and -88.8, -45.1 and -37.5, -72.0 and -73.9 ps for clk_r and clk_f).
