Supply noise, strobe jitter and the reference
=============================================

The read strobe reaches the slicers through a long CMOS path on VDD (dqs_rx, the delay line and clkbuf, 0.5 to 0.9 ns at the shortest setting), so noise on VDD moves the slicer clocks. The model bench measures that jitter in one transient of the strobe path with seeded noise on VDD and VDDQ, and the statistical eye takes it as Gaussian. A second run, outside CI, puts board noise through a package model onto the transistor lane. It shows how far each slicer's reference follows VDDQ ripple, which the POD levels at the pad follow in full. Every figure on this page comes from schematic runs, and the statistical eyes are model estimates built on them. Each table names the commit whose circuits it ran.

Strobe jitter run
-----------------

``bench/strobe_jitter.sp`` holds the strobe path from the pads to both slicer clocks at the trained setting, with both slicers and deser24 as loads and the termination at the trained pull-up code. The bench DRAM drives the pads through 40 ohm at 600 MHz with 200 ps edges. VDD and VDDQ stay quiet for five strobe periods and then each carries 10 mV rms of noise, made of Gaussian samples every 0.5 ns joined by straight lines and scaled so that the joined waveform has that rms. Its power is 3 dB down near 0.64 GHz. VDD takes seed 20261220 and VDDQ seed 20261221, so the two rails are independent. VDD feeds the whole strobe path and its loads, and VDDQ feeds the termination. The bench DRAM's levels stay quiet.

Every rising edge of clk_r and clk_f is counted. The first edge after the operating point is dropped, and the quiet edges after it set a quiet phase for each clock and each parity of edge, because div2 loads alternate edges differently. The quiet edges of one parity must agree within 1 ps, or the run fails. Edges in the first noisy period were only partly under the noise and are left out. Every later edge is a noisy edge, and its shift from the quiet phase of its own clock and parity is its jitter, so a shift of the mean counts too. The strobe jitter is the rms over the noisy edges of both clocks, and it is printed with the edge count and a 90 % interval.

A run asked for E edges has ceil(E / 2) + 1 noisy periods, because each clock rises once a period. The model bench asks for 30 and gets 31 (16 noisy periods, 21.5 periods in all). ``make jitter`` asks for 120 and gets 121 (61 noisy periods). A run that comes out short of the edges asked for fails.

The interval takes the noisy edges as independent Gaussian samples of zero mean, so n times the squared ratio of the rms to sigma is chi-square with n degrees of freedom:

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Noisy edges
     - Lower end (times the rms)
     - Upper end (times the rms)
   * - 30
     - 0.828
     - 1.274
   * - 31
     - 0.830
     - 1.268
   * - 120
     - 0.905
     - 1.120
   * - 121
     - 0.905
     - 1.119

Note that neighbouring edges are not independent. A clk_f edge follows a clk_r edge by 0.83 ns and sees much of the same noise, and the runs below put the correlation of each noisy edge with the next at 0.44 to 0.69. For edges that correlate as a first-order process with coefficient r, the rms carries the information of about n (1 - r^2) / (1 + r^2) independent edges, which is 0.64 n at r = 0.47 and 0.35 n at r = 0.69. The printed interval is therefore narrower than the true one. The 31 edges of CI are worth about 15 to 21 independent ones, and the 121 edges of ``make jitter`` about 43 (slow) to 82 (fast).

The statistical eye takes the jitter as Gaussian out to 7.0 sigma, the depth of its 1e-12 contour. No run of this length can test the tails. The assumption rests on the noise itself being Gaussian and on the path's delay being close to linear in 10 mV of supply, and it covers one noise seed.

Statistical eye at the trained setting
--------------------------------------

