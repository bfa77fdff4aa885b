# nailbias-lna

nailbias-lna is a wideband low-noise amplifier IP for a multi-band IoT radio SoC whose only supply
is a 1.0 V core rail. It covers 0.8 to 2.5 GHz in SKY130 with a common-gate input stage for the
50 ohm match and two common-source gain stages, and a static `mode` pin selects high gain or low
power. Every RF nfet sits in an isolated p-well over deep n-well, which a body-bias generator lifts
to about 0.25 V. That forward body bias lowers the threshold by 60 to 70 mV and keeps the
bias legs working at 0.9 V on slow silicon. The topology follows *Simulation of a 0.6 V Wideband
CMOS LNA Design Using Forward Body Bias* (section 2).

The circuit is a set of hand-written SPICE subcircuits in `cells/`, sized from gm/ID tables that
`rfmeas.gmid` builds from ngspice sweeps with the body bias as one axis. M2 and M3 are cascoded by
low-threshold devices, and each replica has a matching cascode, so the mirrors hold over the
supply range. The LNA has three ground pads and a filtered supply for each load inductor, so it
stays stable behind its bond wires. The core is drawn by `layout/lna_core.py` (gdstk) and signed
off extracted. The six inductors are lumped models with Q = 10 at 1.6 GHz and stay outside the
core. A Verilog-A model (`model/lna.va`, compiled with OpenVAF) stands in for the block in system
simulation. Its parameters are fitted from benches of each stage at every corner, on the extracted
core, and it is held to the extracted LNA's gain at 1.6 GHz.

## Block diagram

```
         vdd -R- vd1           vdd -R- vd2              vdd -R- vd3      RC-filtered stage supplies
              |                     |                        |
          L1 40n               L2 13n                    L3 4.9n         lumped, Q = 10 at 1.6 GHz
              |                     |                        |
             R1 40                 R2 285                   R3 30        res_high_po, in the core
        Cin   |   C1    Lg          |   C2     Lb            |   Cout
 rfin --||--+-M1 --||--LLLL--- M2 over lvt cascode --||--LLLL-- M3 over lvt cascode --||-- rfout
            | | gate: replica       | gate: replica + cascode   | gate: replica + cascode
         Ls 34.5n  cg_stage         cs_stage2 (xcs1)            cs_stage3 (xcs2)
            |       (vssin)          (vss2)                      (vss)
          vssin

 ibias (20 uA in) --> bias_bank --> i1 i2 i3 --> replicas (1/20 of M1, M2, M3)
 mode ---------------> bias_bank --> i_bb --> bbgen --> vpw ==(0 V outside)== pw --> RC --> stage wells
 vssin -40 ohm- vss -40 ohm- vss2                                           ground ties in the core
```

## Ports

| port | direction | what |
|---|---|---|
| rfin | in | RF input, DC-blocked on chip, 50 ohm |
| rfout | out | RF output, DC-blocked on chip, into 50 ohm |
| mode | in | static CMOS level, high for high gain, low for low power |
| ibias | in | 20 uA reference current, sunk from the same vdd |
| vpw | out | p-well bias from the generator |
| pw | in | p-well feed of every RF stage; the application joins it to vpw |
| vdd | supply | 0.9 to 1.1 V, 0 to 70 C |
| vss | ground | output stage, bias, substrate |
| vssin | ground | input stage alone, its own pad and bond wire |
| vss2 | ground | second stage and the first stage's load returns, its own pad and bond wire |

The package model of the benches (`benches/package.spice`) puts 1 nH in vdd, 0.5 nH in each of the
three ground pads and 0.5 nH in each RF port.

## Results

The [datasheet](doc/datasheet.rst) lists every row's typical and worst figures with the run that made them.

Figures come from two views. "Schematic" is `signoff sim signoff/lna.toml BENCH --schematic` over
the five corners. "Extracted" is the drawn core, extracted by Magic with capacitance, with each
device's parallel fingers merged into one instance (`layout/merge_fingers.py`), inside its lumped
inductors: the typical column is from `make results`, the worst from `signoff run
signoff/lna.toml`, the run that CI makes. The bias ratio is a DC figure and is judged on the
schematic (`signoff run signoff/lna_bias.toml`), since a capacitance-only extraction leaves the
operating point unchanged. The model's row comes from the `model` bench, whose schematic columns are
those of `signoff run signoff/lna_bias.toml` and whose extracted columns are those of `signoff run
signoff/lna.toml`, both on commit 2a00875.

