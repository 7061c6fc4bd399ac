Design review
=============

The plan of VCO24 was reviewed before design work, by reviewers who read only the
specification and the plan (findings F1 to F11), and a second reading of the plan followed
(findings C1 to C3). The first cut and the plan for its next steps were reviewed later
(findings R1 to R4 and V1 to V5), then the drawn VCO with the plan for a quiet bias (W1 to W5),
the tail's new topology with its fast start (T1 to T9), and the quadrature mode (Q1 to Q9). Each row gives the failing case, its severity, the fix or the reason for
none, and the test or run that covers it in this project. Runs are named as in the README and the design note.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The paper's frequency equation (section 3.2) does not reduce to known cases, so a model
       built on it can't meet 0.5 %.
     - serious
     - The model solves the half circuit written afresh with first-harmonic capacitances, and
       adds the shift of the tank voltage's harmonics (Design failures, "Model frequency high
       at cold corners").
     - tests/test_halfcircuit.py (Cg = 0, Ccpl very large, Cb = Cg = 0, the 2.354 GHz case),
       and the model_frequency row at every corner (model bench).
   * - F2
     - Equation (2) of the paper reads 3 dB optimistic.
     - serious
     - Hajimiri and Lee's form with 2 dw^2.
     - tests/test_noise.py: the tank case gives -127.6 dBc/Hz within 0.1 dB, and twice the density
       or twice the kick charge moves it by 3 dB or 6 dB. The phase_noise row at every corner
       (model bench).
   * - F3
     - t90 against the run's own final amplitude passes a dead core.
     - serious
     - The startup bench runs 210 ns and prints t90 only when the swing over the last 100 ns is
       at least 0.8 Vpp.
     - startup, startup_swing and stability rows at every corner. tests/test_post.py checks that
       a dead core and a 0.5 Vpp core print no t90. The bench's noise sources start with en, so
       that they no longer pull the disabled tank below ground (Design failures). The enable fault of the wrong sense
       (tests/faults/tail_enable_sense.patch) fails the function row (faults check passed).
   * - F4
     - The PMOS pair through Cb forms a slow differential mode that latches or squegs when Rdc
       exceeds about 1/(alpha gmp).
     - serious
     - Rdc of about 94 Ohm. With 1 kOhm the drain pair showed negative conductance at ff_cold
       (Design failures, "Negative drain-pair conductance below the band").
     - Rows lf_conductance and lf_conductance_nodiv (core_ac bench: drain-pair differential
       conductance from 1 MHz to 1 GHz, with and without Cg) and stability at every corner.
       1/(alpha gmp) of the core without Cg is 102 Ohm at ff_cold_wcs (core_ac of R2). The
       divider bench prints the envelope ripple of both cores.
   * - F5
     - With Rdc and a large Ccpl the drains follow the tank and both NMOS stay saturated at the
       crossings, so the technique's mechanism need not occur.
     - serious
     - Not fixed. Ccpl went to 3 pF for loop gain, which leaves the drain nearly in phase. Three
       attempts at another bias are recorded in Design failures ("NMOS not in
       triode at the crossings").
     - Row triode_crossing (core_ac bench on the schematic core, Vdsat - Vds of each NMOS at its
       crossing), missed at every corner and listed in signoff/pending with its best figure.
   * - F6
     - The run-time budget did not add up.
     - serious
     - Benches were timed (README, run times). The tune bench runs each code and vtune level
       apart, from its own operating point. The divider bench kicks every node in one transient
       at 16 phases against one reference on the same breakpoints and a pinned 2 ps step.
     - The README's CPU table. The kick linearity and the 16-phase result against 32 phases at
       1 ps, recorded once by make divider-checks (design note, "The divider bench").
   * - F7
     - Tuning gaps at the slow corners.
     - serious
     - Varactor of 3 x (6.8 um x 0.8 um x 10), about 2.0 bank steps at tt.
     - tuning_overlap row at every corner (tune bench). The tune bench prints
       varactor_range_steps.
   * - F8
     - A large .ic on the tank surges through the coil.
     - minor
     - The osc, push and tune benches set 0.5 V and 0.4 V on dp and dn only.
     - fosc_ghz against fosc_late_ghz, printed by the osc bench at every corner.
   * - F9
     - alpha left out Cgd.
     - minor
     - alpha is the .ac ratio v(gp)/v(dn) at the operating point.
     - core_ac bench, alpha = 0.817 at tt (0.903 with the divider removed), run R2.
   * - F10
     - The power table summed wrongly.
     - minor
     - Budget corrected.
     - power row at tt (osc bench).
   * - F11
     - svaricap sizes outside the PCell's range simulate but can't be drawn.
     - minor
     - W 6.8 um, L 0.8 um, Nx 10, Ny 1.
     - tests/test_netlists.py holds every svaricap of vco_varactor to the PCell limits, and
       layout/vco_varactor.py draws the same instances (lvs of signoff/vco_varactor.toml).

Findings of the second reading
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Rdc ties the drains' mean to the tank, so the NMOS triode at the crossings is
       unreachable, and a common-mode fallback through Rdc would cost several mW.
     - serious
     - Held when simulated (Vdsat - Vds of -292 mV at tt). Still open: no bias was found that
       puts the NMOS in triode at the crossings and keeps start-up.
     - Row triode_crossing, a failing check at every corner, listed in signoff/pending.
   * - C2
     - The worst case of the slow mode, fast MOS cold with high rppd, is not among the corners.
     - serious
     - Held for the first Rdc of 1 kOhm (negative conductance already at ff_cold). Rdc was
       resized to about 165 Ohm, and to 94 Ohm for the plain reference core (V4).
     - The corner ff_cold_wcs (ff MOS, -40 C, 1.32 V, wcs passives) of the sign-off
       configuration, so every row runs there in CI. In R2 the least drain-pair conductance there
       is +2.20 mS with Cg and +1.83 mS without, the worst of all corners. The other crossings
       run once outside CI (``make crossings``), where slow MOS cold with bcs passives missed the
       band's low edge and became a corner too (Design failures, "Band low edge missed at a
       crossing").
   * - C3
     - The phase-noise model leaves out the noise of the tail's reference diode and vbp
       network, which exceeds the tail's own by about 13 dB.
     - serious
     - The divider bench refers the whole tail block (reference diode, vbp mirror and resistor,
       tail device) to tail current and vbp by .noise at 1 MHz and multiplies it by the
       frequency sensitivity measured in its pilot run.
     - The divider bench's bias term at tt (R2: -117.5 dBc/Hz with Cg, -112.4 dBc/Hz without).
       The model bench's bias term at every corner.

Findings of the review of the first cut
---------------------------------------

The first cut was read as at a design review, and the plan for the divider, the layout and the
model went to one reviewer who had no part in it (R1 to R4 from the first, V1 to V5 from the
second). The core's topology did not change after it, only its sizes and the tail current, so
no further review was held.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A kick estimate put the divider at a loss at tt (-122.8 against -123.1 dBc/Hz) and at
       ss_hot.
     - serious
     - The divider bench was built first and the core resized with it: Cb 1.35 pF, alpha 0.82
       against 0.90 without Cg, a 2.5 mA tail. Two flaws of the bench found later (MOS noise
       weighted at the gate, ts kicks swamped by the drift of the tp kicks) were mended, and
       the chosen core then gives 4.34 dB, mostly through the tail's bias noise (Design
       failures, "MOS noise weighted at the gate").
     - Row divider_benefit at tt in CI (divider bench), and the divider slip fault
       (tests/faults/divider_slip.patch, Cg returned to ground) aimed at it.
   * - R2
     - Band margins of 11 MHz and 36 MHz leave no room for the drawn wiring.
     - serious
     - The bank's trim pair was resized after the core, varactor and bank were drawn.
     - Rows tuning_low, tuning_high and tuning_overlap at every corner with all three leaves
       extracted (signoff/vco.toml), tuning_overlap with the varactor extracted and
       tuning_high with the bank extracted at ss_hot (their analog configurations).
   * - R3
     - The tail's gate filter passes the reference noise at 1 MHz.
     - serious
     - The divider and model benches refer the noise of the whole tail block to tail current
       and vbp by .noise at 1 MHz and multiply it by the frequency sensitivity measured in
       their pilot run. The term is printed as "bias" among the shares. The model showed it
       missing phase_noise at ff_cold (-109.3 dBc/Hz in run model ff_cold1), so the filter was left and the
       reference, tail and vbp mirror went to L 0.3 um, which quarters the reference's
       flicker density (Design failures, "Phase noise missed at ff_cold").
     - Row phase_noise at every corner and phase_noise_typical at tt (model bench), and the
       divider bench's bias term at tt.
   * - R4
     - The disabled VCO draws 0.8 mW, nearly all in the buffer.
     - minor
     - The buffer takes en. With en low a transmission gate opens each self-bias resistor,
       an NMOS pulls each inverter gate low, so both outputs park low, and the off bench
       switches its reference off together with en. The datasheet says that the reference's
       source must be disabled with the VCO.
     - Project rows off_current (at tt) and off_outputs (every corner), off bench.
   * - V1
     - A drawn core breaks every bench that names its insides or removes Cg with cg_side.
     - serious
     - The top level lost cg_side and the core lost its wire loads. The divider and core_ac
       benches build the schematic core from ip/vco_core.spice under names of their own
       (vco_core_div, vco_core_plain) and print that they are schematic. The triode depth
       moved from the osc bench to core_ac. The osc, push, startup and tune benches probe only
       tp, tn, dp and dn, which are labelled in the drawn core.
     - signoff/vco.toml running green with the layout keys of the core, varactor and bank in
       place, and the divider slip fault, whose patch to ip/vco_core.spice reaches the divider
       bench, which builds both cores from that file.
   * - V2
     - The plan's run times put CI near an hour.
     - serious
     - One CPU table for the whole of CI in the README. The analog configurations run their
       row at ss_hot only. Each command bench runs at most two ngspice processes at once. The
       extracted core's 68 fingers are merged into six devices (layout/merge_fingers.py),
       since they made every bench twice as slow.
     - The README's CPU table and the CI time of the landing.
   * - V3
     - The off-current row can't pass while the reference flows.
     - serious
     - The off bench switches its 100 uA reference sink off together with en, as the datasheet
       asks of the reference's source.
     - Project row off_current at tt (off bench).
   * - V4
     - The core without Cg still divided (alpha 0.72).
     - serious
     - Cb went from 0.4 pF to 1.35 pF, so alpha without Cg is 0.90 at tt, and Rdc from 165 Ohm
       to 94 Ohm, below 1/(alpha gmp) of that core at ff_cold_wcs (102 Ohm).
     - core_ac prints alpha and alpha_nodiv, rdc_limit_nodiv_ohm, and rows lf_conductance
       and lf_conductance_nodiv at every corner. The divider bench prints alpha of both
       cores.
   * - V5
     - The layout fault needs its GDS drawn again, the first-harmonic weight needs its origin
       tested, and the specification's own layout script would repeat the kit's deck.
     - minor
     - The layout fault (tests/faults/core_cross_cut.patch) has build = "make layout". The
       first-harmonic weight is tested with C(theta) = C0 + C2 cos 2 theta against peak and
       crossing origins (tests/test_halfcircuit.py). The kit's DRC deck that signoff runs holds
       LU.b and the wide-metal rules, so no script of the project measures them again.
     - The faults check of signoff/vco_core.toml (lvs). The model's tests in pytest.

