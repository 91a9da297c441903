Design failures
===============

Each entry is a failure met while closing the lane, with its cause and the fix that was made.

Channel impedance raised by skin branches
   With all the conductor loss in the skin branches, their internal inductance (0.38 of 0.5 nH per section at 600 MHz) raised the line to about 60 ohm. The external inductance was trimmed so that the line is 50 ohm at 600 MHz.

Neighbour coupling on the trimmed inductance
   Coupling applied to the trimmed external inductance alone gave only 2 % inductive coupling, and far-end crosstalk changed sign. The coupling factor is now set so the mutual inductance is 8 % of the whole 0.5 nH per section (k = 0.33).

IFFT grid from a logarithmic sweep
   The pulse check took the smallest frequency step of a logarithmic sweep, which gave millions of IFFT points. The step is now the first frequency above 0 Hz on a linear sweep.

Strobe flight time moved with run length
   The final level of the strobe step was read from the last sample, and the 4.5 ns tail had not settled, so the flight time moved 3 ps with the run length. The exact final level (VDDQ) is used, and the run fails unless the line ends within 1 % of it.

PWL times rounded to 10 ps
   Bench PWL times were printed with five significant digits, which rounds edges to 10 ps at 250 ns and closed the eye by 0.008 UI in a check run. Times are now printed with seven digits.

Behavioural stand-in lane stopped on a small time step
   The lane deck was first closed on behavioural stand-ins of every block (B-sources, ideal switches and XSPICE flops). It stopped at about 9 ns with "timestep too small" on the bench supply, from the hard-switched B-sources and ideal switches, and softer switches did not help. A second run with stand-ins for only dqs_rx, div2 and deser24 was stopped when it proved far slower than planned (see below). The lane was then brought up directly on the transistor blocks, and the stand-in file was removed.

Pad rise too fast
   The first driver rose in 65 ps at typical. With the load returned to VDDQ the rising edge is set by the pull-down turning off, and a 1 um NMOS did that. Each leg's turn-off device is now sized like its turn-on device.

ZQ comparator hysteresis
   An SR NAND latch loaded the StrongARM outputs differently depending on its stored state, so decisions within 4 mV followed the previous result. An inverter on each output now drives a NOR latch, and decisions follow the input sign.

ZQ comparator kickback asymmetry
   The reference node (5.3 kohm with 1 pF) recovered far more slowly than the ZQ pin (120 ohm), which gave 1 to 6 mV of systematic offset. An 11.9 kohm rppd in series with each input and 200 fF on both balance the two sides. It was changed together with the latch, so its own share of the improvement was not measured.

ZQ reference pulled low by its switches
   2.4 kohm divider halves with unequal enable switches put VDDQ/2 6 mV low (7.7 mV at slow), and the slow pull-down trained two codes high. The halves are now 24 kohm with balanced switches, within 0.4 mV at every corner.

Driver pad capacitance
   Legs of single-finger unit devices gave 331 fF in read mode for six slices. Multi-finger devices with shared drains brought it to 243 fF, and the gate drivers were weakened again to keep the edges inside 100 to 250 ps.

Floating MOS-gate loads in the delay line
   NMOS-switched gate loads looked three times stronger on the first edge after the operating point than in steady state, because the switched-off gate floated near VDD less a threshold. The load channels are now tied to a static control net, so no node floats.

Delay-line bits worth less on loaded neighbours
   Back-to-back loaded stages interacted through slew, so the binary bits on the last stage pair were worth about 40 % less, with a 3 to 4 reversal and a 48 ps step at 7 to 8. Each group now has its own stage pair with identical surroundings.

Weak delay segment
   One segment's control net was pulled down through a two-high NAND stack, which starved the load channels of charge, so the segment was worth 15 % less. Every control net is now driven by a single 4 um NMOS.

Falling strobe edges barely moved with code
   With loads only on nodes that fall for a rising input, the falling-edge delay moved 62 % as far as the rising one, and clk_f ended 257 ps off clk_r at slow. Each load is now split over both nodes of its stage pair, and the mismatch is under 12 ps.

Strobe receiver idle current
   dqs_rx drew 9 uA with its tail off, because the pair still conducted from the mirror into the parked output. Both mirror nodes are now pulled high in idle and the output is gated by a NOR.

Short coarse overlap
   The last coarse tap had no following stage, so its edge was faster and the middle overlap shrank. A dummy stage now loads it.

End-to-end strobe path too slow to simulate per setting
   One end-to-end run of the strobe path with both slicers as loads costs about a minute a setting, 2.7 hours for 128 settings. The path is now simulated end to end at settings 0 and 127 and the other settings follow from the delay line's own table.

Tap-switch banks loaded the ladder
   In the first 8 by 8 tap switch every bank node (about 150 fF) hung on a ladder tap in each slicer, which gave a tap time constant of about 7 ns at typical. A tap now reaches its bank node only when that bank is selected.

Switch junctions on the reference
   Two series switches per tap, all 64 landing on the reference, added about 0.9 pF. Eight wider bank switches now land on the reference instead.

Slicer kickback residue
   A 4 um input pair left 3.7 mV on the reference at the next decision, because the kick decays with the tap time constant. A small cap_cmim from clk to the reference injected the opposite charge on each edge, and the residue was 0.66 mV with both slicers. That capacitor was later found to kick the reference during the decision it serves (about 17 mV of offset and 1.3 mV of bow on the current-source slicer), so it was removed; the steady kick it cancelled is trained out with the threshold.

Slicer decisions followed the previous one
   With a NAND latch, an input 5 mV above the tap read as the previous decision. Inverters ahead of a NOR latch removed the dependence.

Transistor lane far slower than planned
   The plan expected about one CPU second per simulated bit. The first transistor lane held about 3150 PSP devices at about 16 us an evaluation, so a time point cost 0.2 s and a short run did not finish in 15 minutes. The read and write copies now run as separate decks, the strobe pads carry only their four termination slices, and the driver slice was redesigned for a small device count.

Lean slice raised the pad capacitance (open)
   The slice was redesigned from 66 to 16 MOS devices (one data switch a side behind static code switches) to make the lane affordable to simulate. When a side is off its common node floats, so the data switch's drain junction and the on code switches hang on the pad behind the leg resistors, and the read-mode pad capacitance rose from 243 fF to 340 fF. Small code switches and narrow rppd brought it down from 521 fF, and meeting the old figure seems to need gate-side code gating, which costs devices. The lane's read eye is measured with this capacitance.

