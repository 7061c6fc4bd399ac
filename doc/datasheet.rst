VCO24 datasheet
===============

VCO24 is a 2.40 to 2.48 GHz LC VCO for a low-power radio on IHP SG13G2, built from the 1.2 V
sg13_lv devices. Its core is a complementary cross-coupled pair that reaches the tank through a
series coupling capacitor Ccpl on each side, with a Cb/Cg capacitive divider feeding the PMOS
gates, after "A Phase Noise Reduction Technique in LC Cross-coupled Oscillators with Adjusting
Transistors Operating Regions" (Aghabagheri, Miar-Naimi and Javadi, section 3). A 3-bit bank and
an accumulation-MOS varactor tune it, a PMOS tail mirror with an enable feeds it, and an inverter
buffer on each side drives 50 fF. The coil is a lumped 2 nH model with Q of 12 at 2.44 GHz,
outside the drawn cells.

Every figure below names its run and says whether it comes from the model, the schematic or an
extracted layout. R5 is ``make signoff`` on the tree of this datasheet, which runs ``signoff
run`` on every configuration of ``signoff/``. In R5 all five leaves are drawn and extracted
(capacitance only) in every row marked "extracted", and the coil stays a lumped model. R4 is
``.ci/run`` on a clean clone of commit 526da9b, on the same circuits before the tail and the
buffer were drawn, with only the core, the varactor and the bank extracted. The noise, impulse
sensitivity and start-up curves come from R4 and were not run again with the drawn tail and
buffer, and the tuning curves from D1, a set of runs made outside CI on the circuits before the
tail's filter.

Block diagram
-------------

::

        vdd --[vco_tail: PMOS mirror on iref, filtered gate, fast start, enable, vbp]-- ts, vbp
                                   |
  dp -Ccpl||Rdc- tp ---+--- coil ---+--- tn -Ccpl||Rdc- dn
   Mp1(g=gp) Mn1(g=tn) +- varactor -+ Mn2(g=tp) Mp2(g=gn)
     gp = Cb from dn,  +- bank b2:0 -+ gn = Cb from dp, Cg between gp and gn
                       +-- buffer ---+--> op, on (50 fF each)
                           (en)

.. list-table::
   :header-rows: 1

   * - Block
     - Contents
     - View
   * - vco_core
     - NMOS pair 64 um, PMOS pair 80 um (L 0.13 um), Ccpl 3 pF, Rdc 94 Ohm, Cb 1.35 pF, Cg of
       two 38 fF MIMs between the PMOS gates, PMOS gate resistors 1.5 kOhm
     - drawn and extracted
   * - vco_varactor
     - three svaricaps, 6.8 um by 0.8 um, 10 fingers
     - drawn and extracted
   * - vco_bank
     - three binary units of MIM pairs with NMOS switches, and a fixed trim pair
     - drawn and extracted
   * - vco_tail
     - PMOS mirror of 24 from iref into ts, gate filter of 100 kOhm and 6 pF with a three-phase
       fast start, vbp network, enable switch, ts held at vss while disabled, 4 pF on ts
     - drawn and extracted
   * - vco_buffer
     - per side an AC-coupled self-biased inverter and an output inverter, with enable
     - drawn and extracted
   * - vco_coil
     - 2 nH with 2.55 Ohm in series (Q 12 at 2.44 GHz and 27 C)
     - lumped model

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
   * - iref
     - input
     - reference current, 100 uA sunk from the pin to vss. The reference current must be present
       when en rises. A reference that arrives after the fast start has ended leaves the tail
       gate to settle through its filter, and the VCO then fails to start within 50 ns
   * - en
     - input
     - high enables the VCO and starts the tail's fast start, which ends about 76 ns (ff_cold,
       R4) to 120 ns (ss_hot, R5) later. This holds when vdd has settled before en rises. With
       en tied to vdd on a slow supply ramp, the fast start ends during the ramp and the tail
       gate then settles through the filter. Low turns the tail off, holds ts at vss, resets
       the fast start, opens the buffer's self-bias and parks op and on low
   * - vtune
     - input
     - fine tuning, 0.2 V to vdd - 0.2 V. A higher vtune gives a higher frequency
   * - b2, b1, b0
     - input
     - static band code. Code 0 is the highest band, code 7 the lowest
   * - op, on
     - output
     - rail-to-rail outputs in antiphase, each for 50 fF