| figure | limit | tt, schematic | tt, extracted | worst, schematic | worst, extracted |
|---|---|---|---|---|---|
| S21, high gain, 0.8 to 2.5 GHz | 9 dB min | 21.91 dB | 21.72 dB | 18.74 dB (ss_0v9_70c) | 17.68 dB (ss_0v9_70c) |
| S21, low power, 0.8 to 2.5 GHz | 6 dB min | 11.40 dB | 11.20 dB | 7.68 dB (ff_1v1_70c) | 7.59 dB (ff_1v1_70c) |
| NF, high gain, 0.8 to 2.5 GHz | 5.5 dB max | 4.26 dB | 4.41 dB | 5.11 dB (ss_0v9_70c) | 5.41 dB (ss_0v9_70c) |
| S11, high gain | -7 dB max | -8.31 dB | -8.44 dB | -7.65 dB (ff_1v1_0c) | -7.81 dB (ff_1v1_0c) |
| S11, low power | -7 dB max | -9.05 dB | -9.17 dB | -8.29 dB (ff_1v1_0c) | -8.46 dB (ff_1v1_0c) |
| S21 at 1.6 GHz, 40 mismatch samples | 8 dB min each | | | 21.86 dB lowest (ss_0v9_0c) | 20.15 dB lowest (ss_0v9_0c) |
| body junction current, clamp included | 100 uA max | | | 0.021 uA (ff_1v1_70c) | 0.063 uA (ff_1v1_70c) |
| supply power, high gain | 12 mW max | 8.34 mW | 8.34 mW | | |
| supply power, low power | 5 mW max | 4.80 mW | 4.80 mW | | |
| Rollett K, 0.1 to 10 GHz, high gain / low power | 1 min | 262 / 1146 | 307 / 931 | 254 / 781 (ss_0v9_0c) | 233 / 691 (ff_1v1_0c) |
| abs(delta), 0.1 to 10 GHz, high gain / low power | 1 max | 0.72 / 0.72 | 0.71 / 0.71 | 0.75 / 0.74 (ff_1v1_0c) | 0.74 / 0.73 (ff_1v1_0c) |
| K in the package, high gain / low power, own rows | 1 min | 1.81 / 4.68 | 1.64 / 3.45 | 1.19 / 4.09 (ff_1v1_0c) | 1.34 (ff_1v1_0c) / 3.43 (ff_1v1_70c) |
| abs(delta) in the package, high gain / low power, own rows | 1 max | 0.72 / 0.72 | 0.71 / 0.71 | 0.75 / 0.74 (ff_1v1_0c) | 0.73 / 0.73 (ff_1v1_0c) |
| start-up, gain of a 1.6 GHz tone, high gain / low power | 9 / 6 dB min | 23.80 / 13.32 dB | 22.06 / 11.37 dB | 19.39 (ss_0v9_70c) / 10.83 dB (ff_1v1_70c) | 17.69 (ss_0v9_70c) / 8.84 dB (ff_1v1_70c) |
| p-well bias vpw, own row | 0.15 to 0.30 V | 0.258 V | 0.258 V | 0.241 to 0.273 V | 0.241 to 0.273 V |
| bias ratio, 0.9 and 1.1 V, 0 and 70 C, own row | 10 % max | | | 8.3 % (ff, 1.1 V, 70 C) | |
| IIP3 at 1.6 GHz, stretch | -12 dBm min | -21.8 dBm (missed) | -20.5 dBm (missed) | | |
| NF, stretch | 4.5 dB max | 4.26 dB | 4.41 dB | | |
| model against transistor gain at 1.6 GHz, high gain | 1 dB max | 0.07 dB | 0.15 dB | 0.14 dB (ss_0v9_0c) | 0.19 dB (ss_0v9_0c) |

The core measures 373 by 282 um (105,090 um2, `signoff run signoff/lna_core.toml`). It is clean in
Magic's and KLayout's DRC and matches its schematic in netgen.

