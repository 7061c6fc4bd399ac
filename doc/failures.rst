Design failures
===============

Each failure met while building VCO24, with its cause and the fix. R1 is the first cut's whole
sign-off run and R2 the README's run. Other runs are ``signoff sim signoff/vco.toml BENCH
--corner CORNER`` unless said otherwise.

Band 0.7 GHz too high
---------------------
The first assembled VCO ran at 3.10 GHz at code 4 and vtune 0.6 V (the osc deck at tt, run by
hand in a scratch folder with a stand-in tail before the tail block existed). The bank's fixed
trim pair had been sized for 1.05 pF of core and buffer capacitance at the tank, but the core
adds only about 0.2 pF there, because Ccpl sits in series with the drain capacitance. The trim
pair (xcf1, xcf2 in vco_bank) went from 11.7 um to 20 um squares, which put code 4 at 2.42 GHz.

Band low edge missed at a crossing
----------------------------------
The crossings run (``make crossings``) found the lowest frequency at 2.4013 GHz for slow MOS at
-40 C and 1.08 V with bcs passives, where the MIMs are 10 % small, against at most 2.40 GHz.
The trim pair went from 20 um to 20.2 um squares (about 21 fF more differential), which moved
that edge to 2.389 GHz and left the highest frequency at ss_hot at 2.516 GHz (R1). That
crossing is now a corner of the sign-off configuration.

No start-up at the real band
----------------------------
With Ccpl at 1 pF and 48 um NMOS the VCO oscillated at 3.1 GHz but died at 2.42 GHz (swing
0.04 Vpp after 30 ns from a drain kick, in the same scratch osc run). At the lower frequency the coil's parallel resistance
falls from about 600 Ohm to 362 Ohm, and the 1 pF Ccpl against about 0.25 pF on each drain
delivered less than half of the drain current to the tank. A scratch .ac of the core's
differential admittance at 2.42 GHz, with a stand-in tail, gave -3.9 mS against about 3.0 mS of tank loss. Ccpl went to 3 pF,
the NMOS to 64 um, the tail to 2.0 mA and Cg to 2 x 38 fF, which gave -6.1 mS. This is about
twice the tank loss at tt, below the three times that the start-up budget asks at ss_hot.
Start-up from tank noise still meets its row at every corner (worst t90 30 ns, ss_hot).

Negative drain-pair conductance below the band
----------------------------------------------
With Rdc at 1 kOhm the core_ac bench at ff_cold found the drain-pair differential conductance
negative from about 100 MHz to 800 MHz (least -0.46 mS with the divider, -1.09 mS without). This
is the slow mode of the PMOS pair through Cb (F4) above the 40 MHz high-pass of the gate
resistors. Rdc went to about 165 Ohm (rppd 2 um by 1 um). Across the 22 Ohm of the 3 pF Ccpl
it adds about 3 Ohm of series loss. The least conductance is now +1.98 mS at tt and +1.31 mS
(+0.63 mS without Cg) at ss_cold, and +0.62 mS without Cg at the crossing of fast MOS, -40 C,
1.32 V and wcs resistors, the worst case found.

Varactor model fails above 55 C
-------------------------------
At ss_hot every bench stopped with "timestep too small" on the svaricap's well diode dsubw. Its
junction potential of 0.1 V scales to a negative value at 85 C under the default temperature
law, so its capacitance is NaN. The benches switch that diode to the linear law (tlevc=1), whose
coefficient cta the kit's model card already holds. The diode only loads vtune to the substrate.

Divider removal lost by signoff
-------------------------------
The first core removed Cg with an ``.if`` on a subcircuit parameter. ngspice honours that, but
signoff's netlist moved the devices out of the ``.if`` block, so Cg stayed in. Cg now takes its
side length from ``cg_side`` (default 5 um), and ``cg_side=0`` gives a zero-size MIM, which was
checked to carry no current in .ac.

Tune plateaus not settled
-------------------------
The first tune bench stepped vtune over three plateaus of 25 ns, each measured 12 ns after its
step. A scratch run of the code 4 deck with vtune saved showed the 10 kOhm source and the varactor's well capacitance
settling with a time constant near 18 ns, so the high end read low (code 4 at 2.446 GHz, not
2.458 GHz) and the overlap was understated (27 MHz at tt, not 37 MHz). The bench then started
at 0.2 V from the operating point and stepped once to vdd - 0.2 V, with 90 ns to settle. It now
runs each vtune level from its own operating point, so no level has to settle (design note,
"Tuning").

Tune bench without the other blocks
-----------------------------------
The tune command bench first named one cell, and $SIGNOFF_NETLIST then held only that cell.
The bench now lists all five leaves in ``cell``.

NMOS not in triode at the crossings
-----------------------------------
The technique wants each NMOS in triode at the tank crossing that its drain is heading into.
In the core of R2 and R3 (NMOS gates on the tank, Ccpl 3 pF, 2.5 mA), Vdsat - Vds there is
-292 mV at tt and -376 mV at ss_cold (osc, nmos_triode_depth_mv), so the NMOS pair is saturated
at the crossings and the row triode_crossing is missed at every corner. Four attempts were made
and recorded:

