Pads and ESD
============

Every pad of the lane carries the kit's primary ESD pair, ``diodevdd_2kv`` from the pad to VDDQ and ``diodevss_2kv`` from VSS to the pad. They sit in ``dq_pad`` beside the six driver slices and in ``dqs_odt`` beside the four termination slices, so every deck that places a pad gets them. The pair adds about 52 fF to a pad at its mid level. Each diode cell also holds the kit's well diode between VDDQ and VSS, which is where most of the diodes' leakage goes at 105 C.

The thin-oxide gates of both slicers and of ``dqs_rx`` sit behind a secondary clamp, ``rx_clamp``. It is the kit's own secondary protection with a shorter resistor: 164 ohm of rppd (w 2 um, l 1 um) from the pad side to the gates, and a ``dantenna`` to VSS and a ``dpantenna`` to the receiver's own VDD at the gate side, sized as in the kit's I/O cell. The kit's cell uses about 550 ohm, which behind two slicers would be a 13 ps time constant. We keep the resistor short because the slicers' 30 fF already make it 5 ps.

.. list-table::
   :header-rows: 1
   :widths: 12 12 60

   * - Cell
     - Port
     - Meaning
   * - rx_clamp
     - pad
     - pad side, after the wire from the pad
   * -
     - gate
     - receiver side, to the slicers' ``din`` or a ``dqs_rx`` input
   * -
     - vdd
     - the receiver's own supply, cathode of the upper clamp diode
   * -
     - vss
     - ground, anode of the lower clamp diode and the rppd's body

The DQ pad's clamp is placed in the decks, between the wire estimate and ``dq_read``'s ``din``, so ``din`` stays the slicers' input and the lane's read eye is still taken at the gates. The two strobe clamps are inside ``dqs_path`` ahead of ``dqs_rx``.

Near end of the channel
-----------------------

The specification gives 200 fF of pad and ESD at each end of the channel. At the controller's end that total now holds the pad's own devices, and the channel's lumped capacitor (``lumped`` on ``chan3`` and ``chan1``) keeps only the pad metal. Decks with no IP pad on a line keep the whole 200 fF there, as do the neighbours and the far end.

.. list-table::
   :header-rows: 1
   :widths: 24 12 12 18 12

   * - Pad
     - Diodes
     - rx_clamp
     - Receiver gates
     - Lumped
   * - DQ in the read lane
     - 52 fF
     - 4 fF
     - 30 fF (two slicers)
     - 114 fF
   * - DQ in the write lane
     - 52 fF
     -
     -
     - 148 fF
   * - DQS_t, DQS_c
     - 52 fF
     - 4 fF
     - 13 fF (``dqs_rx``)
     - 131 fF

The devices are taken at 600 MHz and 0.84 V at typical (``channel.near_end_devices``, schematic), and a test holds each row within 1.5 fF of 200 fF. The write lane holds no receiver, so the receiver's share stays in its lumped part. In the idle deck the slicers sit in the taps deck, so the DQ line there carries 144 fF. The model's read pulses follow the same split, because the read-end table that terminates them already holds the pad's devices (see below).

The driver's slices are not part of the 200 fF. With them the DQ pad presents about 575 fF in a read (read-end table plus pad metal).

Edge and eye
------------

A read edge at the pad (100 ps source edge, 60 ps from 20 to 80 %) reaches the slicers' gates 5.1 ps later and 0.6 ps slower with the slicer's 12u x 0.4u input pair (``channel.clamp_edge`` at typical, schematic), against 4.0 ps with the earlier 0.13 um pair. The strobe path from the pads grows by the same amount, 665 ps at setting 0 against 661 ps before (``dqs_delay`` at typical, schematic).

The slicers' kickback now reaches ``din`` through 164 ohm in place of 2 ohm. In the typical lane run with the 0.13 um pair ``din`` moved by 13 to 17 mV from the pad within 150 ps after each clock edge while the pad itself was flat, and by up to 22 mV at fast. The read eye at ``din`` was therefore 2.5 mV and 0.005 UI smaller than at the pad, and its centre 6 ps later (410.2 mV and 0.935 UI at the pad, 407.7 mV and 0.930 UI at ``din``). The reference side of each slicer sits on its decoupling capacitor and does not move, so the slicer benches, which drive ``din`` directly, do not see this kick. A shorter resistor would halve it (about 80 ohm at the minimum rppd length of 0.5 um and a width of 2 um), at the cost of CDM margin.

