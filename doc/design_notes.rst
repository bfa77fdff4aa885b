Design notes
============

These notes relate the RF devices' sizes to the gm/ID tables and keep each design attempt that
failed, with its cause and the fix that followed. Unless a note says otherwise, the figures come
from plain ngspice runs of the schematic with the kit's combined models, made while sizing, and not
from the sign-off run.

Sizing from the gm/ID tables
----------------------------

The RF devices are tied to the gm/ID tables of ``rfmeas.gmid`` by their current density, ID/W.
At one density, VDS and VBS, a table gives gm/ID, fT = gm / (2 pi cgg) and VGS of an nfet_01v8
finger, and a stage's current then fixes the width. The plots below are drawn by ``make gmid-plots``
(``doc/gmid_plots.py``) from two nfet_01v8 tables at tt_1v0_27c, one swept with 5 um fingers
(``build/gmid``) for M2 and M3 and one with 12 um fingers (``build/gmid/w12``) for M1. Each table is
a sweep of the kit's device model (one finger with its junction areas), so the figures in this
section are schematic-level and not those of the extracted layout.

.. figure:: gmid_m1.png

   M1 at VDS = 0.625 V and L = 0.165 um, from the 12 um finger nfet_01v8 table at tt_1v0_27c
   (``make gmid-plots``, device model, not the extracted layout)

.. figure:: gmid_cs.png

   M2 and M3 at VDS = 0.30 V and L = 0.18 um, from the 5 um finger nfet_01v8 table at tt_1v0_27c
   (``make gmid-plots``, device model, not the extracted layout)

Each plot has curves at VBS = 0, 0.15 and 0.30 V, at one VDS and at the devices' drawn length. M1's
plot is at VDS = 0.625 V and L = 0.165 um, and the plot of M2 and M3 is at 0.30 V and L = 0.18 um.
These are the drain voltages of an ngspice operating point (.op) of the lna schematic at tt_1v0_27c
in both modes. M1 sits at 0.61 V in high gain and 0.66 V in low power, and the bottom devices under
the low-threshold cascodes at 0.28 to 0.36 V. Each marker is at its device's own density, VDS and
VBS from that run. M2 and M3 have their sources on ground, so their VBS is vpw (0.258 V), while M1's
body is only 0.16 to 0.17 V above its source, because the source rides on the drop across Ls.

M1 is read from the 0.165 um row of the 12 um table, with no interpolation in L. The kit's nfet_01v8
model is binned by length and width, and M1 falls in other bins than M2 and M3. Its length lies
inside the 0.15 to 0.18 um bin, where the model's figures are not linear in L, so a linear
interpolation between the 0.15 and 0.18 um rows can be several percent off. At tt_1v0_27c it put
M1's gm/ID within 1.2 % of the 0.165 um row, but at ff_1v1_0c it read 5 % high on the 5 um table and
10 % high on the 12 um table. M1's 12 um fingers sit in the 7 to 100 um width bin, while the 5 and
6 um fingers of M2 and M3 share the 5 to 7 um bin. At M1's bias the 12 um table gives 5 % less gm/ID,
4 to 5 % less fT and about 17 mV less VGS than the 5 um table. ``make tables`` builds both tables at
every corner.

A length between two rows is still interpolated linearly in L, each row taken at the same density,
VDS and VBS (``Table.at_density``). pytest holds this interpolation against a direct sweep at
0.16 um, within 1.5 % in fT and 2 % in gm/ID at tt_1v0_27c.

The script prints the operating points below. The currents are those of the cell comments at tt,
VDS and VBS come from the .op, and VGS, gm/ID and fT are read from the tables at tt_1v0_27c.

.. list-table::
   :header-rows: 1

   * - device
     - mode
     - W x L (um)
     - table finger (um)
     - ID (mA)
     - ID/W (uA/um)
     - VDS (V)
     - VBS (V)
     - VGS (V)
     - gm/ID (1/V)
     - fT (GHz)
   * - M1
     - high gain
     - 240 x 0.165
     - 12
     - 2.6
     - 10.8
     - 0.61
     - 0.16
     - 0.740
     - 13.1
     - 17.2
   * - M1
     - low power
     - 240 x 0.165
     - 12
     - 2.2
     - 9.2
     - 0.66
     - 0.17
     - 0.723
     - 13.8
     - 15.4
   * - M2
     - high gain
     - 200 x 0.18
     - 5
     - 1.65
     - 8.3
     - 0.32
     - 0.26
     - 0.727
     - 14.7
     - 13.5
   * - M2
     - low power
     - 200 x 0.18
     - 5
     - 0.8
     - 4.0
     - 0.36
     - 0.26
     - 0.680
     - 17.3
     - 7.9
   * - M3
     - high gain
     - 240 x 0.18
     - 5
     - 3.5
     - 14.6
     - 0.28
     - 0.26
     - 0.772
     - 11.9
     - 19.0
   * - M3
     - low power
     - 240 x 0.18
     - 5
     - 1.4
     - 5.8
     - 0.35
     - 0.26
     - 0.703
     - 16.1
     - 10.6

To read M1 in high gain off its plot, divide 2.6 mA by 240 um to get 10.8 uA/um. The table gives
gm/ID = 13.1 /V there, so gm is 34.1 mS, and gmb adds 8.0 mS. The sum, 42 mS, is close to
2 / (50 ohm) = 40 mS, which is what M1's cell comment asks of it. In low power 2.2 mA gives 30.4 and
7.2 mS, 38 mS in all. The cascoded stages read the same way. M2 and M3 run less than half their
high-gain current in low power, but gm/ID rises as the density falls (14.7 to 17.3 /V for M2, 11.9
to 16.1 /V for M3), so gm falls less than the current (24.2 to 13.8 mS and 41.6 to 22.5 mS).

At a fixed density the three VBS curves nearly coincide. From VBS = 0 to each device's own VBS,
gm/ID falls by 0.5 to 2.9 % and fT by 1.0 to 4.2 % (the most is M2 in low power, 17.81 to 17.29 /V
and 8.3 to 7.9 GHz). What moves is VGS. At the same density it is 59 to 61 mV lower for M2 and M3 at
0.258 V, and 35 to 38 mV lower for M1. The density sets the inversion level, and with it gm/ID and
fT, while the body bias only shifts the gate voltage that reaches it. That gate voltage is what
each replica diode and the pfet leg above it must fit under 0.9 V, so forward body bias buys
headroom and not transconductance.

Every RF device sits between 4 and 15 uA/um, in moderate inversion. The script also prints each
device at 1, 3, 10 and 25 uA/um at its high-gain bias, which shows the trade on either side:

