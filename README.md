# VCO24

VCO24 is a 2.40 to 2.48 GHz LC VCO for a low-power radio on IHP SG13G2, built from the 1.2 V
sg13_lv devices. It carries the capacitive-divider phase-noise technique of "A Phase Noise
Reduction Technique in LC Cross-coupled Oscillators with Adjusting Transistors Operating
Regions" (Aghabagheri, Miar-Naimi and Javadi, section 3) from 180 nm and 1.8 V to this process:
a complementary cross-coupled core with a series coupling capacitor Ccpl between each drain and
the tank, and a Cb/Cg divider that feeds the PMOS gates. Every block is a hand-written SPICE
subcircuit on the kit's devices, and the whole circuit is simulated as transistors.

```
        vdd --[vco_tail: PMOS mirror on iref, filtered gate, fast start, enable, vbp]-- ts, vbp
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
higher frequency. iref takes a 100 uA reference current sunk to ground. The tail's gate is
filtered (100 kOhm and 6 pF), and a fast start of three phases settles it within about 120 ns
of en rising: a boost diode for about 15 ns, then the reference diode with the filter bypassed,
then the filter. With en low the tail is off, ts is held at vss, the fast start is reset, and op
and on are parked at vss. The reference sink must then be off as well, because the tail's
enable switch holds iref near vdd and would feed any current that still flows there.

## Results

All figures come from run R4, `.ci/run` on a clean clone of commit 526da9b with an empty HOME
(2026-12-25), which runs `signoff run` on the four configurations of `signoff/`. Later commits
changed no circuit, bench or limit, only the documents, the pending list's wording and the make
targets outside CI. In the models configuration `signoff/vco.toml` the core, the varactor and
the bank are drawn and extracted (capacitance only), and the tail, the buffer and the coil stay
schematic. signoff prints such a mixed netlist as "schematic", so the Source column below says
which leaves were extracted. The rows hold at the four corners of the specification (tt,
ss_hot, ss_cold, ff_cold) and at two crossings found on the way: fast MOS at -40 C and 1.32 V
with wcs passives (ff_cold_wcs), and slow MOS at -40 C and 1.08 V with bcs passives
(ss_cold_bcs). Every locked row is met. Three project rows are missed and stay open in
`signoff/pending`: the NMOS triode row, the core's own share of the divider's benefit and the
bias group's margin below the core group. The [datasheet](doc/datasheet.rst) gives the same
table with the pins, operating conditions, curves and the changes from the 180 nm original.

| Figure | Limit | Worst | At | Source |
|---|---|---|---|---|
| Lowest frequency, code 7, vtune 0.2 V | at most 2.40 GHz | 2.382 GHz | ss_cold_bcs | core, varactor, bank extracted |
| Highest frequency, code 0, vtune vdd - 0.2 V | at least 2.48 GHz | 2.498 GHz | ss_hot | core, varactor, bank extracted |
| Least overlap of adjacent codes | at least 0 MHz | 16.7 MHz | ss_hot | core, varactor, bank extracted |
| Phase noise at 1 MHz, worst corner | at most -112 dBc/Hz | -115.3 dBc/Hz | ff_cold | model on the core, varactor and bank extracted |
| Phase noise at 1 MHz, tt (stretch) | at most -118 dBc/Hz | -122.4 dBc/Hz | tt | model on the core, varactor and bank extracted |
| Model frequency error against the transient | at most 0.5 % | 0.28 % | ff_cold | model against the same extracted netlist |
| Divider benefit at tt (core without Cg less core with it) | at least 2 dB | 2.64 dB (-118.1 against -120.7 dBc/Hz) | tt | model on the schematic core, varactor and bank extracted |
| Supply pushing, 1.14 to 1.26 V | at most 40 MHz/V | 10.3 MHz/V | ff_cold | core, varactor, bank extracted |
| Start-up t90 from enable | at most 50 ns | 46.0 ns | ss_hot | core, varactor, bank extracted |
| Start-up swing, last 100 ns of the first enable | at least 0.8 Vpp | 1.31 Vpp | ss_hot | core, varactor, bank extracted |
| Envelope ripple, last 100 ns of the first enable | at most 5 % | 2.2 % | ss_hot | core, varactor, bank extracted |
| Core differential swing | at least 0.8 Vpp | 1.32 Vpp | ss_hot | core, varactor, bank extracted |
| Power with buffer and reference | at most 8.5 mW | 4.26 mW | tt | core, varactor, bank extracted |
| Frequency at code 4, vtune 0.6 V, 8 mismatch samples | 2.40 to 2.48 GHz | 2.4059 to 2.4072 GHz | tt | core, varactor, bank extracted |
| Buffer output swing, each side | at least 90 % of vdd | 103.3 % | ff_cold_wcs | core, varactor, bank extracted |
| Fast start opens after enable (project row) | at most 140 ns | 115.8 ns | ss_hot | core, varactor, bank extracted |
| Tail current at the opening, from its final value (project row) | at most 1 % | 0.83 % | ff_cold_wcs | core, varactor, bank extracted |
| Tail current after the opening, from its final value (project row) | at most 1 % | 0.75 % | ss_cold_bcs | core, varactor, bank extracted |
| Start-up t90 of a second enable after 50 ns low (project row) | at most 50 ns | 44.8 ns | ss_hot | core, varactor, bank extracted |
| Supply current with en low, reference off (project row) | at most 1 uA | 0.051 uA | tt | core, varactor, bank extracted |
| Outputs with en low, farther from vss (project row) | at most 10 % of vdd | 7.7e-6 % | ss_hot | core, varactor, bank extracted |
| NMOS Vdsat - Vds at its crossing (project row) | at least 0 mV | -384 mV, missed | ss_cold | schematic core |
| Drain-pair conductance, 1 MHz to 1 GHz (project row) | at least 0 mS | 2.24 mS | ff_cold_wcs | schematic core |
| The same with the divider removed (project row) | at least 0 mS | 1.87 mS | ff_cold_wcs | schematic core |
| Core's own devices' gain from the divider (project row) | at least 2 dB | 1.08 dB, missed | tt | model on the schematic core |
| Bias group below the core group at 1 MHz (project row) | at least 6 dB | -7.6 dB, missed | ff_cold | model on the core, varactor and bank extracted |
| Core swing at ss_hot, only the core extracted (vco_core.toml) | at least 0.8 Vpp | 1.36 Vpp | ss_hot | core extracted |
| Least overlap at ss_hot, only the varactor extracted (vco_varactor.toml) | at least 0 MHz | 15.4 MHz | ss_hot | varactor extracted |
| Highest frequency at ss_hot, only the bank extracted (vco_bank.toml) | at least 2.48 GHz | 2.551 GHz | ss_hot | bank extracted |

The three analog configurations passed DRC with zero errors and matched LVS in R4, and the three
planted faults of the models configuration (the tail enable of the wrong sense, the divider
slip, the fast-start delay that never ends) and the layout fault of the core were caught. At tt
the core takes 2.53 mA, ts sits at 0.80 V, vbp at 0.15 V and the tank common mode at 0.58 V at
the operating point, and alpha is 0.817 with Cg and 0.903 without (core_ac bench of R4).

The tail's gate is the trade of this version. Its filter (100 kOhm and 6 pF) is as strong as
divider_benefit allows with 0.5 dB of margin, because most of the divider's benefit in this core
comes from its lower sensitivity to the bias, not from its own devices (1.08 dB). A filter of
1.2 MOhm would put the worst corner at -121.0 dBc/Hz and the bias group below the core group,
but divider_benefit would fall to 1.2 dB. The design note's "Phase noise of the bias" gives the
trade, its runs and the fourth attempt at the mechanism, whose core pays 4.4 dB through its own
devices with the varactor and bank extracted but was not taken. The documents in `doc/` go
further: the datasheet, the VCO24 design note on the sizes, the tail's fast start, the layout,
the divider and model benches, the Design review table with each finding of the reviews, and
Design failures with each failure met on the way, its cause and fix.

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

Each includes its copy of the locked limits (`signoff/*.limits.toml`). The locked limits of the
tail and the buffer are copied too, but those cells are not drawn yet, so their configurations
do not exist and `signoff/pending` lists them. The benches are plain ngspice decks in `benches/`
(osc, push, off) and command benches in `vco24/`: startup (start-up from tank noise, the tail's
fast start with its settled tail current, and a second enable), tune, core_ac (alpha, drain-pair
admittance and NMOS regions of the schematic core), divider (the noise part of the model, with
and without Cg, on the schematic core) and model (the model's frequency and phase noise on the
configured netlist at every corner). The model is three parts that read like their equations:
the impulse sensitivity (`vco24/isf.py`), the noise with its group terms (`vco24/phasenoise.py`
and `vco24/noise.py`) and the frequency (`vco24/frequency.py` and `vco24/halfcircuit.py`). The
measurements, the noise arithmetic and the half circuit are tested by pytest in `tests/`. The
extracted netlists that the configurations name come from `make layout extract`: Magic's
extraction of the core and the bank through `signoff extract` (`design/extract.toml`) with their
parallel fingers merged by `layout/merge_fingers.py`, and the varactor's own netlist from
`layout/vco_varactor_extract.py`, since Magic can't extract the svaricap. `make test` runs the
four configurations side by side, each in its own folder under build/signoff.

## Use

Needed: ngspice 45 with OSDI, the IHP SG13G2 kit under `$PDK_ROOT`, KLayout, Magic, `signoff`,
make, Python 3 with NumPy and pytest (`requirements.txt`). The datasheet plots also need
matplotlib (`doc/requirements.txt`), which CI does not install.

| Command | What it does |
|---|---|
| `make sim` | draws and extracts the cells (as `make layout extract`), then runs the osc bench at tt: frequency, swing, power and output swing |
| `make layout` | the GDS of the three drawn leaves in build/gds, and the varactor's extracted netlist |
| `make extract` | the core's and the bank's extracted netlists with their fingers merged |
| `make test` | pytest, layout, extract, then `signoff run` on every configuration whole, then prints `signoff/pending` |
| `make plots` | the PNG views of the drawn cells in `doc/` |
| `make crossings` | the crossing corners of `design/crossings.toml`, run once outside CI |
| `make mismatch` | 30 fixed-seed samples of osc, startup, push and core_ac at tt and 10 of tune at ss_hot (`design/mismatch.toml`), outside CI |
| `make divider-checks` | the divider bench with kicks of half size and of the other sign, and with 32 phases on a 1 ps step, against the base run, outside CI |
| `make curves` | the tune bench with seven vtune levels (`TUNE_LEVELS=7`) at tt, ss_hot and ff_cold into build/curves/CORNER, each with its tune_curve.csv, outside CI |
| `make noise-curves` | the model bench (its phase noise from 10 kHz to 10 MHz with the group terms) at tt and ff_cold into build/noise/CORNER, outside CI |
| `make datasheet-runs` | `make curves` and `make noise-curves`, then a startup run and a divider run at tt, outside CI |
| `make datasheet-plots RUN=NAME` | the datasheet PNGs in `doc/` from the runs of `make datasheet-runs`, with matplotlib |

`.ci/run` installs what it uses and calls `make test`. It fails unless every configuration ends
in SIGNOFF PASS or SIGNOFF OPEN.

## Run times

`.ci/run` on a clean clone of commit 526da9b beside `../shared`, with an empty HOME and CI=true
(run R4), took 45 min 29 s on 8 cores and 226 CPU minutes (user and system time of the whole
run, from `/usr/bin/time`), and ended in SIGNOFF OPEN for `signoff/vco.toml` and SIGNOFF PASS
for the three analog configurations. The records of the crossings, the divider checks and the
mismatch ran on the same machine at the same time, so both figures overstate a run alone; R3,
alone on the machine, took 33 minutes and 151 CPU minutes, and R4 adds the startup bench's
longer run with its fault at six corners. The four configurations now run side by side. The
table splits R4 by bench. Its minutes are the wall time of each run folder times the ngspice
processes that the run keeps busy (two for tune, divider and model), so they overstate the CPU
where the runs shared the cores, which in R4 was most of the time, and add up to more than the
measured 226 minutes.

| Configuration | Bench | Corners | Samples | Faults | Minutes |
|---|---|---|---|---|---|
| signoff/vco.toml | tune | 6 | | | 194 |
| signoff/vco.toml | model | 6 | | | 156 |
| signoff/vco.toml | divider | tt | | | 29.3 |
| signoff/vco.toml | divider | tt | | divider slip | 28.1 |
| signoff/vco.toml | startup | 6 | | | 18.7 |
| signoff/vco.toml | startup | 6 | | fast start that never ends | 14.7 |
| signoff/vco.toml | push | 6 | | | 10.8 |
| signoff/vco.toml | osc | 6 | 8 at tt | | 10.0 |
| signoff/vco.toml | core_ac | 6 | | | 3.7 |
| signoff/vco.toml | off | 6 | | | 2.3 |
| signoff/vco.toml | osc | 6 | | tail enable sense | 2.3 |
| signoff/vco_bank.toml | tune | ss_hot | | | 33.5 |
| signoff/vco_varactor.toml | tune | ss_hot | | | 32.8 |
| signoff/vco_core.toml | osc | ss_hot | | | 1.8 |
| all four | DRC, LVS, extraction | | | core cross-coupling cut | under 2 |
