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
| vco_tail | ip/vco_tail.spice | vdd iref en ts vbp vss | layout/vco_tail.py |
| vco_varactor | ip/vco_varactor.spice | tp tn vtune vss | layout/vco_varactor.py |
| vco_bank | ip/vco_bank.spice | tp tn b0 b1 b2 vdd vss | layout/vco_bank.py |
| vco_buffer | ip/vco_buffer.spice | vdd en ip in op on vss | layout/vco_buffer.py |
| vco_coil (lumped, 2 nH, Q 12) | ip/vco_coil.spice | tp tn | lumped model |
| vco (top, with estimated loads of the wiring between blocks) | ip/vco.spice | vdd vss iref en vtune b0 b1 b2 op on | |

en high enables the VCO. Code b2:b0 = 0 gives the highest band, and a higher vtune gives a
higher frequency. iref takes a 100 uA reference current sunk to ground. The tail's gate is
filtered (100 kOhm and 6 pF), and a fast start of three phases settles it within about 120 ns
of en rising (119.9 ns at ss_hot in R5): a boost diode for about 15 ns, then the reference
diode with the filter bypassed, then the filter. This holds when vdd has settled before en
rises. With en tied to vdd on a slow supply ramp, the fast start ends during the ramp and the
tail gate then settles through the filter. The reference current must be present when en
rises. A reference that arrives after the fast start has ended leaves the tail gate to settle
through its filter, and the VCO then fails to start within 50 ns. With en low the tail is off,
ts is held at vss, the fast start is reset, and op and on are parked at vss. The reference sink
must then be off as well, because the tail's enable switch holds iref near vdd and would feed
any current that still flows there.

## Results

All figures come from run R5, `make signoff` (the sign-off step of `make test`, after `make
layout extract`) on the tree of this README, in a clone beside `../shared` (2026-12-26), which
runs `signoff run` on the six configurations of `signoff/` side by side. All five leaves are
drawn, and in the models configuration `signoff/vco.toml` every row runs with all five
extracted (capacitance only). The coil stays a lumped model, and the top level keeps estimated
loads only for the wiring between the blocks, which is not drawn: 30 fF on each tank net from
the core to the coil, varactor, bank and buffer, and 20 fF on ts from the tail to the core
(`ip/vco.spice`). The rows hold at the four corners of the specification (tt, ss_hot, ss_cold,
ff_cold) and at two crossings found on the way: fast MOS at -40 C and 1.32 V with wcs passives
(ff_cold_wcs), and slow MOS at -40 C and 1.08 V with bcs passives (ss_cold_bcs). Every locked
row is met. Three project rows are missed and stay open in `signoff/pending`: the NMOS triode
row, the core's own share of the divider's benefit and the bias group's margin below the core
group. R4, the run before the tail and the buffer were drawn (`.ci/run` on a clean clone of
commit 526da9b, with the tail and the buffer schematic), is named where a figure comes from it.
The [datasheet](doc/datasheet.rst) gives the same table with the pins, operating
conditions, curves and the changes from the 180 nm original.

Rows other than the tuning rows are taken at code 4 and vtune 0.6 V.