1. The architecture's bias (NMOS gates DC-coupled to the tank, Rdc across Ccpl) with Ccpl of
   0.4 to 1.5 pF and Rdc of 150 Ohm to 5 kOhm, in prototype runs with an ideal tail at 3.1 GHz.
   The best was -170 mV (Ccpl 0.6 pF, Rdc 5 kOhm, 500 Ohm gate resistors). At the crossing the
   NMOS gate is at the tank common mode (0.44 to 0.57 V, Vdsat 0.12 to 0.18 V), and the drain
   is at its own mean, which Rdc ties to the same level. The quadrature drop across Ccpl is only
   about 0.1 V.
2. NMOS gates AC-coupled from the tank through 1 pF and biased from ts (0.85 V), so that the
   gate sits above the drains' mean. With 24 to 48 um NMOS the depth reached +30 to +60 mV, but
   the DC point then has the NMOS in triode and the core no longer started from a 10 uA kick.
   With 8 um NMOS it started, slowly, and the depth at 60 ns was +60 mV on a 0.15 Vpp swing.
3. NMOS gates AC-coupled through 1 pF and biased one weak-inversion diode drop above the tank
   (a 120 um NMOS from the gate to the tank node, fed about 20 uA from ts), with Ccpl of 2 pF
   and 1.5 kOhm PMOS gate resistors, so that the drain DC tracks about 35 mV above Vdsat at
   every corner. Start-up runs from a 10 uA kick gave a depth of +2.7 mV at tt and +5.7 mV at
   ss_hot but -6.7 mV at ss_cold and -6.9 mV at ff_cold, and at ss_hot the swing settled at
   0.78 Vpp and t90 exceeded 55 ns. Variants with Ccpl of 1.5 pF reached +22 to +49 mV but lost
   the swing or the start-up at ss_hot. Both conditions compete: triode needs the drain mean
   less the quadrature drop below Vdsat (about 0.18 V), while 0.8 Vpp at ss_hot needs a drain
   mean of at least about 0.24 V, because the drain can't swing below ground. Meeting both
   takes a drain lag of about 13 degrees, and the smaller Ccpl that gives it removes the
   loop-gain margin at ss_hot, where the tank Q is lowest.
4. The third attempt's bias with more current: a 4 mA tail (152 fingers), wider PMOS and a
   larger Cb to keep alpha without Cg at 0.9, then the NMOS length, the diode width, Ccpl and
   Cg one at a time. The table below holds every candidate. Each was run in a scratch copy of
   the tree with only the named sizes changed, always on the schematic core. The triode depth,
   alpha and tail current come from ``signoff sim signoff/vco.toml core_ac --corner CORNER
   --schematic``, the swing and t90 at ss_hot from ``startup --corner ss_hot --schematic``
   (from ``osc`` where marked), and the core group and divider_benefit from ``signoff sim
   signoff/vco.toml divider --corner tt``. The core group is every MOS and rppd of vco_core,
   and its benefit is the power sum of their terms without Cg less that with Cg.

The runs of the four attempts were made in scratch folders and are not kept in the project.
The fourth attempt's chosen core (4f) was drawn in a scratch copy, where signoff/vco_core.toml
passed, but it was not taken (see the end of this section), and ip/vco_core.spice is still the
R3 core.

.. list-table::
   :header-rows: 1

   * - Candidate
     - Sizes and bias
     - Tail (mA)
     - Triode depth, tt / ff_cold / ss_cold (mV)
     - Swing (Vpp) / t90 (ns), ss_hot
     - Core group / divider_benefit, tt (dB)
   * - R3 core
     - NMOS gates on the tank, Ccpl 3 pF, NMOS 64 um, PMOS 80 um, L 0.13 um
     - 2.53
     - -297 / not run / not run
     - not run
     - 1.39 / 3.51
   * - 4a
     - third attempt at today's tail: gates through 1 pF, 120 um diode (L 0.13 um) from each
       gate to its tank node, fed from ts through rppd 1 um by 46 um, NMOS 64 um, PMOS 80 um,
       Ccpl 2 pF, Rdc 94 Ohm, Cb 1.35 pF, Cg 5 um
     - 2.55
     - -6.3 / not run / not run
     - not run
     - not run
   * - 4b
     - 4a with 152 tail fingers, PMOS 128 um, Rdc rppd 5.5 um by 1 um, Cb 2.1 pF, Cg 6.2 um
     - 4.03
     - -3.4 / not run / not run
     - not run
     - not run
   * - 4c
     - 4b with Ccpl 1.5 pF
     - 4.03
     - +22.4 / not run / not run
     - not run
     - not run
   * - 4d
     - 4b with a 60 um diode
     - 4.04
     - +14.6 / not run / not run
     - not run
     - not run
   * - 4e
     - 4b with a 30 um diode
     - 4.04
     - +31.3 / not run / not run
     - not run
     - not run
   * - 4f (chosen)
     - 4b with NMOS 96 um at L 0.2 um
     - 4.04
     - +55.4 / +55.8 / +54.5
     - 1.374 / 41.4
     - 4.11 / 4.00
   * - 4g
     - 4f with a 40 um diode
     - 4.04
     - +82.2 / +79.8 / +75.4
     - 1.299 / 42.0
     - 0.24 / 3.35
   * - 4h
     - 4f with Cg 9 um (alpha 0.75)
     - 4.04
     - +60.9 / +59.8 / +60.1
     - 1.208 / 54.3, start-up missed
     - 5.11 / 8.12
   * - 4i
     - 4h with gate resistors of 1 um by 3 um
     - 4.04
     - +60.0 / not run / not run
     - 1.190 / 55.1, start-up missed
     - not run
   * - 4j
     - 4f with Cg 7.6 um (alpha 0.79)
     - 4.04
     - +58.2 / +57.7 / +57.3
     - 1.304 / 46.9
     - 4.23 / 5.86
   * - 4k
     - 4f with PMOS 160 um at L 0.18 um, Cb 2.9 pF, Cg 7.2 um
     - 4.03
     - +63.4 / not run / not run
     - 1.170 (osc) / not run, alpha without Cg 0.895
     - not run
   * - 4l
     - 4k with Cb 3.3 pF, Cg 7.6 um
     - 4.03
     - +63.9 / not run / not run
     - 1.140 / 60.1, start-up missed
     - not run
   * - 4m
     - 4f with an 80 um diode
     - 4.04
     - +65.6 / +64.9 / +62.5
     - 1.351 / 41.7
     - 3.57 / 4.01

