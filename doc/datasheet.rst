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
own. A shared pad brings back the ground loop that made the first circuit oscillate in its package
(Design notes, section "Stability in the package"). The core joins vssin to vss through 300 ohm,
which damps the resonance of vssin's bond wire near 8 GHz, and vss2 to vss through 15 ohm, which
damps the tank that the two bond wires of vss2 and vss make with the supply decaps near 3 GHz
(Design notes, section "Gain plan and unequal ground bonds"). The output stage's replica node and
p-well are bypassed to vss2, the ground that its drive comes from.

In high gain an nfet switch inside the core shunts ``rfout`` to vss, after the output's DC block.
Its channel, about 30 ohm at tt, takes the gain that high gain does not need for its noise figure.
The load on ``rfout`` must therefore be AC-coupled: a load that sets a DC level at the pin sees a
path to vss in high gain.

The package range over which the block is signed off is:

.. list-table::
   :header-rows: 1

   * - connection
     - range
   * - each ground pad (vss, vssin, vss2), all three alike
     - 0.2, 0.5 or 1 nH
   * - each ground pad on a bond of its own, unequal
     - 0.2 or 1 nH on each of vssin, vss2 and vss in every combination, with the supply on 2 nH or
       from the regulator; in low power vss2 at 0.5 nH and vssin and vss at 0.2 or 1 nH
   * - rfin and rfout
     - 0.5 nH each
   * - supply on a bond wire from the board
     - 0.5, 1 or 2 nH
   * - supply from an on-chip regulator
     - 0.5 ohm and 200 pF, referred to the die's ground at the vss pad, which also reaches the
       board through 0.2 nH of the SoC's own ground pins

The nominal application package has 0.5 nH on each ground pad and RF port, with the supply from the
regulator or through 1 nH. Rollett K and abs(delta) are judged over the whole range, and the
binding rows (S21 and S11 in both modes, NF) at the nominal package as well as between ideal ports.
Over the whole range the lowest K is 1.48, near 3.0 GHz in high gain at ss_0v9_0c with 1 nH on
every ground pad and the supply on 2 nH (run E below), so the block is unconditionally stable at
every point of the range. K is 1.2 or more at every point, the margin that the gain plan aimed at
for bonds between the points, which were not run themselves. Unequal ground bonds
with the supply on 0.5 or 1 nH were not run (Design review, case H3). The package model holds no
mutual inductance between bond wires and no ESD structure at the pins; neither is signed off
(cases H4 and H5). The reference current is taken to come from the
SoC's own bias block on the same die. A test chip that brings ``ibias`` to a pad should return that
pad's capacitance to vss2 (Design review, case G1).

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
     - RF output into an AC-coupled 50 ohm load, DC-blocked on chip, shunted to vss by a switch in
       high gain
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
     - second stage, the first stage's load returns, the output stage's gate and well bypass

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
     - 20 uA nominal, 19 to 21 uA
   * - source and load
     - 50 ohm
   * - package
     - the range given above