.. list-table::
   :header-rows: 1

   * - ID/W (uA/um)
     - 1
     - 3
     - 10
     - 25
   * - M1: VGS (V), gm/ID (1/V), fT (GHz)
     - 0.599, 20.3, 2.7
     - 0.657, 17.6, 6.7
     - 0.734, 13.4, 16.3
     - 0.815, 9.4, 27.4
   * - M2: VGS (V), gm/ID (1/V), fT (GHz)
     - 0.607, 19.9, 2.4
     - 0.665, 18.0, 6.2
     - 0.740, 13.8, 15.4
     - 0.820, 9.2, 25.0

At 1 uA/um gm/ID is close to 20 /V, but fT is only 2.4 to 2.7 GHz, about the 2.5 GHz band edge,
and the gate capacitance for a given current is about nine times that at 10 uA/um. At 25 uA/um fT
is ample, but gm/ID has fallen to about 9 /V and VGS is about 80 mV higher than at 10 uA/um, which
the replicas and pfet legs cannot spare at 0.9 V (the next section starts from M1 at 25 uA/um).
Within the window, the sparsest point is M2 in low power, 4.0 uA/um with fT = 7.9 GHz, about three
times the band edge. The densest is M3 in high gain, 14.6 uA/um, whose cell comment sets its
current for linearity into 50 ohm.

Three things limit these figures:

* M3's fingers are 6 um and are read from the 5 um table, which is in the same width bin. A 6 um
  table (``python -m rfmeas.gmid build --device nfet_01v8 --corner tt_1v0_27c --w 6``) moves M3's
  gm/ID and fT by less than 1 % and its VGS by about 1 mV.
* The currents are those of the cell comments. The same .op gives 2.63 and 2.33 mA for M1, 1.65
  and 0.82 mA for M2, and 3.51 and 1.27 mA for M3, so M1 and M3 in low power are 6 % over and 9 %
  under their comments.
* Every figure here is at tt_1v0_27c. The tables of the other four corners are built by
  ``make tables`` and read the same way.

``rfmeas.gmid.gmid_within_table`` checks a gm/ID measured in a testbench against the tables. It
takes the span of table gm/ID at the measured density over VDS and VBS within 50 mV of the bias,
widens it by 5 %, and raises ``GmidError`` when the point lies off the table's axes. The fit bench
checks each device against the table nearest its finger width, so M1 against the 12 um table and
M2 and M3 against the 5 um table.

Stage current density and headroom
----------------------------------

The first M1 was 20 x 4 um at 2 mA, 25 uA/um. Its replica's gate sat at 0.85 V at tt_1v0_27c and
0.88 V at ss_0v9_0c, which leaves a pfet leg 20 mV at 0.9 V, and M1 neared triode at ss_0v9_70c
(RF to replica ratio 0.82). The cause is the kit's nfet_01v8 threshold, 0.71 V at L = 0.15 um and
W = 5 um with no body bias, falling about 75 mV with 0.3 V of forward body bias. The fix was a wider
M1 at a lower current density (now 20 x 10 um at 13 uA/um), and every stage at 9 to 13 uA/um.

Replica ratio against DIBL
--------------------------

With L = 0.15 um and the RF drains at vdd through their inductors, the ratio I(RF) / (20 I(replica))
came out 1.13 at tt and 1.28 to 1.62 at ff_1v1_0c, because the diode replica sits at VDS = VGS.
We moved every RF device to L = 0.18 um, where DIBL is about half, and put a res_high_po resistor
in series with each load inductor so that the DC drop brings each RF drain down towards its
replica's VGS. The resistors also lower the Q of the loads, which flattens the band.

Bias ratio in low-power mode
----------------------------

The drain resistors drop less in low-power mode, where the stage currents are about half, so the
ratio rises there. Three attempts are recorded, each from ``signoff sim signoff/lna.toml bias_ratio``:

#. R2 = 108 ohm, R3 = 40 ohm: 10.0 % at tt_1v0_27c, in low-power mode (M3).
#. R2 = 150 ohm, R3 = 80 ohm: 8.0 % at tt_1v0_27c, but 13.9 % at ff_1v1_0c in low-power mode (M2),
   while high gain at ss_0v9_0c already reads 0.960 (M1). A larger drop pulls the slow corner into
   triode, so no single resistor serves both modes and both supplies.
#. M2 and M3 at L = 0.25 um: 10.7 % at ff_1v1_0c, but NF at ss_0v9_70c rose from 5.33 to 5.61 dB,
   over the specification's 5.5 dB, so this was not kept.

The second attempt stood until the supply crossings showed the same failure at every 1.1 V corner,
slow silicon included. The section "Bias ratio over supply" below records the fix.

Pfet mirror bank
----------------

The kit's pfet_01v8 has a threshold of 0.89 to 1.04 V at L = 0.5 um. A pfet diode mirror cannot
fit below a 0.8 V replica at 0.9 V, and at L >= 0.35 um even a full 0.9 V of VSG gives only
0.03 uA/um at ss_0v9_0c. A first bank with a plain pfet diode at L = 0.18 um gave i1 = 72 uA instead of
100 uA at ss_0v9_0c and 24 % too much at ff_1v1_70c, from DIBL. The bank now runs its legs at L = 0.18 um in weak
inversion (0.1 uA/um) and sets their gate line with a loop that holds the reference leg at the
replicas' voltage, so every leg sees about the VSD of the reference.

Noise figure at the low band edge
---------------------------------

With R1 = 110 ohm and L1 = 20 nH the common-gate load was mostly resistive at 0.8 GHz, and NF there
was 6.1 to 6.2 dB at tt_1v0_27c. The 4 Rs / RL term of the common-gate stage was the cause. L1 went
to 35 nH with 40 ohm in series, and 0.25 pF on the drain centres the resonance near 1.1 GHz. M1's
current went to 2.6 mA so that gm + gmb is about 2 / (50 ohm), which halves M1's own share of the
noise. NF is now 4.38 dB at tt_1v0_27c and 5.33 dB at ss_0v9_70c in the sign-off run.

M1 at L = 0.15 um (20 x 8 um) was also tried. It lowered NF at ss_0v9_70c to 5.15 dB, but S11 at ff_1v1_0c was
-6.5 dB, M1's ratio reached 1.08 to 1.12 at ff_1v1_0c, and with the same passives K fell to -1.5
near 3.65 GHz at ff_1v1_0c, so M1 stayed at L = 0.18 um.

Stability of the second stage
-----------------------------

