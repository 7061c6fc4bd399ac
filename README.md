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

| Block | File | Ports | Drawn |
|---|---|---|---|
| vco_core | ip/vco_core.spice | ts tp tn vbp vss | layout/vco_core.py |
| vco_tail | ip/vco_tail.spice | vdd iref en ts vbp vss | schematic |
| vco_varactor | ip/vco_varactor.spice | tp tn vtune vss | layout/vco_varactor.py |
| vco_bank | ip/vco_bank.spice | tp tn b0 b1 b2 vdd vss | layout/vco_bank.py |
| vco_buffer | ip/vco_buffer.spice | vdd en ip in op on vss | schematic |
| vco_coil (lumped, 2 nH, Q 12) | ip/vco_coil.spice | tp tn | lumped model |
| vco (top, with wire loads for the undrawn wiring) | ip/vco.spice | vdd vss iref en vtune b0 b1 b2 op on | |

en high enables the VCO. Code b2:b0 = 0 gives the highest band, and a higher vtune gives a
higher frequency. iref takes a 100 uA reference current sunk to ground. With en low the tail is
off and op and on are parked at vss. The reference sink must then be off as well, because the
tail's enable switch holds iref near vdd and would feed any current that still flows there.

## Results

All figures come from run R3, `.ci/run` on a clean clone of commit 79f20dc with an empty HOME
(2026-12-25), which runs `signoff run` on the four configurations of `signoff/`. Later commits
changed no circuit or limit. They changed one row's reason, the documents, comments, the make
targets outside CI, the white point of the model's phase-noise curve (which CI's runs, at 1 MHz
only, do not take), and the structure of two measurements. The last `.ci/run` on a clean clone
of the landing tree gave the same figures. In the models configuration `signoff/vco.toml` the
core, the varactor and the bank are drawn and extracted (capacitance only), and the tail, the
buffer and the coil stay schematic. signoff prints such a mixed netlist as "schematic", so the
Source column below says which leaves were extracted. The rows hold at the four corners of the
specification (tt, ss_hot, ss_cold, ff_cold) and at two crossings found on the way: fast MOS at
-40 C and 1.32 V with wcs passives (ff_cold_wcs), and slow MOS at -40 C and 1.08 V with bcs
passives (ss_cold_bcs). Every row is met except the NMOS triode row, which stays open in
`signoff/pending`. The [datasheet](doc/datasheet.rst) gives the same table with the pins,
operating conditions, curves and the changes from the 180 nm original.

| Figure | Limit | Worst | At | Source |
|---|---|---|---|---|
| Lowest frequency, code 7, vtune 0.2 V | at most 2.40 GHz | 2.382 GHz | ss_cold_bcs | core, varactor, bank extracted |
| Highest frequency, code 0, vtune vdd - 0.2 V | at least 2.48 GHz | 2.498 GHz | ss_hot | core, varactor, bank extracted |
| Least overlap of adjacent codes | at least 0 MHz | 16.7 MHz | ss_hot | core, varactor, bank extracted |
| Phase noise at 1 MHz, worst corner | at most -112 dBc/Hz | -113.3 dBc/Hz | ff_cold | model on the core, varactor and bank extracted |
| Phase noise at 1 MHz, tt (stretch) | at most -118 dBc/Hz | -121.5 dBc/Hz | tt | model on the core, varactor and bank extracted |
| Model frequency error against the transient | at most 0.5 % | 0.29 % | ff_cold | model against the same extracted netlist |
| Divider benefit at tt (core without Cg less core with it) | at least 2 dB | 3.51 dB (-115.1 against -118.6 dBc/Hz) | tt | model on the schematic core, varactor and bank extracted |
| Supply pushing, 1.14 to 1.26 V | at most 40 MHz/V | 10.6 MHz/V | ff_cold | core, varactor, bank extracted |
| Start-up t90 from enable | at most 50 ns | 46.0 ns | ss_hot | core, varactor, bank extracted |
| Start-up swing, last 100 ns | at least 0.8 Vpp | 1.32 Vpp | ss_hot | core, varactor, bank extracted |
| Envelope ripple, last 100 ns | at most 5 % | 0.09 % | ss_hot | core, varactor, bank extracted |
| Core differential swing | at least 0.8 Vpp | 1.32 Vpp | ss_hot | core, varactor, bank extracted |
| Power with buffer and reference | at most 8.5 mW | 4.28 mW | tt | core, varactor, bank extracted |
| Frequency at code 4, vtune 0.6 V, 8 mismatch samples | 2.40 to 2.48 GHz | 2.4063 to 2.4073 GHz | tt | core, varactor, bank extracted |
| Buffer output swing, each side | at least 90 % of vdd | 103.3 % | ff_cold_wcs | core, varactor, bank extracted |
| Supply current with en low, reference off (project row) | at most 1 uA | 0.057 uA | tt | core, varactor, bank extracted |
| Outputs with en low, farther from vss (project row) | at most 10 % of vdd | 7.7e-6 % | ss_hot | core, varactor, bank extracted |
| NMOS Vdsat - Vds at its crossing (project row) | at least 0 mV | -384 mV, missed | ss_cold | schematic core |
| Drain-pair conductance, 1 MHz to 1 GHz (project row) | at least 0 mS | 2.23 mS | ff_cold_wcs | schematic core |
| The same with the divider removed (project row) | at least 0 mS | 1.86 mS | ff_cold_wcs | schematic core |
| Core swing at ss_hot, only the core extracted (vco_core.toml) | at least 0.8 Vpp | 1.36 Vpp | ss_hot | core extracted |
| Least overlap at ss_hot, only the varactor extracted (vco_varactor.toml) | at least 0 MHz | 15.4 MHz | ss_hot | varactor extracted |
| Highest frequency at ss_hot, only the bank extracted (vco_bank.toml) | at least 2.48 GHz | 2.551 GHz | ss_hot | bank extracted |

