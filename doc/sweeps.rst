Recorded sweeps
===============

Five runs are too long or too wide for the sign-off rows and are kept as make targets. Their last
results are recorded here, except the model's, which ``make model-records`` writes to
Model records (``doc/model_records.rst``). The mismatch, well-bias and supply runs simulate the drawn core, extracted
with capacitance and its fingers merged, as ``signoff/lna.toml`` does; the crossings are schematic.

Gain spread under mismatch
--------------------------

``make mismatch`` runs ``signoff sim signoff/lna.toml gain_1g6 --corner ss_0v9_0c --samples 300``.
On the circuit of the bias work (commit 611ee97), S21 at 1.6 GHz in high gain ranged from 15.73
to 17.53 dB over 300 fixed-seed samples, with a mean of 16.60 dB and a sigma of 0.29 dB (extracted
core, fingers merged). The bias work took 0.4 dB off the mean at this corner, with M3's high-gain
current. The record of the gain plan (commit 9dbd23c) gave 16.44 to 17.62 dB, that of commit
7390ffd, before the gain plan, 19.65 to 21.06 dB, and that of commit ad576b9, before the package
work, 19.63 to 21.05 dB. The specification asks for at least 8 dB in each of 40 samples.

Body current against well bias
------------------------------

``make vpw-sweep`` runs ``signoff sim signoff/lna.toml vpw_sweep --corner ff_1v1_70c``, which
disconnects the generator and forces the p-wells. The current into the wells and the clamp, in
high gain, was (extracted core, fingers merged, commit 7390ffd):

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
     - 0.0056
     - 0.021
     - 0.079
     - 0.29
     - 1.07
     - 3.76
     - 12.1

The generator holds vpw at 0.24 V at this corner, so the junctions carry far less than the
specification's 100 uA even if vpw rose by 0.2 V. Note that the kit's nfet_01v8 model has no
p-well to deep n-well junction, so its leakage is not in these figures.

Crossings
---------

The five sign-off corners put slow transistors with high res/cap at 0.9 V and fast ones with low
res/cap at 1.1 V. ``benches/crossings.toml`` holds eleven crossings of these that the
specification's ranges also allow, named as in the table below (``lowrc`` and ``highrc`` mark the
passives, and sf and fs have typical ones). It sits outside ``signoff/`` because CI does not run it.
At each crossing we run the shortest bench of every block: ``sp_high``, ``sp_low``, ``noise_high``,
``bias_ratio`` and ``startup`` for the LNA, and the block testbenches ``bbgen_dc`` and
``bias_bank_dc``, which load the generator and the bank with the three stage cells. signoff drops a
deck's own ``.lib`` line and its copies of the cells, so the block decks run unchanged. The
specification's rows are restated for the crossings only, because CI judges them at the sign-off
corners.

Two start-up benches run at the sign-off corners too. ``startup_ramp`` ramps the supply over 10 us
in each mode. ``startup_mode_rc`` drives the mode pin through 10 kohm from a source with 1 us
edges, rising after a power-up in low power and falling after one in high gain. Both run the long
transient at a 5 or 10 ns step, compare the supply current, vpw and the replica voltages at its end
with the operating point, and then run the 1.6 GHz tone for 200 ns from the operating point.

``make crossings`` runs ``signoff run benches/crossings.toml``. The figures below are from the
schematic, from one run of ``make crossings SIGNOFF_FLAGS="-j 3"`` on the circuit of the bias
work (commit 611ee97), which took about 3 min while ``make results`` shared the machine. The table is generated from that run by
``doc/crossings_table.py``. Pairs are high gain / low power. S21 and K are the lowest over their
band, NF and S11 the highest. The start-up gain is from ``startup``, the settled gain from
``startup_ramp``, and vpw is the higher of the two modes in ``startup``.

.. include:: crossings.rst

In that run signoff met every row of the LNA at every crossing. Two rows of the bias bank's own
bench are missed, and both stand in ``signoff/pending``:

* ``bank_headroom``: the i1 legs keep 43 to 46 mV of source-drain voltage at fs_0v9_0c, ss_0v9_0c
  and ss_0v9_0c_lowrc, under their 56 mV saturation voltage, so M1 runs below its design current
  there. M1's replica node sits at M1's VGS plus the drop across Ls's series resistance (about
  90 mV). A wider M1 (20 x 12 um instead of 20 x 9 um) took the headroom at fs_0v9_0c from 35 to
  42 mV and did not close it.
* ``bank_startup``: 0.3 us after the supply ramp the legs are 1.06 % (ff_1v1_0c_highrc) and
  1.11 % (ss_1v1_0c) from their final current, against 1 %. The loop's 2 pF compensation of the
  bias work brought the other corners under 1 % (2.0 % at ss_0v9_0c before). The start-up gain
  rows, read after settling, are met.

Earlier runs on the first circuit missed the bias ratio at every 1.1 V crossing (up to 13.7 %); the
cascoded gain stages closed it, and the ``bias_ratio`` row of ``signoff/lna_bias.toml`` now holds
both supplies and both temperatures at each process corner in CI.

Supply sweep with and without well bias
---------------------------------------

``make fbb-sweep`` runs ``benches/fbb_sweep.sp`` at ss process, 0 and 70 C, with vdd from 0.70 to
0.90 V in 25 mV steps, once with the p-wells fed from the generator and once with them held at
0 V (``wells`` = 1 or 0). The bench takes the band's lowest S21 in both modes from an ``.ac`` run
between 50 ohm ports. On the circuit of the bias work (commit 611ee97, extracted core, fingers
merged) the 36 runs took 16 s. The table and ``doc/lna_fbb_sweep.png`` are generated from that run
by ``doc/fbb_table.py``.

.. include:: fbb_sweep.rst

The well bias buys one 25 mV step of supply, at 0 and 70 C alike, and about 4 dB of high gain at
0.85 V and 0 C. At 0.80 V the bias legs starve, and at 0 C low power loses its gain first. The
aim of 0.80 V with the wells biased, 50 mV below the wells at 0 V, is missed (Design notes,
section "Bias over the reference range").
