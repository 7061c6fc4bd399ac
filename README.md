# VCO24

VCO24 is a 2.40 to 2.48 GHz LC VCO for a low-power radio on IHP SG13G2, built from the 1.2 V
sg13_lv devices. It carries the capacitive-divider phase-noise technique of "A Phase Noise
Reduction Technique in LC Cross-coupled Oscillators with Adjusting Transistors Operating
Regions" (Aghabagheri, Miar-Naimi and Javadi, section 3) from 180 nm and 1.8 V to this process:
a complementary cross-coupled core with a series coupling capacitor Ccpl between each drain and
the tank, and a Cb/Cg divider that feeds the PMOS gates. Every block is a hand-written SPICE
subcircuit on the kit's devices, and the whole circuit is simulated as transistors.

```
        vdd --[vco_tail: PMOS mirror on iref, enable, vbp, ts filter]-- ts, vbp
                                   |
  dp -Ccpl||Rdc- tp ---+--- coil ---+--- tn -Ccpl||Rdc- dn
   Mp1(g=gp) Mn1(g=tn) +- varactor -+ Mn2(g=tp) Mp2(g=gn)
     gp = Cb from dn,  +- bank b2:0 -+ gn = Cb from dp, Cg between gp and gn
                       +-- buffer ---+--> op, on (50 fF each)
```

| Block | File | Ports |
|---|---|---|
| vco_core | ip/vco_core.spice | ts tp tn vbp vss |
| vco_tail | ip/vco_tail.spice | vdd iref en ts vbp vss |
| vco_varactor | ip/vco_varactor.spice | tp tn vtune vss |
| vco_bank | ip/vco_bank.spice | tp tn b0 b1 b2 vdd vss |
| vco_buffer | ip/vco_buffer.spice | vdd ip in op on vss |
| vco_coil (lumped, 2 nH, Q 12) | ip/vco_coil.spice | tp tn |
| vco (top, with wire loads) | ip/vco.spice | vdd vss iref en vtune b0 b1 b2 op on |

en high enables the VCO. Code b2:b0 = 0 gives the highest band, and a higher vtune gives a
higher frequency. iref takes a 100 uA reference current sunk to ground.

## Results

All figures come from run R1, `signoff run signoff/vco.toml` on this tree (2026-12-25), on the
schematic with estimated wire loads. The rows hold at the four corners of the specification
(tt, ss_hot, ss_cold, ff_cold) and at two crossings found on the way: fast MOS at -40 C and
1.32 V with wcs passives (ff_cold_wcs), and slow MOS at -40 C and 1.08 V with bcs passives
(ss_cold_bcs). No block is drawn yet, so rows that the specification
holds on extracted transistors are met on the schematic only and stay open in
`signoff/pending`. The phase-noise model is not built, so no phase-noise figure exists yet.

| Figure | Limit | Worst | At | Source |
|---|---|---|---|---|
| Lowest frequency, code 7, vtune 0.2 V | at most 2.40 GHz | 2.389 GHz | ss_cold_bcs | schematic |
| Highest frequency, code 0, vtune vdd - 0.2 V | at least 2.48 GHz | 2.516 GHz | ss_hot | schematic |
| Least overlap of adjacent codes | at least 0 MHz | 13.8 MHz | ss_hot | schematic |
| Supply pushing, 1.14 to 1.26 V | at most 40 MHz/V | 9.2 MHz/V | ff_cold | schematic |
| Start-up t90 from enable | at most 50 ns | 30.8 ns | ss_hot | schematic |
| Start-up swing, last 100 ns | at least 0.8 Vpp | 0.94 Vpp | ss_hot | schematic |
| Envelope ripple, last 100 ns | at most 5 % | 0.20 % | ss_hot | schematic |
| Core differential swing | at least 0.8 Vpp | 0.96 Vpp | ss_hot | schematic |
| Power with buffer and reference | at most 8.5 mW | 3.54 mW | tt | schematic |
| Frequency at code 4, vtune 0.6 V, 8 mismatch samples | 2.40 to 2.48 GHz | 2.416 to 2.418 GHz | tt | schematic |
| Buffer output swing, each side | at least 90 % of vdd | 96.9 % | ss_hot | schematic |
| NMOS Vdsat - Vds at its crossing (project row) | at least 0 mV | -376 mV, missed | ss_cold_bcs | schematic |
| Drain-pair conductance, 1 MHz to 1 GHz (project row) | at least 0 mS | 1.31 mS | ss_cold | schematic |
| The same with the divider removed (project row) | at least 0 mS | 0.62 mS | ff_cold_wcs | schematic |
| Phase noise at 1 MHz, worst corner | at most -112 dBc/Hz | not built | | model |
| Phase noise at 1 MHz, tt (stretch) | at most -118 dBc/Hz | not built | | model |
| Divider benefit at tt | at least 2 dB | not built | | model |
| Model frequency error | at most 0.5 % | not built | | model |

At tt the core takes 2.01 mA, ts sits at 0.78 V, vbp at 0.15 V and the tank common mode at
0.56 V at the operating point, and alpha is 0.555 (core_ac bench of R1). The documents in `doc/` go further: the VCO24 design note explains the
sizes, the Design review table covers each finding of the review of the plan, and Design
failures keeps each failure met on the way with its cause and fix.

## Sign-off

The project needs `signoff`, the machine's sign-off command (`signoff help`). Only its last
line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, which CI prints. The kit's DRC deck that signoff runs on a drawn block holds
the specification's two layout rules (LU.b and the wide-metal spacing), so no script of this
project measures them again.

`signoff/vco.toml` holds the benches, the cells, a planted fault and the project's own rows, and
includes `signoff/vco.limits.toml`, the project's copy of the locked limits. The benches are
plain ngspice decks in `benches/` (osc, push, startup, core_ac) and one command bench
(`python3 -m vco24.tune`). The measurements in `vco24/` are tested by pytest in `tests/`.

## Use

Needed: ngspice 45 with OSDI, the IHP SG13G2 kit under `$PDK_ROOT`, `signoff`, make, Python 3
with NumPy and pytest (`requirements.txt`).

| Command | What it does |
|---|---|
| `make sim` | the osc bench at tt: frequency, swing, power and output swing |
| `make test` | pytest, then `signoff run signoff/vco.toml` whole, then prints `signoff/pending` |
| `make crossings` | the crossing corners of `design/crossings.toml`, run once outside CI |

`.ci/run` installs what it uses and calls `make test`. It fails on SIGNOFF FAIL or ERROR.

## Run times

CPU time at one corner, measured with `signoff sim signoff/vco.toml BENCH --corner tt
--samples 0` on this machine. The first osc run at tt took 9.3 s of ngspice time for 50 ns.

| Bench | CPU time | Budget |
|---|---|---|
| osc | 12 s (each of 9 runs at tt, with mismatch) | 60 s |
| push | 22 s | 60 s |
| startup | 46 s | 150 s |
| tune | 270 s, 8 runs of 34 s | 8 runs of 60 s |
| core_ac | 1 s | |

The whole `signoff run` (R1), at six corners and with the fault, took 5 min 11 s on 8 cores
(40 min of CPU). `.ci/run` on a clean clone of this tree, with an empty HOME, took 4 min 46 s
on 8 cores (35 min of CPU) and ended in SIGNOFF OPEN.