The reference comes from the SoC's bias block, sunk into ``ibias`` from vdd. Every binding row
(S21 and S11 in both modes, NF at every corner, supply power at tt) holds with the reference at 19
and 21 uA as well as at 20 uA, and supply power in both modes and NF at ss_0v9_70c hold in 40
mismatch samples as well, power at 21 uA. The range of 18 to 22 uA was not run. The pin sits at
0.52 to 0.65 V with 22 uA, 0.64 V at ss_0v9_0c, so the SoC's source has about 0.26 V at a 0.9 V
supply (a reviewer's runs of the schematic, Design review, case B9).

The package figures are those of the testbenches' package model (``benches/package.spice``),
which the ``sp_pkg``, ``sp_reg``, ``noise_pkg`` and ``noise_reg`` rows simulate. Every row is
judged at the five corners below unless it names its own.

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

Every figure in the tables and plots below was made by one of these runs. Runs A, B, C and E
were made on the circuit of commit 611ee97. The model records were made on commit 49269d6, whose
circuit differs only in the bias loop's zero resistor (3 instead of 2.5 kohm), which carries no RF
signal.

.. list-table::
   :header-rows: 1

   * - run
     - command
     - view
     - verdict
   * - A
     - ``signoff run signoff/lna.toml``
     - extracted layout (Magic, capacitance, fingers merged) inside the lumped inductors, and the
       model fitted from it
     - SIGNOFF PASS
   * - B
     - ``signoff run signoff/lna_bias.toml``
     - schematic, and the model fitted from it
     - SIGNOFF PASS
   * - C
     - ``make mismatch`` (``signoff sim signoff/lna.toml gain_1g6 --corner ss_0v9_0c --samples
       300``)
     - extracted layout, fingers merged, inside the lumped inductors
     - not a sign-off
   * - E
     - ``signoff run signoff/lna_core.toml``
     - drawn layout (DRC, LVS, area) and Magic's own extraction, every finger a device, inside the
       lumped inductors and the package model
     - SIGNOFF PASS

The table holds every row of the specification, locked and stretch, and every project row. It is
generated by ``make datasheet-table`` (``doc/performance.py``) from the values that runs A, B and E
leave in ``build/signoff``. The typical column is tt_1v0_27c (for a row over the package range or
the supply and temperature ends, its worst at tt), and a dash marks a row that is taken at other
corners only. The worst column gives the worst figure over the row's corners, with its corner and,
for a package row, the bond wires of that point: ``lgnd`` on every ground pad, ``lvssin``,
``lvss2`` and ``lvss`` on each pad alone, ``lvdd`` on the supply. Gains are S21, band figures are
the worst over 0.8 to 2.5 GHz, and stability figures the worst over 0.1 to 10 GHz.

.. include:: performance.rst

The bias ratio is judged on the schematic because the extraction holds capacitance only, so the
operating point is the schematic's. At the tt process corner the ratio error stays between 5.3
and 7.6 % over the four ends of the supply and temperature ranges (run B).

S-parameters and noise
~~~~~~~~~~~~~~~~~~~~~~

At tt_1v0_27c, high gain runs from 14.93 to 18.32 dB over the band and low power from 10.85 to
13.94 dB, a drop of 4.14 dB at 1.6 GHz (run A, merged extraction). High gain spends the gain that
its noise figure does not need in the output switch, after the second stage (Design notes, section
"Gain plan and unequal ground bonds"). Between ideal ports neither mode peaks out of band: the
highest S21 outside 0.8 to 2.5 GHz stays 0.55 dB (high gain) and 0.84 dB (low power) under the
highest inside it, both at ss_0v9_0c (run E). In the package it does peak near 3 GHz: by up to
1.84 dB in the nominal package (high gain, ss_0v9_0c, 1 nH supply) and by up to 4.95 dB with
vssin's and vss2's bonds at 1 nH (high gain, ss_0v9_0c, regulator, run E). No row limits that
figure (Design review, case P6); K stays 1.48 or more at those points.

.. figure:: lna_s21_corners.png

   S21 in both modes at the five corners, extracted core (fingers merged), run A. The grey lines
   are the 9 dB (solid) and 6 dB (dashed) limits over the band.

.. figure:: lna_s11_corners.png

   S11 in both modes at the five corners, extracted core (fingers merged), run A. The grey line is
   the -7 dB limit.

The noise figure is worst at ss_0v9_70c, 5.37 dB at 2.16 GHz on the merged extraction (run A) and
5.30 dB at 2.15 GHz per finger (run E), within 0.2 dB of its limit. With the reference at 19 uA it
reads 5.44 dB there, and the worst of 40 mismatch samples 5.48 dB (run A). At tt_1v0_27c it is
highest at the low band edge, 4.44 dB at 0.8 GHz. In the nominal package NF is 5.26 dB at worst
(ss_0v9_70c, run E).

S11 at the package pin, worst over the band and the five corners, against the bond wire on every
ground pad and the supply's connection (run E, Magic's own extraction, RF ports on 0.5 nH). The
specification's limit is -7 dB; its rows judge the 0.5 nH column with the 1 nH bond and the
regulator.

.. include:: s11_package.rst

S22 is not a row of the specification. Its highest value over the band at each corner, between
ideal ports (run A, merged extraction) and in the nominal package (run E, per finger), is below.
In high gain the switch sets the output match, and S22 is highest at the low end of the band.

.. include:: s22.rst

.. figure:: lna_noise_corners.png

   Noise figure in high gain against a 50 ohm source at 290 K, five corners, extracted core
   (fingers merged), run A.

Stability
~~~~~~~~~

