LNA spiral floorplan
====================

The four spirals take most of the LNA's area, and where they sit sets how strongly they couple. ``critra.floorplan`` places them about the LNA's vertical axis from their cell parameters, before the layout exists, so that the benches can simulate the couplings and the layout can later be read back against the same placement.

The arrangement
---------------

::

                   outp                    outn
         +-------------------------------------------+
         |                 +---------+               |
     VDD |                 |   Ld    |               | VDD
         |                 +----v----+               |
         |  +---------+    +---------+   +---------+ |
         |  |   Lga   >    |  core   |   <   Lgb   | |
         |  +---------+    +---------+   +---------+ |
         |                 +----^----+               |
     VSS |                 |   Ls    |               | VSS
         |                 +---------+               |
         +-------------------------------------------+
                   inp                     inn

The gate spirals Lga and Lgb sit left and right of the core as mirror images, Ls below the core and Ld above it, both with their own axis on the LNA's axis x = 0. Every spiral turns its ports toward the core (the arrows), so ga, gb, sa, sb, da and db all land beside the M1 pair. Lga is turned a quarter turn, Lgb is Lga flipped about the axis, Ls is turned a half turn and Ld stays upright. The ptap bar of each spiral lies between its ports and the core. The core box holds the M1 pair and its replicas and is centred on the origin.

The ptap ring (VSS) encloses everything. The ports sit in the corners that the spirals leave free:

.. list-table::
   :header-rows: 1

   * - port
     - where, on the ring's outer edge
   * - inp, inn
     - bottom edge, below Lga and Lgb
   * - outp, outn
     - top edge, above Lga and Lgb
   * - VDD
     - left and right edges, at Ld's height
   * - VSS
     - left and right edges, at Ls's height (the ring itself is VSS)

The routes to the ports are not checked yet, so these places are a plan for the layout rather than a result.

Placement
---------

Each spiral's footprint is its IND marker plus the strip from the marker's port edge to the end of its ptap bar, 8 um further out (2 um of lead ends, the 5 um tie gap and the 1 um bar). The gate pair is placed first, then Ls and then Ld, each at the least offset from the origin, on a 0.01 um grid, at which its footprint keeps these distances:

.. list-table::
   :header-rows: 1

   * - ``Spacing`` field
     - default (um)
     - kept between
   * - ``core``
     - 60 x 40
     - the core box's width and height
   * - ``clearance``
     - 10
     - any two footprints, and every footprint and the core box
   * - ``source_clearance``
     - 60
     - each gate spiral and Ls
   * - ``drain_clearance``
     - 10
     - each gate spiral and Ld
   * - ``ring_clearance``
     - 10
     - the outermost footprints and the ring's inner edge
   * - ``ring_width``
     - 2
     - the ring's own width

The distances are measured between the footprints' outlines, so a spiral that meets a neighbour across a diagonal is held apart along the diagonal. The ring box is made symmetric about the axis and rounded out to the grid. For every spiral we record the distance from its outer metal (the collar, where there is one) to the nearest inner edge of the ring.

We hold the coupling between each gate spiral and Ls to \|k\| 0.01 or less. For the example below that is 33 pH between a 4.95 nH gate spiral and a 2.23 nH Ls (``pytest tests/test_floorplan.py -s``), under 1 % of the gate spiral's own inductance. ``build`` refuses a floorplan past that limit, writes nothing and asks for a wider ``source_clearance``.

For example, the sizing calls::

    from critra import floorplan

    gate = {"turns": 2, "width": 8, "space": 3, "od": 240, "centertap": False}
    cells = {"Lga": gate, "Lgb": gate,
             "Ls": {"turns": 1.5, "width": 10, "space": 3, "od": 200, "centertap": True},
             "Ld": {"turns": 1.5, "width": 8, "space": 3, "od": 220, "centertap": True}}
    floorplan.build(cells, "build/lna", "design/lna/floorplan.toml", "design/lna/couplings.spice")

It draws the four spirals into ``build/lna/lna_spirals.gds``, prints the placement, the area and every pair's M and k, and writes the floorplan and the include. Both written files are generated and must not be edited by hand.

.. list-table:: The example (``pytest tests/test_floorplan.py -s``)
   :header-rows: 1

   * - spiral
     - centre (um)
     - rotation
     - outer metal to the ring (um)
   * - Lga
     - (-183, 0)
     - 90
     - 25
   * - Lgb
     - (183, 0)
     - 270, flipped
     - 25
   * - Ls
     - (0, -281.79)
     - 180
     - 25
   * - Ld
     - (0, 222.39)
     - 0
     - 25

The ring's outer edge spans 660 x 792.18 um, 0.523 mm2. That is above the stretch goal of 0.4 mm2 for the whole LNA before its output match and bypass are placed, so with spirals of this size the goal is out of reach.

