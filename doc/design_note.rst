VCO24 design note
=================

This note explains the first transistor-level VCO24 as built, at the typical corner first and
then over corners. Figures name their run. R1 is ``signoff run signoff/vco.toml`` of the README,
and ``core_ac tt`` means ``signoff sim signoff/vco.toml core_ac --corner tt``. Every figure here
is from the schematic with estimated wire loads, since no block is drawn yet.

Operation
---------
The tail mirror sources about 2 mA into ts, the PMOS sources of the core. The PMOS gates sit at
vbp through 5 kOhm rppd resistors, and each NMOS gate is tied to the opposite tank node. An rppd
resistor Rdc of about 165 Ohm across each Ccpl carries the drains' DC to the tank, and the coil
shorts tp to tn at DC, so each NMOS is diode connected for the common mode and the tank common
mode is one NMOS Vgs above ground. The oscillation runs through Ccpl, 3 pF on each side, into
the tank of the 2 nH coil, the varactor, the bank and the buffer.

The divider feeds each PMOS gate from the opposite drain through Cb (0.4 pF) and bridges the two
gates with Cg (two 38 fF MIMs with their plates crossed). It lowers the PMOS pair's share of the
loop gain by alpha.

Operating point at tt (core_ac tt)

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Tail current into ts
     - 2.009 mA
   * - ts
     - 0.778 V
   * - vbp
     - 0.149 V
   * - Tank common mode at the operating point
     - 0.560 V
   * - alpha, v(gp)/v(dn) at 2.44 GHz
     - 0.555 (0.723 with the divider removed)
   * - gm of one NMOS, one PMOS
     - 11.3 mS, 8.2 mS

With ideal capacitors alpha would be Cb / (Cb + 2 Cg) = 0.84. The PMOS gate capacitance and
Cgd take it down to 0.555, and even the core without Cg has 0.723, so the gate capacitance alone
already divides by about 1.4.