| Figure | Limit | Worst | At | Source |
|---|---|---|---|---|
| Lowest frequency, code 7, vtune 0.2 V | at most 2.40 GHz | 2.380 GHz | ss_cold_bcs | all five extracted |
| Highest frequency, code 0, vtune vdd - 0.2 V | at least 2.48 GHz | 2.496 GHz | ss_hot | all five extracted |
| Least overlap of adjacent codes | at least 0 MHz | 16.7 MHz | ss_hot | all five extracted |
| Phase noise at 1 MHz, worst corner | at most -112 dBc/Hz | -115.3 dBc/Hz | ff_cold | model on all five extracted |
| Phase noise at 1 MHz, tt (stretch) | at most -118 dBc/Hz | -122.4 dBc/Hz | tt | model on all five extracted |
| Model frequency error against the transient | at most 0.5 % | 0.27 % | ff_cold | model against the same extracted netlist |
| Divider benefit at tt (core without Cg less core with it) | at least 2 dB | 2.46 dB (-118.3 against -120.8 dBc/Hz) | tt | model on the schematic core, the other four extracted |
| Supply pushing, 1.14 to 1.26 V | at most 40 MHz/V | 10.6 MHz/V | ff_cold | all five extracted |
| Start-up t90 from enable | at most 50 ns | 47.7 ns | ss_hot | all five extracted |
| Start-up swing, last 100 ns of the first enable | at least 0.8 Vpp | 1.31 Vpp | ss_hot | all five extracted |
| Envelope ripple, last 100 ns of the first enable | at most 5 % | 2.6 % | ss_hot | all five extracted |
| Core differential swing | at least 0.8 Vpp | 1.32 Vpp | ss_hot | all five extracted |
| Power with buffer and reference | at most 8.5 mW | 4.26 mW | tt | all five extracted |
| Frequency at code 4, vtune 0.6 V, 8 mismatch samples | 2.40 to 2.48 GHz | 2.4045 to 2.4056 GHz | tt | all five extracted |
| Buffer output swing, each side | at least 90 % of vdd | 103.2 % | ff_cold_wcs | all five extracted |
| Fast start opens after enable (project row) | at most 140 ns | 119.9 ns | ss_hot | all five extracted |
| Tail current at the opening, from its final value (project row) | at most 1 % | 0.70 % | tt | all five extracted |
| Tail current after the opening, from its final value (project row) | at most 1 % | 0.92 % | ss_cold_bcs | all five extracted |
| Start-up t90 of a second enable after 50 ns low (project row) | at most 50 ns | 46.1 ns | ss_hot | all five extracted |
| Supply current with en low, reference off (project row) | at most 1 uA | 0.051 uA | tt | all five extracted |
| Outputs with en low, farther from vss (project row) | at most 10 % of vdd | 7.7e-6 % | ss_hot | all five extracted |
| NMOS Vdsat - Vds at its crossing (project row) | at least 0 mV | -383 mV, missed | ss_cold | schematic core |
| Drain-pair conductance, 1 MHz to 1 GHz (project row) | at least 0 mS | 2.24 mS | ff_cold_wcs | schematic core |
| The same with the divider removed (project row) | at least 0 mS | 1.87 mS | ff_cold_wcs | schematic core |
| Core's own devices' gain from the divider (project row) | at least 2 dB | 0.70 dB, missed | tt | model on the schematic core, the other four extracted |
| Bias group below the core group at 1 MHz (project row) | at least 6 dB | -6.1 dB, missed | ff_cold | model on all five extracted |
| Core swing at ss_hot, only the core extracted (vco_core.toml) | at least 0.8 Vpp | 1.36 Vpp | ss_hot | core extracted |
| Least overlap at ss_hot, only the varactor extracted (vco_varactor.toml) | at least 0 MHz | 15.4 MHz | ss_hot | varactor extracted |
| Highest frequency at ss_hot, only the bank extracted (vco_bank.toml) | at least 2.48 GHz | 2.551 GHz | ss_hot | bank extracted |
| Start-up t90 at ss_hot, only the tail extracted (vco_tail.toml) | at most 50 ns | 43.1 ns | ss_hot | tail extracted |
| Buffer output swing at ff_cold, only the buffer extracted (vco_buffer.toml) | at least 90 % of vdd | 103.5 % | ff_cold | buffer extracted |

