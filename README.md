# nailbias-lna

nailbias-lna is a wideband low-noise amplifier IP for a multi-band IoT radio SoC whose only supply
is a 1.0 V core rail. It covers 0.8 to 2.5 GHz in SKY130 with a common-gate input stage for the
50 ohm match and two common-source gain stages, and a static `mode` pin selects high gain or low
power. Every RF nfet sits in an isolated p-well over deep n-well, which a body-bias generator lifts
to about 0.25 V. That forward body bias lowers the threshold by 60 to 70 mV and keeps every RF
device and cascode at least 50 mV above its VDSAT at 0.9 V on slow silicon. The topology follows *Simulation of a 0.6 V Wideband
CMOS LNA Design Using Forward Body Bias* (section 2).

The circuit is a set of hand-written SPICE subcircuits in `cells/`, sized from gm/ID tables that
`rfmeas.gmid` builds from ngspice sweeps with the body bias as one axis. M2 and M3 are cascoded by
low-threshold devices, and each replica has a matching cascode, so the mirrors hold over the
supply range. The LNA has three ground pads and a filtered supply for each load inductor, and it is
signed off in a range of packages: each ground pad on 0.2 to 1 nH, the RF ports on 0.5 nH, and the
supply either on a 0.5 to 2 nH bond wire or from the SoC's regulator. The reference current may
lie anywhere from 19 to 21 uA. The core is drawn by `layout/lna_core.py` (gdstk) and signed off
extracted. The six inductors are lumped models with Q = 10 at 1.6 GHz and stay outside the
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
 vssin -300 ohm- vss        vss2 -15 ohm- vss; M3's replica node and p-well bypassed to vss2
 dm3 -60 ohm-1 pF- vss      output damper
 rfout -nfet switch- vss    high-gain output shunt, on when mode is high (about 30 ohm at tt)
