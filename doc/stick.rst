Stick diagrams and the compiler
===============================

Every ODDS slice is drawn from a stick diagram in ``cells/CELL.stick``. The
diagram says where the transistors stand and how they are wired, and the
compiler in ``odds/compiler.py`` turns it into ``klayout.db`` geometry. The
transistors are the kit's own ``nmos`` and ``pmos`` PCells from SG13_dev,
placed with string parameters (``w='0.74u'``, ``l='0.13u'``, ``ng='1'``).
Everything else, the poly contacts, vias, taps, rails, wells, implants, pins and
boundary, is drawn by our primitives in ``odds/primitives.py`` to the slice
template in ``odds/template.py``.

The schematic of a slice is written apart from its stick diagram, from an hdl21
module in ``odds/netlists.py``, so that LVS compares two independent
descriptions of the cell.

An example
----------

``cells/odds_delay_1.stick`` is the whole delay stage::

   cell odds_delay_1
   sites 5
   nets A Y mid

   column first 0.62
   column second 1.64

   pmos first  1.12u VDD A mid
   nmos first  0.74u VSS A mid
   pmos second 1.12u VDD mid Y
   nmos second 0.74u VSS mid Y

   contact first A 0.47 1.89 h
   via1 A 0.47 1.89
   strap Metal1 A 0.325 1.62 0.615 1.995

   contact second mid 1.49 1.60
   strap Metal1 mid 0.795 1.47 1.57 1.73

   via1 Y 1.895 1.89

   pin A Metal2 4 left 0.72
   pin Y Metal2 4 1.68 right

Each column holds at most one PMOS and one NMOS, centred on the column's x.
A device line gives the width and the nets of the left diffusion, the gate and
the right diffusion. The compiler then does the routine wiring on its own:

* a diffusion on VSS (NMOS) or VDD (PMOS) gets a Metal1 strap into its rail;
* the NMOS and PMOS of one column whose left (or right) diffusions carry the
  same signal are joined by a vertical Metal1 strap between the rows;
* the two gates of a column on the same net are joined in poly.

What is left, the gate contacts, the straps between columns, the vias and the
pins, is written out in the diagram. All coordinates are in um, from the
slice's lower-left corner.

Statements
----------

.. list-table::
   :header-rows: 1

   * - Statement
     - Meaning
   * - ``cell NAME``
     - name of the slice and of its GDS top cell
   * - ``sites N`` or ``width UM``
     - width, a whole number of 0.48 um sites
   * - ``nets NAME ...``
     - signal nets; VDD and VSS always exist
   * - ``column NAME X``
     - a gate column at x
   * - ``pmos COLUMN W LEFT GATE RIGHT``, ``nmos ...``
     - a transistor; ``W`` as the PCell takes it, such as ``0.74u``
   * - ``contact COLUMN NET X Y [h|v]``
     - a poly contact joined to that column's gate; ``h`` puts the Metal1
       endcaps along x, ``v`` (the default) along y
   * - ``strap LAYER NET X1 Y1 X2 Y2``
     - a rectangle on GatPoly, Metal1, Metal2 or Metal3
   * - ``via1 NET X Y``, ``via2 NET X Y``
     - a via with its metal enclosures; the centre is snapped to the 5 nm grid
   * - ``pin NAME LAYER TRACK X1 X2``
     - a Metal2 pin on a track; ``left`` and ``right`` stand for the sides
   * - ``vddt``
     - the test supply: declares the net VDDT and draws its Metal3 strap,
       labelled as the VDDT pin, across the whole width
   * - ``notaps``
     - no substrate or well tap under the rails; only for a slice without
       devices, such as the fill slice

A ``#`` starts a comment.

The test supply
---------------

A test-supply slice such as ``cells/odds_tdelay_1.stick`` has a ``vddt``
line after its sites line. Only PMOS diffusions may name VDDT, and the compiler
does not wire them on its own, because VDDT has no rail. Each source is taken up
through a Via1 and a Via2 to the strap at y = 2.51 to 2.95 um, with a short
Metal2 piece on track 6 joining the vias so that it meets the Metal2 minimum
area. The NWell and the well tap stay on VDD, so the PMOS bodies are on VDD and
not on VDDT. In a block the power grid drops vias onto the strap from above.

Shared diffusions
-----------------

Two devices of one row can share the diffusion between them, as the keeper
inverters and the output inverters of ``cells/odds_sample_1.stick`` do. Their
columns are then placed so that the right contact strip of the left device lies
on the left contact strip of the right one, which for the kit's PCells is
0.51 um apart instead of the 1.02 um of two separate devices::

   column mk 7.735
   column sk 8.245
   nmos mk 0.5u mf m2 VSS
   nmos sk 0.5u VSS s2 sf

Both PCells draw the shared strip and its contacts on the same spot, and the
routine wiring of either device applies to it.