The byte eye is read in two ways. ``model_stat_eye_height_mv`` and ``model_stat_eye_width_ui`` are read at the eye's own best phase and centre level, as before. ``model_stat_eye_trained_height_mv`` and ``model_stat_eye_trained_width_ui`` read the same eyes at each slicer's trained sampling instant (the path deck's instant at the trained setting, in the bit the sweep chose) and at its threshold (the trained tap's ladder voltage plus the slicer's offset at that level). The height is the passing run of levels at that instant that holds the threshold, and the width is the passing run of phases at the threshold's level that holds the instant. Each figure is the worst over the eight DQ and both slicers, and the bench names the line and slicer (``DQ3/f``). A slicer whose point fails reads as a closed eye of zero height and width.

For example, at typical the rise slicer samples 28 ps after the eye centre and the fall slicer 24 ps before it, so the trained height (DQ3, fall slicer) is 15 mV below the best one. Both thresholds sit 3 mV above the eye's centre level, which leaves the width where it was.

Results of make jitter
----------------------

``make jitter`` runs ``signoff sim bench/noise.toml jitter --corner CORNER`` at typical, slow and fast, one ngspice process at a time (``BIREFDQ_WORKERS=1``). Each run builds the model and trains cold exactly as the model bench does, prints the model bench's statistical figures from its 30-edge jitter run, and then prints them again (names with ``long_``) from a 120-edge run at the same setting. ``long_high_`` figures read the eye once more at the upper end of the long run's interval. The figures below come from one ``make jitter`` on the code of commit 3031354 and the circuits of 59f57c1, before the strobe's duty-cycle repair and the new slicer.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - typical
     - slow
     - fast
   * - Trained setting
     - 34
     - 52
     - 59
   * - Jitter from 31 edges, CI run (ps rms, 90 % interval)
     - 13.3 (11.0 to 16.9)
     - 21.2 (17.6 to 26.9)
     - 11.6 (9.7 to 14.8)
   * - Jitter from 121 edges (ps rms, 90 % interval)
     - 13.6 (12.3 to 15.3)
     - 21.5 (19.5 to 24.1)
     - 12.0 (10.8 to 13.4)
   * - clk_r / clk_f alone, 121 edges (ps rms)
     - 13.9 / 13.3
     - 21.3 / 21.7
     - 12.2 / 11.8
   * - Correlation of each noisy edge with the next, 31 / 121 edges
     - 0.47 / 0.45
     - 0.59 / 0.69
     - 0.45 / 0.44
   * - Byte eye at its best phase, 31-edge jitter (mV / UI)
     - 347.5 / 0.714
     - 311.8 / 0.594
     - 365.3 / 0.734
   * - Byte eye at its best phase, 121-edge jitter (mV / UI)
     - 344.3 / 0.703
     - 310.5 / 0.583
     - 364.3 / 0.729
   * - Byte eye at its best phase, upper end of the interval (mV / UI)
     - 342.0 / 0.682
     - 300.5 / 0.547
     - 360.3 / 0.708
   * - Byte eye at the trained setting and taps, 31-edge jitter (mV / UI)
     - 332.3 / 0.714
     - 325.8 / 0.594
     - 365.3 / 0.734
   * - Byte eye at the trained setting and taps, 121-edge jitter (mV / UI)
     - 331.3 / 0.708
     - 324.5 / 0.583
     - 364.3 / 0.729
   * - Byte eye at the trained setting and taps, upper end (mV / UI)
     - 326.0 / 0.682
     - 315.5 / 0.547
     - 360.3 / 0.708
   * - CPU of the 120-edge run (s)
     - 148
     - 138
     - 197

Jitter moves the width much more than the height, because the eye's sides are steep in phase and flat in level. The 121-edge jitter lies inside the 31-edge interval at every corner and 1.5 to 3 % above the 31-edge figure, and it narrows the byte eye by 0.005 to 0.011 UI. At the upper end of its interval the eye loses another 0.02 to 0.04 UI. The earlier figures (9 edges of the worse clock, VDD noise alone) were 12.8, 20.4 and 11.2 ps.

The trained reading can come out above the best-phase one, as at slow, because the best-phase height is read at the middle of the open phases rather than where the eye is tallest. At fast the fall slicer samples 4 ps before the eye centre, on the same phase step as the best reading, and its threshold leaves the width as it was, so the two readings agree.

The same ``make jitter`` on the circuits of commit adc7af7 (the strobe's duty-cycle repair, the 0.4 um slicer pair and the pads' ESD) gave the figures below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - typical
     - slow
     - fast
   * - Trained setting
     - 35
     - 55
     - 70
   * - Jitter from 31 edges (ps rms, 90 % interval)
     - 13.4 (11.1 to 17.0)
     - 21.1 (17.6 to 26.8)
     - 12.0 (10.0 to 15.3)
   * - Jitter from 121 edges (ps rms, 90 % interval)
     - 13.7 (12.4 to 15.3)
     - 21.5 (19.5 to 24.1)
     - 12.3 (11.1 to 13.8)
   * - Byte eye at its best phase, 121-edge jitter (mV / UI)
     - 344.8 / 0.703
     - 311.8 / 0.583
     - 364.5 / 0.729
   * - Byte eye at its best phase, upper end of the interval (mV / UI)
     - 340.0 / 0.682
     - 301.5 / 0.547
     - 360.3 / 0.708
   * - Byte eye at the trained setting and taps, 121-edge jitter (mV / UI)
     - 334.8 / 0.708
     - 342.5 / 0.589
     - 367.0 / 0.729
   * - CPU of the whole run (s)
     - 529
     - 484
     - 538

CPU time
--------

The 30-edge run replaces a run of 10 noisy periods that counted each clock on its own (9 edges) and took the worse clock. Back to back at typical, outside signoff, the old run took 38.3 and 44.7 CPU s in two tries and the new one 48.4 and 59.2 s, so the model bench gains about 10 to 15 CPU s a corner. Reading the eye at the trained point adds no simulation, and the slicer's noise run now goes beside the jitter run when ``BIREFDQ_WORKERS`` allows two processes.

Lane with supply noise
----------------------

``make supply-noise`` runs ``signoff sim bench/noise.toml supply_noise --corner CORNER`` at typical and at the split-supply corners vdd_low_vddq_high and vdd_high_vddq_low, two ngspice processes at a time. Each run trains cold and runs the lane decks at the trained codes exactly as the ``lane`` bench does (``birefdq.lane.run_lane``), and prints the same figures. The only change is to the decks' supplies. Every supply source of the IP (``vvdd_rd``, ``vvddq_rd``, ``vvdd_dqs``, ``vvddq_dqs`` in the read copy, ``vvdd_w`` and ``vvddq_w`` in the write copy) becomes a 0 V source from a die rail, so its current is read as before. Each die rail is fed from a noisy board rail through the package, and the bench DRAM's own supplies stay quiet.

.. list-table::
   :header-rows: 1
   :widths: 35 20 45

   * - Element, each of VDD and VDDQ
     - Value
     - Reason
   * - Package inductance
     - 1 nH
     - two bond wires and a lead of a wire-bonded package in parallel
   * - Package resistance
     - 0.05 ohm
     - the same path's wire and lead resistance
   * - Die decoupling
     - 200 pF
     - the decoupling that a chip places around one byte, outside this IP
   * - Series resistance of the decoupling
     - 1 ohm
     - damps the package resonance (356 MHz) to a Q near 2, as the channel resistance of MOS decoupling does
   * - Board noise
     - 10 mV rms
     - the same 2.5 % of the rail at three sigma as the jitter run
   * - Noise samples
     - every 1 ns, Gaussian, joined by straight lines
     - white up to about 100 MHz and 3 dB down near 320 MHz, so the noise spans the band above about 40 MHz where the reference misses VDDQ ripple, and the package resonance shapes it
   * - Seeds
     - 20261222 (VDD), 20261223 (VDDQ)
     - independent rails

The run prints each rail's ripple at the die (rms and peak to peak of the die rail less its nominal level, from 4 ns on, with the lane's own currents through the package included). It also writes each slicer's reference node (``xread.xslicer_r.ref`` and ``xread.xslicer_f.ref``) and prints two figures from it. ``referred_sample_eye_r_mv`` and ``referred_sample_eye_f_mv`` are each slicer's eye at its own sampling instants, as the lane bench's ``lane_sample_eye`` figures are, but with din taken against the reference as it moves instead of against its DC tap. ``reference_r_follow`` and ``reference_f_follow`` give the share of the VDDQ ripple, scaled to the tap's fraction of VDDQ, that each reference follows (1 when it follows in full).