The five analog configurations passed DRC with zero errors and matched LVS in R5, and the four
planted faults of the models configuration (the tail enable of the wrong sense, the fast-start
delay that never ends, the buffer's park pull-downs removed, the divider slip) and the layout
fault of the core were caught. The first three patch the layout script as well as the
schematic and draw and extract the cell again. The buffer's fault shows in the disabled supply
current rather than at the outputs, because the floating first gates follow the tank down to
about 0.3 V, where op and on still sit at vss but the first inverters conduct. At tt the core
takes 2.53 mA, ts sits at 0.80 V, vbp at 0.15 V and the tank common mode at 0.58 V at the
operating point, and alpha is 0.817 with Cg and 0.903 without (core_ac bench of R5).

The tail's gate is the trade of this version. Its filter (100 kOhm and 6 pF) is as strong as
divider_benefit allows, because most of the divider's benefit in this core comes from its lower
sensitivity to the bias, not from its own devices (0.70 dB in R5, 1.08 dB in R4 with the tail
and buffer schematic). The trade was made in R4 with 0.5 dB of margin, and the drawn leaves
left 0.46 dB. A filter of 1.2 MOhm would put the worst corner at -121.0 dBc/Hz and the bias
group below the core group, but divider_benefit would fall to 1.2 dB (R4 circuits). The design
note's "Phase noise of the bias" gives the trade, its runs and the fourth attempt at the
mechanism, whose core pays 4.4 dB through its own devices with the varactor and bank extracted
but was not taken. The documents in `doc/` go further: the datasheet, the VCO24 design note on
the sizes, the tail's fast start, the layout, the divider and model benches, the Design review
table with each finding of the reviews, and Design failures with each failure met on the way,
its cause and fix.

## Quadrature mode

Two VCO24 cores locked in quadrature make the quadrature mode, for the I and Q mixers of a
transceiver. Each core keeps its own tail, coil, varactor, bank and buffer, en, vtune and the
code are shared, and the coupling block `vco_qcouple` adds an NMOS pair of 48 um to each core's
tank, driven from the other core's tank through an RC lag (about 1.5 kOhm into the gate, behind
a 0.5 pF MIM) and biased at the common mode of the four tank nodes (vbn). A drives B directly and
B drives A crossed, and the lag makes B lag A by a quarter period.

```
  core A (tail, core, coil, varactor, bank, buffer) --tpa,tna--+--> opa, ona
        ^ crossed: gates of A's pair from tpb, tnb             |
        |                       vco_qcouple (vbn = tank common mode)
        | direct: gates of B's pair from tna, tpa              |
  core B (tail, core, coil, varactor, bank, buffer) --tpb,tnb--+--> opb, onb
```

| Block | File | Ports | Drawn |
|---|---|---|---|
| vco_qcouple | ip/vco_qcouple.spice | tpa tna tpb tnb vbn vss | schematic |
| vco_quad (top, with estimated loads of the wiring between blocks) | ip/vco_quad.spice | vdd vss irefa irefb en vtune b0 b1 b2 opa ona opb onb | |

irefa and irefb each take a 100 uA reference sunk to ground, present when en rises and off
while en is low, as for the single VCO. Each tank net carries 50 fF of estimated wiring in the
pair, 20 fF more than in the single VCO for its run to the coupling block.

### Results of the pair