A series stack is written the same way, with an internal net on the shared
side. The NANDs of ``cells/odds_tff_1.stick`` stack their NMOS on ``mx`` and
``sx`` and share the drain of their parallel PMOS::

   column m  7.735
   column mr 8.245
   nmos m  0.74u m2 m1 mx
   nmos mr 0.74u mx RN VSS
   pmos m  1.12u VDD m1 m2
   pmos mr 1.12u m2 RN VDD

The output then lies on the left of ``m`` in the NMOS row and on its right in
the PMOS row, so the diagram joins the two with a Metal1 jog over the gate.
Note that an internal strip carries nothing but its own contacts, and a 0.5u
strip is only 0.08 um2 of Metal1, under the 0.09 um2 of M1.d. It needs a short
``strap Metal1`` of its own net (``sx`` in the T flip-flop). The compiler checks every pair
of neighbours in a row whose Activ meets: they must have the same width, their
strips must line up exactly, and the net on the shared side must be the same.
Anything else would merge two nets in one diffusion, so it is refused at the
line of the right-hand device. A gap between two devices is not checked, and
the 0.21 um of Act.b is left to the kit's DRC deck.

Gates in a crowded channel
--------------------------

Between the rows every signal diffusion carries its vertical strap, so a gate
contact seldom fits on its own column. The flip-flop shows three ways round
this, all written with the statements above:

* A contact may sit beside its column. The compiler runs the poly from the
  gate to the pad at the pad's height, and that poly may pass under a strap.
  The pad is best placed against a strap of its own net, where it needs no
  other wiring (``contact mf clkb 0.95 1.96`` lands on the clkb strap of c1).
* Gates on the same net are joined by a ``strap GatPoly`` between them, so the
  two transmission gates of one clock phase need one contact between them.
  The N and P gates of a transmission gate take opposite phases, so their bars
  run at two heights, 1.31 to 1.46 um and 1.81 to 2.02 um.
* The channel tracks 3 and 4 carry a gate net further, through a Via1 on the
  pad.

Metal1 that passes over the end of a rail strip must keep 0.18 um from it,
which beside the 0.74u and 1.12u devices leaves the band from 1.42 to 2.00 um.
A Via1 on track 4 fits in that band and one on track 3 does not, so the pads
beside a rail strip are wired on track 4.

Rows and tracks
---------------

The NMOS Activ starts at y = 0.50 um, where the poly end cap still clears the
substrate tap's pSD by the 0.30 um of pSD.j. The PMOS Activ ends at
y = 3.30 um, because the PCell's own pSD reaches 0.30 um past it and the
template's pSD stops at 3.60 um. A device that leaves its row is refused.

Pins lie on the Metal2 tracks of the template, centred at y = 0.21 + 0.42k um.
The line track k = 4 is the middle of the slice, so a slice flipped into a
mirrored row keeps its line on the same track. A line pin touches its side of
the slice, and two slices that abut join their line in one Metal2 run. Any other
Metal2 on a track keeps 0.21 um from the side.

A slice on the clock and reset buses carries them as Metal2 pins across its
whole width on tracks 5 and 7, so its own Metal2 may use only the other tracks,
and nothing on Metal2 can cross track 5. The T flip-flop therefore takes CLK
and RN down to their gates over Metal3: a Via2 on the bus track, a Metal3 strap
down to a stub on track 4 (CLK) or track 3 (RN), and a Via1 onto the gate
contact. A Metal2 stub needs 0.72 um of track to meet the Metal2 minimum area,
and keeps Metal2 on the tracks.

Errors
------

The parser and the compiler stop at the first error and name the file, line and
column, for example::

   cells/odds_delay_1.stick:9:22: unknown net 'B' (declare it on the nets line)

They refuse an unknown statement, net, column or layer, a line with a value
missing, a width under the PCell's Wmin of 0.15u, a width under 0.30u that is
off the 10 nm raster (the PCell draws such a finger without contacts), a pin
off the track grid or shorter than 0.72 um, Metal2 ending between 0 and
0.21 um from a side, a width that is not a whole number of sites, a device that
leaves its row, two devices of a row that meet without sharing a diffusion as
described above, and a PCell library that did not load (``create_cell``
returning None). A PCell variant that comes back without contacts is refused
too. Nothing is written for a cell that failed: the GDS is written to a
temporary file and moved into place only when the whole cell was drawn.

Design rules are left to the kit's DRC deck, which signoff runs on every build.

In the GDS
----------

``make`` writes ``build/gds/CELL.gds``. The PCell variants are turned into
plain cells named after the slice (``odds_delay_1_nmos_0p74``), so that two
slices can be read into one layout without a clash of names. The same drawing
code serves the KLayout PCell library ODDS (``odds/library.py``), which keeps
the transistors as live SG13_dev PCells.
