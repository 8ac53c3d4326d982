.. ============================================================================
.. faults.rst      Planted circuit faults and their runs
.. ============================================================================

Planted faults
==============

1 Faults of the drawn DCO
-------------------------

The DCO is drawn, so a slip in its schematic alone is an LVS mismatch, which
the drawn configuration's own check finds. A circuit fault that must move a
row therefore carries its slip in the schematic and in the layout script
alike, as a design change made wrong in both views would, and its
``[[fault]]`` rebuilds the copy with ``make gds``, which draws, extracts and
matches the faulted DCO. The layout fault of ``signoff/dco.toml`` is the
other kind: a slip in the layout script alone, which LVS must catch.

.. list-table::
   :header-rows: 1
   :widths: 24 46 30

   * - Fault
     - Slip
     - Caught by
   * - ``dco_band_pattern_typo``
     - One row of the band bank's unit pattern reads 4240424 for 4241424,
       and the schematic's unit counts follow it, so bit 0 weighs two units
       and bit 1 one
     - ``dco_overlap``: 3.28 % at tt and 24.25 % at fast against 46.0 and
       58.7 % clean (scratch copies of commit 8106a3a, ``signoff sim``)
   * - ``model_fine_ruler_typo``
     - One entry of the fine varactor row's ruler reads 3 for 4, and the
       schematic's varactors follow it, so bit 3 has four fingers and bit 4
       two
     - ``bandwidth_high``: 3.77 MHz at fast against 1.755 MHz clean
       (scratch copy of commit 8106a3a, ``signoff sim ... model``)
   * - ``layout_fine_unit_bit``
     - The fine bank's mixed row draws bit 0's unit as a third unit of
       bit 1, in the layout script only
     - ``lvs`` of ``signoff/dco.toml``

The two circuit faults below were planted in the schematic alone while the
DCO had no layout. They were retired when the DCO was drawn, since the
band node block is one cell for all three nodes and a slip on one node's
switch can't be drawn, and their records are kept below.


2 DCO band switch on the wrong driver (retired)
-----------------------------------------------

The fault ``dco_band_switch_driver`` (``tests/faults/dco_band_switch_driver.patch``)
gates the bit 1 band switch on ring node n2 (``xsw1_2``) from the bit 0
driver ``bon0`` in place of ``bon1``. This is a slip of one net name in the
band bank, of the kind a copied line leaves. The 2-unit capacitor on n2 then
follows band bit 0, so every band 4k+2 runs slower than it should and every
band 4k+1 faster. Bands 4k+2 and 4k+3 are left further apart than the fine
range can bridge, and the least overlap falls.

The configuration's ``[[fault]]`` expects the row ``dco_overlap`` to fail.
The runs below were made with ``signoff sim signoff/kitdcsynth.toml
dco_tuning``, on the worktree and on a copy with the patch applied. The clean
slow run was started by ``make dco CORNER=ss`` at commit cf7a52c, whose DCO,
bias and bench equal those of commit 00c81e4 where the other runs were made.
CPU is user time on one core.

=======  ======  =========  =========  ===========  =====
Run      Corner  f_min MHz  f_max MHz  Overlap %    CPU s
=======  ======  =========  =========  ===========  =====
Clean    tt      500.4      1789.8     49.92        268
Clean    slow    344.9      1355.3     37.37        338
Fault    tt      500.4      1789.8     11.96        296
Fault    slow    344.9      1355.3     -7.60        284
Fault    fast    692.1      2225       32.86        309
=======  ======  =========  =========  ===========  =====

With the fault, bands 9, 13, 17 and 21 run above bands 10, 14, 18 and 22 at
tt, and ``dco_overlap`` misses its 25 % limit at tt and slow. At the fast
corner the fine range is wide enough to bridge the gap, so the row still
passes there. The clean bench was not run at the fast corner. In CI the fault
reruns the bench at all three corners. With the shorter sweep of commit
560d750 that is about 11 minutes of CPU (214, 211 and 225 s of analysis
time at tt, slow and fast, overlap 10.47, -6.85 and 29.68 %).

The bench then grew its supply pushing, head margin and wiring margin runs
and took the overlap over the larger fine range of each pair. The fault was
run again at tt on commit 8deb2e3 with the ``dco_tuning.spice`` of commit
db7457b, which the blocks work had not merged yet. The overlap read 10.74 %
over 11 band pairs, so the row still misses its limit, and the run took 459 s
of CPU. A copy of commit 8deb2e3 with its own bench stopped on an ngspice
error in the head margin runs, so no figure stood. On commit d90cd7c, with
that bench merged, the faulted tt run read the same 10.74 % in 398 s of CPU.

3 First attempt
---------------

The first patch gated the bit 3 switch on node n0 (``xsw3_0``, 8 units)
from ``bon2``. At tt the ``dco_tuning`` run gave no figures at all, because
the measures ``t_last`` and ``i_dco`` found nothing, and a failed measure is
no catch. The sweep then ran each band for 16 periods of the band above it and
needed 14 rising edges. The faulted band 11 carries 8 more units on one node
than band 12, which probably makes it too slow for that window. The smaller
2-unit slip keeps every band within the window.

The same limit of the sweep means that ``dco_tuning`` prints no figure, rather
than a failed overlap, when one band's period exceeds that of the band above
it by more than about 18 %. The sweep of commit 560d750 runs 9 periods of the
band above and needs 8 rising edges, which keeps that limit. With the fault
the largest excess is 13.6 %, at slow.