The reference's current source must be present when en rises, as the iref row says, and
must be disabled together with en. With en low the tail's enable switch pulls its mirror gates
to vdd, and a reference sink left on then draws its 100 uA from vdd through the tail's filter
resistor.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply vdd
     - 1.08 to 1.32 V
   * - Temperature
     - -40 to 85 C
   * - Reference current
     - 100 uA, with 100 kOhm and 1 pF beside the sink in the benches
   * - Logic inputs (en, b2:b0)
     - 1.2 V logic through 1 kOhm, 100 ps edges in the benches
   * - vtune source
     - through 10 kOhm in the benches
   * - Output load
     - 50 fF on each of op and on

The benches run four corners of the specification, tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C,
wcs passives), ss_cold (1.08 V, -40 C, wcs passives) and ff_cold (1.32 V, -40 C, bcs passives),
and two crossings found on the way, ff_cold_wcs (ff MOS, 1.32 V, -40 C, wcs passives) and
ss_cold_bcs (ss MOS, 1.08 V, -40 C, bcs passives).

Performance
-----------

Worst value of each row over the six corners in run R5. Rows other than the tuning rows are taken
at code 4 and vtune 0.6 V. "extracted" means the whole VCO with all five leaves extracted. The
last five rows come from the analog configurations, each with only its own cell extracted.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Corner
     - Source
   * - Lowest frequency, code 7, vtune 0.2 V
     - at most 2.40 GHz
     - 2.380 GHz
     - ss_cold_bcs
     - extracted
   * - Highest frequency, code 0, vtune vdd - 0.2 V
     - at least 2.48 GHz
     - 2.496 GHz
     - ss_hot
     - extracted
   * - Least overlap of adjacent codes
     - at least 0 MHz
     - 16.7 MHz
     - ss_hot
     - extracted
   * - Phase noise at 1 MHz
     - at most -112 dBc/Hz
     - -115.3 dBc/Hz
     - ff_cold
     - model, extracted
   * - Phase noise at 1 MHz at tt (stretch)
     - at most -118 dBc/Hz
     - -122.4 dBc/Hz
     - tt
     - model, extracted
   * - Model frequency against the transient
     - at most 0.5 %
     - 0.27 %
     - ff_cold
     - model, extracted
   * - Divider benefit, core without Cg less core with it
     - at least 2 dB
     - 2.46 dB
     - tt
     - model, schematic core, the other four extracted
   * - Supply pushing, 1.14 to 1.26 V
     - at most 40 MHz/V
     - 10.6 MHz/V
     - ff_cold
     - extracted
   * - Start-up t90 from enable, reference present
     - at most 50 ns
     - 47.7 ns
     - ss_hot
     - extracted
   * - Start-up swing, last 100 ns of the first enable
     - at least 0.8 Vpp
     - 1.31 Vpp
     - ss_hot
     - extracted
   * - Envelope ripple, last 100 ns of the first enable
     - at most 5 %
     - 2.6 %
     - ss_hot
     - extracted
   * - Core differential swing
     - at least 0.8 Vpp
     - 1.32 Vpp
     - ss_hot
     - extracted
   * - Power with buffer and reference
     - at most 8.5 mW
     - 4.26 mW
     - tt
     - extracted
   * - Frequency at code 4, vtune 0.6 V, 8 mismatch samples
     - 2.40 to 2.48 GHz
     - 2.4045 to 2.4056 GHz
     - tt
     - extracted
   * - Buffer output swing, each side
     - at least 90 % of vdd
     - 103.2 %
     - ff_cold_wcs
     - extracted
   * - Fast start opens after enable (project row)
     - at most 140 ns
     - 119.9 ns
     - ss_hot
     - extracted
   * - Tail current at the opening, from its final value (project row)
     - at most 1 %
     - 0.70 %
     - tt
     - extracted
   * - Tail current after the opening (project row)
     - at most 1 %
     - 0.92 %
     - ss_cold_bcs
     - extracted
   * - Start-up t90 of a second enable (project row)
     - at most 50 ns
     - 46.1 ns
     - ss_hot
     - extracted
   * - Supply current with en low, reference off (project row)
     - at most 1 uA
     - 0.051 uA
     - tt
     - extracted
   * - Outputs with en low, farther from vss (project row)
     - at most 10 % of vdd
     - 7.7e-6 %
     - ss_hot
     - extracted
   * - NMOS Vdsat - Vds at its crossing (project row)
     - at least 0 mV
     - -383 mV, missed
     - ss_cold
     - schematic core
   * - Drain-pair conductance, 1 MHz to 1 GHz (project row)
     - at least 0 mS
     - 2.24 mS
     - ff_cold_wcs
     - schematic core
   * - The same with the divider removed (project row)
     - at least 0 mS
     - 1.87 mS
     - ff_cold_wcs
     - schematic core
   * - Core's own devices' gain from the divider (project row)
     - at least 2 dB
     - 0.70 dB, missed
     - tt
     - model, schematic core, the other four extracted
   * - Bias group below the core group (project row)
     - at least 6 dB
     - -6.1 dB, missed
     - ff_cold
     - model, extracted
   * - Core swing, only the core extracted
     - at least 0.8 Vpp
     - 1.36 Vpp
     - ss_hot
     - core extracted
   * - Least overlap, only the varactor extracted
     - at least 0 MHz
     - 15.4 MHz
     - ss_hot
     - varactor extracted
   * - Highest frequency, only the bank extracted
     - at least 2.48 GHz
     - 2.551 GHz
     - ss_hot
     - bank extracted
   * - Start-up t90, only the tail extracted
     - at most 50 ns
     - 43.1 ns
     - ss_hot
     - tail extracted
   * - Buffer output swing, only the buffer extracted
     - at least 90 % of vdd
     - 103.5 %
     - ff_cold
     - buffer extracted

