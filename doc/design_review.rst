Design review
=============

The plan of unfold-pass went through a design review before any design work, and each finding was fixed in the plan or carried as an open item. This page keeps the project's own record of those findings (R1 to R11), of the cases from the second review of the plan (S1 to S5), of the findings after the first cells (R12 to R14 and R25), of the cases found while building (B1 to B12), of the schematics that built with exit 0 and then failed sign-off (P1 to P13), of the first block (R15, R19, R20 and T1), of the cells' function (F1, F2 and R23), of the balance with wire resistance (R21, R22 and R26), of the characterisation (R16, R17, R18 and R24), of the repairs of energy and stale views (R27, R32 and V1 to V6), of the characterisation cost (C1), of the 4:1 mux and the negotiating router (R28 to R30 and N1 to N5) and of GDIAND2_4 under kit drivers (K1), with what covers each one now. A finding marked "later part" is carried by a row of ``signoff/pending`` until that part is built.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - R1
     - Rail mcons centred on the cell edge cannot lie on the 0.01 um grid, and a flipped row's cuts merge with them or sit under ct.2's 0.19 um.
     - high
     - Rail cuts lie 0.10 to 0.27 um inside the edge, so a flipped neighbour's cuts are 0.20 um away. The li1 stub under each cut starts at the cut, not at the edge: stubs that reached the edge met a flipped neighbour's stubs offset in x and left li1 slivers (li.1 and li.c1 in signoff's ``abutment``).
     - signoff ``abutment`` (``rows_5.1um`` passes for INV_8, MUX2_4, XOR2_4, GDIAND2_4 and TAP in every flip); ``routed`` is a later part.
   * - R2
     - Magic regrows NSDM and PSDM around diffusion inside one cell only, so abutted rows leave implant gaps under nsdm.2 and psdm.2.
     - high
     - ``unfold_pass/implants.py`` adds full-width NSDM from the bottom edge to the row line and PSDM from 2.40 um to the top edge to Magic's GDS. TAP has its own pattern (B2 below).
     - signoff ``drc`` and ``abutment``; ``tests/test_implants.py`` on a two-site cell.
   * - R3
     - A transmission-gate column needs an n and a p gate contact stacked in the channel, 1.075 um in all.
     - high
     - The channel runs from 1.25 to 2.53 um with contact rows at 1.53 and 2.21 um. The rule table's loader refuses a table whose contact rows break licon.14, the p diffusion rule or the stack's poly spacing. The placer counts a clashing neighbour as a break, and the drawing puts two pitches between such gates (B7).
     - ``tests/test_template.py`` (the stack by hand, and a case just past each gap); signoff ``drc`` on MUX2_4, whose transmission gates are split columns.
   * - R4
     - Loading the combined models takes about 8 s, so full tables for every side state put 2-core CI over its limit.
     - high
     - Later part: the characteriser.
     - ``todo:characteriser`` in ``signoff/pending``.
   * - R5
     - A modified GDI AND node passing its low through the p device stalls above the next inverter's threshold at ss, 1.60 V and -40 C.
     - high
     - Every degraded node is restored. Each logic cell has a levels bench, run at tt and ss and at the skewed corners, each at -40 C and 100 C. INV_8, MUX2_4, XOR2_4 and GDIAND2_4 each have one, and the second ring is a later part.
     - signoff ``spec`` rows ``level_``, ``settle_`` and ``static_`` of the four logic cells, all met after extraction (worst settle 0.65 ns, XOR2_4 at ss and -40 C).
   * - R6
     - A label over the frame's shapes only leaves the cell's port unconnected, yet signoff's ``lvs`` flattens the layout, where the label lands on the frame's metal and passes.
     - high
     - The Magic driver refuses a build whose port node has no area in the cell's own ``.ext``. The fault that plants it is caught by the driver. The entry with ``fails = "lvs"`` is kept and listed with a ``tool:`` reason.
     - signoff ``faults`` entries ``label_over_frame`` (caught) and ``label_over_frame_lvs`` (listed); ``tests/test_magic.py``.
   * - R7
     - Equal fingers on the 0.01 um grid have no answer for many widths.
     - medium
     - Fingers differ by at most 0.01 um and add up exactly. A width under 0.42 um is an error naming the device.
     - ``tests/test_fold.py`` over every width from 0.42 to 8.00 um, with 2.41 um p, 1.15 um n and 0.41 um lvt.
   * - R8
     - A Wp / Wn of 2.18 gives tpLH / tpHL = 1.17 at tt into 160 fF, so equal edges need a larger ratio.
     - medium
     - INV_8 was sized on its schematic to 6 columns of 0.83 um n and 2.27 um p fingers, a ratio of 2.73 rather than the plan's 2.9, because the p fingers are held at the band's full width and 0.83 um n balanced best.
     - signoff ``spec`` row ``skew_INV_8`` on the extracted netlist; the stretch row is printed at every corner.
   * - R9
     - Views written over their committed files make ``[[rebuilt]]`` compare a file with itself.
     - medium
     - The flow builds into ``build/`` and ``make views`` copies the LEF into ``lef/``.
     - signoff ``rebuilt``.
   * - R10
     - The exact placer takes minutes for the whole study in plain Python.
     - medium
     - Later part: the placer and its study run in ``make study``.
     - ``make study`` (``doc/placement_study.rst``: the exact placer took 0.16 s on the largest study cell of 14 columns).
   * - R11
     - The first block cannot be routed with the central cells alone, and the locked rows are patterns that cover nothing if copied.
     - high
     - FILL1 and FILL4 come with the first block. ``signoff/pending`` names each failing item within the locked rows.
     - signoff ``lock``; ``routed`` is a later part.

Found while building
--------------------

These cases came up while the first cells were drawn and judged by signoff.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - #
     - Failing case
     - Fix, or the reason for none
     - Test or run that covers it
   * - B1
     - Rail li1 stubs that reach the cell edge meet a flipped neighbour's stubs offset in x, which leaves li1 slivers (li.1, li.c1).
     - Stubs start at the rail cut, 0.10 um inside the edge.
     - signoff ``abutment``.
   * - B2
     - A tap whose lower region is PSDM lets a neighbour's NSDM meet the NSDM of the flipped row below at the tap's corner only (nsdm.1, nsdm.2), and likewise PSDM at the top. A cell four sites wide showed it in signoff's ``abutment``.
     - The tap's pattern keeps a strip of NSDM along its bottom edge and of PSDM along its top edge, each one implant width (0.38 um) tall. Its taps sit 0.13 um inside the strips.
     - signoff ``abutment``; ``tests/test_implants.py``.
   * - B3
     - A gate contact on an end column lies near the cell side, so its NPC comes within 0.27 um of a flipped neighbour's (npc.2), and a poly pad short of the first gate leaves poly notches (poly.2).
     - The contact prefers an inner source column. On an end column it moves in until its NPC keeps 0.14 um from the side, and its pad reaches the gate.
     - signoff ``drc`` and ``abutment`` on a two-column inverter, run from a scratch configuration.
   * - B4
     - Fingers that differ by 0.01 um (R7) cannot share diffusion. A step between two gates 0.31 um apart lies within poly.7's 0.25 um of one of them.
     - The single-stage path refuses such fingers. The placer must put a diffusion break between them.
     - ``tests/test_layout.py`` (the refusal, and the drawing as a listed miss); ``miss:unequal-fingers``.

Second review
-------------

These cases were found by reading the plan and the specification. Each one that held for the plan is listed here.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - #
     - Failing case
     - Fix
     - Run that shows it, and what covers it now
   * - S1
     - PSDM from the row line covers the p gate contact cut, against licon.9's 0.11 um from a poly contact to PSDM. Magic's own DRC does not see the added implants.
     - PSDM starts at 2.40 um, 0.11 um above the p gate cut (2.12 to 2.29 um) and 0.13 um below p diffusion.
     - Held. A copy of the generator gave INV_8 a second gate contact on the p row and started PSDM at the row line. Magic and KLayout (``signoff run --only drc``) both reported nothing, because the kit's KLayout deck does not code licon.9. With PSDM from 2.40 um the cell is clean too. The implant step now refuses a finished cell whose poly contacts lie within 0.11 um of PSDM, alone or beside a tap (``tests/test_implants.py``).
   * - S2
     - A levels bench that steps the vectors in one order can miss the weak transition of a GDI stage.
     - Every levels bench makes every single-input change in both directions from every settled vector.
     - Held, with other figures. A GDI AND stage on the schematic (lvt n 1.0 um, p 2.0 um, bulks on the rails, two inverters, 80 fF) at ss, 1.60 V and -40 C in ngspice 45: after A fell with B high, the GDI node drifted through the inverter's 0.74 V threshold 45 ns after the edge and the output settled after 68 ns. After B fell with A high it settled after 0.76 ns. Every levels bench now makes every single-input change from every settled vector, and a bare GDI stage in ``tests/test_benches.py`` shows the drift. GDIAND2_4 has a complement stage, cross-coupled keepers and an n pull-down of the p-passed low, and meets the settle row at every corner (K1).
   * - S3
     - Level restoring is simulated only where n and p devices move together.
     - The sign-off configuration adds the corners ``sf_100C_1v60`` and ``fs_100C_1v60``, so every levels row also runs with skewed devices at 1.60 V, -40 C and 100 C.
     - Held for the plan, whose corners move both devices together. INV_8 meets every levels row at the skewed corners (signoff ``spec``: worst settle time 0.31 ns at sf and -40 C, worst static current 0.24 uA at fs and 100 C). MUX2_4, XOR2_4 and GDIAND2_4 meet them too, after extraction.
   * - S4
     - LVTN of a full-height lvt finger in the n band comes within 0.24 um of the flipped row's, against lvtn.2's 0.38 um.
     - lvt fingers start at y = 0.37 um, so LVTN stays 0.19 um inside the cell edge. The rule table's loader refuses a lower lvt band.
     - Held. A copy of the generator drew INV_8's n fingers as ``nfet_01v8_lvt``. With the fingers from y = 0.30 um, signoff's ``abutment`` reported lvtn.2 where the cell meets its flipped copy. From y = 0.37 um it reported no violation. MUX2_4, XOR2_4 and GDIAND2_4 draw their pass devices as lvt fingers from y = 0.37 um, and pass ``abutment``.
   * - S5
     - Switching energy counted from the supply alone misses the charge that pass inputs supply, held inputs too.
     - Energy is integrated over the supply and every held input's source, less their leakage and the load's C V squared. The switching input's source is left out (R27).
     - Held. A transmission-gate 2:1 mux on the schematic at tt, 25 C and 1.8 V, with A0 low, A1 high and S rising: the supply gave 263.0 fJ, A1 23.0 fJ and S 5.0 fJ, so a count of the supply alone misses 9.6% of the 291.1 fJ. The characteriser is a later part (``todo:energy``).

Found after the first cells
---------------------------

These cases were shown by runs on the first landed cells. Each one that needs a test has a case in ``tests/cases/``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - #
     - Failing case
     - Fix
     - Test or run that covers it
   * - R12
     - With all 14 cells listed in the sign-off configuration, the 12 unbuilt ones give error items, and signoff judges a fault only in a check whose clean run has none, so ``magscale_header`` was caught in its copy yet counted as missed.
     - ``[library] cells`` names the built cells only. Each unbuilt cell is a ``todo:cell:NAME`` row of ``signoff/pending``.
     - signoff ``faults`` (``magscale_header`` passes).
   * - R13
     - Row cells carried LEF ``SYMMETRY Y`` only, and OpenROAD's detailed placer moved such a cell out of a flipped (MX) row.
     - Every row cell and TAP is written with ``SYMMETRY X Y``. The site keeps ``SYMMETRY Y``.
     - ``tests/test_rows.py`` places INV_8 and TAP in R0 and MX rows. With the committed LEF nothing moves. A copy with ``SYMMETRY Y`` moves all three MX-row instances to R0 rows.
   * - R14
     - A schematic without body ports built with exit 0 into a LEF that had lost VPWR and Y, because Magic gave two ports one index. Other lengths and swapped bodies were drawn as the template's, an unused port vanished, ``m=2000`` drew a 5.5 mm cell, and ``w=1e12`` ended in a MemoryError.
     - The reader refuses each of these with the file and line. The driver stops on Magic's "Index N is used for ports" line and compares the ports of the cell's own ``.ext`` file and LEF with the schematic's, in order.
     - ``tests/test_netlist.py``, ``tests/test_magic.py`` and their cases.
   * - B5
     - A build that failed after Magic left this run's LEF and ``.mag`` beside the previous GDS, and signoff's ``lvs`` and ``lef`` passed on the old GDS. Two builds of one cell at once made the first fail.
     - A build removes the cell's views first and moves the new ones in from its run folder only after every step has passed. A lock refuses a second build of the same cell.
     - ``tests/test_build.py``: a failing step after Magic, a failing implant step and a build killed inside Magic each leave no view; a held lock refuses the build.
   * - B6
     - Cell names and paths went into Magic's Tcl unquoted, so ``INV[pwd]`` ran Tcl's ``pwd``. A zero pitch in the rule table, a binary schematic and an unknown Magic type ended in tracebacks.
     - Cell names hold letters, digits and underscores only, and are checked before Magic starts. Every word of the script is quoted, and every output is named relative to the run folder, because Magic's ``save`` splits a path at its spaces. The loader and reader turn the other cases into messages.
     - ``tests/test_build.py`` (a build under a path with a space, refused names), ``tests/test_template.py`` and ``tests/test_netlist.py``.
   * - B7
     - A diffusion break needs 0.98 um between gates (0.27 um of difftap.3 plus a contact on each side). A break of two and a half pitches moved the contact columns to odd grid columns, where the output pins found no track crossing.
     - A break puts three pitches between its gates, and two clashing gate contacts two pitches, so the contact columns stay on even grid columns.
     - ``tests/test_draw.py`` (gate positions by hand, unequal fingers drawn with the break); signoff ``drc`` and ``abutment``.
   * - B8
     - A via's met1 pad (0.23 by 0.29 um) and another net's met1 at the diagonal grid point came 0.045 um apart in x and 0.125 um in y, which Magic's met1.2 check counts as a corner violation.
     - A via closes all eight neighbouring met1 points to other nets, and a met1 point closes the vias around it.
     - ``tests/test_route.py`` (the via pad cases at and past the limit); signoff ``drc``.
   * - B9
     - Grid squares beside fixed li1 of the same net (the p gate cut sits 0.01 um under its grid square) left notches and slivers under li.3 and li.1.
     - A point near the fixed li1 of its own net joins it only where the two face each other over a full wire width. After routing, gaps under the spacing inside each net are closed, on li1 and on met1.
     - ``tests/test_draw.py`` (a gap just under and at the spacing, in both orders); signoff ``drc``.
   * - B10
     - li1 on the top grid row reached 5.02 um, 0.16 um from the li1 of a flipped row above, and MUX2_4 failed li.3 in signoff's ``abutment``.
     - Grid points within half the li1 spacing of any cell side are blocked.
     - signoff ``abutment``.
   * - B11
     - A pin's landing reaches 0.01 um under its grid square, so another net routed on the row below came 0.16 um away, and a pin found no legal track crossing.
     - Each pin reserves its point and the point below before routing.
     - ``tests/test_draw.py`` (pins on track crossings for every library cell).
   * - B12
     - XOR2_4 as sized on its schematic gave tpLH / tpHL = 1.169 on the arc from B with A high after extraction, over the locked 1.1.
     - The SUM keeper was widened from 0.69 to 1.00 um and the B inverter's p device from 1.48 to 2.10 um, after a sweep of the extracted cell with ``signoff sim``. The arcs now span 0.948 to 1.085.
     - signoff ``spec`` row ``skew_XOR2_4``.
   * - R25
     - Folding net names to lower case to mend a ``y`` and ``Y`` clash would rename ``SUM``, which the ``xor_pass_contact`` patch matches, and would give the LEF pins other names than the Verilog's.
     - The schematic's spelling is kept everywhere. Names are compared without case only to find a clash, and a clash is refused with both spellings (P5).
     - ``tests/test_repairs.py`` (``CASE_CLASH``); signoff ``faults`` (``xor_pass_contact`` is still caught by ``lvs:XOR2_4``).

Schematics that built and then failed sign-off
----------------------------------------------

A probe of the generator found schematics that built with exit 0 and then failed signoff's ``drc`` or ``lvs``, and a placer that did not finish. Each case is a cell in ``tests/cases/repairs/``. A case that is drawn is built and judged by signoff's ``drc``, ``lvs`` and ``lef`` on a scratch configuration in ``tests/test_repairs.py``. A case that is refused is built there too, and its message is checked.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - #
     - Failing case
     - Fix
     - Test or run that covers it
   * - P1
     - A NAND2 whose four devices carry ``m=2`` built, and ``lvs`` found 4 devices against 2 and 9 nets against 8. The series node ``n1`` appears twice inside one diffusion island, and the drawing counted each island's nets as a set, so neither region of ``n1`` was contacted. A NOR2 failed the same way.
     - Every region of a net is counted, so a net with two regions is contacted in both and routed.
     - ``NAND2_M2`` and ``NOR2_M2`` drawn, clean in ``drc``, ``lvs`` and ``lef``.
   * - P2
     - A chain of 30 lvt devices of rising width on one gate built at 41.40 um, and 24 inverters of rising width at 33.12 um. Only the column count was checked, and ``drc`` reported LU.2 and LU.3.
     - The drawing refuses a cell drawn wider than the 27.14 um (59 sites) that fits between two taps 28 um apart, and gives both widths.
     - ``CHAIN30_LVT`` and ``CHAIN24_INV`` refused; ``tests/test_repairs.py`` draws a cell at exactly 27.14 um and refuses one at 27.60 um.
   * - P3
     - A tie cell drawn as one p device with its gate on VGND built, and ``lvs`` failed, because the gate was never tied to the ground rail. An n device passing VPWR and a p device passing VGND failed alike.
     - A supply shape away from its rail is routed to a shape of the same supply on the rail. Where there is none, the route ends on the grid row next to the rail, and an mcon 0.10 to 0.27 um inside the edge ties it there, one for each run of neighbouring points.
     - ``TIE_HIGH``, ``TIE_LOW``, ``N_ON_VPWR`` and ``P_ON_VGND`` drawn and clean; signoff ``abutment`` on the four was clean in a scratch run; the tie stubs by hand.
   * - P4
     - ``nf=2`` on a device drew each finger at the full ``w``, and ``lvs`` reported twice the width.
     - ``w`` is the whole device's width, as in the kit's netlists, and each of the ``nf`` fingers is ``w / nf`` wide. A ``w`` that does not split on the 0.01 um grid is refused with the device.
     - ``INV_NF2`` (1.30 um in two fingers) drawn and clean; ``INV_NF2_NARROW`` (0.65 um) refused.
   * - P5
     - ``y`` on one device and ``Y`` on another built as two nets.
     - A clash is refused with both spellings (R25).
     - ``CASE_CLASH`` refused.
   * - P6
     - An n device with its source on VNB built, and its diffusion floated.
     - A body net on a drain, gate or source is refused.
     - ``BODY_SOURCE`` and ``BODY_GATE`` refused.
   * - P7
     - A cell named ``unfold15t_frame_16`` built and overwrote the frame of every 16-site cell.
     - Names that start with ``unfold15t_frame_``, in any case, are refused before anything is written.
     - ``unfold15t_frame_16`` refused, and two other spellings.
   * - P8
     - N unconnected lvt devices on one gate took 0.5, 9.2, 29 and 70 s in the Euler placer for N = 8, 16, 20 and 24, and had not finished after 600 s at N = 40. Every start net gave the trails in another order, each order was chained from every piece, and each choice re-oriented the whole chain.
     - Sets of trails with the same pieces are joined once. A join or an insertion is scored from states carried along the order, which gives the same score as orienting the whole order. The starts (16) and the greedy chains (16) are bounded by count. The library's placements and the study's scores are unchanged.
     - ``tests/test_place_limits.py`` (one-gate cells of 24 and 57 devices, each count at and past its limit); ``ONE_GATE_24`` and ``ONE_GATE_57`` refused for their width.
   * - P9
     - ``rated_load_ff = inf`` was accepted.
     - A load that is not finite and positive is refused.
     - ``tests/test_repairs.py`` (``inf``, ``-inf``, ``nan`` refused, 1.7e308 kept).
   * - P10
     - ``restoring`` could name a p device.
     - It is refused with the device's name.
     - ``RESTORING_P`` refused.
   * - P11
     - An output pin that only gates touch became ``DIRECTION OUTPUT`` in the LEF.
     - An output that no drain or source reaches is refused.
     - ``GATE_OUTPUT`` refused.
   * - P12
     - A second ``make`` with nothing changed rebuilt every cell.
     - Each cell's GDS depends on its schematic, its recipe, the rule table and the generator's sources.
     - ``tests/test_makefile.py`` (dry runs on a copy of the tree).
   * - P13
     - An AOI21 with random widths was refused with "pin A1 finds no track crossing on its own li1". A gate contact between two diffusion strips of other nets holds a track crossing whose point below is crowded by the contact's own pad.
     - Where a pin finds no crossing, the cell is routed again, and the pin may take a crossing one row above its own li1 or a point below that only its own li1 crowds. Cells whose pins fit as before keep their layout.
     - ``AOI21_RANDOM`` drawn and clean.

The first block
---------------

These findings of the review of the block, and the tap distance, are covered by ``make block`` and signoff's ``routed`` check on the shifter and parity block.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - #
     - Failing case
     - Fix
     - Test or run that covers it
   * - R15
     - With a library of an inverter, a mux, an XOR and an AND only, Yosys's ``abc -liberty`` cannot find a buffer, and OpenROAD's resizer and clock tree synthesis stop with "no buffers found".
     - The block maps with ``abc -g AND,XOR,MUX`` and a techmap of the project's own onto GDIAND2_4, XOR2_4, MUX2_4 and INV_8, and ``flow/block.tcl`` places and routes it with no resizer and no clock tree. ABC runs its default script without ``dc2``, because that step broke the multiplexers into AND gates (68 cells against 40).
     - ``tests/test_block_map.py`` (only the four cells, no constant, the netlist proven equal to the RTL with a SAT miter, a techmap without its AND rule fails); signoff ``routed``.
   * - R19
     - Row gaps without fillers leave floating nwell islands (nwell.2a, nwell.4, LU.3, hvi.5, and "port vpwr lacks pfet_01v8 body" in lvs), and cells of neighbouring rows that meet at a corner beside a gap break nsdm.1 and nsdm.2.
     - FILL1 and FILL4 carry the rails, the row cells' nwell band and their NSDM and PSDM, with a schematic of the four supply ports, and ``filler_placement`` fills every gap. A scratch run of the block without fillers showed these faults in signoff's ``routed``.
     - ``tests/test_fillers.py`` (signoff ``drc``, ``lvs``, ``lef`` and ``abutment`` on both fillers); signoff ``routed``.
   * - R20
     - A plain rotate with parity maps onto MUX2 and XOR2 alone, and ``routed`` needs an instance of every listed cell with devices.
     - A zero-filling shift brings AND gates, and the choice of odd or even parity brings an inverter, with no constant in the RTL.
     - ``tests/test_block_map.py`` (the mapped netlist holds every logic cell of the sign-off list; a rotate-only RTL lacks GDIAND2_4 and the check names it); signoff ``routed`` (``uses/``).
   * - T1
     - ``tapcell -distance D`` puts taps 2 D apart in a row and staggers alternate rows, so a distance of 28 um leaves taps 56 um apart. A trial before the block, outside the project, saw LU.2 and LU.3 in Magic's deck with it.
     - ``flow/block.tcl`` reads the distance from the rule table as half the 28 um tap pitch, 14 um.
     - ``tests/test_template.py`` (the flow's settings); signoff ``routed`` (Magic's LU.2 and LU.3 are clean).

Cell function
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - #
     - Failing case
     - Fix
     - Test or run that covers it
   * - F1
     - S and A0 exchanged on the devices of MUX2_4 in its schematic, with its ports, recipe and model unchanged, give a cell of another function that passes ``drc``, ``lvs`` and ``lef``, since lvs compares the layout with the same schematic. A scratch run of the patched cell passed all three.
     - The recipe states the function once, the build writes the Verilog model from it, and signoff's ``logic`` check simulates the extracted cell against the model at every configured corner.
     - signoff ``faults``: ``mux2_swap`` is caught by ``logic:MUX2_4`` (26 of 96 steps differ at tt); ``logic`` passes for the four logic cells at all four corners.
   * - F2
     - A mapped netlist that is not the RTL's function would still place, route and pass ``routed``, which compares the layout with that netlist only.
     - ``make block`` proves the mapped netlist equal to the RTL with Yosys's ``equiv_make``, ``equiv_simple`` and ``equiv_induct`` over the cells' models (9 of 9 outputs proven), and runs the routed netlist against the RTL in Icarus Verilog through all 8192 input vectors. Either failing stops ``make block``.
     - ``tests/test_block_check.py`` (the proof and the simulation pass, and both fail with INV_8 modelled as a buffer); ``make block`` in ``.ci/run``.
   * - R23
     - OpenROAD's ``write_verilog`` keeps TAP, FILL4 and FILL1 and leaves supply pins unconnected, so Icarus stops on an unknown module where only logic cells have models.
     - TAP and the fillers get empty models with their supply ports, and no model uses a supply pin.
     - ``tests/test_function.py`` (empty models); the routed netlist's simulation in ``make block``.

Balance with wire resistance
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - #
     - Failing case
     - Fix
     - Test or run that covers it
   * - R21
     - Signoff extracts capacitance only by default. With ``parasitics = "rc"`` the XOR2_4 of the first cells read 0.930 to 1.103 at tt, past its locked 1.1, and INV_8 read 1.052 against 0.998 with capacitance only.
     - Every logic cell is judged with ``parasitics = "rc"``. INV_8's n fingers went from 0.83 to 0.77 um (1.004). XOR2_4's B arcs were slow on the falling edge of B, which opens its pass devices only through the B inverter, so the pass device of SUM_B from A is gated by a second inverter of B and the B inverter's p device is 2.27 um (0.971 to 1.039). The sizes came from sweeps of the extracted cell with ``signoff sim ... --corner tt_025C_1v80``, one thread a run.
     - signoff ``spec`` rows ``skew_`` and the levels rows, all met on the extraction with resistance.
   * - R22
     - The extraction with resistance slows the spec group, and the plan's budget allowed for neither it nor the 60 minutes on 2 cores of the product brief.
     - ``.ci/run`` prints each stage's time and the run's CPU minutes. On 8 cores the spec group took 45 s with capacitance only and 108 s with resistance, and the whole of ``.ci/run`` took 9.8 and 18.6 CPU minutes, in the last clean-clone run of each.
     - ``.ci/run``'s stage times and CPU minutes, given in each closing note.
   * - R26
     - ``parasitics = "rc"`` for the whole library also covers TAP, FILL1 and FILL4, where Magic's resistance extraction can fail on cells with no device.
     - The three keep ``parasitics = "c"`` in their own ``[[cell]]`` entries. ``signoff run --only pex,spec`` was run with every listed cell before the change landed, and ``pex`` passed for all seven.
     - signoff ``pex``.

Characterisation
----------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - #
     - Failing case
     - Fix
     - Test or run that covers it
   * - R16
     - A transmission-gate mux draws part of its switching energy from a held data input, which signoff's ``arcs`` does not count, so the library's energy can lie past signoff's factor of 1.35.
     - Held inputs count in the library's energy. The switching input's source is left out since R27. One item of ``arcs`` fails for the held input alone and is listed with its figures (MUX2_4's S arc at ss, 114.6 fJ against 81.12 fJ from the supplies, of which the held A1 gives 33.4 fJ).
     - ``tests/test_characterise.py``: an input charging a known capacitor through an ideal switch gives C V squared, and fails with a swapped sign or without the held input; at MUX2_4's S arc, the energy less the held inputs' share is the supplies' 81.16 fJ against signoff's own 81.12 fJ of the same point. ``tests/test_energy.py`` (R27).
   * - R17
     - A mux's data states tie to 0.01%, so a full table for every state within 1% of the slowest would run every data state.
     - States within 1% of each other count as one, and the full table is run for the slowest alone. The time step is fixed at 2 ps, where halving it moved no delay by more than 0.18%.
     - ``tests/test_characterise.py`` (the slowest state with unequal delays in both orders); ``probes.json`` and ``step_check.json`` in each run folder; ``make lib``'s CPU time (1008 s for both corners of the four cells at first, 340 s since C1).
   * - R18
     - A characteriser that leaves out a corner whose levels bench fails would judge a bench that signoff judges, and signoff reads a missing corner file only as a note.
     - Both CI corners are always written, and ``make lib`` fails when either library is missing. A levels miss stays a listed ``spec`` row. The characteriser judges only that its own transients reach their rails.
     - ``make lib`` in ``.ci/run``; signoff ``liberty``.
   * - R24
     - With ``make cells`` and ``make block`` before ``make lib``, a model built with the cells could never carry delays from a fresh library.
     - ``make lib`` rewrites each model with a ``specify`` block from the typical library at the rated load and a 100 ps ramp, ``.ci/run`` runs it before ``make check``, and signoff's ``rebuilt`` compares the committed models and libraries with the rebuilt ones.
     - ``tests/test_liberty.py`` (the specify delays against the library's table by hand, on and between indices); signoff ``rebuilt`` and ``liberty``.

Energy and stale views
----------------------

These cases were run on the landed library from a clean clone. R27 came from a second simulation of the library, and R32 from a tie cell's recipe given to the characteriser.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - #
     - Failing case
     - Fix
     - Test or run that covers it
   * - R27
     - INV_8 driven by an INV_8 into 0.5 fF at tt spends 119.3 fJ a cycle, and the library booked 139.7 fJ (its internal energy, the input net's C_pin V squared, the load's C V squared and leakage). The characteriser kept what the switching input's source gave beyond Q V / 2, which the driver's Q V on the net already pays. Signoff's ``arcs`` read 87.26 against 41.4 fJ at tt.
     - The switching input's source leaves the internal energy whole, and each counted source's own leakage leaves it too. Held inputs stay, since no switching power books them. INV_8's energy items pass at both corners, and its two ``tool:`` rows are gone. MUX2_4's row at ss stays, since its held A1 alone carries it past signoff's factor of 1.35 (114.6 against 81.12 fJ).
     - ``tests/test_energy.py``: INV_8 driven by INV_8 books 119.36 fJ against 119.29 fJ (the earlier library read +17.1%), and MUX2_4 with A0 = 1 and A1 = 0 held by INV_8 cells books 149.34 against 149.17 fJ. With A0 = 0 and A1 = 1 it books +5.4%, past the test's 5%, because S's one pin capacitance is that of the other state, and is listed as ``miss:energy:MUX2_4_held_A1``. Its internal energy agrees within 1.0%. ``tests/test_characterise.py`` checks the parts by hand. Signoff ``arcs``.
   * - R32
     - A cell with no input (a TIEHI recipe, ``function = "HI = 1"``) stopped the characteriser with an ``IndexError``, and the Liberty writer had a place only for taps and fillers among cells without arcs.
     - A cell with no input is characterised for the leakage of its one state, and written with its output pin, its function ("1" or "0") and ``cell_leakage_power``, with no arc, as the kit's conb_1 is. The specify step leaves its model as it is.
     - ``tests/test_characterise.py`` (a tie stand-in of ideal resistors, and a TIEHI recipe read with no input); ``tests/test_liberty.py`` (the tie cell read by OpenSTA and Yosys with function "1" and no arc, and its model left alone). Signoff's ``liberty`` and ``logic`` on the tie cells come with the cells.
   * - V1
     - ``rated_load_ff = 0.4`` passed the reader and stopped the characteriser with a ``ValueError`` from the load index, and ``--out`` under a file stopped it with a ``NotADirectoryError``.
     - The reader refuses a rated load that is not above the table's first load of 0.5 fF. The characteriser turns a file-system error into a message with the path, for the run folders' root and for each cell.
     - ``tests/test_repairs.py`` (0.5 fF refused, 0.51 fF kept); ``tests/test_characterise.py`` (``--out`` under a file, from the command and from one job).
   * - V2
     - With ``sta`` off the PATH, ``make lib`` wrote the library, failed its check with a traceback, and a second ``make lib`` took the unchecked library as current and exited 0.
     - The library is written as ``NAME.lib.partial``, checked, and moved into place only when OpenSTA and Yosys read it cleanly. A missing ``sta`` or ``yosys`` is a message. The Makefile has ``.DELETE_ON_ERROR``.
     - ``tests/test_liberty.py`` (each reader missing, a failed check and a clean one); ``tests/test_makefile.py`` (a failing recipe leaves no target).
   * - V3
     - After ``make lib``, a new rated load for INV_8, ``make cells`` and ``make views`` copied a model without its specify block and libraries of the old layout, and without ``build/lib`` the rule copied four models before it failed.
     - ``views`` depends on the libraries, the specify step and every cell's build, the characterisation and the specify step depend on the recipes, and the rule checks that every view exists before it copies any.
     - ``tests/test_makefile.py`` (dry runs after a recipe change, after a cell rebuild and without libraries; a real run with two LEFs missing copies nothing).
   * - V4
     - A model that the library lacked (INV_4) stopped the specify step only after it had rewritten ``GDIAND2_4.v``.
     - Every model is checked against the library before any is written.
     - ``tests/test_liberty.py`` (the models are unchanged after the refusal).
   * - V5
     - With A0 and A1 of MUX2_4 exchanged in ``block/techmap.v``, the proof failed, yet the earlier block's ``6_final.odb``, ``6_final.gds`` and ``simulation.log`` stayed beside the new netlist and signoff's ``routed`` passed. OpenROAD killed mid-run left the old ``6_final.*`` too.
     - Mapping removes every later view of the block, routing starts only from a proven netlist and removes ``6_final.*`` first and again when OpenROAD fails.
     - ``tests/test_block_views.py`` (the exchanged mapping through Yosys leaves no block, a killed OpenROAD leaves no ``6_final.*``, and the proof comes before routing).
   * - V6
     - ``make -j3 lib`` under an affinity of three cores ran 8 jobs, because the default was ``os.cpu_count()``.
     - The default is the count of cores that the process may run on, and ``make lib JOBS=N`` sets it. The README says that ``make`` also runs ``lib``.
     - ``tests/test_characterise.py`` (an affinity of three cores gives 3 jobs); ``tests/test_makefile.py`` (``JOBS=3`` reaches the command).

Characterisation cost
---------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - #
     - Failing case
     - Fix
     - Test or run that covers it
   * - C1
     - MUX4_4 has 8 arcs over 64 side states, 324 probe runs and 392 table runs a corner. Its schematic alone took 260 CPU s a corner at a 4 ps step, and its RC extraction runs about 2.6 times as long as its schematic, so both corners would have cost over 25 CPU minutes at the 2 ps step, past the 15 minutes that the cell may add to ``.ci/run``. Of that, 51% fell on the probes and table points at four times the rated load, with 6 ns of settling at a 2 ps step.
     - The sessions use ngspice's KLU solver (about 1.6 times as fast on the RC netlists, figures within 0.05%). Each run's largest step is a tenth of the slower of its input ramp and its load's part of the settling time, between 2 and 4 ps, and each window settles for 0.7 ns and 0.8 ns per rated load instead of 1.0 and 1.25 ns. The table of the chosen state reuses the five points that its probes already ran. A fixed 4 ps step was tried first and refused by the halving check on INV_8 (0.69% at 10 ps and 0.5 fF), and a cap of 8 ps on XOR2_4 (a slew moved 2.9%). The table, the states and the step check are unchanged. The check also halves the slews now (2% and 0.5 ps) and doubles the settling time at the corners (0.5% and 2%).
     - ``step_check.json`` of every run folder (halving moved no delay by more than 0.18% and no slew by more than 0.91%, doubling the settling time no delay by more than 0.05%); the new tables lie within 0.3% in delay, 0.44 ps in slew and 0.42 fJ in energy of the earlier ones; ``make lib`` took 340 CPU s for the four cells against 1008 s; ``tests/test_characterise.py`` (each tolerance just past, the step rule and the stretched window).

The 4:1 mux and the negotiating router
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - #
     - Failing case
     - Fix
     - Test or run that covers it
   * - R28
     - A levels bench of MUX4_4 with every single-input change from every settled vector is 384 steps. At the 50 ns steps of the other cells' benches and 18 CPU s a simulated microsecond, its eight corner and temperature points would take at least 48 CPU minutes.
     - ``benches/levels_MUX4_4.sp``, written by ``benches/levels_MUX4_4.py``, walks an Euler circuit of the six-input cube in steps of 4 ns: the input's 50% point, the 2.0 ns settle row, 0.9 ns to spare and 1 ns where the static current is read, so an output still moving at a step's end fails its level. Its largest time step, 40 ps, was set by halving it at the eight points (no figure moved by more than 0.42% of its limit). One run took 9 to 13 CPU s on the schematic.
     - ``tests/test_benches.py`` (the walk covers each change of each vector once, ideal stand-ins against the hand calculation, a stuck output, a leaky one, an inverted select); signoff ``spec`` rows ``level_``, ``settle_`` and ``static_MUX4_4``; ``.ci/run``'s CPU line.
   * - R29
     - A new cell's ``logic`` item left in ``signoff/pending`` would stop the ``mux2_swap`` fault from being caught, since signoff judges a fault only in a check whose clean run has no error item.
     - MUX4_4 joined ``[library] cells`` only after its ``drc``, ``lvs``, ``lef`` and ``logic`` items passed.
     - signoff ``faults`` (``mux2_swap`` still caught by ``logic:MUX2_4``).
   * - R30
     - ``muxcover -mux4`` after ABC forms no 4:1 mux from the shifter's two-input stages, or replaces every MUX2.
     - The RTL writes the low two bits of the shift amount as eight behavioural 4-way selects (``four_way_select``). ``block/map.tcl`` reads them as blackboxes and maps them onto MUX4_4 before synthesis and ABC, and fails when any of the five logic cells is missing from the mapped netlist. The block maps to 8 MUX4_4, 8 MUX2_4, 8 XOR2_4, 7 GDIAND2_4 and 1 INV_8.
     - ``tests/test_block_map.py`` (exactly the five cells, no constant, the miter proof, swapped selects refuted, a techmap without the select rule names MUX4_4); ``make block`` (proof and every vector); signoff ``routed``.
   * - N1
     - The router that routed one net at a time gave up on four study netlists (``mux2_tg``, ``mux4_tg``, ``xnor2_cpl``, ``xor2_cpl``) and on every random transmission-gate 4:1 mux of a review draw, and XOR2_4 took 82 of its 100 rip-ups.
     - The router negotiates as PathFinder does: every net is routed in each pass, and a shared point costs more through a present factor (2, growing 1.2 times a pass to 100) and a history term (1 a pass, 95% kept). It stops when no point is shared, or after 400 passes with the nets and the point. ``unfold_pass/route_grid.py`` holds the grid and its costs, ``route_search.py`` the search and ``route_cleanup.py`` the via and notch rules, and ``route.py`` the passes and the checker. The library cells route in 1, 4, 7 and 9 passes, MUX4_4 in 272, and ``xor2_cpl`` in 45. ``mux2_tg``, ``mux4_tg`` and ``xnor2_cpl`` stay listed misses since N5.
     - ``tests/test_route.py`` (one pass, a congested case of three passes, a pass limit one short fails and at the count routes, the same routes in two net orders and two hash seeds); ``tests/test_draw.py`` (every library and study cell, ``mux4_tg`` a listed miss); signoff ``drc``, ``lvs``, ``lef`` and ``abutment``.
   * - N2
     - The Euler placer gave ``mux4_tg``, ``mux2_tg_4`` and MUX4_4 other placements under other values of ``PYTHONHASHSEED``, because networkx's subgraph views walk a small node set in its hash order. MUX4_4 routed under two seeds of six.
     - The placer builds each row's graph and each component as a new graph in the netlist's order. The library cells' placements are unchanged.
     - ``tests/test_place.py`` (the same placements under three hash seeds).
   * - N3
     - With its Euler placement (15 breaks), MUX4_4's routing still shared a point after 100 passes.
     - A recipe may name its placer. MUX4_4 names the exact placer, whose 14 breaks route in 272 passes since N5.
     - ``tests/test_repairs.py`` (an unknown placer refused, MUX4_4's recipe read); ``unfold-pass build MUX4_4``.
   * - N4
     - Yosys refused MUX4_4's model: a specify condition written as ``((~A0 & A1) & ~S1) | ((~A2 & A3) & S1)`` stops its parser at the parenthesis, and ``make block`` failed in the proof.
     - Conditions and ``sdf_cond`` are written with parentheses only where Verilog's binding needs them (``~A0 & A1 & ~S1 | ~A2 & A3 & S1``).
     - ``tests/test_function.py`` (the forms against the expression's truth table, and Yosys reading such a condition); ``make block``.
   * - N5
     - The first routed block with MUX4_4 stopped in OpenROAD's detailed router with "No access point for radix_four[0].select/S1 (MUX4_4)": the cell's own met1 straps ran over or beside every track crossing of S1's li1, within 0.14 um of the via pad that the block router puts there.
     - No met1 may take a pin's reserved landing or the grid points on either side of it. The pass limit went from 100 to 400, because MUX4_4 then routes in 272 passes. ``mux2_tg`` and ``xnor2_cpl``, which routed without the rule, end their 400 passes sharing a point and are listed as misses.
     - ``make block`` and signoff ``routed`` (8 MUX4_4 in the block); ``tests/test_draw.py`` (every library cell, the study misses listed).

Kit drivers
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - #
     - Failing case
     - Fix
     - Test or run that covers it
   * - K1
     - GDIAND2_4, A high, B rising from a kit inv_1: B stalls against XMN6 through XMN2, X stays low.
     - XMN2 takes B through two inverters, so inputs drive gates only.
     - ``levels_GDIAND2_4`` (kit drivers, shared B net); ``tests/test_benches.py``.
