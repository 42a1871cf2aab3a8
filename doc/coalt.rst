coalt library manual
====================

coalt draws matched device arrays for the 3.3 V transistors of the IHP SG13G2 process inside Magic,
and blocks placed and wired from their netlists.
Every command draws one cell and writes two files into the current folder: the layout ``NAME.mag``
and the SPICE subcircuit ``NAME.spice``. ``coalt::block`` also writes the cells of its devices. Both come from the same placement, so every dummy and every
ring tap is in the subcircuit and LVS sees the same devices as the layout.

The package is loaded after the kit's rc file::

    magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
    % lappend auto_path /path/to/coalt/tcl
    % package require coalt

A call that cannot be met stops with a Tcl error whose message names the command and the option,
and writes no file. A cell drawn again under a name already in the session replaces the earlier
one, also after a check has read that cell back from its file.

coalt::mirror
-------------

::

    coalt::mirror NAME -dev D -w W -l L -ratio LIST ?-ref N? ?-pattern P? ?-dummy K? ?-ring R?

draws a ratioed array of unit transistors with a common gate and a common source. A unit is one
transistor of W by L in one finger. ``-ratio {1 2 4 8 16}`` makes five outputs of 1, 2, 4, 8 and 16
units.

.. list-table:: Options
   :header-rows: 1

   * - option
     - values
     - default
   * - ``-dev``
     - ``sg13_hv_nmos`` or ``sg13_hv_pmos``
     - required
   * - ``-w``
     - unit width in um, at least 0.30 and on the 5 nm grid
     - required
   * - ``-l``
     - unit length in um, at least 0.45 and on the 5 nm grid
     - required
   * - ``-ratio``
     - list of unit counts, each a whole number of at least 1
     - required
   * - ``-ref``
     - units of the reference device, 0 for none
     - 1
   * - ``-pattern``
     - ``centroid``, ``interdigit`` (also called ``abba``), ``abab`` or ``row``
     - ``centroid``
   * - ``-dummy``
     - rows and columns of dummy units around the array
     - 1
   * - ``-ring``
     - ``psub`` (NMOS), ``nwell`` (PMOS) or ``none``
     - ``psub`` for NMOS, ``nwell`` for PMOS

The kit allows a width down to 0.15 um, but a unit carries a full row of contacts across its width,
so coalt needs 0.30 um (one contact and its enclosure).

.. list-table:: Ports of the subcircuit, in order
   :header-rows: 1

   * - port
     - connects
   * - ``D0`` .. ``Dn-1``
     - drains of the groups given by ``-ratio``, in the order given
   * - ``DREF``
     - drain of the reference device, present when ``-ref`` is above 0
   * - ``G``
     - common gate
   * - ``S``
     - common source, and every terminal of every dummy
   * - ``B``
     - body, through the ring or tap bar

The reference device is meant to be diode-connected, but DREF and G stay separate ports. The level
above ties them, so that no two ports of the cell share a net and a cascoded reference can also be
built. B is tied to the source rail at the level above (VSS for an NMOS sink).

Patterns
~~~~~~~~

``centroid`` places the units in two dimensions. The grid has no more rows than columns and at most
twice as many columns as rows. Grids are tried in order of spare places, then squareness, and each
grid is also tried with one and two more columns. Places are paired by a half turn about the array
centre, so a group made of such pairs has its centroid exactly on the centre. A group with an odd
unit count leaves one single unit, and the singles of the smallest groups go nearest the centre. An
odd grid puts one single on its centre place, and the other singles share the nearest pairs, two
groups to a pair. The remaining pairs go out nearest first, each to the group with the largest
fraction of its pairs still to place, the smaller group first on a tie.

Each grid's placement is judged by the rules of ``coalt::check centroid`` with the unit's real pitch,
and the first that passes is drawn. A group of n units with its single at a distance d from the centre
has its centroid at d/n, so the singles of small groups need the places nearest the centre. When no
grid passes, the call stops with an error that names ``-ratio`` and writes nothing. Seven groups of
one unit (``-ratio {1 1 1 1 1 1}`` with a reference) are such a list.

.. list-table:: Grids chosen for the binary arrays
   :header-rows: 1

   * - units
     - grid
   * - ``-ratio {1 2 4 8 16} -ref 0`` (31)
     - 4 by 8, one spare
   * - ``-ratio {1 2 4 8 16} -ref 1`` (32)
     - 4 by 8
   * - ``-ratio {1 2 4 8 16} -ref 2`` (33)
     - 5 by 7, two spares

For ``-ratio {1 2 4 8 16}`` with one reference unit, the LSB and the reference sit on one diagonal of
the centre 2 by 2 and bit 1 on the other diagonal.

``interdigit`` uses the same rule on one row, so the row is mirrored about its centre (ABBA for two
equal groups). One row can centre at most two groups of odd unit count, so a list with three or more
is still drawn, and ``coalt::check centroid`` fails it. ``abab`` repeats the groups in turn along one row, and ``row`` places each group whole,
one after the other.

