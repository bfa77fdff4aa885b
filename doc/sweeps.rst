Recorded sweeps
===============

Three runs are too long or too wide for the sign-off rows and are kept as make targets. Their last
results are recorded here. All are schematic figures.

Gain spread under mismatch
--------------------------

``make mismatch`` runs ``signoff sim signoff/lna.toml gain_1g6 --corner ss_0v9_0c --samples 300``.
S21 at 1.6 GHz in high gain ranged from 27.12 to 28.95 dB over 300 fixed-seed samples, with a
sigma of 0.32 dB. The specification asks for at least 8 dB in each of 40 samples.

Body current against well bias
------------------------------

``make vpw-sweep`` runs ``signoff sim signoff/lna.toml vpw_sweep --corner ff_1v1_70c``, which
disconnects the generator and forces the p-wells. The current into the wells, in high gain, was:

.. list-table::
   :header-rows: 1

   * - well bias (V)
     - 0.15
     - 0.20
     - 0.25
     - 0.30
     - 0.35
     - 0.40
     - 0.45
   * - current (uA)
     - 0.0008
     - 0.0033
     - 0.012
     - 0.046
     - 0.17
     - 0.62
     - 2.2

The generator holds vpw at 0.24 V at this corner, so the junctions carry far less than the
specification's 100 uA even if vpw rose by 0.2 V. Note that the kit's nfet_01v8 model has no
p-well to deep n-well junction, so its leakage is not in these figures.

Crossings
---------

The five sign-off corners put slow transistors with high res/cap at 0.9 V and fast ones with low
res/cap at 1.1 V. ``signoff/crossings.toml`` holds eleven crossings of these that the
specification's ranges also allow, named as in the table below (``lowrc`` and ``highrc`` mark the
passives, and sf and fs have typical ones). At each crossing we run the shortest bench of every
block: ``sp_high``, ``sp_low``, ``noise_high``, ``bias_ratio`` and ``startup`` for the LNA, and the
block testbenches ``bbgen_dc`` and ``bias_bank_dc``. signoff drops a deck's own ``.lib`` line and its
copies of the cells, so the block decks run unchanged. The specification's rows are restated for
the crossings only, because CI judges them at the sign-off corners.

Two start-up benches are new, and run at the sign-off corners too. ``startup_ramp`` ramps the supply
over 10 us in each mode. ``startup_mode_rc`` drives the mode pin through 10 kohm from a source with
1 us edges, rising after a power-up in low power and falling after one in high gain. A tone at a
20 ps step over 10 us would be slow, so both run the long transient at a 5 or 10 ns step, compare
the supply current, vpw and the replica voltages at its end with the operating point, and then run
the 1.6 GHz tone for 200 ns from the operating point. Each takes about 4 s.

``make crossings`` runs ``signoff run signoff/crossings.toml``, outside ``make test``. The figures
below are from the schematic, from one run that took 1 min 38 s with ``SIGNOFF_FLAGS="-j 3"``.
Pairs are high gain / low power. S21 and K are the lowest over their band, NF and S11 the highest.
The start-up gain and vpw are from ``startup``, and the settled gain from the two new benches,
which agree within 0.003 dB.

