Design review
=============

The plan was reviewed before design work by reviewers who had no part in it.
Each finding below is kept with its severity, the fix taken and the run that
covers it. A second set of cases (C1 to C4) was raised later against the plan
and the specification; nothing had been simulated for them when they were
raised. The third set (D1 to D8) came from a review of the first circuit, with
short operating-point and AC runs at tt on a copy of it. E7 came from a review
of the corners and layout work that reran the whole-loop decks at ss_cold; its
findings E1 to E6 are taken with the work on the slow corners.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Signal-side switches near 0.9 V are 50 to 65 mV below threshold at
       ss_cold and 1.7 V, so a standard transmission gate settles 1 pF too
       slowly.
     - breaks dc_mean_code, model_agreement at ss_cold
     - Every signal-side switch is an lvt transmission gate (4/8 um, L 0.35
       um on the input). The input switch is not bootstrapped; the sweep
       decides whether it must be.
     - input_switch_tau in signoff/review.toml (benches/switch_ron.sp, 0.5 to
       1.3 V at ss_cold, 2.4 ns worst); mod at ss_cold
   * - R2
     - Constant-gm bias makes gm follow 1/R, slowest at ss_hot, while the
       crossover rises faster than the folding pole at ff_hot.
     - breaks integrator_settling at ss_hot, thins pm_smallest_load
     - The first OTA is sized for 2 mS at ss_hot; supply budget rebooked.
     - settle at ss_hot, stab at ff_hot, mod_hi supply current
   * - R3
     - The smallest C_L/beta is each OTA's hold phase, not the DC setting.
     - breaks pm_smallest_load
     - stab measures both OTAs in both phases.
     - stab (both phases, both OTAs, differential); the common-mode loop
       is pending because it closes inside the OTA cell
   * - R4
     - A folding pole at 1.7 times the crossover gives under 60 degrees.
     - breaks pm_smallest_load
     - Folding pole at least 3 times the crossover at ff_hot, switch poles 10
       times.
     - stab at ff_hot
   * - R5
     - Finite OTA gain moves the ring at setting 15 by most of the row.
     - breaks resonance_high at a hard scaling
     - 70 dB OTA gain at every corner, c1 = 98/91, finite gain in the model.
     - res_hi at every corner; DC gain printed by stab
   * - R6
     - The kT/C row fails once the g bank reaches 3.3 pF.
     - breaks ktc_margin
     - The coefficient script keeps C_g at or under 1.1 pF (1.08 pF at most
       in the table, 11 fF unit, 7 bits).
     - model/coefficients.py table; model ktc_margin
   * - R7
     - Wake-up releases the loop before the bias is due, with floating CMFB
       nodes.
     - degrades wake_normal margin
     - Bias within 2% by 0.6 us; the clock phases run during the core reset
       so the CMFB is refreshed; reset switches hold every integrator and
       summing node; every loop bench starts from en rising.
     - wake (prints t_release_ns beside t_bias_ns); pd
   * - R8
     - No core reset for code and mode changes.
     - degrades margin, trim sequence unbuildable
     - rst pin, ORed with the wake-up reset in clkgen and released at a
       rising clk edge.
     - code_change in signoff/review.toml: setting 15 restarted after a
       change to setting 0 with calibration on, under rst, repeats its first
       start (tt and ss_cold)
   * - R9
     - Calibration feedback one cycle late; the DC-setting RMS is fragile.
     - breaks trim rows and model_agreement by chance
     - The single-bit DAC uses the DAC's timing (reset in phase 1, q3 in
       phase 2). The DC setting's pole placement sweep is model work.
     - mod's rms_err_pct; trim; cal_run
   * - C1
     - No transistor run covers calibration mode, so a reversed q3 would pass
       every row.
     - breaks the trim in silicon
     - A whole-modulator calibration run with both end calcodes at every
       corner, whose q3 average is compared with the model's loop.
     - cal_run (cal_q3_mean, cal_integrator1_swing and the bubble count)
   * - C2
     - The trim table can't be read out or reloaded, and a retune through rst
       could clear it.
     - breaks the trim in the field
     - The logic has a table read and write port and a reset of its own,
       and neither rst nor en reaches the table.
     - seq: readout, logic reset and reload, and a retune with rst pulsed,
       each followed by a read of the whole table
   * - C3
     - wake_normal passes with the core still held in reset.
     - hides a late release
     - Fixed: wake.faults counts every cycle after 1 us with the core reset
       high, and every cycle if the codes do not follow the input; en rises
       0.5 ns after a rising clk edge.
     - wake
   * - C4
     - The phase of clk is undefined, so the logic could capture q while it
       changes.
     - mixed codes into the table
     - Fixed for the circuit: phase 1 is clk high, the comparators decide as
       clk falls and q holds until the next falling edge, so q is captured on
       the rising edge. The datasheet gives q's timing about that edge; the
       flow constraints come with the logic.
     - mod (codes sampled in phase 2); datasheet port table
   * - D1
     - The stab testbench left the OTAs' CMFB control net without a DC path,
       so the CMFB sinks were off and the margins and gains were of another
       operating point.
     - committed phase margins and gains unusable
     - The control net comes out of the OTA (D2) and the deck gives it the
       CMFB's own DC law through a choke at that break point, clamped to 0.2
       to 1.5 V. Every network prints its OTA's supply current, its CMFB
       sink gate and its fold and output common-mode voltages. The tail and
       cascode currents were printed until the OTA was drawn; the extracted
       OTA's devices are renumbered, so they cannot be probed.
     - stab at every corner (first OTA at tt, schematic: tail 436 uA,
       cascodes 99.6 uA, output common mode 0.917 V)
   * - D2
     - The CMFB loop closed inside the OTA cell, so pm_common_mode had no
       bench.
     - blocks pm_common_mode
     - Two pins, cmsense and cmsink, joined in the integrator levels; stab
       breaks the common-mode loop there in both switch states.
     - stab pm_cm_deg at every corner
   * - D3
     - settle.py read its final value 45 ns into the phase, so no settling
       time above about 44 ns could show.
     - hid how far integrator_settling was off
     - The settle testbench stretches the step's phase and the two after it
       to 150 ns, and the final value is read at the end of the step's own
       phase. The following hold phase is not used: there the g bank and
       summer sample the other integrator's step, and with the extracted bank
       its coupling moves x1 by 0.5% of its step. Both integrators are printed.
       The step deck runs at a relative tolerance of 3e-4, because at the
       default the 0.1% band lay under what each node may stray by.
     - settle at every corner; settle tests in tests/test_measure.py
   * - D4
     - The second OTA ran at 0.64 times the first one's current with the same
       bias resistors, so its fold node sat near 0.25 V.
     - blocks integrator_settling, resonance_high, pm_smallest_load
     - Both OTAs take their cascode and sink biases from replicas in the
       cell, so their node voltages agree within about 20 mV. The bias's
       second output is 10.4 uA against the first's 8.4 uA, because the g
       bank and the summer load x2 while it settles, and the sampling
       switches of both integrators are twice as wide. integrator_settling
       is met at tt and ff_hot and, after three attempts, out of reach at
       the slow corners within the supply row (signoff/pending).
     - stab (supply currents and node voltages of both OTAs), settle, res_hi
   * - D5
     - Resistor-set cascode gates are PTAT; at ff_hot the input cascode kept
       about 50 mV and the gain fell to 68.9 dB.
     - margin; misses the 70 dB gain budget
     - Cascode gates from replicas: a diode-connected lvt pMOS hung from the
       tail for the input cascode, raised-density diodes for the output
       cascodes. The DC gain is at least 71.4 dB at every corner; with the
       outputs 0.25 V apart a side it is 70.2 dB at ff_hot for the first OTA
       and 66.4 dB for the second, which runs at 1.24 times the first's
       bias, short of the plan's 70 dB.
     - stab a0_ota1_db, a0_ota2_db and the swing gains at every corner
   * - D6
     - Power-down leakage of L 0.15 um pMOS in static logic, 1.74 uA at
       ff_hot.
     - misses the stretch row
     - Static-logic pMOS at L 0.2 um in the shared logic parts, the
       comparators, the OTA and the bias.
     - pd at every corner
   * - D7
     - The first OTA's CMFB refresh capacitors loaded it while it integrated.
     - margin on integrator_settling
     - The first integrator crosses the OTA's phase pins, so the refresh
       capacitors sit on its output in the hold phase.
     - settle; stab (int1 network with the refresh capacitors on their
       references)
   * - D8
     - No deck saved only what it read, and 1 ns step caps everywhere.
     - put every landing at risk on a smaller machine
     - Every transient deck saves only the vectors its script reads and
       uses the trapezoidal rule with KLU. The whole-modulator and resonator
       decks step at most 2 ns and the step deck 1 ns.
       The resonator decks take their phases from sources and run at a
       relative tolerance of 2e-3, and the DAC's per-unit phase gating moved
       onto its four shared rail switches (210 to 152 transistors). A looser
       tolerance broke the whole-modulator decks, device bypass moved the
       ring, and 5 ns steps read the ring low at the slow corners
       (doc/failures.md). CI still takes 488 CPU-minutes, over the 200
       that would land it on 2 cores: the five 300-cycle whole-modulator runs
       that the specification asks for take about 200 of them alone (README,
       Simulation cost).
     - the CPU-time table in the README
   * - E7
     - The whole-loop decks at ss_cold gave thermometer codes with a one above
       a zero (10 of 300 cycles in CI's mod run), from the trapezoidal rule's
       integration of the latches' regeneration.
     - every whole-loop figure at ss_cold rests on decisions the circuit did
       not make
     - Gear with steps of at most 2 ns in every loop deck, chosen by the
       count: trapezoidal steps of 1 and 0.5 ns still left 12 and 8 such codes
       in 300 cycles, and Gear at 2 ns gave the codes of 0.1 ns trapezoidal
       steps (doc/failures.md).
     - mod_bubbles, mod_hi_bubbles and wake_bubbles in signoff/nepsdm.toml,
       code_change_bubbles in signoff/review.toml, and the calibration run's
       count, each held at zero
   * - E8
     - q's latest delay after the falling edge was stated without its
       condition: decisions within 1/8 LSB of a threshold resolve later.
     - misleads users
     - Documents bound the figure to such decisions; q is captured on the
       rising edge.
     - q_delay's label