Small code switches left no pull-up codes at slow
   With the code switches dominating the legs, the legs lost about 31 % of their conductance at slow and the slow pull-up ran out of codes. A wide series data switch now narrows the corner spread.

Weak-inverter edge control spread over corners
   A weak gate inverter gave pad edges from 107 to 298 ps over the corners. A strong inverter behind a 3.7 kohm rppd gate resistor gives 108 to 201 ps.

Driver overlap on the falling edge
   A 2 um PMOS turned off the 84 um pull-up gate so slowly that pull-up and pull-down overlapped for 185 ps. A 6 um turn-off device and a 1.2 um predriver NMOS cut the overlap to 30 to 50 ps.

Strobe sweep found no window at slow
   At slow the coarse pass of the strobe sweep steps about 100 ps, and the model, which adds no noise, shows fail regions only 25 to 50 ps wide, so the pass saw no failing setting and raised the dqs flag. The slow lane then ran at the setting left by the re-centre step, 132 ps after the eye centre, and was still error-free over 136 bits each way. The logic's sweep now also counts a one-bit step of the sampled bit between two passing settings of one coarse value as a boundary, and the slow training is clean (``model`` bench at slow, setting 39, no flag).

Slip handshake never started
   The word-clock side of the slip handshake started a request only when nothing was pending, but "pending" also meant that the slip differed from the held copy, so no slip change could ever start. A request now starts whenever the request and acknowledge bits are equal.

Strobe-domain flops stayed unknown after reset
   With reset held low from time 0, rx_clk (stopped while div2 is in reset) gave no edge, so des48 and rdfifo stayed unknown in Icarus. Their resets now come from word-clock flops, which behaves the same in hardware.

False marker words
   A one-hot PRBS word arriving ahead of the markers was taken as the marker. When the old slip was already right, a marker still in flight then passed the confirmation and the first PRBS word was wrong. A marker must now be repeated by the next word, which PRBS7 can never do, because it never sends seven zeros in a row.

Threshold sums kept between trainings
   The track sums were never cleared, so a second training gave taps 27 and 20 instead of about 34 and 31. They are now cleared at each preset, and a testbench case trains twice.

Write serialiser dropped a word at start-up
   With a four-entry FIFO in ser84 the writer saw the FIFO full through the synchroniser before the reader started. It now has eight entries.

Latch check missed latches
   With read_slang an incomplete ``always_comb`` comes through Yosys as a combinational loop, not a latch cell, so a planted latch passed ``make synth``. The target now runs ``check -assert`` after synthesis.

Word alignment at its time-out
   Waiting for the slip handshake's acknowledge and a registered FIFO output made alignment 33 to 40 clocks against a 40-clock time-out. Alignment now confirms on the first 0x01 word, des48 writes the FIFO on the edge that completes a word, and the head entry is read directly, so alignment takes about 31 clocks. Its time-out is 64, twice the measured length, against the plan's budget of 20.

Training trace aliased the two taps
   The testbench first read the shared counter every other clock, while the counter alternates between the two slicers' taps every clock, so each track showed only one slicer. The counter is now read on every clock but two in 32, which go to the flag registers.

Coarse-slip case compared against a marginal sweep
   The case with a two-bit slip at a coarse step first compared its sweep with the cold run's, whose left window edge (setting 42 or 43) followed each run's own noise. It now runs the sweep twice without noise, with and without the slip, and compares those.

Threshold spread set by the neighbours' phase (open)
   Over 200 seeds of the typical model built from block benches, 384 averaged updates a track gave a midpoint spread of 3.72 mV (slicer_r) and 2.74 mV (slicer_f) at 3 sigma, against a 3 mV share (3.76 and 5.91 mV on the synthetic set). With the neighbours' PRBS7 phase held the averaging alone gives 2.45 and 2.31 mV. Each neighbour phase gives a fixed set of conditioned levels, so a longer window cannot remove it. The fractional midpoint also sits 5.4 to 6.5 mV below the eye centre. The slicer mismatch bench puts this on the upper track, which settles about 0.9 code below its median, probably from the loop delay against the conditioned levels. Neither effect has a line in the threshold budget yet (see ``doc/threshold_seeds.rst``).

Idle operating point on a latch's balance point
   In the Vref bench from idle, the operating point put slicer_r's output latch at its balance point (0.606 V on both sides), so the idle current read 39 uA instead of 5 nA at typical. A ``.nodeset`` was lost whenever ngspice fell back to gmin stepping, so the taps deck now holds the four latch outputs with ``.ic`` during the operating point.

Receiver wake hidden by the line
   A strobe started from a low level let the channel's slow dielectric branches drift the receiver's delay by about 10 ps over 5 ns, so the bench and a tight reference disagreed by one strobe edge. The strobe now starts from mid-level and the delays are steady within 2 ps.

Slow operating point on the whole read copy
   The idle bench's first deck held the whole read copy, and its operating point took about 1900 Newton iterations at slow, two thirds of its cost. It is now split into a taps deck and a pads deck, each with 300 to 700 iterations; the taps deck matched the whole copy within 1 ps at slow and the pads deck matched the DQ pad within 2 ps.

Coarse time step on a settling tail
   A 1 ns maximum step at reltol 1e-3 left the tap reference's residual 8 % off and the settling time 0.47 ns early at slow. A 200 ps step is within 30 ps of a tight reference.

Nets past the 100th node of an instance floated
   In an instance with more than 99 nodes, ngspice-45 turns a node named like a parameter (``vdd``, ``vddq``) into ``{vdd}`` and leaves it unconnected. The new slicer's supply floated and the ladder taps rose to about 1.07 V. The supplies of ``dq_read`` are now ``vdd_read`` and ``vddq_read``, the benches use ``vdd_core``, and ``receiver.select_nets`` refuses the parameter names.