The package resonance raises the 10 mV rms at the board to 14 to 17 mV rms at the die (about 90 mV peak to peak), and the lane's own currents add to it. ``make supply-noise SUPPLY_BENCH=supply_quiet`` runs the same package with the board noise off, as a baseline with the lane's own currents alone.

Results before the split reference capacitor
--------------------------------------------

The runs below are of the code of commit 22bad30 and the circuits of 59f57c1, where each slicer's reference capacitor still returned to VSS alone and the reference was read at the sampling instant. The quiet lane column is the ``lane`` bench in the CI run of cfa0be7, whose circuits are the same.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure
     - typical, quiet lane
     - typical, package without noise
     - typical, noise
     - vdd_low_vddq_high, noise
     - vdd_high_vddq_low, noise
   * - Bit errors, write plus read
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Bits compared, less-counted direction
     - 129
     - 129
     - 129
     - 129
     - 129
   * - Read eye at the slicer input (mV / UI)
     - 411 / 0.935
     - 428.1 / 0.941
     - 403.5 / 0.925
     - 420.8 / 0.927
     - 381.5 / 0.924
   * - Worse slicer's eye at its sampling instants, against the DC tap (mV)
     - 401
     - 417.3
     - 391.1
     - 429.9
     - 355.5
   * - The same against the moving reference, r / f (mV)
     - not probed
     - 453.7 / 409.0
     - 436.2 / 381.7
     - 474.4 / 420.1
     - 395.1 / 346.4
   * - Die ripple, VDD / VDDQ, read copy (mV rms)
     - ideal sources
     - 0.8 / 10.3
     - 14.5 / 16.9
     - 14.5 / 17.1
     - 14.5 / 16.6
   * - Reference ripple, r / f (mV rms)
     - not probed
     - 8.8 / 8.8
     - 9.7 / 9.8
     - 9.3 / 9.4
     - 10.0 / 10.2
   * - Share of the VDDQ ripple that the reference follows, r / f
     - not probed
     - 0.11 / -0.05
     - 0.09 / 0.03
     - 0.09 / 0.03
     - 0.09 / 0.02

