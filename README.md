# nailbias-lna

nailbias-lna is a wideband low-noise amplifier IP for a multi-band IoT radio SoC whose only supply
is a 1.0 V core rail. It covers 0.8 to 2.5 GHz in SKY130 with a common-gate input stage for the
50 ohm match and two common-source gain stages, and a static `mode` pin selects high gain or low
power. Every RF nfet sits in an isolated p-well over deep n-well, which a body-bias generator lifts
to about 0.25 V. That forward body bias lowers the threshold by 60 to 70 mV and keeps the
bias legs working at 0.9 V on slow silicon. The topology follows *Simulation of a 0.6 V Wideband
CMOS LNA Design Using Forward Body Bias* (section 2).

The circuit is a set of hand-written SPICE subcircuits in `cells/`, sized from gm/ID tables that
`rfmeas.gmid` builds from ngspice sweeps with the body bias as one axis. The six inductors are
lumped models with Q = 10 at 1.6 GHz and stay outside the core, which is not drawn yet.

## Block diagram

```
             vdd              vdd                 vdd
              |                |                   |
          L1 35n           L2 9n               L3 2n        lumped, Q = 10 at 1.6 GHz
              |                |                   |
             R1 40            R2 150              R3 80     res_high_po, in the core
        Cin   |   C1    Lg     |    C2     Lb      |   Cout
 rfin --||--+-M1 --||--LLLL-- M2 --||--LLLL------ M3 --||-- rfout
            | | gate: replica  | gate: replica      | gate: replica
         Ls 24n  cg_stage       cs_stage (xcs1)     cs_stage (xcs2)
            |
           vss

 ibias (20 uA in) --> bias_bank --> i1 i2 i3 --> replica diodes (1/20 of M1, M2, M3)
 mode ---------------> bias_bank --> i_bb --> bbgen --> vpw ==(0 V outside)== pw --> RC --> stage wells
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
| vdd, vss | supply | 0.9 to 1.1 V, 0 to 70 C |

## Results

Every figure below is from the schematic. Typical figures are from `make results`
(`signoff sim signoff/lna.toml BENCH --corner tt_1v0_27c` for each bench); worst-corner figures are
from `signoff run signoff/lna.toml`, the run that CI makes, over the five corners of the
specification. Nothing has been extracted yet.

| figure | limit | tt_1v0_27c | worst over corners |
|---|---|---|---|
| S21, high gain, 0.8 to 2.5 GHz | 9 dB min | 25.97 dB | 24.17 dB (ss_0v9_70c) |
| S21, low power, 0.8 to 2.5 GHz | 6 dB min | 17.64 dB | 15.66 dB (ss_0v9_70c) |
| NF, high gain, 0.8 to 2.5 GHz | 5.5 dB max | 4.38 dB | 5.33 dB (ss_0v9_70c) |
| S11, high gain | -7 dB max | -8.08 dB | -7.18 dB (ff_1v1_0c) |
| S11, low power | -7 dB max | -12.11 dB | -10.63 dB (ff_1v1_0c) |
| S21 at 1.6 GHz, 40 mismatch samples | 8 dB min each | | 27.30 dB lowest (ss_0v9_0c) |
| body junction current | 100 uA max | | 0.011 uA (ff_1v1_70c) |
| supply power, high gain | 12 mW max | 7.16 mW | |
| supply power, low power | 5 mW max | 4.05 mW | |
| Rollett K, 0.1 to 10 GHz, high gain / low power | 1 min | 20.5 / 53.1 | 13.5 / 30.7 (ff_1v1_0c) |
| abs(delta), 0.1 to 10 GHz, high gain / low power | 1 max | 0.83 / 0.82 | 0.88 / 0.87 (ff_1v1_0c) |
| start-up, gain of a 1.6 GHz tone, high gain / low power | 9 / 6 dB min | 28.0 / 20.3 dB | 25.2 / 18.1 dB (ss_0v9_70c) |
| p-well bias vpw | 0.15 to 0.30 V | 0.258 V | 0.241 to 0.271 V |
| IIP3 at 1.6 GHz, stretch | -12 dBm min | -27.2 dBm (missed) | |
| NF, stretch | 4.5 dB max | 4.38 dB | |
| bias ratio, own row | 10 % max | 8.0 % | 13.9 % (ff_1v1_0c, missed) |
| model against extracted gain | 1 dB max | not built | |

The S21 drop from high gain to low power is 8.2 dB at 1.6 GHz and 7.5 to 8.5 dB over the band at
tt_1v0_27c (`sp_high`). Against the budget of 18 dB high gain and 11 dB low power at typical, both
modes have about 7 dB more gain than aimed at. The extra gain is why the stretch IIP3 is
-27.2 dBm, well short of -12 dBm.

![S-parameters at tt_1v0_27c](doc/lna_sparams_tt.png)

![Noise figure at tt_1v0_27c](doc/lna_noise_tt.png)

## Running it

A fresh machine of this project's kind has ngspice, the SKY130 kit under `$PDK_ROOT` and the
project's sign-off command, `signoff`. Both commands below make a Python venv in `build/venv` first
and install the project with numpy, scipy, scikit-rf, matplotlib, gdstk and pytest from PyPI.

```
make results   # gm/ID tables, every bench at tt_1v0_27c, the table of results and the plots
make test      # gm/ID tables, pytest, signoff run on every configuration, then signoff/pending
```

Two longer sweeps, `make mismatch` (300 mismatch samples at ss_0v9_0c) and `make vpw-sweep` (body
current against a forced well bias at ff_1v1_70c), are recorded in `doc/sweeps.rst`.

`signoff` is a tool that this project needs and does not contain. Its last line is the verdict,
and only SIGNOFF PASS is signed off. Today both configurations end SIGNOFF OPEN: everything that
fails is listed in `signoff/pending`, which `make test` prints. The core is not drawn, so its DRC,
LVS, extraction and the rows bound on the extracted core are open, and so are the model and the
bias-ratio row at the fast corners.

| configuration | kind | what it judges |
|---|---|---|
| `signoff/lna.toml` | models | every locked row on the schematic, the project rows `body_bias` and `bias_ratio`, the planted fault |
| `signoff/lna_core.toml` | analog | DRC, LVS and extraction of the core, and the gain, NF, S11 and stability rows on the extracted core |

## Where things are

| folder | contents |
|---|---|
| `cells/` | one subcircuit a block: `lna`, `lna_core`, `cg_stage`, `cs_stage`, `bbgen`, `bias_bank`, `ind_q10` |
| `benches/` | the ngspice decks of the sign-off rows, two block testbenches, and the results table script |
| `rfmeas/` | S-parameters, stability, noise figure, two-tone IIP3 and gm/ID tables |
| `signoff/` | configurations, the copy of the locked limits, `pending` |
| `tests/` | pytest, with `cases/` and the planted fault in `faults/` |
| `doc/` | `design_review.rst`, `design_notes.rst` and the plots (made by `doc/plots.py`) |
