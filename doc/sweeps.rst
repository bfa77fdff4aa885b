Recorded sweeps
===============

Two sweeps are too long or too wide for the sign-off rows and are kept as make targets. Their last
results are recorded here. Both are schematic figures.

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
