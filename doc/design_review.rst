miyodac design review
=====================

The plan was reviewed before design by reading it against the specification, its
budgets and the kit's model and Liberty files. The table keeps each fault that was
shown with a failing case, how it was fixed, and the run that covers it now. A cover
marked pending names the part of the design that will carry it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 14 30 21

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ``ff_hot`` with ``pd`` high and the clock running, the 19 decoder flip-flops
       kept clocking. About 38 fJ per cycle each gives roughly 55 uA against the 2 uA
       limit, and a decoder in d_cosim would hide it.
     - blocks ``powerdown_current``
     - The decoder register is clocked by NOR(clk, pd), one static gate, so it stops
       in power-down. Decoder leakage is budgeted at 0.1 uA.
     - ``rtl/miyodac_decoder.sv`` has the gate. Pending: the logic bench that fails
       on a register clock edge while ``pd`` is high, and the routed decoder on the
       kit's cell SPICE in the ``powerdown`` bench.
   * - R2
     - The 200 uA enters ``vbn`` near 0.75 V, so at 1.08 V a plain cascoded PMOS
       output leg has 0.33 V for two devices and falls into triode.
     - blocks ``full_scale_p``, ``full_scale_n``
     - Wide-swing PMOS cascode with its own cascode bias, wide devices at short L.
       The unit source came out with ``vbn`` near 0.5 V, which adds headroom.
     - ``fullscale`` prints ``vdda - vbn`` and the Vds of each PMOS at every corner.
       Pending: the supply sweep from 1.08 V to 1.20 V at ss and -20 C.
   * - R3
     - With ``iref`` sent to ``vss`` in power-down, the pin, the input diode and the
       large PMOS gate all recharge at 10 uA on release, which takes 143 to 190 ns
       at ``ss_cold`` and more with 1 pF on the reference.
     - risks ``wake``
     - ``iref`` keeps flowing in its input diode in power-down, the gain is split
       into an NMOS 1:4 into a 40 uA PMOS diode and a PMOS 1:5, and the wake budget
       has a line for each node.
     - ``wake`` prints the time at which ``iref``, the PMOS gate, ``vcas`` and ``vbn``
       each come within 0.1% of final. One run with 1 pF on the reference is in the
       design notes.
   * - R4
     - One LSB is 0.39 mV on a node near 1.15 V, and the default reltol of 1e-3
       accepts about three LSB there.
     - risks every LSB-level row
     - LSB-level benches read the two termination probe currents at reltol 1e-4.
     - The null step and the reltol comparison of ``settling`` in the design notes.
   * - R5
     - A bench that starts in power-down leaves every driver flip-flop at its
       operating-point state, possibly metastable near half the supply.
     - risks ``powerdown_current``, ``full_scale_*``
     - Every bench pulses ``rst_n`` and clocks three codes in with ``pd`` low before
       it measures.
     - ``powerdown`` averages 100 whole cycles from 200 ns after ``pd`` rises and
       fails unless every switch gate is within 50 mV of a rail.
   * - R6
     - A model with unit errors, output resistance and one time constant settles a
       1-LSB step 67 to 90% faster than the transistors.
     - risks ``model_settling``
     - The model also takes the clock-to-switch delay, cell skew and glitch charge
       from block runs.
     - Pending: the ``model`` bench.
   * - R7
     - The output swing was quoted at the low resistor corner. At the high corner and
       85 C the termination is about 135 ohm, so ``outp`` sits at 0.945 V at 1.08 V.
     - minor
     - The output range is ``vdda - 0.135 V`` to ``vdda`` and the headroom floor is
       0.945 V.
     - Pending: ``fullscale`` and ``settling`` at the two crossings before the
       corners close.
   * - R8
     - The LSB unit and the 51-unit diode are odd groups and cannot both sit on the
       single centre slot.
     - minor
     - The LSB unit takes the centre, the diode is 25 symmetric pairs and one unit
       beside the centre, and the layout script prints each centroid offset.
     - Pending: the array layout.
   * - R9
     - With ``pd`` high the code may keep moving at 100 MS/s. The register stops, but
       its input gates still follow every code change, about 100 million rising
       transitions per second on the four LSBs alone, which uses up the 0.4 uA left
       in the budget at 3 fF each.
     - blocks ``powerdown_current``
     - The first gate on each ``code`` pin is a static NAND that ``pd`` forces to a
       constant, kept in its own module so synthesis cannot fold the pin into the
       decoding.
     - ``powerdown`` changes the code every cycle during its measurement. Pending:
       the routed decoder as transistors in that bench, and a flow setting that
       keeps input buffers off the code pins.
