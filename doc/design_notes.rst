Design notes
============

These notes keep each design attempt that failed, with its cause and the fix that followed. Unless
a note says otherwise, the figures come from plain ngspice runs of the schematic with the kit's
combined models, made while sizing, and not from the sign-off run.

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

The second attempt stands. The row is listed in ``signoff/pending`` with its figure. A replica whose
drain is held near the RF drain voltage would close it, and is left for the corner work.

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

Benches
-------

* ngspice's ``wrs2p`` fails with "No Rbase vector given" unless ``let Rbase = 50`` precedes it.
* A resistor given ``temp=16.85`` makes its noise at that temperature plus TNOM (317 K here), and an
  expression with ``temper`` in ``dtemp`` gave no noise at all. The noise bench reads the circuit
  temperature from the source resistor after an operating point and sets ``dtemp`` to reach 290 K.
* In ``iip3``, tones of -45 and -35 dBm gave an IM3 slope of 2.27, because the second stage was already
  compressing after 28 dB of gain. The levels are now -55 and -45 dBm, where the slope is 2.95.