The passives first chosen for low noise left K between -2 and 0.25 near 3.6 to 3.8 GHz at
ff_1v1_0c, with abs(S11) up to 1.16 there. With L2 = 9 nH and R2 alone, M2's load is inductive
near 3.6 GHz, where Cgd gives M2's gate a negative resistance, and Lg in series with Cgs2 resonates
close by. A 60 ohm resistor in series with M2's gate cured it but cost 0.2 to 0.3 dB of NF at
2.5 GHz, and a 20 ohm one made K worse. A cap of 0.3 pF from M2's drain to vss keeps the load
capacitive above 3 GHz, and K is now 13.5 or more at every corner.

A cap from M1's replica node to s1, meant to keep the replica's noise local, made K negative and
was dropped.

Stability in the package
------------------------

The first circuit was stable between ideal 50 ohm ports, but not behind bond wires. With 1 nH in
series with vdd, 0.5 nH in the ground and 0.5 nH in each RF port (``benches/package.spice``), K
was -0.13 at 0.94 GHz at tt_1v0_27c, and the ``kick`` bench found it oscillating before any kick,
with 566 mV pp at rfout. One vss carried M1's gate bypass, the M2 and M3 sources and every MIM
bottom plate, and all three loads returned to one vdd with 10 pF of decoupling, which resonates
with 1 nH near 1.6 GHz. The attempts below were made with the high-gain package bench of the
time at tt_1v0_27c and ff_1v1_0c on the schematic, with the cascoded stages of the next section in
place.

#. The input stage on a ground pad of its own (vssin): K -3.6 at 0.82 GHz. The ground loop was
   gone from the input, but M3's current now modulated vdd through its bond wire, and vdd reached
   M1's load.
#. Each load inductor on a filtered supply of its own (vd1 and vd2, 55 ohm and 10 pF, later vd3
   too), and the second stage on a third pad (vss2): K 0.02 at 1.8 GHz (tt) and -0.71 at 2.1 GHz
   (ff_1v1_0c), then 0.60 and 0.48 near 3.2 GHz once vd3 was filtered too. Shorting one bond wire
   at a time showed the output stage's ground as the worst remaining path, and the out-of-band
   gain near 3 GHz as what it fed.
#. After the gain was reworked (below), K was 0.09 at 2.3 GHz at ff_1v1_0c, and shorting the
   vssin bond wire alone lifted it to 1.47. The d1 shunt cap and the vd1 decoupling still returned
   to vssin, so the first stage's load current ran through the input bond wire, which also holds
   M1's gate. Returning both to vss2, where M2's input is referred, gave K of 2.6 at ff_1v1_0c and
   4.3 at tt_1v0_27c.

