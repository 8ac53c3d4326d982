.. ============================================================================
.. faults.rst      Planted faults and their runs
.. ============================================================================

Planted faults
==============

1 Design
--------

A planted fault is a patch in ``tests/faults/`` that puts a plausible slip
into a copy of the design. Each patch opens with a paragraph that calls it a
deliberate test bug. A ``[[fault]]`` entry of a sign-off configuration names
the patch, the build that the copy needs, and the row or check that must
fail. Sign-off runs it alone on the copy, and the fault is caught only when
it passes on the design and fails there. A crash is no catch.

The DCO is drawn, so a slip in its schematic alone is an LVS mismatch, which
the drawn configuration's own check finds. A circuit fault that must move a
row therefore carries its slip in the schematic and in the layout script
alike, as a design change made wrong in both views would, and its entry
rebuilds the copy with ``make gds``, which draws, extracts and matches the
faulted DCO. The layout fault is the other kind, a slip in the layout script
alone, which LVS must catch. The faults are listed below.

.. list-table::
   :header-rows: 1
   :widths: 24 14 42 20

   * - Fault
     - Configuration
     - Slip
     - Must fail
   * - ``model_fine_ruler_typo``
     - ``kitdcsynth``
     - One entry of the fine varactor row's ruler reads 3 for 4, and the
       schematic's varactors follow it, so bit 3 has four fingers and bit 4
       two
     - ``bandwidth_high``
   * - ``dco_band_pattern_typo``
     - ``kitdcsynth``
     - One row of the band bank's unit pattern reads 4240424 for 4241424,
       and the schematic's unit counts follow it, so bit 0 weighs two units
       and bit 1 one
     - ``dco_overlap``
   * - ``logic_handover_sign``
     - ``kitdcsynth``
     - The band hand-over's fine-code shift has the wrong sign
     - ``logic_bench``
   * - ``layout_fine_unit_bit``
     - ``dco``
     - The fine bank's mixed row draws bit 0's unit as a third unit of
       bit 1, in the layout script only
     - ``lvs``
   * - ``loop_integral_sign``
     - None, run by ``tests/test_lock_hold.py``
     - The loop filter subtracts the integral increment
     - Lock hold of the cold start

The two logic faults and their runs are described in the PLL logic note,
Section 4.3.

2 Results
---------

The runs of the circuit faults are listed below. Each was made with
``signoff sim`` on a scratch copy of commit 8106a3a with the patch applied,
and on a clean copy, at the corners given. The other corners were not run on
these copies.

==========================  ======  ==========================  =======  ======
Fault                       Corner  Figure                      Fault    Clean
==========================  ======  ==========================  =======  ======
``dco_band_pattern_typo``   tt      ``dco_overlap`` (%)         3.28     46.0
``dco_band_pattern_typo``   fast    ``dco_overlap`` (%)         24.25    58.7
``model_fine_ruler_typo``   fast    ``bandwidth_mhz``           3.77     1.755
==========================  ======  ==========================  =======  ======

Both rows miss their limits with the faults (25 % and 2.4 MHz). The layout
fault's run is named by the design review (finding C1).

3 Open items
------------

``dco_tuning_sweep_window``. ``dco_tuning`` gives no figure, rather than a
failed overlap, when one band's period exceeds that of the band above it by
more than about 18 %, which its window of 9 periods of the band above and 8
rising edges allows. A band fault that slows a band further than that is
caught as a run without figures, not as a missed overlap. With the retired
band switch fault the largest excess was 13.6 %, at slow (commit 560d750),
and the excess of ``dco_band_pattern_typo`` was not read.

4 Retired faults
----------------

The faults below were planted in the schematic alone while the DCO had no
layout, and were retired when it was drawn (commit a600c98), since their
slips can't be drawn as the layout stands. Their patches were removed.

.. list-table::
   :header-rows: 1
   :widths: 24 38 38

   * - Fault
     - Slip
     - Last runs
   * - ``dco_band_switch_driver``
     - The bit 1 band switch on ring node n2 gated from the bit 0 driver,
       so bands 4k+2 and 4k+3 lie further apart than the fine range
     - ``dco_overlap`` 10.47, -6.85 and 29.68 % at tt, slow and fast
       (commit 560d750), and 10.74 % at tt on the longer bench (commit
       d90cd7c). The row passed at fast
   * - ``model_fine_bit3_width``
     - The varactor of fine bit 3 drawn with the width and fingers of bit 4
     - At tt on commit 9db124e: ``lock_us`` 9.554, ``bandwidth_mhz`` 1.571,
       ``fit_residual`` 0.0764, so ``bandwidth_low`` and ``model_fit``
       missed

5 Failures and fixes
--------------------

The failure met while planting the faults is listed below with its cause
and fix.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Failure
     - Cause and fix
   * - The first band switch fault, bit 3 on node n0 from ``bon2``, gave no
       ``dco_tuning`` figure at tt
     - The faulted band 11 carried 8 more units on one node than band 12,
       probably too slow for the sweep's window, so the measures found
       nothing, and a failed measure is no catch. The 2-unit slip of
       ``dco_band_switch_driver`` kept every band within the window.
