# KLayout: the routed DEF merged with the kit's and our cells' GDS into one GDS.
# klayout -zz -r flow/def2gds.py -rd top=rf4x4 -rd def_file=... -rd out_file=... -rd lefs="..." -rd gds="..."
import os
import sys

import pya

# MINIMUM AREA PATCHES
# OpenROAD's detailed router leaves Metal2 and Metal3 islands of two stacked vias under the tech
# LEF's AREA (0.144 um2, rules M2.d to M5.d) and reports no violation. Each island is lengthened
# along its layer's direction, centred or to one side, where it keeps 0.21 um from other metal.
AREA_MIN = 144_000                                      # nm2
SPACE = 210
LAYERS = [(10, False), (30, True), (50, False), (67, True)]   # Metal2 .. Metal5, True: horizontal


class NoRoom(Exception):
    pass


def patch_min_area(layout, cell):
    """Add a patch to cell for each island under AREA_MIN of LAYERS (dbu 1 nm); the count."""
    patched = 0
    for gds_layer, horizontal in LAYERS:
        li = layout.layer(gds_layer, 0)
        metal = pya.Region(cell.begin_shapes_rec(li))
        metal.merge()
        for poly in list(metal.each()):
            if poly.area() >= AREA_MIN:
                continue
            box = poly.bbox()
            width = box.height() if horizontal else box.width()
            length = box.width() if horizontal else box.height()
            need = -(-(AREA_MIN // width + 10) // 10) * 10      # on the 5 nm grid, halves too
            others = metal - pya.Region(poly)
            for shift in (0.5, 0.0, 1.0):
                lo = -int((need - length) * shift) // 5 * 5
                if horizontal:
                    cand = pya.Box(box.left + lo, box.bottom, box.left + lo + need, box.top)
                else:
                    cand = pya.Box(box.left, box.bottom + lo, box.right, box.bottom + lo + need)
                cand = cand + box
                # shapes that only touch do not overlap, so a gap of exactly SPACE passes
                if (pya.Region(cand).sized(SPACE) & others).is_empty():
                    cell.shapes(li).insert(cand)
                    metal.insert(cand)
                    metal.merge()
                    patched += 1
                    break
            else:
                raise NoRoom(f"no room for a minimum area patch at {box} on layer {gds_layer}")
    return patched


def merge(top, def_file, lefs, gds, out_file):
    tech_dir = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech")

    # READ THE DEF with the kit's layer map
    tech = pya.Technology()
    tech.load(os.path.join(tech_dir, "sg13g2.lyt"))
    opts = tech.load_layout_options
    opts.lefdef_config.map_file = os.path.join(tech_dir, "sg13g2.map")
    opts.lefdef_config.lef_files = [os.path.abspath(f) for f in lefs.split()]
    opts.lefdef_config.read_lef_with_def = False
    placed = pya.Layout()
    placed.read(def_file, opts)

    # CELL LAYOUTS: the DEF's placeholders are emptied, then filled from the GDS files
    top_index = placed.cell(top).cell_index()
    for c in placed.each_cell():
        if c.cell_index() != top_index and not c.name.startswith("VIA_"):
            c.clear()
    for f in gds.split():
        placed.read(f)
    out = pya.Layout()
    out.dbu = placed.dbu
    out.create_cell(top).copy_tree(placed.cell(top))

    # CHECKS: every placed cell has a layout, and nothing lies outside the top's tree
    errors = 0
    for c in out.each_cell():
        if c.is_empty():
            print(f"def2gds: cell {c.name} has no layout in {gds}")
            errors += 1
        if c.name != top and c.parent_cells() == 0:
            print(f"def2gds: cell {c.name} is not under {top}")
            errors += 1
    if errors:
        return 1
    try:
        print(f"def2gds: {patch_min_area(out, out.cell(top))} minimum area patches")
    except NoRoom as e:
        print(f"def2gds: {e}")
        return 1
    out.write(out_file)
    print(f"def2gds: wrote {out_file}")
    return 0


# klayout -r sets these names from -rd
if "def_file" in globals():
    sys.exit(merge(top, def_file, lefs, gds, out_file))      # noqa: F821