.. list-table::
   :header-rows: 1

   * - crossing
     - S21 (dB)
     - NF (dB)
     - S11 (dB)
     - K
     - bias ratio (%)
     - start-up gain (dB)
     - settled gain (dB)
     - vpw (V)
     - i1 leg (mV)
     - result
   * - ss_0v9_0c_lowrc
     - 26.0 / 18.2
     - 4.23
     - -7.9 / -10.8
     - 15.2 / 34.2
     - 5.2
     - 28.7 / 21.3
     - 28.7 / 21.2
     - 0.267
     - 61
     - met
   * - ss_0v9_70c_lowrc
     - 23.5 / 15.2
     - 5.24
     - -8.9 / -12.0
     - 20.1 / 50.1
     - 5.1
     - 26.2 / 18.3
     - 26.2 / 18.2
     - 0.251
     - 80
     - met
   * - ff_1v1_0c_highrc
     - 27.7 / 19.6
     - 3.83
     - -7.4 / -11.3
     - 17.7 / 43.5
     - 12.3
     - 28.8 / 22.4
     - 29.0 / 21.2
     - 0.261
     - 291
     - bias ratio missed
   * - ff_1v1_70c_highrc
     - 25.5 / 16.6
     - 4.79
     - -8.7 / -13.5
     - 22.8 / 61.8
     - 11.9
     - 26.7 / 19.5
     - 26.8 / 18.3
     - 0.245
     - 306
     - bias ratio missed
   * - ff_0v9_70c
     - 23.6 / 14.9
     - 4.98
     - -8.9 / -12.4
     - 19.0 / 48.9
     - 4.7
     - 26.7 / 18.3
     - 26.7 / 18.3
     - 0.242
     - 107
     - met
   * - ss_1v1_0c
     - 27.7 / 19.5
     - 4.03
     - -7.5 / -11.1
     - 17.2 / 42.9
     - 12.0
     - 28.6 / 22.1
     - 28.8 / 21.1
     - 0.270
     - 257
     - bias ratio missed
   * - ss_1v1_70c
     - 25.0 / 16.3
     - 5.13
     - -8.7 / -12.9
     - 23.0 / 62.5
     - 11.1
     - 26.1 / 18.9
     - 26.2 / 17.9
     - 0.254
     - 278
     - bias ratio missed
   * - sf_0v9_0c
     - 26.3 / 18.2
     - 4.09
     - -7.9 / -11.8
     - 20.0 / 50.4
     - 5.3
     - 28.6 / 21.1
     - 28.7 / 20.7
     - 0.252
     - 108
     - met
   * - fs_0v9_0c
     - 26.6 / 18.9
     - 4.14
     - -8.2 / -11.3
     - 19.3 / 43.8
     - 5.5
     - 28.4 / 21.2
     - 28.4 / 20.9
     - 0.279
     - 44
     - i1 leg missed
   * - sf_1v1_70c
     - 24.9 / 16.2
     - 4.93
     - -8.7 / -13.2
     - 24.5 / 67.3
     - 9.8
     - 27.3 / 19.2
     - 27.3 / 18.8
     - 0.236
     - 326
     - met
   * - fs_1v1_70c
     - 25.0 / 16.4
     - 4.98
     - -8.6 / -12.8
     - 22.9 / 61.5
     - 13.7
     - 26.9 / 18.9
     - 26.9 / 18.5
     - 0.261
     - 253
     - bias ratio missed

The limits are those of the sign-off rows, and every row not named below was met, abs(delta)
included (0.874 at worst). The block rows ask for at least 56 mV across the i1 legs of the bias
bank, which is their saturation voltage, and for start-up errors of at most 2.5 mV on vpw and 1 %
on the leg currents (0 mV and 0.003 % were seen). The new benches' end state lay within 0.0005 % of
the operating point. Two rows were missed:

* The bias ratio misses at every 1.1 V crossing but ``sf_1v1_70c``, in low-power mode, with 13.7 %
  at worst (M2 at ``fs_1v1_70c``). Slow transistors miss it at 1.1 V too, so the supply drives it
  more than the process. It is the miss listed in ``signoff/pending`` for ``ff_1v1_0c``.
* At ``fs_0v9_0c`` the i1 legs have only 44 mV across them, and ``bias_bank_dc`` gives 112 uA on i1
  against 130 uA. The LNA's own rows are met there.

At the five sign-off corners the new benches and the block benches met every row, with a settled
gain of 25.3 / 17.2 dB at worst (``ss_0v9_70c``).

Note that ``startup`` reads its low-power gain 0.6 us after the mode pin falls. At 1.1 V the stage
currents are still falling then, so its figure lies up to 1.2 dB above the settled gain (22.4
against 21.2 dB at ``ff_1v1_0c_highrc``). A 3.5 us run of the same deck settles at 21.2 dB there, as
S21 from ``sp_low`` does.