Spare places of the grid are drawn as dummies. ``-dummy 0`` with ``centroid`` is drawn with a
warning, because the outer units then have no neighbours and the centroid check fails the cell.

Layout
~~~~~~

Each unit has its width along x and its length along y. The source contacts run along the bottom of
the diffusion, the drain contacts along the top, and the gate contact sits right of the diffusion on
the poly. Vertical Metal2 tracks over each column carry the source, every drain net and the gate, and
connect to the units by Via1. Above the array, one Metal3 bus per net joins the columns. Every port
leaves the cell as a Metal2 pin at the top edge, centred on the 0.48 um routing grid measured from the
cell's lower left corner. The source bus is 1 um wide and has a 1 um pin at each end, both labelled
S. The right one stands two grid steps from its neighbours, and without dummy columns the array
moves right until the left one clears the first column's tracks.

Dummy units tie their gate, source and drain to S. Columns of dummies carry only the source track.

``-ring psub`` draws a 0.36 um p+ tap ring 0.6 um outside the array, and ``-ring nwell`` an n+ tap
ring inside an n-well that encloses the ring by 0.62 um. ``-ring none`` draws no ring, only one tap
bar along the top of the array, so that B still ties the body. The ring or bar appears in the
subcircuit as the kit's ``ptap1`` or ``ntap1`` between the devices' body node and B.

Examples
~~~~~~~~

The sink DAC array of the stimulator channel::

    coalt::mirror sinkdac -dev sg13_hv_nmos -w 4 -l 2 -ratio {1 2 4 8 16} -pattern centroid -dummy 1 -ring psub

A PMOS mirror of 1 to 3 in an n-well ring, without a reference::

    coalt::mirror pmirror -dev sg13_hv_pmos -w 2 -l 1 -ratio {1 3} -ref 0 -ring nwell

coalt::pair
-----------

::

    coalt::pair NAME -dev D -w W -l L ?-nf N? ?-pattern P? ?-dummy K? ?-ring R?

draws a matched pair of transistors, halves A and B, each of width W split into N units of W/N,
interleaved by the pattern and surrounded by dummies. It uses the same units, tracks, buses, ring and
pins as ``coalt::mirror``, with a gate net for each half.

.. list-table:: Options
   :header-rows: 1

   * - option
     - values
     - default
   * - ``-dev``
     - ``sg13_hv_nmos`` or ``sg13_hv_pmos``
     - required
   * - ``-w``
     - width of each half in um, on the 5 nm grid
     - required
   * - ``-l``
     - unit length in um, at least 0.45 and on the 5 nm grid
     - required
   * - ``-nf``
     - units of each half, a whole number of at least 1
     - 2
   * - ``-pattern``
     - ``abba``, ``abab`` or ``centroid``
     - ``abba``
   * - ``-dummy``
     - rows and columns of dummy units around the pair
     - 1
   * - ``-ring``
     - ``psub`` (NMOS), ``nwell`` (PMOS) or ``none``
     - ``psub`` for NMOS, ``nwell`` for PMOS

Each unit must be on the 5 nm grid and at least 0.30 um wide. A W that does not divide into such
units stops the call with an error that names ``-w`` and ``-nf``.

.. list-table:: Ports of the subcircuit, in order
   :header-rows: 1

   * - port
     - connects
   * - ``DA``, ``DB``
     - drains of halves A and B
   * - ``GA``, ``GB``
     - gates of halves A and B
   * - ``S``
     - common source, and every terminal of every dummy
   * - ``B``
     - body, through the ring or tap bar

.. list-table:: Patterns, read from the lower left
   :header-rows: 1

   * - pattern
     - ``-nf 2``
     - ``-nf 4``
     - odd ``-nf``
   * - ``abba``
     - A B B A
     - A B B A A B B A
     - the two units beside the centre differ (``-nf 3``: A B B A B A)
   * - ``abab``
     - A B A B
     - A B A B A B A B
     - the same
   * - ``centroid``
     - A B over B A
     - A B A B over B A B A
     - refused, naming ``-nf``

``abba`` and ``centroid`` are point-symmetric and pass ``coalt::check centroid``. ``abab`` is not,
and is meant for pairs whose halves need not share a centroid. The second gate track of each column
sits one track pitch right of the first, and a Metal1 arm from the gate contact reaches it, so a pair
unit is 0.42 um wider in pitch than a mirror unit of the same size.

The comparator input pair of the stimulator channel, as the requirements type it, draws two units of
4 um for each half in the order A B B A::

    coalt::pair cmp1_in -dev sg13_hv_pmos -w 8 -l 1 -pattern abba -ring nwell

coalt::device
-------------

::

    coalt::device NAME -dev D -w W -l L ?-nf N? ?-ring R? ?-wide PORTS?