More current alone did not reach triode (4b), because the tank common mode rose with the NMOS
Vgs and took back the larger quadrature drop across Ccpl. The longer NMOS did. With L 0.2 um
the tank common mode fell by 50 mV and the drain at the crossing by 65 mV, while vdsat there
stayed at 0.22 to 0.23 V (core_ac transients of 4b and 4f at tt), and 4f is in triode by about
55 mV at every corner of the configuration (+54.6 mV at ff_cold_wcs, +58.9 mV at ss_hot, +54.9 mV at ss_cold_bcs) while the
4 mA tail keeps 1.37 Vpp at ss_hot. Its drain-pair conductance stays positive, least 1.73 mS
without Cg at ff_cold_wcs, and start-up takes at most 41.4 ns (ss_hot, 24.2 to 31.1 ns at the
other five corners).

The core group's benefit of 4f (4.1 dB) rests on flicker terms. With Cg each PMOS gives
-128.4 dBc/Hz of flicker against -121.5 dBc/Hz without, and each NMOS -148.6 against
-133.1 dBc/Hz. These terms follow the cycle mean of dphi/dq, which is a near cancellation, and
they shrink with the diode's width. The core group gains 4.1 dB with the 120 um diode, 3.6 dB
with 80 um (4m) and only 0.24 dB with 40 um (4g), where each PMOS gives -122.5 dBc/Hz of
flicker with Cg as well as without. Note also that the benefit comes from a noisier plain core
more than from a quieter divided one. The core group with Cg is -120.4 dBc/Hz in 4f against
-122.8 dBc/Hz in the R3 core, and without Cg -116.2 against -121.4 dBc/Hz.

The total phase noise at tt got worse, -113.3 dBc/Hz with Cg against -118.6 dBc/Hz in the
R3 core, because the bias term grew to -114.4 dBc/Hz. The frequency of 4f moves by
-6.0 MHz/mA of tail current and +11.1 MHz/V of vbp (divider bench pilot), against -9.8 MHz/mA
and +25.1 MHz/V for the same core without Cg. A stronger divider lowers both (4h: -2.9 MHz/mA
and +0.6 MHz/V, -117.4 dBc/Hz) but costs start-up.

In the start-up runs at ss_hot of 4f and 4h the tank reaches 1 % of its final swing 33 ns and
42 ns after enable, and 90 % only 8 ns and 12 ns later. So t90 is mostly bias settling, as
in the R3 core, and the 152 tail fingers add about half again to the gate capacitance that the
100 uA reference pulls down from vdd. The two were not measured apart.

The band moves down. Code 4 at vtune 0.6 V runs at 2.378 GHz at tt against 2.470 GHz with the
R3 core (osc --schematic, both), so the bank's trim pair must shrink by about 90 MHz worth of
capacitance before the top of the band holds at ss_hot. tune was not run. The VCO takes
6.12 mW at tt with the buffer and the reference (osc --schematic).

Rdc of 4f is 59.9 Ohm at tt (rppd 5.5 um by 1 um, .op in a scratch deck), above the 57.4 Ohm of
1/(alpha gmp) without Cg at ff_cold_wcs, and yet the drain-pair conductance without Cg stays
positive there (1.73 mS). A lower Rdc was not tried.

The divider bench now kicks np at its 16 phases too and freezes np and nn, since the gate
diodes and their feed resistors end there.

4f was not taken, because its benefit did not survive a change of the tank around it. The
divider bench run on 4f with the tail's gate filter of 6 pF and every leaf schematic (``signoff
sim signoff/vco.toml divider --corner tt --schematic`` in a scratch copy) gave a core group of
-118.4 dBc/Hz with Cg against -119.2 dBc/Hz without, a benefit of -0.81 dB, and divider_benefit
of 0.17 dB. Its frequency was 2.378 GHz there against 2.344 GHz with the extracted varactor and
bank, and the cycle means of dphi/dq moved (dp from 4.7e10 to 7.0e10 rad/C, np from -0.8e10 to
+2.7e10 rad/C), which sets the flicker terms that the benefit rests on. Its drawing also
ran at 2.307 GHz at tt (osc, core extracted), 93 MHz below the band's floor at code 4, so the
bank would have needed a new trim at every corner. The triode row is met by 4f on the schematic
(+55 mV at every corner) and the core group's own benefit is not, so both rows stay pending with
the R3 core's figures, and 4f is the starting point of a fifth attempt, which must show its
benefit with the core, the varactor and the bank extracted.