Wider tap gates gave a slower reference
   Tap gates of 10 and 20 um gave a time constant of 5.4 to 5.7 ns at slow against 5.0 to 5.2 ns for 3 and 8 um, because the off gates of both slicers load all 64 ladder taps with their junctions and the decoupling dominates. The reference decoupling went down to 15 x 15 um with gates of 4/10 um (tap) and 8/20 um (bank), for 4.16 ns at slow and 0.78 mV of kickback at typical.

Wide single-finger PMOS lost drive
   The PSP model's on-resistance times width rose about 20 % at 16 um a finger and threefold at 20 um. Fingers are kept at 8 um or less.

Comparison operators in an ngspice let
   ``>`` and ``<`` in a ``let`` are output redirection, so the first one-transient aperture bisection compared nothing and ran one way. Every control expression now uses ``gt`` and ``lt``.

Echoed values split in the log
   Buffered stdout and stderr merged into one file split echoed values across lines. They are now written to separate files and joined, and printing a missing vector, which ngspice only warns about, is treated as an error.

Delay line measured from a quiet line
   Two pulses a setting from a quiet line, measuring the second, left the rising delay of coarse 3 short by 3.2 ps and the falling delay of coarse 2 long by up to 10 ps, because later pulses passing the coarse taps change the delay of an edge still in the line. The table is now measured on a strobe that runs throughout.

Glitch through the coarse tap mux
   A coarse step with a pulse in the coarse chain passed a glitch through the tap mux, which in the path anchors added a clk_r edge and shifted the pairing by a pulse (setting 127 at 1162 ps). The strobe is now held and the line drained at each coarse step, and the edge counts at din and dout must agree at the end.

Read deck barely cheaper with the smaller slicer
   Removing the decoders and link switches brought the read deck only from 8.7 to 7.3 CPU s a bit, at 3.7 iterations a time point. Most of the saving came from trapezoidal integration with KLU (4.45 s a bit), which also sat closer to the reference run than gear.

Slicer offset following the common mode
   With a switch for a tail, the input pair's overdrive grew with the common mode, so latch-pair mismatch reached the input at 0.15 to 1.3 times its size across the range and bent the offset. A narrow resistive tail starved the pair at 0.55 V and a 16u x 0.5u mirror left 12 mV of offset at slow. The tail is now a 32u x 0.3u mirror (16:1) with a larger latch pair, and the bow is under 1 mV at every corner.

Slicer bias from the top tap
   Feeding the slicer's tail mirror from tap63 pushed the ladder's current to 272 uA, over the 250 uA limit. The mirror is fed from VDD through an rppd and switched by an NMOS whose gate is on tap63, so it draws nothing from the ladder and nothing in idle.

Larger resets slowed the decision
   Reset devices of 2 um slowed decisions at 0.55 V (8.9 mV offset and 1.25 mV bow at slow). They are back at 1 um, checked for a full reset of every node.

Offset walk sampled its own kick
   Sampling din at the clock crossing caught the slicer's own kick on din, so bisections looked inconsistent. The walk samples 100 ps before the edge.

ngspice variables made after op
   Variables created after ``op`` went into the op plot and were lost when the transient started. The walk switches to the const plot first (``setplot const``).

Delay shift through a copied device wrapper
   The kit's parameter file reads the wrapper's own parameters (such as pre_layout), so a copied wrapper with delvto failed. The copied wrapper declares them all.

Binary delay bits worth more with segments on
   With the thermometer segments and the binary bits on different stage pairs, the slower edge of the segment pair raised each bit's worth from 14 to 20 ps, which gave eight reversals at typical. Every code group is now split evenly over the same four nodes, so the delay follows the total load only.

Strobe lost at slow with the loads on two nodes
   At slow, coarse 1 code 31, the fine node never finished its swing and the line stalled. The loads are spread over four nodes.

Uneven coarse steps through a transmission-gate mux
   Unselected taps coupled into dout through the off gates, so the first coarse step was 500 ps against 390 ps for the others and delays depended on pulses elsewhere in the chain. A NAND a tap and a NAND4 hold the unselected branches constant.

Slow code nets on the delay line
   Code drivers of 4 um, carrying 2.5 times more channel charge on the new line, left the first pulse after a code step 37 ps off at coarse 3. The drivers are 10 um with a stronger decode, and the measured pulse waits 0.8 ns.

Linear fill of the coarse offsets
   Simulating 41 of the 128 settings and filling the coarse offsets linearly was 1.28 ps off the per-setting reference. A midpoint at code 16 of each coarse value and a parabola bring it to 0.64 ps.

Supply step in every model build
   A supply-step slot in the path deck cost about 45 CPU s in every model build. The sensitivity moved to a 9 s run on the line deck that only the dqs_delay bench makes, which runs until clk_f has risen after the last pulse so that the last clock edge is inside the run.

ZQ codes at the wrong supply
   The ZQ decision deck and the slice deck drove the codes and the step select at VDDQ, while the logic, the lane and the whole-driver deck drive them at VDD. With VDD at 1.14 V and VDDQ at 1.26 V the replicas trained stronger than the driver and the pull-down came out at 42.7 ohm. Every deck now drives codes at VDD, and a test holds it.

No pull-up codes to spare at slow
   The data switches' spread across corners took 21 to 23 of the 32 codes and the trims were off centre (slow pd 28, pu 3). Pull-up legs 20 % wider and resized bases leave at least five codes to spare at every locked and crossed corner, for about 14 fF more pad capacitance. Legs 10 % wider left only four at slow.

Ladder units too short for the rules
   The ladder's units were 0.45 um long, below the kit's 0.50 um minimum. They are 0.5 um long and 3.2 um wide, for the same 62 ohm a unit.

Ideal termination in the read-pulse deck
   The read-pulse deck ended the victim in an ideal 60 ohm with no pad loading, so the model's eye centre sat 10.6 ps early, and the strobe flight taken from a single-ended step was 42 ps late. The channel now ends in the IP's read end, measured at the trained codes as an I-V table and a capacitance, and the strobe flight comes from a toggling differential pair.

Transistor read end too costly for the pulse deck
   The pad and both slicers as transistors in the pulse deck would have cost about 545 CPU s. They are measured once in a small dc and ac deck (about 9 s), and the pulse deck uses the table.

Noise of the whole slicer at its balance point
   A ``.noise`` of the whole StrongARM with the clock held high found the only balanced dc state with the pair's drains at 16 mV, where the gain from din to the latch was 0.0135. The noise run now takes the cell's own tail and pair with the drains at the reset level and integrates over the sampling window.

