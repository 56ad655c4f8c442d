Crossed corners
===============

The locked corners pair slow transistors with low supplies and worst-case passives, and fast transistors with high supplies and best-case passives. Inside the specification's ranges the lane can also meet the crossings, so every block bench has been run once, outside CI, at four more corners. They are defined in ``corners/crossed.toml``, which includes the lane's own configuration, so each bench is judged by the same rows.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Temperature
     - VDD, VCC
     - Resistors and capacitors
     - HBT
   * - ss_cold_high
     - ss
     - -40 C
     - 1.26 V, 2.625 V
     - wcs
     - wcs
   * - ff_hot_low
     - ff
     - 105 C
     - 1.14 V, 2.375 V
     - bcs
     - bcs
   * - ss_hot_bcs
     - ss
     - 105 C
     - 1.14 V, 2.375 V
     - bcs
     - wcs
   * - ff_cold_wcs
     - ff
     - -40 C
     - 1.26 V, 2.625 V
     - wcs
     - bcs

You run a bench at one of them with ``signoff sim corners/crossed.toml BENCH --corner NAME --samples 0``, and ``make crossed`` runs them all. The runs below were made that way on the block netlists of this commit, without mismatch.

Results
-------

.. list-table::
   :header-rows: 1

   * - Bench
     - ss_cold_high
     - ff_hot_low
     - ss_hot_bcs
     - ff_cold_wcs
   * - ``bias``: unit tail at 0.3 V and 1.0 V of drain (90 to 110 uA), settling (20 ns)
     - 96.9 and 107.7 uA, 13.4 ns
     - 94.2 and **111.1 uA**, 10.7 ns
     - 92.0 and 109.6 uA, 14.8 ns
     - 97.8 and 108.1 uA, 7.7 ns
   * - ``ctle``: residual under cal_short (1 mV), peaking at 8 GHz (6 to 9 dB budget)
     - 0.067 mV, 8.1 dB
     - 0.036 mV, 7.2 dB
     - 0.073 mV, 6.2 dB
     - 0.032 mV, **9.6 dB**
   * - ``interp``: INL (15 deg), duty error (2 ps), backward steps and slips (0)
     - 3.50 deg, 0.23 ps, 0, 0
     - 5.28 deg, 0.08 ps, 0, 0
     - 3.10 deg, 0.07 ps, 0, 0
     - 5.89 deg, 0.18 ps, 0, 0
   * - ``sampler``: clock to output (25 ps)
     - 9.7 ps
     - 10.0 ps
     - 13.1 ps
     - 7.6 ps
   * - ``dfe``: loop (55 ps), errors in 70 bits
     - 33.8 ps, 0
     - 31.0 ps, 0
     - 38.1 ps, 0
     - 28.0 ps, 0
   * - ``selforce``: forced swing (0.95), takeover (3 ns)
     - 1.001, 0.54 ns
     - 1.011, 0.49 ns
     - 1.008, 0.77 ns
     - 1.004, 0.36 ns
   * - ``divider``: bit errors, capture margins early and late
     - 0, 31 and 23 ps
     - 0, 32 and 24 ps
     - 0, 32 and 22 ps
     - 0, 31 and 24 ps
   * - ``cml2cmos``: clock duty cycle, clock delay
     - 49.7%, 349 ps
     - 49.0%, 309 ps
     - 48.9%, 431 ps
     - 49.4%, 265 ps
   * - ``deser``: bit errors in 432, word clock duty cycle
     - 0, 50.8%
     - 0, 50.3%
     - 0, 50.9%
     - 0, 50.3%
   * - ``term``: differential resistance
     - 108.2 ohm
     - 91.5 ohm
     - 91.5 ohm
     - 108.2 ohm

Two figures fall outside their limits, and both are listed in ``signoff/pending``. The unit tail at 1.0 V of drain reaches 111.1 uA at ff_hot_low, where the fast hot tails have the least output resistance. The CTLE peaks by 9.6 dB at ff_cold_wcs, where worst-case resistors raise its degeneration. A faster bias start-up that was tried and not kept took 22.6 ns to settle at ss_hot_bcs, whose best-case passives shorten its boost timer (see the bias part of ``doc/design_failures.rst``).