```

## Ports

| port | direction | what |
|---|---|---|
| rfin | in | RF input, DC-blocked on chip, 50 ohm |
| rfout | out | RF output, DC-blocked on chip, into an AC-coupled 50 ohm load: in high gain a switch shunts the pin to vss |
| mode | in | static CMOS level, high for high gain, low for low power |
| ibias | in | 20 uA reference current (19 to 21 uA), sunk from the same vdd; the pin sits at 0.52 to 0.65 V |
| vpw | out | p-well bias from the generator |
| pw | in | p-well feed of every RF stage; the application joins it to vpw |
| vdd | supply | 0.9 to 1.1 V, 0 to 70 C |
| vss | ground | output stage, bias, substrate |
| vssin | ground | input stage alone, its own pad and bond wire |
| vss2 | ground | second stage, the first stage's load returns and the output stage's gate and well bypass, its own pad and bond wire |

The package model of the benches (`benches/package.spice`) puts a bond wire in each of the three
ground pads and 0.5 nH in each RF port, and feeds the supply either through a bond wire from the
board (`package_bond`) or from an on-chip regulator of 0.5 ohm and 200 pF referred to the die's
ground at the vss pad, which also reaches the board through 0.2 nH of the SoC's own ground pins
(`package_regulator`). The benches `sp_pkg`, `sp_reg`, `noise_pkg` and `noise_reg` take the bond
wires (`lvdd` on the supply, `lgnd` on every ground pad, or `lvssin`, `lvss2` and `lvss` on each
pad alone, which default to `lgnd`) and the mode (`high_gain`) as deck parameters. The nominal application
package has 0.5 nH on each ground pad and RF port, with the supply from the regulator or through
1 nH.

## Results

The [datasheet](doc/datasheet.rst) lists every row's typical and worst figures with the run that made them.

Figures come from three runs on commit 611ee97, each on its own view:

| run | command | view |
|---|---|---|
| A | `signoff run signoff/lna.toml` | the drawn core extracted by Magic with capacitance, each device's parallel fingers merged into one instance (`layout/merge_fingers.py`), inside its lumped inductors |
| E | `signoff run signoff/lna_core.toml` | the same extraction as Magic writes it, every finger a device of its own |
| B | `signoff run signoff/lna_bias.toml` | schematic; the bias ratio, headroom and the bias loop are DC or bias-network figures, which a capacitance-only extraction leaves unchanged |

Stability and the package rows are signed on run E, because BSIM4's body resistors sit once per
instance and the merged netlist reads more stable near 10 GHz. The typical column is
tt_1v0_27c, and "nominal package" means 0.5 nH on each ground pad and RF port with the supply on
1 nH (bond) or from the regulator.

| figure | limit | tt | worst (corner) | run |
|---|---|---|---|---|
| S21, high gain, 0.8 to 2.5 GHz | 9 dB min | 14.93 dB | 12.62 dB (ff_1v1_70c) | A |
| S21, low power, 0.8 to 2.5 GHz | 6 dB min | 10.84 dB | 8.32 dB (ff_1v1_70c) | A |
| NF, high gain, 0.8 to 2.5 GHz | 5.5 dB max | 4.44 dB | 5.37 dB (ss_0v9_70c) | A |
| S11, high gain / low power | -7 dB max | -8.46 / -9.84 dB | -7.86 / -9.07 dB (ff_1v1_0c) | A |
| S21 at 1.6 GHz, 40 mismatch samples | 8 dB min each | | 15.90 dB lowest (ss_0v9_0c) | A |
| body junction current, clamp included | 100 uA max | | 0.071 uA (ff_1v1_70c) | A |
| supply power, high gain / low power | 12 / 5 mW max | 7.28 / 4.44 mW | | A |
| start-up, gain of a 1.6 GHz tone, high gain / low power | 9 / 6 dB min | 15.17 / 11.06 dB | 13.12 (ff_1v1_70c) / 8.72 dB (ss_0v9_70c) | A |
| model against transistor gain at 1.6 GHz, high gain | 1 dB max | 0.13 dB | 0.18 dB (ss_0v9_0c) | A |
| IIP3 at 1.6 GHz, stretch | -12 dBm min | -21.05 dBm (missed) | | A |
| NF, stretch | 4.5 dB max | 4.44 dB | | A |
| p-well bias vpw, own row | 0.15 to 0.30 V | 0.258 V | 0.241 to 0.272 V | A |
| S21, high gain / low power, reference 19 and 21 uA, own rows | 9 / 6 dB min | | 11.88 / 7.46 dB (ff_1v1_70c, 19 uA) | A |
| S11, high gain / low power, reference 19 and 21 uA, own rows | -7 dB max | | -7.67 / -8.83 dB (ff_1v1_0c, 21 uA) | A |
| NF, reference 19 and 21 uA, own row | 5.5 dB max | | 5.44 dB (ss_0v9_70c, 19 uA) | A |
| supply power, high gain / low power, reference 21 uA, own rows | 12 / 5 mW max | 7.63 / 4.65 mW | | A |
| supply power, high gain / low power, 40 mismatch samples at 21 uA, own rows | 12 / 5 mW max each | 8.01 / 4.95 mW highest | | A |
| NF, 40 mismatch samples, own row | 5.5 dB max each | | 5.48 dB highest (ss_0v9_70c) | A |
| bias ratio, 0.9 and 1.1 V, 0 and 70 C, own row | 10 % max | | 8.7 % (ff, 0.9 V, 0 C) | B |
| bias ratio, 40 mismatch samples at ff and ss, 1.1 V, 0 C, own row | 10 % max each | | 16.2 % (ss, 1.1 V, 0 C; missed, pending) | B |
| VDS - VDSAT of M1, M2, M3 and cascodes, 20 and 21 uA, own rows | 50 mV min | 210 mV | 62.9 mV (ss_0v9_70c, 21 uA) | B |
| VDS - VDSAT of the bias legs and loop devices, high gain / low power, own rows | 0 mV min | 110 / 152 mV | -7.8 mV (missed, pending) / 15.2 mV (ss_0v9_0c, 21 uA) | B |
| bias loop phase / gain margin, both modes, 19 and 21 uA, own rows | 45 deg / 10 dB min | | 49.9 deg / 12.0 dB | B |
| S21, high gain / low power, per finger | 9 / 6 dB min | 15.00 / 10.94 dB | 12.84 (ff_1v1_70c) / 8.41 dB (ss_0v9_70c) | E |
| highest S21 in the band, high gain, own row | 20 dB max at tt | 18.37 dB | | E |
| NF, high gain, per finger | 5.5 dB max | 4.39 dB | 5.30 dB (ss_0v9_70c) | E |
| S11, high gain / low power, per finger | -7 dB max | -8.39 / -9.76 dB | -7.74 / -8.92 dB (ff_1v1_0c) | E |
| Rollett K, 0.1 to 10 GHz, high gain / low power, per finger | 1 min | 2582 / 1535 | 2150 / 1097 (ss_0v9_0c) | E |
| abs(delta), 0.1 to 10 GHz, both modes, per finger | 1 max | 0.69 | 0.73 (ff_1v1_0c) | E |
| K over the package range, equal grounds, supply on a bond wire, high gain / low power | 1 min | | 1.48 (ss_0v9_0c) / 1.75 (ss_0v9_70c), 1 nH grounds, 2 nH supply | E |
| K over the package range, equal grounds, regulator, high gain / low power | 1 min | | 2.17 (ss_0v9_0c) / 4.69 (ss_0v9_70c), 1 nH grounds | E |
| K with each ground pad on 0.2 or 1 nH, supply on 2 nH / regulator, high gain | 1 min | | 1.48 / 2.17 (ss_0v9_0c, every pad 1 nH) | E |
| K with vssin and vss on 0.2 or 1 nH, vss2 on 0.5 nH, supply on 2 nH / regulator, low power | 1 min | | 2.29 / 5.64 (ss_0v9_70c) | E |
| abs(delta) over the package range, every case | 1 max | | 0.73 (ff_1v1_0c) | E |
| S21 in the nominal package, high gain / low power, bond | 9 / 6 dB min | 14.51 / 10.69 dB | 12.08 / 8.17 dB (ff_1v1_70c) | E |
| S21 in the nominal package, high gain / low power, regulator | 9 / 6 dB min | 14.93 / 11.09 dB | 12.65 / 8.56 dB (ff_1v1_70c) | E |
| S11 in the nominal package, high gain / low power, bond | -7 dB max | -8.59 / -10.45 dB | -7.97 / -9.59 dB (ff_1v1_0c) | E |
| S11 in the nominal package, high gain / low power, regulator | -7 dB max | -8.44 / -10.18 dB | -7.98 (ff_1v1_0c) / -9.66 dB (ss_0v9_0c) | E |
| NF in the nominal package, bond / regulator | 5.5 dB max | 4.43 / 4.42 dB | 5.26 / 5.25 dB (ss_0v9_70c) | E |
| highest S21 out of band less the highest in band, high gain / low power | 0 dB max | -1.26 / -1.24 dB | -0.55 / -0.84 dB (ss_0v9_0c) | E |

The core measures 373 by 282 um (105,093 um2, run E). It is clean in Magic's and KLayout's DRC and
matches its schematic in netgen.

![Layout of lna_core](doc/lna_core_layout.png)

The S21 drop from high gain to low power is 4.14 dB at 1.6 GHz at tt (run A). High gain at tt is
14.9 to 18.3 dB over the band: an nfet switch at the output takes, in high gain, the gain that the
noise figure does not need, and a 15 ohm tie between vss2 and vss damps the ground tank that made
high gain oscillate with a long input bond (`doc/design_notes.rst`, "Gain plan and unequal ground
bonds"). IIP3 is -21.05 dBm at 1.6 GHz at tt. The aims of IIP3 -15 dBm, NF 5.2 dB at its worst
corner and S11 -8.5 dB stay missed. The load on `rfout` must be AC-coupled, because the switch
shunts the pin to vss in high gain.

The bias holds the binding rows with the reference from 19 to 21 uA, and supply power and the
worst-corner noise figure in 40 mismatch samples (`doc/design_notes.rst`, "Bias over the
reference range"). Two project rows of the bias stay missed after three recorded attempts each,
and stand in `signoff/pending`: the i1 bias legs run up to 7.8 mV under their VDSAT in high gain
at ss, 0.9 V, and the bias ratio under mismatch reaches 16.2 % against 10 %. The bias loop's
stability is measured by Tian's method (`benches/bias_loop.py`): 49.9 degrees and 12.0 dB at
worst. The crossings of the specification's ranges (`doc/sweeps.rst`, section "Crossings") were
run again on this circuit: every row of the LNA is met at all eleven, and the two rows of the bias
bank's block bench stay missed. `make fbb-sweep` shows both gain limits held down to 0.825 V at ss
with the wells biased and 0.850 V with them at 0 V.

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
temperature, schematic) and `make fbb-sweep` (both modes' band gain against supply at ss, with the
wells biased and at 0 V). `signoff sim signoff/lna.toml kick --corner ss_0v9_0c` kicks the
packaged LNA at the point of the package range with the lowest K (high gain, 1 nH grounds, 2 nH
supply) and prints how the ring decays.

`signoff` is a tool that this project needs and does not contain. Its last line is the verdict,
and only SIGNOFF PASS is signed off. Today `signoff/lna.toml`, `signoff/lna_core.toml` and
`signoff/lna_bias.toml` end SIGNOFF PASS, SIGNOFF PASS and SIGNOFF OPEN. What stays open is listed
in `signoff/pending`, which `make test` prints: the two rows of `signoff/lna_bias.toml` above, and
the two rows of the bias bank's block bench that the crossings miss (`benches/crossings.toml`,
outside CI, SIGNOFF OPEN).

| configuration | kind | what it judges |
|---|---|---|
| `signoff/lna.toml` | models | every locked row and the project rows `body_bias`, the model's own gain and the gm/ID check, on the finger-merged extraction, which the transient benches need to finish in minutes |
| `signoff/lna_core.toml` | analog | DRC, LVS and extraction of the core, and on Magic's own per-finger netlist the gain, NF, S11 and stability rows, the high-gain ceiling at tt, K and delta over the package range with equal and unequal ground bonds, S21, S11 and NF in the nominal package, the out-of-band gain, the area and the planted layout fault |
| `signoff/lna_bias.toml` | models | the bias ratio (nominal and in 40 mismatch samples), headroom of every RF and bias device, the bias loop's phase and gain margin, `body_bias` and the model's gain on the schematic, and the two planted circuit faults |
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