Sizes
-----
The NMOS pair (64 um, 16 fingers of 4 um, L 0.13 um) carries 1 mA a side at a Vgs near the
0.56 V common mode, with gm/Id near 11. The PMOS pair (80 um, 16 fingers of 5 um) carries the
same current with ts below 0.8 V at tt. Ccpl is large (22 Ohm at 2.44 GHz) because 1 pF lost
more than half of the drain current to the drain capacitance (Design failures, "No start-up at
the real band"). The small-signal
differential conductance of the core seen from the tank was -6.1 mS at 2.42 GHz against about
3.0 mS of tank loss, in an .ac run with a stand-in tail during sizing. That is twice the loss,
below the three times that the start-up budget asks. Start-up from tank noise meets its row at
every corner, with t90 at most 30.8 ns (R1, ss_hot).

Rdc sets the damping of the slow differential mode of the PMOS pair through Cb. The core_ac
bench drives a differential test current into dp and dn and takes the real part of the
admittance from 1 MHz to 1 GHz. The least value is 1.98 mS at tt and 2.25 mS at ff_cold
(core_ac tt, core_ac ff_cold). With the divider removed it is 1.40 mS and 1.65 mS. At ff_cold
gmp is 9.3 mS, so 1/(alpha gmp) is 202 Ohm with Cg and 156 Ohm without, against Rdc of about
165 Ohm. The admittance stays positive even where Rdc is above 1/(alpha gmp), because the
NMOS output conductance and the gate resistors add damping.

Tuning
------
The bank has binary units of two 156 fF MIMs and a 60 um NMOS switch each, plus a fixed pair of
20.2 um MIMs that trims the band. Each unit's switch gate is held at vdd and the unit is switched
by pulling its switch nodes to ground (on) or vdd (off) through 78 kOhm, so the off switch's
overlap capacitance does not move with vdd. The varactor is three svaricaps of 6.8 um by 0.8 um
with 10 fingers, within the PCell limits. The tune bench starts each code at vtune 0.2 V and
steps to vdd - 0.2 V, one run per code. At tt the band is 2.286 to 2.620 GHz, the least overlap
of adjacent codes is 37 MHz and the varactor spans 2.08 bank steps (R1). The tightest corner is
ss_hot, where the MIMs are 10 % large and the varactor's range is smallest.

NMOS regions at the crossings
-----------------------------
The osc bench takes Vdsat (the model's vdss) and Vds of each NMOS at the tank crossing that its
drain is heading into. Mn1's drain dp lags tp, so it is judged where the tank rises through zero,
and Mn2 where it falls. The least Vdsat - Vds is -292 mV at tt and -376 mV at ss_cold (R1), so
both NMOS are saturated there and the mechanism of the technique does not occur in this core.
The 3 pF Ccpl that start-up needed leaves the drain almost in phase with the tank, and Rdc holds
the drains' mean at the tank common mode. The attempts at another bias are in
Design failures ("NMOS not in triode at the crossings"), and the row triode_crossing stays in
signoff/pending.

Supply pushing
--------------
Pushing is 3.3 MHz/V at tt and 9.2 MHz/V at ff_cold (R1), within the 20 MHz/V budget, even
though the tail has no cascode (at ss_cold it has only 0.2 V across it).

Crossings
---------
Two crossings that the ranges allow are corners of the sign-off configuration, because a row
failed or came close there during design: ff_cold_wcs (fast MOS, -40 C, 1.32 V, wcs passives)
and ss_cold_bcs (slow MOS, -40 C, 1.08 V, bcs passives). ``make crossings`` runs core_ac,
startup, osc, push and tune once, outside CI, at four more. The table holds that run
(2026-12-25, on the tree of R1). Every row that holds at the corners of the specification held
there too, and only the triode row was missed.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Band (GHz)
     - Least overlap (MHz)
     - Pushing (MHz/V)
     - t90 (ns)
     - Start-up swing (Vpp)
     - Drain-pair G, with / without Cg (mS)
     - Triode depth (mV)
   * - ss_hot_bcs: ss, 85 C, 1.08 V, bcs
     - 2.382 to 2.708
     - 26.9
     - 2.7
     - 27.6
     - 1.06
     - 2.50 / 2.01
     - -321
   * - ff_hot_low: ff, 85 C, 1.08 V, typical passives
     - 2.274 to 2.603
     - 31.2
     - 1.4
     - 26.4
     - 0.93
     - 2.23 / 1.68
     - -220
   * - tt_wcs: tt, 27 C, 1.2 V, wcs
     - 2.201 to 2.529
     - 29.8
     - 2.8
     - 25.7
     - 1.29
     - 1.59 / 0.96
     - -294
   * - tt_bcs: tt, 27 C, 1.2 V, bcs
     - 2.381 to 2.722
     - 46.0
     - 3.8
     - 22.4
     - 1.36
     - 2.45 / 1.92
     - -291

Budgets missed
--------------
These budgets of the plan are missed by the first cut. None is a row of the specification. The
tail and buffer figures come from the blocks' own first-cut benches, which were run once in
scratch folders and are not kept in the project.

- vbp is 0.14 to 0.16 V against 0.2 to 0.35 V. With 80 um PMOS a higher vbp puts ts above 0.88 V
  at ss_cold.
- The tail's gate settles in about 14 ns at ss_hot and ss_cold against 10 ns, since only the
  100 uA reference discharges the gate after enable. Start-up still meets 50 ns.
- The tail's gate filter corner is about 70 MHz, so the reference's noise at 1 MHz reaches the
  tail current unfiltered. The phase-noise model must include it.
- The core's negative conductance at start-up is twice the tank loss, not three times.
- The buffer's input capacitance moves by 8 fF/V of vdd (differential), about 4.6 MHz/V against
  a 4 MHz/V share. The pushing row is met with margin.
