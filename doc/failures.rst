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
2.458 GHz) and the overlap was understated (27 MHz at tt, not 37 MHz). The bench now starts at
0.2 V from the operating point and steps once to vdd - 0.2 V, with 90 ns to settle.

Tune bench without the other blocks
-----------------------------------
The tune command bench first named one cell, and $SIGNOFF_NETLIST then held only that cell.
The bench now lists all five leaves in ``cell``.

NMOS not in triode at the crossings
-----------------------------------
The technique wants each NMOS in triode at the tank crossing that its drain is heading into.
In the core as built, Vdsat - Vds there is -292 mV at tt and -376 mV at ss_cold (osc,
nmos_triode_depth_mv), so the NMOS pair is saturated at the crossings and the row
triode_crossing is missed at every corner. Three attempts were made and recorded:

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

The runs of all three attempts were made in scratch folders and are not kept in the project.

The row stays in signoff/pending with its best figure on the core as built.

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