Every locked row is met. Three project rows are missed. The NMOS stay saturated at the
crossings in this core, and four recorded attempts have not yet given a core that puts them in
triode and pays through its own devices with every leaf extracted. The core's own devices gain
0.70 dB from the divider, and the bias group lies 6.1 dB above them at ff_cold, because the
bias is made only as quiet as divider_benefit allows (design note, "Phase noise of the bias").

At tt the VCO runs at 2.405 GHz at code 4 and vtune 0.6 V with 1.61 Vpp across the tank (R5).
With en low the outputs sit at vss and the supply draws 0.051 uA at tt (off bench of R5), still
falling slowly at the end of the 1 us run.

Curves
------

The tuning curves come from ``make datasheet-runs`` and ``make datasheet-plots RUN=D1`` on the
circuits of commit 1926de1 (run D1, outside CI). They step vtune through seven levels of every
code at tt and at the band's two extreme corners, with the core, varactor and bank extracted.
Only the tail has changed since, and R4 gives the same band edges and least overlap as R3 to
0.1 MHz, so they were not run again.

.. image:: datasheet_tuning.png

Phase noise from the model at tt and at ff_cold, the worst corner at 1 MHz, with the core,
varactor and bank extracted (model bench of R4), with the terms of the core's own devices, the
tank and the bias beside each total. The bias falls steeply above about 270 kHz, the corner of
the tail's gate filter, but at ff_cold it still sets the total at 1 MHz.

.. image:: datasheet_noise.png

The impulse sensitivity of the schematic core with and without Cg at tt (divider bench of R4).
The kicks on ts are about a thirtieth of the others in charge.

.. image:: datasheet_isf.png

Start-up from tank noise at tt, en rising at 5 ns, with the core, varactor and bank extracted
(startup bench of R4, first enable).

.. image:: datasheet_startup.png

The drawn cells, from ``make plots``.

