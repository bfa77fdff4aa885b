Design review
=============

The plan of nailbias-lna was reviewed before design work by reviewers who had no part in it. They
worked concrete cases through the plan by hand and reported the faults below, each with its failing
case (R1 to R13). A second reading of the plan added case S1. The first whole circuit was then run
as a user would, in a package model and at the crossings of the specification's ranges, and its
measurement package was tried against small code slips (C1 to C9). The changed plan that came of
C1 and C2 (new ground pads, filtered supplies, cascodes) was given to one more reviewer with the
specification alone (Q1 to Q4, numbered P1 to P4 until the package review took those ids). The
drawn core was then run the way an SoC integrator would use it, over a range of packages and
supplies (D1 to D4, E5). Once the changed grounds stood on the schematic, one more reviewer was
given the specification, the changed plan, the schematic netlists and the package model, and
worked cases in its own ngspice runs of the schematic (G1 to G8). Part of its work ran on an
intermediate schematic with Lb at 28 nH, and the rows say where. The package work was then run
with unequal ground bonds and its gain cut on scratch copies of the per-finger netlist (P1 to P5,
and P6 from the sign-off runs of the drawn result).
Once the gain plan that answers P1 and P2 stood on the schematic, one more reviewer helper was
given the specification, the changed plan and the design notes' section on the gain plan, and
tried by reasoning to break it in the package, at the mode change and at start-up (H1 to H14). It
ran no netlist of the LNA.
The review of the drawn core also found the bias to be where the margins end (D5 to D9), and the
plan's review of the reference range added E1 to E3. Once the bias for the reference range stood
on the schematic, one more reviewer helper was given the specification, the changed plan, the
cells and the diff of the change, and tried to break the bias in its own runs on a copy of the
schematic, at the sixteen corners of the sign-off and crossing configurations (B1 to B10). Its
runs are not kept in the project.