draws one transistor of total width W and length L, split into N fingers of W/N each. The fingers
share their diffusion, so source and drain contacts alternate between the gates (S D S D ...) and
the outer columns are source. ``-w 60 -nf 6`` makes six fingers of 10 um.

.. list-table:: Options
   :header-rows: 1

   * - option
     - values
     - default
   * - ``-dev``
     - ``sg13_hv_nmos`` or ``sg13_hv_pmos``
     - required
   * - ``-w``
     - total width in um, at least 0.15 and on the 5 nm grid
     - required
   * - ``-l``
     - length in um, at least 0.45 and on the 5 nm grid
     - required
   * - ``-nf``
     - number of fingers, a whole number of at least 1
     - 1
   * - ``-ring``
     - ``psub`` (NMOS), ``nwell`` (PMOS) or ``none``
     - ``psub`` for NMOS, ``nwell`` for PMOS
   * - ``-wide``
     - list of the ports drawn wide, ``D``, ``S`` or both
     - none

Each finger must be on the 5 nm grid and at least 0.30 um wide, because it carries a full column
of contacts. A W that does not divide into such fingers stops the call with an error that names
``-w`` and ``-nf``.

.. list-table:: Ports of the subcircuit, in order
   :header-rows: 1

   * - port
     - connects
   * - ``D``
     - drain
   * - ``G``
     - gate
   * - ``S``
     - source
   * - ``B``
     - body, through the ring or tap bar

The subcircuit holds one instance line for the whole device, with the total width and the finger
count as ``ng``, and the ring's ``ptap1`` or ``ntap1``::

    XM D G S body sg13_hv_nmos w=60u l=0.45u ng=6
    XTAP body B ptap1

Magic extracts the layout as N transistors of W/N in parallel. LVS merges parallel devices before
it compares sizes, so the two match.

Layout
~~~~~~

The width runs along y and the length along x, so the fingers sit side by side along x at a pitch
of L + 0.38 um. Each source and drain contact column is covered by a vertical Metal1 strap. The
gates are joined above the diffusion by a poly bar, which carries one poly contact over each
finger. Above the bar, three horizontal Metal2 buses join the source straps, the gate contacts and
the drain straps, in that order from the bottom, each through one Via1 per column or finger.

The ports leave the cell as Metal2 pins at the top edge, in the order D, G, S, B from left to right,
right of the diffusion. Each pin is centred on the 0.48 um routing grid measured from the cell's
lower left corner. D, G and S rise from the right ends of their buses, and B rises from the top
side of the ring.

The ports listed in ``-wide`` are meant for a driver's current. Their buses, risers and pins are
drawn 1.00 um wide instead of 0.30 um for a bus and 0.20 um for a riser or pin, and each of their
contact columns reaches the bus through a Via1 of 0.20 by 0.88 um, which holds two cuts. The buses
keep their 0.30 um gaps, and each wide bus adds 0.70 um to the height of the cell. A wide pin stays
centred on the 0.48 um grid and keeps at least 0.28 um of Metal2 to its neighbours, which places it
two slots from each of them instead of one. The S bus still reaches furthest right, and no riser
crosses another net's bus. G and B are never drawn wide, and a list that names any other port, or
a port twice, stops the call.

``-ring`` draws the same ring as ``coalt::mirror``. ``psub`` is a 0.36 um p+ tap ring 0.6 um
outside the device and its buses, and ``nwell`` is an n+ tap ring inside an n-well that encloses it
by 0.62 um. ``none`` draws only the tap bar along the top, so B still ties the body. Because the
gates are then open to the outside, ``coalt::check ring`` fails such a cell, and the ring must come
from the level above.

Examples
~~~~~~~~

The sink cascode MC1 of the stimulator channel, twenty fingers of 10 um::

    coalt::device mc1 -dev sg13_hv_nmos -w 200 -l 2 -nf 20

A PMOS input device of OTA1 in one finger, in its n-well ring by default::

    coalt::device ota_p -dev sg13_hv_pmos -w 4 -l 2

The library cell lib_wide, an NMOS whose drain and source both carry a driver's current::

    coalt::device lib_wide -dev sg13_hv_nmos -w 20 -l 0.45 -nf 4 -wide {D S}

coalt::tgate
------------

::

    coalt::tgate NAME ?-wn WN? ?-wp WP? ?-l L? ?-dummy D?

draws a transmission gate of an sg13_hv_nmos pass device with its gate on EN and an sg13_hv_pmos
pass device with its gate on ENB, both between A and Z. Z is the hold port. ``-dummy half`` adds
an NMOS and a PMOS dummy of half the pass device's width, with source and drain on Z and the gate
on the other enable (the NMOS dummy on ENB, the PMOS dummy on EN), so that each dummy takes back the
channel charge that its pass device leaves on Z when the gate opens. The defaults are the sizes of
the channel's S5, chosen in the S5 hold switch document, so ``coalt::tgate s5 -dummy half`` draws S5.