.. image:: vco_core.png
.. image:: vco_varactor.png
.. image:: vco_bank.png
.. image:: vco_tail.png
.. image:: vco_buffer.png

Quadrature mode
---------------

Two VCO24 cores coupled by vco_qcouple make a quadrature source (ip/vco_quad.spice), with B's
outputs lagging A's by a quarter period. The pins are those of the single VCO with a reference
input and two outputs for each core (irefa, irefb, opa, ona, opb, onb). The figures below come
from run Q2, ``signoff run signoff/vco_quad.toml`` on the tree of this datasheet, with the five
leaves of each core extracted and the coupling block and the wiring between blocks estimated
(schematic).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ss_cold_bcs
   * - Quadrature error (deg)
     - at most 1
     - 0.10
     - 0.11
     - 0.14
     - 0.14
     - 0.17
   * - Frequency at code 4, vtune 0.6 V (GHz)
     -
     - 2.3950
     - 2.3140
     - 2.3171
     - 2.4774
     - 2.4856
   * - Swing of the worse core (Vpp)
     - at least 0.8
     - 1.475
     - 1.111
     - 1.822
     - 1.691
     - 1.843
   * - Power (mW)
     - at most 17 at tt
     - 8.56
     - 6.91
     - 6.99
     - 10.09
     - 7.02
   * - Start-up t90 from tank noise (ns)
     - at most 50
     - 24.4
     - 60.1, missed
     - 33.6
     - 12.3
     - 24.1
   * - B's lag behind A after a wrong-sense kick (deg)
     - 45 to 135
     - 90.01
     - 90.00
     - 89.88
     - 90.14
     - 89.81

The band edges of the pair are 2.3669 GHz (code 7, vtune 0.2 V, ss_cold_bcs) and 2.4827 GHz
(code 0, vtune vdd - 0.2 V, ss_hot). Over 8 mismatch samples at tt the quadrature error is 0.19
to 1.88 degrees, and over the 30 samples of ``make mismatch`` 0.01 to 2.53 degrees, two of them
above 2 degrees. Kicked into the wrong sense, the pair turns round at every corner, within about
91 ns. Its start-up at ss_hot takes 60.1 ns, so that row is missed (README, signoff/pending).

The pair's phase noise at 1 MHz at ff_cold, the single VCO's worst corner, is -120.07 dBc/Hz
from the model on the pair (run QM4 of the quad_model bench, the leaves of both cores extracted
and the coupling block schematic), against -115.3 dBc/Hz for the single VCO there (R5) and a
limit of -112 dBc/Hz. The coupling block's resistors set it (-121.6 dBc/Hz as a group), ahead of
both cores' own devices (-127.4 dBc/Hz), the tails and their bias (-130.9 dBc/Hz) and the coils
(-135.0 dBc/Hz). The design note's "Phase noise of the pair" has the method and its checks.

Three cycles of the pair at tt, code 4 and vtune 0.6 V, from 60 ns after a kick on core A alone
(quad_osc bench of Q2, transistors with the leaves extracted).

.. image:: datasheet_quadrature.png

Changes from the 180 nm original
--------------------------------

The original was designed in a 180 nm CMOS process at 1.8 V for 900 MHz, drawing 3.11 mA,
with NMOS of W/L 320 and PMOS of W/L 160, and reached -138.4 dBc/Hz at 1 MHz, about 6 dB better
than the same oscillator without the divider (the paper's abstract and its Table 2,
simulated there). VCO24 keeps the topology and changes the rest.

- Devices and supply. The core uses the 1.2 V sg13_lv devices at L 0.13 um, from 1.08 to
  1.32 V. The tank common mode is one NMOS Vgs above ground and the tail takes its Vsd from the
  rest, so the swing is set by headroom at ss_hot (1.32 Vpp at ss_hot in R4, against 1.61 Vpp at tt). The NMOS pair is 64 um and the
  PMOS pair 80 um. The band is 2.7 times the original's frequency, so the coil is 2 nH with Q
  of 12 and the tank holds about 4.3 pF in the half circuit at tt (model bench of R4).