Findings of the review of the drawn VCO
---------------------------------------

The drawn VCO and the plan for its next steps (a quiet bias with a fourth attempt at the
mechanism, the tail and buffer drawn, a quadrature mode) went to one reviewer who had no part in
them (W1 to W5). W3 and W5 belong to the quadrature mode.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - A switch across the filter resistor leaves the filter capacitor on the gate, and the
       100 uA reference alone pulls it from vdd at enable, about 10 ns per pF.
     - serious
     - The fast start moves the gate's charge itself: a boost diode 12 times the reference for
       about 15 ns, then the reference diode with the filter resistor bypassed, then the filter.
       The delays reset while en is low (design note, "Tail, filter and fast start").
     - Rows startup, faststart_open, tail_open_error, tail_after_error and restart (the second
       enable) at every corner on the startup bench with all five leaves extracted, and the
       tail's own configuration (signoff/vco_tail.toml, start-up at ss_hot with only the tail
       extracted).
   * - W2
     - Filtering alone can't put the bias 10 dB below the core's own devices, and the plan's
       path from the tail current to the frequency had not been measured.
     - serious
     - The model prints k_tail and k_vbp at every corner and the bias group against the core
       group. A pilot found the tank common mode's path to carry about -3.6 of the -8.2 MHz/mA
       of k_tail at ff_cold, the rest coming from the core, and a varactor biased apart from the
       tank cut k_tail only to -7.5 MHz/mA there (design note, "Frequency sensitivity to the
       bias"). It was not taken.
     - Row bias_margin at every corner (model bench), pending with its best figure. The pilot
       runs are recorded in the design note.
   * - W3
     - The quadrature pair leaves the band and its sense is not set by wiring.
     - serious
     - An RC lag in each coupling path (about 1.5 kOhm into the 48 um coupling gate behind a
       0.5 pF MIM), biased from vbn, the tank common mode. The lag picks B lagging A and pulls
       the pair above the tank's resonance, so the shared varactor and bank were not widened.
       A wrong-sense start held with weaker pairs or a smaller lag, and with 1 kOhm at
       ss_cold_bcs (design note, "Quadrature mode", and Design failures).
     - quad_edges at ss_hot and ss_cold_bcs, the sense rows of quad_startup at every corner and
       in 8 samples at tt, quad_kick (a start kicked in the wrong sense that must turn round) at
       every corner, and tests/faults/quad_wrong_sense.patch on quad_sense, all in
       signoff/vco_quad.toml. In run Q2 the band edges are 2.3669 and 2.4827 GHz, one sense holds
       at every corner and sample, the wrong-sense start turns round at all five corners, and
       the fault is caught. The full eight-code sweep (make quad-sweep) is recorded in the
       design note.
   * - W4
     - Nothing failed if the fast start broke, and the buffer's locked row named the wrong
       corner.
     - serious
     - Rows for the opening of the fast-start path and the tail current then and after it, the
       bias-group row on the model, and a planted delay that never ends. The buffer's locked row
       is at ff_cold.
     - tests/faults/faststart_stuck.patch, aimed at faststart_open on the startup bench, which
       patches the layout script as well and draws and extracts the tail again. The buffer's
       configuration (signoff/vco_buffer.toml) holds the output swing at ff_cold with only the
       buffer extracted.
   * - W5
     - The quadrature configuration would double CI's time.
     - serious
     - The configurations run side by side in make test, each in its own folder, with both
       models configurations on every core and their longest benches listed first. The pair's
       benches were trimmed to the times their figures need (quad_osc 70 ns, quad_startup
       100 ns, quad_kick 200 ns on a 10 ps step). The pair's model runs at ff_cold only, kicks
       core A and the coupling block at 8 phases (4 on the slow coupling nodes) and takes core B
       as A a quarter period later.
     - The README's run-time section. The quadrature configuration alone took 23 min 30 s and
       137 CPU minutes on 8 cores without its model (run Q1), and 25 min 48 s and 78 CPU
       minutes of user and system time with it on 6 workers (run Q2, with other runs beside
       it), well above the 40 CPU minutes that the review budgeted, and ci_run_time stays in
       signoff/pending.

Findings of the review of the tail's fast start
-----------------------------------------------

The tail's new topology (the design note's "Tail, filter and fast start") went to one reviewer
who read only the specification and the design note (T1 to T9). The figures of the failing
cases are the reviewer's own estimates from small decks on the kit's models.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The gate leakage of the tail and the vbp mirror flows through the 1.2 MOhm filter
       resistor and offsets the settled current: about 0.4 % at tt and 0.9 % at ff_cold_wcs,
       and up to 1.3 % for fast MOS at 85 C. The filter takes microseconds to settle, so the
       bench can't wait for it.
     - serious
     - The startup bench's final current takes the leakage's share from a pair of settled
       tail copies (bypass open and closed) at a fixed ts, so the error at the opening holds
       the whole offset. The filter resistor is now 100 kOhm, taken for the trade with
       divider_benefit, which cuts that offset twelvefold.
     - Rows tail_open_error and tail_after_error at every corner, and the crossings record
       (fast MOS at 85 C among them).
   * - T2
     - With the filter alone, the bias group at ff_cold stays at most about 2.6 dB below the
       core group.
     - serious
     - Confirmed (see W2). The sensitivity cut did not reach ff_cold, and divider_benefit
       limits how quiet the bias may be at tt (design note, "Phase noise of the bias").
     - Row bias_margin at every corner, pending with its best figure.
   * - T3
     - The boost's resistor sets a current that follows vg, so the boost lands about 28 % low
       at ss_hot, and t90 there (46.4 ns) misses the 40 ns budget.
     - serious
     - Not fixed: t90 meets the 50 ns row with margin, and the budget miss is recorded. A boost
       sink that tracks the reference is the fix.
     - Row startup at every corner; the design note's budgets missed.
   * - T4
     - With the source's 100 kOhm kept on iref while en is low, the supply current misses
       1 uA by 6 to 13 times.
     - serious
     - None in the circuit. The off bench switches the 100 kOhm off with the sink, as a
       reference that is disabled with the VCO would be (finding V3), and the datasheet says so.
     - Row off_current at tt (off bench).
   * - T5
     - An en glitch shorter than the delays' reset time moves vg through the enable switch but
       leaves the bypass open, so the tail recovers over the filter's microseconds.
     - serious
     - Not fixed: en is a static control. A latched enable that releases only when both delays
       are reset is the fix.
     - Not covered by a run. Listed in signoff/pending.
   * - T6
     - The second enable prints only t90, not its opening and errors.
     - minor
     - Not fixed, because the run would grow by about 60 ns at every corner.
     - Row restart at every corner.
   * - T7
     - ss_cold_bcs and ff_cold_wcs have no startup run in the note.
     - minor
     - Run at both.
     - The startup rows hold at all six corners of signoff/vco.toml.
   * - T8
     - The 0.59 % error at the opening at tt is not explained.
     - minor
     - It is the gate leakage's share (T1), which the reviewer estimates at 0.43 % at tt.
     - Row tail_open_error.
   * - T9
     - Older paragraphs of the design note still describe the unfiltered gate.
     - minor
     - Rewritten.
     - The design note.

