fogs_array layout
=================

The unit-source array is drawn by layout/fogs_array.py, a klayout.db script that places the kit's sg13_hv_pmos PCells (pmosHV in the library SG13_dev) and draws the wiring of this array. ``make layout`` writes build/layout/fogs_array.gds with the top cell fogs_array. The placement is read at run time from fogs/sequence_table.csv, so the layout follows the switching sequence without a copy of it. The GDS is not committed, only the scripts and the picture below.

.. figure:: plots/fogs_array.png

   The drawn array from Activ to Metal5, made by ``make array-plot``. The AVDD grid in TopMetal1 and TopMetal2 is hidden.

Floorplan
---------

The array is a grid of 18 x 18 unit slots at a pitch of 6 um. The 16 x 16 active slots in the middle hold the 60 quarter-cells, the 15 binary units and the active dummy. The outer ring of 68 slots holds dummy units. An n-well ring with taps surrounds the grid, and one n-well covers the whole array. The drawn outline is 122 um by 112.5 um (13725 um2), feed bars included.

The element lines leave the array at the top edge, which faces fogs_switch. The bias lines end on bars at the left and right edges, and AVDD is fed from bars at both sides.

============  ==========  ======================================================================
Port          Layer       Place
============  ==========  ======================================================================
AVDD          TopMetal2   two feed bars, 5.5 um outside the left and right edges of the slot grid
VBP           Metal3      bars 2.6 um outside the left and right edges
VBC           Metal3      bars 1.8 um outside the left and right edges
IU1 to IU15   Metal5      trunks ending 2.5 um above the top edge, at x = 47.6 to 56.9 um
IB0 to IB3    Metal5      trunks ending 2.5 um above the top edge, at x = 59.5 to 61.0 um
============  ==========  ======================================================================

Coordinates are in um from the lower left corner of the slot grid. Every port is labelled on its metal in the top cell, with the text datatype 25.

Unit slot
---------

A slot holds one current-source finger (3.88 um by 1.27 um) with one cascode finger (3.88 um by 0.5 um) above it. Both PCells are turned by 90 degrees so that the channel width runs along x. Every finger of the array is placed in the same orientation, by translation alone, and its current flows upward from the AVDD rail at the bottom of the slot to the drain at the top.

=================  ===========  =======================================================
Height in slot     Layer        Use
=================  ===========  =======================================================
0.2 to 0.73 um     Metal1       AVDD rail on the source diffusion, n-well tap at its end
0.84 to 2.11 um    GatPoly      source gate (VBP)
1.48 to 1.76 um    Metal1       VBP line across the slot, over the source gate
1.6 to 2.88 um     Metal2       node strap over the source gate
2.22 to 2.93 um    Metal1       node between source drain and cascode source
3.04 to 3.54 um    GatPoly      cascode gate (VBC)
3.16 to 3.42 um    Metal1       VBC line across the slot, over the cascode gate
3.66 to 3.94 um    Metal2       drain strap
=================  ===========  =======================================================

Both gates are contacted in the left 1.2 um of the slot. In an active slot a short Metal1 jog joins each gate contact to its line. In a dummy slot the source gate contact drops to the AVDD rail instead, the cascode gate contact joins the drain, and a Metal2 bar ties node and drain to the rail, so every terminal of a dummy is on AVDD. The bias lines pass over the dummy gates without touching them.

Each slot has its own AVDD stack from the rail to TopMetal1 (two cuts on each via level, one TopVia1), near its right edge, and its own n-well tap. The tap keeps every P+ diffusion well within the 20 um of LU.a (SG13G2 Layout Rules, section 7.2.2), which the ring alone cannot do across a 108 um grid. The Metal1 rail stops 0.26 um short of the next slot, so each source draws its current through its own stack.

Wiring
------

AVDD is a grid of TopMetal1 stripes, one a slot row, and TopMetal2 stripes, one a slot column, both 3 um wide and joined by a TopVia2 at every crossing. Each TopMetal1 stripe runs out to a TopMetal2 feed bar at both sides.

VBP and VBC are Metal1 lines, one of each a slot row, laid over the gates they drive. At both ends of the row they change to Metal2 and end on Metal3 bars, which join all rows.

A quarter-cell joins the node straps of its four slots. The straps of a slot row are one piece of Metal2 across both slots, and a Metal3 link joins the two rows. Its four cascode drains are joined on the element's line. A binary unit has its own node strap.

Each element line consists of two Metal3 column lines, a Metal4 joiner and a Metal5 trunk. A band of two slot columns carries the column lines of the sources placed in it. The column lines run over the full height of the active grid, and each Metal2 drain strap reaches its own line through a Via2. The quarter-cells at (x, y) and (x, -y) share the line of their band, and those at (-x, y) and (-x, -y) the line of the mirrored band. The two column lines of an element are joined by a Metal4 joiner between the AVDD stacks of the two slot rows next to the array centre. Its Metal5 trunk leaves the joiner midway between the two column lines and runs up to the top edge. In a band the unary lines take 0.5 um steps from a start that differs between the four band pairs, so the 15 unary trunks fall at different places, 0.5 um apart, and each sits exactly midway between its own column lines.

Every joiner spans the same width and every trunk the same height. AVDD shields close each group of unary lines (Metal3 lines in the bands, Metal4 strips beside the joiners, Metal5 strips beside the trunks), so every unary line has a neighbour at the same spacing on both sides in all three layers.

Matching measures
-----------------

Common centroid
   The four quarter-cells of every unary source sit at (x, y), (-x, y), (x, -y) and (-x, -y), and the binary units of the 8, 4 and 2 LSB sources are mirrored in the same way, so a linear gradient cancels in each of them. The quadrants are mirror images in placement only.