The three analog configurations passed DRC with zero errors and matched LVS in R3, and the two
planted faults of the models configuration and the layout fault of the core were caught. At tt
the core takes 2.53 mA, ts sits at 0.80 V, vbp at 0.15 V and the tank common mode at 0.58 V at
the operating point, and alpha is 0.817 with Cg and 0.903 without (core_ac bench of R3). Most of
the divider's benefit comes from the core's lower frequency sensitivity to the tail's bias noise,
not from its own devices, which the design note explains. The documents in `doc/` go further:
the datasheet, the VCO24 design note on the sizes, the layout, the divider and model benches,
the Design review table with each finding of the reviews, and Design failures with each failure
met on the way, its cause and fix.

`signoff run signoff/vco.toml --release`, run once on the same circuits (commit 1926de1), ended in

```
SIGNOFF FAIL vco (not signed off): 2 passed; failed: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals
```

because a release allows no open row, and the NMOS triode row is still missed. Every other row
passed in that run.

## Sign-off

The project needs `signoff`, the machine's sign-off command (`signoff help`). Only its last
line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, which CI prints. The kit's DRC deck that signoff runs on a drawn block holds
the specification's two layout rules (LU.b and the wide-metal spacing), so no script of this
project measures them again.

| Configuration | Kind | What it judges |
|---|---|---|
| signoff/vco.toml | models | every row at six corners on the whole VCO with all drawn leaves extracted, the enable and divider slip faults, and the project's rows |
| signoff/vco_core.toml | analog | DRC, LVS and extraction of the core, the swing at ss_hot with only the core extracted, and the layout fault |
| signoff/vco_varactor.toml | analog | the same for the varactor, with the overlap of adjacent codes at ss_hot |
| signoff/vco_bank.toml | analog | the same for the bank, with the top of the band at ss_hot |