All figures come from run Q2, `signoff run signoff/vco_quad.toml -j 6` on the circuits and
benches of this README (2026-12-26), with the five leaves of each core extracted and the coupling
block and the wiring between blocks estimated. The phase noise comes from run QM4, `signoff sim
signoff/vco_quad.toml quad_model --corner ff_cold` on the tree of this README, because Q2 ran an
earlier version of the model bench (Design failures, "Slow drift after kicks on the coupling
network"). The rows are the project's own, at the specification's four corners and
ss_cold_bcs. One row is missed and stands in `signoff/pending`.

| Figure | Limit | Worst | At |
|---|---|---|---|
| Quadrature error, B's lag behind A less 90 degrees | at most 1 degree | 0.17 degrees | ss_cold_bcs |
| Quadrature error, 8 mismatch samples | at most 2 degrees | 1.88 degrees (sample 4) | tt |
| Sense from a kick on core A (B lags A) | 45 to 135 degrees | 90.10 degrees | tt |
| Sense from tank noise at enable | 45 to 135 degrees | 89.96 degrees | ss_hot |
| Sense from tank noise, 8 mismatch samples | 45 to 135 degrees | 89.3 to 91.8 degrees | tt |
| Start-up t90 from tank noise, both cores | at most 50 ns | 60.1 ns, missed | ss_hot |
| Wrong-sense kick leaves B leading A (bench check) | at most -45 degrees | -89.8 degrees | ff_cold |
| Wrong-sense kick turned round after 200 ns | 45 to 135 degrees | 89.81 degrees | ss_cold_bcs |
| Each core's differential swing | at least 0.8 Vpp | 1.11 Vpp | ss_hot |
| Power of the pair with both buffers and references | at most 17 mW | 8.56 mW | tt |
| Lowest frequency, code 7, vtune 0.2 V | at most 2.40 GHz | 2.367 GHz | ss_cold_bcs |
| Highest frequency, code 0, vtune vdd - 0.2 V | at least 2.48 GHz | 2.483 GHz | ss_hot |
| Phase noise at 1 MHz from the model | at most -112 dBc/Hz | -120.07 dBc/Hz (model, QM4), against -115.3 dBc/Hz for the single VCO (R5) | ff_cold |

At tt the pair runs at 2.3950 GHz at code 4 and vtune 0.6 V, about 9 MHz below the single VCO
(R5), with 1.48 Vpp on each tank. The coupling of the wrong sense
(tests/faults/quad_wrong_sense.patch) was caught on quad_sense. The pair is bimodal, but with the
taken lag a pair forced into the wrong sense turns round at every corner, within about 91 ns.
The 30 samples of `make mismatch` give up to 2.53 degrees of quadrature error, two of them above
2 degrees, and the full eight-code sweep of `make quad-sweep` is recorded in the design note.
The design note's "Quadrature mode" explains the choice of the coupling and its phase, the
pair's phase noise, and what stays open.

## Sign-off

The project needs `signoff`, the machine's sign-off command (`signoff help`). Only its last
line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, which CI prints. The kit's DRC deck that signoff runs on a drawn block holds
the specification's two layout rules (LU.b and the wide-metal spacing), so no script of this
project measures them again.

| Configuration | Kind | What it judges |
|---|---|---|
| signoff/vco.toml | models | every row at six corners on the whole VCO with all five leaves extracted, the project's rows, and four faults (the tail enable of the wrong sense, the fast-start delay that never ends, the buffer's park pull-downs removed, the divider slip) |
| signoff/vco_core.toml | analog | DRC, LVS and extraction of the core, the swing at ss_hot with only the core extracted, and the layout fault |
| signoff/vco_varactor.toml | analog | the same for the varactor, with the overlap of adjacent codes at ss_hot |
| signoff/vco_bank.toml | analog | the same for the bank, with the top of the band at ss_hot |
| signoff/vco_tail.toml | analog | the same for the tail, with the start-up at ss_hot |
| signoff/vco_buffer.toml | analog | the same for the buffer, with its output swing at ff_cold |
| signoff/vco_quad.toml | models | the quadrature pair's own rows at the specification's four corners and ss_cold_bcs, with the five leaves of each core extracted and the coupling block schematic, the pair's model at ff_cold, and the coupling-sense fault |

Each configuration of the single VCO includes its copy of the locked limits
(`signoff/*.limits.toml`), and the quadrature one holds rows of the project's own. The benches
are plain ngspice decks in `benches/` (osc, push, off, and quad_osc, quad_startup, quad_kick and
quad_edges for the pair) and command benches in `vco24/`: startup (start-up from tank noise, the tail's
fast start with its settled tail current, and a second enable), tune, core_ac (alpha, drain-pair
admittance and NMOS regions of the schematic core), divider (the noise part of the model, with
and without Cg, on the schematic core) and model (the model's frequency and phase noise on the
configured netlist at every corner), and for the pair quad_model (the model on the pair at
ff_cold, `vco24/quad_model.py`) and, outside CI, quad_tune (`vco24/quad_tune.py`). The model is three parts that read like their equations:
the impulse sensitivity (`vco24/isf.py`), the noise with its group terms (`vco24/phasenoise.py`
and `vco24/noise.py`) and the frequency (`vco24/frequency.py` and `vco24/halfcircuit.py`). The
measurements, the noise arithmetic and the half circuit are tested by pytest in `tests/`. The
extracted netlists that the configurations name come from `make layout extract`: Magic's
extraction of the core, the bank, the tail and the buffer through `signoff extract`
(`design/extract.toml`) with their parallel fingers merged by `layout/merge_fingers.py`, and the varactor's own netlist from
`layout/vco_varactor_extract.py`, since Magic can't extract the svaricap. `make test` runs the
seven configurations side by side, each in its own folder under build/signoff.