.. list-table:: Options
   :header-rows: 1

   * - option
     - values
     - default
   * - ``-wn``
     - NMOS width in um, at least 0.30 and on the 5 nm grid
     - 0.6
   * - ``-wp``
     - PMOS width in um, at least 0.30 and on the 5 nm grid
     - 0.6
   * - ``-l``
     - length of all four devices in um, at least 0.45 and on the 5 nm grid
     - 1.2
   * - ``-dummy``
     - ``half`` or ``none``
     - ``half``

With ``-dummy half`` each width must be a multiple of 0.02 um, so that its half is on the 10 nm
grid, and at least 0.60 um, so that the dummy meets the 0.30 um unit minimum. Any other width stops
the call with an error that names ``-wn`` or ``-wp``.

.. list-table:: Ports of the subcircuit, in order
   :header-rows: 1

   * - port
     - connects
   * - ``A``
     - the pass devices' side away from the hold node
   * - ``Z``
     - the pass devices' other side, and source and drain of every dummy
   * - ``EN``
     - gate of the NMOS pass device and of the PMOS dummy
   * - ``ENB``
     - gate of the PMOS pass device and of the NMOS dummy
   * - ``VDD``
     - the n-well, through its n+ tap ring
   * - ``VSS``
     - the substrate, through the NMOS side's p+ tap ring

The subcircuit lists the ring taps as the kit's ``ntap1`` and ``ptap1`` between the devices' body
nodes and VDD or VSS::

    XP A ENB Z nbody sg13_hv_pmos w=0.6u l=1.2u ng=1
    XDP Z EN Z nbody sg13_hv_pmos w=0.3u l=1.2u ng=1
    XN A EN Z pbody sg13_hv_nmos w=0.6u l=1.2u ng=1
    XDN Z ENB Z pbody sg13_hv_nmos w=0.3u l=1.2u ng=1
    XNTAP nbody VDD ntap1
    XPTAP pbody VSS ptap1

The body of every transistor is on a supply, and the ring check takes VSS and VDD as the rails
from the subcircuit's ports.

Layout
~~~~~~

The PMOS side is on the left and the NMOS side 0.62 um right of the n-well. Each side holds its pass
device and its dummy in one row, as units of ``coalt::mirror`` with the width along x, inside a tap
ring 0.6 um away. The PMOS ring is an n+ ring in an n-well that encloses it by 0.62 um, and the NMOS
ring a p+ ring. Z is the lower strap of every diffusion, so the gate edges that face Z lie on one
line, and the dummy's two edges of half the width face Z with the same diffusion and contact row as
the pass device's one edge. A is the upper strap of each pass device. Every unit carries two track
places over its straps, so a 0.30 um dummy has straps as long as its pass device's.

A and Z leave in opposite directions, so that no A wire runs beside a Z wire. Vertical Metal2 tracks
fall from the Z straps to a Metal3 bus under both rings, and the Z pin stands on the cell's lower
edge. Tracks rise from the A straps and the gate contacts to Metal3 buses above both rings: A
lowest, then a strap on VSS, then EN and ENB. The strap keeps the enables' swing off A, which the
hold node would see through S5's PMOS while it opens. The upper signal pins stand right of the NMOS
ring in the order ENB, EN, A, so that no riser crosses a bus, and the VDD and VSS pins rise from the
top side of their rings, left of the units' tracks. All pins are Metal2, centred on the 0.48 um
routing grid measured from the cell's lower left corner: Z at the lower edge, the others at the
upper edge.

The S5 hold switch document, section A and Z apart, gives the extracted couplings of S5 and the
feedthrough from A to Z.

Examples
~~~~~~~~

S5 of the stimulator channel, as the requirements type it::

    coalt::tgate s5 -dummy half

A transmission gate without dummies, of a 4 um NMOS and an 8 um PMOS at the kit's minimum length::

    coalt::tgate tg -wn 4 -wp 8 -l 0.45 -dummy none

coalt::capbank
--------------

::

    coalt::capbank NAME -dev D -total C -unit WxL ?-dummy K?

draws a bank of equal MIM capacitors in parallel between TOP and BOT, surrounded by dummy units. The
unit count is the whole number of units nearest to C. The capacitance of a unit is read from the kit's
ngspice model at each call, from the area and perimeter capacitance of the model's capacitor
(``cmim_core``, with ``cap_carea`` taken from the typical section ``cap_typ`` of the corner file). An
8 by 8 um unit is 97.28 fF, so ``-total 4p -unit 8x8`` draws 41 units, 3.99 pF in all. A total exactly
halfway between two counts takes the larger one.

.. list-table:: Options
   :header-rows: 1

   * - option
     - values
     - default
   * - ``-dev``
     - ``cap_cmim``
     - required
   * - ``-total``
     - total capacitance in farads, a SPICE number above zero such as ``4p``, ``4e-12`` or ``4000f``
     - required
   * - ``-unit``
     - width by length of a unit in um, written ``WxL``, on the 5 nm grid
     - required
   * - ``-dummy``
     - rings of dummy units around the bank
     - 1