Each includes its copy of the locked limits (`signoff/*.limits.toml`). The benches are plain
ngspice decks in `benches/` (osc, push, off) and command benches in `vco24/`: startup (start from
tank noise, the tail's fast start against a settled copy of the tail, and a second enable after
50 ns low), tune, core_ac (alpha, drain-pair admittance and NMOS regions of the schematic core),
divider (the noise half of the model, with and without Cg, on the schematic core) and model (the
model's frequency and phase noise on the configured netlist at every corner). The measurements, the noise arithmetic
and the half circuit in `vco24/` are tested by pytest in `tests/`. The extracted netlists that the configurations name come from
`make layout extract`: Magic's extraction of the core and the bank through `signoff extract`
(`design/extract.toml`) with their parallel fingers merged by `layout/merge_fingers.py`, and the
varactor's own netlist from `layout/vco_varactor_extract.py`, since Magic can't extract the
svaricap.

## Use

Needed: ngspice 45 with OSDI, the IHP SG13G2 kit under `$PDK_ROOT`, KLayout, Magic, `signoff`,
make, Python 3 with NumPy and pytest (`requirements.txt`). The datasheet plots also need
matplotlib (`doc/requirements.txt`), which CI does not install.

| Command | What it does |
|---|---|
| `make sim` | the osc bench at tt: frequency, swing, power and output swing |
| `make layout` | the GDS of the three drawn leaves in build/gds, and the varactor's extracted netlist |
| `make extract` | the core's and the bank's extracted netlists with their fingers merged |
| `make test` | pytest, layout, extract, then `signoff run` on every configuration whole, then prints `signoff/pending` |
| `make plots` | the PNG views of the drawn cells in `doc/` |
| `make crossings` | the crossing corners of `design/crossings.toml`, run once outside CI |
| `make mismatch` | 30 fixed-seed samples of osc, startup, push and core_ac at tt and 10 of tune at ss_hot (`design/mismatch.toml`), outside CI |
| `make divider-checks` | the divider bench with kicks of half size and of the other sign, and with 32 phases on a 1 ps step, against the base run, outside CI |
| `make curves` | the tune bench with seven vtune levels (`TUNE_LEVELS=7`) at tt, ss_hot and ff_cold into build/curves/CORNER, each with its tune_curve.csv, outside CI |
| `make noise-curves` | the model bench with its phase noise from 10 kHz to 10 MHz (`MODEL_CURVE=1`) at tt and ff_cold into build/noise/CORNER, outside CI |
| `make datasheet-runs` | `make curves` and `make noise-curves`, then a startup run and a divider run at tt, outside CI |
| `make datasheet-plots RUN=NAME` | the datasheet PNGs in `doc/` from the runs of `make datasheet-runs`, with matplotlib |

`.ci/run` installs what it uses and calls `make test`. It fails unless every configuration ends
in SIGNOFF PASS or SIGNOFF OPEN.

## Run times

`.ci/run` on a clean clone of commit 79f20dc beside `../shared`, with an empty HOME and CI=true
(run R3), took 32 min 58 s on 8 cores and 151 CPU minutes (user and system time of the whole
run, from `/usr/bin/time`), and ended in SIGNOFF OPEN for `signoff/vco.toml` and SIGNOFF PASS
for the three analog configurations. On a machine of 2 cores the same CPU minutes take about 80
minutes, inside CI's 120. The table splits that run by bench. Its minutes are the wall time of
each run folder times the ngspice processes that the run keeps busy (two for tune, divider and
model), so they overstate the CPU where the runs shared the cores, and add up to more than the
measured 151 minutes. A single model run at tt during design (`signoff sim signoff/vco.toml model --corner tt`,
with a few other single-process runs on the machine) took 5.7 CPU minutes and 3.5 minutes of
wall time.

| Configuration | Bench | Corners | Samples | Faults | Minutes |
|---|---|---|---|---|---|
| signoff/vco.toml | tune | 6 | | | 108 |
| signoff/vco.toml | model | 6 | | | 88 |
| signoff/vco.toml | divider | tt | | | 17.0 |
| signoff/vco.toml | divider | tt | | divider slip | 12.8 |
| signoff/vco.toml | startup | 6 | | | 7.8 |
| signoff/vco.toml | push | 6 | | | 6.4 |
| signoff/vco.toml | osc | 6 | 8 at tt | | 6.4 |
| signoff/vco.toml | core_ac | 6 | | | 2.1 |
| signoff/vco.toml | osc | 6 | | tail enable sense | 1.6 |
| signoff/vco.toml | off | 6 | | | 1.2 |
| signoff/vco_varactor.toml | tune | ss_hot | | | 8.2 |
| signoff/vco_bank.toml | tune | ss_hot | | | 7.4 |
| signoff/vco_core.toml | osc | ss_hot | | | 0.3 |
| all four | DRC, LVS, extraction | | | core cross-coupling cut | under 1 |