## Use

Needed: ngspice 45 with OSDI, the IHP SG13G2 kit under `$PDK_ROOT`, KLayout, Magic, `signoff`,
make, Python 3 with NumPy and pytest (`requirements.txt`). The datasheet plots also need
matplotlib (`doc/requirements.txt`), which CI does not install.

| Command | What it does |
|---|---|
| `make sim` | draws and extracts the cells (as `make layout extract`), then runs the osc bench at tt: frequency, swing, power and output swing |
| `make layout` | the GDS of the five drawn leaves in build/gds, and the varactor's extracted netlist |
| `make extract` | the extracted netlists of the core, the bank, the tail and the buffer with their fingers merged |
| `make test` | pytest, layout, extract, then `signoff run` on every configuration whole, then prints `signoff/pending` |
| `make plots` | the PNG views of the drawn cells in `doc/` |
| `make crossings` | the crossing corners of `design/crossings.toml`, run once outside CI |
| `make mismatch` | 30 fixed-seed samples of osc, startup, push and core_ac at tt and 10 of tune at ss_hot (`design/mismatch.toml`), and 30 of the pair's quad_osc at tt (`design/quad_mismatch.toml`), outside CI |
| `make quad-sweep` | the pair's full eight-code sweep with three vtune levels at ss_hot and ss_cold_bcs (`design/quad_sweep.toml`), each corner's quad_tune_curve.csv under build/quad-sweep/CORNER, outside CI |
| `make quad-model-check` | the pair's model at ff_cold with core A kicked and with core B kicked, and the two records compared node by node, outside CI |
| `make divider-checks` | the divider bench with kicks of half size and of the other sign, and with 32 phases on a 1 ps step, against the base run, outside CI |
| `make curves` | the tune bench with seven vtune levels (`TUNE_LEVELS=7`) at tt, ss_hot and ff_cold into build/curves/CORNER, each with its tune_curve.csv, outside CI |
| `make noise-curves` | the model bench (its phase noise from 10 kHz to 10 MHz with the group terms) at tt and ff_cold into build/noise/CORNER, outside CI |
| `make datasheet-runs` | `make curves` and `make noise-curves`, then a startup run and a divider run at tt, outside CI |
| `make datasheet-plots RUN=NAME` | the datasheet PNGs in `doc/` from the runs of `make datasheet-runs`, with matplotlib |

`.ci/run` installs what it uses and calls `make test`. It fails unless every configuration ends
in SIGNOFF PASS or SIGNOFF OPEN.

## Run times

Run C1, `.ci/run` on a clean clone of commit abd40f5 with an empty HOME and nothing else
running (2026-12-27), took 85 min 42 s of wall time and 647 CPU minutes of user time on this
machine's 8 cores, and ended in SIGNOFF OPEN for the two models configurations and SIGNOFF PASS
for the five analog ones. The single VCO's rows took 72 min 32 s and its faults 12 min 10 s
after them; the pair's rows took 77 min 33 s and its fault 3 min 34 s. `.ci/run` of the commit
before, 96c5036, took 131 min 15 s and 788 CPU minutes here, and the project's CI of that
commit did not end within its 7200 s. CI therefore stays well past the 30 minutes that the
project aims at (`signoff/pending`, ci_run_time). The same benches took 48 min 36 s and 289
CPU minutes in `.ci/run` of commit 0c4bfab, which differs from 96c5036 only in its documents,
so the speed of the machine varies from run to run by more than two times, and every figure
here is a guide only.

Run P1 (2026-12-27, `signoff sim CONFIG BENCH --corner CORNER` on commit 96c5036, several
benches side by side on the 8 cores) timed each bench at one corner to find where the time goes.
The CPU minutes are the user time of the whole bench; the runs are those of one `.ci/run`.
The two rows that name runs T1 and QM5 are the changed benches, run beside P1 on the same
circuits.