Each side of a unit must be at least 1.14 um (MIM.a), and its area must lie between 1.3 and
5625 um² (MIM.f and MIM.g), so ``1.14x1.14`` is refused for its area. A total that rounds to no unit
or to a single unit stops the call with an error that names ``-total``. One unit is not a bank, and TOP
leaves the array between two units. A bank whose MIM area is over the kit's recommended 174800 um² per
chip (MIM.gR) is refused in the same way.

.. list-table:: Ports of the subcircuit, in order
   :header-rows: 1

   * - port
     - connects
   * - ``TOP``
     - top plate (MIM) of every unit
   * - ``BOT``
     - bottom plate (Metal5) of every unit, and both plates of every dummy

The subcircuit holds one line for each place of the grid, the dummies included, named by row and
column from the lower left of the whole grid::

    XC1_1 TOP BOT cap_cmim w=8u l=8u
    XD0_0 BOT BOT cap_cmim w=8u l=8u

LVS drops the dummies, whose plates are shorted, and merges the units before it compares their area.

The units sit in the grid with the fewest spare places and then the squarest, with no more rows than
columns and at most twice as many columns as rows. They fill the rows from the lower left, and the spare
places at the right end of the top row are drawn as dummies. The 41 units of the example take 6 rows of
7 with one spare, and 8 by 9 places with the ring.

Layout
~~~~~~

Each place is a MIM of W by L covered by Vmim, whose cuts Magic writes 0.36 um inside the MIM (MIM.d).
Its Metal5 bottom plate is 0.6 um larger on every side (MIM.c), and TopMetal1 covers the MIM with a
0.1 um frame. On a MIM narrower than 1.44 um the frame grows to keep TopMetal1 1.64 um wide (TM1.a).
The places are 2.3 um apart, which leaves room for TOP's Metal5 island between two bottom plates and
keeps the TopMetal1 of TOP and BOT more than 1.64 um apart (TM1.b).

Neighbouring bottom plates are joined by Metal5 links 1 um wide. Neighbouring units are joined by
TopMetal1 bridges 1.64 um wide, and so are neighbouring dummies. Each dummy bridge carries a TopVia1
down to the Metal5 link below, which ties the dummies' top plates to BOT. A dummy with no dummy beside
it, which only ``-dummy 0`` leaves, has its TopVia1 on a tab at its right side.

TOP goes down between two units of the highest row that has two, next to the middle column. A TopVia1
lands on a Metal5 island of 0.62 um, 0.24 um from the plates beside it (M5.e). Via4, Via3 and Via2,
stacked under it, reach Metal2, which rises in the gap to the pin. The two plates beside the island are
joined by 0.3 um bars at their ends. BOT leaves from a Metal5 tab above the top row through the same
stack. Both ports leave the cell as Metal2 pins at the top edge, TOP left of BOT, each centred on the
0.48 um routing grid measured from the cell's lower left corner.

The cell passes the kit's KLayout deck. Magic's own DRC deck reports every TopVia1 within 1.17 um of a
Vmim, which here means each dummy bridge and TOP's island. That spacing is the generator's rule for a
top-plate contact on a separate piece of Metal5 (MIM.c + MIM.d + M5.b), and the deck that signoff runs
has no such rule.

Extraction adds wiring capacitance between TOP and BOT, mostly from the TopMetal1 frames and bridges
over the bottom plates' margins and from the TopMetal1 sidewall between the outer units and the ring.
For the example it is 64.2 fF, 1.6 % of the units' 3988.5 fF, summed from the extracted netlist of
c1 that ``signoff run signoff/stim_channel.toml --only drc,lvs,pex`` wrote on the commit that added
the capbank. The share grows as units get smaller,
because the frame grows with the perimeter and the unit with the area.

Example
~~~~~~~

The hold capacitor C1 of the source, as the requirements type it::

    coalt::capbank c1 -dev cap_cmim -total 4p -unit 8x8

coalt::block
------------

::

    coalt::block NAME -netlist FILE ?-place FILE?

reads the subcircuit NAME from a SPICE netlist, draws a cell for each instance, places the cells in
rows and wires every net. The block's own layout is ``NAME.mag``, with the drawn cells as subcells,
and the cells of its devices are written beside it. The call as the channel's users type it works
from the netlist's own folder::

    coalt::block sink_bias -netlist sink_bias.spice

.. list-table:: Options
   :header-rows: 1

   * - option
     - values
     - default
   * - ``-netlist``
     - a SPICE file that holds ``.subckt NAME``
     - required
   * - ``-place``
     - a placement file
     - rows by the default rule

The block adds nothing to the netlist it reads. Its subcircuit ``NAME.spice`` is a copy of the
input's lines from ``.subckt`` to ``.ends``, and where ``NAME.spice`` in the output folder is the
input file itself, that file is left exactly as it was. LVS compares the block's layout with the
input netlist and the cells' own subcircuits, never with the copy, so a reading error of the block
cannot appear on both sides.

