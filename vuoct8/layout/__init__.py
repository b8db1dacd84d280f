"""Layout of vuoct8 on laygo2 templates of our own for IHP SG13G2 (issue 6).

tech      -- the SG13G2 technology for laygo2: layers, rules (read from the kit's PCell rule
             table), placement/routing grids Metal1..TopMetal2 and their via maps
export    -- laygo2 Design -> klayout.db (kit PCells instantiated) -> GDS
templates -- our templates: MOS rows (kit MOS PCell + gate/source/drain straps), taps,
             guard rings, cmim and rppd units
cdl       -- the LVS netlist generated from the simulation netlists and their parameters
build     -- the blocks (cross-coupled pair, bias, core, ring) from the netlists' devices
rules     -- our own layout rule: common centroid, dummies, guard ring of each pair
check     -- DRC and LVS with the kit's decks, judged from their result databases
"""