Time step in the strobe-jitter deck
   At a 50 ps maximum step quiet clock edges wandered 2 to 5 ps a period. At 20 ps a quiet run holds 0.58 ps rms and the noisy result is within 0.2 ps of a 10 ps run.

Quiet reference of the strobe-jitter deck
   The first clock edges after the operating point sat 11 to 37 ps off the periodic phase, and the strobe lines' slow tail drifted quiet edges by about 7 ps a period. The pads are driven through 40 ohm with 200 ps edges, two edges are skipped, and quiet edges must agree within 1 ps; even and odd edges each have their own quiet phase because div2 loads them differently.

Level grid next to the strobe
   For a DQ beside the strobe, a positive fixed crosstalk from the strobe started the level grid above the base level, every pattern fell off it and the eye read as closed. The grid bounds now include zero, and a known-answer test on a clock neighbour holds it.

Mismatch follows the deck order
   The kit draws each device's mismatch in the order ngspice expands the netlist, so a slicer gets different mismatch in a deck that instantiates anything ahead of it. Every ladder and slicer deck of a mismatch sample instantiates the ladder and both slicers first, in the same order, and the bench fails unless the dc taps and each walk's taps agree within 0.2 mV.

Threshold step alone timed out
   Training only the threshold step from held codes ended in a threshold time-out, because the alignment step preloads the checker that the threshold step locks. The mismatch bench runs alignment and then threshold.

Loose settings in the offset walk
   Gear at reltol 1e-3 moved the offsets at the second and third common modes of a walk by up to 7.5 mV, and a 100 ps maximum step moved a decision by a bisection step. The mismatch bench walks one tap code at a time on trapezoidal integration at reltol 3e-4.

Crossed-corner target on a fresh tree
   The crossed-corner target wrote each run's log into build/signoff, which does not exist on a fresh tree, so every run failed before signoff started. The target creates the folder first.

Offset walk without anchors
   Testing the slicer's trip every cycle without an anchor cycle made the offsets read 0.3 to 0.45 mV low, because the previous decision is still in the latch. A test decided just below the trip after a zero also differs from one after an anchor 24 mV below (0.76 mV at one sample). Every test keeps an anchor 24 mV below the tap before it.

Offset walk started too soon
   With 6 running cycles before the first anchor instead of 10, one sample read 0.46 mV low at 0.55 V, because about 4.5 mV of kickback on the reference had not settled (the rest halves every cycle). The mismatch bench starts with 8 cycles.

A larger step bought little in the walk
   A 200 ps maximum step moved walk offsets by a bisection step and saved only 5 % of the time points, because the error estimate sets the step in the quiet stretches. About 88 % of a walk's time is device loading at 4.8 Newton iterations a time point, so only fewer cycles cut it, and none found held the accuracy. The walk stays at 50 ps and a sample costs about 158 CPU s.

Walk preset with three first cycles
   Presetting the reference to its expected steady kickback with an initial condition let the mismatch walk start sooner, but with three first cycles the first anchor sat 0.8 to 0.9 mV from steady, because the first edges out of the operating point (both clocks low, which never happens in use) pull the reference down by about 1.6 mV. Six first cycles with the preset leave 0.06 to 0.17 mV, as eight did without it, and a walk whose first anchor is more than 0.3 mV from the later ones runs again the old way.

Narrow searches in the mismatch walks
   Searching the middle and top common modes over a narrow span around the offset found at 0.55 V moved offsets by 0.49 and 1.33 mV, because a decision near the trip depends on the tests before it (slicer_r decided 1 at +12.8 mV on one path and 0 at +13.7 mV on another). The mismatch walks keep their full-span searches in the original order. One round fewer at the outer common modes moved offsets by at most 0.34 mV but flipped one stored tap (a midpoint of 35.504) and was dropped too.

Longer step in the model's offset walk
   A 100 or 400 ps maximum step in the model's walk saved a quarter of the time points of the stopped cycles but moved offsets after a tap move by 0.4 to 0.76 mV at slow. The walk keeps 50 ps; only its second and third common modes are now searched over 6 mV around the offset just found, in five rounds, with the whole walk run again over the full span if one misses.

Path anchors in reverse order
   Running setting 127 first in the path deck put setting 0's measured pulse right after a halt, while div2 was still held in reset, which moved the clk_r anchor by -31 ps and clk_f by +17 ps. The path deck keeps its 0-then-127 order, and only the line table runs its coarse values from the top down.

Gate closed behind the measured pulse
   Closing the strobe gate right behind the measured pulse shortened the path run to 13.9 ns, but moved the falling delay at setting 127 by 5.7 ps, because a pulse that enters the line while the measured edge is still in the coarse chain changes that edge's delay. The gate closes only once the measured pulse has left.

One more pulse held in the path deck
   Holding a pulse that had left the source but not reached the gate saved a strobe period but moved the setting 127 clk_r anchor by 1.55 ps, with the old reset timing too, so the clock loads remember how many pulses they saw. The old rule for closing the gate is kept.

Gmin factor on the path deck
   A gmin factor of 100 cut the path deck's operating point from 2159 to 641 iterations with no change in the anchors, but dynamic gmin stepping, true gmin stepping and source stepping all failed at the crossed corners fast_hot_low and slow_cold. The deck keeps the default gmin stepping, which converges at every corner run with the looser Newton tolerance.

Aperture steps without breakpoints
   A pulse source changed with ``alter`` during a run gets no breakpoints at its new corners, so a 10 ps din edge fell across time steps of 5 to 20 ps and its measured rise time read anywhere from 16 to 24 ps in the behavioural check deck. The aperture bench now uses 20 ps edges and takes each step's time from din's own crossing.

Aperture window shrinking with the step
   With 200 to 400 mV din steps the aperture window came out 15 to 35 % shorter than with 100 mV steps, because a large input lets the latch take over sooner. The quartile searches use 25 mV of overdrive, where the quartiles hold within 2 ps down to 12.5 mV.

Sampling window off-centre in the model
   A box of an even number of samples applied with a centred convolution sat half a sample (2.5 ps) off the sampling instant. The model's box now has fractional end weights and is centred, and a test catches the old kernel.