Divider cost phase noise
------------------------
The divider bench (``signoff sim signoff/vco.toml divider --corner tt``, schematic core) gave the
first-cut core, with Cb of 16.3 um (0.4 pF), Cg of 5 um, 5 kOhm gate resistors, Rdc of 165 Ohm
and a 2.0 mA tail, -108.9 dBc/Hz at 1 MHz with the divider and -114.5 dBc/Hz without it, so the
divider cost 5.6 dB. The flicker noise of the PMOS pair dominated with the divider (-113.0 dBc/Hz
from each PMOS against -121.6 dBc/Hz without). That reference was not a plain core either, since
its alpha was 0.72.

Cb went to 30 um (1.35 pF), which gives the core without Cg an alpha of 0.90 at tt, and Rdc to
94 Ohm (rppd 3.5 um by 1 um), below the 102 Ohm of 1/(alpha gmp) of that reference at
ff_cold_wcs. With the large Cb the 5 kOhm gate resistors left a slow gate-bias mode, and the
amplitude had not recovered 15 ns after a kick, so the gate resistors went to 1.5 kOhm. The
attempts below were then run on the divider bench at tt, each in a scratch copy of the tree
with only the named sizes changed (Cb 30 um, Rdc 94 Ohm, 1.5 kOhm gate resistors in every one).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Cg side (um)
     - alpha with / without Cg
     - Tail (mA)
     - With divider (dBc/Hz)
     - Without (dBc/Hz)
     - pn_gain_db
     - pn_gain_db recomputed
   * - 1
     - 5
     - 0.82 / 0.90
     - 2.0
     - -116.6
     - -114.7
     - +1.90
     - -3.50
   * - 2
     - 11
     - 0.60 / 0.90
     - 2.0
     - -108.8
     - -114.7
     - -5.85
     - -15.25
   * - 3
     - 11
     - 0.60 / 0.90
     - 2.9
     - -113.1
     - -108.9
     - +4.16
     - +5.91
   * - 4
     - 7
     - 0.75 / 0.90
     - 2.0
     - -113.8
     - -114.6
     - -0.77
     - -4.38
   * - 5
     - 7
     - 0.75 / 0.90
     - 2.5
     - -114.8
     - -112.1
     - +2.70
     - +0.95
   * - 6
     - 5
     - 0.82 / 0.90
     - 2.5
     - -115.4
     - -112.1
     - +3.28
     - -2.59
   * - 7
     - 5
     - 0.82 / 0.90
     - 2.9
     - -110.9
     - -108.9
     - +1.98
     - -3.67

A strong divider loses at 2 mA, because the PMOS pair switches less hard and its flicker noise
is turned into phase noise. With more current the plain core runs into the supply, its noise
from the tail's bias network grows (its frequency moves by -6.6 MHz/mA of tail current at
2.9 mA, against +2.3 MHz/mA with the divider), and the divider pays. An attempt with 0.26 um PMOS
of twice the width was not finished, because its larger gate load left the core without Cg at an
alpha of 0.71. Attempt 6 was kept: a 2.5 mA tail (192 um, 48 fingers) and alpha 0.82, the best
phase noise with the divider of the cores that met divider_benefit at the time. The last column
was recomputed from each attempt's own transients after the first flaw below was mended.

MOS noise weighted at the gate
------------------------------
A last read of the divider bench found that it weighted each MOS's channel noise by dphi/dq at
its drain less that at its gate, where the current flows from drain to source. The attempts
above and the first R2 figure (3.38 dB) were made with it. The two nets of each source now come
from noise_ends in vco24/circuit.py, with a test. Weighted drain to source, the same transients
of R2 gave -101.9 dBc/Hz with the divider and -103.2 dBc/Hz without (-1.3 dB), and the last
column of the attempts' table was recomputed the same way from each attempt's own transients.

Those figures were dominated by PMOS flicker noise weighted by dphi/dq at ts, whose mean
(-7.3e11 rad/C with Cg) was 39 times the tail-current sensitivity that the pilot measures
(-1.9e10 rad/C). The ts kicks carry about a thirtieth of the other kicks' charge and followed the
tp kicks in each round. A scratch run of the same kicked deck with only the ts kicks left in gave
a mean of -1.05e10 rad/C, so the drift that each tp kick left behind had swamped the ts kick
after it. The bench now kicks ts first, in a stretch of its own, and then dp, gp and tp in turn.
With both fixes the chosen core gives -116.3 dBc/Hz with the divider and -111.9 dBc/Hz without,
4.34 dB, and the ts mean agrees with the pilot (-2.5e10 rad/C with Cg, R2). The attempts were
not run again with the new kick order, so their last column still carries the ts drift and only
the chosen core has a final figure.