The table keeps each fault, the fix, the test or run that covers it, and where it stands. Unless
a row names another commit, statuses give the figures of ``signoff run`` of each configuration on
commit 1600976 for R1 to G8, and on the circuit of commit 7eb4a7f (the gain plan, drawn) for D1 to
D4, G2, G3, G7, G8, P1 to P5 and H1 to H14, and on the circuit of commit 611ee97 (the bias for
the reference range) for D5 to D9, E1 to E3 and B1 to B10. Extracted means the merged extraction of
``signoff/lna.toml``, per finger means Magic's own netlist in ``signoff/lna_core.toml``, and the
rest is the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 17 10

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
     - Status
   * - R1
     - high
     - Low power cut M2 and M3 so far that S21 fell 7 to 11 dB between modes, to 2 to 4 dB at
       the worst corner, and the stage gains summed to far more S21 than the target.
     - Every gain is S21 between 50 ohm ports. M3 keeps more low-power current than M2. The drop
       between modes is printed by ``sp_high``.
     - ``sp_high``, ``sp_low`` at every corner
     - fixed, extracted: low power 7.58 dB at worst (ff_1v1_70c), high gain 17.68 dB at worst
       (ss_0v9_70c), drop 10.7 dB at 1.6 GHz (tt), on commit 1600976; after the gain plan (P2),
       low power 8.71 dB and high gain 14.04 dB at worst, extracted
   * - R2
     - high
     - Replicas at 1/40 gave a 7 to 12% stage current error and a gain sigma near 0.8 dB, so all
       40 mismatch samples passing was unlikely.
     - Replicas are 1/20 of their RF device, in whole fingers of the RF finger width.
     - ``gain_1g6``, 40 samples at ss_0v9_0c, and ``make mismatch``
     - fixed, extracted: lowest of 40 samples 20.08 dB; ``make mismatch`` (300 samples, on commit ad576b9, before the package work) lowest 19.63 dB, sigma 0.22 dB
   * - R3
     - high
     - M1's current through Ls lifts its source above a grounded replica's, and a DC-coupled rfin
       lets the port's 50 ohm carry bias current.
     - rfin is DC-blocked on chip by a MIM cap (12 pF now). M1's replica takes its source from s1.
     - ``bias_ratio``, every corner, rfin open, on 50 ohm and shorted
     - fixed: rfin open, on 50 ohm and shorted give the same ratio at every corner
   * - R4
     - high
     - A configuration of kind models alone could read PASS with the core undrawn.
     - ``signoff/lna_core.toml`` (kind analog) exists from the first landing, so DRC, LVS and
       extraction fail and stand in ``signoff/pending`` until the core is drawn.
     - ``signoff run signoff/lna_core.toml``; the planted layout fault ``layout_no_deep_nwell`` fails LVS
     - fixed: the core is drawn, DRC clean in Magic and KLayout, LVS match, every extracted row met
   * - R5
     - medium
     - With vpw stuck at 0 V the replicas still set every current and every row passes with the
       technique dead.
     - Project row ``body_bias`` holds ``startup.vpw_v`` between 0.15 and 0.30 V at every corner.
     - ``body_bias``; planted fault ``bbgen_tap_short``
     - fixed: vpw 0.241 to 0.273 V, extracted; the planted fault fails the row in ``signoff/lna_bias.toml``
   * - R6
     - medium
     - A diode replica sits at VDS = VGS while its RF device sits near vdd, so channel-length
       modulation and DIBL raise the RF current by 13 to 40%.
     - M2 and M3 are cascoded, with a matching cascode over each replica, and M1's replica drain
       sits a resistor drop below its gate (case C2).
     - ``bias_ratio`` in ``signoff/lna_bias.toml`` (both modes, 0.9 and 1.1 V, 0 and 70 C, every
       process corner), ``power`` at tt
     - fixed: 8.3 % at worst (ff at 1.1 V and 70 C)
   * - R7
     - medium
     - A p-well bias of 0.40 to 0.45 V lies beyond the VBS range of the nfet_01v8 model.
     - vpw is held between 0.15 and 0.30 V.
     - ``body_bias`` at every corner
     - fixed: vpw at most 0.273 V, extracted
   * - R8
     - medium
     - A kit diode clamp rises in current more slowly with temperature than the BSIM junctions of
       the RF devices, so the RF junctions could carry 136 uA hot.
     - vpw is a res_high_po fraction of a replica's VGS. The clamp is an nfet_01v8 source junction
       fed through its own resistor.
     - ``ibody`` at ff_1v1_70c, ``make vpw-sweep``
     - fixed: 0.063 uA at ff_1v1_70c, extracted, the clamp included (case C6)
   * - R9
     - medium
     - A common-gate load of 224 ohm made the 4 Rs / RL term alone 0.6 to 0.9, so NF did not close
       at 70 C.
     - The common-gate load is a large L1 with a small series resistor.
     - ``noise_high`` at every corner, largest contributions printed
     - fixed, extracted: NF 4.41 dB (tt) and 5.41 dB at worst (ss_0v9_70c)
   * - R10
     - medium
     - The core had no port on the wells, so body current could not be measured on the
       extracted netlist.
     - ``vpw`` and ``pw`` are ports of the core and the top level. Benches join them through a
       0 V source.
     - ``ibody``
     - fixed
   * - R11
     - medium
     - A logarithmic grid never lands on 0.8 or 2.5 GHz and can step over a narrow K < 1 notch.
     - Linear 10 MHz grid from 0.1 to 10 GHz, and a 1 MHz grid within 5% of the lowest K.
     - pytest ``test_sparams``, ``test_stability``
     - fixed
   * - R12
     - low
     - M3 limits the stretch IIP3 to about -14 dBm.
     - No change to the limit. The row stays printed with its figure.
     - ``iip3`` with a check of the 3:1 slope
     - open: -20.57 dBm at tt, extracted, printed as a missed stretch row; the Lb resonance into M3's gate set it (case C4)
   * - R13
     - low
     - A start-up transient with a slow bias network took 30 to 80 minutes.
     - Bias and well time constants of 0.1 us or less, and the tone starts after the bias settles.
     - ``startup`` run time in the CI log
     - fixed: about 45 s a corner on the extracted core
   * - S1
     - high
     - Every binding row was judged in the kind-models configuration, where schematics are
       simulated. Once DRC, LVS and extraction passed, a detuned extracted core could still sign off.
     - ``signoff/lna_core.toml`` holds the rows that the specification binds on the extracted core
       (gain, NF, S11, K and delta at every corner), with the same benches placing the extracted
       core inside the six inductors. They fail while the core is undrawn.
     - ``signoff run signoff/lna_core.toml``
     - fixed: every row of ``signoff/lna.toml`` and ``signoff/lna_core.toml`` runs on an extraction of the drawn core, the model's row included (0.20 dB at worst); the rows still open are those of D1 and D4
   * - C1
     - high
     - In a package (1 nH on vdd, 0.5 nH on ground and on each RF port) K was negative in both
       modes, and the LNA oscillated near 1 GHz with 0.5 to 0.7 V pp at rfout.
     - Three ground pads (vssin for the input loop, vss2 for the second stage and the first
       stage's load returns, vss for the rest and the substrate) and an RC-filtered supply for
       each load inductor (vd1 to vd3). New ports vssin and vss2.
     - the package rows of ``signoff/lna_core.toml`` (D1); ``kick`` recorded in the design
       notes
     - superseded by D1: the rows now cover a range of packages on Magic's own netlist
   * - C2
     - high
     - The bias ratio failed at every 1.1 V crossing (up to 13.9 %), because a fixed I R drop on
       the RF drains cannot follow the supply.
     - Cascodes on M2 and M3 and their replicas; M1's replica drain a resistor drop below its
       gate, and M1 at nearly one current in both modes.
     - ``bias_ratio`` at 0.9 and 1.1 V, 0 and 70 C, every process corner (``signoff/lna_bias.toml``)
     - fixed: 8.3 % at worst (schematic, which the capacitance-only extraction leaves unchanged at DC)
   * - C3
     - medium
     - NF (5.33 dB) and S11 (-7.18 dB) were within 0.2 dB of their limits before extraction.
     - Margin sought on the schematic: NF 5.0 dB and S11 -8.5 dB at the worst corner were the aims.
     - ``noise_high``, ``sp_high`` at every corner, then the extracted rows
     - in part: NF 5.41 dB at ss_0v9_70c and S11 -7.81 dB at ff_1v1_0c, extracted (5.34 and -7.69 dB per finger); the aims are missed after three recorded attempts each
   * - C4
     - medium
     - High-gain S21 was 26 dB at tt with 31 dB at 1 GHz and 27 dB out of band, and IIP3 -27 dBm.
     - Gain cut after the first stage, M3's gate resonance damped, M3's current raised for
       linearity.
     - ``sp_high``, ``iip3``
     - in part, extracted at tt: 21.7 to 24.2 dB (2.5 dB of ripple), low power 11.2 dB or more, IIP3 -20.57 dBm; the 15 to 20 dB aim, the out-of-band peak (25.7 dB at 3.0 GHz) and -17 dBm are missed after three recorded attempts
   * - C5
     - medium
     - ``startup`` read the low-power gain before it settled (21.18 dB against 20.32 dB).
     - The low-power window starts 1 us after the mode pin falls.
     - ``startup`` at every corner
     - fixed, extracted: 12.64 dB against 12.63 dB from ``sp_low`` at 1.6 GHz (ss_0v9_0c), 12.05 against 12.03 dB (ff_1v1_0c)
   * - C6
     - low
     - ``ibody`` left out the clamp's junction current.
     - The clamp's resistor hangs on pw, so its current passes the same 0 V source as the wells'.
     - ``ibody``
     - fixed
   * - C7
     - low
     - Seven slips in the measurement package passed every test.
     - A short test for each; asserts that checked the test's own numbers were dropped.
     - pytest (``test_sparams``, ``test_stability``, ``test_noisefig``, ``test_twotone``)
     - fixed; the no-unit Touchstone case also found a real fault, mended in ``rfmeas.common``
   * - C8
     - low
     - Stale text: R12 and R13 status, the rfin cap, the iip3 deck's window, the README's
       start-up row, the bias-ratio pending reason, and the Makefile's ``touch`` of the venv's
       python.
     - Corrected; the Makefile marks the venv with a stamp file.
     - reading
     - fixed
   * - C9
     - low
     - ``rfmeas.sparams`` and ``rfmeas.stability`` imported each other.
     - The shared reader and band helpers live in ``rfmeas.common``.
     - reading
     - fixed
   * - Q1
     - high
     - M1's gate bias leaves the i1 pfet legs too little room at 0.9 V on slow or cold silicon, so
       M1 runs below its current there.
     - None in the circuit yet; M1's current was kept for the match and the noise figure.
     - ``bias_bank_dc`` row ``bank_headroom`` in ``make crossings``
     - open: 42 to 46 mV against 56 mV at fs_0v9_0c, ss_0v9_0c and ss_0v9_0c_lowrc, listed in ``signoff/pending``; every LNA row is met there
   * - Q2
     - high
     - M1's bias ratio cannot hold 10 %, because Ls's resistance lifts M1's source and the replica's
       drain does not follow the supply.
     - None needed: M1's replica takes its source from s1 (R3), and rfin is DC-blocked, so a
       shorted rfin does not bypass Ls.
     - ``bias_ratio`` at 0.9 and 1.1 V, 0 and 70 C, rfin open, on 50 ohm and shorted
     - not seen: 8.3 % at worst (ff at 1.1 V and 70 C)
   * - Q3
     - medium
     - The supply filters (30 ohm with 3 pF for vd1) take little RF current off the vdd bond wire
       below about 1.8 GHz, so the plan's claim that the bond wire carries only DC is false.
     - The claim is withdrawn from the cells and notes. Stability rests on the separate grounds,
       the filters' damping and the ground ties, and is shown by the package rows.
     - the package rows of ``signoff/lna_core.toml`` (D1)
     - fixed in the text; the package range is D1
   * - Q4
     - low
     - A later mixer sharing vpw would put its ripple on M1's body, and through gmb onto rfin
       (about -21 dB from vpw to rfin, by the reviewer's hand estimate).
     - Each consumer of vpw gets its own divider tap and RC when the mixer lands.
     - none yet
     - open, for the mixer
   * - D1
     - high
     - With the supply on its own bond wire and 1 nH on each ground pad, high gain was
       conditionally stable (K 0.47 at 2.2 GHz at ff_1v1_0c with a 2 nH supply bond). The K dip sat
       near the 3 GHz gain peak and moved into the band as the supply bond grew.
     - The ground ties cut to one 300 ohm tie from vssin to vss, stage 3's replica node and p-well
       bypassed to vss2, an output damper. Package rows over the whole range on Magic's own
       netlist.
     - ``k_bond_*``, ``delta_bond_*``, ``k_regulator_*``, ``delta_regulator_*`` in
       ``signoff/lna_core.toml``; ``kick`` at the lowest K
     - fixed, per finger, after the gain plan (P1, P2): lowest K 1.47 in high gain on a bond wire
       (ss_0v9_0c, 1 nH grounds, 2 nH supply), 2.24 behind the regulator, 1.75 in low power;
       the kick at the lowest K decays (design notes, section "Stability over the package range")
   * - D2
     - high
     - S11 at the package pin was -5.8 dB at ff_1v1_0c with 0.5 nH grounds and RF ports and the
       1 nH supply, and the rows judged S11 between ideal ports only.
     - The input tie raised from 40 to 300 ohm and moved off vss2. Nominal-package rows for S21,
       S11 and NF with both supplies.
     - ``gain_*_bond``, ``s11_*_bond``, ``nf_high_bond`` and the ``_regulator`` rows in
       ``signoff/lna_core.toml``
     - fixed, per finger: S11 -7.89 dB at worst in high gain (1 nH supply) and -7.95 dB behind
       the regulator, -8.82 dB in low power, NF 5.24 dB, S21 13.59 and 8.80 dB at worst
   * - D3
     - medium
     - On Magic's per-finger netlist low-power abs(S22) reached 1.007 to 1.011 near 10 GHz at the
       slow corners, while the merged netlist read 0.96 because of BSIM4's per-instance body
       resistors.
     - An output damper (100 ohm with 0.1 pF from dm3 to vss). ``signoff/lna_core.toml``
       simulates Magic's own netlist, ``signoff/lna.toml`` keeps the merged one for the transient
       benches.
     - ``k_low``, ``delta_low`` and the package rows in ``signoff/lna_core.toml``
     - fixed, per finger: K 675 or more between ideal ports, abs(S22) 0.88 at worst
   * - D4
     - medium
     - High gain peaked at 25.9 dB near 3.0 GHz, where the package loop closed, and IIP3 was
       -20.5 dBm.
     - A row for the out-of-band gain; the attempts are recorded in the design notes.
     - ``out_of_band_high``, ``out_of_band_low`` in ``signoff/lna_core.toml``; ``iip3``
     - fixed, per finger, with the figure of P3 and the output damper of the gain plan: the peak
       out of band stands 0.84 dB (high gain) and 0.58 dB (low power) under the band's peak at
       worst (ss_0v9_0c); IIP3 -21.81 dBm at tt, extracted (-20.48 dBm before the gain plan)
   * - D5
     - high
     - With the reference at 16 uA, low-power gain at ss_0v9_70c was 5.44 dB and NF 5.80 dB, and
       low-power gain moved -4.0 / +3.4 dB for -20 / +20 % of reference. At 24 uA M3 and its
       cascode sat under VDSAT at ss_0v9_70c.
     - The reference is a deck parameter of every bench, and the binding rows hold at 19 and
       21 uA. M3's high-gain leg and supply filter were cut to give its stack room (design notes,
       section "Bias over the reference range").
     - ``*_reference`` rows in ``signoff/lna.toml``; ``headroom_rf_*`` in
       ``signoff/lna_bias.toml``
     - fixed for 19 to 21 uA, extracted: low-power gain 7.46 dB and NF 5.44 dB at worst at
       19 uA, low-power power 4.65 mW at 21 uA; the 18 to 22 uA aim was not run
   * - D6
     - medium
     - Mismatch moved rows held at nominal: 42 of 100 bias ratio samples over 10 % at ff_1v1_0c,
       low-power power up to 4.99 mW and NF up to 5.47 dB in 40 samples.
     - Low-power currents cut so that power holds in 40 samples at 21 uA. The replicas were tried
       at 1/10 and 1/5, and the bias ratio needs about five times their area, which the low-power
       limit does not allow.
     - ``power_high_mismatch``, ``power_low_mismatch``, ``nf_high_mismatch`` in
       ``signoff/lna.toml``; ``bias_ratio_mismatch`` in ``signoff/lna_bias.toml``
     - power (4.95 mW at worst) and NF (5.48 dB at worst) met, extracted; bias ratio open, 16.2 %
       in the worst of 40 samples (pending)
   * - D7
     - medium
     - The headroom claim held for the RF stages only. The i1 legs sat under VDSAT at 0.9 V on slow
       silicon, and both modes failed their gain at 0.80 V with or without the well bias.
     - A ``headroom`` bench with rows. M3's stack now has room. The i1 legs feed M1's gate, which
       sits at V(s1) plus M1's VGS, and three attempts did not lift them without losing S11. The
       supply sweep is recorded.
     - ``headroom_*`` in ``signoff/lna_bias.toml``; ``make fbb-sweep``
     - RF devices 62.9 mV or more; bias devices met in low power, open in high gain (-7.8 mV at
       ss_0v9_0c, 21 uA, pending); lowest supply 0.825 V with the wells biased and 0.850 V at 0 V,
       so the 0.80 V aim is missed
   * - D8
     - low
     - The generator's leg was read at 1.16 to 1.23 times its target at 0.9 V, and the kick
       figures in the design notes were stale.
     - ``bias_bank_dc`` reads the leg at 1.01 to 1.05 times its 40 uA, which DIBL at its larger
       VSD explains (cell comment). The kick was run again.
     - ``bias_bank_dc`` in ``make crossings``; ``kick``
     - explained; the review's figure was not reproduced
   * - D9
     - medium
     - The reference loop's stability rested on a cell comment, and its gain device worked from
       triode at ss_0v9_0c.
     - ``bias_loop`` breaks the loop at xmgain's gate by Tian's method and steps the reference.
       It found the first circuit at 9.9 dB of gain margin (tt, low power) and 45.0 degrees
       (ff_1v1_70c). Compensation now 2 pF with 2.5 kohm, xmgain 150 um wide.
     - ``bias_loop_*`` in ``signoff/lna_bias.toml``
     - fixed, schematic: 49.9 degrees and 12.0 dB or more in both modes at the sign-off corners,
       19 and 21 uA (B4 for the crossings)
   * - E1
     - high
     - A reference range of 18 to 22 uA breaks three binding rows (low-power power at 22 uA,
       low-power gain and NF at 18 uA).
     - Rows bind 19 to 21 uA, each budgeted at both ends before the circuit changed.
     - ``*_reference`` rows in ``signoff/lna.toml``
     - fixed for 19 to 21 uA; 18 to 22 uA not run
   * - E2
     - high
     - M3's stack could not give each device 50 mV over VDSAT.
     - M3's supply filter halved (cascode 275 mV), and M3's high-gain current cut, because its own
       VDS is vdd less the cascode's VGS.
     - ``headroom_rf_high``
     - fixed: M3 62.9 mV at ss_0v9_70c, 21 uA, schematic
   * - E3
     - high
     - The i1 legs sat in triode, with xrd's drop taken to be in their path, and xmgain pulled the
       gate line to 0.07 V at ss_0v9_0c.
     - xrd's drop is not in the leg's path, which ends at the replica's gate. xmgain widened to
       150 um. Low-threshold pfets were not tried, because pfet_01v8_lvt starts at L = 0.35 um
       and doubles the gate line's capacitance.
     - ``headroom_bias_*``, ``bias_loop_*``
     - xmgain fixed (15 mV at ss_0v9_0c); i1 legs open (pending)
   * - B1
     - high
     - ``headroom_bias_high`` is missed at ss_0v9_0c and ss_0v9_70c even at 20 uA (-3.6 and
       -1.6 mV), and at fs_0v9_0c (-7.2 mV) and ss_0v9_0c_lowrc (-4.4 mV) among the crossings.
     - Three attempts recorded (E3, D7); the row stands in ``signoff/pending``.
     - ``headroom_bias_high``
     - open
   * - B2
     - high
     - At ss_0v9_0c M1's high-gain legs give 117.6 uA against 135 uA at tt, follow vdd by about
       0.3 % per mV, and rise 10.7 % for a 22 % rise of the reference. M1's low-power to
       high-gain ratio moves from 0.77 to 0.84 there.
     - The same cause as B1. The cell comment states it.
     - ``headroom_bias_high`` (pending); no row judges the leg's current against its share
     - open
   * - B3
     - medium
     - xmgain leaves saturation at sf_0v9_0c in both modes (-4.1 to -18.2 mV from 19 to 22 uA,
       the gate line at 44 mV), while the loop still regulates with 46.7 dB of DC loop gain.
     - None yet. The headroom bench runs at the five sign-off corners only.
     - none (the reviewer's runs)
     - open
   * - B4
     - medium
     - Low-power gain margin of the reference loop fell under 10 dB at crossings with
       high-resistance poly at 1.1 V and 0 C (9.69 dB at ff_1v1_0c_highrc, 9.90 dB at ss_1v1_0c,
       21 uA).
     - The zero resistor cut from about 3 to 2.5 kohm: 10.5 dB at ss with 1.1 V, 0 C and 22 uA.
     - ``bias_loop_*`` at the sign-off corners; ``signoff sim signoff/lna_bias.toml bias_loop
       --corner ss_0v9_0c --at vdd=1.1`` for ss at 1.1 V
     - fixed at ss, 1.1 V; ff_1v1_0c_highrc not run again, and the crossings have no loop row
   * - B5
     - medium
     - No row judges settling. An ideal reference charges ibias a diode above vdd during the
       ramp, so the legs start at two to four times their current, and ``startup_error_pct`` at
       ss_0v9_0c is 0.38 % at 0.90 V but 38 % at 0.88 V. A reference arriving 1 us after the
       supply settles to 1 % in 367 to 537 ns, and the bench's step figures reach 344 ns.
     - None yet. The shutdown work brings a wake-up row.
     - ``bank_startup`` at one instant; ``bias_loop`` prints step figures, judged by no row
     - open
   * - B6
     - low
     - Ramps of 100 us, a late reference, a reference drop-out, a 200 ns dip to 0.5 V and the
       mode pin toggled through the ramp all return to the operating point, at all sixteen
       corners. Without a reference the bank rests at zero current.
     - None needed.
     - the reviewer's runs
     - checked once, not a row
   * - B7
     - low
     - Up to 10 pF on the reference line raises the phase margin (61.5 to 75.3 degrees at tt).
     - None needed.
     - the reviewer's runs
     - checked once, not a row
   * - B8
     - low
     - Halving M3's supply filter resistor might cost package stability.
     - None needed: the lowest K at ff_1v1_0c moved from 2.29 to 2.28 on the schematic, and the
       package rows pass per finger.
     - ``k_bond_*``, ``k_regulator_*`` in ``signoff/lna_core.toml``
     - fixed (the rows pass)
   * - B9
     - low
     - The reference pin's compliance is not stated: V(ibias) is 0.52 to 0.65 V at 22 uA, 0.643 V
       at ss_0v9_0c, which leaves the SoC's source 0.26 V.
     - The datasheet states it.
     - the datasheet
     - fixed in the text
   * - B10
     - low
     - Cell comments and the pending list quoted figures of the earlier circuit.
     - Corrected.
     - reading
     - fixed
   * - E5
     - medium
     - A pad-by-pad package grid is 3,240 runs, a lossless RF bond leaves K unchanged, and vdd held
       ideal to the board's ground is no package.
     - RF bonds fixed at 0.5 nH, the three ground pads alike, the supply either on a bond wire
       from the board or from the regulator referred to the die's ground.
     - ``benches/package.spice``, ``sp_pkg``, ``sp_reg``, ``noise_pkg``, ``noise_reg``
     - fixed; no pad-by-pad make target (G7 ran unequal pads on the schematic)
   * - G1
     - high
     - The reference pin fed as a test chip would feed it (1 pF pad to vss, 1 nH bond, 10 pF on
       the board) adds a path from the vss pad to the board and gave K 0.13 to 0.80 near 3.4 GHz
       with uneven grounds (schematic, partly with Lb at 28 nH).
     - None in the core. In the SoC the reference comes from the bias block on the same die.
       A test chip that brings ibias to a pin should return that pad's capacitance to vss2, which
       gave K 1.22 in the reviewer's run.
     - none; the datasheet states the condition
     - open
   * - G2
     - high
     - Low-power S21 at the pins was 5.97 dB at ss_0v9_70c with Lb at 28 nH.
     - Lb stays at 17.5 nH.
     - ``gain_low_bond``, ``gain_low_regulator``
     - fixed: 8.80 dB at worst, per finger
   * - G3
     - high
     - High-gain S11 at the pins was -6.83 to -6.96 dB at ff_1v1_0c with the supply bond.
     - The input tie at 300 ohm.
     - ``s11_high_bond``
     - fixed: -7.89 dB at worst, per finger
   * - G4
     - medium
     - The regulator's 0.2 nH ground path formed a loop of two inductors with the vss bond, on which
       the operating point failed, and no regulator row sees the vss bond without it.
     - 1 mohm in the SoC's ground path. The path itself is part of the package the plan states.
     - ``sp_reg``, ``noise_reg``
     - fixed for the operating point; the case with no SoC ground path is not covered
   * - G5
     - medium
     - M3 keeps 22 mV above VDSAT at ss_0v9_70c (14 mV at 21 uA), and M3's cascode 39 mV at
       ff_1v1_70c, against the plan's 50 mV.
     - For the bias and headroom work that follows.
     - none yet
     - open
   * - G6
     - medium
     - At 21 uA of reference low-power power is 5.03 mW at tt, against 5 mW.
     - For the reference-range work that follows.
     - none yet
     - open
   * - G7
     - low
     - With unequal ground bonds the lowest K on the schematic was 1.175 (vssin 1 nH, vss2 0.2 nH,
       vss 1 nH, 2 nH supply, ff_1v1_0c), below the plan's 1.2 target, and the equal-pad rows never
       see that set.
     - The 15 ohm tie from vss2 to vss (P1) and the gain plan (P2).
     - the unequal-pad rows ``k_unequal_*`` of ``signoff/lna_core.toml``
     - fixed, per finger: lowest K over the six unequal corners 1.47 with the 2 nH supply and 2.24
       behind the regulator (high gain)
   * - G8
     - low
     - NF at the pins at ss_0v9_70c was 5.37 dB and peaks at 2.5 GHz, not at 0.8 GHz as the plan's
       budget says.
     - None in the circuit.
     - ``nf_high_bond``
     - noted: 5.24 dB at the pins, per finger, peaking at 0.8 GHz with the supply bond; 5.34 dB at 2.2 GHz between ideal ports
   * - P1
     - high
     - With unequal ground bonds high gain oscillated: (vssin, vss2, vss) = (1, 0.5, 0.2) nH gave
       K 0.22 at 2.92 GHz at ss_0v9_0c with the supply on a 1 nH bond, and 0.48 behind the
       regulator. The package rows tied the three pads to one inductance and never saw it.
     - Each ground pad its own deck parameter. The loop budget put the resonator in the vss2 and
       vss bonds with the supply decaps between them, not in the input pad; a 15 ohm tie from
       vss2 to vss damps it (design notes, section "Gain plan and unequal ground bonds").
     - ``k_unequal_*``, ``delta_unequal_*`` in ``signoff/lna_core.toml``
     - fixed, per finger: high gain K 1.47 (2 nH supply) and 2.24 (regulator) at worst over the six
       unequal corners; low power 2.26 and 5.09; abs(delta) 0.74 at most
   * - P2
     - high
     - High gain carried 21.7 to 24.3 dB over the band at tt against a 9 dB limit, and every
       package failure sat near its 3 GHz peak.
     - An nfet switch at rfout, on in high gain, whose channel is the shunt; M3's gate feed at
       600 ohm; the output damper at 60 ohm with 1 pF. Three attempts are recorded in the design
       notes.
     - ``gain_high_max``, ``k_bond_high``, ``nf_high``, ``gain_low``
     - fixed, per finger: high gain at most 19.81 dB at tt, 14.02 dB at its lowest (ss_0v9_70c);
       ``k_bond_high`` met with K 1.47 at worst, above the 1.2 aim on every package row; NF
       5.27 dB per finger and 5.33 dB extracted at worst; low power 9.00 dB at worst. NF stays
       above the 5.2 dB aim.
   * - P3
     - medium
     - The out-of-band rows compared the highest S21 outside the band with the band's lowest,
       which no wideband response meets, since S21 just outside an edge equals S21 at the edge.
     - The figure is the highest S21 outside 0.8 to 2.5 GHz less the highest inside, at most
       0 dB; ``rfmeas.sparams`` tests it on known networks. The old figure and its pending rows
       are gone.
     - ``out_of_band_high``, ``out_of_band_low``; ``tests/test_sparams.py``
     - fixed, per finger: -0.84 dB (high gain) and -0.58 dB (low power) at worst (ss_0v9_0c)
   * - P4
     - low
     - A 50 mV step of the regulator-fed supply in 10 ns at tt, high gain: rfout 9.2 mV pp in the
       first 50 ns, decaying. Passes.
     - None.
     - the review's run only, on the circuit before the gain plan
     - noted; not run again here
   * - P5
     - low
     - The README said the crossings had not been run since the package work, while the recorded
       sweeps gave a later run.
     - The sentence brought up to date, and the crossings run again on the final circuit.
     - ``make crossings``
     - fixed (README and ``doc/sweeps.rst``)
   * - P6
     - medium
     - Found in the last runs of the package work, not by a reviewer. The out-of-band rows are
       judged between ideal ports, where the gain does not peak out of band. In the package it
       does, near 3 GHz: by 1.74 dB in the nominal package (high gain, ss_0v9_0c, 1 nH supply),
       and by up to 4.59 dB in high gain and 4.20 dB in low power with 1 nH on vssin's bond or on
       every ground pad. K stays 1.47 or more at those points, so the block does not oscillate,
       but a filter after it sees more gain near 3 GHz than in the band.
     - None yet, and its cause was not probed. The datasheet states the figures.
     - the package benches print ``oob_excess_db``; no row judges it
     - open
   * - H1
     - high
     - The output damper stays on in low power, and its loss could take low-power gain under the
       specification's limit.
     - None needed.
     - ``gain_low``, ``gain_low_bond``, ``gain_low_regulator``
     - not seen: 9.00 dB at worst per finger, 8.71 dB extracted
   * - H2
     - high
     - The design notes gave figures of plain ngspice runs made while designing, not of the
       sign-off of the drawn result.
     - The sign-off of every configuration is given with its figures.
     - ``signoff run`` of the three configurations
     - fixed (design notes, section "Gain plan and unequal ground bonds")
   * - H3
     - medium
     - The unequal pads are run with the 2 nH supply and the regulator only; a shorter supply
       bond moves the tank.
     - One run, not a row: ``signoff sim signoff/lna_core.toml sp_pkg --corner
       ss_0v9_0c,ff_1v1_0c,tt_1v0_27c --at high_gain=1 --at lvdd=0.5n,1n`` with each of lvssin,
       lvss2 and lvss at 0.2 and 1 nH, 48 points on Magic's netlist of commit 9dbd23c. K was 1.64
       or more (ss_0v9_0c, every pad and the supply on 1 nH), abs(delta) 0.54 at most, and S11 at
       the pin -7.13 dB at worst (ff_1v1_0c, vssin and vss2 on 1 nH, vss on 0.2 nH). With vssin on
       1 nH the gain in the package peaks near 3 GHz up to 4.2 dB above the band's own peak; the
       out-of-band rows are judged between ideal ports and do not see it.
     - that run only; no project row holds these points, and low power was not run
     - checked once, not gated
   * - H4
     - medium
     - Mutual inductance between bond wires is not in the package model, and a coupling between
       bonds could move the loop.
     - None in the core; the datasheet states that the package rows have no coupled bonds.
     - none
     - open
   * - H5
     - medium
     - The core has no ESD scheme, and the new 15 ohm tie between two ground pads and the switch
       at rfout would carry an ESD event's current.
     - For the SoC's pad ring; the tie is a 40 um wide poly resistor.
     - none
     - open
   * - H6
     - medium
     - The substrate under the core could join vss2 and vss, so the drawn tie would not be the
       only path.
     - None needed.
     - LVS of the extracted core, which keeps vss2 and vss apart
     - not seen in the extraction; no sweep of the substrate path was made
   * - H7
     - medium
     - While mode falls, the switch can be off before the stage currents have fallen, so for a
       moment high-gain currents run without the shunt.
     - None; the tie alone held K 1.91 at the worst unequal point in the design runs.
     - none in the time domain
     - open, in part covered by the design runs
   * - H8
     - medium
     - Start-up is run with ideal grounds and supply, not inside the package.
     - None yet.
     - none
     - open
   * - H9
     - medium
     - NF with the reference at 19 uA may pass the limit once the gain plan is in.
     - For the reference-range work that follows.
     - none yet
     - open, passed to the bias work
   * - H10
     - medium
     - S11 at the package pin after the change was not given.
     - Rows at the pin.
     - ``s11_high_bond``, ``s11_high_regulator``, ``s11_low_bond``, ``s11_low_regulator``
     - fixed, per finger: -7.89 dB at worst; at 19 and 21 uA not run, passed to the bias work
   * - H11
     - low
     - The switch's source and the damper must return to vss, the output stage's ground, and not
       to vss2, or they carry the output current across the tie.
     - Both return to vss in the cell.
     - LVS of the extracted core
     - fixed
   * - H12
     - low
     - In high gain the switch gives rfout a DC path to vss, so a DC-coupled load is shorted.
     - The datasheet states that the load on rfout must be AC-coupled.
     - the datasheet
     - fixed in the text
   * - H13
     - low
     - No S22 figure is given, while the shunt sets the output match in high gain.
     - ``rfmeas.sparams`` prints the highest S22 over the band, and the datasheet gives it per
       corner between ideal ports and in the nominal package: in high gain it is -3.66 dB at
       ff_1v1_0c between ideal ports and -3.29 dB in the package with the 1 nH supply. The
       specification sets no limit on it.
     - ``sp_high``, ``sp_low``, ``sp_pkg``, ``sp_reg`` (figure only, no row)
     - stated; no limit
   * - H14
     - low
     - Where the regulator's capacitor returns is not stated for the SoC, and it is part of the
       tank that the 15 ohm tie damps.
     - None yet; the package model fixes where it returns.
     - ``sp_reg``
     - open
   * - M1
     - low
     - The datasheet took the model's P1dB as optimistic by the IIP3's margin; a reported
       single-tone run on the extracted core puts it higher.
     - P1dB records called the model's own.
     - none; no row binds compression
     - text only, not rerun
