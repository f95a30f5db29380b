Double-height template
======================

Every malift cell is two rows of the kit's standard cells high. The lower half
has the orientation of a kit row, with VSS at the bottom, and the upper half is
its mirror image, so the Metal1 rails read VSS, VDD and VSS from bottom to top.
A cell flipped about its X axis therefore keeps its rails, and it abuts the
cells of ``sg13g2_stdcell`` in the rows above and below its middle rail. A cell
that holds thick-oxide devices has a 3.3 V section whose NWell is an island
around the VDD rail, tied to VDDH through a Metal3 strap that runs across the
whole cell.

This page gives every number of the template, the kit rule or the reason behind
it, and the command that checks a generated cell against it. The numbers are
defined once, in ``malift/template.py``, and the generators and the check import
them from there. The plan behind the template is in the malift architecture,
section "Double-height template". The kit rules are cited by their names in
SG13G2 Layout Rules.

Site
----

The cells are placed on the site ``ma_dh``.

============ ===========
property     value
============ ===========
class        ``CORE``
size         0.48 um by 7.56 um
symmetry     ``SYMMETRY X Y``
============ ===========

The site is as wide as the kit's site and twice as high. A block declares it
beside the kit's site with ``initialize_floorplan -site CoreSite
-additional_sites ma_dh``. OpenROAD makes the ``ma_dh`` rows alternate between
the orientations R0 and MX, so a cell must be allowed to flip about X. With
``SYMMETRY Y`` alone the placer would use only every second double row. The
rails of a malift cell are symmetric about its middle, so a cell placed MX
keeps VSS at the bottom and at the top. Its VDDH strap then lies 1.80 um above
the row's origin instead of 5.76 um, and the block lays its Metal3 VDDH stripes
at both heights.

Template numbers
----------------

All values are in um and measured from the lower-left corner of the cell's
outline (prBoundary 189/4), which lies at the origin. The first column is the
name by which the template check cites a row when a cell misses it.

.. list-table::
   :header-rows: 1
   :widths: 18 22 22 38

   * - row
     - value
     - constant
     - rule or reason
   * - width
     - a multiple of 0.48
     - ``SITE_WIDTH``
     - The width of the kit's site, so that malift cells and kit cells share
       one grid of columns.
   * - row height
     - 3.78
     - ``ROW_HEIGHT``
     - The height of the kit's cells.
   * - height
     - 7.56
     - ``HEIGHT``
     - Two kit rows.
   * - VSS rails
     - Metal1, y = -0.22 to 0.22 and 7.34 to 7.78, full width
     - ``VSS_RAILS``, ``RAIL_HALF``
     - The kit's rails are 0.44 um wide and centred on the row's edge, so the
       rails join those of abutted kit cells.
   * - VDD rail
     - Metal1, y = 3.56 to 4.00, full width
     - ``VDD_RAIL``
     - The kit's VDD rail, centred on the edge between the two rows.
   * - labels
     - one label of its net on every rail piece (Metal1 text 8/25) and on the
       strap (Metal3 text 30/25)
     - none
     - The two VSS rails are joined only by the level above, so each piece
       must carry its own label for LVS and the LEF.
   * - substrate ties
     - Activ, y = -0.15 to 0.15 and 7.41 to 7.71, full width
     - ``SUBSTRATE_TIES``
     - The ties of the kit's cells, so that abutted ties merge.
   * - substrate tie pSD
     - y = -0.18 to 0.18 and 7.38 to 7.74, reaching 0.07 past each side
     - ``TIE_PSD``, ``PSD_PAST_SIDE``
     - pSD.c1 asks 0.03 of pSD over P+Activ in PWell. The pSD of the kit's
       cells reaches 0.07 past each side, and so does the template's.
   * - tie contacts
     - centres at x = 0.24 + k * 0.48
     - ``TIE_CONT_OFFSET``, ``TIE_CONT_PITCH``
     - The contacts of the kit's ties. A neighbour's contacts, abutted or
       mirrored, fall on the same positions and keep Cnt.b (0.18).
   * - 1.2 V NWell tie
     - Activ, y = 3.63 to 3.93 in the 1.2 V section
     - ``NWELL_TIE``
     - The NWell tie of the kit's cells, under the VDD rail.
   * - 1.2 V NWell
     - y = 1.75 to 5.81, 0.24 past the cell's side where it reaches it
     - ``NWELL_1V2``, ``NWELL_PAST_SIDE``
     - The kit's NWell (y = 1.75 to 4.17 in one row) and its mirror image,
       merged across the VDD rail.
   * - pSD over PMOS
     - y = 1.76 to 3.60 and 3.96 to 5.80
     - ``PSD_PMOS``
     - The pSD of the kit's cells over their PMOS.
   * - VDDH strap
     - Metal3, full width, centred at y = 5.76, 0.50 wide
     - ``VDDH_STRAP_CENTRE``, ``VDDH_STRAP_WIDTH``
     - The strap lies clear of every Metal1 rail, because the block's via
       stacks from the rails to the upper grid need Metal2 to Metal5 free
       above the rails. Its width follows Design review of the architecture,
       DR-9.
   * - ThickGateOx side margin
     - 0.43 from each side
     - ``TGO_SIDE_MARGIN``
     - Half of TGO.e (0.86), so two abutted malift cells keep 0.86 between
       their ThickGateOx shapes (Design review of the architecture, DR-7).
   * - thick N+Activ side margin
     - 0.86 from each side within y = 1.13 to 6.43
     - ``THICK_NACT_SIDE_MARGIN``, ``THICK_NACT_MARGIN_BAND``
     - NW.d1 (0.62) against a kit neighbour's NWell, which reaches 0.24 into
       the cell. The band is the neighbour's NWell (y = 1.75 to 5.81) widened
       by 0.62 on both ends.
   * - 3.3 V island to NWell
     - 1.80 from every other NWell
     - ``ISLAND_TO_NWELL``
     - NW.b1 (1.80), the PWell between NWell regions of different nets.
   * - 3.3 V island to side
     - 2.04 from each side
     - ``ISLAND_TO_SIDE``
     - NW.b1 (1.80) plus the 0.24 that a kit neighbour's NWell reaches into
       the cell.