Before anything is drawn, every file that the call will write (``NAME.mag``, ``NAME.spice`` unless it
is the input, and the ``.mag`` and ``.spice`` files of each device cell, with the ``_device`` cell of
each resistor) is checked against the input netlist, the placement file and the files of the cells
that the block places from the output folder, their subcells included. A clash stops the call with
the file's name, for example ``coalt::block: the cell of instance XM1 would be written to
.../blk2_xm1.spice, which is the input netlist``, and nothing is written. Files that the block wrote
on an earlier call are written again.

Instances
~~~~~~~~~

Every line between ``.subckt`` and ``.ends`` must be an X instance: its nets, then a device or cell
name, then ``key=value`` parameters. The netlist is read as described in Reading SPICE.

.. list-table:: What each instance is drawn as
   :header-rows: 1

   * - instance of
     - parameters
     - drawn by
     - cell
   * - ``sg13_hv_nmos``, ``sg13_hv_pmos``
     - ``w``, ``l``, ``ng`` (default 1)
     - ``coalt::device`` with ``-nf`` set to ``ng`` and the device's own ring
     - ``NAME_x``, after the first instance x of that model and size
   * - ``rppd``
     - ``w``, ``l``
     - the kit's Magic generator, with square end contacts (``bar 0``)
     - ``NAME_x``, with the device in ``NAME_x_device``
   * - ``cap_cmim``
     - ``w``, ``l``
     - ``coalt::block``, as one MIM of w by l
     - ``NAME_x``, after the first instance x of that size
   * - a cell in the output folder
     - none
     - the library call that built it (``coalt::mirror``, ``pair``, ``tgate``, ``capbank``)
     - the cell itself

Instances of one model and size share one cell. A cell named by an instance must already be in the
output folder, as ``CELL.mag`` with ``CELL.spice`` beside it, and the instance must list one net for
each port of its subcircuit. ``m=`` is refused, because ngspice can drop it silently on a
subcircuit, and a device used several times is written as several instances.

A resistor cell holds the kit's device with its p+ guard ring and brings both ends and the ring to
Metal2 pins on its top edge, in the order ``PLUS``, ``B``, ``MINUS`` for the kit's terminals 1, bn
and 2. Magic writes no EXTBlock (GDS layer 111/0) over an rppd, and without it the kit's rules see
no resistor, so the device is written to GDS, its EXTBlock is added there (the poly of the device
grown by 0.18 um), and the device is read back with ``gds readonly true``. Magic then writes those
GDS shapes unchanged, and ``NAME_x_device.gds`` must stay beside the cells.

A capacitor cell holds one MIM with the bottom plate, Vmim and TopMetal1 frame of a unit of
``coalt::capbank`` (see its Layout). The TopMetal1 is one rectangle that reaches up past the bottom
plate to a TopVia1 on a Metal5 island, because a narrower tab would leave a step that Magic counts
under TM1.a. The bottom plate leaves through a Metal5 tab at its upper right end. Via4, Via3 and
Via2 are stacked under the island and at the end of the tab, and both plates come up to Metal2 pins
on the top edge, on the routing grid, in the order ``PLUS``, ``MINUS`` of the kit's terminals (top
plate, then bottom plate). ``PLUS`` lies at least two grid steps left of ``MINUS``. Unlike the bank's island,
this one keeps the spacing from the Vmim that Magic's own deck asks of a TopVia1, so the cell is
clean in Magic's DRC as well as in the kit's deck that signoff runs. The subcircuit holds one line::

    XC PLUS MINUS cap_cmim w=7u l=7u

``w`` and ``l`` are the only parameters, and both are needed. They are held to the grid and to the
limits of a bank's unit before anything is drawn, and a size outside them stops the call with the
rule it breaks (MIM.a, MIM.f or MIM.g).

Placement
~~~~~~~~~

Without ``-place``, the instances are placed in netlist order, bottom row first. The side of a
square is taken from the total area of the cells, each grown by the 2 um gap between cells, and each
row takes the next cell while the row stays within that side. A row holds at least one cell. Every
cell is drawn as it is (orientation ``N``).

A placement file lists one row on each line, from the bottom, as pairs of instance and orientation.
``#`` starts a comment, and blank lines are skipped. Every instance of the subcircuit must be placed
exactly once::

    # the resistors in one row between two rows of transistors
    XB1 N XB2 N XB3 N XB4 N XB8 N XB5 FN XB6 N XB7 N
    XRN1 N XRN2 N XRP1 N XRP2 N
    XA1 FS XA2 FS XA5 FS XA3 S XA4 S

.. list-table:: Orientations
   :header-rows: 1

   * - name
     - cell as drawn
     - pins face
   * - ``N``
     - unchanged
     - up
   * - ``FN``
     - mirrored left to right
     - up
   * - ``FS``
     - mirrored top to bottom
     - down
   * - ``S``
     - turned by 180 degrees
     - down

