nailbias-lna datasheet
======================

nailbias-lna is the low-noise amplifier block of a multi-band IoT radio SoC whose only supply is a
1.0 V core rail. It amplifies 0.8 to 2.5 GHz between 50 ohm ports in SKY130, in a high-gain mode
and a low-power mode chosen by a static pin. A common-gate stage gives the input match and two
cascoded common-source stages give the gain. Every RF nfet sits in an isolated p-well over deep
n-well, and an on-chip generator lifts those wells to about 0.26 V. The forward body bias lowers
the thresholds, so the stages keep their headroom at 0.9 V on slow silicon.

Application circuit
-------------------

The drawn block is ``lna_core``, 373 by 282 um. Its six inductors are not drawn and must be placed
outside the core, each between two of its terminals. The figures in this datasheet assume lumped
inductors with Q of 10 at 1.6 GHz, modelled as the inductance in series with 2 pi (1.6 GHz) L / 10,
which comes to about 1 ohm per nH.

.. list-table::
   :header-rows: 1

   * - inductor
     - between
     - value
     - series resistance
   * - Ls
     - s1 and vssin
     - 34.5 nH
     - 34.7 ohm
   * - L1
     - d1 and vd1
     - 40 nH
     - 40.2 ohm
   * - Lg
     - lg_a and lg_b
     - 16.5 nH
     - 16.6 ohm
   * - L2
     - d2 and vd2
     - 13 nH
     - 13.1 ohm
   * - Lb
     - lb_a and lb_b
     - 17.5 nH
     - 17.6 ohm
   * - L3
     - d3 and vd3
     - 4.9 nH
     - 4.9 ohm

Three more connections complete the block:

* ``pw`` is joined to ``vpw``. The generator drives ``vpw`` and every stage's p-well is fed from
  ``pw``. Our testbenches join them through a 0 V source, whose current is the body junction
  current of the specification.
* A reference current of 20 uA, drawn from the same vdd, flows into ``ibias``. The bias bank
  mirrors it into each stage's replica, so the stage currents scale with it.
* ``mode`` is tied or driven to vdd for high gain and to vss for low power. It is a static input
  decoded by one inverter, so it needs no clock and no sequencing.