.. list-table:: Couplings of the example (``pytest tests/test_floorplan.py -s``)
   :header-rows: 1

   * - pair
     - M (pH)
     - k
   * - Ld, Lgb
     - 73.24
     - 0.01925
   * - Lga, Ld
     - -73.24
     - -0.01925
   * - Lga, Lgb
     - 45.13
     - 0.00912
   * - Lga, Ls
     - -29.74
     - -0.00895
   * - Ls, Lgb
     - 29.74
     - 0.00895
   * - Ld, Ls
     - -5.21
     - -0.00204

Each k is taken with the current from LA to LB in both spirals. A pair and its mirror image couple by the same amount with opposite signs, because the flip reverses the sense of winding. The strongest pairs are Ld with the gate spirals, which feed the output back to the input. The design review estimated about 50 pH for that pair from a dipole model, and ``drain_clearance`` can move Ld away at the cost of height. Computing the couplings of the example takes 2 to 3 s, most of it in the section networks.

The couplings
-------------

``build`` draws the spirals as placed, each instance named as in the LNA cell (XLga, XLgb, XLs, XLd), and ``critra.coupling`` finds them, reads each back in its own frame and sums the mutual inductance of every section pair ("Spiral model from DC to 20 GHz", under "Coupling between spirals"). We refuse the result if a spiral is not read back where the floorplan put it.

The include holds one K line per section pair, 292 for the example, between the section inductors of the spirals inside the testbench's LNA instance ``xdut``. The first line of the example's include (as ``pytest tests/test_floorplan.py`` writes it) for the gate pair is::

    KXLga_XLgb_1_1 l.xdut.xlga.l1 l.xdut.xlgb.l1 -0.039985317

Single sections couple far more strongly than the whole spirals, because the near and far sides of each ring cancel in the sum.

The kit's LVS netlist reader rejects K lines, so the include must never be part of the schematic netlist. The benches load it beside the LNA, with the schematic and with the extracted netlist.

The floorplan file
------------------

The file is TOML in um, with the LNA's axis at x = 0:

.. list-table::
   :header-rows: 1

   * - key
     - contents
   * - ``[ring]``
     - ``inner``, the inner edge of the ring's Activ as x1, y1, x2, y2, its ``width``, and ``net`` (always VSS)
   * - ``[core]``
     - ``box``, the core box
   * - ``[[spiral]]``
     - ``name`` (Lga, Lgb, Ls or Ld), the cell parameters ``turns``, ``width``, ``space``, ``od``, ``centertap`` and ``shape``, then ``centre``, ``rotation`` and ``mirrored``, and ``ring_distance``
   * - ``[[port]]``
     - ``name``, ``side`` and ``at``, a point on the ring's outer edge

A spiral with ``mirrored`` is first flipped about its own vertical axis, so that LA lies right of LB, and then turned counter-clockwise by ``rotation``, as ``Primitive.place`` does. ``floorplan.read`` refuses a missing or garbled file, one that is not mirror-symmetric about x = 0 (to 1 pm), spirals whose footprints overlap each other or the core box, anything past the ring, and a ``ring_distance`` that no longer matches the placement.

Checks
------

.. list-table::
   :header-rows: 1
   :widths: 35 45 20

   * - figure
     - second method
     - run
   * - placement of the example
     - the least offsets worked by hand from the footprints' corners and diagonals, in the test
     - ``pytest tests/test_floorplan.py``
   * - ring distances
     - a hand placement, collar included, in the test
     - ``pytest tests/test_floorplan.py``
   * - M between Lga and Lgb as placed
     - Neumann's double integral over the rings as closed octagonal loops, 45.11 pH against 45.13 pH, within 1 %
     - ``pytest tests/test_floorplan.py -s``
   * - the include in ngspice 45
     - a two-level deck with the four spirals inside ``xdut``, from a library written for the test: Im Z / omega at 100 MHz gives each pair of Lga with Lgb, Ls and Ld within 0.5 %
     - ``pytest tests/test_floorplan.py -s``

The ngspice check runs the same sums on both sides, so it checks the wiring of the lines rather than the figures, which the Neumann integral holds.

Open points
-----------

Each spiral keeps its own ptap bar, 22 um from its outer metal on the side of its ports, so the bar, not the ring, is its nearest tie there. The ring distance is recorded, but which distance goes into ``gap`` in ``models/spirals.toml`` is left to the sizing. The spiral geometries above are an example. The LNA's own floorplan is written by ``design/lna/size.py --write`` with the spirals it chose and ``drain_clearance`` set to 200 um, because at the default 10 um Ld coupled into both gate spirals by k 0.022 and S12 rose from -55 to -19.5 dB at tt. Its spirals keep the model's default ``gap`` of 22 um, their own ptap bar. "LNA on the schematic" gives its placements and couplings.