| Bench | Corner of P1 | CPU minutes a run | Runs in `.ci/run` |
|---|---|---|---|
| model | tt | 17.4 | 6 |
| divider | tt | 35.7 | 2 (one with the divider slip) |
| tune, vtune stepped within a run of each code | tt | 23.0 | 8 |
| tune, each code and level apart, 45 ns (run T1) | tt, ss_hot, ss_cold_bcs | 14.2 to 14.3 | 8 |
| startup | tt | 3.6 | 13 (six with the fast start that never ends) |
| push | tt | 1.8 | 6 |
| osc | tt | 0.95 | 22 (8 mismatch samples, six with the tail enable sense) |
| core_ac | tt | 0.9 | 6 |
| off | tt | 0.5 | 7 |
| quad_model, serial | ff_cold | 66 | 1 |
| quad_model with the pilot's copy (run QM5) | ff_cold | 73 | 1 |
| quad_osc | tt | 3.7 | 14 (8 mismatch samples, one with the wrong sense) |
| quad_startup | tt | 2.4 | 13 (8 mismatch samples) |
| quad_kick | tt | 5.9 | 5 |
| quad_edges | ss_hot | 5.4 | 2 |

Four changes of commit abd40f5 came from P1. The tune bench runs each code and vtune level
apart from its own operating point, in 41 ns, where it stepped vtune within one 145 ns run a
code (design note, "Tuning"). The pair's model starts its kicked and reference runs beside the
whole pilot, from a copy of the pilot stopped after its kicks, which takes the bench's length
from 51 min 35 s to 28 min 16 s beside other runs (design note, "Phase noise of the pair"). The
divider bench runs both cores' kicked and reference runs at once, on four ngspice processes.
And both models configurations list their longest benches first and get every core in
`make signoff`, where the pair's had half of them and started its model last. Every
configuration sets `patience = 3`, which triples each bench's time-out, because with seven
configurations side by side a bench can take several times its time alone.

The table below splits `make signoff` of run R5, on the benches before those changes, by bench.
R5 took 55 min 46 s on 8 cores and 335 CPU minutes (user and system time, from `time`), with a
divider run and three scratch startup runs beside it. Its minutes are the wall time of each run
folder times the ngspice processes that the run keeps busy (two for tune, divider and model), so
they overstate the CPU where the runs shared the cores, which in R5 was most of the time, and add
up to more than the measured 335 minutes.

| Configuration | Bench | Corners | Samples | Faults | Minutes |
|---|---|---|---|---|---|
| signoff/vco.toml | tune | 6 | | | 261 |
| signoff/vco.toml | model | 6 | | | 212 |
| signoff/vco.toml | divider | tt | | | 41.1 |
| signoff/vco.toml | divider | tt | | divider slip | 26.4 |
| signoff/vco.toml | startup | 6 | | | 29.5 |
| signoff/vco.toml | startup | 6 | | fast start that never ends | 18.3 |
| signoff/vco.toml | push | 6 | | | 16.4 |
| signoff/vco.toml | osc | 6 | 8 at tt | | 15.3 |
| signoff/vco.toml | core_ac | 6 | | | 5.7 |
| signoff/vco.toml | off | 6 | | | 3.9 |
| signoff/vco.toml | osc | 6 | | tail enable sense | 3.3 |
| signoff/vco.toml | off | tt | | buffer park pull-downs removed | 0.5 |
| signoff/vco_bank.toml | tune | ss_hot | | | 42.4 |
| signoff/vco_varactor.toml | tune | ss_hot | | | 42.0 |
| signoff/vco_tail.toml | startup | ss_hot | | | 8.2 |
| signoff/vco_core.toml | osc | ss_hot | | | 3.0 |
| signoff/vco_buffer.toml | osc | ff_cold | | | 2.3 |
| all five analog | DRC, LVS, extraction | | | core cross-coupling cut | not timed apart, since they run beside each configuration's bench |