Thick N+Activ is Activ under ThickGateOx that pSD does not cover. Outside the
band of its row, no neighbour's NWell lies within NW.d1, so a thick NMOS may come
closer to the side there.

3.3 V section
-------------

The 3.3 V NWell of a cell is an island around the VDD rail, tied to VDDH by its
own tie and a via stack to the strap. The VDD rail crosses the island on Metal1
with no contact. No NWell tie lies under the VDD rail inside the island, and no
device supplied from VDD sits in it, because its body would be at VDDH. The
thick-oxide devices inside and around the island follow the kit's rules for
ThickGateOx (TGO.a, TGO.b, TGO.c and TGO.f) and for NWell around thick-oxide
Activ (NW.c1 and NW.d1, both 0.62). The template sets only the island's
distances to the cell's sides and to other NWell regions, and the ThickGateOx
and thick N+Activ margins to the sides.

ma_tapdh ties both substrate rails and the 1.2 V NWell with wide ties and
closes a double-height run at each end. It must be placed at most 20 um from
every malift cell in a block, the limit of the kit's latch-up rules LU.a and
LU.b.

Checking a cell
---------------

The template check reads a cell's GDS with klayout.db and prints one line per
item of the template. You run it on a generated cell as follows.

.. code-block:: console

   python -m malift.templatecheck build/gds/ma_lsdvf4_1.gds ma_lsdvf4_1

``make templatecheck`` runs it on every cell of the library. The check covers
the outline, the three rails and their labels, the VDDH strap where the cell
has a VDDH label, both substrate ties with their pSD, the tie contacts, the
ThickGateOx and thick N+Activ side margins, the 1.2 V NWell, and the 3.3 V
island's distances to the sides and to other NWell regions. The rails, the
strap and the tie Activ must span exactly the template's y range across the
full width, and the tie pSD must cover at least its range. A line that misses
names the number found, the template's number and the row of the table above.
The command exits with a non-zero status on any miss, and also when the file is
missing, cannot be read or holds no cell of the given name.

