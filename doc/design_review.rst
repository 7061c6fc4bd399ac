Design review
=============

The plan of VCO24 was reviewed before design work, by reviewers who read only the
specification and the plan (findings F1 to F11), and a second reading of the plan followed
(findings C1 to C3). Each row gives the failing case, its severity, the fix or the reason for
none, and the test or run that covers it in this project. Runs are named as in the README.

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
     - The model solves the half circuit written afresh with first-harmonic capacitances.
     - Not built yet. The model's unit tests (Cg = 0, Ccpl very large, Cb = Cg = 0, the
       2.354 GHz case) and the model_frequency row come with the model (pending: model).
   * - F2
     - Equation (2) of the paper reads 3 dB optimistic.
     - serious
     - Hajimiri and Lee's form with 2 dw^2.
     - Not built yet. The known-answer test (-127.6 dBc/Hz) comes with the model (pending: model).
   * - F3
     - t90 against the run's own final amplitude passes a dead core.
     - serious
     - The startup bench runs 210 ns and prints t90 only when the swing over the last 100 ns is
       at least 0.8 Vpp.
     - startup, startup_swing and stability rows at every corner. tests/test_post.py checks that
       a dead core and a 0.5 Vpp core print no t90. The enable fault of the wrong sense
       (tests/faults/tail_enable_sense.patch) fails the function row (faults check passed).
   * - F4
     - The PMOS pair through Cb forms a slow differential mode that latches or squegs when Rdc
       exceeds about 1/(alpha gmp).
     - serious
     - Rdc of about 165 Ohm. With 1 kOhm the drain pair showed negative conductance at ff_cold
       (Design failures, "Negative drain-pair conductance below the band").
     - Rows lf_conductance and lf_conductance_nodiv (core_ac bench: drain-pair differential
       conductance from 1 MHz to 1 GHz, with and without Cg) and stability at every corner.
       1/(alpha gmp) is 202 Ohm with Cg and 156 Ohm without at ff_cold (core_ac of R1).
   * - F5
     - With Rdc and a large Ccpl the drains follow the tank and both NMOS stay saturated at the
       crossings, so the technique's mechanism need not occur.
     - serious
     - Not fixed. Ccpl went to 3 pF for loop gain, which leaves the drain nearly in phase. Three
       attempts at another bias are recorded in Design failures ("NMOS not in
       triode at the crossings").
     - Row triode_crossing (osc bench, Vdsat - Vds of each NMOS at its crossing), missed at every
       corner and listed in signoff/pending with its best figure.
   * - F6
     - The run-time budget did not add up.
     - serious
     - Benches were timed (README, run times). vtune is stepped within one run per code.
     - The README's run-time table. The model's pinned step and kick linearity come with the
       model (pending: model).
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
     - core_ac bench, alpha = 0.555 at tt (0.723 with the divider removed), run R1.
   * - F10
     - The power table summed wrongly.
     - minor
     - Budget corrected.
     - power row at tt (osc bench).
   * - F11
     - svaricap sizes outside the PCell's range simulate but can't be drawn.
     - minor
     - W 6.8 um, L 0.8 um, Nx 10, Ny 1.
     - tests/test_netlists.py holds every svaricap of vco_varactor to the PCell limits. The
       layout script drawing the same instances (lvs) is not built yet (pending:
       layout_vco_varactor).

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
       resized to about 165 Ohm.
     - The corner ff_cold_wcs (ff MOS, -40 C, 1.32 V, wcs passives) of the sign-off
       configuration, so every row runs there in CI. In R1 the least drain-pair conductance there
       is +1.34 mS with Cg and +0.62 mS without, the worst without Cg. The other crossings
       run once outside CI (``make crossings``), where slow MOS cold with bcs passives missed the
       band's low edge and became a corner too (Design failures, "Band low edge missed at a
       crossing").
   * - C3
     - The phase-noise model leaves out the noise of the tail's reference diode and vbp
       network, which exceeds the tail's own by about 13 dB.
     - serious
     - The rule is in the model's pending row: the reference diode, the vbp mirror and
       resistor are referred to tail current and vbp by .noise at 1 MHz and multiplied by the
       measured frequency sensitivity.
     - Not built yet (pending: model).