Cells in a row are placed left to right, 2 um apart, with their bottom edges on one line. Each cell
is moved by a whole number of 0.48 um steps, so that every pin stays on the routing grid.

Routing
~~~~~~~

Every pin of a coalt cell is a Metal2 pin on the cell's top edge, and after ``FS`` or ``S`` on its
bottom edge. A pin faces the channel above or below its row, and a Metal2 stub as wide as the pin
runs straight from each pin into that channel. A port with several pins (the two ends of a DAC's
source rail) gets a stub from each of them.

The supplies are the nets on a B, VDD or VSS pin of any cell. Each supply whose pins face a channel
from one side gets a 1 um Metal5 strap in a band along that side of the channel, one strap every
1.6 um. Its stubs end under the strap in a stack of Via2, Via3 and Via4, whose Metal3 and Metal4
pads are joined into one bar where two stacks stand within two grid steps.

Between the bands, each channel carries one horizontal Metal3 track for every signal with a pin
facing it, on a 0.6 um pitch and 1 um from the bands. Tracks of nets whose pins all come up from the
row below are lowest, and tracks of nets whose pins all come down from the row above are highest.
Each stub meets its track with a Via2.

Every supply, every port and every signal in more than one channel gets a vertical Metal4 spine
right of the rows, two routing-grid steps (0.96 um) apart, or three between two wide spines, with a
Via3 on each of its tracks or a Via4 on each of its straps. Each port's spine reaches the top edge of the block, and half-way
between the top channel and the edge a stack of Via3 and Via2 brings the port down to a Metal2 pin
at the top edge, on the routing grid, in the order of the subcircuit's ports. A block's pins are
therefore those of a library cell, and a block is placed and wired as an instance of another block
as any cell of the output folder is: it must be drawn first, and the parent's stubs reach its pins.
An instance of the block itself stops the call.

Wide nets
~~~~~~~~~

Nets that carry a driver's current are named on a comment line inside the subcircuit::

    * coalt::block wide VX O1 VSS