![Layout of lna_core](doc/lna_core_layout.png)

The S21 drop from high gain to low power is 10.7 dB at 1.6 GHz at tt. High gain at tt is 21.7 to
24.2 dB over the band (extracted), with a peak of 25.9 dB near 3.0 GHz above it, and IIP3 is
-20.5 dBm. The aims of 15 to 20 dB, no out-of-band peak above the band's gain and -17 dBm were
missed after the attempts recorded in `doc/design_notes.rst`, where the noise figure's margin to
5.5 dB was kept ahead of them. The
crossings of the specification's ranges are recorded in `doc/sweeps.rst`.

![S-parameters at tt_1v0_27c, extracted core](doc/lna_sparams_tt.png)

![Noise figure at tt_1v0_27c, extracted core](doc/lna_noise_tt.png)

## Running it

A fresh machine of this project's kind has ngspice, Magic, netgen, KLayout, the SKY130 kit under
`$PDK_ROOT` and the project's sign-off command, `signoff`. Every command below makes a Python venv
in `build/venv` first and installs the project with numpy, scipy, scikit-rf, matplotlib, gdstk and
pytest from PyPI.

```
make model-records  # model fits at every corner, the band against the extracted LNA, P1dB and IIP3
make layout      # build/gds/lna_core.gds from layout/lna_core.py
make extracted   # Magic's extraction of the core, its fingers merged
make results     # gm/ID tables, every bench at tt_1v0_27c on the extracted core, the table and plots
make gmid-plots  # gm/ID and fT plots of the design notes, from the tt nfet_01v8 tables
make test        # gm/ID tables, pytest, signoff run on every configuration, then signoff/pending
```

Longer runs are recorded in `doc/sweeps.rst`: `make mismatch` (300 mismatch samples at
ss_0v9_0c), `make vpw-sweep` (body current against a forced well bias at ff_1v1_70c) and
`make crossings` (every block's shortest bench at eleven crossings of process, passives, supply and
temperature, schematic). `signoff sim signoff/lna.toml kick --corner ff_1v1_0c` kicks the
packaged LNA and prints how the ring decays.

`signoff` is a tool that this project needs and does not contain. Its last line is the verdict,
and only SIGNOFF PASS is signed off. Today every configuration of CI ends SIGNOFF PASS. What stays
open is listed in `signoff/pending`, which `make test` prints: the two rows of the bias bank's block
bench that the crossings miss (`benches/crossings.toml`, outside CI).

| configuration | kind | what it judges |
|---|---|---|
| `signoff/lna.toml` | models | every locked row and the project rows `body_bias`, the package K and delta, the model's own gain and the gm/ID check, on the extracted core |
| `signoff/lna_core.toml` | analog | DRC, LVS and extraction of the core, the gain, NF, S11 and stability rows on the extracted core, the area, the planted layout fault |
| `signoff/lna_bias.toml` | models | the bias ratio, `body_bias` and the model's gain on the schematic, and the two planted circuit faults |
| `benches/crossings.toml` | models | the crossings, by hand with `make crossings`, not in CI |

## Where things are

| folder | contents |
|---|---|
| `cells/` | one subcircuit a block: `lna`, `lna_core`, `cg_stage`, `cs_stage2`, `cs_stage3`, `bbgen`, `bias_bank`, `ind_q10` |
| `benches/` | the ngspice decks of the sign-off rows, the package model, block testbenches, the crossings configuration and the results table script |
| `layout/` | the gdstk script of the core, its device drawing, the finger merge of the extraction and the layout picture |
| `model/` | the Verilog-A model, its fit bench, the netlist reader, the records script and the fitted cards of each corner |
| `rfmeas/` | S-parameters, stability, noise figure, two-tone IIP3 and gm/ID tables |
| `signoff/` | configurations, the copy of the locked limits, `pending` |
| `tests/` | pytest, with `cases/` and the planted faults in `faults/` |
| `doc/` | `datasheet.rst`, `design_review.rst`, `design_notes.rst`, `sweeps.rst`, `model_records.rst` (generated) and the plots (made by `doc/plots.py`, `doc/datasheet_plots.py`, `doc/gmid_plots.py`, `model/records.py` and `layout/plot.py`) |