Checks added with the drawn tail and buffer
-------------------------------------------

Drawing the tail and the buffer added these checks. They were not part of a review, and are
listed here so that each has its covering run.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Check
     - What fails it
     - Covered by
   * - DRC, LVS and extraction of the tail
     - A rule of the kit's deck (LU.b and the wide-metal spacing among them), a device or net
       that does not match ip/vco_tail.spice
     - signoff/vco_tail.toml in CI
   * - Start-up at ss_hot with only the tail extracted (locked)
     - t90 above 50 ns
     - signoff/vco_tail.toml in CI
   * - DRC, LVS and extraction of the buffer
     - As for the tail, against ip/vco_buffer.spice
     - signoff/vco_buffer.toml in CI
   * - Output swing at ff_cold with only the buffer extracted (locked)
     - Either output below 90 % of vdd
     - signoff/vco_buffer.toml in CI
   * - Every row with all five leaves extracted
     - Any row of the specification or of the project at its corners
     - signoff/vco.toml in CI
   * - The buffer's park pull-downs
     - Their removal from the schematic and the layout script
       (tests/faults/buffer_park_removed.patch). The first gates then float down with the
       tank to about 0.3 V, so op and on still sit at vss and the fault shows in the
       disabled supply current, not at the outputs
     - Row off_current at tt (off bench), as a fault of signoff/vco.toml
   * - The tail's two faults on the drawn tail
     - The enable of the wrong sense and the fast-start delay that never ends, each patched
       into the layout script as well as the schematic and drawn and extracted again
     - Rows function (osc bench) and faststart_open (startup bench), as faults of
       signoff/vco.toml