Between ideal 50 ohm ports K stays above 1000 (run E). In the nominal package with the supply on
1 nH it falls to 2.85 at 10 GHz at ss_0v9_70c in high gain. Over the whole package range, unequal
ground bonds included, it is 1.48 or more in high gain (ss_0v9_0c, 1 nH on every ground pad,
supply on 2 nH, near 3.0 GHz), 2.17 or more behind the regulator and 1.75 or more in low power. A
1 mA kick of 100 ps into rfin at that lowest point dies away, from 107.8 mV pp at rfout in the
20 ns after the kick to 6.3 nV pp 150 ns later (``signoff sim signoff/lna.toml kick --corner
ss_0v9_0c`` on the circuit of commit 611ee97, merged extraction). abs(delta) is 0.74 at most in
every case. The plots draw the coarse 10 MHz grid of each run. The row figures also take in the
1 MHz sweep around the lowest K, so they can differ from the legends in the last digit.

.. figure:: lna_rollett_k.png

   Rollett K from 0.1 to 10 GHz between ideal ports and in the nominal package (supply on 1 nH),
   both modes, five corners, Magic's own extraction, run E. The legend gives the lowest K of each
   case.

.. figure:: lna_delta.png

   abs(delta) from 0.1 to 10 GHz between ideal ports and in the nominal package, both modes, five
   corners, Magic's own extraction, run E. The legend gives the highest value of each case.

Mismatch
~~~~~~~~

Run C repeats the gain_mismatch row with 300 fixed-seed samples in place of 40. S21 at 1.6 GHz
in high gain ranged from 15.73 to 17.53 dB, with a mean of 16.60 dB and a sigma of 0.29 dB,
against the 8 dB limit of every sample. Its first 40 samples use the same seeds as the row in run
A, and their lowest, 15.90 dB, is the row's figure there.

In 40 samples at tt with the reference at 21 uA, supply power reaches 8.01 mW in high gain and
4.95 mW in low power, and at ss_0v9_70c the noise figure reaches 5.48 dB (run A). In 40 samples
of the schematic the bias ratio reaches 16.2 % at ss with 1.1 V and 0 C, over its 10 % (run B,
pending).

.. figure:: lna_mismatch.png

   S21 at 1.6 GHz, high gain, ss_0v9_0c, 300 mismatch samples, extracted core, run C. The red
   ticks mark the 40 samples of the gain_mismatch row in run A.

Supply and well bias
~~~~~~~~~~~~~~~~~~~~

Below the specification's 0.9 V the well bias keeps the gain up for longer. At ss process both
gain limits hold down to 0.825 V with the wells biased and down to 0.850 V with them at 0 V, at
0 and 70 C (``make fbb-sweep``, extracted core, fingers merged, circuit of commit 611ee97). Below
that the bias legs starve, and at 0 C low power loses its gain first. Recorded sweeps (section
"Supply sweep with and without well bias") has the table.

.. figure:: lna_fbb_sweep.png

   Lowest S21 over the band against supply at ss, both modes, 0 and 70 C, with the p-wells fed
   from the generator and held at 0 V, ``make fbb-sweep``.

Layout
~~~~~~

The core measures 373 by 282 um, and its area is 105,093 um2 (run E, in which DRC in Magic and
KLayout and LVS passed). The inductors are outside it.

.. figure:: lna_core_layout.png

   lna_core as drawn from the cells of commit 611ee97, the circuit of the runs above, with its
   port labels (``layout/plot.py``).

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

Against the extracted LNA (fingers merged) at 1.6 GHz, from the model bench of run A
(``make datasheet-table``):

.. include:: model_compare.rst

Over the band the model stays within 0.47 dB of the extracted S21 at every corner and mode, and
reads the highest noise figure up to 0.23 dB low, at ss_0v9_70c (Model records, ``make
model-records`` on commit 49269d6). Its IIP3 at 1.6 GHz in high gain at tt is -18.8 dBm, 2.2 dB
above the transistor-level two-tone bench (-21.05 dBm, run A). Its input P1dB reads higher than
the transistor-level LNA's, by more than this, so the P1dB records overstate the block's
compression point and are the model's own. The model holds the high-gain switch as a linear
conductance.

.. figure:: model_band.png

   S21 in both modes and NF in high gain, model against extracted LNA, five corners,
   ``make model-records`` (model and extracted layout).

