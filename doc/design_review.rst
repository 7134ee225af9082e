miyodac design review
=====================

The plan was reviewed before design by reading it against the specification, its
budgets and the kit's model and Liberty files (R1 to R8). The first-cut schematic was
then reviewed from its netlists, its CI run and the waveforms of its benches (R10 to
R16), and the plan as changed for those findings was reviewed once more by hand
calculation (R17 to R21). R9 came from a case found in the decoder, and R22 from the
routed decoder. The built macro was reviewed again (R23 to R30), and so was the plan as
changed for those findings (R31 to R35). The table keeps each fault that was shown with
a failing case, how it was fixed, and the run that covers it now.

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
     - ``rtl/miyodac_decoder.sv`` has the gate. ``logic`` fails on a register clock
       edge while ``pd`` is high, and ``powerdown`` simulates the routed decoder on
       the kit's cell SPICE.
   * - R2
     - The 200 uA enters ``vbn`` near 0.75 V, so at 1.08 V a plain cascoded PMOS
       output leg has 0.33 V for two devices and falls into triode.
     - blocks ``full_scale_p``, ``full_scale_n``
     - Wide-swing PMOS cascode with its own cascode bias, wide devices at short L.
       The unit source came out with ``vbn`` near 0.5 V, which adds headroom.
     - ``fullscale`` prints ``vdda - vbn`` and the Vds of each PMOS at every corner.
       The supply sweep at ss and -20 C moves full scale by 0.65% from 1.08 to
       1.20 V, against 0.2%, which ``signoff/pending`` keeps as a missed budget.
   * - R3
     - With ``iref`` sent to ``vss`` in power-down, the pin, the input diode and the
       large PMOS gate all recharge at 10 uA on release, which takes 143 to 190 ns
       at ``ss_cold`` and more with 1 pF on the reference.
     - risks ``wake``
     - ``iref`` keeps flowing in its input diode in power-down, the gain is split
       into an NMOS 1:4 into a 40 uA PMOS diode and a PMOS 1:5, and the wake budget
       has a line for each node.
     - ``wake`` prints the time at which ``iref``, the PMOS gate, ``vcas`` and ``vbn``
       each come within 0.1% of final. The fix was later replaced by that of R12,
       which opens the reference path in power-down again.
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
     - ``powerdown`` sleeps 2 us with the clock stopped, then takes windows of four
       whole cycles with the clock and codes running, and fails unless every switch
       gate is within 50 mV of a rail in them.
   * - R6
     - A model with unit errors, output resistance and one time constant settles a
       1-LSB step 67 to 90% faster than the transistors.
     - risks ``model_settling``
     - The model also takes the clock-to-switch delay, cell skew and glitch charge
       from block runs.
     - ``model`` at the three corners, which prints both settling times, each
       component and the model's time without its glitch term. The glitch turned
       out to be a doublet, so the model takes a feedthrough and a recovery pulse
       on each side of each edge (R28).
   * - R7
     - The output swing was quoted at the low resistor corner. At the high corner and
       85 C the termination is about 135 ohm, so ``outp`` sits at 0.945 V at 1.08 V.
     - minor
     - The output range is ``vdda - 0.135 V`` to ``vdda`` and the headroom floor is
       0.945 V.
     - ``make crossings``: at ss with rsil high, 85 C and 1.08 V full scale was
       0.980 mA and settling 1.74 ns, and at ff with rsil low, -20 C and 1.32 V
       1.011 mA and 1.02 ns (design notes).
   * - R8
     - The LSB unit and the 51-unit diode are odd groups and cannot both sit on the
       single centre slot.
     - minor
     - The LSB unit takes the centre, the diode is 25 symmetric pairs and one unit
       beside the centre, and the layout script prints each centroid offset.
     - ``layout/miyodac_array.py`` prints each group's centroid offset and stops at
       one pitch (0.020 pitch for the diode, 0 for the rest). DRC, LVS and the
       ``array`` row in ``signoff/miyodac_array.toml``, and every bench of
       ``signoff/miyodac.toml`` on the extracted array.
   * - R9
     - With ``pd`` high the code may keep moving at 100 MS/s. The register stops, but
       its input gates still follow every code change, about 100 million rising
       transitions per second on the four LSBs alone, which uses up the 0.4 uA left
       in the budget at 3 fF each.
     - blocks ``powerdown_current``
     - The first gate on each ``code`` pin is a static NAND that ``pd`` forces to a
       constant, kept in its own module so synthesis cannot fold the pin into the
       decoding.
     - ``powerdown`` changes the code every cycle during its measurement, with the
       routed decoder as transistors, and ``flow`` sets ``DONT_BUFFER_PORTS`` and
       fails unless every code pin drives exactly one NAND input.
   * - R10
     - The full-scale rows run without mismatch. The 30 ``linearity`` samples of the
       first cut gave a full-scale sigma of 1.43% at code 255 at tt, with 2 of 30
       outside 0.97 to 1.03 mA, mostly from the NMOS 1:4 mirror (1.46%) and the PMOS
       1:5 (0.76%, 1.02% at ``ss_cold``). ``ff_hot`` sat 1.7% high.
     - blocks ``full_scale_p``, ``full_scale_n`` on about one die in ten
     - The budget is corner shift plus 3 sigma within 3%, held at ``ss_cold`` with
       sigma_e at its limit. The NMOS mirror is one input and one output device of
       equal area with the ratio set by W/L, and the PMOS mirror is larger.
     - ``linearity`` prints the full scale at codes 255 and 0 of every sample, and
       the rows ``full_scale_mismatch_p`` and ``full_scale_mismatch_n`` hold every
       sample. The goal ``full_scale_shift_plus_3_sigma_pct`` prints the budget sum.
   * - R11
     - On release the differential output overshot its final value by 101 to 124
       LSB about 13 ns after release, nearly twice full scale, and the ``iref`` pin
       jumped by 0.21 to 0.39 V. The wake row passed because it times only the last
       exit from the band.
     - risks the next stage and the reference
     - The mirror gates are parked at their rails and the pin's charge lands below
       their final level, so the approach is monotonic.
     - ``wake`` prints ``overshoot_lsb`` and the ``iref`` excursion, and the row
       ``wake_overshoot`` holds the overshoot to 4 LSB at every corner (0.41 LSB
       at ``ff_hot`` in CI).
   * - R12
     - The first cut kept sinking the 10 uA reference in power-down, against the
       specification, and the bench reference was an ideal source behind 1 kohm.
     - contrary to the specification's bias block
     - The bias opens the reference path in power-down and parks every gate. The
       bench reference is a cascoded transistor stage from its own supply. This
       replaces the fix of R3.
     - ``powerdown`` prints the pin current ``iref_pd_ua`` and the row
       ``iref_powerdown`` holds it to 0.1 uA at every corner (0.018 uA at
       ``ff_hot`` in CI).
   * - R13
     - ``wake`` released ``pd`` only with ``clk`` high. A release with ``clk`` low
       gives NOR(clk, pd) a runt edge, and in d_cosim the register puts X on all 19
       driver inputs until the next falling edge.
     - risks ``wake``
     - ``wake`` releases once in each clock phase and reports the worse, and checks
       every switch gate after the second falling edge.
     - ``wake``, and ``logic``, which enters and releases ``pd`` at random phases
       and allows exactly the one cycle after a release.
   * - R14
     - One period at exactly 1 MHz is 100 samples, whose ideal codes alone give
       55.0 dBc, so the printed SFDR said nothing of the circuit.
     - misleading figure, risks ``sfdr_model``
     - ``sine`` prints the ideal-code SFDR of its own record beside the circuit's.
       The model's spectrum uses 41 cycles in 4,096 samples.
     - ``sine``, and ``spectrum`` over 20 mismatch seeds, which prints
       ``sfdr_ideal_dbc`` (67.4 dBc) beside the model's ``sfdr_dbc``.
   * - R15
     - The power-down figure leaves out the decoder, which runs in d_cosim, and the
       stock flow would buffer every code pin ahead of its NAND.
     - risks ``powerdown_current``
     - No buffer on the code pins and ``clk``, checked by the flow script, and the
       routed decoder as transistors in ``powerdown``.
     - ``flow``, which also fails unless ``clk`` drives exactly one NOR input, and
       ``powerdown`` with the routed decoder at every corner.
   * - R16
     - At ``ss_cold`` the unit source had 0.197 V of Vds, 18 mV below its Vdsat.
     - minor
     - ``vcas`` tracks the tail so the unit source keeps its Vdsat.
     - ``fullscale`` prints Vds - Vdsat of the unit source, cascode and switch, and
       the row ``unit_headroom`` holds the unit source at or above its Vdsat.
   * - R17
     - Meeting the full-scale budget with a mirror of 70 um2 devices puts over 2 pF
       on the mirror gate node, which only the 10 uA reference charges after release,
       so wake takes over 500 ns.
     - blocks ``wake`` or the full-scale rows
     - One input and one output device of equal area near gm/Id of 5 /V, no copies
       on the node, small cascode tops.
     - ``wake`` prints T0 and the settling time of the mirror gate node at every
       corner (T0 of 35 to 46 ns in CI). The input device came out at 18 um2 with
       the output four times wider at the same L, because an equal-area pair with
       the ratio in L drifted 5 to 14% over the corners, and the mirror's sigma of
       0.66% stays above the 0.55% budget (``signoff/pending``).
   * - R18
     - In power-down the pin is pushed towards ``vdda`` while the gates sit at 0 V.
       With 1 pF on the pin the shared charge lands above the final gate level and
       every mirror copy starts high.
     - risks ``wake_overshoot`` and ``wake``
     - The datasheet limits the pin to 0.3 pF.
     - ``wake`` with 0.2 pF in CI, and one run with 1 pF at ``ff_hot`` in the design
       notes.
   * - R19
     - ``pcas`` was parked at ``vdda`` and pulled by a 10 uA copy, so it lagged in
       series with the chain, and ``pg`` collapsed at release.
     - risks ``wake`` and ``wake_overshoot``
     - ``pcas`` is made in the 40 uA branch itself.
     - ``wake`` prints the lowest level of ``pg`` (0.52 V at ``ss_cold``) and the
       time ``pcas`` takes (119 to 123 ns).
   * - R20
     - The full-scale budget summed to 2.98% with three optimistic lines, and a bench
       reference of 1 Mohm would move full scale by 3% over the corners.
     - risks the full-scale rows over mismatch
     - Budget held at ``ss_cold`` with sigma_e at its limit, and a bench reference
       of at least 10 Mohm.
     - ``full_scale_mismatch_p`` and ``full_scale_mismatch_n`` and their goal.
   * - R21
     - The flow fills empty rows with decap cells that leak about 0.17 nA per um2,
       and the routed netlist that a bench would simulate leaves them out.
     - risks ``powerdown_current``
     - Plain fill cells only.
     - ``flow`` prints the fill cells that it placed and fails on any decap cell.
   * - R22
     - With the routed decoder as transistors, ``powerdown`` gave 2.09 uA at
       ``ff_hot`` against 2 uA. The decoder alone leaked 0.78 uA against its
       0.1 uA budget, which had been read from the fast Liberty at -40 C, and its
       19 flip-flops took 0.46 uA of that.
     - blocks ``powerdown_current``
     - The register holds the eight gated code bits, and the thermometer decode
       sits behind it, with half a period to settle before the cell flip-flops.
     - ``powerdown`` at every corner with the routed decoder, and ``logic``.
   * - R23
     - The wake held only while the reference ran through the sleep. With the pin
       drained and the reference starting at release, ``ng`` reached its threshold
       only after 43 ns at 10 uA, and the wake took 212.7 ns at ``ff_hot``.
     - blocks ``wake``
     - Voltage-defined presets on every large bias node at release (R31, R32).
     - ``wake`` runs four cases at every corner, both clock phases with the
       reference running or drained, 0.3 pF on the pin, from the state of a long
       sleep.
   * - R24
     - ``pd`` reached the bias's reference switch and power-down inverter at
       ``vddd`` levels. With ``vdda`` at 1.32 V and ``vddd`` at 1.08 V the pin sank
       1.81 uA in power-down at ``ff_hot``.
     - blocks ``iref_powerdown``
     - A cross-coupled level shifter in the bias, with no static current, that
       defaults to power-down while ``vddd`` is low.
     - ``powerdown_split`` at every corner, with both supplies at 1.32 V, ``vddd`` at
       1.08 V, both at 1.08 V and ``vddd`` at 1.32 V, holds the pin at 0.1 uA and the
       ``vdda`` current within 5% of equal supplies at ``ff_hot``. The supply ramp of
       ``make pd_ramp`` is in the design notes.
   * - R25
     - The thermometer cells were placed in switching order from the outside in, so
       a 1% bowl added about 0.15 LSB of INL, and the single ``vss`` label added
       about 0.12 LSB of drop that capacitance-only extraction cannot show, against
       0.028 LSB of margin on ``inl``.
     - risks ``inl``
     - A placement paired from both ends of the array with a switching sequence
       chosen so that a 1% bowl, 1% gradients in x and y, bowls along each axis and a
       saddle each add at most 0.013 LSB. ``vss`` is strapped on both sides, and the
       diode's drains have a force line of their own.
     - ``make layout`` prints the six figures and fails above 0.05 LSB. One
       ``linearity`` run with wire resistance, outside CI, gave 0.00078 LSB of INL
       (design notes). ``spectrum`` prints the model's INL under a 1% bowl.
   * - R26
     - The cell flip-flop's master opens on the decoder's launch edge, one inverter
       before its slave closes, and no transistor bench ran the two together.
     - risks ``codes`` and ``sine`` at the fast corner
     - Measured first, with retiming held back for a margin under 50 ps.
     - ``launch`` runs the routed decoder on the kit's cell SPICE into the drivers and
       switch pairs at ``ff_hot`` and ``ss_cold``: no wrong code, and ``launch_margin``
       holds the smallest time from a slave's closing to its input's change at 50 ps
       or more (138 ps at ``ff_hot`` with the drivers and switch pairs extracted, in
       the whole CI run of the present circuit).
   * - R27
     - ``powerdown`` took its window while the current still fell, and its guard
       ``let decoded = ... > 0.08`` was an output redirect.
     - the row read high, and the bench checked less than it said
     - A sleep of 2 us with the clock stopped, then windows of four whole cycles on a
       repeating code pattern, the figure taken from the first two that agree within
       2% or 50 nA. The guard compares with ``gt``.
     - ``powerdown`` prints every window and fails when no two agree.
   * - R28
     - The model agreed with the transistors on each output by replaying the glitch
       of its block run in 50 ps bins, but on the difference it was 31% fast at
       ``ss_cold`` and 58% slow at ``ff_hot``, and ``spectrum`` ran it without its
       dynamic terms.
     - ``model_settling`` proved less than it said, and the SFDR was static
     - A law for each edge and side (ramp, feedthrough pulse, recovery pulse), a
       tail-coupling doublet read with the extracted tail-to-tail capacitance,
       closed-form outputs and charges, and the spectrum from the mean of each
       period. The agreement and linearity rows of ``spectrum`` are named for the
       superposition that they check, bounded at 0.001 LSB.
     - ``model`` (worst of each output and the difference), ``spectrum``,
       ``model_dnl_superposition``, ``model_inl_superposition``.
   * - R29
     - One circuit fault, where two are asked, and none in a circuit moved a figure
       of the model.
     - checks
     - ``binary_dummy_left_out``: the binary cells' switch without its dummy pair.
     - ``cell_skew`` fails on it with 75.7 ps at tt.
   * - R30
     - The decoder's layout was judged by the platform's minimal DRC deck, from a
       result whose freshness was read from file times.
     - checks
     - ``make flow`` writes a manifest of the hashes of its sources and results,
       and the bench runs the kit's full KLayout deck on the routed GDS without its
       density rules, which are rules of the filled chip.
     - ``flow`` prints the deck's violations beside the router's and refuses a result
       that differs from its manifest. The logic bench fails below the number of
       checks that its stimulus plans.
   * - R31
     - A preset on the mirror gate alone could not shorten the wake, because ``pg``
       and ``vbn`` slewed in series after it.
     - blocks the wake goal, risks ``wake``
     - Replica branches for ``ng``/``gt``, ``pg``/``pcas``, ``vbn`` and ``vcas``,
       joined to their nodes for 16 to 42 ns after release, ``pg`` to ``vcas``
       about 15 ns after ``ng`` and ``gt`` so that no output falls back.
     - ``wake`` prints each node where its preset ends against its final level.
   * - R32
     - A charge-defined one-shot would add a fixed charge to the 0.39 pC that the
       pin brings in one case and not in the other.
     - risks ``wake_overshoot`` or ``wake``
     - Each preset is a replica diode with a feed below its current at the final
       level, so the node settles below final whatever the pin brought.
     - ``wake`` in the drained and the running cases, and the feed ratios over the
       corners in the design notes.
   * - R33
     - The new cases could not fit the CI aim as first planned.
     - CI time
     - Split supplies with the decoder in d_cosim, ``launch`` without the array and
       bias at two corners, the long sleep of ``powerdown`` with the clock stopped,
       wake cases from the operating point in power-down, the solver's step capped
       at 1 ns in the long whole-DAC decks, and the missing-via fault on the array's
       own bench.
     - The CPU table by bench in the design notes, and ``ci:time`` in
       ``signoff/pending`` while CI exceeds 30 minutes.
   * - R34
     - A switching sequence only relabels cells, so it cannot equalize their second
       moments, and the check as first written could not pass.
     - the layout check
     - The check is the INL that each imposed pattern adds, computed from the unit
       positions and the sequence, with the track fit checked before drawing.
     - ``make layout`` and ``tests/test_placement.py``.
   * - R35
     - The binary cells' dummy pairs sat in the core netlist, and at full width they
       loaded the drivers about twice as much as the switches they stand in for, so
       the binary cells switched 66 to 94 ps after the 16-unit cell.
     - the skew budget, every driver's load
     - Each weight has a subcircuit of its own, ``miyodac_switch16`` to
       ``miyodac_switch1``; the binary ones hold their dummy pair of weight 16 - w as
       fingers of 1.3 um, set on the extracted cells. Each is drawn, with an LVS match
       in its own configuration, and every bench simulates it extracted.
     - ``cell_skew`` and ``cell_skew_slow`` on the extracted cells: 6.0, 10.9 and
       2.7 ps at tt, ``ss_cold`` and ``ff_hot`` in the whole CI run of the present
       circuit; the planted fault that leaves the dummy pair off the binary cells
       fails ``cell_skew`` with 73 to 78 ps.
   * - R36
     - ``wake`` at ss, 85 C and 1.08 V took 222.7 ns with the blocks drawn; no configured corner ran it.
     - blocks ``wake``
     - Window gates three times the minimum, NMOS 1:4 at 4u/4.5u.
     - ``wake_slow_hot``.