The kept circuit has three ground pads (vssin for the input loop alone, vss2 for the second stage
and the first stage's load returns, vss for the output stage, the bias and the substrate) and an
RC filter from vdd to each load inductor (vd1, vd2, vd3). The filters are small (30 ohm with 3 pF
for vd1), so below a few GHz most of each stage's RF current still returns through the vdd bond
wire. It is their damping, with the separate grounds, that keeps K above 1.
That circuit held K above 1 at every corner in one package (1 nH supply, 0.5 nH on each ground
pad and RF port). The section "Stability over the package range" below takes it over a range of
packages, where it did not hold.

Bias ratio over supply
----------------------

The drain resistors of the first circuit made each RF drain sit a fixed I R below vdd, so the
ratio failed at every 1.1 V crossing (13.9 % at ff_1v1_0c in low power). The attempts:

#. A cascode on each stage, regular nfet_01v8 with its gate at vdd, and a matching cascode over
   each replica: the ratio stayed within 2.3 % at the five corners, but at ss_0v9_70c the bottom
   devices sat at VDS of 0.07 to 0.12 V, in triode. High gain fell to 13 dB and NF rose to 7.1 dB.
#. Low-threshold cascodes (nfet_01v8_lvt, L = 0.15 um): the bottom devices got 0.15 to 0.2 V and
   high gain was back to 19.9 dB at ss_0v9_70c, but NF there was 6.07 dB. M1's cascode alone gave
   13 % of the output noise at 2.5 GHz through the capacitance of the node between the two.
#. M2 and M3 keep their low-threshold cascodes. M1 is not cascoded and runs nearly the same
   current in both modes (2.6 and 2.1 mA at tt), and its replica's drain sits a resistor drop
   (the replica's own current in 0.6 um of res_high_po) below its gate, which centres the ratio
   between 0.9 and 1.1 V. M1 at L = 0.25 um without that resistor was tried too, and met the ratio
   but gave 6.1 dB of NF.

The third attempt is kept. ``signoff run signoff/lna_bias.toml`` holds the row at 0.9 and 1.1 V,
0 and 70 C, at each process corner, and reads 8.3 % at worst (ff at 1.1 V and 70 C, M1 in
low-power mode).

Noise figure, match and gain
----------------------------

The aims for this round were NF 5.0 dB or less and S11 -8.5 dB or less at the worst corner, high
gain 15 to 20 dB at tt with at most 3 dB of ripple and no out-of-band peak above the band, low power
10 dB or more at tt, and IIP3 -17 dBm or better. The sizes were searched with ``signoff sim`` runs of
the schematic at tt_1v0_27c, ss_0v9_70c and ff_1v1_0c. What we found:

* M1's current trades NF at ss_0v9_70c against S11 at ff_1v1_0c. At 100, 115 and 140 uA of replica
  current NF was 6.0, 5.87 and 5.73 dB and S11 -9.4, -8.7 and -7.8 dB (first passives). A wider
  M1 (20 x 15 um) or L = 0.15 um moved along the same line. The gm spread between the cold fast
  corner and the hot slow one is what sets it, because the bias current is fixed.
* The largest gain in NF came from the interstage. Lg of 15 to 16.5 nH puts its series resonance
  with M2's gate near 2.5 GHz, where d1's own load has rolled off, and lifts M2's gate there. NF at
  ss_0v9_70c fell from 6.02 to 5.46 dB, with S11 unchanged.
* IIP3 stayed at -24 to -27 dBm whatever M2's or M3's current was. Probing each node with two
  -35 dBm tones showed why: the Lb series resonance lifted 10 mV at M2's drain to 112 mV at M3's
  gate, with IM3 at -40 dBc there and -17.5 dBc at the output. A 300 ohm gate feed for M3 in place
  of 20 kOhm damps that resonance. IIP3 went to -20.0 dBm at 22.2 dB of gain, and 160 ohm reached
  -17.7 dBm but cost 0.1 dB of NF.
* De-Q'ing M2's gate (1 kOhm) or loading M2's drain more (0.8 pF) pulled the peak near 3 GHz
  below the band's gain, but raised NF at ss_0v9_70c to 5.8 and 6.0 dB.

What stood before the core was drawn (``signoff run signoff/lna.toml`` on the schematic): NF 5.34 dB at ss_0v9_70c, S11 -8.45 dB
at ff_1v1_0c, high gain 22.1 to 25.3 dB over the band at tt (3.2 dB of ripple), low power 12.3 dB
or more at tt, IIP3 -20.6 dBm. Three attempts at each aim are above, and these remain missed: NF
5.0 dB, S11 -8.5 dB, high gain at most 20 dB and 3 dB of ripple at tt, the out-of-band peak
(27.8 dB at 3.17 GHz at tt) and IIP3 -17 dBm. Low power at 10 dB or more at tt is met. We kept the noise figure's margin to the specification's 5.5 dB ahead of them, because
extraction adds capacitance at s1 and on the loads. The section below has the sizes that changed
once the core was extracted.

The drawn core
--------------

The first extraction of the drawn core (Magic's netlist, every finger a device of its own) failed
three ways in ``signoff run signoff/lna.toml``:

* ``startup`` did not finish in its 5 minutes and ``iip3`` took 15. Magic writes 1363 transistors,
  1051 of them bias-bank fingers. ``layout/merge_fingers.py`` now joins the parallel fingers of each
  device into one instance with ``nf``, the way the schematic writes it, and keeps every extracted
  capacitor. That leaves 78 transistors, and ``startup`` runs in 44 s. The AC figures barely move
  (NF at ss_0v9_70c 5.62 dB merged against 5.59 dB per finger, the same K failure below). One does:
  with every finger apart, abs(S22) in low power reached 1.007 at 10 GHz at ss_0v9_0c and
  ss_0v9_70c, and K went negative there, while the merged netlist gives K of 670 or more. Both
  sign-off configurations are set to the merged netlist (``extracted``).
* K with the package was negative near 10 GHz at every corner (-0.08 to -0.50). The MIM bottom
  plates of the vssin and vss2 caps lie over the substrate, which is vss, and couple the three
  grounds by 0.19 pF (vss2) and 54 fF (vssin). Shorting any one of the vdd, vss, vssin or vss2
  bond wires cured it, and a damping resistor of 3 or 10 ohm in series with the vdd decoupling did
  not. res_high_po ties from vssin and from vss2 to vss (xrj1, xrj2) damp the grounds' resonance.
  At 10 ohm K was 1.06 at worst, at 20 ohm 1.57 (extracted, ff_1v1_0c, near 3.2 GHz). 20 ohm then
  left the schematic, which lacks the coupling, at K 0.54 near 2 GHz at ff_1v1_0c, because the tie
  couples the grounds that the separate pads keep apart. 40 ohm holds both: K 1.19 on the
  schematic and 1.36 extracted at ff_1v1_0c (1.34 once the finger merge put each mirrored
  finger's junctions on the right nets).
* NF at ss_0v9_70c was 5.62 dB, now at 2.07 GHz. The 146 fF that the layout adds on dm1 pulled the
  d1 tank and the Lg resonance down. The d1 cap went from 0.25 to 0.16 pF (5.52 dB), and M1 from
  20 x 9 to 20 x 12 um (5.40 dB, with S11 at ff_1v1_0c at -7.8 dB). The wider M1 then put the
  bias ratio at 10.2 %, so M1's mode step went from 30 to 20 uA and its replica's drain resistor
  to its shortest drawable length, which gave 8.3 %.

Stability over the package range
--------------------------------

The package rows now cover a range instead of one package. Each of the three ground pads sits
behind 0.2, 0.5 or 1 nH, the RF ports behind 0.5 nH, and the supply comes either through a bond
wire of 0.5, 1 or 2 nH from the board or from an on-chip regulator (0.5 ohm and 200 pF referred to
the die's ground at the vss pad, which also reaches the board through 0.2 nH of the SoC's own
ground pins). ``benches/package.spice`` holds both supplies, and ``sp_pkg``, ``sp_reg``,
``noise_pkg`` and ``noise_reg`` take the bond wires and the mode as deck parameters. The rows run
in ``signoff/lna_core.toml`` on Magic's own netlist, every finger a device of its own.

The core as it stood (40 ohm ties from vssin and vss2 to vss) was stable with 0.2 and 0.5 nH
grounds, but with 1 nH on each ground pad K fell to 0.45 at 2.18 GHz (ff_1v1_0c, high gain,
2 nH supply), and S11 at the package pin was -5.6 dB with 0.5 nH grounds and the 1 nH supply.
Shorting one bond wire at a time on the schematic (ff_1v1_0c, 2 nH supply, 1 nH grounds, ties
removed) put the loop between the output stage's ground and the other two: shorting vss gave K of
12.5, shorting vss2 3.0 and shorting vssin 0.65. The output current returns through the vss bond
wire, and whatever joins vss to vssin (M1's gate) or to vss2 (M2's source) feeds that bounce back
to an input. These attempts were made with ``signoff sim`` on the schematic and then on the
per-finger extraction, at ff_1v1_0c and ss_0v9_0c:

#. Ties removed and the supply bypass returned to vss2: K 1.04 or more at ff_1v1_0c on the
   schematic except with 1 nH grounds and the 2 nH supply (0.20 at 3.4 GHz), where a gain peak
   of 36 dB grew out of the 26 dB peak that M3's gate resonance (Lb with M3's gate capacitance)
   puts near 3.3 GHz between ideal ports.
#. Lb from 17.5 to 24 and 28 nH, which moves that resonance below 3 GHz, with no ties: K 1.39 or
   more on the schematic at every corner and grid point. On the per-finger extraction K then fell
   to 0.53 to 0.88 near 8 to 10 GHz with 0.5 and 1 nH grounds, and NF at ss_0v9_70c rose from
   5.34 to 5.61 dB (24 nH) and 5.87 dB (28 nH), because M3's gate is no longer lifted at the top of
   the band. Low-power gain at ff_1v1_70c fell to 5.0 dB with 28 nH. Not kept.
#. Damping for the input ground. The 8 to 10 GHz failure is vssin's bond wire resonating with
   vssin's own capacitance in the extraction, with M1's gate riding on it: with the other bond
   wires shorted and 1 nH on vssin alone, abs(S11) exceeded 1 from 7 to 10 GHz (K -110). Ties from
   vssin of 30 to 60 ohm, to vss or to vss2, damped it but brought back the loop at 2.6 to 2.8 GHz
   (K -0.7 to 0.6 with 1 nH grounds). A shunt of 100 ohm and 0.3 pF from rfin to vssin lifted K to
   1.07 but took S11 at the pin to -7.1 dB at ss_0v9_0c. A tie of 150 ohm in series with 0.13 pF
   kept the damping at 10 GHz but lost it near 3 GHz (K 0.40 at ff_1v1_0c, 1 nH grounds).
#. Stage 3's replica node and p-well caps returned to vss2. M3's gate is driven from the second
   stage, which is referred to vss2, but its bias node (12.8 pF behind the 300 ohm gate feed) and
   its well cap sat on vss, so the vss bounce reached M3's gate and body and undid the
   degeneration that the same bounce gives at its source. On the schematic this lifted K at
   ff_1v1_0c with 1 nH grounds and the 2 nH supply from 0.63 to 1.23, and on the per-finger
   extraction from 0.45 to 0.74. The cascode gate's cap stays on vss, since moving it too cost K
   at ss_0v9_0c with the 0.5 nH supply (0.71).
#. M3's gate feed at 150 and 200 ohm (300 today) damps the 3 GHz peak: K 1.21 and 0.96 at the
   same worst point, but NF at ss_0v9_70c rose to 5.58 and 5.46 dB (per finger). Extra supply
   decoupling (7 pF on vd1, 10 pF on vd2, 30 pF on vdd, ideal caps in the testbench) moved K only
   from 0.45 to 0.70. Neither was kept.

What we kept is a single 300 ohm tie from vssin to vss and none on vss2, stage 3's replica node
and p-well bypassed to vss2, Lb at 17.5 nH, and an output damper (100 ohm with 0.1 pF from dm3
to vss). The damper answers the per-finger netlist's low-power abs(S22) of 1.007 to 1.011 near
10 GHz at the slow corners, which came from BSIM4's body resistors sitting in parallel across 40
fingers. It brings abs(S22) to 0.88 at worst and costs under 0.05 dB in the band. A 3 ohm series
resistor did the same for 0.2 to 0.3 dB of low-power gain.

On Magic's own netlist (``signoff run signoff/lna_core.toml`` on commit 1600976, before the gain
plan of section "Gain plan and unequal ground bonds") the package rows gave:

* Supply from the regulator: K 1.24 or more in high gain (ss_0v9_0c, 1 nH grounds) and 2.79 or
  more in low power, abs(delta) 0.74 at most.
* Supply on a bond wire: K 1.39 or more in low power. In high gain K was 1.03 or more everywhere
  except at ff_1v1_0c with 1 nH grounds and a 1 or 2 nH supply, where it was 0.86 and 0.67 near
  2.8 GHz. The gain plan closed that row.
* Nominal package (0.5 nH grounds and RF ports): S21 16.1 dB or more in high gain and 7.6 dB or
  more in low power, S11 -7.11 dB at worst (ff_1v1_0c, high gain, 1 nH supply), NF 5.24 dB at
  worst (ss_0v9_70c), with both supplies.

The ``kick`` bench runs at the point of lowest K over every package row after the gain plan
(ss_0v9_0c, high gain, 1 nH grounds, 2 nH supply, 50 ohm at both ports): 1 mA for 100 ps into
rfin gives 110.8 mV pp at rfout in the 20 ns after the kick and 14.7 nV pp 150 ns later, 137.6 dB
down, so the ring decays (``signoff sim signoff/lna.toml kick --corner ss_0v9_0c`` on commit
a2f2e25, merged extraction). On the circuit of the bias work (commit 611ee97) the same run gives
107.8 mV pp and 6.3 nV pp, 144.6 dB down. Before the gain plan the same bench at its lowest point then
(ff_1v1_0c) gave 279 mV pp and 2.75 nV pp. A K below 1 would say that some passive source or load
makes the LNA oscillate, not that it does so between 50 ohm ports.

Gain peak above the band
------------------------

The out-of-band rows first asked that S21 outside 0.8 to 2.5 GHz never exceed the lowest S21 in
the band. Between ideal ports S21 peaked near 3.0 GHz at 3.95 to 4.75 dB over the band's lowest
(high gain, 4.75 dB at ff_1v1_0c) and 3.81 to 4.61 dB in low power. The peak is M3's gate resonance,
Lb with M3's gate capacitance, which lifts the top of the band where NF is worst. Attempts against
that figure, each recorded above with its figures:

#. De-Q'ing M2's gate (1 kohm) or loading M2's drain (0.8 pF), in the round before the core was
   drawn: the peak fell below the band's gain, but NF at ss_0v9_70c rose to 5.8 and 6.0 dB.
#. Lb at 24 and 28 nH (section "Stability over the package range"): on the schematic at tt the
   excess fell to 0.82 and 2.66 dB, now set by the rising gain just below 0.8 GHz, but NF at
   ss_0v9_70c rose to 5.61 and 5.87 dB on the per-finger extraction.
#. M3's gate feed at 150 and 200 ohm: the 3 GHz loop in the package weakened, but NF at
   ss_0v9_70c rose to 5.58 and 5.46 dB. The excess itself was not recorded for these two.

That figure could be met only by a response whose two band edges are both its minimum, because
S21 just outside each edge equals S21 at the edge within one 10 MHz step. What the rows are meant
to catch is a gain peak out of band, so their figure is now the highest S21 outside the band less
the highest S21 inside it. On that figure the core as it stood read 1.31 to 1.76 dB in high gain
and 0.81 to 1.35 dB in low power. The damper of the next section brings both below 0 dB.

Gain plan and unequal ground bonds
----------------------------------

With each ground pad on its own bond wire, high gain oscillated near 2.9 GHz when the input's bond
was long and the output's short: (vssin, vss2, vss) = (1, 0.5, 0.2) nH gave K 0.26 at ss_0v9_0c and
0.43 at tt with a 1 nH supply bond, and 0.52 behind the regulator. The figures in this section come
from plain ngspice runs of Magic's per-finger netlist of the core as it stood, with the sign-off's
``.spiceinit``, the package model of ``benches/package.spice`` and each change added to the netlist
as kit devices (ideal R and C where a note says so), made while designing. The last paragraph gives
the sign-off run of the drawn result.

Before changing anything we budgeted the loop around each bond at that point (ss_0v9_0c, high gain,
1 nH supply). With 1 V of source EMF the pads swung, at 2.93 GHz: vss2 2.37 V, vss 1.87 V, vdd
1.51 V and vssin 0.94 V, with 19 V at rfout. Shorting one bond at a time gave K 2.71 (vss2), 1.66
(vssin), 0.15 (vdd) and -0.98 (vss). So the resonator is the vss2 and vss pair, not the input pad.
The supply decaps bridge the two grounds through vdd: vd1 and vd2 are bypassed to vss2, vdd and vd3
to vss, and the 30 ohm filter resistors join vd1 and vd2 to vdd. About 4 pF in series with the
0.7 nH of the two bond wires resonates near 3 GHz. M3's gate is referred to vss2 and its source
sits on vss, so the tank voltage drives M3, whose output current returns through the vss bond
and drives the tank. The long input bond only sets how much of the input current flows through
the loop. A few things we tried on the way: moving M1's well cap to vss2 gave K 1.95 but took S11 at
the pin to -5.5 dB, and a bypass cap on M1's replica node made K negative.

The fix at the cause is a 15 ohm tie from vss2 to vss, about the tank's characteristic impedance
(sqrt(0.7 nH / 4 pF) = 13 ohm). With it alone K at that point went from 0.26 to 1.91 and S11 at the
pin at ff_1v1_0c from -7.11 to -7.32 dB. A 30 ohm tie gave 1.37, and the vdd decap returned to vss2
instead made it worse (-0.34), because it moves the tank without damping it.

High gain had 21.7 to 24.3 dB at tt against a 9 dB limit. The noise figure at ss_0v9_70c is set by
M1 and M2 (about 30 % and 19 % of the device noise), but M3 and its gate feed still carry about
13 %, so gain taken after M2 is not free at that corner. Attempts at taking 4.3 dB out of high gain
at tt, each against NF at ss_0v9_70c (5.34 dB on this netlist):

#. A resistive shunt at the output in high gain (ideal, 25 to 40 ohm, with an RC damper of 50 or
   60 ohm and 1 to 1.1 pF): high gain at tt 18.3 to 20.0 dB, K at the worst unequal point 1.27,
   but NF 5.40 to 5.43 dB. The shunt's own noise current is comparable to M3's.
#. Less M3 current in high gain (40 to 100 uA taken off its replica, an ideal current sink): gain
   at tt down by 1.0 to 3.8 dB, but K at the unequal point stayed at 0.21 to 0.30 and NF rose to
   5.35 to 5.38 dB. The loop is not set by M3's gain alone.
#. An nfet switch as the shunt, its channel alone (W = 50 to 150 um, gate from the mode pin through
   a resistor), with M3's gate feed raised from 300 to 450 and 600 ohm. The switch's resistance
   rises on slow hot silicon (about 50 ohm at ss, 27 ohm at tt, 14 ohm at ff_1v1_0c from the model's
   fit), so it takes least gain where NF is worst, and the higher gate feed makes less noise and
   lifts M3's gate. With W = 80 um and 600 ohm: high gain 16.6 to 19.8 dB over the band at tt, NF
   5.27 dB at ss_0v9_70c, low power 9.0 dB at its worst corner (7.9 dB before).