Slow amplitude recovery with the large Cb
-----------------------------------------
With Cb at 30 um the divider bench's pilot found the amplitude still 10 % off 15 ns after a kick
on tp, because the 5 kOhm gate resistors and the 1.35 pF Cb left a gate-bias mode of about
7 ns. The gate resistors went to 1.5 kOhm (rppd 1 um by 5.8 um), which put the recovery at
3 ns (pilot of the divider bench, core with Cg, attempt 6).

Start-up pulled below ground by its own noise source
----------------------------------------------------
After the core was resized the startup bench gave t90 of 47.1 ns at ss_cold, 3 ns from the
limit. The run showed the tank at -0.79 V before enable, because trrandom gives its first
sample at the operating point, where it pushed current into the floating tank of the disabled
VCO until the NMOS drain junctions clamped it. The VCO then spent 40 ns charging its tank back
up. The noise sources now start with en at 5 ns, and the tank sits at 0.04 V before enable.
With that fix t90 is 28.8 ns at ss_cold and 41.4 ns at ss_hot (``signoff sim signoff/vco.toml
startup``, schematic bank). The first cut's start-up figures of R1 were made with the same flaw.

The remaining time at ss_hot is bias settling. At enable the tank rises by 0.5 V, and the Cb
pair couples that rise into the PMOS gates, which must discharge through the gate resistors into
vbp before the pair has enough gain. The vbp network went from 53 uA into 2.75 kOhm to 160 uA
into 0.92 kOhm, with the same 0.15 V, to lower its impedance.

Drawn bank too heavy to simulate
--------------------------------
The first drawn bank drew each 78 kOhm bias resistor as 15 series segments and each switch as 30
fingers of 2 um. Magic's extraction held 213 MOS, 210 rppd, 430 nets and 2302 capacitors, and a
5 ns transient of the whole VCO took 180 s against 12 s with the schematic bank (a scratch run of
the osc deck). The segments alone, in the schematic, doubled the osc bench's time. The bank was
drawn again with one bent rppd a side and a few wide switch fingers.

Extracted core fingers
----------------------
Magic extracts each of the 68 fingers of the interdigitated pairs as a device of its own, which
made the osc bench 2.2 times slower (34 s against 16 s, ``signoff sim signoff/vco.toml osc
--corner tt`` in the work tree, with the first cut's bank schematic). The core's extracted netlist is
now Magic's (``signoff extract`` on design/extract.toml) with the fingers on the same nets merged
into one instance each by layout/merge_fingers.py, whose widths, finger counts and junction
areas add up. Its wiring capacitors are kept as Magic wrote them. The merged netlist runs 4.8 MHz
(0.2 %) lower at tt than the finger-by-finger one in the same osc bench, which the band's margin
holds.

Band top missed after extraction
--------------------------------
With the core and the varactor extracted and the resized core, the top of the band fell to
2.444 GHz at ss_hot against at least 2.48 GHz (``signoff sim signoff/vco.toml tune``), because
the drawn drains carry about 56 fF of wiring each against the 10 fF estimate and Cb grew to
1.35 pF. The drawn bank adds about 50 fF at code 0. The trim pair went from 20.2 um to 19.2 um
squares, which gave 2.488 GHz at ss_hot and 2.375 GHz at ss_cold_bcs, and then to 19.05 um,
which centres the band between the two limits (2.500 GHz and 2.383 GHz in R2).

Pushing read from two mismatch samples
--------------------------------------
The first ``make mismatch`` gave pushing from 0.6 to 22.9 MHz/V over 30 samples at tt, against
5.2 MHz/V without mismatch. The push bench ran two copies of the VCO, one on each supply, and
each copy drew its own mismatch, so the figure held the frequency difference of two samples.
The bench now runs one copy twice, on 1.14 V and then on 1.26 V, which keeps one sample. Its
nominal figure is unchanged (5.247 MHz/V at tt), and the 30 samples now give 4.6 to 6.5 MHz/V.

Phase noise missed at ff_cold
-----------------------------
The first model runs on the R2 circuits met phase_noise at tt (-120.7 dBc/Hz) but gave
-109.3 dBc/Hz at ff_cold and -110.5 dBc/Hz at ff_cold_wcs against at most -112 dBc/Hz
(``signoff sim signoff/vco.toml model``, runs model ff_cold1 and ff_cold_wcs1). The bias term
made 95 % of it at ff_cold. The reference diode's flicker noise reaches the tail gate and the
vbp mirror unfiltered at 1 MHz, since the gate filter's corner is near 300 MHz (finding R3), and
the mirror copies it 24 times into the tail current. At ff_cold the frequency moves by
-7.8 MHz/mA with tail current and -31 MHz/V with vbp, both the same way, so the two paths add.
A .noise run of the tail block alone at ff_cold, in a scratch deck, put 0.48 nA/rtHz of the 0.50 nA/rtHz at ts on
the reference diode. A channel of twice the length quarters that flicker density for the same
current, so the reference, the tail and the vbp mirror went from L 0.15 um to 0.3 um with twice
the width. The tail noise at ts fell to 0.29 nA/rtHz and ff_cold gave -113.2 dBc/Hz (run model
ff_cold2). A longer reference alone, with the tail kept at 0.15 um, lost the mirror's tracking: .op of
the tail block alone in a scratch deck gave 1.52 mA at ss_cold and 2.02 mA at ff_cold against
2.5 mA.

The price is start-up. The tail gate now holds about four times the capacitance, and at enable
only the 100 uA reference pulls it down from vdd, so t90 at ss_hot went from 38.2 ns to
46.4 ns (run startup ss_hot of the tail change), 3.6 ns inside the limit.

Model frequency high at cold corners
------------------------------------
The half circuit with first-harmonic capacitances ran above the transient at the cold, fast
corners: +0.507 % at ff_cold and +0.421 % at ff_cold_wcs, +0.197 % at ss_cold_bcs, +0.013 % at
tt and -0.148 % at ss_hot (runs model CORNER1 and CORNER2 of the R2 circuits). model_frequency
allows 0.5 %. Three attempts were made on the model.

1. First harmonic alone, the model as the architecture gives it: +0.507 % at ff_cold, and
   +0.511 % with the longer tail mirror (run model ff_cold2).
2. The blocks' .ac at the model's own frequency instead of 2.44 GHz, in case the coil and the
   resistors in series with the capacitors made the capacitances frequency dependent. The blocks
   deck of run model ff_cold1 run again at 2.4864 GHz and 2.499 GHz gave 2.49899 GHz both times
   against 2.49898 GHz, so this was not the cause. Using 16 of the 32 cycle points moved the
   result by 0.01 %, so the sampling was not the cause either.
3. The error followed the tank voltage's harmonic content (3rd harmonic 2.3 % of the
   fundamental at ff_cold, 0.5 % at ss_hot). A tank whose voltage carries harmonics runs below
   its first-harmonic resonance by 1/2 sum (n^2 - 1) (V_n/V_1)^2 (Groszkowski's balance of
   reactive power), and the first-harmonic model leaves that out. The model now takes the
   harmonics from the 32 cycle points of the reference that it already reads and applies the
   shift (-0.217 % at ff_cold). Applied to the runs above, the worst error fell to +0.293 % at
   ff_cold.

