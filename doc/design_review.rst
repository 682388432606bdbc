Design review
=============

The plan of chudsm was reviewed before any circuit was designed, by readers who had only the
specification and the plan and who worked concrete failing cases through it. Nothing was simulated
in that review except one short numpy run of the ideal loop. A second reading of the plan added
cases 11 to 14. Case 15 is a fault of the plan that the first transistor cut showed. Its fix
changed the second stage's capacitors, and a fresh reviewer given the specification and the
changed plan worked cases 16 to 18 through it, by hand and with short numpy charge models of the
second stage and the ideal loop, without transistor runs. Cases 19 to 23 come from a review of the
first transistor cut, which read the netlists and waveforms and ran the benches outside the project
at other inputs and corners. Each case is kept below with the fix we made and the test or run that
covers it, and with the landing that brings that test. Case 20 changed the OTA inside its cell and
no loop coefficient, common-mode level or block boundary, so it had no fresh review of the plan.
Cases 24 to 27 come from a later review of the landed circuits, which ran one open-loop simulation
of the first integrator and numpy runs of the loop, and found that the modulator deck's own error
could explain the third harmonic of the long sine run. They changed benches and the deck only.
Cases 28 to 32 come from a review of the landed circuits and model, which swept the model over
noise seeds and ran the first integrator through large steps. They changed the OTA inside its cell,
the model's estimator and benches, and no loop coefficient, common-mode level or block boundary,
so they had no fresh review of the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The switched-capacitor CMFB leaves its control net with no DC path, so an operating point
       of the OTA alone drifts to a rail and gain and phase margin are read at a wrong bias.
     - high
     - ``ota`` brings out ``cmfb``. Each small-signal bench runs a clocked transient first and then
       holds ``cmfb`` and the OTA inputs through 1 TΩ at the values found.
     - ``ota_loop`` prints its output common mode and fails beyond 10 mV of target, and ``ota_ac``
       prints its distance from target, held to 10 mV by the project row
       ``ota_output_common_mode`` (case 32). The planted fault ``ota_ac_without_hold`` removes the
       hold and fails that row. In the first landing.
   * - 2
     - The settling budget left out the kick of the virtual ground (about 0.42 V on the worst step).
       At slow_cold the OTA slews for most of the phase and misses 0.1%.
     - high
     - OTA1 tail of 90 uA, non-overlap of about 3 ns, phase-2 switches of 500 Ω or less, and
       slewing counted in the budget.
     - ``int1_settle`` at every corner with I1 preset, 0.6 V and 0.3 V steps, printing the window.
       In this landing.
   * - 3
     - At 125 C the constant-gm bias raises every Vdsat, and the folded cascode cannot swing the
       unscaled states.
     - high
     - States scaled to s1 = 0.15 and s2 = 0.075, so I1 and I2 stay within about ±0.14 V a side.
     - ``ota_ac`` prints the gain at ±0.14 V. The ``step`` bench prints the transistor peaks of I1
       and I2. The model's clip level comes with the model.
   * - 4
     - Quantization noise of the ideal loop (numpy model) peaks at 85 to 86 dB, not above 95 dB,
       so the budget has about 5 dB of margin on 78 dB and the 84 dB stretch is lost.
     - medium
     - Cs1 stays 1.5 pF. The stretch row is expected unmet and stays printed.
     - A unit test of the model. Comes with the model.
   * - 5
     - A planted fault with Cs1 as 2 units instead of 6 leaves the model above 78 dB, so it
       catches nothing.
     - medium
     - The model's planted fault is Cd2 drawn as 1 unit instead of 3, which removes the noise
       shaping.
     - The fault entry on the ``sndr`` row. Comes with the model.
   * - 6
     - At 0.25 of full scale the ideal loop ties at x2 = 0 every 16 clocks, and the two tie
       decisions give RMS x1 that differ by 10%, so a free-running comparison with the
       transistors can fail with both sides right.
     - medium
     - The agreement figure replays the transistor bit stream from clock 40, started from the
       transistor I1 there.
     - Unit tests of the replay. Comes with the model.
   * - 7
     - A start-up device that never turns off reads 0% in a start-up figure that compares the bias
       with its own final value.
     - medium
     - The startup bench also prints the start-up current against the core branch, held to 1% by
       the project row ``startup_injection``.
     - Planted faults ``startup_disabled`` and ``startup_stuck_on``. In this landing.
   * - 8
     - ``int1_settle`` resolves about 0.12 mV a side, below the default tolerances of ngspice.
     - medium
     - reltol 1e-5, vntol 1e-7 and maxstep 0.1 ns in that bench.
     - The project row ``int1_settle_null`` (both copies slow, below 0.01%). In this landing.
   * - 9
     - The comparator bench starts its SR latch metastable, so the first resolve time is
       meaningless.
     - medium
     - Each measured ±1 mV strobe follows a ∓50 mV strobe.
     - The bench prints q before each measured strobe and fails when it is not at the opposite
       rail. In this landing.
   * - 10
     - Whole-modulator transients of 10 to 16 minutes push the sign-off past its 30-minute aim.
     - medium
     - The modulator bench runs the transient only, and its ``minutes`` is set from a measurement.
     - The 24-clock timing run (``make timing``) and the CI wall time, recorded in the run-cost
       note. In this landing.
   * - 11
     - The start-up figure reads its final value from the end of the same ramp, so a bias that
       never starts at slow_cold reads about 0% and passes.
     - high
     - The final value comes from a second run at the same corner started in the conducting
       state.
     - ``bias_startup`` at every corner and the planted fault ``startup_disabled``. In this landing.
   * - 12
     - Replaying the transistor bit stream makes the agreement figure blind to the second stage,
       so weak Cd2 switches at slow_cold go unseen.
     - medium
     - The replay must also predict each clock's change of I2 from the recorded I1 and bit, and
       report the worse of the two RMS errors.
     - Comes with the model. The rule stands in the open item of ``model_agreement``.
   * - 13
     - Only OTA1's loop is checked, while OTA2 runs at a third of the current with lighter loads,
       so its margins can fail unseen.
     - medium
     - ``ota_loop`` also runs OTA2 at its own current with its own loads in both phases and reports
       the worse margin of the two amplifiers.
     - ``ota_loop_pm`` and ``cmfb_loop_pm``. In this landing.
   * - 14
     - The kick drives the virtual ground below VSS, and the phase-1 nMOS switch to VREFN leaks
       charge that grows with the step. The slow reference copy loses the same charge, so
       ``int1_settle`` cannot see it.
     - medium
     - ``int1_settle`` also measures transferred charge against step size at both signs.
     - The project row ``int1_charge_linearity`` (0.1% from a line at every corner). Passing the
       figure to the model comes with the model. In this landing.
   * - 15
     - The plan shorts the Cs2 input plates in phase 2 and resets Cd2 by shorting its plates in
       phase 1. Neither capacitor then ties the second stage's summing nodes to a driven level, so
       their common mode drifts with switch charge injection (0.163 V off VREFN at slow_cold in
       the ``step`` bench, schematic).
     - high
     - Cd2 samples I1 in phase 1 in place of the reset, so its plates are driven in both phases.
       Cs2 becomes 7 units to keep c2 = 0.5, and b2 stays 0.15.
     - The ``step`` bench prints ``i2_summing_offset_v``, and ``ota_loop`` fails when either
       amplifier's inputs sit more than 30 mV off VREFN. In this landing.
   * - 16
     - With only Cd2 driven in both phases, the summing common mode settles at VREFN plus the I1
       common-mode error plus the switch charge over Cd2, about 8 mV per fC in the reviewer's
       charge model, and no bench held
       it against the OTA2 input range.
     - low
     - No further change in this landing. A 0.5 V node for the Cs2 plates would need a new
       reference net and is kept as an option.
     - The project row ``stage2_summing_common_mode`` holds the offset to 50 mV at every corner,
       and ``ota_loop`` fails beyond 30 mV. In this landing.
   * - 17
     - The first ``step`` figure for case 15 was read 20 to 80 clocks after the ramp, where the
       start-up residue of the summing common mode still shows, so it is not an equilibrium value.
     - low
     - The figure is read over the last 20 of the 50 clocks after the step. It was 60 clocks until
       the run-cost work, and the shorter run moved the figure by 0.45% at most (run-cost note).
     - ``stage2_summing_common_mode``. In this landing. Runs after the specification's 10 us ramp
       and at ff, 1.08 V and 125 C were not made.
   * - 18
     - Parts of the plan still read c2 as Cs2 / Ci2, which is now 0.35. A model reading it that
       way would show 1 dB more SQNR and half the real I2 swing (ideal loop in numpy).
     - low
     - The model must take c2 as (Cs2 + Cd2) / Ci2. One Cd2 unit still breaks the loop (c2 = 0.4,
       b2 = 0.05), so the planted model fault stands.
     - Comes with the model. The rule stands in the open item of ``model``.
   * - 19
     - The modulator deck stops with a time step too small at ``vrefp`` on some runs: +0.5 of full
       scale at typical (3.25 us), the nominal run at ss, 1.32 V, -40 C with wcs passives (44 us),
       and every 4000-clock run at typical. Other solver settings only moved the stop.
     - high
     - The cause is in the simulator, not at ``vrefp``. The kit's PSP model does not limit its
       terminal voltages between Newton iterations, so a long step across a clock edge can run
       away to an overflow, and ngspice retries from NaN. The deck puts a breakpoint every 0.2 ns
       for 10 ns after each clock edge, which keeps the steps through the switching short. The
       note on the modulator's time-step stops has the evidence.
     - Both stopping cases complete, and a 4000-clock run at typical completes (the note gives its
       run and time). ``make transfer`` runs seven DC inputs from -0.7 to +0.7 of full scale at
       typical and slow_cold, each within 0.02 of (1 + u)/2 (DC transfer note). In this landing.
   * - 20
     - ``ota_ac`` at fast_hot gives 53.2 dB at the output common mode but 41.5 dB at 0.14 V a side,
       because three stacked nMOS devices need about 0.46 V at 125 C and the low side of the swing
       is 0.36 V. The first integrator swings over that range, so its leak follows I1.
     - high
     - One nMOS cascode under each output, its gate driven by a booster that holds the fold node
       at the level of the sink replica's drain (note on the OTA's gain at the swing, with the
       three attempts). The output common modes stay at 0.5 V.
     - The project row ``ota_gain_swing`` (50 dB at every corner). With the OTA extracted,
       ``ota_ac`` gives 71.5, 70.8 and 63.8 dB at the common mode and 70.7, 70.0 and 56.4 dB at the
       swing at slow_cold, typical and fast_hot. In this landing.
   * - 21
     - ``int1_settle`` loads I1 with ideal 0.28 pF and 0.12 pF capacitors for Cs2 and Cd2, so the
       next stage's plate parasitics and their corners are not in the settling figure.
     - medium
     - The settling circuit carries seven and three 40 fF cap_cmim units a side, drawn as in
       ``integrator2``, with its estimated plate loads.
     - ``int1_settling`` and ``int1_charge_linearity`` at every corner. In this landing.
   * - 22
     - ``ota_ac``, ``ota_loop`` and ``step`` reach their operating points only through ngspice's
       transient fallback, so a node may float.
     - low
     - ``ota_loop`` starts every solution from nodesets at the transient's levels and holds its
       inputs through 1 Mohm, because with 100 Mohm the boosted OTA's 70 dB let phase 2 find a
       second solution (note on the loop bench's second operating point). In all three benches
       only the start of the clocked transient still comes from the fallback at some corners, and
       each deck says why no figure is read there. Every later op converges without it.
     - The logs of the CI run of this landing (``ota_ac``, ``ota_loop`` and ``step`` at the three
       corners), and the row ``ota_loop_pm_fast_cold_high`` at the crossing where the fallback
       first showed. In this landing.
   * - 23
     - ``make modulator`` prints the density and current and then ends with an error, because
       ``signoff sim`` also judges ``model_agreement``, which has no figure yet.
     - low
     - ``make modulator`` runs the bench ``modulator_run``, the same command with no rows, so its
       status is that of the simulation. A failed simulation makes the command exit non-zero.
     - ``make modulator`` on a fresh clone. The tests of ``benches/modulator.py`` cover a failed
       simulation. In this landing.
   * - 24
     - The modulator deck (trapezoidal, reltol 1e-3, abstol 1e-10, breakpoint marks) moved the change
       of I1 by about 26 uV RMS a clock against a gear deck at reltol 1e-4. In the ideal loop an
       odd-order error of 7 uV a clock gives -76 dBc at -6 dBFS, so the long sine run could not tell
       the circuit's distortion from the deck's.
     - high
     - Newton's tolerance set the floor, not the truncation error. The deck now runs reltol 1e-4 with
       trtol 70, which keeps the truncation tolerance where it was, and abstol 1e-12 (note on the
       deck's numerical floor). The same deck serves the density runs and the sine run.
     - The floor bench (``make floor``) measures the first integrator open loop on the ideal loop's
       input and bits, clock by clock, against a reference that no longer moves when tightened
       (note on the deck's numerical floor, note on the sine run). In this landing.
   * - 25
     - CI took 48 min on 8 cores and its benches about 296 core-minutes, most of it the 18 modulator
       runs at about 600 points a clock. A 2-core machine would pass the 120-minute limit.
     - high
     - A Verilog-A step guard caps the step for 2 ns after each clock edge and while a gate of the
       clock generator, comparator or DAC drive is between the rails, in place of the breakpoint
       marks. The settling benches start from levels found by a light first run, and the planted Cd2
       fault reruns the model at one corner.
     - The run-cost note, with the CI run's wall time and the summed time of its benches, which
       ``.ci/run`` prints. In this landing.
   * - 26
     - With the marks gone, nothing showed that Newton's iterates stay bounded. A guard sized by time
       windows alone let them reach 3.9 V at ff, 1.32 V and -40 C, and 29 V at ss, 1.08 V and -40 C
       with fast passives, where the comparator resolved 14 ns after the clock edge and switched the
       DAC gates outside every window.
     - high
     - A preloaded library records the largest terminal voltage of every PSP evaluation
       (``benches/newton_watch.c``), and the guard also watches the gates, so a late decision is
       capped too (note on the modulator's time-step stops).
     - The project rows ``newton_iterate_peak`` and ``newton_iterate_peak_mismatch`` hold every
       ``modulator`` run of the sign-off to 3 V, and a run of the modulator bench at the six crossings
       of the specification's ranges is recorded in the note on the crossings. In this landing.

   * - 27
     - The only long transistor run, the sine of ``make sine`` at typical, showed a third harmonic of
       -76 dBc that the model lacked. Were it the circuit's, the transistor modulator would peak near
       74 dB, under the specification's 78 dB.
     - high
     - None needed in the circuit for this. On the accurate deck the same run fits the third harmonic
       at -89.3 dBc and estimates 86.0 dB of SNDR on 4096 clocks, so the -76 dBc was the
       coarse deck's (note on the sine run). The OTA faults that the same review found, and a sine run
       at fast_hot on a longer record, remain open items.
     - ``make sine`` on the accurate deck, recorded in the note on the sine run with the deck's
       measured floor, and the open item ``sine-third-harmonic``. In this landing.

   * - 28
     - The ``sndr`` row read 78.7 dB at fast_hot from one amplitude sweep with noise seed 1. With
       seeds 1 to 10 the same sweep peaks between 77.7 and 79.15 dB, so one seed in ten fails the
       row and the estimate's spread is as large as its margin.
     - high
     - The model's peak SNDR averages the tone's and the in-band noise power over seeds 1 to 8 at
       each amplitude, and every run also prints the peak over seeds 9 to 16 and the difference.
       The records run as one numpy batch, held bit for bit to the single-record loop by a test,
       so the sweep costs about 0.2 s more (note on the model's seeds).
     - ``sndr``, ``sndr_typical`` and ``sndr_stretch`` on the averaged figure, with
       ``sndr_peak_check_db`` and ``sndr_seed_spread_db`` printed at every corner, and the tests of
       the averaged estimator. In this landing.
   * - 29
     - The seed-averaged peak is 78.36 dB at fast_hot on the first cut, 0.36 dB over the
       specification. The first integrator's in-band flicker noise is the largest term, and the
       boosters' small devices give half of it. Mending cases 30 and 31 as they stand takes more
       current in exactly these devices.
     - high
     - The second cut gives the booster devices four times their area, its followers and their
       sources L of 1 and 2 um, and the pMOS cascodes L of 1 um, which also raises the gain at the
       swing at fast_hot. The model then reads 78.80 dB at fast_hot (78.79 dB over seeds 9 to 16),
       80.36 dB at typical and 81.48 dB at slow_cold in the CI run of commit 76c658c. Seven recorded attempts show 80 dB at
       fast_hot out of reach without chopping or a change of the architecture (note on the SNDR
       margin at fast_hot).
     - The project row ``sndr_margin`` (80 dB at every corner), listed as unmet at fast_hot with its
       best figure in the open items. In this landing.
   * - 30
     - The OTA's sinks carried 83 uA against a tail of 92 uA. On a large step the fully steered pair
       turned one nMOS cascode off for up to 13 ns, its booster output fell into triode and the fold
       node undershot, so the lost charge grew with the step. OTA2 had the same flaw, and no bench
       measured its settling.
     - medium
     - The sinks carry 1.1 times the tail at every corner, and the pMOS sources, now a fixed part on
       the bias and a CMFB-controlled part, carry the rest (note on the OTA sinks). A new bench
       settles the second integrator against a slow copy.
     - The project rows ``int1_fold_high`` and ``int1_fold_low`` on the fold nodes through the
       settling bench's steps, ``int2_settling``, and the planted fault ``ota_sinks_below_tail``
       (sinks back at 0.88 of the tail), caught by ``int1_fold_high_typical``. In this landing.
   * - 31
     - The boosters' 0.25 pF capacitors put their unity gain at about a quarter of the integrator's
       closed-loop bandwidth, against the rule for gain boosting, which leaves a slow pole-zero
       doublet (the model's fitted time constant of 7 to 10 ns).
     - medium
     - None that served. Without the capacitors OTA2's booster still missed the rule on the
       schematic, the drawn OTA's booster wiring halved both boosters' crossings, and the booster's
       wideband noise took the fast_hot peak under the specification's 78 dB. The capacitors stay,
       their comment now says why, and the settling and charge-linearity rows show the doublet's
       cost (note on the booster bandwidth).
     - ``ota_loop`` measures each booster loop with the main loop in phase 2. The project rows
       ``booster_bandwidth`` and ``booster_loop_pm`` stand in the open items while the first is
       missed. In this landing.
   * - 32
     - The planted fault ``ota_ac_without_hold`` stood as a listed miss, because ``ota_ac`` stopped
       on its own common-mode check and printed no figure.
     - low
     - ``ota_ac`` prints the output common mode's distance from 0.5 V as a figure in place of the
       stop.
     - The project row ``ota_output_common_mode`` (10 mV at every corner), which the fault now
       fails. In this landing.
