# KLayout: the routed DEF merged with the kit's and our cells' GDS into one GDS.
# klayout -zz -r flow/def2gds.py -rd top=rf4x4 -rd def_file=... -rd out_file=... -rd lefs="..." -rd gds="..."
import os
import sys

import pya

tech_dir = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech")

# READ THE DEF with the kit's layer map
tech = pya.Technology()
tech.load(os.path.join(tech_dir, "sg13g2.lyt"))
opts = tech.load_layout_options
opts.lefdef_config.map_file = os.path.join(tech_dir, "sg13g2.map")
opts.lefdef_config.lef_files = [os.path.abspath(f) for f in lefs.split()]   # noqa: F821 (set by -rd)
opts.lefdef_config.read_lef_with_def = False
main = pya.Layout()
main.read(def_file, opts)                                # noqa: F821

# CELL LAYOUTS: the DEF's placeholders are emptied, then filled from the GDS files
top_index = main.cell(top).cell_index()                  # noqa: F821
for c in main.each_cell():
    if c.cell_index() != top_index and not c.name.startswith("VIA_"):
        c.clear()
for f in gds.split():                                    # noqa: F821
    main.read(f)

out = pya.Layout()
out.dbu = main.dbu
out.create_cell(top).copy_tree(main.cell(top))           # noqa: F821

# MINIMUM AREA PATCHES
# OpenROAD's detailed router leaves Metal2 and Metal3 islands of two stacked vias under the tech
# LEF's AREA (0.144 um2, rules M2.d to M5.d) and reports no violation. Each island is lengthened
# along its layer's direction, centred or to one side, where it keeps 0.21 um from other metal.
AREA_MIN = 144_000                                      # nm2
SPACE = 210
LAYERS = [(10, False), (30, True), (50, False), (67, True)]   # Metal2 .. Metal5, True: horizontal
top_cell = out.cell(top)                                 # noqa: F821
patched = 0
for gds_layer, horizontal in LAYERS:
    li = out.layer(gds_layer, 0)
    metal = pya.Region(top_cell.begin_shapes_rec(li))
    metal.merge()
    for poly in list(metal.each()):
        if poly.area() >= AREA_MIN:
            continue
        box = poly.bbox()
        width = box.height() if horizontal else box.width()
        need = -(-(AREA_MIN // width + 10) // 10) * 10      # on the 5 nm grid, halves too
        others = metal - pya.Region(poly)
        done = False
        for shift in (0.5, 0.0, 1.0):
            lo = -int((need - (box.width() if horizontal else box.height())) * shift) // 5 * 5
            if horizontal:
                cand = pya.Box(box.left + lo, box.bottom, box.left + lo + need, box.top)
            else:
                cand = pya.Box(box.left, box.bottom + lo, box.right, box.bottom + lo + need)
            cand = cand + box
            if (pya.Region(cand).sized(SPACE - 1) & others).is_empty():
                top_cell.shapes(li).insert(cand)
                metal.insert(cand)
                metal.merge()
                patched += 1
                done = True
                break
        if not done:
            print(f"def2gds: no room for a minimum area patch at {box} on layer {gds_layer}")
            sys.exit(1)
print(f"def2gds: {patched} minimum area patches")

# CHECKS: every placed cell has a layout, and nothing lies outside the top's tree
errors = 0
for c in out.each_cell():
    if c.is_empty():
        print(f"def2gds: cell {c.name} has no layout in {gds}")   # noqa: F821
        errors += 1
    if c.name != top and c.parent_cells() == 0:          # noqa: F821
        print(f"def2gds: cell {c.name} is not under {top}")      # noqa: F821
        errors += 1
if errors:
    sys.exit(1)
out.write(out_file)                                      # noqa: F821
print(f"def2gds: wrote {out_file}")                      # noqa: F821
