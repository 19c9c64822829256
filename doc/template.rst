Template
========

Every template number lives in ``templates/slice.toml``. The generator, the LEF
writer and the tests read it through ``fastcarrysizer.template.load``, which also
reads the kit's rule table (``drc_rules`` in ``sg13g2_tech_default.json`` beside
the kit's KLayout rule decks) and the kit's layer table (``sg13g2.lyp``) at run
time. No rule value or layer number is copied into the project.

Slice
-----

.. list-table::
   :header-rows: 1

   * - Key
     - Value
     - Meaning
   * - ``slice.pitch_um``
     - 4.32
     - bit pitch (slice height)
   * - ``slice.pitch_grid_um``
     - 0.48
     - the pitch must be a multiple of this
   * - ``slice.pitch_min_um``, ``slice.pitch_max_um``
     - 3.78, 5.04
     - range of the pitch, so 3.84, 4.32 and 4.80 um are legal
   * - ``slice.width_grid_um``
     - 0.48
     - slice width grid
   * - ``slice.rail_width_um``
     - 0.44
     - Metal1 rails centred on the slice edges
   * - ``slice.carry``
     - Metal2
     - CI at the bottom edge and CO at the top edge, same x in both slices
   * - ``slice.pins``
     - Metal3, 1.26 um, 0.42 um, 0.21 um
     - A, B and S columns: least height, track pitch and edge clearance
   * - ``slice.end``
     - CI, 1.44 um
     - slice_end's carry in, a Metal3 column like the operand pins

The reader refuses a pitch outside the range or off the grid, and operand pins
too short to offer two tracks at any offset.

Row
---

.. list-table::
   :header-rows: 1

   * - Key
     - Value
     - Meaning
   * - ``row.site``, ``row.site_width_um``, ``row.height_um``
     - CoreSite, 0.48, 3.78
     - the kit's site
   * - ``row.rail_width_um``
     - 0.44
     - Metal1 rails centred on the cell edge, as in the kit's cells
   * - ``row.nwell_bottom_um``, ``row.psd_bottom_um``
     - 1.75, 1.76
     - NWell and pSD edges of the pmos band, the kit cells' own values so that
       the bands merge across a row
   * - ``row.nwell_overhang_um``, ``row.psd_overhang_um``
     - 0.24, 0.07
     - overhang past the left and right cell edges
   * - ``row.tap_height_um``, ``row.tap_contact_pitch_um``
     - 0.30, 0.48
     - ntap and ptap Activ under the rails, and their contacts
   * - ``row.edge_margin_activ_um``, ``row.edge_margin_metal1_um``
     - 0.11, 0.09
     - least distance of transistor Activ and signal Metal1 from a side edge
   * - ``row.route_pitch_y_um``
     - 0.17
     - vertical pitch of the cell router's grid
   * - ``row.pin_min_length_um``
     - 0.5
     - least vertical run of Metal1 an input pin offers

The rest of the row numbers follow from the kit's rules:

.. list-table::
   :header-rows: 1

   * - Number
     - Value (um)
     - Rule
   * - nmos Activ bottom
     - 0.48
     - ptap pSD edge (0.15 + pSD.c1) plus pSD.j
   * - nmos Activ top, at most
     - 1.44
     - NWell edge less NW.d
   * - pmos Activ bottom, at least
     - 2.06
     - NWell edge plus NW.c
   * - pmos Activ top
     - 3.30
     - pSD edge under the ntap (3.63 - pSD.d1) less pSD.i
   * - gate pitch
     - 0.51
     - Gat.a plus twice Cnt.f plus Cnt.a

Sizing and loop
---------------

Widths per finger are snapped to ``sizing.width_grid_um`` (10 nm, review finding
R7) and never fall below the kit's Act.a. The channel length
(``sizing.length_um``, 0.13 um) must equal the kit's Gat.a. The loop's seed,
population and generation count are in ``[loop]``; ``evaluations`` must equal
the population times one more than the generation count, and the reader
refuses a file where it does not. Each finger plan of fa_slice has a table
``[loop.plans.NAME]`` with the widest finger of each kind
(``finger_max_um``) and of any group that differs (``group_max_um``), which
the Sizing loop page explains.