ngspice notes split the model's values
--------------------------------------
The first model runs at ss_hot and ss_cold stopped with "no value o5_xmn1_w in the log". The
frozen .noise deck needs dynamic gmin stepping there, and ngspice writes its notes on stderr
unbuffered while stdout is buffered, so with both in one file a note landed in the middle of a
"value" line. Every bench run now keeps stderr in a file of its own.

KLayout runs breaking each other
--------------------------------
A ``make layout`` started while a clean-clone CI run drew its cells failed with "No such file or
directory: /tmp/via_stack_code_pre.py". The kit's PCell library writes its preprocessed PCell
code to fixed names in the temporary folder and deletes them after loading, so two KLayout runs
at once delete each other's files. The Makefile now gives KLayout a temporary folder under
build/.

Off current 12 uA from the reference's 100 kOhm
-----------------------------------------------
The first off bench drew 11.8 uA from vdd with en low at tt, against at most 1 uA. It switched
the 100 uA sink off with en but kept the sink's 100 kOhm beside it, and with en low the tail's
enable switch holds iref about 20 mV below vdd through the gate filter, so the resistor drew
1.18 V / 100 kOhm. A probe run showed the buffer itself parked (first gate low, op at 0.05 uV).
The bench now switches the sink's 100 kOhm off together with the sink, as a reference source
that is disabled with the VCO would be, and gives 0.055 uA at tt (``signoff sim
signoff/vco.toml off --corner tt``).

Phase-noise curve lost its white point
--------------------------------------
The first ``make noise-curves`` stopped at tt with "no value o0_xmn1_w in the log". For a sweep
of offsets the bench took the white density in a .noise of one point, and ngspice returns a
one-point result as a scalar that its index s[0] can't read. The white point is now the first
of a two-point sweep, as in the bench's single-offset case, and a test checks both forms.

Divider benefit lost to a quiet bias
------------------------------------
The first filtered tail, 1.2 MOhm and a 6 pF MIM on the tail gate, put the worst corner at
-121.0 dBc/Hz (model, ff_cold), 7.7 dB better than R3, but divider_benefit fell from 3.51 dB
to 1.17 dB (divider bench at tt), below its 2 dB, because most of the benefit was the bias term
that the filter removed. The core's own devices gained 0.96 dB. The filter was traded against
divider_benefit (design note, "Phase noise of the bias").

Fast start missed 1 % with a small filter capacitor
---------------------------------------------------
The first trade kept the 1.2 MOhm and shrank the MIM to 0.3 pF, which gave divider_benefit
2.81 dB. The startup bench then gave a tail current 5.1 % off its final value after the opening
at ff_cold_wcs and 2.0 % at ss_hot (``signoff sim signoff/vco.toml startup``), against 1 %. The
bypass's charge, which its dummies cancel on 7 pF, moved a gate of 1.3 pF five times as far
when it opened, and the error took about 50 ns to decay. The trade was made with the
resistor instead, keeping the 6 pF.