The item "tie contacts" judges every Cont shape whose centre lies within the y
range of a substrate tie or of the 1.2 V NWell tie, at any x. The NWell tie's
range is judged across the full width, including a 3.3 V island, because it
lies under the VDD rail. Each such contact must be a rectangle centred on the
centre line of its tie and on the grid of the row "tie contacts" inside the
outline. Each substrate tie must hold at least one contact, and the 1.2 V NWell
tie may hold none. The wide ties of ma_tapdh add a column of contacts at
x = 0.48, and the nearest of its rows lies 0.19 um outside the tie ranges, so
the item does not judge them.

The item "1.2 V NWell" judges every NWell polygon that holds no ThickGateOx
PMOS gate. Each must be a rectangle over the y range of the row "1.2 V NWell".
A kit neighbour's NWell reaches 0.24 um into the cell, and NW.b (0.62 um, same
net) applies between it and an NWell edge that stops inside the cell. A left or
right edge must therefore either reach exactly 0.24 um past its side, or stop
at least 0.86 um inside it. An edge anywhere in between counts as reaching the
side and misses, and so does an edge more than 0.24 um past the side. N+
Activ in the y range of the 1.2 V NWell tie, outside the 3.3 V islands, must
lie under a 1.2 V NWell. A cell with neither a 1.2 V NWell nor such a tie
passes this item.

The following lines are part of the output of the command above for the
current generator of ma_lsdvf4_1.

.. code-block:: text

   ma_lsdvf4_1: ok   tie contacts: 25 contacts in the bottom substrate tie, 25 in the top substrate tie and 2 in the 1.2 V NWell tie, all at x = 0.24 + k * 0.48 um inside the outline on the tie's centre line
   ma_lsdvf4_1: ok   ThickGateOx side margin: ThickGateOx lies 3.340 um from the left side and 0.430 um from the right side
   ma_lsdvf4_1: ok   thick N+Activ side margin: thick N+Activ in y 1.13 to 6.43 um lies 3.610 um from the left side and 1.770 um from the right side
   ma_lsdvf4_1: ok   1.2 V NWell: NWell at x -0.240 to 1.590 um, y 1.750 to 5.810 um
   ma_lsdvf4_1: ok   3.3 V island to side: the 3.3 V NWell lies 3.390 um from the left side and 2.140 um from the right side
   ma_lsdvf4_1: ok   3.3 V island to NWell: nearest other NWell 1.800 um from an island
   ma_lsdvf4_1: 13 items, 0 missed

The check covers only the project's own numbers, which the sign-off does not
know. DRC, LVS, LEF and abutment with the kit's cells are judged by
``signoff run signoff/malift.toml``.

How the cells are drawn
-----------------------

The rule values and layer numbers of the generators are read from the
PDKMaster technology of c4m-pdk-ihpsg13g2 (``malift/tech.py``). The gate and
Activ overhangs of each transistor finger come from PDKMaster's own device
layout (``finger_extents`` in ``malift/devices.py``). The cells are composed
with klayout.db, which also writes their GDS, because the canvas of
c4m-flexcell builds single-height cells with one supply and cannot place a
3.3 V island with its own NWell, ThickGateOx region and VDDH strap. No
c4m-flexcell cell is used.

Numbers the kit's DRC changed
-----------------------------

None of the architecture's template numbers had to change. The runs of
``signoff run signoff/malift.toml --only drc,abutment`` made while the layouts
were written added the following details below the template level, in the
layout of the cells.

* Thin NMOS Activ starts at y = 0.48, so that its gates keep 0.30 from the
  substrate tie's pSD (pSD.j).
* Thick NMOS Activ starts at y = 0.74. ThickGateOx then keeps 0.27 from the
  substrate tie's Activ (TGO.b) while covering the device, and the Metal1
  strap under the device keeps 0.22 from the wide VSS rail (M1.e).
* ThickGateOx runs from y = 0.43 to 7.13. It keeps half of TGO.e from the
  cell's top and bottom edges, as from its sides, and at least TGO.b from the
  substrate ties.
* The wide ties of ma_tapdh keep 0.30 clear of the cell's sides, so that a kit
  neighbour's Activ and pSD meet Act.b, pSD.d and pSD.e.
* The contacts of the wide ties stay on rows 0.34 apart (Cont width plus Cnt.b),
  counted from the row of the rail contacts, so that the contacts of a mirrored
  neighbour coincide with them and Cnt.b holds.
