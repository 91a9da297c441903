ZQ training with flipped decisions
==================================

This page is written by ``make zq-flips`` (``python -m birefdq.zq_flips``), and its figures come from the run named below.

Each ZQ step averages the counter over a fixed window of 128 updates, in which the code moves only after two more comparator decisions of one sign than of the other, and stores the rounded mean. We check here how often a quarter of flipped decisions still moves a stored code by more than one code from the model's answer. Every figure on this page is a model figure, with the logic (``dq_logic``) in Icarus under the cocotb testbench.

What was run
------------

The run used the comparator tables of ``tb/logic/model_typical.json`` at logic commit 9caa524. For each seed the pull-down step runs alone from the reset code, and the pull-up step then runs alone from its reset code with the pd_code found loaded. Each comparator decision is flipped with probability 0.25, drawn from the seed. A pd_code is judged against the pull-down nearest 40 ohm in the model's driver table (code 12), and a pu_code against the pull-up whose resistance lies nearest the pull-down's at the pd_code found. A seed whose pd_code has no pull-up table in the parameters cannot run its pull-up step and is listed as not judged. The run took 496 CPU seconds.

Results
-------

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - Value
   * - Seeds run
     - 1 to 100 (100)
   * - Decisions flipped
     - 25.3 %
   * - Runs judged
     - 100
   * - Runs more than one code off
     - 0
   * - pd_code more than one code off
     - 0
   * - pu_code more than one code off
     - 0
   * - pd_code less the answer, runs
     - +0 in 54, +1 in 46
   * - pu_code less the answer, runs
     - -1 in 67, +0 in 33
   * - Seeds more than one code off
     - none
   * - Seeds not judged (no pull-up table at their pd_code)
     - none
   * - Seeds with a flag
     - none
   * - Seeds with an environment failure
     - none
   * - Pull-down step (word clocks)
     - 592 to 612
   * - Pull-up step (word clocks)
     - 592 to 612