Startup bench ten times slower
------------------------------
The startup bench of the fast start ran three extra copies of the tail in its transient, for
the tail's final current, and took 264 s at tt against 27 s for the deck before it (run of the
tail change). The copies now run in a DC sweep of ts of their own and are read at the running
ts, with the tail's capacitance at ts (from .ac) times dts/dt taken off, as the running tail's
own MIM takes it. The run at tt takes 96 s. The first sweep started at 0 V and stopped the
bench at ff_cold_wcs, where the disabled tail's clamp holds ts 2.6 mV below vss, so it starts at
-0.1 V.

Tail current stepped when the bypass opened
-------------------------------------------
With the 100 kOhm filter the startup bench gave 1.14 % for the largest tail-current error after
the opening at ff_cold (``signoff sim signoff/vco.toml startup --corner ff_cold``), against 1 %.
The second delay's node rises over tens of nanoseconds and a single minimum inverter turned it
into an edge of a few nanoseconds, so the bypass opened slowly while its dummies lagged. The
tail current crept up by 1 % before the opening and stepped by -0.8 % at it. Three inverters now
square that edge, which left 0.34 % after the opening but 1.03 % in the cycle of the opening,
and the NMOS dummy went from 8 um to 10 um, which gave 0.71 % there (6 um gave 1.37 %).

Tail current kicked at the opening in the drawn tail
----------------------------------------------------
With all five leaves extracted, the first whole run of signoff/vco.toml (``make signoff`` in a
run folder, on the tail as first drawn) missed tail_open_error at tt (1.51 %), ff_cold (1.22 %)
and ss_cold_bcs (1.37 %), and tail_after_error at ss_cold_bcs (1.07 %), against 1 %. The same
bench with only the tail schematic gave 0.50 % at tt, so the cause was in the drawn tail. Read
cycle by cycle, the tail's drain current rose by 1.3 % in the cycle of the opening and fell by
1.2 % in the next, a doublet rather than a step, which pointed at the two gates of the bypass
switching apart. The net filtered comes from a minimum inverter (0.5u/1u) after fast, and in
the layout it also drives the wiring to the bypass PMOS and the NMOS dummy. Scratch runs of the
startup bench at tt with the extracted netlist changed in both views gave 1.05 % with that
inverter at 1u/2u, 0.69 % at 2u/4u, and 1.48 % with the NMOS dummy at 12 um instead. The
inverter is now 2u/4u, which gave 0.23 to 0.69 % at the opening and 0.19 to 0.92 % after it at
tt, ff_cold, ff_cold_wcs, ss_cold and ss_cold_bcs in those scratch runs.

Quadrature pair kept a start in the wrong sense
-----------------------------------------------
The first pair had 16 um coupling pairs behind 0.5 kOhm of series rppd, a lag of about 30
degrees. From a kick on core A alone it locked with B lagging A, but its phase settled with a
time constant near 16 ns at tt, and kicked into the wrong sense at enable (a decaying 2 mA
differential current into each tank, B's a quarter period ahead of A's, quad_kick deck) it
stayed there for the whole 100 ns run. 24 um pairs settled within about 6 ns but kept the wrong
sense with 0.5, 1.2 and 2.0 kOhm of series rppd, and also from wrong-sense seeds of only 50 uA
and 200 uA. With 48 um, 0.3 kOhm kept it too, while 0.5 kOhm turned the pair round after about
100 ns and 1.0 kOhm after about 75 ns at tt. The wrong sense holds because the swing and the
frequency move together in this core, so a phase error of one core shifts both swings in a way
that pulls the pair back. The block of run Q1 had 48 um pairs and 1.0 kOhm (design note,
"Quadrature mode"). Each run was ``signoff sim signoff/vco_quad.toml BENCH --corner tt`` in a
scratch copy of the tree with only the coupling block changed.

Run Q1 then kept the wrong sense at ss_cold_bcs for the whole 200 ns of quad_kick (-89.7
degrees at its end), where the rppd is lowest and so the lag least. Two attempts followed, each
in a scratch copy with only the coupling block changed, run in the order quad_kick at
ss_cold_bcs, quad_edges and quad_startup at ss_hot, and quad_osc at tt with its 8 samples. The
gate bias at 5 kOhm instead of 20 kOhm turned the pair round at ss_cold_bcs only after about
150 ns, and took its t90 at ss_hot to 59.5 ns and its swing there to 1.045 Vpp, so it was
stopped. A series rppd of about 1.5 kOhm (l 5.4 um) turned it round after about 85 to 90 ns, and
is taken. In run Q2 the pair turns round at all five corners (89.8 degrees at the end at
ss_cold_bcs). It costs some of the lag's upward pull (2.4827 GHz at the top of the band at
ss_hot, against 2.489 GHz in Q1) and 3.5 ns of t90 at ss_hot.

Quadrature error over mismatch above 2 degrees
----------------------------------------------
With 24 um coupling pairs, seven fixed-seed mismatch samples of the quad_osc bench gave up to
4.24 degrees of quadrature error at ss_hot and 2.72 degrees at ff_cold (a scratch run that
carried the samples to those corners). The same sample, the fourth, is the worst at every
corner. A stronger coupling holds the phase against the frequency difference of the two tanks,
so the pairs went to 48 um, which gave 2.22 degrees at tt with 0.3 kOhm, 2.25 degrees with
0.5 kOhm and 1.91 degrees with 1.0 kOhm, against at most 2 degrees. Read from 60 ns, the 1.0 kOhm
block of run Q1 gave 2.16 degrees in sample 4. The 1.5 kOhm network taken for the wrong-sense
start (above) gave 0.19 to 1.88 degrees in the 8 samples of run Q2, sample 4 again the worst, so
the larger lag holds the phase against the tanks' mismatch better, even though its
sense-selecting term (|H| sin phi, about 0.26 against 0.34 by hand) is weaker. Sample 4 was
still moving by about 0.05 degrees in 6 ns at 60 ns, so its margin is about 0.1 degree.

