"""Layout of vuoct8 on laygo2 with templates of our own for IHP SG13G2 (issue 6, docs/layout.md).

tech       the SG13G2 technology: layers, rules (from the kit's PCell rule table), laygo2 grids
canvas     a laygo2 Design plus drawing helpers; export to GDS through klayout.db (kit PCells)
templates  MOS unit (kit PCell + our straps), dummy, Metal3 channel buses, guard rings
blocks     placeable blocks with routing terminals: MOS rows, cmim, rppd/rhigh/rsil, inductor2
router     A* grid router on Metal3/Metal4
assemble   blocks from the netlists' device list, shelf placement, routing: lo8_core, lo8_ring
cdl        the LVS netlist generated from the simulation netlists and their parameters
rules      our rule: common centroid, dummies and guard ring of each core's cross-coupled pair
check      DRC and LVS with the kit's decks, judged from their result databases
flow       the command line behind make layout / drc / lvs / layout-ci
build      the pair block alone (the rule's tests; `python -m vuoct8.layout.build <out.gds>`)
"""