Findings of the review of the quadrature mode
---------------------------------------------

The quadrature mode (the design note's "Quadrature mode", with the figures of the candidates) went to one reviewer who read only the specification and that section of the note
(Q1 to Q9). The figures of the failing cases are the reviewer's own hand estimates, and the
reviewer ran no simulation.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - The wrong-sense turn was not shown at ss_cold, not run at ss_cold_bcs, and late at
       ff_cold, and the kick was run at one vtune and code only.
     - serious
     - The kick bench runs 200 ns at every corner of the configuration, ss_cold_bcs among them.
       Other codes and the vtune of the steepest tuning were not run.
     - Rows quad_kicked_wrong and quad_turn at the five corners (quad_kick bench). In run Q1
       the pair turned round at four corners (after about 155 ns at ss_cold) and stayed in the
       wrong sense at ss_cold_bcs. With the 1.5 kOhm lag of run Q2 it turns round at all five,
       after 44 to 91 ns.
   * - Q2
     - Coupling between the two cores that acts alike in both directions (coil to coil, or
       capacitance between like tank nets) fights quadrature, and about 0.1 % of coil coupling
       or a few fF between like nets is worth about a degree.
     - serious
     - Not fixed. The coils are lumped and the wiring between the cores is estimated to ground
       only, so no bench can show it yet.
     - Not covered; signoff/pending (quad_core_coupling).
   * - Q3
     - At enable the coupling gates settle to vbn through 20 kOhm and about 0.57 pF (about
       11 ns), so at ss_cold the coupling is weak while the sense is decided, and one noise
       seed a corner can't show a rare wrong start.
     - moderate
     - Not fixed in this version; a smaller gate resistor would settle faster.
     - Rows quad_startup_sense at five corners and quad_startup_sense_mismatch in 8 samples at
       tt, each with its own tank noise, met in run Q1. Several seeds at ss_cold were not run
       (signoff/pending, quad_enable_sense).
   * - Q4
     - The pair's phase noise is not estimated, and the series rppd of the lag network makes
       noise at a poor phase of the other tank's cycle.
     - moderate
     - The model on the pair, with every device of both cores and of the coupling block.
     - Row quad_phase_noise at ff_cold (quad_model bench). -120.07 dBc/Hz in run QM4, set
       by the coupling block's resistors (design note, "Phase noise of the pair"), where the
       series rppd of the lag are the third of three groups of resistors.
   * - Q5
     - The top of the band at ss_hot has about 9 MHz of margin, and the 20 fF of wiring
       between the cores is an estimate.
     - moderate
     - None in this version.
     - Row quad_high at ss_hot (quad_edges). 2.489 GHz in run Q1, and 2.4827 GHz with the
       larger lag of run Q2, so the margin is now about 3 MHz.
   * - Q6
     - The worst of 8 mismatch samples passed by 0.09 degrees, the error is read at the tanks
       rather than at the outputs, and no mismatch was run at ss_hot on the taken block.
     - moderate
     - The error is read from the tank voltages, as the plan defines it.
     - Row quad_error_mismatch at tt. In run Q1 the worst sample gave 2.16 degrees, read from
       60 ns once the ss_cold error was found still settling at 40 ns. With the 1.5 kOhm lag
       the worst gives 1.88 degrees (run Q2), about 0.1 degree from the limit, and 2 of the 30
       samples of make mismatch lie above 2 degrees (signoff/pending).
       The measurement's known-answer tests
       (tests/test_measure.py) include lags of 30, 90, -90 and 179 degrees, and the output
       lag and the ss_hot samples were not run.
   * - Q7
     - No swing row for the pair at ss_hot.
     - moderate
     - The pair has swing rows for each core at every corner.
     - Rows quad_swing_a and quad_swing_b (quad_osc). 1.09 Vpp at ss_hot in run Q1, 1.11 Vpp in
       run Q2.
   * - Q8
     - A reference of one core arriving late, or a short en-low pulse, starts the pair from
       states that no row covers.
     - minor
     - None.
     - Not covered; signoff/pending (quad_enable_sense).
   * - Q9
     - Claims in the note without a run: the coupling ratio m, the cause of the wrong sense
       holding, and a weaker pair's error at tt.
     - minor
     - The note now says which of these were not measured.
     - The design note, "Quadrature mode".

The reviewer found no problem with the start-up at ss_hot, estimating that the coupling slows
the growth by a few ns. The runs disagree: the pair's t90 at ss_hot is 56.5 ns in run Q1 and
60.1 ns in run Q2, over the 50 ns of quad_t90, which stays in signoff/pending. The reviewer also found no slow mode or latch between
the cores at ff_cold_wcs (the positive feedback of opposite common-mode moves through the MIM
path is about 0.67, below one), no loss of headroom at ss_cold (the tank common mode falls by
15 to 45 mV, away from the PMOS side), and nothing at en falling. ff_cold_wcs is not a corner of
the quadrature configuration, so no run covers the first of these.

Conditions of use
-----------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - A reference switched on after the fast start, or en tied to vdd on a slow supply ramp,
       leaves the tail gate to settle through its filter.
     - moderate
     - The README, datasheet and design note state both conditions.
     - No bench.