- Divider ratio. alpha, taken as the .ac ratio v(gp)/v(dn) at the running point, is
  0.817 with Cg and 0.903 with Cg removed (core_ac at tt in R4, schematic core). The
  first cut's 0.4 pF Cb gave the core without Cg an alpha of only 0.72, so it still divided and
  was no fair reference. Cb went to 1.35 pF, which makes the reference a plain core, and Cg
  stayed at two 38 fF MIMs because larger Cg lost more swing than it gained (Design failures,
  "Divider cost phase noise").
- Coupling capacitor. Ccpl was first sized at 1 pF, and the VCO then failed to start at
  2.42 GHz, because against about 0.25 pF on each drain less than half of the drain current
  reached the tank (a scratch osc run, Design failures, "No start-up at the real band"). It
  went to 3 pF (22 Ohm at 2.44 GHz), with the NMOS widened from 48 um to
  64 um, and Rdc of 94 Ohm across it carries the drains' DC and keeps the slow mode of the PMOS
  pair through Cb damped at ff_cold_wcs.
- The divider's effect. At tt the divider bench gives -120.7 dBc/Hz with the divider and
  -118.1 dBc/Hz without it, at equal tail current and vbp, a gain of 2.64 dB (divider bench
  of R4, schematic core). Most of it comes from the lower frequency sensitivity of the divided
  core to its bias (tail current and vbp), whose term gains 5.0 dB, while the noise of the
  core's own devices gains 1.08 dB and the coil's nothing (group terms of the same run). The
  paper's mechanism does not occur here: both NMOS stay saturated at the crossings, with
  Vdsat - Vds of -294 mV at tt and -384 mV at ss_cold (core_ac of R4, schematic core), so the
  row that asks for triode there stays unmet. A core with AC-coupled NMOS gates at L 0.2 um and
  4 mA reached triode by 55 mV at every corner on its schematic (Design failures, fourth
  attempt), but was not taken.
- Tail mirror. The reference, tail and vbp mirror devices use L 0.3 um, because the reference's
  flicker noise, copied 24 times into the tail, set the phase noise at ff_cold. The tail's gate
  is filtered by 100 kOhm and 6 pF and settled at enable by a fast start of three phases. A
  stronger filter (1.2 MOhm) would quiet the bias by another 6 dB at ff_cold, but the divider's
  benefit in this core is mostly the bias term, so it would fall below 2 dB. The filter is
  therefore the trade between the worst corner and the divider's benefit (design note, "Phase
  noise of the bias").
- Frequency equation. The paper's equations (4) and (5) for the frequency do not reduce to the
  known cases (with Cg = 0, (5) gives 1/(2 pi sqrt(L (Cvar - Cb)))), so the model solves a half
  circuit written afresh.

How the figures are made
------------------------

ngspice has no periodic noise analysis and its devices are silent in a transient, so the phase
noise is an estimate. The model bench (vco24/model.py, at every corner on the netlist that
signoff configures) takes the impulse sensitivity of dp, gp, tp and ts from charge kicks in one
transient against a reference run with the same breakpoints and step (vco24/isf.py), and the
noise of every device of the core, the coil and the tail block from .noise with the devices
frozen at points of the steady cycle, from 10 kHz to 10 MHz (vco24/phasenoise.py). The terms
are summed in three groups, the core's own devices, the tank and the bias, each with its white
and flicker parts. The phase noise then follows "A General Theory of Phase Noise in Electrical
Oscillators" (Hajimiri and Lee, sections III and IV) with 2 dw^2. The noisy devices are those of
the schematic core, held at the node voltages of the extracted core's cycle, because the
extracted netlist keeps no device that the bench could name.

The model's frequency comes from a half circuit of the tank node, the drain and the PMOS gate,
with V3 = -alpha V2, whose nodal determinant is solved for the frequency and the large-signal
transconductance together. Its capacitances and conductances are first-harmonic averages of the
.op and .ac admittances of the core and the tank's blocks at 32 points of the cycle, and a
correction for the tank voltage's harmonics follows (Groszkowski). The transient's period is
used only as the reference of the model's frequency error.