The three grounds (``vss``, ``vssin``, ``vss2``) must each go to a pad and bond wire of their
own. The core ties vssin and vss2 to vss through 40 ohm each, to damp the resonance of the
grounds, but a shared pad brings back the ground loop that made the first circuit oscillate in
its package (Design notes, section "Stability in the package"). With separate pads the core is
stable in the package model given below.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - rfin
     - in
     - RF input, 50 ohm, DC-blocked on chip by 12 pF
   * - rfout
     - out
     - RF output into 50 ohm, DC-blocked on chip
   * - mode
     - in
     - static CMOS level, high for high gain, low for low power
   * - ibias
     - in
     - 20 uA reference current from vdd
   * - vpw
     - out
     - p-well bias from the body-bias generator
   * - pw
     - in
     - p-well feed of every RF stage, joined to vpw
   * - s1
     - inductor
     - source of the common-gate device M1, to Ls
   * - d1, vd1
     - inductor
     - first stage's load, L1, and its RC-filtered supply
   * - lg_a, lg_b
     - inductor
     - first interstage, Lg
   * - d2, vd2
     - inductor
     - second stage's load, L2, and its RC-filtered supply
   * - lb_a, lb_b
     - inductor
     - second interstage, Lb
   * - d3, vd3
     - inductor
     - output stage's load, L3, and its RC-filtered supply
   * - vdd
     - supply
     - 0.9 to 1.1 V
   * - vss
     - ground
     - output stage, bias, substrate
   * - vssin
     - ground
     - input loop alone (Ls, M1's gate and well caps)
   * - vss2
     - ground
     - second stage and the first stage's load returns

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - condition
     - range
   * - supply vdd
     - 0.9 to 1.1 V
   * - temperature
     - 0 to 70 C
   * - reference current into ibias
     - 20 uA
   * - source and load
     - 50 ohm
   * - package
     - 1 nH in series with vdd, 0.5 nH in each ground pad (vss, vssin, vss2), 0.5 nH in each RF
       port

The package figures are those of the testbenches' package model, which the ``sp_pkg_high`` and
``sp_pkg_low`` rows simulate. Every row is judged at the five corners below unless it names its
own.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - vdd
     - temperature
     - resistors and capacitors
   * - tt_1v0_27c
     - tt
     - 1.0 V
     - 27 C
     - typical
   * - ss_0v9_0c
     - ss
     - 0.9 V
     - 0 C
     - high
   * - ss_0v9_70c
     - ss
     - 0.9 V
     - 70 C
     - high
   * - ff_1v1_0c
     - ff
     - 1.1 V
     - 0 C
     - low
   * - ff_1v1_70c
     - ff
     - 1.1 V
     - 70 C
     - low

Performance
-----------

Every figure in the tables and plots below was made by one of these runs. Runs C and D were made
on commit ad576b9. The cells, the layout and the benches have not changed since, and run A gave
exactly the figures of an earlier run on ad576b9 for every row that both hold (126 values).

.. list-table::
   :header-rows: 1

   * - run
     - command
     - view
     - verdict
   * - A
     - ``signoff run -j 4 signoff/lna.toml`` on commit 2a00875
     - extracted layout (Magic, capacitance, fingers merged) inside the lumped inductors, and the
       model fitted from it
     - SIGNOFF PASS
   * - B
     - ``signoff run -j 4 signoff/lna_bias.toml`` on commit 2a00875
     - schematic, and the model fitted from it
     - SIGNOFF PASS
   * - C
     - ``make mismatch`` (run as ``signoff sim -j 2 signoff/lna.toml gain_1g6 --corner ss_0v9_0c
       --samples 300``) on commit ad576b9
     - extracted layout inside the lumped inductors
     - not a sign-off
   * - D
     - ``signoff run -j 2 signoff/lna_core.toml --only drc,lvs,goals`` on commit ad576b9
     - drawn layout
     - SIGNOFF PARTIAL, DRC and LVS passed

The table holds every row of the specification, locked and stretch, and every project row. The
typical column is tt_1v0_27c, and a dash marks a row that is taken at other corners only. The
worst column gives the worst figure over the row's corners, with its corner. Gains are S21, band
figures are the worst over 0.8 to 2.5 GHz, and stability figures the worst over 0.1 to 10 GHz.

.. list-table::
   :header-rows: 1
   :widths: 26 16 12 22 10 6 8

   * - row
     - limit
     - typical
     - worst (corner)
     - view
     - run
     - status
   * - **Locked rows**
     -
     -
     -
     -
     -
     -
   * - gain_high, S21, high gain
     - 9 dB min
     - 21.72 dB
     - 17.68 dB (ss_0v9_70c)
     - extracted
     - A
     - met
   * - gain_low, S21, low power
     - 6 dB min
     - 11.20 dB
     - 7.59 dB (ff_1v1_70c)
     - extracted
     - A
     - met
   * - nf_high, noise figure, high gain, 290 K source
     - 5.5 dB max
     - 4.41 dB
     - 5.41 dB (ss_0v9_70c)
     - extracted
     - A
     - met
   * - s11_high, S11, high gain
     - -7 dB max
     - -8.44 dB
     - -7.81 dB (ff_1v1_0c)
     - extracted
     - A
     - met
   * - s11_low, S11, low power
     - -7 dB max
     - -9.17 dB
     - -8.46 dB (ff_1v1_0c)
     - extracted
     - A
     - met
   * - gain_mismatch, S21 at 1.6 GHz, high gain, each of 40 samples at ss_0v9_0c
     - 8 dB min
     - \-
     - 20.15 dB (ss_0v9_0c, sample 34)
     - extracted
     - A
     - met
   * - body_current, p-well junctions and clamp, larger mode, at ff_1v1_70c
     - 100 uA max
     - \-
     - 0.063 uA (ff_1v1_70c)
     - extracted
     - A
     - met
   * - power_high, supply power, high gain, at tt
     - 12 mW max
     - 8.34 mW
     - 8.34 mW (tt_1v0_27c)
     - extracted
     - A
     - met
   * - power_low, supply power, low power, at tt
     - 5 mW max
     - 4.80 mW
     - 4.80 mW (tt_1v0_27c)
     - extracted
     - A
     - met
   * - k_high, Rollett K, high gain
     - 1 min
     - 307
     - 233 (ff_1v1_0c)
     - extracted
     - A
     - met
   * - delta_high, abs(delta), high gain
     - 1 max
     - 0.711
     - 0.738 (ff_1v1_0c)
     - extracted
     - A
     - met
   * - k_low, Rollett K, low power
     - 1 min
     - 931
     - 690 (ff_1v1_0c)
     - extracted
     - A
     - met
   * - delta_low, abs(delta), low power
     - 1 max
     - 0.707
     - 0.733 (ff_1v1_0c)
     - extracted
     - A
     - met
   * - function_typ, gain of a 1.6 GHz tone after power-up, high gain, at tt
     - 9 dB min
     - 22.06 dB
     - 22.06 dB (tt_1v0_27c)
     - extracted
     - A
     - met
   * - startup_high, the same at every corner
     - 9 dB min
     - 22.06 dB
     - 17.69 dB (ss_0v9_70c)
     - extracted
     - A
     - met
   * - startup_low, the same run after mode falls
     - 6 dB min
     - 11.37 dB
     - 8.84 dB (ff_1v1_70c)
     - extracted
     - A
     - met
   * - model_gain, model against extracted gain at 1.6 GHz, high gain
     - 1 dB max
     - 0.15 dB
     - 0.19 dB (ss_0v9_0c)
     - model and extracted
     - A
     - met
   * - **Stretch rows**
     -
     -
     -
     -
     -
     -
   * - iip3, two tones at 1.6 GHz 20 MHz apart, high gain, at tt
     - -12 dBm min
     - -20.47 dBm
     - -20.47 dBm (tt_1v0_27c)
     - extracted
     - A
     - missed
   * - nf_high_stretch, noise figure, high gain, at tt
     - 4.5 dB max
     - 4.41 dB
     - 4.41 dB (tt_1v0_27c)
     - extracted
     - A
     - met
   * - **Project rows**
     -
     -
     -
     -
     -
     -
   * - body_bias, vpw against vss, both modes
     - 0.15 to 0.30 V
     - 0.258 V
     - 0.273 V (ss_0v9_0c), lowest 0.241 V (ff_1v1_70c)
     - extracted
     - A
     - met
   * - k_package_high, Rollett K in the package, high gain
     - 1 min
     - 1.64
     - 1.34 (ff_1v1_0c)
     - extracted
     - A
     - met
   * - delta_package_high, abs(delta) in the package, high gain
     - 1 max
     - 0.707
     - 0.735 (ff_1v1_0c)
     - extracted
     - A
     - met
   * - k_package_low, Rollett K in the package, low power
     - 1 min
     - 3.45
     - 3.43 (ff_1v1_70c)
     - extracted
     - A
     - met
   * - delta_package_low, abs(delta) in the package, low power
     - 1 max
     - 0.705
     - 0.731 (ff_1v1_0c)
     - extracted
     - A
     - met
   * - model_gain_high, the model's S21 at 1.6 GHz, high gain
     - 9 dB min
     - 22.23 dB
     - 17.86 dB (ss_0v9_70c)
     - model of the extracted core
     - A
     - met
   * - model_gain_low, the model's S21 at 1.6 GHz, low power
     - 6 dB min
     - 11.36 dB
     - 8.76 dB (ff_1v1_70c)
     - model of the extracted core
     - A
     - met
   * - gmid_in_table, M1, M2 and M3 in both modes whose gm/ID lies outside the table's range at
       their density
     - 0 max
     - 0
     - 0 (every corner)
     - extracted
     - A
     - met
   * - bias_ratio, worst I(RF) / (20 I(replica)) error, three stages, both modes, rfin open,
       on 50 ohm and shorted, at 0.9 and 1.1 V and 0 and 70 C
     - 10 % max
     - \-
     - 8.32 % (ff, 1.1 V, 70 C)
     - schematic
     - B
     - met
   * - body_bias, vpw against vss, both modes
     - 0.15 to 0.30 V
     - 0.259 V
     - 0.273 V (ss_0v9_0c), lowest 0.241 V (ff_1v1_70c)
     - schematic
     - B
     - met
   * - model_gain_high, the model's S21 at 1.6 GHz, high gain
     - 9 dB min
     - 23.91 dB
     - 19.53 dB (ss_0v9_70c)
     - model of the schematic
     - B
     - met
   * - model_gain_low, the model's S21 at 1.6 GHz, low power
     - 6 dB min
     - 13.24 dB
     - 10.70 dB (ff_1v1_70c)
     - model of the schematic
     - B
     - met

The bias ratio is judged on the schematic because the extraction holds capacitance only, so the
operating point is the schematic's. At the tt process corner the ratio error stays between 4.4
and 5.6 % over the four ends of the supply and temperature ranges (run B).

S-parameters and noise
~~~~~~~~~~~~~~~~~~~~~~

At tt_1v0_27c, high gain runs from 21.72 to 24.24 dB over the band and low power from 11.20 to
13.78 dB, a drop of 10.7 dB at 1.6 GHz. Both modes peak near 3.0 GHz, above the band, at 25.9 dB
in high gain (run A, extracted).

.. figure:: lna_s21_corners.png

   S21 in both modes at the five corners, extracted core, run A. The grey lines are the 9 dB
   (solid) and 6 dB (dashed) limits over the band.

.. figure:: lna_s11_corners.png

   S11 in both modes at the five corners, extracted core, run A. The grey line is the -7 dB limit.

The noise figure is worst at ss_0v9_70c, 5.41 dB at 2.22 GHz, which is within 0.1 dB of its
limit. At tt_1v0_27c it is highest at the low band edge, 4.41 dB at 0.8 GHz.

.. figure:: lna_noise_corners.png

   Noise figure in high gain against a 50 ohm source at 290 K, five corners, extracted core,
   run A.

Stability
~~~~~~~~~

K stays in the hundreds between ideal 50 ohm ports. Behind the package model it falls to 1.34 at
2.97 GHz at ff_1v1_0c in high gain, and abs(delta) is highest at 0.1 GHz. The plots draw the
coarse 10 MHz grid of each run. The row figures also take in the 1 MHz sweep around the lowest
K, so they can differ from the legends in the last digit.

.. figure:: lna_rollett_k.png

   Rollett K from 0.1 to 10 GHz, with and without the package, both modes, five corners,
   extracted core, run A. The legend gives the lowest K of each case.

.. figure:: lna_delta.png

   abs(delta) from 0.1 to 10 GHz, with and without the package, both modes, five corners,
   extracted core, run A. The legend gives the highest value of each case.

Mismatch
~~~~~~~~

Run C repeats the gain_mismatch row with 300 fixed-seed samples in place of 40. S21 at 1.6 GHz
in high gain ranged from 19.63 to 21.05 dB, with a mean of 20.53 dB and a sigma of 0.22 dB,
against the 8 dB limit of every sample. Its first 40 samples use the same seeds as the row in run
A and give the same figures.

.. figure:: lna_mismatch.png

   S21 at 1.6 GHz, high gain, ss_0v9_0c, 300 mismatch samples, extracted core, run C. The red
   ticks mark the 40 samples of the gain_mismatch row in run A.

Layout
~~~~~~

The core measures 373 by 282 um, and its area is 105,093 um2 (run D, in which DRC and LVS
passed). The inductors are outside it.

.. figure:: lna_core_layout.png

   lna_core as drawn at commit ad576b9, with its port labels.

Behavioural model
-----------------

The Verilog-A model ``model/lna.va`` stands in for the block in system simulation. It is a
cascade of the three stages with their small-signal devices, noise factors and a memoryless
transfer and drain knee each, the six inductors with Q = 10 at 1.6 GHz, and the core's resistors,
MIM caps and extracted wiring. One card a corner, fitted from the extracted core by the ``model``
bench, is kept in ``model/cards`` (generated by ``make model-records``). Design notes (section
"The Verilog-A model") describes the fit.

.. code-block:: none

   openvaf model/lna.va -o lna.osdi

   * .spiceinit
   osdi lna.osdi

   * deck
   .include model/cards/tt_1v0_27c.model
   nlna rfin rfout mode 0 lna_fit

.. list-table::
   :header-rows: 1

   * - port
     - description
   * - rfin
     - RF input, AC-coupled as in the block, so it sits at 0 V
   * - rfout
     - RF output, AC-coupled
   * - mode
     - high gain above ``vmode`` (half the corner's supply in each card), low power below
   * - vss
     - reference

The model covers S21, S11 and noise figure against frequency in both modes, and compression and
intermodulation, at the corner of its card. It holds no DC operating point, supply current, bias
or start-up behaviour, body current or package, and it does not follow supply or temperature
between cards. Its device values are quasi-static ones at the bias point, and its passives take
their values at 1.6 GHz.

Against the extracted LNA at 1.6 GHz in high gain, from the model bench of run A:

.. list-table::
   :header-rows: 1

   * - corner
     - S21 model (dB)
     - S21 extracted (dB)
     - difference (dB)
     - S11 model / extracted (dB)
     - NF model / extracted (dB)
   * - tt_1v0_27c
     - 22.23
     - 22.08
     - 0.15
     - -8.30 / -8.46
     - 4.01 / 4.11
   * - ss_0v9_0c
     - 20.76
     - 20.56
     - 0.19
     - -8.54 / -8.75
     - 3.89 / 4.02
   * - ss_0v9_70c
     - 17.86
     - 17.71
     - 0.15
     - -9.47 / -9.63
     - 4.95 / 5.11
   * - ff_1v1_0c
     - 23.43
     - 23.28
     - 0.15
     - -7.68 / -7.81
     - 3.43 / 3.51
   * - ff_1v1_70c
     - 20.67
     - 20.55
     - 0.12
     - -8.44 / -8.53
     - 4.33 / 4.43

Over the band the model stays within 0.5 dB of the extracted S21 at every corner and mode, and
reads the noise figure up to 0.28 dB low, near the top of the band at ss_0v9_70c (Model records,
``make model-records`` on commit 2a00875). Its IIP3 at 1.6 GHz in high gain at tt is -18.8 dBm,
1.7 dB above the transistor-level two-tone bench (-20.47 dBm, run A), so the model's linearity
records are optimistic by about that much.

.. figure:: model_band.png

   S21 in both modes and NF in high gain, model against extracted LNA, five corners,
   ``make model-records`` (model and extracted layout).

.. figure:: model_linearity.png

   Input P1dB and IIP3 against frequency in both modes, five corners, from the model fitted to
   the extracted core, ``make model-records``. Every figure is listed in Model records.

Unmet rows and missed aims
--------------------------

Every locked row is met at each of its corners. The IIP3 stretch row is missed, at -20.47 dBm
against -12 dBm (tt_1v0_27c, run A), and a stretch row gates nothing. The noise figure stretch row
is met, at 4.41 dB against 4.5 dB.

Beyond the specification, Design notes (section "Noise figure, match and gain") sets aims for
the last sizing round, and three attempts at each are recorded there. Run A gives these figures
against them:

.. list-table::
   :header-rows: 1

   * - aim
     - figure, run A
     - result
   * - NF 5.0 dB max at the worst corner
     - 5.41 dB (ss_0v9_70c)
     - missed
   * - S11 -8.5 dB max at the worst corner
     - -7.81 dB (ff_1v1_0c, high gain)
     - missed
   * - high gain 15 to 20 dB at tt
     - 21.72 to 24.24 dB
     - missed
   * - gain ripple 3 dB max at tt
     - 2.52 dB
     - met
   * - no out-of-band peak above the band's gain
     - 25.86 dB at 3.01 GHz, against 24.24 dB in the band (tt)
     - missed
   * - IIP3 -17 dBm min
     - -20.47 dBm (tt)
     - missed
   * - low power 10 dB min at tt
     - 11.20 dB
     - met

The noise figure's margin to the 5.5 dB limit was kept ahead of these aims, because extraction
adds capacitance at s1 and on the loads.

Two rows of the bias bank's own block testbench are missed at crossings of the corners that the
specification's ranges allow. Their figures come from ``make crossings`` on the schematic, as
recorded in Recorded sweeps (section "Crossings"), and were not run again for this datasheet.
Both rows stand on the pending list:

* bank_headroom: the i1 bias legs keep 42 to 46 mV of source-drain voltage at fs_0v9_0c,
  ss_0v9_0c and ss_0v9_0c_lowrc, against their 56 mV saturation voltage, so M1 runs below its
  design current there. The best of three recorded attempts leaves 42 mV at fs_0v9_0c.
* bank_startup: 0.3 us after the supply ramp the legs are 1.2 to 2.0 % from their final current
  at ss_0v9_0c, ss_0v9_70c, ss_1v1_0c and ff_1v1_0c_highrc, against 1 %. The best of three recorded
  attempts leaves 2.0 % at ss_0v9_0c.

Every row of the LNA itself is met at all eleven crossings in that record.

The plots are made by ``make datasheet-plots`` (``doc/datasheet_plots.py``) from the folders
that runs A and C leave in ``build/signoff``. The layout picture is made by ``make
doc/lna_core_layout.png``.
