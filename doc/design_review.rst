Design review
=============

The plan of nailbias-lna was reviewed before design work by reviewers who had no part in it. They
worked concrete cases through the plan by hand and reported the faults below, each with its failing
case. A second reading of the plan added case S1. The table keeps each fault, the fix, the test or
run that covers it, and where it stands after the first whole circuit. Figures named here come from
the schematic at the corner given, in the CI run of ``signoff run signoff/lna.toml``.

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
     - fixed in part: drop 8.2 dB at 1.6 GHz (tt); high gain 24.2 dB and low power 15.7 dB at ss_0v9_70c, both above the budget, so the gain is about 7 dB over the aim
   * - R2
     - high
     - Replicas at 1/40 gave a 7 to 12% stage current error and a gain sigma near 0.8 dB, so all
       40 mismatch samples passing was unlikely.
     - Replicas are 1/20 of their RF device, in whole fingers of the RF finger width.
     - ``gain_1g6``, 40 samples at ss_0v9_0c, and ``make mismatch``
     - fixed: lowest of 40 samples 27.3 dB; ``make mismatch`` (300 samples) lowest 27.1 dB, sigma 0.32 dB
   * - R3
     - high
     - M1's current through Ls lifts its source above a grounded replica's, and a DC-coupled rfin
       lets the port's 50 ohm carry bias current.
     - rfin is DC-blocked on chip by an 8 pF MIM cap. M1's replica takes its source from s1.
     - ``bias_ratio``, every corner, rfin open, on 50 ohm and shorted
     - fixed: rfin open, on 50 ohm and shorted give the same ratio at every corner
   * - R4
     - high
     - A configuration of kind models alone could read PASS with the core undrawn.
     - ``signoff/lna_core.toml`` (kind analog) exists from the first landing, so DRC, LVS and
       extraction fail and stand in ``signoff/pending`` until the core is drawn.
     - ``signoff run signoff/lna_core.toml``
     - open: the core is not drawn, verdict OPEN
   * - R5
     - medium
     - With vpw stuck at 0 V the replicas still set every current and every row passes with the
       technique dead.
     - Project row ``body_bias`` holds ``startup.vpw_v`` between 0.15 and 0.30 V at every corner.
     - ``body_bias``; planted fault ``bbgen_tap_short``
     - fixed: vpw 0.241 to 0.271 V; the planted fault fails the row
   * - R6
     - medium
     - A diode replica sits at VDS = VGS while its RF device sits near vdd, so channel-length
       modulation and DIBL raise the RF current by 13 to 40%.
     - RF devices use L = 0.18 um, and a res_high_po resistor in series with each load inductor
       brings the RF drain down towards the replica's VGS.
     - ``bias_ratio`` (both modes, every corner), ``power`` at tt
     - open: 8.0 % at tt, 13.9 % at ff_1v1_0c in low-power mode, listed in pending
   * - R7
     - medium
     - A p-well bias of 0.40 to 0.45 V lies beyond the VBS range of the nfet_01v8 model.
     - vpw is held between 0.15 and 0.30 V.
     - ``body_bias`` at every corner
     - fixed: vpw at most 0.271 V
   * - R8
     - medium
     - A kit diode clamp rises in current more slowly with temperature than the BSIM junctions of
       the RF devices, so the RF junctions could carry 136 uA hot.
     - vpw is a res_high_po fraction of a replica's VGS. The clamp is an nfet_01v8 source junction
       fed through its own resistor.
     - ``ibody`` at ff_1v1_70c, ``make vpw-sweep``
     - fixed: 0.011 uA at ff_1v1_70c, and 2.2 uA with the wells forced to 0.45 V (``make vpw-sweep``); the clamp current is not printed by ``ibody``
   * - R9
     - medium
     - A common-gate load of 224 ohm made the 4 Rs / RL term alone 0.6 to 0.9, so NF did not close
       at 70 C.
     - The common-gate load is a large L1 with a small series resistor.
     - ``noise_high`` at every corner, largest contributions printed
     - fixed: NF 4.38 dB (tt) and 5.33 dB at worst (ss_0v9_70c)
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
     - fixed in part: drop 8.2 dB at 1.6 GHz (tt); high gain 24.2 dB and low power 15.7 dB at ss_0v9_70c, both above the budget, so the gain is about 7 dB over the aim2
   * - R13
     - low
     - A start-up transient with a slow bias network took 30 to 80 minutes.
     - Bias and well time constants of 0.1 us or less, and the tone starts after the bias settles.
     - ``startup`` run time in the CI log
     - fixed in part: drop 8.2 dB at 1.6 GHz (tt); high gain 24.2 dB and low power 15.7 dB at ss_0v9_70c, both above the budget, so the gain is about 7 dB over the aim3
   * - S1
     - high
     - Every binding row was judged in the kind-models configuration, where schematics are
       simulated. Once DRC, LVS and extraction passed, a detuned extracted core could still sign off.
     - ``signoff/lna_core.toml`` holds the rows that the specification binds on the extracted core
       (gain, NF, S11, K and delta at every corner), with the same benches placing the extracted
       core inside the six inductors. They fail while the core is undrawn.
     - ``signoff run signoff/lna_core.toml``
     - fixed: the rows fail while the core is undrawn and stand in ``signoff/pending``