Quadrature error still settling at ss_cold
------------------------------------------
A first run of signoff/vco_quad.toml, stopped after its quad_osc and quad_startup benches, read
the error over 20 cycles from 40 ns of a 50 ns quad_osc run, and gave 1.20 degrees at ss_cold
against at most 1 degree. The lag there was still
moving towards 90 degrees with a time constant near 14 ns (84.1 degrees at 22 ns, 88.5 at
40 ns), while it had settled at the other corners. The bench now runs 70 ns and reads the error
from 60 ns, which gave 0.14 degrees at ss_cold in run Q1. The later window also raised the
worst mismatch sample from 1.91 to 2.16 degrees, since that sample was still moving away from
90 degrees at 40 ns.

Start-up of the pair at ss_hot over 50 ns
-----------------------------------------
The same first run gave a t90 of 52.1 ns at ss_hot on an 80 ns start, whose last 30 ns were
still growing, and run Q1 (100 ns, the final swing from the last 20 ns) gave 56.5 ns against at
most 50 ns, where the single VCO takes 47.7 ns (R5). The tanks stay below a few mV for about
40 ns and then grow, so the pair grows from tank noise more slowly than the single core. The
coupling networks load each tank with the loss of their series rppd, and each tank node carries
20 fF more of estimated wiring, which we take to be the cause, though no run separated them.

Two attempts at other ends are recorded above ("Quadrature pair kept a start in the wrong
sense"): the 5 kOhm gate bias gave 59.5 ns, and the taken 1.5 kOhm network gives 60.05 ns in run
Q2. The gates' settling through the bias resistor does not hold the start, because the MIM
carries most of the tanks' common-mode step onto the gates at enable. At ss_hot the tanks reach
0.1 % of their final swing after about 38 ns and then grow tenfold in about 6 ns, so t90 is set
by the net negative conductance. Each coupling pair takes NMOS current from its own core and
gives back only |H| sin phi of its gm in the chosen sense, and its network loads the other tank,
so every sizing that holds the lock better starts more slowly. quad_t90 stays in
signoff/pending, and a third attempt must come from outside the coupling block (a stronger
core at ss_hot, or less wiring on the tanks).

Kicks on the pair spaced by the swing's recovery
------------------------------------------------
The first quad_model run (QM1, ``signoff sim signoff/vco_quad.toml quad_model --corner
ff_cold`` on the circuits of Q1) spaced its kicks by the swing's recovery after the pilot's kick
on tpa, 2.6 ns, as the single VCO's model does. Read cycle by cycle against the reference, the
phase after a kick on one core rang with the lag between the cores and was still moving at the
next kick, and the pilot's frequency in its first window lay 0.02 % below the frequency later in
the run, so the eighth dp kick fell at the phase of the first. QM1 gave -116.0 dBc/Hz. The bench
now spaces its kicks by the lag's recovery as well (from the pilot's tpa kick, until B's lag
stays within a tenth of its largest deviation, 9.4 ns there) and times them on a later window of
the pilot. That gave -114.85 dBc/Hz on the same circuits (QM2).

Slow drift after kicks on the coupling network
----------------------------------------------
In QM2 a kick on xq.gpa still moved the pair's phase by about 0.04 mrad/ns when the next kick
came 11.7 ns later, because the coupling gate's bias settles through 20 kOhm and the 0.5 pF MIM
in about 11 ns, and a kick on xq.sa, which followed it, inherited that drift. So the kicked
cycle mean of dphi/dq at gpa was too small and that at sa had the wrong sign. The bench now takes
the cycle mean at gpa and sa from a 2 uA DC step in the pilot, switched on and off again 50 ns
apart so that the pair's slow frequency creep cancels, as the single VCO's model takes the tail's
slow path from k_tail. It kicks those two nodes last, at 4 phases, so that their drift can't
reach the core's kicks. On the circuits of Q2 the step gives 5.07e12 rad/C at gpa against
2.87e12 from the kicks, and -0.29e12 at sa against +1.22e12 (QM3, -118.53 dBc/Hz, against
-120.16 from the kicked means in run Q2).

vbn taken as AC ground
----------------------
QM3 took vbn as AC ground, as 0.6 pF holds it to about 110 Ohm at the carrier against the 20 kOhm
to each gate. At the offset, though, vbn sits behind about 5 kOhm to the tanks and moves all four
coupling gates at once, so the noise of every resistor that ends on it moves the pair's
frequency. A 2 uA step on vbn in the pilot gives 2.62e12 rad/C, half of gpa's 5.07e12, which
takes most of the weight off the gate bias resistors and puts it on the four rppd from the tanks
to vbn. The bench now takes vbn's dphi/dq from that step, and gives -120.07 dBc/Hz (QM4).