Upper threshold track below its median
   With the tap stepping on every decision, the upper threshold track followed the pattern of conditioned levels through about six word clocks of loop delay and settled 0.6 to 1.2 codes below the median of the upper inner levels, while the lower track sat on its median. In the averaging window the tap now moves only after four more decisions of one sign than the other, which brought the 3-sigma midpoint spread over 200 model seeds from 4.1 to 2.3 mV (slicer_r) and from 4.2 to 1.8 mV (slicer_f).

Track means from the counter trace
   With the vote most updates leave the tap where it is, so the track means could no longer be rebuilt from tap changes in the trace. The testbench now reads the sequencer's own track sums at the end of the threshold step.

Logic bench on the DRAM's strobe tail
   Once the bench DRAM's strobe ran on for a few words after the termination turned off, the bench's nibble code, which took the termination as always on while the strobe ran, crashed. Decisions are now unsettled while the termination is off.

Reset test on the wrong gate edge
   The reset test wrote the idle request while the alignment after a write was still busy, so it timed the wrong gate edge. It now waits for the return to finish, clears its edge markers between measurements, and reports -1, which the runner refuses, for a missing or inconsistent delay.

Trip walk with both slicers on one code
   The mismatch bench measured each slicer's trip at its stored tap with the other slicer on the same code, a setup the receiver never has after training when the taps differ (14 of 20 samples). At one sample slicer_f's offset at tap 36 was -6.67 mV with slicer_r also on 36 and -5.92 mV with slicer_r on its stored tap 34, and about 4 mV different with slicer_r's clock stopped, so each slicer's trip depends on the other's tap and activity. The middle common mode is now walked with each slicer at its own tap, trained on the outer two, and both trips come from that walk, or from a walk at the stored taps if the three-point training moves one.

Kickback preset with one slicer on a tap
   The reference preset for a tap that carries one slicer was first set to half the shared-tap kickback. A tap with one slicer settles 6 to 14 % above the shared-tap figure instead, so the preset uses the measured factors (1.08 for slicer_r, 1.135 for slicer_f).

ZQ deck cost in netlist expansion
   About 20 of the ZQ decision deck's 32 CPU s went to expanding and parsing 32 comparator copies, and splitting the deck into groups of 8 or 4 gained nothing. One comparator now steps through the codes at the logic's own strobe rate, at 7 to 9 CPU s a sweep with every decision unchanged at the three corners.

Cheaper settings for the read copy
   Six cheaper settings of the lane's read copy (reltol 1.5e-3 and 2e-3, the default charge tolerance, trtol 14, reltol 2e-3 with chgtol 1e-16, abstol 1e-10) were run against a gear reference. None changed a decision, but each moved the slicer input by 2.1 to 2.9 mV at some bit or the mean sampling offset by more than 2 ps, except abstol 1e-10, which saved only 3 % of the iterations. The read copy keeps trapezoidal integration at reltol 1e-3.

Aperture span counted from the clock source
   A rising search over 0 to 200 ps failed at slow, because the step shifts count from the clock source's nominal crossing and clkbuf adds 72 to 132 ps, which put the slow flip at 242 ps. The search now spans 100 to 300 ps, more than 40 ps clear of every corner's flip, and a flip outside it fails the bench.

Looser tolerances in the aperture bench
   Reltol 3e-4 or 1e-3, trapezoidal integration or trtol 14 moved the aperture window by 4 to 16 ps and the delay by up to 1.2 ps, worst at slow, and the measured din edge grew from 25 to 30 to 46 ps with them. The aperture keeps gear at reltol 1e-4 with a 20 ps step and saves its time in fewer tests.

Input pair at minimum length
   The 12u x 0.13u input pair does not resolve at 0.52 V on slow devices at -40 C, because the kit's NMOS threshold is highest at minimum length and falls up to about 0.4 um; at 0.5 V of gate drive a 0.3u device carries about eight times the current of a 0.13u one. A pair of 8u x 0.3u, with the clock switch moved above the tail mirror (below it, the mirror's source swung 0.35 V at each clock edge and pulled the bias down by 0.1 V for the whole decision at slow), resolved at every crossed corner. It also cut the sampling delay from 72 to 31 ps at fast and from 109 to 63 ps at slow, which moved the aperture bench's flips out of its rising span (now 40 to 296 ps after the clock source's edge). In the clean-clone CI run with that cell, the fast corner's strobe sweep took a window of settings 29 to 31, whose upper end is the last setting of coarse value 0, so the lane sampled 312 ps from the eye centre and missed model_agreement (42 %) and sampling_agreement (34 ps); and two of 20 mismatch samples stopped because an anchor cycle of slicer_r did not decide 0. The cell was withdrawn, and the sweep's handling of a window that reaches the end of a coarse value and the anchors of the faster slicer are open.

Balance points in the idle deck
   The 26 uA of idle current at fast was not a path in the circuit. The idle deck's operating point had left deser24's q3 holding latch on its balance point, whose inverter drew the current, and held slicer_f's output latch against its own decision, which swung 330 uA right after time zero. With the 0.3 um slicer that was tried, slicer_f's StrongARM found another balance point at slow (29 uA). The deck now starts every latch that holds through idle in a consistent state.

Taps run too short at the cold slow corner
   At slow_cold the slowest tap (code 15) settles with an 8.8 ns time constant, and the idle taps run of 80 ns had not held still over its last quarter. The runs are now 100 ns long. The tap time constant there is above the 5 ns that the plan sets at slow.

