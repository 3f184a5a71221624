Switching sequence
==================

Every unary source of fogs_array is split into four quarter-cells of 4 units, placed at (x, y), (-x, y), (x, -y) and (-x, -y) about the array centre. A linear threshold gradient therefore cancels inside each source and only the quadratic part (the bowl) is left. The order in which the sources are switched is the optimized permuting sequence of Starzyk and Mohn, Cost-Oriented Design of a 14-bit Current Steering DAC Macrocell, section 3. Its purpose is to keep the accumulated bowl error near zero at every code. Unary source k is the source switched on at thermometer level k, so the placement carries the sequence and the encoder stays a plain two-level thermometer encoder.

Geometry
--------

For U unary bits each quadrant is a square of S x S sites with S x S = 2^U (S = 4 for the 8-bit macrocell, S = 8 for the 10-bit variant). A site is a 2 x 2 footprint of unit slots. It holds one quarter-cell of one of the 2^U - 1 unary sources, or the quadrant's binary block. The active grid of 4S x 4S unit slots (16 x 16 for U = 4) is surrounded by the ring of dummy units, which carries no current and is not in the table.

Coordinates are normalised so that the outer edges of the active grid are at -1 and +1 on both axes. A site's position is the centre of its footprint, so the sites of one quadrant lie at (i + 0.5) / S for i = 0 to S - 1.

The binary block of each quadrant holds four unit slots. The 8 LSB source has two units on a diagonal of every block, the 4 LSB source one unit in every block, the 2 LSB source one unit in the pp and mm blocks, the 1 LSB source one unit in the mp block, and a dummy unit (element D) takes the matching slot in the pm block. The four blocks are mirror images of each other about both axes, so the linear gradient also cancels in the 8, 4 and 2 LSB sources.

Building the sequence
---------------------

The error of a site is the threshold shift averaged over its four mirror positions. With the gradient model below this is the bowl alone. The binary block is placed first, at the site whose error is nearest the mean over all sites, because the block adds a ramp inside every 16-code segment whose slope is set by its own error against the mean. Where several sites tie, each is tried and the one giving the lowest INL is kept.

The sequence then starts at the site whose error is nearest half the spatial average. Each following level takes the free site that keeps the accumulated error closest to zero. The accumulated error is the sum of every switched source's deviation from the mean unit error. A candidate is scored at both ends of the binary ramp that follows it, so the block counts in the objective. Remaining ties go to the first site in row order, which makes the result reproducible.

Two orders are built on the same physical array for comparison. The row-column order switches the sites in rows from the array centre outward, skipping the binary block. The simply symmetric order switches them by increasing distance from the array centre, each site followed by its mirror about the diagonal. Both cancel the linear gradient and let the bowl accumulate.

The pp quadrant of the 8-bit array is shown below as seen from the array centre at the lower left corner. Numbers are thermometer levels and B is the binary block.

======  =====  =====  =====  =====
y       x =    x =    x =    x =
        0.125  0.375  0.625  0.875
======  =====  =====  =====  =====
0.875   5      7      12     14
0.625   9      6      B      10
0.375   13     1      4      2
0.125   15     11     8      3
======  =====  =====  =====  =====

Gradient model
--------------

The threshold shift in millivolts at a device centre (x, y) is

    dVT = 2 x + 2 y + 1.5 (x^2 + y^2)

which is 4 mV from edge to edge along each axis plus a 3 mV bowl from the centre to a corner. A larger magnitude of threshold means less current. The sequence module uses the linear-current approximation, in which every unit current is scaled by 1 - 0.0033 dVT (0.33 % per mV at an overdrive of 0.6 V). A quarter-cell takes the shift at its own centre and a binary unit at the centre of its single slot.

Results
-------

The figures below are the INL from the gradient alone, calculated by fogs/sequence.py in the linear-current approximation with an endpoint line. They come from no circuit simulation. The linearity testbench measures the same quantity on transistors as the inl_gradient and inl_gradient_rowcol rows.

===================  ==================  ==================
Order                4 unary bits (LSB)  6 unary bits (LSB)
===================  ==================  ==================
optimized            0.050               0.055
row-column           0.189               0.724
simply symmetric     0.219               0.878
===================  ==================  ==================

The binary block sits at site (2, 2) for 4 unary bits and at site (5, 3) for 6, counted as (column, row) from the array centre.

Sequence table
--------------

The table fogs/sequence_table.csv is generated by the sequence module and committed with it. It must not be edited by hand. It is regenerated with::

    python3 -m fogs.sequence --bits 4 --write fogs/sequence_table.csv

and the test suite fails if the committed file differs from what the module writes. Without --write the command prints the three INL figures. Testbenches read the table with fogs.sequence.load_table.

The first line is a comment, the second the column names. There is one row for every current-carrying device of the 8-bit array, 76 rows in all.

=============  ==============================================================
Column         Content
=============  ==============================================================
net            drain net of the current-source device
element        T1 to T15 for a unary source, B3 to B0 for a binary source,
               D for the dummy unit
units          4 for a quarter-cell, 1 for a binary or dummy unit
x, y           normalised centre of the device footprint
rowcol_level   thermometer level at which the row-column order switches this
               element, empty for binary and dummy units
=============  ==============================================================

Net names carry the quadrant as two letters, the signs of x and of y, with m for minus.

==============================  =====================================
Net                             Device
==============================  =====================================
q01pp to q15mm                  quarter-cell of unary source 1 to 15
b3pp1, b3pp2 to b3mm1, b3mm2    units of the 8 LSB source
b2pp, b2mp, b2pm, b2mm          units of the 4 LSB source
b1pp, b1mm                      units of the 2 LSB source
b0mp                            unit of the 1 LSB source
dpm                             dummy unit
==============================  =====================================

A testbench drives the array in row-column order by turning on every unary element whose rowcol_level is at or below the thermometer level, in place of every element whose own number is at or below it. The function fogs.sequence.rowcol_permutation gives the same mapping from level to element.

Applying the gradient
---------------------

fogs.gradient.apply adds the threshold shift to a copy of a netlist. Inside the fogs_array subcircuit it selects every sg13_hv_pmos, as an X or an M line, whose gate is VBP and whose two diffusions are AVDD and a table net, in either order. The gate of each selected device is moved to a new node, and a voltage source of dVT from that node to VBP is added beside it, so the gate sits dVT above VBP. Every finger of a split source gets the shift of its table net. Node names are matched without regard to case.

The function refuses a netlist in which a table net has no device, in which the widths found for a net (w times m) differ from units times the unit width by more than 1e-6 of it, or in which a device on VBP and AVDD drains into a net that is not in the table. fogs.gradient.apply_with_report also returns, for every net, its devices, their total width and the shift applied.