.. figure:: model_linearity.png

   Input P1dB and IIP3 against frequency in both modes, five corners, from the model fitted to
   the extracted core, ``make model-records``. The P1dB is the model's own and reads above the
   transistor-level LNA's. Every figure is listed in Model records.

Unmet rows and missed aims
--------------------------

Every locked row is met at each of its corners, on both extractions, and every project row of
runs A and E is met. Two project rows of run B are missed and stand on the pending list:

* ``headroom_bias_high``: the i1 bias legs run under their VDSAT in high gain at ss_0v9_0c and
  ss_0v9_70c, by 1.6 to 7.8 mV (20 and 21 uA), because M1's gate sits at V(s1) plus M1's VGS, about
  0.85 V. There M1 gets about 13 % less current than at tt, and its current follows the supply. The
  best of three recorded attempts that kept S11 is the circuit as built.
* ``bias_ratio_mismatch``: in 40 mismatch samples the ratio of an RF device's current to 20 times
  its replica's reaches 16.2 % (ss at 1.1 V and 0 C), against 10 %. The replicas would need about
  five times their area, and the low-power limit of 5 mW does not allow the current.

The IIP3 stretch row is missed, at -21.05 dBm against -12 dBm (tt_1v0_27c, run A), and a stretch
row gates nothing. The noise figure stretch row is met, at 4.44 dB against 4.5 dB. High gain draws
7.28 mW and low power 4.44 mW at tt (run A).

Design notes also sets aims beyond the specification, each with its recorded attempts. Runs A and
E, and ``make fbb-sweep``, give these figures against them:

.. list-table::
   :header-rows: 1

   * - aim
     - figure
     - result
   * - NF 5.2 dB max at the worst corner, and no higher than 5.41 dB merged and 5.34 dB per
       finger, the figures before the gain plan
     - 5.37 dB merged (run A), 5.30 dB per finger (run E), ss_0v9_70c
     - 5.2 dB missed, no rise past the ceilings
   * - S11 -8.5 dB max at the worst corner
     - -7.86 dB (ff_1v1_0c, high gain, run A)
     - missed
   * - high gain at most 20 dB over the band at tt (a project row), and its lowest point 15 dB
     - 14.93 to 18.32 dB merged (run A), 18.37 dB at most per finger (run E)
     - 20 dB met, 15 dB missed by 0.07 dB
   * - gain ripple 3 dB max at tt
     - 3.39 dB in high gain, 3.09 dB in low power (run A)
     - missed
   * - IIP3 -15 dBm min at 1.6 GHz
     - -21.05 dBm (tt, run A)
     - missed
   * - low power 10 dB min at tt
     - 10.85 dB (run A)
     - met
   * - low power 7.5 dB min at its worst corner
     - 8.32 dB merged (ff_1v1_70c, run A), 8.41 dB per finger (ss_0v9_70c, run E)
     - met
   * - K 1.2 min at every point of every package row
     - 1.48 (ss_0v9_0c, high gain, 1 nH grounds, 2 nH supply, run E)
     - met
   * - every binding row held with the reference from 18 to 22 uA
     - not run; the rows hold 19 to 21 uA
     - not shown
   * - both gain limits met down to 0.80 V at ss with the wells biased, 50 mV below the wells at
       0 V
     - 0.825 V biased, 0.850 V at 0 V, at 0 and 70 C (``make fbb-sweep``)
     - missed

The noise figure's margin to the 5.5 dB limit was kept ahead of these aims.

Two rows of the bias bank's own block testbench are missed at crossings of the corners that the
specification's ranges allow. Their figures come from ``make crossings`` on the schematic, as
recorded in Recorded sweeps (section "Crossings"), run on the circuit of commit 611ee97. Both rows
stand on the pending list:

* bank_headroom: the i1 bias legs keep 43 to 46 mV of source-drain voltage at fs_0v9_0c,
  ss_0v9_0c and ss_0v9_0c_lowrc, against their 56 mV saturation voltage, so M1 runs below its
  design current there.
* bank_startup: 0.3 us after the supply ramp the legs are 1.06 % (ff_1v1_0c_highrc) and 1.11 %
  (ss_1v1_0c) from their final current, against 1 %.

Every row of the LNA itself is met at all eleven crossings in that record.

The plots are made by ``make datasheet-plots`` (``doc/datasheet_plots.py``) from the folders
that runs A, C and E leave in ``build/signoff``. The layout picture is made by ``make
doc/lna_core_layout.png``.