A net that reaches a pin at least 1 um wide of a cell from the output folder (each end of a DAC's
source rail) is wide as well, whether it is named or not. Every wire of a wide net that the block
draws is 1 um wide: its Metal3 tracks, its Metal4 spine and, for a port, the Metal2 pin at the top
edge. Its tracks keep the 0.3 um space of the others, spines stay on the routing grid with at least
0.3 um between them, and where a 1 um stub meets a 1 um track or strap the via fills their overlap
less 50 nm on each side. A transistor drawn by the block gets ``-wide`` on its drain or source when
that terminal is on a wide net, so its pin and its bus are 1 um wide too, and this holds for a small
device as well (the replica OTAs' tail switches on VSS in the sink). A cell from the output folder
keeps its own pins, and the stub into a narrow pin is as narrow as the pin. That is right for a gate
(OTA1's VX input in sink_bias), and it leaves narrow the pins of a cell that was drawn narrow where
current does flow (a DAC's drain pins, or sink_bias's VSS). A ``;`` comment may follow the nets. A
comment line inside the subcircuit that starts with ``coalt::block`` and is not a ``wide`` line, a
wide line that names a net of no port or instance, and a wide line outside every subcircuit of the
file stop the call with their line.

Rings and taps of the cells are tied to the rails of the block through the cells' B pins. Each B pin
is wired to the net that the netlist gives it, so two NMOS cells whose sources and bodies are on VSS
at the level above have one VSS net in the layout as in the netlist.

Errors
~~~~~~

Every input is read before anything is drawn, and the cells are drawn into a hidden folder inside
the output folder that is moved into place only when the block is complete. A call that stops
leaves the output folder as it was. Its message names the file and line, or the net.

.. list-table:: Errors
   :header-rows: 1

   * - input
     - message names
   * - a netlist that does not exist
     - ``-netlist`` and the file
   * - a subcircuit the file does not hold
     - the file and the subcircuits it holds
   * - a line that is not an X instance, or a net after the parameters
     - the file and line
   * - ``.subckt`` without ``.ends``
     - the file and the line of ``.subckt``
   * - an instance of an unknown device or cell
     - the file, line, instance and the output folder
   * - an instance with the wrong number of nets, an unknown parameter, or a size the library refuses
     - the file, line and instance
   * - a placement file that does not exist
     - ``-place`` and the file
   * - a placement line with an odd number of words, an unknown instance or orientation, or an
       instance placed twice
     - the file and line
   * - a placement file that leaves out instances
     - the file and the instances
   * - a port that no instance connects to, or two stubs of different nets that meet in a channel
     - the net

Kit devices other than the two transistors, ``rppd`` and ``cap_cmim`` are not drawn, and stop the
call as unknown cells.

Examples
~~~~~~~~

The sink's bias network and OTA1, placed by the default rule, and the same block from a placement
file::

    coalt::block sink_bias -netlist design/stim_channel/sink_bias.spice
    coalt::block sink_bias -netlist design/stim_channel/sink_bias.spice -place tests/cases/sink_bias_flipped.place

coalt::check
------------

::

    coalt::check centroid NAME
    coalt::check neighbours NAME
    coalt::check ring NAME ?-psub NET? ?-nwell NET?

read the drawn cell NAME.mag from the current folder, with NAME.spice beside it. Each prints one line
per finding, then PASS or FAIL. FAIL also returns a Tcl error, so a batch run through
``tcl/batch.tcl`` ends with status 1. A check that cannot run (a missing cell or subcircuit, an
extraction without transistors, a line it cannot read, an unknown option) prints ``cannot run`` and
fails. Magic's extraction and the flattened cell go into ``check/`` beside the cell.

Magic's extraction is read whole: every device line, of transistors, MIM capacitors and
resistors alike, must be read, and a line that cannot be read fails the check with that line.

``centroid`` extracts the cell with Magic and reads each transistor's position, gate and diffusion
nets from the extraction. A transistor whose gate and diffusions share one net is a dummy. The other
units are grouped by drain, which is the diffusion net that names a group of the subcircuit. The
positions give the array's grid, and the centre is the middle of the active units. The check fails
where:

- a group's centroid lies further from the centre than its tolerance. A group of even unit count
  can sit on the centre, so its tolerance is one routing-grid step (0.48 um). A group of n units,
  n odd, can do no better than half a pitch over n along each axis with an even number of active
  places, and that offset is added to the step.
- any of the eight places around an active unit holds neither a unit nor a dummy. Rows and columns
  in the message count from the lowest and leftmost transistor of the cell.
- a group is not point-symmetric. A unit whose mirror image through the centre belongs to another
  group counts, and only the single of a group with an odd unit count may do so. Two adjacent units
  of different groups with their drains swapped move the centroids by less than the tolerance, and
  fail here.
- a group has a different number of units drawn than the subcircuit lists.

The PASS line names the group furthest beyond its best offset. For the sinkdac call as the
requirements type it (W = 4 um, L = 2 um) this is D0, 2.850 um from the centre (half the unit pitch
of 4.86 um by 2.98 um on both axes), against a tolerance of 3.330 um, as the centroid-sinkdac-hand
test holds.
A ``row`` array fails this check, because its groups are not interleaved.

``neighbours`` holds the neighbour rule on any cell that coalt drew with dummies. In an array
(``coalt::mirror``, any pattern), a pair (``coalt::pair``) and a capacitor bank
(``coalt::capbank``), a unit whose terminals are all one net is a dummy, and each of the eight
places around every other unit must hold a unit or a dummy. In a transmission gate
(``coalt::tgate -dummy half``), the unit beside each pass device along its row must be a
compensation device of the same kind, with its two diffusions on one net. The check reads which
command drew the cell from the cell's properties, and fails on a cell drawn without dummies. On a
block (``coalt::block``, or the hold cell) it judges every cell that the block places, at any depth,
that was drawn with dummies, each as it would be judged alone, and each finding starts with that
cell's name. A block that places no such cell fails.

``ring`` flattens the cell, keeping only the top cell's labels, so that a block's supply names
reach the bodies of the transistors in its subcells. It then floods the layout from outside its bounding box. Every NMOS gate must
be out of reach without crossing p+ tap, and every PMOS gate without crossing n+ tap. A gap of one
5 nm grid step is enough to fail. Every transistor's body, as extracted, must also be on the rail
that its ring needs: ``-psub`` for NMOS and ``-nwell`` for PMOS. Without options the rails come
from the cell's subcircuit: B, the body port, for a library cell that has one, and VSS for p+
rings and VDD for n+ rings for a block and for a library cell without B (a transmission gate). A
cell without transistors, such as a capacitor bank, needs no rails and passes with the count of its
other devices.

``make check-layout`` runs the centroid check on every built array and pair whose pattern is meant
to be common-centroid, the neighbour check on every cell drawn with dummies, and the ring check, as
typed, on every built cell.

Reading SPICE
-------------

Every SPICE file that coalt reads is read by one card reader: a block's netlist, the subcircuit of
a cell that a block places, the subcircuit that ``coalt::check`` reads beside a cell, and the
kit's MIM model files. A line that begins with ``*`` is a comment, text after ``;`` is dropped, and
a line that begins with ``+`` continues the card above it, also across comment lines. In the kit's
model files ``$`` also starts an inline comment, as in ngspice.

coalt::outdir
-------------

::

    coalt::outdir ?FOLDER?

sets the folder that cells are written to, and returns it. An empty string returns to the current
folder.

Batch runs
----------

Magic exits with status 0 when a batch script fails. ``tcl/batch.tcl`` runs the script named by the
environment variable ``COALT_SCRIPT`` and exits with status 1 on any error::

    COALT_SCRIPT=cells.tcl magic -dnull -noconsole -rcfile ... tcl/batch.tcl < /dev/null