Against the last CI run, the lane runs on this change (commit ec633e8, schematic against model) moved the sampling agreement from 10.3 to 14.7 ps at typical, from 15.8 to 20.0 ps at slow and from 10.1 to 12.7 ps at fast, and the eye agreement from 1.37 to 5.02 %, from 3.82 to 6.41 % and from 1.07 to 5.32 %. The lane's clock offsets from the eye centre stayed within 2 ps of that run, because the strobe and the data are both 4 ps later. The read eye at ``din`` lost 3, 4 and 12 mV at typical, slow and fast (407.7, 389.6 and 415.1 mV), the most at fast, where the kick is strongest.

The model at din
----------------

The model reads its DQ pulses at ``din``. In the read-pulse deck each DQ line ends in the read-end table's I-V, with the capacitance of the pad's own devices at the pad. Behind it sit the 2 ohm and 20 fF wire estimate, the real ``rx_clamp`` and a capacitor for both slicers' input. The read end measures that split at the trained codes through two more ammeters, one ahead of the wire and one at ``din``, so the table still holds the whole pad with both slicers behind the clamp.

.. list-table::
   :header-rows: 1
   :widths: 20 60

   * - Read-end value
     - Meaning
   * - ``dq_f``
     - the DQ pad in a read, as before (461 fF at typical)
   * - ``receiver_f``
     - the part behind the pad's devices: wire, clamp and slicers (54 fF)
   * - ``din_f``
     - both slicers' input at ``din`` (30 fF)

The strobe pads are still read at the pads, because the path deck measures the strobe from there through its own clamps. At typical (development run, schematic) the victim's pulse at ``din`` crosses half its height 5.6 ps after the pad's and peaks at the same 580 mV. The base level and the crosstalk's peaks move by less than 0.3 mV.

Kick at din
-----------

With the 12u x 0.4u pair the kick is far larger than it was with the 0.13 um pair, and it depends on the bit. In the typical lane run of this change (schematic), ``din`` on a one fell 41 mV below the pad within 20 to 40 ps of the clock crossing, then rose 13 mV above it for about 250 ps. On a zero it moved by -7 mV and then +14 mV. The slicers sample 41 ps after the crossing, right in the dip, so the lane's eye at its sampling instants is 41 mV (rise slicer) and 39 mV (fall slicer) lower on ``din`` than on the pad delayed to ``din`` (374.6 against 416.0 mV and 350.6 against 389.4 mV, ``python -m birefdq.kick`` on the run). The tool takes the delay from the data crossings, 14.1 ps here, because the kick's tail after a one still lifts ``din`` at the next crossing. With the clamp's own 5.6 ps in its place the pad's eye is within 2.3 mV of these figures. That is most of the 55 mV gap between the lane and the model with the pulses at ``din`` alone, and it is nearly the same every cycle, so the kick belongs in the model.

The model takes the kick as a measured block value. ``channel.read_kick`` builds two read ends as the lane builds its own, one held at a one and one at a zero. In each end the bench DRAM holds the victim and both neighbours of chan3 through 40 ohm, the neighbours are terminated at 60 ohm, and the pad drives both slicers through the wire estimate and ``rx_clamp``. The slicers take their taps from a reference ladder of their own and drive ``deser24``. Each end also has its own strobe pads, chan1 lines, termination and ``dqs_path`` (``rx_clamp``, ``dqs_rx``, ``dqs_delay``, ``clkbuf`` and ``div2``), strobed by the bench DRAM as in the path deck. Every clock net therefore carries exactly the lane's load. The two ends share nothing but ideal sources, and their clocks cross within 0.1 ps of each other. The slicers decide at the tap nearest the middle of the two levels. The one is a lone one's peak and the zero sits a quarter of that above the base level.

The run goes on until ``clk_f`` has risen four times. The kick is ``din`` less its level at the operating point, averaged over the last two rising edges of each slicer's clock. We take the rest at the operating point because once the strobe is under way, and before the first clock edge, the slicers' latches leave the state the operating point found them in and move ``din`` by 2 to 4 mV. The model adds the kick at its own sampling delay after the clock crossing, interpolated linearly in the level between the two measured levels.

The deck runs at setting 35, the setting that training chose at typical, because the kick is needed before training. The kick follows the clock's edge rather than its delay, and at setting 0 it moved by less than 0.1 mV at 50 ps. We use chan3 itself in place of a 50 ohm Thevenin source, because the line brings the controller package and the pad metal that a plain 50 ohm left out. The maximum step is 5 ps, which moved the kick by 0.17 mV at 50 ps against 2 ps for less than half the CPU time (115 against 253 CPU s). The setting and step comparisons are development runs of ``read_kick`` at typical (codes 18 and 13, tap 36, schematic) before the ladder was added.