The third is kept, with the tie and an output damper of 60 ohm with 1 pF (was 100 ohm with
0.1 pF). The damper's corner near 2.7 GHz pulls the gain peak near 3 GHz under the band's own
peak in both modes, for about 0.01 dB of NF. Over the whole package range (equal grounds with the
three supply bonds, the six unequal corners with 2 nH and with the regulator, both low-power
orders) the lowest K on this netlist was 1.48 at ss_0v9_0c with 1 nH grounds and the 2 nH supply,
and abs(delta) stayed at or below 0.74. At the unequal point the pads now swing 0.75 V (vss2),
0.70 V (vss), 0.53 V (vdd) and 0.75 V (vssin) per volt of EMF at 2.95 GHz.

The drawn result, signed off on commit 9dbd23c (``signoff run`` of ``signoff/lna_core.toml``,
Magic's per-finger netlist, and of ``signoff/lna.toml``, fingers merged; both SIGNOFF PASS). Per
finger: K 1.47 or more over every package row, at ss_0v9_0c with 1 nH on every ground pad and the
2 nH supply, 2.24 or more behind the regulator and 1.75 or more in low power, abs(delta) 0.75 at
most; the six unequal corners give the same lowest K as the equal 1 nH grounds in high gain, and
2.26 (2 nH supply) and 5.09 (regulator) in low power. High gain at tt is 16.53 to 19.81 dB over the
band, the 20 dB row met by 0.19 dB, low power 9.00 dB at its worst corner (ff_1v1_70c), and the
highest S21 out of band stays 0.84 dB (high gain) and 0.58 dB (low power) under the band's own
peak. NF at ss_0v9_70c is 5.27 dB per finger and 5.33 dB merged, below the 5.34 and 5.41 dB that the
issue held as ceilings; the 5.2 dB aim is missed. Merged, IIP3 at 1.6 GHz at tt is -21.81 dBm
(-20.57 dBm before), so the -15 dBm aim is missed; which device sets the new figure (M3 into a
lower load, or the switch's own channel) was not probed. High-gain power at tt is 8.34 mW, as
before, because the plan moves no bias current. The gain's ripple over the band at tt grew from
2.5 to 3.3 dB (highest at 1.02 GHz, lowest at 1.81 GHz, merged), so the earlier 3 dB ripple aim
is now missed in high gain. No attempt was made against it in this work.

Match at the package pins
-------------------------

Between ideal ports S11 at ff_1v1_0c is -7.7 dB, and the package took 0.8 to 1 dB of it: at
ff_1v1_0c in high gain, with 0.5 nH grounds and the 1 nH supply, the input impedance at 2 GHz was
17.9 - j3.5 ohm on the schematic, against 22.9 - j5.8 ohm with every bond wire shorted. Most of
the loss comes from the vss bond wire (shorting it alone gave -8.8 dB) through the input tie and
the loop above, and the rest from vssin's own bond wire under M1's gate. Attempts, on the
schematic at ff_1v1_0c:

#. Cin from 8 to 20 pF: -6.28 to -6.50 dB, no better than 12 pF.
#. Ls from 20 to 40 nH: -6.22 to -6.58 dB.
#. The input tie. At 150 ohm S11 was -6.72 dB, at 300 ohm -7.20 dB, at 1 kohm -7.56 dB and with
   no tie -7.72 dB, but below about 300 ohm the tie is needed for the 8 to 10 GHz damping above.
#. M1's high-gain step. M1's real input resistance above 1.6 GHz is close to 1/(gm + gmb), and at
   ff_1v1_0c gm is highest. With the step at 0 uA (M1 at 120 uA of replica current in both modes)
   S11 was -7.17 dB with the 150 ohm tie and NF in the package at ss_0v9_70c rose by 0.07 dB. A
   10 uA step with the 300 ohm tie gave -7.43 dB at the pin on the per-finger extraction, but NF
   at ss_0v9_70c between ideal ports rose to 5.45 dB on the merged extraction (5.41 dB before),
   so the step stays at 20 uA.

With the 300 ohm tie and the 20 uA step, S11 at the pin is -7.11 dB at ff_1v1_0c with the 1 nH
supply, the worst of the nominal-package rows (``signoff sim signoff/lna_core.toml sp_pkg
--corner ff_1v1_0c``, per-finger extraction).

Bias bank at the crossings
--------------------------

``make crossings`` leaves two rows of the bias bank's block bench missed. Each had three attempts,
made with ``signoff sim benches/crossings.toml bias_bank_dc`` on the schematic, and stands in
``signoff/pending`` with its best figure.

The i1 legs' headroom at fs_0v9_0c (56 mV wanted) is short because M1's replica node sits at M1's
VGS plus the 90 mV that M1's current drops across Ls's loss.

#. M1 from 20 x 9 to 20 x 12 um, kept for the noise figure: 35 to 42 mV.
#. The i1 legs and the reference leg at L = 0.15 um: 43 mV.
#. M1 at 20 x 16 um: 50 mV, but S11 at ff_1v1_0c rose to -6.94 dB on the schematic, past the
   specification's -7 dB, so it was not kept.

The legs' start-up error 0.3 us after the supply ramp (1 % wanted) is 2.0 % at ss_0v9_0c.

#. Loop compensation cap from 1.25 to 0.65 pF: 3.5 %.
#. Zero resistor doubled: 2.2 %.
#. Compensation cap at 2 pF: 0.57 % at ss_0v9_0c, but still 1.13 and 1.19 % at ff_1v1_0c_highrc
   and ss_1v1_0c, so the row would stay missed, and it was not kept.

Bias over the reference range
-----------------------------

The SoC's bias block gives 20 uA with a tolerance, so every bench takes the reference as the deck
parameter ``iref``, and the binding rows hold at 19 and 21 uA as well. Every stage current scales
with it. Low-power supply power at 21 uA, and low-power gain and NF at 19 uA, set the budget.
Before this round the circuit drew 5.03 mW in low power at 21 uA, its M3 sat 9 mV above VDSAT at
ss_0v9_70c, its cascode 32 mV, and the i1 legs 7 to 8 mV under theirs. The figures below are from
``signoff sim`` runs of the schematic (``benches/crossings.toml`` and ``signoff/lna_bias.toml``)
unless they say otherwise.

We changed these:

* M3's high-gain leg from 113 to 62 uA. M3's VDS is vdd less its cascode's VGS, since the
  cascode's gate sits at vdd, so only less current (a lower VGS and VDSAT) gives it room. M3 now
  has 63 mV at ss_0v9_70c with 21 uA. High gain lost about 1.5 dB at tt, and IIP3 moved from
  -21.8 to -21.0 dBm (which device sets it was not probed).
* M3's supply filter resistor from 98 to 48 ohm, which gives its cascode 275 mV. The package rows
  of ``signoff/lna_core.toml`` still pass with it.
* Low-power currents, for 40 mismatch samples under 5 mW at 21 uA. M1 takes 0.75 of its
  high-gain current (i1 105 + 35 uA instead of 120 + 20), M2's base leg drops from 40 to 36 uA,
  and the reference loop's xmref and xmsense from 60 to 20 uA. M1's replica drain resistor is
  halved to hold the bias ratio with M1's lower current.
* xmgain from 60 to 150 um, so that it pulls the gate line down from saturation at ss_0v9_0c.
* The loop's compensation, from 1.25 pF with 4.9 kohm to 2 pF with 2.5 kohm, after ``bias_loop``
  measured the loop. The cell's old comment claimed 49 degrees and 10.6 dB, but the first circuit
  read 9.9 dB of gain margin in low power at tt and 45.0 degrees at ff_1v1_70c. With the resized
  legs the gain margin fell to 8.6 dB, and the 2 pF cap alone left it at 8.3 dB, because the
  zero resistor sets the loop gain above the crossover. With 3 kohm every sign-off corner gave 51
  degrees and 11.2 dB or more, but a reviewer found 9.69 dB at ff_1v1_0c_highrc and 9.90 dB at
  ss_1v1_0c. With 2.5 kohm the sign-off corners give 49 degrees and 12 dB or more, and ss at
  1.1 V, 0 C gives 10.5 dB at 22 uA. The bench's 10 % step of the reference, in high gain,
  agrees: the gate line overshoots 8 % at tt (60 degrees), 17 % at ff_1v1_0c (52 degrees) and
  not at all at ss_0v9_0c (72 degrees), and settles to 1 % in 28 to 51 ns (run B of the
  datasheet). The i1 leg's own current settles in 167 to 345 ns, set by its replica node's RC and
  not by the loop.

Low-power power took four tries, each kept only if the bias ratio held:

#. i1 at 90 + 50 uA: 4.52 mW at 21 uA, but the bias ratio rose to 13.7 % at ff, 1.1 V, 70 C
   (M1 in low power, 1.137). With less current M1's drain rises, and its DIBL grows.
#. M3's low-power leg from 62 to 50 uA instead: 4.78 mW, and low-power gain at ff_1v1_70c with
   19 uA fell to 7.05 dB.
#. i1 at 105 + 35 uA: 4.77 mW nominal, but 5.065 mW in the worst of 40 samples.
#. The same with M2's base leg at 36 uA and the loop's 60 uA legs at 20 uA: 4.65 mW, 4.98 mW in
   the worst of 40 samples. This one is kept, and the extracted core reads 4.95 mW.

The i1 legs still sit under their VDSAT at ss, 0.9 V. Review case E3 put xrd's drop in their
path, but the leg feeds the replica's gate, which sits at V(s1) plus M1's VGS (0.85 V at
ss_0v9_0c). xrd only takes the replica's drain below that. Halving it did not move the legs.
Three attempts:

#. xrd halved, xmgain widened and M1's low-power current cut: -8.2 mV at ss_0v9_0c with 21 uA.
#. M1 and its replica as nfet_01v8_lvt: the bias devices had 15 mV or more, but S11 in high gain
   at ff_1v1_0c rose to -6.10 dB, because the low-threshold device's gm and gmb at the same
   current shift the match.
#. M1 and its replica at L = 0.15 um: -2.5 mV, and S11 -6.54 dB at ff_1v1_0c.

The first is kept, and ``headroom_bias_high`` stands in ``signoff/pending`` with -7.8 mV.

The bias ratio under mismatch is out of reach. At 1/20 the replicas are 1.8 to 2.2 um2, and 40
samples give a sigma of 3.6 to 5.5 % per stage and mode at ff_1v1_0c and at ss with 1.1 V and
0 C. Leg mismatch does not enter, since the replica takes whatever its leg gives. Three sizes:

#. Replicas at 1/20, as built: worst 16.2 %, 28 of 80 samples over 10 %.
#. Replicas at 1/10, legs doubled (a scratch copy): worst 13.3 %, and 4.85 mW of low-power power
   at 21 uA before mismatch.
#. Replicas at 1/5, legs four times as wide: worst 12.0 %, and 5.25 mW, over the limit.

Meeting 10 % in every sample needs about five times the replica area, and the 5 mW low-power limit
leaves no room for it. ``bias_ratio_mismatch`` stands in ``signoff/pending``.

The generator's leg gives 40.4 to 42.1 uA against its 40 uA from tt to ss_0v9_0c
(``bias_bank_dc``). Its load sits at 0.6 V, below xmsense's 0.8 V, so the leg sees more VSD than
xmref and DIBL adds a few percent, which raises vpw by about 2 mV. We could not reproduce the
1.16 to 1.23 of review case D8 with this bench, so it is explained here and not trimmed.

The well bias's worth is in Recorded sweeps (section "Supply sweep with and without well bias").
The lowest supply that meets both gain limits at ss is 0.825 V with the wells biased and 0.850 V
with them at 0 V, at 0 and 70 C alike. The aim of 0.80 V, 50 mV below the wells at 0 V, is missed.
The sweep of the first circuit gave 0.825 V (0 C) and 0.850 V (70 C) biased, so two circuits
are on record and no change aimed at the lowest supply alone was tried. At 0.80 V and 0 C
the bias legs starve and low power loses its gain first, so the bias bank, not the wells, still
sets the lowest supply.

The Verilog-A model
-------------------

``model/lna.va`` is the view for system simulation. It holds the three stages as small-signal
devices (gm, gmb, gds and the BSIM4 capacitances of each RF device and cascode, with a noise
factor), the six lumped inductors with Q = 10 at 1.6 GHz, the core's resistors and MIM caps at
their corner values, the extracted wiring capacitance of each RF net, and a memoryless transfer
for each stage. The transfer is an EKV-like fit of the stage's drain current against its gate,
with its slope at the bias pinned to gm, times a knee fitted to the stage's drain sweep. The
high-gain output switch at rfout is a conductance, a capacitance and a noise conductance, each
fitted per mode from the switch's own operating point (on in high gain, off in low power); its
channel is linear in the model. The ``mode`` pin selects between the two fitted parameter sets.

``model/fit.py`` is the ``model`` bench, a command bench of both sign-off configurations. It reads
the netlist that sign-off gives it (the extracted core in ``signoff/lna.toml``, the stage cells in
``signoff/lna_bias.toml``), finds M1, its replica, M2, M3 and their cascodes by their
connections, and takes the LNA's operating point in both modes. Each stage is then benched alone,
its devices copied from the netlist and every terminal held at that operating point: the op gives
the small-signal values, ``.noise`` the noise factor, and DC sweeps of gate and drain the
transfer and knee. The core's passives are simulated one by one at the corner, and Magic's
plain capacitors are lumped to ground at their net or, between two model nodes, across the element
that joins them. The bench writes the model card, compiles the model with OpenVAF and compares it
with the LNA at 1.6 GHz in the same run. It also holds the gm/ID of M1, M2 and M3 against the
table of its corner, its length and the nearest finger width (``gmid_in_table``).

Getting the model to agree took these steps, each at tt_1v0_27c on the extracted core
(``signoff sim signoff/lna.toml model``):

#. In the first compare deck the inductors' ground ends were left on the LNA's pad nets, not on
   the deck's ground, so the LNA itself was mis-biased and read -5.4 dB. Fixed in the deck.
#. The model then read 1.5 dB low. Magic writes 0.51 pF of coupling across Cin and as much across
   Cout as plain capacitors, and lumped to ground at both ends they loaded s1 and rfout.
   Couplings between two model nodes now join the element between them. That put S11 within
   0.3 dB and left the gain 1.1 dB high.
#. Each active stage still read 4 to 6 % high. The cascode gates (10 k with 2 pF) and the p-wells
   (2 k with 2 pF) are about 50 ohm at 1.6 GHz, not ground, and the cascode's Cgd drives its own
   gate. Both are now nodes of the model, which left it 0.48 dB high.
#. M1's replica shares s1 and the bias line has enough capacitance to hold its gate, so the
   replica loads the input and adds its channel noise there. With the replica in the model the
   gain difference fell to 0.15 to 0.20 dB over the corners and the model's NF at 1.6 GHz came
   within 0.15 dB of the extracted LNA's (it had been 0.8 dB low at ss_0v9_70c).
#. The first linearity records showed no compression up to 0 dBm, because only the gate transfer
   was fitted and the drain could swing without limit. The drain sweep and its knee were added.
#. The gm/ID check failed for M1 at ff_1v1_0c (13.41 against 13.80 to 15.44) while 0.165 um was
   interpolated between the table's 0.15 and 0.18 um rows, which sit in different length bins of
   the kit's model. The nfet table now has a 0.165 um row and a second sweep with M1's 12 um
   fingers, and M1 reads 13.41 against 12.52 to 13.95.

The model fault (``tests/faults/m1_replica_wide.patch``) writes M1's replica ten times too wide.
M1 then runs at about a fifth of its current, and the model's low-power gain at 1.6 GHz, fitted
from the patched schematic, falls from 11.5 to 3.5 dB at ss_0v9_70c and from 10.7 to 4.5 dB at
ff_1v1_70c, so ``model_gain_low`` fails in ``signoff/lna_bias.toml`` (``signoff run
signoff/lna_bias.toml`` on commit 2a00875).

Benches
-------

* ngspice's ``wrs2p`` fails with "No Rbase vector given" unless ``let Rbase = 50`` precedes it.
* A resistor given ``temp=16.85`` makes its noise at that temperature plus TNOM (317 K here), and an
  expression with ``temper`` in ``dtemp`` gave no noise at all. The noise bench reads the circuit
  temperature from the source resistor after an operating point and sets ``dtemp`` to reach 290 K.
* In ``iip3``, tones of -45 and -35 dBm gave an IM3 slope of 2.27, because the second stage was already
  compressing after 28 dB of gain. The levels are now -55 and -45 dBm, where the slope is 2.95.
* The kit's pfet_01v8 returned a NaN body-resistance noise (``rbpd``) for one bias leg of 130
  fingers at ss_0v9_70c, which made the whole ``.noise`` integral NaN. The same leg with 131
  fingers is clean, so the leg has an odd finger count.
* ngspice loads an OSDI model from ``.spiceinit`` with ``osdi FILE``. ``pre_osdi`` is a control
  command and is not known there.
* ``noise_reg`` at ff_1v1_0c with 0.5 nH grounds returned the whole ``.noise`` integral as NaN,
  with every device's integral finite but one, the body-resistance term of the mode inverter's
  pfet in the bias bank, whose spectral density has a notch one frequency step wide; ngspice's
  power-law integration overflows across it. The noise post now names such an element in its
  output, leaves it out and rebuilds the total from the finite ones; a NaN total with no NaN
  element still fails. With it the bench reads NF 3.89 dB there (``signoff sim
  signoff/lna_core.toml noise_reg --corner ff_1v1_0c --at lgnd=0.5n``, per-finger extraction).