No run had a bit error, over 129 bits each way, which proves no low error rate. At typical the board noise took 25 mV from the read eye and 26 to 27 mV from the worse slicer's eye at its sampling instants, against the DC tap or against the moving reference alike. The POD levels at the pad follow VDDQ, while the references followed only 2 to 9 % of the scaled VDDQ ripple with the board noise on (-5 to 11 % without it, where the ripple is the lane's own). Much of the closure is likely VDDQ ripple on din that the threshold does not share, though the VDD noise also moves the sampling instants.

Each reference carries about 9 mV rms without any board noise. That part comes from the slicer's own kickback and the lane's currents, not from VDDQ, and it costs the referred eye 8 to 10 mV against the DC tap in every run.

The package alone already puts 10 mV rms (46 mV peak to peak) on the die's VDDQ from the read copy's own termination current, and the read eye came out 17 mV taller than in the quiet lane, likely because that ripple follows the data. The lane carries one DQ and the strobe of the byte, so the other seven DQ's share of that current is missing from the package. Their switching is stood in for by the board noise only, which is not correlated with the data.

On these circuits, at vdd_low_vddq_high the rise slicer's clock crossing came out 36.3 ps from the model's prediction, over the 30 ps of the project's sampling-agreement row. That row judges the quiet lane at the locked corners, which this run is not. The same corner with the package and no board noise gave 39.6 ps, so the noise is not the cause. No lane with ideal supplies has been run at this corner, and the cause is not known yet. That run had no bit error either, with a read eye of 444.8 mV and 0.941 UI and the worse slicer at 455.5 mV against the DC tap and 446.8 mV against the moving reference, so the board noise took 24 to 27 mV there, as at typical.