The ladder matters more than the strobe path. With the taps on an ideal source, as in the stand-in deck, the kick at 50 ps was -40.1 mV on a one and +9.9 mV on a zero. With the ladder it is -37.0 and +11.0 mV (the same development runs). The stand-in deck, with an ideal strobe into ``clkbuf``, no ``deser24`` or ``div2`` and 50 ohm at the pad, gave -41.0 and +8.7 mV.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Time after the clock crossing
     - 20 ps
     - 40 ps
     - 60 ps
     - 200 ps
   * - Kick on a one at 1.079 V (mV)
     - -38.6
     - -41.0
     - -33.9
     - +20.3
   * - Kick on a zero at 0.643 V (mV)
     - -8.8
     - +5.7
     - +13.3
     - +0.1

The table is from the ``read_kick`` deck of the typical model bench run on commit 128a38b (codes 18 and 13, tap 35, setting 35, schematic), which took 165 CPU s against 101 CPU s for the stand-in deck. At the model's sampling delay of 49.6 ps the kick is -37.2 mV on a one and +10.7 mV on a zero, against -41.4 and +8.4 mV from the stand-in deck. The statistical eye moves every level by the same kick. On the typical model bench the byte's statistical eye went from 305.75 to 307.0 mV at its best phase and from 294.25 to 295.75 mV at the trained setting and taps, and the model's eyes at the two slicers' instants from 385.1 and 358.9 mV to 386.9 and 360.6 mV (commits 901bb3e and 128a38b, model). The width at the best phase stayed at 0.708 UI, and at the trained setting it went from 0.703 to 0.708 UI.

.. list-table::
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - Typical lane, schematic against model
     - Pulses at the pad (adc7af7)
     - Pulses at din
     - With the kick
     - Kick on the lane's stages
   * - Model eye against the lane (%)
     - 16.43
     - 15.60
     - 2.44
     - 2.66
   * - Sampling agreement (ps)
     - 21.86
     - 16.13
     - 16.13
     - 16.09
   * - Model's worse eye at its instants (mV)
     - 408.2
     - 405.3
     - 359.2
     - 360.8
   * - Lane's worse eye at its instants (mV)
     - 350.6
     - 350.6
     - 350.6
     - 351.5

Each column is one ``signoff sim signoff/birefdq.toml lane --corner typical`` run, on commits adc7af7, bcb9f9d, 1677827 and 128a38b. Training chose pd 13, pu 18 and setting 35 in all four, and taps 36 in the first three and 35 in the last. The lane's read eye was 390.5 mV and 0.932 UI in the first three and 390.0 mV and 0.932 UI in the last. The kick does not move the model's sampling instants, so the sampling agreement keeps the 16.1 ps that reading at ``din`` gave. A run on commit 2ee45c3, with the strobe path but the taps still on an ideal source, gave 2.10 % and 16.09 ps with the model's worse eye at 358.9 mV. The lane's own kick on the last run (``python -m birefdq.kick``) was -43.2 mV on a one and +10.2 mV on a zero for the rise slicer and -37.2 and +13.8 mV for the fall slicer, at their decision delays of 41.8 and 41.0 ps. Slow and fast have not been run with these changes.

Leakage
-------

In idle the parked DRAM holds every line at VDDQ. The diodes' well junctions leak from VDDQ, which the idle deck's supply currents count. The pads themselves draw current from the line through the lower ESD diode, the lower clamp diode and the off slices. The idle deck meets each pad through an ammeter and adds these pad currents to the idle current, which the model bench prints as ``idle_pad_leakage_ua``.

.. list-table::
   :header-rows: 1
   :widths: 16 18 18 24

   * - Corner
     - Idle current (uA)
     - Of which pads (uA)
     - Before the ESD change (uA)
   * - typical
     - 0.050
     - 0.015
     - 0.036
   * - slow
     - 0.183
     - 0.041
     - 0.139
   * - fast
     - 0.099
     - 0.005
     - 0.093

The figures come from ``signoff sim signoff/birefdq.toml model`` at each corner on commit db624be (schematic), and the earlier column is the CI run of cfa0be7, which counted the supplies alone. At slow the supplies draw 3 nA more than before, which is the six well junctions at 105 C. Operating-point runs of the diode pair and of ``rx_clamp`` alone gave 1.1 nA from VDDQ and 2 pA from the pad for each pair, and 0.5 nA from the pad for each clamp, at slow. The rest of the pad current is the off driver and termination slices, which the idle current did not count before.