Cheaper walks in the mismatch bench
   Gear at reltol 1e-3 (the model's walk setting), trapezoidal integration at 5e-4 and gear at 3e-4 were run at four samples against the mismatch bench's trapezoidal 3e-4. The first two moved walked offsets by 3.0 and 4.5 mV and trips by 1.5 and 1.1 mV, and gear at 3e-4 cost more. Against trapezoidal 1e-4 the kept setting is itself up to 0.75 mV off in the trip at one sample, and slicer_r's offset at 1.1 V moves by several bisection steps with every setting where it is large (11 to 25 mV). The walks keep their setting.

Trained on a flagged ZQ code
   With the ZQ resistor open the pull-down step timed out at pd_code 0 with its flags, yet the sequencer ran on and raised `trained` after the check step. With the resistor opening inside the averaging window the counter walked to 0, the window's mean was stored and nothing was flagged. The step now flags a counter that reaches an end of its trim inside the window, and the sequencer keeps its own record of every flag since the start, so `trained` stays low after any of them.

ZQ mean moved by flipped decisions
   A window of 32 updates, with the code moving on every decision, left a stored code more than one code from the model's answer with a quarter of the decisions flipped. The ZQ flips command run on the logic of commit 8997577 (typical tables, flip seeds 1 to 100) found 13 of the 99 seeds it could judge more than one code off, and seed 97 ended on a pd_code without a pull-up table. The window is now 128 updates, in which the code moves only after two more decisions of one sign than of the other, and none of the 100 seeds was more than one code off (ZQ training with flipped decisions). Each step grew from 208 to 228 word clocks to 592 to 612.

Word clock missed through the threshold search
   An unplaced OpenSTA run of the synthesised logic at the slow Liberty with a 5 % derate missed the word clock by 3.54 ns at 378 endpoints, on the path from the read FIFO's pointer through the head word, the conditioned-bit search, the slicer choice and the counter into the 15-bit level sums. ``make sta`` on that rtl/, with ABC's buffering, gives -1.88 ns on the same path. The search is now registered together with its track and each slicer's bit, the served slicer is chosen from that copy, and the sums add the counter's registered value one clock after the step. The tracks have one more clock of loop delay, and the vote was run again over 200 model seeds (Threshold training over seeds).

Tap midpoint as one wide multiply
   With the search registered, the rounded midpoint became the worst word-clock path (-1.69 ns at slow), a three-input 17-bit sum times 87382 shifted by 26. It is now the sum divided by 256 and then by 3 (times 171, shifted by 9). Both steps floor, and the result equals (sum + 384) / 768 for every sum the tracks can reach.

Tap selects on an unbuffered decode
   In a trial synthesis with ABC's area mapping, the decode that clears the tap and bank selects drove 0.46 pF from one NOR gate with an 8.7 ns slew and missed the word clock by 2.8 ns. The ``make sta`` synthesis maps with a delay target and lets ABC buffer and size its nets, which the OpenROAD flow will do again after placement.

Sweep window bounded by a coarse change
   With the fast model parameters and the strobe path 40 ps earlier, the strobe sweep ended on window 30 to 31, and at setting 31 the slicers sampled 299 and 355 ps before the eye centre with no flag (the sweep alone at that shift, as ``make sweep-scan`` runs it, on the logic of commit 8997577, model). Setting 32 samples 68 ps earlier than setting 31 and fell into the crossing that 28 had failed in, and the coarse pass took that failure as the window's right end. At 150 ps earlier the same happened at the left end (window 32 to 33). A boundary now counts only between two settings of the same coarse value, and the case ends on window 34 to 101 at setting 68. Over strobe-path shifts of -420 to +420 ps, no window is bounded by a coarse change any more (Strobe sweep over strobe-path shifts).

Decision steps placed on a drifting strobe period
   The path deck's first decision-delay search placed every din step from the first clock edges after the setting's measured pulse, at whole strobe periods on. The period was still settling after the setting change (clk_r from 1659.7 to 1665.7 ps over six periods, clk_f from 1670.5 to 1667.3 ps), so the steps landed up to 12 ps from where the search meant them and slicer_r's rising search ended 4.2 ps wide. Each step is now placed one period on from its own anchor edge, and the search moves by the step's offset from its clock edge as it came out.

Decisions read before they had settled
   Read 500 ps after the clock edge, a decision whose din step sat within a few ps of the flip was still between the rails (0.89 V of 1.2 V on q_f), because the latch takes up to 0.5 ns to resolve near the flip. Each decision is now read 0.85 of a period after its edge, just before the slicer's next edge, and an unresolved one fails the run.

Decision search moved the second path anchor
   With the search run on the first anchor's pulses, the second anchor's launch-to-clk delays moved by -3.5 ps (rise) and +2.3 ps (fall), because the clock loads remember the pulses they saw. The search now runs after the last anchor's measured pulse, and both anchors came out as without it (1098.63 and 2959.79 ps rising at typical).

Rising and falling flips 9 ps apart
   On the path deck at typical, slicer_r flipped 80.4 ps after its clock crossing for a rising din step and 71.2 ps for a falling one (74.3 and 69.2 ps for slicer_f), where the aperture bench had found the two within 3 ps. A follow search of 16 ps around the first flip missed the second. At fast the two lay 11 ps apart (68.6 and 57.6 ps for slicer_r, development run under the fast header), so the follow search now spans 48 ps in 5 rounds.

Sampling agreement missed at slow with the lane's own decision delay
   Once the lane's instants took each slicer's decision delay from the path deck instead of the aperture bench's delay, row sampling_agreement came out at 22.5 ps at typical and 32.6 ps at slow, against 10.3 and 15.8 ps when only the clock crossings were compared (``signoff sim signoff/birefdq.toml lane`` at each corner, schematic against model). The aperture bench clocks its slicer from a stock buffer (sg13g2_buf_2 with 10 fF), whose edge rises in 72.7 ps from 20 to 80 % at typical, while clkbuf gives the lane's slicers 38.2 ps (clk_r) and 33.6 ps (clk_f). The slicer decides later after the 50 % crossing of a slower edge, so the model's delay is 87.7 ps at typical and 109.4 ps at slow where the path deck finds 75.5 and 71.8 ps, and 92.5 and 86.6 ps. At slow, slicer_r's delay error (-16.9 ps) adds to its clock error (-15.8 ps). A development run of the aperture deck at typical with clkbuf in place of the stock buffer gave 76.9 ps. Not fixed yet: the aperture bench must clock its slicer through clkbuf with its real loads, as the path deck does.
First path anchor on unsettled pads
   The path deck measures setting 0 on the second strobe pulse, and its bench DRAM started from the rails. The channel's skin branches (about 4 ns) still moved the pads' differential level at that pulse, so it reached the pads 41 ps short of 833 ps, and the setting-0 anchors carried the error (13 ps short at the fifth pulse and under 1 ps from the fourteenth). Both lines now start at 0.45 and 0.55 VDDQ, and the pads hold their running spacing within 1 ps from the second pulse on.

Strobe duty cycle lost in the path
   With the pads settled, clk_r to clk_f was 26 to 62 ps short of the pads' spacing at settings 0 and 127 over the three corners (path deck of the dqs_delay bench, development runs). dqs_rx took 11 to 15 ps at every setting. The NAND of tap 0 sampled the loaded fine node's slow and unequal edges, so the line's share went from -24 ps at code 0 to +30 ps at code 31 at coarse 0. The NAND4 charged its stack nodes as dout rose from a lower input, so clkbuf lost 9 to 16 ps more at coarse 3 than at coarse 0, and clk_r carried the clock inputs of deser24 and div2 while clk_f carried none. The mux is now a pass gate for each tap with two inverters after them, each load of the line is an NMOS and a PMOS gate, clk_f carries a dummy of those clock inputs, and the first inverter of dqs_rx is skewed a little further to take up the rest.

Stage after the fine line skewed to a higher threshold
   A higher threshold in the stage that samples the fine node (a 5u PMOS in each tap's NAND, then a 3u PMOS in the mux inverter) was tried first against the code dependence. It cut the growth with code by only 3 to 20 ps and moved the whole spacing by 12 to 46 ps, because the stage's drive changed with its threshold, and it was dropped for the balanced loads.
Strobe jitter from nine edges
   The model bench's strobe jitter was the rms of 9 noisy edges of the worse slicer clock, from one noise seed on VDD alone, and the bench said neither the count nor that the eye takes the jitter as Gaussian to its 1e-12 depth. It now pools the noisy edges of both clocks, each against the quiet phase of its own clock and parity, with seeded noise on VDD and VDDQ, and prints the count (31) with a 90 % chi-square interval. ``make jitter`` runs 121 edges, which gave 13.6, 21.5 and 12.0 ps at typical, slow and fast against the earlier 12.8, 20.4 and 11.2 ps (Supply noise, strobe jitter and the reference).

Slicer reference blind to VDDQ ripple
   In the supply-noise lane (``make supply-noise``, schematic) each slicer's reference followed only 2 to 9 % of the VDDQ ripple scaled to its tap, at typical and at both split-supply corners, while the POD levels at the pad follow all of it. The reference capacitor returns to VSS alone, so the tap's time constant filters out ripple above a few tens of MHz. With 10 mV rms of board noise through the package, the worse slicer's eye at its sampling instants lost 27 mV at typical, with no bit error over 129 bits each way. The capacitor is being split between VDDQ and VSS in the slicer cell, and this bench has not yet run on that cell.
Sampling agreement at a coarse-0 setting
   With the ESD diodes and the secondary clamps in place, the strobe path grew by about 5 ps and training chose setting 29 (coarse 0, fine 29) in place of 34 (coarse 1, fine 2), two settings only 3 ps apart. The typical lane then missed the sampling agreement row at 38.7 ps against 30 (rise slicer -38.7 ps, fall slicer +15.3 ps, lane against model). The model had composed every coarse-0 setting from the line table and one whole-path anchor at setting 0. clkbuf's delay follows the edge that the fine line hands on, and a whole-path run at setting 29 put the rise clock 19 ps earlier and the fall clock 10 ps later than that composition. The path deck now takes a third anchor at setting 31, and the offset over the table runs linearly between the anchors of one side, which lands within 1.3 ps of the whole-path run at setting 29. The next typical lane trained to setting 34 and met the row at 14.7 ps.
Anchors above the trip at the top common mode
   With the 0.3 um input pair back in the cell, two of 20 mismatch samples (14 and 18) stopped again because an anchor cycle did not decide 0, both in the walk at tap 55 (1.1 V). The walks' din edges were not the cause: they lay more than 240 ps from every sampling instant, and slicer_f at sample 14 decided 1 at every level of its search, the anchor included. The anchor sits 24 mV below the ideal tap, which is 2.6 mV above the DC tap at code 55, and the faster cell's offsets reach -19 to -23 mV there (slicer_r at sample 18, slicer_f at sample 14), so the trip lay within about 2 mV of the anchor or below it. A walk that misses over the whole span now runs once more over twice the span, whose anchors lie about as far below such a trip as the usual ones lie below an ordinary one. The anchor check is unchanged.

Latch still open when the clock fell at slow and cold
   A slicer_resolve run at slow and -40 C with the 8u x 0.3u pair resolved 1 mV at 0.49 V in 797 to 799 ps of the 833 ps clock-high phase, and slicer_r's latch nodes came apart too late for its output latch to take a 1. A 12u x 0.3u pair resolved in 640 to 660 ps there, 16u x 0.3u gained only 10 ps more, and 12u x 0.4u resolved in 590 to 620 ps, because the kit's threshold is still falling at 0.4 um. The pair is now 12u x 0.4u.

Model blind to the slicers' kick at din
   With the 12u x 0.4u input pair (adc7af7) the typical lane's eye agreement was 16.4 % and its sampling agreement 21.9 ps, against 5.0 % and 14.7 ps with the 0.13 um pair. The lane's worse eye at its sampling instants was 350.6 mV against the model's 408.2 mV. The model read its pulses at the pad, so it missed the clamp's 5.6 ps, and it knew nothing of the slicers' kick, which now pulls ``din`` on a one 41 mV down exactly where the slicers sample. The pulses are now read at ``din`` behind the clamp, and the kick is measured in a clocked read-end transient and added to the model's levels.

Slicer benches on their real stages stop at slow
   The aperture and offset decks still clock each slicer from a stock buffer and drive din through 24 ohm into 200 fF without rx_clamp. A trial that put them on one clkbuf with its clk_f dummy, deser24 and div2 as loads, and the pad devices and rx_clamp ahead of din (commits 620f3b8 to 9154c98, not merged), gave an aperture delay of 31.8 ps at typical and 46.6 ps at slow where the stock buffer gives about 50 and 87.7 ps, and sample_error_ps 2.9 ps and model_eye_error_pct 14.2 % in a typical lane (schematic against model). It also showed what the stand-ins hide. Each clock edge kicks din by 40 to 50 mV through the clamp's 164 ohm, and it takes about 200 ps to recover. The nominal offsets at typical became -11.0, +11.2 and +22.0 mV at 0.55, 0.84 and 1.10 V for slicer_r, a nonlinear offset of 4.9 mV against 0.35 mV, more than the 4 mV that the threshold budget gives it. Both slicers bisect in one run, so a slicer whose test sits near its trip resolves late (650 ps after its edge), and that late decision pulled din 3 mV for the 200 ps up to the other slicer's edge. Two of 11 slicer-bench samples stopped on it, and at slow the model's own offset walk stopped, so the slow lane gave no figures. A slicer-bench sample cost 270 CPU s against 79. The trial is not merged. The kick must come down first (a shorter clamp resistor, or cancellation in the slicer), and the walks must keep one slicer's test away from the other slicer's decision. Both benches stay on the pending list as stand-ins.

slicer_resolve stopped on a time step at typical and -40 C
   The eight-core CI run of commit edbc902 failed one of the six slicer_resolve runs: at typical and -40 C the transient at the lower tap stopped with a time step too small at 76.27 ns, in the tail after its last test, naming the ladder's enable node, which does not move. The bench had passed at every corner and temperature on the slicer branch, before clkbuf gained its dummy load and the pads their diodes. The same deck ran through with a 40 ps maximum step in place of 50 ps and failed the same way with KLU off or a 1e12 ohm shunt. The bench now runs at 40 ps, and all six runs passed again (``signoff sim signoff/birefdq.toml slicer_resolve --corner CORNER`` at typical, slow and fast, schematic).

Strobe-jitter deck without an operating point at slow and cold
   ``make crossed`` on commit edbc902 stopped the model bench at slow_cold (ss, 1.14 V, -40 C) in the strobe-jitter deck. Gmin and source stepping failed on a singular matrix at an internal node of a deser24 latch device, and every branch current came out as NaN. Initial conditions on deser24's latches, as the idle deck sets them, did not help. A 1 Tohm shunt from every node to ground (``rshunt=1e12``) lets the operating point converge. At typical it moved the jitter of the CI deck by under 0.001 ps (13.376 ps rms over 31 edges either way). The deck now runs with the shunt, and the model bench passed at slow_cold (``make crossed CROSSED_BENCHES=model CROSSED_CORNERS=slow_cold`` on 2f90168).

Held taps still moving at fast_hot_low
   At ff, 1.14 V and 105 C the Vref and termination bench stopped on a held reference still moving by 0.138 mV in the last quarter of its 100 ns run. The tail falls as 1/t, not as an exponential. The deselected bank nodes of both slicers' tap muxes start at 0 V after idle and float, and are charged only by the subthreshold current of their off NMOS switches, which draw it from the ladder (about 6.5 nA a tap switch and 25 nA a bank switch at 40 ns). With those 14 nodes preset to 0.6 V the reference settles in 19.1 ns instead of 99.7 ns against the operating point with the ladder on (``signoff sim bench/crossed.toml tap_tail``, schematic). The held-tap run is now 200 ns long and its settling is judged against that operating point, and the cell is unchanged. On copies of the slicer cell, an NMOS (0.5u x 0.13u, gate on bank_off) parking each deselected bank on tap0 cut the settling at fast_hot_low to 29.7 ns with both slicers on code 15, but slowed the same tap at slow_cold from 31.1 to 40.8 ns (time constant 4.6 to 6.0 ns in a development run), because the banks' charge then comes off the ladder at the wake. Parked on vss instead (development run), the banks pulled the taps 6 to 9 mV down through the off NMOS tap switches at fast_hot_low.

Model offset walk at slow stopped on a late decision
   With din placed from the measured sampling delay, the model bench at slow stopped in its offset walk at 1.05 V. The preset walk missed its first-anchor rule (slicer_r 0.301 mV against 0.3), as the preset walk of the base commit had (slicer_f 0.325 mV), and the walk over the whole span from the DC tap then gave slicer_r a reference drift of 1.20 mV against 1 mV, where the base commit's had 0.31 mV. At slow a test within 0.2 mV of the trip at that tap decides about 800 ps after its clock edge, and the reference is read 100 ps ahead of the next anchor's nominal edge while it is still moving by about 6 mV every 100 ps. Whether the late decision falls to 0 or 1 moved that reading by about 2 mV, and the last anchor carries the most weight in the drift fit. The two runs parted at one such decision (slicer_r at 1043.74 mV, a 1 before and a 0 after), which the new din edges tipped. The model's walks now run once more over twice the span after a miss over the whole span, as the slicer bench's do, and that walk met both rules (drift 0.64 and 0.68 mV). The drift rule and the anchor check are unchanged.

Kick rest read while the latches settled
   On the strobe path the kick deck first took the rest level over the 0.5 ns before the first clock edge. In that span, with no clock edge yet, the slicers' latches left the state the operating point had found them in and moved ``din`` on the one by +2 and then -4 mV. The kick on a one at 50 ps then differed by 0.45 mV between runs at 2 and 5 ps maximum step. The rest is now the operating point, read before the strobe's first edge, and the two runs agree within 0.17 mV.

Write nibble launched inside window 0
   tx_clk was taken from ph0, whose rise opens txser's window 0 and passes d0 at once. A nibble launched on that edge reached txser a clock tree and a clock-to-output later, so for that time the previous nibble's d0 went out again. The lane's write copy could not show it, because its bench nibbles change 300 ps ahead of ph0, inside window 3, and the flow's SDC gave tx_nibble a fifth of the period as output delay, which does not describe the quarter-period window either. The write_launch bench, with four sg13g2_dfrbp_1 on tx_clk behind sg13g2_buf_2 and sg13g2_buf_4 (commit 3d2886c, development runs under ``signoff sim``, schematic), had 15 errors in 129 bits at slow and at ss 1.14 V -40 C, with the nibble changing 460 to 463 ps inside window 0; at typical it had no error but a write eye of 212 to 220 mV and 0.34 UI. tx_clk is now ph270, whose rise opens window 3, and the SDC requires tx_nibble to settle 0.1 ns before ph0 rises and not to change before its launch edge. The same bench then had no error at every corner at -40 and 105 C, each nibble change 365 to 589 ps ahead of the rise of ph0 and 235 to 445 ps after the fall of ph90. txser is unchanged.