Results with the split reference capacitor
------------------------------------------

The slicer now returns 70 % of its reference capacitor to VDDQ and 30 % to VSS, with a 12u x 0.4u input pair, and the pads carry the kit's ESD diodes and the clamp ahead of the slicers. The runs below are ``make supply-noise`` and ``make supply-noise SUPPLY_BENCH=supply_quiet`` at typical on the circuits of commit adc7af7. That reading of the reference at the sampling instant turned out to hold the slicer's own kick: the reference falls by about 22 mV within 60 ps of its clock edge and by 30 mV at 400 ps, and is back within 1 mV before the next edge. The kick belongs to the decision and its offset, not to the supply, so the reference is now read 20 ps before each clock crossing (``package.held_before_edges``), and the follow share and ripple are taken at the same points. The referred figures below were computed with that reading from the waveforms these runs recorded, and the other figures are as the runs printed them.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Figure
     - typical, package without noise
     - typical, noise
     - vdd_low_vddq_high, noise
     - vdd_high_vddq_low, noise
   * - Bit errors, write plus read
     - 0
     - 0
     - 0
     - 0
   * - Bits compared, less-counted direction
     - 129
     - 129
     - 129
     - 129
   * - Read eye at the slicer input (mV / UI)
     - 407.9 / 0.939
     - 381.5 / 0.922
     - 385.8 / 0.917
     - 328.5 / 0.919
   * - Each slicer's raw eye at its sampling instants, r / f (mV)
     - 392.4 / 365.7
     - 384.3 / 342.2
     - 430.7 / 383.6
     - 369.5 / 335.0
   * - The same against the reference as each decision starts, r / f (mV)
     - 382.1 / 355.8
     - 376.3 / 343.0
     - 422.6 / 383.7
     - 362.0 / 336.0
   * - Die ripple, VDD / VDDQ, read copy (mV rms)
     - 0.8 / 10.3
     - 14.5 / 16.9
     - 14.5 / 17.2
     - 14.5 / 16.6
   * - Reference ripple before the clock edges, r / f (mV rms)
     - 3.3 / 3.5
     - 6.2 / 5.9
     - 6.4 / 5.9
     - 6.1 / 5.7
   * - Share of the VDDQ ripple that the reference follows, r / f
     - 0.43 / 0.42
     - 0.41 / 0.41
     - 0.42 / 0.39
     - 0.41 / 0.40
   * - Sampling instants against the model, worse slicer (ps)
     - 22.4
     - 19.8
     - 22.1
     - 19.6

No run had a bit error, over 129 bits each way. Against its moving reference each slicer's eye is now within 10 mV of its raw eye, and with the board noise on it is as large or within 8 mV. The references follow about 0.4 of the VDDQ ripple scaled to their taps, where the capacitor to VSS alone followed 0.02 to 0.09. That is less than the 70 % split would give, and the reason is not known yet; the item stays on the pending list. At vdd_low_vddq_high the rise slicer now samples 22.1 ps from the model's prediction, under the 30 ps of the sampling-agreement row, against 36.3 ps on the earlier circuits.

The package without noise shows what the model does not hold. The lane's own termination current puts 10 mV rms on the die's VDDQ through 1 nH, and the worse slicer's eye at its instants is 366 mV there, against about 390 mV in the typical lanes with ideal supplies during this work. The model agreement of these runs (11.6 % without noise, 17 to 20 % with it) compares a packaged lane with a model built on ideal supplies, and is no row.