One orientation
   Every source and cascode finger is placed by translation alone, with the same current direction, because an orientation difference is a systematic error that no placement cancels.

Dummies
   The ring of 68 dummy slots gives every active slot the same surroundings, and the active dummy (dpm) fills the binary block of the pm quadrant. A dummy is a complete unit with every terminal on AVDD.

Equal branches
   The left and right branches of a unary source are equal, because its trunk leaves the joiner midway between its column lines. The upper and lower branches differ by twice the joiner's offset from the middle of the straps (54.8 um). The joiners nearest that height go to the sources nearest the array centre, whose branches are shortest. The largest difference is 7.8 um (T14), and the largest relative one 10.8 % of the mean branch (T6).

Equal line capacitance
   Every unary line has the same shape and the same neighbours, so the 15 unary lines lie within 1.9 % of each other (table below) against the 20 % allowed.

AVDD drop
---------

The extraction is capacitance only, so the AVDD drop is calculated from the drawn widths by layout/array_figures.py. The script solves the node voltages of the TopMetal1 and TopMetal2 grid, the TopVia2 at each crossing and one stack a slot, with the two feed bars held at AVDD and 4.12 mA / 255 drawn at the rail of every active unit. The sheet resistances are those of the SG13G2 Process Specification, section 2.13 (Resistances, Line Width Deltas, Temperature Coefficients), and the resistance of each cut is from section 2.14 (Contact & Via Resistances). The Metal4 and Metal5 shields, which are AVDD as well, are left out, so the figures are an upper bound.

The target case takes 18 mohm/sq for TopMetal1, 11 mohm/sq for TopMetal2, 9 ohm for Via1 to Via4, 2.2 ohm for TopVia1 and 1.1 ohm for TopVia2. The worst case takes the maximum of each (21 and 14.5 mohm/sq, 20, 4 and 2.2 ohm) and raises all of them by 3800 ppm/K to 125 C.

===========  ==================  =====================
Case         Largest drop (mV)   Across sources (mV)
===========  ==================  =====================
target       0.479               0.017
worst        1.366               0.028
===========  ==================  =====================

The largest drop is almost all the stack of a slot, about 20 ohm at target values, which every source sees alike. What the gradient sees is the difference across the 255 sources, 0.017 mV at target values and 0.028 mV at the worst, against the budget of 0.2 mV.

Element-line capacitance
------------------------

The capacitances below are the sums of every capacitor on each line in build/extracted/fogs_array.spice, written by ``signoff extract signoff/fogs_array.toml fogs_array`` (Magic, capacitance only) and summed by layout/array_figures.py. Coupling to other nets is counted in the total. The junction capacitance of the cascode drains is in the device models, not in these figures.

=====  ==========  ===========  =====  ==========  ===========
Line   Total (fF)  to VBC (fF)  Line   Total (fF)  to VBC (fF)
=====  ==========  ===========  =====  ==========  ===========
IU1    148.1       12.3         IU11   147.3       12.2
IU2    145.9       12.0         IU12   146.0       12.2
IU3    146.1       12.0         IU13   147.9       12.8
IU4    146.2       12.2         IU14   145.9       12.1
IU5    148.5       12.8         IU15   148.7       12.5
IU6    147.6       12.6         IB0    81.7        1.0
IU7    147.2       12.3         IB1    127.5       1.7
IU8    146.3       12.2         IB2    119.1       3.4
IU9    148.4       12.8         IB3    127.8       6.2
IU10   145.9       12.3
=====  ==========  ===========  =====  ==========  ===========

The unary lines lie between 145.9 and 148.7 fF. Their coupling to VBC is between 12.0 and 12.8 fF and to VBP below 0.9 fF. The binary lines have no requirement and carry fewer straps.

Positions
---------

Every quarter-cell node and binary node is labelled with its net name on its Metal2 node strap, at a point over the gate of the source finger in the lower left slot of its site. The gate centroid of a slot lies 0.14 um right of and 1.525 um below the slot centre, so every position read from the gates is shifted from the table by +0.003 in x and -0.032 in y (normalised), alike for all sources.

Verification
------------

``signoff run signoff/fogs_array.toml --only drc,lvs,pex`` reports no violation of the kit's KLayout deck (antenna and density rules are not run) and an LVS match of 288 devices and 22 ports, after the parallel fingers are merged. The schematic spice/fogs_array.spice carries a cascode beside every ring dummy, as drawn, and no wire loads, which the extraction replaces. The run takes about 20 s on this machine (DRC 14 to 20 s, LVS 6 to 8 s, extraction 5 to 7 s), and ``signoff extract`` alone about 6 s.

The planted layout fault tests/faults/array_drain_slip.patch joins the cascode drains of q07mp to the line of T8 through a Metal4 link, so that T7 carries 12 units and T8 carries 20. Built with ``make layout`` in a copy, it fails LVS (IU7 lacks one device, IU8 has one more), and the extracted netlist that the benches simulate holds 12 cascode fingers on IU7 and 20 on IU8.

Regenerating
------------

=======================================================  ================================================
Command                                                  Result
=======================================================  ================================================
``make layout``                                          build/layout/fogs_array.gds
``make array-plot``                                      doc/plots/fogs_array.png
``signoff extract signoff/fogs_array.toml fogs_array``   build/extracted/fogs_array.spice
``$PYTHON_EXE layout/array_figures.py``                  line capacitances, AVDD drop and branch lengths
=======================================================  ================================================

The make targets use $PYTHON_EXE when it is set and python3 otherwise, and either must import klayout.db.
